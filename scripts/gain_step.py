#!/usr/bin/env python3
# =============================================================================
# gain_step.py  gain-step settling from the tone envelope
# =============================================================================
"""Reads the mixer-node wave of tb/gain_step.spice and its times file, takes
the 915 MHz amplitude over each whole period, and prints how long the gain
stays more than 1 dB from its settled value after each GAIN_LOW edge. The
settled value is the mean over the last 100 ns before the next edge."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from two_tone import TwoToneError, read_wave

BAND_DB = 1.0
TAIL_S = 100e-9
TAIL_SPREAD_DB = 0.1
TIMES = ("t_low", "t_high", "t_stop", "emf_peak", "hertz")


class GainStepError(ValueError):
    pass


def read_times(path):
    """The deck's edge times, stop time, EMF peak and tone frequency."""
    path = Path(path)
    if not path.is_file():
        raise GainStepError(f"no times file {path}")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        try:
            values[name.strip()] = float(value)
        except ValueError:
            raise GainStepError(f"{path}:{number}: cannot read '{line.strip()}'")
        if not equals:
            raise GainStepError(f"{path}:{number}: cannot read '{line.strip()}'")
    missing = [name for name in TIMES if name not in values]
    if missing:
        raise GainStepError(f"{path}: no {', '.join(missing)}")
    if not 0 < values["t_low"] < values["t_high"] < values["t_stop"]:
        raise GainStepError(f"{path}: edges and stop time out of order")
    return values


def envelope(times, values, hertz):
    """Amplitude at hertz over each whole period, with the period's end time."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    steps = np.diff(times)
    step = float(np.median(steps))
    if step <= 0 or np.max(np.abs(steps - step)) > 1e-3 * step:
        raise GainStepError("the wave is not on a uniform step")
    points = round(1.0 / (hertz * step))
    if points < 16 or abs(points * step * hertz - 1.0) > 1e-3:
        raise GainStepError(f"a step of {step:.4g} s is not a whole fraction of the period")
    count = len(values) // points
    if count < 2:
        raise GainStepError("the wave holds under two periods")
    blocks = values[:count * points].reshape(count, points)
    blocks = blocks - blocks.mean(axis=1, keepdims=True)
    phase = np.exp(-2j * np.pi * np.arange(points) / points)
    amplitude = 2.0 * np.abs(blocks @ phase) / points
    ends = times[0] + (np.arange(count) + 1) * points * step
    return ends, amplitude


def settling(ends, gain_db, start, stop, band_db=BAND_DB, tail_s=TAIL_S):
    """Settled gain of one segment and the time from start after which it
    stays within band_db of it. A segment still outside at its end, or
    still moving over its tail, gives its whole length."""
    inside = (ends > start) & (ends <= stop + 1e-15)
    tail = inside & (ends > stop - tail_s)
    if np.count_nonzero(tail) < 2 or np.count_nonzero(inside) <= np.count_nonzero(tail):
        raise GainStepError(f"too few periods from {start:.4g} to {stop:.4g} s")
    settled = float(np.mean(gain_db[tail]))
    if np.ptp(gain_db[tail]) > TAIL_SPREAD_DB:
        return settled, float(stop - start)
    outside = inside & (np.abs(gain_db - settled) > band_db)
    if not np.any(outside):
        return settled, 0.0
    return settled, float(np.max(ends[outside]) - start)


def report(wave_path, times_path):
    times = read_times(times_path)
    wave_time, wave = read_wave(wave_path)
    if wave_time[-1] < times["t_stop"] * (1 - 1e-6):
        raise GainStepError(f"the wave ends at {wave_time[-1]:.4g} s, before {times['t_stop']:.4g} s")
    ends, amplitude = envelope(wave_time, wave, times["hertz"])
    gain_db = 20.0 * np.log10(np.maximum(amplitude, 1e-30) / (times["emf_peak"] / 2.0))
    low, settle_low = settling(ends, gain_db, times["t_low"], times["t_high"])
    high, settle_high = settling(ends, gain_db, times["t_high"], times["t_stop"])
    return [f"gain_high_tran_db = {high:.4f}",
            f"gain_low_tran_db = {low:.4f}",
            f"gain_step_tran_db = {high - low:.4f}",
            f"settle_to_low_us = {settle_low * 1e6:.4f}",
            f"settle_to_high_us = {settle_high * 1e6:.4f}",
            f"settle_us = {max(settle_low, settle_high) * 1e6:.4f}"]


def main(argv):
    if len(argv) != 2:
        print("usage: gain_step.py WAVE_FILE", file=sys.stderr)
        return 2
    wave = Path(argv[1])
    try:
        lines = report(wave, wave.with_name("gain_step_times.txt"))
    except (GainStepError, TwoToneError, OSError) as error:
        print(f"gain_step: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
