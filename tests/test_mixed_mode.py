# =============================================================================
# test_mixed_mode.py  mixed-mode two-ports against half circuits
# =============================================================================

import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "mixed_mode_pad.spice"

# Pad of the case, each half circuit between 50 ohm and 2 kohm
SERIES_OHM = 100.0
ACROSS_OHM = 1e3
ACROSS_F = 1e-12
GROUND_OHM = 3e3
INPUT_OHM = 50.0
OUTPUT_OHM = 2000.0
FREQUENCIES = np.linspace(10e6, 1010e6, 11)


def half_circuit(frequency, differential):
    """S-parameters of one half: the series leg, then the shunt at the
    output. The virtual ground of the differential mode halves the
    resistor across the outputs and doubles the capacitor."""
    shunt = 1 / GROUND_OHM
    if differential:
        shunt += 2 / ACROSS_OHM + 2j * math.pi * frequency * 2 * ACROSS_F
    a, b, c, d = 1 + SERIES_OHM * shunt, SERIES_OHM, shunt, 1
    z1, z2 = INPUT_OHM, OUTPUT_OHM
    denominator = a * z2 + b + c * z1 * z2 + d * z1
    return np.array([
        [(a * z2 + b - c * z1 * z2 - d * z1) / denominator,
         2 * (a * d - b * c) * math.sqrt(z1 * z2) / denominator],
        [2 * math.sqrt(z1 * z2) / denominator,
         (-a * z2 + b - c * z1 * z2 + d * z1) / denominator]])


def rollett(s):
    delta = s[0, 0] * s[1, 1] - s[0, 1] * s[1, 0]
    k = (1 - abs(s[0, 0]) ** 2 - abs(s[1, 1]) ** 2 + abs(delta) ** 2) / (2 * abs(s[0, 1] * s[1, 0]))
    return k, abs(delta)


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("mixed_mode")
    (folder / "case.spice").write_text(CASE.read_text().replace("../../tb/", f"{ROOT}/tb/"))
    result = subprocess.run(["ngspice", "-b", "case.spice"], cwd=folder,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    found = {}
    for match in re.finditer(r"^(\w+) = (\S+)$", result.stdout, re.M):
        found[match.group(1)] = float(match.group(2))
    return found


@pytest.mark.parametrize("mode", ["dd", "cc"])
def test_parameters_at_top_frequency(figures, mode):
    expected = half_circuit(FREQUENCIES[-1], mode == "dd")
    for row in range(2):
        for column in range(2):
            name = f"s{mode}{row + 1}{column + 1}"
            found = complex(figures[f"{name}_re"], figures[f"{name}_im"])
            assert abs(found - expected[row, column]) < 1e-5, f"{name}: {found} against {expected[row, column]}"


@pytest.mark.parametrize("mode", ["dd", "cc"])
def test_rollett_extremes(figures, mode):
    pairs = [rollett(half_circuit(frequency, mode == "dd")) for frequency in FREQUENCIES]
    assert figures[f"k_{mode}_min"] == pytest.approx(min(k for k, _ in pairs), rel=1e-4)
    assert figures[f"delta_{mode}_max"] == pytest.approx(max(delta for _, delta in pairs), rel=1e-4)


def test_modes_differ(figures):
    # The capacitor and resistor across the outputs are seen in one mode only
    assert abs(figures["k_dd_min"] - figures["k_cc_min"]) > 0.1
