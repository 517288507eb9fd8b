#!/usr/bin/env python3
# =============================================================================
# noise_report.py  noise figure and contributor shares from .noise
# =============================================================================
"""Noise figure of a two-port from one ngspice .noise point.

The deck writes its noise vectors and the complex gain from the source EMF
to the output into one file of "name = value" lines. The source resistor is
noiseless in the deck, so its 290 K noise is added here:

    F = 1 + N_out / (|H|^2 4 k T0 R_s),   T0 = 290 K

where H is the gain from the EMF and N_out the output noise density in
V^2/Hz. The gain printed is from the available source voltage (EMF / 2).

With --differential the deck is the differential bench: the EMF drives an
ideal balun with noiseless legs, R_s is the 100 ohm differential source, the
output is RFOUTP - RFOUTN, and the devices of both halves are grouped.
"""

import argparse
import math
import re
import sys
from collections import namedtuple
from pathlib import Path

BOLTZMANN = 1.380649e-23
T0 = 290.0
SOURCE_OHM = 50.0
DIFFERENTIAL_SOURCE_OHM = 100.0

# Contributor groups, by device path in the noise bench
GROUPS = [
    ("gate_coil",   r"xin\.xlg\."),
    ("rg",          r"xdut\.rg$"),
    ("esd",         r"xdut\.xesd\."),
    ("source_coil", r"xdut\.xls\."),
    ("m1",          r"xdut\.xcore\.xm1\."),
    ("m2",          r"xdut\.xcore\.xm2[abc]?\."),
    ("cascode_gate", r"xdut\.xbias\.xrc\d*\."),
    ("mode_switches", r"xdut\.xbias\.x(en|sh|gl|pb|nb|pc|nc)[a-z0-9]*\.|xmodes\."),
    ("tank",        r"xdut\.xload\.|xdut\.xlc\.|xmix\."),
    ("rb_mirror",   r"xdut\.xbias\.xrb\d*\.|xdut\.xcore\.xm3\."),
    ("wires",       r"xdut\.rw[a-z]*$"),
    ("supply",      r"xsup\.|xesds\."),
    ("float_ties",  r"xdut\.x(core|bias)\.rfloat\d+$"),
]

# Contributor groups of the differential bench, both halves together
DIFFERENTIAL_GROUPS = [
    ("gate_coil",   r"xdut\.xlg\."),
    ("rg",          r"xdut\.rg[pn]$"),
    ("esd",         r"xdut\.xesd[pn]\."),
    ("source_coil", r"xdut\.xls[pn]\."),
    ("m1",          r"xdut\.xcore[pn]\.xm1\."),
    ("m2",          r"xdut\.xcore[pn]\.xm2[abc]?\."),
    ("cascode_gate", r"xdut\.xbias[pn]\.xrc\d*\."),
    ("mode_switches", r"xdut\.xbias[pn]\.x(en|sh|gl|pb|nb|pc|nc)[a-z0-9]*\.|xmodes\."),
    ("tank",        r"xdut\.xload[pn]\.|xdut\.xlc[pn]\.|xmix\."),
    ("rb_mirror",   r"xdut\.xbias[pn]\.xrb\d*\.|xdut\.xcore[pn]\.xm3\."),
    ("wires",       r"xdut\.rw[a-z]*$"),
    ("supply",      r"xsup\.|xesds\.|xgnd\."),
    ("common_mode", r"xdut\.rsup$|xdut\.xlt\."),
    ("float_ties",  r"xdut\.x(core|bias)[pn]\.rfloat\d+$"),
]

# Core devices by the net on their gate, which holds for the schematic and
# for the extracted core, whose devices are renamed X0, X1 and so on
CORE = re.compile(r"^xdut\.xcore\.([^.]+)\.")
DIFFERENTIAL_CORE = re.compile(r"^xdut\.xcore[pn]\.([^.]+)\.")
CORE_GATES = {"g": "m1", "vcas": "m2", "vgb": "m2", "vgc": "m2", "iref": "rb_mirror"}

# Extracted bias devices: transistors by gate net, resistor segments by the
# ports that their series chain joins
BIAS = re.compile(r"^xdut\.xbias\.([^.]+)\.")
DIFFERENTIAL_BIAS = re.compile(r"^xdut\.xbias[pn]\.([^.]+)\.")
BIAS_GATES = {"en", "enb", "gain_low", "gl", "glb"}
BIAS_CHAINS = {frozenset({"vdd", "vcas"}): "cascode_gate",
               frozenset({"iref", "g"}): "rb_mirror"}

LINE = re.compile(r"^\s*([A-Za-z_][\w.\-]*)\s*=\s*([-+0-9.eE]+)\s*$")
DEVICE = re.compile(r"^onoise[._]([a-z])\.(.+)$")


class NoiseFileError(ValueError):
    pass


# Source and device names of each bench
Bench = namedtuple("Bench", "source_ohm groups core core_cell bias")
SINGLE_ENDED = Bench(SOURCE_OHM, GROUPS, CORE, "bielna_core", BIAS)
DIFFERENTIAL = Bench(DIFFERENTIAL_SOURCE_OHM, DIFFERENTIAL_GROUPS, DIFFERENTIAL_CORE,
                     "bielna_core_diff", DIFFERENTIAL_BIAS)


def read_vectors(path):
    """Name-to-value map of a vectors file; any other line is an error."""
    text = Path(path).read_text()
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match:
            raise NoiseFileError(f"{path}:{number}: cannot read '{line.strip()}'")
        name, value = match.group(1), match.group(2)
        try:
            values[name] = float(value)
        except ValueError:
            raise NoiseFileError(f"{path}:{number}: bad number '{value}'")
    for needed in ("onoise_spectrum", "ac1.gain_re", "ac1.gain_im"):
        if needed not in values:
            raise NoiseFileError(f"{path}: no '{needed}'")
    return values


def device_totals(values):
    """Output noise density of each device, without its component lines."""
    names = [name for name in values if DEVICE.match(name)]
    totals = {}
    for name in names:
        parent = [other for other in names
                  if other != name and name.startswith(other)
                  and name[len(other)] in "._"]
        if not parent:
            totals[DEVICE.match(name).group(2)] = values[name]
    return totals


def noise_figure(values, source_ohm=SOURCE_OHM):
    """Noise factor, gain from the available voltage and the source term."""
    gain = complex(values["ac1.gain_re"], values["ac1.gain_im"])
    if abs(gain) == 0.0:
        raise NoiseFileError("zero gain from the source")
    source_term = abs(gain) ** 2 * 4.0 * BOLTZMANN * T0 * source_ohm
    factor = 1.0 + values["onoise_spectrum"] ** 2 / source_term
    return factor, 2.0 * abs(gain), source_term


def core_devices(path, cell="bielna_core"):
    """Group of every transistor of the core cell in a cells file, by gate net."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NoiseFileError(f"cannot read {path}: {error.strerror}")
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\b.*?$(.*?)^\.ends", text)
    if not body:
        raise NoiseFileError(f"{path}: no subcircuit {cell}")
    owners = {}
    for line in re.sub(r"\n\+", " ", body.group(1)).splitlines():
        fields = line.lower().split()
        if len(fields) < 6 or fields[0][0] not in "xm" or "nfet" not in line.lower():
            continue
        gate = fields[2]
        if gate not in CORE_GATES:
            raise NoiseFileError(f"{path}: core device {fields[0]} has its gate on {gate}")
        owners[fields[0]] = CORE_GATES[gate]
    if not owners:
        raise NoiseFileError(f"{path}: no transistor in {cell}")
    return owners


def bias_devices(path):
    """Group of every noisy device of bielna_bias in a cells file, drawn or
    schematic, or None when the file holds no bielna_bias."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NoiseFileError(f"cannot read {path}: {error.strerror}")
    body = re.search(r"(?ims)^\.subckt\s+bielna_bias\b(.*?)$(.*?)^\.ends", text)
    if not body:
        return None
    ports = set(body.group(1).lower().split())
    owners, resistors, parent = {}, {}, {}

    def root(net):
        while parent.setdefault(net, net) != net:
            net = parent[net]
        return net

    for line in re.sub(r"\n\+", " ", body.group(2)).splitlines():
        fields = line.lower().split()
        if not fields or fields[0][0] not in "xmr":
            continue
        model = next((field for field in fields if "sky130_fd_pr__" in field), "")
        if "fet" in model:
            if fields[2] not in BIAS_GATES:
                raise NoiseFileError(f"{path}: bias device {fields[0]} has its gate on {fields[2]}")
            owners[fields[0]] = "mode_switches"
        elif "res_" in model:
            ends = fields[1:3]
            inner = [net for net in ends if net not in ports]
            resistors[fields[0]] = (ends, inner)
            for net in inner[1:]:
                parent[root(net)] = root(inner[0])
    chains = {}
    for name, (ends, inner) in resistors.items():
        key = root(inner[0]) if inner else name
        chains.setdefault(key, []).append(name)
    for members in chains.values():
        joined = frozenset(net for name in members for net in resistors[name][0] if net in ports)
        if joined not in BIAS_CHAINS:
            raise NoiseFileError(f"{path}: bias resistors {', '.join(members)} join {sorted(joined)}")
        owners.update((name, BIAS_CHAINS[joined]) for name in members)
    return owners


def owner_of(device, groups, core, bias=None, bench=None):
    bench = bench or SINGLE_ENDED
    for pattern, owners, cell in ((bench.core, core, bench.core_cell), (bench.bias, bias, "bielna_bias")):
        if owners is not None:
            match = pattern.match(device)
            if match:
                if match.group(1) not in owners:
                    raise NoiseFileError(f"device {device} is not a noisy device of {cell}")
                return [owners[match.group(1)]]
    return [name for name, pattern in groups if re.search(pattern, device)]


def group_shares(values, source_term, groups=GROUPS, core=None, bias=None, bench=None):
    """Added noise factor of each group; every device must fall in one.

    With core, the map of core_devices, the core's transistors are grouped
    by their gate net instead of their names, and likewise the bias cell's
    devices with bias, the map of bias_devices."""
    totals = device_totals(values)
    total_power = sum(density ** 2 for density in totals.values())
    spectrum = values["onoise_spectrum"] ** 2
    if not math.isclose(total_power, spectrum, rel_tol=1e-3):
        raise NoiseFileError(
            f"devices add to {total_power:.4e} V2/Hz, spectrum is {spectrum:.4e}")
    terms = {name: 0.0 for name, _ in groups}
    for device, density in totals.items():
        owners = owner_of(device, groups, core, bias, bench)
        if len(owners) != 1:
            raise NoiseFileError(f"device {device} is in groups {owners or 'none'}")
        terms[owners[0]] += density ** 2 / source_term
    return terms


def report(path, cells=None, differential=False):
    bench = DIFFERENTIAL if differential else SINGLE_ENDED
    values = read_vectors(path)
    factor, gain, source_term = noise_figure(values, bench.source_ohm)
    core = core_devices(cells, bench.core_cell) if cells else None
    bias = bias_devices(cells) if cells else None
    terms = group_shares(values, source_term, bench.groups, core, bias, bench)
    lines = [f"nf_db = {10.0 * math.log10(factor):.4f}",
             f"gain_db = {20.0 * math.log10(gain):.4f}",
             f"f_minus_1 = {factor - 1.0:.5f}"]
    for name, term in terms.items():
        lines.append(f"term_{name} = {term:.5f}")
        lines.append(f"share_{name}_pct = {100.0 * term / (factor - 1.0):.2f}")
    return lines


def main(argv):
    parser = argparse.ArgumentParser(description="Noise figure from one .noise point")
    parser.add_argument("vectors", nargs="?", type=Path, default=Path("noise_vectors.txt"))
    parser.add_argument("cells", nargs="?", type=Path,
                        help="the cells file of the run, to group renamed core and bias devices")
    parser.add_argument("--differential", action="store_true",
                        help="100 ohm differential source and the devices of both halves")
    arguments = parser.parse_args(argv[1:])
    try:
        lines = report(arguments.vectors, arguments.cells, arguments.differential)
    except (OSError, NoiseFileError) as error:
        print(f"noise_report: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
