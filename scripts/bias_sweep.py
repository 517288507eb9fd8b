#!/usr/bin/env python3
# =============================================================================
# bias_sweep.py  power-constrained input device sweep
# =============================================================================
"""At 3.0 mA, size M1 for each gate bias from the gm/ID tables, set Ls from
the real-part condition and Lg from resonance, then simulate NF and Yopt.

    Re Zin = wT Ls + R_Lg + R_g + R_Ls + R_wire = 50 ohm
    w0^2 (Lg + Ls - 1 / (w0^2 C_dc)) Cgg = 1

One trim of Lg follows from the simulated Im Zin, because Cgg leaves out the
pad, Cgd's Miller share and the wires."""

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
GM_ID = tuple(float(value) for value in range(8, 19))
MAX_FINGER_UM = 6.0
MIN_FINGERS = 90
WIRE_OHM = 0.4
IIP3_BOUND_DBM = -12.0
IIP3_MARGIN_DB = 3.0
VGS_SPREAD = 0.025
WORKERS = 4


# -----------------------------------------------------------------------------
# Sizing from the tables
# -----------------------------------------------------------------------------

def third_order(curve, vgs, width_um):
    """gm and g3 (A/V^3) of the device scaled to width_um, at vgs."""
    voltage = curve["vgs_v"]
    current = curve["id_a"] * width_um / 450.0
    first = np.gradient(current, voltage)
    third = np.gradient(np.gradient(first, voltage), voltage) / 6.0
    return float(np.interp(vgs, voltage, first)), float(np.interp(vgs, voltage, third))


def iip3_estimate_dbm(gm, g3, cgg):
    """Gate intercept referred to the available source power, no feedback."""
    if g3 == 0.0:
        return math.inf
    amplitude = math.sqrt(4.0 / 3.0 * abs(gm / g3))
    input_gain = 1.0 / (50.0 * amplifier.OMEGA0 * cgg)
    power = (amplitude / input_gain) ** 2 / (2 * 50.0)
    return 10 * math.log10(power / 1e-3)


def size_point(table, length_um, gm_id):
    point = gmid.interpolate(table, length_um, gm_id)
    width = DRAIN_A / point["id_w"]
    fingers = max(MIN_FINGERS, 30 * math.ceil(width / (MAX_FINGER_UM * 30)))
    finger_um = round(width / fingers, 2)
    width = fingers * finger_um
    cgg = point["cgg_w"] * width
    omega_t = 2 * math.pi * point["ft"]
    rg = amplifier.gate_resistance(fingers, finger_um, length_um)

    source_coil, gate_coil = 1.5e-9, 25e-9
    for _ in range(20):
        losses = (amplifier.OMEGA0 * gate_coil / 30 + rg
                  + amplifier.OMEGA0 * source_coil / 8 + WIRE_OHM)
        source_coil = (50.0 - losses) / omega_t
        gate_coil = (1 / (amplifier.OMEGA0 ** 2 * cgg) - source_coil
                     + 1 / (amplifier.OMEGA0 ** 2 * amplifier.DC_BLOCK))

    # The g3 null moves with threshold, so the least intercept within
    # 25 mV of the bias is kept rather than the value at the bias alone.
    matches = [key for key in table if math.isclose(key, length_um, abs_tol=1e-6)]
    iip3 = min(iip3_estimate_dbm(*third_order(table[matches[0]], point["vgs"] + shift, width), cgg)
               for shift in np.linspace(-VGS_SPREAD, VGS_SPREAD, 11))
    return {
        "length_um": length_um, "gm_id": gm_id, "vgs": point["vgs"],
        "fingers": fingers, "finger_um": finger_um, "width_um": width,
        "cgg": cgg, "gm": gm_id * DRAIN_A, "ft": point["ft"], "rg": rg,
        "source_coil": source_coil, "gate_coil": gate_coil,
        "iip3_dbm": iip3,
    }


# -----------------------------------------------------------------------------
# Simulation
# -----------------------------------------------------------------------------

def simulate(point, gate_coil, folder):
    text = amplifier.netlist(m1=(point["fingers"], point["finger_um"], point["length_um"]),
                             source_coil=point["source_coil"], gate_coil=gate_coil)
    head = spice.header()
    sparam = spice.run(head + text + amplifier.SPARAM_DECK, folder / "sparam",
                       expect=("s11_db", "zin_re", "zin_im", "yopt_re_ms", "yopt_im_ms", "nfmin_db"))
    noise = spice.run(head + text + amplifier.NOISE_DECK, folder / "noise", expect=("idd_ma",))
    values = noise_report.read_vectors(folder / "noise" / "noise_vectors.txt")
    factor, gain, _ = noise_report.noise_figure(values)
    sparam.update(idd_ma=noise["idd_ma"], nf_db=10 * math.log10(factor),
                  gain_db=20 * math.log10(gain))
    return sparam


def evaluate(point):
    name = f"L{point['length_um']:g}_gmid{point['gm_id']:g}"
    folder = OUT / name
    try:
        first = simulate(point, point["gate_coil"], folder / "table")
        trimmed = point["gate_coil"] - first["zin_im"] / amplifier.OMEGA0
        result = simulate(point, trimmed, folder / "trimmed")
    except (spice.SimulationError, noise_report.NoiseFileError) as error:
        return dict(point, failed=str(error).replace(str(ROOT) + "/", ""))
    return dict(point, gate_coil_trimmed=trimmed, failed="", **result)


# -----------------------------------------------------------------------------
# Record
# -----------------------------------------------------------------------------

def choose(results):
    allowed = [row for row in results
               if not row["failed"] and row["iip3_dbm"] >= IIP3_BOUND_DBM + IIP3_MARGIN_DB]
    if not allowed:
        raise RuntimeError("no point meets the IIP3 bound")
    return min(allowed, key=lambda row: row["nf_db"])


def write_record(results, best, path):
    lines = [
        "2. Input device bias sweep",
        "==========================",
        "",
        "The drain current is held at 3.0 mA while the gate bias moves. For each",
        "gm/ID the tables of section 1 give W, Cgg and fT, Ls follows from the real",
        "part of the input impedance with the series losses included, and Lg from",
        "resonance with the 10 pF DC block. Lg is then trimmed once by the simulated",
        "Im Zin. NF (50 ohm at 290 K), Yopt and S11 come from ngspice on the whole",
        "amplifier, schematic, tt, 27 C, 1.8 V, made by ``make bias-sweep``",
        "(scripts/bias_sweep.py). The IIP3 estimate is the gate intercept",
        "(4/3 gm/g3)^0.5 from the tables referred to the source, without the",
        "feedback of Ls, so it is pessimistic. It is the least value within 25 mV",
        "of the bias, because the null of g3 moves with the threshold voltage.",
        "",
        "Table 2 lists every point. Points under the IIP3 bound of -12 dBm are",
        "marked (x), and only points 3 dB or more above it are chosen from, to",
        "leave room for the corners and the error of the estimate.",
        "",
        ".. table:: Table 2. Bias sweep at ID = 3.0 mA",
        "",
    ]
    head = ("L (um)", "gm/ID", "fingers x um", "Cgg (pF)", "fT (GHz)", "Ls (nH)",
            "Lg (nH)", "Lg trim (nH)", "IDD (mA)", "NF (dB)", "Yopt (mS)",
            "S11 (dB)", "Gain (dB)", "IIP3 est. (dBm)")
    body = []
    failures = []
    for row in results:
        if row["failed"]:
            failures.append(row)
            body.append((f"{row['length_um']:g}", f"{row['gm_id']:g}",
                         f"{row['fingers']} x {row['finger_um']:g}", f"{row['cgg'] * 1e12:.2f}",
                         f"{row['ft'] / 1e9:.1f}", f"{row['source_coil'] * 1e9:.2f}",
                         f"{row['gate_coil'] * 1e9:.1f}", "failed", "", "", "", "", "",
                         f"{row['iip3_dbm']:.1f}"))
            continue
        mark = "" if row["iip3_dbm"] >= IIP3_BOUND_DBM else " (x)"
        chosen = " *" if row is best else ""
        body.append((f"{row['length_um']:g}", f"{row['gm_id']:g}{chosen}",
                     f"{row['fingers']} x {row['finger_um']:g}", f"{row['cgg'] * 1e12:.2f}",
                     f"{row['ft'] / 1e9:.1f}", f"{row['source_coil'] * 1e9:.2f}",
                     f"{row['gate_coil'] * 1e9:.1f}", f"{row['gate_coil_trimmed'] * 1e9:.1f}",
                     f"{row['idd_ma']:.2f}", f"{row['nf_db']:.2f}",
                     f"{row['yopt_re_ms']:.1f} {row['yopt_im_ms']:+.1f}j",
                     f"{row['s11_db']:.1f}", f"{row['gain_db']:.1f}",
                     f"{row['iip3_dbm']:.1f}{mark}"))
    lines += ["   " + line for line in gmid.format_table(head, body)]
    lines.append("")
    for row in failures:
        lines += [f"The point at L = {row['length_um']:g} um and gm/ID = {row['gm_id']:g} S/A "
                  f"failed in ngspice ({row['failed']}).", ""]
    lines += [
        f"The valley 3 dB inside the bound is at L = {best['length_um']:g} um and gm/ID = "
        f"{best['gm_id']:g} S/A (marked *), {best['fingers']} fingers of "
        f"{best['finger_um']:g} um, with NF {best['nf_db']:.2f} dB and Yopt "
        f"{best['yopt_re_ms']:.1f} {best['yopt_im_ms']:+.1f}j mS against 20 mS for a",
        "noise match on the power match.",
        "",
        "Figure 2 shows NF against gm/ID for the three lengths.",
        "",
        ".. figure:: bias_sweep.png",
        "",
        "   Figure 2. NF at 915 MHz against gm/ID at 3.0 mA, schematic, tt, 27 C",
        "",
    ]
    path.write_text("\n".join(lines))


def write_plot(results, best, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for length in LENGTHS_UM:
        rows = [row for row in results if row["length_um"] == length and not row["failed"]]
        axis.plot([row["gm_id"] for row in rows], [row["nf_db"] for row in rows],
                  marker="o", label=f"L = {length:g} um")
        for row in rows:
            if row["iip3_dbm"] < IIP3_BOUND_DBM:
                axis.plot(row["gm_id"], row["nf_db"], "kx", markersize=9)
    axis.plot(best["gm_id"], best["nf_db"], "r*", markersize=14, label="chosen")
    axis.set_xlabel("gm/ID (S/A)")
    axis.set_ylabel("NF at 915 MHz (dB)")
    axis.set_title("ID = 3.0 mA, x: under the IIP3 bound")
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
    best = choose(results)
    write_record(results, best, ROOT / "doc" / "bias_sweep.rst")
    write_plot(results, best, ROOT / "doc" / "bias_sweep.png")
    for row in results:
        if row["failed"]:
            print(f"L {row['length_um']:g} gm/ID {row['gm_id']:g}: failed, {row['failed']}")
            continue
        print(f"L {row['length_um']:g} gm/ID {row['gm_id']:g}: NF {row['nf_db']:.2f} dB, "
              f"S11 {row['s11_db']:.1f} dB, Yopt {row['yopt_re_ms']:.1f}{row['yopt_im_ms']:+.1f}j mS, "
              f"IIP3 est {row['iip3_dbm']:.1f} dBm")
    print(f"chosen: L {best['length_um']:g} um, gm/ID {best['gm_id']:g}, "
          f"{best['fingers']} x {best['finger_um']:g} um, Ls {best['source_coil'] * 1e9:.2f} nH, "
          f"Lg {best['gate_coil_trimmed'] * 1e9:.2f} nH")


if __name__ == "__main__":
    main()
