import os
import subprocess
import sys

import klayout.db as db
import pytest

TOOLS = os.path.join(os.path.dirname(__file__), "..", "tools")
sys.path.insert(0, TOOLS)

import layout_rules  # noqa: E402

# GDS numbers from the Layer Table of the SG13G2 Layout Rules
ACTIV = (1, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
NWELL = (31, 0)
OTHER = (200, 0)


def write_gds(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("TOP")
    for layer, boxes in shapes.items():
        index = layout.layer(*layer)
        for box in boxes:
            cell.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return str(path)


def tie(x, y):
    """A contacted substrate tap of 1 x 1 um with its lower left corner at (x, y)."""
    return {ACTIV: [(x, y, x + 1, y + 1)], PSD: [(x - 0.1, y - 0.1, x + 1.1, y + 1.1)],
            CONT: [(x + 0.42, y + 0.42, x + 0.58, y + 0.58)]}


def merge(*parts):
    shapes = {}
    for part in parts:
        for layer, boxes in part.items():
            shapes.setdefault(layer, []).extend(boxes)
    return shapes


def rows(path):
    name, found = layout_rules.measure(path, layout_rules.read_layer_map(layout_rules.LAYER_MAP))
    assert name == "TOP"
    return {row[0]: row for row in found}


def tie_row(path):
    return rows(path)["LU.b N+ outside n-well to substrate tie"]


def space_row(path, layer, width, run):
    return rows(path)[f"{layer} space, width > {width:g} um, run > {run:g} um"]


def value(row):
    return float(row[1].split()[0])


# LU.B

@pytest.mark.parametrize("distance", [25.0, 15.0])
def test_tie_distance(tmp_path, distance):
    ndiff = {ACTIV: [(distance - 1, 0, distance, 1)]}
    row = tie_row(write_gds(tmp_path / "cell.gds", merge(tie(-1, 0), ndiff)))
    assert value(row) == pytest.approx(distance, abs=0.05)
    assert row[3] == ("missed" if distance > 20 else "met")


@pytest.mark.parametrize("far_side", [1, -1])
def test_tie_distance_takes_the_farther_area(tmp_path, far_side):
    far = sorted((far_side * 25.5, far_side * 24.5))
    near = sorted((-far_side * 15.5, -far_side * 14.5))
    shapes = merge(tie(-0.5, 0), {ACTIV: [(far[0], 0, far[1], 1), (near[0], 0, near[1], 1)]})
    row = tie_row(write_gds(tmp_path / "cell.gds", shapes))
    assert value(row) == pytest.approx(25.0, abs=0.05)
    assert row[4].startswith(f"N+ at ({far_side * 25.5:.3f}")


def test_tie_distance_between_two_ties(tmp_path):
    shapes = merge(tie(-1, 0), tie(29.03, 0), {ACTIV: [(0.2, 0, 28.83, 1)]})
    row = tie_row(write_gds(tmp_path / "cell.gds", shapes))
    assert value(row) == pytest.approx(14.515, abs=0.01)
    assert row[4].startswith("N+ at (14.5")


def test_tie_outside_well_and_contacted(tmp_path):
    ndiff = {ACTIV: [(24, 0, 25, 1)]}
    well_tap = merge(tie(20, 0), {NWELL: [(19, -1, 22, 2)]})
    bare_p_plus = {ACTIV: [(22.5, 0, 23.5, 1)], PSD: [(22.4, -0.1, 23.6, 1.1)]}
    n_tap = {ACTIV: [(40, 0, 41, 1)], NWELL: [(39, -1, 42, 2)]}
    row = tie_row(write_gds(tmp_path / "cell.gds", merge(tie(-1, 0), ndiff, well_tap, bare_p_plus, n_tap)))
    assert value(row) == pytest.approx(25.0, abs=0.05)


def test_no_tie(tmp_path):
    row = tie_row(write_gds(tmp_path / "cell.gds", {ACTIV: [(0, 0, 1, 1)]}))
    assert row[1] == "-"
    assert row[3] == "missed, no substrate tie"


# WIDE-LINE SPACE

def lines(layer, width, space, run, x=0.0):
    """Two horizontal lines of the given width, space apart, facing over run."""
    return {layer: [(x, 0, x + run, width), (x, width + space, x + run, 2 * width + space)]}


def test_wide_metal2_space(tmp_path):
    row = space_row(write_gds(tmp_path / "cell.gds", lines(METAL2, 1.0, 0.2, 2.0)), "Metal2", 0.39, 1)
    assert value(row) == pytest.approx(0.2, abs=1e-6)
    assert row[3] == "missed"
    assert "run 2.000 um" in row[4]


def test_narrow_lines_are_not_wide(tmp_path):
    row = space_row(write_gds(tmp_path / "cell.gds", lines(METAL2, 0.3, 0.2, 2.0)), "Metal2", 0.39, 1)
    assert row[1] == "-"
    assert row[3] == "no line wider than 0.39 um"


def test_short_run_does_not_count(tmp_path):
    row = space_row(write_gds(tmp_path / "cell.gds", lines(METAL2, 1.0, 0.2, 0.8)), "Metal2", 0.39, 1)
    assert row[1] == "-"
    assert row[3].startswith("no line faces a wide one")


def test_metal1_width_threshold(tmp_path):
    path = write_gds(tmp_path / "cell.gds", lines(METAL1, 0.35, 0.2, 2.0))
    assert value(space_row(path, "Metal1", 0.3, 1)) == pytest.approx(0.2, abs=1e-6)


@pytest.mark.parametrize("order", [(0.30, 0.26), (0.26, 0.30)])
def test_smallest_space_of_two(tmp_path, order):
    above, below = order
    shapes = {METAL2: [(0, 0, 3, 1), (0, 1 + above, 3, 1.3 + above), (0, -below - 0.3, 3, -below)]}
    row = space_row(write_gds(tmp_path / "cell.gds", shapes), "Metal2", 0.39, 1)
    assert value(row) == pytest.approx(0.26, abs=1e-6)
    assert row[3] == "met"


def test_shielded_run_does_not_count(tmp_path):
    shapes = {METAL2: [(0, 0, 2.4, 1), (0, 1.5, 2.4, 1.8), (0.75, 1.2, 1.65, 1.35)]}
    row = space_row(write_gds(tmp_path / "cell.gds", shapes), "Metal2", 0.39, 1)
    assert row[3].startswith("no line faces a wide one")


def test_notched_facing_line_counts_over_its_whole_run(tmp_path):
    # a 1.4 um wide line faced by a thin line 0.21 um away whose middle 0.43 um steps to 0.185 um
    shapes = {METAL1: [(0, 0, 1.4, 2.86), (-0.24, 3.07, 1.64, 3.23), (0.485, 3.045, 0.915, 3.255)]}
    row = space_row(write_gds(tmp_path / "cell.gds", shapes), "Metal1", 0.3, 1)
    assert value(row) == pytest.approx(0.21, abs=1e-6)
    assert row[3] == "missed"
    assert "run 1.400 um" in row[4]


def test_very_wide_lines(tmp_path):
    path = write_gds(tmp_path / "cell.gds", lines(METAL2, 12.0, 0.5, 12.0))
    very_wide = space_row(path, "Metal2", 10, 10)
    assert value(very_wide) == pytest.approx(0.5, abs=1e-6)
    assert very_wide[3] == "missed"
    assert space_row(path, "Metal2", 0.39, 1)[3] == "met"


# EMPTY AND BROKEN INPUTS

def test_no_such_layers(tmp_path):
    found = rows(write_gds(tmp_path / "cell.gds", {OTHER: [(0, 0, 5, 5)]}))
    assert found.pop("LU.b N+ outside n-well to substrate tie")[3] == "no N+ area outside n-well"
    assert len(found) == 11
    assert all(row[3] == "layer not used" for row in found.values())


def run_tool(*arguments):
    return subprocess.run([sys.executable, os.path.join(TOOLS, "layout_rules.py"), *arguments],
                          capture_output=True, text=True)


def test_table_printed(tmp_path):
    path = write_gds(tmp_path / "cell.gds", lines(METAL2, 1.0, 0.2, 2.0))
    result = run_tool(path)
    assert result.returncode == 0, result.stderr
    printed = result.stdout.splitlines()
    assert printed[0] == "TOP"
    assert printed[1].split() == ["figure", "value", "limit", "result", "where"]
    assert any(line.startswith("Metal2 space, width > 0.39 um, run > 1 um") and "0.200 um" in line
               for line in printed)


def test_unreadable_file_fails(tmp_path):
    path = tmp_path / "cell.gds"
    path.write_bytes(b"this is no layout\n" * 10)
    result = run_tool(str(path))
    assert result.returncode != 0
    assert "cannot be read" in result.stderr


def test_missing_file_fails(tmp_path):
    assert run_tool(str(tmp_path / "absent.gds")).returncode != 0


def test_missing_layer_map_entry_fails(tmp_path):
    path = write_gds(tmp_path / "cell.gds", {OTHER: [(0, 0, 5, 5)]})
    with open(layout_rules.LAYER_MAP) as handle:
        text = handle.read()
    layer_map = tmp_path / "short.lyp"
    layer_map.write_text(text.replace("<name>pSD.drawing</name>", "<name>pSD.other</name>"))
    result = run_tool("--layer-map", str(layer_map), path)
    assert result.returncode != 0
    assert "pSD.drawing" in result.stderr
