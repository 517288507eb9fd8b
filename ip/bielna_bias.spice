* =============================================================================
* bielna_bias.spice  bias, gate filters and mode switches
* =============================================================================

.subckt bielna_bias G VCAS VGB VGC MID IREF EN GAIN_LOW VDD VSS

* -----------------------------------------------------------------------------
* Input gate bias
* -----------------------------------------------------------------------------
* isolation, 114 kohm at res low, drawn as eight straight segments
* The seven added contact heads make up 5 % of Rb, so the segments total
* 127.24 um against 134 um for one resistor of the same value.
XRB1 IREF RB1 VSS sky130_fd_pr__res_high_po w=0.35 l=15.905
XRB2 RB1  RB2 VSS sky130_fd_pr__res_high_po w=0.35 l=15.905
XRB3 RB2  RB3 VSS sky130_fd_pr__res_high_po w=0.35 l=15.905
XRB4 RB3  RB4 VSS sky130_fd_pr__res_high_po w=0.35 l=15.905
XRB5 RB4  RB5 VSS sky130_fd_pr__res_high_po w=0.35 l=15.905
XRB6 RB5  RB6 VSS sky130_fd_pr__res_high_po w=0.35 l=15.905
XRB7 RB6  RB7 VSS sky130_fd_pr__res_high_po w=0.35 l=15.905
XRB8 RB7  G   VSS sky130_fd_pr__res_high_po w=0.35 l=15.905

* mirror gate bypass
XCB IREF VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* -----------------------------------------------------------------------------
* Cascode gate filter
* -----------------------------------------------------------------------------
* Bond-wire bounce on VDD must not reach the cascode gate, because through
* Cgd it cancels the input resistance. 12 kohm and 2 pF give 40 dB.
XRC VDD VCAS VSS sky130_fd_pr__res_high_po w=0.35 l=11
XCC VCAS VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* -----------------------------------------------------------------------------
* Power-down
* -----------------------------------------------------------------------------
XENP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.378 as=0.378 pd=2.58 ps=2.58
XENN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.189 as=0.189 pd=1.74 ps=1.74

* IREF shunt, under 30 mV at 100 uA when slow and cold
XSH IREF ENB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4
+ ad=1.16 as=2.38 pd=9.16 ps=14.38

* -----------------------------------------------------------------------------
* Gain step
* -----------------------------------------------------------------------------
XGLP1 GLB GAIN_LOW VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.378 as=0.378 pd=2.58 ps=2.58
XGLN1 GLB GAIN_LOW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.189 as=0.189 pd=1.74 ps=1.74
XGLP2 GL GLB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.378 as=0.378 pd=2.58 ps=2.58
XGLN2 GL GLB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.189 as=0.189 pd=1.74 ps=1.74

* M2B gate, on in high gain
* Each switched gate has its own 1 pF as its AC ground, and the pass device
* is small, so its channel noise is shunted there. A 200 ohm pass device
* with no bypass added 0.06 to F - 1. An off gate goes to MID rather than
* VSS, which keeps M2B's gate-drain voltage inside 1.95 V with the tank
* swinging above VDD.
XPB VGB GL VCAS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.189 as=0.189 pd=1.74 ps=1.74
XNB VGB GL MID VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.9 as=0.9 pd=4.9 ps=4.9
XCGB VGB VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* M2C gate, on in low gain
XPC VGC GLB VCAS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.189 as=0.189 pd=1.74 ps=1.74
XNC VGC GLB MID VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.9 as=0.9 pd=4.9 ps=4.9
XCGC VGC VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.ends bielna_bias
