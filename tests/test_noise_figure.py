# =============================================================================
# test_noise_figure.py  noise figure calculation against known answers
# =============================================================================

import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import noise_report

CASE = ROOT / "tests" / "cases" / "attenuator.spice"
DIFFERENTIAL_CASE = ROOT / "tests" / "cases" / "attenuator_diff.spice"
LOSS = 4.0


def run_attenuator(folder, celsius, case=CASE):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    text = case.read_text().replace("../../tb/", f"{ROOT}/tb/")
    title, rest = text.split("\n", 1)
    (folder / "case.spice").write_text(f"{title}\n.temp {celsius}\n{rest}")
    result = subprocess.run(["ngspice", "-b", "case.spice"], cwd=folder,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return noise_report.read_vectors(folder / "noise_vectors.txt")


# -----------------------------------------------------------------------------
# Attenuator in place of the amplifier
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("celsius", [-40.0, 85.0])
def test_attenuator_noise_factor(tmp_path, celsius):
    values = run_attenuator(tmp_path, celsius)
    factor, gain, _ = noise_report.noise_figure(values)
    expected = 1.0 + (LOSS - 1.0) * (celsius + 273.15) / 290.0
    assert factor == pytest.approx(expected, rel=2e-3)
    assert gain == pytest.approx(1.0 / math.sqrt(LOSS), rel=1e-4)


def test_attenuator_temperatures_differ(tmp_path):
    cold = tmp_path / "cold"
    hot = tmp_path / "hot"
    cold.mkdir()
    hot.mkdir()
    cold_factor = noise_report.noise_figure(run_attenuator(cold, -40.0))[0]
    hot_factor = noise_report.noise_figure(run_attenuator(hot, 85.0))[0]
    assert (hot_factor - 1.0) / (cold_factor - 1.0) == pytest.approx(358.15 / 233.15, rel=2e-3)


# -----------------------------------------------------------------------------
# Synthetic vectors
# -----------------------------------------------------------------------------

SOURCE_TERM = 4.0 * noise_report.BOLTZMANN * noise_report.T0 * 50.0


def vectors(**extra):
    # gain 3 from the EMF, so the source gives 9 times the 290 K term
    lines = {
        "frequency": "9.15e8",
        "onoise_r.xdut.rg": f"{math.sqrt(0.9 * SOURCE_TERM):.10e}",
        "onoise_r.xdut.rg_thermal": f"{math.sqrt(0.9 * SOURCE_TERM):.10e}",
        "onoise.m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8": f"{math.sqrt(2.7 * SOURCE_TERM):.10e}",
        "onoise.m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8.id": f"{math.sqrt(2.7 * SOURCE_TERM):.10e}",
        "onoise_spectrum": f"{math.sqrt(3.6 * SOURCE_TERM):.10e}",
        "ac1.gain_re": "0.0",
        "ac1.gain_im": "3.0",
    }
    lines.update(extra)
    return "\n".join(f"{name} = {value}" for name, value in lines.items()) + "\n"


def test_shares_of_known_terms(tmp_path):
    path = tmp_path / "noise_vectors.txt"
    path.write_text(vectors())
    lines = noise_report.report(path)
    figures = dict(line.split(" = ") for line in lines)
    assert float(figures["f_minus_1"]) == pytest.approx(0.4, rel=1e-4)
    assert float(figures["term_rg"]) == pytest.approx(0.1, rel=1e-4)
    assert float(figures["term_m1"]) == pytest.approx(0.3, rel=1e-4)
    assert float(figures["gain_db"]) == pytest.approx(20 * math.log10(6.0), abs=1e-3)


def test_swapped_devices_give_swapped_terms(tmp_path):
    rg = math.sqrt(2.7 * SOURCE_TERM)
    m1 = math.sqrt(0.9 * SOURCE_TERM)
    path = tmp_path / "noise_vectors.txt"
    path.write_text(vectors(**{
        "onoise_r.xdut.rg": f"{rg:.10e}", "onoise_r.xdut.rg_thermal": f"{rg:.10e}",
        "onoise.m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8": f"{m1:.10e}",
        "onoise.m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8.id": f"{m1:.10e}"}))
    figures = dict(line.split(" = ") for line in noise_report.report(path))
    assert float(figures["term_rg"]) == pytest.approx(0.3, rel=1e-4)
    assert float(figures["term_m1"]) == pytest.approx(0.1, rel=1e-4)


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "noise_vectors.txt"
    path.write_text(vectors().replace("onoise_spectrum =", "onoise_spectrum :"))
    with pytest.raises(noise_report.NoiseFileError):
        noise_report.read_vectors(path)


def test_missing_gain_fails(tmp_path):
    path = tmp_path / "noise_vectors.txt"
    path.write_text("\n".join(line for line in vectors().splitlines()
                              if not line.startswith("ac1.gain_im")))
    with pytest.raises(noise_report.NoiseFileError):
        noise_report.read_vectors(path)


def test_device_outside_the_groups_fails(tmp_path):
    path = tmp_path / "noise_vectors.txt"
    path.write_text(vectors(**{"onoise_r.xnew.r9": "1e-12"}))
    with pytest.raises(noise_report.NoiseFileError):
        noise_report.report(path)


def test_devices_that_miss_the_spectrum_fail(tmp_path):
    path = tmp_path / "noise_vectors.txt"
    path.write_text(vectors(onoise_spectrum=f"{math.sqrt(7.2 * SOURCE_TERM):.10e}"))
    with pytest.raises(noise_report.NoiseFileError):
        noise_report.report(path)


def test_command_fails_on_missing_file(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "noise_report.py"),
                             str(tmp_path / "absent.txt")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "nf_db" not in result.stdout


# -----------------------------------------------------------------------------
# Core devices by gate net
# -----------------------------------------------------------------------------

CELLS = """\
* The cells of bench noise
.subckt bielna_core G S D VCAS IREF VSS
X0 S G mid VSS sky130_fd_pr__nfet_01v8 w=4.11 l=0.25
X1 D VCAS mid VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
X2 IREF IREF S VSS sky130_fd_pr__nfet_01v8 w=4.11 l=0.25
C0 G S 8.2e-14
.ends
"""


def extracted_vectors(first, second):
    """M1's noise split evenly over two renamed fingers, as Magic names them."""
    half = f"{math.sqrt(2.7 * SOURCE_TERM / 2):.10e}"
    lines = [line for line in vectors().splitlines() if ".xm1." not in line]
    for name in (first, second):
        device = f"onoise.m.xdut.xcore.{name}.msky130_fd_pr__nfet_01v8"
        lines += [f"{device} = {half}", f"{device}.id = {half}"]
    return "\n".join(lines) + "\n"


def core_report(folder, cells_text, first, second):
    cells = folder / "cells.spice"
    cells.write_text(cells_text)
    path = folder / "noise_vectors.txt"
    path.write_text(extracted_vectors(first, second))
    return dict(line.split(" = ") for line in noise_report.report(path, cells))


def test_extracted_core_by_gate_net(tmp_path):
    second_finger = "X2 mid G S VSS sky130_fd_pr__nfet_01v8 w=4.11 l=0.25\nX3 IREF"
    figures = core_report(tmp_path, CELLS.replace("X2 IREF", second_finger), "x0", "x2")
    assert float(figures["term_m1"]) == pytest.approx(0.3, rel=1e-4)
    assert float(figures["term_m2"]) == pytest.approx(0.0, abs=1e-9)


def test_core_device_on_mirror_gate(tmp_path):
    figures = core_report(tmp_path, CELLS, "x0", "x2")
    assert float(figures["term_m1"]) == pytest.approx(0.15, rel=1e-4)
    assert float(figures["term_rb_mirror"]) == pytest.approx(0.15, rel=1e-4)


@pytest.mark.parametrize("cells_text, second", [
    (CELLS.replace("X1 D VCAS mid", "X1 D VDD mid"), "x2"),
    (CELLS, "x7"),
])
def test_core_device_unknown_fails(tmp_path, cells_text, second):
    with pytest.raises(noise_report.NoiseFileError):
        core_report(tmp_path, cells_text, "x0", second)


def test_cells_without_core_fails(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS.replace("bielna_core", "bielna_other"))
    path = tmp_path / "noise_vectors.txt"
    path.write_text(vectors())
    with pytest.raises(noise_report.NoiseFileError):
        noise_report.report(path, cells)


# -----------------------------------------------------------------------------
# Bias devices by gate net and resistor chain
# -----------------------------------------------------------------------------

BIAS_CELLS = CELLS + """\
.subckt bielna_bias G VCAS VGB VGC MID IREF EN GAIN_LOW VDD VSS
X0 IREF net_1 VSS sky130_fd_pr__res_high_po_0p35 l=16.75
X1 VGB gl MID VSS sky130_fd_pr__nfet_01v8 ad=0.9 pd=4.9 as=0.9 ps=4.9 w=2 l=0.15
X2 net_1 G VSS sky130_fd_pr__res_high_po_0p35 l=16.75
X3 VDD VCAS VSS sky130_fd_pr__res_high_po_0p35 l=11
X4 IREF VSS sky130_fd_pr__cap_mim_m3_1 l=32 w=32
Cw0 G VSS 4e-16
.ends
"""


def bias_report(folder, cells_text, terms):
    """Known added noise factors on renamed bias devices, M1's term halved.
    The gain of 3 from the EMF puts 9 times each term in the output."""
    lines = [line for line in vectors().splitlines() if not line.startswith("onoise_spectrum")]
    lines = [line for line in lines if ".xm1." not in line]
    device = "onoise.m.xdut.xcore.x0.msky130_fd_pr__nfet_01v8"
    m1 = f"{math.sqrt(9 * 0.15 * SOURCE_TERM):.10e}"
    lines += [f"{device} = {m1}", f"{device}.id = {m1}"]
    total = 0.1 + 0.15
    for name, term in terms.items():
        density = f"{math.sqrt(9 * term * SOURCE_TERM):.10e}"
        lines += [f"{name} = {density}", f"{name}_thermal = {density}"]
        total += term
    lines.append(f"onoise_spectrum = {math.sqrt(9 * total * SOURCE_TERM):.10e}")
    cells = folder / "cells.spice"
    cells.write_text(cells_text)
    path = folder / "noise_vectors.txt"
    path.write_text("\n".join(lines) + "\n")
    return dict(line.split(" = ") for line in noise_report.report(path, cells))


BIAS_TERMS = {
    "onoise_r.xdut.xbias.x0.x0.rbody": 0.02,
    "onoise_r.xdut.xbias.x2.x0.rbody": 0.03,
    "onoise_r.xdut.xbias.x3.x0.rbody": 0.005,
    "onoise.m.xdut.xbias.x1.msky130_fd_pr__nfet_01v8": 0.01,
}


def test_extracted_bias_by_chain_and_gate(tmp_path):
    figures = bias_report(tmp_path, BIAS_CELLS, BIAS_TERMS)
    assert float(figures["term_rb_mirror"]) == pytest.approx(0.05, rel=1e-4)
    assert float(figures["term_cascode_gate"]) == pytest.approx(0.005, rel=1e-4)
    assert float(figures["term_mode_switches"]) == pytest.approx(0.01, rel=1e-4)
    assert float(figures["term_m1"]) == pytest.approx(0.15, rel=1e-4)


@pytest.mark.parametrize("old, new", [
    ("X2 net_1 G VSS", "X2 net_1 VDD VSS"),
    ("X1 VGB gl MID", "X1 VGB G MID"),
])
def test_bias_device_unknown_fails(tmp_path, old, new):
    with pytest.raises(noise_report.NoiseFileError):
        bias_report(tmp_path, BIAS_CELLS.replace(old, new), BIAS_TERMS)


def test_bias_device_missing_from_cells_fails(tmp_path):
    terms = dict(BIAS_TERMS, **{"onoise_r.xdut.xbias.x9.x0.rbody": 0.01})
    with pytest.raises(noise_report.NoiseFileError):
        bias_report(tmp_path, BIAS_CELLS, terms)


def test_schematic_segments_of_rb(tmp_path):
    path = tmp_path / "noise_vectors.txt"
    rb = f"{math.sqrt(0.9 * SOURCE_TERM):.10e}"
    path.write_text(vectors(**{
        "onoise_r.xdut.xbias.xrb1.rbody": rb, "onoise_r.xdut.xbias.xrb1.rbody_thermal": rb,
        "onoise_spectrum": f"{math.sqrt(4.5 * SOURCE_TERM):.10e}"}))
    figures = dict(line.split(" = ") for line in noise_report.report(path))
    assert float(figures["term_rb_mirror"]) == pytest.approx(0.1, rel=1e-4)


# -----------------------------------------------------------------------------
# Differential source
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("celsius", [-40.0, 85.0])
def test_differential_attenuator_noise_factor(tmp_path, celsius):
    values = run_attenuator(tmp_path, celsius, DIFFERENTIAL_CASE)
    factor, gain, _ = noise_report.noise_figure(values, noise_report.DIFFERENTIAL_SOURCE_OHM)
    expected = 1.0 + (LOSS - 1.0) * (celsius + 273.15) / 290.0
    assert factor == pytest.approx(expected, rel=2e-3)
    assert gain == pytest.approx(1.0 / math.sqrt(LOSS), rel=1e-4)


DIFFERENTIAL_TERM = 4.0 * noise_report.BOLTZMANN * noise_report.T0 * 100.0


def differential_vectors(terms):
    """Known added noise factors on devices of both halves, gain 3 from
    the EMF, so each term puts 9 times its share of the source term out."""
    lines = {"frequency": "9.15e8", "ac1.gain_re": "3.0", "ac1.gain_im": "0.0"}
    for name, term in terms.items():
        density = f"{math.sqrt(9 * term * DIFFERENTIAL_TERM):.10e}"
        lines[name] = density
        lines[name + ".id" if name.startswith("onoise.m") else name + "_thermal"] = density
    lines["onoise_spectrum"] = f"{math.sqrt(9 * sum(terms.values()) * DIFFERENTIAL_TERM):.10e}"
    return "\n".join(f"{name} = {value}" for name, value in lines.items()) + "\n"


HALF_TERMS = {
    "onoise_r.xdut.rgp": 0.01,
    "onoise_r.xdut.rgn": 0.01,
    "onoise.m.xdut.xcorep.xm1.msky130_fd_pr__nfet_01v8": 0.15,
    "onoise.m.xdut.xcoren.xm1.msky130_fd_pr__nfet_01v8": 0.15,
    "onoise_r.xdut.xlg.rp1a0": 0.05,
    "onoise_r.xgnd.rg": 0.001,
}


def test_differential_terms_of_both_halves(tmp_path):
    path = tmp_path / "noise_vectors.txt"
    path.write_text(differential_vectors(HALF_TERMS))
    figures = dict(line.split(" = ") for line in noise_report.report(path, differential=True))
    assert float(figures["f_minus_1"]) == pytest.approx(0.371, rel=1e-4)
    assert float(figures["term_rg"]) == pytest.approx(0.02, rel=1e-4)
    assert float(figures["term_m1"]) == pytest.approx(0.3, rel=1e-4)
    assert float(figures["term_gate_coil"]) == pytest.approx(0.05, rel=1e-4)
    assert float(figures["term_supply"]) == pytest.approx(0.001, rel=1e-3)
    assert float(figures["gain_db"]) == pytest.approx(20 * math.log10(6.0), abs=1e-3)


def test_differential_source_is_100_ohm(tmp_path):
    # The same output noise read by the single-ended bench, with its 50 ohm
    # source term, gives twice the added noise factor
    path = tmp_path / "noise_vectors.txt"
    path.write_text(differential_vectors({"onoise_r.xdut.rg": 0.2}))
    single = dict(line.split(" = ") for line in noise_report.report(path))
    path.write_text(differential_vectors({"onoise_r.xdut.rgp": 0.2}))
    double = dict(line.split(" = ") for line in noise_report.report(path, differential=True))
    assert float(single["f_minus_1"]) == pytest.approx(0.4, rel=1e-4)
    assert float(double["f_minus_1"]) == pytest.approx(0.2, rel=1e-4)


def test_single_ended_names_fail_the_differential_groups(tmp_path):
    path = tmp_path / "noise_vectors.txt"
    path.write_text(differential_vectors({"onoise.m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8": 0.3}))
    with pytest.raises(noise_report.NoiseFileError):
        noise_report.report(path, differential=True)


DIFFERENTIAL_CELLS = CELLS.replace("bielna_core ", "bielna_core_diff ")


def test_differential_core_by_gate_net(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(DIFFERENTIAL_CELLS)
    terms = {"onoise.m.xdut.xcorep.x0.msky130_fd_pr__nfet_01v8": 0.15,
             "onoise.m.xdut.xcoren.x0.msky130_fd_pr__nfet_01v8": 0.15,
             "onoise.m.xdut.xcoren.x2.msky130_fd_pr__nfet_01v8": 0.004}
    path = tmp_path / "noise_vectors.txt"
    path.write_text(differential_vectors(terms))
    figures = dict(line.split(" = ") for line in noise_report.report(path, cells, differential=True))
    assert float(figures["term_m1"]) == pytest.approx(0.3, rel=1e-4)
    assert float(figures["term_rb_mirror"]) == pytest.approx(0.004, rel=1e-3)


def test_differential_cells_without_core_fail(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS)
    path = tmp_path / "noise_vectors.txt"
    path.write_text(differential_vectors(HALF_TERMS))
    with pytest.raises(noise_report.NoiseFileError):
        noise_report.report(path, cells, differential=True)


def test_command_line_differential(tmp_path):
    path = tmp_path / "noise_vectors.txt"
    path.write_text(differential_vectors({"onoise_r.xdut.rgp": 0.2}))
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "noise_report.py"), "--differential",
                             str(path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["f_minus_1"]) == pytest.approx(0.2, rel=1e-4)
