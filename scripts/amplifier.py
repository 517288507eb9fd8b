# =============================================================================
# amplifier.py  BIELNA netlist variants for the design sweeps
# =============================================================================
"""The cells of ip/ with a few sizes changed, for the sizing sweeps.

Device lines are replaced whole, so a sweep point is the same circuit as
ip/ and tb/ hold apart from the sizes it names. The records' scripts take
either top level, on its own board, from TOPS."""

import math
import re
from dataclasses import dataclass
from typing import Callable

from spice import ROOT, cell_text

F0 = 915e6
OMEGA0 = 2 * math.pi * F0
DC_BLOCK = 10e-12

# Gate contacts per finger end in the drawn core, licon and mcon
END_CONTACTS = 2
BUS_OHM = 0.05

# Diffusion strips beside the fingers, um
INNER_STRIP = 0.29
OUTER_STRIP = 0.45


def junctions(fingers, finger_um):
    """as, ad, ps, pd of a finger stack; perimeters hold the gate edges."""
    drains = fingers // 2 if fingers % 2 == 0 else (fingers + 1) // 2
    sources = fingers + 1 - drains
    inner = 2 * finger_um + 2 * INNER_STRIP
    outer = 2 * finger_um + 2 * OUTER_STRIP
    outer_drains = 0 if fingers % 2 == 0 else 1
    outer_sources = 2 - outer_drains
    ad = (drains - outer_drains) * finger_um * INNER_STRIP + outer_drains * finger_um * OUTER_STRIP
    as_ = (sources - outer_sources) * finger_um * INNER_STRIP + outer_sources * finger_um * OUTER_STRIP
    pd = (drains - outer_drains) * inner + outer_drains * outer
    ps = (sources - outer_sources) * inner + outer_sources * outer
    return {"ad": ad, "as": as_, "pd": pd, "ps": ps}


def mos_line(name, nodes, fingers, finger_um, length_um):
    area = junctions(fingers, finger_um)
    return (f"{name} {nodes} sky130_fd_pr__nfet_01v8 w={fingers * finger_um:.4g} "
            f"l={length_um:g} nf={fingers}\n"
            f"+ ad={area['ad']:.4g} as={area['as']:.4g} pd={area['pd']:.4g} ps={area['ps']:.4g}")


def gate_resistance_ohm(fingers, finger_um, length_um, rp1=48.2, rcp1=145.28, rcl1=9.3):
    """The same estimate in ohm, at the typical res corner by default."""
    end = (rcp1 + rcl1) / END_CONTACTS
    return (rp1 * finger_um / (12 * length_um) + end / 2) / fingers + BUS_OHM


def gate_resistance(fingers, finger_um, length_um):
    """R_g estimate as a SPICE expression in the kit's sheet and contact
    resistances, so that it follows the res corner. Fingers contacted at
    both ends: Rsh W / (12 L) plus half of one end's contacts."""
    end = f"(rcp1 + rcl1)/{END_CONTACTS}"
    return (f"{{(rp1*{finger_um:g}/(12*{length_um:g}) + {end}/2)/{fingers} + {BUS_OHM}}}")


def replace_device(text, name, line):
    pattern = re.compile(rf"(?m)^{name} .*\n(\+.*\n)*")
    if not pattern.search(text):
        raise ValueError(f"no device {name}")
    return pattern.sub(line + "\n", text, count=1)


def device_sizes(text, name):
    """(fingers, finger_um, length_um) of a device line in a cell's text."""
    match = re.search(rf"(?m)^{name} .* w=([0-9.]+) l=([0-9.]+) nf=([0-9]+)", text)
    if not match:
        raise ValueError(f"no sizes for {name}")
    width, length, fingers = float(match.group(1)), float(match.group(2)), int(match.group(3))
    return fingers, width / fingers, length


EXTRACTED = {"bielna_core": "build/extracted/bielna_core.spice",
             "bielna_bias": "build/extracted/bielna_bias.spice",
             "bielna_load": "build/extracted/bielna_load.spice",
             "bielna_esd":  "build/extracted/bielna_esd_rs0.spice"}
GATE_FROM_GDS = "build/gate/bielna_gate.spice"


def netlist(m1=None, m2=None, source_coil=None, gate_coil=None, extracted=False,
            mirror_fingers=None, integrated_coil=None, gate_mim_um=None):
    """Cells, top level and board parts, with the sizes given replaced.

    m1 and m2 are (fingers, finger_um, length_um), m2 the cascode's on-state
    total, of which M2A takes a quarter; coils are in henry. M3 takes
    mirror_fingers of M1's finger, by default one thirtieth of M1's count.
    integrated_coil is the text of a gate coil model whose subcircuit
    bielna_gate_coil_half goes between the pad and R_g, and gate_mim_um the
    side of a MIM capacitor from gate to source (Cex), in um or as a
    parameter expression. R_g is the schematic
    estimate for M1's fingers, not the figure from the GDS. With extracted,
    every drawn cell is the netlist of signoff extract and R_g the figure
    from the GDS, and no size can be replaced."""
    cells = {name: cell_text(f"ip/{name}.spice") for name in EXTRACTED}
    if extracted:
        if m1 or m2:
            raise ValueError("the extracted core has fixed sizes")
        for name in list(EXTRACTED.values()) + [GATE_FROM_GDS]:
            if not (ROOT / name).is_file():
                raise FileNotFoundError(f"{name} is missing, run make layout and signoff extract")
        cells = {name: (ROOT / path).read_text() for name, path in EXTRACTED.items()}
    core = cells["bielna_core"]
    top = cell_text("ip/bielna.spice")
    board = cell_text("tb/board.spice")
    if m1 is not None:
        fingers, finger_um, length_um = m1
        mirror = mirror_fingers if mirror_fingers is not None else fingers // 30
        if mirror_fingers is None and fingers % 60:
            raise ValueError("M1's finger count must be a multiple of 60, for an even M3")
        if mirror % 2 or mirror < 2 or fingers % mirror:
            raise ValueError(f"M3's {mirror} fingers must be even and divide M1's {fingers}")
        core = replace_device(core, "XM1", mos_line("XM1", "MID G S VSS", fingers, finger_um, length_um))
        core = replace_device(core, "XM3", mos_line("XM3", "IREF IREF S VSS", mirror, finger_um, length_um))
    if m2 is not None:
        fingers, finger_um, length_um = m2
        if fingers % 4:
            raise ValueError("the cascode's finger count must be a multiple of 4, for M2A at a quarter")
        switched = fingers - fingers // 4
        core = replace_device(core, "XM2A", mos_line("XM2A", "D VCAS MID VSS", fingers // 4, finger_um, length_um))
        core = replace_device(core, "XM2B", mos_line("XM2B", "D VGB MID VSS", switched, finger_um, length_um))
        core = replace_device(core, "XM2C", mos_line("XM2C", "VDD VGC MID VSS", switched, finger_um, length_um))
    if source_coil is not None:
        top = replace_device(top, "XLS", f"XLS SC VSS bielna_coil l={source_coil:.4g} q=8")
    if gate_coil is not None:
        board = re.sub(r"(?m)^\.param lgate=\S+", f".param lgate={gate_coil:.4g}", board)
    inserted = ""
    if integrated_coil is not None:
        if "bielna_gate_coil_half" not in integrated_coil:
            raise ValueError("the gate coil model holds no subcircuit bielna_gate_coil_half")
        top = replace_device(top, "RG", "XLGI RFIN GI VSS bielna_gate_coil_half\nRG GI G {rgate}")
        inserted = re.sub(r"(?mi)^\.include.*$", "", integrated_coil)
    if gate_mim_um is not None:
        side = gate_mim_um if isinstance(gate_mim_um, str) else f"{gate_mim_um:.3f}"
        top = replace_device(top, "RG", f"RG {'GI' if integrated_coil else 'RFIN'} G {{rgate}}\n"
                             f"XCEX G S sky130_fd_pr__cap_mim_m3_1 w={side} l={side}")
    if extracted:
        gate = (ROOT / GATE_FROM_GDS).read_text()
    else:
        gate = f".param rgate={gate_resistance(*device_sizes(core, 'XM1'))}"
    coil = cell_text("ip/bielna_coil.spice")
    return "\n".join([gate, coil, inserted, core, cells["bielna_bias"], cells["bielna_load"], cells["bielna_esd"],
                      top, board])


SUPPLY = """
VSUP VB 0 dc {vdd}
XSUP VB VDD board_supply
XESDS VB VESD board_esd_supply
IREF VB IREF dc 100u
XDUT RFIN RFOUT IREF VDD 0 EN GAIN_LOW VESD bielna
XMODES EN GAIN_LOW board_modes
"""

NOISE_DECK = SUPPLY + """
VEMF EMF 0 dc 0 ac 1
XSRC EMF IN board_source
XIN IN RFIN board_input
XMIX RFOUT VDD 0 board_mixer
.control
set num_threads=1
op
let idd_ma = -i(vsup)*1e3
echo "idd_ma = $&idd_ma"
ac lin 1 915e6 915e6
let gain_re = real(v(rfout))
let gain_im = imag(v(rfout))
noise v(rfout) VEMF lin 1 915e6 915e6 1
print all > noise_vectors.txt
print ac1.gain_re ac1.gain_im >> noise_vectors.txt
.endc
.end
"""

PORTS = """
VP1 IN 0 dc 0 ac 1 portnum 1 z0 50
XIN IN RFIN board_input
XMIX RFOUT 0 board_mixer_cap
VP2 RFOUT 0 dc {vdd} ac 0 portnum 2 z0 2000
"""

SPARAM_DECK = SUPPLY + PORTS + """
.control
set num_threads=1
sp lin 1 915e6 915e6 1
let s11_db = db(s_1_1)
let zin_re = real(z_1_1)
let zin_im = imag(z_1_1)
let yopt = (1 - sopt)/(1 + sopt)/50
let yopt_re_ms = real(yopt)*1e3
let yopt_im_ms = imag(yopt)*1e3
let nfmin_db = real(nfmin)
echo "s11_db = $&s11_db"
echo "zin_re = $&zin_re"
echo "zin_im = $&zin_im"
echo "yopt_re_ms = $&yopt_re_ms"
echo "yopt_im_ms = $&yopt_im_ms"
echo "nfmin_db = $&nfmin_db"
.endc
.end
"""


# =============================================================================
# Differential version
# =============================================================================

DIFF_CELLS = ("bielna_core_diff", "bielna_bias", "bielna_load", "bielna_esd")
GATE_COIL_MODEL = "build/gate_coil/bielna_gate_coil.spice"
GATE_RESISTANCE_DIFF = "build/gate/bielna_gate_diff.spice"


def diff_netlist(extracted=False):
    """Schematic cells, the drawn gate coil's model, the differential top
    level and its board."""
    if extracted:
        raise ValueError("the differential version has no extracted netlist yet")
    model = ROOT / GATE_COIL_MODEL
    if not model.is_file():
        raise FileNotFoundError(f"{GATE_COIL_MODEL} is missing, run make layout")
    coil_model = re.sub(r"(?mi)^\.include.*$", "", model.read_text())
    gate = ROOT / GATE_RESISTANCE_DIFF
    if not gate.is_file():
        raise FileNotFoundError(f"{GATE_RESISTANCE_DIFF} is missing, run make layout")
    cells = [cell_text(f"ip/{name}.spice") for name in DIFF_CELLS]
    return "\n".join([cell_text("ip/bielna_coil.spice"), coil_model, gate.read_text(), *cells,
                      cell_text("ip/bielna_diff.spice"), cell_text("tb/board_diff.spice")])


# VSS reaches the board's ground through its own wire, so the chip's VSS is a
# node of its own here and the mixer loads are returned to it.
DIFF_SUPPLY = """
VSUP VB 0 dc {vdd}
XSUP VB VDD board_supply
XGND VSS board_ground
XESDS VB VESD board_esd_supply
IREF VB IREF dc 100u
XDUT RFINP RFINN RFOUTP RFOUTN IREF VDD VSS EN GAIN_LOW VESD bielna_diff
XMODES EN GAIN_LOW board_modes
"""


# =============================================================================
# Top levels for the records
# =============================================================================

@dataclass(frozen=True)
class Top:
    """One top level on its board. The bench joins a source EMF on node EMF
    to the input and loads the output, which is read as output after the
    lines of derived have run."""
    name: str
    netlist: Callable[..., str]
    supply: str
    bench: str
    saved: str
    output: str
    derived: str
    source_ohm: float
    extractable: bool


TOPS = {
    "bielna": Top("bielna", netlist, SUPPLY,
                  bench="XSRC EMF IN board_source\nXIN IN RFIN board_input\nXMIX RFOUT VDD 0 board_mixer\n",
                  saved="v(rfout)", output="v(rfout)", derived="", source_ohm=50.0, extractable=True),
    "bielna_diff": Top("bielna_diff", diff_netlist, DIFF_SUPPLY,
                       bench="XBAL EMF INP INN board_balun\nXBLK INP INN RFINP RFINN board_blocks\n"
                             "XMIX RFOUTP RFOUTN VDD VSS board_mixers\n",
                       saved="v(rfoutp) v(rfoutn)", output="vout",
                       derived="let vout = v(rfoutp) - v(rfoutn)\n", source_ohm=100.0, extractable=False),
}
