# =============================================================================
# test_two_tone.py  two-tone and compression analysis on synthetic waves
# =============================================================================

import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import two_tone

STEP = two_tone.step_for(max(two_tone.TONES_HZ), two_tone.WINDOW_S)
OUTPUT_DC = 1.65
GAIN = 18.0
THIRD = -470.0


def write_wave(path, signal, seed, window=two_tone.WINDOW_S, noise=0.0, step=STEP):
    """Wave in wrdata's layout, from just after the settling time to two
    steps past the window, as ngspice saves it."""
    rng = np.random.default_rng(seed)
    start = two_tone.SETTLE_S + rng.uniform(0.0, step)
    times = start + step * np.arange(int(round(window / step)) + 3)
    values = OUTPUT_DC + signal(times) + noise * rng.standard_normal(len(times))
    np.savetxt(path, np.column_stack([times, values]), fmt=" %.8e")
    return path


def tones(components, seed):
    phases = np.random.default_rng(seed).uniform(0.0, 2.0 * np.pi, len(components))
    def signal(times):
        return sum(amplitude * np.cos(2.0 * np.pi * hertz * times + phase)
                   for (hertz, amplitude), phase in zip(components, phases))
    return signal


def cubic(level_dbm, seed):
    peak = two_tone.available_peak(level_dbm)
    drive = tones([(hertz, peak) for hertz in two_tone.TONES_HZ], seed)
    def signal(times):
        x = drive(times)
        return GAIN * x + THIRD * x ** 3
    return signal


def analyse(path, level_dbm, **options):
    times, values = two_tone.read_wave(path)
    return two_tone.two_tone_level(times, values, level_dbm, **options)


def cubic_levels(folder, noisy=()):
    rows = []
    for seed, level in enumerate(two_tone.LEVELS_DBM):
        # White noise of 100 times the IM3 tone puts the floor above IM3
        im3 = 0.75 * abs(THIRD) * two_tone.available_peak(level) ** 3
        noise = 100.0 * im3 if level in noisy else 1e-9
        path = write_wave(folder / f"level{seed}.txt", cubic(level, seed), seed, noise=noise)
        rows.append(analyse(path, level))
    return rows


# -----------------------------------------------------------------------------
# Tone amplitudes
# -----------------------------------------------------------------------------

def test_known_tones_recovered(tmp_path):
    amplitudes = {914e6: 0.1, 916e6: 0.08, 912e6: 3e-5, 918e6: 5e-5}
    path = write_wave(tmp_path / "wave.txt", tones(list(amplitudes.items()), 7), 7, noise=1e-9)
    row = analyse(path, -40.0)
    assert row["tones"] == pytest.approx([amplitudes[914e6], amplitudes[916e6]], rel=1e-3)
    assert row["products"] == pytest.approx([amplitudes[912e6], amplitudes[918e6]], rel=1e-3)
    assert row["fundamental_db"] == pytest.approx(20 * math.log10(0.09), abs=0.01)
    assert row["im3_db"] == pytest.approx(20 * math.log10(4e-5), abs=0.01)
    assert row["floor_db"] < row["im3_db"] - 60.0


@pytest.mark.parametrize("product", two_tone.IM3_HZ)
def test_one_sided_im3_reads_the_same(tmp_path, product):
    components = [(914e6, 0.1), (916e6, 0.1), (product, 2e-5)]
    path = write_wave(tmp_path / "wave.txt", tones(components, 3), 3, noise=1e-9)
    assert analyse(path, -40.0)["im3_db"] == pytest.approx(20 * math.log10(1e-5), abs=0.01)


def test_emf_of_minus_40_dbm():
    assert two_tone.emf_peak(-40.0) == pytest.approx(6.3246e-3, rel=1e-4)
    assert two_tone.level_of_available_peak(two_tone.available_peak(-12.5)) == pytest.approx(-12.5)


# -----------------------------------------------------------------------------
# Intercept
# -----------------------------------------------------------------------------

def test_cubic_gives_its_intercept(tmp_path):
    result = two_tone.intercept(cubic_levels(tmp_path))
    expected = math.sqrt(4.0 / 3.0 * abs(GAIN / THIRD))
    assert 20 * math.log10(two_tone.available_peak(result["iip3_dbm"]) / expected) == pytest.approx(0.0, abs=0.2)
    assert result["slope"] == pytest.approx(3.0, abs=0.01)
    assert result["slope_ok"]
    assert result["usable"] == list(two_tone.LEVELS_DBM)


def test_level_under_the_floor_is_dropped(tmp_path):
    rows = cubic_levels(tmp_path, noisy=(two_tone.LEVELS_DBM[0],))
    assert rows[0]["im3_db"] - rows[0]["floor_db"] < two_tone.FLOOR_MARGIN_DB
    result = two_tone.intercept(rows)
    assert result["usable"] == list(two_tone.LEVELS_DBM[1:])
    expected = two_tone.level_of_available_peak(math.sqrt(4.0 / 3.0 * abs(GAIN / THIRD)))
    assert result["iip3_dbm"] == pytest.approx(expected, abs=0.2)


def test_fewer_than_two_usable_levels_fail(tmp_path):
    rows = cubic_levels(tmp_path, noisy=two_tone.LEVELS_DBM[:-1])
    with pytest.raises(two_tone.TwoToneError):
        two_tone.intercept(rows)
    with pytest.raises(two_tone.TwoToneError):
        two_tone.intercept(cubic_levels(tmp_path)[:1])


def test_second_order_slope_is_flagged(tmp_path):
    rows = []
    for seed, level in enumerate(two_tone.LEVELS_DBM):
        peak = two_tone.available_peak(level)
        components = [(914e6, GAIN * peak), (916e6, GAIN * peak), (912e6, 0.2 * peak ** 2), (918e6, 0.2 * peak ** 2)]
        rows.append(analyse(write_wave(tmp_path / f"level{seed}.txt", tones(components, seed), seed), level))
    result = two_tone.intercept(rows)
    assert result["slope"] == pytest.approx(2.0, abs=0.01)
    assert not result["slope_ok"]


# -----------------------------------------------------------------------------
# Windows and files
# -----------------------------------------------------------------------------

def test_window_not_whole_periods_fails(tmp_path):
    path = write_wave(tmp_path / "wave.txt", cubic(-40.0, 1), 1, window=0.4975e-6)
    with pytest.raises(two_tone.TwoToneError, match="whole number"):
        analyse(path, -40.0, window_s=0.4975e-6)


def test_short_wave_fails(tmp_path):
    path = write_wave(tmp_path / "wave.txt", cubic(-40.0, 1), 1, window=0.25e-6)
    with pytest.raises(two_tone.TwoToneError, match="before the window ends"):
        analyse(path, -40.0)


def test_varying_step_fails(tmp_path):
    path = write_wave(tmp_path / "wave.txt", cubic(-40.0, 1), 1)
    times, values = two_tone.read_wave(path)
    times[1000:] -= 0.3 * STEP
    times = np.delete(times, 1000)
    values = np.delete(values, 1000)
    with pytest.raises(two_tone.TwoToneError):
        two_tone.two_tone_level(times, values, -40.0)


def test_garbled_file_fails(tmp_path):
    path = write_wave(tmp_path / "wave.txt", cubic(-40.0, 1), 1)
    lines = path.read_text().splitlines()
    lines[500] = " 1.0085e-07  ERROR"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(two_tone.TwoToneError):
        two_tone.read_wave(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(two_tone.TwoToneError):
        two_tone.read_wave(tmp_path / "absent.txt")


# -----------------------------------------------------------------------------
# Compression
# -----------------------------------------------------------------------------

def test_tone_gain_of_a_known_tone(tmp_path):
    level = -20.0
    step = two_tone.step_for(two_tone.COMPRESSION_HZ, two_tone.COMPRESSION_S)
    amplitude = 12.0 * two_tone.available_peak(level)
    path = write_wave(tmp_path / "wave.txt", tones([(two_tone.COMPRESSION_HZ, amplitude)], 5), 5,
                      window=two_tone.COMPRESSION_S, step=step)
    times, values = two_tone.read_wave(path)
    assert two_tone.tone_gain(times, values, level) == pytest.approx(20 * math.log10(12.0), abs=1e-3)


def test_compression_point_is_interpolated():
    gains = {level: 25.0 - (0.0 if level < -20 else 0.4 * (level + 20)) for level in two_tone.COARSE_DBM}
    assert two_tone.compression_point(gains) == pytest.approx(-17.5)


def test_no_compression_fails():
    with pytest.raises(two_tone.TwoToneError):
        two_tone.compression_point({level: 25.0 - 0.01 * (level + 35) for level in two_tone.COARSE_DBM})


# -----------------------------------------------------------------------------
# Decks and corners
# -----------------------------------------------------------------------------

def test_deck_steps_and_sources():
    deck = two_tone.two_tone_deck("* netlist\n", "title\n", -40.0)
    step, stop, start, largest = (float(value) for value in re.search(r"(?m)^tran (\S+) (\S+) (\S+) (\S+)$",
                                                                          deck).groups())
    assert largest == step <= 1.0 / (64 * 916e6)
    assert stop - start >= two_tone.WINDOW_S + step
    assert two_tone.WINDOW_S / step == pytest.approx(round(two_tone.WINDOW_S / step), abs=1e-6)
    assert deck.count("6.324555e-03") == 2
    assert "set num_threads=1" in deck
    assert "save v(rfout)" in deck


def test_corners_from_the_limits():
    with open(two_tone.LIMITS, "rb") as handle:
        listed = tomllib.load(handle)["corner"]
    names = [corner["name"] for corner in two_tone.corners()]
    assert names[:len(listed)] == [corner["name"] for corner in listed]
    with open(two_tone.CROSSINGS, "rb") as handle:
        added = tomllib.load(handle)["corner"]
    assert names[len(listed):] == [corner["name"] for corner in added]
    assert len(names) == len(set(names))


# -----------------------------------------------------------------------------
# Record
# -----------------------------------------------------------------------------

def test_record_keeps_failed_and_short_corners(tmp_path):
    every = two_tone.corners()
    good = {"corner": every[0], "failed": "", "iip3_dbm": -10.5, "slope": 3.02, "slope_ok": True,
            "p1db_dbm": -20.1, "gain_db": 25.4, "usable": [-40.0, -37.5], "levels": [{}] * 5}
    failed = {"corner": every[1], "failed": "ngspice failed in build/linearity/ss_n40C_1v62, see run.log"}
    path = tmp_path / "linearity.rst"
    two_tone.write_record([good, failed], -12.0, path)
    text = path.read_text()
    assert re.search(rf"(?m)^   {every[1]['name']} .* failed\s*$", text)
    prose = " ".join(text.split())
    assert "see run.log" in prose
    assert "falls short of -9 dBm" in prose and every[0]["name"] in prose.split("falls short")[1]
    assert "make linearity" in prose


# -----------------------------------------------------------------------------
# Gain modes
# -----------------------------------------------------------------------------

def test_mode_sets_gain_low_after_the_board():
    netlist = "* cells\n.subckt board_modes EN GAIN_LOW\n.ends board_modes\n"
    for mode, value in (("high", 0), ("low", 1)):
        deck = two_tone.two_tone_deck(two_tone.mode_netlist(netlist, mode), "title\n", -40.0)
        assert deck.count(f".param gain_low={value}") == 1
        assert deck.index(".ends board_modes") < deck.index(f".param gain_low={value}") < deck.index("XMODES")
    with pytest.raises(two_tone.TwoToneError):
        two_tone.mode_netlist(netlist, "medium")


@pytest.mark.parametrize("deck", [two_tone.two_tone_deck, two_tone.compression_deck])
def test_windows_start_after_settling(deck):
    text = deck("* netlist\n", "title\n", -20.0)
    start = float(re.search(r"(?m)^tran \S+ \S+ (\S+) \S+$", text).group(1))
    assert start >= 200e-9


def low_row(name, p1db, failed=""):
    corner = next(corner for corner in two_tone.corners() if corner["name"] == name)
    if failed:
        return {"corner": corner, "mode": "low", "failed": failed}
    return {"corner": corner, "mode": "low", "failed": "", "iip3_dbm": -1.5, "slope": 2.9, "slope_ok": True,
            "p1db_dbm": p1db, "gain_db": 15.0, "usable": [-45.0, -40.0], "levels": [{}] * 5}


def test_least_takes_the_lower_in_either_order():
    first, second = low_row("tt_027C_1v80", -7.0), low_row("ff_n40C_1v98", -9.5)
    assert two_tone.least([first, second], "p1db_dbm") is second
    assert two_tone.least([second, first], "p1db_dbm") is second
    failed = low_row("ss_085C_1v62", None, failed="ngspice failed")
    assert two_tone.least([failed, first], "p1db_dbm") is first
    with pytest.raises(two_tone.TwoToneError):
        two_tone.least([failed], "p1db_dbm")


def test_low_gain_budget_statement():
    met = " ".join(two_tone.low_p1db_text([low_row("tt_027C_1v80", -7.0), low_row("ff_n40C_1v98", -9.5)]).split())
    assert "least is -9.5 dBm at ff_n40C_1v98" in met and "budget is met" in met
    missed = two_tone.low_p1db_text([low_row("ff_n40C_1v98", -10.5), low_row("tt_027C_1v80", -7.0)])
    assert "missed at ff_n40C_1v98" in missed and "met" not in missed.split("budgets")[1]
    partial = two_tone.low_p1db_text([low_row("tt_027C_1v80", -7.0),
                                      low_row("ss_085C_1v62", None, failed="ngspice failed")])
    assert "not shown at ss_085C_1v62" in partial
    assert "not shown to be met" in two_tone.low_p1db_text([low_row("ss_085C_1v62", None, failed="x")])


def test_gain_step_per_corner():
    high = [{"corner": {"name": "tt"}, "failed": "", "gain_db": 27.1},
            {"corner": {"name": "ff"}, "failed": "x"}]
    low = [{"corner": {"name": "tt"}, "failed": "", "gain_db": 15.0},
           {"corner": {"name": "ff"}, "failed": "", "gain_db": 16.0}]
    assert two_tone.gain_steps(high, low) == {"tt": pytest.approx(12.1)}


def test_record_has_the_low_gain_table(tmp_path):
    every = two_tone.corners()
    high = {"corner": every[0], "mode": "high", "failed": "", "iip3_dbm": -3.0, "slope": 2.9, "slope_ok": True,
            "p1db_dbm": -14.1, "gain_db": 27.1, "usable": [-40.0, -37.5], "levels": [{}] * 5}
    low = [low_row(every[0]["name"], -6.8), low_row(every[1]["name"], None, failed="ngspice failed in low")]
    path = tmp_path / "linearity.rst"
    two_tone.write_record([high], -12.0, path, low=low)
    text = path.read_text()
    assert re.search(rf"(?m)^   {every[0]['name']} .* -6\.8 +15\.0 +12\.1 +2 of 5$", text)
    assert re.search(rf"(?m)^   {every[1]['name']} .* failed\s*$", text)
    prose = " ".join(text.split())
    assert "low gain, schematic" in prose
    assert "low-gain run at " + every[1]["name"] + " failed" in prose
    assert "not shown at " + every[1]["name"] in prose


def test_low_gain_budget_missed_everywhere_and_spread():
    rows = [low_row("tt_027C_1v80", -14.0), low_row("ff_n40C_1v98", -16.0)]
    assert "missed at every corner" in " ".join(two_tone.low_p1db_text(rows).split())
    high = [{"corner": {"name": "tt_027C_1v80"}, "failed": "", "p1db_dbm": -15.3},
            {"corner": {"name": "ff_n40C_1v98"}, "failed": "", "p1db_dbm": -16.5}]
    assert "+0.5 to +1.3 dB" in two_tone.p1db_spread_text(high, rows)
    assert "+0.5 to +1.3 dB" in two_tone.p1db_spread_text(high, rows[::-1])
    assert two_tone.p1db_spread_text(high, [low_row("ss_085C_1v62", None, failed="x")]) == ""


def test_extracted_windows_start_after_200_ns():
    text = two_tone.two_tone_deck("* netlist\n", "title\n", -40.0, two_tone.EXTRACTED_SETTLE_S)
    start = float(re.search(r"(?m)^tran \S+ \S+ (\S+) \S+$", text).group(1))
    assert start == pytest.approx(two_tone.EXTRACTED_SETTLE_S) and start >= 200e-9


def test_record_states_its_settling(tmp_path):
    every = two_tone.corners()
    row = {"corner": every[0], "mode": "high", "failed": "", "iip3_dbm": -3.0, "slope": 2.9, "slope_ok": True,
           "p1db_dbm": None, "gain_db": 27.1, "usable": [-40.0, -37.5], "levels": [{}] * 5}
    path = tmp_path / "linearity.rst"
    two_tone.write_record([row], -12.0, path, extracted=True, compression=False,
                          settle_s=two_tone.EXTRACTED_SETTLE_S)
    prose = " ".join(path.read_text().split())
    assert "settles for 200 ns" in prose and "settle for 200 ns only" in prose
    two_tone.write_record([row], -12.0, path)
    prose = " ".join(path.read_text().split())
    assert "settles for 6 us" in prose and "steady state" in prose


# -----------------------------------------------------------------------------
# Differential version
# -----------------------------------------------------------------------------

DIFF = two_tone.amplifier.TOPS["bielna_diff"]


def test_differential_deck_reads_the_output_difference():
    deck = two_tone.two_tone_deck("* netlist\n", "title\n", -37.0, top=DIFF)
    # 100 ohm available power, -37 dBm per tone
    assert deck.count("1.263412e-02") == 2
    assert "save v(rfoutp) v(rfoutn)" in deck
    assert "let vout = v(rfoutp) - v(rfoutn)" in deck
    assert re.search(r"(?m)^wrdata \S+ vout$", deck)
    assert "XBAL EMF INP INN board_balun" in deck and "bielna_diff" in deck
    assert two_tone.levels_for(DIFF) == tuple(level + 3.0 for level in two_tone.LEVELS_DBM)


def diff_row(name, iip3, failed=""):
    corner = next(corner for corner in two_tone.corners(DIFF) if corner["name"] == name)
    if failed:
        return {"corner": corner, "mode": "high", "failed": failed}
    return {"corner": corner, "mode": "high", "failed": "", "iip3_dbm": iip3, "slope": 2.95, "slope_ok": True,
            "p1db_dbm": None, "gain_db": 25.3, "usable": [-42.0, -39.5], "levels": [{}] * 5}


def test_records_of_both_versions_share_one_file(tmp_path):
    single = {"corner": two_tone.corners()[0], "mode": "high", "failed": "", "iip3_dbm": -3.0, "slope": 2.9,
              "slope_ok": True, "p1db_dbm": -15.0, "gain_db": 27.1, "usable": [-40.0], "levels": [{}] * 5}
    path = tmp_path / "linearity.rst"
    two_tone.write_record([single], -12.0, path)
    two_tone.write_diff_record([diff_row("tt_027C_1v80", -1.0), diff_row("ff_n40C_1v98", -10.2)], path)
    first = path.read_text()
    assert first.count(two_tone.DIFF_TITLE) == 1 and first.index("Table 5.") < first.index(two_tone.DIFF_TITLE)
    assert "falls short of the aim of -9 dBm at ff_n40C_1v98" in " ".join(first.split())

    two_tone.write_diff_record([diff_row("tt_027C_1v80", -1.0), diff_row("ff_n40C_1v98", -4.0)], path)
    second = path.read_text()
    assert second.count(two_tone.DIFF_TITLE) == 1 and "Every corner keeps IIP3" in " ".join(second.split())

    two_tone.write_record([single], -12.0, path)
    assert path.read_text() == second
