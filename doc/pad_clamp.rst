11. Pad clamp of the differential version
=========================================

Each RF input pad of the differential version carries a diode to VSS and a
diode to the pad ring's ESD rail VESD (bielna_esd) in front of the on-chip
gate coil. M1's gate sits behind that coil, a short gate lead and R_g (node GP
inside bielna_diff, its source SP), so during a clamp it sees the pad voltage
as it comes through the coil, which rings with M1's gate capacitance near
1 GHz.

The pad clamp was simulated by ``make pad-clamp`` (scripts/pad_clamp.py) on
the schematic cells of ip/bielna_diff.spice, with the gate coil model written
from the drawn coil, on the board of tb/board_diff.spice. The human-body-model
pulse is a 100 pF capacitor charged to 2 kV and discharged through 1.5 kohm
into RFINP. A plain RC steps the current to 1.33 A at once, which drives the
2 nH supply wires to spikes that no tester makes, so a series coil gives the
current a 10 to 90 % rise of 2 ns and 10 ns, the ends of the range in JS-001.
VDD, VESD and VSS reach the board through their own wires (2 nH, 2 nH and
0.1 nH), VDD and VESD from one ideal supply, and the outputs carry their mixer
loads. The balun and the DC blocks are left off, so the whole pulse enters the
pad, and RFINN is left open. Powered, the supply is at the corner's VDD with
EN high and the 100 uA reference on. Unpowered, the supply, EN and the
reference are at 0 V, and the board supply still sinks the clamp current. Each
run is a transient of 400 ns with a step of at most 10 ps and gear
integration, because trapezoidal integration let the whole chip jump by over
1 V on its VSS wire where the step collapsed. A figure is the larger swing of
the node in either direction, with its sign, and the gate-source voltage is
that across M1's gate oxide.

Table 23 lists the peak pulse current and the peak voltages at
tt_027C_1v80 and ff_n40C_1v98.

.. table:: Table 23. Peak voltages during a 2 kV HBM pulse into RFINP, schematic

   ============  =====  =========  =========  ========  =======  ========  =======  ===========  ==================
   Corner        Pulse  Supply     Rise (ns)  Peak (A)  Pad (V)  VESD (V)  VSS (V)  M1 gate (V)  M1 gate-source (V)
   ============  =====  =========  =========  ========  =======  ========  =======  ===========  ==================
   tt_027C_1v80  +2 kV  powered    2          +1.298    +7.04    +5.98     +0.14    +7.70        +7.63
   tt_027C_1v80  +2 kV  powered    10         +1.226    +4.17    +3.11     -0.03    +4.96        +4.79
   tt_027C_1v80  +2 kV  unpowered  2          +1.299    +4.91    +3.84     +0.14    +5.06        +5.54
   tt_027C_1v80  +2 kV  unpowered  10         +1.226    +2.14    +1.08     +0.03    +2.40        +2.69
   tt_027C_1v80  -2 kV  powered    2          -1.299    -1.12    +2.60     -0.17    -2.13        -2.07
   tt_027C_1v80  -2 kV  powered    10         -1.226    -1.08    +1.89     -0.06    -1.91        -1.92
   tt_027C_1v80  -2 kV  unpowered  2          -1.299    -1.12    +0.63     -0.17    -1.65        -1.53
   tt_027C_1v80  -2 kV  unpowered  10         -1.227    -1.08    +0.17     -0.06    -1.49        -1.44
   ff_n40C_1v98  +2 kV  powered    2          +1.298    +7.43    +6.27     +0.14    +8.08        +7.96
   ff_n40C_1v98  +2 kV  powered    10         +1.226    +4.54    +3.39     -0.04    +5.37        +5.15
   ff_n40C_1v98  +2 kV  unpowered  2          +1.299    +5.14    +3.98     +0.14    +5.34        +5.75
   ff_n40C_1v98  +2 kV  unpowered  10         +1.226    +2.29    +1.13     +0.03    +2.61        +2.88
   ff_n40C_1v98  -2 kV  powered    2          -1.299    -1.15    +2.75     -0.17    -2.18        -2.11
   ff_n40C_1v98  -2 kV  powered    10         -1.226    -1.10    +2.08     -0.06    -1.99        -1.97
   ff_n40C_1v98  -2 kV  unpowered  2          -1.299    -1.15    +0.64     -0.17    -1.71        -1.61
   ff_n40C_1v98  -2 kV  unpowered  10         -1.227    -1.10    +0.14     -0.06    -1.56        -1.54
   ============  =====  =========  =========  ========  =======  ========  =======  ===========  ==================

The largest voltage across M1's gate oxide is +7.96 V (ff_n40C_1v98, positive
pulse, powered, 2 ns rise), with +7.43 V at the pad. The current's rise starts
at its full slope, so the supply wire's L di/dt steps the pad at the start of
the pulse and the gate coil rings above the pad voltage for under a
nanosecond. The 1.8 V devices are rated for 1.95 V across the gate oxide in
steady operation, and the kit gives no figure for a pulse. Run again with a
step of 2.5 ps, the worst case moved its pad, gate and gate-source peaks by
0.7 % at most.

The kit's diode models hold junction capacitance, forward conduction and a
reverse breakdown (11.7 V for the n+ diode, 12.7 V for the p+ diode). Their
series resistance is under a nanohm, which the pad cell sets to zero, their
high-injection knee does not act at these currents, and they hold no snapback
and no heating. At 1.33 A the diode to VESD drops 1.13 and 1.21 V and the
diode to VSS 1.02 and 1.04 V at tt_027C_1v80 and ff_n40C_1v98. The pad reaches
7.43 V at most, below the breakdown of the diode to VSS. The clamp to VESD
therefore ends at the ideal board supply through 2 nH, and the pad voltage is
the forward drop of an ideal exponential diode plus the wire's drop.

The figures show how the gate coil and R_g pass the clamped pad voltage to
M1's gate, and how much the supply wires, the edge, the polarity and the
supply state add. They do not show the real pad voltage, which a diode's
resistance at 1.3 A raises by volts, nor whether the diodes, the rails or the
pad ring survive the pulse, nor the pad ring's rail clamp from VESD to VSS,
which belongs to the chip and is not modelled. The 2 kV rating is therefore
not verified here.
