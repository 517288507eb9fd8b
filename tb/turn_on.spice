BIELNA power-down current and turn-on
* =============================================================================
* turn_on.spice  power-down current, turn-on and tone check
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
* VPIN reads the VDD pin alone. The reference stays on through power-down.
VSUP VB 0 dc {vdd}
VPIN VB VBP dc 0
XSUP VBP VDD board_supply
XESDS VB VESD board_esd_supply
IREF VB IREF dc 100u

* -----------------------------------------------------------------------------
* Source, amplifier and mixer load
* -----------------------------------------------------------------------------
* The tone is set on in the second run only.
VEMF EMF 0 dc 0 ac 1 sin(0 0 915e6 0)
XSRC EMF IN board_source
XIN IN RFIN board_input
XDUT RFIN RFOUT IREF VDD 0 EN GAIN_LOW VESD bielna
XMIX RFOUT VDD 0 board_mixer

* -----------------------------------------------------------------------------
* Mode inputs
* -----------------------------------------------------------------------------
* EN is high in the operating point and the .ac runs, and rises at 0.5 us
* in the transients.
VEN NEN 0 dc {vdd} pwl(0 0 0.5u 0 0.501u {vdd})
REN NEN EN 1k
VGL NGL 0 dc 0
RGL NGL GAIN_LOW 1k

.control
set num_threads=1
set t_enable = 0.5e-6
set t_stop = 22.5e-6
set emf_peak = 6.3246e-3
set steps = 14

* -----------------------------------------------------------------------------
* Settled gain
* -----------------------------------------------------------------------------
op
let level = v(xdut.g)
set vg_settled = "$&level"
ac lin 1 915e6 915e6
let gain = db(2*v(rfout))
set gain_settled = "$&gain"
let edge = gain - 1
set target = "$&edge"

* -----------------------------------------------------------------------------
* Band edge
* -----------------------------------------------------------------------------
* The reference is scaled until the gain is 1 dB off settled, and M1's gate
* voltage there is the band's edge. The bias reaches M1 through Rb alone,
* so the gate moves quasi-statically. The tone run checks that assumption.
set low = 0.2
set high = 1
repeat $steps
  let middle = ($low + $high)/2
  set scale = "$&middle"
  let current = middle*100e-6
  alter iref dc = $&current
  ac lin 1 915e6 915e6
  let gain = db(2*v(rfout))
  if gain lt $target
    set low = $scale
  else
    set high = $scale
  end
end
let current = $high*100e-6
alter iref dc = $&current
op
let level = v(xdut.g)
set vg_low = "$&level"

* local slope of gain against gate voltage above the edge
let current = ($high + 0.02)*100e-6
alter iref dc = $&current
op
let level = v(xdut.g)
set vg_above = "$&level"
ac lin 1 915e6 915e6
let slope = (db(2*v(rfout)) - $target)/($vg_above - $vg_low)
set slope = "$&slope"

* upper edge, 1 dB above settled
let edge = $gain_settled + 1
set target_high = "$&edge"
set low = 1
set high = 4
repeat $steps
  let middle = ($low + $high)/2
  set scale = "$&middle"
  let current = middle*100e-6
  alter iref dc = $&current
  ac lin 1 915e6 915e6
  let gain = db(2*v(rfout))
  if gain lt $target_high
    set low = $scale
  else
    set high = $scale
  end
end
let current = $low*100e-6
alter iref dc = $&current
op
let level = v(xdut.g)
set vg_high = "$&level"
alter iref dc = 100e-6

* -----------------------------------------------------------------------------
* Turn-on, tone off
* -----------------------------------------------------------------------------
save v(xdut.g) vpin#branch
tran 1n $t_stop 0 5n
meas tran idd_off avg i(vpin) from=0.1u to=0.45u
let idd_off_ua = idd_off*1e6
set idd_off_ua = "$&idd_off_ua"

* last time outside the band
let outside = (v(xdut.g) lt $vg_low) | (v(xdut.g) gt $vg_high)
let t_last = vecmax(time*outside)
let turn_on = (t_last - $t_enable)*1e6
set turn_on_us = "$&turn_on"
set t_tone = "$&t_last"

* -----------------------------------------------------------------------------
* Tone from the turn-on time
* -----------------------------------------------------------------------------
* 40 ns of -40 dBm, the last 18 periods analysed
let t_end = t_last + 40e-9
set t_end = "$&t_end"
alter @vemf[sin] = [ 0 $emf_peak 915e6 $t_tone ]
save v(rfout) v(xdut.g)
tran 20p $t_end 0 1n
let window = 18/915e6
let t_begin = $t_end - window
set t_begin = "$&t_begin"
meas tran vout_dc avg v(rfout) from=$t_begin to=$t_end
meas tran vg_window avg v(xdut.g) from=$t_begin to=$t_end
let phase = 2*pi*915e6*(time - $t_tone)
let vsin = (v(rfout) - vout_dc)*sin(phase)
let vcos = (v(rfout) - vout_dc)*cos(phase)
meas tran sin_part integ vsin from=$t_begin to=$t_end
meas tran cos_part integ vcos from=$t_begin to=$t_end
let amplitude = 2*sqrt(sin_part^2 + cos_part^2)/window
let tone_gain = db(amplitude/($emf_peak/2))
let expected = $target + $slope*(vg_window - $vg_low)
let tone_error_db = abs(tone_gain - expected)
let tone_below_db = $gain_settled - tone_gain

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------
echo "gain_settled_db = $gain_settled"
echo "vg_settled = $vg_settled"
echo "vg_band_low = $vg_low"
echo "vg_band_high = $vg_high"
echo "idd_off_ua = $idd_off_ua"
echo "turn_on_us = $turn_on_us"
echo "tone_gain_db = $&tone_gain"
echo "tone_below_settled_db = $&tone_below_db"
echo "tone_error_db = $&tone_error_db"
.endc
.end
