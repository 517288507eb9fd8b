#!/usr/bin/env python3
# =============================================================================
# two_tone.py  two-tone IIP3 and P1dB on transistors
# =============================================================================
"""Two-tone intercept and 1 dB compression of the whole amplifier in ngspice.

Each level is one transient from the operating point with the 50 ohm bench
source, analysed by single-bin DFTs over whole periods of the tone spacing.
IIP3 is the mean over the usable levels of

    IIP3 = P_in + (F_out - IM3_out) / 2

which is also the intercept of the slope-1 and slope-3 lines fitted to those
levels. Levels are available power per tone from the 50 ohm source, or
from the 100 ohm differential source of the differential version, whose
output is RFOUTP - RFOUTN."""

import argparse
import math
import os
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import amplifier
import gmid
import spice

ROOT = spice.ROOT
OUT = ROOT / "build" / "linearity"
LIMITS = ROOT / "signoff" / "bielna.limits.toml"
CROSSINGS = ROOT / "tb" / "crossings.toml"
DIFF_CORNERS = ROOT / "tb" / "corners_diff.toml"

# -----------------------------------------------------------------------------
# Bench settings
# -----------------------------------------------------------------------------

SOURCE_OHM        = 50.0
TONES_HZ          = (914e6, 916e6)
IM3_HZ            = (912e6, 918e6)
SPACING_HZ        = 2e6
FLOOR_BAND_HZ     = (940e6, 960e6)
WINDOW_S          = 0.5e-6
SETTLE_S          = 6e-6
EXTRACTED_SETTLE_S = 200e-9
STEPS_PER_PERIOD  = 64
LEVELS_DBM        = (-45.0, -42.5, -40.0, -37.5, -35.0)
FLOOR_MARGIN_DB   = 20.0
SLOPE_RANGE       = (2.5, 3.5)

COMPRESSION_HZ    = 915e6
COMPRESSION_S     = 0.2e-6
COARSE_DBM        = tuple(-35.0 + 2.5 * index for index in range(17))
FINE_STEP_DB      = 0.5

TARGET_MARGIN_DB  = 3.0
DIFF_AIM_DBM      = -9.0
DIFF_LEVEL_DB     = 3.0
LOW_P1DB_DBM      = -10.0
WORKERS           = 3
WAVE              = "wave.txt"

# A large tone moves the gate's DC level through Rb and the DC block with a
# time constant near 1.4 us. From 200 ns, low-gain compression at
# ff_n40C_1v98 read 1.0 dB at -10.5 dBm against 2.7 dB settled, and IM3 at
# -40 dBm swung by 0.6 dB with the window's start, so every level settles
# for over four time constants. The extracted core's two-tone levels settle
# for 200 ns only, because 6 us would cost hours a level there. On the
# schematic, IIP3 after 200 ns read within 0.13 dB of IIP3 after 6 us.

# The default Newton tolerances leave an error that follows the signal. At
# -40 dBm it read as IM3 11 dB high while the floor still looked clean.
# reltol is cut and trtol raised by the same factor, so the step control and
# the uniform step stay as they were.
SOLVER = "option reltol=1e-5 trtol=700 vntol=1e-9 abstol=1e-14"

SOURCES = """
VTONE1 EMF TONE dc 0 sin(0 {first_peak:.6e} {first_hz:.6e})
VTONE2 TONE 0 dc 0 sin(0 {second_peak:.6e} {second_hz:.6e})
{bench}.control
set num_threads=1
{solver}
save {saved}
tran {step:.10e} {stop:.10e} {start:.10e} {step:.10e}
{derived}{resample}wrdata {wave} {output}
let samples = length(time)
echo "samples = $&samples"
.endc
.end
"""

TYPICAL = "tt_027C_1v80"
SINGLE = amplifier.TOPS["bielna"]
DIFF_TITLE = "4.1 Differential version"
DIFF_TABLE = 21

# gain_low of the board's mode inputs
MODES = {"high": 0, "low": 1}


class TwoToneError(ValueError):
    pass


# =============================================================================
# Levels and decks
# =============================================================================

def mode_netlist(netlist_text, mode):
    """Netlist with the board's GAIN_LOW set for the mode.

    The parameter goes after the board parts, so it overrides board.spice's
    own default."""
    if mode not in MODES:
        raise TwoToneError(f"no gain mode '{mode}'")
    return netlist_text + f"\n.param gain_low={MODES[mode]}\n"


def levels_for(top):
    """Two-tone levels of a top level. The differential source is driven
    3 dB above the single-ended levels, which puts the same voltage on each
    half."""
    shift = DIFF_LEVEL_DB if top.source_ohm != SOURCE_OHM else 0.0
    return tuple(level + shift for level in LEVELS_DBM)


def emf_peak(level_dbm, source_ohm=SOURCE_OHM):
    """EMF peak that gives the available power per tone."""
    return math.sqrt(8.0 * source_ohm * 1e-3 * 10.0 ** (level_dbm / 10.0))


def available_peak(level_dbm, source_ohm=SOURCE_OHM):
    return emf_peak(level_dbm, source_ohm) / 2.0


def level_of_available_peak(peak, source_ohm=SOURCE_OHM):
    return 10.0 * math.log10(peak ** 2 / (2.0 * source_ohm) / 1e-3)


def step_for(frequency_hz, window_s):
    """Uniform step of at most 1/64 of the period, a whole fraction of the window."""
    steps = math.ceil(window_s * frequency_hz * STEPS_PER_PERIOD - 1e-9)
    return window_s / steps


def tone_deck(netlist_text, header_text, tones, window_s, settle_s=SETTLE_S, resample=False, top=SINGLE):
    """Transient deck with up to two series EMFs, given as (hz, peak) pairs."""
    tones = list(tones) + [(tones[0][0], 0.0)] * (2 - len(tones))
    step = step_for(max(hertz for hertz, _ in tones), window_s)
    # Two steps beyond the window, because the first saved point falls just
    # after the start and the last step is cut to meet the stop time.
    stop = settle_s + window_s + 2.0 * step
    sources = SOURCES.format(first_hz=tones[0][0], first_peak=tones[0][1],
                             second_hz=tones[1][0], second_peak=tones[1][1],
                             solver=SOLVER, step=step, stop=stop, start=settle_s, wave=WAVE,
                             bench=top.bench, saved=top.saved, derived=top.derived, output=top.output,
                             resample=f"linearize {top.output}\n" if resample else "")
    return header_text + netlist_text + top.supply + sources


def two_tone_deck(netlist_text, header_text, level_dbm, settle_s=SETTLE_S, top=SINGLE):
    peak = emf_peak(level_dbm, top.source_ohm)
    return tone_deck(netlist_text, header_text, [(TONES_HZ[0], peak), (TONES_HZ[1], peak)], WINDOW_S, settle_s,
                     top=top)


def compression_deck(netlist_text, header_text, level_dbm, top=SINGLE):
    # Near compression the step is cut, so the wave is put back on the
    # uniform grid. Linear interpolation costs under 0.02 dB at 64 points a
    # period, against a 1 dB criterion.
    return tone_deck(netlist_text, header_text, [(COMPRESSION_HZ, emf_peak(level_dbm, top.source_ohm))],
                     COMPRESSION_S, resample=True, top=top)


# =============================================================================
# Waveform analysis
# =============================================================================

def read_wave(path):
    """Time and value columns of a wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise TwoToneError(f"no waveform file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise TwoToneError(f"{path}: cannot read the waveform ({error})")
    if data.shape[0] < 3 or data.shape[1] != 2:
        raise TwoToneError(f"{path}: expected two columns of samples, found {data.shape}")
    if not np.all(np.isfinite(data)):
        raise TwoToneError(f"{path}: samples that are not finite")
    return data[:, 0], data[:, 1]


def window_samples(times, values, window_s, spacing_hz):
    """Samples of one analysis window from the first saved point.

    The window must be a whole number of periods of the spacing and of
    uniform steps, and the wave must cover it."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    periods = window_s * spacing_hz
    if abs(periods - round(periods)) > 1e-6 * max(1.0, periods) or round(periods) < 1:
        raise TwoToneError(f"window of {window_s:.6g} s is {periods:.6g} periods of {spacing_hz:.6g} Hz, not a whole number")
    if len(times) < 3 or np.any(np.diff(times) <= 0):
        raise TwoToneError("sample times do not rise")
    rough = float(np.median(np.diff(times)))
    end = times[0] + window_s
    if times[-1] < end - rough / 2:
        raise TwoToneError(f"wave ends at {times[-1]:.6g} s, before the window ends at {end:.6g} s")
    count = int(np.argmin(np.abs(times - end)))
    if abs(times[count] - end) > 1e-3 * rough:
        raise TwoToneError(f"window of {window_s:.6g} s is not a whole number of {rough:.6g} s steps")
    step = (times[count] - times[0]) / count
    spread = np.max(np.abs(np.diff(times[:count + 1]) - step))
    if spread > 1e-3 * step:
        raise TwoToneError(f"step varies by {spread / step:.2g} of {step:.6g} s in the window")
    return times[:count], values[:count]


def amplitudes(times, values, frequencies):
    """Peak amplitude at each frequency by single-bin DFTs, mean removed."""
    signal = values - np.mean(values)
    phase = 2.0 * np.pi * np.outer(np.asarray(frequencies, dtype=float), times - times[0])
    return 2.0 * np.abs(np.exp(-1j * phase) @ signal) / len(signal)


def db(amplitude):
    return 20.0 * math.log10(max(amplitude, 1e-300))


def two_tone_level(times, values, level_dbm, window_s=WINDOW_S):
    """Output fundamental, IM3 and floor of one level, in dBV."""
    times, values = window_samples(times, values, window_s, SPACING_HZ)
    for frequency in (*TONES_HZ, *IM3_HZ):
        if abs(frequency * window_s - round(frequency * window_s)) > 1e-6:
            raise TwoToneError(f"{frequency:.6g} Hz is not on a bin of the {window_s:.6g} s window")
    floor_hz = np.arange(FLOOR_BAND_HZ[0], FLOOR_BAND_HZ[1] + SPACING_HZ / 2, SPACING_HZ)
    tones = amplitudes(times, values, TONES_HZ)
    products = amplitudes(times, values, IM3_HZ)
    floor = float(np.median(amplitudes(times, values, floor_hz)))
    return {"level_dbm": level_dbm, "tones": tones.tolist(), "products": products.tolist(),
            "fundamental_db": db(float(np.mean(tones))), "im3_db": db(float(np.mean(products))),
            "floor_db": db(floor)}


def intercept(levels):
    """IIP3 and IM3 slope over the levels where IM3 clears the floor."""
    usable = [row for row in levels if row["im3_db"] - row["floor_db"] >= FLOOR_MARGIN_DB]
    if len(usable) < 2:
        raise TwoToneError(f"{len(usable)} of {len(levels)} levels have IM3 {FLOOR_MARGIN_DB:g} dB above the floor, "
                           "at least two are needed")
    inputs = np.array([row["level_dbm"] for row in usable])
    if np.ptp(inputs) <= 0.0:
        raise TwoToneError("the usable levels do not differ")
    fundamental = np.array([row["fundamental_db"] for row in usable])
    im3 = np.array([row["im3_db"] for row in usable])
    slope = float(np.polyfit(inputs, im3, 1)[0])
    iip3 = float(np.mean(inputs + (fundamental - im3) / 2.0))
    return {"iip3_dbm": iip3, "slope": slope,
            "slope_ok": SLOPE_RANGE[0] <= slope <= SLOPE_RANGE[1],
            "oip3_db": iip3 + float(np.mean(fundamental - inputs)),
            "usable": inputs.tolist()}


def tone_gain(times, values, level_dbm, window_s=COMPRESSION_S, source_ohm=SOURCE_OHM):
    """Gain at 915 MHz from the available source voltage, in dB."""
    times, values = window_samples(times, values, window_s, COMPRESSION_HZ)
    amplitude = float(amplitudes(times, values, [COMPRESSION_HZ])[0])
    return db(amplitude) - db(available_peak(level_dbm, source_ohm))


def compression_point(gains):
    """Level where the gain first falls 1 dB below the lowest level's gain.

    gains maps level in dBm to gain in dB; the crossing is interpolated."""
    levels = sorted(gains)
    if len(levels) < 2:
        raise TwoToneError("at least two levels are needed for P1dB")
    target = gains[levels[0]] - 1.0
    for lower, upper in zip(levels, levels[1:]):
        if gains[upper] <= target:
            fraction = (gains[lower] - target) / (gains[lower] - gains[upper])
            return lower + fraction * (upper - lower)
    raise TwoToneError(f"the gain does not compress by 1 dB up to {levels[-1]:g} dBm")


# =============================================================================
# Runs
# =============================================================================

def level_folder(folder, prefix, level_dbm):
    return Path(folder) / f"{prefix}_{'m' if level_dbm < 0 else 'p'}{abs(level_dbm):05.2f}".replace(".", "p")


def simulate(deck, folder):
    figures = spice.run(deck, folder, expect=("samples",))
    times, values = read_wave(Path(folder) / WAVE)
    if len(times) != int(figures["samples"]):
        raise TwoToneError(f"{folder}: {len(times)} rows written, {int(figures['samples'])} simulated")
    return times, values


def two_tone_sweep(netlist_text, header_text, folder, levels=LEVELS_DBM, settle_s=SETTLE_S, top=SINGLE):
    rows = []
    for level in levels:
        times, values = simulate(two_tone_deck(netlist_text, header_text, level, settle_s, top),
                                 level_folder(folder, "two_tone", level))
        rows.append(two_tone_level(times, values, level))
    return rows


def compression_sweep(netlist_text, header_text, folder, top=SINGLE):
    """Coarse sweep to the first 1 dB drop, then a finer step inside it."""
    def gain_at(level):
        times, values = simulate(compression_deck(netlist_text, header_text, level, top),
                                 level_folder(folder, "compression", level))
        return tone_gain(times, values, level, source_ohm=top.source_ohm)

    gains = {}
    for level in COARSE_DBM:
        gains[level] = gain_at(level)
        if gains[level] <= gains[COARSE_DBM[0]] - 1.0:
            break
    coarse = compression_point(gains)
    upper = min(level for level in gains if level >= coarse)
    lower = max(level for level in gains if level < coarse)
    for level in np.arange(lower + FINE_STEP_DB, upper - FINE_STEP_DB / 2, FINE_STEP_DB):
        gains[float(level)] = gain_at(float(level))
    return compression_point(gains), gains


def linearity(netlist_text, process="tt", temp=27, vdd=1.8, res="typical", cap="typical",
              folder=OUT / "point", compression=True, settle_s=SETTLE_S, top=SINGLE):
    """IIP3, IM3 slope, P1dB and small-signal gain of one netlist at one corner.

    Without compression, P1dB is None and the gain is that of the lowest
    two-tone level."""
    started = time.monotonic()
    header_text = spice.header(process, temp, vdd, res, cap)
    levels = two_tone_sweep(netlist_text, header_text, folder, levels_for(top), settle_s, top)
    result = intercept(levels)
    if compression:
        p1db, gains = compression_sweep(netlist_text, header_text, folder, top)
        gain = gains[COARSE_DBM[0]]
    else:
        lowest = min(levels, key=lambda row: row["level_dbm"])
        p1db, gains = None, {}
        gain = lowest["fundamental_db"] - db(available_peak(lowest["level_dbm"], top.source_ohm))
    result.update({"p1db_dbm": p1db, "gain_db": gain, "levels": levels,
                   "gains": gains, "seconds": time.monotonic() - started})
    return result


def crossings(path=CROSSINGS):
    """Crossings of supply, temperature and passives beyond the specification's corners."""
    listed = spice.corners(path)
    if not listed:
        raise TwoToneError(f"{path}: no corners")
    return listed


def corners(top=SINGLE):
    """Corners of the specification, then the crossings, or for the
    differential version its own added corners."""
    listed = spice.corners(LIMITS)
    if not listed:
        raise TwoToneError(f"{LIMITS}: no corners")
    return listed + (crossings() if top is SINGLE else crossings(DIFF_CORNERS))


def iip3_limit(path=LIMITS):
    with open(path, "rb") as handle:
        limits = tomllib.load(handle)
    rows = [spec for spec in limits["spec"] if spec["name"] == "iip3_dbm"]
    if len(rows) != 1 or "min" not in rows[0]:
        raise TwoToneError(f"{path}: no single iip3_dbm row with a min")
    return float(rows[0]["min"])


def run_corner(corner, netlist_text, compression=True, out=OUT, mode="high", settle_s=SETTLE_S, top=SINGLE):
    folder = out / corner["name"] if mode == "high" else out / f"{mode}_gain" / corner["name"]
    try:
        result = linearity(mode_netlist(netlist_text, mode), corner["process"], corner["temp"], corner["vdd"],
                           corner["res"], corner["cap"], folder, compression, settle_s, top)
    except (spice.SimulationError, TwoToneError) as error:
        return {"corner": corner, "mode": mode, "failed": str(error).replace(str(ROOT) + "/", "")}
    return {"corner": corner, "mode": mode, "failed": "", **result}


def least(rows, key):
    """Row with the lowest value of key among the runs that did not fail."""
    good = [row for row in rows if not row["failed"] and row.get(key) is not None]
    if not good:
        raise TwoToneError(f"no run gives {key}")
    return min(good, key=lambda row: row[key])


# =============================================================================
# Record and plot
# =============================================================================

def usable_text(row):
    return f"{len(row['usable'])} of {len(row['levels'])}"


def duration_text(seconds):
    return f"{seconds * 1e9:.0f} ns" if seconds < 1e-6 else f"{seconds * 1e6:g} us"


def share(count, whole):
    return f"the {whole}" if count == whole else f"{count} of the {whole}"


def passives_text(corner):
    return "typical" if corner["res"] == corner["cap"] == "typical" else f"{corner['res']}, {corner['cap']}"


def corner_table(rows, steps=None):
    """Table lines of one mode; steps maps corner name to the gain step."""
    head = ["Corner", "Process", "Temp (C)", "VDD (V)", "R, C", "IIP3 (dBm)", "IM3 slope",
            "P1dB (dBm)", "Gain (dB)"]
    if steps is not None:
        head.append("Step (dB)")
    head.append("Levels used")
    body = []
    for row in rows:
        corner = row["corner"]
        first = [corner["name"], corner["process"], f"{corner['temp']:g}", f"{corner['vdd']:.2f}",
                 passives_text(corner)]
        if row["failed"]:
            body.append(first + ["failed"] + [""] * (len(head) - len(first) - 1))
            continue
        slope = f"{row['slope']:.2f}" + ("" if row["slope_ok"] else " !")
        cells = first + [f"{row['iip3_dbm']:.1f}", slope, p1db_text(row), f"{row['gain_db']:.1f}"]
        if steps is not None:
            step = steps.get(corner["name"])
            cells.append("" if step is None else f"{step:.1f}")
        body.append(cells + [usable_text(row)])
    return ["   " + line for line in gmid.format_table(head, body)]


def gain_steps(high, low):
    """High-gain less low-gain gain at each corner where both ran."""
    gains = {row["corner"]["name"]: row["gain_db"] for row in high if not row["failed"]}
    return {row["corner"]["name"]: gains[row["corner"]["name"]] - row["gain_db"]
            for row in low if not row["failed"] and row["corner"]["name"] in gains}


def low_p1db_text(rows, budget=LOW_P1DB_DBM):
    """Sentences on the low-gain P1dB budget."""
    text = (f"The architecture budgets the low-gain input P1dB at {budget:g} dBm or more (BIELNA "
            "architecture, section 10). ")
    try:
        worst = least(rows, "p1db_dbm")
    except TwoToneError:
        return text + "No low-gain compression run completed, so the budget is not shown to be met."
    missed = [row["corner"]["name"] for row in rows
              if not row["failed"] and row["p1db_dbm"] is not None and row["p1db_dbm"] < budget]
    unknown = [row["corner"]["name"] for row in rows if row["failed"] or row["p1db_dbm"] is None]
    text += f"The least is {worst['p1db_dbm']:.1f} dBm at {worst['corner']['name']}, "
    if missed and len(missed) == len(rows):
        text += "so the budget is missed at every corner of the table."
    elif missed:
        text += f"so the budget is missed at {', '.join(missed)}."
    elif unknown:
        text += f"so the budget is met where the runs completed but not shown at {', '.join(unknown)}."
    else:
        text += "so the budget is met at every corner of the table."
    return text


def p1db_spread_text(high, low):
    """How far low-gain P1dB lies from high-gain P1dB at the same corners."""
    high_p1db = {row["corner"]["name"]: row["p1db_dbm"] for row in high
                 if not row["failed"] and row["p1db_dbm"] is not None}
    shifts = [row["p1db_dbm"] - high_p1db[row["corner"]["name"]] for row in low
              if not row["failed"] and row["p1db_dbm"] is not None and row["corner"]["name"] in high_p1db]
    if not shifts:
        return ""
    return (f"Low-gain P1dB lies {min(shifts):+.1f} to {max(shifts):+.1f} dB from high-gain P1dB at the same "
            "corners, although the output swing is about 12 dB smaller, so the input stage sets compression in "
            "both modes.")


def write_record(results, limit, path, plot=None, extracted=False, compression=True, low=None,
                 settle_s=SETTLE_S):
    netlist = ("the whole amplifier with the drawn cells extracted by Magic and R_g from the GDS"
               if extracted else "the schematic of the whole amplifier")
    label = "extracted" if extracted else "schematic"
    added = [corner["name"] for corner in crossings()]
    listed = len(corners()) - len(added)
    crossed = sum(row["corner"]["name"] in added for row in results)
    measured = "The two-tone intercept and the 1 dB compression point were" if compression \
        else "The two-tone intercept was"
    method = (
        f"{measured} simulated by {target_name(extracted)} "
        f"(scripts/two_tone.py). Every figure is from ngspice on {netlist}, with "
        "the 50 ohm source, the DC block and gate coil on the board, and the mixer load. Two tones at 914 and "
        f"916 MHz of equal available power were applied at {LEVELS_DBM[0]:g} to {LEVELS_DBM[-1]:g} dBm per "
        f"tone in {LEVELS_DBM[1] - LEVELS_DBM[0]:g} dB steps. Each level is a transient from the operating "
        f"point that settles for {duration_text(settle_s)} and is analysed over {WINDOW_S * 1e6:g} us, whole "
        f"periods of the tone spacing, with a uniform step of 1/{STEPS_PER_PERIOD} of the 916 MHz period. "
        f"A level is used where IM3 stands at least {FLOOR_MARGIN_DB:g} dB above the numerical floor, the "
        f"median of the 2 MHz bins from {FLOOR_BAND_HZ[0] / 1e6:.0f} to {FLOOR_BAND_HZ[1] / 1e6:.0f} MHz. "
        "IIP3 is the mean over those levels of the input level plus half the ratio of fundamental to IM3, "
        "which equals the intercept of slope-1 and slope-3 lines fitted to them. The IM3 slope is a "
        f"least-squares fit over the same levels and must lie within {SLOPE_RANGE[0]:g} to "
        f"{SLOPE_RANGE[1]:g}. ")
    if compression:
        method += (
            f"P1dB is the available power of one {COMPRESSION_HZ / 1e6:.0f} MHz tone at "
            f"which the gain over {COMPRESSION_S * 1e6:g} us, after the same {SETTLE_S * 1e6:g} us of "
            f"settling, has fallen 1 dB below its value at {COARSE_DBM[0]:g} dBm. The sweep steps by "
            f"{COARSE_DBM[1] - COARSE_DBM[0]:g} dB and then by {FINE_STEP_DB:g} dB near compression, and "
            "the crossing is interpolated. ")
    else:
        method += ("P1dB was not run on this netlist, because one compression run took more than six "
                   "minutes on the extracted core and a sweep holds 14 to 20 of them. The gain is that of "
                   "the lowest two-tone level. ")
    method += "Gain is from the available source voltage to the mixer node, as in the specification."
    settling = (
        "A large tone moves the gate's DC level through Rb and the DC block with a time constant near 1.4 us, "
        "which lowers the gain over several microseconds, and the rest of that transient leaks into the IM3 "
        "bins of a window that starts early. ")
    if settle_s >= SETTLE_S:
        settling += (f"The settling of {duration_text(settle_s)} is over four time constants, so both compression "
                     "and IM3 are read in the steady state.")
    else:
        settling += (f"The levels settle for {duration_text(settle_s)} only, because "
                     f"{duration_text(SETTLE_S)} would cost hours a level on this netlist. On the schematic, IIP3 after 200 ns read within "
                     f"0.13 dB of IIP3 after {duration_text(SETTLE_S)} at every corner in both modes.")
    solver = (
        "The default Newton tolerances of ngspice leave an error that follows the signal and read as IM3 "
        "about 11 dB high at -40 dBm per tone, with a floor that still looked clean. The decks therefore set "
        "reltol to 1e-5, vntol to 1 nV and abstol to 10 fA, and raise trtol to 700 so that the step stays "
        "uniform. IM3 then moves by less than 0.1 dB with a step four times smaller.")
    title = "7. Linearity of the extracted core" if extracted else "4. Linearity"
    table = 10 if extracted else 5
    lines = [title, "=" * len(title), ""]
    lines += gmid.wrap(method) + [""] + gmid.wrap(settling) + [""] + gmid.wrap(solver) + [""]
    lines += gmid.wrap(f"Table {table} lists the high-gain figures at {share(len(results) - crossed, listed)} "
                       f"corners of the specification and at {share(crossed, len(added))} crossings of "
                       "tb/crossings.toml.")
    lines += ["", f".. table:: Table {table}. Two-tone IIP3 and P1dB, high gain, {label}", ""]
    lines += corner_table(results)
    lines.append("")

    target = limit + TARGET_MARGIN_DB
    good = [row for row in results if not row["failed"]]
    missed = [row["corner"]["name"] for row in good if row["iip3_dbm"] < target]
    sloped = [row["corner"]["name"] for row in good + [row for row in low or [] if not row["failed"]]
              if not row["slope_ok"]]
    failed = [row for row in results + (low or []) if row["failed"]]
    if missed:
        lines += gmid.wrap(f"IIP3 falls short of {target:g} dBm, {TARGET_MARGIN_DB:g} dB above the specification's "
                           f"{limit:g} dBm, at {', '.join(missed)}.")
    elif good:
        which = "Every corner that ran" if any(row["failed"] for row in results) else "Every corner"
        lines += gmid.wrap(f"{which} keeps IIP3 at or above {target:g} dBm, {TARGET_MARGIN_DB:g} dB above the "
                           f"specification's {limit:g} dBm.")
    lines.append("")

    if low is not None:
        low_table = table + 6
        lines += gmid.wrap(
            f"Table {low_table} lists the low-gain figures at {share(len(low), listed)} corners of the "
            "specification. The board's GAIN_LOW input is held high (gain_low = 1), so M2C carries the "
            "current that M2B carries in high gain, and every other setting is as in the high-gain runs. "
            "The step is the high-gain gain less the low-gain gain at the same corner.")
        lines += ["", f".. table:: Table {low_table}. Two-tone IIP3 and P1dB, low gain, {label}", ""]
        lines += corner_table(low, gain_steps(results, low))
        lines.append("")
        if compression:
            lines += gmid.wrap(" ".join(filter(None, [low_p1db_text(low), p1db_spread_text(results, low)])))
            lines.append("")

    if sloped:
        lines += gmid.wrap(f"The IM3 slope lies outside {SLOPE_RANGE[0]:g} to {SLOPE_RANGE[1]:g} (marked !) at "
                           f"{', '.join(sloped)}, so IIP3 there is not a clean third-order figure.")
        lines.append("")
    for row in failed:
        lines += gmid.wrap(f"The {row.get('mode', 'high')}-gain run at {row['corner']['name']} failed "
                           f"({row['failed']}).")
        lines.append("")

    if plot is not None:
        lines += gmid.wrap("Figure 4 shows the high-gain output tones against the input level at the typical "
                           "corner.")
        lines += [
            "",
            f".. figure:: {plot}",
            "",
            "   Figure 4. Output fundamental and IM3 per tone against available input power per tone, high "
            f"gain, {target_name(extracted)}, {label}, tt, 27 C, 1.8 V",
            "",
        ]
    text = "\n".join(lines)
    kept = diff_section(path)
    if kept:
        text = text.rstrip("\n") + "\n\n" + kept
    Path(path).write_text(text)


def diff_section(path):
    """The differential version's section of a record, or nothing."""
    path = Path(path)
    if not path.is_file():
        return ""
    text = path.read_text()
    start = text.find("\n" + DIFF_TITLE + "\n")
    return "" if start < 0 else text[start + 1:]


def aim_text(rows, aim):
    good = [row for row in rows if not row["failed"]]
    missed = [row["corner"]["name"] for row in good if row["iip3_dbm"] < aim]
    if missed:
        return f"IIP3 falls short of the aim of {aim:g} dBm at {', '.join(missed)}."
    if not good:
        return f"No run completed, so the aim of {aim:g} dBm is not shown to be met."
    which = "Every corner that ran" if len(good) < len(rows) else "Every corner"
    return f"{which} keeps IIP3 at or above the aim of {aim:g} dBm."


def write_diff_record(results, path, low=None, aim=DIFF_AIM_DBM):
    """The differential version's section, put after the single-ended record
    in place of any earlier one."""
    top = amplifier.TOPS["bielna_diff"]
    levels = levels_for(top)
    compression = any(row.get("p1db_dbm") is not None for row in results)
    method = (
        "The two-tone intercept of the differential version (ip/bielna_diff.spice on tb/board_diff.spice) "
        f"was simulated by {target_name(False)} (scripts/two_tone.py --top {top.name}) on the schematic "
        "cells, with the gate coil model that layout/bielna_gate_coil.py writes from the drawn coil. The "
        f"source is the board's ideal balun, {top.source_ohm:g} ohm differential, with a 10 pF DC block in "
        "each leg, and each output carries its mixer load. Two tones at 914 and 916 MHz of equal available "
        f"power from the differential source were applied at {levels[0]:g} to {levels[-1]:g} dBm per tone, "
        f"{DIFF_LEVEL_DB:g} dB above the single-ended levels so that each half sees the same voltage. The "
        "fundamental and IM3 are read from RFOUTP - RFOUTN. Settling, window, step, tolerances, floor and fit "
        "are those of the single-ended runs above. ")
    method += ("P1dB was found as for the single-ended amplifier. " if compression else
               "P1dB was not run, and the gain is that of the lowest two-tone level. ")
    method += ("Gain is from the differential available source voltage (half the differential EMF) to "
               "RFOUTP - RFOUTN.")
    lines = [DIFF_TITLE, "-" * len(DIFF_TITLE), ""] + gmid.wrap(method) + [""]
    tables = [("high", results, DIFF_TABLE)]
    if low is not None:
        tables.append(("low", low, DIFF_TABLE + 1))
    for mode, rows, number in tables:
        names = [row["corner"]["name"] for row in rows]
        names = names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]
        lines += gmid.wrap(f"Table {number} lists the {mode}-gain figures at {names}.")
        lines += ["", f".. table:: Table {number}. Two-tone IIP3, differential version, {mode} gain, schematic", ""]
        lines += corner_table(rows, gain_steps(results, rows) if mode == "low" else None)
        lines.append("")
    lines += gmid.wrap(aim_text(results, aim) + " The aim is the architecture's budget for the "
                       "differential version (section 12), which has no locked row.")
    lines.append("")
    every = results + (low or [])
    sloped = [row["corner"]["name"] for row in every if not row["failed"] and not row["slope_ok"]]
    if sloped:
        lines += gmid.wrap(f"The IM3 slope lies outside {SLOPE_RANGE[0]:g} to {SLOPE_RANGE[1]:g} (marked !) at "
                           f"{', '.join(sloped)}, so IIP3 there is not a clean third-order figure.")
        lines.append("")
    for row in every:
        if row["failed"]:
            lines += gmid.wrap(f"The {row.get('mode', 'high')}-gain run at {row['corner']['name']} failed "
                               f"({row['failed']}).")
            lines.append("")
    text = Path(path).read_text()
    start = text.find("\n" + DIFF_TITLE + "\n")
    head = text if start < 0 else text[:start + 1]
    Path(path).write_text(head.rstrip("\n") + "\n\n" + "\n".join(lines))


def target_name(extracted):
    return "``make linearity-extracted``" if extracted else "``make linearity``"


def write_plot(row, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    inputs = np.array([level["level_dbm"] for level in row["levels"]])
    fundamental = np.array([level["fundamental_db"] for level in row["levels"]])
    im3 = np.array([level["im3_db"] for level in row["levels"]])
    floor = np.array([level["floor_db"] for level in row["levels"]])
    iip3, oip3 = row["iip3_dbm"], row["oip3_db"]
    span = np.array([inputs.min() - 2.5, iip3 + 2.5])

    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    axis.plot(inputs, fundamental, "o", color="tab:blue", label="fundamental")
    axis.plot(inputs, im3, "s", color="tab:red", label="IM3")
    axis.plot(inputs, floor, "x", color="0.5", label="numerical floor")
    axis.plot(span, oip3 + (span - iip3), "-", color="tab:blue", lw=1, label="slope 1")
    axis.plot(span, oip3 + 3.0 * (span - iip3), "-", color="tab:red", lw=1, label="slope 3")
    axis.plot(iip3, oip3, "k*", markersize=12, label=f"IIP3 {iip3:.1f} dBm")
    axis.set_xlabel("available input power per tone (dBm)")
    axis.set_ylabel("output per tone at the mixer node (dBV)")
    axis.set_ylim(min(floor.min(), im3.min()) - 10.0, oip3 + 10.0)
    axis.set_title(title, fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# =============================================================================
# Command line
# =============================================================================

def p1db_text(row, style=".1f"):
    return "not run" if row["p1db_dbm"] is None else format(row["p1db_dbm"], style)


def corner_line(row):
    name = row["corner"]["name"]
    if row["failed"]:
        return f"{name}: failed, {row['failed']}"
    flag = "" if row["slope_ok"] else " (slope out of range)"
    return (f"{name}: IIP3 {row['iip3_dbm']:.2f} dBm, slope {row['slope']:.2f}{flag}, "
            f"P1dB {p1db_text(row, '.2f')}{'' if row['p1db_dbm'] is None else ' dBm'}, "
            f"gain {row['gain_db']:.2f} dB, "
            f"levels {usable_text(row)}, {row['seconds']:.0f} s")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Two-tone IIP3 and P1dB of the amplifier in ngspice")
    parser.add_argument("--top", choices=sorted(amplifier.TOPS), default=SINGLE.name,
                        help=f"top level on its board (default {SINGLE.name})")
    parser.add_argument("--corner", action="append", metavar="NAME",
                        help="corner or crossing, repeatable (default all of the top level's)")
    parser.add_argument("--record", type=Path, help="datasheet section to write")
    parser.add_argument("--plot", type=Path, help="PNG of the typical corner's sweep")
    parser.add_argument("--extracted", action="store_true",
                        help="simulate the core of signoff extract with R_g from the GDS")
    parser.add_argument("--no-p1db", action="store_true",
                        help="two-tone levels only, without the compression sweep")
    parser.add_argument("--low-gain", action="store_true",
                        help="add low-gain runs at the chosen corners of the specification")
    options = parser.parse_args(argv)
    top = amplifier.TOPS[options.top]
    every = corners(top)
    names = [corner["name"] for corner in every]
    unknown = sorted(set(options.corner or []) - set(names))
    if unknown:
        parser.error(f"no corner {', '.join(unknown)} for {top.name} (choose from {', '.join(names)})")
    if options.extracted and not top.extractable:
        parser.error(f"{top.name} has no extracted netlist")
    if top is not SINGLE and options.plot is not None:
        parser.error(f"{top.name} has no plot")
    chosen = [corner for corner in every if options.corner is None or corner["name"] in options.corner]
    if options.plot is not None and TYPICAL not in [corner["name"] for corner in chosen]:
        parser.error(f"--plot needs {TYPICAL}")
    if top is not SINGLE and options.record is not None and not options.record.is_file():
        parser.error(f"{options.record} must hold the single-ended record before {top.name} is added")
    limit = iip3_limit()
    for path in (options.record, options.plot):
        if path is not None:
            path.parent.mkdir(parents=True, exist_ok=True)

    try:
        netlist_text = top.netlist(extracted=options.extracted)
    except FileNotFoundError as error:
        print(f"two_tone: {error}", file=sys.stderr)
        return 1
    specified = [corner["name"] for corner in spice.corners(LIMITS)]
    settle_s = EXTRACTED_SETTLE_S if options.extracted else SETTLE_S
    jobs = [(corner, "high") for corner in chosen]
    if options.low_gain:
        jobs += [(corner, "low") for corner in chosen if corner["name"] in specified]

    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        out = OUT / "extracted" if options.extracted else OUT
        if top is not SINGLE:
            out = OUT / top.name
        finished = list(pool.map(lambda job: run_corner(job[0], netlist_text, not options.no_p1db, out, job[1],
                                                        settle_s, top), jobs))
    results = [row for row in finished if row["mode"] == "high"]
    low = [row for row in finished if row["mode"] == "low"] if options.low_gain else None
    for row in finished:
        print(f"{top.name}, {row['mode']} gain, {corner_line(row)}")
    print(f"total {time.monotonic() - started:.0f} s")

    status = 0 if all(not row["failed"] for row in finished) else 1
    plot = None
    if options.plot is not None:
        typical = next(row for row in results if row["corner"]["name"] == TYPICAL)
        if typical["failed"]:
            print(f"two_tone: no plot, {TYPICAL} failed", file=sys.stderr)
            status = 1
        else:
            label = "extracted" if options.extracted else "schematic"
            write_plot(typical, options.plot, f"{target_name(options.extracted).strip('`')}, {label}, "
                                              f"{TYPICAL}, high gain")
            plot = options.plot
    if options.record is not None and top is not SINGLE:
        write_diff_record(results, options.record, low)
    elif options.record is not None:
        if plot is not None:
            plot = os.path.relpath(plot.resolve(), options.record.resolve().parent)
        write_record(results, limit, options.record, plot, options.extracted, not options.no_p1db, low,
                     settle_s)
    return status

if __name__ == "__main__":
    sys.exit(main())
