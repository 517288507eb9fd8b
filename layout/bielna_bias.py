#!/usr/bin/env python3
# =============================================================================
# bielna_bias.py  drawn bias, gate filter and mode switch cell
# =============================================================================

import argparse
from pathlib import Path

import gdstk

# -----------------------------------------------------------------------------
# Devices (um)
# -----------------------------------------------------------------------------
RB_WIDTH    = 0.35
RB_LENGTH   = 15.905
RB_SEGMENTS = 8
RC_WIDTH    = 0.35
RC_LENGTH   = 11.0

CAP_BIG   = 32.0
CAP_SMALL = 22.0

GATE_LENGTH   = 0.15
SWITCH_N      = 2.0
SWITCH_P      = 0.42
INVERTER_N    = 0.42
INVERTER_P    = 0.84
SHUNT_N       = 2.0
SHUNT_FINGERS = 4

# -----------------------------------------------------------------------------
# Layers and rules (nm)
# -----------------------------------------------------------------------------
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "polyres": (66, 13), "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "rpm": (86, 20), "li1": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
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
VIA3_SPACE  = 400
IMPLANT     = 125
TRACK       = 160
TAP         = 410
WELL        = 180
OUTER       = 450
INNER       = 290
ENDCAP      = 130

# Resistor heads as the kit's res_high_po cell draws them
HEAD        = 2080
HEAD_LICON  = 2000
HEAD_CUT    = 190
HEAD_PITCH  = 360
RES_SPACE   = 480
RPM_SIDE    = 460
RPM_END     = 200
NPC_MARGIN  = 95
PSDM_MARGIN = 110

# A MIM plate keeps 1.34 um from unrelated met3, so every via stack that
# lands a top plate stays that far from the nearest capm edge.
PLATE       = 300
TOP_INSET   = 300
VIA3_INSET  = 400
CAP_GAP     = 4000
ROW_GAP     = 1500
CAPM_CLEAR  = 1340

RING_GAP = 800
RING     = 500


def nm(um):
    return round(um * 1000)


cell = gdstk.Cell("bielna_bias")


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


def mcon_pad(x, y):
    """One mcon on li1 under a met1 pad, centred on (x, y)."""
    rect("mcon", x - 85, y - 85, x + 85, y + 85)
    rect("met1", x - TRACK, y - TRACK, x + TRACK, y + TRACK)


def via_stack(x, y, top):
    """Vias from met1 up to the given metal, stacked on (x, y)."""
    steps = [("via", VIA, "met2", 200), ("via2", VIA2, "met3", 300), ("via3", VIA3, "met4", 300)]
    rect("met1", x - TRACK, y - TRACK, x + TRACK, y + TRACK)
    for cut, size, metal, half in steps:
        rect(cut, x - size // 2, y - size // 2, x + size // 2, y + size // 2)
        rect(metal, x - half, y - half, x + half, y + half)
        if metal == top:
            return


# -----------------------------------------------------------------------------
# MIM capacitors
# -----------------------------------------------------------------------------
BIG, SMALL = nm(CAP_BIG), nm(CAP_SMALL)
RIGHT = BIG + CAP_GAP
TOP = SMALL + ROW_GAP

# Capm boxes, the big ones on top and the small ones at the outer corners
CAPS = {
    "XCB":  (0, TOP, BIG, TOP + BIG),
    "XCC":  (RIGHT, TOP, RIGHT + BIG, TOP + BIG),
    "XCGB": (0, 0, SMALL, SMALL),
    "XCGC": (RIGHT + BIG - SMALL, 0, RIGHT + BIG, SMALL),
}

for box in CAPS.values():
    rect("capm", *box)
    rect("met4", *grow(box, -TOP_INSET))
    cuts("via3", VIA3, VIA3_SPACE, *grow(box, -VIA3_INSET))

# Bottom plates on VSS, one for each column
left_plates = [grow(CAPS["XCB"], PLATE), grow(CAPS["XCGB"], PLATE)]
right_plates = [grow(CAPS["XCC"], PLATE), grow(CAPS["XCGC"], PLATE)]
for upper, lower in (left_plates, right_plates):
    rect("met3", *upper)
    rect("met3", *lower)
    rect("met3", lower[0], lower[3], lower[2], upper[1])

# Free area between the small capacitors, under the big ones
area_x0 = SMALL + CAPM_CLEAR
area_x1 = RIGHT + BIG - SMALL - CAPM_CLEAR
area_y1 = TOP - CAPM_CLEAR

# -----------------------------------------------------------------------------
# Resistors
# -----------------------------------------------------------------------------


def resistor_row(x0, y0, segments, width, length):
    """Straight res_high_po segments along x, stacked downward from y0 and
    joined in series by li1 at alternate ends. Returns the two free heads."""
    pitch = width + RES_SPACE
    body_x0, body_x1 = x0 + HEAD, x0 + HEAD + length
    x1 = body_x1 + HEAD
    heads = []
    for k in range(segments):
        top = y0 - k * pitch
        bottom = top - width
        rect("poly", x0, bottom, x1, top)
        rect("polyres", body_x0, bottom, body_x1, top)
        rect("npc", x0 - NPC_MARGIN, bottom - NPC_MARGIN, x1 + NPC_MARGIN, top + NPC_MARGIN)
        count = max(1, (width - 330 + HEAD_PITCH // 2) // HEAD_PITCH)
        first = ((bottom + top) // 2 - ((count - 1) * HEAD_PITCH + HEAD_CUT) // 2) // 5 * 5
        for left, right in ((body_x0 - HEAD_LICON, body_x0), (body_x1, body_x1 + HEAD_LICON)):
            for c in range(count):
                y = first + c * HEAD_PITCH
                rect("licon", left, y, right, y + HEAD_CUT)
            rect("li1", left - 80, bottom, right + 80, top)
        heads.append(((x0, bottom, body_x0, top), (body_x1, bottom, x1, top)))
    for k in range(segments - 1):
        end = 1 if k % 2 == 0 else 0
        upper, lower = heads[k][end], heads[k + 1][end]
        rect("li1", upper[0], lower[1], upper[2], upper[3])
    bottom = y0 - (segments - 1) * pitch - width
    rect("rpm", x0 - RPM_END, bottom - RPM_SIDE, x1 + RPM_END, y0 + RPM_SIDE)
    rect("psdm", x0 - PSDM_MARGIN, bottom - PSDM_MARGIN, x1 + PSDM_MARGIN, y0 + PSDM_MARGIN)
    first_free = heads[0][0]
    last_free = heads[-1][0] if segments % 2 == 0 else heads[-1][1]
    return first_free, last_free


# Rb along the bottom, hanging from its top segment
rb_x0 = area_x0
rb_top = (RB_SEGMENTS - 1) * (nm(RB_WIDTH) + RES_SPACE) + nm(RB_WIDTH)
iref_head, g_head = resistor_row(rb_x0, rb_top, RB_SEGMENTS, nm(RB_WIDTH), nm(RB_LENGTH))
rb_x1 = rb_x0 + 2 * HEAD + nm(RB_LENGTH)
rb_rpm_top = rb_top + RPM_SIDE

for head in (iref_head, g_head):
    cuts("mcon", CONTACT, MCON_SPACE, head[0] + 100, head[1] + 90, head[2] - 100, head[3] - 90)
    rect("met1", head[0] + 40, head[1], head[2] - 40, head[3])
label("G", "met1", (g_head[0] + g_head[2]) // 2, (g_head[1] + g_head[3]) // 2)

# -----------------------------------------------------------------------------
# Transistors
# -----------------------------------------------------------------------------
L          = nm(GATE_LENGTH)
TAP_Y0     = rb_rpm_top + 600
TAP_Y1     = TAP_Y0 + TAP
N_Y0       = TAP_Y1 + 460
N_TOP      = N_Y0 + nm(SWITCH_N)
MID_Y      = N_Y0 + nm(SWITCH_N) // 2
LOW_TRACK  = N_TOP + 700
HIGH_TRACK = LOW_TRACK + 900
P_Y0       = HIGH_TRACK + 800
NTAP_Y0    = P_Y0 + nm(INVERTER_P) + 360
NTAP_Y1    = NTAP_Y0 + TAP


def diffusion(x0, y0, height, strips, kind):
    """Strips left to right with a gate between neighbours, each strip with
    licons and li1; returns strip and gate spans along x."""
    spans, gates, x = [], [], x0
    for index, strip in enumerate(strips):
        spans.append((x, x + strip))
        x += strip
        if index < len(strips) - 1:
            gates.append((x, x + L))
            x += L
    rect("diff", x0, y0, x, y0 + height)
    rect("nsdm" if kind == "n" else "psdm", x0 - IMPLANT, y0 - IMPLANT, x + IMPLANT, y0 + height + IMPLANT)
    for low, high in spans:
        centre = (low + high) // 2
        cuts("licon", CONTACT, LICON_SPACE, centre - 85, y0 + 80, centre + 85, y0 + height - 80)
        rect("li1", centre - 85, y0, centre + 85, y0 + height)
    return spans, gates


def centre(span):
    return (span[0] + span[1]) // 2


def gate_contact(gate, y):
    """Poly pad on the source side of a gate, contacted up to met1."""
    x0 = gate[0]
    rect("poly", x0 - 180, y - 165, gate[1], y + 165)
    rect("licon", x0 - 100, y - 85, x0 + 70, y + 85)
    rect("npc", x0 - 200, y - 185, x0 + 170, y + 185)
    rect("li1", x0 - 100, y - 165, x0 + 70, y + 165)
    mcon_pad(x0 - 15, y)
    return x0 - 15


# Shunt on IREF, drains on the inner strips
shunt_x0 = rb_x0 + 1800
shunt_strips = [OUTER] + [INNER] * (SHUNT_FINGERS - 1) + [OUTER]
shunt_spans, shunt_gates = diffusion(shunt_x0, N_Y0, nm(SHUNT_N), shunt_strips, "n")
for gate in shunt_gates:
    rect("poly", gate[0], N_Y0 - ENDCAP, gate[1], LOW_TRACK)
strap = (shunt_gates[0][0], LOW_TRACK - 165, shunt_gates[-1][1], LOW_TRACK + 165)
rect("poly", *strap)
strap_x = (strap[0] + strap[2]) // 2
rect("licon", strap_x - 85, LOW_TRACK - 85, strap_x + 85, LOW_TRACK + 85)
rect("npc", strap[0] - 20, LOW_TRACK - 185, strap[2] + 20, LOW_TRACK + 185)
rect("li1", strap_x - 165, LOW_TRACK - 85, strap_x + 165, LOW_TRACK + 85)
mcon_pad(strap_x, LOW_TRACK)

# Inverters and gate switches as p over n pairs on one gate, sources on the
# left: p and n source nets, p and n widths
PAIR_PITCH = 2000
pairs = [
    ("en",  "VDD",  "VSS", INVERTER_P, INVERTER_N),
    ("gl1", "VDD",  "VSS", INVERTER_P, INVERTER_N),
    ("gl2", "VDD",  "VSS", INVERTER_P, INVERTER_N),
    ("b",   "VCAS", "MID", SWITCH_P,   SWITCH_N),
    ("c",   "VCAS", "MID", SWITCH_P,   SWITCH_N),
]
pair_x0 = shunt_x0 + sum(shunt_strips) + (SHUNT_FINGERS * L) + 900
drawn = {}
for index, (name, p_source, n_source, p_width, n_width) in enumerate(pairs):
    x0 = pair_x0 + index * PAIR_PITCH
    n_spans, gates = diffusion(x0, N_Y0, nm(n_width), [OUTER, OUTER], "n")
    p_spans, _ = diffusion(x0, P_Y0, nm(p_width), [OUTER, OUTER], "p")
    gate = gates[0]
    rect("poly", gate[0], N_Y0 - ENDCAP, gate[1], P_Y0 + nm(p_width) + ENDCAP)
    source_x, drain_x = centre(n_spans[0]), centre(n_spans[1])
    rect("li1", drain_x - 85, N_Y0, drain_x + 85, P_Y0 + nm(p_width))
    if n_source == "VSS":
        rect("li1", source_x - 85, TAP_Y0, source_x + 85, N_Y0)
    if p_source == "VDD":
        rect("li1", source_x - 85, P_Y0 + nm(p_width), source_x + 85, NTAP_Y1)
    drawn[name] = dict(gate=gate, source=source_x, drain=drain_x, x0=x0, x1=n_spans[1][1])

for span in shunt_spans[::2]:
    rect("li1", centre(span) - 85, TAP_Y0, centre(span) + 85, N_Y0)

# -----------------------------------------------------------------------------
# Gate tracks
# -----------------------------------------------------------------------------
en, gl1, gl2, sw_b, sw_c = (drawn[name] for name in ("en", "gl1", "gl2", "b", "c"))

# Low track: ENB to the shunt, GL to switch B, GAIN_LOW pad
mcon_pad(en["drain"], LOW_TRACK)
rect("met1", strap_x - TRACK, LOW_TRACK - TRACK, en["drain"] + TRACK, LOW_TRACK + TRACK)
gain_low_x = gate_contact(gl1["gate"], LOW_TRACK)
label("GAIN_LOW", "met1", gain_low_x, LOW_TRACK)
mcon_pad(gl2["drain"], LOW_TRACK)
b_pad = gate_contact(sw_b["gate"], LOW_TRACK)
rect("met1", gl2["drain"] - TRACK, LOW_TRACK - TRACK, b_pad + TRACK, LOW_TRACK + TRACK)

# High track: EN pad, GLB to the second inverter and switch C
en_x = gate_contact(en["gate"], HIGH_TRACK)
label("EN", "met1", en_x, HIGH_TRACK)
mcon_pad(gl1["drain"], HIGH_TRACK)
gate_contact(gl2["gate"], HIGH_TRACK)
c_pad = gate_contact(sw_c["gate"], HIGH_TRACK)
rect("met1", gl1["drain"] - TRACK, HIGH_TRACK - TRACK, c_pad + TRACK, HIGH_TRACK + TRACK)

# -----------------------------------------------------------------------------
# Supplies, MID and IREF
# -----------------------------------------------------------------------------
block_x0 = shunt_x0 - 400
block_x1 = sw_c["x1"] + 400

# Substrate tap under the n row, strapped to the ring on the right
rect("tap", block_x0, TAP_Y0, block_x1, TAP_Y1)
rect("psdm", block_x0 - IMPLANT, TAP_Y0 - IMPLANT, block_x1 + IMPLANT, TAP_Y1 + IMPLANT)
rect("li1", block_x0, TAP_Y0, block_x1, TAP_Y1)
cuts("licon", CONTACT, 330, block_x0 + 60, TAP_Y0 + 60, block_x1 - 60, TAP_Y1 - 60)
cuts("mcon", CONTACT, 330, block_x0 + 60, TAP_Y0 + 60, block_x1 - 60, TAP_Y1 - 60)
vss_strap_x = (rb_x1 + RPM_END + CAPS["XCGC"][0]) // 10 * 5
rect("met1", block_x0, TAP_Y0, vss_strap_x + 250, TAP_Y1)

# Well tap and VDD rail over the p row
well_x0 = en["x0"] - 400
well_x1 = block_x1
rect("tap", well_x0, NTAP_Y0, well_x1, NTAP_Y1)
rect("nsdm", well_x0 - IMPLANT, NTAP_Y0 - IMPLANT, well_x1 + IMPLANT, NTAP_Y1 + IMPLANT)
rect("li1", well_x0, NTAP_Y0, well_x1, NTAP_Y1)
cuts("licon", CONTACT, 330, well_x0 + 60, NTAP_Y0 + 60, well_x1 - 60, NTAP_Y1 - 60)
cuts("mcon", CONTACT, 330, well_x0 + 60, NTAP_Y0 + 60, well_x1 - 60, NTAP_Y1 - 60)
rail = (area_x0 + 2500, NTAP_Y0 - 50, well_x1, NTAP_Y1 + 50)
rect("met1", *rail)
rect("nwell", well_x0 - WELL, P_Y0 - WELL - 200, well_x1 + WELL, NTAP_Y1 + WELL)
label("VDD", "met1", (rail[0] + rail[2]) // 2, (rail[1] + rail[3]) // 2)

# MID on the switch sources
for pair in (sw_b, sw_c):
    mcon_pad(pair["source"], MID_Y)
rect("met1", sw_b["source"] - TRACK, MID_Y - TRACK, sw_c["source"] + TRACK, MID_Y + TRACK)
label("MID", "met1", (sw_b["source"] + sw_c["source"]) // 2, MID_Y)

# IREF on the shunt drains, to Rb and up to its capacitor
iref_x = iref_head[0] + 300
for span in shunt_spans[1::2]:
    mcon_pad(centre(span), MID_Y)
rect("met1", iref_x - TRACK, iref_head[1], iref_x + TRACK, MID_Y + TRACK)
rect("met1", iref_x - TRACK, MID_Y - TRACK, centre(shunt_spans[-2]) + TRACK, MID_Y + TRACK)
label("IREF", "met1", iref_x, MID_Y)

# -----------------------------------------------------------------------------
# Cascode gate filter resistor
# -----------------------------------------------------------------------------
rc_y = NTAP_Y1 + 2600
rc_x0 = rail[0] - 400
vdd_head, vcas_head = resistor_row(rc_x0, rc_y, 1, nm(RC_WIDTH), nm(RC_LENGTH))
for head in (vdd_head, vcas_head):
    cuts("mcon", CONTACT, MCON_SPACE, head[0] + 100, head[1] + 90, head[2] - 100, head[3] - 90)
    rect("met1", head[0] + 40, head[1], head[2] - 40, head[3])
vdd_x = vdd_head[0] + 400
rect("met1", vdd_x - TRACK, rail[1], vdd_x + TRACK, vdd_head[3])

# -----------------------------------------------------------------------------
# Top plates to their nets
# -----------------------------------------------------------------------------
VCAS_Y = NTAP_Y1 + 1000
stack_y = area_y1 - 600

# VCAS: switch sources, filter resistor and XCC
for pair in (sw_b, sw_c):
    y = P_Y0 + nm(SWITCH_P) // 2
    mcon_pad(pair["source"], y)
    via_stack(pair["source"], y, "met2")
    rect("met2", pair["source"] - 200, y, pair["source"] + 200, VCAS_Y)
vcas_x = (vcas_head[0] + vcas_head[2]) // 2
via_stack(vcas_x, rc_y - nm(RC_WIDTH) // 2, "met2")
rect("met2", vcas_x - 200, VCAS_Y - 200, vcas_x + 200, rc_y)
rect("met2", sw_b["source"] - 200, VCAS_Y - 200, vcas_x + 200, VCAS_Y + 200)
xcc_x = CAPS["XCC"][0] + 1500
via_stack(xcc_x, stack_y, "met4")
rect("met2", xcc_x - 200, VCAS_Y, xcc_x + 200, stack_y)
rect("met4", xcc_x - 500, stack_y - 500, xcc_x + 500, TOP + TOP_INSET + 500)
label("VCAS", "met2", xcc_x, VCAS_Y)

# IREF: XCB down to the shunt drains
xcb_x = area_x0 + 700
via_stack(xcb_x, stack_y, "met4")
via_stack(xcb_x, MID_Y, "met2")
rect("met2", xcb_x - 200, MID_Y, xcb_x + 200, stack_y)
rect("met4", xcb_x - 500, stack_y - 500, xcb_x + 500, TOP + TOP_INSET + 500)

# VGB and VGC: switch drains straight up to the small capacitors' tabs
TAB_Y = P_Y0 + nm(SWITCH_P) // 2
for pair, name, net in ((sw_b, "XCGB", "VGB"), (sw_c, "XCGC", "VGC")):
    mcon_pad(pair["drain"], TAB_Y)
    via_stack(pair["drain"], TAB_Y, "met4")
    box = CAPS[name]
    edge = box[2] - TOP_INSET - 500 if name == "XCGB" else box[0] + TOP_INSET + 500
    rect("met4", edge, TAB_Y - 500, pair["drain"], TAB_Y + 500)
    label(net, "met1", pair["drain"], TAB_Y)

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
    cuts("licon", CONTACT, 330, *grow(side, -165))
    cuts("mcon", CONTACT, 330, *grow(side, -165))
    rect("met1", *side)
rect("psdm", outer[0] - 125, outer[1] - 125, outer[2] + 125, inner[1] + 125)
rect("psdm", outer[0] - 125, inner[3] - 125, outer[2] + 125, outer[3] + 125)
rect("psdm", outer[0] - 125, inner[1], inner[0] + 125, inner[3])
rect("psdm", inner[2] - 125, inner[1], outer[2] + 125, inner[3])
label("VSS", "met1", (outer[0] + outer[2]) // 2, (outer[1] + inner[1]) // 2)

# Bottom plates out over the ring sides
for plates, side in ((left_plates, sides[2]), (right_plates, sides[3])):
    for plate in plates:
        strip = (min(plate[0], side[0]), plate[1], max(plate[2], side[2]), plate[3])
        rect("met3", *strip)
        over = (side[0], plate[1], side[2], plate[3])
        rect("met2", *over)
        cuts("via", VIA, VIA_SPACE, *grow(over, -90))
        cuts("via2", VIA2, VIA2_SPACE, *grow(over, -100))

# n-row tap down to the bottom side
rect("met1", vss_strap_x - 250, inner[1], vss_strap_x + 250, TAP_Y1)


# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------
def write_png(path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    shown = [("nwell", "#e0d060"), ("diff", "#3a9d3a"), ("tap", "#7a5c2e"), ("poly", "#d03030"),
             ("rpm", "#f0a0a0"), ("met1", "#3060d0"), ("met2", "#c040c0"), ("capm", "#20a0a0"),
             ("met4", "#606060")]
    width, height = (outer[2] - outer[0]) / 1000, (outer[3] - outer[1]) / 1000
    figure, axes = plt.subplots(figsize=(8, 8 * height / width + 0.6), dpi=100)
    for name, colour in shown:
        number, datatype = LAYERS[name]
        polygons = [p.points for p in cell.get_polygons(layer=number, datatype=datatype)]
        axes.add_collection(PolyCollection(polygons, facecolors=colour, edgecolors="none",
                                           alpha=0.4, label=name))
    axes.set_xlim(outer[0] / 1000, outer[2] / 1000)
    axes.set_ylim(outer[1] / 1000, outer[3] / 1000)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.legend(loc="lower center", ncol=len(shown), fontsize=7, frameon=False,
                bbox_to_anchor=(0.5, 1.0))
    figure.savefig(path, dpi=100, bbox_inches="tight")


def main():
    parser = argparse.ArgumentParser(description="Draw the BIELNA bias cell")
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

    width, height = (outer[2] - outer[0]) / 1000, (outer[3] - outer[1]) / 1000
    print(f"Rb {RB_SEGMENTS} x {RB_LENGTH} um, XRC 1 x {RC_LENGTH} um, w {RB_WIDTH} um")
    print(f"bias {width:.2f} x {height:.2f} um = {width * height:.0f} um2")


if __name__ == "__main__":
    main()
