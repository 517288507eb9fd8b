* =============================================================================
* bielna_esd.spice  pad diodes to VSS and the ESD rail
* =============================================================================

.subckt bielna_esd RFIN VESD VSS

* 137 fF at 0 V at ss_085C_1v62 against a 150 fF budget. The kit's models
* hold no breakdown or high-current behaviour.
* rs_int=0 drops the kit's 0.6 nohm series resistor, whose internal node
* leaked about 1 uA through rounding and lifted M1's gate by 0.15 V.
XDL VSS RFIN sky130_fd_pr__diode_pw2nd_05v5 area=45 perim=28 rs_int=0
XDU RFIN VESD sky130_fd_pr__diode_pd2nw_05v5 area=70 perim=34 rs_int=0

.ends bielna_esd
