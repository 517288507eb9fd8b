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
   8        40      1.253    0.1078   0.0194   29.16      -12.6     30          0.750   
   12       60      1.233    0.1073   0.0156   29.61      -13.8     43          0.803   
   16       80      1.224    0.1071   0.0137   29.80      -14.3     55          0.834   
   24       120     1.214    0.1067   0.0118   29.95      -14.6     78          0.869   
   32 *     160     1.210    0.1066   0.0108   29.98      -14.7     101         0.891   
   40       200     1.207    0.1064   0.0103   29.97      -14.9     123         0.907   
   60       300     1.204    0.1062   0.0098   29.84      -15.5     177         0.932   
   80       400     1.204    0.1061   0.0100   29.63      -16.2     228         0.948   
   120      600     1.206    0.1059   0.0109   29.10      -17.8     327         0.969   
   =======  ======  =======  =======  =======  =========  ========  ==========  ========

NF is flat within 0.01 dB of its least value over the widest points, so the
narrowest of them is chosen, 32 fingers (160 um, marked *),
because a wider cascode only adds area and middle-node capacitance. There
the cascode adds 0.0108 to F - 1.

Figure 3 shows NF and the cascode term against the cascode width.

.. figure:: cascode_sweep.png

   Figure 3. NF and cascode share of F - 1 against cascode width, schematic, tt, 27 C
