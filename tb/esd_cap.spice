BIELNA pad diode capacitance at 0 V
* =============================================================================
* esd_cap.spice  pad diode capacitance at 0 V
* =============================================================================

.include ../ip/bielna_esd.spice

* -----------------------------------------------------------------------------
* Cell at 0 V
* -----------------------------------------------------------------------------
VIN RFIN 0 dc 0 ac 1
XESD RFIN 0 0 bielna_esd

.control
set num_threads=1
ac lin 1 915e6 915e6
let esd_cap_ff = imag(-i(vin))/(2*pi*915e6)*1e15
echo "esd_cap_ff = $&esd_cap_ff"
.endc
.end
