#!/usr/bin/env python3
# =============================================================================
# stress.py  transistor terminal voltages against input level
# =============================================================================

import argparse
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import amplifier
import gmid
import spice
import two_tone

ROOT = spice.ROOT
OUT = ROOT / "build" / "stress"
LIMITS = ROOT / "signoff" / "bielna.limits.toml"

# -----------------------------------------------------------------------------
# Cells and terminals
# -----------------------------------------------------------------------------

TOP_FILE    = "ip/bielna.spice"
TOP_CELL    = "bielna"
CELL_FILES  = {"bielna_core": "ip/bielna_core.spice", "bielna_bias": "ip/bielna_bias.spice"}
INSTANCE    = "xdut"
GROUND      = "0"
MOS_MODEL   = re.compile(r"^sky130_fd_pr__[np]fet_\w+$", re.IGNORECASE)
PASSIVE     = re.compile(r"^sky130_fd_pr__(res|cap)_\w+$", re.IGNORECASE)

# gate-drain, gate-source and drain-source are judged; the junctions are recorded
JUDGED      = (("gd", "g", "d"), ("gs", "g", "s"), ("ds", "d", "s"))
JUNCTIONS   = (("db", "d", "b"), ("sb", "s", "b"))
TERMINALS   = ("d", "g", "s", "b")

# -----------------------------------------------------------------------------
# Bench settings
# -----------------------------------------------------------------------------

LIMIT_V           = 1.95
TONE_HZ           = 915e6
# A large tone moves the gate's DC level with a time constant near 1.4 us,
# which moves MID and the cascode's drain with it.
SETTLE_S          = 6e-6
WINDOW_PERIODS    = 46
STEPS_PER_PERIOD  = 64
COARSE_DBM        = tuple(-30.0 + 2.5 * index for index in range(15))
FINE_STEP_DB      = 0.5
WORKERS           = 3
WAVE              = "nodes.txt"

SOURCES = """
VTONE EMF 0 dc 0 sin(0 {peak:.6e} {hertz:.6e})
XSRC EMF IN board_source
XIN IN RFIN board_input
XMIX RFOUT VDD 0 board_mixer
.control
set num_threads=1
{solver}
save {vectors}
tran {step:.10e} {stop:.10e} {start:.10e} {step:.10e}
set wr_singlescale
set wr_vecnames
wrdata {wave} {vectors}
let samples = length(time)
echo "samples = $&samples"
.endc
.end
"""


class StressError(ValueError):
    pass


# =============================================================================
# Netlist parsing
# =============================================================================

def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise StressError(f"continuation with nothing before it: '{raw}'")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuit(text, name):
    """Ports and body lines of one .subckt."""
    lines = logical_lines(text)
    starts = [index for index, line in enumerate(lines)
              if line.lower().split()[:2] == [".subckt", name.lower()]]
    if len(starts) != 1:
        raise StressError(f"{len(starts)} definitions of .subckt {name}")
    first = starts[0]
    ports = [token for token in lines[first].split()[2:] if "=" not in token]
    for index in range(first + 1, len(lines)):
        if lines[index].lower().split()[0] == ".ends":
            return ports, lines[first + 1:index]
    raise StressError(f".subckt {name} has no .ends")


def split_instance(line):
    """Name, nodes and model of an X line; parameters follow the model."""
    tokens = line.split()
    named = [index for index, token in enumerate(tokens) if "=" in token]
    end = named[0] if named else len(tokens)
    if end < 3:
        raise StressError(f"cannot read the instance line '{line}'")
    return tokens[0], tokens[1:end - 1], tokens[end - 1]


def transistors(body):
    """(name, {d, g, s, b}, model) of every MOS line; any other line that is
    not a known passive or directive fails."""
    found = []
    for line in body:
        kind = line[0].upper()
        if kind == "X":
            name, nodes, model = split_instance(line)
            if MOS_MODEL.match(model):
                if len(nodes) != 4:
                    raise StressError(f"{name}: {len(nodes)} nodes on a transistor, four expected")
                found.append((name, dict(zip(TERMINALS, nodes)), model))
            elif not PASSIVE.match(model):
                raise StressError(f"{name}: model {model} is neither a transistor nor a known passive")
        elif kind == "M":
            tokens = line.split()
            if len(tokens) < 6 or "=" in "".join(tokens[:6]):
                raise StressError(f"cannot read the transistor line '{line}'")
            found.append((tokens[0], dict(zip(TERMINALS, tokens[1:5])), tokens[5]))
        elif kind in "RCL" or line.startswith("."):
            continue
        else:
            raise StressError(f"unexpected line in a cell: '{line}'")
    return found


def instance_of(body, cell):
    """Name and nodes of the single instance of cell in a body."""
    hits = []
    for line in body:
        if line[0].upper() == "X":
            name, nodes, model = split_instance(line)
            if model.lower() == cell.lower():
                hits.append((name, nodes))
    if len(hits) != 1:
        raise StressError(f"{len(hits)} instances of {cell}")
    return hits[0]


def top_connections(supply=amplifier.SUPPLY):
    """Bench nets on the top cell's ports, from the instance in the supply text."""
    lines = [line for line in logical_lines(supply) if line.split()[0].lower() == INSTANCE]
    if len(lines) != 1:
        raise StressError(f"{len(lines)} lines for {INSTANCE} in the supply text")
    _, nodes, model = split_instance(lines[0])
    if model.lower() != TOP_CELL:
        raise StressError(f"{INSTANCE} is a {model}, not {TOP_CELL}")
    return nodes


def devices(root=ROOT, supply=amplifier.SUPPLY):
    """Every transistor of the cells with the vector of each terminal.

    A vector is None for the bench ground."""
    top_ports, top_body = subcircuit((root / TOP_FILE).read_text(), TOP_CELL)
    bench = top_connections(supply)
    if len(bench) != len(top_ports):
        raise StressError(f"{INSTANCE} has {len(bench)} nodes, {TOP_CELL} has {len(top_ports)} ports")
    top_map = {port.lower(): net for port, net in zip(top_ports, bench)}

    def top_vector(net):
        net = net.lower()
        if net == GROUND:
            return None
        if net in top_map:
            outer = top_map[net]
            return None if outer == GROUND else f"v({outer.lower()})"
        return f"v({INSTANCE}.{net})"

    found = []
    for cell, path in CELL_FILES.items():
        ports, body = subcircuit((root / path).read_text(), cell)
        instance, nodes = instance_of(top_body, cell)
        if len(nodes) != len(ports):
            raise StressError(f"{instance} has {len(nodes)} nodes, {cell} has {len(ports)} ports")
        cell_map = {port.lower(): net for port, net in zip(ports, nodes)}
        listed = transistors(body)
        if not listed:
            raise StressError(f"{cell} has no transistors")
        for name, terminals, model in listed:
            vectors = {}
            for terminal, node in terminals.items():
                node = node.lower()
                if node == GROUND:
                    vectors[terminal] = None
                elif node in cell_map:
                    vectors[terminal] = top_vector(cell_map[node])
                else:
                    vectors[terminal] = f"v({INSTANCE}.{instance.lower()}.{node})"
            found.append({"cell": cell, "name": name, "model": model, "nodes": terminals,
                          "vectors": vectors})
    return found


def saved_vectors(listed):
    return sorted({vector for device in listed for vector in device["vectors"].values() if vector})


# =============================================================================
# Decks and waves
# =============================================================================

def step_s():
    return 1.0 / (TONE_HZ * STEPS_PER_PERIOD)


def window_s():
    return WINDOW_PERIODS / TONE_HZ


def stress_deck(netlist_text, header_text, level_dbm, vectors):
    step = step_s()
    stop = SETTLE_S + window_s() + 2.0 * step
    return (header_text + netlist_text + amplifier.SUPPLY
            + SOURCES.format(peak=two_tone.emf_peak(level_dbm), hertz=TONE_HZ, solver=two_tone.SOLVER,
                             vectors=" ".join(vectors), step=step, stop=stop, start=SETTLE_S, wave=WAVE))


def read_nodes(path, vectors):
    """Time and one column per vector from a wrdata file with names."""
    path = Path(path)
    if not path.is_file():
        raise StressError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise StressError(f"{path}: empty")
    names = [name.lower() for name in lines[0].split()]
    wanted = [vector.lower() for vector in vectors]
    if names != ["time"] + wanted:
        raise StressError(f"{path}: columns {names}, expected time and {wanted}")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise StressError(f"{path}: cannot read the samples ({error})")
    if data.shape[0] < 3 or data.shape[1] != len(names):
        raise StressError(f"{path}: expected {len(names)} columns of samples, found {data.shape}")
    if not np.all(np.isfinite(data)):
        raise StressError(f"{path}: samples that are not finite")
    return data[:, 0], {vector: data[:, index + 1] for index, vector in enumerate(wanted)}


def window(times, start, length, step):
    """Mask of the samples in [start, start + length]; the samples must cover
    it with no interval longer than the step."""
    times = np.asarray(times, dtype=float)
    if np.any(np.diff(times) <= 0):
        raise StressError("sample times do not rise")
    tolerance = 1e-3 * step
    if times[0] > start + step + tolerance or times[-1] < start + length - tolerance:
        raise StressError(f"wave covers {times[0]:.6g} to {times[-1]:.6g} s, "
                          f"not the window {start:.6g} to {start + length:.6g} s")
    inside = (times >= start - tolerance) & (times <= start + length + tolerance)
    longest = float(np.max(np.diff(times[inside]))) if inside.sum() > 1 else np.inf
    if longest > step + tolerance:
        raise StressError(f"a step of {longest:.6g} s in the window, {step:.6g} s at most")
    return inside


def largest(columns, listed, mask):
    """Largest magnitude of every terminal pair of every device over the mask."""
    result = {}
    for device in listed:
        waves = {}
        for terminal, vector in device["vectors"].items():
            if vector is None:
                waves[terminal] = 0.0
            elif vector.lower() in columns:
                waves[terminal] = columns[vector.lower()][mask]
            else:
                raise StressError(f"{device['name']}: no wave for {vector}")
        result[device["name"]] = {pair: float(np.max(np.abs(np.asarray(waves[first] - waves[second]))))
                                  for pair, first, second in JUDGED + JUNCTIONS}
    return result


def worst(stresses, pairs=JUDGED, skip=()):
    """(volts, device, pair) of the largest judged voltage, (device, pair) in skip left out."""
    best = None
    for name, values in stresses.items():
        for pair, _, _ in pairs:
            if (name, pair) in skip:
                continue
            if best is None or values[pair] > best[0]:
                best = (values[pair], name, pair)
    if best is None:
        raise StressError("no terminal pair to judge")
    return best


def tied(stresses, volts, skip=(), within=1e-3):
    """Every judged (device, pair) within a millivolt of volts, as text."""
    found = [f"{name} {pair_text(pair)}" for name, values in stresses.items() for pair, _, _ in JUDGED
             if (name, pair) not in skip and abs(values[pair] - volts) <= within]
    return ", ".join(found)


# =============================================================================
# Runs
# =============================================================================

def run_level(netlist_text, header_text, level_dbm, listed, folder):
    vectors = saved_vectors(listed)
    figures = spice.run(stress_deck(netlist_text, header_text, level_dbm, vectors), folder, expect=("samples",))
    times, columns = read_nodes(Path(folder) / WAVE, vectors)
    if len(times) != int(figures["samples"]):
        raise StressError(f"{folder}: {len(times)} rows written, {int(figures['samples'])} simulated")
    return largest(columns, listed, window(times, SETTLE_S, window_s(), step_s()))


def static_pairs(stresses, limit=LIMIT_V):
    """Judged pairs already over the limit at the lowest level."""
    lowest = stresses[min(stresses)]
    return {(name, pair) for name, values in lowest.items() for pair, _, _ in JUDGED if values[pair] > limit}


def safe_level(stresses, limit=LIMIT_V):
    """Largest level below the first one that takes a pair over the limit.

    Pairs already over at the lowest level are left out. Returns the level,
    the first level over (or None) and its worst (volts, device, pair)."""
    skip = static_pairs(stresses, limit)
    levels = sorted(stresses)
    for lower, upper in zip(levels, levels[1:]):
        over = worst(stresses[upper], skip=skip)
        if over[0] > limit:
            return lower, upper, over
    return levels[-1], None, None


def level_folder(folder, level_dbm):
    return Path(folder) / f"level_{'m' if level_dbm < 0 else 'p'}{abs(level_dbm):05.2f}".replace(".", "p")


def sweep(netlist_text, header_text, listed, folder):
    """Coarse levels, then a finer step between the last safe and first unsafe level."""
    stresses = {}
    for level in COARSE_DBM:
        stresses[level] = run_level(netlist_text, header_text, level, listed, level_folder(folder, level))
    lower, upper, _ = safe_level(stresses)
    if upper is not None:
        for level in np.arange(lower + FINE_STEP_DB, upper - FINE_STEP_DB / 2, FINE_STEP_DB):
            level = float(level)
            stresses[level] = run_level(netlist_text, header_text, level, listed, level_folder(folder, level))
    return stresses


def run_corner(corner, mode, netlist_text, listed, out=OUT):
    started = time.monotonic()
    folder = out / mode / corner["name"]
    try:
        stresses = sweep(two_tone.mode_netlist(netlist_text, mode), spice.corner_header(corner), listed, folder)
    except (spice.SimulationError, StressError, two_tone.TwoToneError) as error:
        return {"corner": corner, "mode": mode, "failed": str(error).replace(str(ROOT) + "/", "")}
    lower, upper, over = safe_level(stresses)
    return {"corner": corner, "mode": mode, "failed": "", "stresses": stresses, "safe_dbm": lower,
            "over_dbm": upper, "over": over, "static": static_pairs(stresses),
            "seconds": time.monotonic() - started}


def add_level(row, level_dbm, netlist_text, listed, out=OUT):
    """Run one more level at a corner that has run, for the per-device table."""
    if row["failed"] or level_dbm in row["stresses"]:
        return row
    folder = level_folder(out / row["mode"] / row["corner"]["name"], level_dbm)
    try:
        row["stresses"][level_dbm] = run_level(two_tone.mode_netlist(netlist_text, row["mode"]),
                                               spice.corner_header(row["corner"]), level_dbm, listed, folder)
    except (spice.SimulationError, StressError, two_tone.TwoToneError) as error:
        row["failed"] = str(error).replace(str(ROOT) + "/", "")
    return row


def mode_limit(rows):
    """Corner row with the lowest safe level in one mode; every corner must have run.

    Between corners with the same safe level, the higher voltage at the next
    level sets it."""
    failed = [row["corner"]["name"] for row in rows if row["failed"]]
    if failed or not rows:
        raise StressError(f"no safe input without {', '.join(failed) or 'any corner'}")
    return min(rows, key=lambda row: (row["safe_dbm"], -row["over"][0] if row["over"] else 0.0))


# =============================================================================
# Record
# =============================================================================

def level_text(level):
    return f"{level:+.1f}"


def pair_text(pair):
    return {"gd": "gate-drain", "gs": "gate-source", "ds": "drain-source",
            "db": "drain-bulk", "sb": "source-bulk"}[pair]


def write_record(rows, listed, path):
    modes = [mode for mode in two_tone.MODES if any(row["mode"] == mode for row in rows)]
    every = [row for row in rows if not row["failed"]]
    failed = [row for row in rows if row["failed"]]
    names = [device["name"] for device in listed]
    lines = ["8. Device voltage stress", "========================", ""]

    lines += gmid.wrap(
        "The tank lets RFOUT swing above VDD, so the cascode's drain and the devices tied to it see more than "
        "the supply at large inputs. The largest gate-drain, gate-source and drain-source voltage of every "
        f"transistor of bielna_core and bielna_bias was simulated by ``make stress`` (scripts/stress.py) on the "
        "schematic of the whole amplifier, with the 50 ohm source, the DC block and gate coil on the board, "
        f"and the mixer load. The devices and their terminals are read from the cells' own netlists "
        f"({len(listed)} transistors). One {TONE_HZ / 1e6:.0f} MHz tone is applied at "
        f"{COARSE_DBM[0]:g} to {COARSE_DBM[-1]:+g} dBm of available power in {COARSE_DBM[1] - COARSE_DBM[0]:g} dB "
        f"steps, and by {FINE_STEP_DB:g} dB between the last level within {LIMIT_V:.2f} V and the first "
        f"beyond it. Each level is a transient from the operating point that settles for "
        f"{SETTLE_S * 1e6:g} us, over four time constants of the gate's DC level behind Rb and the DC block, "
        f"after which the voltages are read over {WINDOW_PERIODS} periods with a step "
        f"of 1/{STEPS_PER_PERIOD} of the period, which reads a sine's peak within 0.12 %. The drain-bulk "
        "and source-bulk voltages are recorded as well but are not judged.")
    lines.append("")

    static = sorted({(row["corner"]["name"], row["mode"], name, pair) for row in every
                     for name, pair in row["static"]})
    if static:
        lines += gmid.wrap(
            f"Some pairs exceed {LIMIT_V:.2f} V already at the lowest level, because the supply alone is across "
            "them. They are listed in the last table and left out of the search for the largest safe input.")
        lines.append("")

    lines += gmid.wrap(f"Table 12 gives the largest input that keeps every other pair within {LIMIT_V:.2f} V, "
                       "with the device and pair that pass the limit at the next level.")
    lines += ["", ".. table:: Table 12. Largest safe input, schematic", ""]
    head = ("Mode", "Corner", "Safe up to (dBm)", "Next level (dBm)", "Device and pair", "Voltage (V)")
    body = []
    for row in rows:
        first = (f"{row['mode']} gain", row["corner"]["name"])
        if row["failed"]:
            body.append(first + ("failed", "", "", ""))
        elif row["over_dbm"] is None:
            body.append(first + (f"{level_text(row['safe_dbm'])} or more", "", "", ""))
        else:
            volts = row["over"][0]
            body.append(first + (level_text(row["safe_dbm"]), level_text(row["over_dbm"]),
                                 tied(row["stresses"][row["over_dbm"]], volts, row["static"]), f"{volts:.3f}"))
    lines += ["   " + line for line in gmid.format_table(head, body)]
    lines.append("")

    for mode in modes:
        chosen = [row for row in rows if row["mode"] == mode]
        try:
            setting = mode_limit(chosen)
        except StressError as error:
            lines += gmid.wrap(f"The {mode}-gain limit is not known ({error}).")
            lines.append("")
            continue
        if setting["over_dbm"] is None:
            text = (f"In {mode} gain every judged pair stays within {LIMIT_V:.2f} V up to "
                    f"{level_text(setting['safe_dbm'])} dBm, the highest level run, at every corner.")
        else:
            volts = setting["over"][0]
            text = (f"In {mode} gain every judged pair stays within {LIMIT_V:.2f} V up to "
                    f"{level_text(setting['safe_dbm'])} dBm at every corner. {setting['corner']['name']} sets "
                    f"it, where the largest voltage at {level_text(setting['over_dbm'])} dBm is {volts:.3f} V, on "
                    f"{tied(setting['stresses'][setting['over_dbm']], volts, setting['static'])}.")
        lines += gmid.wrap(text)
        lines.append("")

    lines += gmid.wrap("Table 13 gives the largest judged voltage of any device against the available input "
                       "power in dBm, with the pairs of the last table left out.")
    lines += ["", ".. table:: Table 13. Largest judged voltage (V) against available input power, schematic", ""]
    levels = sorted({level for row in every for level in row["stresses"] if level in COARSE_DBM})
    head = ["Mode", "Corner"] + [f"{level:g}" for level in levels]
    body = []
    for row in every:
        cells = [f"{row['mode']} gain", row["corner"]["name"]]
        for level in levels:
            if level in row["stresses"]:
                cells.append(f"{worst(row['stresses'][level], skip=row['static'])[0]:.2f}")
            else:
                cells.append("")
        body.append(cells)
    lines += ["   " + line for line in gmid.format_table(head, body)]
    lines.append("")

    lines += gmid.wrap("Table 14 gives each device's largest voltage of each pair over the corners, at the "
                       "lowest level and at the safe input of its mode, and the bulk junctions at the safe "
                       "input.")
    lines += ["", ".. table:: Table 14. Largest voltage (V) per device over the corners, schematic", ""]
    head = ["Device", "Cell", "Mode", "Level (dBm)"] + [pair for pair, _, _ in JUDGED + JUNCTIONS]
    body = []
    for mode in modes:
        chosen = [row for row in every if row["mode"] == mode]
        if not chosen or any(row["failed"] for row in rows if row["mode"] == mode):
            continue
        safe = mode_limit([row for row in rows if row["mode"] == mode])["safe_dbm"]
        for level in (COARSE_DBM[0], safe):
            for device in listed:
                values = [max(row["stresses"][level][device["name"]][pair] for row in chosen)
                          for pair, _, _ in JUDGED + JUNCTIONS]
                body.append([device["name"], device["cell"], mode, level_text(level)]
                            + [f"{value:.3f}" for value in values])
    lines += ["   " + line for line in gmid.format_table(head, body)]
    lines.append("")

    if static:
        lines += gmid.wrap(f"Table 15 lists the pairs over {LIMIT_V:.2f} V at the lowest level, with their "
                           "voltage there.")
        lines += ["", f".. table:: Table 15. Pairs over {LIMIT_V:.2f} V at the lowest level, schematic", ""]
        head = ("Corner", "Mode", "Device", "Pair", "Voltage (V)")
        body = []
        by_corner = {(row["corner"]["name"], row["mode"]): row for row in every}
        for corner, mode, name, pair in sorted(static, key=lambda item: (item[0], item[1], names.index(item[2]),
                                                                         item[3])):
            row = by_corner[(corner, mode)]
            volts = row["stresses"][min(row["stresses"])][name][pair]
            body.append((corner, f"{mode} gain", name, pair_text(pair), f"{volts:.3f}"))
        lines += ["   " + line for line in gmid.format_table(head, body)]
        lines.append("")

    for row in failed:
        lines += gmid.wrap(f"The {row['mode']}-gain run at {row['corner']['name']} failed ({row['failed']}).")
        lines.append("")
    Path(path).write_text("\n".join(lines))


# =============================================================================
# Command line
# =============================================================================

def corner_line(row):
    name = f"{row['mode']} gain, {row['corner']['name']}"
    if row["failed"]:
        return f"{name}: failed, {row['failed']}"
    if row["over_dbm"] is None:
        return f"{name}: within {LIMIT_V:.2f} V up to {level_text(row['safe_dbm'])} dBm, {row['seconds']:.0f} s"
    volts = row["over"][0]
    return (f"{name}: within {LIMIT_V:.2f} V up to {level_text(row['safe_dbm'])} dBm, "
            f"{tied(row['stresses'][row['over_dbm']], volts, row['static'])} {volts:.3f} V "
            f"at {level_text(row['over_dbm'])} dBm, "
            f"{len(row['static'])} pairs over at the lowest level, {row['seconds']:.0f} s")


def main(argv=None):
    every = spice.corners(LIMITS)
    names = [corner["name"] for corner in every]
    parser = argparse.ArgumentParser(description="Largest terminal voltages of every transistor against input level")
    parser.add_argument("--corner", action="append", choices=names, metavar="NAME",
                        help=f"corner, repeatable (default all: {', '.join(names)})")
    parser.add_argument("--mode", action="append", choices=list(two_tone.MODES),
                        help="gain mode, repeatable (default both)")
    parser.add_argument("--record", type=Path, help="record to write")
    options = parser.parse_args(argv)
    chosen = [corner for corner in every if options.corner is None or corner["name"] in options.corner]
    modes = [mode for mode in two_tone.MODES if options.mode is None or mode in options.mode]

    try:
        listed = devices()
    except (OSError, StressError) as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    netlist_text = amplifier.netlist()
    jobs = [(corner, mode) for mode in modes for corner in chosen]

    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        rows = list(pool.map(lambda job: run_corner(job[0], job[1], netlist_text, listed), jobs))

        # each corner at its mode's safe level
        extra = []
        for mode in modes:
            chosen = [row for row in rows if row["mode"] == mode]
            try:
                level = mode_limit(chosen)["safe_dbm"]
            except StressError:
                continue
            extra += [(row, level) for row in chosen]
        list(pool.map(lambda job: add_level(job[0], job[1], netlist_text, listed), extra))
    for row in rows:
        print(corner_line(row))
    status = 0 if all(not row["failed"] for row in rows) else 1
    for mode in modes:
        try:
            setting = mode_limit([row for row in rows if row["mode"] == mode])
        except StressError as error:
            print(f"{mode} gain: {error}")
            continue
        suffix = "" if setting["over_dbm"] is None else \
            f", set by {tied(setting['stresses'][setting['over_dbm']], setting['over'][0], setting['static'])} " \
            f"at {setting['corner']['name']}"
        print(f"{mode} gain: safe up to {level_text(setting['safe_dbm'])} dBm{suffix}")
    print(f"total {time.monotonic() - started:.0f} s")

    if options.record is not None:
        options.record.parent.mkdir(parents=True, exist_ok=True)
        write_record(rows, listed, options.record)
    return status


if __name__ == "__main__":
    sys.exit(main())
