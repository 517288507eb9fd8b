* =============================================================================
* board_diff.spice  balun, DC blocks, shared wires and mixer loads
* =============================================================================
* Decks include ../ip/bielna_diff.spice first.

* -----------------------------------------------------------------------------
* Balun and source
* -----------------------------------------------------------------------------
* An ideal balun: the differential EMF splits into two antiphase halves, each
* behind 50 ohm, 100 ohm differential. The resistors are noiseless because
* ngspice-45 puts one given temp=16.85 at 317 K, and the noise bench adds the
* 290 K source noise by calculation.
.subckt board_balun EMF INP INN
EP NP 0 EMF 0 0.5
EN NN 0 EMF 0 -0.5
RSP NP INP 50 noisy=0
RSN NN INN 50 noisy=0
.ends board_balun

* -----------------------------------------------------------------------------
* DC blocks
* -----------------------------------------------------------------------------
.param cblock=10p   cblock_tol=1
.subckt board_blocks INP INN RFINP RFINN
CDCP INP RFINP {cblock*cblock_tol}
CDCN INN RFINN {cblock*cblock_tol}
.ends board_blocks

* -----------------------------------------------------------------------------
* Shared wires
* -----------------------------------------------------------------------------
* Both halves share one VDD, one VSS and one VESD connection, 2 nH at most
* each. A common-mode loop through them is the likeliest oscillation.
.param lvdd=2n rvdd=0.2
.subckt board_supply VBOARD VDD
LW VBOARD NW {lvdd}
RW NW VDD {rvdd}
.ends board_supply

.param lvss=0.1n rvss=0.05
.subckt board_ground VSS
LG VSS NG {lvss}
RG NG 0 {rvss}
.ends board_ground

.param lesd=2n resd=0.2
.subckt board_esd_supply VBOARD VESD
LE VBOARD NE {lesd}
RE NE VESD {resd}
.ends board_esd_supply

* -----------------------------------------------------------------------------
* Mixer inputs
* -----------------------------------------------------------------------------
.subckt board_mixer_cap RFOUT VSS
CMIX RFOUT VSS 200f
.ends board_mixer_cap

* 2 kohm to VDD on each side, no bias current from the tanks
.subckt board_mixers RFOUTP RFOUTN VDD VSS
XCAPP RFOUTP VSS board_mixer_cap
XCAPN RFOUTN VSS board_mixer_cap
RMIXP RFOUTP VDD 2k
RMIXN RFOUTN VDD 2k
.ends board_mixers

* -----------------------------------------------------------------------------
* Mode inputs
* -----------------------------------------------------------------------------
.param gain_low=0
.subckt board_modes EN GAIN_LOW
VEN NEN 0 dc {vdd}
REN NEN EN 1k
VGL NGL 0 dc {gain_low*vdd}
RGL NGL GAIN_LOW 1k
.ends board_modes
