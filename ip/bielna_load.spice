* =============================================================================
* bielna_load.spice  tank capacitor, de-Q resistor and supply decoupling
* =============================================================================
* The tank coil is lumped in the top cell, since Magic extracts no
* inductance. This cell holds what layout/bielna_load.py draws.

.subckt bielna_load D VDD VSS

* -----------------------------------------------------------------------------
* Tank
* -----------------------------------------------------------------------------
* bottom plate on VDD
XCT D VDD sky130_fd_pr__cap_mim_m3_1 w=26 l=26

* de-Q, tank near 240 ohm
XRQ D VDD VSS sky130_fd_pr__res_high_po w=2.85 l=2.43

* -----------------------------------------------------------------------------
* Supply decoupling
* -----------------------------------------------------------------------------
* 100 pF puts the resonance with a 2 nH bond wire near 360 MHz, below the
* band, and holds VDD within 2 ohm at 915 MHz. MIM tiles with their top
* plates on VSS lie over MOS rows in the same area.
XCD1  VSS VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=36
XCD2  VSS VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=36
XCD3  VSS VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=36
XCD4  VSS VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=36
XCD5  VSS VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=36
XCD6  VSS VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=36
XCD7  VSS VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=36
XCD8  VSS VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=36
XCD9  VSS VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=36
XCD10 VSS VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=36
XCD11 VSS VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=36

* 15 rows of 70 fingers and one of 65 beside XRQ, 6 x 1.5 um each, gate on
* VDD. Source, drain and body are all on VSS, so the junctions carry no
* signal and need no areas. At ff_n40C_1v98 the gate oxide sees 1.98 V, above
* the 1.95 V rating of the 1.8 V devices.
XMD VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=6690 l=1.5 nf=1115

.ends bielna_load
