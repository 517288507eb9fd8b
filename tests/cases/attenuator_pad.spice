* =============================================================================
* attenuator_pad.spice  matched 6 dB T pad as a two-port
* =============================================================================
* K = 2 between 50 ohm ports, so the loss is K^2 = 4 and at 290 K the
* noise factor from 50 ohm is 4, also its least over every source.

R1 IN MID 16.6667
R2 MID 0 66.6667
R3 MID OUT 16.6667
