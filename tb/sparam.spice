BIELNA input match from 902 to 928 MHz
* =============================================================================
* sparam.spice  input reflection over the band
* =============================================================================

.include ../ip/bielna_core.spice
.include ../ip/bielna_bias.spice
.include ../ip/bielna_load.spice
.include ../ip/bielna_esd.spice
.include ../ip/bielna.spice
.include board.spice

* -----------------------------------------------------------------------------
* Supplies and reference
* -----------------------------------------------------------------------------
VSUP VB 0 dc {vdd}
XSUP VB VDD board_supply
XESDS VB VESD board_esd_supply
IREF VB IREF dc 100u

* -----------------------------------------------------------------------------
* Ports and amplifier
* -----------------------------------------------------------------------------
* port 2 at {vdd}, no current in its reference
VP1 IN 0 dc 0 ac 1 portnum 1 z0 50
XIN IN RFIN board_input
XDUT RFIN RFOUT IREF VDD 0 EN GAIN_LOW VESD bielna
XMODES EN GAIN_LOW board_modes
XMIX RFOUT 0 board_mixer_cap
VP2 RFOUT 0 dc {vdd} ac 0 portnum 2 z0 2000

.control
set num_threads=1
* worst over the band
sp lin 27 902e6 928e6
let s11_db = db(s_1_1)
let s11_max_db = vecmax(s11_db)
echo "s11_max_db = $&s11_max_db"
.endc
.end
