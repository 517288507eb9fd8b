#!/usr/bin/env python3
# =============================================================================
# supply_case.py  VDD bond-wire case with the cascode gate on VDD
# =============================================================================
"""Input match and K with VDD fed through a bond wire, for the cascode gate
tied straight to VDD and for the filtered gate of ip/, at tt."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import amplifier
import spice

OUT = spice.ROOT / "build" / "supply_case"

DECK = amplifier.SUPPLY + amplifier.PORTS + """
.control
set num_threads=1
sp lin 27 902e6 928e6
let s11_max_db = vecmax(db(s_1_1))
echo "s11_max_db = $&s11_max_db"
sp dec 100 10e6 10e9
let det = s_1_1*s_2_2 - s_1_2*s_2_1
let k = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(det)^2) / (2*mag(s_1_2*s_2_1))
let k_min = vecmin(k)
echo "k_min = $&k_min"
.endc
.end
"""


def variant(gate_on_vdd, decoupling_um, wire):
    text = amplifier.netlist()
    if gate_on_vdd:
        text, count = re.subn(r"(?m)^XCORE G S D MID VCAS VGB ", "XCORE G S D MID VDD VDD ", text)
        if count != 1:
            raise RuntimeError("no core instance line")
    if decoupling_um is not None:
        text, count = re.subn(r"(?m)^X(CD\d+|CS\d+|MD) +(VSS +VDD|VDD +VSS) .*\n", "", text)
        if count == 0:
            raise RuntimeError("no decoupling lines")
        mim = f"XCD VSS VDD sky130_fd_pr__cap_mim_m3_1 w={decoupling_um} l={decoupling_um}\n"
        text = text.replace(".ends bielna_load", mim + ".ends bielna_load", 1)
    return text + f"\n.param lvdd={wire}\n"


def main():
    cases = [
        ("gate on VDD, 17.5 pF, 1.5 nH", variant(True, 93.5, "1.5n")),
        ("gate on VDD, 20 pF, 2 nH", variant(True, 100, "2n")),
        ("filtered gate, 20 pF, 2 nH", variant(False, 100, "2n")),
        ("filtered gate, drawn decoupling, 2 nH", variant(False, None, "2n")),
    ]
    for index, (name, text) in enumerate(cases):
        figures = spice.run(spice.header() + text + DECK, OUT / f"case{index}",
                            expect=("s11_max_db", "k_min"))
        print(f"{name}: s11_max_db = {figures['s11_max_db']:.2f}, k_min = {figures['k_min']:.3f}")


if __name__ == "__main__":
    main()
