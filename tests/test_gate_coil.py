# =============================================================================
# test_gate_coil.py  gate coil model against the kit's coils and itself
# =============================================================================

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "bielna_gate_coil.py"
HEADER = ROOT / "tests" / "cases" / "gate_coil_header.spice"
sys.path.insert(0, str(ROOT / "layout"))
import bielna_gate_coil as coil

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
KIT_SPICE = PDK / "libs.ref" / "sky130_fd_pr" / "spice"
RESCAP = PDK / "libs.tech" / "combined" / "rescap"
RESISTORS = PDK / "libs.tech" / "combined" / "continuous" / "models_resistors.spice"

# -----------------------------------------------------------------------------
# Kit coils
# -----------------------------------------------------------------------------
# Turns and inner diameter name each model (the kit's KLayout LVS deck, inductor
# extraction: 3 turns and 90 um, 5 and 125 um, 5 and 220 um). Width, spacing
# and outer size are read off the kit's test coil layouts with those turns and
# inner diameters (sky130_fd_pr__rf_test_coil1 to 3, KLayout cell library,
# rf_coils): octagons on met3 with met2 underpasses.
KIT_COILS = {
    "ind_03_90":  {"turns": 3, "width": 7.5,  "spacing": 2.51, "outer": 145.04},
    "ind_05_125": {"turns": 5, "width": 10.0, "spacing": 5.0,  "outer": 265.0},
    "ind_05_220": {"turns": 5, "width": 12.5, "spacing": 2.51, "outer": 365.08},
}

# How close the expressions must come to the kit's models, as ratios. The
# current-sheet expression is within a few percent of field solvers on plain
# spirals, so 15 % leaves room for the symmetric crossings. Loss and
# capacitance rest on sheet and extraction tables, so they get 30 % and a
# factor of 1.6.
BOUNDS = {"L": (0.85, 1.15), "R": (0.70, 1.30), "C": (0.625, 1.6)}

# The kit's loss per square suits a thicker top metal than this kit's met3
# (about 10 mohm per square against rm3 of 47 mohm), and its capacitance does
# not follow area: ind_05_220 holds less than ind_05_125 and less than its
# own metal area gives on the extraction table's met3 to substrate term.
MISSES = {
    ("ind_03_90", "R"):  "4.25 ohm a side from rm3 against the model's 1.03 ohm (ratio 4.13)",
    ("ind_05_125", "R"): "8.39 ohm a side from rm3 against the model's 1.78 ohm (ratio 4.73)",
    ("ind_05_220", "R"): "9.70 ohm a side from rm3 against the model's 2.07 ohm (ratio 4.69)",
    ("ind_05_220", "C"): "475 fF a side to the substrate against the model's 224 fF (ratio 2.12), "
                         "where ind_05_125 reads 290 against 357 fF (ratio 0.81)",
}


def ngspice(deck, folder):
    path = folder / "deck.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def values(output, *names):
    found = {}
    for name in names:
        match = re.search(rf"^{name}\s*=\s*(\S+)", output, re.M)
        assert match, f"{name} missing from ngspice output:\n{output}"
        found[name] = float(match.group(1))
    return found


def kit_model(name, folder):
    # L and R of one side from a .ac run at 10 MHz, driven end to end
    deck = f"""* kit coil {name}
.include {KIT_SPICE / f"sky130_fd_pr__{name}.model.spice"}
V1 a 0 dc 0 ac 1
X1 a 0 ct 0 sky130_fd_pr__{name}
.control
set num_threads=1
ac lin 1 10e6 10e6
let z = -1/i(v1)
let l_side = imag(z)/(2*pi*10e6)/2
let r_side = real(z)/2
echo "l_side = $&l_side"
echo "r_side = $&r_side"
.endc
.end
"""
    found = values(ngspice(deck, folder), "l_side", "r_side")
    text = (KIT_SPICE / f"sky130_fd_pr__{name}.model.spice").read_text()
    caps = {m.group(1): float(m.group(2)) for m in re.finditer(r"^(C\w+)\s+\S+\s+\S+\s+c='([^']+)'", text, re.M)}
    nodes = {m.group(1): (m.group(2), m.group(3)) for m in re.finditer(r"^(C\w+)\s+(\S+)\s+(\S+)", text, re.M)}
    to_sub = [c for key, c in caps.items() if "net3" in nodes[key][0] + nodes[key][1]
              and ("net31" in nodes[key] or "net37" in nodes[key])]
    between = [c for key, c in caps.items() if "net35" in nodes[key]]
    found["c_sub_side"] = sum(to_sub) / 2 * 1e15
    found["c_between"] = sum(between) * 1e15
    return found


@pytest.fixture(scope="module")
def comparison(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    table = {}
    for name, geometry in KIT_COILS.items():
        kit = kit_model(name, tmp_path_factory.mktemp(name))
        ours = coil.figures(**geometry, shield="none", strap=False, metal="met3", leads=False)
        table[name] = {
            "L": (ours["l_side_nh"], kit["l_side"] * 1e9),
            "R": (ours["r_side_dc"], kit["r_side"]),
            "C": (ours["c_shunt_ff"], kit["c_sub_side"]),
            "C between": (ours["c_between_ff"], kit["c_between"]),
        }
    print("\ncoil         figure      ours     kit    ratio")
    for name, rows in table.items():
        for figure, (ours, kit) in rows.items():
            print(f"{name:12s} {figure:10s} {ours:7.3f} {kit:7.3f}  {ours / kit:6.3f}")
    return table


def cases():
    for name in KIT_COILS:
        for figure in BOUNDS:
            reason = MISSES.get((name, figure))
            marks = [pytest.mark.xfail(reason=reason, strict=False)] if reason else []
            yield pytest.param(name, figure, marks=marks, id=f"{name}-{figure}")


@pytest.mark.parametrize("name, figure", list(cases()))
def test_kit_coil(comparison, name, figure):
    ours, kit = comparison[name][figure]
    low, high = BOUNDS[figure]
    assert low <= ours / kit <= high, f"{name} {figure}: {ours:.3f} against {kit:.3f} (ratio {ours / kit:.3f})"


# -----------------------------------------------------------------------------
# Flux of the halves
# -----------------------------------------------------------------------------
def test_opposed_halves_read_lower():
    plan = coil.Plan(**{key: coil.DEFAULTS[key] for key in ("turns", "width", "spacing", "outer")})
    adding = coil.inductance(plan)
    paths = plan.halves()
    # The N half mirrored top to bottom winds the other way round
    paths["N"] = [(kind, [(x, -y) for x, y in line]) for kind, line in paths["N"]]
    opposed = coil.inductance(plan, paths)
    assert opposed["side"] < adding["side"]
    assert adding["k"] > 0 > opposed["k"]


def test_defaults_are_the_chosen_coil():
    record = (ROOT / "doc" / "coil_sweep.rst").read_text()
    match = re.search(r"The chosen coil is (\d+) x ([\d.]+) / ([\d.]+) um, (met5|met4 strap), shield (\w+)", record)
    assert match, "no chosen coil in doc/coil_sweep.rst"
    turns, width, spacing, metal, shield = match.groups()
    chosen = {"turns": int(turns), "width": float(width), "spacing": float(spacing),
              "strap": metal == "met4 strap", "shield": shield}
    assert {key: coil.DEFAULTS[key] for key in chosen} == chosen
    assert coil.figures()["cell_um"] <= 600


# -----------------------------------------------------------------------------
# Model file
# -----------------------------------------------------------------------------
def kit_parameters():
    names = {}
    for path in (RESCAP / "res_typical__cap_typical.spice", RESCAP / "res_high__cap_high.spice", RESISTORS):
        key = "high" if "high" in path.name else "typical"
        for match in re.finditer(r"^[.+]\s*(?:param\s+)?(\w+)\s*=\s*([-+0-9.eE]+)", path.read_text(), re.M):
            names.setdefault(key, {})[match.group(1)] = float(match.group(2))
    tcs = names["typical"]
    return {"typical": dict(tcs), "high": dict(tcs, **names["high"])}


def half_deck(model, parameters, temp, frequency):
    params = "\n".join(f".param {key}={value}" for key, value in parameters.items())
    return f"""* gate coil half
{params}
.include {model}
.temp {temp}
V1 a 0 dc 0 ac 1
X1 a 0 0 bielna_gate_coil_half
.control
set num_threads=1
ac lin 1 {frequency} {frequency}
let z = -1/i(v1)
let l_side = imag(z)/(2*pi*{frequency})
let r_side = real(z)
echo "l_side = $&l_side"
echo "r_side = $&r_side"
.endc
.end
"""


@pytest.fixture(scope="module")
def model_file(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    path = folder / "bielna_gate_coil.spice"
    coil.write_model(path)
    return path


def used_parameters(text):
    words = set()
    for expression in re.findall(r"r=\{([^}]*)\}", text):
        bare = re.sub(r"\b\d+(\.\d*)?([eE][-+]?\d+)?", " ", expression)
        words |= set(re.findall(r"[A-Za-z_]\w*", bare))
    return words


def header_parameters():
    names = set()
    pending = [Path(os.path.expandvars(line.split()[1])) for line in HEADER.read_text().splitlines()
               if line.startswith(".include")]
    assert pending, "no include lines in the header case"
    seen = set()
    while pending:
        path = pending.pop()
        if path in seen:
            continue
        seen.add(path)
        assert path.exists(), f"{path} is missing"
        text = path.read_text(errors="replace")
        names |= set(re.findall(r"^[.+]\s*(?:param\s+)?(\w+)\s*=", text, re.M | re.I))
        for include in re.findall(r'^\.include\s+"?([^"\s]+)"?', text, re.M):
            pending.append((path.parent / include).resolve())
    return names


def test_parameters_exist_in_header(model_file):
    used = used_parameters(model_file.read_text())
    assert used >= {"rm5", "rm4", "rm3", "rcvia4", "rcvia3"}
    # ngspice takes a resistor whose value holds hertz or temper as noiseless
    for expression in re.findall(r"r=\{([^}]*)\}", model_file.read_text()):
        assert "hertz" not in expression and "temper" not in expression, expression
    missing = used - header_parameters()
    assert not missing, f"not defined in signoff's header: {sorted(missing)}"


def test_inductance_matches_figures(model_file, tmp_path):
    parameters = kit_parameters()["typical"]
    found = values(ngspice(half_deck(model_file, parameters, 27, 1e6), tmp_path), "l_side", "r_side")
    expected = coil.figures()
    assert found["l_side"] * 1e9 == pytest.approx(expected["l_side_nh"], rel=0.01)
    # the skin and crowding terms are held at 915 MHz at every frequency
    assert found["r_side"] == pytest.approx(expected["r_side_915"], rel=0.005)


def test_coupled_model_matches_half(model_file, tmp_path):
    # Pads driven in antiphase with both gates grounded must see the half
    # model's inductance, pads in phase L half less M
    params = "\n".join(f".param {key}={value}" for key, value in kit_parameters()["typical"].items())
    deck = f"""* coupled gate coil against its differential-mode half
{params}
.include {model_file}
.temp 27
VD PADP 0 dc 0 ac 0.5
ED PADN 0 PADP 0 -1
XD PADP 0 PADN 0 0 bielna_gate_coil_model
VC PADC 0 dc 0 ac 1
XC PADC 0 PADC 0 0 bielna_gate_coil_model
VH PADH 0 dc 0 ac 1
XH PADH 0 0 bielna_gate_coil_half
.control
set num_threads=1
ac lin 1 100e6 100e6
let l_differential = imag(v(padp)/(-i(vd)))/(2*pi*100e6)
let l_common = imag(2*v(padc)/(-i(vc)))/(2*pi*100e6)
let l_half = imag(v(padh)/(-i(vh)))/(2*pi*100e6)
echo "l_differential = $&l_differential"
echo "l_common = $&l_common"
echo "l_half = $&l_half"
.endc
.end
"""
    found = values(ngspice(deck, tmp_path), "l_differential", "l_common", "l_half")
    split = coil.inductance(coil.Plan(**{key: coil.DEFAULTS[key] for key in ("turns", "width", "spacing", "outer")}))
    assert found["l_differential"] == pytest.approx(found["l_half"], rel=0.01)
    assert found["l_common"] < 0.2 * found["l_differential"]
    assert found["l_common"] * 1e9 == pytest.approx((split["half"] - split["mutual"]) * 1e9, rel=0.1)


def test_coupled_model_adds_the_halves_flux(model_file, tmp_path):
    # Driven pad against pad with both gates grounded, each side must read
    # L half plus M, as the differential-mode half does
    params = "\n".join(f".param {key}={value}" for key, value in kit_parameters()["typical"].items())
    deck = f"""* gate coil, both halves driven differentially
{params}
.include {model_file}
.temp 27
VP padp 0 dc 0 ac 0.5
VN padn 0 dc 0 ac -0.5
X1 padp 0 padn 0 0 bielna_gate_coil_model
.control
set num_threads=1
ac lin 1 1e6 1e6
let l_side = imag(0.5/(-i(vp)))/(2*pi*1e6)
echo "l_side = $&l_side"
.endc
.end
"""
    found = values(ngspice(deck, tmp_path), "l_side")
    assert found["l_side"] * 1e9 == pytest.approx(coil.figures()["l_side_nh"], rel=0.01)


def test_noise_is_that_of_the_loss(model_file, tmp_path):
    # Nyquist: a passive one-port at one temperature has 4 k T Re(Z)
    params = "\n".join(f".param {key}={value}" for key, value in kit_parameters()["typical"].items())
    deck = f"""* gate coil half, noise at the pad
{params}
.include {model_file}
.temp 27
I1 0 pad dc 0 ac 1
X1 pad 0 0 bielna_gate_coil_half
.control
set num_threads=1
ac lin 1 915e6 915e6
let r_pad = real(v(pad))
echo "r_pad = $&r_pad"
noise v(pad) I1 lin 1 915e6 915e6 1
let s_pad = onoise_spectrum^2
echo "s_pad = $&s_pad"
.endc
.end
"""
    found = values(ngspice(deck, tmp_path), "r_pad", "s_pad")
    assert found["r_pad"] > 1
    assert found["s_pad"] / (4 * 1.380649e-23 * 300.15 * found["r_pad"]) == pytest.approx(1, rel=0.01)


def test_resistance_follows_sheet_and_temperature(model_file, tmp_path):
    parameters = kit_parameters()["typical"]
    base = values(ngspice(half_deck(model_file, parameters, 27, 1e6), tmp_path), "r_side")["r_side"]

    doubled = dict(parameters)
    for key in ("rm5", "rm4", "rm3", "rcvia4", "rcvia3"):
        doubled[key] *= 2
    twice = values(ngspice(half_deck(model_file, doubled, 27, 1e6), tmp_path), "r_side")["r_side"]
    assert twice > 1.9 * base
    assert twice == pytest.approx(coil.figures(**{key: 2 * parameters[key] for key in
                                                  ("rm5", "rm4", "rm3", "rcvia4", "rcvia3")})["r_side_915"],
                                  rel=0.005)

    only = dict(parameters, rm5=2 * parameters["rm5"])
    found = values(ngspice(half_deck(model_file, only, 27, 1e6), tmp_path), "r_side")["r_side"]
    assert found == pytest.approx(coil.figures(rm5=2 * parameters["rm5"])["r_side_915"], rel=0.005)

    high = kit_parameters()["high"]
    hot = values(ngspice(half_deck(model_file, high, 85, 1e6), tmp_path), "r_side")["r_side"]
    figures = coil.figures(rm5=high["rm5"], rm4=high["rm4"], rm3=high["rm3"], rcvia4=high["rcvia4"],
                           rcvia3=high["rcvia3"], temp=85)
    assert hot > base * 1.3
    assert hot == pytest.approx(figures["r_side_915"], rel=0.005)


@pytest.mark.parametrize("arguments", [
    ["--turns", "seven"], ["--turns"], ["--shield", "copper"], ["--width", "12.003"],
    ["--spacing", "1.0"], ["--turns", "40"],
])
def test_bad_arguments_fail(arguments, tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "x.gds"), *arguments],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "x.gds").exists()


@pytest.mark.parametrize("arguments", [
    {"turns": "7"}, {"turns": 0}, {"width": float("nan")}, {"shield": "metal"}, {"sections": 2},
])
def test_bad_model_arguments_fail(arguments, tmp_path):
    with pytest.raises(ValueError):
        coil.write_model(tmp_path / "x.spice", **arguments)
    assert not (tmp_path / "x.spice").exists()
