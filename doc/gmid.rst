1. gm/ID characterisation of nfet_01v8
======================================

The characteristics of sky130_fd_pr__nfet_01v8 were simulated by ``make gmid``
with the testbench ``tb/gmid.spice`` at the tt corner and 27 C, with VDS =
0.8 V, VSB = 0 and 90 fingers of 5 um at each length, while VGS was swept from
0.25 to 1.1 V in 10 mV steps. Cgg is the total gate capacitance, which is the
BSIM4 intrinsic value plus the overlap and fringe capacitance, and fT is
gm/(2*pi*Cgg).

Table 1 gives the device that carries ID = 3.0 mA at four values of gm/ID for
each channel length. W is 3.0 mA divided by the simulated ID/W, Cgg is W times
Cgg/W, and gm is 3.0 mA times gm/ID. VGS, ID/W, Cgg/W and fT are interpolated
linearly in gm/ID on the strong inversion side of the gm/ID peak. W assumes
the characterised 5 um fingers, so it must be rounded to a whole number of
them.

.. table:: Table 1. nfet_01v8 sized for ID = 3.0 mA

   ======  ===========  =======  ======  ========  =======  ========
   L (um)  gm/ID (S/A)  VGS (V)  W (um)  Cgg (fF)  gm (mS)  fT (GHz)
   ======  ===========  =======  ======  ========  =======  ========
   0.15    10           0.846    108     135       30       35.3
   0.15    12           0.804    169     209       36       27.4
   0.15    14           0.764    281     341       42       19.6
   0.15    16           0.724    510     604       48       12.6
   0.18    10           0.863    116     168       30       28.4
   0.18    12           0.827    172     245       36       23.3
   0.18    14           0.794    262     368       42       18.1
   0.18    16           0.761    427     591       48       12.9
   0.25    10           0.845    168     310       30       15.4
   0.25    12           0.808    250     455       36       12.6
   0.25    14           0.776    375     673       42       9.9
   0.25    16           0.747    581     1026      48       7.4
   0.35    10           0.811    239     570       30       8.4
   0.35    12           0.773    361     847       36       6.8
   0.35    14           0.741    549     1267      42       5.3
   0.35    16           0.711    861     1947      48       3.9
   0.50    10           0.800    340     1083      30       4.4
   0.50    12           0.760    523     1633      36       3.5
   0.50    14           0.727    805     2460      42       2.7
   0.50    16           0.696    1277    3811      48       2.0
   ======  ===========  =======  ======  ========  =======  ========

Every entry lies inside the swept VGS range of 0.25 to 1.1 V.

Figure 1 shows the current density and fT against gm/ID for the five lengths.

.. figure:: gmid.png

   Figure 1. ID/W and fT of nfet_01v8 against gm/ID, VDS = 0.8 V, tt, 27 C
