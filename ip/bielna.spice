* ==========================================================================
* bielna.spice  BIELNA top level
* ==========================================================================
* Decks include bielna_coil, bielna_core and bielna_load before this file.

.subckt bielna RFIN RFOUT IREF VDD VSS

* ---------------------------------------------------------------------------
* Gate resistance estimate
* ---------------------------------------------------------------------------
* The kit's model has no gate resistance. Poly 48.2 ohm/sq, 90 fingers
* of 3.26 um at 0.35 um contacted at both ends, plus 0.3 ohm of contacts.
.param rpoly=48.2 wfinger=3.26 lgate=0.35 nfinger=90 rcontact=0.3
.param rgate={rpoly*wfinger/(12*lgate*nfinger) + rcontact}
RG RFIN G {rgate}

* ---------------------------------------------------------------------------
* Pad
* ---------------------------------------------------------------------------
CPAD RFIN VSS 47f

* ---------------------------------------------------------------------------
* Cells
* ---------------------------------------------------------------------------
XCORE G S D IREF VDD VSS bielna_core
* Real-part condition of the bias sweep, wT Ls near 42 ohm
XLS SC VSS bielna_coil l=0.83n q=8
XLOAD RFOUT VDD VSS bielna_load

* ---------------------------------------------------------------------------
* Estimated wire loads between cells
* ---------------------------------------------------------------------------
RWS S SC 0.2
CWS S VSS 30f
RWO D RFOUT 0.3
CWO RFOUT VSS 30f

.ends bielna
