# =============================================================================
# area.py  on-chip area of every block and coil estimate
# =============================================================================
"""Area of the drawn cells from their GDS, and of the two on-chip coils from
the current-sheet expression of Mohan et al., "Simple accurate expressions
for planar spiral inductances", for a square spiral on met5 whose DC
resistance alone gives Q 8 at 915 MHz.

    python3 scripts/area.py --record doc/area.rst"""

import argparse
import math
import re
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gmid
import spice

ROOT = spice.ROOT
CELLS = (("bielna_core", "input device, split cascode and mirror"),
         ("bielna_bias", "Rb, bypasses, gate filter, mode switches"),
         ("bielna_load", "tank capacitor, de-Q resistor, 52 pF decoupling"),
         ("bielna_esd", "pad diodes"))
GATE_COIL = ("bielna_gate_coil", "both gate coils, one symmetric spiral")
DIFF_CELLS = (("bielna_core_diff", "input device, split cascode and mirror of a half"),
              ("bielna_bias", "Rb, bypasses, gate filter, mode switches"),
              ("bielna_load", "tank capacitor, de-Q resistor, 52 pF decoupling"),
              ("bielna_esd", "pad diodes"))

# -----------------------------------------------------------------------------
# Coil estimate
# -----------------------------------------------------------------------------
MU0         = 4e-7 * math.pi
SQUARE      = (1.27, 2.07, 0.18, 0.13)
FREQUENCY   = 915e6
Q_DC        = 8.0
SPACING_UM  = 2.0
WIDTHS_UM   = tuple(range(3, 81))
TURNS       = tuple(quarter / 4 for quarter in range(4, 80))
INNER_WIDTHS = 3.0
PAD_UM      = 60.0


def inductance(turns, width, spacing, inner):
    """Mohan's current-sheet inductance of a square spiral, SI units."""
    c1, c2, c3, c4 = SQUARE
    outer = inner + 2 * turns * width + 2 * (turns - 1) * spacing
    mean = (outer + inner) / 2
    fill = (outer - inner) / (outer + inner)
    value = MU0 * turns ** 2 * mean * c1 / 2 * (math.log(c2 / fill) + c3 * fill + c4 * fill ** 2)
    return value, outer, mean


def inner_for(target, turns, width, spacing):
    """Inner diameter that gives the target inductance, by bisection."""
    low, high = 1e-6, 3e-3
    if inductance(turns, width, spacing, high)[0] < target:
        return None
    for _ in range(80):
        middle = (low + high) / 2
        if inductance(turns, width, spacing, middle)[0] < target:
            low = middle
        else:
            high = middle
    return high


def smallest_coil(henry, sheet_ohm):
    """Smallest square spiral whose DC resistance gives Q_DC at FREQUENCY."""
    limit = 2 * math.pi * FREQUENCY * henry / Q_DC
    spacing = SPACING_UM * 1e-6
    best = None
    for turns in TURNS:
        for width_um in WIDTHS_UM:
            width = width_um * 1e-6
            inner = inner_for(henry, turns, width, spacing)
            if inner is None or inner < INNER_WIDTHS * width:
                continue
            _, outer, mean = inductance(turns, width, spacing, inner)
            length = 4 * turns * mean
            resistance = sheet_ohm * length / width
            if resistance <= limit and (best is None or outer < best["outer"]):
                best = {"henry": henry, "turns": turns, "width": width, "inner": inner, "outer": outer,
                        "length": length, "resistance": resistance, "limit": limit}
    if best is None:
        raise RuntimeError(f"no square spiral of {henry * 1e9:g} nH reaches Q {Q_DC:g} on met5")
    return best


# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------

def met5_sheet():
    path = spice.PDK_ROOT / "sky130A/libs.tech/ngspice/r+c/res_typical__cap_typical.spice"
    match = re.search(r"rm5\s*=\s*([0-9.eE+-]+)", path.read_text())
    if not match:
        raise RuntimeError(f"no rm5 in {path}")
    return float(match.group(1))


def coil_values():
    top = (ROOT / "ip" / "bielna.spice").read_text()
    source = re.search(r"(?m)^\.param\s+lsource\s*=\s*([0-9.]+)n", top)
    tank = re.search(r"(?m)^XLC\s+\S+\s+\S+\s+bielna_coil\s+l=([0-9.]+)n", top)
    if not source or not tank:
        raise RuntimeError("ip/bielna.spice: no lsource or XLC line")
    return float(tank.group(1)) * 1e-9, float(source.group(1)) * 1e-9


def cell_area(name):
    path = ROOT / "build" / "gds" / f"{name}.gds"
    if not path.is_file():
        raise RuntimeError(f"{path.relative_to(ROOT)} is missing, run make layout")
    cells = [cell for cell in gdstk.read_gds(str(path)).top_level() if cell.name == name]
    if len(cells) != 1:
        raise RuntimeError(f"{path.relative_to(ROOT)}: no top cell {name}")
    (left, bottom), (right, top) = cells[0].bounding_box()
    return right - left, top - bottom


# -----------------------------------------------------------------------------
# Record
# -----------------------------------------------------------------------------

def write_record(path):
    sheet = met5_sheet()
    tank_henry, source_henry = coil_values()
    rows, total = [], 0.0
    for name, content in CELLS:
        width, height = cell_area(name)
        total += width * height
        rows.append([name, content, f"{width:.1f} x {height:.1f}", f"{width * height:,.0f}", "GDS"])
    pad = PAD_UM ** 2
    total += pad
    rows.append(["pad", "RFIN bond pad", f"{PAD_UM:.0f} x {PAD_UM:.0f}", f"{pad:,.0f}", "estimate"])
    coils = []
    for label, henry in (("tank coil", tank_henry), ("source coil", source_henry)):
        coil = smallest_coil(henry, sheet)
        coils.append((label, coil))
        side = coil["outer"] * 1e6
        total += side ** 2
        rows.append([label, f"{henry * 1e9:g} nH, met5 spiral", f"{side:.0f} x {side:.0f}", f"{side ** 2:,.0f}",
                     "estimate"])
    rows.append(["total", "", "", f"{total:,.0f}", "coils and pad estimated"])
    coil_rows = [[label, f"{coil['henry'] * 1e9:g}", f"{coil['turns']:g}", f"{coil['width'] * 1e6:.0f}",
                  f"{SPACING_UM:g}", f"{coil['inner'] * 1e6:.0f}", f"{coil['outer'] * 1e6:.0f}",
                  f"{coil['length'] * 1e3:.2f}", f"{coil['resistance']:.2f}", f"{coil['limit']:.2f}"]
                 for label, coil in coils]
    lines = [
        "10. Area",
        "========",
        "",
        "Written by ``make area`` (scripts/area.py); do not edit by hand.",
        "",
    ]
    lines += gmid.wrap(
        "The drawn cells are measured on their GDS (``make layout``), as the bounding box of "
        "every layer of the top cell. The coils are lumped in every bench because Magic "
        "extracts no inductance, so their area is an estimate: the smallest square spiral on "
        "met5 whose DC resistance alone gives Q 8 at 915 MHz, with the inductance from the "
        "current-sheet expression of Mohan et al., \"Simple accurate expressions for planar "
        f"spiral inductances\", and met5 at its typical {sheet * 1e3:.1f} mohm per square. "
        f"The spacing is {SPACING_UM:g} um, the turns step by a quarter, and the hole is at "
        f"least {INNER_WIDTHS:g} track widths across. The pad is not part of BIELNA's cells "
        "and is taken as a 60 um square. The blocks' placement and the wires between them "
        "are not drawn, so the total is a sum of footprints, not a floorplan.")
    lines += ["", "Table 18 gives the area of every on-chip block.", "",
              ".. table:: Table 18. On-chip area", ""]
    lines += ["   " + line for line in gmid.format_table(
        ["Block", "Contents", "Size (um)", "Area (um2)", "Source"], rows)]
    lines += ["", "Table 19 gives the coil estimates.", "",
              ".. table:: Table 19. Square met5 spirals at Q 8 from DC resistance", ""]
    lines += ["   " + line for line in gmid.format_table(
        ["Coil", "L (nH)", "Turns", "Width (um)", "Spacing (um)", "Inner (um)", "Outer (um)",
         "Length (mm)", "R DC (ohm)", "R for Q 8 (ohm)"], coil_rows)]
    lines += [""]
    lines += gmid.wrap(
        "A coil's skin and substrate losses at 915 MHz lower its Q below the DC figure, so a "
        "drawn coil meeting Q 8 will be larger than this estimate.")
    diff_rows, diff_total = differential_rows(sheet)
    lines += [""]
    lines += gmid.wrap(
        "The differential version bielna_diff has two halves, each with its own core, bias "
        "cell, load cell, pad diodes, pad, tank coil and source coil, one tail coil from the "
        "joined source coils to VSS, and one drawn spiral whose halves are the two sides' gate "
        "coils. Table 20 gives its area, the gate coil from its GDS and the other coils "
        "estimated as above. The met4 supply resistor and the MIM across the pads add under "
        "1,000 um2 and are left out.")
    lines += ["", ".. table:: Table 20. On-chip area of the differential version", ""]
    lines += ["   " + line for line in gmid.format_table(
        ["Block", "Contents", "Size (um)", "Area (um2)", "Source"], diff_rows)]
    lines.append("")
    Path(path).write_text("\n".join(lines))
    return total, diff_total


def differential_rows(sheet):
    top = (ROOT / "ip" / "bielna_diff.spice").read_text()
    source = re.search(r"(?m)^\.param\s+lsource_diff\s*=\s*([0-9.]+)n", top)
    tank = re.search(r"(?m)^XLCP\s+\S+\s+\S+\s+bielna_coil\s+l=([0-9.]+)n", top)
    tail = re.search(r"(?m)^XLT\s+\S+\s+\S+\s+bielna_coil\s+l=([0-9.]+)n", top)
    if not source or not tank or not tail:
        raise RuntimeError("ip/bielna_diff.spice: no lsource_diff, XLCP or XLT line")
    rows, total = [], 0.0
    for name, content in DIFF_CELLS:
        width, height = cell_area(name)
        total += 2 * width * height
        rows.append([f"2 x {name}", content, f"{width:.1f} x {height:.1f}", f"{2 * width * height:,.0f}", "GDS"])
    width, height = cell_area(GATE_COIL[0])
    total += width * height
    rows.append([GATE_COIL[0], GATE_COIL[1], f"{width:.1f} x {height:.1f}", f"{width * height:,.0f}", "GDS"])
    pad = PAD_UM ** 2
    total += 2 * pad
    rows.append(["2 x pad", "RFINP and RFINN bond pads", f"{PAD_UM:.0f} x {PAD_UM:.0f}", f"{2 * pad:,.0f}",
                 "estimate"])
    for label, henry in (("2 x tank coil", float(tank.group(1)) * 1e-9),
                         ("2 x source coil", float(source.group(1)) * 1e-9)):
        side = smallest_coil(henry, sheet)["outer"] * 1e6
        total += 2 * side ** 2
        rows.append([label, f"{henry * 1e9:g} nH, met5 spiral", f"{side:.0f} x {side:.0f}",
                     f"{2 * side ** 2:,.0f}", "estimate"])
    henry = float(tail.group(1)) * 1e-9
    side = smallest_coil(henry, sheet)["outer"] * 1e6
    total += side ** 2
    rows.append(["tail coil", f"{henry * 1e9:g} nH, met5 spiral, common mode only", f"{side:.0f} x {side:.0f}",
                 f"{side ** 2:,.0f}", "estimate"])
    rows.append(["total", "", "", f"{total:,.0f}", "coils and pads estimated"])
    return rows, total


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--record", required=True)
    options = parser.parse_args(argv)
    total, diff_total = write_record(options.record)
    print(f"total on-chip area {total:,.0f} um2, differential version {diff_total:,.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
