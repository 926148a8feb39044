# ==============================================================================
# test_mim_excess.py : excess coupling of metal 4 over capm
# ==============================================================================
import importlib.util
import os
from pathlib import Path

import klayout.db as db
import pytest

SPEC = importlib.util.spec_from_file_location("mim_excess", Path(__file__).resolve().parent.parent / "tools" / "mim_excess.py")
mim_excess = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(mim_excess)

CASES = Path(__file__).parent / "cases"
AREA = 84.03
EDGE = 70.52


def um(value):
    return int(round(value * 1000))


def box(x1, y1, x2, y2):
    return db.Box(um(x1), um(y1), um(x2), um(y2))


def write(path, units, metal):
    """A top cell with 5 x 5 um capm units at (name, x, y) and metal 4 boxes."""
    layout = db.Layout()
    layout.dbu = 0.001
    unit = layout.create_cell("unit")
    unit.shapes(layout.layer(89, 44)).insert(box(0, 0, 5, 5))
    unit.shapes(layout.layer(70, 20)).insert(box(-0.2, -0.2, 5.2, 5.2))
    top = layout.create_cell("top")
    for name, x, y in units:
        instance = top.insert(db.CellInstArray(unit.cell_index(), db.Trans(um(x), um(y))))
        instance.set_property(61, name)
    for coordinates in metal:
        top.shapes(layout.layer(71, 20)).insert(box(*coordinates))
    layout.write(str(path))
    return path


def excess_of(tmp_path, units, metal):
    found = mim_excess.excess(write(tmp_path / "cell.gds", units, metal), "top", AREA, EDGE)
    return {name: (area, length, femtofarads) for name, area, length, femtofarads in found}


# ------------------------------------------------------------------------------
# Known geometry
# ------------------------------------------------------------------------------

def test_rectangle_inside_the_plate(tmp_path):
    # 1 x 2 um wholly inside: 2 um2 of overlap and 6 um of edge
    area, length, femtofarads = excess_of(tmp_path, [("xa_0", 0, 0)], [(1, 1, 2, 3)])["xa_0"]
    assert area == pytest.approx(2.0)
    assert length == pytest.approx(6.0)
    assert femtofarads == pytest.approx((2 * 84.03 + 6 * 70.52) / 1000, abs=1e-6)


def test_rectangle_across_the_plate_edge(tmp_path):
    # (-1, 1) to (2, 2): 2 um2 inside, the top, bottom and east edges inside
    # for 5 um; a pad on the west edge itself counts its other three edges
    units = [("xa_0", 0, 0), ("xa_1", 10, 0)]
    found = excess_of(tmp_path, units, [(-1, 1, 2, 2), (10, 3, 11, 4)])
    assert found["xa_0"] == pytest.approx((2.0, 5.0, (2 * 84.03 + 5 * 70.52) / 1000))
    assert found["xa_1"] == pytest.approx((1.0, 3.0, (84.03 + 3 * 70.52) / 1000))


def test_metal_beside_the_plate_adds_nothing(tmp_path):
    found = excess_of(tmp_path, [("xa_0", 0, 0)], [(5.5, 0, 7, 5), (-3, -3, 8, -1)])
    assert found["xa_0"] == (0.0, 0.0, 0.0)


def test_abutting_metal_counts_as_one_shape(tmp_path):
    # two 1 x 1 um boxes side by side are one 2 x 1 um rectangle
    found = excess_of(tmp_path, [("xa_0", 0, 0)], [(1, 1, 2, 2), (2, 1, 3, 2)])
    assert found["xa_0"] == pytest.approx((2.0, 6.0, (2 * 84.03 + 6 * 70.52) / 1000))


# ------------------------------------------------------------------------------
# Arrays
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("covered", ["xa_0", "xa_1"])
def test_arrays_by_prefix_in_either_order(tmp_path, covered):
    units = [("xa_0", 0, 0), ("xa_1", 10, 0), ("xb_0", 20, 0), ("spare", 30, 0)]
    x = {"xa_0": 0, "xa_1": 10}[covered]
    found = mim_excess.excess(write(tmp_path / "cell.gds", units, [(x + 1, 1, x + 2, 3)]), "top", AREA, EDGE)
    members, others = mim_excess.group(found, [("a", "xa_"), ("b", "xb_")])
    assert [unit[0] for unit in members["a"]] == ["xa_0", "xa_1"]
    assert [unit[0] for unit in others] == ["spare"]

    lines = mim_excess.table(members, others, {"a": 3.39})
    words = lines[1].split()
    assert words[:2] == ["a", "2"]
    assert float(words[4]) == pytest.approx(0.59118 / 2, abs=1e-4)
    assert float(words[5]) == 0.0
    assert float(words[6]) == pytest.approx(0.59118, abs=1e-4)
    assert float(words[7]) == pytest.approx(0.591, abs=1e-3)
    assert words[8] == "0.017%"
    assert lines[2].split()[:2] == ["b", "1"]


def test_array_without_units_fails(tmp_path):
    found = mim_excess.excess(write(tmp_path / "cell.gds", [("xa_0", 0, 0)], []), "top", AREA, EDGE)
    with pytest.raises(mim_excess.ExcessError):
        mim_excess.group(found, [("a", "xa_"), ("b", "xb_")])


# ------------------------------------------------------------------------------
# Coefficients
# ------------------------------------------------------------------------------

def test_coefficients_of_the_first_style_and_default_variant():
    assert mim_excess.read_coefficients(CASES / "excess_tech.txt") == (84.03, 70.52)


def test_coefficients_of_the_kit():
    tech = Path(os.environ["PDK_ROOT"]) / mim_excess.TECH
    assert mim_excess.read_coefficients(tech) == (84.03, 70.52)


@pytest.mark.parametrize("name", ["excess_tech_missing.txt", "excess_tech_garbled.txt", "absent.txt"])
def test_missing_or_garbled_coefficients_fail(name):
    with pytest.raises(mim_excess.ExcessError):
        mim_excess.read_coefficients(CASES / name)


# ------------------------------------------------------------------------------
# Missing inputs
# ------------------------------------------------------------------------------

def test_missing_layout_or_cell_fails(tmp_path):
    with pytest.raises(mim_excess.ExcessError):
        mim_excess.excess(tmp_path / "absent.gds", "top", AREA, EDGE)
    path = write(tmp_path / "cell.gds", [("xa_0", 0, 0)], [])
    with pytest.raises(mim_excess.ExcessError):
        mim_excess.excess(path, "other", AREA, EDGE)


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "cell.gds"
    path.write_bytes(b"not a layout")
    with pytest.raises(mim_excess.ExcessError):
        mim_excess.excess(path, "top", AREA, EDGE)


def test_command_fails_on_a_missing_array(tmp_path, capsys):
    path = write(tmp_path / "cell.gds", [("xa_0", 0, 0)], [(1, 1, 2, 3)])
    tech = str(CASES / "excess_tech.txt")
    assert mim_excess.main([str(path), "top", "--tech", tech, "--array", "a", "xa_", "3.39"]) == 0
    assert "0.017%" in capsys.readouterr().out
    assert mim_excess.main([str(path), "top", "--tech", tech, "--array", "b", "xb_"]) == 1
