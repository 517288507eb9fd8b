BIELNA differential gain step at 915 MHz
* =============================================================================
* modes_diff.spice  high-gain and low-gain differential voltage gain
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
XMIX RFOUTP RFOUTN VDD VSS board_mixers

* -----------------------------------------------------------------------------
* Mode inputs
* -----------------------------------------------------------------------------
VEN NEN 0 dc {vdd}
REN NEN EN 1k
VGL NGL 0 dc 0
RGL NGL GAIN_LOW 1k

.control
set num_threads=1
* gain from the differential available source voltage, EMF / 2
ac lin 1 915e6 915e6
let gain_high_db = db(2*(v(rfoutp) - v(rfoutn)))
let level = @vsup[dc]
alter vgl dc = $&level
ac lin 1 915e6 915e6
let gain_low_db = db(2*(v(rfoutp) - v(rfoutn)))
let gain_step_db = ac1.gain_high_db - gain_low_db
let gain_high_db = ac1.gain_high_db
echo "gain_high_db = $&gain_high_db"
echo "gain_low_db = $&gain_low_db"
echo "gain_step_db = $&gain_step_db"
.endc
.end
