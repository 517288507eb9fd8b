* =============================================================================
* bielna_load.spice  tuned load and supply decoupling
* =============================================================================

.include bielna_coil.spice

.subckt bielna_load D VDD VSS

* -----------------------------------------------------------------------------
* Tank
* -----------------------------------------------------------------------------
* 780 ohm parallel at Q 8
XLC VDD D bielna_coil l=17n q=8

* bottom plate on VDD
XCT D VDD sky130_fd_pr__cap_mim_m3_1 w=26 l=26

* de-Q, tank near 240 ohm
XRQ D VDD VSS sky130_fd_pr__res_high_po w=2.85 l=2.43

* -----------------------------------------------------------------------------
* Supply decoupling
* -----------------------------------------------------------------------------
* 100 pF puts the resonance with a 2 nH bond wire near 360 MHz, below the
* band, and holds VDD within 2 ohm at 915 MHz.
XCD VDD VSS sky130_fd_pr__cap_mim_m3_1 w=224 l=224

.ends bielna_load
