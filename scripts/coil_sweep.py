#!/usr/bin/env python3
# =============================================================================
# coil_sweep.py  integrated gate coil chosen by noise figure
# =============================================================================
"""One half of the differential amplifier, on the schematic cells, with the
drawn gate coil's differential-mode model between the pad and R_g and the
off-chip DC block alone on the board. M1 runs at 2.75 mA from a 50 uA share
of the reference (M3 at four of M1's 220 fingers). For every coil geometry
and M1 width the source coil and a gate-source MIM capacitor (Cex) are
chosen at typical, on a grid, as the pair with the least NF that holds S11
at -12 dB or below at 915 MHz, and the same circuit is then run at
ss_085C_1v62_rhigh. The chosen coil has the least NF at that hot res-high
corner among the points that hold 2.5 dB at typical. A lumped coil of the
chosen inductance then gives NF against Q from 6 to 12 and against its
capacitance, chosen again at every step."""

import argparse
import importlib.util
import itertools
import math
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import amplifier
import spice

ROOT = spice.ROOT
OUT = ROOT / "build" / "coil_sweep"
WORKERS = 7

# -----------------------------------------------------------------------------
# Operating point of one half
# -----------------------------------------------------------------------------
REFERENCE_A = 50e-6
MIRROR_FINGERS = 4
M1_FINGERS = 220
M1_LENGTH_UM = 0.25
# today's M1 current density, 739.8 um at 3.0 mA, scaled to 2.75 mA
BASE_WIDTH_UM = 739.8 * 2.75 / 3.0
WIDTH_SCALES = (0.5, 0.75, 1.0, 1.25)

# -----------------------------------------------------------------------------
# Coil grid
# -----------------------------------------------------------------------------
TURNS = (5, 6, 7, 8, 9, 10)
WIDTHS_UM = (8.0, 10.0, 12.0, 15.0)
SPACINGS_UM = (3.0, 6.0, 9.0)
OUTER_UM = 568.0
SHIELDS = ("none", "poly")
STRAPS = (False, True)

# -----------------------------------------------------------------------------
# Corners and aims
# -----------------------------------------------------------------------------
CORNERS = {
    "tt_027C_1v80":       {"process": "tt", "temp": 27, "vdd": 1.80, "res": "typical", "cap": "typical"},
    "ss_085C_1v62_rhigh": {"process": "ss", "temp": 85, "vdd": 1.62, "res": "high", "cap": "high"},
}
TYPICAL, HOT = "tt_027C_1v80", "ss_085C_1v62_rhigh"
NF_AIM_DB = {TYPICAL: 2.5, HOT: 3.5}

MIM_FF_PER_UM2 = 2.0
S11_AIM_DB = -12.0
COARSE_COILS_NH = tuple(np.round(np.arange(0.5, 6.01, 0.5), 2))
COARSE_CEX_PF = tuple(np.round(np.arange(0.0, 2.01, 0.2), 2))
FINE_COIL_STEPS_NH = (-0.375, -0.25, -0.125, 0.0, 0.125, 0.25, 0.375)
FINE_CEX_STEPS_PF = (-0.15, -0.1, -0.05, 0.0, 0.05, 0.1, 0.15)
Q_STEPS = (6, 7, 8, 9, 10, 11, 12)
C_STEPS_PF = (0.0, 0.25, 0.5, 0.75, 1.0, 1.25, 1.5, 2.0)


def coil_module():
    path = ROOT / "layout" / "bielna_gate_coil.py"
    spec = importlib.util.spec_from_file_location("bielna_gate_coil", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

GRID_CONTROL = """
VEMF EMF 0 dc 0 ac 1
XSRC EMF IN board_source
XIN IN RFIN board_block
XMIX RFOUT VDD 0 board_mixer
.param cexw=1
.control
set num_threads=1
foreach ls {coils}
  foreach cw {sides}
    alterparam lsource = $ls
    alterparam cexw = $cw
    reset
    ac lin 1 915e6 915e6
    let hre = real(v(rfout))
    let him = imag(v(rfout))
    let zin = 50*v(in)/(1 - v(in))
    let zre = real(zin)
    let zim = imag(zin)
    set shre = "$&hre"
    set shim = "$&him"
    set szre = "$&zre"
    set szim = "$&zim"
    noise v(rfout) VEMF lin 1 915e6 915e6 1
    let factor = 1 + onoise_spectrum^2/((($shre)^2 + ($shim)^2)*4*1.380649e-23*290*50)
    echo "point $ls $cw $&factor $shre $shim $szre $szim"
    destroy all
  end
end
.endc
.end
"""


def lumped_coil(inductance, quality, capacitance):
    """Coil of one side with its capacitance split between its ends."""
    half = capacitance / 2
    return (".subckt bielna_gate_coil_half PAD GATE VSS\n"
            f"XL PAD GATE bielna_coil l={inductance:.6g} q={quality:g}\n"
            f"CP PAD VSS {half:.6g}\n"
            f"CG GATE VSS {half:.6g}\n"
            ".ends bielna_gate_coil_half\n")


def mim_side(cex_pf):
    """Side of a square MIM capacitor, 1 um (2 fF) standing for none."""
    return max(1.0, math.sqrt(cex_pf * 1e3 / MIM_FF_PER_UM2))


def grid(coil_text, width_um, corner, folder, coils_nh, cex_pf):
    """NF, gain and Zin over a grid of source coil and Cex, in one run."""
    finger_um = width_um / M1_FINGERS
    text = amplifier.netlist(m1=(M1_FINGERS, finger_um, M1_LENGTH_UM), mirror_fingers=MIRROR_FINGERS,
                             integrated_coil=coil_text, gate_mim_um="{cexw}")
    supply = amplifier.SUPPLY.replace("IREF VB IREF dc 100u", f"IREF VB IREF dc {REFERENCE_A * 1e6:g}u")
    if supply == amplifier.SUPPLY:
        raise RuntimeError("the supply lines no longer hold the 100 uA reference")
    control = GRID_CONTROL.format(coils=" ".join(f"{value:.4g}n" for value in coils_nh),
                                  sides=" ".join(f"{mim_side(value):.4g}" for value in cex_pf))
    folder = Path(folder)
    spice.run(spice.header(**CORNERS[corner]) + text + supply + control, folder)
    sides = {f"{mim_side(value):.4g}": value for value in cex_pf}
    points = []
    for line in (folder / "run.log").read_text().splitlines():
        fields = line.split()
        if not fields or fields[0] != "point":
            continue
        if len(fields) != 8:
            raise spice.SimulationError(f"{folder}: cannot read '{line}'")
        coil, side = fields[1], fields[2]
        factor, hre, him, zre, zim = (float(value) for value in fields[3:])
        zin = complex(zre, zim)
        points.append({"source_coil_nh": float(coil.rstrip("n")), "cex_pf": sides[side],
                       "nf_db": 10 * math.log10(factor), "gain_db": 20 * math.log10(2 * abs(complex(hre, him))),
                       "s11_db": 20 * math.log10(max(abs((zin - 50) / (zin + 50)), 1e-6))})
    if len(points) != len(coils_nh) * len(cex_pf):
        raise spice.SimulationError(f"{folder}: {len(points)} of {len(coils_nh) * len(cex_pf)} points printed")
    return points


# -----------------------------------------------------------------------------
# Centring
# -----------------------------------------------------------------------------

def centre(coil_text, width_um, folder):
    """Least NF at typical with S11 at or below the aim, on a coarse grid of
    source coil and Cex and then a fine one around the best coarse point.
    With no point within the aim, the best match is kept and so flagged."""
    def best(points):
        inside = [point for point in points if point["s11_db"] <= S11_AIM_DB]
        if inside:
            return min(inside, key=lambda point: point["nf_db"]), True
        return min(points, key=lambda point: point["s11_db"]), False

    coarse, matched = best(grid(coil_text, width_um, TYPICAL, folder / "coarse", COARSE_COILS_NH, COARSE_CEX_PF))
    coils = [coarse["source_coil_nh"] + step for step in FINE_COIL_STEPS_NH if coarse["source_coil_nh"] + step > 0]
    cex = [round(coarse["cex_pf"] + step, 3) for step in FINE_CEX_STEPS_PF if coarse["cex_pf"] + step >= 0]
    fine, matched = best(grid(coil_text, width_um, TYPICAL, folder / "fine", coils, cex))
    return fine, matched


def evaluate(job):
    name, coil_text, width_um, extra = job
    folder = OUT / name
    try:
        typical, matched = centre(coil_text, width_um, folder)
        hot = grid(coil_text, width_um, HOT, folder / "hot", [typical["source_coil_nh"]], [typical["cex_pf"]])[0]
    except (spice.SimulationError, ValueError) as error:
        return dict(extra, name=name, width_um=width_um, failed=str(error).replace(str(ROOT) + "/", ""))
    return dict(extra, name=name, width_um=width_um, failed="", centred=matched,
                source_coil_nh=typical["source_coil_nh"], cex_pf=typical["cex_pf"],
                nf_typ_db=typical["nf_db"], gain_typ_db=typical["gain_db"], s11_typ_db=typical["s11_db"],
                nf_hot_db=hot["nf_db"], gain_hot_db=hot["gain_db"], s11_hot_db=hot["s11_db"])


# -----------------------------------------------------------------------------
# Record
# -----------------------------------------------------------------------------

def table(headings, rows):
    widths = [max(len(str(item)) for item in column) for column in zip(headings, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(item).ljust(width) for item, width in zip(headings, widths)), rule]
    lines += ["  ".join(str(item).ljust(width) for item, width in zip(row, widths)) for row in rows]
    lines.append(rule)
    return "\n".join("   " + line.rstrip() for line in lines)


def coil_label(row):
    return (f"{row['turns']} x {row['width']:g} / {row['spacing']:g} um, "
            f"{'met4 strap' if row['strap'] else 'met5'}, shield {row['shield']}")


def write_record(results, chosen, q_rows, c_rows, path):
    good = sorted((row for row in results if not row["failed"]), key=lambda row: row["nf_hot_db"])
    rows = []
    for row in good:
        rows.append([coil_label(row), f"{row['l_side_nh']:.1f}", f"{row['q_side_915']:.1f}",
                     f"{row['c_side_ff'] / 1e3:.2f}", f"{row['width_um']:.0f}",
                     f"{row['source_coil_nh']:.2f}", f"{row['cex_pf']:.2f}",
                     f"{row['nf_typ_db']:.2f}", f"{row['gain_typ_db']:.1f}",
                     f"{row['nf_hot_db']:.2f}", f"{row['gain_hot_db']:.1f}", f"{row['s11_hot_db']:.1f}",
                     "yes" if row["centred"] else "no"])
    failed = [row for row in results if row["failed"]]
    text = [
        "Gate coil sweep",
        "===============",
        "",
        "Written by ``make coil-sweep`` (scripts/coil_sweep.py); do not edit by hand.",
        "",
        "Each point is one half of the differential amplifier on the schematic cells, with",
        "the drawn gate coil's differential-mode model (layout/bielna_gate_coil.py) between",
        "the pad and R_g and the 10 pF DC block alone on the board. M1 has 220 fingers of",
        "0.25 um at 2.75 mA, mirrored from 50 uA by four fingers, and its width is swept.",
        "For every point the source coil and a MIM capacitor from gate to source (Cex) are",
        "taken from a grid at tt_027C_1v80 as the pair with the least NF that holds S11 at",
        "-12 dB or below at 915 MHz, and the same circuit is then run at ss_085C_1v62_rhigh",
        "(ss, 85 C, 1.62 V, res and cap high). Centred says whether S11 reached -12 dB. NF is referred",
        "to 50 ohm at 290 K, and gain is from the available source voltage to the mixer node.",
        f"Every coil has an outer size of {OUTER_UM:g} um. A coil is named by its turns, track width",
        "and spacing, met5 alone or met4 strapped beneath, and its shield. L, Q and C are the model's figures per side at typical,",
        "C being the whole capacitance of one side to VSS and to the other half.",
        "",
        f"Table 1 lists the {len(good)} points that ran, by NF at the hot res-high corner.",
        "",
        ".. table:: Table 1. Coil geometry, centring and noise figure",
        "",
        table(["Coil", "L (nH)", "Q", "C (pF)", "M1 W (um)", "Ls (nH)", "Cex (pF)",
               "NF tt (dB)", "Gain tt (dB)", "NF hot (dB)", "Gain hot (dB)", "S11 hot (dB)", "Centred"], rows),
        "",
    ]
    if failed:
        text += [f"{len(failed)} points failed to run: "
                 + "; ".join(f"{row['name']} ({row['failed']})" for row in failed) + ".", ""]
    if chosen:
        text += [
            f"The chosen coil is {coil_label(chosen)} ({chosen['l_side_nh']:.1f} nH and Q "
            f"{chosen['q_side_915']:.1f} per side at typical, {chosen['c_side_ff'] / 1e3:.2f} pF per side) with M1 at "
            f"{chosen['width_um']:.0f} um, Ls {chosen['source_coil_nh']:.2f} nH and Cex {chosen['cex_pf']:.2f} pF. "
            f"It gives {chosen['nf_typ_db']:.2f} dB at typical and {chosen['nf_hot_db']:.2f} dB at the hot "
            f"res-high corner, against aims of {NF_AIM_DB[TYPICAL]:g} and {NF_AIM_DB[HOT]:g} dB.",
            "",
        ]
    else:
        text += [f"No point holds {NF_AIM_DB[TYPICAL]:g} dB at typical with the match centred, so no coil is chosen.", ""]
    if q_rows:
        text += [
            "Table 2 gives NF against the gate coil's Q at typical, with a lumped coil of the",
            "chosen inductance and capacitance, its loss following the corner, re-centred at",
            "every step.",
            "",
            ".. table:: Table 2. Noise figure against gate coil Q",
            "",
            table(["Q", "Ls (nH)", "Cex (pF)", "NF tt (dB)", "NF hot (dB)", "Gain tt (dB)"],
                  [[f"{row['q']:g}", f"{row['source_coil_nh']:.2f}", f"{row['cex_pf']:.2f}",
                    f"{row['nf_typ_db']:.2f}", f"{row['nf_hot_db']:.2f}", f"{row['gain_typ_db']:.1f}"]
                   for row in q_rows if not row["failed"]]),
            "",
            "Table 3 gives NF against the capacitance of one side, split between its ends,",
            "at the chosen coil's inductance and Q, re-centred at every step.",
            "",
            ".. table:: Table 3. Noise figure against gate coil capacitance",
            "",
            table(["C (pF)", "Ls (nH)", "Cex (pF)", "NF tt (dB)", "NF hot (dB)", "Gain tt (dB)"],
                  [[f"{row['c_pf']:g}", f"{row['source_coil_nh']:.2f}", f"{row['cex_pf']:.2f}",
                    f"{row['nf_typ_db']:.2f}", f"{row['nf_hot_db']:.2f}", f"{row['gain_typ_db']:.1f}"]
                   for row in c_rows if not row["failed"]]),
            "",
        ]
    path.write_text("\n".join(text))


def write_plot(q_rows, c_rows, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2))
    for axis, rows, key, label in ((left, q_rows, "q", "Gate coil Q at 915 MHz, typical"),
                                   (right, c_rows, "c_pf", "Gate coil capacitance per side (pF)")):
        rows = [row for row in rows if not row["failed"]]
        axis.plot([row[key] for row in rows], [row["nf_typ_db"] for row in rows], "o-", label="tt_027C_1v80")
        axis.plot([row[key] for row in rows], [row["nf_hot_db"] for row in rows], "s-", label="ss_085C_1v62_rhigh")
        axis.set_xlabel(label)
        axis.set_ylabel("NF (dB)")
        axis.grid(True, alpha=0.3)
    left.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=100)


# -----------------------------------------------------------------------------
# Sweep
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--record", type=Path, default=ROOT / "doc" / "coil_sweep.rst")
    parser.add_argument("--plot", type=Path, default=ROOT / "doc" / "coil_sweep.png")
    args = parser.parse_args(argv)

    coil = coil_module()
    jobs = []
    for turns, width, spacing, shield, strap in itertools.product(TURNS, WIDTHS_UM, SPACINGS_UM, SHIELDS, STRAPS):
        geometry = {"turns": turns, "width": width, "spacing": spacing, "outer": OUTER_UM,
                    "shield": shield, "strap": strap}
        name = f"t{turns}_w{width:g}_s{spacing:g}_{shield}_{'strap' if strap else 'met5'}"
        model_path = OUT / "models" / f"{name}.spice"
        try:
            coil.write_model(model_path, **geometry)
            figures = coil.figures(**geometry)
        except ValueError as error:
            print(f"{name}: not drawn, {error}")
            continue
        for scale in WIDTH_SCALES:
            jobs.append((f"{name}_m{scale:g}", model_path.read_text(), BASE_WIDTH_UM * scale,
                         dict(geometry, **figures)))
    print(f"coil_sweep: {len(jobs)} points")
    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(evaluate, jobs))

    kept = [row for row in results if not row["failed"] and row["centred"]
            and row["nf_typ_db"] <= NF_AIM_DB[TYPICAL]]
    chosen = min(kept, key=lambda row: row["nf_hot_db"]) if kept else None
    q_rows, c_rows = [], []
    if chosen:
        inductance = chosen["l_side_nh"] * 1e-9
        capacitance = chosen["c_side_ff"] * 1e-15
        q_jobs = [(f"q{quality}", lumped_coil(inductance, quality, capacitance), chosen["width_um"], {"q": quality})
                  for quality in Q_STEPS]
        c_jobs = [(f"c{value:g}", lumped_coil(inductance, chosen["q_side_915"], value * 1e-12), chosen["width_um"],
                   {"c_pf": value}) for value in C_STEPS_PF]
        with ProcessPoolExecutor(max_workers=WORKERS) as pool:
            q_rows = list(pool.map(evaluate, q_jobs))
            c_rows = list(pool.map(evaluate, c_jobs))
    args.record.parent.mkdir(parents=True, exist_ok=True)
    write_record(results, chosen, q_rows, c_rows, args.record)
    if q_rows:
        write_plot(q_rows, c_rows, args.plot)
    for row in results:
        if row["failed"]:
            print(f"{row['name']}: failed, {row['failed']}")
    if not chosen:
        print("coil_sweep: no point holds the typical aim with the match centred")
        return 1
    print(f"coil_sweep: chosen {coil_label(chosen)}, M1 {chosen['width_um']:.0f} um, "
          f"Ls {chosen['source_coil_nh']:.2f} nH, Cex {chosen['cex_pf']:.2f} pF, "
          f"NF {chosen['nf_typ_db']:.2f} dB tt, {chosen['nf_hot_db']:.2f} dB hot")
    return 0


if __name__ == "__main__":
    sys.exit(main())
