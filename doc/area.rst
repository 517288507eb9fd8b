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

The differential version carries its gate coils on chip, as one drawn spiral
whose halves are the two sides' gate coils. Table 20 gives its area from the
GDS. It is not part of the single-ended total above.

.. table:: Table 20. Integrated gate coil of the differential version

   ================  =====================================  =============  ==========  ======
   Block             Contents                               Size (um)      Area (um2)  Source
   ================  =====================================  =============  ==========  ======
   bielna_gate_coil  both gate coils, one symmetric spiral  588.2 x 588.2  346,038     GDS
   ================  =====================================  =============  ==========  ======
