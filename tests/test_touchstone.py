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
PAIR_TOLERANCE = 1e-9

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
    for path in touchstone.file_paths(folder, NAME):
        assert path.is_file(), f"no {path.name} written"
    return folder, skrf.Network(str(touchstone.file_paths(folder, NAME)[0]))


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


# -----------------------------------------------------------------------------
# Version-1 copy against the version-2 file
# -----------------------------------------------------------------------------

def data_lines(text):
    return [index for index, line in enumerate(text.splitlines())
            if line.strip() and line.lstrip()[0] not in "!#["]


def difference(full_path, legacy_path):
    """Largest relative difference in S and in the noise parameters, with
    the version-2 network renormalised to the copy's 50 ohm."""
    legacy_text = Path(legacy_path).read_text()
    option = next(line for line in legacy_text.splitlines() if line.startswith("#"))
    assert option.split()[-2:] == ["R", "50.0"], option
    assert "[" not in legacy_text, "the version-1 copy holds version-2 keywords"

    full = skrf.Network(str(full_path))
    legacy = skrf.Network(str(legacy_path))
    assert np.allclose(full.z0, touchstone.port_ohms())
    assert np.allclose(legacy.z0, 50.0)
    assert np.array_equal(full.f, legacy.f)
    assert np.array_equal(full.noise_freq.f, legacy.noise_freq.f)

    full.renormalize(50.0)
    errors = [np.max(np.abs(legacy.s - full.s)) / np.max(np.abs(full.s))]
    points = [nearest(full.f, hertz)[0] for hertz in full.noise_freq.f]
    for name in ("nfmin", "rn", "g_opt"):
        with np.errstate(invalid="ignore", divide="ignore"):
            expected = getattr(full, name)[points]
            found = getattr(legacy, name)[points]
        errors.append(np.max(np.abs(found - expected)) / np.max(np.abs(expected)))
    return max(errors)


def flagged(full_path, legacy_path):
    try:
        return not difference(full_path, legacy_path) <= PAIR_TOLERANCE
    except Exception:
        return True


def test_version_1_copy_meets_version_2_file(generated):
    folder, _ = generated
    full, legacy = touchstone.file_paths(folder, NAME)
    assert difference(full, legacy) <= PAIR_TOLERANCE
    assert touchstone.compare_files(full, legacy) <= PAIR_TOLERANCE


def drop_value(text):
    lines = text.splitlines()
    index = data_lines(text)[10]
    lines[index] = lines[index].rsplit(" ", 1)[0] if not lines[index].endswith(" ") \
        else lines[index].rstrip().rsplit(" ", 1)[0]
    return "\n".join(lines) + "\n"


def scale_s21(text):
    lines = text.splitlines()
    index = data_lines(text)[100]
    values = lines[index].split()
    values[3] = repr(float(values[3]) * 1.01)
    lines[index] = " ".join(values)
    return "\n".join(lines) + "\n"


def cut_last_noise_line(text):
    lines = text.rstrip().splitlines()
    return "\n".join(lines[:-1]) + "\n"


GARBLED = {
    "legacy missing":        ("legacy", None),
    "legacy empty":          ("legacy", lambda text: ""),
    "legacy value dropped":  ("legacy", drop_value),
    "legacy S21 altered":    ("legacy", scale_s21),
    "legacy reference 2k":   ("legacy", lambda text: text.replace("R 50.0", "R 2000.0")),
    "legacy noise cut":      ("legacy", cut_last_noise_line),
    "full missing":          ("full", None),
    "full reference gone":   ("full", lambda text: "".join(line for line in text.splitlines(True)
                                                            if not line.startswith("[Reference]"))),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_or_missing_file_fails(generated, tmp_path, case):
    folder, _ = generated
    which, garble = GARBLED[case]
    paths = {}
    for key, path in zip(("full", "legacy"), touchstone.file_paths(folder, NAME)):
        paths[key] = tmp_path / path.name
        shutil.copy(path, paths[key])
    if garble is None:
        paths[which].unlink()
    else:
        paths[which].write_text(garble(paths[which].read_text()))
    assert flagged(paths["full"], paths["legacy"])
    with pytest.raises(touchstone.TouchstoneError):
        touchstone.compare_files(paths["full"], paths["legacy"])
