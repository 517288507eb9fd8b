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
   0.25    8      120 x 0.92    0.21      18.4      0.18     149.1    109.6         3.06      1.95     2.9 -0.2j    -14.1     37.1
   0.25    8.5    120 x 1.03    0.23      17.6      0.21     133.9    99.5          3.06      1.82     3.2 -0.3j    -13.5     36.9
   0.25    9      120 x 1.14    0.25      16.9      0.24     121.7    91.2          3.07      1.71     3.5 -0.4j    -13.3     36.7
   0.25    9.5    120 x 1.26    0.28      16.1      0.27     110.7    83.7          3.08      1.62     3.9 -0.5j    -13.1     36.5
   0.25    10     120 x 1.4     0.31      15.4      0.31     100.2    76.4          3.08      1.53     4.3 -0.7j    -13.0     36.2
   0.25    10.5   120 x 1.54    0.34      14.7      0.34     91.6     70.2          3.09      1.46     4.7 -0.8j    -13.0     35.9
   0.25    11     120 x 1.71    0.38      14.0      0.37     83.0     63.9          3.09      1.38     5.1 -1.0j    -13.0     35.6
   0.25    11.5   120 x 1.88    0.41      13.3      0.41     76.0     58.7          3.10      1.33     5.6 -1.3j    -13.0     35.2
   0.25    12     120 x 2.08    0.45      12.6      0.45     69.1     53.6          3.11      1.28     6.2 -1.5j    -13.0     34.8
   0.25    12.5   120 x 2.3     0.50      11.9      0.49     62.9     48.9          3.11      1.23     6.8 -1.8j    -13.1     34.4
   0.25    13     120 x 2.54    0.55      11.2      0.53     57.4     44.7          3.12      1.20     7.4 -2.1j    -13.2     33.9
   0.25    13.5   120 x 2.82    0.61      10.6      0.58     52.1     40.7          3.12      1.17     8.2 -2.5j    -13.3     33.4
   0.25    14     120 x 3.12    0.67      9.9       0.63     47.4     37.2          3.13      1.16     9.0 -2.9j    -13.4     32.9
   0.25    14.5   120 x 3.47    0.74      9.3       0.69     43.0     33.9          3.14      1.15     9.9 -3.3j    -13.5     32.3
   0.25    15     120 x 3.87    0.83      8.7       0.75     38.8     30.8          3.15      1.15     10.9 -3.7j   -13.5     31.6
   0.25    15.5   120 x 4.32    0.92      8.0       0.82     35.1     28.0          3.16      1.17     12.1 -4.2j   -13.6     31.0
   0.25    16     120 x 4.84    1.03      7.4       0.90     31.6     25.4          3.17      1.20     13.4 -4.6j   -13.7     30.3
   0.25    16.5   120 x 5.46    1.15      6.8       0.99     28.3     23.0          3.17      1.25     15.0 -5.1j   -13.7     29.5
   0.25    17     180 x 4.11    1.30      6.3       1.10     25.3     20.8          3.17      1.29     17.4 -6.0j   -13.5     28.7
   0.25    17.5   180 x 4.68    1.47      5.7       1.23     22.4     18.8          3.19      1.39     19.7 -6.4j   -13.5     27.8
   0.25    18     180 x 5.37    1.68      5.1       1.37     19.7     16.9          3.20      1.52     22.4 -6.6j   -13.5     26.8
   0.35    8      120 x 1.29    0.38      10.2      0.51     82.9     68.1          3.08      1.43     6.0 -0.7j    -14.4     33.3
   0.35    8.5    120 x 1.44    0.42      9.7       0.56     74.8     61.9          3.09      1.36     6.7 -0.9j    -14.4     33.0
   0.35    9      120 x 1.61    0.47      9.2       0.61     67.4     56.2          3.09      1.31     7.4 -1.1j    -14.4     32.6
   0.35    9.5    120 x 1.79    0.52      8.8       0.67     61.1     51.2          3.10      1.26     8.2 -1.4j    -14.5     32.3
   0.35    10     120 x 1.99    0.57      8.4       0.72     55.3     46.6          3.10      1.23     9.1 -1.6j    -14.5     31.9
   0.35    10.5   120 x 2.21    0.63      8.0       0.78     50.2     42.5          3.11      1.21     10.0 -2.0j   -14.6     31.4
   0.35    11     120 x 2.45    0.70      7.5       0.84     45.6     38.8          3.11      1.20     11.0 -2.3j   -14.7     31.0
   0.35    11.5   120 x 2.71    0.77      7.1       0.90     41.6     35.5          3.11      1.20     12.2 -2.6j   -14.7     30.5
   0.35    12     120 x 3.01    0.85      6.8       0.97     37.7     32.5          3.12      1.21     13.4 -3.0j   -14.8     30.0
   0.35    12.5   120 x 3.33    0.93      6.4       1.04     34.4     29.8          3.12      1.23     14.7 -3.3j   -15.0     29.5
   0.35    13     120 x 3.7     1.03      6.0       1.12     31.2     27.3          3.13      1.27     16.1 -3.7j   -15.1     29.0
   0.35    13.5   120 x 4.11    1.14      5.6       1.20     28.3     25.0          3.14      1.31     17.6 -3.9j   -15.2     28.4
   0.35    14     120 x 4.58    1.27      5.3       1.30     25.6     22.9          3.14      1.38     19.4 -4.2j   -15.2     27.8
   0.35    14.5   120 x 5.1     1.40      4.9       1.40     23.2     21.0          3.15      1.46     21.2 -4.3j   -15.3     27.2
   0.35    15     120 x 5.69    1.56      4.6       1.51     20.9     19.3          3.16      1.56     23.3 -4.2j   -15.4     26.6
   0.35    15.5   180 x 4.25    1.74      4.2       1.66     18.8     17.7          3.16      1.67     26.8 -4.0j   -15.0     25.8
   0.35    16     180 x 4.78    1.94      3.9       1.81     16.8     16.2          3.17      1.83     29.3 -3.2j   -15.0     25.1
   0.35    16.5   180 x 5.39    2.18      3.6       1.97     14.9     14.9          3.17      2.02     31.9 -1.8j   -15.0     24.3
   0.35    17     240 x 4.58    2.46      3.3       2.18     13.2     13.7          3.18      2.25     35.1 +0.5j   -14.7     23.5
   0.35    17.5   240 x 5.23    2.79      3.0       2.41     11.5     12.6          3.18      2.53     37.0 +3.5j   -14.6     22.5
   0.35    18     300 x 4.82    3.19      2.7       2.68     9.8      11.6          3.19      2.90     38.2 +7.5j   -14.2     21.5
   0.5     8      120 x 1.79    0.70      5.5       1.16     45.2     40.8          3.09      1.33     13.2 -1.2j   -16.3     28.5
   0.5     8.5    120 x 2.02    0.78      5.2       1.25     40.3     36.8          3.09      1.35     14.8 -1.3j   -16.3     28.1
   0.5     9      120 x 2.26    0.87      4.9       1.33     36.3     33.4          3.10      1.38     16.4 -1.4j   -16.4     27.6
   0.5     9.5    120 x 2.53    0.97      4.7       1.43     32.7     30.4          3.10      1.42     18.2 -1.5j   -16.4     27.2
   0.5     10     120 x 2.83    1.08      4.4       1.53     29.4     27.7          3.10      1.49     20.1 -1.4j   -16.4     26.7
   0.5     10.5   120 x 3.16    1.20      4.2       1.63     26.6     25.3          3.11      1.56     22.0 -1.3j   -16.6     26.2
   0.5     11     120 x 3.52    1.33      3.9       1.74     24.0     23.2          3.11      1.65     23.9 -1.0j   -16.8     25.7
   0.5     11.5   120 x 3.91    1.47      3.7       1.86     21.7     21.4          3.12      1.75     25.8 -0.5j   -17.1     25.2
   0.5     12     120 x 4.36    1.63      3.5       1.99     19.6     19.7          3.12      1.87     27.7 +0.3j   -17.3     24.7
   0.5     12.5   120 x 4.85    1.81      3.3       2.12     17.6     18.2          3.12      2.02     29.5 +1.4j   -17.5     24.2
   0.5     13     120 x 5.39    2.00      3.1       2.27     15.9     16.8          3.13      2.18     31.2 +2.8j   -17.6     23.6
   0.5     13.5   180 x 4.01    2.22      2.9       2.45     14.2     15.5          3.13      2.40     34.0 +5.4j   -16.8     23.0
   0.5     14     180 x 4.47    2.46      2.7       2.63     12.7     14.5          3.13      2.62     34.7 +7.7j   -17.0     22.3
   0.5     14.5   180 x 5.01    2.74      2.5       2.83     11.2     13.5          3.14      2.87     34.9 +10.2j  -17.1     21.7
   0.5     15     180 x 5.61    3.05      2.3       3.05     9.9      12.6          3.14      3.17     34.3 +12.8j  -17.0     21.0
   0.5     15.5   240 x 4.72    3.40      2.2       3.31     8.6      11.8          3.14      3.53     33.2 +15.5j  -16.5     20.2
   0.5     16     240 x 5.32    3.81      2.0       3.60     7.4      11.1          3.15      3.92     30.9 +17.1j  -16.4     19.5
   0.5     16.5   300 x 4.82    4.29      1.8       3.93     6.2      10.5          3.15      4.40     28.3 +18.1j  -15.9     18.6
   0.5     17     300 x 5.5     4.86      1.7       4.31     4.9      9.9           3.16      4.95     25.3 +17.8j  -15.5     17.7
   0.5     17.5   360 x 5.23    5.50      1.5       4.75     3.8      9.5           3.16      5.61     22.8 +16.7j  -14.9     16.6
   0.5     18     420 x 5.17    6.29      1.4       5.27     2.6      9.1           3.16      6.44     20.8 +14.8j  -14.0     15.5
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
   L 0.25, gm/ID 17    22.05    -11.8             -10.7               tt_027C_1v80  1.28     28.6       -3.2        3.00   -15.5
                                                                      ss_n40C_1v62  0.98     29.5       -3.6        3.01   -16.8
                                                                      ss_085C_1v62  1.63     27.1       -3.8        3.00   -14.6
                                                                      ff_n40C_1v98  0.93     29.5       -7.5        2.92   -16.8
   L 0.25, gm/ID 17.5  19.91    -11.9             -10.9               tt_027C_1v80  1.38     27.8       -2.4        3.00   -14.7
                                                                      ss_n40C_1v62  1.05     28.6       -2.8        3.00   -15.9
                                                                      ss_085C_1v62  1.76     26.2       -2.8        3.00   -13.7
                                                                      ff_n40C_1v98  1.00     28.7       -6.6        2.94   -16.0
   L 0.25, gm/ID 18    17.92    -11.9             -11.1               tt_027C_1v80  1.51     26.8       -1.5        3.00   -13.7
                                                                      ss_n40C_1v62  1.16     27.6       -2.0        3.00   -14.9
                                                                      ss_085C_1v62  1.93     25.3       -1.9        3.00   -12.7
                                                                      ff_n40C_1v98  1.09     27.8       -5.7        2.95   -15.1
   L 0.35, gm/ID 13.5  26.01    -13.1             -11.3               tt_027C_1v80  1.31     28.4       -3.9        2.99   -15.2
                                                                      ss_n40C_1v62  1.00     29.3       -4.2        3.00   -16.5
                                                                      ss_085C_1v62  1.64     26.9       -4.6        3.00   -14.9
                                                                      ff_n40C_1v98  0.97     29.4       -6.8        2.94   -16.2
   L 0.35, gm/ID 14    23.93    -13.3             -11.7               tt_027C_1v80  1.38     27.8       -3.1        3.00   -14.5
                                                                      ss_n40C_1v62  1.05     28.7       -3.5        3.00   -15.9
                                                                      ss_085C_1v62  1.73     26.3       -3.8        3.00   -14.2
                                                                      ff_n40C_1v98  1.02     28.8       -6.2        2.94   -15.6
   L 0.35, gm/ID 14.5  22.06    -13.4             -12.0               tt_027C_1v80  1.46     27.2       -2.4        3.00   -13.9
                                                                      ss_n40C_1v62  1.11     28.1       -2.8        3.00   -15.2
                                                                      ss_085C_1v62  1.83     25.7       -3.0        3.00   -13.5
                                                                      ff_n40C_1v98  1.08     28.1       -5.6        2.95   -15.0
   L 0.5, gm/ID 9.5    31.31    -13.9             -11.4               tt_027C_1v80  1.44     27.1       -3.1        3.00   -14.1
                                                                      ss_n40C_1v62  1.09     28.2       -3.7        3.01   -15.7
                                                                      ss_085C_1v62  1.79     25.5       -4.1        3.00   -14.5
                                                                      ff_n40C_1v98  1.07     28.4       -5.0        2.96   -14.7
   L 0.5, gm/ID 10     28.50    -14.0             -11.8               tt_027C_1v80  1.50     26.7       -2.5        3.00   -13.5
                                                                      ss_n40C_1v62  1.13     27.8       -3.1        3.00   -15.1
                                                                      ss_085C_1v62  1.87     25.0       -3.5        3.00   -13.9
                                                                      ff_n40C_1v98  1.11     27.9       -4.5        2.97   -14.1
   L 0.5, gm/ID 10.5   26.05    -14.1             -12.2               tt_027C_1v80  1.58     26.2       -2.0        3.00   -13.0
                                                                      ss_n40C_1v62  1.19     27.3       -2.5        3.00   -14.5
                                                                      ss_085C_1v62  1.97     24.6       -2.9        3.00   -13.3
                                                                      ff_n40C_1v98  1.16     27.4       -4.1        2.97   -13.6
   L 0.5, gm/ID 17.5                                                  failed
   L 0.5, gm/ID 18                                                    failed
   ==================  =======  ================  ==================  ============  =======  =========  ==========  =====  ==========

A candidate is kept when its IIP3 is at least -9 dBm at every corner, 3 dB
above the specification's -12 dBm, and its S11 with the parts at tolerance is
at most -8 dB at every corner. The kept candidate with the lowest NF at tt is
chosen (marked ``*``).

The chosen point is L = 0.25 um at gm/ID = 17 S/A, 180 fingers of 4.11 um, Cgg
1.30 pF, Ls 1.10 nH and Lg 22.05 nH. Its NF is 1.29 dB at tt and 1.63 dB at
the worst corner, and its least IIP3 is -7.5 dBm.

The NF valley at L = 0.25 um and gm/ID = 14.5 S/A reads 1.15 dB at tt with Re
Yopt 9.9 mS. It is kept as the recorded alternative. Its least IIP3 over the
corners is -11.2 dBm and its S11 with the parts at tolerance is -8.6 dB, so it
was left because it gives up the margin of the two rows that have the least
for a lower NF on a model that has no induced gate noise.

Figure 2 shows NF against gm/ID for the three lengths.

.. figure:: bias_sweep.png

   Figure 2. NF at 915 MHz against gm/ID at 3.0 mA, schematic, tt, 27 C
