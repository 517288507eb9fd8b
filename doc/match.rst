6. Match on the extracted core
==============================

The drawn core adds gate capacitance to VSS, S and MID that the schematic does
not hold, which moves the input match. The gate coil and the source coil were
therefore centred on the extracted core by ``make match-centre``
(scripts/match_centre.py), which runs the sparam bench of signoff/bielna.toml
through ``signoff sim`` at the four corners of the specification over a grid
of both coils. Every figure is the worst S11 from 902 to 928 MHz in dB, from
ngspice with the core extracted by Magic. The last column is the worst over
the corners, the gate coil 5 % and the DC block 10 % off either way and the
VDD wire of 0.1 to 2 nH. The grid took 6 minutes.

Table 9 lists every grid point, with the nominal parts and a 2 nH VDD wire.

.. table:: Table 9. Worst in-band S11 (dB) against the gate and source coils, extracted

   =======  =======  ============  ============  ============  ============  ================
   Lg (nH)  Ls (nH)  tt_027C_1v80  ss_n40C_1v62  ss_085C_1v62  ff_n40C_1v98  worst, all cases
   =======  =======  ============  ============  ============  ============  ================
   19       1.5      -13.9         -14.7         -12.4         -15.1         -11.17
   19       1.6      -14.4         -15.1         -12.9         -15.2         -11.57
   19       1.7      -14.7         -15.3         -13.3         -15.1         -11.91
   19       1.8      -14.9         -15.3         -13.6         -14.9         -12.19
   19       1.9      -14.9         -15.2         -13.9         -14.5         -12.39
   19       2        -14.8         -14.9         -14.0         -14.1         -12.52
   19       2.1      -14.6         -14.5         -14.0         -13.6         -12.58
   19       2.2      -14.3         -14.1         -14.0         -13.1         -12.57
   19       2.3      -14.0         -13.7         -13.8         -12.6         -12.51
   19.5     1.5      -14.8         -15.8         -13.1         -16.4         -11.83
   19.5     1.6      -15.4         -16.4         -13.7         -16.6         -12.31
   19.5     1.7      -15.9         -16.7         -14.3         -16.6         -12.72
   19.5     1.8      -16.2         -16.8         -14.7         -16.3         -13.07
   19.5     1.9      -16.3         -16.7         -15.0         -15.9         -13.33
   19.5     2        -16.3         -16.3         -15.2         -15.4         -13.50
   19.5     2.1      -16.0         -15.9         -15.3         -14.8         -13.59
   19.5     2.2      -15.7         -15.4         -15.3         -14.2         -13.59
   19.5     2.3      -15.2         -14.8         -15.1         -13.6         -13.52
   20       1.5      -15.6         -16.8         -13.8         -17.7         -12.48
   20 *     1.6      -16.5         -17.7         -14.5         -18.2         -13.05
   20       1.7      -17.2         -18.3         -15.2         -18.3         -13.56
   20       1.8      -17.7         -18.5         -15.8         -18.1         -14.00
   20       1.9      -18.0         -18.5         -16.3         -17.6         -14.34
   20       2        -18.0         -18.1         -16.6         -16.9         -14.58
   20       2.1      -17.7         -17.6         -16.8         -16.2         -14.71
   20       2.2      -17.3         -16.9         -16.8         -15.4         -14.74
   20       2.3      -16.8         -16.2         -16.6         -14.7         -14.67
   20.5     1.5      -16.2         -17.7         -14.3         -18.9         -11.97
   20.5     1.6      -17.3         -18.9         -15.2         -19.9         -12.73
   20.5     1.7      -18.4         -19.9         -16.1         -20.3         -13.43
   20.5     1.8      -19.2         -20.5         -16.9         -20.2         -14.13
   20.5     1.9      -19.8         -20.7         -17.6         -19.6         -14.81
   20.5     2        -20.0         -20.3         -18.1         -18.8         -15.47
   20.5     2.1      -19.8         -19.6         -18.5         -17.8         -15.98
   20.5     2.2      -19.3         -18.8         -18.6         -16.9         -16.06
   20.5     2.3      -18.6         -17.9         -18.4         -16.1         -16.00
   21       1.5      -15.6         -17.0         -14.2         -18.9         -11.11
   21       1.6      -17.0         -18.8         -15.3         -21.2         -11.72
   21       1.7      -18.7         -20.8         -16.5         -22.6         -12.34
   21       1.8      -20.6         -22.7         -17.8         -22.9         -12.95
   21       1.9      -21.7         -23.4         -18.8         -22.3         -13.55
   21       2        -22.4         -23.3         -19.7         -21.2         -14.14
   21       2.1      -22.5         -22.4         -20.4         -19.9         -14.69
   21       2.2      -21.9         -21.2         -20.7         -18.7         -15.21
   21       2.3      -21.0         -19.9         -20.7         -17.6         -15.68
   21.5     1.5      -14.8         -16.0         -13.6         -17.7         -10.30
   21.5     1.6      -16.1         -17.6         -14.7         -19.7         -10.84
   21.5     1.7      -17.6         -19.3         -15.9         -22.2         -11.39
   21.5     1.8      -19.3         -21.5         -17.1         -25.4         -11.93
   21.5     1.9      -21.2         -24.1         -18.6         -26.2         -12.47
   21.5     2        -23.7         -27.4         -20.3         -24.7         -12.99
   21.5     2.1      -25.9         -26.4         -22.2         -22.7         -13.50
   21.5     2.2      -25.6         -24.5         -23.2         -21.0         -13.98
   21.5     2.3      -24.3         -22.6         -23.6         -19.4         -14.43
   22       1.5      -13.9         -15.0         -13.0         -16.4         -9.57
   22       1.6      -15.1         -16.3         -13.9         -18.0         -10.06
   22       1.7      -16.3         -17.7         -15.0         -20.0         -10.55
   22       1.8      -17.7         -19.4         -16.1         -22.3         -11.04
   22       1.9      -19.3         -21.3         -17.4         -25.2         -11.53
   22       2        -21.2         -23.6         -18.9         -29.0         -12.01
   22       2.1      -23.4         -26.4         -20.5         -26.8         -12.47
   22       2.2      -26.1         -29.4         -22.5         -23.9         -12.92
   22       2.3      -29.6         -26.3         -24.9         -21.7         -13.34
   =======  =======  ============  ============  ============  ============  ================

A larger source coil raises the real part of the input impedance, which the
extracted gate capacitance lowers, but each 0.2 nH costs about 0.02 dB of NF
and 0.35 dB of gain. The smallest source coil that holds the stretch S11 with
1 dB to spare (-13 dB) in every case is taken, with the gate coil that does
best there: Lg = 20 nH and Ls = 1.6 nH (marked ``*``), with -13.05 dB over
every case.
