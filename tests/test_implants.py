import os
import random
import re
import subprocess
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb
import pytest

from lullcarry import implants, kit
from lullcarry.implants import DECK_RULES, FILL, LAYERS, NEIGHBOURS, TOP, ImplantError

REPO = Path(__file__).parent.parent
CASES = REPO / "tests" / "cases" / "implants"
FEOL_DECK = "build/implants/sky130A_feol.lydrc"
KIT_INV = "sky130_fd_sc_hd__inv_1"
WIDTH = 3.22  # um, 7 sites

# Our cell before any change: an nfet gate under lvtn, a pfet gate without
# hvtp, both far from the cell edges (um). The nfet gate spans x 1.5 to 1.65,
# y 0.15 to 0.45, and the pfet gate x 1.5 to 1.65, y 1.6 to 2.4.
BASE = {
    "nwell": [(-0.19, 1.305, 3.41, 2.91)],
    "nsdm": [(0, -0.19, WIDTH, 1.015)],
    "psdm": [(0, 1.355, WIDTH, 2.91)],
    "lvtn": [(1.2, 0, 2.0, 0.6)],
    "diff": [(1.0, 0.15, 2.2, 0.45), (1.0, 1.6, 2.2, 2.4)],
    "poly": [(1.5, 0.05, 1.65, 0.55), (1.5, 1.5, 1.65, 2.5)],
}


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


# OVERLAPS
# The deck's separation checks report shapes that touch, and pass over shapes
# that overlap, so a touch is left to the deck and the least overlap is ours.

@pytest.mark.parametrize("overlap, count", [(0.005, 1), (0, 0)])
def test_lvtn_9_overlap_with_kit_hvtp(tmp_path, fill, overlap, count):
    cell = own_cell(tmp_path, lvtn=[(-overlap, 0, WIDTH, 1.25 + overlap)])
    result = found([(fill, 0, 0, False), (cell, 460, 0, False)])
    assert len(result["lvtn.9"]) == count
    assert total(result) == count


def test_lvtn_9_overlap_inside_the_cell(tmp_path):
    cell = own_cell(tmp_path, lvtn=[(0, 0, WIDTH, 1.3)], hvtp=[(0, 1.2, WIDTH, 2.72)])
    result = found([(cell, 0, 0, False)])
    assert result["lvtn.9"] == [(1.61, 1.25, 0.0)]
    assert total(result) == 1


@pytest.mark.parametrize("overlap, count", [(0.005, 1), (0, 0)])
def test_hvtp_4_gate_partly_under_hvtp(tmp_path, overlap, count):
    cell = own_cell(tmp_path, hvtp=[(0, 2.4 - overlap, WIDTH, 2.72)])
    result = found([(cell, 0, 0, False)])
    assert len(result["hvtp.4"]) == count
    assert total(result) == count


def test_hvtp_4_gate_wholly_under_hvtp(tmp_path):
    cell = own_cell(tmp_path, hvtp=[(0, 1.4, WIDTH, 2.72)])
    assert total(found([(cell, 0, 0, False)])) == 0


@pytest.mark.parametrize("gate", ["nfet", "pfet"])
@pytest.mark.parametrize("overlap, count", [(0.005, 1), (0, 0)])
def test_lvtn_3a_gate_partly_under_lvtn(tmp_path, gate, overlap, count):
    # lvtn up to the nfet gate's left edge, or down to the pfet gate's top
    # edge from above the diffusion, or 0.005 um over either
    if gate == "nfet":
        lvtn = [(0.2, -0.1, 1.5 + overlap, 0.7)]
    else:
        lvtn = BASE["lvtn"] + [(1.3, 2.4 - overlap, 1.9, 2.8)]
    cell = own_cell(tmp_path, lvtn=lvtn)
    result = found([(cell, 0, 0, False)])
    assert len(result["lvtn.3a"]) == count
    assert total(result) == count


# LVTN OVER A PFET SOURCE OR DRAIN

@pytest.mark.parametrize("gap, count", [(0.23, 1), (0.235, 0)])
def test_lvtn_3b_limit(tmp_path, gap, count):
    cell = own_cell(tmp_path, lvtn=BASE["lvtn"] + [(1.65 + gap, 1.6, 2.8, 2.4)])
    result = found([(cell, 0, 0, False)])
    assert len(result["lvtn.3b"]) == count
    assert total(result) == count
    if count:
        assert result["lvtn.3b"][0][2] == gap


def test_lvtn_3b_beyond_the_diffusion_is_left_to_the_deck(tmp_path):
    # drain cut to 0.15 um, lvtn 0.05 um past its end: 0.2 um from the gate
    cell = own_cell(tmp_path, lvtn=BASE["lvtn"] + [(1.85, 1.6, 2.8, 2.4)],
                    diff=[BASE["diff"][0], (1.0, 1.6, 1.8, 2.4)])
    assert total(found([(cell, 0, 0, False)])) == 0


@pytest.mark.parametrize("box", [(1.0, 2.6, 2.2, 3.0), (1.8, 2.55, 2.8, 3.0)])
def test_lvtn_3b_only_along_source_drain(tmp_path, box):
    # 0.2 um beyond the end of the pfet gate, and 0.212 um diagonal from its corner
    cell = own_cell(tmp_path, lvtn=BASE["lvtn"] + [box])
    assert total(found([(cell, 0, 0, False)])) == 0


# NOTCHES
# The deck checks the space between separate shapes (isolated), and ours the
# space inside one merged shape.

BANDS = {"hvtp": (1.25, 2.72), "lvtn": (0, 0.6), "nsdm": (-0.19, 1.015), "psdm": (1.355, 2.91)}


@pytest.mark.parametrize("layer", sorted(BANDS))
@pytest.mark.parametrize("size, count", [(0.375, 1), (0.38, 0)])
def test_notch_limit(tmp_path, layer, size, count):
    # two prongs joined by a 0.4 um strip along the top of the band
    bottom, top = BANDS[layer]
    cell = own_cell(tmp_path, **{layer: [(0, bottom, 1.0, top), (1.0 + size, bottom, WIDTH, top),
                                         (0, top - 0.4, WIDTH, top)]})
    rule = implants.NOTCHES[layer]
    result = found([(cell, 0, 0, False)])
    assert len(result[rule]) == count
    assert total(result) == count
    if count:
        assert result[rule][0][2] == size


@pytest.mark.parametrize("layer", sorted(BANDS))
def test_space_between_shapes_is_left_to_the_deck(tmp_path, layer):
    bottom, top = BANDS[layer]
    cell = own_cell(tmp_path, **{layer: [(0, bottom, 1.0, top), (1.375, bottom, WIDTH, top)]})
    assert total(found([(cell, 0, 0, False)])) == 0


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
    assert result["hvtp.2"] == [(0.0, 2.72, 0.0)]
    assert total(result) == 1


def test_lvtn_corner_touch_across_vgnd(tmp_path, fill):
    cell = own_cell(tmp_path, lvtn=[(0, 0, WIDTH, 0.6)])
    named = dict(implants.placements([cell], [fill], fill))
    result = found(named["corner_vgnd_right lull_test:N lull_test:FS with " + FILL])
    assert result["lvtn.2"] == [(3.22, 0.0, 0.0)]
    assert total(result) == 1


# THINNING

def same(first, second):
    drawings = {}
    return (implants.signature(first[1], implants.SYMMETRIES, drawings)
            == implants.signature(second[1], implants.SYMMETRIES, drawings))


def test_mirror_images_are_merged(tmp_path, kit_gds):
    cell = own_cell(tmp_path)
    inv = implants.load_kit(kit_gds, [KIT_INV])[0]
    pair = [("beside a", [(cell, 0, 0, False), (inv, cell.width, 0, False)]),
            ("beside b", [(inv, 0, 0, True), (cell, inv.width, 0, True)])]
    assert same(*pair)

    # a third placement shows both cells flipped, so the second is not needed for that
    third = ("beside c", [(cell, 0, 0, True), (inv, cell.width, 0, True)])
    assert implants.thin(pair + [third]) == [pair[0], third]
    assert implants.thin([third] + pair[::-1]) == [third, pair[0]]


def test_half_turn_across_vpwr_is_merged(tmp_path, fill):
    # corner_vpwr_left with A below and B above is corner_vpwr_right with B
    # below and A above, turned upside down
    first = own_cell(tmp_path, name="first")
    second = own_cell(tmp_path, name="second", lvtn=[(0.4, 0, 2.0, 0.6)])
    named = dict(implants.placements([first, second], [fill], fill))
    left = f"corner_vpwr_left first:N second:FS with {FILL}"
    right = f"corner_vpwr_right second:N first:FS with {FILL}"
    assert same((left, named[left]), (right, named[right]))
    assert not same((left, named[left]), (left, named[f"corner_vpwr_left second:N first:FS with {FILL}"]))


def test_symmetric_kit_cell_is_merged_in_both_flips(tmp_path, kit_gds, fill):
    cell = own_cell(tmp_path)
    pair = [("beside fill N", [(fill, 0, 0, False), (cell, fill.width, 0, False)]),
            ("beside fill FN", [(fill, 0, 0, True), (cell, fill.width, 0, False)])]
    assert same(*pair)
    inv = implants.load_kit(kit_gds, [KIT_INV])[0]
    assert not same(*[(name, [(inv, 0, 0, flip), (cell, inv.width, 0, False)]) for name, flip in (("N", False), ("FN", True))])


def test_placements_differing_far_from_the_junction_are_kept(tmp_path, fill):
    # the extra lvtn lies 2.5 um from the junction with fill on the left; a
    # selection of whole polygons in the deck could still tell the two apart
    near = own_cell(tmp_path, name="near")
    far = own_cell(tmp_path, name="far", lvtn=BASE["lvtn"] + [(2.5, 0, 3.0, 0.6)])
    pair = [("beside near", [(fill, 0, 0, False), (near, fill.width, 0, False)]),
            ("beside far", [(fill, 0, 0, False), (far, fill.width, 0, False)])]
    assert implants.thin(pair) == pair


def test_placements_differing_at_the_junction_are_kept(tmp_path, fill):
    plain = own_cell(tmp_path, name="plain")
    edged = own_cell(tmp_path, name="edged", nsdm=[(0, -0.19, WIDTH, 1.015), (-0.1, 0.2, 0, 0.8)])
    pair = [("beside plain", [(fill, 0, 0, False), (plain, fill.width, 0, False)]),
            ("beside edged", [(fill, 0, 0, False), (edged, fill.width, 0, False)])]
    assert implants.thin(pair) == pair


def test_shifted_copy_is_merged(tmp_path, fill):
    cell = own_cell(tmp_path)
    pair = [("near", [(fill, 0, 0, False), (cell, fill.width, 0, False)]),
            ("far", [(fill, 2 * implants.SITE, 0, False), (cell, 3 * implants.SITE, 0, False)])]
    assert [name for name, _ in implants.thin(pair)] == ["far"]


def test_choice_is_the_same_in_any_order(tmp_path, kit_gds, fill):
    cells = [own_cell(tmp_path, name="first"), own_cell(tmp_path, name="second", lvtn=[(0.4, 0, 2.0, 0.6)])]
    named = implants.placements(cells, implants.load_kit(kit_gds, [KIT_INV, FILL]), fill)
    kept = {name for name, _ in implants.thin(named)}
    assert len(kept) < len(named)
    shuffled = list(named)
    random.Random(7).shuffle(shuffled)
    for order in (named[::-1], shuffled):
        thinned = implants.thin(order)
        assert {name for name, _ in thinned} == kept
        assert [name for name, _ in thinned] == [name for name, _ in order if name in kept]


def test_every_cell_in_every_orientation_is_kept(tmp_path, kit_gds, fill):
    cell = own_cell(tmp_path)
    named = implants.placements([cell], implants.load_kit(kit_gds, NEIGHBOURS), fill)

    def shown(placements):
        return {implants.label(cell, row, flip) for _, instances in placements for cell, _, row, flip in instances}
    assert shown(implants.thin(named)) == shown(named)
    assert {"lull_test:N", "lull_test:FN", "lull_test:FS", "lull_test:S"} <= shown(named)


def test_non_manhattan_cell_is_only_shifted(tmp_path, kit_gds):
    # the deck sorts a 45 degree edge and its mirror image apart
    path = write_cell(tmp_path / "slant.gds", "slant", BASE)
    layout = db.Layout()
    layout.read(path)
    layout.top_cell().shapes(layout.layer(*LAYERS["poly"])).insert(
        db.Polygon([db.Point(2500, 1600), db.Point(2800, 1600), db.Point(2800, 1900)]))
    layout.write(path)
    cell = implants.load_own(path)
    assert not cell.manhattan
    inv = implants.load_kit(kit_gds, [KIT_INV])[0]
    pair = [("beside a", [(cell, 0, 0, False), (inv, cell.width, 0, False)]),
            ("beside b", [(inv, 0, 0, True), (cell, inv.width, 0, True)])]
    assert implants.thin(pair) == pair


def test_compared_layers():
    # li pins are read by the deck's li wildcard, met1 only with capm or vpp
    assert implants.compared((67, 16)) and implants.compared((81, 4)) and implants.compared((64, 20))
    assert not implants.compared((67, 5)) and not implants.compared((68, 20)) and not implants.compared((64, 16))
    assert implants.compared((68, 20), metals=True)


def test_thinned_set_finds_what_the_full_set_finds(tmp_path, kit_gds, fill):
    # Planted: no hvtp in the cell, so kit hvtp touches at a corner only where
    # two of our cells meet corner to corner across VPWR, and lvtn at the left
    # edge, which meets kit cells only on that side.
    plain = own_cell(tmp_path, name="plain", hvtp=[(0, 2.42, WIDTH, 2.72)])
    planted = own_cell(tmp_path, name="planted", lvtn=BASE["lvtn"] + [(0, 1.6, 0.3, 2.4)])
    named = implants.placements([plain, planted], implants.load_kit(kit_gds, [KIT_INV, FILL]), fill)
    thinned = implants.thin(named)
    assert len(thinned) < len(named)

    results = {name: found(instances) for name, instances in named}
    counts = {name: {rule: len(violations) for rule, violations in result.items()} for name, result in results.items()}
    flagged = {name for name, result in results.items() if result["hvtp.2"]}
    assert flagged and all(name.startswith("corner_vpwr") and "planted" in name for name in flagged)
    assert {name for name, _ in thinned} & flagged

    # every placement shows the same counts as the one kept for it
    drawings = {}
    kept = {implants.signature(instances, implants.SYMMETRIES, drawings): name for name, instances in thinned}
    for name, instances in named:
        assert counts[name] == counts[kept[implants.signature(instances, implants.SYMMETRIES, drawings)]], name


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
    both_sides = own_cell(tmp_path, name="both", lvtn=[(-0.1, 0, WIDTH + 0.1, 1.3)])
    one_side = own_cell(tmp_path, name="one", lvtn=[(-0.1, 0, WIDTH, 1.3)],
                        hvtp=[(0, 2.395, WIDTH, 2.72)])
    first = ("first", found([(fill, 0, 0, False), (both_sides, 460, 0, False), (fill, 3680, 0, False)]))
    second = ("second", found([(fill, 0, 0, False), (one_side, 460, 0, False)]))
    assert (len(first[1]["lvtn.9"]), len(first[1]["hvtp.4"])) == (2, 0)
    assert (len(second[1]["lvtn.9"]), len(second[1]["hvtp.4"])) == (1, 1)
    for results in ([first, second], [second, first]):
        figures = dict(implants.figures(results))
        assert figures["implant_placements"] == 2
        assert figures["implant_lvtn_9"] == 3
        assert figures["implant_hvtp_4"] == 1
        assert figures["implant_violations"] == 4
        assert "implant_deck_markers" not in figures
        figures = dict(implants.figures(results, 5))
        assert figures["implant_deck_markers"] == 5
        assert figures["implant_violations"] == 9


def test_hand_checked_lvtn_3b(tmp_path, kit_gds, capsys):
    # gate edge at x 1.65 and lvtn edge at 1.88 over the drain, 0.23 apart; the
    # marker sits halfway, at 1.765 + 1.38 for the inv_1 on the left, and at
    # 3.22 - 1.765 in the mirror image that is checked for that placement
    path = write_cell(tmp_path / "hand.gds", "hand", dict(BASE, lvtn=BASE["lvtn"] + [(1.88, 1.6, 2.8, 2.4)]))
    inv = implants.load_kit(kit_gds, [KIT_INV])[0]
    cell = implants.load_own(path)
    result = found([(inv, 0, 0, False), (cell, inv.width, 0, False)])
    assert result["lvtn.3b"] == [(3.145, 2.0, 0.23)]

    assert implants.main([path, "--kit", kit_gds, "--kit-cells", KIT_INV, "--own-only"]) == 0
    text = capsys.readouterr().out
    line = (f"lvtn.3b in beside hand:FN {KIT_INV}:FN at (1.455, 2.000) um: 0.230 um, rule 0.235 um, "
            "lvtn over the source or drain of a pfet")
    assert "  " + line in text.splitlines()
    assert "kit deck: not run (--own-only)" in text
    assert figures_of(text)["implant_lvtn_3b"] > 0

    assert implants.main([path, "--kit", kit_gds, "--kit-cells", KIT_INV, "--own-only", "--strict"]) == 1
    assert "implant rule violations" in capsys.readouterr().out


def test_kit_cells_alone_are_clean(kit_gds, capsys):
    assert implants.main(["--kit", kit_gds, "--kit-own", KIT_INV, "--own-only", "--strict", "--every"]) == 0
    text = capsys.readouterr().out
    lines = text.splitlines()
    assert f"beside {KIT_INV}:N sky130_fd_sc_hd__nand2_1:N: 0 violations" in lines
    assert any(line.startswith("corner_vpwr_left ") for line in lines)
    assert any(line.startswith("corner_vgnd_right ") for line in lines)
    figures = figures_of(text)
    # 5 other neighbours x 2 orders x 4 flips + 4 with itself, corners
    # 2 rails x 2 sides x 6 cells x 6 quadrant cells x 4 flips, stacked
    # 2 rails x 6 cells x 4 offsets x 4 flips
    assert figures["implant_placements_unthinned"] == 44 + 576 + 192
    cells = implants.load_kit(kit_gds, NEIGHBOURS)
    fill = implants.load_kit(kit_gds, [FILL])[0]
    assert figures["implant_placements"] == len(implants.thin(implants.placements(cells[:1], cells, fill))) < 812
    assert figures["implant_violations"] == 0
    assert all(figures[implants.figure_name(rule)] == 0 for rule in implants.RULES)


# PLACEMENT GDS

def test_placements_are_kept_apart_in_the_gds(tmp_path, fill):
    cell = own_cell(tmp_path)
    named = implants.placements([cell], [fill], fill)
    path = tmp_path / "placements.gds"
    offsets = implants.write_gds(named, path)
    assert len(offsets) == len(named) == 108
    boxes = [box for box, _ in offsets]
    for index, box in enumerate(boxes):
        grown = box.enlarged(implants.GAP - 1, implants.GAP - 1)
        assert not any(grown.overlaps(other) for other in boxes[index + 1:])

    layout = db.Layout()
    layout.read(str(path))
    assert layout.top_cell().name == TOP
    instances = sum(len(instances) for _, instances in named)
    assert layout.top_cell().child_instances() == instances


# KIT DECK
# Small decks of our own stand in for the kit's here: they take the same
# variables and write the same kind of report.

def run_with_deck(tmp_path, kit_gds, deck, capsys):
    # an hvtp band along VPWR keeps the own rules clean in the corners
    path = write_cell(tmp_path / "lull_test.gds", "lull_test", dict(BASE, hvtp=[(0, 2.42, WIDTH, 2.72)]))
    status = implants.main([path, "--kit", kit_gds, "--kit-cells", FILL, "--strict",
                            "--deck", str(CASES / deck), "--workdir", str(tmp_path / "work")])
    return status, capsys.readouterr()


def test_deck_without_markers_passes(tmp_path, kit_gds, capsys):
    status, captured = run_with_deck(tmp_path, kit_gds, "clean.drc", capsys)
    assert status == 0
    assert "40 placements checked, one of each set of the 108 that are the same layout" in captured.out
    assert figures_of(captured.out)["implant_deck_markers"] == 0
    assert figures_of(captured.out)["implant_violations"] == 0


def test_deck_markers_fail_and_are_named(tmp_path, kit_gds, capsys):
    # the cell's lvtn box (1.2, 0, 2.0, 0.6) is centred at x 1.6, and at
    # 3.22 - 1.6 in the mirror image that is checked for beside fill_1:N
    # lull_test:N; the kit's fill and our hvtp band draw no lvtn
    status, captured = run_with_deck(tmp_path, kit_gds, "lvtn_marked.drc", capsys)
    assert status == 1
    lines = captured.out.splitlines()
    assert f"  lvtn.1 in beside lull_test:FN {FILL}:FN at (1.620, 0.300) um" in lines
    figures = figures_of(captured.out)
    assert figures["implant_deck_markers"] > 0
    assert figures["implant_violations"] == figures["implant_deck_markers"]
    assert f"FAIL: {figures['implant_violations']} implant rule violations" in lines


@pytest.mark.parametrize("deck, message", [
    ("crash.drc", "klayout failed on"),
    ("absent.drc", "no such deck"),
])
def test_deck_that_cannot_run_fails(tmp_path, kit_gds, capsys, deck, message):
    status, captured = run_with_deck(tmp_path, kit_gds, deck, capsys)
    assert status == 1
    assert message in captured.err
    assert "implant_violations" not in captured.out


def test_deck_without_a_report_fails_over_a_stale_one(tmp_path, kit_gds, capsys):
    work = tmp_path / "work"
    work.mkdir()
    write_report(work / "deck.lyrdb", [])
    status, captured = run_with_deck(tmp_path, kit_gds, "no_report.drc", capsys)
    assert status == 1
    assert "no deck report" in captured.err
    assert "implant_violations" not in captured.out


def write_report(path, items, top=TOP, rules=DECK_RULES):
    database = rdb.ReportDatabase("test report")
    database.top_cell_name = top
    categories = {rule: database.create_category(rule) for rule in rules}
    cells = {}
    for rule, cell, box in items:
        if cell not in cells:
            cells[cell] = database.create_cell(cell)
        item = database.create_item(cells[cell].rdb_id(), categories[rule].rdb_id())
        item.add_value(db.DBox(*box))
    database.save(str(path))
    return str(path)


def test_report_markers_are_read(tmp_path):
    path = write_report(tmp_path / "deck.lyrdb", [("hvtp.1", TOP, (9.5, 2.5, 10.5, 3.0)),
                                                   ("lvtn.9", "lull_test", (1.0, 1.0, 1.2, 1.1))])
    assert implants.read_report(path) == [("hvtp.1", TOP, db.DBox(9.5, 2.5, 10.5, 3.0)),
                                          ("lvtn.9", "lull_test", db.DBox(1.0, 1.0, 1.2, 1.1))]


def test_report_markers_are_located(tmp_path, fill):
    cell = own_cell(tmp_path)
    named = implants.placements([cell], [fill], fill)
    offsets = implants.write_gds(named, tmp_path / "placements.gds")
    box, offset = offsets[1]
    corner = db.DPoint(offset.x / 1000 + 0.1, offset.y / 1000 + 0.2)
    lines = implants.locate([("hvtp.1", TOP, db.DBox(corner, corner + db.DVector(0.2, 0.2))),
                             ("licon.4", "lull_test", db.DBox(1.0, 1.0, 1.2, 1.2)),
                             ("hvtp.2", TOP, db.DBox(-100, -100, -99, -99))], named, offsets)
    assert lines == [
        f"  hvtp.1 in {named[1][0]} at (0.200, 0.300) um",
        "  hvtp.2 outside every placement, at (-99.500, -99.500) um",
        "  licon.4 in cell lull_test at (1.100, 1.100) um, in every placement of it",
    ]


def test_missing_report(tmp_path):
    with pytest.raises(ImplantError, match="no deck report"):
        implants.read_report(str(tmp_path / "deck.lyrdb"))


def test_garbled_report():
    with pytest.raises(ImplantError, match="cannot read the deck report"):
        implants.read_report(str(CASES / "garbled.lyrdb"))


def test_report_on_another_cell(tmp_path):
    path = write_report(tmp_path / "deck.lyrdb", [], top="other")
    with pytest.raises(ImplantError, match="report is on cell other"):
        implants.read_report(path)


def test_report_without_a_front_end_rule(tmp_path):
    path = write_report(tmp_path / "deck.lyrdb", [], rules=[rule for rule in DECK_RULES if rule != "lvtn.9"])
    with pytest.raises(ImplantError, match="no lvtn.9 in the deck report"):
        implants.read_report(path)


# THE KIT'S DECK ON THE RULES' CASES
# Each case just past a rule goes through the copy of the kit's deck that make
# builds, in one run. The deck must report every case left to it and pass
# over every case that the own rules keep, so a new kit deck that changes
# either shows here.

NFET = {"diff": BASE["diff"][:1], "poly": BASE["poly"][:1]}
WIDTH_RULES = {"hvtp": "hvtp.1", "lvtn": "lvtn.1", "nsdm": "nsdm.1", "psdm": "psdm.1"}
SPACE_RULES = {"hvtp": "hvtp.2", "lvtn": "lvtn.2", "nsdm": "n/psdm.1", "psdm": "n/psdm.1"}

# (case, changes to BASE, placed right of fill_1, rules reported, rules not reported)
DECK_CASES = [
    ("lvtn.9 at 0.375", {"lvtn": [(0, 0, WIDTH, 0.875)]}, True, {"lvtn.9"}, set()),
    ("lvtn.9 touching", {"lvtn": [(0, 0, WIDTH, 1.25)]}, True, {"lvtn.9"}, set()),
    ("hvtp.4 at 0.175", {"diff": NFET["diff"] + [(0.05, 1.6, 1.0, 2.4)],
                         "poly": NFET["poly"] + [(0.175, 1.5, 0.325, 2.5)]}, True, {"hvtp.4"}, set()),
    ("hvtp.4 touching", {"hvtp": [(1.65, 1.5, WIDTH, 2.72)]}, False, {"hvtp.4"}, set()),
    ("lvtn.3a at 0.175", {"lvtn": [(0.2, 0, 1.325, 0.6)]}, False, {"lvtn.3a"}, set()),
    ("lvtn.3a touching", {"lvtn": [(0.2, 0, 1.5, 0.6)]}, False, {"lvtn.3a"}, set()),
    ("lvtn.3b beyond the diffusion", {"lvtn": BASE["lvtn"] + [(1.85, 1.6, 2.8, 2.4)],
                                      "diff": NFET["diff"] + [(1.0, 1.6, 1.8, 2.4)]}, False, {"lvtn.3b"}, set()),
    ("lvtn.9 overlap", {"lvtn": [(0, 0, WIDTH, 1.3)], "hvtp": [(0, 1.2, WIDTH, 2.72)]}, False,
     set(), {"lvtn.9"}),
    ("hvtp.4 gate partly under", {"hvtp": [(0, 2.395, WIDTH, 2.72)]}, False, set(), {"hvtp.3", "hvtp.4"}),
    ("lvtn.3a gate partly under", {"lvtn": [(0.2, -0.1, 1.505, 0.7)]}, False, set(), {"lvtn.3a", "lvtn.4b"}),
    ("lvtn.3b over the drain", {"lvtn": BASE["lvtn"] + [(1.88, 1.6, 2.8, 2.4)]}, False,
     set(), {"lvtn.3a", "lvtn.3b"}),
]
for layer, (bottom, top) in sorted(BANDS.items()):
    DECK_CASES += [
        (f"{layer} width 0.375", {layer: [(0, bottom, 0.375, top), (1.375, bottom, WIDTH, top)]}, False,
         {WIDTH_RULES[layer]}, set()),
        (f"{layer} space 0.375", {layer: [(0, bottom, 1.0, top), (1.375, bottom, WIDTH, top)]}, False,
         {SPACE_RULES[layer]}, set()),
        (f"{layer} notch 0.375", {layer: [(0, bottom, 1.0, top), (1.375, bottom, WIDTH, top),
                                          (0, top - 0.4, WIDTH, top)]}, False, set(), {SPACE_RULES[layer]}),
    ]


@pytest.fixture(scope="module")
def feol_deck():
    made = subprocess.run(["make", "-s", FEOL_DECK], cwd=REPO, capture_output=True, text=True)
    if made.returncode:
        pytest.fail(f"make {FEOL_DECK} failed:\n{made.stdout}{made.stderr}")
    return str(REPO / FEOL_DECK)


def test_kit_deck_on_the_rules_cases(tmp_path, fill, feol_deck):
    named, labels = [], {}
    for label, changes, beside_fill, _, _ in DECK_CASES:
        name = "case_" + re.sub(r"\W+", "_", label)
        cell = own_cell(tmp_path, name=name, **changes)
        named.append((label, [(fill, 0, 0, False), (cell, 460, 0, False)] if beside_fill
                      else [(cell, 0, 0, False)]))
        labels[name] = label

    # the corner touches that both sides report, the own rules as notches
    corners = {"hvtp corner across VPWR": ("corner_vpwr_left", {}, "hvtp.1"),
               "lvtn corner across VGND": ("corner_vgnd_right", {"lvtn": [(0, 0, WIDTH, 0.6)]}, "lvtn.1")}
    expected = {label: (present, absent) for label, _, _, present, absent in DECK_CASES}
    for label, (placement, changes, rule) in corners.items():
        name = "case_" + label.split()[0]
        cell = own_cell(tmp_path, name=name, **changes)
        tag = f"{placement} {name}:N {name}:FS with {FILL}"
        named.append((label, dict(implants.placements([cell], [fill], fill))[tag]))
        expected[label] = ({rule}, set())

    gds = tmp_path / "cases.gds"
    offsets = implants.write_gds(named, gds)
    reported = {label: set() for label, _ in named}
    for rule, cell, box in implants.read_report(implants.run_deck(feol_deck, gds, str(tmp_path))):
        label = implants.placement_of(box, named, offsets)[0] if cell == TOP else labels.get(cell)
        if label:
            reported[label].add(rule)

    wrong = [(label, sorted(present - reported[label]), sorted(absent & reported[label]))
             for label, (present, absent) in expected.items()
             if present - reported[label] or absent & reported[label]]
    assert wrong == []


def deck_layers(text):
    """The deck's input layers by name, as (layer, datatype)."""
    wildcards = dict(re.findall(r'^(\w+_wildcard) = "(\d+)/', text, re.M))
    layers = {}
    for name, source in re.findall(r"^(\w+) = (?:input|polygons)\(([^)]*)\)", text, re.M):
        if source in wildcards:
            layers[name] = (int(wildcards[source]), 20)
        elif re.fullmatch(r"\d+, \d+", source):
            layers[name] = tuple(int(number) for number in source.split(", "))
    return layers


def front_end_of(path):
    text = open(path).read().replace("&amp;", "&")
    return deck_layers(text), "\n".join(re.findall(r"^if FEOL\n(.*?)^end #FEOL", text, re.M | re.S))


def test_compared_layers_cover_the_deck(feol_deck):
    layers, front_end = front_end_of(feol_deck)
    assert "hvtp.width" in front_end and len(layers) > 40

    used = {name for name in layers if re.search(rf"\b{name}\b", front_end)}
    assert not [name for name in used if not implants.compared(layers[name])
                and layers[name][0] not in range(68, 73) and layers[name] not in implants.METAL_GATES]
    metals = [name for name in used if layers[name][0] in range(68, 73)]
    assert "m1" in metals
    for line in front_end.splitlines():
        if any(re.search(rf"\b{name}\b", line) for name in metals) and not line.lstrip().startswith("#"):
            assert re.search(r"\b(capm|vpp)\b", line), line
    assert {layers["vpp"], layers["capm"], layers["cap2m"]} == implants.METAL_GATES


def test_kit_deck_on_the_full_and_the_thinned_set(tmp_path, fill, feol_deck):
    # the hvtp corner touch across VPWR of test_hvtp_corner_touch_across_vpwr
    cell = own_cell(tmp_path)
    every = implants.placements([cell], [fill], fill)
    thinned = implants.thin(every)
    assert len(thinned) < len(every)
    reported = {}
    for label, named in (("full", every), ("thinned", thinned)):
        work = tmp_path / label
        work.mkdir()
        offsets = implants.write_gds(named, work / "placements.gds")
        markers = implants.read_report(implants.run_deck(feol_deck, work / "placements.gds", str(work)))
        reported[label] = {(rule, implants.placement_of(box, named, offsets)[0].split()[0])
                           for rule, cell_name, box in markers}
    assert ("hvtp.1", "corner_vpwr_left") in reported["full"] or ("hvtp.1", "corner_vpwr_right") in reported["full"]
    assert {rule for rule, _ in reported["full"]} == {rule for rule, _ in reported["thinned"]}
    for label in reported:
        shapes = {shape for rule, shape in reported[label] if rule == "hvtp.1"}
        assert shapes and shapes <= {"corner_vpwr_left", "corner_vpwr_right"}, label


# INPUTS THAT MUST FAIL

def expect_error(argv, capsys, message):
    assert implants.main(argv) == 1
    captured = capsys.readouterr()
    assert message in captured.err
    assert "implant_violations" not in captured.out


def test_missing_gds(tmp_path, kit_gds, capsys):
    expect_error([str(tmp_path / "absent.gds"), "--kit", kit_gds, "--own-only"], capsys, "no such GDS file")


def test_garbled_gds(tmp_path, kit_gds, capsys):
    path = tmp_path / "garbled.gds"
    path.write_text("this is not a stream file\n")
    expect_error([str(path), "--kit", kit_gds, "--own-only"], capsys, "cannot read GDS")


def test_garbled_gds_among_good_ones(tmp_path, kit_gds, capsys):
    good = write_cell(tmp_path / "good.gds", "good", BASE)
    path = tmp_path / "garbled.gds"
    path.write_bytes(Path(good).read_bytes()[:200])
    expect_error([good, str(path), "--kit", kit_gds, "--deck", str(CASES / "clean.drc"),
                  "--workdir", str(tmp_path / "work")], capsys, "cannot read GDS")


def test_two_top_cells(tmp_path, kit_gds, capsys):
    layout = db.Layout()
    for name in ("first", "second"):
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(235, 4)).insert(db.Box(0, 0, 3220, 2720))
    path = tmp_path / "two.gds"
    layout.write(str(path))
    expect_error([str(path), "--kit", kit_gds, "--own-only"], capsys,
                 "expected one top cell, found 2 (first, second)")


def test_kit_cell_not_found(tmp_path, kit_gds, capsys):
    path = write_cell(tmp_path / "cell.gds", "cell", BASE)
    expect_error([path, "--kit", kit_gds, "--own-only", "--kit-cells", "nokit__inv_1"], capsys,
                 "kit cell nokit__inv_1 is not in the GDS")


def test_missing_kit_gds(tmp_path, capsys):
    path = write_cell(tmp_path / "cell.gds", "cell", BASE)
    expect_error([path, "--kit", str(tmp_path / "nokit.gds"), "--own-only"], capsys, "no such GDS file")


def test_missing_lvtn(tmp_path, kit_gds, capsys):
    shapes = {layer: boxes for layer, boxes in BASE.items() if layer != "lvtn"}
    path = write_cell(tmp_path / "cell.gds", "cell", shapes)
    expect_error([path, "--kit", kit_gds, "--own-only"], capsys, "cell cell has no lvtn (125/44)")


def test_off_grid_outline(tmp_path, kit_gds, capsys):
    path = write_cell(tmp_path / "cell.gds", "cell", BASE, width=3.0)
    expect_error([path, "--kit", kit_gds, "--own-only"], capsys, "is not on the 0.46 x 2.72 um site")


def test_no_cells(kit_gds, capsys):
    expect_error(["--kit", kit_gds, "--own-only"], capsys, "no cells to check")


def test_no_deck(tmp_path, kit_gds, capsys):
    path = write_cell(tmp_path / "cell.gds", "cell", BASE)
    expect_error([path, "--kit", kit_gds], capsys, "no --deck given")


def test_default_neighbours_are_in_the_kit(kit_gds):
    assert [cell.name for cell in implants.load_kit(kit_gds, NEIGHBOURS)] == NEIGHBOURS


# STRIPS
# A cell drawn like ours: bands of the implants and the nwell along the edges,
# lvtn 0.19 um from VGND, diffusion, gates, contacts and npc well inside, and
# the li1 rails (um).

def template(width):
    return {
        "nwell": [(-0.19, 1.34, width + 0.19, 2.91)],
        "nsdm": [(0, -0.19, width, 1.015)],
        "psdm": [(0, 1.615, width, 2.91)],
        "hvtp": [(0, 2.34, width, 2.72)],
        "lvtn": [(0.48, 0.19, width - 0.48, 1.18)],
        "diff": [(0.6, 0.37, width - 0.6, 1.0), (0.6, 1.6, width - 0.6, 2.16)],
        "poly": [(1.5, 0.24, 1.65, 2.29)],
        "licon": [(0.7, 0.5, 0.87, 0.67)],
        "npc": [(1.2, 1.1, 2.0, 1.5)],
        "li1": [(0, -0.085, width, 0.085), (0, 2.635, width, 2.805)],
    }


def template_cell(tmp_path, name="lull_ref", sites=7, extra=(), **changes):
    """A template cell with whole layers replaced by changes and (layer, gds layer, box) shapes added."""
    width = round(sites * 0.46, 3)
    shapes = dict(template(width), **changes)
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(235, 4)).insert(db.DBox(0, 0, width, 2.72))
    for layer, boxes in shapes.items():
        index = layout.layer(*kit.GDS_LAYERS[layer])
        for box in boxes:
            cell.shapes(index).insert(db.DBox(*box))
    for spec, box in extra:
        cell.shapes(layout.layer(*spec)).insert(db.DBox(*box))
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return implants.load_own(str(path))


def holds(reference, cell):
    """Whether the cell holds the reference's strips, and its problems."""
    holding, problems = implants.hold([reference, cell], reference)
    assert reference.name in holding
    return cell.name in holding, problems[cell.name]


def test_template_cell_holds_its_strips(tmp_path):
    reference = template_cell(tmp_path)
    strips = implants.Strips(reference)
    assert strips.reference_problems() == [] and strips.own_problems() == []
    assert holds(reference, template_cell(tmp_path, name="other")) == (True, [])


# (layer, shape near the bottom edge or, for nsdm, the top edge, as a function
# of its distance from that edge) for the case at the strip depth and 5 nm inside
NEAR_EDGE = {
    "nwell": lambda d: {"extra": [((64, 20), (1.0, d, 2.0, 1.34))]},
    "hvtp": lambda d: {"extra": [((78, 44), (1.0, d, 2.0, d + 0.5))]},
    "lvtn": lambda d: {"lvtn": [(0.48, d, 2.74, 1.18)]},
    "nsdm": lambda d: {"extra": [((93, 44), (1.0, 2.22 - d, 2.0, 2.72 - d))]},
    "psdm": lambda d: {"extra": [((94, 20), (1.0, d, 2.0, d + 0.5))]},
    "diff": lambda d: {"diff": [(0.6, d, 2.62, 1.0), (0.6, 1.6, 2.62, 2.16)]},
    "poly": lambda d: {"poly": [(1.5, d, 1.65, 2.29)]},
    "licon": lambda d: {"licon": [(0.7, d, 0.87, d + 0.17)]},
    "npc": lambda d: {"npc": [(1.2, d, 2.0, d + 0.3)]},
}


@pytest.mark.parametrize("layer", sorted(NEAR_EDGE))
@pytest.mark.parametrize("inside, held", [(0.005, False), (0, True)])
def test_strip_depth(tmp_path, layer, inside, held):
    reference = template_cell(tmp_path)
    depth = implants.depth(layer) * 0.001 - inside
    cell = template_cell(tmp_path, name="near", **NEAR_EDGE[layer](round(depth, 3)))
    result, problems = holds(reference, cell)
    assert result == held, problems
    if not held:
        edge = "top" if layer == "nsdm" else "bottom"
        assert problems[0].startswith(f"{edge} edge, {layer} differs from lull_ref at ")


@pytest.mark.parametrize("inside, held", [(0.005, False), (0, True)])
def test_gate_strip_depth(tmp_path, inside, held):
    # a gate in its strip needs diffusion in the diffusion's strip, so the gate
    # layer is set directly
    reference = implants.Strips(template_cell(tmp_path))
    cell = implants.Strips(template_cell(tmp_path, name="near"))
    depth = implants.depth("gate") - round(inside / 0.001)
    cell.layers["gate"] = cell.layers["gate"] + db.Region(db.Box(1500, depth, 1650, 370))
    problems = cell.differences(reference)
    assert (problems == []) == held, problems
    if not held:
        assert problems == ["bottom edge, gate differs from lull_ref at (1.575, 0.087) um"]


@pytest.mark.parametrize("outside, held", [(0.005, False), (0, True)])
def test_li_is_compared_outside_the_outline(tmp_path, outside, held):
    reference = template_cell(tmp_path)
    cell = template_cell(tmp_path, name="pad", extra=[((67, 20), (-outside, 1.0, 0.3, 1.2))])
    result, problems = holds(reference, cell)
    assert result == held, problems
    if not held:
        assert problems == ["left edge, li differs from lull_ref at (-0.003, 1.100) um"]


@pytest.mark.parametrize("overhang, problem", [
    (0.195, "nwell lies more than 0.19 um outside the outline at (3.412, 2.125) um"),
    (0.185, "right edge, nwell differs from lull_ref at (3.407, 2.125) um"),
])
def test_margin(tmp_path, overhang, problem):
    reference = template_cell(tmp_path)
    cell = template_cell(tmp_path, name="wide", nwell=[(-0.19, 1.34, 3.22 + overhang, 2.91)])
    assert holds(reference, cell) == (False, [problem])


def test_band_that_stops_inside_the_strip(tmp_path):
    # nsdm starts 5 nm right of the left edge: as the reference, every cell falls
    # back; against a good reference, the cell alone
    short = {"nsdm": [(0.005, -0.19, 3.22, 1.015)]}
    good = template_cell(tmp_path)
    bad = template_cell(tmp_path, name="short", **short)
    holding, problems = implants.hold([bad, good], bad)
    assert holding == set()
    assert problems["short"] == ["bottom edge, nsdm is not uniform along the edge at (0.002, 0.000) um",
                                 "left edge, nsdm does not cross the strip at (0.097, 0.412) um",
                                 "bottom edge, nsdm does not cross the strip at (1.612, 0.095) um"]
    assert problems["lull_ref"] == ["the reference short does not hold its strips"]
    assert holds(good, bad) == (False, ["left edge, nsdm differs from lull_ref at (0.002, 0.412) um",
                                        "bottom edge, nsdm differs from lull_ref at (0.002, 0.000) um"])


def test_rail_strip_must_be_uniform_in_the_reference(tmp_path):
    bad = template_cell(tmp_path, name="notched", psdm=[(0, 1.615, 1.0, 2.91), (1.5, 1.615, 3.22, 2.91),
                                                       (0, 1.615, 3.22, 2.5)])
    problems = implants.Strips(bad).reference_problems()
    assert problems == ["top edge, psdm is not uniform along the edge at (1.250, 2.720) um",
                        "top edge, psdm does not cross the strip at (0.500, 2.625) um"]


def test_cell_of_another_width(tmp_path, fill):
    reference = template_cell(tmp_path)
    wide = template_cell(tmp_path, name="wide", sites=9)
    assert holds(reference, wide) == (True, [])
    assert holds(wide, reference) == (True, [])

    # stacked on the reference at every site where the two overlap
    named = dict(implants.placements([reference, wide], [fill], fill, reference, {"lull_ref", "wide"}))
    offsets = {int(name.split()[0].split("_")[2]) for name in named
               if name.startswith("stacked_vgnd_") and " wide:N lull_ref:FS" in name}
    assert offsets == set(range(-6, 9))
    assert not [name for name in named if name.count("wide:") == 2]


def test_strips_joined_otherwise(tmp_path):
    # lvtn from edge to edge, or in two parts 0.4 um apart, the same in every strip
    whole = template_cell(tmp_path, name="whole", lvtn=[(0, 0.3, 3.22, 0.8)])
    split = template_cell(tmp_path, name="split", lvtn=[(0, 0.3, 1.4, 0.8), (1.8, 0.3, 3.22, 0.8)])
    assert holds(whole, split) == (False, ["lvtn strips are joined inside the cell otherwise than in whole"])
    assert holds(split, whole) == (False, ["lvtn strips are joined inside the cell otherwise than in split"])


@pytest.mark.parametrize("width, held", [(0.52, False), (0.53, True)])
def test_band_polygon_under_the_minimum_area(tmp_path, width, held):
    # lvtn.13 selects areas under 0.265 um2; 0.53 x 0.5 um is exactly that
    split = [(0, 0.3, 1.4, 0.8), (1.8, 0.3, 3.22, 0.8)]
    reference = template_cell(tmp_path, name="split", lvtn=split)
    small = template_cell(tmp_path, name="small", lvtn=[(0, 0.3, width, 0.8), (3.22 - width, 0.3, 3.22, 0.8)])
    result, problems = holds(reference, small)
    assert result == held, problems
    if not held:
        assert problems == ["lvtn at (0.260, 0.550) um reaches a strip with 0.2600 um2, under lvtn.13 0.265 um2",
                            "lvtn at (2.960, 0.550) um reaches a strip with 0.2600 um2, under lvtn.13 0.265 um2"]


def test_band_nwell_without_a_gate(tmp_path):
    reference = template_cell(tmp_path)
    bare = template_cell(tmp_path, name="bare", diff=[(0.6, 0.37, 2.62, 1.0)])
    result, problems = holds(reference, bare)
    assert (result, problems[0]) == (False, "nwell at (1.610, 2.125) um reaches a strip and holds no gate (lvtn.4b)")


def test_layer_the_strips_do_not_cover(tmp_path):
    reference = template_cell(tmp_path)
    tapped = template_cell(tmp_path, name="tapped", extra=[((65, 44), (1.0, 1.7, 1.2, 2.0))])
    assert holds(reference, tapped) == (False, ["draws 65/44, which the strip check does not cover"])


# THE STRIPS AGAINST THE DECK
# Every rule of the front-end group, by the way doc/layout.rst covers it for
# cells that hold their strips. A distance (um) is covered when every strip it
# names is at least half as deep; a gate reached through its diffusion is
# named as diffusion.
DISTANCES = {
    "nwell.1": (0.84, ("nwell",)), "nwell.2a": (1.27, ("nwell",)),
    "hvtp.1": (0.38, ("hvtp",)), "hvtp.2": (0.38, ("hvtp",)),
    "hvtp.3": (0.18, ("hvtp", "gate")), "hvtp.4": (0.18, ("hvtp", "gate")),
    "lvtn.1": (0.38, ("lvtn",)), "lvtn.2": (0.38, ("lvtn",)),
    "lvtn.3a": (0.18, ("lvtn", "gate")), "lvtn.3b": (0.235, ("lvtn", "diff")),
    "lvtn.4b": (0.18, ("lvtn", "gate", "nwell")), "lvtn.9": (0.38, ("lvtn", "hvtp")),
    "difftap.1": (0.15, ("diff",)), "difftap.3": (0.27, ("diff",)),
    "difftap.8": (0.18, ("nwell", "diff")), "difftap.9": (0.34, ("diff", "nwell")),
    "poly.1a": (0.15, ("poly",)), "poly.2": (0.21, ("poly",)), "poly.4": (0.075, ("poly", "diff")),
    "poly.7": (0.25, ("diff",)), "poly.8": (0.13, ("poly", "gate")),
    "npc.1": (0.27, ("npc",)), "npc.2": (0.27, ("npc",)), "npc.4": (0.09, ("npc", "gate")),
    "nsdm.1": (0.38, ("nsdm",)), "psdm.1": (0.38, ("psdm",)), "n/psdm.1": (0.38, ("nsdm", "psdm")),
    "n/psdm.5a": (0.125, ("nsdm", "psdm", "diff")), "n/psdm.7": (0.13, ("diff",)),
    "licon.2": (0.17, ("licon",)), "licon.5": (0.04, ("diff", "licon")), "licon.8": (0.05, ("poly", "licon")),
    "licon.11": (0.055, ("licon", "gate")), "licon.13": (0.09, ("licon", "npc")),
    "licon.14": (0.19, ("licon", "diff")), "licon.15": (0.1, ("npc", "licon")),
}
# edges that face each other across their own gate, each a gate width (at
# least difftap.1) deeper than the diffusion's strip
ACROSS_GATES = {"poly.1b": 0.35}
AREAS = {"hvtp.5": "hvtp", "lvtn.13": "lvtn", "n/psdm.10a": "nsdm", "n/psdm.10b": "psdm"}
GATE_IN_NWELL = {"lvtn.4b"}
CLEAR_POLYGONS = {"licon.7": "licon", "licon.8a": "licon", "licon.12": "diff", "licon.18": "npc"}
IN_PLACE = {"difftap.2", "poly.10", "poly.11", "n/psdm.8", "licon.1", "licon.4"}
# names built from layers that a holding cell cannot draw, or from cells named in the deck
UNDRAWN = {"varac": "tap", "photodiode": "dnwell", "in_cell4_licon": "cells named s8fs_"}


def front_end_rules(front_end):
    """The front-end group's outputs as {rule: [text before the output]}."""
    rules = {}
    for line in front_end.splitlines():
        found = re.search(r'^(.*)\.output\("([^"]+)"', line)
        if found and not line.lstrip().startswith("#"):
            rules.setdefault(found.group(2), []).append(found.group(1))
    return rules


def test_strip_depths_come_from_the_deck(feol_deck):
    _, front_end = front_end_of(feol_deck)
    rules = front_end_rules(front_end)
    for rule, (limit, _) in DISTANCES.items():
        assert any(re.search(rf"[(,]\s*{limit}\s*,", line) for line in rules[rule]), rule
    for limit, rule in (ACROSS_GATES["poly.1b"], "poly.1b"), (0.265, "hvtp.5"), (0.265, "lvtn.13"), \
            (0.265, "n/psdm.10a"), (0.265, "n/psdm.10b"):
        assert any(f"{limit}" in line for line in rules[rule]), rule

    # each strip is half the longest distance that names it, from the rule named for it
    for layer, (rule, limit) in implants.STRIPS.items():
        if rule is None:
            assert not [name for name, (_, strips) in DISTANCES.items() if layer in strips]
            continue
        assert round(DISTANCES[rule][0] * 1000) == limit and layer in DISTANCES[rule][1], layer
        longest = max(round(value * 1000) for value, strips in DISTANCES.values() if layer in strips)
        assert implants.depth(layer) == longest // 2, layer
    assert 2 * implants.depth("diff") + 2 * 150 >= round(ACROSS_GATES["poly.1b"] * 1000)
    for rule, layer in AREAS.items():
        assert implants.MIN_AREAS[layer] == (rule, 0.265)
    assert set(implants.STRIPS) == {layer for _, strips in DISTANCES.values() for layer in strips} | {"li"}
    assert set(CLEAR_POLYGONS.values()) <= set(implants.CLEAR)


def test_every_front_end_rule_is_covered(feol_deck):
    layers, front_end = front_end_of(feol_deck)
    rules = front_end_rules(front_end)
    known = set(DISTANCES) | set(ACROSS_GATES) | set(AREAS) | GATE_IN_NWELL | set(CLEAR_POLYGONS) | IN_PLACE
    # metal 1 and above are read only with capm or vpp (test_compared_layers_cover_the_deck)
    undrawn = {name for name, spec in layers.items()
               if not implants.covered(spec) and spec[0] not in range(68, 73)} | set(UNDRAWN)
    assert "tap" in undrawn and "areaid_sc" in undrawn and "diff" not in undrawn and "li" not in undrawn

    # every other rule reads a layer that a holding cell cannot draw, other than to subtract it
    for rule in sorted(set(rules) - known):
        for line in rules[rule]:
            kept = re.sub(r"\.not\((\w+)\)", "", line)
            assert undrawn & set(re.findall(r"\b\w+\b", kept)), f"{rule}: {line}"
    assert len(rules) > 150


# REFERENCE AND FALLBACK

def test_fallback_meets_every_own_cell(tmp_path, fill):
    reference = template_cell(tmp_path)
    held = template_cell(tmp_path, name="held", sites=8)
    low = template_cell(tmp_path, name="low", lvtn=[(0.48, 0.185, 2.74, 1.18)])
    own = [reference, held, low]
    holding, problems = implants.hold(own, reference)
    assert holding == {"lull_ref", "held"}
    assert problems["low"] == ["bottom edge, lvtn differs from lull_ref at (1.610, 0.187) um"]

    named = dict(implants.placements(own, [fill], fill, reference, holding))
    assert "beside held:N lull_ref:N" in named and "beside held:N low:N" in named
    assert "beside low:N low:N" in named and "beside held:N held:N" not in named
    assert f"corner_vgnd_left held:N lull_ref:FS with {FILL}" in named
    assert f"corner_vgnd_left low:N held:FS with {FILL}" in named
    assert f"corner_vgnd_left held:N held:FS with {FILL}" not in named

    def offsets(a, b):
        return {int(name.split()[0].split("_")[2]) for name in named
                if name.startswith("stacked_vgnd_") and name.endswith(f" {a}:N {b}:FS")}
    assert offsets("held", "lull_ref") == set(range(-6, 8))
    assert offsets("low", "held") == offsets("held", "low") == offsets("low", "low") == set(implants.OFFSETS)
    assert offsets("held", "held") == set()


def test_low_lvtn_shows_only_with_own_cells(tmp_path, fill):
    # lvtn 0.185 um from VGND and the reference's 0.19 um across VGND in the
    # flipped row are 0.375 um apart, which the deck's lvtn.2 reports; fill
    # draws no lvtn
    reference = template_cell(tmp_path)
    low = template_cell(tmp_path, name="low", lvtn=[(0.48, 0.185, 2.74, 1.18)])
    holding, _ = implants.hold([reference, low], reference)
    named = implants.placements([reference, low], [fill], fill, reference, holding)
    spaced = {name for name, instances in named
              if not implants.layers(instances)["lvtn"].isolated_check(380).is_empty()}
    assert spaced and all(name.startswith("stacked_vgnd_") and "low:" in name for name in spaced)
    assert any(name.endswith(" low:N low:FS") for name in spaced)
    assert not [name for name in spaced if "lull_ref" not in name and name.count("low:") == 1]


def fallback_report(tmp_path, kit_gds, capsys, order, *options):
    cells = {"lull_ref": template_cell(tmp_path), "low": template_cell(tmp_path, name="low",
                                                                       lvtn=[(0.48, 0.185, 2.74, 1.18)])}
    paths = [str(tmp_path / f"{name}.gds") for name in order]
    status = implants.main(paths + ["--kit", kit_gds, "--kit-cells", FILL, "--own-only", *options])
    return status, capsys.readouterr().out


def test_fallback_is_reported(tmp_path, kit_gds, capsys):
    status, text = fallback_report(tmp_path, kit_gds, capsys, ["lull_ref", "low"])
    assert status == 0
    lines = text.splitlines()
    assert "strips of lull_ref held by 1 of 2 cells" in lines
    assert "low falls back to every own cell: bottom edge, lvtn differs from lull_ref at (1.610, 0.187) um" in lines
    figures = figures_of(text)
    assert (figures["implant_cells"], figures["implant_fallback_cells"]) == (2, 1)


def test_reference_in_both_orders(tmp_path, kit_gds, capsys):
    # the first cell given is the reference unless one is named
    _, first = fallback_report(tmp_path, kit_gds, capsys, ["low", "lull_ref"])
    assert "strips of low held by 0 of 2 cells" in first.splitlines()
    assert figures_of(first)["implant_fallback_cells"] == 2
    _, named = fallback_report(tmp_path, kit_gds, capsys, ["low", "lull_ref"], "--reference", "lull_ref")
    assert "strips of lull_ref held by 1 of 2 cells" in named.splitlines()
    assert figures_of(named)["implant_fallback_cells"] == 1


def test_reference_not_given(tmp_path, kit_gds, capsys):
    path = write_cell(tmp_path / "cell.gds", "cell", BASE)
    expect_error([path, "--kit", kit_gds, "--own-only", "--reference", "nocell"], capsys,
                 "reference nocell is not among the cells given (cell)")


def test_two_cells_of_one_name(tmp_path, kit_gds, capsys):
    first = write_cell(tmp_path / "first.gds", "cell", BASE)
    second = write_cell(tmp_path / "second.gds", "cell", BASE)
    expect_error([first, second, "--kit", kit_gds, "--own-only"], capsys, "more than one cell is named cell")


def test_place_is_the_same_in_both_orders():
    boxes = [db.Box(500, 0, 600, 100), db.Box(0, 200, 100, 300)]
    for order in (boxes, boxes[::-1]):
        region = db.Region()
        for box in order:
            region.insert(box)
        assert implants.place(region) == "(0.050, 0.250) um"
