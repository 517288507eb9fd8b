* =============================================================================
* bielna.spice  BIELNA top level
* =============================================================================
* Decks include bielna_core, bielna_bias, bielna_load and bielna_esd first.

* lumped coil model
.include bielna_coil.spice

* gate resistance from the GDS
.include ../build/gate/bielna_gate.spice

* source coil, centred on the extracted core
.param lsource=1.8n

.subckt bielna RFIN RFOUT IREF VDD VSS EN GAIN_LOW VESD

* -----------------------------------------------------------------------------
* Pad and gate
* -----------------------------------------------------------------------------
CPAD RFIN VSS 47f
XESD RFIN VESD VSS bielna_esd
RG RFIN G {rgate}

* -----------------------------------------------------------------------------
* Cells
* -----------------------------------------------------------------------------
XCORE G S D MID VCAS VGB VGC IREF VDD VSS bielna_core
XBIAS G VCAS VGB VGC MID IREF EN GAIN_LOW VDD VSS bielna_bias
XLS SC VSS bielna_coil l={lsource} q=8
XLOAD RFOUT VDD VSS bielna_load

* -----------------------------------------------------------------------------
* Tank coil
* -----------------------------------------------------------------------------
* Lumped here, since Magic extracts no inductance from the load cell.
* 780 ohm parallel at Q 8
XLC VDD RFOUT bielna_coil l=17n q=8

* -----------------------------------------------------------------------------
* Estimated wires between cells
* -----------------------------------------------------------------------------
RWS S SC 0.2
CWS S VSS 30f
RWO D RFOUT 0.3
CWO RFOUT VSS 30f

* switched cascode gates and MID, core to bias cell
CWM MID VSS 10f
CWB VGB VSS 10f
CWC VGC VSS 10f

.ends bielna
