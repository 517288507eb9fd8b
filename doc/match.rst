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
way and the VDD and VESD wires of 0.1 to 2 nH. The grid took 12 minutes.

Table 9 lists every grid point in high gain, with the nominal parts and 2 nH wires.

.. table:: Table 9. Worst in-band S11 (dB) against the gate and source coils, extracted

   =======  =======  ============  ============  ============  ============  ================
   Lg (nH)  Ls (nH)  tt_027C_1v80  ss_n40C_1v62  ss_085C_1v62  ff_n40C_1v98  worst, all cases
   =======  =======  ============  ============  ============  ============  ================
   19.5     1.6      -15.4         -17.8         -13.4         -18.0         -11.59
   19.5     1.7      -16.6         -19.4         -14.2         -19.6         -11.98
   19.5     1.8      -18.0         -20.7         -14.9         -21.4         -12.31
   19.5     1.9      -19.5         -21.9         -15.7         -23.3         -12.57
   19.5     2        -20.7         -22.6         -16.4         -25.4         -12.76
   20       1.6      -14.6         -16.8         -13.2         -16.4         -11.69
   20       1.7      -15.7         -18.3         -14.1         -17.6         -12.45
   20 *     1.8      -16.9         -20.1         -15.1         -18.9         -13.11
   20       1.9      -18.3         -22.2         -16.1         -20.3         -13.45
   20       2        -19.9         -24.8         -17.1         -21.7         -13.71
   20.5     1.6      -13.7         -15.7         -12.7         -15.0         -10.99
   20.5     1.7      -14.7         -17.0         -13.5         -15.9         -11.67
   20.5     1.8      -15.7         -18.4         -14.5         -17.0         -12.39
   20.5     1.9      -16.9         -20.1         -15.5         -18.0         -13.14
   20.5     2        -18.2         -22.0         -16.5         -19.1         -13.93
   =======  =======  ============  ============  ============  ============  ================

A larger source coil raises the real part of the input impedance, which the
extracted gate capacitance lowers, but each 0.2 nH costs about 0.02 dB of NF
and 0.35 dB of gain. The smallest source coil that holds the stretch S11 with
1 dB to spare (-13 dB) in every case is taken, with the gate coil that does
best there: Lg = 20 nH and Ls = 1.8 nH (marked ``*``), with -13.11 dB over
every case.
