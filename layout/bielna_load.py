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
TANK_SIDE   = 26.0
DEQ_WIDTH   = 2.85
DEQ_LENGTH  = 2.43
DECAP_TILE  = (30.0, 36.0)
TILE_COLUMNS = 4
TILE_ROWS    = 3
MOS_LENGTH  = 1.5
MOS_WIDTH   = 6.0
ROW_BLOCKS  = 4
BLOCK_ROWS  = 4

# -----------------------------------------------------------------------------
# Layers and rules (nm)
# -----------------------------------------------------------------------------
LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "rpm": (86, 20), "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "capm": (89, 44), "met4": (71, 20),
}
LABELS = {"met1": (68, 5), "met3": (70, 5), "met4": (71, 5)}

CONTACT     = 170
LICON_SPACE = 170
MCON_SPACE  = 190
VIA         = 150
VIA_SPACE   = 170
VIA2        = 200
VIA2_SPACE  = 200
VIA3        = 200
VIA3_PITCH  = 800
GATE_LICON  = 55
DIFF_LICON  = 40
OUTER       = GATE_LICON + CONTACT + DIFF_LICON
STRIP       = 290
STRIP_METAL = 600

# Gate heads and their bars, as distances out from the diffusion edge. The
# met2 bar keeps 0.28 um from the row's met2 band, which is wide metal.
HEAD_LICON = (190, 360)
HEAD_NPC   = (90, 460)
HEAD_POLY  = 440
HEAD_MET1  = (145, 470)
HEAD_VIA   = (265, 415)
HEAD_MET2  = (210, 490)
HEAD_VIA2  = (250, 450)
BAND_INSET = 70

# Gaps between rows: shared gate heads, or a substrate tap between two sets
SHARED_GAP = 700
TAP_GAP    = 1600
TAP        = (600, 1000)
ROW_CLEAR  = 700

EDGE       = 125
RING       = 500
RING_GAP   = 400

# MIM: capm to unrelated met3 1.34 um, via2 0.1 um clear of capm
CAPM_MET3  = 1400
CAPM_VIA2  = 200
CAPM_VIA3  = 200
PLATE_EDGE = 140
TILE_GAP   = 1000
WIDE_SPACE = 400
WIDE_MET2  = 280
SIDE_STRIP = 1900
BAR_END    = 700
VIA2_END   = 85

# De-Q resistor: contact slots, poly beyond the body, implant margins
SLOT_WIDTH  = 190
SLOT_LENGTH = 2000
SLOT_OFFSETS = (-1160, -450, 260, 970)
DEQ_END     = 2080
RPM_MARGIN  = 200
NPC_MARGIN  = 95
DEQ_RING    = 600
DEQ_CLEAR   = 1000


def nm(um):
    return round(um * 1000)


L, W = nm(MOS_LENGTH), nm(MOS_WIDTH)
PITCH = L + STRIP
TILE_W, TILE_H = nm(DECAP_TILE[0]), nm(DECAP_TILE[1])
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


def outward(edge, sign, span):
    return edge + sign * span[0], edge + sign * span[1]


# -----------------------------------------------------------------------------
# Floor plan
# -----------------------------------------------------------------------------
# The MIM tiles set the width and the MOS rows beneath them the height.
plate_x0 = EDGE + SIDE_STRIP + WIDE_SPACE
tiles_x0 = EDGE + SIDE_STRIP + CAPM_MET3
tiles_x1 = tiles_x0 + TILE_COLUMNS * TILE_W + (TILE_COLUMNS - 1) * TILE_GAP
right_via2 = tiles_x1 + CAPM_VIA2
WIDTH = right_via2 + VIA2 + VIA2_END + BAR_END
ring_in = (EDGE + RING, WIDTH - EDGE - RING)
array_x = (ring_in[0] + RING_GAP, ring_in[1] - RING_GAP)

row_y, gaps = [], []
y = EDGE + RING + ROW_CLEAR
for block in range(ROW_BLOCKS):
    for row in range(BLOCK_ROWS):
        row_y.append(y)
        y += W
        if row < BLOCK_ROWS - 1:
            gaps.append("shared")
            y += SHARED_GAP
        elif block < ROW_BLOCKS - 1:
            gaps.append("tap")
            y += TAP_GAP
HEIGHT = y + ROW_CLEAR + RING + EDGE
ring_top = (EDGE + RING, HEIGHT - EDGE - RING)

# De-Q resistor along the top right, clear of the ring and the rows
rpm_box = (ring_in[1] - DEQ_RING - nm(DEQ_LENGTH) - 2 * DEQ_END - 2 * RPM_MARGIN,
           ring_top[1] - DEQ_RING - nm(DEQ_WIDTH) - 2 * RPM_MARGIN,
           ring_in[1] - DEQ_RING, ring_top[1] - DEQ_RING)
keepout = (rpm_box[0] - DEQ_CLEAR, rpm_box[1] - DEQ_CLEAR)


def fingers_in(x0, x1):
    return (x1 - x0 - 2 * OUTER + STRIP) // PITCH


full = fingers_in(*array_x)
row_start = array_x[0] + (array_x[1] - array_x[0] - (2 * OUTER + full * L + (full - 1) * STRIP)) // 10 * 5
row_fingers = [fingers_in(row_start, keepout[0]) if y0 + W + HEAD_POLY > keepout[1] else full
               for y0 in row_y]


def gate_x(i):
    return row_start + OUTER + i * PITCH


def row_end(r):
    return gate_x(row_fingers[r] - 1) + L + OUTER


# -----------------------------------------------------------------------------
# Decoupling MOS rows
# -----------------------------------------------------------------------------
# Thin-oxide nfet_01v8 in inversion is used rather than the varactor,
# because it needs no well of its own and holds 8.0 fF/um2 within 2 % at
# every corner. Fingers of 1.5 um keep the channel's series resistance near
# 0.1 ohm at the slow hot corner (BSIM4 with acnqsmod on), against the
# 1.7 ohm of 100 pF at 915 MHz.
bars = []
for r, y0 in enumerate(row_y):
    y1, n = y0 + W, row_fingers[r]
    x1 = row_end(r)
    rect("diff", row_start, y0, x1, y1)
    rect("nsdm", row_start - 125, y0 - 125, x1 + 125, y1 + 125)

    # Source and drain strips, all on VSS
    centres = [row_start + OUTER - GATE_LICON - CONTACT // 2]
    centres += [gate_x(j) - STRIP // 2 for j in range(1, n)]
    centres += [gate_x(n - 1) + L + GATE_LICON + CONTACT // 2]
    band = (y0 + BAND_INSET, y1 - BAND_INSET)
    for x in centres:
        cuts("licon", CONTACT, LICON_SPACE, x - 85, y0 + 120, x + 85, y1 - 120)
        rect("li1", x - 85, y0 + 40, x + 85, y1 - 40)
        cuts("mcon", CONTACT, MCON_SPACE, x - 85, y0 + 60, x + 85, y1 - 60)
        rect("met1", x - STRIP_METAL // 2, y0, x + STRIP_METAL // 2, y1)
        cuts("via", VIA, VIA_SPACE, x - 75, band[0] + 85, x + 75, band[1] - 85)
    band_end = WIDTH - EDGE if n == full else x1 + 200
    rect("met2", EDGE, band[0], band_end, band[1])

    # Poly through a shared gap, else a head at the row's edge
    below_shared = r > 0 and gaps[r - 1] == "shared"
    above_shared = r < len(row_y) - 1 and gaps[r] == "shared"
    for i in range(n):
        x = gate_x(i)
        low = y0 if below_shared and i < row_fingers[r - 1] else y0 - HEAD_POLY
        high = y1 + SHARED_GAP if above_shared and i < row_fingers[r + 1] else y1 + HEAD_POLY
        rect("poly", x, low, x + L, high)
    bars.append((y1, 1, n))
    if not below_shared:
        bars.append((y0, -1, n))

# Gate heads: licons, li, mcons and met1, then met2 with via2 to the plate
tile_columns = [tiles_x0 + c * (TILE_W + TILE_GAP) for c in range(TILE_COLUMNS)]
via2_columns = [(tiles_x0 - CAPM_VIA2 - VIA2, tiles_x0 - CAPM_VIA2)]
via2_columns += [(x + TILE_W + CAPM_VIA2, x + TILE_W + TILE_GAP - CAPM_VIA2) for x in tile_columns[:-1]]
via2_columns += [(right_via2, right_via2 + VIA2)]
bar_x0 = EDGE + SIDE_STRIP + WIDE_MET2
for edge, sign, n in bars:
    first, last = gate_x(0), gate_x(n - 1) + L
    bar_x1 = WIDTH - BAR_END if n == full else last
    low, high = outward(edge, sign, HEAD_LICON)
    for i in range(n):
        cuts("licon", CONTACT, LICON_SPACE, gate_x(i) + 50, low, gate_x(i) + L - 50, high)
    rect("li1", first - 30, low, last + 30, high)
    cuts("mcon", CONTACT, MCON_SPACE, first + 50, low, last - 50, high)
    low, high = outward(edge, sign, HEAD_NPC)
    rect("npc", first - 100, low, last + 100, high)
    low, high = outward(edge, sign, HEAD_MET1)
    rect("met1", first, low, last, high)
    low, high = outward(edge, sign, HEAD_MET2)
    rect("met2", bar_x0, low, bar_x1, high)
    low, high = outward(edge, sign, HEAD_VIA)
    cuts("via", VIA, 400, bar_x0 + 85, low, min(last, bar_x1) - 85, high)
    low, high = outward(edge, sign, HEAD_VIA2)
    for x0, x1 in via2_columns:
        if bar_x0 + VIA2_END <= x0 and x1 <= bar_x1 - VIA2_END:
            cuts("via2", VIA2, VIA2_SPACE, x0, low, x1, high)

# -----------------------------------------------------------------------------
# Substrate taps
# -----------------------------------------------------------------------------
# A tap across every fourth gap keeps each row within the 15 um latch-up
# reach of a contacted tap.
tap_y = [row_y[r] + W + TAP[0] for r, kind in enumerate(gaps) if kind == "tap"]
for y in tap_y:
    y1 = y + TAP[1] - TAP[0]
    rect("tap", EDGE, y, WIDTH - EDGE, y1)
    rect("psdm", EDGE - 125, y - 125, WIDTH - EDGE + 125, y1 + 125)
    centre = (y + y1) // 2
    cuts("licon", CONTACT, 330, ring_in[0], centre - 85, ring_in[1], centre + 85)
    rect("li1", EDGE, centre - 85, WIDTH - EDGE, centre + 85)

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
# VSS spine and side strip
# -----------------------------------------------------------------------------
spine = (EDGE, EDGE, EDGE + SIDE_STRIP, HEIGHT - EDGE)
rect("met2", *spine)
rect("met3", *spine)
cuts("via", VIA, VIA_SPACE, EDGE + 85, ring_top[0], ring_in[0] - 85, ring_top[1])
cuts("via2", VIA2, VIA2_SPACE, spine[0] + 100, spine[1] + 100, spine[2] - 100, spine[3] - 100)
cuts("via3", VIA3, VIA3_PITCH - VIA3, spine[0] + 100, spine[1] + 100, spine[2] - 100, spine[3] - 100)
for r, y0 in enumerate(row_y):
    if row_fingers[r] == full:
        cuts("via", VIA, VIA_SPACE, ring_in[1] + 85, y0 + BAND_INSET + 85,
             WIDTH - EDGE - 85, y0 + W - BAND_INSET - 85)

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
cuts("via3", VIA3, VIA2_SPACE, island[0] + 90, island[1] + 90, island[2] - 90, island[3] - 90)

# -----------------------------------------------------------------------------
# MIM tiles over the rows
# -----------------------------------------------------------------------------
tile_rows = [EDGE + PLATE_EDGE + r * (TILE_H + TILE_GAP) for r in range(TILE_ROWS)]
tiles_y1 = tile_rows[-1] + TILE_H
assert tiles_y1 <= HEIGHT - EDGE - PLATE_EDGE, "tiles above the plate"
tank = (tile_columns[-1], tile_rows[-1], tile_columns[-1] + TANK, tile_rows[-1] + TANK)
assert island[1] - tank[3] >= CAPM_MET3 + 100, "tank capacitor too close to the D island"
decap = [(x, y, x + TILE_W, y + TILE_H) for y in tile_rows for x in tile_columns
         if (x, y) != (tank[0], tank[1])]
for tile in decap + [tank]:
    rect("capm", *tile)
    cuts("via3", VIA3, VIA3_PITCH - VIA3, tile[0] + CAPM_VIA3, tile[1] + CAPM_VIA3,
         tile[2] - CAPM_VIA3, tile[3] - CAPM_VIA3)

# VDD plate with a hole around the D island
plate = gdstk.rectangle((plate_x0 / 1000, EDGE / 1000), ((WIDTH - EDGE) / 1000, (HEIGHT - EDGE) / 1000))
hole = gdstk.rectangle(((island[0] - WIDE_SPACE) / 1000, (island[1] - WIDE_SPACE) / 1000),
                       ((island[2] + WIDE_SPACE) / 1000, (HEIGHT - EDGE) / 1000))
for polygon in gdstk.boolean(plate, hole, "not", layer=LAYERS["met3"][0], datatype=LAYERS["met3"][1]):
    cell.add(polygon)
label("VDD", "met3", (plate_x0 + tiles_x0) // 2, HEIGHT // 2)

# Top plates: VSS over the decoupling tiles and side strip, D over the tank
sheet = gdstk.rectangle((EDGE / 1000, EDGE / 1000), ((tiles_x1 + 100) / 1000, (HEIGHT - EDGE) / 1000))
corner = gdstk.rectangle(((tank[0] - 500) / 1000, (tank[1] - 500) / 1000), (WIDTH / 1000, HEIGHT / 1000))
for polygon in gdstk.boolean(sheet, corner, "not", layer=LAYERS["met4"][0], datatype=LAYERS["met4"][1]):
    cell.add(polygon)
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

    # MIM plates as outlines, so that the rows beneath stay visible
    shown = [("diff", "#3a9d3a", True), ("tap", "#7a5c2e", True), ("poly", "#d03030", True),
             ("rpm", "#e0a000", True), ("capm", "#2060c0", False), ("met4", "#202020", False)]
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

    fingers = sum(row_fingers)
    gate_um2 = fingers * MOS_WIDTH * MOS_LENGTH
    mim_um2 = len(decap) * DECAP_TILE[0] * DECAP_TILE[1]
    print(f"rows {len(row_y)}, fingers {fingers} of {MOS_WIDTH:g} x {MOS_LENGTH:g} um, "
          f"nfet w={fingers * MOS_WIDTH:g} nf={fingers}")
    print(f"decoupling tiles {len(decap)} of {DECAP_TILE[0]:g} x {DECAP_TILE[1]:g} um")
    print(f"estimate {gate_um2 * 8e-3:.1f} pF MOS + {mim_um2 * 2e-3:.1f} pF MIM")
    print(f"load {WIDTH / 1000:.2f} x {HEIGHT / 1000:.2f} um = {WIDTH * HEIGHT / 1e6:.0f} um2")


if __name__ == "__main__":
    main()
