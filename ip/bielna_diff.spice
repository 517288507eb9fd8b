* =============================================================================
* bielna_diff.spice  differential BIELNA with the integrated gate coil
* =============================================================================
* Decks include bielna_core_diff, bielna_bias, bielna_load and bielna_esd first.

.include bielna_coil.spice
.include ../build/gate_coil/bielna_gate_coil.spice

* M1's gate resistance rgate_diff, from the drawn half core
.include ../build/gate/bielna_gate_diff.spice

* Source coil, re-centred from the sweep's 2.38 nH on the whole differential
* amplifier with the extracted core. The low-gain cascode and tank noise falls
* as the input stage's Gm rises, and the MIM across the pads restores the match.
.param lsource_diff=1.2n

.subckt bielna_diff RFINP RFINN RFOUTP RFOUTN IREF VDD VSS EN GAIN_LOW VESD

* -----------------------------------------------------------------------------
* Pads and gate coils
* -----------------------------------------------------------------------------
CPADP RFINP VSS 47f
CPADN RFINN VSS 47f
XESDP RFINP VESD VSS bielna_esd
XESDN RFINN VESD VSS bielna_esd
XLG RFINP LGP RFINN LGN VSS bielna_gate_coil_model

* Across the pads it raises the input's real part towards 100 ohm, so the
* source coil can be smaller and the stage's Gm higher in low gain.
XCIN RFINP RFINN sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* gate leads from the coil's inner turn to the cores, estimated
RWGP LGP GIP 0.2
CWGP GIP VSS 20f
RWGN LGN GIN 0.2
CWGN GIN VSS 20f
RGP GIP GP {rgate_diff}
RGN GIN GN {rgate_diff}

* -----------------------------------------------------------------------------
* Half P
* -----------------------------------------------------------------------------
XCOREP GP SP DP MIDP VCASP VGBP VGCP IREF VDD VSS bielna_core_diff
XBIASP GP VCASP VGBP VGCP MIDP IREF EN GAIN_LOW VDD VSS bielna_bias
XLSP SCP VSS bielna_coil l={lsource_diff} q=8
XLOADP RFOUTP VDD VSS bielna_load
XLCP VDD RFOUTP bielna_coil l=17n q=8
RWSP SP SCP 0.2
CWSP SP VSS 30f
RWOP DP RFOUTP 0.3
CWOP RFOUTP VSS 30f
CWMP MIDP VSS 10f
CWBP VGBP VSS 10f
CWCP VGCP VSS 10f

* -----------------------------------------------------------------------------
* Half N
* -----------------------------------------------------------------------------
XCOREN GN SN DN MIDN VCASN VGBN VGCN IREF VDD VSS bielna_core_diff
XBIASN GN VCASN VGBN VGCN MIDN IREF EN GAIN_LOW VDD VSS bielna_bias
XLSN SCN VSS bielna_coil l={lsource_diff} q=8
XLOADN RFOUTN VDD VSS bielna_load
XLCN VDD RFOUTN bielna_coil l=17n q=8
RWSN SN SCN 0.2
CWSN SN VSS 30f
RWON DN RFOUTN 0.3
CWON RFOUTN VSS 30f
CWMN MIDN VSS 10f
CWBN VGBN VSS 10f
CWCN VGCN VSS 10f

.ends bielna_diff
