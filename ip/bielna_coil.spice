* =============================================================================
* bielna_coil.spice  lumped coil with series loss
* =============================================================================
* The series resistance gives the stated Q at 915 MHz only. A real spiral's
* loss rises with frequency, which this model leaves out.

.subckt bielna_coil a b l=1n q=8
L1 a mid {l}
R1 mid b {2*3.14159265*915e6*l/q}
.ends bielna_coil
