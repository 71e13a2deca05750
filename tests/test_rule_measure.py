# ----------------------------------------------------------------------------
# test_rule_measure.py  Tie distance and wide-line spacing on known cases
# ----------------------------------------------------------------------------
import math
import pathlib
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import rule_measure  # noqa: E402

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
M1, M2, M3, TM2 = (8, 0), (10, 0), (30, 0), (134, 0)


def draw(path, shapes):
    """shapes: list of (layer, x1, y1, x2, y2) in um, drawn in that order."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, x1, y1, x2, y2 in shapes:
        index = layout.layer(*layer)
        top.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def figures(path):
    return {name: (value, passes) for name, value, _, passes in rule_measure.measure(path)}


def tie(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2), (PSD, x1, y1, x2, y2)]


def nplus(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2)]


# ---------------------------------------------------------------- LU.b

def test_tie_distance_diagonal(tmp_path):
    path = draw(tmp_path / "a.gds", tie(0, 0, 1, 1) + nplus(10, 10, 12, 12))
    value, passes = figures(path)["lu_b_tie_distance_um"]
    assert value == pytest.approx(11*math.sqrt(2), abs=0.05)
    assert passes


def test_tie_distance_too_far(tmp_path):
    path = draw(tmp_path / "a.gds", tie(0, 0, 1, 1) + nplus(20, 20, 22, 22))
    value, passes = figures(path)["lu_b_tie_distance_um"]
    assert value == pytest.approx(21*math.sqrt(2), abs=0.05)
    assert not passes
    assert rule_measure.main(["rule_measure", str(path)]) == 1


@pytest.mark.parametrize("order", [1, -1])
def test_tie_distance_takes_the_farthest(tmp_path, order):
    near = nplus(10, 0, 12, 1)
    far = nplus(10, 10, 12, 12)
    path = draw(tmp_path / "a.gds", tie(0, 0, 1, 1) + (near + far)[::order])
    value, _ = figures(path)["lu_b_tie_distance_um"]
    assert value == pytest.approx(11*math.sqrt(2), abs=0.05)


def test_n_tap_in_well_is_not_counted(tmp_path):
    shapes = tie(0, 0, 1, 1) + nplus(2, 0, 3, 1) + [(NWELL, 40, 40, 50, 50)] + nplus(42, 42, 44, 44)
    value, passes = figures(draw(tmp_path / "a.gds", shapes))["lu_b_tie_distance_um"]
    assert value == pytest.approx(2.0, abs=0.05)
    assert passes


def test_no_tie_fails(tmp_path):
    path = draw(tmp_path / "a.gds", nplus(0, 0, 1, 1))
    with pytest.raises(rule_measure.MeasureError):
        rule_measure.measure(path)
    assert rule_measure.main(["rule_measure", str(path)]) == 2


# ---------------------------------------------------------------- wide lines

def test_metal1_wide_space_passes(tmp_path):
    path = draw(tmp_path / "a.gds", [(M1, 0, 0, 1, 5), (M1, 1.25, 0, 1.45, 5)])
    value, passes = figures(path)["m1_e_space_um"]
    assert value == pytest.approx(0.25, abs=0.001)
    assert passes


def test_metal1_wide_space_fails(tmp_path):
    path = draw(tmp_path / "a.gds", [(M1, 0, 0, 1, 5), (M1, 1.2, 0, 1.4, 5)])
    value, passes = figures(path)["m1_e_space_um"]
    assert value == pytest.approx(0.20, abs=0.001)
    assert not passes


@pytest.mark.parametrize("order", [1, -1])
def test_metal1_takes_the_smallest_space(tmp_path, order):
    left = (M1, -0.5, 0, -0.3, 5)
    right = (M1, 1.25, 0, 1.45, 5)
    path = draw(tmp_path / "a.gds", [(M1, 0, 0, 1, 5)] + [left, right][::order])
    value, _ = figures(path)["m1_e_space_um"]
    assert value == pytest.approx(0.25, abs=0.001)


def test_narrow_lines_and_short_runs_are_not_wide_line_spaces(tmp_path):
    # two 0.3 um lines are not wider than 0.3 um, and a 0.8 um stub beside
    # a wide line runs for less than 1 um
    shapes = [(M1, 0, 0, 0.3, 5), (M1, 0.48, 0, 0.78, 5),
              (M1, 10, 0, 11, 5), (M1, 11.2, 0, 11.4, 0.8)]
    value, passes = figures(draw(tmp_path / "a.gds", shapes))["m1_e_space_um"]
    assert value == math.inf
    assert passes


def test_no_wide_line(tmp_path):
    shapes = [(M1, 0, 0, 0.3, 5), (M1, 0.48, 0, 0.78, 5)]
    value, passes = figures(draw(tmp_path / "a.gds", shapes))["m1_e_space_um"]
    assert value is None
    assert passes


def test_metal3_wide_space(tmp_path):
    fail = draw(tmp_path / "a.gds", [(M3, 0, 0, 0.5, 5), (M3, 0.73, 0, 0.93, 5)])
    keep = draw(tmp_path / "b.gds", [(M3, 0, 0, 0.5, 5), (M3, 0.74, 0, 0.94, 5)])
    assert figures(fail)["m3_e_space_um"][1] is False
    assert figures(keep)["m3_e_space_um"] == (pytest.approx(0.24, abs=0.001), True)


def test_two_wide_lines_face_each_other(tmp_path):
    fail = draw(tmp_path / "a.gds", [(M3, 0, 0, 0.5, 5), (M3, 0.73, 0, 1.23, 5)])
    keep = draw(tmp_path / "b.gds", [(M3, 0, 0, 0.5, 5), (M3, 0.74, 0, 1.24, 5)])
    assert figures(fail)["m3_e_space_um"] == (pytest.approx(0.23, abs=0.001), False)
    assert figures(keep)["m3_e_space_um"] == (pytest.approx(0.24, abs=0.001), True)


def test_metal2_very_wide_space(tmp_path):
    fail = draw(tmp_path / "a.gds", [(M2, 0, 0, 12, 12), (M2, 12.5, 0, 13, 12)])
    keep = draw(tmp_path / "b.gds", [(M2, 0, 0, 12, 12), (M2, 12.7, 0, 13.2, 12)])
    result = figures(fail)
    assert result["m2_f_space_um"] == (pytest.approx(0.5, abs=0.001), False)
    assert result["m2_e_space_um"][1] is True
    assert figures(keep)["m2_f_space_um"] == (pytest.approx(0.7, abs=0.001), True)


def test_topmetal2_wide_space(tmp_path):
    fail = draw(tmp_path / "a.gds", [(TM2, 0, 0, 6, 60), (TM2, 10, 0, 12, 60)])
    keep = draw(tmp_path / "b.gds", [(TM2, 0, 0, 6, 60), (TM2, 12, 0, 14, 60)])
    assert figures(fail)["tm2_bR_space_um"] == (pytest.approx(4.0, abs=0.001), False)
    assert figures(keep)["tm2_bR_space_um"] == (pytest.approx(6.0, abs=0.001), True)


# ---------------------------------------------------------------- bad input

def test_missing_layout_fails(tmp_path):
    with pytest.raises(rule_measure.MeasureError):
        rule_measure.measure(tmp_path / "absent.gds")
    assert rule_measure.main(["rule_measure", str(tmp_path / "absent.gds")]) == 2


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256))*8)
    with pytest.raises(rule_measure.MeasureError):
        rule_measure.measure(path)
    assert rule_measure.main(["rule_measure", str(path)]) == 2


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    assert rule_measure.main(["rule_measure", str(path)]) == 2
