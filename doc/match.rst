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
VDD wire of 0.1 to 2 nH. The grid took 3 minutes.

Table 9 lists every grid point, with the nominal parts and a 2 nH VDD wire.

.. table:: Table 9. Worst in-band S11 (dB) against the gate and source coils, extracted

   =======  =======  ============  ============  ============  ============  ================
   Lg (nH)  Ls (nH)  tt_027C_1v80  ss_n40C_1v62  ss_085C_1v62  ff_n40C_1v98  worst, all cases
   =======  =======  ============  ============  ============  ============  ================
   19       1.5      -15.2         -17.1         -12.7         -19.2         -11.05
   19       1.6      -16.2         -18.0         -13.4         -21.4         -11.46
   19       1.7      -17.1         -18.7         -14.0         -24.0         -11.80
   19       1.8      -17.9         -19.1         -14.5         -27.3         -12.09
   19       1.9      -18.5         -19.2         -14.9         -28.4         -12.30
   19       2        -18.9         -18.9         -15.3         -27.1         -12.44
   19       2.1      -19.0         -18.3         -15.5         -24.8         -12.51
   19       2.2      -18.8         -17.7         -15.6         -22.7         -12.52
   19       2.3      -18.4         -17.0         -15.5         -20.9         -12.46
   19.5     1.5      -15.5         -17.8         -13.2         -17.6         -11.70
   19.5     1.6      -16.7         -19.1         -14.0         -19.2         -12.18
   19.5     1.7      -17.9         -20.3         -14.7         -21.1         -12.60
   19.5     1.8      -19.0         -21.2         -15.4         -23.2         -12.95
   19.5     1.9      -20.1         -21.5         -16.0         -25.4         -13.22
   19.5     2        -20.9         -21.3         -16.5         -27.3         -13.41
   19.5     2.1      -21.2         -20.6         -16.9         -27.7         -13.51
   19.5     2.2      -21.2         -19.7         -17.1         -26.2         -13.53
   19.5     2.3      -20.7         -18.8         -17.1         -23.4         -13.47
   20       1.5      -14.9         -17.6         -13.6         -16.1         -12.32
   20       1.6      -16.1         -19.3         -14.5         -17.4         -12.89
   20 *     1.7      -17.5         -21.5         -15.4         -18.7         -13.41
   20       1.8      -19.2         -23.2         -16.3         -20.2         -13.86
   20       1.9      -21.1         -24.4         -17.1         -21.7         -14.21
   20       2        -22.7         -24.6         -17.8         -23.0         -14.47
   20       2.1      -23.8         -23.8         -18.4         -23.9         -14.62
   20       2.2      -24.2         -22.5         -18.8         -24.1         -14.66
   20       2.3      -23.8         -21.1         -18.9         -23.6         -14.61
   20.5     1.5      -14.0         -16.4         -13.4         -14.7         -11.79
   20.5     1.6      -15.2         -18.0         -14.4         -15.8         -12.58
   20.5     1.7      -16.4         -19.7         -15.5         -16.9         -13.32
   20.5     1.8      -17.8         -21.8         -16.7         -18.0         -14.03
   20.5     1.9      -19.3         -24.4         -17.9         -19.1         -14.73
   20.5     2        -21.1         -27.7         -19.0         -20.1         -15.41
   20.5     2.1      -23.3         -28.8         -19.9         -21.0         -15.86
   20.5     2.2      -26.0         -26.5         -20.7         -21.6         -15.96
   20.5     2.3      -28.5         -24.1         -21.1         -21.7         -15.93
   21       1.5      -13.2         -15.3         -12.8         -13.5         -10.96
   21       1.6      -14.1         -16.5         -13.8         -14.4         -11.62
   21       1.7      -15.2         -17.9         -14.8         -15.3         -12.24
   21       1.8      -16.3         -19.5         -16.0         -16.2         -12.86
   21       1.9      -17.6         -21.3         -17.2         -17.1         -13.47
   21       2        -19.0         -23.2         -18.6         -18.0         -14.07
   21       2.1      -20.5         -25.3         -20.2         -18.8         -14.65
   21       2.2      -22.2         -27.1         -22.2         -19.4         -15.19
   21       2.3      -24.1         -27.7         -23.5         -19.8         -15.68
   21.5     1.5      -12.3         -14.1         -12.2         -12.5         -10.19
   21.5     1.6      -13.2         -15.2         -13.1         -13.2         -10.75
   21.5     1.7      -14.1         -16.3         -14.0         -14.0         -11.30
   21.5     1.8      -15.0         -17.5         -15.0         -14.8         -11.85
   21.5     1.9      -16.0         -18.8         -16.1         -15.5         -12.40
   21.5     2        -17.1         -20.2         -17.3         -16.3         -12.93
   21.5     2.1      -18.3         -21.6         -18.7         -17.0         -13.45
   21.5     2.2      -19.5         -22.9         -20.2         -17.6         -13.95
   21.5     2.3      -20.8         -23.8         -22.0         -18.1         -14.42
   22       1.5      -11.5         -13.1         -11.5         -11.6         -9.48
   22       1.6      -12.2         -14.0         -12.3         -12.2         -9.98
   22       1.7      -13.0         -14.9         -13.1         -12.9         -10.48
   22       1.8      -13.8         -15.9         -14.0         -13.6         -10.97
   22       1.9      -14.7         -16.9         -15.0         -14.2         -11.46
   22       2        -15.6         -18.0         -16.0         -14.9         -11.95
   22       2.1      -16.5         -19.0         -17.1         -15.5         -12.42
   22       2.2      -17.5         -20.0         -18.3         -16.0         -12.88
   22       2.3      -18.4         -20.9         -19.6         -16.5         -13.32
   =======  =======  ============  ============  ============  ============  ================

A larger source coil raises the real part of the input impedance, which the
extracted gate capacitance lowers, but each 0.2 nH costs about 0.02 dB of NF
and 0.35 dB of gain. The smallest source coil that holds the stretch S11 with
1 dB to spare (-13 dB) in every case is taken, with the gate coil that does
best there: Lg = 20 nH and Ls = 1.7 nH (marked ``*``), with -13.41 dB over
every case.
