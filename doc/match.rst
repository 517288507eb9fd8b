6. Match on the extracted core
==============================

The drawn core adds gate capacitance to VSS, S and MID that the schematic does
not hold, which moves the input match, and the pad diodes lower the real part
of the input impedance further. The gate coil and the source coil were
therefore centred on the extracted core by ``make match-centre``
(scripts/match_centre.py), which runs the sparam bench of signoff/bielna.toml
through ``signoff sim`` at the four corners of the specification over a grid
of both coils. Every figure is the worst S11 from 902 to 928 MHz in dB, from
ngspice with the core extracted by Magic. The last column is the worst over
the corners, both modes, the gate coil 5 % and the DC block 10 % off either
way and the VDD and VESD wires of 0.1 to 2 nH. The grid took 48 minutes.

Table 9 lists every grid point in high gain, with the nominal parts and 2 nH wires.

.. table:: Table 9. Worst in-band S11 (dB) against the gate and source coils, extracted

   =======  =======  ============  ============  ============  ============  ================
   Lg (nH)  Ls (nH)  tt_027C_1v80  ss_n40C_1v62  ss_085C_1v62  ff_n40C_1v98  worst, all cases
   =======  =======  ============  ============  ============  ============  ================
   18.5     1.6      -14.9         -16.3         -12.3         -20.5         -10.30
   18.5     1.7      -15.7         -17.1         -12.9         -22.4         -10.60
   18.5     1.8      -16.5         -17.7         -13.5         -24.2         -10.85
   18.5     1.9      -17.2         -18.2         -14.0         -25.5         -11.05
   18.5     2        -17.8         -18.3         -14.4         -25.6         -11.20
   18.5     2.1      -18.2         -18.2         -14.8         -24.5         -11.25
   18.5     2.2      -18.3         -17.9         -15.1         -23.0         -10.99
   19       1.6      -15.1         -16.9         -12.7         -18.8         -10.91
   19       1.7      -16.1         -18.0         -13.4         -20.7         -11.26
   19       1.8      -17.1         -19.0         -14.0         -23.0         -11.56
   19       1.9      -18.1         -19.7         -14.7         -25.8         -11.81
   19       2        -19.0         -20.2         -15.3         -29.5         -11.99
   19       2.1      -19.7         -20.3         -15.8         -30.1         -12.09
   19       2.2      -20.2         -20.1         -16.2         -27.3         -11.79
   19.5     1.6      -14.6         -16.7         -12.8         -17.2         -11.51
   19.5     1.7      -15.7         -18.1         -13.7         -18.6         -11.93
   19.5     1.8      -16.9         -19.8         -14.4         -20.2         -12.30
   19.5     1.9      -18.3         -21.1         -15.2         -22.1         -12.61
   19.5     2        -19.8         -22.2         -16.0         -24.1         -12.84
   19.5     2.1      -21.0         -22.8         -16.7         -26.2         -13.01
   19.5     2.2      -22.0         -22.8         -17.3         -27.7         -12.69
   20       1.6      -13.8         -15.7         -12.4         -15.7         -11.01
   20       1.7      -14.8         -17.1         -13.3         -16.8         -11.69
   20       1.8      -15.9         -18.5         -14.2         -18.1         -12.41
   20 *     1.9      -17.1         -20.2         -15.1         -19.4         -13.17
   20       2        -18.5         -22.3         -16.1         -20.8         -13.74
   20       2.1      -20.0         -24.8         -17.2         -22.2         -13.97
   20       2.2      -21.8         -26.2         -18.1         -23.5         -13.72
   20.5     1.6      -13.0         -14.7         -11.9         -14.4         -10.36
   20.5     1.7      -13.9         -15.9         -12.7         -15.3         -10.98
   20.5     1.8      -14.8         -17.1         -13.5         -16.3         -11.62
   20.5     1.9      -15.9         -18.5         -14.4         -17.4         -12.30
   20.5     2        -17.0         -20.1         -15.4         -18.4         -13.01
   20.5     2.1      -18.3         -21.9         -16.4         -19.5         -13.76
   20.5     2.2      -19.7         -24.2         -17.5         -20.5         -14.56
   =======  =======  ============  ============  ============  ============  ================

A larger source coil raises the real part of the input impedance, which the
extracted gate capacitance lowers, but each 0.2 nH costs about 0.02 dB of NF
and 0.35 dB of gain. The smallest source coil that holds the stretch S11 with
1 dB to spare (-13 dB) in every case is taken, with the gate coil that does
best there: Lg = 20 nH and Ls = 1.9 nH (marked ``*``), with -13.17 dB over
every case.
