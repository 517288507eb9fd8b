BIELNA output P against N gain at 915 MHz
* =============================================================================
* imbalance.spice  gain of each output from the differential source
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

.control
set num_threads=1
ac lin 1 915e6 915e6
* each output from the differential available source voltage, EMF / 2
let gain_p_db = db(2*v(rfoutp))
let gain_n_db = db(2*v(rfoutn))
let imbalance_db = abs(gain_p_db - gain_n_db)
echo "gain_p_db = $&gain_p_db"
echo "gain_n_db = $&gain_n_db"
echo "imbalance_db = $&imbalance_db"
.endc
.end
