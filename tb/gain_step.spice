BIELNA gain-step settling with a tone
* =============================================================================
* gain_step.spice  GAIN_LOW toggled during a 915 MHz tone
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
* -40 dBm available, from the operating point on
VEMF EMF 0 dc 0 sin(0 6.3246m 915e6 0)
XSRC EMF IN board_source
XIN IN RFIN board_input
XDUT RFIN RFOUT IREF VDD 0 EN GAIN_LOW VESD bielna
XMIX RFOUT VDD 0 board_mixer

* -----------------------------------------------------------------------------
* Mode inputs
* -----------------------------------------------------------------------------
* low gain from 100 ns, high gain again from 450 ns, 1 ns edges. Each mode
* holds 350 ns, over four times the slowest settling seen at the corners
* (80 ns) plus the 100 ns tail that the settled gain is taken over.
VEN NEN 0 dc {vdd}
REN NEN EN 1k
VGL NGL 0 pwl(0 0 0.1u 0 0.101u {vdd} 0.45u {vdd} 0.451u 0)
RGL NGL GAIN_LOW 1k

.control
set num_threads=1
let t_low = 0.1e-6
let t_high = 0.45e-6
let t_stop = 0.8e-6
let emf_peak = 6.3246e-3
let hertz = 915e6

* 40 points a period, uniform for the analysis
let step = 1/(40*hertz)
set step = "$&step"
save v(rfout) vsup#branch
tran $step 0.8u 0 $step
print t_low t_high t_stop emf_peak hertz > gain_step_times.txt

* supply current with reference, settled in each mode
meas tran idd_high avg i(vsup) from=0.05u to=0.1u
meas tran idd_low avg i(vsup) from=0.4u to=0.45u
let idd_high_gain_ma = -idd_high*1e3
let idd_low_gain_ma = -idd_low*1e3
let idd_change_pct = 100*(idd_low - idd_high)/idd_high
echo "idd_high_gain_ma = $&idd_high_gain_ma"
echo "idd_low_gain_ma = $&idd_low_gain_ma"
echo "idd_change_pct = $&idd_change_pct"

linearize v(rfout)
wrdata gain_step_wave.txt v(rfout)
.endc
.end
