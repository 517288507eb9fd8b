# =============================================================================
# test_gmid.py  gm/ID output parser and table interpolation
# =============================================================================

import importlib.util
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "gmid.py"


@pytest.fixture(scope="module")
def gmid():
    spec = importlib.util.spec_from_file_location("gmid", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    sys.modules["gmid"] = module
    spec.loader.exec_module(module)
    return module


# -----------------------------------------------------------------------------
# Parser
# -----------------------------------------------------------------------------

OUTPUT = """\
Note: Compatibility modes selected: hs a
No. of Data Rows : 2
gmid point 1.5E-07 0.25 6.80426E-08 1.66201E-06 8.83833E-08 3.89236E-13
gmid point 1.5E-07 0.26 8.68649E-08 2.12105E-06 1.11975E-07 3.89993E-13
gmid done 2
ngspice-45 done
"""


def test_parser_reads_points(gmid):
    points = gmid.parse_output(OUTPUT)
    assert len(points) == 2
    assert points[1] == pytest.approx([1.5e-7, 0.26, 8.68649e-8, 2.12105e-6, 1.11975e-7, 3.89993e-13])


@pytest.mark.parametrize("old, new", [
    ("8.68649E-08 2.12105E-06", "8.68649E-08 2.1x105E-06"),
    ("1.11975E-07 3.89993E-13", "1.11975E-07"),
    ("gmid done 2", "gmid done 3"),
    ("gmid done 2\n", ""),
    ("No. of Data Rows", "Error: no such vector\nNo. of Data Rows"),
])
def test_parser_rejects_garbled_output(gmid, old, new):
    with pytest.raises(ValueError):
        gmid.parse_output(OUTPUT.replace(old, new))


# -----------------------------------------------------------------------------
# Interpolation
# -----------------------------------------------------------------------------

@pytest.fixture
def table(gmid, tmp_path):
    # gm/ID peaks at the second point, then falls by 4 S/A per 0.1 V while
    # every other column rises linearly with VGS.
    path = tmp_path / "gmid.csv"
    lines = [",".join(gmid.COLUMNS)]
    ratios = [20.0, 24.0, 20.0, 16.0, 12.0, 8.0]
    for index, ratio in enumerate(ratios):
        vgs = 0.3 + 0.1 * index
        id_w = 1e-6 * (index + 1)
        cgg_w = 1e-15 * (index + 1)
        ft = 1e9 * (index + 1)
        lines.append(f"0.15,{vgs:.3f},0,0,0,0,{ratio},{id_w},{cgg_w},{ft}")
    path.write_text("\n".join(lines) + "\n")
    return gmid.load_table(path)


def test_interpolate_linear(gmid, table):
    point = gmid.interpolate(table, 0.15, 14.0)
    assert point["vgs"] == pytest.approx(0.65)
    assert point["id_w"] == pytest.approx(4.5e-6)
    assert point["cgg_w"] == pytest.approx(4.5e-15)
    assert point["ft"] == pytest.approx(4.5e9)


def test_interpolate_at_peak(gmid, table):
    assert gmid.interpolate(table, 0.15, 24.0)["vgs"] == pytest.approx(0.4)


@pytest.mark.parametrize("length, ratio", [(0.15, 7.9), (0.15, 24.1), (0.18, 14.0)])
def test_interpolate_out_of_range(gmid, table, length, ratio):
    with pytest.raises(ValueError):
        gmid.interpolate(table, length, ratio)
