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
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "diode": (81, 23),
}
LABELS = {"met1": (68, 5), "met2": (69, 5)}

CONTACT     = 170
LICON_SPACE = 170
MCON_SPACE  = 190
VIA         = 150
VIA_SPACE   = 170
VIA2        = 200
VIA2_SPACE  = 200
VIA3        = 200
VIA3_SPACE  = 200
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
PLANE_GAP   = 1000

# Rails on met2 to met4 above the rings
PLANES = ("met2", "met3", "met4")
PLANE_VIAS = (("via2", VIA2, VIA2_SPACE), ("via3", VIA3, VIA3_SPACE))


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


def overlap(first, second):
    box = (max(first[0], second[0]), max(first[1], second[1]),
           min(first[2], second[2]), min(first[3], second[3]))
    return box if box[0] < box[2] and box[1] < box[3] else None


def ring_sides(box, width):
    x0, y0, x1, y1 = box
    return [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
            (x0, y0 + width, x0 + width, y1 - width), (x1 - width, y0 + width, x1, y1 - width)]


def split(side, band):
    if band is None:
        return [side]
    return [(side[0], side[1], side[2], band[0]), (side[0], band[1], side[2], side[3])]


def tap(side, implant):
    rect("tap", *side)
    rect(implant, *grow(side, IMPLANT))


def strap(piece, metal=True):
    """li1 and licons on a tap, with met1 and mcons when the tap's own net
    owns the met1 above it."""
    rect("li1", *piece)
    licons = cuts("licon", CONTACT, LICON_SPACE, *grow(piece, -TAP_CUT))
    if metal:
        rect("met1", *piece)
        cuts("mcon", CONTACT, MCON_SPACE, *grow(piece, -TAP_CUT))
    return licons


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


def rail(boxes, met1_boxes):
    """A rail's met2 to met4 over boxes, with via arrays down to its met1."""
    counts = {"via": 0, "via2": 0, "via3": 0}
    for box in boxes:
        for metal in PLANES:
            rect(metal, *box)
        for name, size, space in PLANE_VIAS:
            counts[name] += cuts(name, size, space, *grow(box, -VIA_EDGE))
        for piece in met1_boxes:
            shared = overlap(box, piece)
            if shared:
                counts["via"] += cuts("via", VIA, VIA_SPACE, *grow(shared, -VIA_EDGE))
    return counts


# -----------------------------------------------------------------------------
# Floor plan
# -----------------------------------------------------------------------------
# One VESD n-well holds the p+ diode on the right and has a hole on the left
# for the n+ diode and its own VSS p-tap ring. The well's n-tap ring and bar
# around the hole are the n+ diode's guard ring. A VSS p-tap ring encloses
# the whole well.
LOW_W, LOW_H = nm(LOW_DIODE[0]), nm(LOW_DIODE[1])
HIGH_W, HIGH_H = nm(HIGH_DIODE[0]), nm(HIGH_DIODE[1])
HOLE_W = LOW_W + 2 * (DIODE_GAP + RING + WELL_GAP)
HOLE_H = LOW_H + 2 * (DIODE_GAP + RING + WELL_GAP)
WELL_X0 = EDGE + RING + WELL_GAP
HOLE_X0 = WELL_X0 + WELL + RING + WELL
HEIGHT = 2 * HOLE_X0 + HOLE_H
centre_y = HEIGHT // 2

hole = (HOLE_X0, HOLE_X0, HOLE_X0 + HOLE_W, HOLE_X0 + HOLE_H)
inner = grow(hole, -WELL_GAP)
bar_x0 = hole[2] + WELL
high_x0 = bar_x0 + RING + DIODE_GAP
ntap = (WELL_X0 + WELL, WELL_X0 + WELL, high_x0 + HIGH_W + DIODE_GAP + RING, HEIGHT - WELL_X0 - WELL)
well = grow(ntap, WELL)
WIDTH = well[2] + WELL_GAP + RING + EDGE
outer = (EDGE, EDGE, WIDTH - EDGE, HEIGHT - EDGE)
bar = (bar_x0, ntap[1] + RING, bar_x0 + RING, ntap[3] - RING)
pocket = (bar[2], ntap[1] + RING, ntap[2] - RING, ntap[3] - RING)

low_x0 = inner[0] + RING + DIODE_GAP
low = (low_x0, centre_y - LOW_H // 2, low_x0 + LOW_W, centre_y + LOW_H // 2)
high = (high_x0, centre_y - HIGH_H // 2, high_x0 + HIGH_W, centre_y + HIGH_H // 2)

# VSS owns the metal left of the hole's edge and VESD the metal from the bar
# rightwards, so each rail leaves on three sides of the cell.
vss_x1 = inner[2]
vesd_x0 = bar[0]

# -----------------------------------------------------------------------------
# Diodes
# -----------------------------------------------------------------------------
# The diode marker covers each diffusion exactly, so that Magic's area and
# perimeter are those of the drawn junction.
low_cuts = diode(low, "nsdm")
high_cuts = diode(high, "psdm")

# RFIN bridge on met2 between the two diodes, over the inner ring and the bar
bridge = (low[2], low[1], high[0], low[3])
rect("met2", *bridge)
label("RFIN", "met2", (bridge[0] + bridge[2]) // 2, centre_y)

# The inner ring and the bar carry only bare tap under the bridge, because
# met1 there would add 2.2 fF to the pad on each side. Every rail plane keeps
# PLANE_GAP from RFIN's metal for the same reason.
band = (bridge[1] - STRAP_GAP, bridge[3] + STRAP_GAP)
keep_out = (low[0] - PLANE_GAP, low[1] - PLANE_GAP, high[2] + PLANE_GAP, high[3] + PLANE_GAP)

# -----------------------------------------------------------------------------
# VSS p-tap rings
# -----------------------------------------------------------------------------
# The outer ring carries VSS met1 only left of vss_x1. Elsewhere VESD met1
# runs over it and the ring is tied through its li1 alone.
vss_met1 = []
vss_licons = 0
bottom, top, left, right = ring_sides(outer, RING)
for side in (bottom, top):
    tap(side, "psdm")
    owned = (side[0], side[1], vss_x1, side[3])
    vss_licons += strap(owned) + strap((vss_x1, side[1], side[2], side[3]), metal=False)
    vss_met1.append(owned)
tap(left, "psdm")
vss_licons += strap(left)
vss_met1.append(left)
tap(right, "psdm")
vss_licons += strap(right, metal=False)

for k, side in enumerate(ring_sides(inner, RING)):
    tap(side, "psdm")
    for piece in split(side, band if k == 3 else None):
        vss_licons += strap(piece)
        vss_met1.append(piece)
label("VSS", "met1", (left[0] + left[2]) // 2, centre_y)

# -----------------------------------------------------------------------------
# VESD n-well, n-tap ring and guard bar
# -----------------------------------------------------------------------------
for piece in gdstk.boolean(gdstk.rectangle(well[:2], well[2:]), gdstk.rectangle(hole[:2], hole[2:]), "not"):
    number, datatype = LAYERS["nwell"]
    piece.layer, piece.datatype = number, datatype
    cell.add(piece.scale(1e-3, center=(0, 0)))

vesd_licons = 0
for side in ring_sides(ntap, RING):
    tap(side, "nsdm")
    vesd_licons += strap(side)
tap(bar, "nsdm")
for piece in split(bar, band):
    vesd_licons += strap(piece)

# VESD met1 from the ring out to the cell's top, bottom and right edges
vesd_met1 = [(vesd_x0, outer[1], outer[2], pocket[1]), (vesd_x0, pocket[3], outer[2], outer[3]),
             (pocket[2], pocket[1], outer[2], pocket[3])]
for box in vesd_met1:
    rect("met1", *box)
vesd_met1 += [(bar[0], pocket[1], bar[2], keep_out[1]), (bar[0], keep_out[3], bar[2], pocket[3])]

# -----------------------------------------------------------------------------
# Rails on met2 to met4
# -----------------------------------------------------------------------------
vss_planes = [(outer[0], outer[1], vss_x1, keep_out[1]), (outer[0], keep_out[3], vss_x1, outer[3]),
              (outer[0], keep_out[1], keep_out[0], keep_out[3])]
vesd_planes = [(vesd_x0, outer[1], outer[2], keep_out[1]), (vesd_x0, keep_out[3], outer[2], outer[3]),
               (keep_out[2], keep_out[1], outer[2], keep_out[3])]
vss_vias = rail(vss_planes, vss_met1)
vesd_vias = rail(vesd_planes, vesd_met1)
label("VESD", "met2", (keep_out[2] + outer[2]) // 2, centre_y)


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
    for name, licons, vias in (("VSS", vss_licons, vss_vias), ("VESD", vesd_licons, vesd_vias)):
        print(f"{name} {licons} licons, " + ", ".join(f"{count} {cut}s" for cut, count in vias.items()))
    exits = {"VSS": (outer[3] - outer[1]) + 2 * (vss_x1 - outer[0]),
             "VESD": (outer[3] - outer[1]) + 2 * (outer[2] - vesd_x0)}
    print("edge length per metal, " + ", ".join(f"{name} {length / 1000:.1f} um" for name, length in exits.items()))
    print(f"esd {WIDTH / 1000:.2f} x {HEIGHT / 1000:.2f} um = {WIDTH * HEIGHT / 1e6:.0f} um2")


if __name__ == "__main__":
    main()
