10. Area
========

Written by ``make area`` (scripts/area.py); do not edit by hand.

The drawn cells are measured on their GDS (``make layout``), as the bounding
box of every layer of the top cell. The coils are lumped in every bench
because Magic extracts no inductance, so their area is an estimate: the
smallest square spiral on met5 whose DC resistance alone gives Q 8 at 915 MHz,
with the inductance from the current-sheet expression of Mohan et al., "Simple
accurate expressions for planar spiral inductances", and met5 at its typical
28.5 mohm per square. The spacing is 2 um, the turns step by a quarter, and
the hole is at least 3 track widths across. The pad is not part of BIELNA's
cells and is taken as a 60 um square. The blocks' placement and the wires
between them are not drawn, so the total is a sum of footprints, not a
floorplan.

Table 18 gives the area of every on-chip block.

.. table:: Table 18. On-chip area

   ===========  ===============================================  =============  ==========  =======================
   Block        Contents                                         Size (um)      Area (um2)  Source
   ===========  ===============================================  =============  ==========  =======================
   bielna_core  input device, split cascode and mirror           71.2 x 30.8    2,194       GDS
   bielna_bias  Rb, bypasses, gate filter, mode switches         71.5 x 59.1    4,223       GDS
   bielna_load  tank capacitor, de-Q resistor, 52 pF decoupling  124.0 x 120.0  14,880      GDS
   bielna_esd   pad diodes                                       23.2 x 18.9    436         GDS
   pad          RFIN bond pad                                    60 x 60        3,600       estimate
   tank coil    17 nH, met5 spiral                               415 x 415      172,563     estimate
   source coil  1.8 nH, met5 spiral                              421 x 421      177,271     estimate
   total                                                                        375,169     coils and pad estimated
   ===========  ===============================================  =============  ==========  =======================

Table 19 gives the coil estimates.

.. table:: Table 19. Square met5 spirals at Q 8 from DC resistance

   ===========  ======  =====  ==========  ============  ==========  ==========  ===========  ==========  ===============
   Coil         L (nH)  Turns  Width (um)  Spacing (um)  Inner (um)  Outer (um)  Length (mm)  R DC (ohm)  R for Q 8 (ohm)
   ===========  ======  =====  ==========  ============  ==========  ==========  ===========  ==========  ===============
   tank coil    17      8.5    19          2             62          415         8.12         12.18       12.22
   source coil  1.8     2      55          2             197         421         2.47         1.28        1.29
   ===========  ======  =====  ==========  ============  ==========  ==========  ===========  ==========  ===============

A coil's skin and substrate losses at 915 MHz lower its Q below the DC figure,
so a drawn coil meeting Q 8 will be larger than this estimate.

The differential version bielna_diff has two halves, each with its own core,
bias cell, load cell, pad diodes, pad, tank coil and source coil, one tail
coil from the joined source coils to VSS, and one drawn spiral whose halves
are the two sides' gate coils. Table 20 gives its area, the gate coil from its
GDS and the other coils estimated as above. The met4 supply resistor and the
MIM across the pads add under 1,000 um2 and are left out.

.. table:: Table 20. On-chip area of the differential version

   ====================  ================================================  =============  ==========  ========================
   Block                 Contents                                          Size (um)      Area (um2)  Source
   ====================  ================================================  =============  ==========  ========================
   2 x bielna_core_diff  input device, split cascode and mirror of a half  53.5 x 47.6    5,084       GDS
   2 x bielna_bias       Rb, bypasses, gate filter, mode switches          71.5 x 59.1    8,447       GDS
   2 x bielna_load       tank capacitor, de-Q resistor, 52 pF decoupling   124.0 x 120.0  29,760      GDS
   2 x bielna_esd        pad diodes                                        23.2 x 18.9    873         GDS
   bielna_gate_coil      both gate coils, one symmetric spiral             588.2 x 588.2  346,038     GDS
   2 x pad               RFINP and RFINN bond pads                         60 x 60        7,200       estimate
   2 x tank coil         17 nH, met5 spiral                                415 x 415      345,126     estimate
   2 x source coil       1.2 nH, met5 spiral                               437 x 437      382,479     estimate
   tail coil             6 nH, met5 spiral, common mode only               405 x 405      163,768     estimate
   total                                                                                  1,288,776   coils and pads estimated
   ====================  ================================================  =============  ==========  ========================
