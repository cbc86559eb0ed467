import os
import re

import klayout.db as db
import pytest

from lullcarry import implants, kit
from lullcarry.implants import FILL, LAYERS, NEIGHBOURS, ImplantError

KIT_INV = "sky130_fd_sc_hd__inv_1"
WIDTH = 3.22  # um, 7 sites

# Our cell before any change: an nfet gate under lvtn, a pfet gate without
# hvtp, both far from the cell edges (um).
BASE = {
    "nwell": [(-0.19, 1.305, 3.41, 2.91)],
    "nsdm": [(0, -0.19, WIDTH, 1.015)],
    "psdm": [(0, 1.355, WIDTH, 2.91)],
    "lvtn": [(1.2, 0, 2.0, 0.6)],
    "diff": [(1.0, 0.15, 2.2, 0.45), (1.0, 1.6, 2.2, 2.4)],
    "poly": [(1.5, 0.05, 1.65, 0.55), (1.5, 1.5, 1.65, 2.5)],
}
NFET = {"diff": [(1.0, 0.15, 2.2, 0.45)], "poly": [(1.5, 0.05, 1.65, 0.55)]}


# SYNTHETIC CELLS

def write_cell(path, name, shapes, outline=(235, 4), width=WIDTH):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(*outline)).insert(db.DBox(0, 0, width, 2.72))
    for layer, boxes in shapes.items():
        index = layout.layer(*LAYERS[layer])
        for box in boxes:
            cell.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return str(path)


def own_cell(tmp_path, name="lull_test", **changes):
    shapes = dict(BASE)
    for layer, boxes in changes.items():
        shapes[layer] = boxes
    return implants.load_own(write_cell(tmp_path / f"{name}.gds", name, shapes))


@pytest.fixture(scope="module")
def kit_gds():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    path = os.path.join(root, kit.HD_GDS)
    if not os.path.isfile(path):
        pytest.fail(f"{path} is missing")
    return path


@pytest.fixture(scope="module")
def fill(kit_gds):
    return implants.load_kit(kit_gds, [FILL])[0]


def found(instances):
    return implants.check(implants.layers(instances))


def total(result):
    return sum(len(violations) for violations in result.values())


def figures_of(text):
    return {name: int(value) for name, value in re.findall(r"^(\w+) = (\d+)$", text, re.M)}


def test_base_cell_is_clean(tmp_path, fill):
    cell = own_cell(tmp_path)
    assert total(found([(cell, 0, 0, False)])) == 0
    assert total(found([(fill, 0, 0, False), (cell, 460, 0, False), (fill, 3680, 0, False)])) == 0


# LIMITS

@pytest.mark.parametrize("gap, count", [(0.375, 1), (0.38, 0)])
def test_lvtn_9_limit(tmp_path, fill, gap, count):
    cell = own_cell(tmp_path, lvtn=[(0, 0, WIDTH, 1.25 - gap)])
    result = found([(fill, 0, 0, False), (cell, 460, 0, False)])
    assert len(result["lvtn.9"]) == count
    assert total(result) == count
    if count:
        assert result["lvtn.9"][0][2] == gap


def test_lvtn_9_touch_and_overlap(tmp_path, fill):
    touching = own_cell(tmp_path, name="touching", lvtn=[(0, 0, WIDTH, 1.25)])
    result = found([(fill, 0, 0, False), (touching, 460, 0, False)])
    assert [distance for _, _, distance in result["lvtn.9"]] == [0.0]

    overlapping = own_cell(tmp_path, name="overlapping", lvtn=[(0, 0, WIDTH, 1.3)],
                           hvtp=[(0, 1.2, WIDTH, 2.72)])
    result = found([(overlapping, 0, 0, False)])
    assert [distance for _, _, distance in result["lvtn.9"]] == [0.0]


@pytest.mark.parametrize("gap, count", [(0.175, 1), (0.18, 0)])
def test_hvtp_4_limit(tmp_path, fill, gap, count):
    cell = own_cell(tmp_path, diff=NFET["diff"] + [(0.05, 1.6, 1.0, 2.4)],
                    poly=NFET["poly"] + [(gap, 1.5, gap + 0.15, 2.5)])
    result = found([(fill, 0, 0, False), (cell, 460, 0, False)])
    assert len(result["hvtp.4"]) == count
    assert total(result) == count
    if count:
        assert result["hvtp.4"][0][2] == gap


@pytest.mark.parametrize("gap, count", [(0.175, 1), (0.18, 0)])
def test_lvtn_3a_limit(tmp_path, gap, count):
    cell = own_cell(tmp_path, lvtn=[(0.2, 0, 1.5 - gap, 0.6)])
    result = found([(cell, 0, 0, False)])
    assert len(result["lvtn.3a"]) == count
    assert total(result) == count


@pytest.mark.parametrize("gap, count", [(0.23, 1), (0.235, 0)])
def test_lvtn_3b_limit(tmp_path, gap, count):
    cell = own_cell(tmp_path, lvtn=BASE["lvtn"] + [(1.65 + gap, 1.6, 2.8, 2.4)])
    result = found([(cell, 0, 0, False)])
    assert len(result["lvtn.3b"]) == count
    assert total(result) == count
    if count:
        assert result["lvtn.3b"][0][2] == gap


@pytest.mark.parametrize("box", [(1.0, 2.6, 2.2, 3.0), (1.8, 2.55, 2.8, 3.0)])
def test_lvtn_3b_only_along_source_drain(tmp_path, box):
    # 0.2 um beyond the end of the pfet gate, and 0.212 um diagonal from its
    # corner: inside lvtn.3b's 0.235 but not in the source/drain direction,
    # and clear of lvtn.3a's 0.18
    cell = own_cell(tmp_path, lvtn=BASE["lvtn"] + [box])
    assert total(found([(cell, 0, 0, False)])) == 0


def test_hvtp_4_gate_partly_under_hvtp(tmp_path):
    cell = own_cell(tmp_path, hvtp=[(0, 2.0, WIDTH, 2.72)])
    result = found([(cell, 0, 0, False)])
    assert [distance for _, _, distance in result["hvtp.4"]] == [0.0]


BANDS = {"hvtp": (1.25, 2.72), "lvtn": (0, 0.6), "nsdm": (-0.19, 1.015), "psdm": (1.355, 2.91)}


@pytest.mark.parametrize("layer", sorted(BANDS))
@pytest.mark.parametrize("size, count", [(0.375, 1), (0.38, 0)])
def test_width_limit(tmp_path, layer, size, count):
    bottom, top = BANDS[layer]
    cell = own_cell(tmp_path, **{layer: [(0, bottom, size, top), (size + 1.0, bottom, WIDTH, top)]})
    rule = implants.WIDTH_SPACE[layer][0]
    result = found([(cell, 0, 0, False)])
    assert len(result[rule]) == count
    if count:
        assert result[rule][0][2] == size


@pytest.mark.parametrize("layer", sorted(BANDS))
@pytest.mark.parametrize("size, count", [(0.375, 1), (0.38, 0)])
def test_space_limit(tmp_path, layer, size, count):
    bottom, top = BANDS[layer]
    cell = own_cell(tmp_path, **{layer: [(0, bottom, 1.0, top), (1.0 + size, bottom, WIDTH, top)]})
    rule = implants.WIDTH_SPACE[layer][1]
    result = found([(cell, 0, 0, False)])
    assert len(result[rule]) == count
    if count:
        assert result[rule][0][2] == size


# ORIENTATIONS

@pytest.mark.parametrize("row, flip, name, box", [
    (0, False, "N", (0, 0, 0.5, 0.6)),
    (0, True, "FN", (2.72, 0, 3.22, 0.6)),
    (1, False, "FS", (0, 4.84, 0.5, 5.44)),
    (1, True, "S", (2.72, 4.84, 3.22, 5.44)),
    (-1, False, "FS", (0, -0.6, 0.5, 0)),
])
def test_orientation(tmp_path, row, flip, name, box):
    cell = own_cell(tmp_path, lvtn=[(0, 0, 0.5, 0.6)])
    assert implants.orientation(row, flip) == name
    placed = implants.layers([(cell, 0, row, flip)])["lvtn"].bbox()
    assert placed == db.DBox(*box).to_itype(0.001)


# CORNERS

def test_hvtp_corner_touch_across_vpwr(tmp_path, fill):
    # our cells in the lower right and upper left quadrants, kit fill in the
    # other two, so the fill hvtp meets only at (0, 2.72)
    cell = own_cell(tmp_path)
    named = dict(implants.placements([cell], [fill], fill))
    result = found(named["corner_vpwr_left lull_test:N lull_test:FS with " + FILL])
    assert result["hvtp.1"] == [(0.0, 2.72, 0.0)]
    assert result["hvtp.2"] == [(0.0, 2.72, 0.0)]
    assert total(result) == 2


def test_lvtn_corner_touch_across_vgnd(tmp_path, fill):
    cell = own_cell(tmp_path, lvtn=[(0, 0, WIDTH, 0.6)])
    named = dict(implants.placements([cell], [fill], fill))
    result = found(named["corner_vgnd_right lull_test:N lull_test:FS with " + FILL])
    assert result["lvtn.1a"] == [(3.22, 0.0, 0.0)]
    assert result["lvtn.2"] == [(3.22, 0.0, 0.0)]


# COUNTS AND FIGURES

def test_closest_pair_of_a_marker_in_both_orders():
    near = db.EdgePair(db.Edge(0, 0, 0, 100), db.Edge(200, 100, 200, 0))
    far = db.EdgePair(db.Edge(0, 100, 0, 200), db.Edge(300, 200, 300, 100))
    for order in ((near, far), (far, near)):
        pairs = db.EdgePairs()
        for pair in order:
            pairs.insert(pair)
        assert [distance for _, _, distance in implants.markers(pairs)] == [0.2]


def test_figures_add_placements_in_both_orders(tmp_path, fill):
    both_sides = own_cell(tmp_path, name="both", lvtn=[(0, 0, WIDTH, 0.875)])
    near_gate = own_cell(tmp_path, name="gate", lvtn=[(0, 0, WIDTH, 0.875)],
                         diff=NFET["diff"] + [(0.05, 1.6, 1.0, 2.4)],
                         poly=NFET["poly"] + [(0.175, 1.5, 0.325, 2.5)])
    first = ("first", found([(fill, 0, 0, False), (both_sides, 460, 0, False), (fill, 3680, 0, False)]))
    second = ("second", found([(fill, 0, 0, False), (near_gate, 460, 0, False)]))
    assert (len(first[1]["lvtn.9"]), len(first[1]["hvtp.4"])) == (2, 0)
    assert (len(second[1]["lvtn.9"]), len(second[1]["hvtp.4"])) == (1, 1)
    for results in ([first, second], [second, first]):
        figures = dict(implants.figures(results))
        assert figures["implant_placements"] == 2
        assert figures["implant_lvtn_9"] == 3
        assert figures["implant_hvtp_4"] == 1
        assert figures["implant_violations"] == 4


def test_hand_checked_lvtn_9(tmp_path, kit_gds, capsys):
    # lvtn corner (0.22, 0.97) against the hvtp corner (0, 1.25) of inv_1 on
    # the left: sqrt(0.22^2 + 0.28^2) = 0.356 um, reported halfway between
    path = write_cell(tmp_path / "hand.gds", "hand", dict(BASE, lvtn=[(0.22, 0, 3.0, 0.97)]))
    assert implants.main([path, "--kit", kit_gds]) == 0
    text = capsys.readouterr().out
    line = f"lvtn.9 in beside {KIT_INV}:N hand:N at (1.490, 1.110) um: 0.356 um, rule 0.380 um"
    assert "  " + line in text.splitlines()
    assert figures_of(text)["implant_lvtn_9"] > 0

    assert implants.main([path, "--kit", kit_gds, "--strict"]) == 1


def test_kit_cells_alone_are_clean(kit_gds, capsys):
    assert implants.main(["--kit", kit_gds, "--kit-own", KIT_INV, "--strict", "--every"]) == 0
    text = capsys.readouterr().out
    lines = text.splitlines()
    assert f"beside {KIT_INV}:N sky130_fd_sc_hd__nand2_1:N: 0 violations" in lines
    assert any(line.startswith("corner_vpwr_left ") for line in lines)
    assert any(line.startswith("corner_vgnd_right ") for line in lines)
    figures = figures_of(text)
    # 5 other neighbours x 2 orders x 4 flips + 4 with itself, corners
    # 2 rails x 2 sides x 6 cells x 6 quadrant cells x 4 flips, stacked
    # 2 rails x 6 cells x 4 offsets x 4 flips
    assert figures["implant_placements"] == 44 + 576 + 192
    assert figures["implant_violations"] == 0
    assert all(figures[implants.figure_name(rule)] == 0 for rule in implants.RULES)


# INPUTS THAT MUST FAIL

def expect_error(argv, capsys, message):
    assert implants.main(argv) == 1
    captured = capsys.readouterr()
    assert message in captured.err
    assert "implant_violations" not in captured.out


def test_missing_gds(tmp_path, kit_gds, capsys):
    expect_error([str(tmp_path / "absent.gds"), "--kit", kit_gds], capsys, "no such GDS file")


def test_garbled_gds(tmp_path, kit_gds, capsys):
    path = tmp_path / "garbled.gds"
    path.write_text("this is not a stream file\n")
    expect_error([str(path), "--kit", kit_gds], capsys, "cannot read GDS")


def test_two_top_cells(tmp_path, kit_gds, capsys):
    layout = db.Layout()
    for name in ("first", "second"):
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(235, 4)).insert(db.Box(0, 0, 3220, 2720))
    path = tmp_path / "two.gds"
    layout.write(str(path))
    expect_error([str(path), "--kit", kit_gds], capsys, "expected one top cell, found 2 (first, second)")


def test_kit_cell_not_found(tmp_path, kit_gds, capsys):
    path = write_cell(tmp_path / "cell.gds", "cell", BASE)
    expect_error([path, "--kit", kit_gds, "--kit-cells", "nokit__inv_1"], capsys,
                 "kit cell nokit__inv_1 is not in the GDS")


def test_missing_kit_gds(tmp_path, capsys):
    path = write_cell(tmp_path / "cell.gds", "cell", BASE)
    expect_error([path, "--kit", str(tmp_path / "nokit.gds")], capsys, "no such GDS file")


def test_missing_lvtn(tmp_path, kit_gds, capsys):
    shapes = {layer: boxes for layer, boxes in BASE.items() if layer != "lvtn"}
    path = write_cell(tmp_path / "cell.gds", "cell", shapes)
    expect_error([path, "--kit", kit_gds], capsys, "cell cell has no lvtn (125/44)")


def test_off_grid_outline(tmp_path, kit_gds, capsys):
    path = write_cell(tmp_path / "cell.gds", "cell", BASE, width=3.0)
    expect_error([path, "--kit", kit_gds], capsys, "is not on the 0.46 x 2.72 um site")


def test_no_cells(kit_gds, capsys):
    expect_error(["--kit", kit_gds], capsys, "no cells to check")


def test_default_neighbours_are_in_the_kit(kit_gds):
    assert [cell.name for cell in implants.load_kit(kit_gds, NEIGHBOURS)] == NEIGHBOURS
