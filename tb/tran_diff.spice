BIELNA differential power-up and 915 MHz tone
* =============================================================================
* tran_diff.spice  power-up, settling and differential tone gain
* =============================================================================

.include ../ip/bielna_core_diff.spice
.include ../ip/bielna_bias.spice
.include ../ip/bielna_load.spice
.include ../ip/bielna_esd.spice
.include ../ip/bielna_diff.spice
.include board_diff.spice

* -----------------------------------------------------------------------------
* Timing
* -----------------------------------------------------------------------------
* Each gate settles through its own Rb and DC block. The control block
* repeats these times.
.param ftone=915e6 tone_start=12u
* -40 dBm available from 100 ohm
.param emf_peak=8.9443m

* -----------------------------------------------------------------------------
* Supplies and reference, ramped
* -----------------------------------------------------------------------------
VSUP VB 0 pwl(0 0 1u {vdd})
XSUP VB VDD board_supply
XESDS VB VESD board_esd_supply
XGND VSS board_ground
IREF VB IREF pwl(0 0 0.5u 0 1.5u 100u)

* enable follows the supply, high gain
VEN NEN 0 pwl(0 0 1u {vdd})
REN NEN EN 1k
VGL NGL 0 dc 0
RGL NGL GAIN_LOW 1k

* -----------------------------------------------------------------------------
* Source, amplifier and mixer loads
* -----------------------------------------------------------------------------
VEMF EMF 0 dc 0 sin(0 {emf_peak} {ftone} {tone_start})
XBALUN EMF INP INN board_balun
XBLOCK INP INN RFINP RFINN board_blocks
XDUT RFINP RFINN RFOUTP RFOUTN IREF VDD VSS EN GAIN_LOW VESD bielna_diff
XMIX RFOUTP RFOUTN VDD VSS board_mixers

.control
set num_threads=1
let tone_start = 12u
let t_end = 12.04u
let window = 18/915e6
let t_begin = t_end - window
let idd_from = 11.5u
let idd_to = 11.9u
* The step is left free up to 1 ns during power-up, as in the single-ended
* bench. The tone window is read over whole periods.
save v(rfoutp) v(rfoutn) vsup#branch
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

* fundamental across the outputs over 18 whole periods, window mean removed
let vout = v(rfoutp) - v(rfoutn)
meas tran vout_dc avg vout from=$&t_begin to=$&t_end
let phase = 2*pi*915e6*(time - tone_start)
let vsin = (vout - vout_dc)*sin(phase)
let vcos = (vout - vout_dc)*cos(phase)
meas tran sin_part integ vsin from=$&t_begin to=$&t_end
meas tran cos_part integ vcos from=$&t_begin to=$&t_end
let amplitude = 2*sqrt(sin_part^2 + cos_part^2)/window
let gain_db = 20*log10(amplitude/(8.9443m/2))
echo "gain_db = $&gain_db"
.endc
.end
