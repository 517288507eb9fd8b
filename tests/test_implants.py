# =============================================================================
# test_implants.py  every diffusion and tap of the drawn cells under an implant
# =============================================================================
# The kit's rule that diffusion and tap lie under nsdm or psdm is in neither
# the kit's KLayout decks here nor the sign-off's DRC report, so this check
# stands in for it on the GDS that make layout draws.

import shutil
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds"
CELLS = ("bielna_core", "bielna_core_diff", "bielna_bias", "bielna_load", "bielna_esd",
         "bielna_gate_coil")

DIFF, TAP = (65, 20), (65, 44)
NSDM, PSDM = (93, 44), (94, 20)


def bare(path):
    # Diffusion and tap, flattened, less nsdm and psdm: what no implant covers
    library = gdstk.read_gds(str(path))
    tops = library.top_level()
    assert len(tops) == 1, f"{path.name} holds {len(tops)} top cells"
    top = tops[0]

    def layer(pair):
        return top.get_polygons(layer=pair[0], datatype=pair[1])

    active = layer(DIFF) + layer(TAP)
    assert active, f"{path.name} holds no diffusion or tap"
    return [p.bounding_box() for p in gdstk.boolean(active, layer(NSDM) + layer(PSDM), "not")]


@pytest.mark.parametrize("cell", CELLS)
def test_active_under_implant(cell):
    path = GDS / f"{cell}.gds"
    assert path.is_file(), f"{path} is missing: run make layout"
    found = bare(path)
    assert not found, f"{cell}: {len(found)} areas of diffusion or tap under no implant, " \
                      f"first at {found[0]}"


def test_split_frame_implant_is_found(tmp_path):
    # Planted case: the gate coil's frame implant split at the opening for its
    # whole height leaves the bottom strip's tap bare at x = 0
    patch = ROOT / "tests" / "faults" / "split_frame_implant.patch"
    script = tmp_path / "layout" / "bielna_gate_coil.py"
    script.parent.mkdir()
    shutil.copy(ROOT / "layout" / "bielna_gate_coil.py", script)
    subprocess.run(["patch", "-s", "-p1", "-i", str(patch)], cwd=tmp_path, check=True)
    gds = tmp_path / "coil.gds"
    subprocess.run([sys.executable, str(script), str(gds)], check=True, capture_output=True)
    found = bare(gds)
    assert len(found) == 1
    (x0, y0), (x1, y1) = found[0]
    assert x0 < 0 < x1 and y1 < 0
