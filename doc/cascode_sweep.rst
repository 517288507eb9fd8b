3. Cascode width sweep
======================

The cascode width was swept with the chosen input device, 5 um fingers at
L = 0.15 um, by ``make cascode-sweep`` (scripts/cascode_sweep.py). Every
figure is from ngspice on the whole amplifier, schematic. NF, the M1 and M2
terms (their shares of F - 1), gain, S11, C_mid and VDS1 are at tt, 27 C,
1.8 V. C_mid is the operating-point capacitance at the middle node from M2's
gate and bulk and M1's drain, and VDS1 is M1's drain-source voltage. The
cascode overdrive (VGS - Vth), VDS2 and the two-tone IIP3 are at ff_n40C_1v98,
where the overdrive is least.

Table 4 lists every point.

.. table:: Table 4. Cascode width sweep

   =======  ======  =======  =======  =======  =========  ========  ==========  ========  ==============  =============  ===============
   fingers  W (um)  NF (dB)  M1 term  M2 term  Gain (dB)  S11 (dB)  C_mid (fF)  VDS1 (V)  Vov2 cold (mV)  VDS2 cold (V)  IIP3 cold (dBm)
   =======  ======  =======  =======  =======  =========  ========  ==========  ========  ==============  =============  ===============
   8        40      1.356    0.1699   0.0479   27.44      -10.9     35          0.743     131             0.941          -4.1
   12       60      1.304    0.1683   0.0379   28.22      -12.1     47          0.797     86              0.900          -6.5
   16 *     80      1.279    0.1674   0.0328   28.60      -12.7     60          0.828     59              0.876          -7.4
   24       120     1.252    0.1664   0.0275   28.94      -13.3     83          0.864     28              0.847          -8.0
   32       160     1.239    0.1658   0.0248   29.08      -13.6     106         0.886     9               0.830          -8.2
   40       200     1.231    0.1654   0.0232   29.12      -13.9     129         0.902     -4              0.818          -8.2
   60       300     1.220    0.1647   0.0213   29.05      -14.5     183         0.927     -27             0.797          -8.1
   80       400     1.217    0.1643   0.0209   28.86      -15.1     235         0.944     -41             0.784          -7.8
   120      600     1.217    0.1637   0.0217   28.31      -16.5     335         0.965     -59             0.767          -7.1
   =======  ======  =======  =======  =======  =========  ========  ==========  ========  ==============  =============  ===============

Below about 50 mV of overdrive at ff_n40C_1v98 the cascode sits in weak
inversion, and the IIP3 at that corner falls as the overdrive does. The widths
that keep at least 50 mV and an IIP3 of at least -9 dBm there are kept,
and of those within 0.01 dB of the least NF the narrowest is chosen, 16 fingers
(80 um, marked ``*``). There the cascode adds 0.0328 to F - 1
and its IIP3 at ff_n40C_1v98 is -7.4 dBm. A wider cascode lowers NF by
a few hundredths of a dB at tt but runs in weak inversion when fast and cold.

Figure 3 shows NF and the cascode term against the cascode width.

.. figure:: cascode_sweep.png

   Figure 3. NF and cascode share of F - 1 against cascode width, schematic, tt, 27 C
