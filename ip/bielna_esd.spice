* =============================================================================
* bielna_esd.spice  RFIN pad diodes to VSS and the ESD rail
* =============================================================================

.subckt bielna_esd RFIN VESD VSS

* -----------------------------------------------------------------------------
* Pad diodes
* -----------------------------------------------------------------------------
* 82 fF at 0 V typical and 96 fF slow and hot, 92 and 106 fF with the
* cell's wiring, against the pad's budget of 150 fF. The size was cut from
* 137 fF to hold the high-gain noise figure at ss_085C_1v62. The kit's models hold
* junction capacitance and forward conduction only, with no high-current
* behaviour, so the ESD strength rests on the drawn contacts and metal.

* rs_int=0 drops the kit's 0.6 nohm series resistor. Its internal node
* leaked about 1 uA through rounding and lifted M1's gate by 0.15 V.

* n+ in the substrate, 4 x 8 um
XDN VSS RFIN sky130_fd_pr__diode_pw2nd_05v5 area=32 perim=24 rs_int=0

* p+ in the VESD n-well, 6 x 8 um
XDP RFIN VESD sky130_fd_pr__diode_pd2nw_05v5 area=48 perim=28 rs_int=0

.ends bielna_esd
