# =============================================================================
# test_pad_clamp.py  HBM pulse decks and the pad clamp record
# =============================================================================

import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import amplifier
import pad_clamp
import two_tone

CORNERS = {corner["name"]: corner for corner in two_tone.corners(amplifier.TOPS["bielna_diff"])}


def test_series_coil_gives_the_rise():
    # 10 to 90 % of an RL step is ln 9 time constants
    for rise in pad_clamp.RISES_S:
        assert pad_clamp.series_henry(rise) / pad_clamp.SERIES_OHM * math.log(9) == pytest.approx(rise, rel=1e-3)


@pytest.mark.parametrize("polarity", pad_clamp.POLARITIES)
@pytest.mark.parametrize("powered", [True, False])
def test_deck_charge_supply_and_probes(polarity, powered):
    deck = pad_clamp.deck("* netlist\n", CORNERS["tt_027C_1v80"], polarity, powered, 2e-9)
    charge = float(re.search(r"(?m)^VCHARGE .*pwl\(.* (\S+)\)$", deck).group(1))
    assert charge == polarity * pad_clamp.CHARGE_V
    assert re.search(r"(?m)^LHBM RISE RFINP ", deck)
    assert ".param vdd=1.8" in deck if powered else ".param vdd=0.0" in deck
    assert ("IREF VB IREF dc 100u" in deck) == powered
    assert "set num_threads=1" in deck and "method=gear" in deck
    for name, _ in pad_clamp.PROBES:
        assert f'echo "{name}_max = ' in deck and f'echo "{name}_min = ' in deck


def test_extreme_keeps_the_sign_of_the_larger_swing():
    assert pad_clamp.extreme({"gate_max": 0.8, "gate_min": -2.2}, "gate") == -2.2
    assert pad_clamp.extreme({"gate_max": 8.1, "gate_min": 0.7}, "gate") == 8.1


def test_record_names_failures_and_the_worst_case(tmp_path):
    tt, ff = CORNERS["tt_027C_1v80"], CORNERS["ff_n40C_1v98"]
    rows = [{"corner": tt, "polarity": 1, "powered": True, "rise_s": 2e-9, "failed": "", "current": 1.3,
             "pad": 7.0, "vesd": 5.8, "vss": 0.1, "gate": 8.1, "oxide": 8.4},
            {"corner": ff, "polarity": -1, "powered": False, "rise_s": 1e-8, "failed": "ngspice failed in x"}]
    drops = [{"corner": tt, "upper": 1.13, "lower": 1.02}]
    path = tmp_path / "pad_clamp.rst"
    pad_clamp.write_record(rows, drops, {"shift": 0.004}, path)
    prose = " ".join(path.read_text().split())
    assert "+8.40 V (tt_027C_1v80, positive pulse, powered, 2 ns rise)" in prose
    assert "ff_n40C_1v98, negative pulse, unpowered, 10 ns rise failed (ngspice failed in x)" in prose
    assert "0.4 % at most" in prose and "not verified" in prose
    assert re.search(r"(?m)^   ff_n40C_1v98 .* failed\s*$", path.read_text())
