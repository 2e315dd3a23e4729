from pathlib import Path

import klayout.db as db
import pytest

from jinbridge import lu_b, wide_space
from jinbridge.gds import LAYERS

CASES = Path(__file__).parent / "cases"
FILLED = ("Activ", "pSD", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2")


def write(path, shapes, fill=True):
    """A one-cell GDS of boxes in um; every rule layer left empty gets a lone square far away.

    The Activ and pSD squares coincide, so they make a lone tie and no N+ area.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    shapes = dict(shapes)
    if fill:
        for index, name in enumerate(FILLED):
            spot = 1000 + 20 * max(index - 1, 0)
            shapes.setdefault(name, []).append((spot, 1000, spot + 10, 1010))
    for name, boxes in shapes.items():
        layer = layout.layer(*LAYERS[name])
        for x1, y1, x2, y2 in boxes:
            top.shapes(layer).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return str(path)


def lu_b_count(tmp_path, shapes, capsys):
    assert lu_b.main(["lu_b", write(tmp_path / "case.gds", shapes)]) == 0
    return int(capsys.readouterr().out.strip().splitlines()[-1].split("=")[1])


def wide_count(tmp_path, shapes, capsys):
    assert wide_space.main(["wide_space", write(tmp_path / "case.gds", shapes)]) == 0
    return int(capsys.readouterr().out.strip().splitlines()[-1].split("=")[1])


def tie(x, y):
    return {"Activ": [(x, y, x + 1, y + 1)], "pSD": [(x - 0.1, y - 0.1, x + 1.1, y + 1.1)]}


def with_nplus(shapes, *boxes):
    shapes["Activ"] = shapes["Activ"] + list(boxes)
    return shapes


# lu_b

@pytest.mark.parametrize("gap, expected", [(19.5, 0), (20.5, 1)])
def test_lu_b_threshold_along_an_axis(tmp_path, capsys, gap, expected):
    shapes = with_nplus(tie(0, 0), (1 + gap - 0.5, 0, 1 + gap, 1))
    assert lu_b_count(tmp_path, shapes, capsys) == expected


@pytest.mark.parametrize("offset, expected", [(14.0, 0), (14.5, 1)])
def test_lu_b_distance_is_euclidean_on_the_diagonal(tmp_path, capsys, offset, expected):
    # the far corner lies at offset * sqrt(2) from the tie's corner: 19.8 um passes, 20.5 um fails
    corner = 1 + offset
    shapes = with_nplus(tie(0, 0), (corner - 0.2, corner - 0.2, corner, corner))
    assert lu_b_count(tmp_path, shapes, capsys) == expected


def test_lu_b_every_part_of_a_long_area_counts(tmp_path, capsys):
    shapes = with_nplus(tie(0, 0), (2, 0, 40, 0.5))
    assert lu_b_count(tmp_path, shapes, capsys) == 1


def test_lu_b_two_far_areas_count_twice(tmp_path, capsys):
    shapes = with_nplus(tie(0, 0), (30, 0, 31, 1), (0, 30, 1, 31))
    assert lu_b_count(tmp_path, shapes, capsys) == 2


def test_lu_b_ignores_areas_inside_an_nwell(tmp_path, capsys):
    shapes = with_nplus(tie(0, 0), (50, 0, 51, 1))
    shapes["NWell"] = [(49, -1, 52, 2)]
    assert lu_b_count(tmp_path, shapes, capsys) == 0


def test_lu_b_tie_inside_an_nwell_does_not_count(tmp_path, capsys):
    shapes = with_nplus(tie(0, 0), (5, 0, 6, 1))
    shapes["NWell"] = [(-1, -1, 2, 2)]
    assert lu_b_count(tmp_path, shapes, capsys) == 1


# wide_space

def pair(layer, width, space, run, narrow=0.2, wide_right=False):
    """A wide line 20 um long and a narrow line beside it over the given run."""
    wide = (0, 0, width, 20)
    x = width + space
    narrow_box = (x, 2, x + narrow, 2 + run)
    if wide_right:
        wide = (x, 0, x + width, 20)
        narrow_box = (width - narrow, 2, width, 2 + run)
    return {layer: [wide, narrow_box]}


@pytest.mark.parametrize("space, expected", [(0.21, 1), (0.23, 0)])
def test_metal1_space(tmp_path, capsys, space, expected):
    assert wide_count(tmp_path, pair("Metal1", 0.4, space, 5), capsys) == expected


@pytest.mark.parametrize("width, expected", [(0.30, 0), (0.31, 1)])
def test_metal1_width(tmp_path, capsys, width, expected):
    assert wide_count(tmp_path, pair("Metal1", width, 0.2, 5), capsys) == expected


@pytest.mark.parametrize("run, expected", [(0.9, 0), (1.1, 1)])
def test_metal1_run(tmp_path, capsys, run, expected):
    assert wide_count(tmp_path, pair("Metal1", 0.4, 0.2, run), capsys) == expected


@pytest.mark.parametrize("wide_right", [False, True])
def test_wide_line_on_either_side(tmp_path, capsys, wide_right):
    assert wide_count(tmp_path, pair("Metal2", 0.5, 0.22, 5, wide_right=wide_right), capsys) == 1


@pytest.mark.parametrize("layer", ["Metal2", "Metal3", "Metal4", "Metal5"])
@pytest.mark.parametrize("space, expected", [(0.23, 1), (0.25, 0)])
def test_upper_metal_space(tmp_path, capsys, layer, space, expected):
    assert wide_count(tmp_path, pair(layer, 0.5, space, 5), capsys) == expected


@pytest.mark.parametrize("width, expected", [(0.39, 0), (0.40, 1)])
def test_upper_metal_width(tmp_path, capsys, width, expected):
    assert wide_count(tmp_path, pair("Metal3", width, 0.22, 5), capsys) == expected


@pytest.mark.parametrize("width, run, space, expected", [
    (10.5, 12, 0.5, 1), (10.5, 12, 0.61, 0), (10.5, 9, 0.5, 0), (10.0, 12, 0.5, 0),
])
def test_ten_micron_rule(tmp_path, capsys, width, run, space, expected):
    assert wide_count(tmp_path, pair("Metal4", width, space, run), capsys) == expected


@pytest.mark.parametrize("width, run, space, expected", [
    (6, 55, 4.9, 1), (6, 55, 5.1, 0), (6, 45, 4.9, 0), (5, 55, 4.9, 0),
])
def test_topmetal2(tmp_path, capsys, width, run, space, expected):
    shapes = {"TopMetal2": [(0, 0, width, 60), (width + space, 2, width + space + 2, 2 + run)]}
    assert wide_count(tmp_path, shapes, capsys) == expected


def test_narrow_lines_are_left_to_the_kit(tmp_path, capsys):
    shapes = {"Metal2": [(0, 0, 0.3, 20), (0.5, 0, 0.8, 20)]}
    assert wide_count(tmp_path, shapes, capsys) == 0


# inputs that must fail

@pytest.mark.parametrize("script", [lu_b, wide_space])
def test_missing_file_fails(tmp_path, script):
    assert script.main(["script", str(tmp_path / "none.gds")]) != 0


@pytest.mark.parametrize("script", [lu_b, wide_space])
def test_garbled_file_fails(tmp_path, script):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    assert script.main(["script", str(path)]) != 0


@pytest.mark.parametrize("script, layer", [(lu_b, "pSD"), (wide_space, "Metal3"), (wide_space, "TopMetal2")])
def test_missing_layer_fails(tmp_path, script, layer):
    shapes = {name: [(1000, 1000, 1010, 1010)] for name in FILLED if name != layer}
    assert script.main(["script", write(tmp_path / "case.gds", shapes, fill=False)]) != 0


def test_missing_argument_fails():
    assert wide_space.main(["wide_space"]) != 0
    assert lu_b.main(["lu_b"]) != 0


@pytest.mark.parametrize("script", [lu_b, wide_space])
def test_top_cell_of_the_netlist_passes(tmp_path, monkeypatch, script):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "netlist_top.spice"))
    assert script.main(["script", write(tmp_path / "case.gds", {})]) == 0


@pytest.mark.parametrize("script", [lu_b, wide_space])
@pytest.mark.parametrize("netlist", ["netlist_other.spice", "netlist_missing.spice"])
def test_layout_of_another_cell_fails(tmp_path, monkeypatch, script, netlist):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / netlist))
    assert script.main(["script", write(tmp_path / "case.gds", {})]) != 0
