* =============================================================================
* board.spice  off-chip parts and mixer load
* =============================================================================
* Decks include ../ip/bielna.spice first.

* -----------------------------------------------------------------------------
* Source
* -----------------------------------------------------------------------------
* The resistor is noiseless because ngspice-45 puts one given temp=16.85 at
* 317 K. The noise bench adds the 290 K source noise by calculation.
.subckt board_source EMF IN
RS EMF IN 50 noisy=0
.ends board_source

* -----------------------------------------------------------------------------
* DC block and gate coil
* -----------------------------------------------------------------------------
* nominal values and tolerance factors
.param lgate=20n    lgate_tol=1
.param cblock=10p   cblock_tol=1
.subckt board_input IN RFIN
CDC IN NC {cblock*cblock_tol}
XLG NC RFIN board_coil l={lgate*lgate_tol} q=30
.ends board_input

* DC block alone, for a die that carries its own gate coil
.subckt board_block IN RFIN
CDC IN RFIN {cblock*cblock_tol}
.ends board_block

* wire-wound part, its loss independent of the die's metal corner
.subckt board_coil a b l=1n q=30
L1 a mid {l}
R1 mid b {2*3.14159265*915e6*l/q}
.ends board_coil

* -----------------------------------------------------------------------------
* Supply connection
* -----------------------------------------------------------------------------
* bond wire and package lead, 2 nH at most
.param lvdd=2n rvdd=0.2
.subckt board_supply VBOARD VDD
LW VBOARD NW {lvdd}
RW NW VDD {rvdd}
.ends board_supply

* ESD rail of the pad ring, its own wire from the supply
.param lesd=2n resd=0.2
.subckt board_esd_supply VBOARD VESD
LE VBOARD NE {lesd}
RE NE VESD {resd}
.ends board_esd_supply

* -----------------------------------------------------------------------------
* Mixer input
* -----------------------------------------------------------------------------
* capacitance alone, for the port 2 benches
.subckt board_mixer_cap RFOUT VSS
CMIX RFOUT VSS 200f
.ends board_mixer_cap

* 2 kohm to VDD, no bias current from the tank
.subckt board_mixer RFOUT VDD VSS
XCAP RFOUT VSS board_mixer_cap
RMIX RFOUT VDD 2k
.ends board_mixer

* -----------------------------------------------------------------------------
* Mode inputs
* -----------------------------------------------------------------------------
* On-die logic levels through 1 kohm, held for the small-signal benches.
* gain_low = 1 selects the low-gain mode.
.param gain_low=0
.subckt board_modes EN GAIN_LOW
VEN NEN 0 dc {vdd}
REN NEN EN 1k
VGL NGL 0 dc {gain_low*vdd}
RGL NGL GAIN_LOW 1k
.ends board_modes
