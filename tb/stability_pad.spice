BIELNA two-port stability with port 1 at the pad
* =============================================================================
* stability_pad.spice  Rollett K of the chip alone, 10 MHz to 10 GHz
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
* Ports and amplifier
* -----------------------------------------------------------------------------
* Port 1 sits on the pad with no DC block or gate coil. Its DC level is set
* to the pad's own bias, so that no current flows in it.
VP1 RFIN 0 dc 0 ac 1 portnum 1 z0 50
XDUT RFIN RFOUT IREF VDD 0 EN GAIN_LOW VESD bielna
XMODES EN GAIN_LOW board_modes
XMIX RFOUT 0 board_mixer_cap
VP2 RFOUT 0 dc {vdd} ac 0 portnum 2 z0 2000

.control
set num_threads=1

* port 1 at the bias, three passes through the mirror
repeat 3
  op
  let level = v(iref)
  alter vp1 dc = $&level
end
op
let port_ua = abs(i(vp1))*1e6
echo "port1_dc_ua = $&port_ua"

* Rollett K and determinant
sp dec 100 10e6 10e9
let det = s_1_1*s_2_2 - s_1_2*s_2_1
let k = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(det)^2) / (2*mag(s_1_2*s_2_1))
let k_min = vecmin(k)
let delta_max = vecmax(mag(det))
echo "k_min = $&k_min"
echo "delta_max = $&delta_max"
.endc
.end
