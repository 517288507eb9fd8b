* ==========================================================================
* bielna_core.spice  input device, cascode and bias mirror
* ==========================================================================

.subckt bielna_core G S D VCAS IREF VSS

* ---------------------------------------------------------------------------
* Input transconductor
* ---------------------------------------------------------------------------
* Noise match on the power match: Re Yopt near 20 mS at 3.0 mA
XM1 MID G S VSS sky130_fd_pr__nfet_01v8 w=549.6 l=0.35 nf=120
+ ad=79.69 as=82.49 pd=584.4 ps=594.8

* ---------------------------------------------------------------------------
* Cascode
* ---------------------------------------------------------------------------
XM2 D VCAS MID VSS sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=32
+ ad=23.2 as=26.25 pd=169.3 ps=180.5

* ---------------------------------------------------------------------------
* Bias mirror
* ---------------------------------------------------------------------------
* M1's finger, one thirtieth of the count. The source is on S, not VSS, so
* the source coil's DC drop is common to both devices and the outer strips
* are M1's source strips.
XM3 IREF IREF S VSS sky130_fd_pr__nfet_01v8 w=18.32 l=0.35 nf=4
+ ad=2.656 as=5.45 pd=19.48 ps=29.86

.ends bielna_core
