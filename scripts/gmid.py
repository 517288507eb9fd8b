#!/usr/bin/env python3
# =============================================================================
# gmid.py  nfet_01v8 gm/ID tables, datasheet and plot
# =============================================================================

import csv
import math
import os
import re
import subprocess
import sys
import textwrap
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tb" / "gmid.spice"
BUILD = ROOT / "build" / "gmid"
TABLE_PATH = BUILD / "gmid.csv"
LOG_PATH = BUILD / "ngspice.log"
DOC_PATH = ROOT / "doc" / "gmid.rst"
PLOT_PATH = ROOT / "doc" / "gmid.png"

# -----------------------------------------------------------------------------
# Sweep and datasheet settings
# -----------------------------------------------------------------------------

LENGTHS_UM   = (0.15, 0.18, 0.25, 0.35, 0.50)
VGS_START_V  = 0.25
VGS_STOP_V   = 1.10
VGS_STEP_V   = 0.01
FINGERS      = 90
FINGER_UM    = 5.0
WIDTH_UM     = FINGERS * FINGER_UM
DRAIN_A      = 3.0e-3
TARGETS_S_A  = (10.0, 12.0, 14.0, 16.0)

COLUMNS = ("L_um", "vgs_v", "id_a", "gm_s", "gds_s", "cgg_f",
           "gm_id", "id_w", "cgg_w", "ft_hz")
POINT_FIELDS = 6


def vgs_grid():
    count = int(round((VGS_STOP_V - VGS_START_V) / VGS_STEP_V)) + 1
    return VGS_START_V + VGS_STEP_V * np.arange(count)


# -----------------------------------------------------------------------------
# Simulation
# -----------------------------------------------------------------------------

def run_ngspice():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    library = Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise RuntimeError(f"model library not found: {library}")

    BUILD.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, PDK_ROOT=pdk_root)

    # The kit's ngspice init sets ngbehavior=hsa so that the models bin on
    # the finger width. It is passed here because ngspice only reads an
    # init file from the home or working folder.
    command = ["ngspice", "-b", "-D", "ngbehavior=hsa", "-D", "ng_nomodcheck", str(DECK)]
    result = subprocess.run(command, cwd=BUILD, env=environment,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            text=True, timeout=900)
    LOG_PATH.write_text(result.stdout)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with status {result.returncode}, see {LOG_PATH}")
    return result.stdout


# -----------------------------------------------------------------------------
# Output parser
# -----------------------------------------------------------------------------

def parse_output(text):
    """Return the point rows (L, VGS, ID, gm, gds, Cgg) printed by the deck."""
    points = []
    done = None

    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        head = fields[0].lower()
        if head.startswith("error") or head == "fatal":
            raise ValueError(f"line {number}: ngspice reported {line.strip()!r}")
        if fields[0] != "gmid":
            continue
        if len(fields) < 2:
            raise ValueError(f"line {number}: truncated record {line.strip()!r}")
        if done is not None:
            raise ValueError(f"line {number}: record after the end marker")

        kind = fields[1]
        if kind == "point":
            if len(fields) != 2 + POINT_FIELDS:
                raise ValueError(f"line {number}: expected {POINT_FIELDS} values, "
                                 f"got {len(fields) - 2}")
            try:
                values = [float(field) for field in fields[2:]]
            except ValueError:
                raise ValueError(f"line {number}: unparsable value in {line.strip()!r}") from None
            if not all(math.isfinite(value) for value in values):
                raise ValueError(f"line {number}: non-finite value in {line.strip()!r}")
            points.append(values)
        elif kind == "done":
            if len(fields) != 3:
                raise ValueError(f"line {number}: malformed end marker")
            try:
                done = int(fields[2])
            except ValueError:
                raise ValueError(f"line {number}: malformed end marker") from None
        elif kind == "error":
            raise ValueError(f"line {number}: deck stopped: {' '.join(fields[2:])}")
        else:
            raise ValueError(f"line {number}: unknown record {kind!r}")

    if done is None:
        raise ValueError("end marker missing, the output is incomplete")
    if done != len(points):
        raise ValueError(f"end marker counts {done} points, {len(points)} were read")
    return points


def tabulate(points):
    """Group the points by length, check the grid and add the derived columns."""
    grid = vgs_grid()
    rows = np.array(points, dtype=float)
    lengths = np.round(rows[:, 0] * 1e6, 4)
    table = {}

    for length in LENGTHS_UM:
        block = rows[np.isclose(lengths, length)]
        if len(block) != len(grid) or not np.allclose(block[:, 1], grid, atol=1e-6):
            raise ValueError(f"L = {length} um: VGS grid incomplete or out of order")

        vgs, drain, gm, gds, cgg = block[:, 1:].T
        if np.any(drain <= 0) or np.any(gm <= 0) or np.any(cgg <= 0):
            raise ValueError(f"L = {length} um: non-positive ID, gm or Cgg")

        table[length] = {
            "L_um": np.full(len(grid), length),
            "vgs_v": grid.copy(),
            "id_a": drain,
            "gm_s": gm,
            "gds_s": gds,
            "cgg_f": cgg,
            "gm_id": gm / drain,
            "id_w": drain / WIDTH_UM,
            "cgg_w": cgg / WIDTH_UM,
            "ft_hz": gm / (2 * math.pi * cgg),
        }

    extra = set(lengths.tolist()) - set(LENGTHS_UM)
    if extra:
        raise ValueError(f"unexpected lengths in the output: {sorted(extra)}")
    return table


# -----------------------------------------------------------------------------
# Table file
# -----------------------------------------------------------------------------

def write_table(table, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for length in sorted(table):
            curve = table[length]
            for index in range(len(curve["vgs_v"])):
                row = [f"{length:g}", f"{curve['vgs_v'][index]:.3f}"]
                row += [f"{curve[name][index]:.6e}" for name in COLUMNS[2:]]
                writer.writerow(row)


def load_table(path):
    """Read gmid.csv into {L_um: {column: array}}, sorted by VGS."""
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or tuple(header) != COLUMNS:
            raise ValueError(f"{path}: header is not {','.join(COLUMNS)}")
        records = {}
        for number, row in enumerate(reader, start=2):
            if len(row) != len(COLUMNS):
                raise ValueError(f"{path}:{number}: expected {len(COLUMNS)} fields")
            try:
                values = [float(field) for field in row]
            except ValueError:
                raise ValueError(f"{path}:{number}: unparsable value") from None
            records.setdefault(values[0], []).append(values)

    if not records:
        raise ValueError(f"{path}: no data rows")
    table = {}
    for length, rows in records.items():
        block = np.array(sorted(rows, key=lambda row: row[1]))
        table[length] = {name: block[:, column] for column, name in enumerate(COLUMNS)}
    return table


# -----------------------------------------------------------------------------
# Interpolation
# -----------------------------------------------------------------------------

def falling_branch(curve):
    """Index range from the gm/ID peak up to where gm/ID stops falling."""
    ratio = curve["gm_id"]
    start = int(np.argmax(ratio))
    stop = start + 1
    while stop < len(ratio) and ratio[stop] < ratio[stop - 1]:
        stop += 1
    return start, stop


def interpolate(table, length_um, gm_id):
    """ID/W, Cgg/W, VGS and fT at one gm/ID, from the curve of one length.

    Only the part of the curve above the gm/ID peak in VGS is used, where
    gm/ID falls monotonically. A gm/ID outside that part raises ValueError.
    """
    matches = [length for length in table if math.isclose(length, length_um, abs_tol=1e-6)]
    if not matches:
        raise ValueError(f"no curve for L = {length_um} um")
    curve = table[matches[0]]

    start, stop = falling_branch(curve)
    if stop - start < 2:
        raise ValueError(f"L = {length_um} um: gm/ID has no falling branch")
    ratio = curve["gm_id"][start:stop][::-1]
    if not ratio[0] <= gm_id <= ratio[-1]:
        raise ValueError(f"gm/ID = {gm_id} S/A is outside {ratio[0]:.3g} to "
                         f"{ratio[-1]:.3g} S/A for L = {length_um} um")

    result = {}
    for key, column in (("id_w", "id_w"), ("cgg_w", "cgg_w"), ("vgs", "vgs_v"), ("ft", "ft_hz")):
        result[key] = float(np.interp(gm_id, ratio, curve[column][start:stop][::-1]))
    return result


# -----------------------------------------------------------------------------
# Datasheet
# -----------------------------------------------------------------------------

def sizing_rows(table):
    rows = []
    for length in LENGTHS_UM:
        for target in TARGETS_S_A:
            try:
                point = interpolate(table, length, target)
            except ValueError:
                rows.append((length, target, None))
                continue
            width = DRAIN_A / point["id_w"]
            rows.append((length, target, {
                "vgs": point["vgs"],
                "width": width,
                "cgg": width * point["cgg_w"],
                "gm": DRAIN_A * target,
                "ft": point["ft"],
            }))
    return rows


def format_table(headings, body):
    widths = [max(len(cell) for cell in column) for column in zip(headings, *body)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(headings, widths)).rstrip(), rule]
    for row in body:
        lines.append("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip())
    lines.append(rule)
    return lines


def wrap(text):
    # Keep every number on the same line as its unit.
    glued = re.sub(r"(?<=\d) (?=[A-Za-z])", "\0", text)
    return [line.replace("\0", " ") for line in textwrap.wrap(glued, width=78)]


def write_doc(rows, path):
    current = f"{DRAIN_A * 1e3:.1f} mA"
    headings = ["L (um)", "gm/ID (S/A)", "VGS (V)", "W (um)", "Cgg (fF)", "gm (mS)", "fT (GHz)"]
    body = []
    missing = []
    for length, target, point in rows:
        if point is None:
            body.append([f"{length:.2f}", f"{target:.0f}"] + ["out of range"] * 5)
            missing.append(f"gm/ID of {target:.0f} S/A at L = {length:.2f} um")
            continue
        body.append([
            f"{length:.2f}",
            f"{target:.0f}",
            f"{point['vgs']:.3f}",
            f"{point['width']:.0f}",
            f"{point['cgg'] * 1e15:.0f}",
            f"{point['gm'] * 1e3:.0f}",
            f"{point['ft'] * 1e-9:.1f}",
        ])

    if missing:
        range_note = ("The swept VGS range of 0.25 to 1.1 V does not reach "
                      + ", ".join(missing) + ", so these entries are left out.")
    else:
        range_note = "Every entry lies inside the swept VGS range of 0.25 to 1.1 V."

    paragraphs = [
        "The characteristics of sky130_fd_pr__nfet_01v8 were simulated by ``make gmid`` "
        "with the testbench ``tb/gmid.spice`` at the tt corner and 27 C, with VDS = 0.8 V, "
        f"VSB = 0 and {FINGERS} fingers of {FINGER_UM:.0f} um at each length, while VGS "
        "was swept from 0.25 to 1.1 V in 10 mV steps. "
        "Cgg is the total gate capacitance, which is the BSIM4 intrinsic value plus the "
        "overlap and fringe capacitance, and fT is gm/(2*pi*Cgg).",

        f"Table 1 gives the device that carries ID = {current} at four values of gm/ID for "
        f"each channel length. W is {current} divided by the simulated ID/W, Cgg is W times "
        f"Cgg/W, and gm is {current} times gm/ID. VGS, ID/W, Cgg/W and fT are interpolated "
        "linearly in gm/ID on the strong inversion side of the gm/ID peak. W assumes the "
        f"characterised {FINGER_UM:.0f} um fingers, so it must be rounded to a whole number "
        "of them.",
    ]

    title = "1. gm/ID characterisation of nfet_01v8"
    lines = [title, "=" * len(title), ""]
    for paragraph in paragraphs:
        lines += wrap(paragraph) + [""]
    lines += [f".. table:: Table 1. nfet_01v8 sized for ID = {current}", ""]
    lines += ["   " + line for line in format_table(headings, body)]
    lines += [""]
    lines += wrap(range_note)
    lines += [
        "",
        "Figure 1 shows the current density and fT against gm/ID for the five lengths.",
        "",
        ".. figure:: gmid.png",
        "",
        "   Figure 1. ID/W and fT of nfet_01v8 against gm/ID, VDS = 0.8 V, tt, 27 C",
        "",
    ]
    path.write_text("\n".join(lines))


def write_plot(table, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (density_axis, ft_axis) = plt.subplots(1, 2, figsize=(6, 4), dpi=100)
    for length in LENGTHS_UM:
        curve = table[length]
        start, stop = falling_branch(curve)
        ratio = curve["gm_id"][start:stop]
        label = f"L = {length:.2f} um"
        density_axis.semilogy(ratio, curve["id_w"][start:stop] * 1e6, label=label)
        ft_axis.plot(ratio, curve["ft_hz"][start:stop] * 1e-9, label=label)

    density_axis.set_xlabel("gm/ID (S/A)")
    density_axis.set_ylabel("ID/W (uA/um)")
    ft_axis.set_xlabel("gm/ID (S/A)")
    ft_axis.set_ylabel("fT (GHz)")
    for axis in (density_axis, ft_axis):
        axis.grid(True, which="both", linewidth=0.3)
    ft_axis.legend(fontsize=8)
    figure.suptitle("nfet_01v8, VDS = 0.8 V, tt, 27 C", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={"Software": None})
    plt.close(figure)


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def main():
    try:
        output = run_ngspice()
        table = tabulate(parse_output(output))
    except (RuntimeError, ValueError, OSError, subprocess.SubprocessError) as error:
        sys.exit(f"gmid: {error}")

    write_table(table, TABLE_PATH)
    DOC_PATH.parent.mkdir(parents=True, exist_ok=True)
    write_doc(sizing_rows(load_table(TABLE_PATH)), DOC_PATH)
    write_plot(table, PLOT_PATH)

    points = sum(len(curve["vgs_v"]) for curve in table.values())
    print(f"gmid: {points} points, wrote {TABLE_PATH.relative_to(ROOT)}, "
          f"{DOC_PATH.relative_to(ROOT)} and {PLOT_PATH.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
