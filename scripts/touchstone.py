#!/usr/bin/env python3
# =============================================================================
# touchstone.py  generated S-parameter and noise views of BIELNA
# =============================================================================
"""Touchstone files of the whole amplifier with the extracted cells, one for
each gain mode at each corner named below. The files are generated into
build/touchstone and are not kept under version control.

Port 1 is the 50 ohm source plane (node IN of the benches, ahead of the DC
block and gate coil) and port 2 the mixer node, referenced to 2 kohm, with
the mixer's 200 fF in the circuit. Each case is written twice. NAME.ts is
Touchstone 2.0 with both reference impedances. NAME.s2p is a Touchstone 1.0
copy renormalised to 50 ohm at both ports, because version 1.0 holds one
reference impedance. The noise parameters of both refer to 50 ohm at
port 1. The pair is read back and compared before the run ends.

The noise parameters are fitted at each noise frequency from .noise runs at
the source admittances of SOURCES_MS. Each source is a noiseless resistor
from the EMF with an ideal capacitor or coil from IN to ground, sized for
its susceptance at that frequency. The 290 K source noise is added as in
scripts/noise_report.py, and the fit is linear least squares in

    F = Fmin + (Rn / Gs) |Ys - Yopt|^2

The 2 kohm of port 2 is noiseless in these runs, because a two-port's noise
parameters leave out its load. The noise bench counts it, so the bench's
noise figure at 50 ohm stands 0.01 to 0.02 dB above the file's in high gain
and about 0.1 dB above it in low gain."""

import argparse
import math
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import skrf

sys.path.insert(0, str(Path(__file__).resolve().parent))
import amplifier
import freq_plots
import noise_report
import spice
import two_tone

ROOT = spice.ROOT
OUT = ROOT / "build" / "touchstone"

# -----------------------------------------------------------------------------
# Views and sweeps
# -----------------------------------------------------------------------------

CORNERS          = ("tt_027C_1v80", "ss_085C_1v62")
MODES            = ("high", "low")
SPARAM_START_HZ  = 100e6
SPARAM_STOP_HZ   = 3e9
SPARAM_STEP_HZ   = 5e6
NOISE_HZ         = tuple(sorted({800e6 + 25e6 * index for index in range(9)} | {915e6}))
CHECK_HZ         = amplifier.F0
WORKERS          = 2
SPARAM_FILE      = "sparam.txt"
LEGACY_OHM       = 50.0
PAIR_TOLERANCE   = 1e-9

# Source admittances of the fit, conductance and susceptance in mS, around
# the 50 ohm point (20 mS)
SOURCES_MS = (
    (20.0,   0.0),
    (40.0,   0.0),
    (10.0,   0.0),
    (20.0,  20.0),
    (20.0, -20.0),
    (10.0,  10.0),
)

WRITE = "set wr_singlescale\nset wr_vecnames\n"

SPARAM_CONTROL = """
.control
set num_threads=1
{write}sp lin {points} {start:.6e} {stop:.6e}
let s11_re = real(s_1_1)
let s11_im = imag(s_1_1)
let s21_re = real(s_2_1)
let s21_im = imag(s_2_1)
let s12_re = real(s_1_2)
let s12_im = imag(s_1_2)
let s22_re = real(s_2_2)
let s22_im = imag(s_2_2)
let sp_points = length(s11_re)
echo "sp_points = $&sp_points"
wrdata {data} s11_re s11_im s21_re s21_im s12_re s12_im s22_re s22_im
.endc
.end
"""

SPARAM_COLUMNS = ["s11_re", "s11_im", "s21_re", "s21_im", "s12_re", "s12_im", "s22_re", "s22_im"]

# Port 2 is a noiseless 2 kohm from a {vdd} supply, which is how the sp
# port terminates the mixer node
NOISE_SOURCE = """
VEMF EMF 0 dc 0 ac 1
RSRC EMF IN {ohm:.10g} noisy=0
{shunt}XIN IN RFIN board_input
XMIX RFOUT 0 board_mixer_cap
VLOAD LOAD 0 dc {{vdd}}
RLOAD RFOUT LOAD {load_ohm:.10g} noisy=0
.control
set num_threads=1
set numdgt=12
"""

ALTER = "alter {element} = {value:.10e}\n"

NOISE_POINT = """ac lin 1 {hertz:.6e} {hertz:.6e}
let gain_re_{index} = real(v(rfout))
let gain_im_{index} = imag(v(rfout))
print gain_re_{index}
print gain_im_{index}
noise v(rfout) VEMF lin 1 {hertz:.6e} {hertz:.6e}
let spectrum_{index} = onoise_spectrum
print spectrum_{index}
"""


class TouchstoneError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Noise parameter fit
# -----------------------------------------------------------------------------

def fit_noise(admittances, factors, reference_ohm=50.0):
    """NFmin (linear), Rn in ohm and Yopt in S from noise factors at source
    admittances, with the residuals of the fitted factors in dB.

    With y = Ys Z0 = g + jb the model expands to

        F = (Fmin - 2 rn go) + rn |y|^2/g + rn |yo|^2 / g - 2 rn bo b/g

    which is linear in its four coefficients, with rn = Rn / Z0."""
    admittances = np.asarray(admittances, dtype=complex) * reference_ohm
    factors = np.asarray(factors, dtype=float)
    if admittances.shape != factors.shape or admittances.size < 4:
        raise TouchstoneError("the fit needs a noise factor at each of four or more source admittances")
    conductance, susceptance = admittances.real, admittances.imag
    if np.any(conductance <= 0.0):
        raise TouchstoneError("every source needs a positive conductance")
    design = np.column_stack([np.ones_like(conductance), np.abs(admittances) ** 2 / conductance,
                              1.0 / conductance, susceptance / conductance])
    coefficients, _, rank, _ = np.linalg.lstsq(design, factors, rcond=None)
    if rank < 4:
        raise TouchstoneError("the source admittances do not determine the four noise parameters")
    offset, rn, magnitude, cross = coefficients
    if rn <= 0.0:
        raise TouchstoneError(f"fitted Rn of {rn * reference_ohm:.4g} ohm is not positive")
    bo = -cross / (2.0 * rn)
    square = magnitude / rn - bo ** 2
    if square <= 0.0:
        raise TouchstoneError("fitted Gopt is not positive")
    go = math.sqrt(square)
    fmin = offset + 2.0 * rn * go
    if fmin < 1.0:
        raise TouchstoneError(f"fitted NFmin of {10.0 * math.log10(max(fmin, 1e-12)):.4g} dB is below 0 dB")
    fitted = noise_factor(fmin, rn * reference_ohm, complex(go, bo) / reference_ohm,
                          admittances / reference_ohm)
    residuals_db = 10.0 * np.log10(fitted / factors)
    return fmin, rn * reference_ohm, complex(go, bo) / reference_ohm, residuals_db


def noise_factor(fmin, rn_ohm, yopt, admittances):
    admittances = np.asarray(admittances, dtype=complex)
    return fmin + rn_ohm / admittances.real * np.abs(admittances - yopt) ** 2


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def port_ohms(ports=amplifier.PORTS):
    """Reference resistances of ports 1 and 2, from the sp port lines."""
    found = dict(re.findall(r"portnum\s+(\d)\s+z0\s+([0-9.eE+-]+)", ports))
    if set(found) != {"1", "2"}:
        raise TouchstoneError("amplifier.PORTS does not give z0 for ports 1 and 2")
    return float(found["1"]), float(found["2"])


def sparam_points():
    return round((SPARAM_STOP_HZ - SPARAM_START_HZ) / SPARAM_STEP_HZ) + 1


def sparam_deck(netlist_text, header_text, options):
    control = SPARAM_CONTROL.format(write=WRITE, points=sparam_points(), start=SPARAM_START_HZ,
                                    stop=SPARAM_STOP_HZ, data=SPARAM_FILE)
    return header_text + options + netlist_text + amplifier.SUPPLY + amplifier.PORTS + control


def shunt_element(susceptance, hertz):
    """Name and value of the ideal part that gives the susceptance at hertz."""
    omega = 2.0 * math.pi * hertz
    if susceptance > 0.0:
        return "CSRC", susceptance / omega
    return "LSRC", -1.0 / (omega * susceptance)


def noise_deck(netlist_text, header_text, options, source_ms, frequencies=NOISE_HZ):
    """One source admittance at every noise frequency, with its shunt part
    altered for each frequency."""
    conductance, susceptance = (value * 1e-3 for value in source_ms)
    load_ohm = port_ohms()[1]
    shunt = ""
    points = []
    if susceptance != 0.0:
        element, value = shunt_element(susceptance, frequencies[0])
        shunt = f"{element} IN 0 {value:.10e}\n"
    for index, hertz in enumerate(frequencies):
        if susceptance != 0.0:
            points.append(ALTER.format(element=element.lower(), value=shunt_element(susceptance, hertz)[1]))
        points.append(NOISE_POINT.format(hertz=hertz, index=index))
    source = NOISE_SOURCE.format(ohm=1.0 / conductance, shunt=shunt, load_ohm=load_ohm)
    return (header_text + options + netlist_text + amplifier.SUPPLY + source + "".join(points)
            + ".endc\n.end\n")


def noise_names(index):
    return (f"gain_re_{index}", f"gain_im_{index}", f"spectrum_{index}")


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def run_sparam(netlist_text, header_text, options, folder):
    """Frequency and the 2 by 2 S matrix at each point."""
    figures = freq_plots.simulate(sparam_deck(netlist_text, header_text, options), folder, (SPARAM_FILE,),
                                  ("sp_points",))
    points = sparam_points()
    if int(figures["sp_points"]) != points:
        raise TouchstoneError(f"{folder}: sp_points is {figures['sp_points']:g}, not {points}")
    data = freq_plots.read_columns(Path(folder) / SPARAM_FILE, SPARAM_COLUMNS, points)
    expected = SPARAM_START_HZ + SPARAM_STEP_HZ * np.arange(points)
    if np.max(np.abs(data[:, 0] - expected)) > 1.0:
        raise TouchstoneError(f"{folder}: sp frequencies are off the {SPARAM_STEP_HZ:g} Hz grid")
    pairs = data[:, 1::2] + 1j * data[:, 2::2]
    matrix = np.empty((points, 2, 2), dtype=complex)
    matrix[:, 0, 0], matrix[:, 1, 0], matrix[:, 0, 1], matrix[:, 1, 1] = pairs.T
    return expected, matrix


def run_noise(netlist_text, header_text, options, source_ms, folder):
    """Noise factor at each noise frequency for one source admittance."""
    expect = [name for index in range(len(NOISE_HZ)) for name in noise_names(index)]
    figures = spice.run(noise_deck(netlist_text, header_text, options, source_ms), folder, expect=expect)
    ohm = 1e3 / source_ms[0]
    factors = []
    for index in range(len(NOISE_HZ)):
        gain_re, gain_im, spectrum = (figures[name] for name in noise_names(index))
        values = {"ac1.gain_re": gain_re, "ac1.gain_im": gain_im, "onoise_spectrum": spectrum}
        factors.append(noise_report.noise_figure(values, source_ohm=ohm)[0])
    return np.array(factors)


def case_name(mode, corner_name):
    return f"bielna_{mode}_{corner_name}"


def case_jobs(mode, corner, netlist_text, options, folder):
    """Runs of one file, as callables for the pool."""
    text = two_tone.mode_netlist(netlist_text, mode)
    header_text = spice.corner_header(corner)
    jobs = [lambda: run_sparam(text, header_text, options, folder / "sparam")]
    for index, source in enumerate(SOURCES_MS):
        jobs.append(lambda source=source, index=index:
                    run_noise(text, header_text, options, source, folder / f"noise{index}"))
    return jobs


# -----------------------------------------------------------------------------
# Network and file
# -----------------------------------------------------------------------------

def build_network(name, frequencies, matrix, factors, comments):
    """Noisy two-port from the S matrix and the noise factors, which hold
    one row for each source admittance."""
    reference = port_ohms()
    admittances = np.array([complex(g, b) * 1e-3 for g, b in SOURCES_MS])
    fits = [fit_noise(admittances, factors[:, index], reference[0]) for index in range(len(NOISE_HZ))]
    fmin = np.array([fit[0] for fit in fits])
    rn = np.array([fit[1] for fit in fits])
    yopt = np.array([fit[2] for fit in fits])
    worst_db = max(float(np.max(np.abs(fit[3]))) for fit in fits)
    gamma_opt = (1.0 / reference[0] - yopt) / (1.0 / reference[0] + yopt)

    network = skrf.Network(frequency=skrf.Frequency.from_f(frequencies / 1e6, unit="MHz"), s=matrix,
                           z0=list(reference), name=name, comments=comments)
    network.set_noise_a(skrf.Frequency.from_f(np.array(NOISE_HZ) / 1e6, unit="MHz"),
                        10.0 * np.log10(fmin), gamma_opt, rn)
    return network, {"fmin": fmin, "rn": rn, "yopt": yopt, "worst_db": worst_db}


def file_paths(folder, name):
    """Version-2 file and its version-1 copy."""
    return folder / f"{name}.ts", folder / f"{name}.s2p"


def write_network(network, folder, legacy_comments):
    folder.mkdir(parents=True, exist_ok=True)
    full, legacy = file_paths(folder, network.name)
    network.write_touchstone(str(full), skrf_comment=False, version="2.0")
    copy = network.copy()
    copy.comments = legacy_comments
    copy.write_touchstone(str(legacy), skrf_comment=False, version="1.0", r_ref=LEGACY_OHM)
    compare_files(full, legacy)
    return full, legacy


def read_file(path, version):
    """Network from one file, with the version the reader found in it."""
    if not Path(path).is_file():
        raise TouchstoneError(f"{display_path(path)} is missing")
    # The reader raises many exception types on malformed text
    try:
        found = skrf.io.touchstone.Touchstone(str(path)).version
        network = skrf.Network(str(path))
    except Exception as error:
        raise TouchstoneError(f"{display_path(path)} cannot be read: {error}") from error
    if found != version:
        raise TouchstoneError(f"{display_path(path)} reads as Touchstone {found}, not {version}")
    if network.nports != 2 or not network.noisy:
        raise TouchstoneError(f"{display_path(path)} is not a noisy two-port")
    return network


def compare_files(full_path, legacy_path, tolerance=PAIR_TOLERANCE):
    """Largest relative difference between the version-2 file and its
    version-1 copy, with the copy renormalised back to the version-2
    reference impedances. Raises TouchstoneError beyond tolerance."""
    full = read_file(full_path, "2.0")
    legacy = read_file(legacy_path, "1.0")
    if not np.allclose(full.z0, port_ohms(), rtol=0.0, atol=1e-9):
        raise TouchstoneError(f"{display_path(full_path)} is not referenced to {port_ohms()} ohm")
    if not np.allclose(legacy.z0, LEGACY_OHM, rtol=0.0, atol=1e-9):
        raise TouchstoneError(f"{display_path(legacy_path)} is not referenced to {LEGACY_OHM:g} ohm")
    if full.f.shape != legacy.f.shape or np.max(np.abs(full.f - legacy.f)) > 1e-3:
        raise TouchstoneError("the two files hold different frequencies")
    if full.noise_freq.f.shape != legacy.noise_freq.f.shape \
            or np.max(np.abs(full.noise_freq.f - legacy.noise_freq.f)) > 1e-3:
        raise TouchstoneError("the two files hold different noise frequencies")

    legacy.renormalize(full.z0)
    s_error = np.max(np.abs(legacy.s - full.s)) / np.max(np.abs(full.s))
    noise_error = np.max(np.abs(legacy.noise - full.noise)) / np.max(np.abs(full.noise))
    worst = max(s_error, noise_error)
    if not worst <= tolerance:
        raise TouchstoneError(f"the version-1 copy differs from the version-2 file by {worst:.3g} "
                              f"(S {s_error:.3g}, noise {noise_error:.3g})")
    return worst


def file_comments(mode, corner, extracted, legacy=False):
    core = "extracted cells" if extracted else "schematic core"
    load = port_ohms()[1]
    if legacy:
        port = f" Port 2 is the mixer node with 200 fF, renormalised from {load:g} to {LEGACY_OHM:g} ohm"
    else:
        port = f" Port 2 is the mixer node with 200 fF, referenced to {load:g} ohm"
    return "\n".join([
        f" BIELNA 915 MHz LNA, {mode} gain, {corner['name']}, {core}",
        " Port 1 is the 50 ohm source plane, ahead of the DC block and gate coil",
        port,
        f" Noise parameters fitted from .noise at {len(SOURCES_MS)} source admittances, T0 = 290 K,"
        " referred to 50 ohm at port 1",
    ])


def summary(name, frequencies, matrix, fit):
    """Figures at CHECK_HZ, or at the nearest noise frequency."""
    sp_index = int(np.argmin(np.abs(frequencies - CHECK_HZ)))
    noise_index = int(np.argmin(np.abs(np.array(NOISE_HZ) - CHECK_HZ)))
    reference = port_ohms()[0]
    factor = noise_factor(fit["fmin"][noise_index], fit["rn"][noise_index], fit["yopt"][noise_index],
                          [1.0 / reference])[0]
    yopt = fit["yopt"][noise_index]
    return [f"{name}.nfmin_db = {10.0 * math.log10(fit['fmin'][noise_index]):.4f}",
            f"{name}.rn_ohm = {fit['rn'][noise_index]:.4f}",
            f"{name}.yopt_re_ms = {yopt.real * 1e3:.4f}",
            f"{name}.yopt_im_ms = {yopt.imag * 1e3:.4f}",
            f"{name}.nf50_db = {10.0 * math.log10(factor):.4f}",
            f"{name}.s11_db = {20.0 * math.log10(abs(matrix[sp_index, 0, 0])):.4f}",
            f"{name}.s21_db = {20.0 * math.log10(abs(matrix[sp_index, 1, 0])):.4f}",
            f"{name}.worst_residual_db = {fit['worst_db']:.3g}"]


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def display_path(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def arguments(argv):
    parser = argparse.ArgumentParser(description="Touchstone files of BIELNA with noise parameters")
    parser.add_argument("--mode", choices=MODES, action="append", help="gain mode, repeatable")
    parser.add_argument("--corner", action="append", help="corner of the limits file, repeatable")
    parser.add_argument("--out", type=Path, default=OUT, help="folder for the files")
    parser.add_argument("--schematic", action="store_true", help="hand-written core instead of the extracted one")
    parser.add_argument("--workers", type=int, default=WORKERS, choices=(1, 2))
    return parser.parse_args(argv)


def main(argv=None):
    args = arguments(argv)
    modes = args.mode or list(MODES)
    names = args.corner or list(CORNERS)
    extracted = not args.schematic
    started = time.monotonic()
    try:
        known = {corner["name"]: corner for corner in spice.corners()}
        missing = [name for name in names if name not in known]
        if missing:
            raise TouchstoneError(f"no corner {', '.join(missing)} in the limits file")
        netlist_text = amplifier.netlist(extracted=extracted)
        options = freq_plots.options_line()
        cases = [(mode, known[name]) for mode in modes for name in names]
        jobs = []
        for mode, corner in cases:
            name = case_name(mode, corner["name"])
            for path in file_paths(args.out, name):
                path.unlink(missing_ok=True)
            jobs += case_jobs(mode, corner, netlist_text, options, args.out / "runs" / name)
        with ThreadPoolExecutor(max_workers=args.workers) as pool:
            results = list(pool.map(lambda job: job(), jobs))

        # Every fit must succeed before any file is written
        per_case = len(SOURCES_MS) + 1
        networks = []
        legacy_comments = []
        lines = []
        for position, (mode, corner) in enumerate(cases):
            block = results[position * per_case:(position + 1) * per_case]
            frequencies, matrix = block[0]
            name = case_name(mode, corner["name"])
            network, fit = build_network(name, frequencies, matrix, np.array(block[1:]),
                                         file_comments(mode, corner, extracted))
            networks.append(network)
            legacy_comments.append(file_comments(mode, corner, extracted, legacy=True))
            lines += summary(name, frequencies, matrix, fit)
        for network, comments in zip(networks, legacy_comments):
            full, legacy = write_network(network, args.out, comments)
            lines.append(f"{network.name}.file = {display_path(full)}")
            lines.append(f"{network.name}.legacy_file = {display_path(legacy)}")
    except (OSError, subprocess.SubprocessError, spice.SimulationError, noise_report.NoiseFileError,
            freq_plots.FreqPlotError, two_tone.TwoToneError, TouchstoneError) as error:
        print(f"touchstone: {str(error).replace(str(ROOT) + '/', '')}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print(f"total_seconds = {time.monotonic() - started:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
