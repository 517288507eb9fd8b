#!/usr/bin/env python3
# =============================================================================
# bielna_load.py  drawn load: tank capacitor, de-Q resistor, decoupling
# =============================================================================

import argparse
from pathlib import Path

import gdstk

# -----------------------------------------------------------------------------
# Devices (um)
# -----------------------------------------------------------------------------
# The cell is sized to the 15,000 um2 budget, and the decoupling plates fill
# what the ring, the VSS spine, the tank and the de-Q resistor leave.
CELL_WIDTH  = 124.0
CELL_HEIGHT = 120.0
TANK_SIDE   = 26.0
DEQ_WIDTH   = 2.85
DEQ_LENGTH  = 2.43

# -----------------------------------------------------------------------------
# Layers and rules (nm)
# -----------------------------------------------------------------------------
LAYERS = {
    "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13), "licon": (66, 44),
    "npc": (95, 20), "psdm": (94, 20), "rpm": (86, 20), "li1": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "capm": (89, 44),
    "met4": (71, 20), "via4": (71, 44), "capm2": (97, 44), "met5": (72, 20),
}
LABELS = {"met1": (68, 5), "met3": (70, 5), "met4": (71, 5)}

CONTACT     = 170
MCON_SPACE  = 190
VIA         = 150
VIA_SPACE   = 170
VIA2        = 200
VIA2_SPACE  = 200
VIA3        = 200
VIA3_SPACE  = 200
VIA3_PITCH  = 800
VIA4        = 800
VIA4_PITCH  = 1600

EDGE       = 125
RING       = 500
SIDE_STRIP = 1900
WIDE_SPACE = 400

# MIM: either plate to unrelated metal of its bottom layer 1.34 um, via
# cuts 0.2 um inside the plate
CAPM_METAL = 1400
PLATE_EDGE = 140
CAPM_VIA   = 200
CAPM2_VIA4 = 300
TANK_GAP   = 1500
VDD_STRIP  = 2000
SHEET_CUT  = 700

# De-Q resistor: contact slots, poly beyond the body, implant margins
SLOT_WIDTH   = 190
SLOT_LENGTH  = 2000
SLOT_OFFSETS = (-1160, -450, 260, 970)
DEQ_END      = 2080
RPM_MARGIN   = 200
NPC_MARGIN   = 95
DEQ_RING     = 600


def nm(um):
    return round(um * 1000)


WIDTH, HEIGHT = nm(CELL_WIDTH), nm(CELL_HEIGHT)
TANK = nm(TANK_SIDE)

cell = gdstk.Cell("bielna_load")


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


def boolean(layer, keep, remove):
    number, datatype = LAYERS[layer]
    keep = gdstk.rectangle(*[(x / 1000, y / 1000) for x, y in keep])
    remove = gdstk.rectangle(*[(x / 1000, y / 1000) for x, y in remove])
    for polygon in gdstk.boolean(keep, remove, "not", layer=number, datatype=datatype):
        cell.add(polygon)


# -----------------------------------------------------------------------------
# Floor plan
# -----------------------------------------------------------------------------
ring_in  = (EDGE + RING, WIDTH - EDGE - RING)
ring_top = (EDGE + RING, HEIGHT - EDGE - RING)
plate_x0 = EDGE + SIDE_STRIP + WIDE_SPACE
strip_x0 = WIDTH - EDGE - VDD_STRIP
tiles_x0 = EDGE + SIDE_STRIP + CAPM_METAL
tiles_x1 = strip_x0 - CAPM_METAL
tiles_y0 = EDGE + PLATE_EDGE
tiles_y1 = HEIGHT - EDGE - PLATE_EDGE

# De-Q resistor in the top right corner, inside the ring
rpm_box = (ring_in[1] - DEQ_RING - nm(DEQ_LENGTH) - 2 * DEQ_END - 2 * RPM_MARGIN,
           ring_top[1] - DEQ_RING - nm(DEQ_WIDTH) - 2 * RPM_MARGIN,
           ring_in[1] - DEQ_RING, ring_top[1] - DEQ_RING)

# -----------------------------------------------------------------------------
# Substrate ring
# -----------------------------------------------------------------------------
sides = [(EDGE, EDGE, WIDTH - EDGE, ring_top[0]), (EDGE, ring_top[1], WIDTH - EDGE, HEIGHT - EDGE),
         (EDGE, ring_top[0], ring_in[0], ring_top[1]), (ring_in[1], ring_top[0], WIDTH - EDGE, ring_top[1])]
for side in sides:
    rect("tap", *side)
    rect("li1", *side)
    cuts("licon", CONTACT, 330, side[0] + 165, side[1] + 165, side[2] - 165, side[3] - 165)
    cuts("mcon", CONTACT, 330, side[0] + 165, side[1] + 165, side[2] - 165, side[3] - 165)
    rect("met1", *side)
rect("psdm", 0, 0, WIDTH, ring_top[0] + 125)
rect("psdm", 0, ring_top[1] - 125, WIDTH, HEIGHT)
rect("psdm", 0, ring_top[0], ring_in[0] + 125, ring_top[1])
rect("psdm", ring_in[1] - 125, ring_top[0], WIDTH, ring_top[1])
label("VSS", "met1", WIDTH // 2, (EDGE + ring_top[0]) // 2)

# -----------------------------------------------------------------------------
# VSS spine
# -----------------------------------------------------------------------------
spine = (EDGE, EDGE, EDGE + SIDE_STRIP, HEIGHT - EDGE)
rect("met2", *spine)
rect("met3", *spine)
cuts("via", VIA, VIA_SPACE, EDGE + 85, ring_top[0], ring_in[0] - 85, ring_top[1])
cuts("via2", VIA2, VIA2_SPACE, spine[0] + 100, spine[1] + 100, spine[2] - 100, spine[3] - 100)
cuts("via3", VIA3, VIA3_PITCH - VIA3, spine[0] + 100, spine[1] + 100, spine[2] - 100, spine[3] - 100)

# -----------------------------------------------------------------------------
# De-Q resistor
# -----------------------------------------------------------------------------
poly = (rpm_box[0] + RPM_MARGIN, rpm_box[1] + RPM_MARGIN, rpm_box[2] - RPM_MARGIN, rpm_box[3] - RPM_MARGIN)
body = (poly[0] + DEQ_END, poly[2] - DEQ_END)
middle = (poly[1] + poly[3]) // 2
rect("poly", *poly)
rect("polyres", body[0], poly[1], body[1], poly[3])
rect("rpm", *rpm_box)
rect("psdm", *rpm_box)
rect("npc", poly[0] - NPC_MARGIN, poly[1] - NPC_MARGIN, poly[2] + NPC_MARGIN, poly[3] + NPC_MARGIN)

# Contacts as the kit draws them, slots from the body edge outwards, with li
# 80 nm and met1 25 nm into the body
pads = {}
for net, inner, outer, sign in (("D", body[0], poly[0], -1), ("VDD", body[1], poly[2], 1)):
    for offset in SLOT_OFFSETS:
        rect("licon", inner, middle + offset, inner + sign * SLOT_LENGTH, middle + offset + SLOT_WIDTH)
    rect("li1", inner - sign * 80, poly[1], outer, poly[3])
    low, high = sorted((inner - sign * 25, outer - sign * 60))
    pad = (low, poly[1] + 20, high, poly[3] - 20)
    cuts("mcon", CONTACT, MCON_SPACE, pad[0] + 60, pad[1] + 60, pad[2] - 60, pad[3] - 60)
    rect("met1", *pad)
    rect("met2", *pad)
    cuts("via", VIA, VIA_SPACE, pad[0] + 85, pad[1] + 85, pad[2] - 85, pad[3] - 85)
    cuts("via2", VIA2, VIA2_SPACE, pad[0] + 85, pad[1] + 85, pad[2] - 85, pad[3] - 85)
    pads[net] = pad

# D island: met3 under the tank's met4, apart from the VDD plate
island = pads["D"]
rect("met3", *island)
cuts("via3", VIA3, VIA3_SPACE, island[0] + 90, island[1] + 90, island[2] - 90, island[3] - 90)

# -----------------------------------------------------------------------------
# MIM plates
# -----------------------------------------------------------------------------
# Decoupling is two plates of cap_mim_m3_1 (VDD below, VSS on top) with two
# cap_mim_m3_2 of the same size stacked above them (VSS below, VDD on top),
# so the met4 sheet between them is VSS for both.
tank = (tiles_x1 - TANK, island[1] - CAPM_METAL - 100 - TANK, tiles_x1, island[1] - CAPM_METAL - 100)
assert tank[0] <= island[0] and island[2] <= tank[2], "D island off the tank"
decap = [(tiles_x0, tiles_y0, tiles_x1, tank[1] - TANK_GAP),
         (tiles_x0, tank[1], tank[0] - TANK_GAP, tiles_y1)]
for plate in decap + [tank]:
    rect("capm", *plate)
    cuts("via3", VIA3, VIA3_PITCH - VIA3, plate[0] + CAPM_VIA, plate[1] + CAPM_VIA,
         plate[2] - CAPM_VIA, plate[3] - CAPM_VIA)
for plate in decap:
    rect("capm2", *plate)
    cuts("via4", VIA4, VIA4_PITCH - VIA4, plate[0] + CAPM2_VIA4, plate[1] + CAPM2_VIA4,
         plate[2] - CAPM2_VIA4, plate[3] - CAPM2_VIA4)

# VDD: met3 plate with a hole around the D island, met5 over the cell. The
# met5 stops short of the tank, whose top plate would otherwise gain 50 fF
# to VDD and detune the load.
boolean("met3", ((plate_x0, EDGE), (WIDTH - EDGE, HEIGHT - EDGE)),
        ((island[0] - WIDE_SPACE, island[1] - WIDE_SPACE), (island[2] + WIDE_SPACE, HEIGHT - EDGE)))
boolean("met5", ((EDGE, EDGE), (WIDTH - EDGE, HEIGHT - EDGE)),
        ((tank[0] - SHEET_CUT, tank[1] - SHEET_CUT), (tank[2] + SHEET_CUT, HEIGHT)))
label("VDD", "met3", (plate_x0 + tiles_x0) // 2, HEIGHT // 2)

# VDD strip from met3 to met5, via3 and via4 taking turns along it
strip = (strip_x0, EDGE, WIDTH - EDGE, rpm_box[1] - WIDE_SPACE)
rect("met4", *strip)
for y in range(strip[1] + 400, strip[3] - 2 * VIA4_PITCH, 2 * VIA4_PITCH):
    cuts("via4", VIA4, VIA4_PITCH - VIA4, strip[0] + 300, y, strip[2] - 300, y + VIA4)
    cuts("via3", VIA3, VIA3_SPACE, strip[0] + 200, y + VIA4 + 300, strip[2] - 200, y + 2 * VIA4_PITCH - 300)

# VSS sheet on met4, clear of the tank and its D top plate
boolean("met4", ((EDGE, EDGE), (tiles_x1 + PLATE_EDGE, HEIGHT - EDGE)),
        ((tank[0] - SHEET_CUT, tank[1] - SHEET_CUT), (WIDTH, HEIGHT)))
rect("met4", *tank)
rect("met4", island[0], tank[3] - 1000, island[2], island[3])
label("D", "met4", (tank[0] + tank[2]) // 2, (tank[1] + tank[3]) // 2)


# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------
def write_png(path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    # MIM plates as outlines, so that the layers beneath stay visible
    shown = [("tap", "#7a5c2e", True), ("poly", "#d03030", True), ("rpm", "#e0a000", True),
             ("capm", "#2060c0", False), ("capm2", "#20a0a0", False), ("met4", "#202020", False)]
    figure, axes = plt.subplots(figsize=(8, 8 * HEIGHT / WIDTH + 0.6), dpi=100)
    for name, colour, filled in shown:
        number, datatype = LAYERS[name]
        polygons = [p.points for p in cell.get_polygons(layer=number, datatype=datatype)]
        if filled:
            collection = PolyCollection(polygons, facecolors=colour, edgecolors="none", alpha=0.45, label=name)
        else:
            collection = PolyCollection(polygons, facecolors="none", edgecolors=colour, linewidths=1.2,
                                        label=name)
        axes.add_collection(collection)
    axes.set_xlim(0, WIDTH / 1000)
    axes.set_ylim(0, HEIGHT / 1000)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.legend(loc="upper center", ncol=len(shown), fontsize=7, frameon=False,
                bbox_to_anchor=(0.5, 1.12))
    figure.tight_layout()
    figure.savefig(path, dpi=100)


def main():
    parser = argparse.ArgumentParser(description="Draw the BIELNA load cell")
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

    plate_um2 = 0
    for x0, y0, x1, y1 in decap:
        plate_um2 += (x1 - x0) * (y1 - y0) / 1e6
        print(f"decoupling plate w={(x1 - x0) / 1000:g} l={(y1 - y0) / 1000:g}")
    print(f"estimate {2 * plate_um2 * 2e-3:.1f} pF MIM in two layers")
    print(f"load {WIDTH / 1000:.2f} x {HEIGHT / 1000:.2f} um = {WIDTH * HEIGHT / 1e6:.0f} um2")


if __name__ == "__main__":
    main()
