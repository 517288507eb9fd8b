#!/usr/bin/env python3
# =============================================================================
# match_centre.py  gate and source coil centred on the extracted core
# =============================================================================
"""Steps the gate coil (board parameter lgate) and the source coil (lsource)
over a grid, runs the sparam bench of signoff/bielna.toml at every corner
through signoff sim, which simulates the drawn core extracted, and keeps the
smallest source coil that holds the stretch S11 with 1 dB to spare in every
case of the bench's rows (corners, part tolerance and supply wire), with the
gate coil that does best there. Each 0.2 nH of source coil costs about
0.02 dB of NF and 0.35 dB of gain, so no more is added than the match needs."""

import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gmid
import spice

ROOT = spice.ROOT
OUT = ROOT / "build" / "match_centre"
CONFIG = "signoff/bielna.toml"
GATE_COILS_NH = tuple(np.round(np.arange(19.5, 20.51, 0.5), 2))
SOURCE_COILS_NH = tuple(np.round(np.arange(1.6, 2.01, 0.1), 2))
TARGET_DB = -13.0
LINE = re.compile(r"^sparam (\S+) (.*): s11_max_db=(-?[0-9.eE+-]+)$")


def sweep():
    corners = ",".join(corner["name"] for corner in spice.corners())
    command = ["signoff", "sim", CONFIG, "sparam", "--corner", corners, "--samples", "0",
               "--at", "lgate=" + ",".join(f"{value:g}n" for value in GATE_COILS_NH),
               "--at", "lsource=" + ",".join(f"{value:g}n" for value in SOURCE_COILS_NH)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=3600)
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "sim.log").write_text(result.stdout + result.stderr)
    # Exit 1 only says that a row missed somewhere on the grid
    if result.returncode not in (0, 1):
        raise RuntimeError(f"signoff sim exited {result.returncode}, see {OUT / 'sim.log'}")
    # signoff names the cells it simulated as schematics on its last line
    closing = [line for line in result.stdout.splitlines() if line.startswith("Not a sign-off.")]
    if not closing or "bielna_core" in closing[-1]:
        raise RuntimeError("the run did not simulate the drawn core extracted")

    worst = {}
    nominal = {}
    for line in result.stdout.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        corner, settings, value = match.group(1), dict(
            item.split("=") for item in match.group(2).split()), float(match.group(3))
        key = (float(settings["lgate"].rstrip("n")), float(settings["lsource"].rstrip("n")))
        worst[key] = max(worst.get(key, -np.inf), value)
        if ("lgate_tol" not in settings and settings.get("lvdd", "2n") == "2n"
                and settings.get("lesd", "2n") == "2n" and settings.get("gain_low", "0") == "0"):
            nominal.setdefault(key, {})[corner] = value
    expected = len(GATE_COILS_NH) * len(SOURCE_COILS_NH)
    if len(worst) != expected or any(len(row) != len(spice.corners()) for row in nominal.values()):
        raise RuntimeError(f"read {len(worst)} of {expected} grid points, see {OUT / 'sim.log'}")
    return worst, nominal


def write_record(worst, nominal, best, seconds, path):
    corners = [corner["name"] for corner in spice.corners()]
    head = ("Lg (nH)", "Ls (nH)") + tuple(corners) + ("worst, all cases",)
    body = []
    for key in sorted(worst):
        mark = " *" if key == best else ""
        body.append((f"{key[0]:g}{mark}", f"{key[1]:g}")
                    + tuple(f"{nominal[key][name]:.1f}" for name in corners)
                    + (f"{worst[key]:.2f}",))
    lines = [
        "6. Match on the extracted core",
        "==============================",
        "",
    ]
    lines += gmid.wrap(
        "The drawn core adds gate capacitance to VSS, S and MID that the schematic does "
        "not hold, which moves the input match, and the pad diodes lower the real part of the "
        "input impedance further. The gate coil and the source coil were "
        "therefore centred on the extracted core by ``make match-centre`` "
        "(scripts/match_centre.py), which runs the sparam bench of signoff/bielna.toml "
        "through ``signoff sim`` at the four corners of the specification over a grid of "
        "both coils. Every figure is the worst S11 from 902 to 928 MHz in dB, from ngspice "
        "with the core extracted by Magic. The last column is the worst over the corners, "
        "both modes, the gate coil 5 % and the DC block 10 % off either way and the VDD and "
        f"VESD wires of 0.1 to 2 nH. The grid took {seconds / 60:.0f} minutes.")
    lines += ["", "Table 9 lists every grid point in high gain, with the nominal parts and 2 nH wires.", "",
              ".. table:: Table 9. Worst in-band S11 (dB) against the gate and source coils, extracted",
              ""]
    lines += ["   " + line for line in gmid.format_table(head, body)]
    lines += [""]
    lines += gmid.wrap(
        "A larger source coil raises the real part of the input impedance, which the "
        "extracted gate capacitance lowers, but each 0.2 nH costs about 0.02 dB of NF and "
        "0.35 dB of gain. The smallest source coil that holds the stretch S11 with 1 dB to "
        f"spare ({TARGET_DB:g} dB) in every case is taken, with the gate coil that does best "
        f"there: Lg = {best[0]:g} nH and Ls = {best[1]:g} nH (marked ``*``), with {worst[best]:.2f} dB "
        "over every case.")
    lines.append("")
    path.write_text("\n".join(lines))


def main():
    start = time.time()
    worst, nominal = sweep()
    held = [key for key in worst if worst[key] <= TARGET_DB]
    if not held:
        raise RuntimeError(f"no grid point holds {TARGET_DB:g} dB in every case")
    smallest = min(key[1] for key in held)
    best = min((key for key in held if key[1] == smallest), key=worst.get)
    write_record(worst, nominal, best, time.time() - start, ROOT / "doc" / "match.rst")
    print(f"centred: lgate = {best[0]:g}n, lsource = {best[1]:g}n, worst S11 {worst[best]:.2f} dB")


if __name__ == "__main__":
    main()
