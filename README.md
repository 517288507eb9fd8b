# BIELNA

BIELNA is a 915 MHz low-noise amplifier IP on SKY130 for the 902 to 928 MHz
ISM band. It is an inductively degenerated cascode, the first stage of a
sub-GHz receiver, and it drives the on-chip mixer input (200 fF in parallel
with 2 kohm). It runs from 1.62 to 1.98 V over -40 to 85 C and draws 3.2 mA,
set by a current mirror from a 100 uA reference. Two CMOS inputs from the
receiver's logic select its modes: EN low powers it down to a few nA, and
GAIN_LOW high steps the gain down by 12 dB for strong signals. The datasheet
is doc/datasheet.rst.

## 1. Block diagram

The drawn core (bielna_core) holds the input device M1 (180 fingers of
4.11 um at L 0.25 um), the split cascode and the mirror device M3 (six of M1's
fingers, at the centre of its array, with its source on S). The cascode is
M2A (4 fingers of 5 um, always on), M2B (12 fingers, high gain) and M2C (12
fingers, to VDD, low gain), all with their sources on MID. The bias cell
(bielna_bias) holds Rb, the mirror gate bypass, the cascode gate filter, the
power-down shunt and the gate switches with their inverters. The load cell
(bielna_load) holds the tank and 100 pF of supply decoupling.

```
 50R src  Cdc 10p  Lg 20n, Q 30   PAD 47f  R_g 0.71R (from the GDS)
 (290 K) --||------UUU----------+----------/\/\----+ G
          off-chip              |                   |                  +-- RFOUT (mixer node)
                                |                   |   M2A (VCAS) ---+   200 fF || 2 kohm
  IREF 100 uA --+--- Rb 134k ---+                   |   M2B (VGB)  ---+   tank 17n Q 8, 1.35p,
                |                                   M1 --MID--+            de-Q 420R, to VDD
               M3 (source on S), 2p                 |         M2C (VGC) --- VDD
                |                                 Ls 1.6n, Q 8
  EN low: IREF shunted to VSS                       |
  GAIN_LOW: VGB and VGC switched between VCAS and MID, each with 1 pF
  VCAS: 12k from VDD, 2p to VSS
```

## 2. Results

The table below gives the main figures in each mode. The schematic column is
from `signoff sim signoff/bielna.toml BENCH --corner tt_027C_1v80 --schematic`,
with the core as hand-written transistors. The extracted columns are from
`signoff run signoff/bielna.toml`, in which the core is the netlist that Magic
extracts from build/gds/bielna_core.gds, over the four corners of the
specification. R_g is from scripts/gate_resistance.py on the same GDS in every
column. Low-gain rows were run with GAIN_LOW high (`--at gain_low=1`).

| Figure | Schematic, typical | Extracted, typical | Extracted, worst corner | Limit | Bench |
|---|---|---|---|---|---|
| Noise figure at 915 MHz, high gain | 1.37 dB | 1.42 dB | 1.83 dB (ss_085C_1v62) | 3.5 dB | noise |
| Noise figure at 915 MHz, low gain | 4.73 dB | 5.00 dB | 5.98 dB (ss_085C_1v62) | 6.5 dB | noise |
| Voltage gain, available source voltage to mixer node, high gain | 27.3 dB | 26.6 dB | 25.1 dB (ss_085C_1v62) | 16 dB min | noise |
| Gain step, high less low gain | 12.0 dB | 11.8 dB | 11.6 dB (ff_n40C_1v98) | 10 to 14 dB | modes |
| Gain of a -40 dBm tone after power-up | 27.3 dB | 26.6 dB | 25.2 dB (ss_085C_1v62) | 16 dB min | tran |
| S11, worst from 902 to 928 MHz, high gain | -15.7 dB | -16.5 dB | -14.7 dB (ss_085C_1v62) | -8 dB | sparam |
| S11, worst from 902 to 928 MHz, low gain | -12.6 dB | -16.5 dB | -14.5 dB (ss_085C_1v62) | -8 dB | sparam |
| S11, gate coil 5 % and DC block 10 % off | | -13.8 dB | -13.1 dB (ss_085C_1v62) | -8 dB | sparam |
| Rollett K, least from 10 MHz to 10 GHz | 5.16 | 4.93 | 3.28 (ff_n40C_1v98) | 1 min | stability |
| Rollett K, low gain, VDD wire 0.1 to 2 nH | | 10.0 | 6.65 (ff_n40C_1v98) | 1 min | stability |
| Rollett K, port 1 at the pad, both modes | | 1.94 | 1.43 (ss_085C_1v62, high gain) | 1 min | stability_pad |
| abs(Delta), greatest from 10 MHz to 10 GHz | 0.9987 | 0.9994 | 0.9995 (ss_n40C_1v62) | 1 | stability |
| Supply current with reference, high gain | 3.17 mA | 3.17 mA | | 6 mA | tran |
| Supply current with reference, low gain | 3.19 mA | 3.19 mA | | 6 mA | gain_step |
| VDD pin current, EN low | | 0.7 nA | 2.9 nA (ss_085C_1v62) | 1 uA | turn_on |
| Turn-on, EN rising to gain within 1 dB | | 6.0 us | 6.8 us (ff_n40C_1v98) | 20 us | turn_on |
| Gain-step settling to within 1 dB | | 37 ns | 77 ns (ss_n40C_1v62) | 1 us | gain_step |
| Gate resistance from the GDS | 0.71 ohm | 0.71 ohm | 0.87 ohm (res high) | 1.5 ohm | noise |
| Model NF less transistor NF, magnitude | | 0.016 dB | 0.018 dB (ss_085C_1v62) | 0.3 dB | model |
| IIP3 from the model, tones at 914 and 916 MHz | | -2.8 dBm | -6.2 dBm (ff_n40C_1v98) | -12 dBm min | model |

The records in doc/ give the large-signal figures, which `signoff run` does
not judge. Two-tone IIP3 is -3.1 dBm at typical and -6.6 dBm at ff_n40C_1v98
on the schematic (`make linearity`), and -2.8 and -6.2 dBm with the core
extracted (`make linearity-extracted`), at least 5.4 dB above the
specification's -12 dBm. The model's IIP3 lies within 0.1 dB of the extracted
runs at every corner. Input P1dB is -15.3 dBm at typical and -16.7 dBm at
worst in high gain, and -13.7 and -15.9 dBm in low gain. The low-gain figure
misses the architecture's budget of -10 dBm and stays in signoff/pending, with
three recorded attempts in doc/p1db_attempts.rst. Every transistor stays
within the kit's 1.95 V up to -15.0 dBm of input in high gain and -4.0 dBm in
low gain (`make stress`), and every binding row is met at the six crossings of
supply, temperature and passives (`make crossings`).

## 3. Ports

The top cell bielna has the ports below.

| Port | Direction | Description |
|---|---|---|
| RFIN | input | pad, gate side of the off-chip gate coil |
| RFOUT | output | mixer node, AC-coupled inside the mixer |
| IREF | input | sinks the 100 uA reference into the mirror |
| VDD | supply | 1.62 to 1.98 V, through a bond wire of at most 2 nH |
| VSS | ground | substrate and source coil return, downbonded |
| EN | input | 1.8 V CMOS from on-die logic, high for on, low for power-down |
| GAIN_LOW | input | 1.8 V CMOS from on-die logic, high for the low-gain mode |

With EN low the IREF node is shunted to VSS, so the receiver should gate its
reference with the same enable. The benches drive EN and GAIN_LOW from a
source with a 1 ns edge through 1 kohm. VSS is ideal in every bench, as for a die downbonded to a ground paddle. VDD
arrives through 2 nH and 0.2 ohm in every bench, and the rows
s11_supply_wire and rollett_k_supply_wire hold the match and K with 0.1, 1
and 2 nH. A VDD connection of more than 2 nH is outside the design.

## 4. Use

Two commands cover normal use, each from a fresh clone: `make typical` runs
every bench at tt_027C_1v80 and prints the table of rows, and `make test`
runs the tests and signs off every configuration. Both draw the core first.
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
| `make p1db-attempts` | three variants aimed at the low-gain P1dB budget, schematic (doc/p1db_attempts.rst) |
| `make area` | area of every on-chip block, the coils estimated (doc/area.rst) |
| `make crossings` | every bench at the crossings of the ranges (doc/crossings.rst) |
| `make layout-plot` | the core layout picture (doc/bielna_core_layout.png) |
| `make supply-case` | the VDD bond-wire case with the cascode gates on VDD |
| `make model` | the model bench at the four corners, through `signoff sim` |
| `make freq-plots` | NF, gain, S11, K and abs(Delta) against frequency (doc/nf_gain.png, doc/s11.png, doc/stability.png) |
| `make touchstone` | S-parameters and noise parameters of both modes at tt_027C_1v80 and ss_085C_1v62, extracted core (build/touchstone/*.s2p) |
| `make plots` | every datasheet plot: freq-plots, linearity and layout-plot |

CI runs `.ci/run`, which installs what it uses and calls `make typical`,
`make clean`, `make test` and `make all`, then prints signoff/pending. The sweeps, the linearity runs and
the crossings are outside CI, and their records are in doc/.

## 5. Sign-off

`signoff` is the sign-off tool that this project needs. There are two
configurations. signoff/bielna_core.toml judges the drawn core alone: Magic
DRC and the kit's KLayout deck, netgen LVS against ip/bielna_core.spice, and
the noise figure with the core extracted, at every corner. It includes the
locked limits in signoff/bielna_core.limits.toml and ends SIGNOFF PASS.
signoff/bielna.toml judges the whole amplifier with the core extracted and
includes the locked limits in signoff/bielna.limits.toml, with the rows of
both modes beside them. It plants four faults, and each is caught: the de-Q
resistor returned to VSS (row idd_ma), the far-end gate contacts of M1
dropped (row rg_ohm), the cascode gate bypass drawn at 20 fF instead of 2 pF
(row nf_high_gain_typical) and the switched cascode gates swapped at the
core's instance (row gain_step_db). With the bypass fault on a copy, the
model bench put the cascode's share of F - 1 at 0.161 against 0.077 at
ss_085C_1v62. Only a run whose last line is SIGNOFF PASS is signed off. Both
configurations end SIGNOFF PASS.

## 6. Noise mechanisms

The noise figure is referred to a 50 ohm source at 290 K at every corner. The
source resistor is noiseless in the deck and its 290 K noise is added by
calculation (scripts/noise_report.py), because ngspice-45 puts a resistor given
temp=16.85 at 317 K. The noise mechanisms that the kit's models include and
omit are listed in section 6.2 of the datasheet.

## 7. Files

| Folder | Contents |
|---|---|
| ip/ | bielna_core, bielna_bias, bielna_load, bielna_coil and the top cell bielna |
| model/ | the noise and linearity model (bielna_model.py) and its command bench (model_bench.py) |
| layout/ | the gdstk script of the drawn core |
| tb/ | the benches (tran, noise, sparam, stability, stability_pad, modes, turn_on, gain_step), board parts, the gm/ID deck and the crossings configuration |
| scripts/ | noise figure report, gain-step envelope, gate resistance from the GDS, two-tone and stress runs, sweeps and their netlist builder |
| signoff/ | sign-off configurations, locked limits and the pending list |
| tests/ | pytest tests, their inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | the datasheet, sweep, match, linearity and crossing records, design notes, the review table and the plots |
