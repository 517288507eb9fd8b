9. Low-gain input P1dB attempts
===============================

Written by ``make p1db-attempts`` (scripts/p1db_attempts.py); do not edit by hand.

The architecture budgets the low-gain input P1dB at -10 dBm or more (BIELNA
architecture, section 10). Each attempt cuts M1's gate-source swing in low gain
and is sized as strongly as its guard allows: low-gain S11 at typical no worse
than -9 dB for A1 and A2, the low-gain supply within 6 mA for A3.
Where no size keeps its guard, the weakest size tried is run.
A1 is a 10 pF coupling capacitor and a resistor from the pad to a 20 um
nfet switch on GAIN_LOW. A2 is a resistor between the source wire and the
source coil with a 400 um nfet across it, on in high gain. A3 adds an ideal
current into IREF in low gain. The switches are kit transistors; the
capacitor, resistors and A3's source are ideal, and the switches' junctions
are set from their widths. Every figure is from ngspice on the schematic
amplifier with the board parts of the benches. P1dB is the
low-gain compression sweep of ``make linearity`` (6 us settling, 915 MHz) from
-30 dBm at ff_n40C_1v98. NF and gain are at 915 MHz, S11 the worst
from 902 to 928 MHz over the four corners in low gain.

.. table:: Table 16. Low-gain P1dB attempts, schematic

   ==========================================  =======  ============================  =========================  ================  ===================  ================  =================
   Variant                                     Size     P1dB low, ff_n40C_1v98 (dBm)  NF low, ss_085C_1v62 (dB)  NF high, tt (dB)  S11 low, worst (dB)  IDD low, tt (mA)  IDD high, tt (mA)
   ==========================================  =======  ============================  =========================  ================  ===================  ================  =================
   as built                                    none     -15.7                         5.65                       1.37              -11.4                3.17              3.16
   A1 shunt resistor at the pad                150 ohm  -11.3                         10.20                      1.37              -8.9                 3.17              3.16
   A2 resistor in series with the source coil  2 ohm    -15.8                         5.99                       1.44              -9.3                 3.16              3.15
   A3 reference current raised in low gain     75 uA    -13.4                         4.94                       1.37              -11.1                5.40              3.16
   ==========================================  =======  ============================  =========================  ================  ===================  ================  =================

The sizes tried at typical in low gain, strongest last:

.. table:: Table 17. Attempt sizes, low gain, typical, schematic

   =======  ========  ========  =======  ========
   Attempt  Size      S11 (dB)  NF (dB)  IDD (mA)
   =======  ========  ========  =======  ========
   A1       1000 ohm  -18.5     5.79     3.17
   A1       500 ohm   -20.5     6.65     3.17
   A1       300 ohm   -14.7     7.58     3.17
   A1       200 ohm   -11.4     8.51     3.17
   A1       150 ohm   -9.6      9.25     3.17
   A1       100 ohm   -7.6      10.38    3.17
   A2       1 ohm     -11.0     4.91     3.17
   A2       2 ohm     -9.9      5.02     3.16
   A2       3 ohm     -8.9      5.14     3.16
   A3       25 uA     -12.8     4.49     3.92
   A3       50 uA     -12.7     4.31     4.66
   A3       75 uA     -12.4     4.18     5.40
   A3       100 uA    -12.1     4.08     6.13
   =======  ========  ========  =======  ========

The best low-gain P1dB is -11.3 dBm (150 ohm, A1), against -15.7 dBm as built.

No attempt reaches -10 dBm with low-gain NF within 6.5 dB and S11 within -8 dB.

The run took 0.3 minutes. A compression level already run on the same deck is read
again from build/p1db_attempts, not rerun.
