# =============================================================================
# spice.py  ngspice runs for the design sweeps
# =============================================================================
"""Runs plain ngspice decks on the kit at one corner and reads their
"name = value" lines. The sign-off benches do not use this module."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIBRARY = PDK_ROOT / "sky130A/libs.tech/combined/sky130.lib.spice"
RESULT = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")


class SimulationError(RuntimeError):
    pass


def header(process="tt", temp=27, vdd=1.8):
    if not LIBRARY.is_file():
        raise SimulationError(f"no model library at {LIBRARY}")
    return (f".lib {LIBRARY} {process}\n"
            f".temp {temp}\n"
            f".param vdd={vdd}\n")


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
    if result.returncode != 0 or re.search(r"(?m)^Error", result.stdout + result.stderr):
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
