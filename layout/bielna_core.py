#!/usr/bin/env python3
# =============================================================================
# bielna_core.py  drawn core of the input device, split cascode and mirror
# =============================================================================

import argparse
from pathlib import Path

import gdstk


# -----------------------------------------------------------------------------
# Options
# -----------------------------------------------------------------------------
def options():
    parser = argparse.ArgumentParser(description="Draw the BIELNA core")
    parser.add_argument("gds")
    parser.add_argument("--png")
    parser.add_argument("--cell", default="bielna_core")
    parser.add_argument("--m1-fingers", type=int, default=180)
    parser.add_argument("--m1-width", type=float, default=4.11, help="um a finger")
    parser.add_argument("--m3-fingers", type=int, default=6)
    parser.add_argument("--feeds", type=int, default=7, help="met3 trunks over the rows")
    return parser.parse_args()


ARGS = options()

# -----------------------------------------------------------------------------
# Devices (um)
# -----------------------------------------------------------------------------
M1_FINGERS = ARGS.m1_fingers
M1_WIDTH   = ARGS.m1_width
M1_LENGTH  = 0.25
M2_WIDTH   = 5.0
M2_LENGTH  = 0.15
M3_FINGERS = ARGS.m3_fingers

# Split cascode M2C, M2A and M2B, left to right: fingers, drain, gate
M2_GROUPS = [(12, "VDD", "VGC"), (4, "D", "VCAS"), (12, "D", "VGB")]
M2_FINGERS = sum(fingers for fingers, _, _ in M2_GROUPS)

DUMMIES     = 2
HEAD_LICONS = 2
HEAD_MCONS  = 2
FEEDS       = ARGS.feeds

# -----------------------------------------------------------------------------
# Layers and rules (nm)
# -----------------------------------------------------------------------------
LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "li1": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20),
}
LABELS = {"met1": (68, 5), "met2": (69, 5)}

CONTACT     = 170
LICON_SPACE = 170
MCON_SPACE  = 190
VIA         = 150
VIA_SPACE   = 170
VIA2        = 200
VIA2_SPACE  = 200
GATE_LICON  = 55
DIFF_LICON  = 40
POLY_DIFF   = 75
HEAD_GAP    = 190
POLY_END    = 80
NPC_LICON   = 100

# The inner strips are wider than the outer ones by the poly-to-diffusion
# space, so that a dummy one finger pitch out clears the outer strip.
OUTER    = GATE_LICON + CONTACT + DIFF_LICON
INNER    = OUTER + POLY_DIFF
M2_INNER = 290
M2_OUTER = 450

# Wide metal stays under 3 um so that the wide-metal spacing never applies,
# except for the gate strap along the top, the only wide met3.
BUS       = 2900
TOP_STRAP = 6000
BUS_EDGE  = HEAD_GAP - 30
STRAP_GAP = 200
RING_GAP  = 800
RING      = 500


def nm(um):
    return round(um * 1000)


L1, W1 = nm(M1_LENGTH), nm(M1_WIDTH)
L2, W2 = nm(M2_LENGTH), nm(M2_WIDTH)
P1 = L1 + INNER
P2 = L2 + M2_INNER
HEAD = HEAD_GAP + HEAD_LICONS * CONTACT + (HEAD_LICONS - 1) * LICON_SPACE + POLY_END
HEAD_WIDTH = max(L1, CONTACT + 2 * POLY_END)
HEAD_LI = max(HEAD_LICONS * CONTACT + (HEAD_LICONS - 1) * LICON_SPACE,
              HEAD_MCONS * CONTACT + (HEAD_MCONS - 1) * MCON_SPACE)
ROW_PITCH = W1 + BUS + 2 * BUS_EDGE


def row_plan(rows):
    """Fingers in each row and M3's share of a centre row, or None."""
    per_row, left = divmod(M1_FINGERS + M3_FINGERS, rows)
    m3_row = M3_FINGERS if rows % 2 else M3_FINGERS // 2
    if left or per_row % 2 or m3_row % 2 or (per_row - m3_row) % 4:
        return None
    return per_row, m3_row


# Fewest rows that keep every row and both halves beside M3 even
assert M3_FINGERS % 2 == 0 and M1_FINGERS % M3_FINGERS == 0, \
    "M3 fingers must be even and divide the M1 fingers"
RATIO = M1_FINGERS // M3_FINGERS
ROWS = next((rows for rows in range(2, 9) if row_plan(rows)), None)
assert ROWS, "no plan of 2 to 8 rows keeps the rows and M3's neighbours even"
PER_ROW, M3_PER_ROW = row_plan(ROWS)
assert P1 - HEAD_WIDTH >= 210, "M1 heads closer than the poly space"

cell = gdstk.Cell(ARGS.cell)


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


def overlap(a, b, margin):
    x0, y0 = max(a[0], b[0]) + margin, max(a[1], b[1]) + margin
    x1, y1 = min(a[2], b[2]) - margin, min(a[3], b[3]) - margin
    return (x0, y0, x1, y1) if x1 > x0 and y1 > y0 else None


def straps(y0, width, nets):
    count = 2 * max(1, round(width / 4500)) + 1
    height = (width - (count - 1) * STRAP_GAP) // count // 5 * 5
    return [(y0 + k * (height + STRAP_GAP), y0 + k * (height + STRAP_GAP) + height,
             nets[k % 2]) for k in range(count)]


def strips(x0, y0, width, columns, metal, strap_list):
    """Licons, li1, mcons and met1 of each diffusion strip, via1 to its own straps."""
    for x, net in columns:
        centre = x0 + x + CONTACT // 2
        cuts("licon", CONTACT, LICON_SPACE, centre - 85, y0 + 120, centre + 85, y0 + width - 120)
        rect("li1", centre - 85, y0 + 40, centre + 85, y0 + width - 40)
        cuts("mcon", CONTACT, MCON_SPACE, centre - 85, y0 + 60, centre + 85, y0 + width - 60)
        rect("met1", centre - metal // 2, y0, centre + metal // 2, y0 + width)
        for low, high, strap_net in strap_list:
            if strap_net == net:
                cuts("via", VIA, VIA_SPACE, centre - 75, low + 90, centre + 75, high - 90)


def head_licons(x, edge, sign):
    for k in range(HEAD_LICONS):
        y = edge + sign * (HEAD_GAP + k * (CONTACT + LICON_SPACE))
        rect("licon", x - 85, y, x + 85, y + sign * CONTACT)
    contacted.setdefault((edge, sign), []).append(x)


# -----------------------------------------------------------------------------
# M1 and M3 rows
# -----------------------------------------------------------------------------
half = (PER_ROW - M3_PER_ROW) // 2
centre_rows = (ROWS // 2,) if ROWS % 2 else (ROWS // 2 - 1, ROWS // 2)
kinds = {r: ["m1"] * PER_ROW for r in range(ROWS)}
for r in centre_rows:
    kinds[r] = ["m1"] * half + ["m3"] * M3_PER_ROW + ["m1"] * half

row_length = 2 * OUTER + PER_ROW * L1 + (PER_ROW - 1) * INNER
row_y = [r * ROW_PITCH for r in range(ROWS)]
gate_x = [OUTER + i * P1 for i in range(-DUMMIES, PER_ROW + DUMMIES)]
heads = []
contacted = {}
row_straps = {}

for r, y0 in enumerate(row_y):
    rect("diff", 0, y0, row_length, y0 + W1)
    rect("nsdm", -125, y0 - 125, row_length + 125, y0 + W1 + 125)
    for x in gate_x:
        rect("poly", x, y0 - HEAD, x + L1, y0 + W1 + HEAD)
        if HEAD_WIDTH > L1:
            middle = x + L1 // 2
            for edge, sign in ((y0, -1), (y0 + W1, 1)):
                rect("poly", middle - HEAD_WIDTH // 2, edge + sign * (HEAD_GAP - 50),
                     middle + HEAD_WIDTH // 2, edge + sign * HEAD)

    columns = []
    for j in range(PER_ROW + 1):
        if j == 0:
            x = OUTER - GATE_LICON - CONTACT
        elif j == PER_ROW:
            x = row_length - OUTER + GATE_LICON
        else:
            x = OUTER + j * P1 - INNER // 2 - CONTACT // 2
        inside_m3 = 0 < j < PER_ROW and kinds[r][j - 1] == kinds[r][j] == "m3"
        net = "S" if j % 2 == 0 else ("IREF" if inside_m3 else "MID")
        columns.append((x, net))
    row_straps[r] = straps(y0, W1, ("S", "MID"))
    strips(0, y0, W1, columns, INNER, row_straps[r])

    for i, kind in enumerate(kinds[r]):
        x = OUTER + i * P1 + L1 // 2
        heads.append((x, y0, -1, kind, "bottom"))
        heads.append((x, y0 + W1, 1, kind, "top"))

# Head li1 and mcons to the gate bus
for x, edge, sign, kind, end in heads:
    rect("li1", x - 165, edge + sign * HEAD_GAP, x + 165, edge + sign * (HEAD_GAP + HEAD_LI))
    if kind == "m1":
        for k in range(HEAD_MCONS):
            y = edge + sign * (HEAD_GAP + k * (CONTACT + MCON_SPACE))
            rect("mcon", x - 85, y, x + 85, y + sign * CONTACT)

# -----------------------------------------------------------------------------
# Gate head contacts
# -----------------------------------------------------------------------------
for x, edge, sign, kind, end in heads:
    if kind == "m3" or end == "top":
        head_licons(x, edge, sign)

# Far ends: the bottom head of every M1 finger
for x, edge, sign, kind, end in heads:
    if kind == "m1" and end == "bottom":
        head_licons(x, edge, sign)

# One npc strip over each run of contacted heads
stack = HEAD_LICONS * CONTACT + (HEAD_LICONS - 1) * LICON_SPACE
for (edge, sign), xs in contacted.items():
    xs = sorted(xs)
    runs = [[xs[0]]]
    for x in xs[1:]:
        if x - runs[-1][-1] == P1:
            runs[-1].append(x)
        else:
            runs.append([x])
    for run in runs:
        rect("npc", run[0] - 85 - NPC_LICON, edge + sign * (HEAD_GAP - NPC_LICON),
             run[-1] + 85 + NPC_LICON, edge + sign * (HEAD_GAP + stack + NPC_LICON))

# -----------------------------------------------------------------------------
# Mirror gate and drain
# -----------------------------------------------------------------------------
# The mirror's li1 and met1 reach into the bus above its lowest row, and with
# an even row count also down from the row above that bus.
low_row = centre_rows[0]
high_row = low_row + 1
shared = len(centre_rows) == 2
m3_first = OUTER + half * P1
m3_last = m3_first + (M3_PER_ROW - 1) * P1 + L1
top = row_y[high_row] - HEAD_GAP
if not shared:
    top -= HEAD_LI + 170
block = (m3_first + L1 // 2 - 165, row_y[low_row] + W1 + HEAD_GAP,
         m3_last - L1 // 2 + 165, top)
centre_y = (block[1] + block[3]) // 2 // 5 * 5
bar_top = row_y[high_row] if shared else centre_y + 350
rect("li1", *block)

iref_x = [OUTER + (half + k) * P1 - INNER // 2 for k in range(1, M3_PER_ROW, 2)]
for x in iref_x:
    rect("li1", x - 85, row_y[low_row] + W1 - 40, x + 85, block[1])
    if shared:
        rect("li1", x - 85, block[3], x + 85, row_y[high_row] + 40)
    cuts("mcon", CONTACT, MCON_SPACE, x - 85, block[1], x + 85, min(block[3], bar_top - 60))
    rect("met1", x - INNER // 2, row_y[low_row] + W1, x + INNER // 2, bar_top)
    cuts("via", VIA, VIA_SPACE, x - 75, centre_y - 295, x + 75, centre_y + 295)
rect("met1", iref_x[0] - INNER // 2, centre_y - 350, iref_x[-1] + INNER // 2, centre_y + 350)

# -----------------------------------------------------------------------------
# Gate bus
# -----------------------------------------------------------------------------
left, right = -BUS, row_length + BUS
buses = [(row_y[0] - BUS_EDGE - BUS, row_y[0] - BUS_EDGE)]
buses += [(y + W1 + BUS_EDGE, y + ROW_PITCH - BUS_EDGE) for y in row_y[:-1]]
buses += [(row_y[-1] + W1 + BUS_EDGE, row_y[-1] + W1 + BUS_EDGE + BUS)]
iref_bus = high_row

met3_strips = [(left, y0 + 240, right, y1 - 240) for y0, y1 in buses]
met3_strips[0] = (left, buses[0][0], right, buses[0][1] - 240)
met3_strips[-1] = (left, buses[-1][0] + 240, right, buses[-1][0] + TOP_STRAP)
for index, (y0, y1) in enumerate(buses):
    if index == iref_bus:
        metal1 = [(left, y0, m3_first, y1), (m3_last, y0, right, y1)]
        if not shared:
            metal1.append((m3_first, centre_y + 550, m3_last, y1))
        metal2 = [(left, y0, right, centre_y - 550), (left, centre_y + 550, right, y1)]
    else:
        metal1 = [(left, y0, right, y1)]
        metal2 = [(left, y0, right, y1)]
    rect("met3", *met3_strips[index])
    for piece in metal1:
        rect("met1", *piece)
    for piece in metal2:
        rect("met2", *piece)
        for lower in metal1:
            area = overlap(piece, lower, 85)
            if area:
                cuts("via", VIA, VIA_SPACE, *area)
        area = overlap(piece, met3_strips[index], 100)
        if area:
            cuts("via2", VIA2, VIA2_SPACE, *area)

# A substrate tap down the middle of the inner buses keeps the centre rows
# within the 15 um latch-up reach when there are three rows or more.
inner_taps = [((y0 + y1) // 2 // 5 * 5) for index, (y0, y1) in enumerate(buses)
              if 0 < index < len(buses) - 1 and index != iref_bus]
for y in inner_taps:
    rect("tap", gate_x[0], y - 170, gate_x[-1] + L1, y + 170)
    rect("psdm", gate_x[0] - 125, y - 295, gate_x[-1] + L1 + 125, y + 295)
    cuts("licon", CONTACT, 330, gate_x[0] + 120, y - 85, gate_x[-1] + L1 - 120, y + 85)

# Met3 trunks across the rows, joined by the wider strap along the top
trunks = [(-BUS // 2 + k * (row_length + BUS) // (FEEDS - 1)) // 5 * 5 for k in range(FEEDS)]
for x in trunks:
    rect("met3", x - BUS // 2, buses[0][0], x + BUS // 2, buses[-1][0] + TOP_STRAP)
label("G", "met2", row_length // 2, (buses[-1][0] + buses[-1][1]) // 2)

# -----------------------------------------------------------------------------
# Source, middle node and mirror port
# -----------------------------------------------------------------------------
s_collector = (left - 1200 - BUS, left - 1200)
mid_collector = (right + 400, right + 400 + BUS)
for r in range(ROWS):
    for y0, y1, net in row_straps[r]:
        if net == "S":
            rect("met2", s_collector[0], y0, row_length + 100, y1)
        else:
            rect("met2", -100, y0, mid_collector[1], y1)
collector = (s_collector[0], row_y[0], s_collector[1], row_y[-1] + W1)
rect("met2", *collector)
label("S", "met2", (s_collector[0] + s_collector[1]) // 2, (collector[1] + collector[3]) // 2)

rect("met3", *collector)
cuts("via2", VIA2, VIA2_SPACE, *overlap(collector, collector, 100))

rect("met2", left - 900, centre_y - 350, iref_x[-1] + 170, centre_y + 350)
label("IREF", "met2", left - 600, centre_y)

# -----------------------------------------------------------------------------
# M2 split cascode
# -----------------------------------------------------------------------------
# One row of M2C, M2A and M2B. Even groups put a MID strip at each boundary,
# so that the groups share MID strips and only their gates are apart.
assert all(fingers % 2 == 0 for fingers, _, _ in M2_GROUPS), "M2 groups must be even"
m2_length = 2 * M2_OUTER + M2_FINGERS * L2 + (M2_FINGERS - 1) * M2_INNER
x2 = mid_collector[1] + 600
y2 = ((row_y[0] + row_y[-1] + W1) // 2 - W2 // 2) // 5 * 5
rect("diff", x2, y2, x2 + m2_length, y2 + W2)
rect("nsdm", x2 - 125, y2 - 125, x2 + m2_length + 125, y2 + W2 + 125)
m2_gates = [x2 + M2_OUTER + i * P2 for i in range(M2_FINGERS)]
for x in m2_gates:
    rect("poly", x, y2 - 480, x + L2, y2 + W2 + 480)

drains = [drain for fingers, drain, _ in M2_GROUPS for _ in range(fingers)]
columns = []
for j in range(M2_FINGERS + 1):
    if j == 0:
        x = M2_OUTER - 60 - CONTACT
    elif j == M2_FINGERS:
        x = m2_length - M2_OUTER + 60
    else:
        x = M2_OUTER + j * P2 - M2_INNER // 2 - CONTACT // 2
    columns.append((x, "MID" if j % 2 == 0 else drains[j]))

# The middle strap is VDD over M2C and D over M2A and M2B
m2_straps = straps(y2, W2, ("MID", "D"))
strips(x2, y2, W2, columns, 260,
       m2_straps + [(y0, y1, "VDD") for y0, y1, net in m2_straps if net == "D"])

d_collector = (x2 + m2_length + 600, x2 + m2_length + 600 + BUS)
vdd_x = [x2 + x + CONTACT // 2 for x, net in columns if net == "VDD"]
d_x = [x2 + x + CONTACT // 2 for x, net in columns if net == "D"]
for y0, y1, net in m2_straps:
    if net == "MID":
        rect("met2", mid_collector[0], y0, x2 + columns[-1][0] + 300, y1)
    else:
        vdd_strap = (vdd_x[0] - 300, y0, vdd_x[-1] + 300, y1)
        rect("met2", *vdd_strap)
        rect("met2", d_x[0] - 385, y0, d_collector[1], y1)
mid_low = min(row_y[0], m2_straps[0][0])
mid_high = max(row_y[-1] + W1, m2_straps[-1][1])
rect("met2", mid_collector[0], mid_low, mid_collector[1], mid_high)
rect("met2", d_collector[0], m2_straps[0][0], d_collector[1], m2_straps[-1][1])
label("MID", "met2", (mid_collector[0] + mid_collector[1]) // 2, (mid_low + mid_high) // 2)
label("D", "met2", (d_collector[0] + d_collector[1]) // 2, y2 + W2 // 2)
label("VDD", "met2", (vdd_strap[0] + vdd_strap[2]) // 2, (vdd_strap[1] + vdd_strap[3]) // 2)

# Gate straps of each group, contacted at both ends. The outer groups join
# their two straps in met1 beyond the row (the left link under the MID
# collector), the middle one in met3 across it.
# At a boundary the strap stops at the finger's outer edge, 290 nm from the
# next group's, and that finger's licon and mcon move 60 nm inward.
links = [(mid_collector[1] - 800, mid_collector[1]),
         (d_collector[1] + 500, d_collector[1] + 1300)]
# One npc strip per side, since the group gaps are under the npc spacing
for edge, sign in ((y2, -1), (y2 + W2, 1)):
    rect("npc", m2_gates[0] + L2 // 2 - 185, edge + sign * 130,
         m2_gates[-1] + L2 // 2 + 185, edge + sign * 500)
first_finger = 0
for index, (fingers, _, gate) in enumerate(M2_GROUPS):
    centres = [x + L2 // 2 for x in m2_gates[first_finger:first_finger + fingers]]
    first_finger += fingers
    after_left, before_right = index > 0, index < len(M2_GROUPS) - 1
    shifts = [0] * fingers
    if after_left:
        shifts[0] = 60
    if before_right:
        shifts[-1] = -60
    cut_low = centres[0] + shifts[0] - 85
    cut_high = centres[-1] + shifts[-1] + 85
    poly_low = centres[0] - (L2 // 2 if after_left else 165)
    poly_high = centres[-1] + (L2 // 2 if before_right else 165)
    bar_low = cut_low - 60 if after_left else links[0][0]
    bar_high = cut_high + 60 if before_right else links[1][1]
    for edge, sign in ((y2, -1), (y2 + W2, 1)):
        rect("poly", poly_low, edge + sign * 150, poly_high, edge + sign * 480)
        for centre, shift in zip(centres, shifts):
            rect("licon", centre + shift - 85, edge + sign * 230, centre + shift + 85, edge + sign * 400)
            rect("mcon", centre + shift - 85, edge + sign * 230, centre + shift + 85, edge + sign * 400)
        rect("li1", cut_low - 80, edge + sign * 230, cut_high + 80, edge + sign * 400)
        bar = (bar_low, min(edge + sign * 200, edge + sign * 1200),
               bar_high, max(edge + sign * 200, edge + sign * 1200))
        rect("met1", *bar)
        if after_left and before_right:
            rect("met2", *bar)
            cuts("via", VIA, VIA_SPACE, *overlap(bar, bar, 90))
            cuts("via2", VIA2, VIA2_SPACE, *overlap(bar, bar, 100))
    if not after_left:
        rect("met1", links[0][0], y2 - 1200, links[0][1], y2 + W2 + 1200)
    elif not before_right:
        rect("met1", links[1][0], y2 - 1200, links[1][1], y2 + W2 + 1200)
    else:
        rect("met3", bar_low, y2 - 1200, bar_high, y2 + W2 + 1200)
    label(gate, "met1", (centres[0] + centres[-1]) // 2, y2 + W2 + 700)

# -----------------------------------------------------------------------------
# Substrate tap ring
# -----------------------------------------------------------------------------
(bx0, by0), (bx1, by1) = cell.bounding_box()
inner = (nm(bx0) - RING_GAP, nm(by0) - RING_GAP, nm(bx1) + RING_GAP, nm(by1) + RING_GAP)
outer = (inner[0] - RING, inner[1] - RING, inner[2] + RING, inner[3] + RING)
sides = [(outer[0], outer[1], outer[2], inner[1]), (outer[0], inner[3], outer[2], outer[3]),
         (outer[0], inner[1], inner[0], inner[3]), (inner[2], inner[1], outer[2], inner[3])]
for side in sides:
    rect("tap", *side)
    rect("li1", *side)
    cuts("licon", CONTACT, 330, *overlap(side, side, 165))
    cuts("mcon", CONTACT, 330, *overlap(side, side, 165))
    rect("met1", *side)
for y in inner_taps:
    rect("li1", inner[0], y - 170, gate_x[-1] + L1, y + 170)
rect("psdm", outer[0] - 125, outer[1] - 125, outer[2] + 125, inner[1] + 125)
rect("psdm", outer[0] - 125, inner[3] - 125, outer[2] + 125, outer[3] + 125)
rect("psdm", outer[0] - 125, inner[1], inner[0] + 125, inner[3])
rect("psdm", inner[2] - 125, inner[1], outer[2] + 125, inner[3])
label("VSS", "met1", (outer[0] + outer[2]) // 2, (outer[1] + inner[1]) // 2)


# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------
def write_png(path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    shown = [("diff", "#3a9d3a"), ("tap", "#7a5c2e"), ("poly", "#d03030"),
             ("met1", "#3060d0"), ("met2", "#c040c0"), ("met3", "#20a0a0")]
    width, height = (outer[2] - outer[0]) / 1000, (outer[3] - outer[1]) / 1000
    figure, axes = plt.subplots(figsize=(8, 8 * height / width + 0.6), dpi=100)
    for name, colour in shown:
        number, datatype = LAYERS[name]
        polygons = [p.points for p in cell.get_polygons(layer=number, datatype=datatype)]
        axes.add_collection(PolyCollection(polygons, facecolors=colour, edgecolors="none",
                                           alpha=0.45, label=name))
    axes.set_xlim(outer[0] / 1000, outer[2] / 1000)
    axes.set_ylim(outer[1] / 1000, outer[3] / 1000)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.legend(loc="upper center", ncol=len(shown), fontsize=7, frameon=False,
                bbox_to_anchor=(0.5, 1.12))
    figure.tight_layout()
    figure.savefig(path, dpi=100)


def main():
    args = ARGS
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    Path(args.gds).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.gds)
    if args.png:
        Path(args.png).parent.mkdir(parents=True, exist_ok=True)
        write_png(args.png)

    width, height = (outer[2] - outer[0]) / 1000, (outer[3] - outer[1]) / 1000
    print(f"{cell.name}: M1 {M1_FINGERS} x {M1_WIDTH} um, M3 {M3_FINGERS} fingers at ratio {RATIO}")
    print(f"rows {ROWS} x {PER_ROW} fingers, pitch {P1 / 1000:.3f} um, "
          f"strips {INNER / 1000:.3f} inner {OUTER / 1000:.3f} outer")
    print(f"gate heads {HEAD_LICONS} licons and {HEAD_MCONS} mcons, {FEEDS} met3 trunks")
    print(f"core {width:.2f} x {height:.2f} um = {width * height / 1e6:.5f} mm2")


if __name__ == "__main__":
    main()
