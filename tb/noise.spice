BIELNA noise figure and gain at 915 MHz
* =============================================================================
* noise.spice  noise figure and gain at 915 MHz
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
* Source, amplifier and mixer load
* -----------------------------------------------------------------------------
VEMF EMF 0 dc 0 ac 1
XSRC EMF IN board_source
XIN IN RFIN board_input
XDUT RFIN RFOUT IREF VDD 0 EN GAIN_LOW VESD bielna
XMODES EN GAIN_LOW board_modes
XMIX RFOUT VDD 0 board_mixer

.include noise_measure.spice

.control
* gate resistance in use
let rg_ohm = @r.xdut.rg[resistance]
echo "rg_ohm = $&rg_ohm"
.endc
.end
