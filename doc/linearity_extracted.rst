7. Linearity of the extracted core
==================================

The two-tone intercept was simulated by ``make linearity-extracted``
(scripts/two_tone.py). Every figure is from ngspice on the whole amplifier
with the drawn core extracted by Magic and R_g from the GDS, with the 50 ohm
source, the DC block and gate coil on the board, and the mixer load. Two tones
at 914 and 916 MHz of equal available power were applied at -45 to -35 dBm per
tone in 2.5 dB steps. Each level is a transient from the operating point that
settles for 200 ns and is analysed over 0.5 us, whole periods of the tone
spacing, with a uniform step of 1/64 of the 916 MHz period. A level is used
where IM3 stands at least 20 dB above the numerical floor, the median of the
2 MHz bins from 940 to 960 MHz. IIP3 is the mean over those levels of the
input level plus half the ratio of fundamental to IM3, which equals the
intercept of slope-1 and slope-3 lines fitted to them. The IM3 slope is a
least-squares fit over the same levels and must lie within 2.5 to 3.5. P1dB
was not run on this netlist, because one compression run took more than six
minutes on the extracted core and a sweep holds 14 to 20 of them. The gain is
that of the lowest two-tone level. Gain is from the available source voltage
to the mixer node, as in the specification.

A large tone moves the gate's DC level through Rb and the DC block with a time
constant near 1.4 us, which lowers the gain over several microseconds, and the
rest of that transient leaks into the IM3 bins of a window that starts early.
The levels settle for 200 ns only, because 6 us would cost hours a level on
this netlist. On the schematic, IIP3 after 200 ns read within 0.13 dB of
IIP3 after 6 us at every corner in both modes.

The default Newton tolerances of ngspice leave an error that follows the
signal and read as IM3 about 11 dB high at -40 dBm per tone, with a floor that
still looked clean. The decks therefore set reltol to 1e-5, vntol to 1 nV and
abstol to 10 fA, and raise trtol to 700 so that the step stays uniform.
IM3 then moves by less than 0.1 dB with a step four times smaller.

Table 10 lists the high-gain figures at the 4 corners of the specification and
at the 6 crossings of tb/crossings.toml.

.. table:: Table 10. Two-tone IIP3 and P1dB, high gain, extracted

   =================  =======  ========  =======  ==========  ==========  =========  ==========  =========  ===========
   Corner             Process  Temp (C)  VDD (V)  R, C        IIP3 (dBm)  IM3 slope  P1dB (dBm)  Gain (dB)  Levels used
   =================  =======  ========  =======  ==========  ==========  =========  ==========  =========  ===========
   tt_027C_1v80       tt       27        1.80     typical     -2.8        2.89       not run     26.6       5 of 5
   ss_n40C_1v62       ss       -40       1.62     high, high  -3.2        2.91       not run     27.4       5 of 5
   ss_085C_1v62       ss       85        1.62     low, low    -2.9        2.91       not run     25.1       5 of 5
   ff_n40C_1v98       ff       -40       1.98     high, high  -6.2        2.93       not run     27.5       5 of 5
   ss_n40C_1v98       ss       -40       1.98     typical     -2.9        2.91       not run     27.2       5 of 5
   ff_085C_1v62       ff       85        1.62     typical     -3.9        2.84       not run     25.7       5 of 5
   ff_n40C_1v98_low   ff       -40       1.98     low, low    -5.8        2.93       not run     26.4       5 of 5
   ss_085C_1v62_high  ss       85        1.62     high, high  -3.5        2.93       not run     26.7       5 of 5
   tt_n40C_1v80       tt       -40       1.80     typical     -2.4        2.89       not run     27.1       5 of 5
   tt_085C_1v80       tt       85        1.80     typical     -2.8        2.88       not run     26.2       5 of 5
   =================  =======  ========  =======  ==========  ==========  =========  ==========  =========  ===========

Every corner keeps IIP3 at or above -9 dBm, 3 dB above the specification's
-12 dBm.
