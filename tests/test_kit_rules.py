import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tools import kit_rules  # noqa: E402

SCRIPT = Path(kit_rules.__file__)


def write(path, shapes):
    """shapes: (layer, datatype, left, bottom, right, top) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for layer, datatype, left, bottom, right, top in shapes:
        box = db.DBox(left, bottom, right, top)
        cell.shapes(layout.layer(layer, datatype)).insert(box)
    layout.write(str(path))
    return path


def figures(path):
    return {name: (value, violated) for name, value, _, violated in kit_rules.measure(path)}


def nmos_with_tie(distance):
    """A p+ tie and an N+ area 2 um long whose far end lies at distance from the tie."""
    return [(1, 0, 0, 0, 1, 1), (14, 0, 0, 0, 1, 1), (1, 0, distance - 1, 0, distance + 1, 1)]


def two_lines(layer, width, run, space):
    """A wide line and a narrow neighbour at a space, side by side over a run."""
    return [(layer, 0, 0, 0, width, run), (layer, 0, width + space, 0, width + space + 0.2, run)]


def test_clean_layout_passes(tmp_path):
    path = write(tmp_path / "clean.gds", nmos_with_tie(19.5) + two_lines(8, 0.4, 5, 0.3) + two_lines(10, 0.5, 5, 0.3))
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "0 violations" in result.stdout
    found = figures(path)
    assert found["LU.b"][0] == pytest.approx(19.5, abs=0.01)
    assert found["M1.e"][0] == pytest.approx(0.3)
    assert found["Mn.e"][0] == pytest.approx(0.3)


def test_tie_just_too_far_fails(tmp_path):
    path = write(tmp_path / "far.gds", nmos_with_tie(20.1))
    value, violated = figures(path)["LU.b"]
    assert value == pytest.approx(20.1, abs=0.01) and violated
    assert subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True).returncode == 1


def test_nwell_area_needs_no_tie(tmp_path):
    shapes = nmos_with_tie(19) + [(1, 0, 40, 0, 42, 1), (31, 0, 39, -1, 43, 2)]
    assert figures(write(tmp_path / "well.gds", shapes))["LU.b"][0] == pytest.approx(19.0, abs=0.01)


def test_no_tie_at_all_fails(tmp_path):
    value, violated = figures(write(tmp_path / "none.gds", [(1, 0, 0, 0, 2, 1)]))["LU.b"]
    assert value == float("inf") and violated


@pytest.mark.parametrize("name, layer, width, run, space", [
    ("M1.e", 8, 0.31, 1.2, 0.21),
    ("M1.f", 8, 10.1, 10.2, 0.59),
    ("Mn.e", 30, 0.4, 1.2, 0.23),
    ("Mn.f", 67, 10.1, 10.2, 0.59),
    ("TM2.bR", 134, 5.1, 51, 4.9),
])
def test_each_wide_rule_just_past_its_limit_fails(tmp_path, name, layer, width, run, space):
    value, violated = figures(write(tmp_path / "wide.gds", two_lines(layer, width, run, space)))[name]
    assert value == pytest.approx(space) and violated


@pytest.mark.parametrize("name, layer, width, run, space", [
    ("M1.e", 8, 0.3, 5, 0.21),
    ("M1.e", 8, 0.31, 0.9, 0.21),
    ("Mn.e", 10, 0.39, 5, 0.23),
    ("TM2.bR", 134, 5.1, 49, 4.9),
])
def test_narrow_or_short_lines_are_not_wide(tmp_path, name, layer, width, run, space):
    value, violated = figures(write(tmp_path / "narrow.gds", two_lines(layer, width, run, space)))[name]
    assert value is None and not violated


def test_worst_of_two_spaces_is_reported_in_either_order(tmp_path):
    near_first = two_lines(10, 1, 5, 0.3) + [(10, 0, -0.5, 0, -0.2, 5)]
    near_last = two_lines(10, 1, 5, 0.5) + [(10, 0, -0.45, 0, -0.25, 5)]
    assert figures(write(tmp_path / "a.gds", near_first))["Mn.e"][0] == pytest.approx(0.2)
    assert figures(write(tmp_path / "b.gds", near_last))["Mn.e"][0] == pytest.approx(0.25)


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "missing.gds")], capture_output=True)
    assert result.returncode == 1


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is no stream")
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True)
    assert result.returncode == 1
