* =============================================================================
* core_split.spice  small core for the block split
* =============================================================================
* Two input fingers, one finger of each cascode device and one mirror
* finger, with a capacitor of each kind. D to G (2 fF), VCAS to S (3 fF)
* and VGB to G (1 fF) bridge the blocks.

.subckt bielna_core G S D MID VCAS VGB VGC IREF VDD VSS
X0 mid G S VSS sky130_fd_pr__nfet_01v8 w=4 l=0.25
X1 S G mid VSS sky130_fd_pr__nfet_01v8 w=4 l=0.25
X2 D VCAS mid VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
X3 IREF IREF S VSS sky130_fd_pr__nfet_01v8 w=4 l=0.25
X4 mid VGB D VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
X5 VDD VGC mid VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
Cw0 D G 2e-15
Cw1 D mid 18e-15
Cw2 G S 80e-15
Cw3 VCAS S 3e-15
Cw4 VCAS VSS 5e-15
Cw5 G net_1 1e-16
Cw6 VDD mid 4e-15
Cw7 VGC VSS 6e-15
Cw8 VGB G 1e-15
Rfloat0 net_1 0 1e15
.ends bielna_core
