# =============================================================================
# test_stress.py  terminal voltage analysis on synthetic waves
# =============================================================================

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import stress

STEP = stress.step_s()
SUPPLY = 1.8
MID = 0.83
SWING = 0.6


def node_waves(times):
    """Bias-like levels with a known swing on the cascode drain and RFOUT side."""
    phase = 2.0 * np.pi * stress.TONE_HZ * times
    waves = {vector: np.full_like(times, 0.5) for vector in stress.saved_vectors(stress.devices())}
    waves.update({"v(vdd)": np.full_like(times, SUPPLY), "v(en)": np.full_like(times, SUPPLY),
                  "v(gain_low)": np.zeros_like(times), "v(xdut.vcas)": np.full_like(times, SUPPLY),
                  "v(xdut.vgb)": np.full_like(times, SUPPLY), "v(xdut.vgc)": np.full_like(times, MID),
                  "v(xdut.mid)": np.full_like(times, MID), "v(xdut.d)": SUPPLY + SWING * np.sin(phase),
                  "v(xdut.xbias.enb)": np.zeros_like(times), "v(xdut.xbias.glb)": np.full_like(times, SUPPLY),
                  "v(xdut.xbias.gl)": np.zeros_like(times)})
    return waves


def write_nodes(path, vectors, waves, times):
    header = " ".join(["time"] + vectors)
    data = np.column_stack([times] + [waves[vector] for vector in vectors])
    np.savetxt(path, data, fmt=" %.8e", header=header, comments="")
    return path


def sample_times(step=STEP):
    count = int(round(stress.window_s() / step)) + 3
    return stress.SETTLE_S + 0.3 * step + step * np.arange(count)


@pytest.fixture
def listed():
    return stress.devices()


# -----------------------------------------------------------------------------
# Cells
# -----------------------------------------------------------------------------

def test_devices_of_both_cells(listed):
    names = [device["name"] for device in listed]
    assert {"XM1", "XM2A", "XM2B", "XM2C", "XM3", "XPB", "XNC"} <= set(names)
    assert len(names) == len(set(names))
    byname = {device["name"]: device for device in listed}
    assert byname["XM2C"]["vectors"] == {"d": "v(vdd)", "g": "v(xdut.vgc)", "s": "v(xdut.mid)", "b": None}
    assert byname["XENP"]["vectors"]["d"] == "v(xdut.xbias.enb)"
    assert byname["XM3"]["vectors"]["d"] == "v(iref)"


def copy_cells(tmp_path):
    for name in [stress.TOP_FILE, *stress.CELL_FILES.values()]:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    return tmp_path / stress.CELL_FILES["bielna_bias"]


def test_new_device_is_picked_up(tmp_path, listed):
    bias = copy_cells(tmp_path)
    text = bias.read_text().replace(".ends bielna_bias",
                                    "XNEW VGC GL NEWNET VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
                                    "+ ad=0.3 as=0.3 pd=2 ps=2\n.ends bielna_bias")
    bias.write_text(text)
    found = stress.devices(root=tmp_path)
    assert len(found) == len(listed) + 1
    assert found[-1]["vectors"] == {"d": "v(xdut.vgc)", "g": "v(xdut.xbias.gl)", "s": "v(xdut.xbias.newnet)",
                                    "b": None}


@pytest.mark.parametrize("line", ["XBAD VDD", "XODD A B C sky130_fd_pr__nfet_01v8 w=1 l=0.15",
                                  "XUNK A B C D some_cell w=1", "QBAD A B C npn"])
def test_garbled_cell_line_fails(tmp_path, line):
    bias = copy_cells(tmp_path)
    bias.write_text(bias.read_text().replace(".ends bielna_bias", f"{line}\n.ends bielna_bias"))
    with pytest.raises(stress.StressError):
        stress.devices(root=tmp_path)


def test_deck_saves_only_the_nodes_read(listed):
    vectors = stress.saved_vectors(listed)
    deck = stress.stress_deck("* netlist\n", "title\n", -10.0, vectors)
    assert f"save {' '.join(vectors)}" in deck
    assert "set num_threads=1" in deck
    tran = next(line for line in deck.splitlines() if line.startswith("tran "))
    step, stop, start, largest = (float(value) for value in tran.split()[1:])
    assert largest == step <= 1.0 / (32 * stress.TONE_HZ)
    assert start >= 200e-9 and stop >= start + stress.window_s()


# -----------------------------------------------------------------------------
# Waves
# -----------------------------------------------------------------------------

def test_known_waves_give_known_maxima(tmp_path, listed):
    vectors = stress.saved_vectors(listed)
    times = sample_times()
    path = write_nodes(tmp_path / "nodes.txt", vectors, node_waves(times), times)
    read, columns = stress.read_nodes(path, vectors)
    mask = stress.window(read, stress.SETTLE_S, stress.window_s(), STEP)
    result = stress.largest(columns, listed, mask)
    peak = SUPPLY + SWING
    assert result["XM2B"]["gd"] == pytest.approx(SWING, abs=1e-3)
    assert result["XM2A"]["ds"] == pytest.approx(peak - MID, abs=1e-3)
    assert result["XM2B"]["db"] == pytest.approx(peak, abs=1e-3)
    assert result["XM2C"]["ds"] == pytest.approx(SUPPLY - MID, abs=1e-6)
    assert result["XENN"]["gd"] == pytest.approx(SUPPLY, abs=1e-6)
    volts, name, pair = stress.worst(result)
    assert (volts, name, pair) == (pytest.approx(SUPPLY), "XENP", "gd")
    core = {name: result[name] for name in ("XM1", "XM2A", "XM2B", "XM2C", "XM3")}
    volts, name, pair = stress.worst(core)
    assert (volts, name, pair) == (pytest.approx(peak - MID, abs=1e-3), "XM2A", "ds")


def test_worst_takes_the_larger_in_either_order():
    low = {"gd": 0.5, "gs": 0.2, "ds": 0.4, "db": 3.0, "sb": 0.0}
    high = {"gd": 0.3, "gs": 1.7, "ds": 0.9, "db": 0.0, "sb": 0.0}
    assert stress.worst({"XA": low, "XB": high}) == (1.7, "XB", "gs")
    assert stress.worst({"XB": high, "XA": low}) == (1.7, "XB", "gs")
    assert stress.worst({"XA": low, "XB": high}, skip={("XB", "gs")}) == (0.9, "XB", "ds")


def stresses_of(levels):
    """Level -> device -> pair from level -> (XA gd, XB ds)."""
    quiet = {"db": 0.0, "sb": 0.0, "gs": 0.1}
    return {level: {"XA": {"gd": first, "ds": 0.1, **quiet}, "XB": {"gd": 0.1, "ds": second, **quiet}}
            for level, (first, second) in levels.items()}


def test_safe_level_is_the_one_below_the_first_over():
    stresses = stresses_of({-30.0: (1.0, 0.5), -20.0: (1.5, 1.2), -15.0: (1.6, 2.1), -10.0: (1.9, 2.5)})
    assert stress.safe_level(stresses) == (-20.0, -15.0, (2.1, "XB", "ds"))
    assert stress.safe_level(stresses_of({-30.0: (1.0, 0.5), -20.0: (1.2, 1.2)}))[:2] == (-20.0, None)


def test_pair_over_with_no_signal_is_left_out():
    stresses = stresses_of({-30.0: (1.98, 0.5), -20.0: (1.98, 1.2), -10.0: (1.98, 2.0)})
    assert stress.static_pairs(stresses) == {("XA", "gd")}
    assert stress.safe_level(stresses) == (-20.0, -10.0, (2.0, "XB", "ds"))


def corner_row(name, safe, volts):
    return {"corner": {"name": name}, "mode": "high", "failed": "", "safe_dbm": safe,
            "over_dbm": safe + 0.5, "over": (volts, "XM2B", "ds")}


def test_mode_limit_takes_the_lowest_in_either_order():
    first, second = corner_row("tt", -12.0, 1.96), corner_row("ff", -14.5, 1.97)
    assert stress.mode_limit([first, second])["corner"]["name"] == "ff"
    assert stress.mode_limit([second, first])["corner"]["name"] == "ff"
    level, other = corner_row("tt", -12.0, 1.96), corner_row("ss", -12.0, 2.04)
    assert stress.mode_limit([level, other])["corner"]["name"] == "ss"
    assert stress.mode_limit([other, level])["corner"]["name"] == "ss"


def test_failed_corner_gives_no_limit():
    failed = {"corner": {"name": "ss"}, "mode": "high", "failed": "ngspice failed"}
    with pytest.raises(stress.StressError):
        stress.mode_limit([corner_row("tt", -12.0, 1.96), failed])


# -----------------------------------------------------------------------------
# Files and windows
# -----------------------------------------------------------------------------

def test_missing_file_fails(tmp_path, listed):
    with pytest.raises(stress.StressError):
        stress.read_nodes(tmp_path / "absent.txt", stress.saved_vectors(listed))


def test_garbled_file_fails(tmp_path, listed):
    vectors = stress.saved_vectors(listed)
    times = sample_times()
    path = write_nodes(tmp_path / "nodes.txt", vectors, node_waves(times), times)
    lines = path.read_text().splitlines()
    lines[200] = lines[200].replace(lines[200].split()[3], "ERROR")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(stress.StressError):
        stress.read_nodes(path, vectors)


def test_missing_column_fails(tmp_path, listed):
    vectors = stress.saved_vectors(listed)
    times = sample_times()
    path = write_nodes(tmp_path / "nodes.txt", vectors[:-1], node_waves(times), times)
    with pytest.raises(stress.StressError, match="columns"):
        stress.read_nodes(path, vectors)


def test_short_wave_fails():
    times = sample_times()[: len(sample_times()) // 2]
    with pytest.raises(stress.StressError, match="not the window"):
        stress.window(times, stress.SETTLE_S, stress.window_s(), STEP)


def test_coarse_step_fails():
    times = sample_times(2.0 * STEP)
    with pytest.raises(stress.StressError, match="at most"):
        stress.window(times, stress.SETTLE_S, stress.window_s(), STEP)


def test_shared_terminals_are_named_together():
    stresses = {"XA": {"gd": 0.2, "gs": 0.1, "ds": 2.05}, "XB": {"gd": 0.3, "gs": 0.1, "ds": 2.05},
                "XC": {"gd": 2.0, "gs": 0.1, "ds": 0.5}}
    assert stress.worst(stresses) == (2.05, "XA", "ds")
    assert stress.tied(stresses, 2.05) == "XA drain-source, XB drain-source"
    assert stress.tied(stresses, 2.05, skip={("XA", "ds")}) == "XB drain-source"
