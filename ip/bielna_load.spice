* ==========================================================================
* bielna_load.spice  tuned load and supply decoupling
* ==========================================================================

.include bielna_coil.spice

.subckt bielna_load D VDD VSS

* ---------------------------------------------------------------------------
* Tank
* ---------------------------------------------------------------------------
* 17 nH at Q 8 is 780 ohm parallel, so the de-Q sets the tank near 240 ohm
XLC VDD D bielna_coil l=17n q=8

* Top plate on D, so the bottom plate's substrate load sits on VDD
XCT D VDD sky130_fd_pr__cap_mim_m3_1 w=26 l=26

* Near 420 ohm, for a loaded Q of 2.5
XRQ D VDD VSS sky130_fd_pr__res_high_po w=2.85 l=2.43

* ---------------------------------------------------------------------------
* Supply decoupling
* ---------------------------------------------------------------------------
* 100 pF holds VDD within 2 ohm at 915 MHz behind a bond wire of up to
* 2 nH, and puts the wire resonance near 360 MHz, out of the tank's band
XCD VDD VSS sky130_fd_pr__cap_mim_m3_1 w=224 l=224

.ends bielna_load
