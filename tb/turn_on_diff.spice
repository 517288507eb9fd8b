BIELNA differential power-down current
* =============================================================================
* turn_on_diff.spice  VDD pin current with EN low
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
* VPIN reads the VDD pin alone. The reference stays on through power-down.
VSUP VB 0 dc {vdd}
VPIN VB VBP dc 0
XSUP VBP VDD board_supply
XESDS VB VESD board_esd_supply
XGND VSS board_ground
IREF VB IREF dc 100u

* -----------------------------------------------------------------------------
* Source, amplifier and mixer loads
* -----------------------------------------------------------------------------
VEMF EMF 0 dc 0
XBALUN EMF INP INN board_balun
XBLOCK INP INN RFINP RFINN board_blocks
XDUT RFINP RFINN RFOUTP RFOUTN IREF VDD VSS EN GAIN_LOW VESD bielna_diff
XMIX RFOUTP RFOUTN VDD VSS board_mixers

* -----------------------------------------------------------------------------
* Mode inputs
* -----------------------------------------------------------------------------
VEN NEN 0 dc 0
REN NEN EN 1k
VGL NGL 0 dc 0
RGL NGL GAIN_LOW 1k

.control
set num_threads=1
* The operating point holds EN low from the start, so the window only waits
* for the bond wires and decoupling to ring down.
save vpin#branch
tran 1n 0.5u 0 5n
meas tran idd_off avg i(vpin) from=0.3u to=0.5u
let idd_diff_off_ua = idd_off*1e6
echo "idd_diff_off_ua = $&idd_diff_off_ua"
.endc
.end
