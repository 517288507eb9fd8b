#!/usr/bin/env python3
# =============================================================================
# gate_resistance.py  M1 gate resistance from the drawn core
# =============================================================================
"""R_g of the fingers on net G, from the GDS, at each res corner.

Each finger is a distributed RC line with contacts Ra and Rb at its ends and
poly Rp = rp1 W / L over the diffusion, drawing its current evenly:

    a  = (Rb + Rp/2) / (Ra + Rb + Rp)
    Rf = Ra a^2 + Rb (1 - a)^2 + Rp (a^2 - a + 1/3)

End a is the bottom or left end of a finger. An end contact is
rcp1 / licons + rcl1 / mcons plus the head poly between the diffusion edge and
the nearest licon, rp1 d / L. The fingers are in parallel, and the metal gate
bus is added in series.
"""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import gdstk
import numpy as np

# =============================================================================
# Layers and kit files
# =============================================================================

LAYERS = {
    "diff":  (65, 20),
    "poly":  (66, 20),
    "licon": (66, 44),
    "li1":   (67, 20),
    "mcon":  (67, 44),
    "met1":  (68, 20),
    "via":   (68, 44),
    "met2":  (69, 20),
    "via2":  (69, 44),
    "met3":  (70, 20),
}

TEXT_LAYERS = {
    (68, 5):  "met1",
    (68, 16): "met1",
    (68, 20): "met1",
    (69, 5):  "met2",
    (69, 16): "met2",
    (69, 20): "met2",
    (70, 5):  "met3",
    (70, 16): "met3",
    (70, 20): "met3",
}

# Cut, lower conductor, upper conductor
CUTS = [
    ("licon", "poly", "li1"),
    ("mcon",  "li1",  "met1"),
    ("via",   "met1", "met2"),
    ("via2",  "met2", "met3"),
]

CONDUCTORS = ["poly", "li1", "met1", "met2", "met3"]

BUS_LAYERS = [("met1", "rm1"), ("met2", "rm2"), ("met3", "rm3")]
METAL_CUTS = [("via", "met1", "met2"), ("via2", "met2", "met3")]

CORNERS = ["typical", "high", "low"]
RESCAP = "sky130A/libs.tech/combined/rescap"
KIT_PARAMS = ["rp1", "rcp1", "rcl1", "rm1", "rm2", "rm3"]

CELL = "bielna_core"
NET = "G"
PORTS = ["G", "S", "D", "MID", "VCAS", "VGB", "VGC", "IREF", "VDD", "VSS"]

# Lengths in um and areas in um2, far below the 1 nm grid
EPSILON = 1e-6
PRECISION = 1e-4


class GateError(Exception):
    pass


# =============================================================================
# Kit resistances
# =============================================================================

def read_params(path):
    """Numeric .param values of a SPICE file, continuation lines included."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise GateError(f"cannot read {path}: {error.strerror}")
    values = {}
    in_param = False
    for line in text.splitlines():
        stripped = line.split(";", 1)[0].split("$ ", 1)[0].strip()
        lower = stripped.lower()
        if lower.startswith(".param"):
            in_param = True
            body = stripped[len(".param"):]
        elif stripped.startswith("+") and in_param:
            body = stripped[1:]
        else:
            in_param = False
            continue
        for name, value in re.findall(r"([A-Za-z_]\w*)\s*=\s*([^\s=]+)", body):
            try:
                values[name.lower()] = float(value)
            except ValueError:
                pass
    return values


def corner_name(path):
    match = re.match(r"res_([a-z]+)__cap_([a-z]+)\.spice$", Path(path).name)
    if not match:
        raise GateError(f"{path} is not a res_CORNER__cap_CORNER.spice file")
    return match.group(1)


def read_corners(paths):
    """Kit resistances by res corner, named from each file's own name."""
    corners = {}
    for path in paths:
        name = corner_name(path)
        if name in corners:
            raise GateError(f"res corner {name} is given twice")
        values = read_params(path)
        missing = [param for param in KIT_PARAMS if param not in values]
        if missing:
            raise GateError(f"{path} has no .param {', '.join(missing)}")
        corners[name] = {param: values[param] for param in KIT_PARAMS}
    return corners


def kit_files(pdk_root=None):
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise GateError("PDK_ROOT is not set")
    folder = Path(root) / RESCAP
    paths = [folder / f"res_{corner}__cap_{corner}.spice" for corner in CORNERS]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise GateError(f"no rescap file {missing[0]} (PDK_ROOT={root})")
    return paths


# =============================================================================
# Geometry
# =============================================================================

class Layer:
    """Shapes of one layer, merged where they touch, with bounding boxes."""

    def __init__(self, polygons, merge=True):
        self.drawn = list(polygons)
        if merge and self.drawn:
            self.shapes = gdstk.boolean(self.drawn, [], "or", precision=PRECISION)
        else:
            self.shapes = list(self.drawn)
        self.boxes = np.array([box(shape) for shape in self.shapes]).reshape(-1, 4)
        self.rectangles = [is_rectangle(shape) for shape in self.shapes]

    def __len__(self):
        return len(self.shapes)

    def candidates(self, bounds):
        """Shapes whose box overlaps the given box with positive area."""
        x0, y0, x1, y1 = bounds
        hit = ((self.boxes[:, 0] < x1 - EPSILON) & (self.boxes[:, 2] > x0 + EPSILON)
               & (self.boxes[:, 1] < y1 - EPSILON) & (self.boxes[:, 3] > y0 + EPSILON))
        return np.nonzero(hit)[0]

    def overlapping(self, polygon):
        found = []
        rectangle = is_rectangle(polygon)
        for index in self.candidates(box(polygon)):
            if (rectangle and self.rectangles[index]) or overlaps(polygon, self.shapes[index]):
                found.append(int(index))
        return found

    def containing(self, point):
        x, y = point
        hit = ((self.boxes[:, 0] <= x + EPSILON) & (self.boxes[:, 2] >= x - EPSILON)
               & (self.boxes[:, 1] <= y + EPSILON) & (self.boxes[:, 3] >= y - EPSILON))
        return [int(index) for index in np.nonzero(hit)[0]
                if gdstk.inside([point], self.shapes[index])[0]]


def box(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return x0, y0, x1, y1


def is_rectangle(polygon):
    x0, y0, x1, y1 = box(polygon)
    return abs(polygon.area() - (x1 - x0) * (y1 - y0)) < EPSILON


def area(polygons):
    return sum(polygon.area() for polygon in polygons)


def overlaps(first, second):
    return area(gdstk.boolean(first, second, "and", precision=PRECISION)) > EPSILON


def inside(inner, outer):
    return area(gdstk.boolean(inner, outer, "not", precision=PRECISION)) < EPSILON


def centre(polygon):
    x0, y0, x1, y1 = box(polygon)
    return 0.5 * (x0 + x1), 0.5 * (y0 + y1)


class UnionFind:
    def __init__(self, size):
        self.parent = list(range(size))

    def find(self, item):
        while self.parent[item] != item:
            self.parent[item] = self.parent[self.parent[item]]
            item = self.parent[item]
        return item

    def union(self, first, second):
        self.parent[self.find(first)] = self.find(second)


# =============================================================================
# Reading the core
# =============================================================================

def read_cell(gds, cell_name=CELL):
    path = Path(gds)
    if not path.is_file():
        raise GateError(f"no GDS file {gds}")
    try:
        library = gdstk.read_gds(str(path), unit=1e-6)
    except (OSError, RuntimeError, ValueError) as error:
        raise GateError(f"cannot read {gds} as GDS ({error})")
    cells = {cell.name: cell for cell in library.cells}
    if cell_name not in cells:
        raise GateError(f"{gds} has no cell {cell_name}")
    return cells[cell_name]


def flat_layers(cell):
    layers = {}
    for name, (layer, datatype) in LAYERS.items():
        polygons = cell.get_polygons(apply_repetitions=True, include_paths=True,
                                     layer=layer, datatype=datatype)
        layers[name] = Layer(polygons, merge=name not in {"licon", "mcon", "via", "via2"})
    labels = [(label.text, TEXT_LAYERS[(label.layer, label.texttype)], tuple(label.origin))
              for label in cell.get_labels(apply_repetitions=True, depth=0)
              if (label.layer, label.texttype) in TEXT_LAYERS]
    return layers, labels


@dataclass
class Net:
    layers: dict
    labels: list
    shapes: dict = field(default_factory=dict)
    cut_links: dict = field(default_factory=dict)


def trace(layers, labels, net=NET):
    """Shapes of every conductor on the labelled net, by overlap."""
    offsets, total = {}, 0
    for name in CONDUCTORS:
        offsets[name] = total
        total += len(layers[name])
    groups = UnionFind(total)

    # Cuts join every lower shape they overlap to every upper one
    cut_links = {}
    for cut, lower, upper in CUTS:
        links = []
        for polygon in layers[cut].shapes:
            below = layers[lower].overlapping(polygon)
            above = layers[upper].overlapping(polygon)
            links.append((below, above))
            if below and above:
                joined = [offsets[lower] + i for i in below] + [offsets[upper] + i for i in above]
                for other in joined[1:]:
                    groups.union(joined[0], other)
        cut_links[cut] = links

    def roots_of(text, required):
        roots = set()
        for label, layer, origin in labels:
            if label != text:
                continue
            hits = layers[layer].containing(origin)
            if not hits and required:
                raise GateError(f"label {text} at {origin} is not on {layer}")
            roots.update(groups.find(offsets[layer] + index) for index in hits)
        return roots

    roots = roots_of(net, True)
    if not roots:
        raise GateError(f"no label {net} on metal")
    for other in PORTS:
        if other != net and roots & roots_of(other, False):
            raise GateError(f"net {net} is shorted to {other}")

    # A finger with no way to metal has no gate contact at either end
    metal = {groups.find(offsets[layer] + index)
             for layer, _ in BUS_LAYERS for index in range(len(layers[layer]))}
    for index, shape in enumerate(layers["poly"].shapes):
        if groups.find(offsets["poly"] + index) not in metal and layers["diff"].overlapping(shape):
            raise GateError(f"finger at {centre(shape)} has no gate contact at "
                            f"either end")

    result = Net(layers=layers, labels=labels, cut_links=cut_links)
    for name in CONDUCTORS:
        result.shapes[name] = {index for index in range(len(layers[name]))
                               if groups.find(offsets[name] + index) in roots}
    return result


# =============================================================================
# Fingers
# =============================================================================

@dataclass
class End:
    licons: int = 0
    mcons: float = 0.0
    li1: tuple = ()
    head_squares: float = math.inf

    @property
    def contacted(self):
        return self.licons > 0 and self.mcons > 0


@dataclass
class Finger:
    width: float
    length: float
    position: tuple
    ends: list


def finger_key(finger):
    ends = sorted((end.licons, round(end.mcons, 9), round(end.head_squares, 6))
                  if end.contacted else (0, 0.0, 0.0) for end in finger.ends)
    return round(finger.width, 4), round(finger.length, 4), tuple(ends)


def find_fingers(net):
    layers = net.layers
    poly, diff, licon = layers["poly"], layers["diff"], layers["licon"]
    licons_on = {}
    for cut, (below, _) in enumerate(net.cut_links["licon"]):
        for index in below:
            licons_on.setdefault(index, []).append(cut)

    fingers = []
    for index in sorted(net.shapes["poly"]):
        shape = poly.shapes[index]
        under = diff.overlapping(shape)
        if not under:
            continue
        gates = gdstk.boolean(shape, [diff.shapes[i] for i in under], "and",
                              precision=PRECISION)
        where = centre(shape)
        if len(gates) != 1 or not is_rectangle(gates[0]):
            raise GateError(f"poly at {where} does not cross its diffusion as one "
                            f"rectangle ({len(gates)} gate regions)")
        gx0, gy0, gx1, gy1 = box(gates[0])
        px0, py0, px1, py1 = box(shape)

        # The finger runs the way the poly reaches out past the diffusion
        vertical = (py1 - gy1) + (gy0 - py0) >= (px1 - gx1) + (gx0 - px0)
        if vertical:
            width, length, axis, low, high = gy1 - gy0, gx1 - gx0, 1, gy0, gy1
        else:
            width, length, axis, low, high = gx1 - gx0, gy1 - gy0, 0, gx0, gx1

        ends = [End(), End()]
        li1_sets = [set(), set()]
        for cut in licons_on.get(index, []):
            above = net.cut_links["licon"][cut][1]
            square = licon.shapes[cut]
            spot = centre(square)
            if not inside(square, shape):
                raise GateError(f"licon at {spot} lies partly outside the poly of "
                                f"the finger at {where}")
            near = box(square)
            if spot[axis] < low:
                side, gap = 0, low - near[axis + 2]
            elif spot[axis] > high:
                side, gap = 1, near[axis] - high
            else:
                raise GateError(f"licon at {spot} is beside the gate of the finger "
                                f"at {where}, not at an end")
            ends[side].licons += 1
            ends[side].head_squares = min(ends[side].head_squares, max(gap, 0.0) / length)
            li1_sets[side].update(above)
        for end, li1 in zip(ends, li1_sets):
            end.li1 = tuple(sorted(li1))
        fingers.append(Finger(width, length, where, ends))

    if not fingers:
        raise GateError(f"no poly of net {NET} crosses diffusion")
    return fingers


def li1_counts(net, fingers):
    """Mcons on each gate li1 shape, and the finger ends that use it."""
    mcons_on = {}
    for below, above in net.cut_links["mcon"]:
        if above:
            for li1 in below:
                mcons_on[li1] = mcons_on.get(li1, 0) + 1
    ends_on = {}
    for finger in fingers:
        for end in finger.ends:
            for li1 in end.li1:
                ends_on[li1] = ends_on.get(li1, 0) + 1
    return mcons_on, ends_on


def share_mcons(net, fingers):
    """Mcons of each finger end, shared with the other ends on the same li1."""
    mcons_on, ends_on = li1_counts(net, fingers)
    for finger in fingers:
        for end in finger.ends:
            end.mcons = sum(mcons_on.get(li1, 0) / ends_on[li1] for li1 in end.li1)
        if not any(end.contacted for end in finger.ends):
            raise GateError(f"finger at {finger.position} has no gate contact at "
                            f"either end")


# =============================================================================
# Gate bus
# =============================================================================

@dataclass
class Run:
    layer: str
    polygon: object
    bounds: tuple
    axis: int
    width: float
    points: list = field(default_factory=list)


def gate_runs(net, layer):
    """Drawn shapes of one metal layer on the gate net, as lines."""
    merged = net.layers[layer]
    runs = []
    for polygon in merged.drawn:
        if not net.shapes[layer].intersection(merged.overlapping(polygon)):
            continue
        x0, y0, x1, y1 = bounds = box(polygon)
        axis = 0 if x1 - x0 >= y1 - y0 else 1
        runs.append(Run(layer, polygon, bounds, axis,
                        polygon.area() / max(x1 - x0, y1 - y0)))
    return runs


def touching(runs, bounds, strict=False):
    margin = EPSILON if strict else -EPSILON
    x0, y0, x1, y1 = bounds
    return [run for run in runs
            if run.bounds[0] < x1 - margin and run.bounds[2] > x0 + margin
            and run.bounds[1] < y1 - margin and run.bounds[3] > y0 + margin]


def end_split(finger, params):
    """Share of the finger current drawn through each end."""
    first, second = finger.ends
    if not first.contacted:
        return [0.0, 1.0]
    if not second.contacted:
        return [1.0, 0.0]
    poly = params["rp1"] * finger.width / finger.length
    ra, rb = end_ohm(first, params), end_ohm(second, params)
    share = (rb + poly / 2) / (ra + rb + poly)
    return [share, 1.0 - share]


def tap_currents(net, fingers, params):
    """Current of each mcon into the gate metal, one ampere in all."""
    mcons_on, ends_on = li1_counts(net, fingers)

    # Gate current follows gate area
    gate_area = sum(finger.width * finger.length for finger in fingers)
    pooled = {}
    for finger in fingers:
        current = finger.width * finger.length / gate_area
        for end, part in zip(finger.ends, end_split(finger, params)):
            if part == 0.0:
                continue
            for li1 in end.li1:
                weight = mcons_on.get(li1, 0) / ends_on[li1] / end.mcons
                pooled[li1] = pooled.get(li1, 0.0) + current * part * weight

    taps = {}
    for cut, (below, above) in enumerate(net.cut_links["mcon"]):
        if above:
            flow = sum(pooled.get(li1, 0.0) / mcons_on[li1] for li1 in below)
            if flow > 0.0:
                taps[cut] = flow
    return taps


def bus_squares(net, fingers, params):
    """Effective squares of the gate metal on each metal layer.

    Every drawn metal shape is taken as a line along its long side, with
    nodes where mcons, vias, other shapes and the G label meet it. Each finger
    end feeds its share of a uniform gate current into its mcons and the G
    label is the feed, so the dissipated power over the square of the gate
    current is the series bus term. A line with taps spread evenly along it
    and fed at one end comes to a third of its squares.

    The current split is solved once with the sheet resistances given, and
    the squares are then scaled by each corner's own. The ratio of met3 to
    met1 moves by about 2 % across the res corners, which is left out, and so
    are the via arrays.
    """
    runs = {layer: gate_runs(net, layer) for layer, _ in BUS_LAYERS}
    count = 0
    currents, feeds = {}, set()

    def node():
        nonlocal count
        count += 1
        return count - 1

    def attach(found, point, number):
        for run in found:
            run.points.append((point[run.axis], number))

    # Taps from the finger ends
    mcon = net.layers["mcon"]
    for cut, flow in tap_currents(net, fingers, params).items():
        square = mcon.shapes[cut]
        found = touching(runs["met1"], box(square), strict=True)
        if not found:
            raise GateError(f"mcon at {centre(square)} is on no drawn met1 of {NET}")
        number = node()
        currents[number] = flow
        attach(found, centre(square), number)

    # Vias between the metals
    for cut_layer, lower, upper in METAL_CUTS:
        shapes = net.layers[cut_layer].shapes
        for cut, (below, _) in enumerate(net.cut_links[cut_layer]):
            if net.shapes[lower].intersection(below):
                square = shapes[cut]
                found = (touching(runs[lower], box(square), strict=True)
                         + touching(runs[upper], box(square), strict=True))
                attach(found, centre(square), node())

    # Shapes that overlap or abut on one layer
    for layer, _ in BUS_LAYERS:
        for position, run in enumerate(runs[layer]):
            for other in touching(runs[layer][position + 1:], run.bounds):
                x0 = max(run.bounds[0], other.bounds[0])
                y0 = max(run.bounds[1], other.bounds[1])
                x1 = min(run.bounds[2], other.bounds[2])
                y1 = min(run.bounds[3], other.bounds[3])
                attach([run, other], (0.5 * (x0 + x1), 0.5 * (y0 + y1)), node())

    for text, layer, origin in net.labels:
        if text == NET:
            found = [run for run in touching(runs[layer], origin + origin)
                     if gdstk.inside([origin], run.polygon)[0]]
            number = node()
            feeds.add(number)
            attach(found, origin, number)

    # Lines into resistors, nodes at one place on a line merged
    joined = UnionFind(count)
    for layer in runs:
        for run in runs[layer]:
            run.points.sort()
            for (first, a), (second, b) in zip(run.points, run.points[1:]):
                if second - first < EPSILON:
                    joined.union(a, b)
    resistors = []
    for layer in runs:
        for run in runs[layer]:
            for (first, a), (second, b) in zip(run.points, run.points[1:]):
                if second - first >= EPSILON:
                    resistors.append((joined.find(a), joined.find(b), layer,
                                      (second - first) / run.width))

    # Only the metal that reaches the feed carries current
    linked = UnionFind(count)
    for a, b, _, _ in resistors:
        linked.union(a, b)
    fed = {linked.find(joined.find(number)) for number in feeds}
    for number in currents:
        if linked.find(joined.find(number)) not in fed:
            raise GateError(f"gate metal does not reach the {NET} label")
    grounded = {joined.find(number) for number in feeds}
    free = sorted({root for a, b, _, _ in resistors for root in (a, b)
                   if root not in grounded and linked.find(root) in fed})
    index = {root: position for position, root in enumerate(free)}

    sheet = {layer: params[param] for layer, param in BUS_LAYERS}
    matrix = np.zeros((len(free), len(free)))
    source = np.zeros(len(free))
    for a, b, layer, squares in resistors:
        if linked.find(a) not in fed:
            continue
        conductance = 1.0 / (sheet[layer] * squares)
        for here, there in ((a, b), (b, a)):
            if here in index:
                matrix[index[here], index[here]] += conductance
                if there in index:
                    matrix[index[here], index[there]] -= conductance
    for number, flow in currents.items():
        root = joined.find(number)
        if root in index:
            source[index[root]] += flow
    try:
        voltage = np.linalg.solve(matrix, source) if len(free) else source
    except np.linalg.LinAlgError:
        raise GateError("gate metal network cannot be solved")

    def potential(root):
        return voltage[index[root]] if root in index else 0.0

    effective = {layer: 0.0 for layer in runs}
    for a, b, layer, squares in resistors:
        if linked.find(a) in fed:
            flow = (potential(a) - potential(b)) / (sheet[layer] * squares)
            effective[layer] += squares * flow ** 2
    return effective


# =============================================================================
# Resistance and its expression
# =============================================================================

def end_ohm(end, params):
    return (params["rp1"] * end.head_squares + params["rcp1"] / end.licons
            + params["rcl1"] / end.mcons)


def finger_ohm(poly_ohm, first, second):
    """One finger from its poly and end contacts; an open end is None."""
    if first is None and second is None:
        raise GateError("finger with no contact at either end")
    if first is None or second is None:
        return poly_ohm / 3 + (second if first is None else first)
    share = (second + poly_ohm / 2) / (first + second + poly_ohm)
    return (first * share ** 2 + second * (1 - share) ** 2
            + poly_ohm * (share ** 2 - share + 1 / 3))


def number(value):
    return f"{value:.12g}"


def end_expression(end):
    return f"(rp1*{number(end.head_squares)}+rcp1/{end.licons}+rcl1/{number(end.mcons)})"


def finger_expression(finger):
    poly = f"rp1*{number(finger.width / finger.length)}"
    contacted = [end for end in finger.ends if end.contacted]
    if len(contacted) == 1:
        return f"({poly}/3+{end_expression(contacted[0])})"
    first, second = finger.ends
    if (first.licons, first.mcons, first.head_squares) == (second.licons, second.mcons, second.head_squares):
        return f"({poly}/12+{end_expression(first)}/2)"

    # Closed form of the distributed finger with unequal ends
    ra, rb, rp = end_expression(first), end_expression(second), f"({poly})"
    return (f"(({ra}*{rb}+{rp}*({ra}+{rb})/3+{rp}*{rp}/12)"
            f"/({ra}+{rb}+{rp}))")


def evaluate(expression, params):
    if not re.fullmatch(r"[\w.+\-*/() ]+", expression):
        raise GateError(f"unexpected characters in {expression}")
    return float(eval(expression, {"__builtins__": {}}, dict(params)))


@dataclass
class Result:
    groups: list
    squares: dict
    expression: str
    rg_ohm: dict
    finger_ohm: dict
    bus_ohm: dict


def gate_resistance(gds, corners, cell_name=CELL):
    cell = read_cell(gds, cell_name)
    layers, labels = flat_layers(cell)
    net = trace(layers, labels)
    fingers = find_fingers(net)
    share_mcons(net, fingers)

    groups = {}
    for finger in fingers:
        groups.setdefault(finger_key(finger), []).append(finger)
    groups = [members for _, members in sorted(groups.items())]

    # Fingers in parallel
    terms = [(len(members), finger_expression(members[0])) for members in groups]
    if len(terms) == 1:
        fingers_text = f"{terms[0][1]}/{terms[0][0]}"
    else:
        fingers_text = "1/(" + "+".join(f"{count}/{text}" for count, text in terms) + ")"

    # Gate bus in series
    squares = bus_squares(net, fingers, corners.get("typical", next(iter(corners.values()))))
    bus_parts = [f"{param}*{number(squares[layer])}"
                 for layer, param in BUS_LAYERS if squares[layer] > 0]
    bus_text = "+".join(bus_parts) if bus_parts else "0"
    expression = f"{fingers_text}+{bus_text}"

    rg, finger_part, bus = {}, {}, {}
    for corner, params in corners.items():
        conductance = 0.0
        for finger in fingers:
            poly_ohm = params["rp1"] * finger.width / finger.length
            first, second = (end_ohm(end, params) if end.contacted else None
                             for end in finger.ends)
            conductance += 1 / finger_ohm(poly_ohm, first, second)
        direct = 1 / conductance
        finger_part[corner] = evaluate(fingers_text, params)
        bus[corner] = evaluate(bus_text, params)
        rg[corner] = evaluate(expression, params)
        if not math.isclose(direct, finger_part[corner], rel_tol=1e-9):
            raise GateError(f"expression gives {finger_part[corner]} ohm at res "
                            f"{corner}, the fingers {direct} ohm")
    return Result(groups, squares, expression, rg, finger_part, bus)


# =============================================================================
# Report and SPICE file
# =============================================================================

def report(result, corners):
    count = sum(len(members) for members in result.groups)
    lines = [f"fingers = {count}",
             "",
             "  fingers   w_um    l_um   licons_a  licons_b  mcons_a  mcons_b"]
    for members in result.groups:
        finger = members[0]
        first, second = finger.ends
        lines.append(f"  {len(members):7d}  {finger.width:6.3f}  {finger.length:6.3f}"
                     f"   {first.licons:8d}  {second.licons:8d}"
                     f"  {first.mcons:7.2f}  {second.mcons:7.2f}")
    lines.append("")
    for layer, _ in BUS_LAYERS:
        lines.append(f"bus_squares_{layer} = {result.squares[layer]:.6g}")
    for corner in corners:
        lines.append(f"fingers_ohm_{corner} = {result.finger_ohm[corner]:.6g}")
        lines.append(f"bus_ohm_{corner} = {result.bus_ohm[corner]:.6g}")
    for corner in corners:
        lines.append(f"rg_ohm_{corner} = {result.rg_ohm[corner]:.6g}")
    return lines


def spice_text(result, gds, corners, param="rgate"):
    lines = [f"* Generated by scripts/gate_resistance.py from {gds}. Do not edit.",
             "* Run make layout to redraw the core and rewrite this file.",
             "*"]
    for corner in corners:
        lines.append(f"* res {corner:8s} {result.rg_ohm[corner]:.6g} ohm")
    lines.append(f".param {param} = {{{result.expression}}}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="M1 gate resistance from the core GDS")
    parser.add_argument("gds")
    parser.add_argument("--spice", help="write the .param to this file")
    parser.add_argument("--cell", default=CELL)
    parser.add_argument("--param", default="rgate", help="name of the .param")
    arguments = parser.parse_args(argv)
    if not re.fullmatch(r"[A-Za-z_]\w*", arguments.param):
        parser.error(f"--param {arguments.param} is not a SPICE parameter name")

    # A stale file must not outlive a failed run, or decks would use it
    spice = Path(arguments.spice) if arguments.spice else None
    try:
        corners = read_corners(kit_files())
        result = gate_resistance(arguments.gds, corners, arguments.cell)
    except GateError as error:
        if spice is not None and spice.exists():
            spice.unlink()
        print(f"gate_resistance: error: {error}", file=sys.stderr)
        return 1

    print("\n".join(report(result, corners)))
    if spice is not None:
        spice.parent.mkdir(parents=True, exist_ok=True)
        spice.write_text(spice_text(result, arguments.gds, corners, arguments.param))
    return 0


if __name__ == "__main__":
    sys.exit(main())
