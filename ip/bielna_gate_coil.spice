* =============================================================================
* bielna_gate_coil.spice  split gate coil, connectivity for LVS
* =============================================================================
* A drawn spiral extracts as wire, so each pad lead, 12 um wide at every
* coil width, carries a met5 resistor marker (72/13) 3 um long, and each
* half is compared as that metal resistor from its pad end to its gate end.
* The shield and tap frame are VSS. The coil's electrical view is the model
* that layout/bielna_gate_coil.py writes from the drawing.

.subckt bielna_gate_coil PADP GATEP PADN GATEN VSS
RP PADP GATEP sky130_fd_pr__res_generic_m5 w=12 l=3
RN PADN GATEN sky130_fd_pr__res_generic_m5 w=12 l=3
.ends bielna_gate_coil
