Balanced resistive pad as a four-port
* =============================================================================
* mixed_mode_pad.spice  known-answer case for the mixed-mode two-ports
* =============================================================================
* Series 100 ohm in each leg, 1 kohm and 1 pF across the outputs and 3 kohm
* from each output to ground. The pad is symmetric, so its differential-mode
* two-port is the half circuit with 500 ohm and 2 pF in the shunt, and its
* common-mode two-port the half circuit with 3 kohm alone, each between
* 50 ohm and 2 kohm.

VP1 INP 0 dc 0 ac 1 portnum 1 z0 50
VP2 INN 0 dc 0 ac 1 portnum 2 z0 50
VP3 OUTP 0 dc 0 ac 1 portnum 3 z0 2000
VP4 OUTN 0 dc 0 ac 1 portnum 4 z0 2000

RSP INP OUTP 100
RSN INN OUTN 100
RD OUTP OUTN 1k
CD OUTP OUTN 1p
RGP OUTP 0 3k
RGN OUTN 0 3k

.control
set num_threads=1
sp lin 11 10e6 1010e6
.endc

.include ../../tb/mixed_mode.spice

.control
* extremes over the sweep
let k_dd_min = vecmin(k_dd)
let delta_dd_max = vecmax(mag(det_dd))
let k_cc_min = vecmin(k_cc)
let delta_cc_max = vecmax(mag(det_cc))
echo "k_dd_min = $&k_dd_min"
echo "delta_dd_max = $&delta_dd_max"
echo "k_cc_min = $&k_cc_min"
echo "delta_cc_max = $&delta_cc_max"

* each mode's parameters at the last point, 1010 MHz
let part = real(sdd11[10])
echo "sdd11_re = $&part"
let part = imag(sdd11[10])
echo "sdd11_im = $&part"
let part = real(sdd12[10])
echo "sdd12_re = $&part"
let part = imag(sdd12[10])
echo "sdd12_im = $&part"
let part = real(sdd21[10])
echo "sdd21_re = $&part"
let part = imag(sdd21[10])
echo "sdd21_im = $&part"
let part = real(sdd22[10])
echo "sdd22_re = $&part"
let part = imag(sdd22[10])
echo "sdd22_im = $&part"
let part = real(scc11[10])
echo "scc11_re = $&part"
let part = imag(scc11[10])
echo "scc11_im = $&part"
let part = real(scc12[10])
echo "scc12_re = $&part"
let part = imag(scc12[10])
echo "scc12_im = $&part"
let part = real(scc21[10])
echo "scc21_re = $&part"
let part = imag(scc21[10])
echo "scc21_im = $&part"
let part = real(scc22[10])
echo "scc22_re = $&part"
let part = imag(scc22[10])
echo "scc22_im = $&part"
.endc
.end
