=====================
BIELNA design notes
=====================

1. Noise budget
===============

The noise bench prints the added noise factor of each contributor group.
Table 7 gives them in high gain at the typical corner and at ss_085C_1v62,
where the noise figure is worst. The extracted columns are from ``signoff run
signoff/bielna.toml`` with the drawn cells extracted by Magic. The schematic
columns are from ``signoff sim signoff/bielna.toml noise --schematic`` with the
same R_g from the GDS. The budget is the one of the architecture, given as
added noise factor. The cascode line holds M2A, M2B and the off M2C.

.. table:: Table 7. Terms of F - 1 by contributor group, high gain

   =============================  ======  ========  ========  ==========  ==========
   Group                          Budget  tt, sch.  tt, ext.  ss85, sch.  ss85, ext.
   =============================  ======  ========  ========  ==========  ==========
   Gate coil (20 nH, Q 30)        0.11    0.079     0.079     0.095       0.095
   Gate resistance from the GDS   0.03    0.013     0.013     0.012       0.012
   Pad diodes                             0.000     0.000     0.000       0.000
   Source coil (1.8 nH, Q 8)              0.019     0.015     0.023       0.017
   Input device M1                        0.184     0.192     0.259       0.272
   Cascode M2A, M2B, M2C                  0.035     0.051     0.052       0.074
   Source coil, M1 and cascode    0.25    0.238     0.258     0.333       0.364
   Tank (coil, de-Q, 2 kohm)              0.035     0.039     0.055       0.062
   Rb and mirror                          0.007     0.007     0.009       0.009
   Cascode gate filter and wires          0.003     0.002     0.004       0.003
   Mode switches and inverters            0.003     0.003     0.003       0.004
   Tank, Rb, mirror and wires     0.065   0.048     0.052     0.071       0.077
   Total F - 1                            0.379     0.402     0.510       0.547
   Noise figure (dB)              1.6     1.40      1.47      1.79        1.90
   =============================  ======  ========  ========  ==========  ==========

The tank line is held to 0.065 at typical and 0.10 at ss_085C_1v62, and the
noise figure to 1.6 and 2.1 dB. The line of the source coil, M1 and the
cascode is 0.258 at typical with the cells extracted, 0.008 over its budget of
0.25. The pad diodes move the noise match, and M1's term rose from 0.183 to
0.192 with them (2.30). The noise figure stays inside its budget at both
corners. The extracted core raises the cascode term by about 45 %, because
the drawn MID strips add capacitance at the middle node, so more of the
cascode's noise current reaches the output. Before the split the cascode
term was 0.046 at tt and 0.067 at ss_085C_1v62, extracted, with a 1.7 nH
source coil, and the noise figure 1.40 and 1.81 dB. The diodes themselves add
no noise, because they are reverse biased and carry no series resistance.
The input device is half of F - 1, as the
specification's technique expects once the gate coil is no longer dominant.
Every res_high_po of the design shows up in the noise vectors with its head
and body, and the 1e15 ohm ties that signoff puts on the dummy poly of the
extracted core add nothing.

In low gain the same run gives F - 1 of 2.42 at tt and 3.37 at
ss_085C_1v62 (5.34 and 6.41 dB). The cascode's partition noise is 1.46
and 1.93 of it and the tank 0.63 and 1.02, because three quarters of the signal
current leaves through M2C while the noise of M2A and M2C and of the output
node is not cut with it. The input side is the same as in high gain.

2. Design failures
==================

Each failure met while designing is listed below with its cause and fix.

2.1 Supply-wire resonance with the cascode gate on VDD
------------------------------------------------------

The first circuit tied the cascode gate to VDD and decoupled VDD with 20 pF.
With the 2 nH bond wire of the benches, the stability bench gave K = 0.82 near
780 MHz, where the wire resonates with the decoupling. With 17.5 pF and
1.5 nH, ``make supply-case`` gave S11 = -3.7 dB in band and K = 0.50 at tt on
that circuit. On the present circuit the same target gives K = 0.95 with the
gate on VDD, 20 pF and 2 nH, and K = 5.4 with the filtered gate and 100 pF.
The cause is tank current on the VDD wire, which moves the cascode gate and
M1's drain and feeds back through Cgd as a negative conductance at the gate.
The cascode gate now has its own filter (12 kohm from VDD, 2 pF to VSS) and
the decoupling is 100 pF, which puts the wire resonance near 360 MHz.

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
the IIP3 bound, which moved the first circuit's point to L = 0.35 um at
gm/ID = 11 S/A for 0.06 dB more NF. That circuit then gave only -10.4 dBm in
a two-tone run at ff_n40C_1v98, so the table estimate was dropped and the
bias sweep now takes IIP3 from two-tone transistor runs (section 2.8).

2.7 Cascode sweep with the gate grounded
----------------------------------------

The first cascode sweep read M1's drain voltage from an operating point in
which RFIN was tied to ground, so M1 was off and VDS1 read 1.5 V. The
operating point now has the source and DC block in place, and VDS1 reads 0.89 V
at the chosen width.

2.8 IIP3 margin at the noise valley
-----------------------------------

The first circuit sat at the NF valley (Cgg 0.69 pF, input Q near 2.5). A
two-tone run gave -7.1 dBm at tt_027C_1v80 and -10.4 dBm at
ff_n40C_1v98, 1.6 dB above the specification's -12 dBm, and its match
missed -8 dB at ss_085C_1v62 with the gate coil 5 % low and the DC block
at 0.8 times. The input device was re-centred on the noise-and-power match
(Re Yopt within 15 % of 20 mS) with a Cgg of 1.30 pF. The bias sweep now
picks the point from two-tone runs and from S11 with the parts at tolerance
at every corner (doc/bias_sweep.rst). doc/linearity.rst gives the two-tone
figures of the final circuit.

2.9 Two-tone IM3 read from the solver error
-------------------------------------------

The first two-tone decks used ngspice's default tolerances. IM3 at -40 dBm
per tone read -96.0 dBV against -107.5 dBV when converged, while the floor
bins from 940 to 960 MHz still looked clean, because Newton's error follows
the signal into the IM3 bins. The decks now set reltol to 1e-5, vntol to
1 nV and abstol to 10 fA, with trtol raised to 700 so that the step stays
uniform. IM3 then moves by 0.07 dB or less with a step four times smaller.

2.10 Cascode in weak inversion when fast and cold
-------------------------------------------------

With the re-centred input device the cascode sweep's flat NF bottom lay at
32 to 120 fingers, where M2's overdrive at ff_n40C_1v98 is 9 mV down to
-59 mV, and with the first coils the IIP3 there fell to -8.2 dBm. The choice
now keeps at least 50 mV of overdrive at that corner, which gives 16 fingers
of 5 um with 59 mV. With the final coils the record (doc/cascode_sweep.rst)
gives -5.8 dBm there and 0.06 dB more NF at tt than the flat bottom.

2.11 Match moved by the extracted core
--------------------------------------

With the coils centred on the schematic (Lg 22.5 nH, Ls 1.10 nH) the
extracted core gave S11 of -8.2 dB at tt and -6.9 dB with the gate coil 5 %
high and the DC block 10 % high. The drawn core adds about 62 fF from G to
VSS, 82 fF from G to S and 38 fF from G to MID, which lowers the real part of
the input impedance and pulls the resonance down. ``make match-centre`` now
centres both coils on the extracted core at every corner with the parts at
tolerance (doc/match.rst). Lg is 20 nH and Ls is 1.7 nH, and the worst case
is -13.4 dB.

2.12 Transient bench too slow on the extracted core
---------------------------------------------------

The tran bench ran for more than 16 minutes and took 5 GB at each corner on
the extracted core, against 32 s on the schematic, because a 20 ps step was
forced over the whole 20 us power-up and every vector was saved. The bench
now saves the output and the supply current only and lets the step grow to
1 ns. It takes 21 s on the extracted core, and its gain agrees with the .ac
figure at tt within 0.03 dB on the schematic and 0.01 dB on the extracted
core.

2.13 Noise groups lost on the extracted core
--------------------------------------------

Magic names the extracted transistors X0 to X201, so the noise report found
no group for them and the noise rows had no value. The core's transistors are
now grouped by the net on their gate (G for M1, VCAS for M2, IREF for M3),
read from the cells file of each run, which holds for the schematic and the
extracted core alike.

2.14 Gate head poly left out of R_g
-----------------------------------

The first gate-resistance script counted the licons and the poly over the
diffusion but not the head poly between the diffusion edge and the nearest
licon (0.19 um, 0.76 squares at L = 0.25 um). It is now added to each end's
contact term, and R_g from the GDS is 0.71 ohm at typical and 0.87 ohm with
res high.

2.15 Sweep header at the nominal passives
-----------------------------------------

scripts/spice.py, which builds the model header of every sweep and record
outside sign-off, included the nominal res_high_po and MIM parameter files at
every corner. At a res or cap corner the sheet resistance and the MIM
capacitance therefore stayed nominal, and the extracted two-tone record read
26.2 dB of gain at ss_085C_1v62 where sign-off reads 25.2 dB. It showed when
the frequency plots were compared with the sign-off figures. The header now
includes the corner's own files, as the kit's corner sections do, and the
bias, cascode, match and supply sweeps and both linearity records were run
again. Every choice stayed as it was, and the least schematic IIP3 moved from
-5.7 to -5.8 dBm.

2.16 Fit source joined to the source coil
-----------------------------------------

The first noise fixture of the model named the node between its source
capacitor and DC block SC, which is also the source coil's node in the top
cell. The input stage's fit then drove the source coil through the source
network. The fixture's nodes now have names of their own, and the series
capacitor of the source doubles as the DC block.

2.17 Gate tones at 0 V
----------------------

The first two-tone deck of the input devices gave the gate source a DC value
and a sine with zero offset. In a transient ngspice uses the sine's offset,
so the gate sat at 0 V and g1 read 1.3 mS. The sine now carries the operating
point as its offset.

2.18 Tones off the DFT bins
---------------------------

With the tones moved to 905 and 925 MHz for a 50 ns window, neither fell on a
bin, and leakage from the fundamental read g3 four times high. The tones are
now 900 and 920 MHz, and the bench refuses any tone or product that is not on
a bin of its window.

2.19 Second-order return in the IIP3 model
------------------------------------------

The model's IIP3 from g1 and g3 alone is 1.9 to 2.2 dB below the schematic
two-tone runs at three corners and 1.7 dB above at ff_n40C_1v98. Adding the
return of the second-order products through the source coil at the difference
and second-harmonic frequencies, taken in v_gs, nearly cancelled g3 and gave
+8 dBm at tt. The devices were then found to follow u = v_G - n v_S with n
about 1.25 (the source run's b2 and b3 within 2.4 % of n^2 a2 and -n^3 a3),
and with u the loop figure is +1.1 to +3.5 dBm, still 4 to 8 dB above the
transistor runs. The model's power series holds neither the nonlinear
capacitances nor the drain, which is the likely reason that the cancellation
it finds is too deep. The sign-off row therefore takes g3 alone, and the loop
figure is printed beside it for comparison.

2.20 A fault caught only by the model's error
---------------------------------------------

The mirror drawn at one tenth of M1 instead of one thirtieth was tried first
as the circuit fault that moves a model figure. The model's IIP3, then taken
from g1 and g3 in v_gs, read -13.6 to -12.5 dBm and failed its row, but the
two-tone runs of that circuit on the schematic gave -8.0 dBm at tt and
-8.6 dBm at ss_n40C_1v62. The row would have failed on the model's error, not
on the circuit, so that slip was not planted. The planted fault is the cascode
gate bypass drawn 3.2 um square. Before the cascode was split it failed
rollett_k at every corner (see 2.23 for after), and on a patched copy the
model bench put the cascode's share of F - 1 at 0.63 against 0.067 at
ss_085C_1v62.

2.21 Cascode distortion missed with the drain held
--------------------------------------------------

After the cascode was split, the model's tone runs held D and took the
cascode into the devices' power series, as the plan gave them. On the
schematic that figure read -3.96 dBm at ff_n40C_1v98 against -6.48 dBm from
the two-tone run, 2.5 dB high, and -3.74 dBm against -3.30 dBm at tt. The
cascode's distortion comes with the swing at D, which the held drain
removes. A two-tone run of the whole amplifier with D held by a source read
-1.47 dBm at ff_n40C_1v98 and -0.89 dBm at tt, and one with D driven at its
linear swing alone read -2.87 dBm at tt. Driving D in step with the gate while
G and S stayed held moved the model the wrong way (-1.98 dBm at tt), because
the products reach the output through the gate network and the source coil.
A Volterra series whose third-order terms were fitted to runs of one or two
terminals still read 1.0 to 1.3 dB high. A run with G, S and D driven
together at their swings gave third-order currents 7 to 13 % below that
series at S and D, and a gate current of another phase.

The model now takes the second-order series of the currents into G, S and D
from six short runs, each terminal alone and each pair, and the third-order
currents from one run with all three terminals at their swings in the
amplifier at -40 dBm per tone. Both are carried through the amplifier's
linear responses to currents drawn from each terminal at the second-order
products and at IM3. At the four corners the figure reads 0.12 to 0.42 dB
above the schematic two-tone runs and 0.16 to 0.34 dB above the extracted
ones. The held-drain figure is still printed as iip3_cubic_dbm.

2.22 Channel noise of the cascode gate switches
-----------------------------------------------

The first switched cascode gates had a 10 um pfet from VCAS, about 200 ohm,
and no capacitor of their own. In high gain the schematic noise figure at tt
rose from 1.36 to 1.56 dB, with 0.059 of F - 1 from M2B's pass device alone,
and in low gain the pass device of M2C added 0.25 at ss_085C_1v62. The pass
device's channel noise sits in series with M2B's gate, and the 2 pF of VCAS is
only 87 ohm at 915 MHz, so most of it reaches the gate. A 40 um pass device
still added 0.015, because the noise voltage falls only with the pass
resistance while the reactance of VCAS stays. Each switched gate now has a
1 pF MIM capacitor of its own, and the pass device is a minimum pfet of 5.6 to
10.7 kohm, so that its noise current flows into that capacitor. The switches
then add at most 0.003 to F - 1 in high gain and 0.019 in low gain
(schematic, ss_085C_1v62), and the 1 pF charges through the pass device with
a time constant under 11 ns.
With 2 pF instead of 1 pF the noise figure at ss_085C_1v62 was 0.007 dB
lower, which does not pay for the area.

2.23 The cascode bypass fault no longer caught by K
---------------------------------------------------

After the split only M2A's gate rests on the 2 pF of VCAS directly, and M2B's
and M2C's gates have their own 1 pF. With the VCAS capacitor drawn at 20 fF,
K on the extracted core fell from 4.9 to 3.2 at tt and from 3.3 to 2.5 at
ff_n40C_1v98, and the fault passed rollett_k, which it had failed at every
corner before. The noise figure rose by 0.12 to 0.24 dB (1.59 dB at tt,
2.07 dB at ss_085C_1v62), and in low gain to 9.2 to 11.9 dB. The high-gain noise figure is now held within
0.1 dB of the amplifier before the split by the rows nf_high_gain_typical
(1.50 dB) and nf_high_gain_hot (1.91 dB), and the fault fails the first.

2.24 Mode-bench figures lost between analyses
---------------------------------------------

The first turn-on and gain-step decks printed nothing for figures made before
their last analysis, because a vector belongs to the plot of the analysis
that was current when it was made and is not found once the next analysis
has run. A comparison written with ``<`` was also read as an input
redirection. Figures are now carried across analyses in control variables,
and comparisons use ``lt`` and ``gt``. Every figure that a row reads is
printed last, so a missing one leaves the row unmeasured and failing.

2.25 Compression read before the gate bias had settled
------------------------------------------------------

A large tone moves the DC level of M1's gate through Rb and the DC block,
with a time constant near 1.4 us, and M1's current and MID follow it. With
the analysis window from 200 ns, low-gain compression at ff_n40C_1v98 read
1.0 dB at -10.5 dBm against 2.7 dB once settled, and IM3 at -40 dBm moved by
0.6 dB with the window's start. Every schematic two-tone and compression level
of ``make linearity`` and ``make stress`` now settles for 6 us, over four
time constants. The extracted two-tone levels settle for 200 ns only,
because 6 us would cost hours a level there. On the schematic, IIP3 after
200 ns read within 0.13 dB of IIP3 after 6 us.

2.26 Low-gain compression set by the input stage
------------------------------------------------

The architecture budgets the low-gain input P1dB at -10 dBm or more, from a
review run whose window started at 200 ns. Settled, the low-gain P1dB is
-16.1 to -13.2 dBm on the schematic (``make linearity``), only 0.3 to 1.0 dB
above the high-gain P1dB at the same corners. The gain step acts at the cascode,
after M1, so it cuts the output swing by 12 dB but leaves M1's gate-source
swing, which sets compression in both modes, as it is.

Three ways of cutting that swing in low gain were run at ff_n40C_1v98, where
the low-gain P1dB is least (``make p1db-attempts``, doc/p1db_attempts.rst,
schematic, before the pad diodes and the 1.8 nH source coil).

- A1, a 150 ohm shunt from the pad switched on in low gain, moved P1dB to
  -11.3 dBm, but the low-gain noise figure rose to 10.2 dB at ss_085C_1v62
  against its row of 6.5 dB. A shunt ahead of M1 dissipates signal, and its
  loss adds to the noise figure almost dB for dB. Even 1 kohm cost 1 dB at
  typical.
- A2, a resistor in series with the source coil, appears at the gate
  multiplied by 1 + wT/(jw), mostly as a capacitive reactance. 3 ohm already
  took the low-gain S11 to -8.9 dB, and 2 ohm left P1dB at -15.8 dBm.
- A3, 75 uA more reference current in low gain, moved P1dB to -13.4 dBm with
  the match and noise figure held. The supply then rises to 5.4 mA at
  typical, 70 % above high gain against a budget of 5 %, and P1dB still falls
  3.4 dB short.

The noise figure row leaves about 0.5 dB for loss ahead of M1, the S11 row
0.6 dB of mismatch, and the supply budget a few tenths of a dB of bias, while
5 to 6 dB are needed. The budget stays open in signoff/pending with the
as-built figure. Meeting it needs a low-gain path of another kind, for example
a switched attenuator with its own match and a noise budget near its loss,
which changes the architecture and goes to its review. No row of the
specification or of signoff/bielna.toml holds P1dB.

2.27 Drawn bias cell
--------------------

Rb is eight straight res_high_po segments joined by li1 at alternate ends.
Eight segments of 16.75 um read 141.0 kohm against 134.3 kohm for the single
resistor at typical, because each extra contact head adds its own
resistance. The segments are 15.905 um long, 127.24 um in all, which matches
the single resistor within 0.1 % at every res corner. Magic renames the
extracted devices X0, X1 and so on, so the noise report groups the bias
cell's transistors by gate net and its resistor segments by the ports that
their chain joins, as it already grouped the core. The first drawing failed
li.5, met1.2, capm.11, licon.7 and the 5 nm grid on a halved midpoint. Each
was fixed in the script (licons 80 nm from the strip ends, met1 tracks and
pads at 320 nm, one met3 bottom plate per capacitor column, 410 nm tap
strips, coordinates snapped to 5 nm).

The planted layout fault swaps the width and length of Rb's segments. Rb then
falls to about 270 ohm and the mirror bypass loads the gate, and the cell's
row nf_db fails at tt_027C_1v80 and ss_085C_1v62 (up to 5.4 dB against
3.5 dB). DRC and LVS fail on it as well. LVS compares the merged size of a resistor and
leaves only its body terminal unchecked, so no slip in the bias cell that
passes DRC and LVS was found to move nf_db past its limit: 1 pF on G or 2 pF
on MID moves it by less than the 1.66 dB of margin at ss_085C_1v62.

2.28 Drawn load cell
--------------------

The 100 pF decoupling drawn as MIM alone took 50,000 um2 against a budget of
15,000 um2 for the cell. It is eleven MIM tiles of 30 by 36 um (21 to 27 pF)
over one nfet_01v8 of 1,115 fingers of 6 by 1.5 um with its gate on VDD
(80 to 82 pF), 105 to 109 pF from VDD to VSS over the corners and 14,273 um2
in all. The nfet needs no well of its own and holds 8.0 fF/um2 within 2 % at
every corner. The tank coil moved from the load cell to the top cell, because
the cell holds only what is drawn. A met2 band that stopped at the end of the
short top row left a via1 with 50 nm of met2 around it, and a via2 column
0.1 um from the MIM plate failed Magic's rule, which measures from its own
contact outline. The band runs 0.2 um past the row and the via2 column is
0.2 um clear. The extracted tank node adds 67 fF across the tank, which moves
its centre by about 2.4 %.

2.29 Pad diode leakage through rounding
---------------------------------------

With the pad diodes in place, M1's gate sat 0.15 V above the mirror's gate,
the supply current rose from 3.2 to 14.5 mA and S11 read -0.8 dB. The diodes
reported about 1 pA, but 0.95 uA flowed through Rb. The kit's diode
subcircuits carry a series resistance of 0.6 nohm (rs_int), divided by the
area, so the internal node is tied through about 1e11 S and the rounding of
its voltage leaves a current error of microamperes. The instances set
rs_int=0, which removes the internal node. The extracted netlist of the drawn
cell has no such parameter, so ``make layout`` writes a copy of Magic's
netlist with rs_int=0 on each diode, and signoff/bielna.toml simulates that
copy as the cell's extraction.

2.30 Size of the pad diodes
---------------------------

The first drawing of the diode cell (5 by 9 um and 7 by 10 um) extracted
13.4 fF of wiring on RFIN, mostly from the met2 bridge over met1 on the VSS
bar and on the VESD ring, which put the pad at 150.2 fF at ss_085C_1v62
against a budget of 150 fF. With li1, met1 and their contacts taken off the
tap diffusion under the bridge, the wiring was 9.0 fF and the pad 145.8 fF.

With those diodes the high-gain noise figure at ss_085C_1v62 rose by
0.054 dB with the coils as they were (1.6 nH source coil), and ``make
match-centre`` then asked for a 1.9 nH source coil, which put it at
1.922 dB against the row nf_high_gain_hot of 1.91 dB. The capacitance at the
pad moves the noise match, and the larger source coil that restores the
power match costs about 0.01 dB for each 0.1 nH. The diodes were cut to 4 by
8 um and 6 by 8 um (82 fF at 0 V at typical, 96 fF at ss_085C_1v62), which
costs 0.013 to 0.034 dB in high gain and 0.018 to 0.058 dB in low gain
over the corners with the coils held (``signoff sim signoff/bielna.toml noise
--samples 0`` with and without the XESD instance), within the budget of
0.1 dB, and lets the match be centred with 1.8 nH. The worst S11 at part
tolerance is then -13.1 dB in either mode.

2.31 Cascode sweep probe after the split
----------------------------------------

``make cascode-sweep`` failed at every point because its probe still read
xdut.xcore.mid, which the split made a port of the top cell. It reads
xdut.mid and xdut.s now, and the chosen width stayed at 16 fingers.

2.32 Coil loss held at Q 8 over the corners
-------------------------------------------

The lumped coil gave its series resistance as 2 pi 915 MHz L / Q at every
corner, but Q 8 on met5 holds only at typical sheet resistance and 27 C. At
res high and 85 C (35.8 mohm per square) the same tank coil reaches Q 5.3 to
5.7. The on-chip coils now scale their resistance by the corner's met5 sheet
resistance (rm5) against its typical 28.5 mohm, and follow temperature by the
kit's met5 coefficients (tc1 3.5e-3, tc2 -7.5e-7) from 27 C. The locked
corners pair 85 C with res low and -40 C with res high, so their loss moves
by 0.90 to 0.99 times, and the high-gain NF at ss_085C_1v62 stays at
1.892 dB. The off-chip gate coil is a wire-wound part, so it has its own
subcircuit in tb/board.spice with a fixed Q of 30.

2.33 Thin-oxide decoupling on the supply
----------------------------------------

The load cell's decoupling was eleven MIM tiles over one nfet_01v8 of 1,115
fingers with its gate on VDD. At ff_n40C_1v98 its gate oxide held 1.98 V
against the 1.95 V rating of the 1.8 V devices, and each finger extracted as
its own BSIM4 instance, 1,115 of the cell's 1,128. One extracted gain-step
run took 993 s on a quiet machine. The decoupling is now two cap_mim_m3_1
plates with two cap_mim_m3_2 plates of the same size stacked above them,
sharing a VSS met4 sheet: 52 pF at typical in 14,880 um2, extracted as six
devices. The kit's MIM from met4 to met5 is named cap_mim_m3_2 here. The
supply resonance with a 2 nH wire moved from about 350 to 483 MHz, and K
with 2 nH on VDD at ff_n40C_1v98 fell from 3.60 to 2.96 (stability bench,
extracted). The met5 VDD plate stops short of the tank, because over it the
tank node gained 50 fF to VDD. The extracted gain-step run now takes
3.4 minutes at typical. Half the decoupling costs noise in low gain, where
M2C returns three quarters of the signal current and its own noise into
VDD. The higher supply impedance passes more of it through the tank coil to
RFOUT, and the low-gain NF at ss_085C_1v62 rose from 6.23 to 6.41 dB against
the row's 6.5 dB (run A). 53 pF more on VDD in a copy of that deck gave
6.23 dB again. The high-gain NF moved by less than 0.01 dB.

2.34 Rails and guard ring of the pad cell
-----------------------------------------

The first pad cell let VSS and VESD leave on 1.1 um of met1, and VESD through
one 4 um strap, far too narrow for the 1.3 A peak of a 2 kV HBM pulse. Its n+
diode had no n-well ring to collect the electrons that it injects 2.1 um from
the VESD well. The VESD n-well now surrounds the n+ diode's own p-tap ring and
acts as its guard ring, tied to VESD along its length. Each rail leaves on
three sides on met1 to met4 with via arrays, 40.6 um of edge per layer, which
carries 1.7 A at the current limits of the kit's technology LEF (6.1 mA/um
RMS on met1 and met2, 14.9 mA/um on met3 and met4). The narrowest band inside
the cell and the via arrays carry about 0.45 A at those limits. The kit gives
no limit for a single pulse, so the HBM rating is not verified. The rail
planes keep 1 um from RFIN, and the pad reads 92 fF at typical and 106 fF at
ss_085C_1v62 with its wiring (esd_cap_ff, extracted). Thin-oxide devices of
the core must sit at least 50 um from the pad cell's outer ring, with taps
within 6 um of any diffusion in that band (the pad-area latch-up rule of
the kit's Magic technology file).

2.35 Gain-step window
---------------------

The gain-step bench held each mode for 1.2 us while the gain settled in 33
to 80 ns, and with the extracted load cell one corner took 993 s. Each mode
now holds 350 ns, over four times the slowest settling plus the 100 ns tail
over which the settled gain is taken. The settling read 79 ns at
ss_n40C_1v62 in both windows.

2.36 Drawn gate coil against LVS
--------------------------------

A drawn spiral extracts as wire from each pad end to its gate end, so LVS of
the gate coil cell first failed with PADP shorted to GATEP and PADN to GATEN.
A met5 resistor marker 3 um long now lies across each 12 um pad lead, and
each half is compared as that metal resistor. The strap's via columns on the
innermost turn overlapped the gate via block (KLayout via4.1_b and via4.2),
so strap vias keep one via block clear of every window. With an even number
of turns the gate lead on met3 stopped short of its via row, and it is now
drawn from the far side of the row. Signoff then found no bench on the cell,
so tb/gate_coil.spice reads each drawn half's continuity from the
extraction and the per-side inductance and Q from the model written from
the same drawing.

2.37 Inductance split of the gate coil
--------------------------------------

The current-sheet expression applied to one half of the spiral gives a
quarter of the whole spiral and a coupling of 1, so the split of the whole
inductance into L half and M is taken from a Neumann sum over the drawn
centrelines, scaled to the current-sheet total. The adjacent rings of a
symmetric spiral belong to opposite halves, so in the differential mode the
capacitance between the halves appears twice over to the virtual ground. For
the first default coil (7 turns of 12 um at 3 um, met4 strap, poly shield)
it was 1.40 of its 2.19 pF per side, above the 1.3 to 1.8 pF that the
architecture assumed, and the half coil resonated near 1.25 GHz.

2.38 Sign of a squared variable in ngspice's control language
-------------------------------------------------------------

The first coil sweep computed the noise factor in the deck from the real and
imaginary gain held in control variables. With the real part negative, the
substituted text read -7.1^2, which ngspice takes as -(7.1^2), so 16 points
gave negative noise factors and others wrong ones without an error. Each
variable is now parenthesized before it is squared, and one point was run
both ways (in the deck and through scripts/noise_report.py) to the same
2.271 dB.

2.39 Chip-alone K against its aim of 1.5
----------------------------------------

K with port 1 at the pad is least at ss_085C_1v62 in high gain, 1.193 at
about 7.9 GHz, where the pad sees abs(S11) of 0.99 and the output abs(S22)
of 1.00. The row holds it above 1, and the aim of 1.5 was not reached. Each
attempt below changed one copy of the stability_pad deck of that corner
(``signoff sim signoff/bielna.toml stability_pad --corner ss_085C_1v62``,
extracted cells) and read k_min again:

1. Loss at the output: the estimated wire from the tank to RFOUT raised
   from 0.3 to 5 ohm gave 1.199, and to 15 ohm 1.220.
2. The cascode gate bypass: 2 pF instead of 10 fF of wiring on VGB gave
   1.222, on VGC 1.187; with 15 ohm at the output as well, 1.261. 2 pF on
   MID made the amplifier unstable (K of -52).
3. Loss in series with M1's gate: 0.1, 0.2, 0.3, 0.5 and 1 ohm above the
   drawn R_g gave 1.40, 1.60, 1.81, 2.21 and 3.18, so the resonance is a
   high-Q loop through the gate. The noise bench at the same corner gives
   R_g a term of 0.0214 in F - 1 per ohm, so the 0.2 ohm that reaches 1.5
   would put the high-gain NF at ss_085C_1v62 from 1.896 to about 1.908 dB
   against the row nf_high_gain_hot of 1.91 dB, and no gate stopper was
   taken.

A loss that acts only near 7.9 GHz, such as a series RC from the pad to
VSS, would leave the band's noise alone but moves the match and adds to the
pad's capacitance; it was not tried. The design keeps K at 1.19 with the
row met.

2.40 A noiseless coil loss in the first coil sweeps
---------------------------------------------------

The gate coil's model first gave each section's resistance as one
expression that held temper, for the kit's temperature coefficients, and
hertz, for the skin and crowding terms. ngspice treats a resistor whose
value holds either as noiseless in .noise: a 100 ohm resistor written so
gave zero output noise from 100 MHz to 1 GHz against 38.6 uV for the plain
resistor, inside a subcircuit too. The first two coil sweeps therefore
counted the coil's loss in the gain and the match but not its noise. Both
chose 8 turns of 8 um at 6 um with 1.58 dB at typical and 2.34 dB at the hot
res-high corner, while a lumped coil of the same Q and capacitance read 2.6
and 3.8 dB. The model now gives each metal and via of a section its own
resistor with a plain value, the temperature coefficients sit in model cards
with the kit's 30 C reference, and the skin and crowding terms are taken at
915 MHz. tests/test_gate_coil.py checks that the output noise of one side
equals 4 k T Re(Z) at 915 MHz, which the earlier model fails with zero.

2.41 Coupling sign of the gate coil model
-----------------------------------------

The split of the spiral's inductance takes k with the N half's current
leaving by PADN, so k is positive where the halves' flux adds. The model
writer entered that k on ladders that both run from pad to gate, where
ngspice reads a positive coupling as opposing in the differential mode. The
coupled model (bielna_gate_coil_model) therefore gave 2.14 nH a side driven
in antiphase, L half less M, and 23.2 nH driven in phase, and the first
differential noise run read 5.70 dB at typical. The half model that the coil
sweep used was written apart and is not affected. The writer now enters -k,
and tests/test_gate_coil.py drives the coupled model in antiphase against the
half model (23.26 nH against 23.26 nH at 100 MHz) and in phase against L half
less M (2.18 nH).

2.42 Source coil of the differential version
--------------------------------------------

The coil sweep centred the source coil on one half at 2.38 nH for S11 at
-12 dB. On the whole differential amplifier that coil read 7.69 dB in low
gain at ss_085C_1v62_rhigh against the row's 7.5 dB. The low-gain noise is
mostly the cascode's partition noise and the output node (2.51 and 1.35 of
F - 1 there), which fall as the input stage's Gm rises, and a smaller source
coil raises Gm. It also lowers the input's real part, which is already short
of the 100 ohm reference (Zdd of 60.8 - j2.4 ohm at 915 MHz, typical, with
2.38 nH), so Sdd11 rises. Table 8 gives the trade from ``noise_diff`` and
``sparam_diff`` on the schematic cells with only lsource_diff changed. The
Sdd11 column is the worst of both modes over the five corners, which is
ss_085C_1v62 in low gain throughout; the rows at 1.7 and 1.4 nH ran at
tt_027C_1v80, ss_085C_1v62 and ss_085C_1v62_rhigh only.

.. table:: Table 8. Source coil against noise figure and Sdd11, schematic

   =======  =============  ==============  =============  ===========
   Ls (nH)  NF high, tt    NF high, hot    NF low, hot    Sdd11 worst
   =======  =============  ==============  =============  ===========
   2.38     2.276 dB       3.264 dB        7.694 dB       -10.26 dB
   2.0      2.262 dB       3.245 dB        7.389 dB       -9.84 dB
   1.8      2.256 dB       3.236 dB        7.230 dB       -9.51 dB
   1.7      2.253 dB       3.232 dB        7.151 dB       -9.32 dB
   1.4      2.245 dB       3.220 dB        6.918 dB       -8.66 dB
   =======  =============  ==============  =============  ===========

The hot corner is ss_085C_1v62_rhigh. 1.8 nH was taken first. It leaves 0.27 dB on
the low-gain row for the extracted core, which raised the single-ended
low-gain noise figure by 0.27 dB at typical, and 1.5 dB on the -8 dB Sdd11
row. A gate-source capacitor lowers the stage's effective fT and with it
Gm, so none is added (the coil sweep chose none for this coil too).

With the drawn core extracted, 1.8 nH read 7.79 dB in low gain at
ss_085C_1v62_rhigh, over the row, and 2.41 and 3.455 dB in high gain at
typical and at that corner (``signoff run signoff/bielna_diff.toml``). A
smaller source coil alone trades the low-gain row against Sdd11: 1.4 nH read
7.51 dB with Sdd11 at -8.76 dB, and 1.2 nH 7.38 dB with -8.11 dB
(``signoff sim`` with ``--at lsource_diff``, extracted). The input's real part
is raised instead by a MIM capacitor across the two pads, which in the
differential mode forms an L match with the gate coils and carries no
common-mode current. Table 9 gives the trade on the extracted cells: Sdd11
is the worst over both modes and five corners, and the noise figures are at
typical and at ss_085C_1v62_rhigh.

.. table:: Table 9. Capacitor across the pads and source coil, extracted

   ===========  =======  ===========  ============  =============  ============
   C pads (pF)  Ls (nH)  Sdd11 worst  NF high, tt   NF high, hot   NF low, hot
   ===========  =======  ===========  ============  =============  ============
   0            1.8      -10.04 dB    2.407 dB      3.455 dB       7.793 dB
   0            1.2      -8.12 dB     2.398 dB      3.441 dB       7.376 dB
   0.2          1.2      -9.43 dB     2.397 dB      3.460 dB       7.291 dB
   0.2          1.0      -8.64 dB     2.394 dB      3.456 dB       7.149 dB
   0.3          1.0      -9.29 dB     2.402 dB      3.476 dB       7.115 dB
   0.6          1.2      -12.57 dB    2.466 dB      3.585 dB       not run
   0.8          1.0      -12.12 dB    2.528 dB      3.680 dB       7.080 dB
   ===========  =======  ===========  ============  =============  ============

A larger capacitor moves the noise match away from the source and costs the
high-gain rows. 1.2 nH with a 10 by 10 um cap_mim_m3_1 (about 0.2 pF) is
taken: 7.28 dB in low gain and 3.466 dB in high gain at the hot corner, with
Sdd11 at -9.29 dB. The high-gain row at that corner keeps only 0.03 dB.

2.43 Common-mode stability with shared wires
--------------------------------------------

The differential mode is stable with margin: K_dd is 7.47 or more and
abs(Delta_dd) at most 0.9961 over every corner, both modes and every wire at
0.1 or 2 nH. The common mode is not. K_cc falls below 1 at 62 of the 80
points of row k_cc, and abs(Delta_cc) reaches 1.19 (schematic cells,
``signoff sim signoff/bielna_diff.toml stability_diff --schematic``). Two
loops are seen:

1. Near 245 to 360 MHz the 104 pF of decoupling in the two load cells
   resonates with the VDD and VSS wires. The common-mode drain current flows
   across that decoupling and excites it, and the bounce of the die's VSS
   against the board returns to the gates through the input ports. Every
   point with 2 nH on VDD or VSS fails here.
2. Near 1.3 to 1.7 GHz with 2 nH on VSS the common-mode output is almost
   lossless (abs(Scc22) 0.99) while the reverse transmission through the
   bouncing VSS reaches abs(Scc12) 0.05.

Each output port is taken to the die's VDD, as the on-chip mixer is in
tb/board_diff.spice. With the output ports on the board's ground instead,
which the single-ended benches use because their VSS is ideal, the first cut
with the 2.38 nH source coil read -62 at its worst point and failed 60 of the
80 points.

Table 10 gives the attempts. Each changed a copy of ip/bielna_diff.spice (with
the 1.8 nH source coil) and ran stability_diff on the schematic cells at
tt_027C_1v80, ff_n40C_1v98 and ss_085C_1v62_rhigh, both modes and the eight
wire sets, 48 points in all. In the table rhigh stands for
ss_085C_1v62_rhigh and ff for ff_n40C_1v98, each with its gain mode.

.. table:: Table 10. Common-mode stability attempts, 48 points

   ================================================  ======  =============================  ==============
   Change                                            Failed  Least K_cc                     Most abs(Dcc)
   ================================================  ======  =============================  ==============
   None                                              38      -369 (245 MHz, rhigh, low)     1.186
   Gate stopper, 3 ohm more on each gate             36      -368 (245 MHz, rhigh, low)     1.186
   Tail, 20 ohm from the joined source coils to VSS  36      -348 (245 MHz, rhigh, low)     1.068
   Tank centre, 20 ohm from VDD to both tank coils   36      -337 (245 MHz, ff, low)        1.139
   Supply, tanks and load cells on 10 ohm from VDD   14      -0.25 (1.38 GHz, ff, high)     0.981
   Supply 10 ohm and tail 20 ohm                     12      0.11 (1.48 GHz, ff, high)      0.984
   Supply 10 ohm, tank centre 20 ohm                 12      -0.04 (1.48 GHz, ff, high)     0.942
   Supply 10 ohm, tank centre 20 ohm, tail 20 ohm    10      0.37 (1.62 GHz, ff, high)      0.948
   Supply 10 ohm and tail 100 ohm                    0       1.024 (1.66 GHz, ff, high)     0.984
   ================================================  ======  =============================  ==============

The 10 ohm supply resistor damps the decoupling resonance (the wires' and
decoupling's characteristic impedance is about 6 ohm) and removes the first
loop, and a tail resistor then cuts the common-mode gain that drives the
second. A tank-centre resistor behind the supply resistor adds loss at the
common-mode output but costs 0.17 V of the tanks' DC level. Only the 100 ohm
tail meets both rows, and it drops 0.55 V at 5.5 mA, beyond the cascode's
headroom at 1.62 V, so no attempt was taken into the top level. A common-mode fix needs a change in the core or the
package: a tail device in the differential core, damped decoupling drawn
beside the load cells, or several VSS downbonds that keep the shared VSS
well under 2 nH.

With the 1.2 nH source coils and the MIM across the pads, the extracted cells
miss k_cc at 64 of the 80 points (least K_cc -368 at ss_085C_1v62_rhigh in low
gain near 240 MHz, most abs(Delta_cc) 1.196 at ff_n40C_1v98 in high gain,
``signoff sim`` on the extracted cells). The VESD wire changes no figure. The first loop is seen
at the input: abs(Scc11) exceeds 1 from 230 to 450 MHz while abs(Scc12) is
only 3e-4. Between the parallel resonance of the VSS wire with the
decoupling (through the VDD wire) and the series resonance of the
decoupling with the VDD wire alone, the die's VSS is capacitive to the
board. The common-mode gates are referred to the board and the sources to
the die's VSS, so this capacitive degeneration, multiplied by fT/f, gives
a negative input resistance. A resistor in series with the decoupling keeps
the die's VSS inductive when it exceeds sqrt(Lvss/2C), 3.1 ohm for 2 nH on
the two load cells' 104 pF. The second loop is the common-mode gain of the
tanks near their resonance, fed back through the supply wires.

Table 11 gives the attempts on the extracted cells. Each changed
ip/bielna_diff.spice and ran stability_diff with the VESD wire at 0.1 nH,
either at all five corners, both modes and the four VDD and VSS wire sets
(40 points), or with 2 nH on VSS only (20 points, marked). The final entry
ran every point of the rows (80). Resistor values in the sweeps were ideal.

.. table:: Table 11. Common-mode stability attempts, extracted cells

   ===================================================  ======  ========  ========  ============  ================
   Change                                               Points  Failed    Least     Most          NF cost (dB)
                                                                          K_cc      abs(Dcc)
   ===================================================  ======  ========  ========  ============  ================
   None                                                 80      64        -368      1.196         0
   Load cells on VDDL behind 2 ohm, tank coils on VDD   40      20        -21.4     1.039         not run
   Same, 4 ohm                                          40      18        -0.594    1.240         not run
   Same, 6 ohm                                          40      16        -0.496    1.450         not run
   Same, 10 ohm                                         40      20        -0.480    1.752         not run
   Tanks and load cells on VDDL behind 4 ohm            40      12        -0.006    1.010         not run
   Same, 10 ohm                                         40      14        -0.294    0.982         not run
   Supply 4 ohm, tail coil 1 nH                         20 VSS  7         0.609     0.997         not run
   Supply 8 ohm, tail coil 1 nH                         20 VSS  7         0.153     0.977         not run
   Supply 4 ohm, tail coil 2 nH                         20 VSS  4         0.791     0.990         not run
   Supply 8 ohm, tail coil 2 nH                         20 VSS  4         0.497     0.974         not run
   Supply 4 ohm, tail coil 4 nH                         40      0         1.063     0.983         not run
   Supply 8 ohm, tail coil 4 nH                         20 VSS  0         1.056     0.974         not run
   Supply 4 ohm, tail coil 6 nH                         40      0         1.252     0.981         not run
   Tail coil 4 nH alone                                 40      20        -349      1.209         not run
   Tail coil 6 nH alone                                 40      20        -350      1.196         not run
   Supply met4 4 ohm, tail coil 6 nH (taken)            80      0         1.130     0.982         0.001 to 0.016
   ===================================================  ======  ========  ========  ============  ================

A resistor behind the load cells alone, with the tank coils still on VDD,
leaves the tanks' common-mode current to circulate through it, and abs(Dcc)
grows with its value near 1 GHz. With the tank coils behind it as well, the
tanks' currents stay local, and only the common-mode gain near the tanks'
resonance is left. A coil from the joined source coils to VSS carries no
differential current and degenerates the common mode alone. Neither change
meets the rows on its own.

The taken fix is RSUP, a met4 resistor of 87 squares (3.6 to 4.6 ohm over
the corners), from VDD to VDDL, on which both tanks and both load cells
sit, and XLT, a 6 nH coil at Q 8 from TAIL, where the two source coils
join, to VSS. The coil is estimated like the other coils, 0.16 mm2 in
Table 20 of doc/area.rst. Together they drop about 46 mV of headroom at 5.5 mA. The least
K_cc is 1.130 at ff_n40C_1v98 in high gain with 2 nH on VDD and VSS
(``signoff sim signoff/bielna_diff.toml stability_diff``, extracted cells).
Table 12 gives the other rows from the same benches on the extracted cells
against the figures before the change.

.. table:: Table 12. Rows with the common-mode fix, extracted cells

   ===================  =================  =================  ==============
   Row                  Before             With the fix       Limit
   ===================  =================  =================  ==============
   nf_diff_typical      2.397 dB           2.398 dB           2.5 dB
   nf_diff_db           3.466 dB           3.469 dB           3.5 dB
   nf_diff_low_gain_db  7.28 dB            7.296 dB           7.5 dB
   gain_diff_db         not rerun          24.25 dB           16 dB
   sdd11_db             -9.29 dB           -9.27 dB           -8 dB
   idd_diff_ma          not rerun          5.389 mA           6 mA
   function_diff        not rerun          23.81 dB           16 dB
   gain_step_diff_db    not rerun          11.748 dB          10 to 14 dB
   k_dd                 6.029              5.970              1
   k_dd_delta           0.99889            0.99889            1
   k_cc                 -368               1.130              1
   k_cc_delta           1.196              0.982              1
   ===================  =================  =================  ==============

The VDDL net joins the two load cells directly, because a resistor split
between the halves would sit in series with the tanks' differential
current. The load cells' VSS pin cannot take the resistor, since it holds
their substrate ring.

2.44 Differential records without the drawn gate resistance
------------------------------------------------------------

Once M1's gate resistance of the differential core came from its GDS
(build/gate/bielna_gate_diff.spice), the netlist that scripts/amplifier.py
builds for the differential records still took ip/bielna_diff.spice without
its include lines, so rgate_diff was undefined and every run of ``make
pad-clamp``, the differential ``make linearity`` and ``make freq-plots``
failed. Each run failed with its ngspice error and no figure. The builder now
adds the generated file and stops if it is missing, and the three records
were run again on the final circuit.

2.45 Gate coil frame tap outside the implant
--------------------------------------------

The gate coil's tap frame took its psdm as two rectangles split at the
frame's opening for their whole height, so the split also crossed the
bottom strip and left 5.75 um of its tap under no implant. The kit's rule
that diffusion and tap lie under nsdm or psdm is in neither KLayout deck here
nor the sign-off's DRC, which passed. The psdm now follows each strip of
the frame, 0.125 um beyond it, and tests/test_implants.py checks every drawn
cell for diffusion or tap under no implant.

3. Open points
==============

The NF valley of the bias sweep reads about 0.1 dB lower than the chosen
point on the kit's model, which has no induced gate noise. It is kept as the
recorded alternative in doc/bias_sweep.rst.

The source node carries about 0.2 ohm of metal to the source coil that the
capacitance-only extraction does not show. The top cell keeps an estimated
0.2 ohm wire there.

The status lines of ``signoff run`` on signoff/bielna.toml read "met on the
schematic" for every row. The core in those runs is the netlist extracted by
Magic, as the cells file of each run shows (its second line reads "bielna_core,
extracted by Magic").

The model carries Rb and the mirror as a shunt at the gate, but M3's channel
noise enters at S in the circuit. That part, about 0.004 in F - 1, is left
out, and the model reads 0.02 dB below the transistors at every corner.

K with port 1 on the pad is 1.19 at ss_085C_1v62 in high gain, a high-Q
loop through M1's gate near 7.9 GHz. It is the thinnest stability margin,
below the aim of 1.5 (2.39). The pad diodes and the 1.8 nH source coil
lowered it from 1.43.

The low-gain input P1dB misses its budget of -10 dBm (2.26).

During a 2 kV HBM pulse into RFINP of the differential version, with a 2 ns
rise and the supply on, M1's gate-source voltage rings to +8.0 V for under a
nanosecond at ff_n40C_1v98 while the pad is held at 7.4 V
(doc/pad_clamp.rst). Nothing clamps the gate behind the gate coil, and the
kit's ideal diodes understate the pad voltage.

Five records were made before the pad diodes and the 1.8 nH source coil and
were not run again: doc/linearity_extracted.rst, whose levels took over 15
minutes each while the load cell's 1,115 decoupling transistors were
extracted, doc/crossings.rst, whose rerun was stopped unfinished, and the
sizing records doc/bias_sweep.rst, doc/cascode_sweep.rst and
doc/p1db_attempts.rst. doc/linearity.rst and doc/stress.rst were made before
the MIM decoupling, the coil loss that follows the corner and the pad cell's
wide rails.

The low-gain NF at ss_085C_1v62 keeps 0.09 dB to its 6.5 dB row since the
decoupling was halved (2.33). A thick-oxide MOS capacitor under the MIM
plates, drawn as one device, would restore the supply impedance in the same
area.

The differential version meets k_cc with 1.130 at least (2.43), through a
supply resistor and a tail coil. The tail coil takes its area over the
architecture's budget of 1.2 mm2 (1.29 mm2, doc/area.rst).

4. Integrated gate coil
=======================

The differential version's gate coils are one symmetric octagonal spiral,
cut at its centre so that each half of the spiral is one side's gate coil
and the two sides' currents add their flux in the differential mode. It is
drawn by layout/bielna_gate_coil.py, which also writes its model. The chosen
coil has 9 turns of 10 um at 6 um on met5, 568 um across the outer turn and
292 um across the inner one. met4 lies under every turn and is strapped to
it through via4 columns every 8 um, except where the turns cross. Each
crossing passes over on met5 and under on met4. The pad leads leave the
outer turn on met5 at the bottom, and the gate leads leave the inner turn on
met3 through the top. A poly shield of 2 um strips at 3 um pitch, slotted
along both diagonals so that it carries no loop current, lies under the
coil and is tied to VSS by a tap frame that is opened once. The cell is
588 um square (346,038 um2).

The model gives each side as a ladder of three sections. The whole spiral's
inductance comes from the current-sheet expression of Mohan et al. ("Simple
accurate expressions for planar spiral inductances") with the octagon's
coefficients, and its split into the half's own inductance and the mutual
inductance M between the halves from a Neumann sum over the drawn
centrelines (2.37). For the chosen coil L half is 12.74 nH, M 10.50 nH
(k 0.824), and L per side in the differential mode 23.24 nH. The series
resistance of each section is summed from the squares of each metal and the
via counts of the drawn runs, at the corner's rm5, rm4, rm3, rcvia4 and
rcvia3 and the kit's temperature coefficients from 30 C. Skin effect across
the thickness and current crowding across the width (Kuhn and Ibrahim,
"Analysis of current crowding effects in multiturn spiral inductors") raise
it by the factor 1 + (f/f_skin)^2 + (f/f_crowd)^2 taken at 915 MHz. At
typical and 27 C a side has 12.60 ohm at DC and 12.94 ohm at 915 MHz, Q 10.3.
At ss_085C_1v62_rhigh the loss is about 1.4 times typical. The capacitance to
the shield takes the area and fringe terms of the kit's Magic extraction
tables, the fringe screened by the neighbouring turn. Between the halves it
takes the sidewall terms of neighbouring turns, which always belong to the
other half, and the overlap at each crossing. In the differential mode that
capacitance appears twice over to the virtual ground, so one side carries
1.87 pF in all, 303 fF at its gate end and 223 fF at its pad end.

tests/test_gate_coil.py checks the model. It runs the same expressions on
the kit's three coils, drawn as octagons on met3 without a shield from their
turns and inner diameters, against the kit's SPICE models. Table 13 gives the
comparison. The inductance lies within 11 % of the kit's. The loss from the
kit's met3 sheet resistance is 4.1 to 4.7 times the kit's models, whose loss
per square suits a thicker metal, and the capacitance to the substrate
scatters by 0.8 to 2.1 times. These four are listed misses of the test. The
test also checks that a coil whose halves' flux is opposed reads the lower
inductance, that the written model gives the script's L and R and follows
the sheet resistances and temperature, and that a side's output noise is
4 k T Re(Z) (2.40).

.. table:: Table 13. Model expressions against the kit's coils, one side

   ==========  ==========  =======  =======  =====
   Coil        Figure      Model    Kit      Ratio
   ==========  ==========  =======  =======  =====
   ind_03_90   L (nH)      0.814    0.760    1.07
   ind_03_90   R (ohm)     4.246    1.029    4.13
   ind_03_90   C (fF)      77.4     53.8     1.44
   ind_05_125  L (nH)      3.077    2.892    1.06
   ind_05_125  R (ohm)     8.386    1.775    4.73
   ind_05_125  C (fF)      289.6    357.0    0.81
   ind_05_220  L (nH)      5.494    4.956    1.11
   ind_05_220  R (ohm)     9.703    2.069    4.69
   ind_05_220  C (fF)      474.7    223.7    2.12
   ==========  ==========  =======  =======  =====

The estimates in the model are the capacitances (the screening of the
fringe, the sidewall and crossing terms, and the turns two apart), the
substrate branch used when there is no shield, the skin and crowding
factors, and the split of L into L half and M. The loss of the poly shield
and any current induced in it are not modelled. Because the resistors take
their 915 MHz value at every frequency, the coil's loss above the band, and
with it the damping near 10 GHz, is understated.

The coil was chosen by ``make coil-sweep`` (doc/coil_sweep.rst) on one half
of the differential version at 2.75 mA, with M1 at 220 fingers and M3 at
four. Each point centres the source coil and a gate-source MIM capacitor
(Cex) for the least NF at typical that holds S11 at -12 dB, and runs the same
circuit at ss_085C_1v62_rhigh. Over 1,152 points (5 to 10 turns, 8 to 15 um
tracks at 3 to 9 um, met5 alone or strapped, poly shield or none, M1 of 339
to 848 um), the least NF at the hot corner is 3.29 dB, with 2.30 dB at
typical, for the chosen coil with M1 at 509 um (2.31 um fingers), a 2.38 nH
source coil and no Cex. The strap wins at every turn count, because it cuts
the loss by about a third for 24 to 45 % more capacitance. Both aims (2.5 and
3.5 dB) hold, by about 0.2 dB. The record's tables of NF against Q and
against capacitance use a lumped coil of the chosen inductance with half its
capacitance at each end. It reads 2.75 dB at typical with Q 10 and 2.52 dB
with Q 12, and rises by 0.7 dB from 1 to 2 pF a side. With 1.87 pF it lies
about 0.4 dB above the drawn coil's ladder, which holds most of its
capacitance along the winding rather than at the gate.
