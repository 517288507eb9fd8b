# BIELNA

BIELNA is a 915 MHz low-noise amplifier IP on SKY130 for the 902 to 928 MHz
ISM band. It is an inductively degenerated cascode, the first stage of a
sub-GHz receiver, and it drives the on-chip mixer input (200 fF in parallel
with 2 kohm). It runs from 1.62 to 1.98 V over -40 to 85 C from a 100 uA
reference. Two CMOS inputs from the receiver's logic select its modes: EN low
powers it down to a few nA, and GAIN_LOW high steps the gain down by 12 dB
for strong signals. The datasheet is doc/datasheet.rst.

It comes as two top levels, both signed off with their cells extracted:

| Top level | Input | NF, typical and worst corner | Gain, typical | Supply current | Gate coil |
|---|---|---|---|---|---|
| bielna (ip/bielna.spice) | 50 ohm, single-ended | 1.47 dB, 1.90 dB | 26.1 dB | 3.17 mA | off-chip, 20 nH |
| bielna_diff (ip/bielna_diff.spice) | 100 ohm differential, balun off-chip | 2.40 dB, 3.47 dB | 26.2 dB | 5.39 mA | drawn on chip |

## 1. Block diagram

The drawn core (bielna_core) holds the input device M1 (180 fingers of
4.11 um at L 0.25 um), the split cascode and the mirror device M3 (six of M1's
fingers, at the centre of its array, with its source on S). The cascode is
M2A (4 fingers of 5 um, always on), M2B (12 fingers, high gain) and M2C (12
fingers, to VDD, low gain), all with their sources on MID. The bias cell
(bielna_bias) holds Rb, the mirror gate bypass, the cascode gate filter, the
power-down shunt and the gate switches with their inverters. The load cell
(bielna_load) holds the tank capacitor, the de-Q resistor and 52 pF of
supply decoupling in stacked MIM capacitors. The pad cell (bielna_esd) holds a
diode from RFIN to VSS and one to VESD, the pad ring's ESD rail. All four
cells are drawn with gdstk and signed off on their own. The coils of the
single-ended amplifier stay lumped, and its gate coil is off-chip.

The differential version (bielna_diff) has its gate coils on chip. The gate
coil (bielna_gate_coil) is drawn:
one symmetric octagonal spiral, cut at its centre into the two halves' gate
coils, whose model is written from the drawing. It was chosen by the noise
figure that it gives on one half (`make coil-sweep`, doc/coil_sweep.rst). The
core of each half (bielna_core_diff) is drawn by the core's script with M1 at
220 fingers of 2.31 um and M3 at four fingers (ratio 55), with the same split
cascode, and M1's gate resistance is taken from that drawing. The
differential top level (ip/bielna_diff.spice) holds two halves that share
IREF and the VDD, VSS and VESD wires, with 1.2 nH source coils joined to VSS
through a 6 nH common-mode coil, a MIM capacitor across the pads, and the
tanks and load cells behind a 4 ohm met4 resistor from VDD. Section 2.1 gives
its figures.

```
 50R src  Cdc 10p  Lg 20n, Q 30   PAD 47f  R_g 0.71R (from the GDS)
 (290 K) --||------UUU----------+----------/\/\----+ G
          off-chip              |                   |                  +-- RFOUT (mixer node)
                                |                   |   M2A (VCAS) ---+   200 fF || 2 kohm
  IREF 100 uA --+--- Rb 134k ---+                   |   M2B (VGB)  ---+   tank 17n Q 8, 1.35p,
                |                                   M1 --MID--+            de-Q 420R, to VDD
               M3 (source on S), 2p                 |         M2C (VGC) --- VDD
                |                                 Ls 1.8n, Q 8
  EN low: IREF shunted to VSS                       |
  GAIN_LOW: VGB and VGC switched between VCAS and MID, each with 1 pF
  VCAS: 12k from VDD, 2p to VSS
  PAD: n+ diode 4 x 8 um to VSS, p+ diode 6 x 8 um to VESD
```

## 2. Results

The table below gives the main figures in each mode. The schematic column is
from `signoff sim signoff/bielna.toml BENCH --corner tt_027C_1v80 --schematic`,
with the cells as hand-written netlists. The extracted columns are from
`signoff run signoff/bielna.toml`, in which every cell is the netlist that
Magic extracts from its GDS in build/gds/, over the four corners of the
specification. The pad capacitance is from `signoff run
signoff/bielna_esd.toml`. R_g is from scripts/gate_resistance.py on the same GDS in every
column. Low-gain rows were run with GAIN_LOW high (`--at gain_low=1`).

| Figure | Schematic, typical | Extracted, typical | Extracted, worst corner | Limit | Bench |
|---|---|---|---|---|---|
| Noise figure at 915 MHz, high gain | 1.40 dB | 1.47 dB | 1.90 dB (ss_085C_1v62) | 3.5 dB | noise |
| Noise figure at 915 MHz, low gain | 5.09 dB | 5.34 dB | 6.41 dB (ss_085C_1v62) | 6.5 dB | noise |
| Voltage gain, available source voltage to mixer node, high gain | 26.8 dB | 26.1 dB | 24.8 dB (ss_085C_1v62) | 16 dB min | noise |
| Gain step, high less low gain | 12.2 dB | 11.8 dB | 11.6 dB (ff_n40C_1v98) | 10 to 14 dB | modes |
| Gain of a -40 dBm tone after power-up | 26.8 dB | 26.1 dB | 24.8 dB (ss_085C_1v62) | 16 dB min | tran |
| S11, worst from 902 to 928 MHz, high gain | -16.8 dB | -16.9 dB | -15.0 dB (ss_085C_1v62) | -8 dB | sparam |
| S11, worst from 902 to 928 MHz, low gain | -13.4 dB | -17.3 dB | -15.2 dB (ss_085C_1v62) | -8 dB | sparam |
| S11, gate coil 5 % and DC block 10 % off, both modes | | -13.9 dB | -13.2 dB (ss_085C_1v62, low gain) | -8 dB | sparam |
| Rollett K, least from 10 MHz to 10 GHz | 4.63 | 4.50 | 2.96 (ff_n40C_1v98) | 1 min | stability |
| Rollett K, VDD and VESD wires 0.1 to 2 nH, both modes | | 4.50 | 2.96 (ff_n40C_1v98, high gain) | 1 min | stability |
| Rollett K, port 1 at the pad, both modes | | 1.78 | 1.19 (ss_085C_1v62, high gain) | 1 min | stability_pad |
| abs(Delta), greatest from 10 MHz to 10 GHz | 0.9988 | 0.9994 | 0.9995 (ss_n40C_1v62) | 1 | stability |
| Supply current with reference, high gain | 3.17 mA | 3.17 mA | | 6 mA | tran |
| Supply current with reference, low gain | | 3.19 mA | | 6 mA | gain_step |
| VDD pin current, EN low | | 0.7 nA | 2.9 nA (ss_085C_1v62) | 1 uA | turn_on |
| Turn-on, EN rising to gain within 1 dB | | 6.0 us | 6.7 us (ff_n40C_1v98) | 20 us | turn_on |
| Gain-step settling to within 1 dB | | 40 ns | 79 ns (ss_n40C_1v62) | 1 us | gain_step |
| Gate resistance from the GDS | 0.71 ohm | 0.71 ohm | 0.87 ohm (res high) | 1.5 ohm | noise |
| Model NF less transistor NF, magnitude | | 0.019 dB | 0.020 dB (ss_085C_1v62) | 0.3 dB | model |
| IIP3 from the model, tones at 914 and 916 MHz | | -2.5 dBm | -5.7 dBm (ff_n40C_1v98) | -12 dBm min | model |
| Pad diode capacitance at 0 V, with wiring | | 92 fF | 106 fF (ss_085C_1v62) | 150 fF | esd_cap |

The records in doc/ give the large-signal figures, which `signoff run` does
not judge. Two-tone IIP3 is -2.9 dBm at typical and -6.1 dBm at ff_n40C_1v98
on the schematic (`make linearity`), at least 5.9 dB above the specification's
-12 dBm. With the core extracted (`make linearity-extracted`, run before the
pad diodes) it was -2.8 and -6.2 dBm, within 0.1 dB of the model of that
circuit. Input P1dB is -15.2 dBm at typical and -16.5 dBm at worst in high
gain, and -14.3 and -16.1 dBm in low gain. The low-gain figure misses the
architecture's budget of -10 dBm and stays in signoff/pending, with three
recorded attempts in doc/p1db_attempts.rst. Every transistor stays within the
kit's 1.95 V up to -14.5 dBm of input in high gain and at least -5.0 dBm in
low gain (`make stress`). The crossings of supply, temperature and passives
are in doc/crossings.rst (`make crossings`). The linearity, stress and crossings records were made
before the load cell's MIM decoupling, the coil loss that follows the corner
and the pad cell's wide rails, which moved the high-gain NF by less than
0.01 dB and the low-gain NF by up to 0.18 dB.

### 2.1 Differential version

The differential version is judged by signoff/bielna_diff.toml at five
corners, the four above and ss_085C_1v62_rhigh (res and cap high at 85 C),
where the gate coil's loss is highest. The source is 100 ohm differential at
290 K behind an ideal balun, NF is referred to it, and the gain runs from half
the differential EMF to RFOUTP - RFOUTN. Stability is read on the
differential-mode two-port (100 ohm and 4 kohm) and on the common-mode
two-port (25 ohm and 1 kohm) with each shared wire at 0.1 and 2 nH. K_cc is
read with each output port returned to the die's VDD, where the mixer's
2 kohm returns. With the mixer load returned to the die's VSS, K_cc was seen
below 1 with 2 nH on VSS in high gain at four of the five corners. The table
is from `signoff run signoff/bielna_diff.toml`, with every cell extracted by
Magic and the gate coil as the model written from its drawing.

| Figure | Typical | Worst corner | Limit | Row |
|---|---|---|---|---|
| Noise figure at 915 MHz, high gain | 2.40 dB | 3.47 dB (ss_085C_1v62_rhigh) | 2.5 dB typical, 3.5 dB | nf_diff_typical, nf_diff_db |
| Noise figure at 915 MHz, low gain | 5.69 dB | 7.30 dB (ss_085C_1v62_rhigh) | 7.5 dB | nf_diff_low_gain_db |
| Differential voltage gain, high gain | 26.2 dB | 24.3 dB (ss_085C_1v62_rhigh) | 16 dB min | gain_diff_db |
| Sdd11, worst from 902 to 928 MHz, both modes | -9.9 dB | -9.3 dB (ss_085C_1v62, high gain) | -8 dB | sdd11_db |
| K_dd, least, both modes, wires 0.1 to 2 nH | | 5.97 (ff_n40C_1v98) | 1 min | k_dd |
| abs(Delta_dd), greatest | | 0.9989 (ss_n40C_1v62) | 1 | k_dd_delta |
| K_cc, least, both modes, wires 0.1 to 2 nH, mixers returned to VDD | | 1.13 (ff_n40C_1v98, VDD and VSS 2 nH) | 1 min | k_cc |
| abs(Delta_cc), greatest | | 0.982 (ff_n40C_1v98) | 1 | k_cc_delta |
| Supply current with reference | 5.39 mA | | 6 mA | idd_diff_ma |
| Gain of a -40 dBm tone after power-up, wires 0.1 and 2 nH | | 23.8 dB (ss_085C_1v62_rhigh) | 16 dB min | function_diff |
| Gain step, high less low gain | 11.8 dB | 11.75 dB (ss_n40C_1v62) | 10 to 14 dB | gain_step_diff_db |
| VDD pin current, EN low | 1.4 nA | 4.0 nA (ss_085C_1v62_rhigh) | 1 uA | idd_diff_off_ua |
| Output P against N gain, 30 mismatch samples | | 0.17 dB | 0.5 dB | diff_imbalance_db |

The common mode needed damping: the halves' tanks and load cells sit behind
a 4 ohm met4 resistor from VDD, and the joined source coils return to VSS
through a 6 nH coil (design notes 2.43). The noise figure at
ss_085C_1v62_rhigh keeps 0.03 dB to its row. Two-tone IIP3 is -6.0 dBm at
tt_027C_1v80 and -7.0 dBm at ff_n40C_1v98 on the schematic cells (`make
linearity`), against the architecture's aim of -9 dBm. During a 2 kV HBM
pulse into RFINP, M1's gate rings to 8.0 V across its oxide behind the gate
coil, with nothing to clamp it (`make pad-clamp`, doc/pad_clamp.rst).

## 3. Ports

The top cell bielna has the ports below.

| Port | Direction | Description |
|---|---|---|
| RFIN | input | pad, gate side of the off-chip gate coil |
| RFOUT | output | mixer node, AC-coupled inside the mixer |
| IREF | input | sinks the 100 uA reference into the mirror |
| VDD | supply | 1.62 to 1.98 V, through a bond wire of at most 2 nH |
| VSS | ground | substrate and source coil return, downbonded (see the text below the table) |
| EN | input | 1.8 V CMOS from on-die logic, high for on, low for power-down |
| GAIN_LOW | input | 1.8 V CMOS from on-die logic, high for the low-gain mode |
| VESD | supply | the pad ring's ESD rail with its clamp, cathode of the upper pad diode |

With EN low the IREF node is shunted to VSS, so the receiver should gate its
reference with the same enable. The benches drive EN and GAIN_LOW from a
source with a 1 ns edge through 1 kohm. VSS is ideal in every bench. VDD and
VESD each arrive through 2 nH and 0.2 ohm of their own in every bench, and
the rows s11_supply_wire and rollett_k_supply_wire hold the match and K with
0.1, 1 and 2 nH on each in both modes. A VDD connection of more than 2 nH is
outside the design. K was shown with VSS ideal only. With 2 nH on VDD, 0.1 nH
between VSS and the board's ground was seen to take K below 1 in high gain at
the slow corners.

## 4. Use

Two commands cover normal use, each from a fresh clone: `make typical` runs
every bench at tt_027C_1v80 and prints the table of rows, and `make test`
runs the tests and signs off every configuration. Both draw the core first.
The commands below install the Python packages that they need
(requirements.txt) with pip. ngspice-45, Magic, netgen, KLayout, the SKY130
kit under PDK_ROOT and `signoff` must be on the machine.

| Command | What it does |
|---|---|
| `make layout` | draws the six cells (build/gds/), writes M1's gate resistance of both cores (build/gate/bielna_gate.spice, bielna_gate_diff.spice), the gate coil's model (build/gate_coil/) and the pad cell's netlist for simulation |
| `make typical` | every bench at tt_027C_1v80, printing the table of rows |
| `make test` | the tests: pytest, then `signoff run` whole on each configuration in signoff/ |
| `make gmid` | gm/ID tables of nfet_01v8 (doc/gmid.rst) |
| `make bias-sweep` | input device sweep at 3.0 mA (doc/bias_sweep.rst) |
| `make cascode-sweep` | cascode width sweep (doc/cascode_sweep.rst) |
| `make match-centre` | gate and source coils centred on the extracted core (doc/match.rst) |
| `make linearity` | two-tone IIP3 and P1dB at the corners and crossings, and two-tone IIP3 of the differential version at tt_027C_1v80 and ff_n40C_1v98, schematic (doc/linearity.rst) |
| `make linearity-extracted` | two-tone IIP3 at the corners and crossings, extracted core (doc/linearity_extracted.rst) |
| `make stress` | largest terminal voltage of every transistor against input level, both modes, schematic (doc/stress.rst) |
| `make p1db-attempts` | three variants aimed at the low-gain P1dB budget, schematic (doc/p1db_attempts.rst) |
| `make area` | area of every on-chip block, the lumped coils estimated, the gate coil from its GDS (doc/area.rst) |
| `make coil-sweep` | the drawn gate coil on one half of the differential version against turns, width, spacing, strap, shield, M1 and Cex (doc/coil_sweep.rst, doc/coil_sweep.png) |
| `make pad-clamp` | pad, gate and gate-source voltages of the differential version during a 2 kV HBM pulse into RFINP, schematic (doc/pad_clamp.rst) |
| `make crossings` | every bench at the crossings of the ranges (doc/crossings.rst) |
| `make layout-plot` | the pictures of the drawn cells (doc/*_layout.png) |
| `make supply-case` | the VDD bond-wire case with the cascode gates on VDD |
| `make model` | the model bench at the four corners, through `signoff sim` |
| `make freq-plots` | NF, gain, S11, K and abs(Delta) against frequency, extracted cells (doc/nf_gain.png, doc/s11.png, doc/stability.png), and NF and Sdd11 of the differential version, schematic cells (doc/diff_nf_sdd11.png) |
| `make touchstone` | S-parameters and noise parameters of both modes at tt_027C_1v80 and ss_085C_1v62, extracted cells: Touchstone 2.0 files with both reference impedances (build/touchstone/*.ts) and Touchstone 1.0 copies at 50 ohm (*.s2p) |
| `make plots` | every datasheet plot: freq-plots, linearity and layout-plot |

CI runs `.ci/run`, which installs what it uses and calls `make typical`,
`make clean`, `make test` and `make all`, then prints signoff/pending. On a
clean clone it took 12 minutes 12 seconds on 8 cores, of which `make typical`
took 65 seconds and signoff/bielna_diff.toml about 8 minutes. The
sweeps, the linearity runs and the crossings are outside CI, and their records
are in doc/.

## 5. Sign-off

`signoff` is the sign-off tool that this project needs. Each drawn cell has
its own configuration, which runs Magic DRC and the kit's KLayout deck, netgen
LVS against the cell's netlist in ip/, and one row with that cell extracted at
every corner: signoff/bielna_core.toml and signoff/bielna_bias.toml the noise
figure, signoff/bielna_load.toml the gain and signoff/bielna_esd.toml the pad
capacitance. signoff/bielna_gate_coil.toml runs DRC on the drawn gate coil,
compares each half as a met5 resistor in LVS, and holds its area, each half's
extracted continuity and the inductance of the model written from the drawing.
The first three include the locked limits of their cell.
The kit's rule that every diffusion and tap lies under nsdm or psdm is in
neither the kit's KLayout decks nor the sign-off's DRC, so
tests/test_implants.py checks it on every drawn cell's GDS.
signoff/bielna_core_diff.toml judges the differential version's half core at
its five corners by M1's drain current from 50 uA (tb/core_diff_bias.spice).
signoff/bielna_bias.toml plants Rb drawn with its segments' width and length
swapped, which its row catches. signoff/bielna.toml judges the whole amplifier
with every cell extracted and includes the locked limits in
signoff/bielna.limits.toml, with the rows of both modes beside them. It plants
four faults, and each is caught: the de-Q resistor strapped to the VSS ring in
the load cell (row idd_ma), the far-end gate contacts of M1 dropped (row
rg_ohm), the cascode gate bypass drawn at 20 fF instead of 2 pF in the bias
cell (row nf_high_gain_typical) and the switched cascode gates swapped at the
core's instance (row gain_step_db). Only a run whose last line is SIGNOFF PASS
is signed off. signoff/bielna_diff.toml judges the differential version with
its own five corners and rows, with the differential core, the bias, load and
pad cells drawn and extracted, and plants the gate coil's N half joined
backwards (row nf_diff_typical). Every configuration ends SIGNOFF PASS.

## 6. Noise mechanisms

The noise figure is referred to a 50 ohm source at 290 K at every corner. The
source resistor is noiseless in the deck and its 290 K noise is added by
calculation (scripts/noise_report.py), because ngspice-45 puts a resistor given
temp=16.85 at 317 K. The noise mechanisms that the kit's models include and
omit are listed in section 6.2 of the datasheet.

## 7. Files

| Folder | Contents |
|---|---|
| ip/ | bielna_core, bielna_bias, bielna_load, bielna_esd, bielna_coil, bielna_gate_coil (the drawn coil's LVS netlist), the top cell bielna, and the differential version's half core bielna_core_diff and top cell bielna_diff |
| model/ | the noise and linearity model (bielna_model.py) and its command bench (model_bench.py) |
| layout/ | the gdstk scripts of the drawn cells (the core's script draws both cores); the gate coil's script also writes its model |
| tb/ | the benches (tran, noise, sparam, stability, stability_pad, modes, turn_on, gain_step, esd_cap, gate_coil, core_diff_bias), the differential benches (noise_diff, sparam_diff, stability_diff, tran_diff, modes_diff, turn_on_diff, imbalance) with the mixed-mode include, board parts of both versions, the gm/ID deck and the crossings configuration |
| scripts/ | noise figure report, gain-step envelope, gate resistance from the GDS, two-tone and stress runs, sweeps and their netlist builder |
| signoff/ | sign-off configurations, locked limits and the pending list |
| tests/ | pytest tests, their inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | the datasheet, sweep, match, linearity and crossing records, design notes, the review table and the plots |
