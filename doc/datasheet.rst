BIELNA 915 MHz low-noise amplifier
==================================

1. Design
=========

BIELNA is an inductively degenerated cascode low-noise amplifier for the
902 to 928 MHz ISM band on SKY130. It is the first stage of a sub-GHz
receiver and drives the on-chip mixer input, 200 fF in parallel with
2 kohm. It runs from 1.62 to 1.98 V and draws 2.9 to 3.4 mA over the
corners, set by a current mirror from a 100 uA reference. At the typical
corner it gives 1.5 dB noise figure and 26.1 dB voltage gain with a 50 ohm
input match. Two CMOS inputs select its modes. EN low powers it down, and
GAIN_LOW high steps the gain down by 12 dB.

The input device M1 was sized by power-constrained noise optimisation. The
drain current was fixed near 3 mA, and the width and gate bias followed from
gm/ID tables so that the source coil brings the optimum noise admittance onto
the 50 ohm power match. M1 is 180 fingers of 4.11 um at L 0.25 um (Cgg
1.30 pF at gm/ID 17). The cascode is 16 fingers of 5 um at L 0.15 um in high
gain, the width at which its own noise is balanced against the loading of the
middle node. It is split into M2A (4 fingers, always on) and M2B (12 fingers,
on in high gain), both to the tank, and M2C (12 fingers, on in low gain),
which returns its share of the signal current to VDD. The gate coil (20 nH,
Q 30) and the DC block (10 pF) are off-chip. The source coil (1.8 nH, Q 8)
and the tank (17 nH, Q 8, with a 1.35 pF MIM capacitor and a 420 ohm de-Q
resistor) are lumped on-chip coils. A pair of diodes protects the pad, one to
VSS and one to the pad ring's ESD rail VESD.

The block diagram is below. The drawn core holds M1, the three cascode
devices and the mirror device M3 (six of M1's fingers, with its source on
S). The bias cell holds the isolation resistor Rb, the mirror gate bypass,
the cascode gate filter, the power-down shunt on IREF and the switches of the
cascode gates with their inverters. The load cell holds the tank capacitor,
the de-Q resistor and 52 pF of MIM supply decoupling, and the pad cell holds
the two diodes. All four cells are drawn, and every bench simulates their
extracted netlists. The coils stay lumped. The gate coil of the differential
version is drawn as well (section 12).

::

    50R src   Cdc 10p   Lg 20n, Q 30  PAD 47f   R_g 0.71R (from the GDS)
    (290 K) --||--------UUU----------+------------/\/\--+ G
              off-chip               |                  |                    +-- RFOUT (mixer node)
                                     |                  |    M2A (VCAS) -----+   200 fF || 2 kohm
                          IREF --+---+-- Rb 134k -------+    M2B (VGB)  -----+   coil 17n Q 8, MIM 1.35p,
                        100 uA   M3 (source on S)       M1 --MID--+               de-Q 420R, to VDD
                       EN shunt  2p to VSS              |         M2C (VGC) --- VDD
                                                    Ls 1.8n, Q 8
                                                        VSS
    VCAS: 12k from VDD, 2p to VSS
    VGB, VGC: switched by GAIN_LOW between VCAS (pfet) and MID (nfet), 1p each
    PAD: diode to VSS (n+ 4 x 8 um) and diode to VESD (p+ 6 x 8 um in n-well)

Every figure in this datasheet names the run that made it and says whether it
comes from the model, the schematic cells or the extracted cells. Table 1 lists
the runs.

.. table:: Table 1. Runs behind the figures

   ===  ===========================================================================  ==========================================
   Run  Command                                                                      Netlist
   ===  ===========================================================================  ==========================================
   A    ``signoff run signoff/bielna.toml``                                          cells extracted by Magic, R_g from the GDS
   B    ``signoff sim signoff/bielna.toml BENCH --corner tt_027C_1v80 --schematic``  hand-written cells
   C    ``make linearity`` (doc/linearity.rst), both modes                           hand-written cells
   D    ``make linearity-extracted`` (doc/linearity_extracted.rst)                   cells extracted by Magic
   E    ``make crossings`` (doc/crossings.rst)                                       cells extracted by Magic
   F    ``make freq-plots``                                                          cells extracted by Magic
   G    ``signoff run`` on bielna_core, _bias, _load, _esd and _gate_coil.toml       each drawn cell extracted
   H    ``make stress`` (doc/stress.rst)                                             hand-written cells
   I    ``make area`` (doc/area.rst)                                                 GDS of the drawn cells
   J    ``make touchstone``                                                          cells extracted by Magic
   K    ``make coil-sweep`` (doc/coil_sweep.rst)                                     hand-written cells, gate coil model
   L    ``signoff run signoff/bielna_diff.toml``                                     cells extracted by Magic, gate coil model
   M    ``make linearity``, differential part (doc/linearity.rst, section 4.1)       hand-written cells, gate coil model
   N    ``make pad-clamp`` (doc/pad_clamp.rst)                                       hand-written cells, gate coil model
   ===  ===========================================================================  ==========================================

The model figures come from the bench ``model`` of run A (model/model_bench.py),
which simulates the blocks with the extracted cells at each corner. Low-gain
figures of runs A and B are the same benches with GAIN_LOW high
(``--at gain_low=1``).

2. Ports
========

The top cell bielna has the ports below.

.. table:: Table 2. Ports of bielna

   ========  =========  ======================================================================
   Port      Direction  Description
   ========  =========  ======================================================================
   RFIN      input      pad, gate side of the off-chip gate coil, 47 fF and the pad diodes
   RFOUT     output     mixer node, tank to VDD, AC-coupled inside the mixer
   IREF      input      sinks the 100 uA reference into the mirror
   VDD       supply     1.62 to 1.98 V through a bond wire of at most 2 nH
   VSS       ground     substrate and source coil return, downbonded (see text under Table 3)
   EN        input      1.8 V CMOS from on-die logic, high for on, low for power-down
   GAIN_LOW  input      1.8 V CMOS from on-die logic, high for the low-gain mode
   VESD      supply     the pad ring's ESD rail with its clamp, cathode of the upper pad diode
   ========  =========  ======================================================================

EN and GAIN_LOW come from the receiver's control logic on the same die, so
neither has a pad or ESD device of its own. With EN low the IREF node is held
at VSS, and the reference current flows into that switch, so the receiver
should gate its reference with the same enable. The benches drive both inputs
from a source with a 1 ns edge through 1 kohm.

3. Operating conditions
=======================

The design is specified over the conditions below. The four corners of the
specification are tt_027C_1v80, ss_n40C_1v62 (res and cap high),
ss_085C_1v62 (res and cap low) and ff_n40C_1v98 (res and cap high). Six
further crossings of the ranges were run once (run E, before the pad diodes),
and every row that binds there was met.

.. table:: Table 3. Operating conditions

   ==================================  ======  ======  ======  =====
   Parameter                           Min     Typ     Max     Unit
   ==================================  ======  ======  ======  =====
   Supply voltage VDD                  1.62    1.80    1.98    V
   Temperature                         -40     27      85      C
   VDD bond wire and lead                              2       nH
   VESD wire from the supply                           2       nH
   Bias reference into IREF                    100             uA
   Source impedance                            50              ohm
   ==================================  ======  ======  ======  =====

VSS is ideal in every bench. VDD and VESD each arrive through 2 nH and
0.2 ohm of their own in every bench, and the match and K are held with 0.1, 1
and 2 nH on each in both modes (rows s11_supply_wire and
rollett_k_supply_wire). A longer VDD connection is outside the design, because
the tank current then returns through the cascode gate and Cgd to the input.
K was shown with VSS ideal only. With 2 nH on VDD, 0.1 nH between VSS and the
board's ground was seen to take K below 1 in high gain at the slow corners.

4. Electrical characteristics
=============================

Table 4 gives the figures in high gain (GAIN_LOW low) over the four corners
at 915 MHz, or over the band where a range is named. Min and max are over the
corners, and typ is tt_027C_1v80. The noise figure is referred to a 50 ohm
source at 290 K at every corner, and the gain is from the available source
voltage (half the EMF) to the mixer node. Section 5 gives the low-gain mode.

.. table:: Table 4. Electrical characteristics, high gain

   =================================================  ======  ======  ======  =====  ==============
   Parameter                                          Min     Typ     Max     Unit   Source, run
   =================================================  ======  ======  ======  =====  ==============
   Noise figure                                       1.04    1.47    1.90    dB     extracted, A
   Noise figure                                               1.40            dB     schematic, B
   Noise figure, 30 mismatch samples at tt                    1.44    1.50    dB     extracted, A
   Noise figure, model                                1.02    1.45    1.88    dB     model, A
   Model noise figure less transistors, magnitude     0.016   0.019   0.020   dB     model, A
   Voltage gain                                       24.8    26.1    27.1    dB     extracted, A
   Gain of a 915 MHz tone after power-up              24.8    26.1    27.0    dB     extracted, A
   S11, worst from 902 to 928 MHz                     -19.9   -16.9   -15.0   dB     extracted, A
   S11, gate coil 5 % and DC block 10 % off                           -13.2   dB     extracted, A
   S11, VDD and VESD wires 0.1 to 2 nH                                -15.0   dB     extracted, A
   Rollett K, least from 10 MHz to 10 GHz             2.96    4.50    6.59           extracted, A
   Rollett K, port 1 at the pad                       1.19    1.78    1.78           extracted, A
   abs(Delta), greatest from 10 MHz to 10 GHz         0.9994  0.9994  0.9995         extracted, A
   Supply current                                             3.17            mA     schematic, B
   Supply current                                     2.93    3.17    3.40    mA     extracted, A
   Bias settling after power-up                       10.4    12.3    14.3    us     extracted, A
   IIP3, tones at 914 and 916 MHz, model              -5.7    -2.5    -2.5    dBm    model, A
   IIP3, two-tone transient                           -6.1    -2.9    -2.9    dBm    schematic, C
   IIP3, two-tone transient, before the pad diodes    -6.2    -2.8    -2.8    dBm    extracted, D
   Input P1dB                                         -16.5   -15.2   -14.2   dBm    schematic, C
   Gate resistance of M1                              0.54    0.71    0.87    ohm    extracted, A
   =================================================  ======  ======  ======  =====  ==============

The supply current limit of the specification (6 mA) is judged on the
schematic core at the typical corner. The settling time is that of the gate
bias after VDD and the reference ramp up, before the tone is applied.

Figure 1 shows the noise figure and gain against frequency, and Figure 2 the
input match.

.. figure:: nf_gain.png

   Figure 1. Noise figure and voltage gain against frequency, extracted cells, run F

.. figure:: s11.png

   Figure 2. S11 against frequency with the -8 dB limit, extracted cells, run F

5. Modes
========

5.1 Power-down and turn-on
--------------------------

With EN low an inverter in the bias cell turns on an nfet that shunts IREF to
VSS. M3 and M1 turn off, M1's gate discharges through Rb, and the cascode
gate filter stays on VDD with no current in it. The VDD pin then carries only
leakage. When EN rises, the reference charges the mirror bypass in tens of ns
and Rb charges M1's gate, the pad and the off-chip DC block, which sets the
turn-on time.

The turn_on bench starts from the operating point with EN low and the
reference driven, reads the VDD pin current, and raises EN at 0.5 us with the
tone off. The band of M1's gate voltage that keeps the .ac gain within 1 dB of
settled is found first by scaling the reference. Turn-on is the time from EN
to the last time the gate voltage lies outside that band. A -40 dBm tone is
then started at that time in a second run, and its gain over the last 18
periods of a 40 ns window is compared with the gain that the band predicts
for the gate voltage of that window. Table 5 gives the figures.

.. table:: Table 5. Power-down and turn-on, extracted, run A

   =================================================  ======  ======  ======  =====
   Parameter                                          Min     Typ     Max     Unit
   =================================================  ======  ======  ======  =====
   VDD pin current, EN low, reference driven          0.3     0.7     2.9     nA
   Turn-on, EN to gain within 1 dB of settled         5.1     6.0     6.7     us
   Tone gain at turn-on less the band's gain, mag.    0.02    0.06    0.18    dB
   Tone gain at turn-on below settled                 0.96    1.04    1.15    dB
   =================================================  ======  ======  ======  =====

The leakage is largest at ss_085C_1v62, against a limit of 1 uA. The tone
read at the turn-on time lies within 0.17 dB of the gain that the band
predicts, so the quasi-static reading holds to that accuracy. The gain
reaches its settled value with the time constant of Rb and the gate node,
about 1.5 us.

5.2 Gain step
-------------

M2A and M2B carry the whole signal current to the tank in high gain. In low
gain the gates of M2B and M2C are exchanged, so M2C takes three quarters of
the current to VDD and the gain falls by about 20 log(4), 12 dB. M1's current,
the
middle node, the input match and the tank stay as they are. Each switched gate
is held at the filtered VCAS through a small pfet when on and at MID through
an nfet when off, with 1 pF of its own as its AC ground. An off gate at MID
has zero gate-source voltage and keeps the gate-drain voltage of M2B in low
gain well below the gate-drain voltage that a gate at VSS would see.

Table 6 gives the low-gain figures and the step, with the high-gain figures of
Table 4 as the reference.

.. table:: Table 6. Low gain and gain step

   =================================================  ======  ======  ======  =====  ==============
   Parameter                                          Min     Typ     Max     Unit   Source, run
   =================================================  ======  ======  ======  =====  ==============
   Noise figure, low gain                             4.39    5.34    6.41    dB     extracted, A
   Noise figure, low gain                                     5.09            dB     schematic, B
   Voltage gain, low gain                             12.7    14.3    15.5    dB     extracted, A
   Gain step, high less low gain                      11.60   11.83   12.06   dB     extracted, A
   Gain step, high less low gain                              12.15           dB     schematic, B
   Gain step settling to within 1 dB, -40 dBm tone    33      40      79      ns     extracted, A
   S11 from 902 to 928 MHz, low gain                  -19.4   -17.3   -15.2   dB     extracted, A
   Rollett K, low gain, VDD and VESD wires 0.1-2 nH   5.66    8.04    12.3           extracted, A
   Rollett K, low gain, port 1 at the pad             2.98    7.27    7.27           extracted, A
   Supply current with reference, low gain                    3.19            mA     extracted, A
   Supply current, low gain less high gain                    0.3             %      extracted, A
   IIP3, two-tone transient, low gain                 -3.3    -1.3    -1.3    dBm    schematic, C
   Input P1dB, low gain                               -16.1   -14.3   -13.2   dBm    schematic, C
   =================================================  ======  ======  ======  =====  ==============

The low-gain noise figure is set by the cascode's partition noise. M2A and
M2C divide M1's signal current four to one, but each adds its own channel
noise at MID and the output node's noise is not cut with the signal, so the
cascode and tank terms of F - 1 rise to 1.47 and 0.63 at typical (design
notes, section 1). The settling time covers both edges of GAIN_LOW. When M2C
or M2B turns on, its 1 pF bypass takes charge from VCAS, whose 12 kohm feed
restores it in tens of ns. The supply current rises by 0.2 to 0.4 % in low
gain over the corners.

5.3 Control logic
-----------------

The mode inputs drive three CMOS inverters and the switches, all drawn as
transistors in the bias cell and simulated with the kit's models in every
bench. There is no synthesised logic, so no OpenROAD flow, logic testbench or
logic fault applies to BIELNA. The planted fault on the modes swaps the two
switched cascode gates at the core's instance, which inverts the modes, and
the row gain_step_db fails at every corner (-11.6 to -12.1 dB against 10 to
14 dB).

5.4 Largest safe input
----------------------

The tank lets RFOUT swing above VDD, so the cascode sees more than the supply
at large inputs. Run H gives the largest gate-drain, gate-source and
drain-source voltage of every transistor of the core and the bias cell
against the available input power at the four corners (doc/stress.rst). Every
device stays within the kit's 1.95 V up to -14.5 dBm in high gain, where the
drain-source voltage of M2A and M2B passes it first (ss_n40C_1v62). In low
gain every device stays within 1.95 V up to -5.0 dBm at every corner, and up
to -1.0 dBm at ss_085C_1v62, where the gate-drain voltage of the off M2B
passes it first. At the other three corners the low-gain runs stopped at
-2.5 dBm, where the pad diodes start to conduct on the peaks and ngspice's
time step collapsed, so the low-gain limit above -5.0 dBm is not established
there (signoff/pending). At every corner both limits lie above the input P1dB
of that corner and mode. At ff_n40C_1v98 the 1.98 V supply alone puts 1.98 V
across the inverters and the off switches at any input level (section 13).

6. Noise
========

6.1 Budget
----------

The model cascades the gate network, the input stage and the cascode as
noise correlation matrices and adds the output node as a noise current at the
corner temperature. Each contributor's share of F - 1 is computed with every
other block silent. Table 7 puts the model's shares beside the groups of the
transistor run of the whole amplifier (noise bench), both with the extracted
core.

.. table:: Table 7. Terms of F - 1, model against transistors, high gain, run A

   =========================================  =========  ===============  ===========  =================
   Contributor                                tt, model  tt, transistors  ss85, model  ss85, transistors
   =========================================  =========  ===============  ===========  =================
   Gate coil (20 nH, Q 30)                    0.0793     0.0793           0.0947       0.0947
   Gate resistance from the GDS               0.0129     0.0129           0.0116       0.0116
   Pad diodes                                 0.0000     0.0000           0.0000       0.0000
   Rb and mirror                              0.0031     0.0074           0.0038       0.0085
   Input stage (M1 and source coil)           0.2079     0.2069           0.2906       0.2894
   Cascode with its gate filter and switches  0.0532     0.0534           0.0777       0.0781
   Output node (tank, de-Q, 2 kohm)           0.0391     0.0393           0.0620       0.0623
   Wires between cells                                   0.0023                        0.0027
   Total F - 1                                0.3955     0.4015           0.5403       0.5473
   Noise figure (dB)                          1.45       1.47             1.88         1.90
   =========================================  =========  ===============  ===========  =================

The model reads 0.016 to 0.020 dB low at every corner. Most of the difference
is in the Rb and mirror line. M3's channel noise enters at S in the circuit, but the
model carries the mirror as a shunt at the gate, where only the part that
passes Rb is seen. The estimated wires are left out of the model.

The agreement checks the cascade, not the transistor models. The block fits
come from the same extracted netlist, top cell and kit models as the
whole-amplifier run that the model is compared with, so an error in the kit's
noise models or in the extraction moves both alike and leaves model_nf_error
small. What the agreement does show is that the amplifier's noise is that of
its blocks cascaded as noisy two-ports with the shares of Table 7, that the
fits hold with the residuals of Table 8, and that no coupling between the
blocks outside the cascade adds noise beyond the 0.02 dB named above. The
transistor models themselves are not checked by any run here against
measured silicon.

The fitted noise parameters of the two active blocks at the typical corner are
in Table 8. Each comes from six .noise runs at source impedances of 25 to
150 ohm (input stage) and 100 to 1600 ohm (cascode), fitted by least squares.
The input stage's parameters are referred to the gate, behind R_g. The
cascode block holds M2A, M2B, the off M2C and the switched gates.

.. table:: Table 8. Fitted noise parameters at tt_027C_1v80, high gain, extracted, run A

   ============  ===========  ========  ===============  =====================
   Block         NFmin (dB)   Rn (ohm)  Yopt (mS)        rms residual in F
   ============  ===========  ========  ===============  =====================
   Input stage   0.396        35.0      1.31 - j8.69     1.9e-5
   Cascode       1.289        61.2      2.43 - j0.95     1.6e-11
   ============  ===========  ========  ===============  =====================

6.2 Mechanisms
--------------

The kit's nfet_01v8 is BSIM4 with tnoimod = 1, fnoimod = 1 and rbodymod = 1.
It gives channel thermal noise, flicker noise, and the thermal noise of the
body resistor network and of the source and drain resistances. At 915 MHz the
flicker term still adds about 5 % to the channel noise power of each M1
finger. Its gate
resistance is zero (rgatemod = 0), so the top cell carries R_g computed from
the drawn fingers, contacts and gate bus. Gate tunnelling is off, so there is
no gate current noise, and induced gate noise has no source of its own. The
non-quasi-static options are off. The extraction is capacitance only, so the
metal resistance of the source and drain strips is not simulated, and an
estimated 0.2 ohm wire to the source coil is kept in the top cell. The
on-chip coils are series resistances with thermal noise that give Q 8 at
915 MHz at typical metal and 27 C and follow the corner's met5 sheet
resistance and temperature. The off-chip gate coil holds Q 30. res_high_po has thermal noise, the MIM capacitors and the pad
are lossless, and the 100 uA reference is an ideal bench source with no
noise.

7. Linearity
============

The model's IIP3 (row iip3_dbm) is a third-order Volterra series of the
input devices and the cascode. The second-order series of the currents into
G, S and D comes from six short tone runs of the devices, each terminal alone
and each pair, and the third-order currents from one run with G, S and D
driven at their swings in the amplifier at -40 dBm per tone. Both are carried
through the amplifier's linear responses to currents drawn from each
terminal, at the second-order products and at IM3. The figure from g1 and g3
of runs with D held at its operating point is printed beside it. It misses
the cascode's distortion, which comes with the swing at D (design notes
2.21).

Table 9 compares both with the two-tone transient runs of the whole amplifier
in high gain, which use the 50 ohm source, five levels and 0.5 us windows. The
schematic levels settle for 6 us and the extracted ones for 200 ns (design
notes 2.25).

.. table:: Table 9. IIP3 per tone (dBm), tones at 914 and 916 MHz, high gain

   ============  ========  =============  ============  ============  =======
   Corner        Model, A  Drain held, A  Schematic, C  Extracted, D  P1dB, C
   ============  ========  =============  ============  ============  =======
   tt_027C_1v80  -2.5      -2.6           -2.9          -2.8          -15.2
   ss_n40C_1v62  -3.0      -3.2           -3.3          -3.2          -16.3
   ss_085C_1v62  -2.8      -2.7           -3.0          -2.9          -14.2
   ff_n40C_1v98  -5.5      -2.8           -6.1          -6.2          -16.5
   ============  ========  =============  ============  ============  =======

Run D was made before the pad diodes and the 1.8 nH source coil. Against it,
the model of that circuit lay within 0.1 dB at every corner. With every cell
extracted, one two-tone level then took over 15 minutes, because the load
cell's MOS decoupling extracted as 1,115 transistors. The decoupling is now
six MIM devices, and run D was not repeated on the final circuit. Today's model lies 0.2 to 0.6 dB above the schematic runs of
the final circuit, which themselves read 0.3 to 0.4 dB below the extracted
ones before the diodes. With the drain held, the figure misses the cascode's
distortion, which sets the least IIP3 at ff_n40C_1v98, and reads 2.7 dB high
there. Figure 3 shows the output tones of run C
at the typical corner.

.. figure:: two_tone.png

   Figure 3. Output fundamental and IM3 per tone against available input power per tone, high gain, schematic, tt, run C

In low gain IIP3 is 1.4 to 2.8 dB higher than in high gain, because the
cascode and tank carry a quarter of the signal, but P1dB rises by only 0.3 to
1.0 dB (Table 6). M1 sets compression in both modes, and the
low-gain P1dB misses the architecture's budget of -10 dBm (design notes
2.26).

8. Stability
============

K and abs(Delta) are taken from two-port S-parameters from 10 MHz to 10 GHz
with port 2 at the mixer node referenced to 2 kohm and the mixer's 200 fF kept
in the circuit. In high gain K is at least 2.96 (ff_n40C_1v98, 2 nH on VDD)
and abs(Delta) at most 0.9995 (ss_n40C_1v62) over the corners with the
extracted cells and the pad diodes (run A), and K holds with the VDD and VESD
wires each at 0.1, 1 and 2 nH. In low gain K is at least 5.66 with the same
wires. Both stay above the architecture's aim of 2. The MIM decoupling of
52 pF moved the supply resonance with a 2 nH wire up to about 480 MHz and
lowered the least K from 3.60 with the earlier 105 pF. abs(Delta) comes close to 1 at the ends of the
sweep, because both ports then see nearly lossless reactances. Figure 4 shows
both against frequency in high gain.

.. figure:: stability.png

   Figure 4. Rollett K and abs(Delta) against frequency, high gain, extracted cells, run F

A board with another source network sees the chip without the gate coil and
DC block. With port 1 on the pad (50 ohm, its DC level set to the pad's own
bias) K is at least 1.19 in high gain, at ss_085C_1v62, and 2.98 in low
gain. The minimum lies near 7.9 GHz, in a high-Q loop through M1's gate,
where the pad reflects almost all of the power. The pad diodes lowered it
from 1.43, and the 1.8 nH source coil that the match now needs moves that
resonance down. This is the thinnest stability margin of the design, met
with 0.19 to spare, below the aim of 1.5. Every 0.1 ohm in series with M1's
gate raises it by about 0.2, but the noise figure at ss_085C_1v62 has no
room for it (design notes 2.39).

The cascode gate bypass (2 pF on VCAS) and the 1 pF on each switched gate hold
the cascode gates at AC ground. With the VCAS capacitor drawn at 20 fF in the
bias cell, the noise figure at typical rises from 1.47 to 1.62 dB, which the
planted fault tests/faults/small_cascode_bypass.patch shows through row
nf_high_gain_typical.

9. Pad protection
=================

RFIN carries a pair of the kit's diodes at the pad. The lower one
(sky130_fd_pr__diode_pw2nd_05v5, n+ in the substrate, 4 by 8 um) has its
anode on VSS, and the upper one (sky130_fd_pr__diode_pd2nw_05v5, p+ in an
n-well, 6 by 8 um) has its cathode on VESD, the pad ring's ESD rail with its
clamp. The upper diode never goes to the amplifier's VDD, because a diode
there ties the input to the VDD wire, which resonates with the decoupling
near 480 MHz with the whole drain current in it. The benches feed VESD from
the supply through its own 2 nH and 0.2 ohm. Both diodes are reverse biased in
operation, by the gate's DC level (0.7 V) and by VESD less that level.

.. table:: Table 10. Pad diodes

   =================================================  ======  ======  ======  =====  ==============
   Parameter                                          Min     Typ     Max     Unit   Source, run
   =================================================  ======  ======  ======  =====  ==============
   Pad diodes alone, 0 V                              67.8    82.4    96.4    fF     schematic
   Pad diodes with the cell's wiring, 0 V             77.4    92.0    106.0   fF     extracted, G
   NF cost of the diodes, high gain                   0.013   0.023   0.034   dB     extracted, A
   =================================================  ======  ======  ======  =====  ==============

The kit's diode models hold junction capacitance and forward conduction only,
with no breakdown or high-current behaviour, so no HBM or CDM rating was
simulated. The diodes' strength rests on their drawn size, their contacts
(253 and 391 licons) and the met2 bridge to the pad, and the rating
belongs to the pad ring with its clamp. The diodes' instances set rs_int=0,
which drops the kit's 0.6 nohm series resistor (design notes 2.29). The NF
cost was taken with the first pad cell, before its rails were widened, which
added 2 fF at ss_085C_1v62.

10. Off-chip parts
==================

The parts below are on the board. The match is held with the gate coil 5 %
and the DC block 10 % off in either direction at every corner (row
s11_part_tolerance), with S11 at worst -13.1 dB in either mode (run A).

.. table:: Table 11. Off-chip parts

   ==============  ======  ==========  ==========================================
   Part            Value   Tolerance   Note
   ==============  ======  ==========  ==========================================
   Gate coil       20 nH   5 %         Q 30 at 915 MHz, about 3.8 ohm of loss
   DC block        10 pF   10 %        in series before the gate coil
   VDD decoupling                      on-chip, 52 pF in the load cell
   VDD bond wire   2 nH    maximum     with 0.2 ohm
   VESD wire       2 nH    maximum     with 0.2 ohm, to the pad ring's ESD rail
   ==============  ======  ==========  ==========================================

11. Layout and area
===================

Each drawn cell has its own gdstk script (``make layout``) and its own
configuration, which runs Magic DRC with the full rules, the kit's KLayout
deck and netgen LVS, and judges one row with that cell extracted (run G).
Every cell is clean and matches, and every row is met at every corner. The
gate coil extracts as wire, so LVS compares each half as a met5 resistor, and
its rows hold each drawn half's extracted continuity and the inductance of
the model written from the same drawing (section 13).
The kit's rule that every diffusion and tap lies under nsdm or psdm is in
neither of the kit's KLayout decks here nor the sign-off's DRC, so
tests/test_implants.py checks it on the GDS of all six drawn cells, with a
planted split of the gate coil frame's implant that it finds
(tests/faults/split_frame_implant.patch).

.. table:: Table 12. Drawn cells

   ================  ==========================  =============  ==========  ===========================================  ============
   Cell              Script                      Size (um)      Area (um2)  Own row, worst corner                        Budget
   ================  ==========================  =============  ==========  ===========================================  ============
   bielna_core       layout/bielna_core.py       71.2 x 30.8    2,194       nf_db 1.89 dB (at most 3.5)                  3,000 um2
   bielna_bias       layout/bielna_bias.py       71.5 x 59.1    4,223       nf_db 1.89 dB (at most 3.5)                  6,000 um2
   bielna_load       layout/bielna_load.py       124.0 x 120.0  14,880      gain_db 25.4 dB (at least 16)                15,000 um2
   bielna_esd        layout/bielna_esd.py        23.2 x 18.9    436         esd_cap_ff 106.0 fF (at most 150)            150 fF
   bielna_gate_coil  layout/bielna_gate_coil.py  588.2 x 588.2  346,038     gate_coil_l_side_nh 23.13 nH (22.1 to 24.4)  360,000 um2
   ================  ==========================  =============  ==========  ===========================================  ============

The core holds M1 and M3 in three rows of 62 fingers, with M3's six fingers
at the centre of the middle row so that both see the same neighbours.
Poly-only dummies close each row, and a VSS tap ring surrounds the array.
Each finger is contacted at both ends with two licons, and the gate bus runs
in met1, met2 and met3. The cascode sits beside the array as one row of 28
fingers, M2C, M2A and M2B from left to right, which share the MID strips at
their boundaries. R_g is 0.71 ohm at typical and 0.87 ohm with res high,
computed from the GDS by scripts/gate_resistance.py.

The bias cell places its four MIM capacitors in the corners, Rb as eight
straight res_high_po segments of 15.905 um joined by li1, the 12 kohm filter
resistor as one segment, and the inverters and switches between them. The
load cell's decoupling is two cap_mim_m3_1 plates with two cap_mim_m3_2
plates of the same size stacked above them, sharing a VSS met4 sheet, 52 pF
at typical in six extracted devices. No thin oxide holds the supply. The
tank capacitor and the de-Q resistor share the cell's met3 VDD plate, and the
met5 VDD plate stops short of the tank node. The pad cell holds the two
diodes, the n+ diode in a p-tap ring inside the VESD n-well, which is its
guard ring. VSS and VESD each leave the cell on three sides on met1 to met4,
40.6 um of edge per layer. Thin-oxide devices of the core must sit at least
50 um from the pad cell's outer ring, with taps within 6 um of any diffusion
in that band (design notes 2.34).

The coils, the pad and the wiring between the cells are not drawn. The top
cell keeps estimated wires between the cells (0.2 ohm and 30 fF from S to the
source coil, 0.3 ohm and 30 fF from D to RFOUT, 10 fF on each of MID, VGB and
VGC), and the wiring inside each drawn cell comes from its extraction.

Table 13 gives the area of every on-chip block (run I, doc/area.rst). The
coils are estimated as square met5 spirals whose DC resistance alone gives
Q 8 at 915 MHz, with the inductance from the current-sheet expression of
Mohan et al., "Simple accurate expressions for planar spiral inductances".
They set the IP's area.

.. table:: Table 13. On-chip area, run I

   ===========  ===============================================  =============  ==========  =======================
   Block        Contents                                         Size (um)      Area (um2)  Source
   ===========  ===============================================  =============  ==========  =======================
   bielna_core  input device, split cascode and mirror           71.2 x 30.8    2,194       GDS
   bielna_bias  Rb, bypasses, gate filter, mode switches         71.5 x 59.1    4,223       GDS
   bielna_load  tank capacitor, de-Q resistor, 52 pF decoupling  124.0 x 120.0  14,880      GDS
   bielna_esd   pad diodes                                       23.2 x 18.9    436         GDS
   pad          RFIN bond pad                                    60 x 60        3,600       estimate
   tank coil    17 nH, met5 spiral                               415 x 415      172,563     estimate
   source coil  1.8 nH, met5 spiral                              421 x 421      177,271     estimate
   total                                                                        375,169     coils and pad estimated
   ===========  ===============================================  =============  ==========  =======================

The drawn gate coil of the differential version (section 13) is 588.2 um
square, 346,038 um2 from its GDS, and is not part of the single-ended total.

Figures 5 to 8 show the drawn cells.

.. figure:: bielna_core_layout.png

   Figure 5. Drawn core, diffusion, poly and metal layers, ``make layout-plot``

.. figure:: bielna_bias_layout.png

   Figure 6. Drawn bias cell, ``make layout-plot``

.. figure:: bielna_load_layout.png

   Figure 7. Drawn load cell, ``make layout-plot``

.. figure:: bielna_esd_layout.png

   Figure 8. Drawn pad diode cell, ``make layout-plot``

12. Touchstone view
===================

``make touchstone`` (run J) writes four cases to build/touchstone, one for
each gain mode at tt_027C_1v80 and at ss_085C_1v62, the corner of the worst
noise figure. They are generated from the amplifier with the drawn cells
extracted and are not kept in the repository. Port 1 is the 50 ohm source
plane ahead of the DC block and the gate coil, and port 2 is the mixer node
referenced to 2 kohm, with the mixer's 200 fF in the circuit. The
S-parameters run from 100 MHz to 3 GHz in 5 MHz steps. The noise parameters
run from 800 MHz to 1 GHz and are fitted at each frequency from .noise runs
at six source admittances around 20 mS. Each case is written twice. NAME.ts
is Touchstone 2.0 with both reference impedances, and NAME.s2p is a
Touchstone 1.0 copy renormalised to 50 ohm at both ports, because version 1.0
holds one reference impedance. The mixer's 2 kohm is
the port-2 load and carries no noise in the fit, so the noise figure that the
files give at 50 ohm lies 0.01 to 0.11 dB below the bench's figure, which
includes that resistor's noise.

Table 14 gives the files' figures at 915 MHz. S21 is referenced to 2 kohm at
port 2, so it lies about 16 dB below the voltage gain.

.. table:: Table 14. Touchstone files at 915 MHz, run J

   =========  ============  ==========  ========  ===========  =================  ========  ========
   Mode       Corner        NFmin (dB)  Rn (ohm)  Yopt (mS)    NF at 50 ohm (dB)  S11 (dB)  S21 (dB)
   =========  ============  ==========  ========  ===========  =================  ========  ========
   high gain  tt_027C_1v80  1.44        7.6       21.5 - j1.8  1.45               -17.7     10.1
   high gain  ss_085C_1v62  1.85        9.2       23.2 - j2.8  1.88               -15.3     8.8
   low gain   tt_027C_1v80  5.20        26.3      24.5 - j1.7  5.24               -18.0     -1.7
   low gain   ss_085C_1v62  6.22        33.1      26.6 - j1.9  6.30               -15.6     -3.3
   =========  ============  ==========  ========  ===========  =================  ========  ========

13. Integrated gate coil
========================

The differential version (section 14) carries its gate coils on chip as one
drawn spiral, bielna_gate_coil. It is a
symmetric octagon of 9 turns of 10 um at 6 um on met5 with met4 strapped
beneath, 568 um across its outer turn, cut at its centre so that each half
is one side's gate coil and the two sides' currents add their flux. A
slotted poly shield tied to VSS lies under it. Figure 9 shows the drawing.

A drawn coil extracts as a short between its ends, so its electrical view is
the model that layout/bielna_gate_coil.py writes from the same geometry
(build/gate_coil/bielna_gate_coil.spice). Each side is a ladder of three
sections with both halves coupled. The inductance comes from the
current-sheet expression of Mohan et al., split into each half's own
inductance and the mutual inductance by a Neumann sum over the drawn
centrelines. The series resistance follows each metal's and via's sheet
resistance at the corner's res setting and the kit's temperature
coefficients, with skin and crowding terms taken at 915 MHz. The
capacitances to the shield, between the halves and between turns, the skin
and crowding terms and the inductance split are estimates. Table 15 gives
the model's figures for one side in the differential mode.

.. table:: Table 15. Gate coil, one side in the differential mode, model from the drawing

   ==============================================  =========  =====
   Parameter                                       Value      Unit
   ==============================================  =========  =====
   Inductance (L half 12.74, M 10.50, k 0.824)     23.24      nH
   Series resistance, DC, tt at 27 C               12.60      ohm
   Series resistance at 915 MHz, tt at 27 C        12.94      ohm
   Q at 915 MHz, tt at 27 C                        10.3
   Capacitance to VSS and the other half           1.87       pF
   Of which at the gate end                        303        fF
   Of which at the pad end                         223        fF
   Cell size with its tap frame                    588.2      um
   ==============================================  =========  =====

The coil was chosen by the noise figure that it gives, with its capacitance,
on one half of the differential version at 2.75 mA (run K, doc/coil_sweep.rst).
At every point of the sweep, M1's width, the source coil and a gate-source
MIM capacitor are centred for the least NF at typical that holds S11 at
-12 dB, and the same circuit is run at ss_085C_1v62_rhigh (ss, 85 C, 1.62 V,
res and cap high), where the coil's loss is highest. Of 1,152 points, this
coil with M1 at 509 um and a 2.38 nH source coil gives the least NF at that
corner, 3.29 dB, and 2.30 dB at typical, against the aims of 3.5 and 2.5 dB.
Figure 10 shows NF against the coil's Q and its capacitance. These figures
are from one half on the hand-written cells, referred to 50 ohm. Design
notes section 4 gives the model's checks against the kit's coils.

.. figure:: bielna_gate_coil_layout.png

   Figure 9. Drawn gate coil, met5 and met4 turns over the poly shield, ``make layout-plot``

.. figure:: coil_sweep.png

   Figure 10. Noise figure of one half against the Q and the capacitance of a lumped gate coil of the chosen inductance, run K

14. Differential version
========================

bielna_diff is the differential version of BIELNA, with its gate coils on
chip. Each half is the amplifier above with its own core, bias cell, load cell
and pad diodes, and the two halves share IREF and one VDD, VSS and VESD
connection. An off-chip balun turns the 50 ohm antenna into a 100 ohm
differential source, and a 10 pF DC block sits in each leg. The gate coils
are the two halves of the drawn spiral of section 13.

Each half's core, bielna_core_diff, is drawn by the core's script with M1 at
220 fingers of 2.31 um and M3 at four fingers, so the shared 100 uA gives each
M3 50 uA and each M1 2.75 mA. The source coils are 1.2 nH. A 10 by 10 um MIM
capacitor across the two pads raises the input's real part in the
differential mode, which lets the source coils stay small for the low-gain
noise figure. Both tanks and both load cells sit on VDDL, behind a 4 ohm met4
resistor from VDD, and the two source coils join at TAIL, which a 6 nH coil
returns to VSS. Neither carries differential current. Together they damp the
resonance of the decoupling with the shared wires and cut the common-mode
gain, which were unstable with 2 nH on VDD or VSS (design notes 2.43).

.. table:: Table 16. Ports of bielna_diff

   ==============  =========  =============================================================
   Port            Direction  Description
   ==============  =========  =============================================================
   RFINP, RFINN    input      pads, 50 ohm each to the virtual ground, 100 ohm differential
   RFOUTP, RFOUTN  output     mixer inputs, each 200 fF to VSS and 2 kohm to VDD
   IREF            input      sinks the 100 uA reference, shared by both halves
   VDD             supply     1.62 to 1.98 V through a wire of at most 2 nH
   VSS             ground     through a wire of at most 2 nH with the mixers returned to
                              VDD (section 14), shared by both halves
   EN, GAIN_LOW    input      as in section 2
   VESD            supply     the pad ring's ESD rail, cathode of both upper pad diodes
   ==============  =========  =============================================================

The source is 100 ohm differential at 290 K, and the noise figure is referred
to it with the balun taken as ideal. The voltage gain runs from the
differential available source voltage (half the differential EMF) to RFOUTP
- RFOUTN, and the match is Sdd11 at 100 ohm. Stability is read on the
differential-mode two-port (100 ohm and 4 kohm, 200 fF per side kept) and on
the common-mode two-port (25 ohm and 1 kohm) from 10 MHz to 10 GHz, with each
shared wire at 0.1 and 2 nH. K_cc is read with each output port returned to
the die's VDD, where the mixer's 2 kohm returns. With the mixer load returned
to the die's VSS, K_cc was seen below 1 with 2 nH on VSS in high gain at four
of the five corners. The configuration signoff/bielna_diff.toml runs
the four corners and ss_085C_1v62_rhigh (ss, 85 C, 1.62 V, res and cap high),
where the gate coil's loss is highest. Table 17 gives the figures (run L,
cells extracted by Magic, the gate coil as the model written from its
drawing). Min and max are over the five corners, and typ is tt_027C_1v80.

.. table:: Table 17. Differential version, extracted, run L

   ===================================================  ======  ======  ======  =====  =========
   Parameter                                            Min     Typ     Max     Unit   Limit
   ===================================================  ======  ======  ======  =====  =========
   Noise figure, high gain                              1.66    2.40    3.47    dB     2.5 typ,
                                                                                       3.5
   Noise figure, low gain                               4.58    5.69    7.30    dB     7.5
   Differential voltage gain, high gain                 24.3    26.2    27.7    dB     16 min
   Gain of a tone after power-up, wires 0.1 and 2 nH    23.8            27.2    dB     16 min
   Gain step, high less low gain                        11.75   11.83   11.83   dB     10 to 14
   Sdd11, worst from 902 to 928 MHz, both modes         -12.3   -9.9    -9.3    dB     -8
   K_dd, least, both modes, wires 0.1 to 2 nH           5.97                           1 min
   abs(Delta_dd), greatest                                              0.9989         1
   K_cc, least, both modes, 0.1-2 nH, mixers to VDD     1.13                           1 min
   abs(Delta_cc), greatest                                              0.982          1
   Supply current with reference                                5.39            mA     6
   VDD pin current, EN low                              0.7     1.4     4.0     nA     1000
   Output P against N gain, 30 mismatch samples                         0.17    dB     0.5
   ===================================================  ======  ======  ======  =====  =========

The worst noise figure is 3.47 dB at ss_085C_1v62_rhigh, where the gate
coil's loss is 1.4 times typical, and the gate coil's term is the largest
of F - 1 there. The least K_cc is at ff_n40C_1v98 in high gain with 2 nH on
both VDD and VSS. The planted fault tests/faults/opposed_gate_coil.patch
joins the coil's N half backwards, so that the halves' flux opposes, and row
nf_diff_typical catches it at 6.15 dB.

Figure 11 shows NF and Sdd11 against frequency on the schematic cells
(``make freq-plots``, run F). Two-tone IIP3 per tone, with the tones at 914
and 916 MHz driven through the balun, is -6.0 dBm at tt_027C_1v80 and
-7.0 dBm at ff_n40C_1v98 on the schematic cells (run M), against the
architecture's aim of -9 dBm.

.. figure:: diff_nf_sdd11.png

   Figure 11. Noise figure and Sdd11 of the differential version against frequency, schematic cells, run F

During a 2 kV human-body-model pulse into RFINP (run N, schematic), the pad
diodes hold the pad at 7.4 V at most, but M1's gate behind the gate coil
rings to 8.0 V across its oxide for under a nanosecond with a 2 ns rise. No
secondary clamp protects the gate, and the kit's diode models hold no
series resistance, so the real pad voltage is higher (section 15).

The differential version's area is 1.29 mm2 (Table 20 of doc/area.rst, run
I): the drawn cells twice, the drawn gate coil (0.35 mm2), and the tank,
source and tail coils estimated as met5 spirals at Q 8 from their DC
resistance. It exceeds the architecture's budget of 1.2 mm2 by the tail coil
(0.16 mm2). A tail coil of Q 4 would take 0.05 mm2, but read a least K_cc of
1.06 against 1.13.

15. Known limits
================

The model's IIP3 is an estimate, not a bound. It lay within 0.1 dB of the
extracted two-tone runs before the pad diodes and lies 0.2 to 0.6 dB above
the schematic runs now (section 7), and the row iip3_dbm holds at least
6.4 dB above -12 dBm at every corner.

The model leaves out M3's noise at S (about 0.004 in F - 1) and the
estimated wires, and reads about 0.02 dB low.

P1dB was run on the schematic core only. One compression run on the extracted
core took more than six minutes, and a sweep needs 14 to 20 of them.

K with port 1 on the pad is 1.19 at ss_085C_1v62 in high gain, the least
margin of any stability figure, with the pad diodes in place, and below the
aim of 1.5.

The supply reaches 1.98 V at ff_n40C_1v98, above the 1.95 V at which the
kit rates its 1.8 V devices. The inverters and the off switches of the bias
cell then hold the whole supply across one terminal pair at any input level.

No ESD rating was simulated, because the kit's diode models hold no
high-current behaviour (section 9).

The coils' areas are estimates from their DC resistance. A drawn coil that
reaches Q 8 at 915 MHz with its skin and substrate losses will be larger.

The low-gain input P1dB misses the architecture's budget of -10 dBm at every
corner. It is set by M1's gate swing, which the gain step at the cascode does
not reduce (design notes 2.26, doc/p1db_attempts.rst).

The lumped coils take their series resistance at 915 MHz, scaled by the
corner's met5 sheet resistance and temperature, so their loss away from
915 MHz, and with it K near 10 GHz, is not that of a real spiral.

The gain and K depend on a VDD connection of at most 2 nH and on the cascode
gate bypasses. K was shown with VSS ideal only. With 2 nH on VDD, 0.1 nH
between VSS and the board's ground was seen to take K below 1 in high gain
at the slow corners (section 3).

The reference current keeps flowing in power-down, into the IREF shunt. The
receiver must gate it with EN if the reference's own current matters.

Runs C, E and H were made before the load cell's MIM decoupling, the coil
loss that follows the corner and the pad cell's wide rails, and were not run
again. Those changes moved the high-gain NF by less than 0.01 dB and the
low-gain NF by up to 0.18 dB (run A).

The gate coil's model is its only electrical view, because a drawn coil
extracts as a short. Its capacitances, skin and crowding terms and the split
of its inductance are estimates, its resistors hold their 915 MHz value at
every frequency, and the loss of its poly shield is not modelled.

The differential version's noise figure at ss_085C_1v62_rhigh keeps only
0.03 dB to its 3.5 dB row, and its least K_cc is 1.13 with the mixers
returned to the die's VDD. With the mixer load returned to the die's VSS and
2 nH on VSS, K_cc was seen below 1 in high gain at four of the five corners
(section 14). Its top level is not
drawn: the supply resistor, the tail coil, the MIM across the pads and the
wires between the cells are in the netlist only, and its area (1.29 mm2)
exceeds the architecture's budget of 1.2 mm2.

The differential version has no transient turn-on or gain-step settling row
yet (signoff/pending). Its gain step is read from .ac runs.

Nothing clamps M1's gate behind the gate coil during a pad discharge, and it
rings to 8 V across the gate oxide in run N. A secondary clamp at the gate is
the next step before the differential version carries an ESD rating.

The status lines of ``signoff run`` on signoff/bielna.toml read "met on the
schematic" for every row, although the cells in those runs are the netlists
extracted by Magic, as the cells file of each run shows.
