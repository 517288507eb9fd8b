4. Linearity
============

The two-tone intercept and the 1 dB compression point were simulated by ``make
linearity`` (scripts/two_tone.py). Every figure is from ngspice on the
schematic of the whole amplifier, with the 50 ohm source, the DC block and
gate coil on the board, and the mixer load. Two tones at 914 and 916 MHz of
equal available power were applied at -45 to -35 dBm per tone in 2.5 dB steps.
Each level is a transient from the operating point that settles for 6 us and
is analysed over 0.5 us, whole periods of the tone spacing, with a uniform
step of 1/64 of the 916 MHz period. A level is used where IM3 stands at least
20 dB above the numerical floor, the median of the 2 MHz bins from 940 to
960 MHz. IIP3 is the mean over those levels of the input level plus half the
ratio of fundamental to IM3, which equals the intercept of slope-1 and
slope-3 lines fitted to them. The IM3 slope is a least-squares fit over the
same levels and must lie within 2.5 to 3.5. P1dB is the available power of one
915 MHz tone at which the gain over 0.2 us, after the same 6 us of settling,
has fallen 1 dB below its value at -35 dBm. The sweep steps by 2.5 dB and then
by 0.5 dB near compression, and the crossing is interpolated. Gain is from the
available source voltage to the mixer node, as in the specification.

A large tone moves the gate's DC level through Rb and the DC block with a time
constant near 1.4 us, which lowers the gain over several microseconds, and the
rest of that transient leaks into the IM3 bins of a window that starts early.
The settling of 6 us is over four time constants, so both compression and
IM3 are read in the steady state.

The default Newton tolerances of ngspice leave an error that follows the
signal and read as IM3 about 11 dB high at -40 dBm per tone, with a floor that
still looked clean. The decks therefore set reltol to 1e-5, vntol to 1 nV and
abstol to 10 fA, and raise trtol to 700 so that the step stays uniform.
IM3 then moves by less than 0.1 dB with a step four times smaller.

Table 5 lists the high-gain figures at the 4 corners of the specification and
at the 6 crossings of tb/crossings.toml.

.. table:: Table 5. Two-tone IIP3 and P1dB, high gain, schematic

   =================  =======  ========  =======  ==========  ==========  =========  ==========  =========  ===========
   Corner             Process  Temp (C)  VDD (V)  R, C        IIP3 (dBm)  IM3 slope  P1dB (dBm)  Gain (dB)  Levels used
   =================  =======  ========  =======  ==========  ==========  =========  ==========  =========  ===========
   tt_027C_1v80       tt       27        1.80     typical     -2.9        2.87       -15.2       26.8       5 of 5
   ss_n40C_1v62       ss       -40       1.62     high, high  -3.3        2.90       -16.3       27.6       5 of 5
   ss_085C_1v62       ss       85        1.62     low, low    -3.0        2.90       -14.2       25.3       5 of 5
   ff_n40C_1v98       ff       -40       1.98     high, high  -6.1        2.92       -16.5       27.8       5 of 5
   ss_n40C_1v98       ss       -40       1.98     typical     -2.9        2.89       -15.8       27.3       5 of 5
   ff_085C_1v62       ff       85        1.62     typical     -4.2        2.82       -14.7       26.1       5 of 5
   ff_n40C_1v98_low   ff       -40       1.98     low, low    -5.6        2.93       -16.2       26.6       5 of 5
   ss_085C_1v62_high  ss       85        1.62     high, high  -3.6        2.92       -15.5       26.9       5 of 5
   tt_n40C_1v80       tt       -40       1.80     typical     -2.6        2.87       -15.9       27.3       5 of 5
   tt_085C_1v80       tt       85        1.80     typical     -2.9        2.87       -14.8       26.5       5 of 5
   =================  =======  ========  =======  ==========  ==========  =========  ==========  =========  ===========

Every corner keeps IIP3 at or above -9 dBm, 3 dB above the specification's
-12 dBm.

Table 11 lists the low-gain figures at the 4 corners of the specification. The
board's GAIN_LOW input is held high (gain_low = 1), so M2C carries the current
that M2B carries in high gain, and every other setting is as in the high-gain
runs. The step is the high-gain gain less the low-gain gain at the same
corner.

.. table:: Table 11. Two-tone IIP3 and P1dB, low gain, schematic

   ============  =======  ========  =======  ==========  ==========  =========  ==========  =========  =========  ===========
   Corner        Process  Temp (C)  VDD (V)  R, C        IIP3 (dBm)  IM3 slope  P1dB (dBm)  Gain (dB)  Step (dB)  Levels used
   ============  =======  ========  =======  ==========  ==========  =========  ==========  =========  =========  ===========
   tt_027C_1v80  tt       27        1.80     typical     -1.3        2.89       -14.3       14.8       12.0       5 of 5
   ss_n40C_1v62  ss       -40       1.62     high, high  -1.8        2.90       -15.3       15.8       11.8       5 of 5
   ss_085C_1v62  ss       85        1.62     low, low    -1.6        2.89       -13.2       13.3       12.1       5 of 5
   ff_n40C_1v98  ff       -40       1.98     high, high  -3.3        2.96       -16.1       15.8       12.0       5 of 5
   ============  =======  ========  =======  ==========  ==========  =========  ==========  =========  =========  ===========

The architecture budgets the low-gain input P1dB at -10 dBm or more (BIELNA
architecture, section 10). The least is -16.1 dBm at ff_n40C_1v98, so the
budget is missed at every corner of the table. Low-gain P1dB lies +0.3 to
+1.0 dB from high-gain P1dB at the same corners, although the output swing is
about 12 dB smaller, so the input stage sets compression in both modes.

Figure 4 shows the high-gain output tones against the input level at the
typical corner.

.. figure:: two_tone.png

   Figure 4. Output fundamental and IM3 per tone against available input power per tone, high gain, ``make linearity``, schematic, tt, 27 C, 1.8 V

4.1 Differential version
------------------------

The two-tone intercept of the differential version (ip/bielna_diff.spice on
tb/board_diff.spice) was simulated by ``make linearity`` (scripts/two_tone.py
--top bielna_diff) on the schematic cells, with the gate coil model that
layout/bielna_gate_coil.py writes from the drawn coil. The source is the
board's ideal balun, 100 ohm differential, with a 10 pF DC block in each leg,
and each output carries its mixer load. Two tones at 914 and 916 MHz of equal
available power from the differential source were applied at -42 to -32 dBm
per tone, 3 dB above the single-ended levels so that each half sees the same
voltage. The fundamental and IM3 are read from RFOUTP - RFOUTN. Settling,
window, step, tolerances, floor and fit are those of the single-ended runs
above. P1dB was not run, and the gain is that of the lowest two-tone level.
Gain is from the differential available source voltage (half the differential
EMF) to RFOUTP - RFOUTN.

Table 21 lists the high-gain figures at tt_027C_1v80 and ff_n40C_1v98.

.. table:: Table 21. Two-tone IIP3, differential version, high gain, schematic

   ============  =======  ========  =======  ==========  ==========  =========  ==========  =========  ===========
   Corner        Process  Temp (C)  VDD (V)  R, C        IIP3 (dBm)  IM3 slope  P1dB (dBm)  Gain (dB)  Levels used
   ============  =======  ========  =======  ==========  ==========  =========  ==========  =========  ===========
   tt_027C_1v80  tt       27        1.80     typical     -6.0        2.96       not run     27.1       5 of 5
   ff_n40C_1v98  ff       -40       1.98     high, high  -7.0        2.96       not run     28.9       5 of 5
   ============  =======  ========  =======  ==========  ==========  =========  ==========  =========  ===========

Every corner keeps IIP3 at or above the aim of -9 dBm. The aim is the
architecture's budget for the differential version (section 12), which has no
locked row.
