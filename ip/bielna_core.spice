* =============================================================================
* bielna_core.spice  input device, split cascode and bias mirror
* =============================================================================

.subckt bielna_core G S D MID VCAS VGB VGC IREF VDD VSS

* -----------------------------------------------------------------------------
* Input transconductor
* -----------------------------------------------------------------------------
* noise match on the power match, Re Yopt 18 mS at 3.0 mA
XM1 MID G S VSS sky130_fd_pr__nfet_01v8 w=739.8 l=0.25 nf=180
+ ad=125.77 as=128.11 pd=801.0 ps=826.8

* -----------------------------------------------------------------------------
* Split cascode
* -----------------------------------------------------------------------------
* M2A and M2B together are the 16 x 5 um cascode of high gain, kept above
* 50 mV of overdrive when fast and cold. In low gain M2C takes the place of
* M2B, so MID sees the same device and three quarters of the signal current
* returns to VDD, 12 dB below high gain.
* junctions as drawn, a shared MID strip split between its two groups
XM2A D VCAS MID VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4
+ ad=2.9 as=2.9 pd=21.16 ps=21.16
XM2B D VGB MID VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12
+ ad=8.7 as=10.225 pd=63.48 ps=69.09
XM2C VDD VGC MID VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12
+ ad=8.7 as=10.225 pd=63.48 ps=69.09

* -----------------------------------------------------------------------------
* Bias mirror
* -----------------------------------------------------------------------------
* M1's finger, one thirtieth of the count
* The source is on S rather than VSS, so the source coil's DC drop is common
* to both devices and M3's outer strips are M1's source strips.
XM3 IREF IREF S VSS sky130_fd_pr__nfet_01v8 w=24.66 l=0.25 nf=6
+ ad=4.192 as=4.192 pd=26.7 ps=26.7

.ends bielna_core
