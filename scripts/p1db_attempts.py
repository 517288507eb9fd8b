# =============================================================================
# p1db_attempts.py  Three attempts at the low-gain input P1dB budget
# =============================================================================
"""Low-gain input P1dB of the schematic amplifier and of three variants that
each cut M1's gate-source swing in low gain, with the rows that each variant
puts at risk: low-gain NF at ss_085C_1v62, low-gain S11 from 902 to 928 MHz at
every corner, high-gain NF at typical, and the low-gain supply current.

    python3 scripts/p1db_attempts.py --record doc/p1db_attempts.rst

A1  switched shunt resistor at the pad, DC-blocked, on in low gain
A2  switched resistor in series with the source coil, shorted in high gain
A3  more reference current in low gain, an ideal switched source into IREF

Each variant's size is the strongest that keeps low-gain S11 at -9 dB or
better at typical (A1, A2) or the low-gain supply within the 6 mA row (A3),
or the weakest tried where none does.
The switches are kit transistors; the attempt parts that are not drawn
(coupling capacitor, resistors, A3's source) are ideal."""

import argparse
import json
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import amplifier
import gmid
import noise_report
import spice
import two_tone

ROOT = spice.ROOT
OUT = ROOT / "build" / "p1db_attempts"
WORKERS = 2

P1DB_CORNER = "ff_n40C_1v98"     # least low-gain P1dB of make linearity
NF_CORNER = "ss_085C_1v62"       # greatest low-gain NF
TYPICAL = "tt_027C_1v80"
REFERENCE_DBM = -30.0
COARSE_DBM = tuple(-22.5 + 2.5 * index for index in range(10))
FINE_STEP_DB = 0.5
S11_AIM_DB = -9.0                # 1 dB inside the -8 dB row
IDD_LIMIT_MA = 6.0
NF_LOW_LIMIT_DB = 6.5
BUDGET_DBM = -10.0

# Parts added inside the top cell, before its .ends. GL_B is a local inverter
# output, high in high gain.
SHUNT = """
CSH1 RFIN NSH1 10p
RSH1 NSH1 NSW1 {value:g}
XSW1 NSW1 GAIN_LOW VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4
+ ad=5.8 as=5.8 pd=41 ps=41
"""
DEGENERATION = """
XIVP GL_B GAIN_LOW VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XIVN GL_B GAIN_LOW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
RDEG SX SC {value:g}
XSWD SX GL_B SC VSS sky130_fd_pr__nfet_01v8 w=400 l=0.15 nf=80
+ ad=116 as=116 pd=820 ps=820
"""
BOOST = """
GBOOST VDD IREF GAIN_LOW VSS {siemens:.6e}
"""

ATTEMPTS = {
    "A1": {"title": "shunt resistor at the pad", "unit": "ohm", "values": (1000, 500, 300, 200, 150, 100, 75)},
    "A2": {"title": "resistor in series with the source coil", "unit": "ohm", "values": (1, 2, 3, 5, 10, 20)},
    "A3": {"title": "reference current raised in low gain", "unit": "uA", "values": (25, 50, 75, 100)},
}


NAMES = ["base", "A1", "A2", "A3"]


def variant(name, value):
    text = amplifier.netlist()
    if name == "base":
        return text
    if name == "A1":
        parts = SHUNT.format(value=value)
    elif name == "A2":
        if "RWS S SC 0.2" not in text:
            raise RuntimeError("no source wire RWS S SC 0.2 in the top cell")
        text = text.replace("RWS S SC 0.2", "RWS S SX 0.2")
        parts = DEGENERATION.format(value=value)
    elif name == "A3":
        parts = BOOST.format(siemens=value * 1e-6 / 1.8)
    else:
        raise ValueError(name)
    if ".ends bielna\n" not in text:
        raise RuntimeError("no .ends bielna in the netlist")
    return text.replace(".ends bielna\n", parts + ".ends bielna\n", 1)


SPARAM = amplifier.SUPPLY + amplifier.PORTS + """
.control
set num_threads=1
op
let idd_ma = -i(vsup)*1e3
echo "idd_ma = $&idd_ma"
sp lin 3 902e6 928e6 1
let s11_worst = vecmax(db(s_1_1))
echo "s11_db = $&s11_worst"
.endc
.end
"""


def corner(name):
    return next(row for row in spice.corners() if row["name"] == name)


def small_signal(text, mode, corner_name, folder):
    head = spice.corner_header(corner(corner_name))
    netlist = two_tone.mode_netlist(text, mode)
    sparam = spice.run(head + netlist + SPARAM, folder / "sparam", expect=("s11_db", "idd_ma"))
    spice.run(head + netlist + amplifier.NOISE_DECK, folder / "noise", expect=("idd_ma",))
    values = noise_report.read_vectors(folder / "noise" / "noise_vectors.txt")
    factor, _, _ = noise_report.noise_figure(values)
    return {"s11_db": sparam["s11_db"], "idd_ma": sparam["idd_ma"], "nf_db": 10 * math.log10(factor)}


def p1db(text, folder):
    """Low-gain compression at P1DB_CORNER from REFERENCE_DBM, coarse then fine."""
    row = corner(P1DB_CORNER)
    head = spice.corner_header(row)
    netlist = two_tone.mode_netlist(text, "low")

    def gain_at(level):
        deck = two_tone.compression_deck(netlist, head, level)
        place = two_tone.level_folder(folder, "compression", level)
        # A level already run on the same deck is read again, not rerun
        if (place / "run.spice").is_file() and (place / "run.spice").read_text() == deck \
                and (place / two_tone.WAVE).is_file():
            times, values = two_tone.read_wave(place / two_tone.WAVE)
        else:
            times, values = two_tone.simulate(deck, place)
        return two_tone.tone_gain(times, values, level)

    gains = {REFERENCE_DBM: gain_at(REFERENCE_DBM)}
    for level in COARSE_DBM:
        gains[level] = gain_at(level)
        if gains[level] <= gains[REFERENCE_DBM] - 1.0:
            break
    coarse = two_tone.compression_point(gains)
    lower = max(level for level in gains if level < coarse)
    upper = min(level for level in gains if level >= coarse)
    level = lower + FINE_STEP_DB
    while level < upper - FINE_STEP_DB / 2:
        gains[level] = gain_at(level)
        level += FINE_STEP_DB
    return two_tone.compression_point(gains)


def choose(name):
    """Strongest value of an attempt that keeps its guard (S11 or supply)."""
    chosen, tried = None, []
    for value in ATTEMPTS[name]["values"]:
        figures = small_signal(variant(name, value), "low", TYPICAL, OUT / name / f"size_{value:g}")
        tried.append((value, figures))
        keeps = figures["idd_ma"] <= IDD_LIMIT_MA if name == "A3" else figures["s11_db"] <= S11_AIM_DB
        if not keeps:
            break
        chosen = value
    return chosen, tried


def evaluate(name):
    started = time.monotonic()
    try:
        if name == "base":
            value, tried = None, []
        else:
            value, tried = choose(name)
            if value is None:
                value = ATTEMPTS[name]["values"][0]
        text = variant(name, value)
        folder = OUT / name
        result = {"name": name, "value": value, "tried": tried, "failed": "",
                  "p1db_dbm": p1db(text, folder / "p1db"),
                  "low_nf": small_signal(text, "low", NF_CORNER, folder / "low_nf"),
                  "high_tt": small_signal(text, "high", TYPICAL, folder / "high_tt"),
                  "low_tt": small_signal(text, "low", TYPICAL, folder / "low_tt")}
        result["s11_low"] = max(small_signal(text, "low", row["name"], folder / f"s11_{row['name']}")["s11_db"]
                                for row in spice.corners())
    except (spice.SimulationError, two_tone.TwoToneError, noise_report.NoiseFileError, RuntimeError) as error:
        return {"name": name, "failed": str(error).replace(str(ROOT) + "/", ""), "tried": []}
    result["seconds"] = time.monotonic() - started
    (OUT / name / "result.json").write_text(json.dumps(result))
    return result


def cached(name):
    path = OUT / name / "result.json"
    if not path.is_file():
        raise FileNotFoundError(f"{path.relative_to(ROOT)} is missing, run {name} first")
    return json.loads(path.read_text())


def value_text(row):
    if row["name"] == "base":
        return "none"
    return f"{row['value']:g} {ATTEMPTS[row['name']]['unit']}"


def write_record(rows, path, minutes):
    base = next(row for row in rows if row["name"] == "base")
    head = ["Variant", "Size", f"P1dB low, {P1DB_CORNER} (dBm)", f"NF low, {NF_CORNER} (dB)",
            "NF high, tt (dB)", "S11 low, worst (dB)", "IDD low, tt (mA)", "IDD high, tt (mA)"]
    body = []
    for row in rows:
        title = "as built" if row["name"] == "base" else f"{row['name']} {ATTEMPTS[row['name']]['title']}"
        if row["failed"]:
            body.append([title, "", row["failed"], "", "", "", "", ""])
            continue
        body.append([title, value_text(row), f"{row['p1db_dbm']:.1f}", f"{row['low_nf']['nf_db']:.2f}",
                     f"{row['high_tt']['nf_db']:.2f}", f"{row['s11_low']:.1f}", f"{row['low_tt']['idd_ma']:.2f}",
                     f"{row['high_tt']['idd_ma']:.2f}"])
    sizes = []
    for row in rows:
        for value, figures in row.get("tried", []):
            sizes.append([row["name"], f"{value:g} {ATTEMPTS[row['name']]['unit']}", f"{figures['s11_db']:.1f}",
                          f"{figures['nf_db']:.2f}", f"{figures['idd_ma']:.2f}"])
    lines = [
        "9. Low-gain input P1dB attempts",
        "===============================",
        "",
        "Written by ``make p1db-attempts`` (scripts/p1db_attempts.py); do not edit by hand.",
        "",
        f"The architecture budgets the low-gain input P1dB at {BUDGET_DBM:g} dBm or more (BIELNA",
        "architecture, section 10). Each attempt cuts M1's gate-source swing in low gain",
        "and is sized as strongly as its guard allows: low-gain S11 at typical no worse",
        f"than {S11_AIM_DB:g} dB for A1 and A2, the low-gain supply within {IDD_LIMIT_MA:g} mA for A3.",
        "Where no size keeps its guard, the weakest size tried is run.",
        "A1 is a 10 pF coupling capacitor and a resistor from the pad to a 20 um",
        "nfet switch on GAIN_LOW. A2 is a resistor between the source wire and the",
        "source coil with a 400 um nfet across it, on in high gain. A3 adds an ideal",
        "current into IREF in low gain. The switches are kit transistors; the",
        "capacitor, resistors and A3's source are ideal, and the switches' junctions",
        "are set from their widths. Every figure is from ngspice on the schematic",
        "amplifier with the board parts of the benches. P1dB is the",
        f"low-gain compression sweep of ``make linearity`` (6 us settling, 915 MHz) from",
        f"{REFERENCE_DBM:g} dBm at {P1DB_CORNER}. NF and gain are at 915 MHz, S11 the worst",
        "from 902 to 928 MHz over the four corners in low gain.",
        "",
        ".. table:: Table 16. Low-gain P1dB attempts, schematic",
        "",
    ]
    lines += ["   " + line for line in gmid.format_table(head, body)]
    lines += ["", "The sizes tried at typical in low gain, strongest last:", "",
              ".. table:: Table 17. Attempt sizes, low gain, typical, schematic", ""]
    lines += ["   " + line for line in gmid.format_table(["Attempt", "Size", "S11 (dB)", "NF (dB)", "IDD (mA)"],
                                                         sizes)]
    good = [row for row in rows if not row["failed"]]
    best = max(good, key=lambda row: row["p1db_dbm"]) if good else None
    lines.append("")
    if best is None:
        lines.append("No run completed.")
    else:
        met = [row for row in good if row["name"] != "base" and row["p1db_dbm"] >= BUDGET_DBM
               and row["low_nf"]["nf_db"] <= NF_LOW_LIMIT_DB and row["s11_low"] <= -8.0]
        lines.append(f"The best low-gain P1dB is {best['p1db_dbm']:.1f} dBm ({value_text(best)}, "
                     f"{'as built' if best['name'] == 'base' else best['name']}), against "
                     f"{base['p1db_dbm']:.1f} dBm as built." if not base["failed"] else
                     f"The best low-gain P1dB is {best['p1db_dbm']:.1f} dBm.")
        lines.append("")
        if met:
            lines.append("Attempts that meet the budget with low-gain NF and S11 within their rows: "
                         + ", ".join(row["name"] for row in met) + ".")
        else:
            lines.append(f"No attempt reaches {BUDGET_DBM:g} dBm with low-gain NF within {NF_LOW_LIMIT_DB:g} dB "
                         "and S11 within -8 dB.")
    lines += ["", f"The run took {minutes:.1f} minutes. A compression level already run on the same deck is read",
              "again from build/p1db_attempts, not rerun.", ""]
    Path(path).write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--record", required=True)
    parser.add_argument("--only", nargs="*", default=NAMES,
                        help="variants to run; the others are read from their last run")
    options = parser.parse_args(argv)
    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        fresh = dict(zip(options.only, pool.map(evaluate, options.only)))
    rows = [fresh[name] if name in fresh else cached(name) for name in NAMES]
    for row in rows:
        print(row["name"], row.get("value"), row["failed"] or f"P1dB {row['p1db_dbm']:.2f} dBm")
    write_record(rows, options.record, (time.monotonic() - started) / 60)
    # A variant that failed to run is a failed record
    return 1 if any(row["failed"] for row in rows) else 0


if __name__ == "__main__":
    sys.exit(main())
