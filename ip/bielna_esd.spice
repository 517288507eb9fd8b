* =============================================================================
* bielna_esd.spice  RFIN pad diodes to VSS and the ESD rail
* =============================================================================

.subckt bielna_esd RFIN VESD VSS

* -----------------------------------------------------------------------------
* Pad diodes
* -----------------------------------------------------------------------------
* 117 fF at 0 V typical and 137 fF slow and hot, within the pad's 150 fF
* budget together with the cell's 9 fF of wiring. The kit's models hold
* junction capacitance and forward conduction only, with no high-current
* behaviour, so the ESD strength rests on the drawn contacts and metal.

* rs_int=0 drops the kit's 0.6 nohm series resistor. Its internal node
* leaked about 1 uA through rounding and lifted M1's gate by 0.15 V.

* n+ in the substrate, 5 x 9 um
XDN VSS RFIN sky130_fd_pr__diode_pw2nd_05v5 area=45 perim=28 rs_int=0

* p+ in the VESD n-well, 7 x 10 um
XDP RFIN VESD sky130_fd_pr__diode_pd2nw_05v5 area=70 perim=34 rs_int=0

.ends bielna_esd
