BIELNA differential noise figure and gain at 915 MHz
* =============================================================================
* noise_diff.spice  differential noise figure and gain at 915 MHz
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
* Source, amplifier and mixer loads
* -----------------------------------------------------------------------------
VEMF EMF 0 dc 0 ac 1
XBALUN EMF INP INN board_balun
XBLOCK INP INN RFINP RFINN board_blocks
XDUT RFINP RFINN RFOUTP RFOUTN IREF VDD VSS EN GAIN_LOW VESD bielna_diff
XMODES EN GAIN_LOW board_modes
XMIX RFOUTP RFOUTN VDD VSS board_mixers

.include noise_measure_diff.spice

.control
* gate resistance in use, each half
let rg_ohm = @r.xdut.rgp[resistance]
echo "rg_ohm = $&rg_ohm"
.endc
.end
