# =============================================================================
# test_gain_step.py  gain-step settling on synthetic envelopes
# =============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import gain_step
from two_tone import TwoToneError

HERTZ = 915e6
EMF_PEAK = 6.3246e-3
T_LOW, T_HIGH, T_STOP = 0.2e-6, 1.4e-6, 2.6e-6
STEP = 1.0 / (40 * HERTZ)
HIGH_DB, LOW_DB = 27.0, 15.0


def gain_of(times, to_low_s, to_high_s):
    """Gain in dB that moves linearly in dB from one mode to the other over
    the given times after each edge."""
    gain = np.full(len(times), HIGH_DB)
    falling = (times >= T_LOW) & (times < T_HIGH)
    gain[falling] = np.maximum(LOW_DB, HIGH_DB - (HIGH_DB - LOW_DB) * (times[falling] - T_LOW) / to_low_s)
    rising = times >= T_HIGH
    gain[rising] = np.minimum(HIGH_DB, LOW_DB + (HIGH_DB - LOW_DB) * (times[rising] - T_HIGH) / to_high_s)
    return gain


def write_case(folder, to_low_s, to_high_s, stop=T_STOP, step=STEP, times_text=None):
    times = np.arange(0.0, stop + step / 2, step)
    amplitude = EMF_PEAK / 2 * 10 ** (gain_of(times, to_low_s, to_high_s) / 20)
    values = 1.8 + amplitude * np.sin(2 * np.pi * HERTZ * times + 0.3)
    wave = folder / "gain_step_wave.txt"
    np.savetxt(wave, np.column_stack([times, values]), fmt=" %.10e")
    if times_text is None:
        times_text = (f"t_low = {T_LOW:.10e}\nt_high = {T_HIGH:.10e}\nt_stop = {T_STOP:.10e}\n"
                      f"emf_peak = {EMF_PEAK:.10e}\nhertz = {HERTZ:.10e}\n")
    (folder / "gain_step_times.txt").write_text(times_text)
    return wave


def figures(wave):
    lines = gain_step.report(wave, wave.with_name("gain_step_times.txt"))
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}


def crossing_us(ramp_s, band_db=1.0):
    """Time from the edge to the last period end still outside the band."""
    period = 1 / HERTZ
    inside_after = ramp_s * (1 - band_db / (HIGH_DB - LOW_DB))
    return math.ceil(inside_after / period - 1e-9) * period * 1e6


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

def test_ramps_give_their_settling(tmp_path):
    found = figures(write_case(tmp_path, 240e-9, 60e-9))
    assert found["gain_high_tran_db"] == pytest.approx(HIGH_DB, abs=0.01)
    assert found["gain_low_tran_db"] == pytest.approx(LOW_DB, abs=0.01)
    assert found["gain_step_tran_db"] == pytest.approx(HIGH_DB - LOW_DB, abs=0.02)
    assert found["settle_to_low_us"] == pytest.approx(crossing_us(240e-9), abs=0.0012)
    assert found["settle_to_high_us"] == pytest.approx(crossing_us(60e-9), abs=0.0012)


def test_slower_edge_sets_the_figure_in_both_orders(tmp_path):
    first = tmp_path / "first"
    second = tmp_path / "second"
    first.mkdir()
    second.mkdir()
    slow_low = figures(write_case(first, 300e-9, 50e-9))
    slow_high = figures(write_case(second, 50e-9, 300e-9))
    assert slow_low["settle_us"] == pytest.approx(crossing_us(300e-9), abs=0.0012)
    assert slow_high["settle_us"] == pytest.approx(crossing_us(300e-9), abs=0.0012)
    assert slow_low["settle_us"] == slow_low["settle_to_low_us"]
    assert slow_high["settle_us"] == slow_high["settle_to_high_us"]


def test_unsettled_segment_gives_its_length(tmp_path):
    found = figures(write_case(tmp_path, 5e-6, 50e-9))
    assert found["settle_to_low_us"] == pytest.approx((T_HIGH - T_LOW) * 1e6, abs=0.0012)


def test_instant_step_settles_within_a_period(tmp_path):
    found = figures(write_case(tmp_path, 1e-12, 1e-12))
    assert found["settle_us"] <= 1.0 / HERTZ * 1e6 + 1e-9


# -----------------------------------------------------------------------------
# Inputs that must fail
# -----------------------------------------------------------------------------

def test_missing_wave_fails(tmp_path):
    write_case(tmp_path, 100e-9, 100e-9).unlink()
    with pytest.raises(TwoToneError):
        figures(tmp_path / "gain_step_wave.txt")


def test_garbled_wave_fails(tmp_path):
    wave = write_case(tmp_path, 100e-9, 100e-9)
    wave.write_text(wave.read_text().replace("e-", "x-", 3))
    with pytest.raises(TwoToneError):
        figures(wave)


def test_short_wave_fails(tmp_path):
    with pytest.raises(gain_step.GainStepError):
        figures(write_case(tmp_path, 100e-9, 100e-9, stop=2.0e-6))


def test_missing_time_fails(tmp_path):
    text = f"t_low = {T_LOW}\nt_high = {T_HIGH}\nt_stop = {T_STOP}\nhertz = {HERTZ}\n"
    with pytest.raises(gain_step.GainStepError):
        figures(write_case(tmp_path, 100e-9, 100e-9, times_text=text))


def test_garbled_times_fail(tmp_path):
    text = f"t_low = {T_LOW}\nt_high = 1.4u\nt_stop = {T_STOP}\nemf_peak = {EMF_PEAK}\nhertz = {HERTZ}\n"
    with pytest.raises(gain_step.GainStepError):
        figures(write_case(tmp_path, 100e-9, 100e-9, times_text=text))


def test_uneven_step_fails(tmp_path):
    wave = write_case(tmp_path, 100e-9, 100e-9)
    data = np.loadtxt(wave)
    data[100:, 0] += STEP * 0.3
    np.savetxt(wave, data, fmt=" %.10e")
    with pytest.raises(gain_step.GainStepError):
        figures(wave)
