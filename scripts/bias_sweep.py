#!/usr/bin/env python3
# =============================================================================
# bias_sweep.py  power-constrained input device sweep
# =============================================================================
"""At 3.0 mA, size M1 for each gate bias from the gm/ID tables, set Ls from
the real-part condition and Lg from resonance, then simulate NF and Yopt.

    Re Zin = wT Ls + R_Lg + R_g + R_Ls + R_wire = 50 ohm
    w0^2 (Lg + Ls - 1 / (w0^2 C_dc)) Cgg = 1

Points whose Re Yopt lies near 20 mS are noise-matched on the power match.
Their gate coil is centred over the corners with the off-chip parts at
tolerance, and their IIP3 is taken from two-tone transistor runs."""

import math
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import amplifier
import gmid
import noise_report
import spice

ROOT = spice.ROOT
OUT = ROOT / "build" / "bias_sweep"
DRAIN_A = 3.0e-3
LENGTHS_UM = (0.25, 0.35, 0.5)
GM_ID = tuple(float(value) for value in np.arange(8.0, 18.01, 0.5))
MAX_FINGER_UM = 6.0
MIN_FINGERS = 120
FINGER_STEP = 60
WIRE_OHM = 0.4

YOPT_MS = 20.0
YOPT_SPREAD = 0.15
IIP3_BOUND_DBM = -12.0
IIP3_MARGIN_DB = 3.0
S11_BOUND_DB = -8.0
GATE_COIL_TOL = (0.95, 1.0, 1.05)
DC_BLOCK_TOL = (0.9, 1.0, 1.1)
CENTRE_STEPS = np.arange(0.94, 1.0601, 0.005)
WORKERS = 4


# -----------------------------------------------------------------------------
# Sizing from the tables
# -----------------------------------------------------------------------------

def size_point(table, length_um, gm_id):
    point = gmid.interpolate(table, length_um, gm_id)
    width = DRAIN_A / point["id_w"]
    fingers = max(MIN_FINGERS, FINGER_STEP * math.ceil(width / (MAX_FINGER_UM * FINGER_STEP)))
    finger_um = round(width / fingers, 2)
    width = fingers * finger_um
    cgg = point["cgg_w"] * width
    omega_t = 2 * math.pi * point["ft"]
    rg = amplifier.gate_resistance_ohm(fingers, finger_um, length_um)

    source_coil, gate_coil = 1.5e-9, 25e-9
    for _ in range(20):
        losses = (amplifier.OMEGA0 * gate_coil / 30 + rg
                  + amplifier.OMEGA0 * source_coil / 8 + WIRE_OHM)
        source_coil = (50.0 - losses) / omega_t
        gate_coil = (1 / (amplifier.OMEGA0 ** 2 * cgg) - source_coil
                     + 1 / (amplifier.OMEGA0 ** 2 * amplifier.DC_BLOCK))
    return {
        "length_um": length_um, "gm_id": gm_id, "vgs": point["vgs"],
        "fingers": fingers, "finger_um": finger_um, "width_um": width,
        "cgg": cgg, "ft": point["ft"], "source_coil": source_coil, "gate_coil": gate_coil,
    }


def variant(point, gate_coil):
    return amplifier.netlist(m1=(point["fingers"], point["finger_um"], point["length_um"]),
                             source_coil=point["source_coil"], gate_coil=gate_coil)


def point_name(point):
    return f"L{point['length_um']:g}_gmid{point['gm_id']:g}"


# -----------------------------------------------------------------------------
# Typical corner, every point
# -----------------------------------------------------------------------------

def simulate(point, gate_coil, folder, corner=None):
    text = variant(point, gate_coil)
    head = spice.corner_header(corner) if corner else spice.header()
    sparam = spice.run(head + text + amplifier.SPARAM_DECK, folder / "sparam",
                       expect=("s11_db", "zin_re", "zin_im", "yopt_re_ms", "yopt_im_ms", "nfmin_db"))
    noise = spice.run(head + text + amplifier.NOISE_DECK, folder / "noise", expect=("idd_ma",))
    values = noise_report.read_vectors(folder / "noise" / "noise_vectors.txt")
    factor, gain, _ = noise_report.noise_figure(values)
    sparam.update(idd_ma=noise["idd_ma"], nf_db=10 * math.log10(factor),
                  gain_db=20 * math.log10(gain))
    return sparam


def evaluate(point):
    folder = OUT / point_name(point)
    try:
        first = simulate(point, point["gate_coil"], folder / "table")
        trimmed = point["gate_coil"] - first["zin_im"] / amplifier.OMEGA0
        result = simulate(point, trimmed, folder / "trimmed")
    except (spice.SimulationError, noise_report.NoiseFileError) as error:
        return dict(point, failed=str(error).replace(str(ROOT) + "/", ""))
    return dict(point, gate_coil_trimmed=trimmed, failed="", **result)


# -----------------------------------------------------------------------------
# Candidates over the corners
# -----------------------------------------------------------------------------

def tolerance_deck(gate_coils):
    """S11 over the band for every gate coil and part tolerance, one run."""
    loops = []
    for index, coil in enumerate(gate_coils):
        for coil_tol in GATE_COIL_TOL:
            for block_tol in DC_BLOCK_TOL:
                name = f"s11_{index}_{coil_tol:g}_{block_tol:g}".replace(".", "p")
                loops += [f"alterparam lgate = {coil:.5g}",
                          f"alterparam lgate_tol = {coil_tol:g}",
                          f"alterparam cblock_tol = {block_tol:g}",
                          "reset",
                          "sp lin 27 902e6 928e6",
                          "let worst = vecmax(db(s_1_1))",
                          f'echo "{name} = $&worst"']
    return (amplifier.SUPPLY + amplifier.PORTS + ".control\nset num_threads=1\n"
            + "\n".join(loops) + "\n.endc\n.end\n")


def centre_gate_coil(point, folder):
    """Gate coil with the least worst S11 over corners and part tolerance."""
    coils = [point["gate_coil_trimmed"] * step for step in CENTRE_STEPS]
    deck = tolerance_deck(coils)
    worst = np.full(len(coils), -math.inf)
    nominal = np.full(len(coils), -math.inf)
    for corner in spice.corners():
        figures = spice.run(spice.corner_header(corner) + variant(point, coils[0]) + deck,
                            folder / f"centre_{corner['name']}")
        for index in range(len(coils)):
            for coil_tol in GATE_COIL_TOL:
                for block_tol in DC_BLOCK_TOL:
                    name = f"s11_{index}_{coil_tol:g}_{block_tol:g}".replace(".", "p")
                    if name not in figures:
                        raise spice.SimulationError(f"{folder}: no {name} at {corner['name']}")
                    worst[index] = max(worst[index], figures[name])
            nominal[index] = max(nominal[index], figures[f"s11_{index}_1_1"])
    best = int(np.argmin(worst))
    return {"gate_coil_centred": coils[best], "s11_corners_db": float(nominal[best]),
            "s11_tolerance_db": float(worst[best])}


def corner_figures(point, folder):
    """NF and two-tone IIP3 at every corner with the centred gate coil."""
    import two_tone
    text = variant(point, point["gate_coil_centred"])
    rows = {}
    for corner in spice.corners():
        place = folder / corner["name"]
        figures = simulate(point, point["gate_coil_centred"], place, corner)
        linear = two_tone.linearity(text, corner["process"], corner["temp"], corner["vdd"],
                                    corner["res"], corner["cap"], place / "two_tone", compression=False)
        rows[corner["name"]] = {"nf_db": figures["nf_db"], "gain_db": figures["gain_db"],
                                "s11_db": figures["s11_db"], "iip3_dbm": linear["iip3_dbm"],
                                "slope": linear["slope"]}
    return rows


def qualify(point):
    folder = OUT / point_name(point) / "corners"
    try:
        point = dict(point, **centre_gate_coil(point, folder))
        point["corners"] = corner_figures(point, folder)
    except (spice.SimulationError, noise_report.NoiseFileError, RuntimeError, ValueError) as error:
        return dict(point, failed=str(error).replace(str(ROOT) + "/", ""))
    point["iip3_worst_dbm"] = min(row["iip3_dbm"] for row in point["corners"].values())
    point["nf_worst_db"] = max(row["nf_db"] for row in point["corners"].values())
    return point


def candidates(results):
    low, high = YOPT_MS * (1 - YOPT_SPREAD), YOPT_MS * (1 + YOPT_SPREAD)
    return [row for row in results if not row["failed"] and low <= row["yopt_re_ms"] <= high]


def passes(row):
    return (not row["failed"] and row["iip3_worst_dbm"] >= IIP3_BOUND_DBM + IIP3_MARGIN_DB
            and row["s11_tolerance_db"] <= S11_BOUND_DB)


# -----------------------------------------------------------------------------
# Record
# -----------------------------------------------------------------------------

def sweep_table(results, chosen, valley):
    head = ("L (um)", "gm/ID", "fingers x um", "Cgg (pF)", "fT (GHz)", "Ls (nH)",
            "Lg (nH)", "Lg trim (nH)", "IDD (mA)", "NF (dB)", "Yopt (mS)", "S11 (dB)", "Gain (dB)")
    body = []
    for row in results:
        sizes = (f"{row['length_um']:g}", f"{row['gm_id']:g}", f"{row['fingers']} x {row['finger_um']:g}",
                 f"{row['cgg'] * 1e12:.2f}", f"{row['ft'] / 1e9:.1f}",
                 f"{row['source_coil'] * 1e9:.2f}", f"{row['gate_coil'] * 1e9:.1f}")
        if row["failed"]:
            body.append(sizes + ("failed", "", "", "", "", ""))
            continue
        mark = " *" if row is chosen else " v" if row is valley else ""
        body.append(sizes[:1] + (sizes[1] + mark,) + sizes[2:] + (
            f"{row['gate_coil_trimmed'] * 1e9:.1f}", f"{row['idd_ma']:.2f}", f"{row['nf_db']:.2f}",
            f"{row['yopt_re_ms']:.1f} {row['yopt_im_ms']:+.1f}j", f"{row['s11_db']:.1f}",
            f"{row['gain_db']:.1f}"))
    return ["   " + line for line in gmid.format_table(head, body)]


def corner_table(qualified):
    names = [corner["name"] for corner in spice.corners()]
    head = ("Point", "Lg (nH)", "S11 corners (dB)", "S11 tolerance (dB)", "Corner",
            "NF (dB)", "Gain (dB)", "IIP3 (dBm)", "slope")
    body = []
    for row in qualified:
        label = f"L {row['length_um']:g}, gm/ID {row['gm_id']:g}"
        if row["failed"]:
            body.append((label, "", "", "", "failed", "", "", "", ""))
            continue
        for index, name in enumerate(names):
            figures = row["corners"][name]
            first = (label, f"{row['gate_coil_centred'] * 1e9:.2f}", f"{row['s11_corners_db']:.1f}",
                     f"{row['s11_tolerance_db']:.1f}") if index == 0 else ("", "", "", "")
            body.append(first + (name, f"{figures['nf_db']:.2f}", f"{figures['gain_db']:.1f}",
                                 f"{figures['iip3_dbm']:.1f}", f"{figures['slope']:.2f}"))
    return ["   " + line for line in gmid.format_table(head, body)]


def write_record(results, qualified, chosen, valley, path):
    lines = [
        "2. Input device bias sweep",
        "==========================",
        "",
        "The drain current is held at 3.0 mA while the gate bias moves. For each",
        "gm/ID the tables of section 1 give W, Cgg and fT, Ls follows from the real",
        "part of the input impedance with the series losses included, and Lg from",
        "resonance with the 10 pF DC block. Lg is then trimmed once by the simulated",
        "Im Zin. M1 has a multiple of 60 fingers, at least 120, so that the mirror's",
        "thirtieth is an even count. NF (50 ohm at 290 K), Yopt and S11 come from",
        "ngspice on the whole amplifier, schematic, tt, 27 C, 1.8 V, with the R_g",
        "estimate of scripts/amplifier.py. Every figure of this section is made by",
        "``make bias-sweep`` (scripts/bias_sweep.py).",
        "",
        "Table 2 lists every point. The points whose Re Yopt lies within 15 % of",
        "20 mS have the noise match on the power match and are the candidates.",
        "",
        ".. table:: Table 2. Bias sweep at ID = 3.0 mA, tt, 27 C, 1.8 V",
        "",
    ]
    lines += sweep_table(results, chosen, valley)
    lines.append("")
    for row in results:
        if row["failed"]:
            lines += [f"The point at L = {row['length_um']:g} um and gm/ID = {row['gm_id']:g} S/A "
                      f"failed in ngspice ({row['failed']}).", ""]
    lines += [
        "Each candidate and the NF valley point (marked v) were then taken over the",
        "four corners of the specification. The gate coil was centred by stepping it",
        "from 0.94 to 1.06 times its typical trim and keeping the value with the",
        "least worst S11 from 902 to 928 MHz over the corners, with the gate coil",
        "at 0.95, 1 and 1.05 times and the DC block at 0.9, 1 and 1.1 times its",
        "value. NF, gain and the two-tone IIP3 of scripts/two_tone.py were then run",
        "at each corner. The compression point of the chosen device is in the",
        "linearity record. Table 3 gives the results.",
        "",
        ".. table:: Table 3. Candidates over the corners, schematic",
        "",
    ]
    lines += corner_table(qualified)
    lines.append("")
    lines += gmid.wrap(
        f"A candidate is kept when its IIP3 is at least {IIP3_BOUND_DBM + IIP3_MARGIN_DB:g} dBm at every "
        f"corner, 3 dB above the specification's {IIP3_BOUND_DBM:g} dBm, and its S11 with the parts at "
        f"tolerance is at most {S11_BOUND_DB:g} dB at every corner. The kept candidate with the "
        "lowest NF at tt is chosen (marked ``*``).") + [""]
    if chosen:
        lines += gmid.wrap(
            f"The chosen point is L = {chosen['length_um']:g} um at gm/ID = {chosen['gm_id']:g} S/A, "
            f"{chosen['fingers']} fingers of {chosen['finger_um']:g} um, Cgg "
            f"{chosen['cgg'] * 1e12:.2f} pF, Ls {chosen['source_coil'] * 1e9:.2f} nH and Lg "
            f"{chosen['gate_coil_centred'] * 1e9:.2f} nH. Its NF is {chosen['nf_db']:.2f} dB at tt and "
            f"{chosen['nf_worst_db']:.2f} dB at the worst corner, and its least IIP3 is "
            f"{chosen['iip3_worst_dbm']:.1f} dBm.") + [""]
    else:
        lines += ["No candidate met both conditions.", ""]
    if valley and not valley["failed"]:
        lines += gmid.wrap(
            f"The NF valley at L = {valley['length_um']:g} um and gm/ID = {valley['gm_id']:g} S/A "
            f"reads {valley['nf_db']:.2f} dB at tt with Re Yopt {valley['yopt_re_ms']:.1f} mS. It is kept "
            f"as the recorded alternative. Its least IIP3 over the corners is "
            f"{valley['iip3_worst_dbm']:.1f} dBm and its S11 with the parts at tolerance is "
            f"{valley['s11_tolerance_db']:.1f} dB, so it was left because it gives up the margin of the "
            "two rows that have the least for a lower NF on a model that has no induced gate noise.") + [""]
    lines += [
        "Figure 2 shows NF against gm/ID for the three lengths.",
        "",
        ".. figure:: bias_sweep.png",
        "",
        "   Figure 2. NF at 915 MHz against gm/ID at 3.0 mA, schematic, tt, 27 C",
        "",
    ]
    path.write_text("\n".join(lines))


def write_plot(results, chosen, valley, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for length in LENGTHS_UM:
        rows = [row for row in results if row["length_um"] == length and not row["failed"]]
        axis.plot([row["gm_id"] for row in rows], [row["nf_db"] for row in rows],
                  marker="o", markersize=3, label=f"L = {length:g} um")
        near = [row for row in candidates(rows)]
        axis.plot([row["gm_id"] for row in near], [row["nf_db"] for row in near], "ks",
                  markerfacecolor="none", markersize=7)
    if valley:
        axis.plot(valley["gm_id"], valley["nf_db"], "bv", markersize=10, label="NF valley")
    if chosen:
        axis.plot(chosen["gm_id"], chosen["nf_db"], "r*", markersize=14, label="chosen")
    axis.set_xlabel("gm/ID (S/A)")
    axis.set_ylabel("NF at 915 MHz (dB)")
    axis.set_title("ID = 3.0 mA, squares: Re Yopt within 15 % of 20 mS")
    axis.grid(True, alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(path)


def main():
    table = gmid.load_table(ROOT / "build" / "gmid" / "gmid.csv")
    points = []
    for length in LENGTHS_UM:
        for target in GM_ID:
            try:
                points.append(size_point(table, length, target))
            except ValueError as error:
                print(f"skipped L = {length} um, gm/ID = {target}: {error}")
    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(evaluate, points))
    good = [row for row in results if not row["failed"]]
    if not good:
        raise RuntimeError("every point failed")
    valley = min(good, key=lambda row: row["nf_db"])
    chosen_from = candidates(results)
    if not chosen_from:
        raise RuntimeError("no point has Re Yopt within 15 % of 20 mS")
    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        qualified = list(pool.map(qualify, chosen_from + [valley]))
    valley_row = qualified.pop()
    kept = [row for row in qualified if passes(row)]
    chosen = min(kept, key=lambda row: row["nf_db"]) if kept else None
    chosen_in_results = next((row for row in results if chosen and point_name(row) == point_name(chosen)), None)
    write_record(results, qualified, chosen, valley_row, ROOT / "doc" / "bias_sweep.rst")
    write_plot(results, chosen_in_results, valley, ROOT / "doc" / "bias_sweep.png")
    for row in qualified + [valley_row]:
        if row["failed"]:
            print(f"{point_name(row)}: failed, {row['failed']}")
            continue
        print(f"{point_name(row)}: NF {row['nf_db']:.2f} dB tt, {row['nf_worst_db']:.2f} dB worst, "
              f"Yopt {row['yopt_re_ms']:.1f} mS, S11 tolerance {row['s11_tolerance_db']:.1f} dB, "
              f"IIP3 worst {row['iip3_worst_dbm']:.1f} dBm, Lg {row['gate_coil_centred'] * 1e9:.2f} nH")
    if not chosen:
        raise RuntimeError("no candidate keeps the IIP3 margin and the match at tolerance")
    print(f"chosen: L {chosen['length_um']:g} um, gm/ID {chosen['gm_id']:g}, "
          f"{chosen['fingers']} x {chosen['finger_um']:g} um, Ls {chosen['source_coil'] * 1e9:.2f} nH, "
          f"Lg {chosen['gate_coil_centred'] * 1e9:.2f} nH")


if __name__ == "__main__":
    main()
