2. Input device bias sweep
==========================

The drain current is held at 3.0 mA while the gate bias moves. For each
gm/ID the tables of section 1 give W, Cgg and fT, Ls follows from the real
part of the input impedance with the series losses included, and Lg from
resonance with the 10 pF DC block. Lg is then trimmed once by the simulated
Im Zin. NF (50 ohm at 290 K), Yopt and S11 come from ngspice on the whole
amplifier, schematic, tt, 27 C, 1.8 V, made by ``make bias-sweep``
(scripts/bias_sweep.py). The IIP3 estimate is the gate intercept
(4/3 gm/g3)^0.5 from the tables referred to the source, without the
feedback of Ls, so it is pessimistic. It is the least value within 25 mV
of the bias, because the null of g3 moves with the threshold voltage.

Table 2 lists every point. Points under the IIP3 bound of -12 dBm are
marked (x), and only points 3 dB or more above it are chosen from, to
leave room for the corners and the error of the estimate.

.. table:: Table 2. Bias sweep at ID = 3.0 mA

   ======  =====  ============  ========  ========  =======  =======  ============  ========  =======  ===========  ========  =========  ===============
   L (um)  gm/ID  fingers x um  Cgg (pF)  fT (GHz)  Ls (nH)  Lg (nH)  Lg trim (nH)  IDD (mA)  NF (dB)  Yopt (mS)    S11 (dB)  Gain (dB)  IIP3 est. (dBm)
   ======  =====  ============  ========  ========  =======  =======  ============  ========  =======  ===========  ========  =========  ===============
   0.25    8      90 x 1.23     0.21      18.4      0.18     148.7    102.0         3.06      1.83     3.3 -0.2j    -13.0     37.0       -18.2 (x)      
   0.25    9      90 x 1.52     0.25      16.9      0.24     121.7    86.5          3.07      1.63     3.9 -0.4j    -12.7     36.7       -16.7 (x)      
   0.25    10     90 x 1.86     0.31      15.4      0.30     100.6    73.5          3.07      1.47     4.6 -0.6j    -12.6     36.3       -15.0 (x)      
   0.25    11     90 x 2.27     0.37      14.0      0.37     83.4     62.4          3.07      1.35     5.5 -1.0j    -12.7     35.7       -13.3 (x)      
   0.25    12     90 x 2.77     0.45      12.6      0.45     69.2     52.7          3.07      1.25     6.6 -1.4j    -12.9     34.9       -11.6          
   0.25    13     90 x 3.39     0.55      11.2      0.53     57.3     44.3          3.07      1.19     7.8 -1.9j    -13.1     34.0       -9.4           
   0.25    14     90 x 4.16     0.67      9.9       0.63     47.4     37.2          3.08      1.15     9.4 -2.5j    -13.3     33.0       -10.7          
   0.25    15     90 x 5.16     0.83      8.7       0.74     38.8     31.0          3.08      1.16     11.3 -3.2j   -13.5     31.8       -11.4          
   0.25    16     120 x 4.84    1.03      7.4       0.90     31.6     25.7          3.07      1.19     14.2 -4.2j   -13.4     30.4       -11.4          
   0.25    17     150 x 4.94    1.30      6.3       1.10     25.2     21.1          3.05      1.30     18.1 -5.1j   -13.3     28.8       -10.9          
   0.25    18     180 x 5.37    1.68      5.1       1.37     19.7     17.2          3.03      1.53     23.5 -5.7j   -13.2     27.0       -10.0          
   0.35    8      90 x 1.72     0.38      10.2      0.51     82.9     65.6          3.06      1.40     6.4 -0.6j    -13.6     33.3       -11.9          
   0.35    9      90 x 2.14     0.46      9.2       0.61     67.6     54.8          3.06      1.29     7.8 -1.0j    -13.8     32.7       -10.2          
   0.35    10     90 x 2.65     0.57      8.4       0.72     55.4     45.8          3.05      1.23     9.5 -1.4j    -14.0     31.9       -8.4           
   0.35    11 *   90 x 3.26     0.69      7.5       0.83     45.7     38.5          3.04      1.20     11.5 -2.0j   -14.3     31.1       -6.7           
   0.35    12     90 x 4.01     0.85      6.8       0.96     37.8     32.5          3.04      1.22     13.7 -2.5j   -14.6     30.1       -4.7           
   0.35    13     90 x 4.93     1.03      6.0       1.11     31.2     27.4          3.03      1.28     16.4 -3.0j   -14.9     29.1       -4.5           
   0.35    14     120 x 4.58    1.27      5.3       1.30     25.6     23.0          3.01      1.39     20.3 -3.5j   -14.7     27.9       -5.8           
   0.35    15     120 x 5.69    1.56      4.6       1.52     20.9     19.4          2.99      1.58     24.4 -3.4j   -14.8     26.6       -6.3           
   0.35    16     150 x 5.74    1.95      3.9       1.80     16.8     16.4          2.95      1.86     30.0 -2.2j   -14.5     25.1       -6.1           
   0.35    17     210 x 5.24    2.46      3.3       2.17     13.2     13.8          2.91      2.29     36.2 +1.4j   -14.1     23.5       -5.5           
   0.35    18     270 x 5.35    3.19      2.7       2.67     9.8      11.6          2.85      2.94     40.0 +8.6j   -13.6     21.5       -4.5           
   0.5     8      90 x 2.39     0.70      5.5       1.16     45.1     40.0          3.02      1.35     13.8 -0.9j   -15.3     28.5       -5.2           
   0.5     9      90 x 3.02     0.88      4.9       1.33     36.3     33.0          3.01      1.40     17.0 -1.0j   -15.6     27.6       -3.3           
   0.5     10     90 x 3.77     1.08      4.4       1.52     29.5     27.6          2.99      1.50     20.3 -1.0j   -16.2     26.7       -1.5           
   0.5     11     90 x 4.69     1.33      3.9       1.74     24.0     23.3          2.97      1.67     24.0 -0.4j   -16.7     25.8       0.4            
   0.5     12     90 x 5.81     1.63      3.5       1.98     19.6     19.7          2.94      1.90     28.0 +0.8j   -16.9     24.7       2.5            
   0.5     13     120 x 5.39    2.00      3.1       2.27     15.9     16.8          2.91      2.22     32.6 +3.7j   -16.6     23.6       0.2            
   0.5     14     150 x 5.37    2.46      2.7       2.62     12.7     14.4          2.87      2.66     36.0 +8.3j   -16.3     22.3       -0.6           
   0.5     15     180 x 5.61    3.05      2.3       3.05     9.9      12.4          2.82      3.22     36.6 +14.0j  -15.9     20.9       -0.7           
   0.5     16     240 x 5.32    3.81      2.0       3.59     7.4      10.8          2.76      3.94     33.6 +18.9j  -15.4     19.3       -0.4           
   0.5     17     300 x 5.5     4.86      1.7       4.29     5.0      9.5           2.68      4.91     27.8 +20.2j  -14.7     17.5       0.3            
   0.5     18     390 x 5.57    6.30      1.4       5.25     2.6      8.5           2.59      6.29     22.1 +17.0j  -13.8     15.3       1.3            
   ======  =====  ============  ========  ========  =======  =======  ============  ========  =======  ===========  ========  =========  ===============

The valley 3 dB inside the bound is at L = 0.35 um and gm/ID = 11 S/A (marked *), 90 fingers of 3.26 um, with NF 1.20 dB and Yopt 11.5 -2.0j mS against 20 mS for a
noise match on the power match.

Figure 2 shows NF against gm/ID for the three lengths.

.. figure:: bias_sweep.png

   Figure 2. NF at 915 MHz against gm/ID at 3.0 mA, schematic, tt, 27 C
