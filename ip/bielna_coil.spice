* =============================================================================
* bielna_coil.spice  lumped on-chip coil with series loss
* =============================================================================
* Q is met at typical met5 and 27 C. The loss scales with the corner's met5
* sheet resistance (rm5) and follows temperature by the kit's met5
* coefficients, referred to 27 C, so res high at 85 C gives Q 5.3 to 5.7 for a
* coil set to Q 8. A real spiral's loss also rises with frequency, which this
* model leaves out.

.param rm5_typical=0.0285

.subckt bielna_coil a b l=1n q=8
L1 a mid {l}
R1 mid b {2*3.14159265*915e6*l/q*rm5/rm5_typical}
+ tc1={tc1sky130_fd_pr__res_generic_m5} tc2={tc2sky130_fd_pr__res_generic_m5}
.ends bielna_coil
