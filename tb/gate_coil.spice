BIELNA gate coil, drawn halves and their model
* =============================================================================
* gate_coil.spice  gate coil continuity and per-side figures
* =============================================================================

.include ../ip/bielna_gate_coil.spice
.include ../build/gate_coil/bielna_gate_coil.spice

* -----------------------------------------------------------------------------
* Drawn cell, each half from pad to gate
* -----------------------------------------------------------------------------
VPP PADP 0 dc 0
IGP 0 GATEP dc 1m
VPN PADN 0 dc 0
IGN 0 GATEN dc 1m
XCOIL PADP GATEP PADN GATEN 0 bielna_gate_coil

* -----------------------------------------------------------------------------
* Model of one side, gate end grounded
* -----------------------------------------------------------------------------
VSIDE SIDE 0 dc 0 ac 1
XSIDE SIDE 0 0 bielna_gate_coil_half

.control
set num_threads=1
op
let drawn_p_ohm = v(gatep)/1m
let drawn_n_ohm = v(gaten)/1m
echo "drawn_p_ohm = $&drawn_p_ohm"
echo "drawn_n_ohm = $&drawn_n_ohm"

* series L of one side at 10 MHz, its impedance at 915 MHz
ac lin 1 10e6 10e6
let l_side_nh = imag(-1/i(vside))/(2*pi*10e6)*1e9
echo "l_side_nh = $&l_side_nh"
ac lin 1 915e6 915e6
let zside = -1/i(vside)
let r_side_ohm = real(zside)
let q_side = imag(zside)/real(zside)
echo "r_side_ohm = $&r_side_ohm"
echo "q_side = $&q_side"
.endc
.end
