* ==========================================================================
* bielna_bias.spice  bias isolation and gate filters
* ==========================================================================

.subckt bielna_bias G VCAS IREF VDD VSS

* ---------------------------------------------------------------------------
* Input gate bias
* ---------------------------------------------------------------------------
* 134 kohm, so that res low still leaves 114 kohm against the 50 ohm source
XRB IREF G VSS sky130_fd_pr__res_high_po w=0.35 l=134

* Mirror gate bypass, 87 ohm at 915 MHz
XCB IREF VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* ---------------------------------------------------------------------------
* Cascode gate filter
* ---------------------------------------------------------------------------
* 12 kohm and 2 pF, 40 dB at 915 MHz. Bond-wire bounce on VDD would
* otherwise reach M1's drain and cancel the input resistance through Cgd.
XRC VDD VCAS VSS sky130_fd_pr__res_high_po w=0.35 l=11
XCC VCAS VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32

.ends bielna_bias
