BIELNA differential input match from 902 to 928 MHz
* =============================================================================
* sparam_diff.spice  differential input reflection over the band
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
sp lin 27 902e6 928e6
.endc

.include mixed_mode.spice

.control
* worst over the band
let sdd11_db = db(sdd11)
let sdd11_max_db = vecmax(sdd11_db)
echo "sdd11_max_db = $&sdd11_max_db"
.endc
.end
