=============================
BIELNA design review table
=============================

1. Findings
===========

Each finding below is a failing case worked against the architecture of
BIELNA, by hand calculation or by simulation, with the fix now in the design.
Findings 1 to 9 were found before the first circuit, 10 to 14 by simulating
the first circuit at the corners with the off-chip parts at tolerance and by
reading its files, 15 to 17 against the architecture of the drawn core, 18
to 24 on the signed-off amplifier, and 25 to 29 against the architecture of
the two modes. Findings 21, 22, 26 and 27 are covered in the next step, which
draws the bias and load cells and puts ESD at the pad. Findings 30 to 34 were
found on the drawn amplifier with both modes and the pad diodes, and 35 to 39
by hand calculation against the plan of the differential version with its
integrated gate coil, which covers them with its own rows. Finding 40
concerns the documents alone.

Table 8 gives each failing case, its severity, the fix or the reason for
none, and the test or run that covers it. A run named in the last column is
a row of signoff/bielna.toml or signoff/bielna_core.toml, with the drawn core
extracted, or a make target whose record is in doc/.

.. table:: Table 8. Design review findings

   +------+------------+--------------------------------------+--------------------------------------+--------------------------------------+
   | #    | Severity   | Failing case                         | Fix, or reason for none              | Covered by                           |
   +======+============+======================================+======================================+======================================+
   | 1    | serious    | A 50 ohm source given temp=16.85 is  | The source resistor is noiseless     | tests/test_noise_figure.py runs      |
   |      |            | evaluated at 317 K by ngspice-45, so | (noisy=0) and its 290 K noise is     | tests/cases/attenuator.spice (a      |
   |      |            | an NF taken as total over source     | added in scripts/noise_report.py as  | matched 6 dB pad) at -40 and 85 C    |
   |      |            | noise reads 0.2 dB low.              | F = 1 + N_out / (abs(H)^2 4 k 290 K  | against F = 1 + (L - 1) T / 290 K.   |
   |      |            |                                      | 50 ohm).                             |                                      |
   +------+------------+--------------------------------------+--------------------------------------+--------------------------------------+
   | 2    | serious    | A 120 ohm tank and Rb of 20 kohm add | Tank near 240 ohm (17 nH at Q 8, 420 | The noise bench prints each group's  |
   |      |            | 0.10 and 0.026 to F - 1, which the   | ohm de-Q, 2 kohm) and Rb of 134      | term. Table 7 of the design notes at |
   |      |            | budget had as 0.02 together.         | kohm. Tank 0.036 and Rb with mirror  | tt_027C_1v80 and ss_085C_1v62. nf_db |
   |      |            |                                      | 0.006 at typical, extracted.         | at every corner.                     |
   +------+------------+--------------------------------------+--------------------------------------+--------------------------------------+
   | 3    | serious    | A model without the tank and the     | The model carries Rb and the mirror  | Row model_nf_error at every corner,  |
   |      |            | bias branch reads 0.3 to 0.44 dB low | as a noisy shunt at the gate and the | extracted core. tests/test_model.py: |
   |      |            | against the whole amplifier.         | output node as a noise current at    | only the tank noisy, against its     |
   |      |            |                                      | the corner temperature. It reads     | closed form.                         |
   |      |            |                                      | 0.016 to 0.020 dB low.               |                                      |
   +------+------------+--------------------------------------+--------------------------------------+--------------------------------------+
   | 4    | serious    | A mirror ratio of 30 with one M3     | M1 has 180 fingers of 4.11 um and M3 | rg_ohm row of the noise bench at     |
   |      |            | finger leaves M1 with 30 wide        | six of the same. R_g from the GDS is | every corner, from the drawn GDS.    |
   |      |            | fingers and R_g of 5 to 12 ohm.      | 0.71 ohm at typical.                 |                                      |
   +------+------------+--------------------------------------+--------------------------------------+--------------------------------------+
   | 5    | moderate   | A transient that starts from the     | VDD and the reference are ramped,    | Rows function_typical, idd_ma and    |
   |      |            | operating point hides power-up, and  | the DC block is 10 pF, the tone      | function, extracted core.            |
   |      |            | a 100 pF DC block takes 0.5 million  | starts at 20 us and gain is read     |                                      |
   |      |            | steps to settle.                     | over its last 18 periods.            |                                      |
   +------+------------+--------------------------------------+--------------------------------------+--------------------------------------+
   | 6    | moderate   | Fingers contacted at one end pass    | R_g is computed from the drawn       | Row rg_ohm and the fault             |
   |      |            | DRC and LVS while R_g grows four     | fingers, contacts and gate bus by    | drop_far_gate_contacts (caught at    |
   |      |            | times, because R_g is a fixed        | scripts/gate_resistance.py and fed   | 1.72 to 2.52 ohm).                   |
   |      |            | resistor.                            | to every run.                        |                                      |
   +------+------------+--------------------------------------+--------------------------------------+--------------------------------------+
   | 7    | moderate   | M3 at VDS = VGS against M1 at 0.9 V  | No replica cascode, because the      | idd_ma of the tran bench, and the    |
   |      |            | may raise the drain current by 15 to | supply current stays near 3.2 mA.    | crossings record                     |
   |      |            | 20 %.                                |                                      | (doc/crossings.rst).                 |
   +------+------------+--------------------------------------+--------------------------------------+--------------------------------------+
   | 8    | correction | A 1.2 pF gate at 0.15 um was called  | Wording only. The bias sweep chose L | None needed.                         |
   |      |            | weak inversion. It is near it (gm/ID | = 0.25 um at gm/ID = 17 S/A.         |                                      |
   |      |            | near 18 S/A).                        |                                      |                                      |
   +------+------------+--------------------------------------+--------------------------------------+--------------------------------------+
   | 9    | serious    | Through a 1.5 nH VDD wire and 17.5   | The cascode gate is fed through 12   | make supply-case shows the failing   |
   |      |            | pF, tank current moves the cascode   | kohm with 2 pF to VSS, the           | case. Rows s11_supply_wire and       |
   |      |            | gate and, by Cgd, cancels the input  | decoupling is 100 pF, and every      | rollett_k_supply_wire at 0.1, 1 and  |
   |      |            | resistance. With the gate on VDD:    | bench feeds VDD through 2 nH and 0.2 | 2 nH at every corner.                |
   |      |            | S11 -3.7 dB in band and K of 0.50.   | ohm. At most 2 nH is allowed.        |                                      |
   +------+------------+--------------------------------------+--------------------------------------+--------------------------------------+
   | 10   | serious    | Two-tone IIP3 of the first circuit   | Input device on the noise-and-power  | make linearity and make linearity-   |
   |      |            | was -7.1 dBm at tt_027C_1v80 and     | match (Re Yopt 18 mS, Cgg 1.30 pF),  | extracted at the four corners and    |
   |      |            | -10.4 dBm at ff_n40C_1v98, 1.6 dB    | chosen from two-tone runs at every   | six crossings (Tables 5 and 10):     |
   |      |            | above the specification's -12 dBm,   | corner with 3 dB above -12 dBm.      | least IIP3 -5.8 and -5.6 dBm. Row    |
   |      |            | with the input device at the NF      | Cascode kept above 50 mV of          | iip3_dbm from the model, -5.2 dBm at |
   |      |            | valley (Cgg 0.69 pF).                | overdrive when fast and cold.        | worst.                               |
   +------+------------+--------------------------------------+--------------------------------------+--------------------------------------+
   | 11   | serious    | S11 of the first circuit at          | Gate and source coils centred on the | Row s11_part_tolerance (gate coil 5  |
   |      |            | ss_085C_1v62 was -8.18 dB with the   | extracted core over the corners with | % and DC block 10 % off either way)  |
   |      |            | gate coil 5 % low and -7.43 dB with  | the parts at tolerance (make match-  | at every corner.                     |
   |      |            | the DC block also at 0.8 times. Its  | centre). Worst case -13.4 dB.        |                                      |
   |      |            | valley sat at 921 MHz at tt and 934  |                                      |                                      |
   |      |            | MHz at ss_085C_1v62.                 |                                      |                                      |
   +------+------------+--------------------------------------+--------------------------------------+--------------------------------------+
   | 12   | moderate   | At ff_n40C_1v98 the first circuit's  | The cascode sweep keeps at least 50  | make cascode-sweep (Table 4), make   |
   |      |            | cascode sat at 2 mV of overdrive,    | mV of overdrive and -9 dBm of IIP3   | linearity.                           |
   |      |            | which tracked the IIP3 loss there.   | at ff_n40C_1v98. 16 fingers of 5 um, |                                      |
   |      |            |                                      | 59 mV.                               |                                      |
   +------+------------+--------------------------------------+--------------------------------------+--------------------------------------+
   | 13   | note       | abs(Delta) reaches 0.9992 at 10 GHz  | None, it is inherent. It reads       | Row rollett_delta at every corner,   |
   |      |            | at every corner, because both ports  | 0.9995 at most on the extracted      | extracted core.                      |
   |      |            | see nearly lossless reactances at    | core.                                |                                      |
   |      |            | the sweep's ends.                    |                                      |                                      |
   +------+------------+--------------------------------------+--------------------------------------+--------------------------------------+
   | 14   | style      | The README claimed the full ranges   | Every figure names its run, the      | Reading of the files.                |
   |      |            | before the crossings had run,        | crossings are recorded, comments are |                                      |
   |      |            | mismatch figures named no run,       | mostly labels, every record is       |                                      |
   |      |            | comments were mostly sentences,      | rewritten by its make target, and    |                                      |
   |      |            | records were not what their          | tables are numbered 1 to 9 across    |                                      |
   |      |            | generator writes, and four tables    | doc/.                                |                                      |
   |      |            | were each numbered 1.                |                                      |                                      |
   +------+------------+--------------------------------------+--------------------------------------+--------------------------------------+
   | 15   | serious    | One licon per finger end costs 145   | Two licons and two mcons per finger  | tests/test_gate_resistance.py, row   |
   |      |            | ohm at typical and 214 ohm with res  | end. R_g is computed with each       | rg_ohm at every corner, fault        |
   |      |            | high, so 120 fingers give R_g of     | corner's rp1, rcp1, rcl1 and metal   | drop_far_gate_contacts.              |
   |      |            | 1.05 and 1.38 ohm before any fault,  | sheet values: 0.54 to 0.87 ohm.      |                                      |
   |      |            | too close to a 1.5 ohm row.          |                                      |                                      |
   +------+------------+--------------------------------------+--------------------------------------+--------------------------------------+
   | 16   | moderate   | M3's strips cannot share diffusion   | M3's source is on S, with six        | Netgen LVS in                        |
   |      |            | with M1's while M3's source is on    | fingers, so its outer strips are     | signoff/bielna_core.toml (3 devices  |
   |      |            | VSS, and a poly finger between them  | M1's source strips. Row ends carry   | match), idd_ma.                      |
   |      |            | is an extra transistor. The source   | poly-only dummies.                   |                                      |
   |      |            | coil's DC drop also cuts the drain   |                                      |                                      |
   |      |            | current by about 4 %.                |                                      |                                      |
   +------+------------+--------------------------------------+--------------------------------------+--------------------------------------+
   | 17   | minor      | The tank line of the noise budget    | The line is 0.065 at typical and     | Table 7 of the design notes, from    |
   |      |            | was 0.04, but the tank alone is      | 0.10 at ss_085C_1v62, and the NF     | the noise bench's group terms at     |
   |      |            | 0.050 at typical and 0.086 at        | budget 1.6 and 2.1 dB. Extracted:    | both corners.                        |
   |      |            | ss_085C_1v62.                        | 0.045 and 0.067, NF 1.40 and 1.81    |                                      |
   |      |            |                                      | dB.                                  |                                      |
   +------+------------+--------------------------------------+--------------------------------------+--------------------------------------+
   | 18   | moderate   | On a fresh clone make typical and    | Both targets depend on make layout.  | .ci/run runs make typical in a fresh |
   |      |            | make test stopped at once, because   |                                      | clone, then make clean and make      |
   |      |            | neither depended on the drawn core   |                                      | test, with an empty HOME.            |
   |      |            | and its gate resistance.             |                                      |                                      |
   +------+------------+--------------------------------------+--------------------------------------+--------------------------------------+
   | 19   | moderate   | The model's tone runs held MID, so   | The tone runs include the cascode.   | Row iip3_dbm at every corner.        |
   |      |            | its IIP3 missed the cascode stage    | Holding D still read 2.5 dB high, so | Datasheet section 7 compares the     |
   |      |            | and read 1.2 to 1.5 dB high at       | IIP3 is a Volterra series of the     | model with the extracted two-tone    |
   |      |            | ff_n40C_1v98.                        | input devices and cascode with G, S  | record at every corner: within 0.1   |
   |      |            |                                      | and D swinging (design notes 2.21).  | dB of it before the pad diodes (-2.8 |
   |      |            |                                      |                                      | to -6.2 dBm).                        |
   +------+------------+--------------------------------------+--------------------------------------+--------------------------------------+
   | 20   | moderate   | model_nf_error compares block fits   | The datasheet says what the          | Datasheet section 6.1.               |
   |      |            | made from the same netlist and       | agreement shows and what it does     |                                      |
   |      |            | models as the transistor run, so it  | not.                                 |                                      |
   |      |            | checks the cascade, not the kit's    |                                      |                                      |
   |      |            | models.                              |                                      |                                      |
   +------+------------+--------------------------------------+--------------------------------------+--------------------------------------+
   | 21   | serious    | The core's 2,031 um2 was the only    | The bias, load and pad diode cells   | signoff/bielna_bias.toml,            |
   |      |            | area given. The MIM capacitors alone | are drawn, each with its own         | bielna_load.toml and bielna_esd.toml |
   |      |            | are about 52,900 um2 and the coils   | configuration, and every on-chip     | end SIGNOFF PASS (run G). Datasheet  |
   |      |            | are not sized.                       | block has an area, with the coils as | Table 13 and doc/area.rst (make      |
   |      |            |                                      | estimates.                           | area): 374,000 um2 in all, of which  |
   |      |            |                                      |                                      | the coils are 350,000 um2.           |
   +------+------------+--------------------------------------+--------------------------------------+--------------------------------------+
   | 22   | serious    | RFIN reaches M1's thin-oxide gate    | A diode pair at the pad (4 x 8 um to | Rows s11_supply_wire,                |
   |      |            | with no ESD device.                  | VSS, 6 x 8 um to VESD), the upper    | s11_part_tolerance,                  |
   |      |            |                                      | diode to the pad ring's ESD rail,    | rollett_k_supply_wire and            |
   |      |            |                                      | and both coils centred again.        | rollett_k_pad with the diodes at     |
   |      |            |                                      |                                      | every corner in both modes, and the  |
   |      |            |                                      |                                      | noise bench with the diodes (run A). |
   |      |            |                                      |                                      | NF cost 0.013 to 0.034 dB in high    |
   |      |            |                                      |                                      | gain.                                |
   +------+------------+--------------------------------------+--------------------------------------+--------------------------------------+
   | 23   | note       | K of the chip alone, port 1 at the   | An own row holds K above 1 with port | Row rollett_k_pad at every corner in |
   |      |            | pad, was 1.78 at 8.9 GHz at          | 1 at the pad in both modes.          | both modes: least 1.19 at            |
   |      |            | ff_n40C_1v98.                        |                                      | ss_085C_1v62, high gain, with the    |
   |      |            |                                      |                                      | pad diodes (run A).                  |
   +------+------------+--------------------------------------+--------------------------------------+--------------------------------------+
   | 24   | minor      | Two-tone levels analysed from 100 ns | Every two-tone and compression level | Records of make linearity and make   |
   |      |            | read IIP3 0.15 to 0.36 dB low.       | settles for 6 us on the schematic    | linearity-extracted.                 |
   |      |            |                                      | and 200 ns on the extracted core     |                                      |
   |      |            |                                      | before its window.                   |                                      |
   +------+------------+--------------------------------------+--------------------------------------+--------------------------------------+
   | 25   | serious    | When the split cascode sends three   | Budget 6.5 dB, with partition noise  | Row nf_low_gain_db at every corner:  |
   |      |            | quarters of the signal current to    | named as the main term.              | 5.34 dB at tt and 6.41 dB at         |
   |      |            | VDD, the low-gain NF is 4.9 dB at tt |                                      | ss_085C_1v62, extracted (run A).     |
   |      |            | and 5.9 dB at ss_085C_1v62, over a 5 |                                      |                                      |
   |      |            | dB budget, because the cascode's     |                                      |                                      |
   |      |            | partition noise and the output node  |                                      |                                      |
   |      |            | are not cut with the signal.         |                                      |                                      |
   +------+------------+--------------------------------------+--------------------------------------+--------------------------------------+
   | 26   | serious    | An ESD diode from RFIN to VDD        | The upper diode goes to the ESD rail | rollett_k_supply_wire with VDD and   |
   |      |            | couples the input to the VDD wire,   | VESD with its own wire in the        | VESD wires of 0.1 to 2 nH in both    |
   |      |            | and K at ff_n40C_1v98 fell to 1.36   | benches.                             | modes: least 2.96 (ff_n40C_1v98,     |
   |      |            | with 75 fF there.                    |                                      | high gain). rollett_k_pad: least     |
   |      |            |                                      |                                      | 1.19 (ss_085C_1v62, high gain), run  |
   |      |            |                                      |                                      | A.                                   |
   +------+------------+--------------------------------------+--------------------------------------+--------------------------------------+
   | 27   | moderate   | 150 fF at the pad lowers Re Zin from | Both coils are centred again by make | s11_part_tolerance at every corner   |
   |      |            | about 46 to 39 ohm, which the gate   | match-centre (20 nH and 1.8 nH), and | in both modes with the diodes: worst |
   |      |            | coil alone cannot restore.           | the diodes were cut to 104 fF with   | -13.2 dB (run A). doc/match.rst.     |
   |      |            |                                      | wiring at ss_085C_1v62.              |                                      |
   +------+------------+--------------------------------------+--------------------------------------+--------------------------------------+
   | 28   | serious    | A turn-on row read from a tone held  | Turn-on is read from M1's gate       | Rows turn_on_us (5.1 to 6.7 us) and  |
   |      |            | through 20 us takes 0.4 to 1.2       | voltage with the tone off, against   | turn_on_tone_error_db (at most 0.18  |
   |      |            | million steps a corner on the        | the band of gate voltage that keeps  | dB) at every corner, extracted (run  |
   |      |            | extracted core.                      | the .ac gain within 1 dB, and a 40   | A). The turn_on bench took 20 to 26  |
   |      |            |                                      | ns tone at that time checks the      | s a corner in the run before the pad |
   |      |            |                                      | band.                                | diodes.                              |
   +------+------------+--------------------------------------+--------------------------------------+--------------------------------------+
   | 29   | moderate   | With the off cascode gate at VSS,    | The off gate goes to MID, and a      | make stress (doc/stress.rst) and the |
   |      |            | M2B in low gain sees 2.55 V from     | stress record gives every device's   | datasheet's largest safe input:      |
   |      |            | gate to drain at ff_n40C_1v98 with   | largest terminal voltage against     | -14.5 dBm in high gain (M2A and M2B  |
   |      |            | -10 dBm in.                          | input level.                         | drain-source), and in low gain at    |
   |      |            |                                      |                                      | least -5.0 dBm, -1.0 dBm at          |
   |      |            |                                      |                                      | ss_085C_1v62 (M2B gate-drain). Three |
   |      |            |                                      |                                      | low-gain runs stopped at -2.5 dBm    |
   |      |            |                                      |                                      | (signoff/pending).                   |
   +------+------------+--------------------------------------+--------------------------------------+--------------------------------------+
   | 30   | moderate   | Every coil model kept Q 8 at every   | Each on-chip coil's series           | The rows of every configuration at   |
   |      |            | corner, but Q 8 on met5 holds only   | resistance scales with the corner's  | every corner (run A). High-gain NF   |
   |      |            | at typical sheet resistance and 27   | met5 sheet resistance and follows    | at ss_085C_1v62 1.90 dB, low gain    |
   |      |            | C. At 35.8 mohm per square and 85 C  | the kit's met5 temperature           | 6.41 dB. ss_085C_1v62_rhigh in make  |
   |      |            | the tank coil reaches about Q 5.3.   | coefficients. The drawn gate coil    | coil-sweep (doc/coil_sweep.rst).     |
   |      |            |                                      | takes each metal's and via's sheet   |                                      |
   |      |            |                                      | resistance and coefficients. The     |                                      |
   |      |            |                                      | off-chip gate coil keeps Q 30.       |                                      |
   +------+------------+--------------------------------------+--------------------------------------+--------------------------------------+
   | 31   | serious    | The load cell's decoupling held 1.98 | Two cap_mim_m3_1 plates with two     | Row gain_db of                       |
   |      |            | V across thin gate oxide at          | cap_mim_m3_2 plates stacked above    | signoff/bielna_load.toml and         |
   |      |            | ff_n40C_1v98 (rated 1.95 V) and      | them, 52 pF at typical in 14,880     | rollett_k_supply_wire of             |
   |      |            | extracted as 1,115 BSIM4 instances,  | um2, extracted as six devices        | signoff/bielna.toml at every corner, |
   |      |            | so one extracted gain-step run took  | (design notes 2.33). Half the        | run A. .ci/run on a clean clone: 12  |
   |      |            | 993 s and CI 53 minutes.             | decoupling raised the low-gain NF at | minutes 12 seconds.                  |
   |      |            |                                      | ss_085C_1v62 from 6.23 to 6.41 dB,   |                                      |
   |      |            |                                      | within its 6.5 dB row.               |                                      |
   +------+------------+--------------------------------------+--------------------------------------+--------------------------------------+
   | 32   | moderate   | The pad cell's VSS and VESD left on  | Each rail leaves on three sides on   | DRC, LVS and row esd_cap_ff of       |
   |      |            | 1.1 um of met1, VESD through one 4   | met1 to met4 with via arrays, 40.6   | signoff/bielna_esd.toml at every     |
   |      |            | um strap, and the n+ diode had no    | um of edge per layer. The VESD       | corner: 92.0 fF at typical and 106.0 |
   |      |            | n-well ring to collect the electrons | n-well surrounds the n+ diode's      | fF at worst, against 150 fF (run G). |
   |      |            | it injects 2.1 um from the VESD      | p-tap ring as its guard ring. A 50   |                                      |
   |      |            | well.                                | um keep-out from the core is in      |                                      |
   |      |            |                                      | design notes 2.34.                   |                                      |
   +------+------------+--------------------------------------+--------------------------------------+--------------------------------------+
   | 33   | minor      | The Touchstone files used version-2  | Each case is written as NAME.ts in   | tests/test_touchstone.py and make    |
   |      |            | keywords under .s2p names, so a      | Touchstone 2.0 and as NAME.s2p, a    | touchstone (run J).                  |
   |      |            | version-1 reader took port 2 as 50   | Touchstone 1.0 copy renormalised to  |                                      |
   |      |            | ohm instead of 2 kohm.               | 50 ohm at both ports.                |                                      |
   +------+------------+--------------------------------------+--------------------------------------+--------------------------------------+
   | 34   | note       | Low-gain P1dB is -16.1 dBm at        | None in this design. The three       | signoff/pending,                     |
   |      |            | ff_n40C_1v98 against the -10 dBm     | recorded attempts stand, and an      | doc/p1db_attempts.rst and design     |
   |      |            | budget, because M1's gate swings     | input attenuator is the next         | notes 2.26.                          |
   |      |            | below threshold for part of each     | architecture if a receiver needs it. |                                      |
   |      |            | cycle, which a cascode gain step     |                                      |                                      |
   |      |            | cannot reach.                        |                                      |                                      |
   +------+------------+--------------------------------------+--------------------------------------+--------------------------------------+
   | 35   | serious    | A gate coil chosen by Q alone: with  | make coil-sweep chooses the coil by  | make coil-sweep                      |
   |      |            | 1.5 to 1.8 pF per side to its        | NF at ss_085C_1v62_rhigh with its    | (doc/coil_sweep.rst): 2.30 dB at     |
   |      |            | shield, NF of one half is 2.51 to    | capacitance, M1, Cex and the source  | typical and 3.29 dB at               |
   |      |            | 2.63 dB at typical and 3.5 to 3.8 dB | coil re-centred at each point. Each  | ss_085C_1v62_rhigh on one half. Rows |
   |      |            | at the hot res-high corner, with 1.9 | side is a ladder of three sections.  | nf_diff_typical and nf_diff_db of    |
   |      |            | to 2.4 dB less gain.                 | The chosen coil is 9 turns of 10 um  | signoff/bielna_diff.toml: 2.40 dB at |
   |      |            |                                      | at 6 um on met5 with met4 strapped,  | typical and 3.47 dB at               |
   |      |            |                                      | over a poly shield.                  | ss_085C_1v62_rhigh, extracted (run   |
   |      |            |                                      |                                      | L).                                  |
   +------+------------+--------------------------------------+--------------------------------------+--------------------------------------+
   | 36   | serious    | The low-gain budget of 6.5 dB fails  | The differential version's low-gain  | Row nf_diff_low_gain_db of           |
   |      |            | for the differential version: the    | budget is 7.5 dB, with partition     | signoff/bielna_diff.toml: 7.30 dB at |
   |      |            | coil's loss at res high and 85 C     | noise the first term to cut. The     | ss_085C_1v62_rhigh, extracted (run   |
   |      |            | takes it to 6.5 dB, and 1 pF per     | single-ended row stays at 6.5 dB.    | L), with 1.2 nH source coils and a   |
   |      |            | side to 7.3 to 7.5 dB.               |                                      | MIM across the pads (design notes    |
   |      |            |                                      |                                      | 2.42).                               |
   +------+------------+--------------------------------------+--------------------------------------+--------------------------------------+
   | 37   | moderate   | The gain-step bench took 993 s a     | Each mode holds 350 ns (design notes | .ci/run on a clean clone: 12 minutes |
   |      |            | corner on 1,371 extracted instances  | 2.35), and the decoupling is six     | 12 seconds, with                     |
   |      |            | while the gain settled in 33 to 80   | devices (row 31). The differential   | signoff/bielna_diff.toml about 8     |
   |      |            | ns inside a 2.6 us window, so two    | version's transient rows run with    | minutes of it, and rows              |
   |      |            | halves at five corners would take CI | the wires at 0.1 and 2 nH, and the   | function_diff and gain_step_diff_db  |
   |      |            | to 48 to 70 minutes.                 | configurations run side by side.     | (run L).                             |
   +------+------------+--------------------------------------+--------------------------------------+--------------------------------------+
   | 38   | moderate   | With a shared IREF, M1 at 168        | 2.75 mA a half from a shared IREF,   | Row idd_diff_ma: 5.39 mA at typical  |
   |      |            | fingers needs M3 at 3 fingers. M3 at | with M1 at 220 fingers and M3 at 4,  | (run L). Rows id_m1_ma and           |
   |      |            | 2 gives 4.2 mA a half and at 4 gives | as in make coil-sweep.               | mirror_ratio of                      |
   |      |            | 2.1 mA.                              |                                      | signoff/bielna_core_diff.toml on the |
   |      |            |                                      |                                      | drawn half core.                     |
   +------+------------+--------------------------------------+--------------------------------------+--------------------------------------+
   | 39   | minor      | The fifth corner had the name of a   | The fifth corner is                  | The five corners of                  |
   |      |            | locked corner with other res and cap | ss_085C_1v62_rhigh.                  | signoff/bielna_diff.toml and make    |
   |      |            | settings, so one would overwrite the |                                      | coil-sweep.                          |
   |      |            | other's runs.                        |                                      |                                      |
   +------+------------+--------------------------------------+--------------------------------------+--------------------------------------+
   | 40   | moderate   | K assumed ideal VSS and,             | Datasheet sections 3, 14, 15 state   | No row or run.                       |
   |      |            | differentially, mixers on VDD. 0.1   | it.                                  |                                      |
   |      |            | nH on VSS, or mixers on VSS with 2   |                                      |                                      |
   |      |            | nH there, was seen to take K below   |                                      |                                      |
   |      |            | 1.                                   |                                      |                                      |
   +------+------------+--------------------------------------+--------------------------------------+--------------------------------------+
