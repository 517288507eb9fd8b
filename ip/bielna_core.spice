* ==========================================================================
* bielna_core.spice  input device, cascode and bias mirror
* ==========================================================================

.subckt bielna_core G S D IREF VDD VSS

* ---------------------------------------------------------------------------
* Input transconductor
* ---------------------------------------------------------------------------
* 90 fingers of 5 um at L 0.35 um: 3.0 mA at gm/ID near 11 S/A gives
* Cgs near 1.2 pF and gm near 32 mS. Gates contacted at both ends.
* 45 drain strips and 46 source strips of 0.29 um, outer two 0.45 um
XM1 MID GI S VSS sky130_fd_pr__nfet_01v8 w=450 l=0.35 nf=90
+ ad=65.25 as=68.3 pd=26.1 ps=37.3

* ---------------------------------------------------------------------------
* Cascode
* ---------------------------------------------------------------------------
* Minimum length for the least middle-node capacitance
XM2 DI VCAS MID VSS sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40
+ ad=29.0 as=30.6 pd=11.6 ps=21.0

* Cascode gate filtered from VDD, because bond-wire bounce on VDD would
* otherwise reach M1's drain and, through Cgd, cancel the input resistance
XRC VDD VCAS VSS sky130_fd_pr__res_high_po w=0.35 l=11
XCC VCAS VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* ---------------------------------------------------------------------------
* Bias mirror
* ---------------------------------------------------------------------------
* M1's finger, one thirtieth of the count, so 100 uA gives 3.0 mA
XM3 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.35 nf=3
+ ad=2.9 as=4.1 pd=1.2 ps=11.4

* Bypass of the mirror gate, 87 ohm at 915 MHz against Rb
XCB IREF VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* Isolation, 125 kohm so that res low still leaves 100 kohm
XRB IREF GI VSS sky130_fd_pr__res_high_po w=0.35 l=134

* ---------------------------------------------------------------------------
* Estimated wire loads, removed once the core is drawn
* ---------------------------------------------------------------------------
RWG G GI 0.2
CWG GI VSS 25f
CWM MID VSS 20f
RWD DI D 0.2
CWD DI VSS 15f

.ends bielna_core
