BIELNA mixed-mode stability from 10 MHz to 10 GHz
* =============================================================================
* stability_diff.spice  differential and common-mode K, 10 MHz to 10 GHz
* =============================================================================

.include ../ip/bielna_core_diff.spice
.include ../ip/bielna_bias.spice
.include ../ip/bielna_load.spice
.include ../ip/bielna_esd.spice
.include ../ip/bielna_diff.spice
.include board_diff.spice

* -----------------------------------------------------------------------------
* Supplies and reference
* -----------------------------------------------------------------------------
VSUP VB 0 dc {vdd}
XSUP VB VDD board_supply
XESDS VB VESD board_esd_supply
XGND VSS board_ground
IREF VB IREF dc 100u

* -----------------------------------------------------------------------------
* Ports and amplifier
* -----------------------------------------------------------------------------
* 50 ohm on each input leg to the board's ground, where the balun is. Each
* output port is 2 kohm to the die's VDD, as the on-chip mixer is, so that
* no mixer current returns through the shared wires.
VP1 INP 0 dc 0 ac 1 portnum 1 z0 50
VP2 INN 0 dc 0 ac 1 portnum 2 z0 50
XBLOCK INP INN RFINP RFINN board_blocks
XDUT RFINP RFINN RFOUTP RFOUTN IREF VDD VSS EN GAIN_LOW VESD bielna_diff
XMODES EN GAIN_LOW board_modes
XCAPP RFOUTP VSS board_mixer_cap
XCAPN RFOUTN VSS board_mixer_cap
VP3 RFOUTP VDD dc 0 ac 0 portnum 3 z0 2000
VP4 RFOUTN VDD dc 0 ac 0 portnum 4 z0 2000

.control
set num_threads=1
sp dec 100 10e6 10e9
.endc

.include mixed_mode.spice

.control
* Rollett K and determinant of each mode
let k_dd_min = vecmin(k_dd)
let delta_dd_max = vecmax(mag(det_dd))
let k_cc_min = vecmin(k_cc)
let delta_cc_max = vecmax(mag(det_cc))
echo "k_dd_min = $&k_dd_min"
echo "delta_dd_max = $&delta_dd_max"
echo "k_cc_min = $&k_cc_min"
echo "delta_cc_max = $&delta_cc_max"
.endc
.end
