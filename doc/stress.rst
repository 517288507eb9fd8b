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
   high gain  tt_027C_1v80  -14.0             -13.5             XM2A drain-source, XM2B drain-source  1.977
   high gain  ss_n40C_1v62  -15.0             -14.5             XM2A drain-source, XM2B drain-source  1.959
   high gain  ss_085C_1v62  -13.0             -12.5             XM2A drain-source, XM2B drain-source  1.975
   high gain  ff_n40C_1v98  -14.0             -13.5             XM2A drain-source, XM2B drain-source  1.965
   low gain   tt_027C_1v80  -3.5              -3.0              XM2B gate-drain                       1.972
   low gain   ss_n40C_1v62  -3.0              -2.5              XM2B gate-drain                       1.968
   low gain   ss_085C_1v62  +0.0              +0.5              XM2B gate-drain                       1.952
   low gain   ff_n40C_1v98  -2.0              -1.5              XM2B gate-drain                       1.975
   =========  ============  ================  ================  ====================================  ===========

In high gain every judged pair stays within 1.95 V up to -15.0 dBm at every
corner. ss_n40C_1v62 sets it, where the largest voltage at -14.5 dBm is
1.959 V, on XM2A drain-source, XM2B drain-source.

In low gain every judged pair stays within 1.95 V up to -3.5 dBm at every
corner. tt_027C_1v80 sets it, where the largest voltage at -3.0 dBm is
1.972 V, on XM2B gate-drain.

Table 13 gives the largest judged voltage of any device against the available
input power in dBm, with the pairs of the last table left out.

.. table:: Table 13. Largest judged voltage (V) against available input power, schematic

   =========  ============  ====  =====  ====  =====  ====  =====  ====  =====  ====  ====  ====  ====  ====  ====  ====
   Mode       Corner        -30   -27.5  -25   -22.5  -20   -17.5  -15   -12.5  -10   -7.5  -5    -2.5  0     2.5   5
   =========  ============  ====  =====  ====  =====  ====  =====  ====  =====  ====  ====  ====  ====  ====  ====  ====
   high gain  tt_027C_1v80  1.80  1.81   1.81  1.81   1.81  1.82   1.85  2.07   2.27  2.36  2.41  2.44  2.48  2.53  2.79
   high gain  ss_n40C_1v62  1.62  1.63   1.63  1.63   1.63  1.74   1.92  2.10   2.20  2.25  2.28  2.31  2.34  2.37  2.45
   high gain  ss_085C_1v62  1.62  1.63   1.63  1.63   1.63  1.64   1.76  1.97   2.12  2.21  2.26  2.29  2.32  2.36  2.52
   high gain  ff_n40C_1v98  1.11  1.15   1.24  1.35   1.50  1.66   1.84  2.06   2.31  2.45  2.52  2.58  2.66  2.74  2.95
   low gain   tt_027C_1v80  1.80  1.80   1.80  1.80   1.81  1.81   1.81  1.82   1.82  1.83  1.83  2.00  2.16  2.29  2.64
   low gain   ss_n40C_1v62  1.62  1.62   1.62  1.62   1.63  1.63   1.63  1.63   1.64  1.71  1.85  1.97  2.08  2.18  2.34
   low gain   ss_085C_1v62  1.62  1.62   1.62  1.63   1.63  1.63   1.63  1.64   1.64  1.65  1.74  1.84  1.93  2.02  2.35
   low gain   ff_n40C_1v98  1.09  1.10   1.12  1.14   1.16  1.19   1.26  1.35   1.45  1.57  1.71  1.89  2.11  2.31  2.87
   =========  ============  ====  =====  ====  =====  ====  =====  ====  =====  ====  ====  ====  ====  ====  ====  ====

Table 14 gives each device's largest voltage of each pair over the corners, at
the lowest level and at the safe input of its mode, and the bulk junctions at
the safe input.

.. table:: Table 14. Largest voltage (V) per device over the corners, schematic

   ======  ===========  ====  ===========  =====  =====  =====  =====  =====
   Device  Cell         Mode  Level (dBm)  gd     gs     ds     db     sb
   ======  ===========  ====  ===========  =====  =====  =====  =====  =====
   XM1     bielna_core  high  -30.0        0.362  0.805  1.101  1.106  0.015
   XM2A    bielna_core  high  -30.0        0.291  1.053  1.175  2.190  1.106
   XM2B    bielna_core  high  -30.0        0.286  1.049  1.175  2.190  1.106
   XM2C    bielna_core  high  -30.0        1.015  0.056  1.054  1.981  1.106
   XM3     bielna_core  high  -30.0        0.000  0.796  0.796  0.792  0.015
   XENP    bielna_bias  high  -30.0        1.980  0.003  1.981  1.981  0.000
   XENN    bielna_bias  high  -30.0        1.980  1.980  0.000  0.000  0.000
   XSH     bielna_bias  high  -30.0        0.792  0.000  0.792  0.792  0.000
   XGLP1   bielna_bias  high  -30.0        1.980  1.981  0.002  0.002  0.000
   XGLN1   bielna_bias  high  -30.0        1.980  0.000  1.980  1.980  0.000
   XGLP2   bielna_bias  high  -30.0        1.980  0.002  1.981  1.981  0.000
   XGLN2   bielna_bias  high  -30.0        1.980  1.980  0.001  0.001  0.000
   XPB     bielna_bias  high  -30.0        1.984  1.980  0.004  0.006  0.003
   XNB     bielna_bias  high  -30.0        1.984  1.106  1.049  1.984  1.106
   XPC     bielna_bias  high  -30.0        1.017  0.002  1.016  1.015  0.003
   XNC     bielna_bias  high  -30.0        1.017  1.054  0.056  1.051  1.106
   XM1     bielna_core  high  -15.0        0.625  0.881  1.261  1.269  0.073
   XM2A    bielna_core  high  -15.0        1.254  1.373  1.921  3.104  1.269
   XM2B    bielna_core  high  -15.0        1.224  1.347  1.921  3.104  1.269
   XM2C    bielna_core  high  -15.0        1.150  0.361  1.381  1.988  1.269
   XM3     bielna_core  high  -15.0        0.000  0.832  0.832  0.786  0.073
   XENP    bielna_bias  high  -15.0        1.980  0.013  1.988  1.988  0.000
   XENN    bielna_bias  high  -15.0        1.980  1.980  0.001  0.001  0.000
   XSH     bielna_bias  high  -15.0        0.786  0.001  0.786  0.786  0.000
   XGLP1   bielna_bias  high  -15.0        1.987  1.988  0.015  0.015  0.000
   XGLN1   bielna_bias  high  -15.0        1.987  0.000  1.987  1.987  0.000
   XGLP2   bielna_bias  high  -15.0        1.985  0.015  1.990  1.990  0.000
   XGLN2   bielna_bias  high  -15.0        1.985  1.987  0.003  0.003  0.000
   XPB     bielna_bias  high  -15.0        2.004  1.984  0.029  0.039  0.015
   XNB     bielna_bias  high  -15.0        2.004  1.269  1.347  2.004  1.269
   XPC     bielna_bias  high  -15.0        1.165  0.014  1.152  1.150  0.015
   XNC     bielna_bias  high  -15.0        1.165  1.374  0.361  0.928  1.269
   XM1     bielna_core  low   -30.0        0.352  0.806  1.089  1.093  0.016
   XM2A    bielna_core  low   -30.0        0.073  1.042  1.027  2.032  1.093
   XM2B    bielna_core  low   -30.0        1.063  0.036  1.027  2.032  1.093
   XM2C    bielna_core  low   -30.0        0.003  1.041  1.043  1.981  1.093
   XM3     bielna_core  low   -30.0        0.000  0.797  0.797  0.792  0.016
   XENP    bielna_bias  low   -30.0        1.980  0.003  1.981  1.981  0.000
   XENN    bielna_bias  low   -30.0        1.980  1.980  0.000  0.000  0.000
   XSH     bielna_bias  low   -30.0        0.792  0.000  0.792  0.792  0.000
   XGLP1   bielna_bias  low   -30.0        1.980  0.003  1.982  1.982  0.000
   XGLN1   bielna_bias  low   -30.0        1.980  1.980  0.000  0.000  0.000
   XGLP2   bielna_bias  low   -30.0        1.981  1.982  0.002  0.002  0.000
   XGLN2   bielna_bias  low   -30.0        1.981  0.000  1.981  1.981  0.000
   XPB     bielna_bias  low   -30.0        1.013  0.001  1.013  1.012  0.002
   XNB     bielna_bias  low   -30.0        1.013  1.043  0.036  1.061  1.093
   XPC     bielna_bias  low   -30.0        1.981  1.980  0.001  0.003  0.002
   XNC     bielna_bias  low   -30.0        1.981  1.093  1.041  1.981  1.093
   XM1     bielna_core  low   -3.5         1.357  1.114  1.566  1.618  0.316
   XM2A    bielna_core  low   -3.5         0.825  1.579  1.549  2.680  1.618
   XM2B    bielna_core  low   -3.5         1.938  0.721  1.549  2.680  1.618
   XM2C    bielna_core  low   -3.5         0.042  1.560  1.586  2.006  1.618
   XM3     bielna_core  low   -3.5         0.000  0.910  0.910  0.629  0.316
   XENP    bielna_bias  low   -3.5         1.981  0.032  2.006  2.006  0.000
   XENN    bielna_bias  low   -3.5         1.981  1.980  0.003  0.003  0.000
   XSH     bielna_bias  low   -3.5         0.629  0.003  0.629  0.629  0.000
   XGLP1   bielna_bias  low   -3.5         1.988  0.032  2.012  2.012  0.000
   XGLN1   bielna_bias  low   -3.5         1.988  1.980  0.014  0.014  0.000
   XGLP2   bielna_bias  low   -3.5         1.998  2.012  0.029  0.029  0.000
   XGLN2   bielna_bias  low   -3.5         1.998  0.014  2.000  2.000  0.000
   XPB     bielna_bias  low   -3.5         1.286  0.024  1.283  1.266  0.033
   XNB     bielna_bias  low   -3.5         1.286  1.584  0.721  0.900  1.618
   XPC     bielna_bias  low   -3.5         1.998  1.988  0.021  0.042  0.033
   XNC     bielna_bias  low   -3.5         1.998  1.617  1.560  1.995  1.618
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
   ff_n40C_1v98  high gain  XGLP2   drain-source  1.981
   ff_n40C_1v98  high gain  XGLP2   gate-drain    1.980
   ff_n40C_1v98  high gain  XGLN2   gate-drain    1.980
   ff_n40C_1v98  high gain  XGLN2   gate-source   1.980
   ff_n40C_1v98  high gain  XPB     gate-drain    1.984
   ff_n40C_1v98  high gain  XPB     gate-source   1.980
   ff_n40C_1v98  high gain  XNB     gate-drain    1.984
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
