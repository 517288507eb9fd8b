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
CELLS = ("bielna_core", "bielna_bias", "bielna_load")

# Source impedances of the fits, ohm
INPUT_SOURCES   = [complex(r, x) for r in (25.0, 60.0, 150.0) for x in (30.0, 120.0)]
CASCODE_SOURCES = [complex(r, x) for r in (100.0, 400.0, 1600.0) for x in (-200.0, -600.0)]

# Two-tone drive of the input devices. The devices are quasi-static at these
# frequencies, so tones 20 MHz apart give the coefficients in a 50 ns window.
TONES_HZ     = (914e6, 916e6)
DRIVE_HZ     = (900e6, 920e6)
DRIVE_PEAKS  = (0.01, 0.02)
SETTLE_S     = 2e-9
WINDOW_S     = 50e-9
SOLVER       = "option reltol=1e-5 trtol=700 vntol=1e-9 abstol=1e-14"
BODY_TOLERANCE = 0.1

# Wires and parts of the top level, by block
SOURCE_PARTS = ("XLS", "RWS", "CWS")
OUTPUT_PARTS = ("RWO", "CWO", "XLOAD")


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

    Devices go by the net on their gate. A capacitor goes to the cascode
    when it touches D or VCAS, else to the input stage. One from D or VCAS to
    the input side bridges the two blocks and is left out and summed."""
    ports, body = subckt(netlist_text, "bielna_core")
    port = {name.lower(): name.lower() for name in ports}
    if set(port) != {"g", "s", "d", "vcas", "iref", "vss"}:
        raise BenchError(f"bielna_core has ports {' '.join(ports)}")
    cascode_nets = {"d", "vcas"}
    shared_nets = {"mid", "vss"}
    blocks = {"input": [], "cascode": [], "mirror": []}
    bridging = 0.0
    for line in body:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        kind = fields[0][0].lower()
        if kind in "xm" and "fet" in line.lower():
            gate = fields[2].lower()
            owner = {"g": "input", "vcas": "cascode", "iref": "mirror"}.get(gate)
            if owner is None:
                raise BenchError(f"core device {fields[0]} has its gate on {fields[2]}")
            blocks[owner].append(line)
        elif kind == "c":
            nets = {fields[1].lower(), fields[2].lower()}
            if nets & cascode_nets:
                if nets - cascode_nets - shared_nets:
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
        ".subckt bielna_cascode MID D VCAS VSS", *blocks["cascode"], ".ends bielna_cascode",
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
let v_mid = v(xdut.xcore.mid)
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
    groups = noise_report.group_shares(noise, source_term, core=noise_report.core_devices(netlist))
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

* DC returns of the capacitive nodes, 1 H is 5.7 Gohm at 915 MHz
LPIN PIN 0 1
LPAD PPAD 0 1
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
VDD VDD 0 dc {vdd}
IREF VDD IREF dc 100u
XBIAS G VCAS IREF VDD 0 bielna_bias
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


def one_ports(corner):
    pad = top_parts(["CPAD"], {"RFIN": "PPAD", "VSS": "0"})
    rg = top_parts(["RG"], {"RFIN": "PRG", "G": "0"})
    output = top_parts(OUTPUT_PARTS, {"D": "OD", "RFOUT": "OUT", "VDD": "OVDD", "VSS": "0"})
    body = PARTS_BODY.format(pad=pad, rg=rg, output=output)
    names = ["z_gate", "z_pad", "z_rg", "z_output"]
    control = PARTS_CONTROL.format(listing=print_complex(names, "parts.txt", append=False))
    corner.run("parts", corner.deck(body, control))
    values = corner.values("parts.txt")
    impedances = {name: complex_of(values, name) for name in names}

    control = BIAS_CONTROL.format(listing=print_complex(["z_bias"], "bias_z.txt", append=False))
    corner.run("bias", corner.deck(BIAS_BODY, control))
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

CASCODE_BLOCK = """
XCAS MID D VCAS 0 bielna_cascode
VDD VDD 0 dc {v_vdd}
VIREF IREF 0 dc {v_iref}
XBIAS GX VCAS IREF VDD 0 bielna_bias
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
# Two-tone runs of the input devices
# -----------------------------------------------------------------------------

# Gate, source and drain held by sources at the operating point, so the
# current into MID is the devices' own and no network settles
TONE_BLOCK = """
XIN G S MID IREF 0 bielna_input
VIREF IREF 0 dc {v_iref}
VM MID 0 dc {v_mid}
{driven} {driven_node} {driven_node}T dc {driven_dc} sin({driven_dc} {peak:.6e} {first_hz:.6e})
{driven}2 {driven_node}T 0 dc 0 sin(0 {peak:.6e} {second_hz:.6e})
{held} {held_node} 0 dc {held_dc}
"""

# drain current, into MID from VM
TONE_CONTROL = """
{solver}
save i(vm)
tran {step:.10e} {stop:.10e} {start:.10e} {step:.10e}
let drain = -i(vm)
wrdata {wave} drain
"""


def in_phase(times, values, frequencies):
    """Amplitude of each component against sin(w t) on the absolute time axis,
    by single-bin DFTs over whole periods."""
    signal = np.asarray(values) - np.mean(values)
    phase = 2.0 * np.pi * np.outer(np.asarray(frequencies, dtype=float), times)
    return (1j * 2.0 * (np.exp(-1j * phase) @ signal) / len(signal)).real


def tone_run(corner, bias, name, node, peak):
    """Power series of the drain current in the voltage of G or S."""
    low, high = DRIVE_HZ
    spacing = high - low
    for hertz in (low, high, 2 * low - high):
        if abs(hertz * WINDOW_S - round(hertz * WINDOW_S)) > 1e-6:
            raise BenchError(f"{hertz:.6g} Hz is not on a bin of the {WINDOW_S:.3g} s window")
    step = two_tone.step_for(high, WINDOW_S)
    driven, held = ("VG", "VS") if node == "G" else ("VS", "VG")
    block = TONE_BLOCK.format(driven=driven, driven_node=node, driven_dc=bias[node], held=held,
                              held_node="S" if node == "G" else "G", held_dc=bias["S" if node == "G" else "G"],
                              peak=peak, first_hz=low, second_hz=high, v_iref=bias["IREF"], v_mid=bias["MID"])
    control = TONE_CONTROL.format(solver=SOLVER, step=step, stop=SETTLE_S + WINDOW_S + 2.0 * step,
                                  start=SETTLE_S, wave=f"{name}.txt")
    corner.run(name, corner.deck(block, control))
    try:
        times, values = two_tone.read_wave(corner.folder / f"{name}.txt")
        times, values = two_tone.window_samples(times, values, WINDOW_S, spacing)
    except two_tone.TwoToneError as error:
        raise BenchError(str(error))
    fundamental, intermod = in_phase(times, values, [low, 2 * low - high])
    # the difference tone is a cosine, so its in-phase part is taken a quarter period on
    difference = in_phase(times + 0.25 / spacing, values, [spacing])[0]
    return model.power_series(fundamental, difference, intermod, peak), abs(intermod)


def coefficients(corner, bias):
    """Power series in u = v_G - n v_S, the slope factor n and the IM3 slope.

    The gate runs give the series, the source run n = -b1 / a1, and the
    source run's b2 and b3 must be n^2 a2 and -n^3 a3 for u to hold."""
    gate, low_im3 = tone_run(corner, bias, "tone_gate_1", "G", DRIVE_PEAKS[0])
    _, high_im3 = tone_run(corner, bias, "tone_gate_2", "G", DRIVE_PEAKS[1])
    source, _ = tone_run(corner, bias, "tone_source", "S", DRIVE_PEAKS[0])
    slope = math.log(high_im3 / low_im3) / math.log(DRIVE_PEAKS[1] / DRIVE_PEAKS[0])
    n = -source[0] / gate[0]
    misfit = max(abs(source[1] / (n ** 2 * gate[1]) - 1.0), abs(-source[2] / (n ** 3 * gate[2]) - 1.0))
    if not 1.0 < n < 2.0 or misfit > BODY_TOLERANCE:
        raise model.ModelError(f"the source run does not follow u = v_G - n v_S (n {n:.3f}, misfit {misfit:.3f})")
    return gate, n, misfit, slope


# -----------------------------------------------------------------------------
# Linear loop around the input devices
# -----------------------------------------------------------------------------

# The drawn core rebuilt from its three blocks, with a test current from
# MID to S beside the channel
LOOP_CORE = """
.subckt bielna_core G S D VCAS IREF VSS
XIN G S MID IREF VSS bielna_input
XCAS MID D VCAS VSS bielna_cascode
XMIRROR IREF S VSS bielna_mirror
IINJ MID S dc 0 ac {injection}
.ends bielna_core
"""

LOOP_POINT = """
ac lin 1 {hertz:.6e} {hertz:.6e}
let {name}_g = v(xdut.g)
let {name}_s = v(xdut.s)
{listing}
"""


def loop(corner, netlist_text):
    """Gate-source voltage per volt of EMF at the tones, and per ampere into
    the channel at the products."""
    drawn = re.sub(r"(?im)^(\.subckt\s+bielna_core)\b", r"\1_drawn", netlist_text)
    drawn = re.sub(r"(?im)^(\.ends\s+bielna_core)\b", r"\1_drawn", drawn)
    (corner.folder / "loop_cells.spice").write_text(drawn)
    low, high = TONES_HZ
    points = {"emf": {"h_low": low, "h_high": high},
              "channel": {"f_difference": high - low, "f_second_low": 2 * low, "f_second_high": 2 * high,
                          "f_product_low": 2 * low - high, "f_product_high": 2 * high - low}}
    found = {}
    for drive, frequencies in points.items():
        circuit = bench_circuit()
        if drive == "channel":
            circuit, count = re.subn(r"(?m)^(VEMF\s+\S+\s+\S+.*)\bac\s+1\b", r"\1ac 0", circuit)
            if count != 1:
                raise BenchError("the noise bench has no single VEMF with ac 1")
        control = "\n".join(LOOP_POINT.format(hertz=hertz, name=name, listing=print_complex(
                                [f"{name}_g", f"{name}_s"], f"loop_{drive}.txt", index > 0))
                            for index, (name, hertz) in enumerate(frequencies.items()))
        body = LOOP_CORE.format(injection=1 if drive == "channel" else 0) + circuit
        corner.run(f"loop_{drive}", corner.deck(body, control, [corner.folder / "loop_cells.spice", TOP, BOARD]))
        values = corner.values(f"loop_{drive}.txt")
        found.update({name: (complex_of(values, f"{name}_g"), complex_of(values, f"{name}_s"))
                      for name in frequencies})
    return found


def intercept(series, n, loops):
    """Model IIP3 per tone from the power series in u = v_G - n v_S.

    The sign-off figure takes g3 alone. The loop figure adds the second-order
    products' return through the source coil and gate and the third-order
    one's, with the mean of the two IM3 products as the long runs take it."""
    g1, g2, g3 = series

    def control(name):
        gate, source = loops[name]
        return gate - n * source

    # the test current leaves MID, so u per ampere into the channel is minus the reading
    feedback = {name: -control(name) for name in loops if name.startswith("f_")}
    lower = model.output_cubic(g1, g2, g3, feedback["f_difference"].conjugate(),
                               feedback["f_second_low"], feedback["f_product_low"])
    upper = model.output_cubic(g1, g2, g3, feedback["f_difference"],
                               feedback["f_second_high"], feedback["f_product_high"])
    swing = math.sqrt(abs(control("h_low")) * abs(control("h_high")))
    return {"cubic": model.iip3_dbm(g1, g3, swing),
            "loop": model.iip3_dbm(g1, (abs(lower) + abs(upper)) / 2.0, swing),
            "swing": swing, "feedback": feedback}


# =============================================================================
# Model at one corner
# =============================================================================

def run_corner(folder, header, netlist, celsius):
    started = time.monotonic()
    kelvin = celsius + 273.15
    netlist = Path(netlist)
    cells, bridging = split_core(netlist.read_text())
    corner = Corner(folder, Path(header).read_text(), [netlist, TOP, BOARD], cells)

    bias, whole_factor, whole_gain, groups = whole(corner, netlist)
    nodes = {"G": bias["v_g"], "MID": bias["v_mid"], "D": bias["v_d"]}
    impedances, bias_noise = one_ports(corner)

    source_parts = top_parts(SOURCE_PARTS, {"VSS": "0"})
    input_block = INPUT_BLOCK.format(v_iref=bias["v_iref"], source=source_parts)
    input_y, input_fit = two_port(corner, "input", input_block, "G", "MID", nodes, INPUT_SOURCES, 50.0)
    cascode_block = CASCODE_BLOCK.format(v_vdd=bias["v_vdd"], v_iref=bias["v_iref"])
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

    series, n, misfit, slope = coefficients(corner, {"G": bias["v_g"], "S": bias["v_s"],
                                                     "MID": bias["v_mid"], "IREF": bias["v_iref"]})
    loops = loop(corner, netlist.read_text())
    iip3 = intercept(series, n, loops)

    return {
        "corner": corner, "bridging": bridging, "bias": bias, "impedances": impedances, "bias_noise": bias_noise,
        "input_fit": input_fit, "cascode_fit": cascode_fit, "terms": terms,
        "model_factor": model_factor, "whole_factor": whole_factor, "whole_gain": whole_gain,
        "groups": groups, "n": n, "misfit": misfit,
        "series": series, "slope": slope, "iip3": iip3,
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
    lines.append("contributors to F - 1, model against the transistor run:")
    transistor = result["groups"]
    pairs = {"gate_coil": ["gate_coil"], "pad": [], "rg": ["rg"], "rb_mirror": ["rb_mirror"],
             "input": ["m1", "source_coil", "float_ties"], "cascode": ["m2", "cascode_gate"],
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
    lines += [f"model_nf_db = {model_nf:.4f}",
              f"transistor_nf_db = {whole_nf:.4f}",
              f"transistor_gain_db = {20.0 * math.log10(result['whole_gain']):.4f}",
              f"nf_error_db = {abs(model_nf - whole_nf):.4f}",
              f"g1_ms = {result['series'][0] * 1e3:.4f}",
              f"g2_ma_per_v2 = {result['series'][1] * 1e3:.4f}",
              f"g3_ma_per_v3 = {result['series'][2] * 1e3:.4f}",
              f"im3_slope = {result['slope']:.3f}",
              f"slope_factor_n = {result['n']:.4f}",
              f"body_misfit = {result['misfit']:.4f}",
              f"loop_difference_ohm = {abs(result['iip3']['feedback']['f_difference']):.3f}",
              f"loop_second_ohm = {abs(result['iip3']['feedback']['f_second_low']):.3f}",
              f"loop_product_ohm = {abs(result['iip3']['feedback']['f_product_low']):.3f}",
              f"control_per_emf = {result['iip3']['swing']:.4f}",
              f"iip3_loop_dbm = {result['iip3']['loop']:.3f}",
              f"iip3_dbm = {result['iip3']['cubic']:.3f}",
              f"model_seconds = {result['seconds']:.1f}"]
    runs = ", ".join(f"{name} {seconds:.1f}" for name, seconds in result["corner"].seconds.items())
    lines.append(f"ngspice seconds by deck: {runs}")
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
