# =============================================================================
# test_gate_resistance.py  R_g from drawn fingers against hand numbers
# =============================================================================

import os
import random
import re
import shutil
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "gate_resistance.py"
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import gate_fingers
import gate_resistance

# Kit values, typed in from the rescap files
KIT = {
    "typical": {"rp1": 48.2,  "rcp1": 145.28, "rcl1": 9.3,   "rm1": 0.125, "rm2": 0.125, "rm3": 0.047},
    "high":    {"rp1": 53.52, "rcp1": 213.88, "rcl1": 18.61, "rm1": 0.139, "rm2": 0.139, "rm3": 0.0533},
    "low":     {"rp1": 44.0,  "rcp1": 61.28,  "rcl1": 3.91,  "rm1": 0.111, "rm2": 0.111, "rm3": 0.0407},
}

WIDTH = 4.0
LENGTH = 0.5


def draw(folder, name="case", **options):
    return gate_fingers.draw(folder / f"{name}.gds", width=WIDTH, length=LENGTH, **options)


def run(gds, spice=None, env=None, options=()):
    command = [sys.executable, str(SCRIPT), str(gds), *options]
    if spice is not None:
        command += ["--spice", str(spice)]
    return subprocess.run(command, capture_output=True, text=True, timeout=60,
                          env=env, cwd=ROOT)


def printed(stdout):
    return dict(re.findall(r"(?m)^(\w+) = (\S+)$", stdout))


def head(corner):
    return KIT[corner]["rp1"] * gate_fingers.HEAD_GAP / LENGTH


def contact(corner):
    params = KIT[corner]
    return head(corner) + params["rcp1"] / 2 + params["rcl1"] / 2


def bus(corner):
    # Half the current along each bar to the strap, then up the strap
    bar = (0.5 + LENGTH / 2) / gate_fingers.BUS_WIDTH
    strap = (WIDTH + 2 * gate_fingers.BUS_GAP + gate_fingers.BUS_WIDTH) / gate_fingers.STRAP
    return KIT[corner]["rm1"] * (2 * bar + strap) / 4


# -----------------------------------------------------------------------------
# Kit files
# -----------------------------------------------------------------------------

def test_kit_values():
    corners = gate_resistance.read_corners(gate_resistance.kit_files())
    assert corners == {name: pytest.approx(values) for name, values in KIT.items()}


def test_corner_files_in_either_order():
    paths = {gate_resistance.corner_name(path): path
             for path in gate_resistance.kit_files()}
    forward = gate_resistance.read_corners([paths["high"], paths["low"]])
    backward = gate_resistance.read_corners([paths["low"], paths["high"]])
    assert forward == backward
    assert forward["high"]["rcp1"] == pytest.approx(213.88)
    assert forward["low"]["rcp1"] == pytest.approx(61.28)


def test_wrong_kit_path(tmp_path):
    with pytest.raises(gate_resistance.GateError):
        gate_resistance.kit_files(str(tmp_path / "nokit"))
    gds = draw(tmp_path)
    env = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    result = run(gds, tmp_path / "gate.spice", env=env)
    assert result.returncode != 0
    assert "nokit" in result.stderr
    assert not (tmp_path / "gate.spice").exists()


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("corner", list(KIT))
def test_both_ends(tmp_path, corner):
    result = gate_resistance.gate_resistance(draw(tmp_path), KIT)
    hand = KIT[corner]["rp1"] * WIDTH / (12 * LENGTH) + contact(corner) / 2
    assert result.finger_ohm[corner] == pytest.approx(hand, rel=1e-9)
    assert result.bus_ohm[corner] == pytest.approx(bus(corner), rel=1e-9)
    assert result.rg_ohm[corner] == pytest.approx(hand + bus(corner), rel=1e-9)


@pytest.mark.parametrize("corner", list(KIT))
def test_one_end(tmp_path, corner):
    result = gate_resistance.gate_resistance(draw(tmp_path, licons=(0, 2)), KIT)
    hand = KIT[corner]["rp1"] * WIDTH / (3 * LENGTH) + contact(corner)
    assert result.finger_ohm[corner] == pytest.approx(hand, rel=1e-9)


def test_ends_swapped_and_rotated(tmp_path):
    bottom = gate_resistance.gate_resistance(draw(tmp_path, "bottom", licons=(0, 2)), KIT)
    top = gate_resistance.gate_resistance(draw(tmp_path, "top", licons=(2, 0)), KIT)
    turned = gate_resistance.gate_resistance(draw(tmp_path, "turned", rotate=True), KIT)
    upright = gate_resistance.gate_resistance(draw(tmp_path, "upright"), KIT)
    assert top.finger_ohm == pytest.approx(bottom.finger_ohm, rel=1e-12)
    assert turned.rg_ohm == pytest.approx(upright.rg_ohm, rel=1e-12)
    finger = turned.groups[0][0]
    assert (finger.width, finger.length) == pytest.approx((WIDTH, LENGTH))


def test_unequal_ends(tmp_path):
    result = gate_resistance.gate_resistance(draw(tmp_path, licons=(1, 2)), KIT)
    params = KIT["typical"]
    poly = params["rp1"] * WIDTH / LENGTH
    first = head("typical") + params["rcp1"] + params["rcl1"]
    second = contact("typical")
    share = (second + poly / 2) / (first + second + poly)
    hand = first * share ** 2 + second * (1 - share) ** 2 + poly * (share ** 2 - share + 1 / 3)
    assert result.finger_ohm["typical"] == pytest.approx(hand, rel=1e-9)
    assert contact("typical") / 2 < hand - poly / 12 < first


def test_equal_fingers_in_parallel(tmp_path):
    one = gate_resistance.gate_resistance(draw(tmp_path, "one"), KIT)
    four = gate_resistance.gate_resistance(draw(tmp_path, "four", fingers=4, met2=True), KIT)
    assert sum(len(group) for group in four.groups) == 4
    for corner in KIT:
        assert four.finger_ohm[corner] == pytest.approx(one.finger_ohm[corner] / 4, rel=1e-9)
    assert four.squares["met2"] > 0


def test_bus_fed_at_one_end(tmp_path):
    fingers = 8
    result = gate_resistance.gate_resistance(
        draw(tmp_path, fingers=fingers, licons=(0, 2), feed="left"), KIT)
    pitch = LENGTH + gate_fingers.STRIP
    lead = 0.5 + LENGTH / 2
    between = sum(((fingers - tap) / fingers) ** 2 for tap in range(1, fingers))
    squares = (lead + pitch * between) / gate_fingers.BUS_WIDTH
    assert result.squares["met1"] == pytest.approx(squares, rel=1e-9)
    assert result.squares["met2"] == 0.0
    for corner in KIT:
        assert result.bus_ohm[corner] == pytest.approx(KIT[corner]["rm1"] * squares, rel=1e-9)


def test_res_corners_ordered(tmp_path):
    result = gate_resistance.gate_resistance(draw(tmp_path, fingers=3), KIT)
    assert result.rg_ohm["high"] > result.rg_ohm["typical"] > result.rg_ohm["low"]


# -----------------------------------------------------------------------------
# Generated SPICE file
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("licons", [(2, 2), (1, 2), (0, 2)])
def test_expression_gives_printed_values(tmp_path, licons):
    gds = draw(tmp_path, licons=licons)
    spice = tmp_path / "gate.spice"
    result = run(gds, spice)
    assert result.returncode == 0, result.stderr
    values = printed(result.stdout)
    text = spice.read_text()
    assert text.startswith("* Generated by scripts/gate_resistance.py from ")
    assert str(gds) in text.splitlines()[0] and "Do not edit" in text.splitlines()[0]
    expression = re.search(r"(?m)^\.param rgate = \{(.+)\}$", text).group(1)
    assert set(re.findall(r"[a-z_]\w*", expression)) <= set(KIT["typical"])
    for corner, params in KIT.items():
        value = eval(expression, {"__builtins__": {}}, dict(params))
        assert f"{value:.6g}" == values[f"rg_ohm_{corner}"]


def test_expression_in_ngspice(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    result = run(draw(tmp_path, licons=(1, 2), fingers=2), tmp_path / "gate.spice")
    assert result.returncode == 0, result.stderr
    params = " ".join(f"{name}={value}" for name, value in KIT["high"].items())
    (tmp_path / "check.spice").write_text(
        "rgate check\n"
        f".param {params}\n"
        ".include gate.spice\n"
        "V1 1 0 1\n"
        "R1 1 0 {rgate}\n"
        ".control\nop\nprint 1/abs(i(V1))\n.endc\n.end\n")
    check = subprocess.run(["ngspice", "-b", "check.spice"], cwd=tmp_path,
                           capture_output=True, text=True, timeout=60)
    match = re.search(r"1/abs\(i\(v1\)\) = (\S+)", check.stdout)
    assert match, check.stdout + check.stderr
    assert float(match.group(1)) == pytest.approx(float(printed(result.stdout)["rg_ohm_high"]), rel=1e-5)


def test_named_cell_and_param(tmp_path):
    default = run(draw(tmp_path, "default"), tmp_path / "default.spice")
    named = run(draw(tmp_path, "named", cell_name="half"), tmp_path / "named.spice",
                options=["--cell", "half", "--param", "rgate_half"])
    assert named.returncode == 0, named.stderr
    assert printed(named.stdout) == printed(default.stdout)
    text = (tmp_path / "named.spice").read_text()
    expression = re.search(r"(?m)^\.param rgate = \{(.+)\}$",
                           (tmp_path / "default.spice").read_text()).group(1)
    assert f".param rgate_half = {{{expression}}}" in text.splitlines()


def test_bad_param_name(tmp_path):
    spice = tmp_path / "gate.spice"
    result = run(draw(tmp_path), spice, options=["--param", "2rg"])
    assert result.returncode != 0
    assert "--param" in result.stderr
    assert not spice.exists()


# -----------------------------------------------------------------------------
# Core ports
# -----------------------------------------------------------------------------

def test_ports_are_the_core_ports():
    text = (ROOT / "ip" / "bielna_core.spice").read_text()
    ports = re.search(r"(?mi)^\.subckt\s+bielna_core\s+(.+)$", text).group(1).split()
    assert sorted(gate_resistance.PORTS) == sorted(ports)


# -----------------------------------------------------------------------------
# Inputs that must fail
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("port", [port for port in gate_resistance.PORTS if port != "G"])
def test_other_port_on_the_gate(tmp_path, port):
    gds = draw(tmp_path)
    library = gdstk.read_gds(str(gds))
    cell = library.cells[0]
    feed = next(text for text in cell.labels if text.text == "G")
    cell.add(gdstk.Label(port, feed.origin, layer=feed.layer, texttype=feed.texttype))
    library.write_gds(str(gds))
    with pytest.raises(gate_resistance.GateError, match=f"shorted to {port}$"):
        gate_resistance.gate_resistance(gds, KIT)


def garbled(folder):
    path = folder / "garbled.gds"
    path.write_bytes(random.Random(915).randbytes(4096))
    return path


FAULTS = {
    "missing":       lambda folder: folder / "absent.gds",
    "garbled":       garbled,
    "no_label":      lambda folder: draw(folder, label=False),
    "no_cell":       lambda folder: draw(folder, cell_name="other"),
    "licon_outside": lambda folder: draw(folder, licon_outside=True),
    "no_contact":    lambda folder: draw(folder, licons=(0, 0)),
}


@pytest.mark.parametrize("fault", list(FAULTS))
def test_fault_fails(tmp_path, fault):
    gds = FAULTS[fault](tmp_path)
    spice = tmp_path / "gate.spice"
    spice.write_text(".param rgate = 1\n")
    result = run(gds, spice)
    assert result.returncode != 0
    assert "error" in result.stderr
    assert "rg_ohm" not in result.stdout
    assert not spice.exists()
    with pytest.raises(gate_resistance.GateError):
        gate_resistance.gate_resistance(gds, KIT)
