Matched 6 dB attenuator in place of the amplifier
* =============================================================================
* attenuator.spice  known-answer case for the noise figure
* =============================================================================
* A T pad of 6.02 dB (K = 2) between the bench source and a noiseless
* 50 ohm load. At circuit temperature T its noise factor is
* F = 1 + (K^2 - 1) T / 290 K and the gain from the available voltage
* is 1 / K. The test puts .temp after the title line.

.include ../../tb/board.spice

VEMF EMF 0 dc 0 ac 1
XSRC EMF IN board_source
R1 IN MID 16.6667
R2 MID 0 66.6667
R3 MID RFOUT 16.6667
RLOAD RFOUT 0 50 noisy=0

.include ../../tb/noise_measure.spice
.end
