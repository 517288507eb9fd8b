#!/usr/bin/env python3
# =============================================================================
# freq_plots.py  noise, gain, match and stability against frequency
# =============================================================================
"""Datasheet plots of the whole amplifier with the extracted cells, at the
corners of the specification, and of the differential version on the
schematic cells at its typical and hot res-high corners.

The noise figure is taken as in scripts/noise_report.py, from a noiseless
source with its 290 K noise added by calculation. The gain is from the
available source voltage. A failed run or an unreadable value ends the
script before any plot is written."""

import argparse
import math
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import amplifier
import noise_report
import spice

ROOT = spice.ROOT
OUT = ROOT / "build" / "freq_plots"
LIMITS = ROOT / "signoff" / "bielna.limits.toml"
CONFIG = ROOT / "signoff" / "bielna.toml"
DIFF_CORNERS_FILE = ROOT / "tb" / "corners_diff.toml"
NF_GAIN_PNG = ROOT / "doc" / "nf_gain.png"
S11_PNG = ROOT / "doc" / "s11.png"
STABILITY_PNG = ROOT / "doc" / "stability.png"
DIFF_PNG = ROOT / "doc" / "diff_nf_sdd11.png"

# -----------------------------------------------------------------------------
# Sweeps
# -----------------------------------------------------------------------------

F0_HZ          = amplifier.F0
BAND_HZ        = (902e6, 928e6)
SPAN_HZ        = (800e6, 1030e6)
SPAN_POINTS    = 231
STABILITY_HZ   = (10e6, 10e9)
PER_DECADE     = 100
WORKERS        = 4
PNG_SIZE       = (6.4, 4.0)
PNG_DPI        = 100

DIFF_SPAN_HZ   = (800e6, 1050e6)
DIFF_POINTS    = 251
DIFF_CORNERS   = ("tt_027C_1v80", "ss_085C_1v62_rhigh")

# Budgets of the differential version (architecture, section 12), which has
# no locked rows yet
NF_TYPICAL_DB  = 2.5
NF_LIMIT_DB    = 3.5
SDD11_LIMIT_DB = -8.0

NOISE_FILE     = "noise.txt"
GAIN_FILE      = "gain.txt"
S11_FILE       = "s11.txt"
INPUT_FILE     = "input.txt"
STABILITY_FILE = "stability.txt"

MISSING = ("{name} is missing; run make layout, then "
           "signoff extract signoff/bielna_core.toml bielna_core")

WRITE = "set wr_singlescale\nset wr_vecnames\n"

NOISE_CONTROL = """
.control
set num_threads=1
{write}ac lin {points} {start:.6e} {stop:.6e}
let h_re = real(v(rfout))
let h_im = imag(v(rfout))
let ac_points = length(h_re)
echo "ac_points = $&ac_points"
wrdata {gain} h_re h_im
noise v(rfout) VEMF lin {points} {start:.6e} {stop:.6e}
setplot noise1
let noise_points = length(onoise_spectrum)
echo "noise_points = $&noise_points"
wrdata {noise} onoise_spectrum
.endc
.end
"""

SPARAM_CONTROL = """
.control
set num_threads=1
{write}sp lin {points} {start:.6e} {stop:.6e}
let s11_db = db(s_1_1)
let sp_points = length(s11_db)
echo "sp_points = $&sp_points"
wrdata {s11} s11_db
.endc
.end
"""

# The balun's EMF is 1 V, so Sdd11 = 2 (v(inp) - v(inn)) - 1 at the 100 ohm
# source, and the halves' symmetry leaves no mode conversion in it.
DIFF_CONTROL = """
.control
set num_threads=1
{write}ac lin {points} {start:.6e} {stop:.6e}
let h = v(rfoutp) - v(rfoutn)
let h_re = real(h)
let h_im = imag(h)
let sdd11_db = db(2*(v(inp) - v(inn)) - 1)
let ac_points = length(h_re)
echo "ac_points = $&ac_points"
wrdata {gain} h_re h_im
wrdata {input} sdd11_db
noise v(rfoutp,rfoutn) VEMF lin {points} {start:.6e} {stop:.6e}
setplot noise1
let noise_points = length(onoise_spectrum)
echo "noise_points = $&noise_points"
wrdata {noise} onoise_spectrum
.endc
.end
"""

# The lines of tb/stability.spice, with the curves written out
STABILITY_CONTROL = """
.control
set num_threads=1
{write}sp dec {per_decade} {start:.6e} {stop:.6e}
let det = s_1_1*s_2_2 - s_1_2*s_2_1
let k = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(det)^2) / (2*mag(s_1_2*s_2_1))
let delta = mag(det)
let k_min = vecmin(k)
let delta_max = vecmax(delta)
let sp_points = length(k)
echo "k_min = $&k_min"
echo "delta_max = $&delta_max"
echo "sp_points = $&sp_points"
wrdata {stability} k delta
.endc
.end
"""


class FreqPlotError(RuntimeError):
    pass


# =============================================================================
# Decks
# =============================================================================

def options_line(path=CONFIG):
    """The sign-off configuration's ngspice options, so that the curves meet
    the sign-off figures."""
    options = tomllib.loads(Path(path).read_text()).get("spice", {}).get("options", "")
    return f".option {options}\n" if options else ""


def noise_circuit():
    """Source, board input and mixer load of the noise bench, without its control block."""
    circuit, found, _ = amplifier.NOISE_DECK.partition(".control")
    if not found or "VEMF" not in circuit:
        raise FreqPlotError("amplifier.NOISE_DECK has no source and control block")
    return circuit


def noise_deck(netlist_text, header_text, options):
    control = NOISE_CONTROL.format(write=WRITE, points=SPAN_POINTS, start=SPAN_HZ[0], stop=SPAN_HZ[1],
                                   gain=GAIN_FILE, noise=NOISE_FILE)
    return header_text + options + netlist_text + noise_circuit() + control


def sparam_deck(netlist_text, header_text, options):
    control = SPARAM_CONTROL.format(write=WRITE, points=SPAN_POINTS, start=SPAN_HZ[0], stop=SPAN_HZ[1],
                                    s11=S11_FILE)
    return header_text + options + netlist_text + amplifier.SUPPLY + amplifier.PORTS + control


def diff_deck(netlist_text, header_text):
    top = amplifier.TOPS["bielna_diff"]
    control = DIFF_CONTROL.format(write=WRITE, points=DIFF_POINTS, start=DIFF_SPAN_HZ[0], stop=DIFF_SPAN_HZ[1],
                                  gain=GAIN_FILE, input=INPUT_FILE, noise=NOISE_FILE)
    return header_text + netlist_text + top.supply + "VEMF EMF 0 dc 0 ac 1\n" + top.bench + control


def stability_deck(netlist_text, header_text, options):
    control = STABILITY_CONTROL.format(write=WRITE, per_decade=PER_DECADE, start=STABILITY_HZ[0],
                                       stop=STABILITY_HZ[1], stability=STABILITY_FILE)
    return header_text + options + netlist_text + amplifier.SUPPLY + amplifier.PORTS + control


# =============================================================================
# Reading the runs
# =============================================================================

def read_columns(path, names, rows):
    """Columns of a wrdata file with a name header, checked for count and finiteness."""
    path = Path(path)
    if not path.is_file():
        raise FreqPlotError(f"no data file {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["frequency", *names]:
        raise FreqPlotError(f"{path}: header is not 'frequency {' '.join(names)}'")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise FreqPlotError(f"{path}: cannot read the columns ({error})")
    if data.shape != (rows, len(names) + 1):
        raise FreqPlotError(f"{path}: expected {rows} rows of {len(names) + 1} columns, found {data.shape}")
    if not np.all(np.isfinite(data)):
        raise FreqPlotError(f"{path}: values that are not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise FreqPlotError(f"{path}: frequencies do not rise")
    return data


def simulate(deck, folder, outputs, expect):
    """One run in its own folder, with any old data files removed first."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    return spice.run(deck, folder, expect=expect)


def noise_curves(netlist_text, header_text, options, folder):
    """Frequency, noise figure and gain in dB, from the available source voltage."""
    figures = simulate(noise_deck(netlist_text, header_text, options), folder, (GAIN_FILE, NOISE_FILE),
                       ("ac_points", "noise_points"))
    for name in ("ac_points", "noise_points"):
        if int(figures[name]) != SPAN_POINTS:
            raise FreqPlotError(f"{folder}: {name} is {figures[name]:g}, not {SPAN_POINTS}")
    gain = read_columns(folder / GAIN_FILE, ["h_re", "h_im"], SPAN_POINTS)
    noise = read_columns(folder / NOISE_FILE, ["onoise_spectrum"], SPAN_POINTS)
    if not np.allclose(gain[:, 0], noise[:, 0], rtol=1e-9, atol=0.0):
        raise FreqPlotError(f"{folder}: the .ac and .noise points differ")
    nf_db, gain_db = [], []
    for (_, h_re, h_im), (_, density) in zip(gain, noise):
        values = {"ac1.gain_re": h_re, "ac1.gain_im": h_im, "onoise_spectrum": density}
        factor, available_gain, _ = noise_report.noise_figure(values)
        nf_db.append(10.0 * math.log10(factor))
        gain_db.append(20.0 * math.log10(available_gain))
    return gain[:, 0], np.array(nf_db), np.array(gain_db)


def diff_curves(netlist_text, header_text, folder):
    """Frequency, NF, gain and Sdd11 of the differential version, from the
    100 ohm differential source."""
    top = amplifier.TOPS["bielna_diff"]
    figures = simulate(diff_deck(netlist_text, header_text), folder, (GAIN_FILE, INPUT_FILE, NOISE_FILE),
                       ("ac_points", "noise_points"))
    for name in ("ac_points", "noise_points"):
        if int(figures[name]) != DIFF_POINTS:
            raise FreqPlotError(f"{folder}: {name} is {figures[name]:g}, not {DIFF_POINTS}")
    gain = read_columns(folder / GAIN_FILE, ["h_re", "h_im"], DIFF_POINTS)
    match = read_columns(folder / INPUT_FILE, ["sdd11_db"], DIFF_POINTS)
    noise = read_columns(folder / NOISE_FILE, ["onoise_spectrum"], DIFF_POINTS)
    if not (np.allclose(gain[:, 0], noise[:, 0], rtol=1e-9, atol=0.0)
            and np.allclose(gain[:, 0], match[:, 0], rtol=1e-9, atol=0.0)):
        raise FreqPlotError(f"{folder}: the .ac and .noise points differ")
    nf_db, gain_db = [], []
    for (_, h_re, h_im), (_, density) in zip(gain, noise):
        values = {"ac1.gain_re": h_re, "ac1.gain_im": h_im, "onoise_spectrum": density}
        factor, available_gain, _ = noise_report.noise_figure(values, top.source_ohm)
        nf_db.append(10.0 * math.log10(factor))
        gain_db.append(20.0 * math.log10(available_gain))
    return gain[:, 0], np.array(nf_db), np.array(gain_db), match[:, 1]


def run_diff_corner(corner, netlist_text):
    started = time.monotonic()
    frequencies, nf_db, gain_db, sdd11_db = diff_curves(netlist_text, spice.corner_header(corner),
                                                        OUT / "bielna_diff" / corner["name"])
    summary = {"nf_db": at_frequency(frequencies, nf_db, F0_HZ),
               "gain_db": at_frequency(frequencies, gain_db, F0_HZ),
               "sdd11_max_db": float(sdd11_db[in_band(frequencies)].max())}
    return {"corner": corner, "frequencies": frequencies, "nf_db": nf_db, "gain_db": gain_db,
            "sdd11_db": sdd11_db, "summary": summary, "seconds": time.monotonic() - started}


def s11_curve(netlist_text, header_text, options, folder):
    figures = simulate(sparam_deck(netlist_text, header_text, options), folder, (S11_FILE,), ("sp_points",))
    if int(figures["sp_points"]) != SPAN_POINTS:
        raise FreqPlotError(f"{folder}: sp_points is {figures['sp_points']:g}, not {SPAN_POINTS}")
    data = read_columns(folder / S11_FILE, ["s11_db"], SPAN_POINTS)
    return data[:, 0], data[:, 1]


def stability_curves(netlist_text, header_text, options, folder):
    figures = simulate(stability_deck(netlist_text, header_text, options), folder, (STABILITY_FILE,),
                       ("k_min", "delta_max", "sp_points"))
    rows = int(figures["sp_points"])
    expected = round(PER_DECADE * math.log10(STABILITY_HZ[1] / STABILITY_HZ[0])) + 1
    if rows != expected:
        raise FreqPlotError(f"{folder}: sp_points is {rows}, not {expected}")
    data = read_columns(folder / STABILITY_FILE, ["k", "delta"], rows)
    # The file and ngspice's own extremes must agree, to the digits echo prints
    if not (math.isclose(data[:, 1].min(), figures["k_min"], rel_tol=1e-4)
            and math.isclose(data[:, 2].max(), figures["delta_max"], rel_tol=1e-4)):
        raise FreqPlotError(f"{folder}: {STABILITY_FILE} does not hold the k_min and delta_max that ngspice printed")
    return data[:, 0], data[:, 1], data[:, 2]


def at_frequency(frequencies, values, hertz):
    index = int(np.argmin(np.abs(frequencies - hertz)))
    if abs(frequencies[index] - hertz) > 1.0:
        raise FreqPlotError(f"no point at {hertz:.6g} Hz, nearest {frequencies[index]:.6g} Hz")
    return float(values[index])


def in_band(frequencies):
    mask = (frequencies >= BAND_HZ[0] - 1.0) & (frequencies <= BAND_HZ[1] + 1.0)
    if not np.any(mask):
        raise FreqPlotError("no point in the band")
    return mask


def run_corner(corner, netlist_text, options):
    """The three runs of one corner, one after the other."""
    started = time.monotonic()
    folder = OUT / corner["name"]
    header_text = spice.corner_header(corner)
    frequencies, nf_db, gain_db = noise_curves(netlist_text, header_text, options, folder / "noise")
    sp_frequencies, s11_db = s11_curve(netlist_text, header_text, options, folder / "sparam")
    wide, k, delta = stability_curves(netlist_text, header_text, options, folder / "stability")
    summary = {"nf_db": at_frequency(frequencies, nf_db, F0_HZ),
               "gain_db": at_frequency(frequencies, gain_db, F0_HZ),
               "s11_max_db": float(s11_db[in_band(sp_frequencies)].max()),
               "k_min": float(k.min()),
               "delta_max": float(delta.max())}
    return {"corner": corner, "frequencies": frequencies, "nf_db": nf_db, "gain_db": gain_db,
            "sp_frequencies": sp_frequencies, "s11_db": s11_db,
            "wide": wide, "k": k, "delta": delta, "summary": summary,
            "seconds": time.monotonic() - started}


def s11_limit(path=LIMITS):
    rows = [spec for spec in tomllib.loads(Path(path).read_text())["spec"] if spec["name"] == "s11_db"]
    if len(rows) != 1 or "max" not in rows[0]:
        raise FreqPlotError(f"{path}: no single s11_db row with a max")
    return float(rows[0]["max"])


# =============================================================================
# Plots
# =============================================================================

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def shade_band(axis, label=None):
    axis.axvspan(BAND_HZ[0] / 1e6, BAND_HZ[1] / 1e6, color="0.85", zorder=0, label=label)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=PNG_DPI, metadata={"Software": None})


def nf_panels(results, lower):
    """NF above and another figure below against frequency, band shaded."""
    plt = pyplot()
    figure, (nf_axis, lower_axis) = plt.subplots(2, 1, sharex=True, figsize=PNG_SIZE, dpi=PNG_DPI)
    for row in results:
        megahertz = row["frequencies"] / 1e6
        nf_axis.plot(megahertz, row["nf_db"], lw=1.2, label=row["corner"]["name"])
        lower_axis.plot(megahertz, row[lower], lw=1.2)
    shade_band(nf_axis, "902-928 MHz")
    shade_band(lower_axis)
    return plt, figure, nf_axis, lower_axis


def write_nf_gain(results, path):
    plt, figure, nf_axis, gain_axis = nf_panels(results, "gain_db")
    nf_axis.set_ylabel("NF (dB)")
    gain_axis.set_ylabel("gain (dB)")
    gain_axis.set_xlabel("frequency (MHz)")
    gain_axis.set_xlim(SPAN_HZ[0] / 1e6, SPAN_HZ[1] / 1e6)
    for axis in (nf_axis, gain_axis):
        axis.grid(True, alpha=0.3)
    # Headroom above the curves for the legend
    low = min(row["nf_db"].min() for row in results)
    high = max(row["nf_db"].max() for row in results)
    nf_axis.set_ylim(low - 0.05 * (high - low), high + 0.8 * (high - low))
    nf_axis.legend(fontsize=7, ncol=3, loc="upper center")
    nf_axis.set_title("Noise figure and voltage gain, extracted cells", fontsize=10)
    save(figure, path)
    plt.close(figure)


def write_s11(results, limit_db, path):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=PNG_SIZE, dpi=PNG_DPI)
    for row in results:
        axis.plot(row["sp_frequencies"] / 1e6, row["s11_db"], lw=1.2, label=row["corner"]["name"])
    shade_band(axis, "902-928 MHz")
    axis.axhline(limit_db, color="k", ls="--", lw=1, label=f"limit {limit_db:g} dB")
    axis.set_xlim(SPAN_HZ[0] / 1e6, SPAN_HZ[1] / 1e6)
    axis.set_ylim(top=max(limit_db, max(row["s11_db"].max() for row in results)) + 2.0)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("S11 (dB)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    axis.set_title("Input reflection, 50 ohm source, extracted cells", fontsize=10)
    save(figure, path)
    plt.close(figure)


def write_stability(results, path):
    plt = pyplot()
    figure, (k_axis, delta_axis) = plt.subplots(2, 1, sharex=True, figsize=PNG_SIZE, dpi=PNG_DPI)
    for row in results:
        k_axis.plot(row["wide"], row["k"], lw=1.2, label=row["corner"]["name"])
        delta_axis.plot(row["wide"], row["delta"], lw=1.2)
    k_axis.axhline(1.0, color="k", ls="--", lw=1, label="K = 1, |Delta| = 1")
    delta_axis.axhline(1.0, color="k", ls="--", lw=1)
    k_axis.set_xscale("log")
    k_axis.set_yscale("log")
    delta_axis.set_xlim(*STABILITY_HZ)
    k_axis.set_ylabel("Rollett K")
    delta_axis.set_ylabel("|Delta|")
    delta_axis.set_xlabel("frequency (Hz)")
    for axis in (k_axis, delta_axis):
        axis.grid(True, which="both", alpha=0.3)
    # One legend for both panels, where |Delta| leaves room above 2 GHz
    handles, labels = k_axis.get_legend_handles_labels()
    delta_axis.legend(handles, labels, fontsize=7, loc="lower right")
    k_axis.set_title("Stability, port 2 referenced to 2 kohm, extracted cells", fontsize=10)
    save(figure, path)
    plt.close(figure)


def write_diff(results, path):
    plt, figure, nf_axis, match_axis = nf_panels(results, "sdd11_db")
    nf_axis.axhline(NF_TYPICAL_DB, color="k", ls=":", lw=1, label=f"{NF_TYPICAL_DB:g} dB typical")
    nf_axis.axhline(NF_LIMIT_DB, color="k", ls="--", lw=1, label=f"{NF_LIMIT_DB:g} dB every corner")
    match_axis.axhline(SDD11_LIMIT_DB, color="k", ls="--", lw=1, label=f"{SDD11_LIMIT_DB:g} dB every corner")
    nf_axis.set_ylabel("NF (dB)")
    match_axis.set_ylabel("Sdd11 (dB)")
    match_axis.set_xlabel("frequency (MHz)")
    match_axis.set_xlim(DIFF_SPAN_HZ[0] / 1e6, DIFF_SPAN_HZ[1] / 1e6)
    match_axis.set_ylim(top=max(SDD11_LIMIT_DB, max(row["sdd11_db"].max() for row in results)) + 2.0)
    low = min(row["nf_db"].min() for row in results)
    high = max(NF_LIMIT_DB, max(row["nf_db"].max() for row in results))
    nf_axis.set_ylim(low - 0.3, high + 0.9 * (high - low))
    for axis in (nf_axis, match_axis):
        axis.grid(True, alpha=0.3)
    nf_axis.legend(fontsize=7, ncol=3, loc="upper center")
    match_axis.legend(fontsize=7, loc="upper right")
    nf_axis.set_title("bielna_diff, 100 ohm differential source, schematic cells, make freq-plots", fontsize=10)
    save(figure, path)
    plt.close(figure)


def diff_main():
    started = time.monotonic()
    try:
        every = {corner["name"]: corner for corner in spice.corners(LIMITS) + spice.corners(DIFF_CORNERS_FILE)}
        missing = [name for name in DIFF_CORNERS if name not in every]
        if missing:
            raise FreqPlotError(f"no corner {', '.join(missing)} in {LIMITS.name} or {DIFF_CORNERS_FILE.name}")
        netlist_text = amplifier.diff_netlist()
        with ThreadPoolExecutor(max_workers=len(DIFF_CORNERS)) as pool:
            results = list(pool.map(lambda name: run_diff_corner(every[name], netlist_text), DIFF_CORNERS))
    except (OSError, subprocess.SubprocessError, spice.SimulationError, noise_report.NoiseFileError,
            FreqPlotError) as error:
        print(f"freq_plots: {str(error).replace(str(ROOT) + '/', '')}", file=sys.stderr)
        return 1
    for row in results:
        name, summary = row["corner"]["name"], row["summary"]
        print(f"{name}.nf_db = {summary['nf_db']:.4f}")
        print(f"{name}.gain_db = {summary['gain_db']:.4f}")
        print(f"{name}.sdd11_max_db = {summary['sdd11_max_db']:.4f}")
        print(f"{name}.seconds = {row['seconds']:.0f}")
    DIFF_PNG.parent.mkdir(parents=True, exist_ok=True)
    write_diff(results, DIFF_PNG)
    print(f"total_seconds = {time.monotonic() - started:.0f}")
    return 0


# =============================================================================
# Command line
# =============================================================================

def summary_lines(row):
    name = row["corner"]["name"]
    summary = row["summary"]
    return [f"{name}.nf_db = {summary['nf_db']:.4f}",
            f"{name}.gain_db = {summary['gain_db']:.4f}",
            f"{name}.s11_max_db = {summary['s11_max_db']:.4f}",
            f"{name}.k_min = {summary['k_min']:.5g}",
            f"{name}.delta_max = {summary['delta_max']:.6f}"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots against frequency")
    parser.add_argument("--top", choices=sorted(amplifier.TOPS), default="bielna",
                        help="bielna: NF, gain, S11 and stability of the extracted cells; "
                             "bielna_diff: NF and Sdd11 of the schematic cells")
    options = parser.parse_args(argv)
    if options.top == "bielna_diff":
        return diff_main()
    for name in list(amplifier.EXTRACTED.values()) + [amplifier.GATE_FROM_GDS]:
        if not (ROOT / name).is_file():
            print(f"freq_plots: {MISSING.format(name=name)}", file=sys.stderr)
            return 1
    started = time.monotonic()
    try:
        corners = spice.corners(LIMITS)
        if not corners:
            raise FreqPlotError(f"{LIMITS}: no corners")
        limit_db = s11_limit()
        options = options_line()
        netlist_text = amplifier.netlist(extracted=True)
        with ThreadPoolExecutor(max_workers=min(WORKERS, len(corners))) as pool:
            results = list(pool.map(lambda corner: run_corner(corner, netlist_text, options), corners))
    except (OSError, subprocess.SubprocessError, spice.SimulationError, noise_report.NoiseFileError,
            FreqPlotError) as error:
        print(f"freq_plots: {str(error).replace(str(ROOT) + '/', '')}", file=sys.stderr)
        return 1
    for row in results:
        print("\n".join(summary_lines(row)))
        print(f"{row['corner']['name']}.seconds = {row['seconds']:.0f}")
    for path in (NF_GAIN_PNG, S11_PNG, STABILITY_PNG):
        path.parent.mkdir(parents=True, exist_ok=True)
    write_nf_gain(results, NF_GAIN_PNG)
    write_s11(results, limit_db, S11_PNG)
    write_stability(results, STABILITY_PNG)
    print(f"total_seconds = {time.monotonic() - started:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
