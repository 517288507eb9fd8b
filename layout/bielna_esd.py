#!/usr/bin/env python3
# =============================================================================
# bielna_esd.py  drawn RFIN pad diodes and their guard rings
# =============================================================================

import argparse
from pathlib import Path

import gdstk

# -----------------------------------------------------------------------------
# Devices (um)
# -----------------------------------------------------------------------------
LOW_DIODE  = (4.0, 8.0)
HIGH_DIODE = (6.0, 8.0)

# -----------------------------------------------------------------------------
# Layers and rules (nm)
# -----------------------------------------------------------------------------
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "licon": (66, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "li1": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "diode": (81, 23),
}
LABELS = {"met1": (68, 5), "met2": (69, 5)}

CONTACT     = 170
LICON_SPACE = 170
MCON_SPACE  = 190
VIA         = 150
VIA_SPACE   = 170
IMPLANT     = 125
EDGE        = 125

# Rings three contacts wide, and room between rings, wells and diodes
RING        = 1100
DIODE_GAP   = 600
WELL        = 300
WELL_GAP    = 400
DIODE_CUT   = 120
TAP_CUT     = 150
VIA_EDGE    = 150
STRAP_GAP   = 400
STRAP       = 4000


def nm(um):
    return round(um * 1000)


cell = gdstk.Cell("bielna_esd")


def rect(layer, x0, y0, x1, y1):
    number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((min(x0, x1) / 1000, min(y0, y1) / 1000),
                             (max(x0, x1) / 1000, max(y0, y1) / 1000),
                             layer=number, datatype=datatype))


def cuts(layer, size, space, x0, y0, x1, y1):
    def fit(low, high):
        count = max(0, (high - low + space) // (size + space))
        start = low + (high - low - count * size - (count - 1) * space) // 10 * 5
        return [start + k * (size + space) for k in range(count)]
    xs, ys = fit(min(x0, x1), max(x0, x1)), fit(min(y0, y1), max(y0, y1))
    for x in xs:
        for y in ys:
            rect(layer, x, y, x + size, y + size)
    return len(xs) * len(ys)


def label(text, metal, x, y):
    number, texttype = LABELS[metal]
    cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=number, texttype=texttype))


def grow(box, margin):
    return (box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin)


def ring_sides(box, width):
    x0, y0, x1, y1 = box
    return [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
            (x0, y0 + width, x0 + width, y1 - width), (x1 - width, y0 + width, x1, y1 - width)]


def split(side, band):
    if band is None:
        return [side]
    return [(side[0], side[1], side[2], band[0]), (side[0], band[1], side[2], side[3])]


def tap_strip(side, implant, band=None):
    rect("tap", *side)
    rect(implant, *grow(side, IMPLANT))
    licons = mcons = 0
    for piece in split(side, band):
        rect("li1", *piece)
        rect("met1", *piece)
        licons += cuts("licon", CONTACT, LICON_SPACE, *grow(piece, -TAP_CUT))
        mcons += cuts("mcon", CONTACT, MCON_SPACE, *grow(piece, -TAP_CUT))
    return licons, mcons


def diode(box, implant):
    rect("diff", *box)
    rect("diode", *box)
    rect(implant, *grow(box, IMPLANT))
    rect("li1", *box)
    rect("met1", *box)
    rect("met2", *box)
    licons = cuts("licon", CONTACT, LICON_SPACE, *grow(box, -DIODE_CUT))
    mcons = cuts("mcon", CONTACT, MCON_SPACE, *grow(box, -DIODE_CUT))
    vias = cuts("via", VIA, VIA_SPACE, *grow(box, -VIA_EDGE))
    return licons, mcons, vias


# -----------------------------------------------------------------------------
# Floor plan
# -----------------------------------------------------------------------------
# A VSS p-tap ring holds two pockets split by a shared bar: the n+ diode on
# the left, and on the right the n-well with its VESD n-tap ring and the p+
# diode, so the well sits inside a second ring of the other type.
LOW_W, LOW_H = nm(LOW_DIODE[0]), nm(LOW_DIODE[1])
HIGH_W, HIGH_H = nm(HIGH_DIODE[0]), nm(HIGH_DIODE[1])
NTAP_W = HIGH_W + 2 * (DIODE_GAP + RING)
NTAP_H = HIGH_H + 2 * (DIODE_GAP + RING)
LEFT_POCKET = LOW_W + 2 * DIODE_GAP
RIGHT_POCKET = NTAP_W + 2 * (WELL + WELL_GAP)
POCKET_H = NTAP_H + 2 * (WELL + WELL_GAP)
WIDTH = 2 * EDGE + 3 * RING + LEFT_POCKET + RIGHT_POCKET
HEIGHT = 2 * EDGE + 2 * RING + POCKET_H
centre_y = HEIGHT // 2

outer = (EDGE, EDGE, WIDTH - EDGE, HEIGHT - EDGE)
bar_x0 = EDGE + RING + LEFT_POCKET
right_x0 = bar_x0 + RING
well = (right_x0 + WELL_GAP, EDGE + RING + WELL_GAP,
        right_x0 + RIGHT_POCKET - WELL_GAP, HEIGHT - EDGE - RING - WELL_GAP)
ntap = grow(well, -WELL)

low_x0 = EDGE + RING + DIODE_GAP
high_x0 = ntap[0] + RING + DIODE_GAP
low = (low_x0, centre_y - LOW_H // 2, low_x0 + LOW_W, centre_y + LOW_H // 2)
high = (high_x0, centre_y - HIGH_H // 2, high_x0 + HIGH_W, centre_y + HIGH_H // 2)

# -----------------------------------------------------------------------------
# Diodes
# -----------------------------------------------------------------------------
# The diode marker covers each diffusion exactly, so that Magic's area and
# perimeter are those of the drawn junction.
low_cuts = diode(low, "nsdm")
high_cuts = diode(high, "psdm")

# RFIN bridge on met2 between the two diodes, over the bar and the well ring
bridge = (low[2], low[1], high[0], low[3])
rect("met2", *bridge)
label("RFIN", "met2", (bridge[0] + bridge[2]) // 2, centre_y)

# The bar and the well ring carry only bare tap under the bridge, because
# met1 there would add 2.2 fF to the pad on each side.
band = (bridge[1] - STRAP_GAP, bridge[3] + STRAP_GAP)

# -----------------------------------------------------------------------------
# VSS p-tap ring and bar
# -----------------------------------------------------------------------------
bar = (bar_x0, outer[1] + RING, bar_x0 + RING, outer[3] - RING)
vss_cuts = [tap_strip(side, "psdm") for side in ring_sides(outer, RING)]
vss_cuts.append(tap_strip(bar, "psdm", band))
label("VSS", "met1", EDGE + RING // 2, centre_y)

# -----------------------------------------------------------------------------
# VESD n-well and n-tap ring
# -----------------------------------------------------------------------------
rect("nwell", *well)
vesd_sides = ring_sides(ntap, RING)
vesd_cuts = [tap_strip(side, "nsdm", band if k == 2 else None) for k, side in enumerate(vesd_sides)]

# met2 over the ring, open where the RFIN bridge crosses its left side
strips = vesd_sides[:2] + vesd_sides[3:] + split(vesd_sides[2], band)
vesd_vias = 0
for strip in strips:
    rect("met2", *strip)
    vesd_vias += cuts("via", VIA, VIA_SPACE, *grow(strip, -VIA_EDGE))

# Strap out over the VSS ring to the cell's right edge
strap = (ntap[2], centre_y - STRAP // 2, WIDTH - EDGE, centre_y + STRAP // 2)
rect("met2", *strap)
label("VESD", "met2", WIDTH - EDGE - RING // 2, centre_y)


# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------
def write_png(path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    shown = [("nwell", "#e0d060"), ("diff", "#3a9d3a"), ("tap", "#7a5c2e"),
             ("met1", "#3060d0"), ("met2", "#c040c0")]
    width, height = WIDTH / 1000, HEIGHT / 1000
    figure, axes = plt.subplots(figsize=(6, 6 * height / width + 0.6), dpi=100)
    for name, colour in shown:
        number, datatype = LAYERS[name]
        polygons = [p.points for p in cell.get_polygons(layer=number, datatype=datatype)]
        axes.add_collection(PolyCollection(polygons, facecolors=colour, edgecolors="none",
                                           alpha=0.4, label=name))
    axes.set_xlim(0, width)
    axes.set_ylim(0, height)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.legend(loc="lower center", ncol=len(shown), fontsize=7, frameon=False,
                bbox_to_anchor=(0.5, 1.0))
    figure.savefig(path, dpi=100, bbox_inches="tight")


def main():
    parser = argparse.ArgumentParser(description="Draw the BIELNA pad diode cell")
    parser.add_argument("gds")
    parser.add_argument("--png")
    args = parser.parse_args()

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    Path(args.gds).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.gds)
    if args.png:
        Path(args.png).parent.mkdir(parents=True, exist_ok=True)
        write_png(args.png)

    for name, box, (licons, mcons, vias) in (("XDN", low, low_cuts), ("XDP", high, high_cuts)):
        width, height = (box[2] - box[0]) / 1000, (box[3] - box[1]) / 1000
        print(f"{name} {width:g} x {height:g} um, area={width * height:g} perim={2 * (width + height):g}, "
              f"{licons} licons, {mcons} mcons, {vias} vias")
    print(f"VSS ring {sum(c[0] for c in vss_cuts)} licons, VESD ring {sum(c[0] for c in vesd_cuts)} "
          f"licons and {vesd_vias} vias")
    print(f"esd {WIDTH / 1000:.2f} x {HEIGHT / 1000:.2f} um = {WIDTH * HEIGHT / 1e6:.0f} um2")


if __name__ == "__main__":
    main()
