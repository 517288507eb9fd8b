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

* -----------------------------------------------------------------------------
* Common-mode damping
* -----------------------------------------------------------------------------
* The tanks and load cells sit on VDDL behind 4 ohm of met4 (87 squares),
* near the 3 to 6 ohm characteristic impedance of the load cells' 104 pF with
* the VDD and VSS wires, which damps their 250 to 360 MHz resonance. Both
* load cells must share VDDL, so the tanks' differential current never
* crosses it. It drops 22 mV at 5.5 mA.
RSUP VDD VDDL sky130_fd_pr__res_generic_m4 w=3 l=261

* The source coils join at TAIL, so this coil carries no differential
* current. Its 6 nH of common-mode degeneration keeps the common-mode gain
* low near the tanks' resonance with 2 nH on VSS. It is estimated like the
* other coils, 4.3 ohm at typical, 24 mV at 5.5 mA.
XLT TAIL VSS bielna_coil l=6n q=8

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
XLSP SCP TAIL bielna_coil l={lsource_diff} q=8
XLOADP RFOUTP VDDL VSS bielna_load
XLCP VDDL RFOUTP bielna_coil l=17n q=8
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
XLSN SCN TAIL bielna_coil l={lsource_diff} q=8
XLOADN RFOUTN VDDL VSS bielna_load
XLCN VDDL RFOUTN bielna_coil l=17n q=8
RWSN SN SCN 0.2
CWSN SN VSS 30f
RWON DN RFOUTN 0.3
CWON RFOUTN VSS 30f
CWMN MIDN VSS 10f
CWBN VGBN VSS 10f
CWCN VGCN VSS 10f

.ends bielna_diff
