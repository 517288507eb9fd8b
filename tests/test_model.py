# =============================================================================
# test_model.py  noise and linearity model against known answers
# =============================================================================

import math
import shutil
from pathlib import Path

import numpy as np
import pytest
import skrf as rf

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

import sys
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "scripts"))
import bielna_model as model
import model_bench
import two_tone

HERTZ = 915e6
LOSS = 4.0
KELVIN = 358.15

PAD_SOURCES = [complex(r, x) for r in (25.0, 50.0, 100.0) for x in (-40.0, 40.0)]


def db(factor):
    return 10.0 * math.log10(factor)


def check_known(measured_db, expected_db, tolerance_db=0.01):
    assert abs(measured_db - expected_db) < tolerance_db, f"{measured_db:.4f} dB, known {expected_db:.4f} dB"


def pad_y():
    """Y matrix of the T pad of tests/cases/attenuator_pad.spice."""
    series, middle = 16.6667, 66.6667
    z = np.array([[series + middle, middle], [middle, series + middle]])
    return np.linalg.inv(z)


# -----------------------------------------------------------------------------
# Matched attenuator, equations alone
# -----------------------------------------------------------------------------

def test_pad_is_matched_with_its_loss():
    network = model.two_port(model.from_y(pad_y()), HERTZ)
    assert abs(network.s[0, 0, 0]) < 1e-5
    assert abs(network.s[0, 1, 0]) ** 2 == pytest.approx(1.0 / LOSS, rel=1e-5)


def test_passive_pad_noise_equals_loss_at_290_k():
    network = model.passive(pad_y(), HERTZ, model.T0)
    check_known(db(model.factor_of(network)), db(LOSS))
    assert network.nfmin[0] == pytest.approx(LOSS, rel=1e-5)
    assert network.y_opt[0] == pytest.approx(0.02, rel=1e-5)


def test_passive_pad_follows_its_temperature():
    network = model.passive(pad_y(), HERTZ, KELVIN)
    loss = 1.0 / abs(network.s[0, 1, 0]) ** 2
    expected = 1.0 + (loss - 1.0) * KELVIN / model.T0
    assert model.factor_of(network) == pytest.approx(expected, rel=1e-6)


# -----------------------------------------------------------------------------
# Matched attenuator, through ngspice and the fit
# -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def pad_runs(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("pad")
    header = "* attenuator pad at 290 K\n.temp 16.85"
    corner = model_bench.Corner(folder, header, [CASES / "attenuator_pad.spice"])
    y, fit = model_bench.two_port(corner, "pad", "", "IN", "OUT", {"IN": 0.0, "OUT": 0.0}, PAD_SOURCES, 50.0)
    files = [folder / f"pad_noise_{index}.txt" for index in range(1, len(PAD_SOURCES) + 1)]
    return y, fit, files


def test_pad_y_matrix_from_ngspice(pad_runs):
    y, _, _ = pad_runs
    assert np.allclose(y, pad_y(), rtol=1e-6, atol=1e-9)


def test_pad_fit_gives_its_loss(pad_runs):
    _, fit, _ = pad_runs
    check_known(db(fit.parameters.factor(1.0 / 50.0)), db(LOSS))
    check_known(fit.parameters.nfmin_db, db(LOSS))
    assert fit.parameters.yopt == pytest.approx(0.02, rel=1e-3)
    assert fit.residual < 1e-4


def test_pad_fit_matches_the_equations(pad_runs):
    _, fit, _ = pad_runs
    network = model.passive(pad_y(), HERTZ, model.T0)
    assert fit.parameters.rn == pytest.approx(network.rn[0], rel=1e-3)


def test_wrong_reference_temperature_fails(pad_runs):
    _, _, files = pad_runs
    wrong = model_bench.fit_from_files(files, PAD_SOURCES, reference_k=300.15)
    with pytest.raises(AssertionError):
        check_known(db(wrong.parameters.factor(1.0 / 50.0)), db(LOSS))


def test_wrong_source_scale_fails(pad_runs):
    _, _, files = pad_runs
    wrong = model_bench.fit_from_files(files, [2.0 * impedance for impedance in PAD_SOURCES])
    with pytest.raises(AssertionError):
        check_known(db(wrong.parameters.factor(1.0 / 50.0)), db(LOSS))


def test_sources_in_both_orders_give_one_fit(pad_runs):
    _, fit, files = pad_runs
    backwards = model_bench.fit_from_files(list(reversed(files)), list(reversed(PAD_SOURCES)))
    assert backwards.parameters.fmin == pytest.approx(fit.parameters.fmin, rel=1e-9)
    assert backwards.parameters.rn == pytest.approx(fit.parameters.rn, rel=1e-9)
    assert backwards.parameters.yopt == pytest.approx(fit.parameters.yopt, rel=1e-9)


def test_noise_files_out_of_step_with_sources_fail(pad_runs):
    _, _, files = pad_runs
    with pytest.raises(model_bench.BenchError):
        model_bench.fit_from_files(files[:-1], PAD_SOURCES)
    swapped = [files[2], files[1], files[0]] + files[3:]
    with pytest.raises(AssertionError):
        fit = model_bench.fit_from_files(swapped, PAD_SOURCES)
        check_known(db(fit.parameters.factor(1.0 / 50.0)), db(LOSS))


# -----------------------------------------------------------------------------
# Fit on synthetic noise factors
# -----------------------------------------------------------------------------

KNOWN = model.NoiseParameters(fmin=1.25, rn=18.0, yopt=complex(0.012, -0.009))
SOURCES = [complex(g, b) for g in (0.005, 0.02, 0.06) for b in (-0.03, 0.0, 0.015)]


def test_fit_recovers_known_parameters():
    fit = model.fit_noise_parameters(SOURCES, KNOWN.factor(SOURCES))
    assert fit.parameters.fmin == pytest.approx(KNOWN.fmin, rel=1e-9)
    assert fit.parameters.rn == pytest.approx(KNOWN.rn, rel=1e-9)
    assert fit.parameters.yopt == pytest.approx(KNOWN.yopt, rel=1e-9)
    assert fit.residual < 1e-12


def test_fit_in_both_orders():
    factors = KNOWN.factor(SOURCES) * (1.0 + 1e-3 * np.sin(np.arange(len(SOURCES))))
    forwards = model.fit_noise_parameters(SOURCES, factors)
    backwards = model.fit_noise_parameters(SOURCES[::-1], factors[::-1])
    assert backwards.parameters.yopt == pytest.approx(forwards.parameters.yopt, rel=1e-9)
    assert backwards.residual == pytest.approx(forwards.residual, rel=1e-9)
    assert forwards.residual > 1e-5


def test_fit_needs_four_sources():
    with pytest.raises(model.ModelError):
        model.fit_noise_parameters(SOURCES[:3], KNOWN.factor(SOURCES[:3]))


def test_fit_refuses_a_repeated_source():
    sources = SOURCES[:4] + [SOURCES[0]]
    with pytest.raises(model.ModelError):
        model.fit_noise_parameters(sources, KNOWN.factor(sources))


def test_fit_refuses_noise_below_the_source():
    factors = KNOWN.factor(SOURCES)
    factors[2] = 0.9
    with pytest.raises(model.ModelError):
        model.fit_noise_parameters(SOURCES, factors)


# -----------------------------------------------------------------------------
# Noise files
# -----------------------------------------------------------------------------

def test_noise_file_reads():
    values = model_bench.read_file(CASES / "noise_point.txt", ["onoise_spectrum", "gain_re", "gain_im"])
    factor = model.noise_factor(values["onoise_spectrum"] ** 2,
                                complex(values["gain_re"], values["gain_im"]), 50.0)
    check_known(db(factor), db(LOSS))


def test_garbled_noise_file_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.fit_from_files([CASES / "noise_point_garbled.txt"] * 4, PAD_SOURCES[:4])


def test_missing_noise_file_fails(tmp_path):
    with pytest.raises(model_bench.BenchError):
        model_bench.fit_from_files([tmp_path / "absent.txt"] * 4, PAD_SOURCES[:4])


def test_noise_file_without_gain_fails(tmp_path):
    text = (CASES / "noise_point.txt").read_text()
    path = tmp_path / "no_gain.txt"
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("gain_im")))
    with pytest.raises(model_bench.BenchError):
        model_bench.fit_from_files([path] * 4, PAD_SOURCES[:4])


# -----------------------------------------------------------------------------
# Cascades
# -----------------------------------------------------------------------------

GM = 0.1
TANK_SIEMENS = 1.0 / 240.0


def transconductor():
    """Input matched to 50 ohm, output an ideal current gm v1."""
    return model.two_port(model.from_y(np.array([[0.02, 0.0], [GM, 0.0]])), HERTZ)


def test_only_the_tank_noisy():
    blocks = {"stage": transconductor(),
              "tank": model.thermal_shunt(TANK_SIEMENS, HERTZ, KELVIN)}
    total, terms = model.shares(blocks)
    expected = 4.0 * KELVIN * TANK_SIEMENS / (model.T0 * 50.0 * GM ** 2)
    assert total == pytest.approx(expected, rel=1e-9)
    assert terms["tank"] == pytest.approx(expected, rel=1e-9)
    assert terms["stage"] == 0.0


def test_only_the_tank_noisy_scales_with_gain():
    blocks = {"stage": transconductor(), "tank": model.thermal_shunt(TANK_SIEMENS, HERTZ, KELVIN)}
    doubled = {"stage": model.two_port(model.from_y(np.array([[0.02, 0.0], [2 * GM, 0.0]])), HERTZ),
               "tank": blocks["tank"]}
    assert model.shares(doubled)[0] == pytest.approx(model.shares(blocks)[0] / 4.0, rel=1e-9)


def matched_amplifier(gain, parameters):
    """Matched two-port of power gain |S21|^2, a small reverse leak and its noise."""
    s = np.array([[0.0, 0.01], [math.sqrt(gain), 0.0]], dtype=complex).reshape(1, 2, 2)
    return model.active(rf.network.s2y(s, model.Z0)[0], HERTZ, parameters)


def test_two_stages_against_friis():
    first = model.NoiseParameters(fmin=1.3, rn=12.0, yopt=complex(0.015, -0.004))
    second = model.NoiseParameters(fmin=2.0, rn=40.0, yopt=complex(0.03, 0.01))
    gain = 10.0
    stages = {"first": matched_amplifier(gain, first), "second": matched_amplifier(5.0, second)}
    total, terms = model.shares(stages)
    f1 = first.factor(0.02)
    f2 = second.factor(0.02)
    assert 1.0 + total == pytest.approx(f1 + (f2 - 1.0) / gain, rel=1e-9)
    assert terms["second"] == pytest.approx((f2 - 1.0) / gain, rel=1e-9)


def test_stage_order_matters():
    quiet = model.NoiseParameters(fmin=1.1, rn=5.0, yopt=complex(0.02, 0.0))
    loud = model.NoiseParameters(fmin=3.0, rn=60.0, yopt=complex(0.02, 0.0))
    ahead = model.shares({"quiet": matched_amplifier(10.0, quiet), "loud": matched_amplifier(10.0, loud)})[0]
    behind = model.shares({"loud": matched_amplifier(10.0, loud), "quiet": matched_amplifier(10.0, quiet)})[0]
    assert ahead == pytest.approx(0.1 + 2.0 / 10.0, rel=1e-9)
    assert behind == pytest.approx(2.0 + 0.1 / 10.0, rel=1e-9)


def test_series_resistor_at_temperature():
    network = model.series(complex(10.0, 30.0), HERTZ, KELVIN)
    assert model.factor_of(network) == pytest.approx(1.0 + 10.0 / 50.0 * KELVIN / model.T0, rel=1e-9)


# -----------------------------------------------------------------------------
# Third-order intercept
# -----------------------------------------------------------------------------

def two_tone_current(g1, g2, g3, peak):
    """Power-series current for sine tones at 900 and 920 MHz over 50 ns."""
    step = two_tone.step_for(920e6, 50e-9)
    times = np.arange(round(50e-9 / step)) * step
    drive = peak * (np.sin(2 * np.pi * 900e6 * times) + np.sin(2 * np.pi * 920e6 * times))
    return times, g1 * drive + g2 * drive ** 2 + g3 * drive ** 3


@pytest.mark.parametrize("g2, g3", [(0.3, 0.6), (-0.3, -0.6), (0.3, -0.6)])
def test_power_series_from_two_tones(g2, g3):
    g1, peak = 0.05, 0.01
    times, current = two_tone_current(g1, g2, g3, peak)
    fundamental, intermod = model_bench.in_phase(times, current, [900e6, 880e6])
    difference = model_bench.in_phase(times + 0.25 / 20e6, current, [20e6])[0]
    found = model.power_series(fundamental, difference, intermod, peak)
    assert found == pytest.approx((g1, g2, g3), rel=1e-6)


def test_power_series_swapped_products_fail():
    g1, g2, g3, peak = 0.05, 0.3, 0.6, 0.01
    times, current = two_tone_current(g1, g2, g3, peak)
    fundamental, intermod = model_bench.in_phase(times, current, [900e6, 880e6])
    difference = model_bench.in_phase(times + 0.25 / 20e6, current, [20e6])[0]
    swapped = model.power_series(fundamental, intermod, difference, peak)
    assert swapped[2] != pytest.approx(g3, rel=0.5)


def test_intercept_of_known_coefficients():
    g1, g3 = 0.05, 0.6
    amplitude = math.sqrt(4.0 / 3.0 * g1 / g3)
    assert model.intercept_amplitude(g1, g3) == pytest.approx(amplitude, rel=1e-12)
    # gate-source swing equal to the EMF: P = A^2 / (8 * 50 ohm)
    expected = 10.0 * math.log10(amplitude ** 2 / 400.0 / 1e-3)
    assert model.iip3_dbm(g1, g3, 1.0) == pytest.approx(expected, abs=1e-9)
    assert model.iip3_dbm(g1, g3, 2.0) == pytest.approx(expected - 6.0206, abs=1e-4)


def test_output_cubic_without_feedback_is_g3():
    assert model.output_cubic(0.05, 0.3, 0.6, 0.0, 0.0, 0.0) == pytest.approx(0.6, rel=1e-12)


@pytest.mark.parametrize("resistance", [5.0, 10.0])
def test_loop_against_a_degenerated_device(resistance):
    """i = g1 v + g2 v^2 + g3 v^3 with v = E - R i, solved sample by sample.
    Its loop is F = R / (1 + g1 R) at every frequency and v = E / (1 + g1 R)."""
    g1, g2, g3, peak = 0.05, 0.3, 0.6, 1e-3
    step = two_tone.step_for(920e6, 50e-9)
    times = np.arange(round(50e-9 / step)) * step
    emf = peak * (np.sin(2 * np.pi * 900e6 * times) + np.sin(2 * np.pi * 920e6 * times))
    v = emf / (1.0 + g1 * resistance)
    for _ in range(60):
        current = g1 * v + g2 * v ** 2 + g3 * v ** 3
        slope = g1 + 2 * g2 * v + 3 * g3 * v ** 2
        v = v - (v - emf + resistance * current) / (1.0 + resistance * slope)
    current = g1 * v + g2 * v ** 2 + g3 * v ** 3
    fundamental, intermod = np.abs(model_bench.in_phase(times, current, [900e6, 880e6]))
    simulated = peak * math.sqrt(fundamental / intermod)

    loop = resistance / (1.0 + g1 * resistance)
    cubic = model.output_cubic(g1, g2, g3, loop, loop, loop)
    predicted = model.intercept_amplitude(g1, cubic) * (1.0 + g1 * resistance)
    assert predicted == pytest.approx(simulated, rel=0.01)
    alone = model.intercept_amplitude(g1, g3) * (1.0 + g1 * resistance)
    assert alone != pytest.approx(simulated, rel=0.05)


# -----------------------------------------------------------------------------
# Volterra series
# -----------------------------------------------------------------------------

def test_phasors_match_the_sine_spectrum():
    step = two_tone.step_for(920e6, 50e-9)
    times = 20e-9 + np.arange(round(50e-9 / step)) * step
    wave = 0.3 * np.sin(2 * np.pi * 900e6 * times) + 0.2 * np.sin(2 * np.pi * 920e6 * times)
    found = model_bench.phasors(times, wave, [900e6, 920e6])
    expected = model.add(model.sine(900e6, 0.3), model.sine(920e6, 0.2))
    assert found == pytest.approx([expected[900_000_000], expected[920_000_000]], abs=1e-12)


def test_sine_source_keeps_the_cosine_phasor():
    phasor = 0.02 * np.exp(1j * 2.1)
    fields = model_bench.sine_source("0", (900e6, complex(phasor)))[4:-1].split()
    peak, hertz, degrees = float(fields[1]), float(fields[2]), float(fields[5])
    step = two_tone.step_for(920e6, 50e-9)
    times = np.arange(round(50e-9 / step)) * step
    wave = peak * np.sin(2 * np.pi * hertz * times + math.radians(degrees))
    assert model_bench.phasors(times, wave, [900e6])[0] == pytest.approx(phasor / 2.0, abs=1e-9)


def known_series():
    """Second-order coefficients with conductive and charge parts in both bands."""
    rng = np.random.default_rng(7)
    return {band: {term: (float(rng.normal(0.0, 0.1)), float(rng.normal(0.0, 1e-12))) for term in model.TERMS}
            for band in ("difference", "sum")}


def series_plans(pairs=("GS", "GD", "SD")):
    peaks = {"G": 0.006, "S": 0.003, "D": 0.07}
    plans = [{node: [(900e6, peaks[node]), (920e6, peaks[node])]} for node in "GSD"]
    plans += [{pair[0]: [(900e6, peaks[pair[0]])], pair[1]: [(920e6, peaks[pair[1]])]} for pair in pairs]
    return [[model.add(*[model.sine(hertz, peak) for hertz, peak in plan.get(node, [])]) for node in "GSD"]
            for plan in plans]


def test_series_fit_recovers_known_terms():
    known = known_series()
    runs = []
    for voltages in series_plans():
        bins = model.product_bins(voltages)
        currents = model.current(known, {term: model.power(voltages, term) for term in model.TERMS}, 900e6)
        runs.append((voltages, {key: currents.get(key, 0) for key in bins}))
    found, residuals = model.fit_terms(runs, 900e6)
    for band in known:
        for term in model.TERMS:
            assert found[band][term] == pytest.approx(known[band][term], rel=1e-6, abs=1e-18)
        assert residuals[band] < 1e-9


def test_series_fit_needs_every_pair():
    known = known_series()
    runs = []
    for voltages in series_plans(pairs=("GS", "GD")):
        currents = model.current(known, {term: model.power(voltages, term) for term in model.TERMS}, 900e6)
        runs.append((voltages, {key: currents.get(key, 0) for key in model.product_bins(voltages)}))
    with pytest.raises(model.ModelError):
        model.fit_terms(runs, 900e6)


def degenerated_responses(g1, resistance):
    """i = g1 v + g2 v^2 + g3 v^3 into D with v_G = E - R i: per volt of EMF
    at the tones, per ampere drawn from D at the products."""
    def at(hertz):
        if hertz in (900_000_000, 920_000_000):
            return {"g": 1.0 / (1.0 + g1 * resistance), "s": 0.0, "d": 0.0, "out": g1 / (1.0 + g1 * resistance)}
        return {"drain": {"g": -resistance / (1.0 + g1 * resistance), "s": 0.0, "d": 0.0,
                          "out": 1.0 / (1.0 + g1 * resistance)}}
    return at


@pytest.mark.parametrize("resistance", [5.0, 20.0])
def test_volterra_against_a_degenerated_device(resistance):
    """The device of test_loop_against_a_degenerated_device, solved sample by
    sample, against the series with its second-order return."""
    g1, g2, g3, peak = 0.05, 0.3, 0.6, 1e-3
    step = two_tone.step_for(920e6, 50e-9)
    times = np.arange(round(50e-9 / step)) * step
    emf = peak * (np.sin(2 * np.pi * 900e6 * times) + np.sin(2 * np.pi * 920e6 * times))
    v = emf / (1.0 + g1 * resistance)
    for _ in range(60):
        current = g1 * v + g2 * v ** 2 + g3 * v ** 3
        slope = g1 + 2 * g2 * v + 3 * g3 * v ** 2
        v = v - (v - emf + resistance * current) / (1.0 + resistance * slope)
    current = g1 * v + g2 * v ** 2 + g3 * v ** 3
    fundamental, intermod = np.abs(model_bench.in_phase(times, current, [900e6, 880e6]))
    simulated = model.available_dbm(peak * math.sqrt(fundamental / intermod))

    terms = {term: (g2 if term == (2, 0, 0) else 0.0, 0.0) for term in model.TERMS}
    series = {"drain": {"difference": terms, "sum": terms}}
    gate = model.spectrum([(hertz, peak / (1.0 + g1 * resistance)) for hertz in (900e6, 920e6)])
    cube = model.power([gate], (3,))
    direct = {"drain": {key: g3 * cube[key] for key in (880_000_000, 940_000_000)}}
    responses = degenerated_responses(g1, resistance)
    predicted = model.volterra_iip3_dbm(series, direct, responses, (900e6, 920e6), peak)
    assert predicted == pytest.approx(simulated, abs=0.01)

    silent = {"drain": {band: {term: (0.0, 0.0) for term in model.TERMS} for band in ("difference", "sum")}}
    alone = model.volterra_iip3_dbm(silent, direct, responses, (900e6, 920e6), peak)
    assert alone != pytest.approx(simulated, abs=0.2)


# -----------------------------------------------------------------------------
# Core split
# -----------------------------------------------------------------------------

def test_core_split_by_gate_net():
    text, bridging = model_bench.split_core((CASES / "core_split.spice").read_text())
    blocks = {name: model_bench.subckt(text, name)[1] for name in ("bielna_input", "bielna_cascode", "bielna_mirror")}
    assert [line.split()[0] for line in blocks["bielna_input"]] == ["X0", "X1", "Cw2", "Cw5", "Rfloat0"]
    assert [line.split()[0] for line in blocks["bielna_cascode"]] == ["X2", "X4", "X5", "Cw1", "Cw4", "Cw6", "Cw7"]
    assert [line.split()[0] for line in blocks["bielna_mirror"]] == ["X3"]
    assert bridging == pytest.approx(6e-15, rel=1e-9)


def test_core_split_ports():
    text, _ = model_bench.split_core((CASES / "core_split.spice").read_text())
    assert model_bench.subckt(text, "bielna_cascode")[0] == ["MID", "D", "VCAS", "VGB", "VGC", "VDD", "VSS"]
    assert model_bench.subckt(text, "bielna_input")[0] == ["G", "S", "MID", "IREF", "VSS"]


def test_core_device_on_a_stray_gate_fails():
    text = (CASES / "core_split.spice").read_text().replace("X2 D VCAS mid", "X2 D VDD mid")
    with pytest.raises(model_bench.BenchError):
        model_bench.split_core(text)


def test_core_with_the_old_ports_fails():
    text = (CASES / "core_split.spice").read_text().replace(
        ".subckt bielna_core G S D MID VCAS VGB VGC IREF VDD VSS", ".subckt bielna_core G S D VCAS IREF VSS")
    with pytest.raises(model_bench.BenchError):
        model_bench.split_core(text)


def test_renamed_keeps_parameters():
    line = "XLS SC VSS bielna_coil l={lsource} q=8"
    assert model_bench.renamed(line, {"VSS": "0", "SC": "N1"}) == "XLS N1 0 bielna_coil l={lsource} q=8"
    assert model_bench.renamed("RG RFIN G {rgate}", {"G": "0"}) == "RG RFIN 0 {rgate}"
