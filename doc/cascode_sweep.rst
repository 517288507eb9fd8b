3. Cascode width sweep
======================

The cascode width was swept with the chosen input device, 5 um fingers at
L = 0.15 um, by ``make cascode-sweep`` (scripts/cascode_sweep.py). Every
figure is from ngspice on the whole amplifier in high gain, schematic. The width
is the on-state total of M2A and M2B, with M2A at a quarter of it and the
low-gain device M2C as wide as M2B and off. NF, the M1 and M2 terms (their
shares of F - 1), gain, S11, C_mid and VDS1 are at tt, 27 C, 1.8 V. C_mid is
the operating-point capacitance at the middle node from the gate and bulk of
M2A, M2B and M2C and from M1's drain, and VDS1 is M1's drain-source voltage.
M2B's overdrive (VGS - Vth), its VDS and the two-tone IIP3 are at ff_n40C_1v98,
where the overdrive is least.

Table 4 lists every point.

.. table:: Table 4. Cascode width sweep

   =======  ======  =======  =======  =======  =========  ========  ==========  ========  ==============  =============  ===============
   fingers  W (um)  NF (dB)  M1 term  M2 term  Gain (dB)  S11 (dB)  C_mid (fF)  VDS1 (V)  Vov2 cold (mV)  VDS2 cold (V)  IIP3 cold (dBm)
   =======  ======  =======  =======  =======  =========  ========  ==========  ========  ==============  =============  ===============
   8        40      1.458    0.1854   0.0507   26.22      -22.3     35          0.742     131             0.941          -4.2
   12       60      1.396    0.1836   0.0396   26.95      -19.4     48          0.795     85              0.900          -6.1
   16 *     80      1.368    0.1826   0.0346   27.29      -17.8     60          0.826     59              0.876          -6.6
   24       120     1.340    0.1814   0.0295   27.59      -16.5     84          0.862     28              0.847          -6.8
   32       160     1.326    0.1807   0.0271   27.70      -16.1     107         0.884     9               0.830          -6.9
   40       200     1.318    0.1802   0.0259   27.73      -16.1     129         0.900     -5              0.817          -6.9
   60       300     1.309    0.1794   0.0249   27.64      -16.6     184         0.925     -27             0.797          -6.7
   80       400     1.308    0.1789   0.0256   27.43      -17.3     236         0.942     -41             0.784          -6.5
   120      600     1.315    0.1783   0.0287   26.83      -18.4     336         0.963     -59             0.767          -5.9
   =======  ======  =======  =======  =======  =========  ========  ==========  ========  ==============  =============  ===============

Below about 50 mV of overdrive at ff_n40C_1v98 the cascode sits in weak
inversion, and the IIP3 at that corner falls as the overdrive does. The widths
that keep at least 50 mV and an IIP3 of at least -9 dBm there are kept,
and of those within 0.01 dB of the least NF the narrowest is chosen, 16 fingers
(80 um, marked ``*``). There the cascode adds 0.0346 to F - 1
and its IIP3 at ff_n40C_1v98 is -6.6 dBm. A wider cascode lowers NF by
a few hundredths of a dB at tt but runs in weak inversion when fast and cold.

Figure 3 shows NF and the cascode term against the cascode width.

.. figure:: cascode_sweep.png

   Figure 3. NF and cascode share of F - 1 against cascode width, schematic, tt, 27 C
