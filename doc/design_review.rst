=================================
BIELNA design review findings
=================================

1. Findings
===========

The plan was reviewed before any design work by reviewers who had only the
specification, the plan and the locked limits. A second reading of the plan
later added finding 9. Each finding was worked as a concrete case by hand
calculation, and findings 1 and 9 were also confirmed by simulation.

Table 1 gives each failing case, its severity, the fix now in the design and
what covers it. A run named in the last column is a bench of signoff/bielna.toml
or a make target, on the schematic.

.. table:: Table 1. Review findings

   +---+------------+-----------------------------------+-----------------------------------+-----------------------------------+
   | # | Severity   | Failing case                      | Fix, or reason for none           | Covered by                        |
   +===+============+===================================+===================================+===================================+
   | 1 | serious    | A 50 ohm source given             | The source resistor is noiseless  | tests/test_noise_figure.py runs   |
   |   |            | temp=16.85 is evaluated at 317 K  | (noisy=0) and its 290 K noise is  | tests/cases/attenuator.spice (a   |
   |   |            | by ngspice-45, so an NF taken as  | added in scripts/noise_report.py  | matched 6 dB pad) at -40 and 85 C |
   |   |            | total over source noise reads     | as F = 1 + N_out / (abs(H)^2 4 k  | against F = 1 + (L - 1) T / 290 K |
   |   |            | 0.2 dB low.                       | 290 K 50 ohm).                    |                                   |
   +---+------------+-----------------------------------+-----------------------------------+-----------------------------------+
   | 2 | serious    | A 120 ohm tank and Rb of 20 kohm  | Tank near 240 ohm (17 nH at Q 8,  | The noise bench prints each       |
   |   |            | add 0.10 and 0.026 to F - 1, which| 420 ohm de-Q, 2 kohm), Rb of      | group's term. Recorded at         |
   |   |            | the budget had as 0.02 together.  | 134 kohm. Tank 0.014 and Rb with  | tt_027C_1v80 and ss_085C_1v62 in  |
   |   |            |                                   | mirror 0.007 at typical.          | the design notes. nf_db at every  |
   |   |            |                                   |                                   | corner.                           |
   +---+------------+-----------------------------------+-----------------------------------+-----------------------------------+
   | 3 | serious    | A model without the tank and the  | The model is to carry Rb and the  | Not built. Listed in              |
   |   |            | bias branch reads 0.3 to 0.44 dB  | mirror as a noisy shunt at the    | signoff/pending (model,           |
   |   |            | low against the whole amplifier.  | gate and the output node as a     | model_nf_error).                  |
   |   |            |                                   | noise current.                    |                                   |
   +---+------------+-----------------------------------+-----------------------------------+-----------------------------------+
   | 4 | serious    | A mirror ratio of 30 with one M3  | M1 has 90 fingers of 3.26 um and  | rg_ohm of the noise bench         |
   |   |            | finger leaves M1 with 30 wide     | M3 three of the same. The gate    | (0.72 ohm). The estimate from the |
   |   |            | fingers and Rg of 5 to 12 ohm.    | resistance estimate is 0.72 ohm.  | GDS waits for the drawn core      |
   |   |            |                                   |                                   | (pending core_layout).            |
   +---+------------+-----------------------------------+-----------------------------------+-----------------------------------+
   | 5 | moderate   | A transient that starts from the  | VDD and the reference are ramped, | Rows function_typical, idd_ma and |
   |   |            | operating point hides power-up,   | the DC block is 10 pF, the tone   | function. settle_us is 8.9 to     |
   |   |            | and a 100 pF DC block takes       | starts at 20 us and gain is read  | 12.0 us over the corners.         |
   |   |            | 0.5 million steps to settle.      | over its last 18 periods.         |                                   |
   +---+------------+-----------------------------------+-----------------------------------+-----------------------------------+
   | 6 | moderate   | Fingers contacted at one end pass | Rg is to be computed from the     | Not built. Listed in              |
   |   |            | DRC and LVS while Rg grows four   | drawn fingers and contacts and    | signoff/pending (core_layout,     |
   |   |            | times, because Rg is a fixed      | fed to the extracted runs.        | fault_layout).                    |
   |   |            | resistor.                         |                                   |                                   |
   +---+------------+-----------------------------------+-----------------------------------+-----------------------------------+
   | 7 | moderate   | M3 at VDS = VGS against M1 at     | No replica cascode, because the   | idd_ma of the tran bench at every |
   |   |            | 0.9 V may raise the drain current | supply current stays within 2.94  | corner.                           |
   |   |            | by 15 to 20 %.                    | to 3.10 mA over the corners.      |                                   |
   +---+------------+-----------------------------------+-----------------------------------+-----------------------------------+
   | 8 | correction | A 1.2 pF gate at 0.15 um was      | Wording only. The bias sweep      | None needed.                      |
   |   |            | called weak inversion. It is near | chose L = 0.35 um.                |                                   |
   |   |            | it (gm/ID near 18 S/A).           |                                   |                                   |
   +---+------------+-----------------------------------+-----------------------------------+-----------------------------------+
   | 9 | serious    | With ideal VDD the decoupling can | The cascode gate is fed through   | ``make supply-case`` shows the    |
   |   |            | take any value. Through a 1.5 nH  | 12 kohm with 2 pF to VSS, the     | failing case. Rows s11_supply_wire|
   |   |            | wire and 17.5 pF, tank current    | decoupling is 100 pF, and every   | and rollett_k_supply_wire at 0.1, |
   |   |            | moves the cascode gate and, by    | bench feeds VDD through 2 nH and  | 1 and 2 nH at every corner.       |
   |   |            | Cgd, cancels the input            | 0.2 ohm. At most 2 nH is allowed. |                                   |
   |   |            | resistance. Simulated with the    |                                   |                                   |
   |   |            | gate on VDD: S11 -3.7 dB in band  |                                   |                                   |
   |   |            | and K of 0.50.                    |                                   |                                   |
   +---+------------+-----------------------------------+-----------------------------------+-----------------------------------+
