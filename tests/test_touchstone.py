# =============================================================================
# test_touchstone.py  noise fit and Touchstone file against direct runs
# =============================================================================

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import amplifier
import freq_plots
import noise_report
import spice
import touchstone
import two_tone

MODE = "high"
CORNER = "tt_027C_1v80"
NAME = touchstone.case_name(MODE, CORNER)
NF_TOLERANCE_DB = 0.05
S_TOLERANCE = 1e-4

# Figures of the direct runs at 915 MHz
DIRECT_SPARAM = """let s11_re = real(s_1_1)
let s11_im = imag(s_1_1)
let s21_re = real(s_2_1)
let s21_im = imag(s_2_1)
echo "s11_re = $&s11_re"
echo "s11_im = $&s11_im"
echo "s21_re = $&s21_re"
echo "s21_im = $&s21_im"
.endc"""


def source_admittances():
    return np.array([complex(g, b) * 1e-3 for g, b in touchstone.SOURCES_MS])


def bench_parts():
    corner = next(corner for corner in spice.corners() if corner["name"] == CORNER)
    netlist_text = two_tone.mode_netlist(amplifier.netlist(), MODE)
    return spice.corner_header(corner) + freq_plots.options_line() + netlist_text


# -----------------------------------------------------------------------------
# Fit on synthetic factors
# -----------------------------------------------------------------------------

def test_fit_recovers_known_parameters():
    fmin = 10.0 ** (1.2 / 10.0)
    rn = 12.0
    yopt = complex(15e-3, -8e-3)
    admittances = source_admittances()
    factors = touchstone.noise_factor(fmin, rn, yopt, admittances)
    fitted_fmin, fitted_rn, fitted_yopt, residuals = touchstone.fit_noise(admittances, factors)
    assert fitted_fmin == pytest.approx(fmin, rel=1e-9)
    assert fitted_rn == pytest.approx(rn, rel=1e-9)
    assert abs(fitted_yopt - yopt) < 1e-9 * abs(yopt)
    assert np.max(np.abs(residuals)) < 1e-9


def test_fit_without_susceptance_fails():
    admittances = np.array([10e-3, 15e-3, 20e-3, 30e-3, 40e-3], dtype=complex)
    factors = touchstone.noise_factor(1.3, 10.0, complex(18e-3, -5e-3), admittances)
    with pytest.raises(touchstone.TouchstoneError):
        touchstone.fit_noise(admittances, factors)


def test_fit_needs_four_sources():
    admittances = source_admittances()[:3]
    factors = touchstone.noise_factor(1.3, 10.0, complex(18e-3, -5e-3), admittances)
    with pytest.raises(touchstone.TouchstoneError):
        touchstone.fit_noise(admittances, factors)


# -----------------------------------------------------------------------------
# Generated file against direct runs
# -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def generated(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("touchstone")
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "touchstone.py"), "--mode", MODE,
                             "--corner", CORNER, "--schematic", "--workers", "1", "--out", str(folder)],
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    path = folder / f"{NAME}.s2p"
    assert path.is_file(), f"no {path.name} written"
    return folder, skrf.Network(str(path))


def nearest(frequencies, hertz):
    index = int(np.argmin(np.abs(np.asarray(frequencies) - hertz)))
    return index, float(frequencies[index])


def test_file_is_a_noisy_two_port(generated):
    _, network = generated
    assert network.nports == 2
    assert network.noisy
    assert np.allclose(network.z0, touchstone.port_ohms())
    assert network.f[0] == pytest.approx(100e6)
    assert network.f[-1] == pytest.approx(3e9)
    noise_hz = network.noise_freq.f
    assert len(noise_hz) >= 5
    assert noise_hz.min() >= 800e6 - 1.0 and noise_hz.max() <= 1e9 + 1.0


def test_noise_factor_at_50_ohm_meets_direct_run(generated):
    folder, network = generated
    _, hertz = nearest(network.noise_freq.f, amplifier.F0)
    index, found = nearest(network.f, hertz)
    assert found == pytest.approx(hertz, abs=1.0)
    # Outside the noise frequencies scikit-rf fills the correlation matrix with NaN
    with np.errstate(invalid="ignore", divide="ignore"):
        from_file = float(network.nf(50.0)[index])
    assert math.isfinite(from_file)

    # The bench deck runs at 915 MHz with the mixer's 2 kohm noisy. The file
    # leaves that resistor out as the load of port 2, so its term is removed.
    assert hertz == pytest.approx(amplifier.F0, abs=1.0)
    spice.run(bench_parts() + amplifier.NOISE_DECK, folder / "direct_noise")
    values = noise_report.read_vectors(folder / "direct_noise" / "noise_vectors.txt")
    factor, _, source_term = noise_report.noise_figure(values)
    direct = factor - values["onoise_r.xmix.rmix"] ** 2 / source_term
    assert 10.0 * math.log10(from_file) == pytest.approx(10.0 * math.log10(direct), abs=NF_TOLERANCE_DB)


def test_s11_and_s21_meet_direct_run(generated):
    folder, network = generated
    index, found = nearest(network.f, amplifier.F0)
    assert found == pytest.approx(amplifier.F0, abs=1.0)
    deck = amplifier.SPARAM_DECK.replace(".endc", DIRECT_SPARAM, 1)
    names = ("s11_re", "s11_im", "s21_re", "s21_im")
    figures = spice.run(bench_parts() + deck, folder / "direct_sparam", expect=names)
    s11 = complex(figures["s11_re"], figures["s11_im"])
    s21 = complex(figures["s21_re"], figures["s21_im"])
    assert abs(network.s[index, 0, 0] - s11) < S_TOLERANCE
    assert abs(network.s[index, 1, 0] - s21) < S_TOLERANCE * abs(s21)
    assert 20.0 * math.log10(abs(network.s[index, 1, 0])) == pytest.approx(20.0 * math.log10(abs(s21)), abs=0.01)
