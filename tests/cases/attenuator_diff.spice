Matched 6 dB attenuator in each leg of the differential bench
* =============================================================================
* attenuator_diff.spice  known-answer case for the differential noise figure
* =============================================================================
* A 50 ohm T pad of 6.02 dB (K = 2) in each leg between the ideal balun of the
* differential board and a noiseless 50 ohm load per leg, so 100 ohm across
* both ends. At circuit temperature T its noise factor from the 100 ohm
* differential source is F = 1 + (K^2 - 1) T / 290 K, and the gain from the
* differential available voltage is 1 / K. The test puts .temp after the
* title line.

.include ../../tb/board_diff.spice

VEMF EMF 0 dc 0 ac 1
XBALUN EMF INP INN board_balun

R1P INP MIDP 16.6667
R2P MIDP 0 66.6667
R3P MIDP RFOUTP 16.6667
RLOADP RFOUTP 0 50 noisy=0

R1N INN MIDN 16.6667
R2N MIDN 0 66.6667
R3N MIDN RFOUTN 16.6667
RLOADN RFOUTN 0 50 noisy=0

.include ../../tb/noise_measure_diff.spice
.end
