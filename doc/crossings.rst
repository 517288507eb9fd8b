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
signoff/bielna.toml simulates. The whole set took 2 minutes.

Table 6 gives every row at every crossing.

.. table:: Table 6. Rows at the crossings

   =================  =======  ========  =======  ================  =========  =====================  =========================  ======
   Crossing           Process  Temp (C)  VDD (V)  Res, cap          Bench      Row                    Worst                      Status
   =================  =======  ========  =======  ================  =========  =====================  =========================  ======
   ss_n40C_1v98       ss       -40       1.98     typical, typical  sparam     s11_db                 -21.56 dB (at most -8)     met
                                                                    sparam     s11_stretch            -21.56 dB (at most -12)    met
                                                                    sparam     s11_supply_wire        -21.48 dB (at most -8)     met
                                                                    sparam     s11_part_tolerance     -16.98 dB (at most -8)     met
                                                                    stability  rollett_k              6.623 (at least 1)         met
                                                                    stability  rollett_delta          0.9995 (at most 1)         met
                                                                    stability  rollett_k_supply_wire  6.623 (at least 1)         met
                                                                    noise      nf_db                  1.029 dB (at most 3.5)     met
                                                                    noise      gain_db                27.22 dB (at least 16)     met
                                                                    noise      nf_stretch             1.029 dB (at most 2.5)     met
                                                                    noise      rg_ohm                 0.71 ohm (at most 1.5)     met
                                                                    tran       function               27.24 dB (at least 16)     met
                                                                    tran       function_typical       27.24 dB (at least 16)     met
                                                                    tran       idd_ma                 3.219 mA (at most 6)       met
                                                                    model      model_nf_error         0.0163 dB (at most 0.3)    met
                                                                    model      iip3_dbm               -4.472 dBm (at least -12)  met
   ff_085C_1v62       ff       85        1.62     typical, typical  sparam     s11_db                 -14.35 dB (at most -8)     met
                                                                    sparam     s11_stretch            -14.35 dB (at most -12)    met
                                                                    sparam     s11_supply_wire        -14.3 dB (at most -8)      met
                                                                    sparam     s11_part_tolerance     -12.05 dB (at most -8)     met
                                                                    stability  rollett_k              3.542 (at least 1)         met
                                                                    stability  rollett_delta          0.9993 (at most 1)         met
                                                                    stability  rollett_k_supply_wire  3.542 (at least 1)         met
                                                                    noise      nf_db                  1.75 dB (at most 3.5)      met
                                                                    noise      gain_db                25.79 dB (at least 16)     met
                                                                    noise      nf_stretch             1.75 dB (at most 2.5)      met
                                                                    noise      rg_ohm                 0.71 ohm (at most 1.5)     met
                                                                    tran       function               25.78 dB (at least 16)     met
                                                                    tran       function_typical       25.78 dB (at least 16)     met
                                                                    tran       idd_ma                 3.123 mA (at most 6)       met
                                                                    model      model_nf_error         0.0187 dB (at most 0.3)    met
                                                                    model      iip3_dbm               -4.716 dBm (at least -12)  met
   ff_n40C_1v98_low   ff       -40       1.98     low, low          sparam     s11_db                 -17.32 dB (at most -8)     met
                                                                    sparam     s11_stretch            -17.32 dB (at most -12)    met
                                                                    sparam     s11_supply_wire        -17.18 dB (at most -8)     met
                                                                    sparam     s11_part_tolerance     -14.09 dB (at most -8)     met
                                                                    stability  rollett_k              3.281 (at least 1)         met
                                                                    stability  rollett_delta          0.9993 (at most 1)         met
                                                                    stability  rollett_k_supply_wire  3.281 (at least 1)         met
                                                                    noise      nf_db                  0.9972 dB (at most 3.5)    met
                                                                    noise      gain_db                26.38 dB (at least 16)     met
                                                                    noise      nf_stretch             0.9972 dB (at most 2.5)    met
                                                                    noise      rg_ohm                 0.5416 ohm (at most 1.5)   met
                                                                    tran       function               26.41 dB (at least 16)     met
                                                                    tran       function_typical       26.41 dB (at least 16)     met
                                                                    tran       idd_ma                 3.397 mA (at most 6)       met
                                                                    model      model_nf_error         0.016 dB (at most 0.3)     met
                                                                    model      iip3_dbm               -4.608 dBm (at least -12)  met
   ss_085C_1v62_high  ss       85        1.62     high, high        sparam     s11_db                 -16.91 dB (at most -8)     met
                                                                    sparam     s11_stretch            -16.91 dB (at most -12)    met
                                                                    sparam     s11_supply_wire        -16.91 dB (at most -8)     met
                                                                    sparam     s11_part_tolerance     -14.6 dB (at most -8)      met
                                                                    stability  rollett_k              7.342 (at least 1)         met
                                                                    stability  rollett_delta          0.9995 (at most 1)         met
                                                                    stability  rollett_k_supply_wire  7.34 (at least 1)          met
                                                                    noise      nf_db                  1.81 dB (at most 3.5)      met
                                                                    noise      gain_db                26.71 dB (at least 16)     met
                                                                    noise      nf_stretch             1.81 dB (at most 2.5)      met
                                                                    noise      rg_ohm                 0.8734 ohm (at most 1.5)   met
                                                                    tran       function               26.65 dB (at least 16)     met
                                                                    tran       function_typical       26.65 dB (at least 16)     met
                                                                    tran       idd_ma                 3.024 mA (at most 6)       met
                                                                    model      model_nf_error         0.0192 dB (at most 0.3)    met
                                                                    model      iip3_dbm               -4.648 dBm (at least -12)  met
   tt_n40C_1v80       tt       -40       1.80     typical, typical  sparam     s11_db                 -19.39 dB (at most -8)     met
                                                                    sparam     s11_stretch            -19.39 dB (at most -12)    met
                                                                    sparam     s11_supply_wire        -19.3 dB (at most -8)      met
                                                                    sparam     s11_part_tolerance     -15.48 dB (at most -8)     met
                                                                    stability  rollett_k              4.984 (at least 1)         met
                                                                    stability  rollett_delta          0.9994 (at most 1)         met
                                                                    stability  rollett_k_supply_wire  4.984 (at least 1)         met
                                                                    noise      nf_db                  1.03 dB (at most 3.5)      met
                                                                    noise      gain_db                27.11 dB (at least 16)     met
                                                                    noise      nf_stretch             1.03 dB (at most 2.5)      met
                                                                    noise      rg_ohm                 0.71 ohm (at most 1.5)     met
                                                                    tran       function               27.11 dB (at least 16)     met
                                                                    tran       function_typical       27.11 dB (at least 16)     met
                                                                    tran       idd_ma                 3.144 mA (at most 6)       met
                                                                    model      model_nf_error         0.0162 dB (at most 0.3)    met
                                                                    model      iip3_dbm               -4.946 dBm (at least -12)  met
   tt_085C_1v80       tt       85        1.80     typical, typical  sparam     s11_db                 -16.27 dB (at most -8)     met
                                                                    sparam     s11_stretch            -16.27 dB (at most -12)    met
                                                                    sparam     s11_supply_wire        -16.23 dB (at most -8)     met
                                                                    sparam     s11_part_tolerance     -13.9 dB (at most -8)      met
                                                                    stability  rollett_k              5.442 (at least 1)         met
                                                                    stability  rollett_delta          0.9994 (at most 1)         met
                                                                    stability  rollett_k_supply_wire  5.442 (at least 1)         met
                                                                    noise      nf_db                  1.74 dB (at most 3.5)      met
                                                                    noise      gain_db                26.29 dB (at least 16)     met
                                                                    noise      nf_stretch             1.74 dB (at most 2.5)      met
                                                                    noise      rg_ohm                 0.71 ohm (at most 1.5)     met
                                                                    tran       function               26.3 dB (at least 16)      met
                                                                    tran       function_typical       26.3 dB (at least 16)      met
                                                                    tran       idd_ma                 3.192 mA (at most 6)       met
                                                                    model      model_nf_error         0.019 dB (at most 0.3)     met
                                                                    model      iip3_dbm               -4.569 dBm (at least -12)  met
   =================  =======  ========  =======  ================  =========  =====================  =========================  ======

Every binding row was met at every crossing.
