BIELNA power-up and 915 MHz tone
* =============================================================================
* tran.spice  power-up, settling and tone gain
* =============================================================================

.include ../ip/bielna_core.spice
.include ../ip/bielna_bias.spice
.include ../ip/bielna_load.spice
.include ../ip/bielna_esd.spice
.include ../ip/bielna.spice
.include board.spice

* -----------------------------------------------------------------------------
* Timing
* -----------------------------------------------------------------------------
* The bias settles through Rb in about 12 us, so the tone waits 20 us.
* The control block repeats these times.
.param ftone=915e6 tone_start=20u
.param emf_peak=6.3246m

* -----------------------------------------------------------------------------
* Supplies and reference, ramped
* -----------------------------------------------------------------------------
VSUP VB 0 pwl(0 0 1u {vdd})
XSUP VB VDD board_supply
XESDS VB VESD board_esd_supply
IREF VB IREF pwl(0 0 0.5u 0 1.5u 100u)

* enable follows the supply, high gain
VEN NEN 0 pwl(0 0 1u {vdd})
REN NEN EN 1k
VGL NGL 0 dc 0
RGL NGL GAIN_LOW 1k

* -----------------------------------------------------------------------------
* Source, amplifier and mixer load
* -----------------------------------------------------------------------------
* -40 dBm available
VEMF EMF 0 dc 0 sin(0 {emf_peak} {ftone} {tone_start})
XSRC EMF IN board_source
XIN IN RFIN board_input
XDUT RFIN RFOUT IREF VDD 0 EN GAIN_LOW VESD bielna
XMIX RFOUT VDD 0 board_mixer

.control
set num_threads=1
let tone_start = 20u
let t_end = 20.04u
let window = 18/915e6
let t_begin = t_end - window
let idd_from = 19.5u
let idd_to = 19.9u
* The step is left free up to 1 ns, because a fixed 20 ps step over the
* whole power-up takes a million points on the extracted core. The tone
* window still follows the sine within 0.03 dB of the .ac gain.
save v(rfout) vsup#branch
tran 20p $&t_end 0 1n

* supply current before the tone, reference included
let idd = -i(vsup)
meas tran idd_avg avg idd from=$&idd_from to=$&idd_to
let idd_ma = idd_avg*1e3
echo "idd_ma = $&idd_ma"

* settling, last time outside 1 % of the settled current
let outside = (abs(idd - idd_avg) gt 0.01*idd_avg) * (time lt idd_to)
let settle_us = vecmax(time*outside)*1e6
echo "settle_us = $&settle_us"

* fundamental at the mixer node over 18 whole periods
* The window mean is taken out first, because the 1.8 V at the node leaks
* into the product through the integration error.
meas tran vout_dc avg v(rfout) from=$&t_begin to=$&t_end
let phase = 2*pi*915e6*(time - tone_start)
let vsin = (v(rfout) - vout_dc)*sin(phase)
let vcos = (v(rfout) - vout_dc)*cos(phase)
meas tran sin_part integ vsin from=$&t_begin to=$&t_end
meas tran cos_part integ vcos from=$&t_begin to=$&t_end
let amplitude = 2*sqrt(sin_part^2 + cos_part^2)/window
let gain_db = 20*log10(amplitude/(6.3246m/2))
echo "gain_db = $&gain_db"
.endc
.end
