2. Input device bias sweep
==========================

The drain current is held at 3.0 mA while the gate bias moves. For each
gm/ID the tables of section 1 give W, Cgg and fT, Ls follows from the real
part of the input impedance with the series losses included, and Lg from
resonance with the 10 pF DC block. Lg is then trimmed once by the simulated
Im Zin. M1 has a multiple of 60 fingers, at least 120, so that the mirror's
thirtieth is an even count. NF (50 ohm at 290 K), Yopt and S11 come from
ngspice on the whole amplifier, schematic, tt, 27 C, 1.8 V, with the R_g
estimate of scripts/amplifier.py. Every figure of this section is made by
``make bias-sweep`` (scripts/bias_sweep.py).

Table 2 lists every point. The points whose Re Yopt lies within 15 % of
20 mS have the noise match on the power match and are the candidates.

.. table:: Table 2. Bias sweep at ID = 3.0 mA, tt, 27 C, 1.8 V

   ======  =====  ============  ========  ========  =======  =======  ============  ========  =======  ===========  ========  =========
   L (um)  gm/ID  fingers x um  Cgg (pF)  fT (GHz)  Ls (nH)  Lg (nH)  Lg trim (nH)  IDD (mA)  NF (dB)  Yopt (mS)    S11 (dB)  Gain (dB)
   ======  =====  ============  ========  ========  =======  =======  ============  ========  =======  ===========  ========  =========
   0.25    8      120 x 0.92    0.21      18.4      0.18     149.1    109.6         3.06      1.95     2.9 -0.2j    -14.6     36.9
   0.25    8.5    120 x 1.03    0.23      17.6      0.21     133.9    99.6          3.06      1.82     3.2 -0.3j    -14.0     36.6
   0.25    9      120 x 1.14    0.25      16.9      0.24     121.7    91.3          3.07      1.72     3.6 -0.4j    -13.8     36.5
   0.25    9.5    120 x 1.26    0.28      16.1      0.27     110.7    83.8          3.08      1.62     3.9 -0.5j    -13.6     36.2
   0.25    10     120 x 1.4     0.31      15.4      0.31     100.2    76.4          3.08      1.53     4.3 -0.7j    -13.5     36.0
   0.25    10.5   120 x 1.54    0.34      14.7      0.34     91.6     70.3          3.09      1.46     4.7 -0.8j    -13.4     35.7
   0.25    11     120 x 1.71    0.38      14.0      0.37     83.0     64.0          3.09      1.39     5.2 -1.0j    -13.4     35.3
   0.25    11.5   120 x 1.88    0.41      13.3      0.41     76.0     58.8          3.10      1.33     5.6 -1.2j    -13.4     35.0
   0.25    12     120 x 2.08    0.45      12.6      0.45     69.1     53.7          3.11      1.28     6.2 -1.5j    -13.4     34.6
   0.25    12.5   120 x 2.3     0.50      11.9      0.49     62.9     49.0          3.11      1.24     6.8 -1.8j    -13.5     34.1
   0.25    13     120 x 2.54    0.55      11.2      0.53     57.4     44.8          3.12      1.20     7.5 -2.1j    -13.6     33.7
   0.25    13.5   120 x 2.82    0.61      10.6      0.58     52.1     40.7          3.12      1.18     8.2 -2.5j    -13.6     33.2
   0.25    14     120 x 3.12    0.67      9.9       0.63     47.4     37.2          3.13      1.17     9.0 -2.8j    -13.7     32.6
   0.25    14.5   120 x 3.47    0.74      9.3       0.69     43.0     33.9          3.14      1.16     9.9 -3.2j    -13.8     32.1
   0.25    15     120 x 3.87    0.83      8.7       0.75     38.8     30.8          3.15      1.16     11.0 -3.7j   -13.8     31.4
   0.25    15.5   120 x 4.32    0.92      8.0       0.82     35.1     28.0          3.16      1.18     12.1 -4.1j   -13.9     30.8
   0.25    16     120 x 4.84    1.03      7.4       0.90     31.6     25.4          3.17      1.21     13.5 -4.6j   -13.9     30.1
   0.25    16.5   120 x 5.46    1.15      6.8       0.99     28.3     23.0          3.17      1.27     15.0 -5.1j   -13.9     29.3
   0.25    17     180 x 4.11    1.30      6.3       1.10     25.3     20.8          3.17      1.31     17.5 -5.9j   -13.7     28.5
   0.25    17.5   180 x 4.68    1.47      5.7       1.23     22.4     18.8          3.19      1.40     19.7 -6.3j   -13.7     27.6
   0.25    18     180 x 5.37    1.68      5.1       1.37     19.7     16.9          3.20      1.54     22.4 -6.5j   -13.7     26.7
   0.35    8      120 x 1.29    0.38      10.2      0.51     82.9     68.2          3.08      1.44     6.0 -0.7j    -14.7     33.1
   0.35    8.5    120 x 1.44    0.42      9.7       0.56     74.8     62.0          3.09      1.37     6.7 -0.9j    -14.7     32.8
   0.35    9      120 x 1.61    0.47      9.2       0.61     67.4     56.2          3.09      1.31     7.4 -1.1j    -14.7     32.4
   0.35    9.5    120 x 1.79    0.52      8.8       0.67     61.1     51.2          3.10      1.27     8.2 -1.4j    -14.8     32.0
   0.35    10     120 x 1.99    0.57      8.4       0.72     55.3     46.6          3.10      1.24     9.1 -1.6j    -14.8     31.6
   0.35    10.5   120 x 2.21    0.63      8.0       0.78     50.2     42.5          3.11      1.22     10.1 -1.9j   -14.8     31.2
   0.35    11     120 x 2.45    0.70      7.5       0.84     45.6     38.8          3.11      1.21     11.1 -2.3j   -14.9     30.8
   0.35    11.5   120 x 2.71    0.77      7.1       0.90     41.6     35.6          3.11      1.21     12.2 -2.6j   -15.0     30.3
   0.35    12     120 x 3.01    0.85      6.8       0.97     37.7     32.5          3.12      1.22     13.5 -3.0j   -15.0     29.8
   0.35    12.5   120 x 3.33    0.93      6.4       1.04     34.4     29.8          3.12      1.24     14.7 -3.3j   -15.2     29.3
   0.35    13     120 x 3.7     1.03      6.0       1.12     31.2     27.3          3.13      1.28     16.1 -3.6j   -15.3     28.8
   0.35    13.5   120 x 4.11    1.14      5.6       1.20     28.3     25.0          3.14      1.33     17.7 -3.9j   -15.4     28.2
   0.35    14     120 x 4.58    1.27      5.3       1.30     25.6     22.9          3.14      1.39     19.4 -4.1j   -15.4     27.6
   0.35    14.5   120 x 5.1     1.40      4.9       1.40     23.2     21.0          3.15      1.48     21.2 -4.2j   -15.5     27.0
   0.35    15     120 x 5.69    1.56      4.6       1.51     20.9     19.3          3.16      1.58     23.3 -4.1j   -15.6     26.4
   0.35    15.5   180 x 4.25    1.74      4.2       1.66     18.8     17.7          3.16      1.70     26.8 -3.9j   -15.1     25.7
   0.35    16     180 x 4.78    1.94      3.9       1.81     16.8     16.2          3.17      1.85     29.2 -3.1j   -15.1     24.9
   0.35    16.5   180 x 5.39    2.18      3.6       1.97     14.9     14.9          3.17      2.05     31.8 -1.7j   -15.1     24.1
   0.35    17     240 x 4.58    2.46      3.3       2.18     13.2     13.7          3.18      2.29     35.0 +0.6j   -14.8     23.3
   0.35    17.5   240 x 5.23    2.79      3.0       2.41     11.5     12.7          3.18      2.58     36.7 +3.5j   -14.7     22.4
   0.35    18     300 x 4.82    3.19      2.7       2.68     9.8      11.7          3.19      2.95     37.9 +7.5j   -14.4     21.3
   0.5     8      120 x 1.79    0.70      5.5       1.16     45.2     40.9          3.09      1.35     13.2 -1.1j   -16.4     28.3
   0.5     8.5    120 x 2.02    0.78      5.2       1.25     40.3     36.8          3.09      1.36     14.8 -1.3j   -16.5     27.9
   0.5     9      120 x 2.26    0.87      4.9       1.33     36.3     33.5          3.10      1.39     16.4 -1.4j   -16.6     27.4
   0.5     9.5    120 x 2.53    0.97      4.7       1.43     32.7     30.4          3.10      1.44     18.2 -1.4j   -16.6     27.0
   0.5     10     120 x 2.83    1.08      4.4       1.53     29.4     27.7          3.10      1.51     20.1 -1.4j   -16.6     26.5
   0.5     10.5   120 x 3.16    1.20      4.2       1.63     26.6     25.3          3.11      1.58     22.0 -1.2j   -16.7     26.0
   0.5     11     120 x 3.52    1.33      3.9       1.74     24.0     23.2          3.11      1.67     23.9 -0.9j   -17.0     25.5
   0.5     11.5   120 x 3.91    1.47      3.7       1.86     21.7     21.4          3.12      1.78     25.7 -0.5j   -17.2     25.1
   0.5     12     120 x 4.36    1.63      3.5       1.99     19.6     19.7          3.12      1.90     27.6 +0.3j   -17.4     24.5
   0.5     12.5   120 x 4.85    1.81      3.3       2.12     17.6     18.2          3.12      2.05     29.4 +1.4j   -17.6     24.0
   0.5     13     120 x 5.39    2.00      3.1       2.27     15.9     16.8          3.13      2.22     31.1 +2.8j   -17.7     23.4
   0.5     13.5   180 x 4.01    2.22      2.9       2.45     14.2     15.6          3.13      2.44     33.8 +5.3j   -16.9     22.8
   0.5     14     180 x 4.47    2.46      2.7       2.63     12.7     14.5          3.13      2.66     34.5 +7.6j   -17.1     22.2
   0.5     14.5   180 x 5.01    2.74      2.5       2.83     11.2     13.5          3.14      2.92     34.7 +9.9j   -17.2     21.5
   0.5     15     180 x 5.61    3.05      2.3       3.05     9.9      12.6          3.14      3.22     34.1 +12.5j  -17.1     20.8
   0.5     15.5   240 x 4.72    3.40      2.2       3.31     8.6      11.8          3.14      3.58     33.0 +15.2j  -16.6     20.1
   0.5     16     240 x 5.32    3.81      2.0       3.60     7.4      11.1          3.15      3.98     30.8 +16.7j  -16.5     19.3
   0.5     16.5   300 x 4.82    4.29      1.8       3.93     6.2      10.5          3.15      4.46     28.3 +17.7j  -16.0     18.4
   0.5     17     300 x 5.5     4.86      1.7       4.31     4.9      9.9           3.16      5.02     25.4 +17.5j  -15.6     17.5
   0.5     17.5   360 x 5.23    5.50      1.5       4.75     3.8      9.5           3.16      5.69     22.9 +16.4j  -14.9     16.5
   0.5     18     420 x 5.17    6.29      1.4       5.27     2.6      9.1           3.16      6.52     20.9 +14.5j  -14.1     15.3
   ======  =====  ============  ========  ========  =======  =======  ============  ========  =======  ===========  ========  =========

Each candidate and the NF valley point (marked v) were then taken over the
four corners of the specification. The gate coil was centred by stepping it
from 0.94 to 1.06 times its typical trim and keeping the value with the
least worst S11 from 902 to 928 MHz over the corners, with the gate coil
at 0.95, 1 and 1.05 times and the DC block at 0.9, 1 and 1.1 times its
value. NF, gain and the two-tone IIP3 of scripts/two_tone.py were then run
at each corner. The compression point of the chosen device is in the
linearity record. Table 3 gives the results.

.. table:: Table 3. Candidates over the corners, schematic

   ==================  =======  ================  ==================  ============  =======  =========  ==========  =====
   Point               Lg (nH)  S11 corners (dB)  S11 tolerance (dB)  Corner        NF (dB)  Gain (dB)  IIP3 (dBm)  slope
   ==================  =======  ================  ==================  ============  =======  =========  ==========  =====
   L 0.25, gm/ID 17    22.08    -12.0             -10.8               tt_027C_1v80  1.29     28.4       -3.8        2.88
                                                                      ss_n40C_1v62  0.99     29.3       -4.1        2.91
                                                                      ss_085C_1v62  1.65     26.9       -3.9        2.91
                                                                      ff_n40C_1v98  0.94     29.4       -7.9        2.91
   L 0.25, gm/ID 17.5  19.93    -12.0             -11.0               tt_027C_1v80  1.39     27.6       -2.9        2.87
                                                                      ss_n40C_1v62  1.07     28.4       -3.2        2.90
                                                                      ss_085C_1v62  1.78     26.0       -3.0        2.91
                                                                      ff_n40C_1v98  1.01     28.5       -7.1        2.91
   L 0.25, gm/ID 18    17.94    -12.1             -11.2               tt_027C_1v80  1.53     26.6       -2.0        2.87
                                                                      ss_n40C_1v62  1.18     27.4       -2.3        2.89
                                                                      ss_085C_1v62  1.96     25.1       -2.0        2.90
                                                                      ff_n40C_1v98  1.11     27.6       -6.2        2.92
   L 0.35, gm/ID 13.5  26.03    -13.2             -11.4               tt_027C_1v80  1.33     28.2       -4.6        2.88
                                                                      ss_n40C_1v62  1.01     29.1       -4.8        2.92
                                                                      ss_085C_1v62  1.66     26.7       -5.0        2.91
                                                                      ff_n40C_1v98  0.98     29.2       -7.5        2.91
   L 0.35, gm/ID 14    23.95    -13.4             -11.8               tt_027C_1v80  1.39     27.6       -3.9        2.88
                                                                      ss_n40C_1v62  1.06     28.5       -4.1        2.91
                                                                      ss_085C_1v62  1.75     26.1       -4.2        2.91
                                                                      ff_n40C_1v98  1.03     28.6       -6.9        2.92
   L 0.35, gm/ID 14.5  22.08    -13.6             -12.1               tt_027C_1v80  1.48     27.0       -3.1        2.87
                                                                      ss_n40C_1v62  1.13     27.9       -3.4        2.90
                                                                      ss_085C_1v62  1.86     25.5       -3.5        2.90
                                                                      ff_n40C_1v98  1.09     28.0       -6.2        2.92
   L 0.5, gm/ID 9.5    31.32    -14.0             -11.5               tt_027C_1v80  1.45     27.0       -4.0        2.88
                                                                      ss_n40C_1v62  1.10     28.1       -4.4        2.92
                                                                      ss_085C_1v62  1.82     25.3       -4.6        2.92
                                                                      ff_n40C_1v98  1.08     28.2       -6.1        2.93
   L 0.5, gm/ID 10     28.51    -14.1             -11.9               tt_027C_1v80  1.52     26.5       -3.4        2.87
                                                                      ss_n40C_1v62  1.15     27.6       -3.8        2.91
                                                                      ss_085C_1v62  1.90     24.9       -4.1        2.91
                                                                      ff_n40C_1v98  1.12     27.7       -5.6        2.92
   L 0.5, gm/ID 10.5   26.06    -14.2             -12.2               tt_027C_1v80  1.60     26.0       -2.9        2.86
                                                                      ss_n40C_1v62  1.21     27.1       -3.3        2.90
                                                                      ss_085C_1v62  2.00     24.4       -3.5        2.91
                                                                      ff_n40C_1v98  1.17     27.2       -5.1        2.92
   L 0.5, gm/ID 17.5   9.61     -14.2             -13.7               tt_027C_1v80  5.71     16.5       5.5         2.76
                                                                      ss_n40C_1v62  4.81     17.2       5.4         2.84
                                                                      ss_085C_1v62  6.90     14.9       5.6         2.79
                                                                      ff_n40C_1v98  4.38     17.6       3.5         2.90
   L 0.5, gm/ID 18     9.23     -13.6             -13.2               tt_027C_1v80  6.54     15.3       6.5         2.76
                                                                      ss_n40C_1v62  5.63     16.0       6.1         2.87
                                                                      ss_085C_1v62  7.87     13.7       6.6         2.79
                                                                      ff_n40C_1v98  5.07     16.4       4.3         2.91
   ==================  =======  ================  ==================  ============  =======  =========  ==========  =====

A candidate is kept when its IIP3 is at least -9 dBm at every corner, 3 dB
above the specification's -12 dBm, and its S11 with the parts at tolerance is
at most -8 dB at every corner. The kept candidate with the lowest NF at tt is
chosen (marked ``*``).

The chosen point is L = 0.25 um at gm/ID = 17 S/A, 180 fingers of 4.11 um, Cgg
1.30 pF, Ls 1.10 nH and Lg 22.08 nH. Its NF is 1.31 dB at tt and 1.65 dB at
the worst corner, and its least IIP3 is -7.9 dBm.

The NF valley at L = 0.25 um and gm/ID = 14.5 S/A reads 1.16 dB at tt with Re
Yopt 9.9 mS. It is kept as the recorded alternative. Its least IIP3 over the
corners is -11.6 dBm and its S11 with the parts at tolerance is -8.8 dB, so it
was left because it gives up the margin of the two rows that have the least
for a lower NF on a model that has no induced gate noise.

Figure 2 shows NF against gm/ID for the three lengths.

.. figure:: bias_sweep.png

   Figure 2. NF at 915 MHz against gm/ID at 3.0 mA, schematic, tt, 27 C
