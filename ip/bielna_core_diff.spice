* =============================================================================
* bielna_core_diff.spice  input device, split cascode and mirror of one half
* =============================================================================

.subckt bielna_core_diff G S D MID VCAS VGB VGC IREF VDD VSS

* -----------------------------------------------------------------------------
* Input transconductor
* -----------------------------------------------------------------------------
* 2.75 mA from 50 uA, chosen with the gate coil by make coil-sweep
* junctions as drawn in seven rows of 32 fingers: 110 drain strips of 0.34 um,
* 103 source strips of 0.34 um and 14 row ends of 0.265 um, gate edges counted
XM1 MID G S VSS sky130_fd_pr__nfet_01v8 w=508.2 l=0.25 nf=220
+ ad=86.39 as=89.47 pd=583.0 ps=618.0

* -----------------------------------------------------------------------------
* Split cascode
* -----------------------------------------------------------------------------
* as in the single-ended core
XM2A D VCAS MID VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4
+ ad=2.9 as=2.9 pd=21.16 ps=21.16
XM2B D VGB MID VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12
+ ad=8.7 as=10.225 pd=63.48 ps=69.09
XM2C VDD VGC MID VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12
+ ad=8.7 as=10.225 pd=63.48 ps=69.09

* -----------------------------------------------------------------------------
* Bias mirror
* -----------------------------------------------------------------------------
* four of M1's fingers, ratio 55, at the centre of the middle row
* junctions as drawn, the source strips beside M1 split between the devices
XM3 IREF IREF S VSS sky130_fd_pr__nfet_01v8 w=9.24 l=0.25 nf=4
+ ad=1.571 as=1.571 pd=10.6 ps=10.6

.ends bielna_core_diff
