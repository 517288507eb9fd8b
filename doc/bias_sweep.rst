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
   0.25    8      120 x 0.92    0.21      18.4      0.18     149.1    111.0         3.09      1.95     2.9 -0.2j    -14.7     37.3
   0.25    8.5    120 x 1.03    0.23      17.6      0.21     133.9    101.0         3.09      1.82     3.2 -0.2j    -14.2     37.1
   0.25    9      120 x 1.14    0.25      16.9      0.24     121.7    92.7          3.10      1.71     3.5 -0.3j    -13.9     36.9
   0.25    9.5    120 x 1.26    0.28      16.1      0.27     110.7    85.1          3.11      1.61     3.9 -0.4j    -13.7     36.7
   0.25    10     120 x 1.4     0.31      15.4      0.31     100.2    77.7          3.11      1.52     4.3 -0.6j    -13.6     36.4
   0.25    10.5   120 x 1.54    0.34      14.7      0.34     91.6     71.5          3.12      1.45     4.7 -0.7j    -13.5     36.1
   0.25    11     120 x 1.71    0.38      14.0      0.37     83.0     65.2          3.13      1.37     5.1 -0.9j    -13.5     35.8
   0.25    11.5   120 x 1.88    0.41      13.3      0.41     76.0     59.9          3.13      1.31     5.6 -1.1j    -13.5     35.5
   0.25    12     120 x 2.08    0.45      12.6      0.45     69.1     54.8          3.14      1.26     6.2 -1.3j    -13.6     35.1
   0.25    12.5   120 x 2.3     0.50      11.9      0.49     62.9     50.1          3.14      1.21     6.8 -1.5j    -13.6     34.7
   0.25    13     120 x 2.54    0.55      11.2      0.53     57.4     45.8          3.15      1.18     7.5 -1.8j    -13.7     34.2
   0.25    13.5   120 x 2.82    0.61      10.6      0.58     52.1     41.7          3.15      1.15     8.3 -2.2j    -13.8     33.7
   0.25    14     120 x 3.12    0.67      9.9       0.63     47.4     38.1          3.16      1.13     9.1 -2.5j    -13.9     33.2
   0.25    14.5   120 x 3.47    0.74      9.3       0.69     43.0     34.7          3.17      1.12     10.1 -2.8j   -13.9     32.6
   0.25    15     120 x 3.87    0.83      8.7       0.75     38.8     31.6          3.19      1.12     11.1 -3.2j   -14.0     32.0
   0.25    15.5   120 x 4.32    0.92      8.0       0.82     35.1     28.8          3.20      1.14     12.3 -3.6j   -14.0     31.4
   0.25    16     120 x 4.84    1.03      7.4       0.90     31.6     26.1          3.22      1.16     13.7 -4.0j   -14.1     30.7
   0.25    16.5   120 x 5.46    1.15      6.8       0.99     28.3     23.6          3.22      1.21     15.3 -4.4j   -14.1     29.9
   0.25    17     180 x 4.11    1.30      6.3       1.10     25.3     21.4          3.22      1.25     17.9 -5.1j   -13.9     29.1
   0.25    17.5   180 x 4.68    1.47      5.7       1.23     22.4     19.4          3.24      1.33     20.2 -5.3j   -13.9     28.2
   0.25    18     180 x 5.37    1.68      5.1       1.37     19.7     17.4          3.25      1.46     22.9 -5.4j   -13.9     27.3
   0.35    8      120 x 1.29    0.38      10.2      0.51     82.9     69.0          3.10      1.43     6.0 -0.6j    -14.9     33.5
   0.35    8.5    120 x 1.44    0.42      9.7       0.56     74.8     62.7          3.11      1.36     6.6 -0.7j    -14.9     33.2
   0.35    9      120 x 1.61    0.47      9.2       0.61     67.4     56.9          3.12      1.30     7.4 -0.9j    -14.9     32.8
   0.35    9.5    120 x 1.79    0.52      8.8       0.67     61.1     51.9          3.12      1.25     8.2 -1.1j    -14.9     32.5
   0.35    10     120 x 1.99    0.57      8.4       0.72     55.3     47.3          3.13      1.22     9.1 -1.4j    -15.0     32.1
   0.35    10.5   120 x 2.21    0.63      8.0       0.78     50.2     43.2          3.13      1.20     10.1 -1.6j   -15.0     31.6
   0.35    11     120 x 2.45    0.70      7.5       0.84     45.6     39.5          3.13      1.18     11.1 -1.9j   -15.1     31.2
   0.35    11.5   120 x 2.71    0.77      7.1       0.90     41.6     36.2          3.14      1.18     12.2 -2.2j   -15.1     30.8
   0.35    12     120 x 3.01    0.85      6.8       0.97     37.7     33.1          3.14      1.19     13.5 -2.4j   -15.2     30.3
   0.35    12.5   120 x 3.33    0.93      6.4       1.04     34.4     30.4          3.15      1.21     14.8 -2.7j   -15.4     29.8
   0.35    13     120 x 3.7     1.03      6.0       1.12     31.2     27.8          3.16      1.24     16.3 -3.0j   -15.5     29.3
   0.35    13.5   120 x 4.11    1.14      5.6       1.20     28.3     25.5          3.17      1.29     17.8 -3.1j   -15.6     28.7
   0.35    14     120 x 4.58    1.27      5.3       1.30     25.6     23.4          3.17      1.35     19.6 -3.3j   -15.7     28.1
   0.35    14.5   120 x 5.1     1.40      4.9       1.40     23.2     21.5          3.18      1.43     21.5 -3.2j   -15.7     27.5
   0.35    15     120 x 5.69    1.56      4.6       1.51     20.9     19.7          3.19      1.53     23.5 -3.0j   -15.8     26.9
   0.35    15.5   180 x 4.25    1.74      4.2       1.66     18.8     18.1          3.19      1.64     27.0 -2.5j   -15.3     26.2
   0.35    16     180 x 4.78    1.94      3.9       1.81     16.8     16.6          3.20      1.79     29.5 -1.5j   -15.3     25.4
   0.35    16.5   180 x 5.39    2.18      3.6       1.97     14.9     15.3          3.21      1.97     31.9 +0.1j   -15.3     24.7
   0.35    17     240 x 4.58    2.46      3.3       2.18     13.2     14.1          3.21      2.20     34.9 +2.7j   -15.0     23.8
   0.35    17.5   240 x 5.23    2.79      3.0       2.41     11.5     13.0          3.22      2.48     36.4 +5.7j   -14.8     22.9
   0.35    18     300 x 4.82    3.19      2.7       2.68     9.8      12.0          3.23      2.84     37.2 +9.8j   -14.4     21.9
   0.5     8      120 x 1.79    0.70      5.5       1.16     45.2     41.2          3.11      1.33     13.1 -0.8j   -16.6     28.7
   0.5     8.5    120 x 2.02    0.78      5.2       1.25     40.3     37.2          3.11      1.34     14.7 -0.9j   -16.6     28.2
   0.5     9      120 x 2.26    0.87      4.9       1.33     36.3     33.8          3.11      1.37     16.4 -0.9j   -16.7     27.8
   0.5     9.5    120 x 2.53    0.97      4.7       1.43     32.7     30.8          3.12      1.42     18.1 -0.9j   -16.8     27.3
   0.5     10     120 x 2.83    1.08      4.4       1.53     29.4     28.0          3.12      1.48     20.1 -0.8j   -16.8     26.9
   0.5     10.5   120 x 3.16    1.20      4.2       1.63     26.6     25.6          3.12      1.55     22.0 -0.5j   -16.9     26.4
   0.5     11     120 x 3.52    1.33      3.9       1.74     24.0     23.5          3.13      1.64     23.8 -0.0j   -17.2     25.9
   0.5     11.5   120 x 3.91    1.47      3.7       1.86     21.7     21.7          3.13      1.74     25.7 +0.5j   -17.4     25.4
   0.5     12     120 x 4.36    1.63      3.5       1.99     19.6     20.0          3.14      1.86     27.5 +1.4j   -17.7     24.9
   0.5     12.5   120 x 4.85    1.81      3.3       2.12     17.6     18.5          3.14      2.00     29.2 +2.6j   -17.9     24.4
   0.5     13     120 x 5.39    2.00      3.1       2.27     15.9     17.1          3.15      2.17     30.8 +4.2j   -18.0     23.8
   0.5     13.5   180 x 4.01    2.22      2.9       2.45     14.2     15.8          3.15      2.38     33.3 +6.9j   -17.1     23.2
   0.5     14     180 x 4.47    2.46      2.7       2.63     12.7     14.7          3.15      2.60     33.9 +9.1j   -17.3     22.6
   0.5     14.5   180 x 5.01    2.74      2.5       2.83     11.2     13.7          3.16      2.85     33.9 +11.5j  -17.4     21.9
   0.5     15     180 x 5.61    3.05      2.3       3.05     9.9      12.8          3.16      3.15     33.1 +14.0j  -17.3     21.3
   0.5     15.5   240 x 4.72    3.40      2.2       3.31     8.6      12.0          3.17      3.50     31.9 +16.5j  -16.8     20.5
   0.5     16     240 x 5.32    3.81      2.0       3.60     7.4      11.3          3.17      3.88     29.5 +17.8j  -16.6     19.7
   0.5     16.5   300 x 4.82    4.29      1.8       3.93     6.2      10.7          3.17      4.35     27.0 +18.6j  -16.0     18.9
   0.5     17     300 x 5.5     4.86      1.7       4.31     4.9      10.2          3.18      4.90     24.3 +18.2j  -15.6     18.0
   0.5     17.5   360 x 5.23    5.50      1.5       4.75     3.8      9.7           3.18      5.54     21.9 +17.0j  -14.8     17.0
   0.5     18     420 x 5.17    6.29      1.4       5.27     2.6      9.3           3.19      6.34     20.1 +15.1j  -13.9     15.8
   ======  =====  ============  ========  ========  =======  =======  ============  ========  =======  ===========  ========  =========

Each candidate and the NF valley point (marked v) were then taken over the
four corners of the specification. The gate coil was centred by stepping it
from 0.94 to 1.06 times its typical trim and keeping the value with the
least worst S11 from 902 to 928 MHz over the corners, with the gate coil
at 0.95, 1 and 1.05 times and the DC block at 0.9, 1 and 1.1 times its
value. NF, gain and the two-tone IIP3 and P1dB of scripts/two_tone.py were
then run at each corner. Table 3 gives the results.

.. table:: Table 3. Candidates over the corners, schematic

   ==================  =======  ================  ==================  ============  =======  =========  ==========  =====  ==========
   Point               Lg (nH)  S11 corners (dB)  S11 tolerance (dB)  Corner        NF (dB)  Gain (dB)  IIP3 (dBm)  slope  P1dB (dBm)
   ==================  =======  ================  ==================  ============  =======  =========  ==========  =====  ==========
   L 0.25, gm/ID 17    22.50    -12.2             -10.8               tt_027C_1v80  1.24     29.1       -1.2        3.03   -16.4
                                                                      ss_n40C_1v62  0.95     29.4       -1.9        3.02   -16.6
                                                                      ss_085C_1v62  1.56     28.7       -2.5        3.03   -16.3
                                                                      ff_n40C_1v98  0.90     29.6       -8.2        2.95   -17.3
   L 0.25, gm/ID 17.5  20.52    -12.3             -11.2               tt_027C_1v80  1.33     28.2       -0.4        3.03   -15.6
                                                                      ss_n40C_1v62  1.02     28.5       -1.2        3.01   -15.8
                                                                      ss_085C_1v62  1.68     27.8       -1.5        3.02   -15.4
                                                                      ff_n40C_1v98  0.96     28.8       -7.3        2.96   -16.4
   L 0.25, gm/ID 18    18.48    -12.4             -11.4               tt_027C_1v80  1.46     27.3       0.3         3.02   -14.7
                                                                      ss_n40C_1v62  1.12     27.6       -0.6        3.01   -14.9
                                                                      ss_085C_1v62  1.85     26.8       -0.5        3.02   -14.5
                                                                      ff_n40C_1v98  1.05     27.8       -6.4        2.97   -15.5
   L 0.35, gm/ID 13.5  26.42    -13.5             -11.4               tt_027C_1v80  1.29     28.7       -3.0        3.00   -15.7
                                                                      ss_n40C_1v62  0.99     29.1       -3.3        3.00   -16.1
                                                                      ss_085C_1v62  1.60     28.3       -3.9        3.00   -15.9
                                                                      ff_n40C_1v98  0.96     29.2       -7.1        2.96   -16.3
   L 0.35, gm/ID 14    24.33    -13.7             -11.8               tt_027C_1v80  1.35     28.1       -2.1        3.00   -15.1
                                                                      ss_n40C_1v62  1.04     28.5       -2.5        3.00   -15.5
                                                                      ss_085C_1v62  1.68     27.7       -3.1        3.01   -15.3
                                                                      ff_n40C_1v98  1.00     28.6       -6.5        2.97   -15.7
   L 0.35, gm/ID 14.5  22.45    -13.9             -12.2               tt_027C_1v80  1.43     27.5       -1.3        3.00   -14.5
                                                                      ss_n40C_1v62  1.10     27.8       -1.7        3.00   -14.9
                                                                      ss_085C_1v62  1.78     27.1       -2.2        3.01   -14.7
                                                                      ff_n40C_1v98  1.06     28.0       -5.9        2.97   -15.1
   L 0.5, gm/ID 9.5    31.52    -14.2             -11.5               tt_027C_1v80  1.43     27.3       -2.7        3.00   -14.2
                                                                      ss_n40C_1v62  1.09     27.8       -3.1        3.00   -15.0
                                                                      ss_085C_1v62  1.76     26.8       -3.7        3.00   -14.8
                                                                      ff_n40C_1v98  1.07     28.0       -5.0        2.98   -14.5
   L 0.5, gm/ID 10     28.85    -14.4             -12.1               tt_027C_1v80  1.49     26.9       -2.1        3.00   -13.7
                                                                      ss_n40C_1v62  1.14     27.4       -2.5        3.00   -14.4
                                                                      ss_085C_1v62  1.84     26.4       -3.1        3.00   -14.3
                                                                      ff_n40C_1v98  1.11     27.5       -4.5        2.98   -13.9
   L 0.5, gm/ID 10.5   26.39    -14.5             -12.4               tt_027C_1v80  1.57     26.4       -1.5        3.00   -13.2
                                                                      ss_n40C_1v62  1.19     26.9       -1.9        3.00   -13.9
                                                                      ss_085C_1v62  1.94     25.9       -2.5        3.00   -13.7
                                                                      ff_n40C_1v98  1.16     27.0       -4.1        2.98   -13.4
   L 0.5, gm/ID 17.5   9.87     -14.2             -13.7               tt_027C_1v80  5.56     17.0       4.7         3.01   -5.5
                                                                      ss_n40C_1v62  4.69     17.1       3.5         3.00   -5.9
                                                                      ss_085C_1v62  6.67     16.5       4.7         3.01   -5.4
                                                                      ff_n40C_1v98  4.29     17.5       2.6         3.01   -6.1
   L 0.5, gm/ID 18                                                    failed
   ==================  =======  ================  ==================  ============  =======  =========  ==========  =====  ==========

A candidate is kept when its IIP3 is at least -9 dBm at every
corner, 3 dB above the specification's -12 dBm, and its S11 with the parts at
tolerance is at most -8 dB at every corner. The kept candidate with the
lowest NF at tt is chosen (marked ``*``).

The chosen point is L = 0.25 um at gm/ID = 17 S/A, 180 fingers of 4.11 um, Cgg 1.30 pF, Ls 1.10 nH and Lg 22.50 nH. Its NF is 1.25 dB at tt and 1.56 dB at the worst corner, and its least IIP3 is -8.2 dBm.

The NF valley at L = 0.25 um and gm/ID = 14.5 S/A reads 1.12 dB at tt with Re Yopt 10.1 mS. It is kept as the recorded alternative. Its least IIP3 over the corners is -12.1 dBm and its S11 with the parts at tolerance is -8.7 dB, so it leaves less margin on the two rows that have the least, and the kit's model, which has no induced gate noise, favours it.

Figure 2 shows NF against gm/ID for the three lengths.

.. figure:: bias_sweep.png

   Figure 2. NF at 915 MHz against gm/ID at 3.0 mA, schematic, tt, 27 C
