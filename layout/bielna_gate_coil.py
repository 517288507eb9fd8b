#!/usr/bin/env python3
# =============================================================================
# bielna_gate_coil.py  split symmetric gate coil and its model
# =============================================================================

import argparse
import math
import sys
from pathlib import Path

import gdstk
import numpy as np

# -----------------------------------------------------------------------------
# Geometry defaults (um)
# -----------------------------------------------------------------------------
DEFAULTS = {
    "turns":   9,
    "width":   10.0,
    "spacing": 6.0,
    "outer":   568.0,
    "shield":  "poly",
    "strap":   True,
}
SECTIONS = 3
SHIELDS = ("none", "poly", "li1")

# -----------------------------------------------------------------------------
# Layers and rules (nm)
# -----------------------------------------------------------------------------
LAYERS = {
    "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "npc": (95, 20),
    "psdm": (94, 20), "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20), "met5res": (72, 13),
}
LABELS = {"met1": (68, 5), "met3": (70, 5), "met5": (72, 5)}

GRID        = 5
MET5_SPACE  = 1600
CROSS_ROOM  = 400
CUT_GAP     = 4000
LEAD_MARK   = 3000
LEAD        = 12000
VIA4        = 800
VIA4_SPACE  = 800
VIA4_EDGE   = 400
VIA3        = 200
VIA3_SPACE  = 200
VIA3_EDGE   = 100
STRAP_STEP  = 8000
CONTACT     = 170
LICON_SPACE = 170
MCON_SPACE  = 190
IMPLANT     = 125
TAP_CUT     = 150

# Tap frame round the coil, opened once at the top so it holds no loop
CLEARANCE   = 8000
FRAME       = 2000
FRAME_GAP   = 6000

# Shield strips, radially slotted along both diagonals
STRIP       = 2000
STRIP_GAP   = 1000
SLOT        = 1000
BAR         = 2000
CORNER      = BAR + 2000
SHIELD_EDGE = 1000
POLY_CUT    = 1000
NPC_LICON   = 100

# -----------------------------------------------------------------------------
# Kit figures
# -----------------------------------------------------------------------------
# Dielectric heights, thicknesses and capacitances per area (aF/um2), fringe
# per edge (aF/um) and sidewall terms (aF/um over spacing plus offset) are the
# nominal entries of the kit's Magic technology file (extract section).
STACK = {
    "met5": {"height": 5.3711, "thick": 1.26,  "sub": 6.32,  "poly": 7.21,  "li1": 8.03,
             "fringe": 38.85, "side": 155.0, "offset": 0.5},
    "met4": {"height": 4.0211, "thick": 0.845, "sub": 8.42,  "poly": 10.01, "li1": 11.67,
             "fringe": 36.68, "side": 94.0,  "offset": 0.57},
    "met3": {"height": 2.7861, "thick": 0.845, "sub": 12.37, "poly": 16.06, "li1": 20.79,
             "fringe": 40.99, "side": 74.0,  "offset": 0.40},
    "met2": {"height": 2.0061, "thick": 0.36,  "sub": 17.5,  "poly": 25.0,  "li1": 36.0,
             "fringe": 37.76, "side": 50.0,  "offset": 0.30},
}
OVERLAP = {("met5", "met4"): 68.33, ("met5", "met3"): 19.63, ("met3", "met2"): 86.19}

# Typical sheet and via resistances (rescap files) and temperature terms
# (res_generic and via models), used where the Python figures need numbers.
KIT_TYPICAL = {"rm2": 0.125, "rm3": 0.047, "rm4": 0.047, "rm5": 0.0285,
               "rcvia2": 3.41, "rcvia3": 3.41, "rcvia4": 0.38}
KIT_TC = {
    "met5": ("tc1sky130_fd_pr__res_generic_m5", "tc2sky130_fd_pr__res_generic_m5", 3.500e-3, -7.500e-7),
    "met4": ("tc1sky130_fd_pr__res_generic_m4", "tc2sky130_fd_pr__res_generic_m4", 3.424e-3, -7.739e-7),
    "met3": ("tc1sky130_fd_pr__res_generic_m3", "tc2sky130_fd_pr__res_generic_m3", 3.424e-3, -7.739e-7),
    "met2": ("tc1sky130_fd_pr__res_generic_m2", "tc2sky130_fd_pr__res_generic_m2", 3.161e-3, -7.272e-7),
    "via4": ("tc1rvia4", "tc2rvia4", 1.77e-3, -1.60e-7),
    "via3": ("tc1rvia3", "tc2rvia3", 2.366e-3, -1.025e-5),
    "via2": ("tc1rvia2", "tc2rvia2", 2.366e-3, -1.025e-5),
}
SHEET = {"met5": "rm5", "met4": "rm4", "met3": "rm3", "met2": "rm2"}
VIA_SHEET = {"via4": "rcvia4", "via2": "rcvia2"}
TREF = 30.0

# No shield leaves the substrate in series with the oxide. Its time constant
# is taken from the kit's ind_05_220 model (5.358 kohm with 223.7 fF), an
# estimate for this coil.
SUBSTRATE_TAU = 1.2e-9

MU0 = 4e-7 * math.pi
FREQUENCY = 915e6

# Octagon coefficients of the current-sheet expression (Mohan et al., Simple
# accurate expressions for planar spiral inductances, table 2)
SHEET_C = (1.07, 2.29, 0.0, 0.19)


def snap(value):
    return int(round(value / GRID)) * GRID


def um(value):
    return value / 1000.0


# =============================================================================
# Plan
# =============================================================================
class Plan:
    def __init__(self, turns, width, spacing, outer, shield="none", strap=True, metal="met5",
                 leads=True):
        if isinstance(turns, bool) or int(turns) != turns or turns < 1:
            raise ValueError(f"turns must be a whole number of one or more, not {turns!r}")
        for name, value in (("width", width), ("spacing", spacing), ("outer", outer)):
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
                raise ValueError(f"{name} must be a number, not {value!r}")
            if abs(value * 100 - round(value * 100)) > 1e-6:
                raise ValueError(f"{name} {value} um is not on the 10 nm grid")
        if shield not in SHIELDS:
            raise ValueError(f"shield must be one of {', '.join(SHIELDS)}, not {shield!r}")
        self.turns, self.shield, self.strap = int(turns), shield, bool(strap)
        if metal not in ("met5", "met3"):
            raise ValueError(f"metal must be met5 or met3, not {metal!r}")
        self.metal, self.leads = metal, leads
        self.bridge, self.via_kind = ("met4", "via4") if metal == "met5" else ("met2", "via2")
        self.w, self.s, self.outer = snap(width * 1000), snap(spacing * 1000), snap(outer * 1000)
        if self.w < 2 * VIA4_EDGE + VIA4 or self.s < MET5_SPACE:
            raise ValueError(f"width {width} um or spacing {spacing} um under the met5 and via4 rules")
        self.p = self.w + self.s
        self.h = self.p // 2
        self.e = snap(self.w / 2 * (math.sqrt(2) - 1))
        self.a = [self.outer // 2 - self.w // 2 - i * self.p for i in range(self.turns)]
        self.inner = self.outer - 2 * (self.turns * self.w + (self.turns - 1) * self.s)
        if self.inner <= 2 * (CUT_GAP + 2 * self.w):
            raise ValueError(f"{turns} turns of {width} um at {spacing} um do not fit in {outer} um")
        self.c = [snap(a * math.tan(math.pi / 8)) for a in self.a]
        self.via = self.w
        self.gap = snap(max(self.w - self.h + self.e + math.sqrt(2) * (MET5_SPACE + CROSS_ROOM),
                            self.h + self.e + MET5_SPACE))
        self.cut = CUT_GAP // 2
        self.cut_side = 1 if self.turns % 2 else -1
        self.half = self.outer // 2 + CLEARANCE + FRAME
        self.windows = []
        for i in range(self.turns):
            top = bottom = None
            if i == 0:
                bottom = self.gap
            if i + 1 < self.turns:
                side = 1 if i % 2 == 0 else -1
                if side > 0:
                    top = self.gap
                else:
                    bottom = self.gap
            if i > 0:
                side = 1 if (i - 1) % 2 == 0 else -1
                if side > 0:
                    top = self.gap
                else:
                    bottom = self.gap
            if i == self.turns - 1:
                if self.cut_side > 0:
                    top = self.cut
                else:
                    bottom = self.cut
            self.windows.append({1: top, -1: bottom})

    def octagon(self, apothem):
        c = snap(apothem * math.tan(math.pi / 8))
        return [(apothem, -c), (apothem, c), (c, apothem), (-c, apothem),
                (-apothem, c), (-apothem, -c), (-c, -apothem), (c, -apothem)]

    def ring_part(self, i, x_side):
        a, c = self.a[i], self.c[i]
        top, bottom = self.windows[i][1], self.windows[i][-1]
        return [(x_side * top, a), (x_side * c, a), (x_side * a, c), (x_side * a, -c),
                (x_side * c, -a), (x_side * bottom, -a)]

    def connector(self, i, x_sign, y_sign, reach):
        # Canonical band joins ring i at x < 0 to ring i + 1 at x > 0 with one
        # 45 degree run; its corners stay on the 5 nm grid.
        a0, a1 = self.a[i], self.a[i + 1]
        w2, h, e = self.w // 2, self.h, self.e
        points = [(-reach, a0 + w2), (-h + e, a0 + w2), (h + e, a1 + w2), (reach, a1 + w2),
                  (reach, a1 - w2), (h - e, a1 - w2), (-h - e, a0 - w2), (-reach, a0 - w2)]
        return [(x_sign * x, y_sign * y) for x, y in points]

    # -------------------------------------------------------------------------
    # Centrelines of each half, pad to gate
    # -------------------------------------------------------------------------
    def halves(self):
        paths = {}
        for name, flip in (("P", 1), ("N", -1)):
            pieces = []
            for k in range(self.turns):
                x_side = (-1 if k % 2 == 0 else 1) * flip
                part = self.ring_part(k, x_side)
                if k % 2 == 0:
                    part = part[::-1]
                pieces.append(("ring", part))
                if k + 1 < self.turns:
                    sigma = 1 if k % 2 == 0 else -1
                    a0, a1 = self.a[k], self.a[k + 1]
                    line = [(x_side * self.gap, sigma * a0), (x_side * self.h, sigma * a0),
                            (-x_side * self.h, sigma * a1), (-x_side * self.gap, sigma * a1)]
                    pieces.append((self.metal if x_side < 0 else self.bridge, line))
            paths[name] = pieces
        return paths

    def gate_end(self, name):
        k = self.turns - 1
        x_side = (-1 if k % 2 == 0 else 1) * (1 if name == "P" else -1)
        return x_side


# =============================================================================
# Drawing
# =============================================================================
def draw(plan, name="bielna_gate_coil"):
    cell = gdstk.Cell(name)
    shapes = {layer: [] for layer in LAYERS}

    def rect(layer, x0, y0, x1, y1):
        shapes[layer].append(gdstk.rectangle((um(min(x0, x1)), um(min(y0, y1))),
                                             (um(max(x0, x1)), um(max(y0, y1)))))

    def poly(layer, points):
        shapes[layer].append(gdstk.Polygon([(um(x), um(y)) for x, y in points]))

    def cuts(layer, size, space, edge, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        x0, y0, x1, y1 = x0 + edge, y0 + edge, x1 - edge, y1 - edge

        def fit(low, high):
            count = max(0, (high - low + space) // (size + space))
            start = low + (high - low - count * size - (count - 1) * space) // 10 * 5
            return [start + k * (size + space) for k in range(count)]
        xs, ys = fit(x0, x1), fit(y0, y1)
        for x in xs:
            for y in ys:
                rect(layer, x, y, x + size, y + size)
        return len(xs) * len(ys)

    w2 = plan.w // 2

    # Rings, each opened at its crossing, pad gap or centre cut
    for i in range(plan.turns):
        outer = gdstk.Polygon([(um(x), um(y)) for x, y in plan.octagon(plan.a[i] + w2)])
        inner = gdstk.Polygon([(um(x), um(y)) for x, y in plan.octagon(plan.a[i] - w2)])
        ring = gdstk.boolean(outer, inner, "not")
        for side, window in plan.windows[i].items():
            if window is not None:
                box = gdstk.rectangle((um(-window), um(side * plan.a[i] - plan.w)),
                                      (um(window), um(side * plan.a[i] + plan.w)))
                ring = gdstk.boolean(ring, box, "not")
        shapes["met5"].extend(ring)
        if plan.strap:
            shapes["met4"].extend([p.copy() for p in ring])

    # Crossings: met5 over, met4 under with via4 blocks at both landings
    for i in range(plan.turns - 1):
        sigma = 1 if i % 2 == 0 else -1
        poly("met5", plan.connector(i, 1, sigma, plan.gap + 1000))
        poly("met4", plan.connector(i, -1, sigma, plan.gap + plan.via))
        for x_sign, apothem in ((1, plan.a[i]), (-1, plan.a[i + 1])):
            x0, x1 = x_sign * plan.gap, x_sign * (plan.gap + plan.via)
            y = sigma * apothem
            cuts("via4", VIA4, VIA4_SPACE, VIA4_EDGE, x0, y - w2, x1, y + w2)

    # Strap vias along the straight sides
    if plan.strap:
        for i in range(plan.turns):
            a, c = plan.a[i], plan.c[i]
            runs = [((a, -c), (a, c)), ((-a, -c), (-a, c))]
            for side in (1, -1):
                window = plan.windows[i][side] or 0
                if window:
                    window += plan.via
                runs += [((window, side * a), (c, side * a)), ((-c, side * a), (-window, side * a))]
            for (x0, y0), (x1, y1) in runs:
                length = abs(x1 - x0) + abs(y1 - y0)
                count = int((length - 2 * VIA4_EDGE - plan.w) // STRAP_STEP) + 1
                for k in range(max(0, count)):
                    t = (plan.w // 2 + VIA4_EDGE + k * STRAP_STEP) / length
                    x, y = snap(x0 + t * (x1 - x0)), snap(y0 + t * (y1 - y0))
                    if x0 == x1:
                        cuts("via4", VIA4, VIA4_SPACE, VIA4_EDGE, x - w2, y - 1000, x + w2, y + 1000)
                    else:
                        cuts("via4", VIA4, VIA4_SPACE, VIA4_EDGE, x - 1000, y - w2, x + 1000, y + w2)

    # Pad leads on met5, down from the outer turn to the cell edge
    edge = plan.half
    for port, x_side in (("PADP", -1), ("PADN", 1)):
        x0, x1 = x_side * plan.gap, x_side * (plan.gap + LEAD)
        rect("met5", x0, -plan.a[0], x1, -edge)
        # A metal resistor marker across each pad lead keeps the pad and
        # gate nets apart in the extraction, so LVS sees each half as the
        # metal resistor it is instead of two shorted ports.
        marker = -plan.a[0] - plan.w // 2 - LEAD_MARK // 2
        rect("met5res", x0, marker, x1, marker - LEAD_MARK)
        label = gdstk.Label(port, (um((x0 + x1) / 2), um((marker - LEAD_MARK - edge) / 2)),
                            layer=LABELS["met5"][0], texttype=LABELS["met5"][1])
        cell.add(label)

    # Gate leads. The inner ends leave on met3 because met4 already carries
    # the crossings' underpasses and the straps, and the gate wiring goes on
    # to M1 on the lower metals anyway.
    k = plan.turns - 1
    sigma = plan.cut_side
    for port, name in (("GATEP", "P"), ("GATEN", "N")):
        x_side = plan.gate_end(name)
        x0, x1 = x_side * plan.cut, x_side * (plan.cut + plan.via)
        y = sigma * plan.a[k]
        rect("met4", x0, y - w2, x1, y + w2)
        cuts("via4", VIA4, VIA4_SPACE, VIA4_EDGE, x0, y - w2, x1, y + w2)
        rect("met3", x0, y - sigma * w2, x1, sigma * edge)
        cuts("via3", VIA3, VIA3_SPACE, VIA3_EDGE, x0, y - w2, x1, y + w2)
        cell.add(gdstk.Label(port, (um((x0 + x1) / 2), um(sigma * (edge - plan.w))),
                             layer=LABELS["met3"][0], texttype=LABELS["met3"][1]))

    # -------------------------------------------------------------------------
    # VSS tap frame, opened at the top
    # -------------------------------------------------------------------------
    inner_half = edge - FRAME
    frame = [(-edge, -edge, edge, -inner_half), (-edge, -inner_half, -inner_half, edge),
             (inner_half, -inner_half, edge, edge),
             (-inner_half, inner_half, -FRAME_GAP // 2, edge), (FRAME_GAP // 2, inner_half, inner_half, edge)]
    for x0, y0, x1, y1 in frame:
        rect("tap", x0, y0, x1, y1)
        rect("li1", x0, y0, x1, y1)
        rect("met1", x0, y0, x1, y1)
        cuts("licon", CONTACT, LICON_SPACE, TAP_CUT, x0, y0, x1, y1)
        cuts("mcon", CONTACT, MCON_SPACE, TAP_CUT, x0, y0, x1, y1)
        # psdm follows each strip of tap, 0.125 um beyond it (n/psdm.5b)
        rect("psdm", x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
    cell.add(gdstk.Label("VSS", (um(-edge + FRAME // 2), 0), layer=LABELS["met1"][0],
                         texttype=LABELS["met1"][1]))

    # -------------------------------------------------------------------------
    # Patterned shield
    # -------------------------------------------------------------------------
    if plan.shield != "none":
        layer = plan.shield
        # A li1 shield merges into the frame's li1; a poly one stops short of
        # the tap and reaches it through a li1 bridge.
        bar_out = inner_half if layer == "li1" else inner_half - SHIELD_EDGE
        bar_in = bar_out - BAR
        pitch = STRIP + STRIP_GAP
        split = FRAME_GAP // 2
        count = (2 * bar_in) // pitch
        start = -(count * pitch - STRIP_GAP) // 2
        for rotation in range(4):
            def turn(x, y, r=rotation):
                for _ in range(r):
                    x, y = -y, x
                return x, y

            def place(layer_name, x0, y0, x1, y1):
                corners = [turn(x0, y0), turn(x1, y1)]
                rect(layer_name, corners[0][0], corners[0][1], corners[1][0], corners[1][1])

            # Bottom triangle, turned to the other three; the top one is split
            # at the frame's opening.
            opened = rotation == 2
            spans = [(-bar_out + CORNER, -split), (split, bar_out - CORNER)] if opened \
                else [(-bar_out + CORNER, bar_out - CORNER)]
            for x0, x1 in spans:
                place(layer, x0, -bar_out, x1, -bar_in)
                if layer == "poly":
                    place("li1", x0, -edge + TAP_CUT, x1, -bar_in - POLY_CUT // 2)
                    for x in range(x0 + POLY_CUT, x1 - POLY_CUT, 2 * POLY_CUT):
                        yc = -bar_out + BAR // 2 - CONTACT // 2
                        place("licon", x, yc, x + CONTACT, yc + CONTACT)
                        place("npc", x - NPC_LICON, yc - NPC_LICON, x + CONTACT + NPC_LICON,
                              yc + CONTACT + NPC_LICON)
            for k in range(count):
                x0 = start + k * pitch
                x1 = x0 + STRIP
                top = -(max(abs(x0), abs(x1)) + SLOT)
                if top - (-bar_in) < STRIP:
                    continue
                if not any(lo <= x0 and x1 <= hi for lo, hi in spans):
                    continue
                place(layer, x0, -bar_in - 10, x1, top)

    for layer, polygons in shapes.items():
        number, datatype = LAYERS[layer]
        merged = gdstk.boolean(polygons, [], "or", layer=number, datatype=datatype) if layer in (
            "met5", "met4", "met3", "li1", "poly", "npc", "psdm") else polygons
        for polygon in merged:
            polygon.layer, polygon.datatype = number, datatype
        cell.add(*merged)
    return cell


# =============================================================================
# Electrical figures
# =============================================================================
def segments(points):
    return [(points[k], points[k + 1]) for k in range(len(points) - 1)]


def current_sheet(turns, outer, inner):
    c1, c2, c3, c4 = SHEET_C
    mean = (outer + inner) / 2
    fill = (outer - inner) / (outer + inner)
    return MU0 * turns ** 2 * mean * c1 / 2 * (math.log(c2 / fill) + c3 * fill + c4 * fill ** 2)


def filaments(paths, width, thick, step=4.0):
    # Neumann sum over the drawn centrelines: bar self-inductance for every
    # straight segment (Grover) and point pairs of pieces for the rest.
    points, vectors, owner, segment_id = [], [], [], []
    selfs = {}
    sid = 0
    for name, pieces in paths.items():
        total = 0.0
        for _, line in pieces:
            for (x0, y0), (x1, y1) in segments(line):
                length = math.hypot(x1 - x0, y1 - y0) * 1e-9
                if length <= 0:
                    continue
                gmd = 0.2235 * (width + thick)
                total += MU0 / (2 * math.pi) * length * (math.log(2 * length / gmd) - 1 + gmd / length)
                count = max(1, int(math.ceil(length / (step * 1e-6))))
                for k in range(count):
                    t = (k + 0.5) / count
                    points.append((x0 + t * (x1 - x0), y0 + t * (y1 - y0)))
                    vectors.append(((x1 - x0) / count, (y1 - y0) / count))
                    owner.append(name)
                    segment_id.append(sid)
                sid += 1
        selfs[name] = total
    points = np.array(points) * 1e-9
    vectors = np.array(vectors) * 1e-9
    owner = np.array(owner)
    segment_id = np.array(segment_id)
    names = list(paths)
    result = {}
    for a in names:
        for b in names:
            if (b, a) in result:
                result[(a, b)] = result[(b, a)]
                continue
            ia, ib = np.where(owner == a)[0], np.where(owner == b)[0]
            distance = np.hypot(points[ia, None, 0] - points[None, ib, 0],
                                points[ia, None, 1] - points[None, ib, 1])
            dot = vectors[ia, None, 0] * vectors[None, ib, 0] + vectors[ia, None, 1] * vectors[None, ib, 1]
            same = segment_id[ia, None] == segment_id[None, ib]
            terms = np.where(same, 0.0, dot / np.maximum(distance, 1e-12))
            value = MU0 / (4 * math.pi) * terms.sum()
            if a == b:
                value += selfs[a]
            result[(a, b)] = value
    return result


def inductance(plan, paths=None):
    # The current-sheet expression gives the whole spiral, halves in series
    # with their flux adding. Applied to one half (half the turns on the same
    # footprint) it would give a quarter of that and k = 1, so the split into
    # L half and M comes from the drawn centrelines instead.
    # Both halves run pad to gate, and the differential current leaves by
    # PADN, so the N half's sign is turned over.
    paths = paths or plan.halves()
    whole = current_sheet(plan.turns, plan.outer * 1e-9, plan.inner * 1e-9)
    thick = STACK[plan.metal]["thick"] * 1e-6
    table = filaments(paths, plan.w * 1e-9, thick)
    self_p, self_n, mutual = table[("P", "P")], table[("N", "N")], -table[("P", "N")]
    scale = whole / (self_p + self_n + 2 * abs(mutual))
    half = scale * (self_p + self_n) / 2
    m = scale * mutual
    return {"whole": whole, "half": half, "mutual": m, "k": m / half, "side": half + m,
            "filament_whole": self_p + self_n + 2 * abs(mutual)}


def temperature_factor(kind, temp):
    _, _, tc1, tc2 = KIT_TC[kind]
    dt = temp - TREF
    return 1 + tc1 * dt + tc2 * dt ** 2


def ac_factor(plan, rsheet, frequency):
    # Skin effect across the thickness (slab fed from both faces) plus current
    # crowding across the width from the neighbouring turns (Kuhn and Ibrahim,
    # Analysis of current crowding effects in multiturn spiral inductors).
    # Both go as f squared below the critical frequency, so the model carries
    # 1 + (f/f_skin)^2 + (f/f_crowd)^2.
    skin, crowd = corner_frequencies(plan, rsheet)
    return 1 + (frequency / skin) ** 2 + (frequency / crowd) ** 2


def corner_frequencies(plan, rsheet):
    thick = STACK[plan.metal]["thick"] * 1e-6
    resistivity = rsheet * thick
    # slab: R/R0 = 1 + x^4/45 with x = t/delta, delta^2 = rho/(pi f mu0)
    skin = resistivity * math.sqrt(45) / (thick ** 2 * math.pi * MU0)
    w, s = plan.w * 1e-9, plan.s * 1e-9
    critical = 3.1 / (2 * math.pi * MU0) * (w + s) / w ** 2 * rsheet
    crowd = critical * math.sqrt(10)
    return skin, crowd


class Run:
    def __init__(self, kind, start, length, ring=None, vias=0, vias_low=0):
        self.kind, self.start, self.length, self.ring = kind, start, length, ring
        self.vias, self.vias_low = vias, vias_low


def runs(plan):
    # Each half, pad to gate, as runs of one metal with their via blocks (um)
    via_block = max(1, (plan.w - 2 * VIA4_EDGE + VIA4_SPACE) // (VIA4 + VIA4_SPACE)) ** 2
    low_block = max(1, (plan.w - 2 * VIA3_EDGE + VIA3_SPACE) // (VIA3 + VIA3_SPACE)) ** 2
    ring_kind = "strap" if plan.strap else plan.metal
    table = {}
    for name, path in plan.halves().items():
        out, position, ring = [], 0.0, 0
        if plan.leads:
            # Pad lead, entered as its squares at the coil's width
            lead = (plan.half - plan.a[0]) / 1000 * plan.w / LEAD
            out.append(Run(plan.metal, position, lead))
            position += lead
        for kind, line in path:
            length = sum(math.hypot(x1 - x0, y1 - y0) for (x0, y0), (x1, y1) in segments(line)) / 1000
            if kind == "ring":
                out.append(Run(ring_kind, position, length, ring=ring))
                ring += 1
            elif kind == plan.metal:
                out.append(Run(plan.metal, position, length))
            else:
                out.append(Run(plan.bridge, position, length, vias=2 * via_block))
            position += length
        if plan.leads:
            gate = (plan.half - plan.a[-1]) / 1000
            out.append(Run("met3", position, gate, vias=via_block, vias_low=low_block))
        table[name] = out
    return table


def split_runs(table, sections):
    total = sum(run.length for run in table)
    parts = [[] for _ in range(sections)]
    for run in table:
        for k in range(sections):
            lo, hi = total * k / sections, total * (k + 1) / sections
            overlap = min(run.start + run.length, hi) - max(run.start, lo)
            if overlap > 1e-9:
                parts[k].append((run, overlap / run.length))
    return parts, total


def factors(plan, sheets, temp):
    upper, lower = plan.metal, plan.bridge
    r_top = sheets[SHEET[upper]] * temperature_factor(upper, temp)
    r_low = sheets[SHEET[lower]] * temperature_factor(lower, temp)
    return {
        upper: r_top, lower: r_low, "strap": r_top * r_low / (r_top + r_low),
        "met3": sheets["rm3"] * temperature_factor("met3", temp),
        "via": sheets[VIA_SHEET[plan.via_kind]] * temperature_factor(plan.via_kind, temp),
        "via_low": sheets["rcvia3"] * temperature_factor("via3", temp),
    }


def part_terms(plan, part):
    # Squares by metal and summed inverse via counts of one section
    w = plan.w / 1000
    terms = {}
    for run, fraction in part:
        terms[run.kind] = terms.get(run.kind, 0.0) + fraction * run.length / w
        blocks = 2 if run.kind == plan.bridge else 1
        if run.vias:
            terms["via"] = terms.get("via", 0.0) + fraction * blocks / (run.vias / blocks)
        if run.vias_low:
            terms["via_low"] = terms.get("via_low", 0.0) + fraction / run.vias_low
    return terms


def capacitance_per_area(plan, layer):
    stack = STACK[layer]
    if plan.shield == "none":
        return stack["sub"]
    fill = STRIP / (STRIP + STRIP_GAP)
    return fill * stack[plan.shield] + (1 - fill) * stack["sub"]


def part_capacitance(plan, part):
    # To the shield or substrate: area plus both edges' fringe, the lower
    # metal of a strapped run setting the area term (fF). A neighbouring turn
    # screens an edge's fringe; the fraction s / (s + h) left is an estimate.
    w = plan.w / 1000
    height = STACK[plan.metal]["height"]
    screen = (plan.s / 1000) / (plan.s / 1000 + height) if plan.turns > 1 else 1.0
    total = 0.0
    for run, fraction in part:
        length = fraction * run.length
        area_layer = plan.bridge if run.kind == "strap" else run.kind
        edge_layer = plan.metal if run.kind == "strap" else run.kind
        total += length * w * capacitance_per_area(plan, area_layer)
        total += 2 * length * STACK[edge_layer]["fringe"] * screen
    return total * 1e-3


def coupling(plan):
    # Sidewall terms between neighbouring rows (always the other half) and
    # rows two apart (the same half, through the row between, an upper
    # bound), and the overlap at each crossing (fF). All are estimates.
    w, s = plan.w / 1000, plan.s / 1000
    layers = [plan.metal] + ([plan.bridge] if plan.strap else [])

    def side(gap):
        return sum(STACK[layer]["side"] / (gap + STACK[layer]["offset"]) for layer in layers)

    def perimeter(apothem):
        return 16 * apothem / 1000 * math.tan(math.pi / 8) - 4 * plan.gap / 1000

    terms = []
    for i in range(plan.turns - 1):
        length = perimeter((plan.a[i] + plan.a[i + 1]) / 2)
        terms.append(("between", i, i + 1, length * side(s) * 1e-3))
        terms.append(("crossing", i, i + 1, w * w * OVERLAP[(plan.metal, plan.bridge)] * 1e-3))
    for i in range(plan.turns - 2):
        terms.append(("within", i, i + 2, perimeter(plan.a[i + 1]) * side(2 * s + w) * 1e-3))
    return terms


def model(plan, sheets=None, temp=27.0, sections=SECTIONS, frequency=FREQUENCY):
    sheets = dict(KIT_TYPICAL, **(sheets or {}))
    values = inductance(plan)
    table = runs(plan)
    parts, total = split_runs(table["P"], sections)
    rates = factors(plan, sheets, temp)
    terms = [part_terms(plan, part) for part in parts]
    resistance = [sum(rates[key] * value for key, value in term.items()) for term in terms]
    shunt = [part_capacitance(plan, part) for part in parts]
    nodes = [0.0] * (sections + 1)
    for k, c in enumerate(shunt):
        nodes[k] += c / 2
        nodes[k + 1] += c / 2

    def node(name, ring):
        run = next(r for r in table[name] if r.ring == ring)
        return round((run.start + run.length / 2) / total * sections)

    # Each pair of rows couples both sides of the coil, so each term is split
    # over the two mirrored pairs. Node pairs that coincide drop out.
    bridges = []
    for kind, i, j, c in coupling(plan):
        if kind == "within":
            for name in ("P", "N"):
                bridges.append((name, node(name, i), name, node(name, j), c / 2))
        else:
            bridges.append(("P", node("P", i), "N", node("N", j), c / 2))
            bridges.append(("N", node("N", i), "P", node("P", j), c / 2))
    if plan.leads:
        # The gate lead passes under one run of every outer row on its way out
        lead = (plan.w / 1000) ** 2 * OVERLAP[(plan.metal, "met3")] * 1e-3
        for i in range(plan.turns - 1):
            owner = "P" if (i % 2 == 0) == (plan.gate_end("P") < 0) else "N"
            other = "N" if owner == "P" else "P"
            bridges.append(("P", sections, owner, node(owner, i), lead / 2))
            bridges.append(("N", sections, other, node(other, i), lead / 2))

    half = list(nodes)
    for a_name, a, b_name, b, c in bridges:
        if a_name != b_name:
            half[a if a_name == "P" else b] += 2 * c
    # skin depth from the sheet resistance at the 30 C reference
    ac = ac_factor(plan, sheets[SHEET[plan.metal]], frequency)
    r_side = sum(resistance) * ac
    omega = 2 * math.pi * frequency
    size = 2 * plan.half / 1000
    return {
        "l_half_nh": values["half"] * 1e9, "m_nh": values["mutual"] * 1e9, "k": values["k"],
        "l_side_nh": values["side"] * 1e9, "l_whole_nh": values["whole"] * 1e9,
        "r_side_dc": sum(resistance), "r_side_915": r_side,
        "q_side_915": omega * values["side"] / r_side,
        "c_gate_ff": half[-1], "c_pad_ff": half[0], "c_side_ff": sum(half),
        "c_shunt_ff": sum(nodes),
        "c_between_ff": sum(c for a_name, _, b_name, _, c in bridges if a_name != b_name),
        "length_um": 2 * total, "outer_um": plan.outer / 1000, "inner_um": plan.inner / 1000,
        "cell_um": size, "area_um2": size * size,
        "terms": terms, "nodes": nodes, "half_nodes": half, "bridges": bridges, "values": values,
    }


def figures(turns=DEFAULTS["turns"], width=DEFAULTS["width"], spacing=DEFAULTS["spacing"],
            outer=DEFAULTS["outer"], shield=DEFAULTS["shield"], strap=DEFAULTS["strap"],
            rm5=KIT_TYPICAL["rm5"], rm4=KIT_TYPICAL["rm4"], rm3=KIT_TYPICAL["rm3"],
            rcvia4=KIT_TYPICAL["rcvia4"], rcvia3=KIT_TYPICAL["rcvia3"], temp=27.0,
            metal="met5", leads=True):
    plan = Plan(turns, width, spacing, outer, shield, strap, metal=metal, leads=leads)
    sheets = {"rm5": rm5, "rm4": rm4, "rm3": rm3, "rcvia4": rcvia4, "rcvia3": rcvia3}
    result = model(plan, sheets, temp)
    keys = ("l_half_nh", "m_nh", "k", "l_side_nh", "l_whole_nh", "r_side_dc", "r_side_915",
            "q_side_915", "c_gate_ff", "c_pad_ff", "c_side_ff", "c_shunt_ff", "c_between_ff",
            "length_um", "outer_um", "inner_um", "cell_um", "area_um2")
    return {key: result[key] for key in keys}


# =============================================================================
# SPICE model
# =============================================================================
def resistor_kinds(plan):
    # Each resistance term as (metal or via of its model card, sheet
    # parameter); a strapped run is its two metals in parallel.
    return {
        plan.metal: [(plan.metal, SHEET[plan.metal])],
        plan.bridge: [(plan.bridge, SHEET[plan.bridge])],
        "strap": [(plan.metal, SHEET[plan.metal]), (plan.bridge, SHEET[plan.bridge])],
        "met3": [("met3", "rm3")],
        "via": [(plan.via_kind, VIA_SHEET[plan.via_kind])],
        "via_low": [("via3", "rcvia3")],
    }


def model_cards(plan, terms):
    # Temperature by the kit's coefficients from its 30 C reference. ngspice
    # takes a resistor whose value holds temper or hertz as noiseless, so the
    # temperature goes in a model card and the value is a plain expression.
    kinds = resistor_kinds(plan)
    used = sorted({kind for term in terms for key, value in term.items() if value for kind, _ in kinds[key]})
    return [f".model bielna_gc_{kind} r tc1={{{KIT_TC[kind][0]}}} tc2={{{KIT_TC[kind][1]}}} tnom={TREF:g}"
            for kind in used]


def model_text(plan, sections=SECTIONS):
    result = model(plan, sections=sections)
    skin, crowd = corner_frequencies(plan, KIT_TYPICAL[SHEET[plan.metal]])
    values = result["values"]
    sheet = SHEET[plan.metal]
    # Skin and crowding are taken at 915 MHz, not at hertz: ngspice treats a
    # resistor whose value follows hertz as noiseless in .noise.
    ac = (f"(1+({FREQUENCY:.6g}/({skin:.5e}*{sheet}/{KIT_TYPICAL[sheet]}))**2"
          f"+({FREQUENCY:.6g}/({crowd:.5e}*{sheet}/{KIT_TYPICAL[sheet]}))**2)")
    substrate = plan.shield == "none"
    lines = [
        "* " + "=" * 77,
        "* bielna_gate_coil.spice  gate coil model written from its drawing",
        "* " + "=" * 77,
        "* Generated by layout/bielna_gate_coil.py from the same geometry as its GDS.",
        f"* {plan.turns} turns of {plan.w / 1000:g} um at {plan.s / 1000:g} um, outer {plan.outer / 1000:g} um, "
        f"inner {plan.inner / 1000:g} um, shield {plan.shield}, strap {'met4' if plan.strap else 'none'}",
        f"* L whole {values['whole'] * 1e9:.3f} nH (current sheet), L half {values['half'] * 1e9:.3f} nH, "
        f"M {values['mutual'] * 1e9:.3f} nH, k {values['k']:.4f} (split from the drawn centrelines)",
        f"* tt 27 C: R side {result['r_side_915']:.3f} ohm and Q {result['q_side_915']:.2f} at 915 MHz, "
        f"C gate end {result['c_gate_ff']:.1f} fF, pad end {result['c_pad_ff']:.1f} fF",
        "* Series resistance follows the corner's rm5, rm4, rm3, rcvia4 and rcvia3, and the",
        "* temperature by the kit models' tc1 and tc2 from 30 C in the model cards below.",
        "* The skin and crowding terms are taken at 915 MHz and at the corner's sheet",
        "* resistance, so the loss above the band is understated. The capacitances, the",
        "* substrate branch and the skin and crowding terms are estimates.",
        "",
    ]
    lines += model_cards(plan, result["terms"]) + [""]

    def shunt(label, node, c, out):
        if c <= 0:
            return
        if substrate:
            out.append(f"C{label} {node} S{label} {c:.4f}f")
            out.append(f"R{label} S{label} VSS {SUBSTRATE_TAU / (c * 1e-15):.1f}")
        else:
            out.append(f"C{label} {node} VSS {c:.4f}f")

    def name_of(side, index, pad, gate):
        return pad if index == 0 else gate if index == sections else f"{side}{index}"

    kinds = resistor_kinds(plan)

    def ladder(side, pad, gate, inductance_each, out):
        for k in range(sections):
            a, b = name_of(side, k, pad, gate), name_of(side, k + 1, pad, gate)
            out.append(f"L{side}{k + 1} {a} {side}{k + 1}R0 {inductance_each:.6e}")
            keys = [key for key, value in result["terms"][k].items() if value]
            for index, key in enumerate(keys):
                start = f"{side}{k + 1}R{index}"
                end = b if index == len(keys) - 1 else f"{side}{k + 1}R{index + 1}"
                for branch, (kind, sheet_name) in enumerate(kinds[key]):
                    value = result["terms"][k][key]
                    out.append(f"R{side}{k + 1}{chr(97 + index)}{branch} {start} {end} bielna_gc_{kind} "
                               f"r={{{value:.6g}*{sheet_name}*{ac}}}")

    # -------------------------------------------------------------------------
    # Both ladders run pad to gate, but k is taken with the N current leaving
    # by PADN, so the coupling is entered with its sign turned over. With +k
    # the differential mode read L half less M (2.1 nH a side).
    lines.append(".subckt bielna_gate_coil_model PADP GATEP PADN GATEN VSS")
    ladder("P", "PADP", "GATEP", values["half"] / sections, lines)
    ladder("N", "PADN", "GATEN", values["half"] / sections, lines)
    # Both ladders run pad to gate, while the differential current runs from
    # GATEN to PADN, so k is written negative for the halves' flux to add
    for a in range(sections):
        for b in range(sections):
            lines.append(f"KP{a + 1}N{b + 1} LP{a + 1} LN{b + 1} {-values['k'] / sections:.6f}")
    for k, c in enumerate(result["nodes"]):
        shunt(f"P{k}", name_of("P", k, "PADP", "GATEP"), c, lines)
        shunt(f"N{k}", name_of("N", k, "PADN", "GATEN"), c, lines)
    for index, (a_name, a, b_name, b, c) in enumerate(result["bridges"]):
        na = name_of(a_name, a, f"PAD{a_name}", f"GATE{a_name}")
        nb = name_of(b_name, b, f"PAD{b_name}", f"GATE{b_name}")
        if na != nb:
            lines.append(f"CB{index} {na} {nb} {c:.4f}f")
    lines.append(".ends bielna_gate_coil_model")
    lines.append("")

    # Differential-mode half: M folded into each section, the capacitance
    # between the halves doubled to the virtual ground
    lines.append(".subckt bielna_gate_coil_half PAD GATE VSS")
    ladder("P", "PAD", "GATE", values["side"] / sections, lines)
    for k in range(sections + 1):
        node = name_of("P", k, "PAD", "GATE")
        shunt(f"S{k}", node, result["nodes"][k], lines)
        extra = result["half_nodes"][k] - result["nodes"][k]
        if extra > 0:
            lines.append(f"CD{k} {node} VSS {extra:.4f}f")
    for index, (a_name, a, b_name, b, c) in enumerate(result["bridges"]):
        if a_name == b_name == "P" and a != b:
            lines.append(f"CW{index} {name_of('P', a, 'PAD', 'GATE')} {name_of('P', b, 'PAD', 'GATE')} {c:.4f}f")
    lines.append(".ends bielna_gate_coil_half")
    return "\n".join(lines) + "\n", result


def write_model(path, turns=DEFAULTS["turns"], width=DEFAULTS["width"], spacing=DEFAULTS["spacing"],
                outer=DEFAULTS["outer"], shield=DEFAULTS["shield"], strap=DEFAULTS["strap"],
                sections=SECTIONS):
    if int(sections) != sections or sections < 3:
        raise ValueError(f"sections must be a whole number of three or more, not {sections!r}")
    plan = Plan(turns, width, spacing, outer, shield, strap)
    text, result = model_text(plan, sections)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(text)
    return result


# =============================================================================
# Output
# =============================================================================
def write_png(cell, path, plan):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    shown = [("tap", "#7a5c2e"), (plan.shield, "#d04040"), ("met3", "#40a0a0"),
             ("met4", "#30a030"), ("met5", "#3060d0")]
    figure, axes = plt.subplots(figsize=(5, 5.4), dpi=100)
    for name, colour in shown:
        if name not in LAYERS:
            continue
        number, datatype = LAYERS[name]
        polygons = [p.points for p in cell.get_polygons(layer=number, datatype=datatype)]
        axes.add_collection(PolyCollection(polygons, facecolors=colour, edgecolors="none",
                                           alpha=0.45, label=name))
    half = plan.half / 1000
    axes.set_xlim(-half, half)
    axes.set_ylim(-half, half)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.legend(loc="lower center", ncol=5, fontsize=7, frameon=False, bbox_to_anchor=(0.5, 1.0))
    figure.savefig(path, dpi=100, bbox_inches="tight")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the BIELNA gate coil and write its model")
    parser.add_argument("gds")
    parser.add_argument("--turns", type=int, default=DEFAULTS["turns"])
    parser.add_argument("--width", type=float, default=DEFAULTS["width"])
    parser.add_argument("--spacing", type=float, default=DEFAULTS["spacing"])
    parser.add_argument("--outer", type=float, default=DEFAULTS["outer"])
    parser.add_argument("--shield", choices=SHIELDS, default=DEFAULTS["shield"])
    parser.add_argument("--strap", action=argparse.BooleanOptionalAction, default=DEFAULTS["strap"])
    parser.add_argument("--model")
    parser.add_argument("--png")
    args = parser.parse_args(argv)

    try:
        plan = Plan(args.turns, args.width, args.spacing, args.outer, args.shield, args.strap)
    except ValueError as error:
        parser.error(str(error))
    cell = draw(plan)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    Path(args.gds).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.gds)
    if args.png:
        Path(args.png).parent.mkdir(parents=True, exist_ok=True)
        write_png(cell, args.png, plan)
    if args.model:
        result = write_model(args.model, args.turns, args.width, args.spacing, args.outer,
                             args.shield, args.strap)
    else:
        result = model(plan)
    print(f"gate coil {plan.turns} turns, {plan.w / 1000:g} um at {plan.s / 1000:g} um, outer "
          f"{plan.outer / 1000:g} um, inner {plan.inner / 1000:g} um, shield {plan.shield}, "
          f"strap {'on' if plan.strap else 'off'}")
    print(f"L half {result['l_half_nh']:.2f} nH, M {result['m_nh']:.2f} nH, k {result['k']:.3f}, "
          f"L side {result['l_side_nh']:.2f} nH")
    print(f"R side {result['r_side_dc']:.2f} ohm DC, {result['r_side_915']:.2f} ohm and Q "
          f"{result['q_side_915']:.1f} at 915 MHz (tt, 27 C)")
    print(f"C side {result['c_side_ff']:.0f} fF, gate end {result['c_gate_ff']:.0f} fF, pad end "
          f"{result['c_pad_ff']:.0f} fF")
    print(f"cell {result['cell_um']:.1f} um square = {result['area_um2']:.0f} um2, "
          f"both halves {result['length_um']:.0f} um long")
    return 0


if __name__ == "__main__":
    sys.exit(main())
