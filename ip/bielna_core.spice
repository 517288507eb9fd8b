* ==========================================================================
* bielna_core.spice  input device, cascode and bias mirror
* ==========================================================================

.subckt bielna_core G S D IREF VDD VSS

* ---------------------------------------------------------------------------
* Input transconductor
* ---------------------------------------------------------------------------
* NF valley of the bias sweep at 3.0 mA: gm/ID 11 S/A at L 0.35 um,
* 90 fingers of 3.26 um, Cgg 0.69 pF. Gates contacted at both ends.
* Strips of 0.29 um inside and 0.45 um at the ends, perimeters with gate edges
XM1 MID GI S VSS sky130_fd_pr__nfet_01v8 w=293.4 l=0.35 nf=90
+ ad=42.54 as=44.53 pd=319.5 ps=327.2

* ---------------------------------------------------------------------------
* Cascode
* ---------------------------------------------------------------------------
* Narrowest width on the flat NF bottom of the cascode sweep, minimum
* length for the least middle-node capacitance
XM2 DI VCAS MID VSS sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=32
+ ad=23.2 as=26.25 pd=169.3 ps=180.5

* Cascode gate fed through 12 kohm and 2 pF (40 dB at 915 MHz), because
* bond-wire bounce on VDD would otherwise reach M1's drain and cancel the
* input resistance through Cgd
XRC VDD VCAS VSS sky130_fd_pr__res_high_po w=0.35 l=11
XCC VCAS VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* ---------------------------------------------------------------------------
* Bias mirror
* ---------------------------------------------------------------------------
* M1's finger, one thirtieth of the count, so 100 uA gives 3.0 mA
XM3 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=9.78 l=0.35 nf=3
+ ad=2.412 as=2.412 pd=14.52 ps=14.52

* Bypass of the mirror gate, 87 ohm at 915 MHz against Rb
XCB IREF VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* Isolation, 134 kohm so that res low still leaves 114 kohm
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
