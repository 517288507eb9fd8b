BIELNA half core, M1 drain current from 50 uA
* =============================================================================
* core_diff_bias.spice  M1 drain current of one half from 50 uA
* =============================================================================

.include ../ip/bielna_coil.spice
.include ../ip/bielna_core_diff.spice

* -----------------------------------------------------------------------------
* Supply and reference
* -----------------------------------------------------------------------------
* The halves share the 100 uA reference, so each mirror sees half of it
VSUP VB 0 dc {vdd}
IREF VB IREF dc 50u
VD   VB D dc 0
VM2C VB DC dc 0

* -----------------------------------------------------------------------------
* Half core, biased as in bielna_diff in high gain
* -----------------------------------------------------------------------------
* Rb carries no DC current, so the gate sits at the mirror's drain. The
* cascode gates reach VDD through the bias cell's filter and pass device,
* and the off M2C gate is held at MID.
RB IREF G 118k
XCORE G S D MID VB VB MID IREF DC 0 bielna_core_diff

* source coil and wire of bielna_diff
RWS S SC 0.2
XLS SC 0 bielna_coil l=2.38n q=8

.control
set num_threads=1
op
let id_m1_ma = (i(vd) + i(vm2c))*1e3
let mirror_ratio = (i(vd) + i(vm2c))/50u
let mid_v = v(mid)
let gate_v = v(g)
let source_mv = v(s)*1e3
echo "id_m1_ma = $&id_m1_ma"
echo "mirror_ratio = $&mirror_ratio"
echo "mid_v = $&mid_v"
echo "gate_v = $&gate_v"
echo "source_mv = $&source_mv"
.endc
.end
