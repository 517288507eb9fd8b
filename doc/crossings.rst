5. Crossings of the ranges
==========================

Each bench of the amplifier was run once at the crossings of the supply,
temperature and passive ranges that the specification's four corners leave
out: slow and cold at high supply, fast and hot at low supply, fast and cold
with low passives, slow and hot with high passives, and typical at both ends
of the temperature range. The runs are ``make crossings`` (scripts/crossings.py),
which calls ``signoff sim tb/crossings.toml BENCH --corner NAME --samples 0``
for each bench and crossing and keeps each row as signoff judged it against
the specification's limits. Every figure is from ngspice on the netlists that
signoff/bielna.toml simulates. A row held at named corners only is judged at
the crossings too, and a miss there is marked with its corners and binds
nothing. The whole set took 24 minutes.

Table 6 gives every row at every crossing.

.. table:: Table 6. Rows at the crossings

   =================  =======  ========  =======  ================  =============  =====================  ==================================  ==========================
   Crossing           Process  Temp (C)  VDD (V)  Res, cap          Bench          Row                    Worst                               Status
   =================  =======  ========  =======  ================  =============  =====================  ==================================  ==========================
   ss_n40C_1v98       ss       -40       1.98     typical, typical  sparam         s11_db                 -19.7 dB (at most -8)               met
                                                                    sparam         s11_stretch            -19.7 dB (at most -12)              met
                                                                    sparam         s11_supply_wire        -19.63 dB (at most -8)              met
                                                                    sparam         s11_part_tolerance     -15.89 dB (at most -8)              met
                                                                    sparam         s11_low_gain_db        -18.6 dB (at most -8)               met
                                                                    stability      rollett_k              6.259 (at least 1)                  met
                                                                    stability      rollett_delta          0.9995 (at most 1)                  met
                                                                    stability      rollett_k_supply_wire  6.259 (at least 1)                  met
                                                                    stability      rollett_k_low_gain     12.85 (at least 1)                  met
                                                                    noise          nf_db                  1.04 dB (at most 3.5)               met
                                                                    noise          gain_db                27.22 dB (at least 16)              met
                                                                    noise          nf_stretch             1.04 dB (at most 2.5)               met
                                                                    noise          rg_ohm                 0.71 ohm (at most 1.5)              met
                                                                    noise          nf_high_gain_typical   1.04 dB (at most 1.5)               met
                                                                    noise          nf_high_gain_hot       1.04 dB (at most 1.91)              met
                                                                    noise          nf_low_gain_db         4.077 dB (at most 6.5)              met
                                                                    tran           function               27.23 dB (at least 16)              met
                                                                    tran           function_typical       27.23 dB (at least 16)              met
                                                                    tran           idd_ma                 3.219 mA (at most 6)                met
                                                                    modes          gain_step_db           11.81 dB (at least 10, at most 14)  met
                                                                    turn_on        idd_off_ua             0.0003727 uA (at most 1)            met
                                                                    turn_on        turn_on_us             5.834 us (at most 20)               met
                                                                    turn_on        turn_on_tone_error_db  0.01967 dB (at most 0.3)            met
                                                                    gain_step      gain_step_settle_us    0.0404 us (at most 1)               met
                                                                    gain_step      idd_low_gain_ma        3.237 mA (at most 6)                met
                                                                    stability_pad  rollett_k_pad          1.373 (at least 1)                  met
                                                                    model          model_nf_error         0.0147 dB (at most 0.3)             met
                                                                    model          iip3_dbm               -2.79 dBm (at least -12)            met
   ff_085C_1v62       ff       85        1.62     typical, typical  sparam         s11_db                 -13.77 dB (at most -8)              met
                                                                    sparam         s11_stretch            -13.77 dB (at most -12)             met
                                                                    sparam         s11_supply_wire        -13.72 dB (at most -8)              met
                                                                    sparam         s11_part_tolerance     -11.63 dB (at most -8)              met
                                                                    sparam         s11_low_gain_db        -14.96 dB (at most -8)              met
                                                                    stability      rollett_k              3.399 (at least 1)                  met
                                                                    stability      rollett_delta          0.9993 (at most 1)                  met
                                                                    stability      rollett_k_supply_wire  3.399 (at least 1)                  met
                                                                    stability      rollett_k_low_gain     6.843 (at least 1)                  met
                                                                    noise          nf_db                  1.772 dB (at most 3.5)              met
                                                                    noise          gain_db                25.73 dB (at least 16)              met
                                                                    noise          nf_stretch             1.772 dB (at most 2.5)              met
                                                                    noise          rg_ohm                 0.71 ohm (at most 1.5)              met
                                                                    noise          nf_high_gain_typical   1.772 dB (at most 1.5)              missed (tt_027C_1v80 only)
                                                                    noise          nf_high_gain_hot       1.772 dB (at most 1.91)             met
                                                                    noise          nf_low_gain_db         5.765 dB (at most 6.5)              met
                                                                    tran           function               25.71 dB (at least 16)              met
                                                                    tran           function_typical       25.71 dB (at least 16)              met
                                                                    tran           idd_ma                 3.123 mA (at most 6)                met
                                                                    modes          gain_step_db           11.71 dB (at least 10, at most 14)  met
                                                                    turn_on        idd_off_ua             0.02377 uA (at most 1)              met
                                                                    turn_on        turn_on_us             6.173 us (at most 20)               met
                                                                    turn_on        turn_on_tone_error_db  0.03924 dB (at most 0.3)            met
                                                                    gain_step      gain_step_settle_us    0.0339 us (at most 1)               met
                                                                    gain_step      idd_low_gain_ma        3.143 mA (at most 6)                met
                                                                    stability_pad  rollett_k_pad          2.215 (at least 1)                  met
                                                                    model          model_nf_error         0.0169 dB (at most 0.3)             met
                                                                    model          iip3_dbm               -3.893 dBm (at least -12)           met
   ff_n40C_1v98_low   ff       -40       1.98     low, low          sparam         s11_db                 -16.01 dB (at most -8)              met
                                                                    sparam         s11_stretch            -16.01 dB (at most -12)             met
                                                                    sparam         s11_supply_wire        -15.89 dB (at most -8)              met
                                                                    sparam         s11_part_tolerance     -13.19 dB (at most -8)              met
                                                                    sparam         s11_low_gain_db        -17.9 dB (at most -8)               met
                                                                    stability      rollett_k              3.092 (at least 1)                  met
                                                                    stability      rollett_delta          0.9992 (at most 1)                  met
                                                                    stability      rollett_k_supply_wire  3.092 (at least 1)                  met
                                                                    stability      rollett_k_low_gain     5.836 (at least 1)                  met
                                                                    noise          nf_db                  1.005 dB (at most 3.5)              met
                                                                    noise          gain_db                26.42 dB (at least 16)              met
                                                                    noise          nf_stretch             1.005 dB (at most 2.5)              met
                                                                    noise          rg_ohm                 0.5416 ohm (at most 1.5)            met
                                                                    noise          nf_high_gain_typical   1.005 dB (at most 1.5)              met
                                                                    noise          nf_high_gain_hot       1.005 dB (at most 1.91)             met
                                                                    noise          nf_low_gain_db         4.685 dB (at most 6.5)              met
                                                                    tran           function               26.45 dB (at least 16)              met
                                                                    tran           function_typical       26.45 dB (at least 16)              met
                                                                    tran           idd_ma                 3.398 mA (at most 6)                met
                                                                    modes          gain_step_db           12.13 dB (at least 10, at most 14)  met
                                                                    turn_on        idd_off_ua             0.0004365 uA (at most 1)            met
                                                                    turn_on        turn_on_us             5.196 us (at most 20)               met
                                                                    turn_on        turn_on_tone_error_db  0.004303 dB (at most 0.3)           met
                                                                    gain_step      gain_step_settle_us    0.0273 us (at most 1)               met
                                                                    gain_step      idd_low_gain_ma        3.415 mA (at most 6)                met
                                                                    stability_pad  rollett_k_pad          1.706 (at least 1)                  met
                                                                    model          model_nf_error         0.0144 dB (at most 0.3)             met
                                                                    model          iip3_dbm               -5.65 dBm (at least -12)            met
   ss_085C_1v62_high  ss       85        1.62     high, high        sparam         s11_db                 -16.14 dB (at most -8)              met
                                                                    sparam         s11_stretch            -16.14 dB (at most -12)             met
                                                                    sparam         s11_supply_wire        -16.13 dB (at most -8)              met
                                                                    sparam         s11_part_tolerance     -14.21 dB (at most -8)              met
                                                                    sparam         s11_low_gain_db        -14.68 dB (at most -8)              met
                                                                    stability      rollett_k              7.982 (at least 1)                  met
                                                                    stability      rollett_delta          0.9995 (at most 1)                  met
                                                                    stability      rollett_k_supply_wire  7.982 (at least 1)                  met
                                                                    stability      rollett_k_low_gain     16.64 (at least 1)                  met
                                                                    noise          nf_db                  1.835 dB (at most 3.5)              met
                                                                    noise          gain_db                26.67 dB (at least 16)              met
                                                                    noise          nf_stretch             1.835 dB (at most 2.5)              met
                                                                    noise          rg_ohm                 0.8734 ohm (at most 1.5)            met
                                                                    noise          nf_high_gain_typical   1.835 dB (at most 1.5)              missed (tt_027C_1v80 only)
                                                                    noise          nf_high_gain_hot       1.835 dB (at most 1.91)             met
                                                                    noise          nf_low_gain_db         5.776 dB (at most 6.5)              met
                                                                    tran           function               26.6 dB (at least 16)               met
                                                                    tran           function_typical       26.6 dB (at least 16)               met
                                                                    tran           idd_ma                 3.024 mA (at most 6)                met
                                                                    modes          gain_step_db           11.67 dB (at least 10, at most 14)  met
                                                                    turn_on        idd_off_ua             0.002892 uA (at most 1)             met
                                                                    turn_on        turn_on_us             6.73 us (at most 20)                met
                                                                    turn_on        turn_on_tone_error_db  0.09663 dB (at most 0.3)            met
                                                                    gain_step      gain_step_settle_us    0.0601 us (at most 1)               met
                                                                    gain_step      idd_low_gain_ma        3.041 mA (at most 6)                met
                                                                    stability_pad  rollett_k_pad          1.892 (at least 1)                  met
                                                                    model          model_nf_error         0.0173 dB (at most 0.3)             met
                                                                    model          iip3_dbm               -3.509 dBm (at least -12)           met
   tt_n40C_1v80       tt       -40       1.80     typical, typical  sparam         s11_db                 -17.93 dB (at most -8)              met
                                                                    sparam         s11_stretch            -17.93 dB (at most -12)             met
                                                                    sparam         s11_supply_wire        -17.85 dB (at most -8)              met
                                                                    sparam         s11_part_tolerance     -14.57 dB (at most -8)              met
                                                                    sparam         s11_low_gain_db        -18.03 dB (at most -8)              met
                                                                    stability      rollett_k              4.708 (at least 1)                  met
                                                                    stability      rollett_delta          0.9994 (at most 1)                  met
                                                                    stability      rollett_k_supply_wire  4.708 (at least 1)                  met
                                                                    stability      rollett_k_low_gain     9.553 (at least 1)                  met
                                                                    noise          nf_db                  1.04 dB (at most 3.5)               met
                                                                    noise          gain_db                27.12 dB (at least 16)              met
                                                                    noise          nf_stretch             1.04 dB (at most 2.5)               met
                                                                    noise          rg_ohm                 0.71 ohm (at most 1.5)              met
                                                                    noise          nf_high_gain_typical   1.04 dB (at most 1.5)               met
                                                                    noise          nf_high_gain_hot       1.04 dB (at most 1.91)              met
                                                                    noise          nf_low_gain_db         4.239 dB (at most 6.5)              met
                                                                    tran           function               27.12 dB (at least 16)              met
                                                                    tran           function_typical       27.12 dB (at least 16)              met
                                                                    tran           idd_ma                 3.144 mA (at most 6)                met
                                                                    modes          gain_step_db           11.83 dB (at least 10, at most 14)  met
                                                                    turn_on        idd_off_ua             0.0003412 uA (at most 1)            met
                                                                    turn_on        turn_on_us             6.036 us (at most 20)               met
                                                                    turn_on        turn_on_tone_error_db  0.03026 dB (at most 0.3)            met
                                                                    gain_step      gain_step_settle_us    0.0426 us (at most 1)               met
                                                                    gain_step      idd_low_gain_ma        3.162 mA (at most 6)                met
                                                                    stability_pad  rollett_k_pad          1.787 (at least 1)                  met
                                                                    model          model_nf_error         0.0146 dB (at most 0.3)             met
                                                                    model          iip3_dbm               -2.45 dBm (at least -12)            met
   tt_085C_1v80       tt       85        1.80     typical, typical  sparam         s11_db                 -15.4 dB (at most -8)               met
                                                                    sparam         s11_stretch            -15.4 dB (at most -12)              met
                                                                    sparam         s11_supply_wire        -15.36 dB (at most -8)              met
                                                                    sparam         s11_part_tolerance     -13.25 dB (at most -8)              met
                                                                    sparam         s11_low_gain_db        -15.16 dB (at most -8)              met
                                                                    stability      rollett_k              5.171 (at least 1)                  met
                                                                    stability      rollett_delta          0.9994 (at most 1)                  met
                                                                    stability      rollett_k_supply_wire  5.171 (at least 1)                  met
                                                                    stability      rollett_k_low_gain     10.59 (at least 1)                  met
                                                                    noise          nf_db                  1.762 dB (at most 3.5)              met
                                                                    noise          gain_db                26.25 dB (at least 16)              met
                                                                    noise          nf_stretch             1.762 dB (at most 2.5)              met
                                                                    noise          rg_ohm                 0.71 ohm (at most 1.5)              met
                                                                    noise          nf_high_gain_typical   1.762 dB (at most 1.5)              missed (tt_027C_1v80 only)
                                                                    noise          nf_high_gain_hot       1.762 dB (at most 1.91)             met
                                                                    noise          nf_low_gain_db         5.7 dB (at most 6.5)                met
                                                                    tran           function               26.26 dB (at least 16)              met
                                                                    tran           function_typical       26.26 dB (at least 16)              met
                                                                    tran           idd_ma                 3.192 mA (at most 6)                met
                                                                    modes          gain_step_db           11.79 dB (at least 10, at most 14)  met
                                                                    turn_on        idd_off_ua             0.008023 uA (at most 1)             met
                                                                    turn_on        turn_on_us             6.079 us (at most 20)               met
                                                                    turn_on        turn_on_tone_error_db  0.01942 dB (at most 0.3)            met
                                                                    gain_step      gain_step_settle_us    0.035 us (at most 1)                met
                                                                    gain_step      idd_low_gain_ma        3.209 mA (at most 6)                met
                                                                    stability_pad  rollett_k_pad          2.061 (at least 1)                  met
                                                                    model          model_nf_error         0.0171 dB (at most 0.3)             met
                                                                    model          iip3_dbm               -2.817 dBm (at least -12)           met
   =================  =======  ========  =======  ================  =============  =====================  ==================================  ==========================

Every binding row was met at every crossing.
