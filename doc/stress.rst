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
   high gain  tt_027C_1v80  -13.5             -13.0             XM2A drain-source, XM2B drain-source  1.994
   high gain  ss_n40C_1v62  -14.5             -14.0             XM2A drain-source, XM2B drain-source  1.973
   high gain  ss_085C_1v62  -13.0             -12.5             XM2A drain-source, XM2B drain-source  1.953
   high gain  ff_n40C_1v98  -13.5             -13.0             XM2A drain-source, XM2B drain-source  1.982
   low gain   tt_027C_1v80  failed
   low gain   ss_n40C_1v62  failed
   low gain   ss_085C_1v62  -1.0              -0.5              XM2B gate-drain                       1.955
   low gain   ff_n40C_1v98  failed
   =========  ============  ================  ================  ====================================  ===========

In high gain every judged pair stays within 1.95 V up to -14.5 dBm at every
corner. ss_n40C_1v62 sets it, where the largest voltage at -14.0 dBm is
1.973 V, on XM2A drain-source, XM2B drain-source.

The low-gain limit is not known (no safe input without tt_027C_1v80,
ss_n40C_1v62, ff_n40C_1v98).

Table 13 gives the largest judged voltage of any device against the available
input power in dBm, with the pairs of the last table left out.

.. table:: Table 13. Largest judged voltage (V) against available input power, schematic

   =========  ============  ====  =====  ====  =====  ====  =====  ====  =====  ====  ====  ====  ====  ====  ====  ====
   Mode       Corner        -30   -27.5  -25   -22.5  -20   -17.5  -15   -12.5  -10   -7.5  -5    -2.5  0     2.5   5
   =========  ============  ====  =====  ====  =====  ====  =====  ====  =====  ====  ====  ====  ====  ====  ====  ====
   high gain  tt_027C_1v80  1.80  1.81   1.81  1.81   1.81  1.82   1.82  2.04   2.25  2.36  2.41  2.45  2.57  2.73  2.89
   high gain  ss_n40C_1v62  1.62  1.63   1.63  1.63   1.63  1.72   1.90  2.08   2.20  2.25  2.29  2.32  2.36  2.46  2.96
   high gain  ss_085C_1v62  1.62  1.63   1.63  1.63   1.63  1.64   1.74  1.95   2.11  2.21  2.26  2.31  2.38  2.44  2.67
   high gain  ff_n40C_1v98  1.10  1.14   1.23  1.34   1.48  1.64   1.82  2.03   2.28  2.44  2.52  2.58  2.69  2.98  3.37
   low gain   ss_085C_1v62  1.62  1.62   1.62  1.62   1.63  1.63   1.63  1.64   1.64  1.65  1.73  1.83  1.99  2.23  2.52
   =========  ============  ====  =====  ====  =====  ====  =====  ====  =====  ====  ====  ====  ====  ====  ====  ====

Table 14 gives each device's largest voltage of each pair over the corners, at
the lowest level and at the safe input of its mode, and the bulk junctions at
the safe input.

.. table:: Table 14. Largest voltage (V) per device over the corners, schematic

   ======  ===========  ====  ===========  =====  =====  =====  =====  =====
   Device  Cell         Mode  Level (dBm)  gd     gs     ds     db     sb
   ======  ===========  ====  ===========  =====  =====  =====  =====  =====
   XM1     bielna_core  high  -30.0        0.361  0.805  1.100  1.105  0.016
   XM2A    bielna_core  high  -30.0        0.284  1.051  1.169  2.184  1.105
   XM2B    bielna_core  high  -30.0        0.280  1.047  1.169  2.184  1.105
   XM2C    bielna_core  high  -30.0        1.015  0.055  1.053  1.981  1.105
   XM3     bielna_core  high  -30.0        0.000  0.797  0.797  0.792  0.016
   XENP    bielna_bias  high  -30.0        1.980  0.003  1.981  1.981  0.000
   XENN    bielna_bias  high  -30.0        1.980  1.980  0.000  0.000  0.000
   XSH     bielna_bias  high  -30.0        0.792  0.000  0.792  0.792  0.000
   XGLP1   bielna_bias  high  -30.0        1.980  1.981  0.002  0.002  0.000
   XGLN1   bielna_bias  high  -30.0        1.980  0.000  1.980  1.980  0.000
   XGLP2   bielna_bias  high  -30.0        1.980  0.002  1.981  1.981  0.000
   XGLN2   bielna_bias  high  -30.0        1.980  1.980  0.001  0.001  0.000
   XPB     bielna_bias  high  -30.0        1.984  1.980  0.004  0.006  0.003
   XNB     bielna_bias  high  -30.0        1.984  1.105  1.047  1.984  1.105
   XPC     bielna_bias  high  -30.0        1.016  0.002  1.016  1.015  0.003
   XNC     bielna_bias  high  -30.0        1.016  1.053  0.055  1.052  1.105
   XM1     bielna_core  high  -14.5        0.638  0.883  1.268  1.276  0.079
   XM2A    bielna_core  high  -14.5        1.273  1.388  1.935  3.122  1.276
   XM2B    bielna_core  high  -14.5        1.243  1.361  1.935  3.122  1.276
   XM2C    bielna_core  high  -14.5        1.156  0.372  1.395  1.989  1.276
   XM3     bielna_core  high  -14.5        0.000  0.835  0.835  0.784  0.079
   XENP    bielna_bias  high  -14.5        1.980  0.011  1.989  1.989  0.000
   XENN    bielna_bias  high  -14.5        1.980  1.980  0.001  0.001  0.000
   XSH     bielna_bias  high  -14.5        0.784  0.001  0.784  0.784  0.000
   XGLP1   bielna_bias  high  -14.5        1.988  1.989  0.016  0.016  0.000
   XGLN1   bielna_bias  high  -14.5        1.988  0.000  1.987  1.987  0.000
   XGLP2   bielna_bias  high  -14.5        1.986  0.016  1.990  1.990  0.000
   XGLN2   bielna_bias  high  -14.5        1.986  1.987  0.003  0.003  0.000
   XPB     bielna_bias  high  -14.5        2.005  1.984  0.030  0.040  0.014
   XNB     bielna_bias  high  -14.5        2.005  1.276  1.361  2.005  1.276
   XPC     bielna_bias  high  -14.5        1.172  0.015  1.158  1.156  0.014
   XNC     bielna_bias  high  -14.5        1.172  1.389  0.372  0.925  1.276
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
   ============  =========  ======  ============  ===========

The low-gain run at tt_027C_1v80 failed (ngspice failed in
build/stress/low/tt_027C_1v80/level_m02p50, see run.log).

The low-gain run at ss_n40C_1v62 failed (ngspice failed in
build/stress/low/ss_n40C_1v62/level_m02p50, see run.log).

The low-gain run at ff_n40C_1v98 failed (ngspice failed in
build/stress/low/ff_n40C_1v98/level_m02p50, see run.log).
