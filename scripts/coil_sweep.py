#!/usr/bin/env python3
# =============================================================================
# coil_sweep.py  integrated gate coil chosen by noise figure
# =============================================================================
"""One half of the differential amplifier, on the schematic cells, with the
drawn gate coil's differential-mode model between the pad and R_g and the
off-chip DC block alone on the board. M1 runs at 2.75 mA from a 50 uA share
of the reference (M3 at four of M1's 220 fingers). For every coil geometry
and M1 width the source coil and a gate-source MIM capacitor (Cex) are
centred so that Zin is 50 ohm at 915 MHz at typical, and NF and gain are then
taken at typical and at ss_085C_1v62_rhigh.

    Re Zin = gm Ls / (Cgs + Cex) + losses = 50 ohm
    w0^2 (L_side + Ls - 1 / (w0^2 C_dc)) (Cgs + Cex) = 1

The chosen coil has the least NF at the hot res-high corner among the points
that hold 2.5 dB at typical. A lumped coil of the chosen inductance then
gives NF against Q from 6 to 12 and against its capacitance, re-centred at
every step."""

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
import noise_report
import spice

ROOT = spice.ROOT
OUT = ROOT / "build" / "coil_sweep"
WORKERS = 6

# -----------------------------------------------------------------------------
# Operating point of one half
# -----------------------------------------------------------------------------
REFERENCE_A = 50e-6
MIRROR_FINGERS = 4
M1_FINGERS = 220
M1_LENGTH_UM = 0.25
# today's M1 current density, 739.8 um at 3.0 mA, scaled to 2.75 mA
BASE_WIDTH_UM = 739.8 * 2.75 / 3.0
WIDTH_SCALES = (0.75, 1.0, 1.25)

# -----------------------------------------------------------------------------
# Coil grid
# -----------------------------------------------------------------------------
TURNS = (4, 5, 6, 7)
WIDTHS_UM = (8.0, 12.0, 16.0)
SPACINGS_UM = (3.0, 8.0)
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
MIN_MIM_PF = 0.02
CENTRE_OHM = 1.0
CENTRE_STEPS = 8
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

def noise_deck():
    deck = amplifier.NOISE_DECK
    for old, new in (("IREF VB IREF dc 100u", f"IREF VB IREF dc {REFERENCE_A * 1e6:g}u"),
                     ("XIN IN RFIN board_input", "XIN IN RFIN board_block"),
                     ("let gain_im = imag(v(rfout))\n",
                      "let gain_im = imag(v(rfout))\n"
                      "let zin = 50*v(in)/(1 - v(in))\n"
                      "let zin_re = real(zin)\n"
                      "let zin_im = imag(zin)\n"
                      "echo \"zin_re = $&zin_re\"\n"
                      "echo \"zin_im = $&zin_im\"\n")):
        if old not in deck:
            raise RuntimeError(f"the noise deck no longer holds '{old.strip()}'")
        deck = deck.replace(old, new)
    return deck


def lumped_coil(inductance, quality, capacitance):
    """Coil of one side with its capacitance split between its ends."""
    half = capacitance / 2
    return (".subckt bielna_gate_coil_half PAD GATE VSS\n"
            f"XL PAD GATE bielna_coil l={inductance:.6g} q={quality:g}\n"
            f"CP PAD VSS {half:.6g}\n"
            f"CG GATE VSS {half:.6g}\n"
            ".ends bielna_gate_coil_half\n")


def simulate(coil_text, width_um, source_coil, cex_pf, corner, folder):
    finger_um = width_um / M1_FINGERS
    side = math.sqrt(cex_pf * 1e3 / MIM_FF_PER_UM2) if cex_pf >= MIN_MIM_PF else None
    text = amplifier.netlist(m1=(M1_FINGERS, finger_um, M1_LENGTH_UM), mirror_fingers=MIRROR_FINGERS,
                             source_coil=source_coil * 1e-9, integrated_coil=coil_text, gate_mim_um=side)
    head = spice.header(**CORNERS[corner])
    figures = spice.run(head + text + noise_deck(), folder, expect=("idd_ma", "zin_re", "zin_im"))
    values = noise_report.read_vectors(Path(folder) / "noise_vectors.txt")
    factor, gain, _ = noise_report.noise_figure(values)
    zin = complex(figures["zin_re"], figures["zin_im"])
    s11 = abs((zin - 50) / (zin + 50))
    return {"nf_db": 10 * math.log10(factor), "gain_db": 20 * math.log10(gain), "zin": zin,
            "s11_db": 20 * math.log10(max(s11, 1e-6)), "idd_ma": figures["idd_ma"]}


# -----------------------------------------------------------------------------
# Centring
# -----------------------------------------------------------------------------

def centre(coil_text, width_um, folder, source_coil=1.8, cex_pf=0.3):
    """Source coil (nH) and Cex (pF) for Zin = 50 ohm at typical, by Newton
    steps on finite differences. Cex never goes below zero, so a point whose
    coil and M1 need less capacitance than M1 has stays off the match."""
    for step in range(CENTRE_STEPS):
        base = simulate(coil_text, width_um, source_coil, cex_pf, TYPICAL, folder / f"step{step}")
        error = base["zin"] - 50
        if abs(error) < CENTRE_OHM:
            return source_coil, cex_pf, base, True
        by_coil = simulate(coil_text, width_um, source_coil + 0.05, cex_pf, TYPICAL, folder / "by_coil")
        by_cex = simulate(coil_text, width_um, source_coil, cex_pf + 0.02, TYPICAL, folder / "by_cex")
        jacobian = np.array([[(by_coil["zin"] - base["zin"]).real / 0.05, (by_cex["zin"] - base["zin"]).real / 0.02],
                             [(by_coil["zin"] - base["zin"]).imag / 0.05, (by_cex["zin"] - base["zin"]).imag / 0.02]])
        move = np.linalg.solve(jacobian, -np.array([error.real, error.imag]))
        move *= min(1.0, 1.0 / max(abs(move[0]), 1e-9), 0.5 / max(abs(move[1]), 1e-9))
        source_coil = float(np.clip(source_coil + move[0], 0.2, 6.0))
        cex_pf = float(max(0.0, cex_pf + move[1]))
    base = simulate(coil_text, width_um, source_coil, cex_pf, TYPICAL, folder / "last")
    return source_coil, cex_pf, base, abs(base["zin"] - 50) < CENTRE_OHM


def evaluate(job):
    name, coil_text, width_um, extra = job
    folder = OUT / name
    try:
        source_coil, cex_pf, typical, centred = centre(coil_text, width_um, folder)
        hot = simulate(coil_text, width_um, source_coil, cex_pf, HOT, folder / "hot")
    except (spice.SimulationError, noise_report.NoiseFileError, np.linalg.LinAlgError) as error:
        return dict(extra, name=name, width_um=width_um, failed=str(error).replace(str(ROOT) + "/", ""))
    return dict(extra, name=name, width_um=width_um, failed="", centred=centred,
                source_coil_nh=source_coil, cex_pf=cex_pf,
                nf_typ_db=typical["nf_db"], gain_typ_db=typical["gain_db"], s11_typ_db=typical["s11_db"],
                idd_ma=typical["idd_ma"], nf_hot_db=hot["nf_db"], gain_hot_db=hot["gain_db"],
                s11_hot_db=hot["s11_db"])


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
        "centred so that Zin is 50 ohm at 915 MHz at tt_027C_1v80, and the same circuit is",
        "then run at ss_085C_1v62_rhigh (ss, 85 C, 1.62 V, res and cap high). NF is referred",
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
