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
   8        40      1.432    0.1842   0.0461   26.36      -24.3     35          0.742     131             0.941          -2.8
   12       60      1.381    0.1824   0.0366   26.98      -20.1     47          0.795     86              0.900          -5.0
   16 *     80      1.357    0.1814   0.0319   27.27      -18.0     60          0.826     59              0.876          -5.8
   24       120     1.332    0.1802   0.0270   27.53      -16.4     83          0.863     28              0.847          -6.3
   32       160     1.319    0.1795   0.0245   27.63      -15.8     106         0.885     9               0.830          -6.5
   40       200     1.311    0.1790   0.0231   27.66      -15.7     129         0.900     -5              0.817          -6.5
   60       300     1.302    0.1783   0.0217   27.60      -15.9     183         0.926     -27             0.797          -6.3
   80       400     1.299    0.1778   0.0217   27.44      -16.4     235         0.942     -41             0.784          -6.1
   120      600     1.301    0.1771   0.0231   26.94      -17.4     335         0.963     -59             0.767          -5.4
   =======  ======  =======  =======  =======  =========  ========  ==========  ========  ==============  =============  ===============

Below about 50 mV of overdrive at ff_n40C_1v98 the cascode sits in weak
inversion, and the IIP3 at that corner falls as the overdrive does. The widths
that keep at least 50 mV and an IIP3 of at least -9 dBm there are kept,
and of those within 0.01 dB of the least NF the narrowest is chosen, 16 fingers
(80 um, marked ``*``). There the cascode adds 0.0319 to F - 1
and its IIP3 at ff_n40C_1v98 is -5.8 dBm. A wider cascode lowers NF by
a few hundredths of a dB at tt but runs in weak inversion when fast and cold.

Figure 3 shows NF and the cascode term against the cascode width.

.. figure:: cascode_sweep.png

   Figure 3. NF and cascode share of F - 1 against cascode width, schematic, tt, 27 C
