#!/usr/bin/env python3
# =============================================================================
# crossings.py  benches at the crossings of the ranges
# =============================================================================
"""Runs every bench of signoff/bielna.toml once at each corner added by
tb/crossings.toml, through signoff sim, and records the rows as signoff
judged them in doc/crossings.rst."""

import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gmid
import spice

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "tb/crossings.toml"
BENCHES = ("sparam", "stability", "noise", "tran", "modes", "turn_on", "gain_step", "stability_pad", "model")
WORKERS = 4
OUT = ROOT / "build" / "crossings"
ROW = re.compile(r"^row (\w+), (met|missed|not measured)[^:]*: (.*)$")
LIMIT = r"at (?:most|least) -?[0-9.eE+-]+"
FIGURE = re.compile(rf"^(-?[0-9.eE+-]+) ?(\S*) \(({LIMIT}(?:, {LIMIT})?)\) at (.+)$")


def crossing_corners():
    return spice.corners(ROOT / CONFIG)


def run_bench(bench, corners):
    """One bench at each crossing in turn, since a bench's run folder is shared."""
    rows = []
    for corner in corners:
        command = ["signoff", "sim", CONFIG, bench, "--corner", corner["name"], "--samples", "0"]
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=1800)
        log = OUT / f"{bench}_{corner['name']}.log"
        log.write_text(result.stdout + result.stderr)
        # Exit 1 only says that a row missed, which the row lines show
        if result.returncode not in (0, 1):
            rows.append((corner["name"], bench, "bench", "failed", f"signoff sim exited {result.returncode}"))
            continue
        found = 0
        for line in result.stdout.splitlines():
            match = ROW.match(line)
            if not match:
                continue
            found += 1
            name, status, rest = match.groups()
            figure = FIGURE.match(rest)
            if status == "not measured" or not figure:
                rows.append((corner["name"], bench, name, "failed", rest.strip()))
                continue
            value, unit, limit, _ = figure.groups()
            shown = f"{float(value):.4g} {unit}".strip()
            rows.append((corner["name"], bench, name, status, f"{shown} ({limit})"))
        if not found:
            rows.append((corner["name"], bench, "bench", "failed", "no row lines in the output"))
    return rows


def spec_rows():
    rows = []
    for name in ("bielna.limits.toml", "bielna.toml"):
        rows += tomllib.loads((ROOT / "signoff" / name).read_text()).get("spec", [])
    return rows


def stretch_rows():
    return {row["name"] for row in spec_rows() if row.get("stretch")}


def corner_rows():
    """Rows held at named corners only, which a crossing does not bind."""
    return {row["name"]: row["corners"] for row in spec_rows() if "corners" in row}


def write_record(rows, corners, seconds, path):
    stretch = stretch_rows()
    named = corner_rows()
    head = ("Crossing", "Process", "Temp (C)", "VDD (V)", "Res, cap", "Bench", "Row", "Worst", "Status")
    body = []
    for corner in corners:
        first = True
        for name, bench, row, status, figure in rows:
            if name != corner["name"]:
                continue
            label = (corner["name"], corner["process"], f"{corner['temp']:g}", f"{corner['vdd']:.2f}",
                     f"{corner['res']}, {corner['cap']}") if first \
                else ("", "", "", "", "")
            first = False
            shown = status
            if status == "missed" and row in stretch:
                shown += " (stretch)"
            elif status == "missed" and row in named:
                shown += f" ({', '.join(named[row])} only)"
            body.append(label + (bench, row, figure, shown))
    misses = [row for row in rows if row[3] != "met" and row[2] not in stretch
              and not (row[3] == "missed" and row[2] in named)]
    lines = [
        "5. Crossings of the ranges",
        "==========================",
        "",
        "Each bench of the amplifier was run once at the crossings of the supply,",
        "temperature and passive ranges that the specification's four corners leave",
        "out: slow and cold at high supply, fast and hot at low supply, fast and cold",
        "with low passives, slow and hot with high passives, and typical at both ends",
        "of the temperature range. The runs are ``make crossings`` (scripts/crossings.py),",
        "which calls ``signoff sim tb/crossings.toml BENCH --corner NAME --samples 0``",
        "for each bench and crossing and keeps each row as signoff judged it against",
        "the specification's limits. Every figure is from ngspice on the netlists that",
        "signoff/bielna.toml simulates. A row held at named corners only is judged at",
        "the crossings too, and a miss there is marked with its corners and binds",
        f"nothing. The whole set took {seconds / 60:.0f} minutes.",
        "",
        "Table 6 gives every row at every crossing.",
        "",
        ".. table:: Table 6. Rows at the crossings",
        "",
    ]
    lines += ["   " + line for line in gmid.format_table(head, body)]
    lines.append("")
    if misses:
        lines.append("The rows below were missed or not measured at a crossing:")
        lines.append("")
        lines += [f"- {row} of the {bench} bench at {name}: {figure}"
                  for name, bench, row, status, figure in misses]
    else:
        lines.append("Every binding row was met at every crossing.")
    lines.append("")
    path.write_text("\n".join(lines))
    return misses


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    corners = crossing_corners()
    start = time.time()
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda bench: run_bench(bench, corners), BENCHES))
    rows = [row for bench_rows in results for row in bench_rows]
    misses = write_record(rows, corners, time.time() - start, ROOT / "doc" / "crossings.rst")
    for row in rows:
        print(" ".join(row))
    print(f"crossings: {len(rows)} rows, {len(misses)} missed or not measured")


if __name__ == "__main__":
    main()
