* =============================================================================
* bielna_core.spice  input device, cascode and bias mirror
* =============================================================================

.subckt bielna_core G S D VCAS IREF VSS

* -----------------------------------------------------------------------------
* Input transconductor
* -----------------------------------------------------------------------------
* noise match on the power match, Re Yopt 18 mS at 3.0 mA
XM1 MID G S VSS sky130_fd_pr__nfet_01v8 w=739.8 l=0.25 nf=180
+ ad=125.77 as=128.11 pd=801.0 ps=826.8

* -----------------------------------------------------------------------------
* Cascode
* -----------------------------------------------------------------------------
* kept above 50 mV of overdrive when fast and cold
XM2 D VCAS MID VSS sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16
+ ad=11.6 as=14.65 pd=84.64 ps=95.86

* -----------------------------------------------------------------------------
* Bias mirror
* -----------------------------------------------------------------------------
* M1's finger, one thirtieth of the count
* The source is on S rather than VSS, so the source coil's DC drop is common
* to both devices and M3's outer strips are M1's source strips.
XM3 IREF IREF S VSS sky130_fd_pr__nfet_01v8 w=24.66 l=0.25 nf=6
+ ad=4.192 as=4.192 pd=26.7 ps=26.7

.ends bielna_core
