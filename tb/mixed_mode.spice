* =============================================================================
* mixed_mode.spice  differential and common-mode two-ports from four ports
* =============================================================================
* Needs the plot of an sp run with ports 1 and 2 on the input pair and 3 and
* 4 on the output pair, both ports of a pair at one reference impedance. The
* differential mode then sees twice that impedance and the common mode half
* of it (100 and 25 ohm for 50 ohm ports).

.control
* differential mode
let sdd11 = (s_1_1 - s_1_2 - s_2_1 + s_2_2)/2
let sdd12 = (s_1_3 - s_1_4 - s_2_3 + s_2_4)/2
let sdd21 = (s_3_1 - s_3_2 - s_4_1 + s_4_2)/2
let sdd22 = (s_3_3 - s_3_4 - s_4_3 + s_4_4)/2

* common mode
let scc11 = (s_1_1 + s_1_2 + s_2_1 + s_2_2)/2
let scc12 = (s_1_3 + s_1_4 + s_2_3 + s_2_4)/2
let scc21 = (s_3_1 + s_3_2 + s_4_1 + s_4_2)/2
let scc22 = (s_3_3 + s_3_4 + s_4_3 + s_4_4)/2

* Rollett K and determinant of each
let det_dd = sdd11*sdd22 - sdd12*sdd21
let k_dd = (1 - mag(sdd11)^2 - mag(sdd22)^2 + mag(det_dd)^2)/(2*mag(sdd12*sdd21))
let det_cc = scc11*scc22 - scc12*scc21
let k_cc = (1 - mag(scc11)^2 - mag(scc22)^2 + mag(det_cc)^2)/(2*mag(scc12*scc21))
.endc
