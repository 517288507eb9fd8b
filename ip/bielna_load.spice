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
* Two MIM layers stacked over the same plates, so no gate oxide holds the
* supply. The plates fill the cell's 15,000 um2 budget beside the tank and
* the de-Q resistor, 52 pF at typical, which puts the 2 nH VDD wire's
* resonance near 490 MHz, below the band.

* met3 below on VDD, top plates on the VSS met4 sheet
XCD1 VSS VDD sky130_fd_pr__cap_mim_m3_1 w=117.05 l=86.48
XCD2 VSS VDD sky130_fd_pr__cap_mim_m3_1 w=89.55 l=31.49

* the same plates again above the VSS met4 sheet, top plates on met5 VDD
XCS1 VDD VSS sky130_fd_pr__cap_mim_m3_2 w=117.05 l=86.48
XCS2 VDD VSS sky130_fd_pr__cap_mim_m3_2 w=89.55 l=31.49

.ends bielna_load
