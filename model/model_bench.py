#!/usr/bin/env python3
# =============================================================================
# model_bench.py  model noise figure and IIP3 at one corner
# =============================================================================
"""Runs the block decks of the model at the corner of $SIGNOFF_HEADER, builds
the cascade and compares it with a .noise run of the whole amplifier.

Figures are printed as "name = value" lines. Any failed run, missing file or
fit that is not a noisy two-port ends the script non-zero."""

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "scripts"))

import bielna_model as model
import noise_report
import two_tone

HERTZ = 915e6
TOP = ROOT / "ip" / "bielna.spice"
BOARD = ROOT / "tb" / "board.spice"
NOISE_BENCH = ROOT / "tb" / "noise.spice"
PAD_CELL = "build/extracted/bielna_esd_rs0.spice"
CELLS = ("bielna_core", "bielna_bias", "bielna_load", "bielna_esd")

# Source impedances of the fits, ohm
INPUT_SOURCES   = [complex(r, x) for r in (25.0, 60.0, 150.0) for x in (30.0, 120.0)]
CASCODE_SOURCES = [complex(r, x) for r in (100.0, 400.0, 1600.0) for x in (-200.0, -600.0)]

# Tone drive of the input devices and cascode. They are quasi-static at
# these frequencies, so tones 20 MHz apart give the coefficients in a 50 ns
# window. The series and swing runs drive each terminal at its swing in the
# amplifier at SERIES_DBM per tone, the centre of the two-tone records'
# levels.
TONES_HZ     = (914e6, 916e6)
DRIVE_HZ     = (900e6, 920e6)
DRIVE_PEAK   = 0.01
SERIES_DBM   = -40.0
SLOPE_DB     = 6.0
SETTLE_S     = 20e-9
WINDOW_S     = 50e-9
SOLVER       = "option reltol=1e-5 trtol=700 vntol=1e-9 abstol=1e-14"

# Wires and parts of the top level, by block
SOURCE_PARTS  = ("XLS", "RWS", "CWS")
CASCODE_PARTS = ("CWM", "CWB", "CWC")
OUTPUT_PARTS  = ("RWO", "CWO", "XLOAD", "XLC")

# Core nets by block
CORE_PORTS    = {"g", "s", "d", "mid", "vcas", "vgb", "vgc", "iref", "vdd", "vss"}
GATE_OWNERS   = {"g": "input", "vcas": "cascode", "vgb": "cascode", "vgc": "cascode", "iref": "mirror"}
CASCODE_NETS  = {"d", "vcas", "vgb", "vgc", "vdd"}
SHARED_NETS   = {"mid", "vss"}


class BenchError(RuntimeError):
    pass


# =============================================================================
# Netlists
# =============================================================================

def subckt(text, name):
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s+([^\n]*)\n(.*?)^\.ends", text)
    if not match:
        raise BenchError(f"no subcircuit {name}")
    return match.group(1).split(), re.sub(r"\n\+", " ", match.group(2)).splitlines()


def positional(fields):
    return [field for field in fields if "=" not in field]


def nodes_of(fields):
    """Node fields of an element line: two for R, C and L, all for X."""
    if fields[0][0].lower() == "x":
        return positional(fields)[1:-1]
    return fields[1:3]


def renamed(line, nets):
    """Element line with its nodes renamed; nets maps old to new names."""
    fields = line.split()
    count = len(nodes_of(fields))
    lookup = {key.lower(): value for key, value in nets.items()}
    for index in range(1, count + 1):
        fields[index] = lookup.get(fields[index].lower(), fields[index])
    return " ".join(fields)


def top_parts(names, nets):
    """Lines of the top level's own parts, their nodes renamed."""
    _, body = subckt(TOP.read_text(), "bielna")
    lines = {line.split()[0].upper(): line for line in body if line.strip() and not line.startswith("*")}
    missing = [name for name in names if name not in lines]
    if missing:
        raise BenchError(f"{TOP.name} has no {', '.join(missing)}")
    return "\n".join(renamed(lines[name], nets) for name in names)


def split_core(netlist_text):
    """The core's devices and capacitors as input stage, cascode and mirror.

    Devices go by the net on their gate, so the cascode holds M2A, M2B and
    the M2C that is off in high gain but loads MID. A capacitor goes to the
    cascode when it touches D, VDD or a cascode gate, else to the input
    stage. One from those nets to the input side bridges the two blocks and
    is left out and summed."""
    ports, body = subckt(netlist_text, "bielna_core")
    if {name.lower() for name in ports} != CORE_PORTS or len(ports) != len(CORE_PORTS):
        raise BenchError(f"bielna_core has ports {' '.join(ports)}")
    blocks = {"input": [], "cascode": [], "mirror": []}
    bridging = 0.0
    for line in body:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        kind = fields[0][0].lower()
        if kind in "xm" and "fet" in line.lower():
            gate = fields[2].lower()
            owner = GATE_OWNERS.get(gate)
            if owner is None:
                raise BenchError(f"core device {fields[0]} has its gate on {fields[2]}")
            blocks[owner].append(line)
        elif kind == "c":
            nets = {fields[1].lower(), fields[2].lower()}
            if nets & CASCODE_NETS:
                if nets - CASCODE_NETS - SHARED_NETS:
                    bridging += float(fields[3])
                    continue
                blocks["cascode"].append(line)
            else:
                blocks["input"].append(line)
        elif kind == "r":
            blocks["input"].append(line)
        else:
            raise BenchError(f"core line not placed: {line}")
    for name, lines in blocks.items():
        if not any(line.split()[0][0].lower() in "xm" for line in lines):
            raise BenchError(f"the core has no {name} device")
    text = "\n".join([
        ".subckt bielna_input G S MID IREF VSS", *blocks["input"], ".ends bielna_input",
        ".subckt bielna_cascode MID D VCAS VGB VGC VDD VSS", *blocks["cascode"], ".ends bielna_cascode",
        ".subckt bielna_mirror IREF S VSS", *blocks["mirror"], ".ends bielna_mirror"])
    return text, bridging


def bench_circuit(measure=False):
    """Sources, amplifier and mixer load of the noise bench, without its
    cells and relative paths, and with its measurement if asked."""
    lines = []
    inside_control = False
    for line in NOISE_BENCH.read_text().splitlines()[1:]:
        lowered = line.strip().lower()
        if lowered.startswith(".control"):
            inside_control = True
        if inside_control:
            inside_control = not lowered.startswith(".endc")
            continue
        if lowered.startswith(".end"):
            continue
        if lowered.startswith(".include"):
            target = line.split()[1]
            if any(target.endswith(f"/{cell}.spice") for cell in CELLS):
                continue
            if "noise_measure" in target and not measure:
                continue
            line = f".include {(NOISE_BENCH.parent / target).resolve()}"
        lines.append(line)
    return "\n".join(lines)


# =============================================================================
# Runs
# =============================================================================

class Corner:
    """Run folder, model header, included files and own cells of one corner."""

    def __init__(self, folder, header, includes, cells=""):
        self.folder = Path(folder)
        self.header = header
        self.includes = list(includes)
        self.cells = cells
        self.seconds = {}

    def deck(self, body, control, includes=None):
        includes = self.includes if includes is None else includes
        return "\n".join([self.header, *[f".include {path}" for path in includes], self.cells,
                          body, ".control", "set num_threads=1", "set numdgt=10", control,
                          ".endc", ".end", ""])

    def run(self, name, deck):
        path = self.folder / f"{name}.spice"
        path.write_text(deck)
        start = time.monotonic()
        result = subprocess.run(["ngspice", "-D", "ngbehavior=hsa", "-D", "ng_nomodcheck", "-b", path.name],
                                cwd=self.folder, capture_output=True, text=True, timeout=1200)
        self.seconds[name] = time.monotonic() - start
        log = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(log)
        if result.returncode != 0 or re.search(r"(?m)^Error", log) or "singular matrix" in log:
            raise BenchError(f"ngspice failed on {name}, see {name}.log")
        return log

    def values(self, name, needed=()):
        return read_file(self.folder / name, needed)


def read_file(path, needed=()):
    """name = value lines of a file that a deck printed; each must read."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no file {path.name}")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = noise_report.LINE.match(line)
        if not match:
            raise BenchError(f"{path.name}:{number}: cannot read '{line.strip()}'")
        values[match.group(1)] = float(match.group(2))
    missing = [name for name in needed if name not in values]
    if missing:
        raise BenchError(f"{path.name}: no {', '.join(missing)}")
    return values


def complex_of(values, name):
    return complex(values[f"{name}_re"], values[f"{name}_im"])


def print_complex(names, path, append=True):
    """Control lines that print each complex vector as _re and _im."""
    lines = []
    for name in names:
        lines += [f"let {name}_re = real({name})", f"let {name}_im = imag({name})"]
    arrow = ">>" if append else ">"
    listing = " ".join(f"{name}_re {name}_im" for name in names)
    lines.append(f"print {listing} {arrow} {path}")
    return "\n".join(lines)


# -----------------------------------------------------------------------------
# Whole amplifier
# -----------------------------------------------------------------------------

# operating point; the noise bench's own measurement writes noise_vectors.txt
WHOLE_CONTROL = """
op
let v_g = v(xdut.g)
let v_s = v(xdut.s)
let v_mid = v(xdut.mid)
let v_d = v(xdut.d)
let v_vcas = v(xdut.vcas)
let v_iref = v(iref)
let v_vdd = v(vdd)
print v_g v_s v_mid v_d v_vcas v_iref v_vdd > op.txt
"""


def whole(corner, netlist):
    corner.run("whole", corner.deck(bench_circuit(measure=True), WHOLE_CONTROL))
    bias = corner.values("op.txt")
    noise = noise_report.read_vectors(corner.folder / "noise_vectors.txt")
    factor, gain, source_term = noise_report.noise_figure(noise)
    groups = noise_report.group_shares(noise, source_term, core=noise_report.core_devices(netlist),
                                       bias=noise_report.bias_devices(netlist))
    return bias, factor, gain, groups


# -----------------------------------------------------------------------------
# One-ports: gate parts, bias shunt and output node
# -----------------------------------------------------------------------------

PARTS_BODY = """
* gate series parts, pad, R_g and output node, each driven at its own node
XGATE PIN 0 board_input
IPIN 0 PIN dc 0 ac 1
{pad}
IPAD 0 PPAD dc 0 ac 1
VESDR PESD 0 dc {{vdd}}

* DC returns of the capacitive nodes, 1 H is 5.7 Gohm at 915 MHz. The pad
* sits at the gate's operating point, which sets its diodes' capacitance.
LPIN PIN 0 1
LPAD PPAD PBIAS 1
VPAD PBIAS 0 dc {v_pad}
{rg}
IRG 0 PRG dc 0 ac 1
{output}
XMIX OUT OVDD 0 board_mixer
XSUP OVB OVDD board_supply
VOUT OVB 0 dc {{vdd}}
IOUT 0 OD dc 0 ac 1
"""

PARTS_CONTROL = """
ac lin 1 915e6 915e6
let z_gate = v(pin)
let z_pad = v(ppad)
let z_rg = v(prg)
let z_output = v(od)
{listing}
"""

BIAS_BODY = """
* bias shunt at the gate, with the mirror's source on VSS
VDD VDD 0 dc {{vdd}}
IREF VDD IREF dc 100u
XBIAS G VCAS VGB VGC MID IREF EN GAIN_LOW VDD 0 bielna_bias
XMODES EN GAIN_LOW board_modes
VMID MID 0 dc {v_mid}
XMIRROR IREF 0 0 bielna_mirror
ITEST 0 G dc 0 ac 1
"""

BIAS_CONTROL = """
ac lin 1 915e6 915e6
let z_bias = v(g)
{listing}
noise v(g) ITEST lin 1 915e6 915e6 1
print all > bias_noise.txt
"""


def one_ports(corner, bias):
    pad = top_parts(["CPAD", "XESD"], {"RFIN": "PPAD", "VSS": "0", "VESD": "PESD"})
    rg = top_parts(["RG"], {"RFIN": "PRG", "G": "0"})
    output = top_parts(OUTPUT_PARTS, {"D": "OD", "RFOUT": "OUT", "VDD": "OVDD", "VSS": "0"})
    body = PARTS_BODY.format(pad=pad, rg=rg, output=output, v_pad=bias["v_g"])
    names = ["z_gate", "z_pad", "z_rg", "z_output"]
    control = PARTS_CONTROL.format(listing=print_complex(names, "parts.txt", append=False))
    corner.run("parts", corner.deck(body, control))
    values = corner.values("parts.txt")
    impedances = {name: complex_of(values, name) for name in names}

    control = BIAS_CONTROL.format(listing=print_complex(["z_bias"], "bias_z.txt", append=False))
    corner.run("bias", corner.deck(BIAS_BODY.format(v_mid=bias["v_mid"]), control))
    noise = corner.values("bias_noise.txt", ["onoise_spectrum"])
    impedances["z_bias"] = complex_of(corner.values("bias_z.txt"), "z_bias")
    bias_current_noise = noise["onoise_spectrum"] ** 2 / abs(impedances["z_bias"]) ** 2
    return impedances, bias_current_noise


# -----------------------------------------------------------------------------
# Two-ports: input stage and cascode
# -----------------------------------------------------------------------------

INPUT_BLOCK = """
XIN G S MID IREF 0 bielna_input
VIREF IREF 0 dc {v_iref}
{source}
"""

# The bias cell sets VCAS and the switched gates in the mode that
# board_modes selects. Its MID port is the cascode's own, so an off gate
# follows MID as it does in the amplifier.
CASCODE_BLOCK = """
XCAS MID D VCAS VGB VGC VDD 0 bielna_cascode
{wires}
VDD VDD 0 dc {v_vdd}
VIREF IREF 0 dc {v_iref}
XBIAS GX VCAS VGB VGC MID IREF EN GAIN_LOW VDD 0 bielna_bias
XMODES EN GAIN_LOW board_modes
"""

PORTS = """
VP1 {first} 0 dc {first_dc} ac 1
VP2 {second} 0 dc {second_dc} ac 0
"""

PORTS_CONTROL = """
ac lin 1 915e6 915e6
let y11 = -i(vp1)
let y21 = -i(vp2)
{first_listing}
alter @vp1[acmag] = 0
alter @vp2[acmag] = 1
ac lin 1 915e6 915e6
let y12 = -i(vp1)
let y22 = -i(vp2)
{second_listing}
"""

# Ideal bias tees: the DC of each port comes through 1 H, and the source's
# series capacitor, 1 F where it is not part of the source, blocks it
FIXTURE = """
LF1 {first} F1 1
VF1 F1 0 dc {first_dc}
LF2 {second} F2 1
VF2 F2 0 dc {second_dc}
VEMF EMF 0 dc 0 ac 1
RSRC EMF SRCA 50 noisy=0
LSRC SRCA SRCB 1e-15
CSRC SRCB {first} 1
CLOAD {second} LOAD 1
RLOAD LOAD 0 {load_ohm} noisy=0
"""

SOURCE_POINT = """
alter rsrc = {resistance:.6e}
alter lsrc = {inductance:.6e}
alter csrc = {capacitance:.6e}
ac lin 1 915e6 915e6
let gain_re = real(v({second}))
let gain_im = imag(v({second}))
print gain_re gain_im > {file}
noise v({second}) VEMF lin 1 915e6 915e6 1
print all >> {file}
"""


def source_elements(impedance):
    """Series R, L and C of one source impedance at 915 MHz."""
    omega = 2.0 * math.pi * HERTZ
    inductance = impedance.imag / omega if impedance.imag > 0 else 1e-15
    capacitance = -1.0 / (omega * impedance.imag) if impedance.imag < 0 else 1.0
    return impedance.real, inductance, capacitance


def two_port(corner, name, block, first, second, bias, sources, load_ohm):
    """Y matrix and fitted noise parameters of one block."""
    first_dc, second_dc = bias[first], bias[second]
    ports = PORTS.format(first=first, second=second, first_dc=first_dc, second_dc=second_dc)
    control = PORTS_CONTROL.format(first_listing=print_complex(["y11", "y21"], f"{name}_y.txt", False),
                                   second_listing=print_complex(["y12", "y22"], f"{name}_y.txt"))
    corner.run(f"{name}_ports", corner.deck(block + ports, control))
    values = corner.values(f"{name}_y.txt")
    y = np.array([[complex_of(values, "y11"), complex_of(values, "y12")],
                  [complex_of(values, "y21"), complex_of(values, "y22")]])

    fixture = FIXTURE.format(first=first, second=second, first_dc=first_dc, second_dc=second_dc,
                             load_ohm=load_ohm)
    points = []
    for index, impedance in enumerate(sources, 1):
        resistance, inductance, capacitance = source_elements(impedance)
        points.append(SOURCE_POINT.format(resistance=resistance, inductance=inductance,
                                          capacitance=capacitance, second=second,
                                          file=f"{name}_noise_{index}.txt"))
    corner.run(f"{name}_noise", corner.deck(block + fixture, "\n".join(points)))
    files = [corner.folder / f"{name}_noise_{index}.txt" for index in range(1, len(sources) + 1)]
    return y, fit_from_files(files, sources)


def fit_from_files(files, sources, reference_k=model.T0):
    """Noise factor at each source impedance from its noise file, and the fit."""
    if len(files) != len(sources):
        raise BenchError(f"{len(files)} noise files for {len(sources)} source impedances")
    factors = []
    for path, impedance in zip(files, sources):
        values = read_file(path, ["onoise_spectrum", "gain_re", "gain_im"])
        gain = complex(values["gain_re"], values["gain_im"])
        factors.append(model.noise_factor(values["onoise_spectrum"] ** 2, gain, impedance.real, reference_k))
    admittances = [1.0 / impedance for impedance in sources]
    return model.fit_noise_parameters(admittances, factors)


# -----------------------------------------------------------------------------
# Tone runs of the input devices and cascode
# -----------------------------------------------------------------------------

# The input devices and the cascode with G, S and D held by sources at the
# operating point, so that each current read is a Norton current and no
# network but the cascode gates settles. Each source carries up to two tones.
TONE_BLOCK = """
XIN G S MID IREF 0 bielna_input
{cascode}
VG G GT dc {v_g} {gate_first}
VG2 GT 0 dc 0 {gate_second}
VS S ST dc {v_s} {source_first}
VS2 ST 0 dc 0 {source_second}
VD D DT dc {v_d} {drain_first}
VD2 DT 0 dc 0 {drain_second}
"""

# currents into the devices at G, S and D
TONE_CONTROL = """
{solver}
save i(vg) i(vs) i(vd)
tran {step:.10e} {stop:.10e} {start:.10e} {step:.10e}
let gate = -i(vg)
let source = -i(vs)
let drain = -i(vd)
wrdata {name}_gate.txt gate
wrdata {name}_source.txt source
wrdata {name}_drain.txt drain
"""

TERMINALS = ("gate", "source", "drain")


def phasors(times, values, frequencies):
    """Two-sided amplitude of each component on the absolute time axis, by
    single-bin DFTs over whole periods, mean removed."""
    signal = np.asarray(values) - np.mean(values)
    phase = 2.0 * np.pi * np.outer(np.asarray(frequencies, dtype=float), times)
    return (np.exp(-1j * phase) @ signal) / len(signal)


def in_phase(times, values, frequencies):
    """Amplitude of each component against sin(w t)."""
    return (2j * phasors(times, values, frequencies)).real


def sine_source(dc, tone):
    """Transient source text for one tone given as (hertz, peak) or as
    (hertz, cosine phasor), or none."""
    if tone is None:
        return ""
    hertz, amplitude = tone
    degrees = math.degrees(np.angle(amplitude)) + 90.0 if isinstance(amplitude, complex) else 0.0
    return f"sin({dc} {abs(amplitude):.6e} {hertz:.6e} 0 0 {degrees:.6f})"


def tone_waves(corner, bias, cascode, name, drives):
    """Currents into G, S and D over the window; drives maps G, S and D to
    a list of up to two tones for sine_source, and a missing node is held."""
    low, high = DRIVE_HZ
    step = two_tone.step_for(high, WINDOW_S)
    texts = {}
    for node in ("G", "S", "D"):
        tones = list(drives.get(node, [])) + [None, None]
        texts[f"{node.lower()}_first"] = sine_source(f"{bias[node]:.10e}", tones[0])
        texts[f"{node.lower()}_second"] = sine_source("0", tones[1])
    block = TONE_BLOCK.format(cascode=cascode, v_g=bias["G"], v_s=bias["S"], v_d=bias["D"],
                              gate_first=texts["g_first"], gate_second=texts["g_second"],
                              source_first=texts["s_first"], source_second=texts["s_second"],
                              drain_first=texts["d_first"], drain_second=texts["d_second"])
    control = TONE_CONTROL.format(solver=SOLVER, step=step, stop=SETTLE_S + WINDOW_S + 2.0 * step,
                                  start=SETTLE_S, name=name)
    corner.run(name, corner.deck(block, control))
    waves = {}
    try:
        for terminal in TERMINALS:
            times, values = two_tone.read_wave(corner.folder / f"{name}_{terminal}.txt")
            waves[terminal] = two_tone.window_samples(times, values, WINDOW_S, high - low)
    except two_tone.TwoToneError as error:
        raise BenchError(str(error))
    return waves


def check_bins(frequencies):
    for hertz in frequencies:
        if abs(hertz * WINDOW_S - round(hertz * WINDOW_S)) > 1e-6:
            raise BenchError(f"{hertz:.6g} Hz is not on a bin of the {WINDOW_S:.3g} s window")


def tone_run(corner, bias, cascode, name, node, peak):
    """Power series of the current into D, held, in the voltage of G or S."""
    low, high = DRIVE_HZ
    spacing = high - low
    check_bins((low, high, 2 * low - high))
    waves = tone_waves(corner, bias, cascode, name, {node: [(low, peak), (high, peak)]})
    times, values = waves["drain"]
    fundamental, intermod = in_phase(times, values, [low, 2 * low - high])
    # the difference tone is a cosine, so its in-phase part is taken a quarter period on
    difference = in_phase(times + 0.25 / spacing, values, [spacing])[0]
    return model.power_series(fundamental, difference, intermod, peak)


def coefficients(corner, bias, cascode):
    """Power series in u = v_G - n v_S with D held, the slope factor n and
    the misfit of u.

    The gate runs give the series and the source run n = -b1 / a1. The
    misfit is how far the source run's b2 and b3 are from n^2 a2 and
    -n^3 a3. Only the cubic and loop figures take u."""
    gate = tone_run(corner, bias, cascode, "tone_gate", "G", DRIVE_PEAK)
    source = tone_run(corner, bias, cascode, "tone_source", "S", DRIVE_PEAK)
    n = -source[0] / gate[0]
    misfit = max(abs(source[1] / (n ** 2 * gate[1]) - 1.0), abs(-source[2] / (n ** 3 * gate[2]) - 1.0))
    if not 1.0 < n < 2.0:
        raise model.ModelError(f"the source run gives a slope factor n of {n:.3f}")
    return gate, n, misfit


def series_runs(corner, bias, cascode, swings):
    """Second-order series of the currents into G, S and D in the three
    voltages, from runs that drive each terminal alone by two tones and
    each pair by one tone on each. swings holds each terminal's peak at
    SERIES_DBM per tone in the amplifier."""
    low, high = DRIVE_HZ
    peaks = {node: (abs(pair[0]) + abs(pair[1])) / 2.0 for node, pair in swings.items()}
    plans = {f"series_{node.lower()}": {node: [(low, peaks[node]), (high, peaks[node])]} for node in "GSD"}
    for pair in ("GS", "GD", "SD"):
        plans[f"series_{pair.lower()}"] = {pair[0]: [(low, peaks[pair[0]])], pair[1]: [(high, peaks[pair[1]])]}

    runs = {terminal: [] for terminal in TERMINALS}
    for name, drives in plans.items():
        voltages = [model.add(*[model.sine(hertz, peak) for hertz, peak in drives.get(node, [])])
                    for node in "GSD"]
        bins = model.product_bins(voltages)
        check_bins(bins)
        waves = tone_waves(corner, bias, cascode, name, drives)
        for terminal in TERMINALS:
            times, values = waves[terminal]
            runs[terminal].append((voltages, dict(zip(bins, phasors(times, values, bins)))))
    series, residuals = {}, {}
    for terminal in TERMINALS:
        series[terminal], residuals[terminal] = model.fit_terms(runs[terminal], low)
    return series, residuals


def swing_run(corner, bias, cascode, name, swings, scale=1.0):
    """Third-order currents into G, S and D with every terminal at its
    swing in the amplifier times scale, at the products of the amplifier's
    tones.

    The drive tones stand in for the amplifier's, so each product keeps the
    phase that the swings give it."""
    low, high = DRIVE_HZ
    drives = {node: [(low, complex(scale * pair[0])), (high, complex(scale * pair[1]))]
              for node, pair in swings.items()}
    check_bins((2 * low - high, 2 * high - low))
    waves = tone_waves(corner, bias, cascode, name, drives)
    tone_low, tone_high = (int(round(hertz)) for hertz in TONES_HZ)
    direct = {}
    for terminal in TERMINALS:
        times, values = waves[terminal]
        found = phasors(times, values, [2 * low - high, 2 * high - low])
        direct[terminal] = {2 * tone_low - tone_high: found[0], 2 * tone_high - tone_low: found[1]}
    return direct


# -----------------------------------------------------------------------------
# Linear responses of the amplifier
# -----------------------------------------------------------------------------

# The drawn core rebuilt from its three blocks, with test currents drawn
# from G, S and D and returned to VSS
LOOP_CORE = """
.subckt bielna_core G S D MID VCAS VGB VGC IREF VDD VSS
XIN G S MID IREF VSS bielna_input
XCAS MID D VCAS VGB VGC VDD VSS bielna_cascode
XMIRROR IREF S VSS bielna_mirror
IGATE G VSS dc 0 ac {gate}
ISOURCE S VSS dc 0 ac {source}
IDRAIN D VSS dc 0 ac {drain}
.ends bielna_core
"""

LOOP_POINT = """
ac lin 1 {hertz:.6e} {hertz:.6e}
let {name}_g = v(xdut.g)
let {name}_s = v(xdut.s)
let {name}_d = v(xdut.d)
let {name}_out = v(rfout)
{listing}
"""

LOOP_NODES = ("g", "s", "d", "out")


def loop(corner, netlist_text):
    """Voltages at G, S, D and the output per volt of EMF at the tones, and
    per ampere drawn from G, S or D at the second- and third-order products."""
    drawn = re.sub(r"(?im)^(\.subckt\s+bielna_core)\b", r"\1_drawn", netlist_text)
    drawn = re.sub(r"(?im)^(\.ends\s+bielna_core)\b", r"\1_drawn", drawn)
    (corner.folder / "loop_cells.spice").write_text(drawn)
    low, high = (int(round(hertz)) for hertz in TONES_HZ)
    products = [high - low, 2 * low, low + high, 2 * high, 2 * low - high, 2 * high - low]
    drives = {"emf": [low, high], **{terminal: products for terminal in TERMINALS}}
    found = {}
    for drive, frequencies in drives.items():
        circuit = bench_circuit()
        if drive != "emf":
            circuit, count = re.subn(r"(?m)^(VEMF\s+\S+\s+\S+.*)\bac\s+1\b", r"\1ac 0", circuit)
            if count != 1:
                raise BenchError("the noise bench has no single VEMF with ac 1")
        names = [f"{drive}_{hertz}" for hertz in frequencies]
        control = "\n".join(LOOP_POINT.format(hertz=hertz, name=name, listing=print_complex(
                                [f"{name}_{node}" for node in LOOP_NODES], f"loop_{drive}.txt", index > 0))
                            for index, (name, hertz) in enumerate(zip(names, frequencies)))
        body = LOOP_CORE.format(**{terminal: int(drive == terminal) for terminal in TERMINALS}) + circuit
        corner.run(f"loop_{drive}", corner.deck(body, control, [corner.folder / "loop_cells.spice", TOP, BOARD]))
        values = corner.values(f"loop_{drive}.txt")
        found[drive] = {hertz: {node: complex_of(values, f"{name}_{node}") for node in LOOP_NODES}
                        for name, hertz in zip(names, frequencies)}
    return found


def responses(loops):
    """Voltages per volt of EMF at the tones and per ampere drawn from each
    terminal at the products, as bielna_model.intermodulation takes them."""
    def read(point):
        return {"g": point["g"], "s": point["s"], "d": point["d"], "out": point["out"]}

    def at(hertz):
        if hertz in loops["emf"]:
            return read(loops["emf"][hertz])
        if hertz not in loops["drain"]:
            raise BenchError(f"no linear response at {hertz} Hz")
        return {terminal: read(loops[terminal][hertz]) for terminal in TERMINALS}
    return at


def swings(loops):
    """Cosine phasors of each terminal's swing at the two tones, at
    SERIES_DBM per tone."""
    emf = two_tone.emf_peak(SERIES_DBM)
    low, high = (int(round(hertz)) for hertz in TONES_HZ)
    return {node: (emf * loops["emf"][low][node.lower()], emf * loops["emf"][high][node.lower()])
            for node in "GSD"}


def intercept(gate_series, n, loops, series, direct, higher):
    """Model IIP3 per tone.

    The sign-off figure is the Volterra series of the currents into G, S
    and D, through the amplifier's linear responses. The cubic figure takes
    g1 and g3 in u = v_G - n v_S with D held, and the loop figure adds the
    second-order return of the drain current from D to S."""
    g1, g2, g3 = gate_series
    low, high = (int(round(hertz)) for hertz in TONES_HZ)

    def control(point):
        return point["g"] - n * point["s"]

    # u per ampere from D to S beside the channel, which the loop formula takes as positive
    feedback = {hertz: control(loops["source"][hertz]) - control(loops["drain"][hertz]) for hertz in loops["drain"]}
    lower = model.output_cubic(g1, g2, g3, feedback[high - low].conjugate(), feedback[2 * low],
                               feedback[2 * low - high])
    upper = model.output_cubic(g1, g2, g3, feedback[high - low], feedback[2 * high],
                               feedback[2 * high - low])
    swing = math.sqrt(abs(control(loops["emf"][low])) * abs(control(loops["emf"][high])))
    emf = two_tone.emf_peak(SERIES_DBM)
    volterra = model.volterra_iip3_dbm(series, direct, responses(loops), TONES_HZ, emf)
    above = model.volterra_iip3_dbm(series, higher, responses(loops), TONES_HZ,
                                    two_tone.emf_peak(SERIES_DBM + SLOPE_DB))
    return {"volterra": volterra, "slope": 3.0 - 2.0 * (above - volterra) / SLOPE_DB,
            "cubic": model.iip3_dbm(g1, g3, swing),
            "loop": model.iip3_dbm(g1, (abs(lower) + abs(upper)) / 2.0, swing),
            "swing": swing, "feedback": feedback}


# =============================================================================
# Model at one corner
# =============================================================================

def with_pad_cell(netlist, folder):
    """The cells with the pad diode cell, which signoff leaves out of a
    command's netlist when the project extracts it; the benches' copy of
    Magic's netlist with rs_int=0 is added then."""
    text = netlist.read_text()
    if re.search(r"(?im)^\.subckt\s+bielna_esd\b", text):
        return netlist
    pad_cell = ROOT / PAD_CELL
    if not pad_cell.is_file():
        raise BenchError(f"{PAD_CELL} is missing, run make layout")
    combined = folder / "cells_with_pad.spice"
    combined.write_text(text + "\n" + pad_cell.read_text())
    return combined


def run_corner(folder, header, netlist, celsius):
    started = time.monotonic()
    kelvin = celsius + 273.15
    netlist = with_pad_cell(Path(netlist), Path(folder))
    cells, bridging = split_core(netlist.read_text())
    corner = Corner(folder, Path(header).read_text(), [netlist, TOP, BOARD], cells)

    bias, whole_factor, whole_gain, groups = whole(corner, netlist)
    nodes = {"G": bias["v_g"], "MID": bias["v_mid"], "D": bias["v_d"]}
    impedances, bias_noise = one_ports(corner, bias)

    source_parts = top_parts(SOURCE_PARTS, {"VSS": "0"})
    input_block = INPUT_BLOCK.format(v_iref=bias["v_iref"], source=source_parts)
    input_y, input_fit = two_port(corner, "input", input_block, "G", "MID", nodes, INPUT_SOURCES, 50.0)
    cascode_block = CASCODE_BLOCK.format(v_vdd=bias["v_vdd"], v_iref=bias["v_iref"],
                                         wires=top_parts(CASCODE_PARTS, {"VSS": "0"}))
    cascode_y, cascode_fit = two_port(corner, "cascode", cascode_block, "MID", "D", nodes,
                                      CASCODE_SOURCES, 1000.0)

    blocks = {
        "gate_coil": model.series(impedances["z_gate"], HERTZ, kelvin),
        "pad":       model.thermal_shunt(1.0 / impedances["z_pad"], HERTZ, kelvin),
        "rg":        model.series(impedances["z_rg"], HERTZ, kelvin),
        "rb_mirror": model.shunt(1.0 / impedances["z_bias"], HERTZ, bias_noise),
        "input":     model.active(input_y, HERTZ, input_fit.parameters),
        "cascode":   model.active(cascode_y, HERTZ, cascode_fit.parameters),
        "output":    model.thermal_shunt(1.0 / impedances["z_output"], HERTZ, kelvin),
    }
    total, terms = model.shares(blocks)
    model_factor = 1.0 + total

    tone_bias = {"G": bias["v_g"], "S": bias["v_s"], "D": bias["v_d"]}
    gate_series, n, misfit = coefficients(corner, tone_bias, cascode_block)
    loops = loop(corner, netlist.read_text())
    terminal_swings = swings(loops)
    series, residuals = series_runs(corner, tone_bias, cascode_block, terminal_swings)
    direct = swing_run(corner, tone_bias, cascode_block, "swing_1", terminal_swings)
    higher = swing_run(corner, tone_bias, cascode_block, "swing_2", terminal_swings, 10.0 ** (SLOPE_DB / 20.0))
    iip3 = intercept(gate_series, n, loops, series, direct, higher)

    return {
        "corner": corner, "bridging": bridging, "bias": bias, "impedances": impedances, "bias_noise": bias_noise,
        "input_fit": input_fit, "cascode_fit": cascode_fit, "terms": terms,
        "model_factor": model_factor, "whole_factor": whole_factor, "whole_gain": whole_gain,
        "groups": groups, "n": n, "misfit": misfit,
        "series": gate_series, "iip3": iip3, "swings": terminal_swings,
        "volterra": series, "residuals": residuals,
        "seconds": time.monotonic() - started,
    }


def fit_line(name, fit, count):
    parameters = fit.parameters
    return (f"{name} fit over {count} sources: NFmin {parameters.nfmin_db:.3f} dB, "
            f"Rn {parameters.rn:.3f} ohm, Yopt {parameters.yopt.real * 1e3:.3f} "
            f"{parameters.yopt.imag * 1e3:+.3f}j mS, rms residual {fit.residual:.2e} in F")


def report(result):
    lines = [fit_line("input stage", result["input_fit"], len(INPUT_SOURCES)),
             fit_line("cascode", result["cascode_fit"], len(CASCODE_SOURCES))]
    model_nf = model.db10(result["model_factor"])
    whole_nf = model.db10(result["whole_factor"])
    lines.append(f"bridging core capacitance left out: {result['bridging'] * 1e15:.3f} fF")
    lines.append("series of the currents into G, S and D, conductive (mA/V^k) and charge (fC/V^k) parts:")
    for terminal in TERMINALS:
        for band, terms in result["volterra"][terminal].items():
            listing = ", ".join(f"{model.term_name(term)} {conductive * 1e3:.4g} {charge * 1e15:.4g}"
                                for term, (conductive, charge) in terms.items())
            lines.append(f"  {terminal:<6} {band:<10} {listing}")
    lines.append("contributors to F - 1, model against the transistor run:")
    transistor = result["groups"]
    pairs = {"gate_coil": ["gate_coil"], "pad": [], "rg": ["rg"], "rb_mirror": ["rb_mirror"],
             "input": ["m1", "source_coil", "float_ties"], "cascode": ["m2", "cascode_gate", "mode_switches"],
             "output": ["tank", "supply"]}
    placed = set()
    for name, term in result["terms"].items():
        measured = sum(transistor[group] for group in pairs[name])
        placed.update(pairs[name])
        lines.append(f"  {name:<10} {term:9.5f}  {measured:9.5f}")
    rest = sum(value for group, value in transistor.items() if group not in placed)
    lines.append(f"  {'wires':<10} {'':9}  {rest:9.5f}")
    for name, term in result["terms"].items():
        lines.append(f"model_term_{name} = {term:.5f}")
    feedback = result["iip3"]["feedback"]
    low_hz, high_hz = (int(round(hertz)) for hertz in TONES_HZ)
    lines += [f"model_nf_db = {model_nf:.4f}",
              f"transistor_nf_db = {whole_nf:.4f}",
              f"transistor_gain_db = {20.0 * math.log10(result['whole_gain']):.4f}",
              f"nf_error_db = {abs(model_nf - whole_nf):.4f}",
              f"g1_ms = {result['series'][0] * 1e3:.4f}",
              f"g2_ma_per_v2 = {result['series'][1] * 1e3:.4f}",
              f"g3_ma_per_v3 = {result['series'][2] * 1e3:.4f}",
              f"im3_slope = {result['iip3']['slope']:.3f}",
              f"slope_factor_n = {result['n']:.4f}",
              f"body_misfit = {result['misfit']:.4f}",
              *[f"swing_{node.lower()}_mv = {abs(pair[0]) * 1e3:.4f}" for node, pair in result["swings"].items()],
              *[f"{terminal}_{band}_misfit = {value:.2e}" for terminal in TERMINALS
                for band, value in result["residuals"][terminal].items()],
              f"loop_difference_ohm = {abs(feedback[high_hz - low_hz]):.3f}",
              f"loop_second_ohm = {abs(feedback[2 * low_hz]):.3f}",
              f"loop_product_ohm = {abs(feedback[2 * low_hz - high_hz]):.3f}",
              f"control_per_emf = {result['iip3']['swing']:.4f}",
              f"iip3_cubic_dbm = {result['iip3']['cubic']:.3f}",
              f"iip3_loop_dbm = {result['iip3']['loop']:.3f}",
              f"iip3_dbm = {result['iip3']['volterra']:.3f}",
              f"model_seconds = {result['seconds']:.1f}"]
    runs = ", ".join(f"{name} {seconds:.1f}" for name, seconds in result["corner"].seconds.items())
    lines.append(f"ngspice seconds by deck: {runs}")
    lines.append("iip3_dbm is the third-order Volterra series of the input devices and cascode, taken "
                 "through the amplifier's linear responses at the tones, the second-order products and IM3. "
                 "The second-order series of the currents into G, S and D is fitted to six tone runs, and "
                 "the third-order currents come from one run with G, S and D at their swings in the "
                 f"amplifier at {SERIES_DBM:g} dBm per tone.")
    return lines


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        celsius = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as error:
        print(f"model_bench: {error.args[0]} is not set; run it as a sign-off command bench", file=sys.stderr)
        return 2
    try:
        result = run_corner(folder, header, netlist, celsius)
    except (BenchError, model.ModelError, noise_report.NoiseFileError, OSError, ValueError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(result)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
