# =============================================================================
# gate_fingers.py  small gate finger cells for the R_g tests
# =============================================================================

import math

import gdstk

DIFF   = (65, 20)
POLY   = (66, 20)
LICON  = (66, 44)
LI1    = (67, 20)
MCON   = (67, 44)
MET1   = (68, 20)
VIA    = (68, 44)
MET2   = (69, 20)
LABEL1 = (68, 5)
LABEL2 = (69, 5)

# Finger geometry, um
CUT       = 0.17
CUT_PITCH = 0.34
STRIP     = 0.7
HEAD      = 0.9
HEAD_GAP  = 0.2
BUS_GAP   = 0.1
BUS_WIDTH = 0.75
STRAP     = 0.8


def rectangle(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def draw(path, fingers=1, width=4.0, length=0.5, licons=(2, 2), label=True,
         licon_outside=False, met2=False, rotate=False, feed="middle",
         cell_name="bielna_core"):
    """Vertical fingers over one diffusion, both heads bused in met1.

    licons gives the licon and mcon count at the bottom and top end, and
    feed places the G label at the middle or the left end of the top bus."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    array = gdstk.Cell("finger_array" if rotate else cell_name)
    pitch = length + STRIP
    right = (fingers - 1) * pitch + length

    rectangle(array, DIFF, -0.5, 0.0, right + 0.5, width)

    # Fingers and their heads
    for finger in range(fingers):
        x0 = finger * pitch
        rectangle(array, POLY, x0, -HEAD, x0 + length, width + HEAD)
        middle = x0 + length / 2
        for end, count in enumerate(licons):
            if count == 0:
                continue
            offsets = [HEAD_GAP + index * CUT_PITCH for index in range(count)]
            spots = [width + offset if end else -offset - CUT for offset in offsets]
            li_low = min(spots) - 0.08
            li_high = max(spots) + CUT + 0.08
            rectangle(array, LI1, x0, li_low, x0 + length, li_high)
            for index, y0 in enumerate(spots):
                shift = length / 2 - 0.05 if licon_outside and end == 0 and index == 0 else 0.0
                rectangle(array, LICON, middle - CUT / 2 + shift, y0,
                          middle + CUT / 2 + shift, y0 + CUT)
                rectangle(array, MCON, middle - CUT / 2, y0, middle + CUT / 2, y0 + CUT)

    # Gate bus, a bar at each end joined by a strap at the left
    top = width + BUS_GAP + BUS_WIDTH
    bottom = -BUS_GAP - BUS_WIDTH
    rectangle(array, MET1, -0.5, width + BUS_GAP, right + 0.5, top)
    rectangle(array, MET1, -0.5, bottom, right + 0.5, -BUS_GAP)
    rectangle(array, MET1, -0.5 - STRAP, bottom, -0.5, top)

    if met2:
        rectangle(array, MET2, -0.5 - STRAP, top - 0.6, -0.5, top)
        rectangle(array, VIA, -0.5 - STRAP + 0.3, top - 0.45, -0.5 - STRAP + 0.45, top - 0.3)
        spot, layer = (-0.5 - STRAP / 2, top - 0.3), LABEL2
    else:
        spot, layer = (right / 2 if feed == "middle" else -0.5, top - BUS_WIDTH / 2), LABEL1

    if rotate:
        cell = gdstk.Cell(cell_name)
        cell.add(gdstk.Reference(array, origin=(10.0, 5.0), rotation=math.pi / 2))
        spot = (10.0 - spot[1], 5.0 + spot[0])
        library.add(array)
    else:
        cell = array
    if label:
        cell.add(gdstk.Label("G", spot, layer=layer[0], texttype=layer[1]))
    library.add(cell)
    library.write_gds(str(path))
    return path
