=====================
BIELNA design notes
=====================

1. Noise budget
===============

The noise bench prints the added noise factor of each contributor group. Table 1
gives them from ``signoff run signoff/bielna.toml`` on the schematic, at the
typical corner and at ss_085C_1v62, where the noise figure is worst.

.. table:: Table 1. Terms of F - 1 by contributor group, schematic

   ==================================  ============  ============
   Group                               tt_027C_1v80  ss_085C_1v62
   ==================================  ============  ============
   Gate coil (38.5 nH, Q 30)           0.153         0.182
   Gate resistance estimate            0.013         0.016
   Source coil (0.83 nH, Q 8)          0.008         0.009
   Input device M1                     0.108         0.151
   Cascode M2                          0.011         0.015
   Cascode gate filter                 0.000         0.000
   Tank (coil, de-Q, 2 kohm)           0.014         0.022
   Rb and mirror                       0.007         0.010
   Estimated wires                     0.006         0.007
   VDD wire                            0.000         0.000
   Total F - 1                         0.319         0.413
   Noise figure                        1.20 dB       1.50 dB
   ==================================  ============  ============

The gate coil is the largest term, because the noise valley of the bias sweep
sits at a small input device (Cgg near 0.69 pF), which needs 38.5 nH of gate
coil. Every res_high_po of the design (Rb, the de-Q resistor and the cascode
gate resistor) shows up in the noise vectors with its head and body.

2. Design failures
==================

Each failure met while designing is listed below with its cause and fix.

2.1 Supply-wire resonance with the cascode gate on VDD
------------------------------------------------------

The first circuit tied the cascode gate to VDD and decoupled VDD with 20 pF.
With the 2 nH bond wire of the benches, the stability bench gave K = 0.82 near
780 MHz, where the wire resonates with the decoupling. With 17.5 pF and
1.5 nH, ``make supply-case`` gives S11 = -3.7 dB in band and K = 0.50 at tt.
The cause is tank current on the VDD wire, which moves the cascode gate and
M1's drain and feeds back through Cgd as a negative conductance at the gate.
The cascode gate now has its own filter (12 kohm from VDD, 2 pF to VSS) and
the decoupling is 100 pF, which puts the wire resonance near 360 MHz. The same
run gives K = 2.5 with the filtered gate and 20 pF, and K = 3.9 with the
filtered gate and 100 pF. With 100 pF the gain moves by 0.1 dB between 0.1 and
3 nH of wire (``signoff sim`` of the noise bench with ``--at lvdd``).

2.2 Gate coil tuned to 1 GHz
----------------------------

The first gate coil of 24 nH was taken from the specification's Cgs of 1.2 pF
and put the input resonance at 1 GHz, so S11 was -10.4 dB at the band edge.
The bias sweep now sets Lg from resonance with Cgg, the DC block and the pad,
and trims it once by the simulated Im Zin.

2.3 Transient gain read low and drifting
----------------------------------------

The tran bench first gave 25.9 dB against 26.8 dB from .ac, and the figure
moved by 1.2 dB as the tone was made longer. The 1.8 V at the mixer node
leaked into the sine and cosine products through the integration error over
the non-uniform time steps. The window mean is now taken out before the
products, and the figure agrees with .ac within 0.01 dB. The bias had also not
settled to 1 % by the first tone start of 10 us, so the tone now starts at
20 us.

2.4 Model binning in the sweeps
-------------------------------

The first bias sweep ran ngspice without ``ngbehavior=hsa``, so the kit's
models were binned on the total width of 90 fingers instead of the finger
width, and some points stopped with a negative Pclm in M3. The sweeps now run
ngspice with ``-D ngbehavior=hsa``, as the kit's own set-up and signoff do.

2.5 Junction perimeters without gate edges
------------------------------------------

The first junction perimeters left out the gate edges, while the kit's BSIM4
cards set permod = 1, which counts them. The perimeters now include the
edges, from the finger-strip estimate in scripts/amplifier.py.

2.6 IIP3 estimate at the g3 null
--------------------------------

At L = 0.25 um and gm/ID = 14 S/A the intercept estimate from the tables was
-1.1 dBm, because the bias sat on the null of g3. That null moves with the
threshold voltage over the corners, so the estimate is now the least value
within 25 mV of the bias (-10.7 dBm there). The choice also keeps 3 dB above
the IIP3 bound, which moved the chosen point to L = 0.35 um at gm/ID =
11 S/A for 0.06 dB more NF.

2.7 Cascode sweep with the gate grounded
----------------------------------------

The first cascode sweep read M1's drain voltage from an operating point in
which RFIN was tied to ground, so M1 was off and VDS1 read 1.5 V. The
operating point now has the source and DC block in place, and VDS1 reads 0.89 V
at the chosen width.

3. Open points
==============

The noise valley of the bias sweep has Yopt near 11.5 mS, not the 20 mS of a
noise match on the power match. At the point where Yopt is 20 mS (L = 0.35 um,
gm/ID = 14 S/A, Cgg near 1.27 pF, Ls 1.3 nH, Lg 23 nH) the noise figure is
1.39 dB against 1.21 dB at the valley, because the kit's model gives a lower
NFmin for the smaller device and the gate coil loss does not outweigh it.

The stretch S11 of -12 dB is missed at ss_085C_1v62 (-10.4 dB), where fT and
so the real part of the input impedance are lowest.
