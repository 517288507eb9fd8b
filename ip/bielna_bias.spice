* =============================================================================
* bielna_bias.spice  bias isolation and gate filters
* =============================================================================

.subckt bielna_bias G VCAS IREF VDD VSS

* -----------------------------------------------------------------------------
* Input gate bias
* -----------------------------------------------------------------------------
* isolation, 114 kohm at res low
XRB IREF G VSS sky130_fd_pr__res_high_po w=0.35 l=134

* mirror gate bypass
XCB IREF VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* -----------------------------------------------------------------------------
* Cascode gate filter
* -----------------------------------------------------------------------------
* Bond-wire bounce on VDD must not reach the cascode gate, because through
* Cgd it cancels the input resistance. 12 kohm and 2 pF give 40 dB.
XRC VDD VCAS VSS sky130_fd_pr__res_high_po w=0.35 l=11
XCC VCAS VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32

.ends bielna_bias
