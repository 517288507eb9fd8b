# BIELNA

BIELNA is a 915 MHz inductively degenerated cascode low-noise amplifier on
SKY130. It is the first stage of a sub-GHz ISM receiver and drives the on-chip
mixer input, 200 fF in parallel with 2 kohm. It is designed for 1.62 to 1.98 V
over -40 to 85 C and draws 3.2 mA, set by a current mirror from a 100 uA
reference. The datasheet is doc/datasheet.rst.

The input device was sized by power-constrained noise optimisation. The drain
current was fixed at 3.0 mA first, and the gate bias, width, source coil and
gate coil of each candidate followed from gm/ID tables of nfet_01v8. Among the
points whose optimum noise admittance lies on the 50 ohm power match, the one
with the lowest noise figure that keeps 3 dB of IIP3 margin and its match with
the off-chip parts at tolerance at every corner was taken
(doc/bias_sweep.rst). The cascode width was swept last (doc/cascode_sweep.rst),
and both coils were centred on the drawn core after extraction (doc/match.rst).

## 1. Block diagram

The block diagram and the design are in section 1 of doc/datasheet.rst. The
drawn core (bielna_core) holds M1 (180 fingers of 4.11 um at L 0.25 um), the
cascode M2 (16 fingers of 5 um at L 0.15 um) and the mirror M3 (six of M1's
fingers, at the centre of M1's array, sharing its source strips). The bias
cell (bielna_bias) holds Rb, the mirror gate bypass and the cascode gate
filter. The load cell (bielna_load) holds the tank and 100 pF of supply
decoupling. The top cell (bielna) adds the source coil, the pad, the gate
resistance computed from the GDS and the estimated wires between cells.

## 2. Results

The table below gives the main figures. The schematic column is from
`signoff sim signoff/bielna.toml BENCH --corner tt_027C_1v80 --schematic`, with
the core as hand-written transistors. The extracted columns are from
`signoff run signoff/bielna.toml`, in which the core is the netlist that Magic
extracts from build/gds/bielna_core.gds, over the four corners of the
specification. R_g is from scripts/gate_resistance.py on the same GDS in every
column.

| Figure | Schematic, typical | Extracted, typical | Extracted, worst corner | Limit | Bench |
|---|---|---|---|---|---|
| Noise figure at 915 MHz | 1.36 dB | 1.40 dB | 1.81 dB (ss_085C_1v62) | 3.5 dB | noise |
| Voltage gain, available source voltage to mixer node | 27.3 dB | 26.6 dB | 25.2 dB (ss_085C_1v62) | 16 dB min | noise |
| Gain of a -40 dBm tone after power-up | 27.3 dB | 26.6 dB | 25.2 dB (ss_085C_1v62) | 16 dB min | tran |
| S11, worst from 902 to 928 MHz | -15.8 dB | -17.5 dB | -15.4 dB (ss_085C_1v62) | -8 dB | sparam |
| S11, gate coil 5 % and DC block 10 % off | -12.6 dB | -14.6 dB | -13.4 dB (ss_085C_1v62) | -8 dB | sparam |
| Rollett K, least from 10 MHz to 10 GHz | 5.42 | 5.20 | 3.45 (ff_n40C_1v98) | 1 min | stability |
| abs(Delta), greatest from 10 MHz to 10 GHz | 0.9987 | 0.9994 | 0.9995 (ss_n40C_1v62) | 1 | stability |
| Supply current with reference | 3.17 mA | 3.17 mA | | 6 mA | tran |
| Gate resistance from the GDS | 0.71 ohm | 0.71 ohm | 0.87 ohm (res high) | 1.5 ohm | noise |
| Model NF less transistor NF, magnitude | 0.020 dB | 0.018 dB | 0.020 dB (ss_085C_1v62) | 0.3 dB | model |
| IIP3 from the model, tones at 914 and 916 MHz | -5.3 dBm | -4.4 dBm | -5.2 dBm (ss_n40C_1v62) | -12 dBm min | model |

The stretch noise figure (2.5 dB at typical) and the stretch S11 (-12 dB at
every corner) are met on the extracted core. Mismatch of the extracted core
over 30 fixed-seed samples at typical, from the same `signoff run`, keeps the
noise figure within 1.37 to 1.43 dB and the gain within 26.5 to 26.8 dB. Every
binding row was also met at six crossings of the supply, temperature and
passive ranges (doc/crossings.rst, `make crossings`, extracted core). The
two-tone IIP3 for tones at 914 and 916 MHz is at least -5.8 dBm on the
schematic (doc/linearity.rst, `make linearity`, with P1dB) and -5.6 dBm on the
extracted core (doc/linearity_extracted.rst, `make linearity-extracted`), both
at ff_n40C_1v98. The model (model/, run as the bench `model`) fits the noise
parameters of the input stage and the cascode from .noise runs, cascades the
blocks as noise correlation matrices and takes IIP3 from short two-tone runs
of the input devices. Its noise figure reads 0.02 dB below the transistors at
every corner, and its IIP3 lies within 2.3 dB of the two-tone runs (datasheet,
section 6).

## 3. Ports

The top cell bielna has the ports below.

| Port | Direction | Description |
|---|---|---|
| RFIN | input | pad, gate side of the off-chip gate coil |
| RFOUT | output | mixer node, AC-coupled inside the mixer |
| IREF | input | sinks the 100 uA reference into the mirror |
| VDD | supply | 1.62 to 1.98 V, through a bond wire of at most 2 nH |
| VSS | ground | substrate and source coil return, downbonded |

VSS is ideal in every bench, as for a die downbonded to a ground paddle. VDD
arrives through 2 nH and 0.2 ohm in every bench, and the rows
s11_supply_wire and rollett_k_supply_wire hold the match and K with 0.1, 1
and 2 nH. A VDD connection of more than 2 nH is outside the design.

## 4. Use

The commands below install the Python packages that they need
(requirements.txt) with pip. ngspice-45, Magic, netgen, KLayout, the SKY130
kit under PDK_ROOT and `signoff` must be on the machine.

| Command | What it does |
|---|---|
| `make layout` | draws the core (build/gds/bielna_core.gds) and writes its gate resistance (build/gate/bielna_gate.spice) |
| `make typical` | every bench at tt_027C_1v80, printing the table of rows |
| `make test` | the tests: pytest, then `signoff run` whole on each configuration in signoff/ |
| `make gmid` | gm/ID tables of nfet_01v8 (doc/gmid.rst) |
| `make bias-sweep` | input device sweep at 3.0 mA (doc/bias_sweep.rst) |
| `make cascode-sweep` | cascode width sweep (doc/cascode_sweep.rst) |
| `make match-centre` | gate and source coils centred on the extracted core (doc/match.rst) |
| `make linearity` | two-tone IIP3 and P1dB at the corners and crossings, schematic (doc/linearity.rst) |
| `make linearity-extracted` | two-tone IIP3 at the corners and crossings, extracted core (doc/linearity_extracted.rst) |
| `make stress` | largest terminal voltage of every transistor against input level, both modes, schematic (doc/stress.rst) |
| `make crossings` | every bench at the crossings of the ranges (doc/crossings.rst) |
| `make layout-plot` | the core layout picture (doc/bielna_core_layout.png) |
| `make supply-case` | the VDD bond-wire case with the cascode gate on VDD |
| `make model` | the model bench at the four corners, through `signoff sim` |
| `make freq-plots` | NF, gain, S11, K and abs(Delta) against frequency (doc/nf_gain.png, doc/s11.png, doc/stability.png) |
| `make plots` | every datasheet plot: freq-plots, linearity and layout-plot |

CI runs `.ci/run`, which installs what it uses and calls `make all` and
`make test`, then prints signoff/pending. The sweeps, the linearity runs and
the crossings are outside CI, and their records are in doc/.

## 5. Sign-off

`signoff` is the sign-off tool that this project needs. There are two
configurations. signoff/bielna_core.toml judges the drawn core alone: Magic
DRC and the kit's KLayout deck, netgen LVS against ip/bielna_core.spice, and
the noise figure with the core extracted, at every corner. It includes the
locked limits in signoff/bielna_core.limits.toml and ends SIGNOFF PASS.
signoff/bielna.toml judges the whole amplifier with the core extracted and
includes the locked limits in signoff/bielna.limits.toml. It plants three
faults, and each is caught: the de-Q resistor returned to VSS (row idd_ma),
the far-end gate contacts of M1 dropped (row rg_ohm), and the cascode gate
bypass drawn at 20 fF instead of 2 pF (row rollett_k). With that patch on a
copy, the model bench put the cascode's share of F - 1 at 0.63 against 0.067
at ss_085C_1v62. Only a run whose last
line is SIGNOFF PASS is signed off. Both configurations end SIGNOFF PASS.

## 6. Noise mechanisms

The noise figure is referred to a 50 ohm source at 290 K at every corner. The
source resistor is noiseless in the deck and its 290 K noise is added by
calculation (scripts/noise_report.py), because ngspice-45 puts a resistor given
temp=16.85 at 317 K. The noise mechanisms that the kit's models include and
omit are listed in section 5.2 of the datasheet.

## 7. Files

| Folder | Contents |
|---|---|
| ip/ | bielna_core, bielna_bias, bielna_load, bielna_coil and the top cell bielna |
| model/ | the noise and linearity model (bielna_model.py) and its command bench (model_bench.py) |
| layout/ | the gdstk script of the drawn core |
| tb/ | the benches (tran, noise, sparam, stability), board parts, the gm/ID deck and the crossings configuration |
| scripts/ | noise figure report, gate resistance from the GDS, two-tone runs, sweeps and their netlist builder |
| signoff/ | sign-off configurations, locked limits and the pending list |
| tests/ | pytest tests, their inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | the datasheet, sweep, match, linearity and crossing records, design notes, the review table and the plots |
