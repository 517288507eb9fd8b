8. Device voltage stress
========================

The tank lets RFOUT swing above VDD, so the cascode's drain and the devices
tied to it see more than the supply at large inputs. The largest gate-drain,
gate-source and drain-source voltage of every transistor of bielna_core and
bielna_bias was simulated by ``make stress`` (scripts/stress.py) on the
schematic of the whole amplifier, with the 50 ohm source, the DC block and
gate coil on the board, and the mixer load. The devices and their terminals
are read from the cells' own netlists (16 transistors). One 915 MHz tone is
applied at -30 to +5 dBm of available power in 2.5 dB steps, and by 0.5 dB
between the last level within 1.95 V and the first beyond it. Each level is a
transient from the operating point that settles for 6 us, over four time
constants of the gate's DC level behind Rb and the DC block, after which the
voltages are read over 46 periods with a step of 1/64 of the period, which
reads a sine's peak within 0.12 %. The drain-bulk and source-bulk voltages are
recorded as well but are not judged.

Some pairs exceed 1.95 V already at the lowest level, because the supply alone
is across them. They are listed in the last table and left out of the search
for the largest safe input.

Table 12 gives the largest input that keeps every other pair within 1.95 V,
with the device and pair that pass the limit at the next level.

.. table:: Table 12. Largest safe input, schematic

   =========  ============  ================  ================  ====================================  ===========
   Mode       Corner        Safe up to (dBm)  Next level (dBm)  Device and pair                       Voltage (V)
   =========  ============  ================  ================  ====================================  ===========
   high gain  tt_027C_1v80  -14.5             -14.0             XM2A drain-source, XM2B drain-source  1.958
   high gain  ss_n40C_1v62  -15.0             -14.5             XM2A drain-source, XM2B drain-source  1.983
   high gain  ss_085C_1v62  -13.5             -13.0             XM2A drain-source, XM2B drain-source  1.957
   high gain  ff_n40C_1v98  -14.0             -13.5             XM2A drain-source, XM2B drain-source  1.993
   low gain   tt_027C_1v80  -4.0              -3.5              XM2B gate-drain                       1.982
   low gain   ss_n40C_1v62  -4.0              -3.5              XM2B gate-drain                       1.954
   low gain   ss_085C_1v62  +0.0              +0.5              XM2B gate-drain                       1.964
   low gain   ff_n40C_1v98  -2.5              -2.0              XM2B gate-drain                       1.991
   =========  ============  ================  ================  ====================================  ===========

In high gain every judged pair stays within 1.95 V up to -15.0 dBm at every
corner. ss_n40C_1v62 sets it, where the largest voltage at -14.5 dBm is
1.983 V, on XM2A drain-source, XM2B drain-source.

In low gain every judged pair stays within 1.95 V up to -4.0 dBm at every
corner. tt_027C_1v80 sets it, where the largest voltage at -3.5 dBm is
1.982 V, on XM2B gate-drain.

Table 13 gives the largest judged voltage of any device against the available
input power in dBm, with the pairs of the last table left out.

.. table:: Table 13. Largest judged voltage (V) against available input power, schematic

   =========  ============  ====  =====  ====  =====  ====  =====  ====  =====  ====  ====  ====  ====  ====  ====  ====
   Mode       Corner        -30   -27.5  -25   -22.5  -20   -17.5  -15   -12.5  -10   -7.5  -5    -2.5  0     2.5   5
   =========  ============  ====  =====  ====  =====  ====  =====  ====  =====  ====  ====  ====  ====  ====  ====  ====
   high gain  tt_027C_1v80  1.80  1.81   1.81  1.81   1.82  1.82   1.87  2.10   2.28  2.36  2.41  2.44  2.49  2.54  2.78
   high gain  ss_n40C_1v62  1.62  1.63   1.63  1.63   1.63  1.76   1.95  2.12   2.21  2.25  2.28  2.31  2.34  2.37  2.45
   high gain  ss_085C_1v62  1.62  1.63   1.63  1.63   1.63  1.64   1.79  2.00   2.13  2.21  2.26  2.29  2.32  2.35  2.51
   high gain  ff_n40C_1v98  1.11  1.16   1.25  1.37   1.51  1.69   1.87  2.09   2.33  2.45  2.52  2.59  2.67  2.74  2.96
   low gain   tt_027C_1v80  1.80  1.80   1.80  1.81   1.81  1.81   1.81  1.82   1.82  1.83  1.88  2.05  2.20  2.33  2.63
   low gain   ss_n40C_1v62  1.62  1.62   1.62  1.62   1.63  1.63   1.63  1.63   1.64  1.74  1.88  2.00  2.10  2.20  2.32
   low gain   ss_085C_1v62  1.62  1.62   1.62  1.63   1.63  1.63   1.63  1.64   1.64  1.65  1.76  1.86  1.95  2.03  2.33
   low gain   ff_n40C_1v98  1.09  1.10   1.12  1.14   1.16  1.20   1.27  1.36   1.47  1.60  1.76  1.95  2.17  2.37  2.87
   =========  ============  ====  =====  ====  =====  ====  =====  ====  =====  ====  ====  ====  ====  ====  ====  ====

Table 14 gives each device's largest voltage of each pair over the corners, at
the lowest level and at the safe input of its mode, and the bulk junctions at
the safe input.

.. table:: Table 14. Largest voltage (V) per device over the corners, schematic

   ======  ===========  ====  ===========  =====  =====  =====  =====  =====
   Device  Cell         Mode  Level (dBm)  gd     gs     ds     db     sb
   ======  ===========  ====  ===========  =====  =====  =====  =====  =====
   XM1     bielna_core  high  -30.0        0.364  0.806  1.102  1.107  0.014
   XM2A    bielna_core  high  -30.0        0.297  1.054  1.180  2.196  1.107
   XM2B    bielna_core  high  -30.0        0.293  1.050  1.180  2.196  1.107
   XM2C    bielna_core  high  -30.0        1.016  0.058  1.055  1.981  1.107
   XM3     bielna_core  high  -30.0        0.000  0.796  0.796  0.792  0.014
   XENP    bielna_bias  high  -30.0        1.980  0.003  1.981  1.981  0.000
   XENN    bielna_bias  high  -30.0        1.980  1.980  0.000  0.000  0.000
   XSH     bielna_bias  high  -30.0        0.792  0.000  0.792  0.792  0.000
   XGLP1   bielna_bias  high  -30.0        1.980  1.981  0.002  0.002  0.000
   XGLN1   bielna_bias  high  -30.0        1.980  0.000  1.980  1.980  0.000
   XGLP2   bielna_bias  high  -30.0        1.980  0.002  1.982  1.982  0.000
   XGLN2   bielna_bias  high  -30.0        1.980  1.980  0.001  0.001  0.000
   XPB     bielna_bias  high  -30.0        1.985  1.980  0.005  0.007  0.003
   XNB     bielna_bias  high  -30.0        1.985  1.107  1.050  1.985  1.107
   XPC     bielna_bias  high  -30.0        1.017  0.002  1.017  1.016  0.003
   XNC     bielna_bias  high  -30.0        1.017  1.055  0.058  1.051  1.107
   XM1     bielna_core  high  -15.0        0.628  0.883  1.262  1.270  0.072
   XM2A    bielna_core  high  -15.0        1.281  1.395  1.945  3.129  1.270
   XM2B    bielna_core  high  -15.0        1.250  1.368  1.945  3.129  1.270
   XM2C    bielna_core  high  -15.0        1.161  0.371  1.403  1.989  1.270
   XM3     bielna_core  high  -15.0        0.000  0.831  0.831  0.786  0.072
   XENP    bielna_bias  high  -15.0        1.980  0.013  1.988  1.988  0.000
   XENN    bielna_bias  high  -15.0        1.980  1.980  0.001  0.001  0.000
   XSH     bielna_bias  high  -15.0        0.786  0.001  0.786  0.786  0.000
   XGLP1   bielna_bias  high  -15.0        1.988  1.989  0.016  0.016  0.000
   XGLN1   bielna_bias  high  -15.0        1.988  0.000  1.988  1.988  0.000
   XGLP2   bielna_bias  high  -15.0        1.985  0.016  1.990  1.990  0.000
   XGLN2   bielna_bias  high  -15.0        1.985  1.988  0.003  0.003  0.000
   XPB     bielna_bias  high  -15.0        2.005  1.984  0.030  0.040  0.016
   XNB     bielna_bias  high  -15.0        2.005  1.270  1.368  2.005  1.270
   XPC     bielna_bias  high  -15.0        1.177  0.015  1.163  1.161  0.016
   XNC     bielna_bias  high  -15.0        1.177  1.396  0.371  0.922  1.270
   XM1     bielna_core  low   -30.0        0.354  0.807  1.090  1.094  0.016
   XM2A    bielna_core  low   -30.0        0.075  1.043  1.028  2.034  1.094
   XM2B    bielna_core  low   -30.0        1.065  0.037  1.028  2.034  1.094
   XM2C    bielna_core  low   -30.0        0.003  1.042  1.044  1.981  1.094
   XM3     bielna_core  low   -30.0        0.000  0.797  0.797  0.792  0.016
   XENP    bielna_bias  low   -30.0        1.980  0.003  1.981  1.981  0.000
   XENN    bielna_bias  low   -30.0        1.980  1.980  0.000  0.000  0.000
   XSH     bielna_bias  low   -30.0        0.792  0.000  0.792  0.792  0.000
   XGLP1   bielna_bias  low   -30.0        1.980  0.003  1.982  1.982  0.000
   XGLN1   bielna_bias  low   -30.0        1.980  1.980  0.000  0.000  0.000
   XGLP2   bielna_bias  low   -30.0        1.981  1.982  0.002  0.002  0.000
   XGLN2   bielna_bias  low   -30.0        1.981  0.000  1.981  1.981  0.000
   XPB     bielna_bias  low   -30.0        1.013  0.001  1.013  1.012  0.002
   XNB     bielna_bias  low   -30.0        1.013  1.044  0.037  1.060  1.094
   XPC     bielna_bias  low   -30.0        1.981  1.980  0.001  0.003  0.002
   XNC     bielna_bias  low   -30.0        1.981  1.094  1.042  1.981  1.094
   XM1     bielna_core  low   -4.0         1.293  1.105  1.549  1.593  0.293
   XM2A    bielna_core  low   -4.0         0.834  1.580  1.553  2.689  1.593
   XM2B    bielna_core  low   -4.0         1.947  0.700  1.553  2.689  1.593
   XM2C    bielna_core  low   -4.0         0.042  1.561  1.587  2.007  1.593
   XM3     bielna_core  low   -4.0         0.000  0.910  0.910  0.650  0.293
   XENP    bielna_bias  low   -4.0         1.981  0.032  2.007  2.007  0.000
   XENN    bielna_bias  low   -4.0         1.981  1.980  0.003  0.003  0.000
   XSH     bielna_bias  low   -4.0         0.650  0.003  0.650  0.650  0.000
   XGLP1   bielna_bias  low   -4.0         1.988  0.032  2.012  2.012  0.000
   XGLN1   bielna_bias  low   -4.0         1.988  1.980  0.013  0.013  0.000
   XGLP2   bielna_bias  low   -4.0         1.998  2.012  0.029  0.029  0.000
   XGLN2   bielna_bias  low   -4.0         1.998  0.013  1.999  1.999  0.000
   XPB     bielna_bias  low   -4.0         1.289  0.024  1.287  1.270  0.033
   XNB     bielna_bias  low   -4.0         1.289  1.585  0.700  0.895  1.593
   XPC     bielna_bias  low   -4.0         1.997  1.988  0.021  0.042  0.033
   XNC     bielna_bias  low   -4.0         1.997  1.592  1.561  1.995  1.593
   ======  ===========  ====  ===========  =====  =====  =====  =====  =====

Table 15 lists the pairs over 1.95 V at the lowest level, with their voltage
there.

.. table:: Table 15. Pairs over 1.95 V at the lowest level, schematic

   ============  =========  ======  ============  ===========
   Corner        Mode       Device  Pair          Voltage (V)
   ============  =========  ======  ============  ===========
   ff_n40C_1v98  high gain  XENP    drain-source  1.981
   ff_n40C_1v98  high gain  XENP    gate-drain    1.980
   ff_n40C_1v98  high gain  XENN    gate-drain    1.980
   ff_n40C_1v98  high gain  XENN    gate-source   1.980
   ff_n40C_1v98  high gain  XGLP1   gate-drain    1.980
   ff_n40C_1v98  high gain  XGLP1   gate-source   1.981
   ff_n40C_1v98  high gain  XGLN1   drain-source  1.980
   ff_n40C_1v98  high gain  XGLN1   gate-drain    1.980
   ff_n40C_1v98  high gain  XGLP2   drain-source  1.982
   ff_n40C_1v98  high gain  XGLP2   gate-drain    1.980
   ff_n40C_1v98  high gain  XGLN2   gate-drain    1.980
   ff_n40C_1v98  high gain  XGLN2   gate-source   1.980
   ff_n40C_1v98  high gain  XPB     gate-drain    1.985
   ff_n40C_1v98  high gain  XPB     gate-source   1.980
   ff_n40C_1v98  high gain  XNB     gate-drain    1.985
   ff_n40C_1v98  low gain   XENP    drain-source  1.981
   ff_n40C_1v98  low gain   XENP    gate-drain    1.980
   ff_n40C_1v98  low gain   XENN    gate-drain    1.980
   ff_n40C_1v98  low gain   XENN    gate-source   1.980
   ff_n40C_1v98  low gain   XGLP1   drain-source  1.982
   ff_n40C_1v98  low gain   XGLP1   gate-drain    1.980
   ff_n40C_1v98  low gain   XGLN1   gate-drain    1.980
   ff_n40C_1v98  low gain   XGLN1   gate-source   1.980
   ff_n40C_1v98  low gain   XGLP2   gate-drain    1.981
   ff_n40C_1v98  low gain   XGLP2   gate-source   1.982
   ff_n40C_1v98  low gain   XGLN2   drain-source  1.981
   ff_n40C_1v98  low gain   XGLN2   gate-drain    1.981
   ff_n40C_1v98  low gain   XPC     gate-drain    1.981
   ff_n40C_1v98  low gain   XPC     gate-source   1.980
   ff_n40C_1v98  low gain   XNC     gate-drain    1.981
   ============  =========  ======  ============  ===========
