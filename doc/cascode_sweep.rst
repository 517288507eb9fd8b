3. Cascode width sweep
======================

The cascode width was swept with the chosen input device, 5 um fingers at
L = 0.15 um, by ``make cascode-sweep`` (scripts/cascode_sweep.py). Every
figure is from ngspice on the whole amplifier, schematic, tt, 27 C, 1.8 V.
The M1 and M2 terms are their shares of F - 1. C_mid is the operating-point
capacitance at the middle node from M2's gate and bulk and M1's drain, and
VDS1 is M1's drain-source voltage.

Table 3 lists every point.

.. table:: Table 3. Cascode width sweep

   =======  ======  =======  =======  =======  =========  ========  ==========  ========
   fingers  W (um)  NF (dB)  M1 term  M2 term  Gain (dB)  S11 (dB)  C_mid (fF)  VDS1 (V)
   =======  ======  =======  =======  =======  =========  ========  ==========  ========
   8        40      1.245    0.1091   0.0191   30.18      -12.5     30          0.750
   12       60      1.226    0.1086   0.0154   30.64      -13.6     43          0.803
   16       80      1.217    0.1083   0.0136   30.84      -13.9     55          0.834
   24       120     1.208    0.1080   0.0116   31.02      -14.1     78          0.869
   32 *     160     1.204    0.1078   0.0107   31.07      -14.2     101         0.891
   40       200     1.201    0.1077   0.0102   31.08      -14.4     123         0.907
   60       300     1.198    0.1075   0.0097   30.99      -15.0     177         0.932
   80       400     1.198    0.1073   0.0099   30.81      -15.8     228         0.948
   120      600     1.201    0.1072   0.0108   30.29      -17.7     327         0.969
   =======  ======  =======  =======  =======  =========  ========  ==========  ========

NF is flat within 0.01 dB of its least value over the widest points, so the
narrowest of them is chosen, 32 fingers (160 um, marked *),
because a wider cascode only adds area and middle-node capacitance. There
the cascode adds 0.0107 to F - 1.

Figure 3 shows NF and the cascode term against the cascode width.

.. figure:: cascode_sweep.png

   Figure 3. NF and cascode share of F - 1 against cascode width, schematic, tt, 27 C
