#!/usr/bin/env python3
# =============================================================================
# pad_clamp.py  gate voltage during a pad clamp
# =============================================================================

import argparse
import math
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import amplifier
import gmid
import spice
import two_tone

ROOT = spice.ROOT
OUT = ROOT / "build" / "pad_clamp"

# -----------------------------------------------------------------------------
# Pulse
# -----------------------------------------------------------------------------

CHARGE_V        = 2000.0
STORE_F         = 100e-12
SERIES_OHM      = 1500.0
RISES_S         = (2e-9, 10e-9)
DELAY_S         = 1e-9
STOP_S          = 400e-9
MAX_STEP_S      = 10e-12
POLARITIES      = (1, -1)
SUPPLIES        = ("powered", "unpowered")
DEFAULT_CORNERS = ("tt_027C_1v80", "ff_n40C_1v98")
WORKERS         = 2
FINE_DIVISOR    = 4
TABLE           = 23
RECORD_TITLE    = "11. Pad clamp of the differential version"

# The plain RC of the model steps the current to 1.33 A at once, which no
# tester does and which drives the 2 nH supply wires to meaningless spikes.
# A series coil sets the 10 to 90 % rise of the short-circuit current to the
# ends of the 2 to 10 ns that JS-001 allows for the HBM waveform.
RISE_TAUS = math.log(9)

# Node, with the name used in the figures
PROBES = (("pad", "v(rfinp)"),
          ("vesd", "v(vesd)"),
          ("vss", "v(vss)"),
          ("gate", "v(xdut.gp)"),
          ("oxide", "v(xdut.gp)-v(xdut.sp)"))

# The charged capacitor is entered as a 2 kV step behind the same capacitor
# uncharged, which needs no switch.
# Trapezoidal integration let the whole chip jump by over 1 V against ground
# on its 0.1 nH VSS wire where the step collapsed, and gear at the default
# tolerances stopped on a diode carrying an ampere, so abstol and vntol are
# widened to suit amperes and volts.
PULSE = """
XMIX RFOUTP RFOUTN VDD VSS board_mixers
VCHARGE CHARGE 0 dc 0 pwl(0 0 {delay:.6g} 0 {closed:.6g} {charge:.6g})
CSTORE CHARGE CLOSED {store:.6g}
RHBM CLOSED RISE {series:.6g}
LHBM RISE RFINP {inductance:.6g}
.control
set num_threads=1
option method=gear abstol=1e-9 vntol=1e-5
save {saved} i(lhbm)
tran {step:.6g} {stop:.6g} 0 {step:.6g}
{measures}let current_max = vecmax(i(lhbm))
let current_min = vecmin(i(lhbm))
echo "current_max = $&current_max"
echo "current_min = $&current_min"
.endc
.end
"""


# Forward drop of each pad diode at the pulse's short-circuit current
DIODES = """
XESD PAD 0 0 bielna_esd
IPAD 0 PAD dc 0
.control
set num_threads=1
alter ipad dc = {current:.6g}
op
let upper_v = v(pad)
echo "upper_v = $&upper_v"
alter ipad dc = {sink:.6g}
op
let lower_v = -v(pad)
echo "lower_v = $&lower_v"
.endc
.end
"""


class PadClampError(RuntimeError):
    pass


# =============================================================================
# Decks
# =============================================================================

def supply(powered):
    """The differential board's supply, with the reference off when unpowered."""
    if powered:
        return amplifier.DIFF_SUPPLY
    text = amplifier.DIFF_SUPPLY.replace("IREF VB IREF dc 100u", "IREF VB IREF dc 0")
    if text == amplifier.DIFF_SUPPLY:
        raise PadClampError("amplifier.DIFF_SUPPLY has no 100 uA reference to turn off")
    return text


def measures():
    lines = []
    for name, expression in PROBES:
        lines.append(f"let {name}_wave = {expression}")
        for end in ("max", "min"):
            lines.append(f"let {name}_{end} = vec{end}({name}_wave)")
            lines.append(f'echo "{name}_{end} = $&{name}_{end}"')
    return "\n".join(lines) + "\n"


def saved():
    nodes = []
    for _, expression in PROBES:
        for part in expression.replace("-", " ").split():
            if part not in nodes:
                nodes.append(part)
    return " ".join(nodes)


def diode_drops(corner):
    """Forward drop of the diode to VESD and of the diode to VSS at the
    short-circuit current, with both rails at 0 V."""
    current = CHARGE_V / SERIES_OHM
    text = (spice.corner_header(corner) + spice.cell_text("ip/bielna_esd.spice")
            + DIODES.format(current=current, sink=-current))
    figures = spice.run(text, OUT / corner["name"] / "diodes", expect=("upper_v", "lower_v"))
    return {"corner": corner, "upper": figures["upper_v"], "lower": figures["lower_v"]}


def series_henry(rise_s):
    return rise_s * SERIES_OHM / RISE_TAUS


def deck(netlist_text, corner, polarity, powered, rise_s, step_s=MAX_STEP_S):
    # Unpowered, the header's vdd of 0 also holds EN and GAIN_LOW at 0 V
    header_text = spice.header(corner["process"], corner["temp"], corner["vdd"] if powered else 0.0,
                               corner["res"], corner["cap"])
    pulse = PULSE.format(charge=polarity * CHARGE_V, store=STORE_F, delay=DELAY_S, closed=DELAY_S + 1e-12,
                         series=SERIES_OHM, inductance=series_henry(rise_s), saved=saved(), step=step_s, stop=STOP_S,
                         measures=measures())
    return header_text + netlist_text + supply(powered) + pulse


# =============================================================================
# Runs
# =============================================================================

def extreme(figures, name):
    """The larger swing of a node in either direction, with its sign."""
    high, low = figures[f"{name}_max"], figures[f"{name}_min"]
    return high if abs(high) >= abs(low) else low


def run(netlist_text, corner, polarity, powered, rise_s, step_s=MAX_STEP_S):
    started = time.monotonic()
    sign = "positive" if polarity > 0 else "negative"
    state = "powered" if powered else "unpowered"
    folder = OUT / corner["name"] / f"{sign}_{state}_{rise_s * 1e9:.0f}ns"
    if step_s != MAX_STEP_S:
        folder = folder.with_name(folder.name + f"_{step_s * 1e12:g}ps")
    expect = [f"{name}_{end}" for name, _ in PROBES for end in ("max", "min")] + ["current_max", "current_min"]
    row = {"corner": corner, "polarity": polarity, "powered": powered, "rise_s": rise_s, "failed": ""}
    try:
        figures = spice.run(deck(netlist_text, corner, polarity, powered, rise_s, step_s), folder, expect=expect)
    except subprocess.TimeoutExpired as error:
        row["failed"] = f"ngspice ran over {error.timeout:g} s in {folder.relative_to(ROOT)}"
        return row
    except spice.SimulationError as error:
        row["failed"] = str(error).replace(str(ROOT) + "/", "")
        return row
    row.update({name: extreme(figures, name) for name, _ in PROBES})
    row["current"] = figures["current_max"] if polarity > 0 else figures["current_min"]
    row["seconds"] = time.monotonic() - started
    expected = polarity * CHARGE_V / SERIES_OHM
    # The pad holds a few volts against 2 kV, so the peak current must come
    # within a few percent of the short-circuit value
    if not 0.85 * abs(expected) <= abs(row["current"]) <= 1.02 * abs(expected):
        row["failed"] = f"peak current {row['current']:.3f} A, not near {expected:.3f} A"
    return row


# =============================================================================
# Record
# =============================================================================

def volts(value):
    return f"{value:+.2f}"


def table_lines(rows):
    head = ["Corner", "Pulse", "Supply", "Rise (ns)", "Peak (A)", "Pad (V)", "VESD (V)", "VSS (V)", "M1 gate (V)",
            "M1 gate-source (V)"]
    body = []
    for row in rows:
        first = [row["corner"]["name"], "+2 kV" if row["polarity"] > 0 else "-2 kV",
                 "powered" if row["powered"] else "unpowered", f"{row['rise_s'] * 1e9:.0f}"]
        if row["failed"]:
            body.append(first + ["failed"] + [""] * (len(head) - len(first) - 1))
            continue
        body.append(first + [f"{row['current']:+.3f}"] + [volts(row[name]) for name, _ in PROBES])
    return ["   " + line for line in gmid.format_table(head, body)]


def swing_text(row):
    return (f"{row['corner']['name']}, {'positive' if row['polarity'] > 0 else 'negative'} pulse, "
            f"{'powered' if row['powered'] else 'unpowered'}, {row['rise_s'] * 1e9:.0f} ns rise")


def write_record(rows, drops, fine, path):
    corners = list(dict.fromkeys(row["corner"]["name"] for row in rows))
    corners = corners[0] if len(corners) == 1 else ", ".join(corners[:-1]) + " and " + corners[-1]
    rises = " and ".join(f"{rise * 1e9:.0f} ns" for rise in RISES_S)
    design = (
        "Each RF input pad of the differential version carries a diode to VSS and a diode to the pad ring's "
        "ESD rail VESD (bielna_esd) in front of the on-chip gate coil. M1's gate sits behind that coil, a "
        "short gate lead and R_g (node GP inside bielna_diff, its source SP), so during a clamp it sees the "
        "pad voltage as it comes through the coil, which rings with M1's gate capacitance near 1 GHz.")
    method = (
        "The pad clamp was simulated by ``make pad-clamp`` (scripts/pad_clamp.py) on the schematic cells "
        "of ip/bielna_diff.spice, with the gate coil model written from the drawn coil, on the board of "
        "tb/board_diff.spice. The human-body-model pulse is a 100 pF capacitor charged to 2 kV and "
        "discharged through 1.5 kohm into RFINP. A plain RC steps the current to 1.33 A at once, which "
        "drives the 2 nH supply wires to spikes that no tester makes, so a series coil gives the current "
        f"a 10 to 90 % rise of {rises}, the ends of the range in JS-001. VDD, VESD and VSS reach the "
        "board through their own wires (2 nH, 2 nH and 0.1 nH), VDD and VESD from one ideal supply, and "
        "the outputs carry their mixer loads. The balun and the DC blocks are left off, so the whole "
        "pulse enters the pad, and RFINN is left open. Powered, the supply is at the corner's VDD with EN "
        "high and the 100 uA reference on. Unpowered, the supply, EN and the reference are at 0 V, and "
        f"the board supply still sinks the clamp current. Each run is a transient of {STOP_S * 1e9:.0f} ns "
        f"with a step of at most {MAX_STEP_S * 1e12:.0f} ps and gear integration, because trapezoidal "
        "integration let the whole chip jump by over 1 V on its VSS wire where the step collapsed. A "
        "figure is the larger swing of the node "
        "in either direction, with its sign, and the gate-source voltage is that across M1's gate oxide.")
    lines = [RECORD_TITLE, "=" * len(RECORD_TITLE), ""]
    lines += gmid.wrap(design) + [""] + gmid.wrap(method) + [""]
    lines += gmid.wrap(f"Table {TABLE} lists the peak pulse current and the peak voltages at {corners}.")
    lines += ["", f".. table:: Table {TABLE}. Peak voltages during a 2 kV HBM pulse into RFINP, schematic", ""]
    lines += table_lines(rows) + [""]

    good = [row for row in rows if not row["failed"]]
    if good:
        worst = max(good, key=lambda row: abs(row["oxide"]))
        text = (
            f"The largest voltage across M1's gate oxide is {volts(worst['oxide'])} V ({swing_text(worst)}), "
            f"with {volts(worst['pad'])} V at the pad. The current's rise starts at its full slope, so "
            "the supply wire's L di/dt steps the pad at the start of the pulse and the gate coil rings "
            "above the pad voltage for under a nanosecond. The 1.8 V devices are rated for 1.95 V across "
            "the gate oxide in steady operation, and the kit gives no figure for a pulse.")
        if fine is not None:
            text += (f" Run again with a step of {MAX_STEP_S / FINE_DIVISOR * 1e12:g} ps, the worst case moved "
                     f"its pad, gate and gate-source peaks by {fine['shift'] * 100:.1f} % at most.")
        lines += gmid.wrap(text)
        lines.append("")
    def listed(values):
        return values[0] if len(values) == 1 else ", ".join(values[:-1]) + " and " + values[-1]

    upper = listed([f"{drop['upper']:.2f}" for drop in drops])
    lower = listed([f"{drop['lower']:.2f}" for drop in drops])
    where = listed([drop["corner"]["name"] for drop in drops])
    drop_text = (f"At {CHARGE_V / SERIES_OHM:.2f} A the diode to VESD drops {upper} V and the diode to VSS "
                 f"{lower} V at {where}.")
    highest = max((row["pad"] for row in good), default=None)
    reach = ("" if highest is None else
             f"The pad reaches {highest:.2f} V at most, below the breakdown of the diode to VSS. ")
    lines += gmid.wrap(
        "The kit's diode models hold junction capacitance, forward conduction and a reverse breakdown "
        "(11.7 V for the n+ diode, 12.7 V for the p+ diode). Their series resistance is under a nanohm, "
        "which the pad cell sets to zero, their high-injection knee does not act at these currents, and "
        f"they hold no snapback and no heating. {drop_text} {reach}The clamp to VESD therefore ends at "
        "the ideal board supply through 2 nH, and the pad voltage is the forward drop of an ideal "
        "exponential diode plus the wire's drop.")
    lines.append("")
    lines += gmid.wrap(
        "The figures show how the gate coil and R_g pass the "
        "clamped pad voltage to M1's gate, and how much the supply wires, the edge, the polarity and the "
        "supply state add. They do not show the real pad voltage, which a diode's resistance at 1.3 A "
        "raises by volts, nor whether the diodes, the rails or the pad ring survive the pulse, nor the "
        "pad ring's rail clamp from VESD to VSS, which belongs to the chip and is not modelled. The 2 kV "
        "rating is therefore not verified here.")
    lines.append("")
    for row in rows:
        if row["failed"]:
            lines += gmid.wrap(f"The run at {swing_text(row)} failed ({row['failed']}).")
            lines.append("")
    Path(path).write_text("\n".join(lines))


# =============================================================================
# Command line
# =============================================================================

def main(argv=None):
    every = two_tone.corners(amplifier.TOPS["bielna_diff"])
    names = [corner["name"] for corner in every]
    parser = argparse.ArgumentParser(description="Voltages at the pad and M1's gate during a 2 kV HBM pulse")
    parser.add_argument("--corner", action="append", choices=names, metavar="NAME",
                        help=f"corner, repeatable (default {', '.join(DEFAULT_CORNERS)})")
    parser.add_argument("--record", type=Path, help="datasheet section to write")
    options = parser.parse_args(argv)
    chosen = [corner for corner in every if corner["name"] in (options.corner or DEFAULT_CORNERS)]

    try:
        netlist_text = amplifier.diff_netlist()
    except FileNotFoundError as error:
        print(f"pad_clamp: {error}", file=sys.stderr)
        return 1
    jobs = [(corner, polarity, supply_state == "powered", rise_s)
            for corner in chosen for polarity in POLARITIES for supply_state in SUPPLIES for rise_s in RISES_S]
    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        rows = list(pool.map(lambda job: run(netlist_text, *job), jobs))
    good = [row for row in rows if not row["failed"]]
    fine = None
    if good:
        worst = max(good, key=lambda row: abs(row["oxide"]))
        fine = run(netlist_text, worst["corner"], worst["polarity"], worst["powered"], worst["rise_s"],
                   MAX_STEP_S / FINE_DIVISOR)
        if fine["failed"]:
            print(f"pad_clamp: the finer step failed, {fine['failed']}", file=sys.stderr)
            return 1
        fine["shift"] = max(abs(fine[name] / worst[name] - 1) for name in ("pad", "gate", "oxide"))
        print(f"finer step on the worst case: largest shift {fine['shift'] * 100:.2f} %")
    try:
        drops = [diode_drops(corner) for corner in chosen]
    except (spice.SimulationError, subprocess.TimeoutExpired) as error:
        print(f"pad_clamp: diode drops failed, {str(error).replace(str(ROOT) + '/', '')}", file=sys.stderr)
        return 1
    for row in rows:
        label = (f"{row['corner']['name']} {'+' if row['polarity'] > 0 else '-'}2 kV "
                 f"{'powered' if row['powered'] else 'unpowered'} {row['rise_s'] * 1e9:.0f} ns")
        if row["failed"]:
            print(f"{label}: failed, {row['failed']}")
            continue
        print(f"{label}: current {row['current']:+.3f} A, "
              + ", ".join(f"{name} {row[name]:+.3f} V" for name, _ in PROBES)
              + f", {row['seconds']:.0f} s")
    for drop in drops:
        print(f"{drop['corner']['name']} diode drops at {CHARGE_V / SERIES_OHM:.2f} A: "
              f"to VESD {drop['upper']:.3f} V, to VSS {drop['lower']:.3f} V")
    print(f"total {time.monotonic() - started:.0f} s")
    if options.record is not None:
        options.record.parent.mkdir(parents=True, exist_ok=True)
        write_record(rows, drops, fine, options.record)
    return 0 if all(not row["failed"] for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
