import pathlib
import re
import subprocess
import sys

import klayout.db as db
import pytest

RULES = pathlib.Path(__file__).resolve().parent.parent / "layout" / "rules.py"
LAYERS = {"Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "Metal1": (8, 0), "Metal3": (30, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}


def draw(folder, name, boxes):
    """A GDS of one top cell holding boxes given as (layer, x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for layer, x1, y1, x2, y2 in boxes:
        top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


def run(*paths):
    result = subprocess.run([sys.executable, str(RULES), *map(str, paths)], capture_output=True, text=True)
    return result.returncode, result.stdout


def tie_distance(output):
    return float(re.search(r"worst distance to a substrate tie = ([0-9.]+) um", output).group(1))


def violations(output, rule):
    return int(re.search(rf"{rule}: .*: (\d+) violations", output).group(1))


def tie(x1, y1, x2, y2):
    return [("Activ", x1, y1, x2, y2), ("pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)]


# LU.B

@pytest.mark.parametrize("gap, passes", [(19.9, True), (20.1, False)])
def test_tie_distance_straight_across(tmp_path, gap, passes):
    path = draw(tmp_path, "lu", tie(0, 0, 1, 10) + [("Activ", 1 + gap - 0.5, 0, 1 + gap, 10)])
    code, output = run(path)
    assert tie_distance(output) == pytest.approx(gap, abs=0.005)
    assert (code == 0) == passes


def test_far_end_of_a_long_area_counts(tmp_path):
    # the area starts 1 um from the tie, and its far end is 25 um away
    path = draw(tmp_path, "long", tie(0, 0, 1, 1) + [("Activ", 2, 0, 26, 1)])
    code, output = run(path)
    assert tie_distance(output) == pytest.approx(25.0, abs=0.005)
    assert code != 0


def test_diagonal_distance(tmp_path):
    # far corners 19.9 um and 20.1 um from the tie's corner at (1, 1), along a 3-4-5 diagonal
    for distance, passes in [(19.9, True), (20.1, False)]:
        x, y = 1 + 0.6 * distance, 1 + 0.8 * distance
        path = draw(tmp_path, f"diagonal_{distance}", tie(0, 0, 1, 1) + [("Activ", x - 0.2, y - 0.2, x, y)])
        code, output = run(path)
        assert tie_distance(output) == pytest.approx(distance, abs=0.005)
        assert (code == 0) == passes


def test_areas_in_a_well_and_ties_in_a_well(tmp_path):
    well_only = draw(tmp_path, "well", tie(0, 0, 1, 1) + [("Activ", 40, 0, 41, 1), ("NWell", 39, -1, 42, 2)])
    assert run(well_only)[0] == 0
    tie_in_well = draw(tmp_path, "tiewell", tie(0, 0, 1, 1) + [("NWell", -1, -1, 2, 2), ("Activ", 3, 0, 4, 1)])
    code, output = run(tie_in_well)
    assert code != 0
    assert "LU.b violated: N+ area but no substrate tie" in output


# WIDE-METAL SPACING

def two_lines(layer, wide, narrow, space, run_length):
    return [(layer, 0, 0, run_length, wide), (layer, 0, wide + space, run_length, wide + space + narrow)]


@pytest.mark.parametrize("layer, rule, width_limit, narrow, space_limit, run_limit", [
    ("Metal1", "Metal1 wide", 0.3, 0.2, 0.22, 1.0),
    ("Metal3", "Metal2-5 wide", 0.39, 0.2, 0.24, 1.0),
    ("Metal5", "Metal2-5 very wide", 10.0, 0.2, 0.6, 10.0),
    ("Metal1", "Metal1 very wide", 10.0, 0.2, 0.6, 10.0),
    ("TopMetal2", "TopMetal2 wide", 5.0, 2.0, 5.0, 50.0),
])
def test_wide_spacing_limits(tmp_path, layer, rule, width_limit, narrow, space_limit, run_limit):
    wide = width_limit + 0.02
    long_run = run_limit + 0.5
    cases = {
        "close": (wide, space_limit - 0.01, long_run, 1),
        "apart": (wide, space_limit + 0.01, long_run, 0),
        "short_run": (wide, space_limit - 0.01, run_limit - 0.02, 0),
        "just_over_run": (wide, space_limit - 0.01, run_limit + 0.02, 1),
        "not_wide": (width_limit, space_limit - 0.01, long_run, 0),
    }
    for name, (width, space, run_length, expected) in cases.items():
        path = draw(tmp_path, f"{layer}_{name}", two_lines(layer, width, narrow, space, run_length))
        code, output = run(path)
        assert violations(output, rule) == expected, name
        assert (code == 0) == (expected == 0), name


def test_narrow_neck_of_a_wide_shape_is_not_a_space(tmp_path):
    # one shape: a 0.5 um line that narrows to 0.2 um, with no other metal
    path = draw(tmp_path, "neck", [("Metal3", 0, 0, 5, 0.5), ("Metal3", 5, 0, 10, 0.2)])
    code, output = run(path)
    assert violations(output, "Metal2-5 wide") == 0
    assert code == 0


def test_each_close_pair_is_counted_once(tmp_path):
    boxes = two_lines("Metal3", 0.5, 0.5, 0.2, 3) + [("Metal3", 0, 5, 3, 5.5), ("Metal3", 0, 5.7, 3, 6.2)]
    code, output = run(draw(tmp_path, "pairs", boxes))
    assert violations(output, "Metal2-5 wide") == 2
    assert code != 0


# FILES THAT MUST FAIL

def test_empty_layout_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("case")
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    code, output = run(path)
    assert code != 0
    assert "empty layout" in output


def test_garbled_and_missing_files_fail(tmp_path):
    good = draw(tmp_path, "good", tie(0, 0, 1, 1) + [("Activ", 2, 0, 3, 1)])
    assert run(good)[0] == 0
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(good.read_bytes()[:-40])
    noise = tmp_path / "noise.gds"
    noise.write_bytes(bytes(range(256)) * 4)
    for path in (truncated, noise, tmp_path / "missing.gds"):
        code, output = run(path)
        assert code != 0
        assert "cannot read" in output


def test_one_bad_file_fails_the_run(tmp_path):
    good = draw(tmp_path, "good", tie(0, 0, 1, 1) + [("Activ", 2, 0, 3, 1)])
    code, output = run(good, tmp_path / "missing.gds")
    assert code != 0
    assert run()[0] != 0
