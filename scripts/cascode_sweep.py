#!/usr/bin/env python3
# =============================================================================
# cascode_sweep.py  cascode width against noise and middle-node loading
# =============================================================================
"""Sweep the cascode width with the input device of ip/bielna_core.spice.

A narrow cascode has a high source impedance, so its own channel noise
reaches the output. A wide one loads the middle node, where the capacitance
shunts M1's noise current and signal away from the tank. A wide one also
runs at the least overdrive, which is lowest fast and cold."""

import math
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import amplifier
import gmid
import noise_report
import spice

ROOT = spice.ROOT
OUT = ROOT / "build" / "cascode_sweep"
FINGER_UM = 5.0
LENGTH_UM = 0.15
FINGERS = (8, 12, 16, 24, 32, 40, 60, 80, 120)
FLAT_DB = 0.01
COLD_CORNER = "ff_n40C_1v98"
IIP3_FLOOR_DBM = -9.0
OVERDRIVE_MIN_V = 0.05
WORKERS = 3

MIDDLE_PROBE = """
.control
set num_threads=1
op
let vds1 = v(xdut.mid) - v(xdut.s)
let cmid_ff = (abs(@m.xdut.xcore.xm2a.msky130_fd_pr__nfet_01v8[cgs]) + abs(@m.xdut.xcore.xm2a.msky130_fd_pr__nfet_01v8[cbs]) + abs(@m.xdut.xcore.xm2b.msky130_fd_pr__nfet_01v8[cgs]) + abs(@m.xdut.xcore.xm2b.msky130_fd_pr__nfet_01v8[cbs]) + abs(@m.xdut.xcore.xm2c.msky130_fd_pr__nfet_01v8[cgs]) + abs(@m.xdut.xcore.xm2c.msky130_fd_pr__nfet_01v8[cbs]) + abs(@m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[cbd]) + abs(@m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[cgd]))*1e15
let vov2 = @m.xdut.xcore.xm2b.msky130_fd_pr__nfet_01v8[vgs] - @m.xdut.xcore.xm2b.msky130_fd_pr__nfet_01v8[vth]
let vov1 = @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[vgs] - @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[vth]
let vds2 = @m.xdut.xcore.xm2b.msky130_fd_pr__nfet_01v8[vds]
echo "vds1 = $&vds1"
echo "cmid_ff = $&cmid_ff"
echo "vov2 = $&vov2"
echo "vov1 = $&vov1"
echo "vds2 = $&vds2"
.endc
"""

PROBE_SOURCES = ("VEMF EMF 0 dc 0\nXSRC EMF IN board_source\nXIN IN RFIN board_input\n"
                 "XMIX RFOUT VDD 0 board_mixer\n")


def evaluate(fingers):
    import two_tone
    folder = OUT / f"nf{fingers}"
    text = amplifier.netlist(m2=(fingers, FINGER_UM, LENGTH_UM))
    head = spice.header()
    cold = next(corner for corner in spice.corners() if corner["name"] == COLD_CORNER)
    probe = amplifier.SUPPLY + MIDDLE_PROBE.replace(".control", PROBE_SOURCES + ".control") + ".end\n"
    expect = ("vds1", "cmid_ff", "vov2", "vov1", "vds2")
    try:
        noise = spice.run(head + text + amplifier.NOISE_DECK, folder / "noise", expect=("idd_ma",))
        values = noise_report.read_vectors(folder / "noise" / "noise_vectors.txt")
        factor, gain, source_term = noise_report.noise_figure(values)
        terms = noise_report.group_shares(values, source_term)
        sparam = spice.run(head + text + amplifier.SPARAM_DECK, folder / "sparam", expect=("s11_db",))
        middle = spice.run(head + text + probe, folder / "op", expect=expect)
        fast = spice.run(spice.corner_header(cold) + text + probe, folder / "op_cold", expect=expect)
        linear = two_tone.linearity(text, cold["process"], cold["temp"], cold["vdd"],
                                    cold["res"], cold["cap"], folder / "two_tone_cold", compression=False)
    except (spice.SimulationError, noise_report.NoiseFileError, RuntimeError, ValueError) as error:
        return {"fingers": fingers, "failed": str(error).replace(str(ROOT) + "/", "")}
    return {"fingers": fingers, "failed": "", "nf_db": 10 * math.log10(factor),
            "gain_db": 20 * math.log10(gain), "term_m2": terms["m2"], "term_m1": terms["m1"],
            "s11_db": sparam["s11_db"], "vds1": middle["vds1"], "cmid_ff": middle["cmid_ff"],
            "vov2_cold": fast["vov2"], "vds2_cold": fast["vds2"], "vds1_cold": fast["vds1"],
            "iip3_cold_dbm": linear["iip3_dbm"], "slope_cold": linear["slope"]}


def write_record(results, best, path):
    lines = [
        "3. Cascode width sweep",
        "======================",
        "",
        f"The cascode width was swept with the chosen input device, {FINGER_UM:g} um fingers at",
        f"L = {LENGTH_UM:g} um, by ``make cascode-sweep`` (scripts/cascode_sweep.py). Every",
        "figure is from ngspice on the whole amplifier in high gain, schematic. The width",
        "is the on-state total of M2A and M2B, with M2A at a quarter of it and the",
        "low-gain device M2C as wide as M2B and off. NF, the M1 and M2 terms (their",
        "shares of F - 1), gain, S11, C_mid and VDS1 are at tt, 27 C, 1.8 V. C_mid is",
        "the operating-point capacitance at the middle node from the gate and bulk of",
        "M2A, M2B and M2C and from M1's drain, and VDS1 is M1's drain-source voltage.",
        f"M2B's overdrive (VGS - Vth), its VDS and the two-tone IIP3 are at {COLD_CORNER},",
        "where the overdrive is least.",
        "",
        "Table 4 lists every point.",
        "",
        ".. table:: Table 4. Cascode width sweep",
        "",
    ]
    head = ("fingers", "W (um)", "NF (dB)", "M1 term", "M2 term", "Gain (dB)", "S11 (dB)",
            "C_mid (fF)", "VDS1 (V)", "Vov2 cold (mV)", "VDS2 cold (V)", "IIP3 cold (dBm)")
    body = []
    for row in results:
        if row["failed"]:
            body.append((str(row["fingers"]), f"{row['fingers'] * FINGER_UM:g}", "failed",
                         "", "", "", "", "", "", "", "", ""))
            continue
        chosen = " *" if row is best else ""
        body.append((f"{row['fingers']}{chosen}", f"{row['fingers'] * FINGER_UM:g}",
                     f"{row['nf_db']:.3f}", f"{row['term_m1']:.4f}", f"{row['term_m2']:.4f}",
                     f"{row['gain_db']:.2f}", f"{row['s11_db']:.1f}", f"{row['cmid_ff']:.0f}",
                     f"{row['vds1']:.3f}", f"{row['vov2_cold'] * 1e3:.0f}", f"{row['vds2_cold']:.3f}",
                     f"{row['iip3_cold_dbm']:.1f}"))
    lines += ["   " + line for line in gmid.format_table(head, body)]
    lines.append("")
    for row in results:
        if row["failed"]:
            lines += [f"The point with {row['fingers']} fingers failed in ngspice ({row['failed']}).", ""]
    lines += [
        f"Below about {OVERDRIVE_MIN_V * 1e3:g} mV of overdrive at {COLD_CORNER} the cascode sits in weak",
        "inversion, and the IIP3 at that corner falls as the overdrive does. The widths",
        f"that keep at least {OVERDRIVE_MIN_V * 1e3:g} mV and an IIP3 of at least {IIP3_FLOOR_DBM:g} dBm there are kept,",
        f"and of those within {FLAT_DB:g} dB of the least NF the narrowest is chosen, {best['fingers']} fingers",
        f"({best['fingers'] * FINGER_UM:g} um, marked ``*``). There the cascode adds {best['term_m2']:.4f} to F - 1",
        f"and its IIP3 at {COLD_CORNER} is {best['iip3_cold_dbm']:.1f} dBm. A wider cascode lowers NF by",
        "a few hundredths of a dB at tt but runs in weak inversion when fast and cold.",
        "",
        "Figure 3 shows NF and the cascode term against the cascode width.",
        "",
        ".. figure:: cascode_sweep.png",
        "",
        "   Figure 3. NF and cascode share of F - 1 against cascode width, schematic, tt, 27 C",
        "",
    ]
    path.write_text("\n".join(lines))


def write_plot(results, best, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    rows = [row for row in results if not row["failed"]]
    width = [row["fingers"] * FINGER_UM for row in rows]
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    axis.plot(width, [row["nf_db"] for row in rows], "o-", label="NF")
    axis.plot(best["fingers"] * FINGER_UM, best["nf_db"], "r*", markersize=14, label="chosen")
    axis.set_xscale("log")
    axis.set_xlabel("cascode width (um)")
    axis.set_ylabel("NF at 915 MHz (dB)")
    axis.grid(True, alpha=0.3)
    other = axis.twinx()
    other.plot(width, [row["term_m2"] for row in rows], "s--", color="tab:green", label="M2 term")
    other.set_ylabel("M2 share of F - 1")
    lines = axis.get_legend_handles_labels()
    more = other.get_legend_handles_labels()
    axis.legend(lines[0] + more[0], lines[1] + more[1], loc="upper center")
    figure.tight_layout()
    figure.savefig(path)


def main():
    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(evaluate, FINGERS))
    good = [row for row in results if not row["failed"]]
    if not good:
        raise RuntimeError("every cascode point failed")
    linear = [row for row in good if row["iip3_cold_dbm"] >= IIP3_FLOOR_DBM
              and row["vov2_cold"] >= OVERDRIVE_MIN_V]
    if not linear:
        raise RuntimeError(f"no cascode width keeps IIP3 at {IIP3_FLOOR_DBM:g} dBm and "
                           f"{OVERDRIVE_MIN_V * 1e3:g} mV of overdrive at {COLD_CORNER}")
    least = min(row["nf_db"] for row in linear)
    best = min((row for row in linear if row["nf_db"] <= least + FLAT_DB),
               key=lambda row: row["fingers"])
    write_record(results, best, ROOT / "doc" / "cascode_sweep.rst")
    write_plot(results, best, ROOT / "doc" / "cascode_sweep.png")
    for row in results:
        if row["failed"]:
            print(f"{row['fingers']} fingers: failed, {row['failed']}")
        else:
            print(f"{row['fingers']} fingers: NF {row['nf_db']:.3f} dB, M2 {row['term_m2']:.4f}, "
                  f"gain {row['gain_db']:.2f} dB, C_mid {row['cmid_ff']:.0f} fF, VDS1 {row['vds1']:.3f} V, "
                  f"Vov2 cold {row['vov2_cold'] * 1e3:.0f} mV, IIP3 cold {row['iip3_cold_dbm']:.1f} dBm")
    print(f"chosen: {best['fingers']} fingers of {FINGER_UM:g} um")


if __name__ == "__main__":
    main()
