# BIELNA

BIELNA is a 915 MHz inductively degenerated cascode low-noise amplifier on
SKY130. It is the first stage of a sub-GHz ISM receiver and drives the on-chip
mixer input, 200 fF in parallel with 2 kohm. It runs from 1.62 to 1.98 V over
-40 to 85 C and draws 3.0 mA, set by a current mirror from a 100 uA
reference.

The input device was sized by power-constrained noise optimisation. The drain
current was fixed at 3.0 mA first, and the gate bias, width, source coil and
gate coil of each candidate followed from gm/ID tables of nfet_01v8. The
noise figure of each candidate was then simulated and the valley was taken
inside the IIP3 bound (doc/bias_sweep.rst). The cascode width was swept last
(doc/cascode_sweep.rst).

## 1. Block diagram

```
 50R src   Cdc 10p   Lg 38.5n, Q 30   PAD 47f   Rg 0.72R
 (290 K) --||--------UUU-----------+------------/\/\--+ G
           off-chip                |                  |        +-- RFOUT (mixer node)
                                   |                  |        |   200 fF || 2 kohm
                        IREF --+---+                M1 --- M2 -+   coil 17n Q 8, MIM 1.35p,
                      100 uA   M3  Rb 134k ----------+    |    |   de-Q 420R, to VDD
                               |   (to G)            |  VCAS   |
                             2p to VSS           Ls 0.83n   12k from VDD, 2p to VSS
                                                 Q 8, VSS
```

The core cell (bielna_core) holds M1, M2, M3, Rb, the cascode gate filter and
both bypass capacitors. The load cell (bielna_load) holds the tank and 100 pF of
supply decoupling. The top cell (bielna) adds the source coil, the pad, the
gate resistance estimate and the estimated wires between cells.

## 2. Results

Table 1 gives the figures at the typical corner (tt, 27 C, 1.8 V). Every figure
is from ngspice on the schematic with junction areas and estimated wire loads,
made by `make typical` (`signoff sim` of each bench at tt_027C_1v80). The worst
corner is from `signoff run signoff/bielna.toml` over the four corners of the
specification, also on the schematic. No layout exists yet, so no figure is
extracted.

| Figure | Typical | Worst corner | Limit | Bench |
|---|---|---|---|---|
| Noise figure at 915 MHz | 1.20 dB | 1.50 dB (ss_085C_1v62) | 3.5 dB | noise |
| Voltage gain, available source voltage to mixer node | 31.1 dB | 29.6 dB (ss_085C_1v62) | 16 dB min | noise |
| Gain of a -40 dBm tone after power-up | 31.1 dB | 29.6 dB (ss_085C_1v62) | 16 dB min | tran |
| S11, worst from 902 to 928 MHz | -13.1 dB | -10.4 dB (ss_085C_1v62) | -8 dB | sparam |
| Rollett K, least from 10 MHz to 10 GHz | 3.88 | 2.91 (ff_n40C_1v98) | 1 min | stability |
| abs(Delta), greatest from 10 MHz to 10 GHz | 0.9992 | 0.9993 (ss_n40C_1v62) | 1 | stability |
| Supply current with reference | 3.04 mA | | 6 mA | tran |
| Bias settling after power-up (1 %) | 10.4 us | | | tran |
| Gate resistance estimate | 0.72 ohm | | | noise |

The stretch noise figure (2.5 dB at typical) is met. The stretch S11 of -12 dB
is met at three corners and missed at ss_085C_1v62 (-10.4 dB). The model rows
(model NF error and IIP3) are not built yet. Mismatch of the bias mirror over
30 fixed-seed samples at typical keeps NF within 1.19 to 1.22 dB and gain
within 31.0 to 31.3 dB.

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
(requirements.txt) with pip. ngspice-45, the SKY130 kit under PDK_ROOT and
`signoff` must be on the machine.

| Command | What it does |
|---|---|
| `make typical` | the main job: every bench at tt_027C_1v80, printing the table of rows |
| `make test` | the tests: pytest, then `signoff run` whole on each configuration in signoff/ |
| `make gmid` | gm/ID tables of nfet_01v8 (doc/gmid.rst) |
| `make bias-sweep` | input device sweep at 3.0 mA (doc/bias_sweep.rst) |
| `make cascode-sweep` | cascode width sweep (doc/cascode_sweep.rst) |

CI runs `.ci/run`, which installs what it uses and calls `make all` and
`make test`, then prints signoff/pending.

## 5. Sign-off

`signoff` is the sign-off tool that this project needs. Its configuration is
signoff/bielna.toml, which includes the locked limits in
signoff/bielna.limits.toml. Only a run whose last line is SIGNOFF PASS is
signed off. The run now ends SIGNOFF OPEN, because the items in signoff/pending
are not built yet: the model and its two rows, the drawn core, the datasheet,
the planted faults and the crossing runs.

## 6. Noise mechanisms

The noise figure is referred to a 50 ohm source at 290 K at every corner. The
source resistor is noiseless in the deck and its 290 K noise is added by
calculation (scripts/noise_report.py), because ngspice-45 puts a resistor given
temp=16.85 at 317 K.

The kit's nfet_01v8 (BSIM4, tnoimod = 1, fnoimod = 1, rbodymod = 1) gives
channel thermal noise, flicker noise, the thermal noise of the body resistor
network and of the source and drain resistances. Its gate resistance is zero
(rgatemod = 0), so the top cell carries an estimate, and its gate current noise
is zero because gate tunnelling is off. Induced gate noise has no source of its
own in this model. The coils are fixed series resistances that give their Q at
915 MHz only. The pad capacitance is lossless, and the 100 uA reference is an
ideal bench source with no noise.

## 7. Files

| Folder | Contents |
|---|---|
| ip/ | bielna_core, bielna_load, bielna_coil and the top cell bielna |
| tb/ | the benches (tran, noise, sparam, stability), board parts and the gm/ID deck |
| scripts/ | noise figure report, sweeps and their netlist builder |
| signoff/ | sign-off configuration, locked limits and the pending list |
| tests/ | pytest tests and the attenuator known-answer deck |
| doc/ | sweep records, design notes and the review table |
