# =============================================================================
# spice.py  ngspice runs for the design sweeps
# =============================================================================
"""Runs plain ngspice decks on the kit at one corner and reads their
"name = value" lines. The sign-off benches do not use this module."""

import os
import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIBRARY = PDK_ROOT / "sky130A/libs.tech/combined/sky130.lib.spice"
RESULT = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")


# Sheet resistance and MIM capacitance files of each res and cap corner
PARAMETER_FILES = {"typical": "nom", "high": "high", "low": "low"}


class SimulationError(RuntimeError):
    pass


def header(process="tt", temp=27, vdd=1.8, res="typical", cap="typical"):
    """Model set-up of one corner, as the kit's .lib sections write it, with
    the resistor and capacitor corners chosen apart from the process."""
    combined = LIBRARY.parent
    rescap = combined / "rescap" / f"res_{res}__cap_{cap}.spice"
    if res not in PARAMETER_FILES or cap not in PARAMETER_FILES:
        raise SimulationError(f"no res or cap corner '{res}', '{cap}'")
    if not LIBRARY.is_file() or not rescap.is_file():
        raise SimulationError(f"no model library for {process}, res {res}, cap {cap} under {combined}")
    lines = [f"BIELNA design run at {process}, res {res}, cap {cap}, {temp} C, {vdd} V",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    parts = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{PARAMETER_FILES[res]}.spice",
             f"continuous/parameters_cap_{PARAMETER_FILES[cap]}.spice", "continuous/models_global.spice",
             "continuous/models_fet.spice", "continuous/models_bjt.spice",
             "continuous/models_diodes.spice", "continuous/models_resistors.spice",
             "continuous/models_capacitors.spice", f"corners/{process}.spice",
             f"corners/{process}/specialized_cells.spice",
             f"rescap/res_{res}__cap_{cap}.spice", f"rescap/res_{res}__cap_{cap}__lin.spice"]
    lines += [f".include {combined / part}" for part in parts]
    lines += [f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def corners(path=None):
    """Corners of the locked limits, each with its res and cap corner."""
    path = Path(path) if path else ROOT / "signoff" / "bielna.limits.toml"
    found = []
    for corner in tomllib.loads(path.read_text())["corner"]:
        found.append({"name": corner["name"], "process": corner["process"], "vdd": corner["vdd"],
                      "temp": corner["temp"], "res": corner.get("res", "typical"),
                      "cap": corner.get("cap", "typical")})
    return found


def corner_header(corner):
    return header(corner["process"], corner["temp"], corner["vdd"], corner["res"], corner["cap"])


def cell_text(*names):
    """Cell files of ip/ and tb/, with their own .include lines taken out."""
    parts = []
    for name in names:
        text = (ROOT / name).read_text()
        text = re.sub(r"(?mi)^\.include.*$", "", text)
        parts.append(text)
    return "\n".join(parts)


def run(deck, folder, expect=()):
    """Run one deck in its own folder and return its printed figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "run.spice"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-D", "ngbehavior=hsa", "-D", "ng_nomodcheck", "-b", path.name], cwd=folder,
                            capture_output=True, text=True, timeout=600)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    # A singular matrix leaves a node undefined, whatever ngspice goes on to print
    if (result.returncode != 0 or re.search(r"(?m)^Error", result.stdout + result.stderr)
            or "singular matrix" in result.stdout + result.stderr):
        raise SimulationError(f"ngspice failed in {folder}, see run.log")
    figures = {}
    for line in result.stdout.splitlines():
        match = RESULT.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    missing = [name for name in expect if name not in figures]
    if missing:
        raise SimulationError(f"{folder}: no {', '.join(missing)} printed")
    return figures
