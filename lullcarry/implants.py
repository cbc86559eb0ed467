import argparse
import math
import os
import subprocess
import sys
import time

import klayout.db as db
import klayout.rdb as rdb

from lullcarry import kit

COMMAND = "python3 -m lullcarry.implants"
KIT_PREFIX = "sky130_fd_sc_hd__"
NEIGHBOURS = [KIT_PREFIX + name for name in
              ("inv_1", "nand2_1", "dfrtp_1", "tapvpwrvgnd_1", "fill_1", "decap_3")]
FILL = KIT_PREFIX + "fill_1"

DBU = 0.001  # um
SITE = 460  # dbu
ROW = 2720  # dbu
OFFSETS = range(4)  # sites, for rows stacked directly above and below

LAYERS = {name: kit.GDS_LAYERS[name] for name in
          ("nwell", "diff", "poly", "nsdm", "psdm", "hvtp", "lvtn")}

# The kit writes prBoundary as 236/0, Magic writes it as 235/4, and the kit's
# fill and tap cells carry only areaid.sc (81/4).
OUTLINES = [(236, 0), (235, 4), (81, 4)]

REQUIRED = {
    "own": ["nwell", "diff", "poly", "nsdm", "psdm", "lvtn"],
    "kit": ["nwell", "nsdm", "psdm", "hvtp"],
}

# SkyWater SKY130 periphery rules, sections lvtn, hvtp, nsdm and psdm. Only the
# cases that the front-end group of the kit's sky130A.lydrc does not report
# are checked here: overlaps, which its separation checks pass over, and
# notches, which its isolated checks pass over. Limits in dbu.
RULES = {
    "lvtn.9": (0, "lvtn overlaps hvtp"),
    "hvtp.4": (0, "pfet gate partly under hvtp"),
    "lvtn.3a": (0, "gate partly under lvtn"),
    "lvtn.3b": (235, "lvtn over the source or drain of a pfet"),
    "hvtp.2": (380, "notch in hvtp"),
    "lvtn.2": (380, "notch in lvtn"),
    "nsdm.2": (380, "notch in nsdm"),
    "psdm.2": (380, "notch in psdm"),
}
NOTCHES = {"hvtp": "hvtp.2", "lvtn": "lvtn.2", "nsdm": "nsdm.2", "psdm": "psdm.2"}

# KIT DECK
# Categories of the deck's front-end group that stand in for the rest of the
# rules above and for the implant widths. A report without them comes from a
# run with the front-end group off.
DECK_RULES = ["lvtn.9", "hvtp.4", "lvtn.3a", "lvtn.3b", "hvtp.1", "hvtp.2", "lvtn.1", "lvtn.2",
              "nsdm.1", "psdm.1", "n/psdm.1"]
TOP = "lull_implant_placements"
GAP = 10000  # dbu between placements, beyond the reach of any front-end rule


class ImplantError(Exception):
    pass


# CELLS

class Cell:
    def __init__(self, layout, cell, origin, source):
        self.name = cell.name
        self.origin = origin
        self.layout = layout  # keeps the cell valid for the copy into the placement GDS
        self.cell = cell
        scale = db.ICplxTrans(layout.dbu / DBU)

        def region(spec):
            index = layout.find_layer(*spec)
            if index is None:
                return db.Region()
            return db.Region(cell.begin_shapes_rec(index)).transformed(scale).merged()

        outlines = [region(spec) for spec in OUTLINES]
        outline = next((shapes for shapes in outlines if not shapes.is_empty()), None)
        if outline is None:
            raise ImplantError(f"{source}: cell {self.name} has no outline (prBoundary or areaid.sc)")
        box = outline.bbox()
        self.width, height = box.width(), box.height()
        if height != ROW or self.width <= 0 or self.width % SITE:
            raise ImplantError(f"{source}: cell {self.name} outline {box.width() * DBU:g} x "
                               f"{height * DBU:g} um is not on the 0.46 x 2.72 um site")
        self.corner = db.Vector(box.left, box.bottom)

        self.layers = {}
        for layer, spec in LAYERS.items():
            self.layers[layer] = region(spec).moved(-self.corner)

        # every drawn layer, for the comparison of placements in thin()
        self.drawn = {}
        for index in layout.layer_indexes():
            shapes = db.Region(cell.begin_shapes_rec(index)).transformed(scale).merged().moved(-self.corner)
            if not shapes.is_empty():
                info = layout.get_info(index)
                self.drawn[(info.layer, info.datatype)] = shapes
        self.manhattan = all(shapes.non_rectilinear().is_empty() for shapes in self.drawn.values())
        self.drawings = {}
        for layer in REQUIRED[origin]:
            if self.layers[layer].is_empty():
                raise ImplantError(f"{source}: cell {self.name} has no {layer} "
                                   f"({LAYERS[layer][0]}/{LAYERS[layer][1]})")


    def drawing(self, rotation, metals=False):
        """The compared layers turned by a rotation code (0 to 7), with the turned outline's corner at the origin, as text."""
        if (rotation, metals) not in self.drawings:
            turn = db.Trans(rotation % 4, rotation >= 4, 0, 0)
            outline = db.Box(0, 0, self.width, ROW).transformed(turn)
            shift = db.Vector(-outline.left, -outline.bottom)
            self.drawings[(rotation, metals)] = "\n".join(
                f"{layer}/{datatype} " + " ".join(sorted(str(polygon) for polygon in
                                                         shapes.transformed(turn).moved(shift).each()))
                for (layer, datatype), shapes in sorted(self.drawn.items()) if compared((layer, datatype), metals))
        return self.drawings[(rotation, metals)]


def read_layout(path):
    return kit.read_gds(path, ImplantError)


def load_own(path):
    layout = read_layout(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(sorted(cell.name for cell in tops)) or "none"
        raise ImplantError(f"{path}: expected one top cell, found {len(tops)} ({names})")
    return Cell(layout, tops[0], "own", path)


def load_kit(path, names):
    layout = read_layout(path)
    cells = []
    for name in names:
        cell = layout.cell(name)
        if cell is None:
            raise ImplantError(f"{path}: kit cell {name} is not in the GDS")
        cells.append(Cell(layout, cell, "kit", path))
    return cells


# STRIPS
# A cell whose strips equal those of one reference cell of ours is placed with
# the reference and the kit only; every other cell falls back to every own
# cell (doc/layout.rst). Each strip is half as deep as the longest rule of the
# front-end group that measures across a cell edge from its layer, named here
# with its limit in dbu. li enters that group only through licon.4, a Boolean,
# so it is compared outside the outline alone.
STRIPS = {
    "nwell": ("nwell.2a", 1270),
    "hvtp": ("hvtp.2", 380),  # and hvtp.1, lvtn.9
    "lvtn": ("lvtn.2", 380),  # and lvtn.1, lvtn.9
    "nsdm": ("n/psdm.1", 380),  # and nsdm.1
    "psdm": ("n/psdm.1", 380),  # and psdm.1
    "diff": ("difftap.9", 340),
    "gate": ("lvtn.3a", 180),  # and hvtp.3, hvtp.4, lvtn.4b
    "poly": ("poly.2", 210),
    "licon": ("licon.14", 190),
    "npc": ("npc.2", 270),
    "li": (None, 0),
}
BANDED = ("nwell", "hvtp", "lvtn", "nsdm", "psdm")
CLEAR = ("diff", "gate", "poly", "licon", "npc")

# A cell may draw outside its outline up to the kit's nwell overhang, which our
# nwell, nsdm and psdm take. That margin is compared on every strip layer, and
# the nwell strip takes it in as well.
MARGIN = 190  # dbu
OUTWARD = {"nwell": MARGIN}

# Whole-polygon selections of the front-end group on the banded layers, which a
# polygon reaching a strip must pass on its own (um2 for the areas)
MIN_AREAS = {"hvtp": ("hvtp.5", 0.265), "lvtn": ("lvtn.13", 0.265),
             "nsdm": ("n/psdm.10a", 0.265), "psdm": ("n/psdm.10b", 0.265)}

LI = 67
STRIP_SPECS = {name: kit.GDS_LAYERS[name] for name in
               ("nwell", "hvtp", "lvtn", "nsdm", "psdm", "diff", "poly", "licon", "npc")}
MCON = (67, 44)  # read by the back-end group only
EDGES = ("left", "right", "bottom", "top")


def depth(layer):
    return STRIPS[layer][1] // 2


def covered(spec):
    """Whether the strip argument covers a layer that the front-end group may read."""
    layer, datatype = spec
    return spec in STRIP_SPECS.values() or spec == MCON or (layer == LI and datatype != 5)


def strip_layers(cell):
    """The strip layers of a cell, merged, with the outline's corner at the origin."""
    layers = {name: cell.drawn.get(spec, db.Region()) for name, spec in STRIP_SPECS.items()}
    layers["gate"] = layers["diff"] & layers["poly"]
    li = db.Region()
    for (layer, datatype), shapes in cell.drawn.items():
        if layer == LI and datatype not in (5, MCON[1]):
            li += shapes
    layers["li"] = li.merged()
    return layers


def zone(edge, width, inward, outward=MARGIN):
    """The strip along one edge, with the corners in the side strips."""
    if edge == "left":
        return db.Box(-outward, -MARGIN, inward, ROW + MARGIN)
    if edge == "right":
        return db.Box(width - inward, -MARGIN, width + outward, ROW + MARGIN)
    if edge == "bottom":
        return db.Box(0, -outward, width, inward)
    return db.Box(0, ROW - inward, width, ROW + outward)


def ring(width, inward, outward=MARGIN):
    outer = db.Region(db.Box(-outward, -outward, width + outward, ROW + outward))
    if 2 * inward < min(width, ROW):
        outer -= db.Region(db.Box(inward, inward, width - inward, ROW - inward))
    return outer


def intervals_without(span, gaps):
    """The parts of an interval left by a list of intervals."""
    found = []
    start, end = span
    for low, high in sorted(gaps):
        if low > start:
            found.append((start, min(low, end)))
        start = max(start, high)
        if start >= end:
            break
    if start < end:
        found.append((start, end))
    return [(low, high) for low, high in found if low < high]


def profile(region, box):
    """The intervals in y over which the region fills the box from its left to
    its right, and whether the region inside the box is exactly those bands."""
    inside = region & db.Region(box)
    gaps = db.Region(box) - inside
    kept = intervals_without((box.bottom, box.top),
                             [(gap.bbox().bottom, gap.bbox().top) for gap in gaps.each()])
    expected = db.Region()
    for low, high in kept:
        expected.insert(db.Box(box.left, low, box.right, high))
    return tuple(kept), (inside ^ expected).is_empty()


def place(region):
    """The centre of the first polygon of a region, in um, for a report."""
    first = min(region.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
    centre = first.bbox().center()
    return f"({centre.x * DBU:.3f}, {centre.y * DBU:.3f}) um"


class Strips:
    def __init__(self, cell):
        self.name = cell.name
        self.width = cell.width
        self.layers = strip_layers(cell)
        self.uncovered = sorted(spec for spec in cell.drawn
                                if (compared(spec) or spec in METAL_GATES) and not covered(spec))

    def content(self, layer, edge):
        return self.layers[layer] & db.Region(zone(edge, self.width, depth(layer)))

    def expected(self, layer, edge, width):
        """This cell's strip as a cell of another width would have to draw it."""
        box = zone(edge, self.width, depth(layer))
        if edge == "left":
            return self.content(layer, edge)
        if edge == "right":
            return self.content(layer, edge).moved(width - self.width, 0)
        kept, _ = profile(self.layers[layer], box)
        expected = db.Region()
        for low, high in kept:
            expected.insert(db.Box(0, low, width, high))
        return expected

    def own_problems(self):
        """What this cell must hold whatever the reference."""
        problems = [f"draws {layer}/{datatype}, which the strip check does not cover"
                    for layer, datatype in self.uncovered]
        outline = db.Region(db.Box(-MARGIN, -MARGIN, self.width + MARGIN, ROW + MARGIN))
        for layer, shapes in self.layers.items():
            beyond = shapes - outline
            if not beyond.is_empty():
                problems.append(f"{layer} lies more than {MARGIN * DBU:g} um outside the outline at {place(beyond)}")

        # whole-polygon selections
        for layer in BANDED:
            reaching = self.layers[layer].interacting(ring(self.width, depth(layer), OUTWARD.get(layer, MARGIN)))
            for polygon in reaching.each():
                if layer == "nwell":
                    if db.Region(polygon).interacting(self.layers["gate"] & self.layers["nwell"]).is_empty():
                        problems.append(f"nwell at {place(db.Region(polygon))} reaches a strip and holds "
                                        "no gate (lvtn.4b)")
                    continue
                rule, least = MIN_AREAS[layer]
                if polygon.area() < round(least / DBU / DBU):
                    problems.append(f"{layer} at {place(db.Region(polygon))} reaches a strip with "
                                    f"{polygon.area() * DBU * DBU:.4f} um2, under {rule} {least} um2")
        return problems

    def reference_problems(self):
        """What the reference must hold for its strips to stand for the template's."""
        problems = []
        for layer in STRIPS:
            for edge in ("bottom", "top"):
                box = zone(edge, self.width, depth(layer))
                _, uniform = profile(self.layers[layer], box)
                if not uniform:
                    inside = self.layers[layer] & db.Region(box)
                    rows = db.Region()
                    for polygon in inside.each():
                        rows.insert(db.Box(box.left, polygon.bbox().bottom, box.right, polygon.bbox().top))
                    missing = (rows - inside).merged()
                    problems.append(f"{edge} edge, {layer} is not uniform along the edge at {place(missing)}")
        for layer in BANDED:
            outward = OUTWARD.get(layer, 0)
            for edge in EDGES:
                box = zone(edge, self.width, depth(layer), outward)
                inside = self.layers[layer] & db.Region(box)
                if edge in ("left", "right"):
                    _, crossing = profile(self.layers[layer], box)
                else:
                    crossing = inside.is_empty() or (inside ^ db.Region(box)).is_empty()
                if not crossing:
                    problems.append(f"{edge} edge, {layer} does not cross the strip at {place(inside)}")
        for layer in CLEAR:
            inward = self.layers[layer] & ring(self.width, depth(layer))
            if not inward.is_empty():
                problems.append(f"{layer} lies in its strip ({depth(layer) * DBU:g} um in, "
                                f"{MARGIN * DBU:g} um out) at {place(inward)}")
        return problems

    def differences(self, reference):
        """Where this cell's strips differ from the reference's."""
        problems = []
        for layer in STRIPS:
            for edge in EDGES:
                differ = self.content(layer, edge) ^ reference.expected(layer, edge, self.width)
                if not differ.is_empty():
                    problems.append(f"{edge} edge, {layer} differs from {reference.name} at {place(differ)}")
        if problems:
            return problems
        for layer in BANDED:
            if self.partition(layer) != reference.partition(layer):
                problems.append(f"{layer} strips are joined inside the cell otherwise than in {reference.name}")
        return problems

    def partition(self, layer):
        """The pieces of the layer's strips grouped by the polygon of the cell that joins them."""
        inward, outward = depth(layer), OUTWARD.get(layer, MARGIN)
        pieces = (self.layers[layer] & ring(self.width, inward, outward)).merged()

        def describe(piece):
            parts = []
            for edge in EDGES:
                box = zone(edge, self.width, inward, outward)
                part = db.Region(piece) & db.Region(box)
                if part.is_empty():
                    continue
                if edge == "right":
                    part = part.moved(-self.width, 0)
                if edge in ("left", "right"):
                    parts.append((edge, " ".join(sorted(str(polygon) for polygon in part.each()))))
                else:
                    parts.append((edge, profile(part, box)[0]))
            return tuple(parts)

        groups = []
        for polygon in self.layers[layer].each():
            joined = sorted(describe(piece) for piece in pieces.each()
                            if not db.Region(piece).interacting(db.Region(polygon)).is_empty())
            if joined:
                groups.append(tuple(joined))
        return sorted(groups)


def hold(own, reference):
    """The names of the cells that hold the reference's strips, and the problems of every other cell."""
    strips = {cell.name: Strips(cell) for cell in own}
    problems = {name: cell.own_problems() for name, cell in strips.items()}
    base = strips[reference.name]
    unusable = base.reference_problems() + problems[reference.name]
    if unusable:
        problems[reference.name] = unusable
        for name in strips:
            if name != reference.name:
                problems[name] = [f"the reference {reference.name} does not hold its strips"] + problems[name]
        return set(), problems
    for name, cell in strips.items():
        if name != reference.name:
            problems[name] += cell.differences(base)
    return {name for name, found in problems.items() if not found}, problems


# PLACEMENTS
# An instance is (cell, x, row, flip). Row 0 is drawn as N, rows 1 and -1 as
# FS, so row 1 shares VPWR and row -1 shares VGND with row 0.

def transform(cell, x, row, flip):
    mirror = row != 0
    return db.Trans(2 if flip else 0, mirror != flip, x + (cell.width if flip else 0),
                    2 * ROW if row == 1 else 0)


def orientation(row, flip):
    return ("S" if flip else "FS") if row else ("FN" if flip else "N")


def label(cell, row, flip):
    return f"{cell.name}:{orientation(row, flip)}"


def layers(instances):
    merged = {layer: db.Region() for layer in LAYERS}
    for cell, x, row, flip in instances:
        move = transform(cell, x, row, flip)
        for layer, region in cell.layers.items():
            merged[layer] += region.transformed(move)
    return {layer: region.merged() for layer, region in merged.items()}


def filled(instances, fill):
    """Instances with every site of each row between the outermost cell edges taken by fill."""
    left = min(x for _, x, _, _ in instances)
    right = max(x + cell.width for cell, x, _, _ in instances)
    result = list(instances)
    for row in {row for _, _, row, _ in instances}:
        taken = sorted((x, x + cell.width) for cell, x, r, _ in instances if r == row)
        x = left
        for start, end in taken + [(right, right)]:
            while x + fill.width <= start:
                result.append((fill, x, row, False))
                x += fill.width
            x = max(x, end)
    return result


def placements(own, neighbours, fill, reference=None, holding=()):
    """Named placements of each own cell with its neighbours, as [(name, instances)].
    A cell in holding meets the reference among our cells, at every site of a
    stacked row; any other own cell meets every own cell, as the kit does."""
    flips = [(a, b) for a in (False, True) for b in (False, True)]
    names = {cell.name for cell in own}
    kit = [(cell, OFFSETS) for cell in neighbours if cell.name not in names]

    def partners(cell):
        if cell.name not in holding:
            return [(other, OFFSETS) for other in own] + kit
        found = [(other, OFFSETS) for other in own if other.name not in holding]
        sites = range(1 - reference.width // SITE, cell.width // SITE)
        return found + [(reference, sites)] + kit

    built = {}

    # side by side in one row
    for a in own:
        for b, _ in partners(a):
            for a_flip, b_flip in flips:
                for first, second in (((a, a_flip), (b, b_flip)), ((b, b_flip), (a, a_flip))):
                    name = f"beside {label(first[0], 0, first[1])} {label(second[0], 0, second[1])}"
                    built[name] = [(first[0], 0, 0, first[1]), (second[0], first[0].width, 0, second[1])]

    # four cells meeting at one corner of a shared rail
    for rail, row in (("vgnd", -1), ("vpwr", 1)):
        for a in own:
            for b, _ in partners(a):
                for quadrant in neighbours:
                    for a_flip, b_flip in flips:
                        tag = f"{label(a, 0, a_flip)} {label(b, row, b_flip)} with {quadrant.name}"
                        built[f"corner_{rail}_left {tag}"] = filled([
                            (quadrant, -quadrant.width, 0, False), (a, 0, 0, a_flip),
                            (b, -b.width, row, b_flip), (quadrant, 0, row, False),
                        ], fill)
                        built[f"corner_{rail}_right {tag}"] = filled([
                            (a, 0, 0, a_flip), (quadrant, a.width, 0, False),
                            (quadrant, a.width - quadrant.width, row, False), (b, a.width, row, b_flip),
                        ], fill)

    # rows stacked directly, B shifted right of A's left edge by whole sites
    for rail, row in (("vgnd", -1), ("vpwr", 1)):
        for a in own:
            for b, offsets in partners(a):
                for offset in offsets:
                    for a_flip, b_flip in flips:
                        name = f"stacked_{rail}_{offset} {label(a, 0, a_flip)} {label(b, row, b_flip)}"
                        built[name] = filled([(a, 0, 0, a_flip), (b, offset * SITE, row, b_flip)], fill)

    return list(built.items())


# THINNING
# Placements that are the same layout after a mirror, a half turn and a shift
# give the same markers, mirrored and shifted, because every rule of the deck's
# front-end group and of the own rules measures Euclidean or projected
# distances, areas and overlaps. One of each such set is checked, the first by
# name. Placements are compared whole and never within a radius of their
# junctions: nwell.2a (1.27 um) needs the layout 2 x 1.27 + 0.24 um deep from a
# junction, deeper than a row is tall, and the deck's selections of whole
# polygons (lvtn.4b on nwell without a gate, the minimum areas, licon.12 and
# licon.18) reach as far as a polygon does.
#
# The comparison takes every layer that the front-end group reads, except metal
# 1 and above: the group reads those only together with capm or vpp, so they
# are compared too when a cell draws either.
FRONT_END_LAYERS = {
    (11, 44), (18, 20), (19, 44), (22, 20), (61, 20), (64, 13), (64, 18), (64, 20), (65, 13), (65, 20),
    (65, 44), (66, 13), (66, 20), (66, 44), (74, 21), (74, 22), (75, 20), (76, 20), (76, 44), (79, 20),
    (80, 20), (82, 20), (82, 24), (82, 44), (84, 44), (86, 20), (92, 44), (93, 44), (94, 20), (95, 20),
    (78, 44), (124, 20), (124, 21), (125, 20), (125, 44),
}
FRONT_END_FAMILIES = {67, 81}  # li and mcon (but 67/5), every areaid
METAL_GATES = {(82, 64), (89, 44), (97, 44)}  # vpp, capm, cap2m


def compared(spec, metals=False):
    layer, datatype = spec
    if metals or spec in FRONT_END_LAYERS:
        return True
    return layer in FRONT_END_FAMILIES and spec != (67, 5)


SYMMETRIES = [db.Trans(rotation, mirror, 0, 0) for rotation, mirror in ((0, False), (0, True), (2, False), (2, True))]


def signature(instances, symmetries, drawings, metals=False):
    """The least key of the placement over the symmetries; drawings numbers the cell drawings met so far."""
    keys = []
    for symmetry in symmetries:
        parts = []
        for cell, x, row, flip in instances:
            move = symmetry * transform(cell, x, row, flip)
            box = db.Box(0, 0, cell.width, ROW).transformed(move)
            number = drawings.setdefault(cell.drawing(move.rot, metals), len(drawings))
            parts.append((number, box.left, box.bottom))
        left = min(x for _, x, _ in parts)
        bottom = min(y for _, _, y in parts)
        keys.append(tuple(sorted((number, x - left, y - bottom) for number, x, y in parts)))
    return min(keys)


def thin(named):
    """The placements to check, in their given order, and every cell in every orientation at least once."""
    cells = {cell.name: cell for _, instances in named for cell, _, _, _ in instances}

    # The deck sorts edges by angle in (-90, 90] degrees, so a 45 degree edge and
    # its mirror image fall in different classes; such layouts are only shifted.
    symmetries = SYMMETRIES if all(cell.manhattan for cell in cells.values()) else SYMMETRIES[:1]

    metals = any(spec in cell.drawn for cell in cells.values() for spec in METAL_GATES)
    drawings = {}
    first = {}
    for name, instances in sorted(named, key=lambda placement: placement[0]):
        first.setdefault(signature(instances, symmetries, drawings, metals), name)
    kept = set(first.values())

    # every orientation of every cell
    def shown(instances):
        return {label(cell, row, flip) for cell, _, row, flip in instances}
    seen = set()
    for name, instances in named:
        if name in kept:
            seen |= shown(instances)
    for name, instances in sorted(named, key=lambda placement: placement[0]):
        if not shown(instances) <= seen:
            kept.add(name)
            seen |= shown(instances)
    return [(name, instances) for name, instances in named if name in kept]


# OWN RULES

def markers(pairs=None, overlap=None):
    """Violations as [(x, y, distance)] in um, one per cluster of touching error markers."""
    pieces = [(pair.bbox().enlarged(1, 1), pair.distance()) for pair in pairs.each()] if pairs is not None else []
    if overlap is not None:
        pieces += [(polygon.bbox(), 0) for polygon in overlap.each()]
    clusters = db.Region()
    for box, _ in pieces:
        clusters.insert(box)
    found = []
    for polygon in clusters.merged().each():
        area = db.Region(polygon)
        distance = min(d for box, d in pieces if not area.interacting(db.Region(box)).is_empty())
        centre = polygon.bbox().center()
        found.append((round(centre.x * DBU, 3), round(centre.y * DBU, 3), round(distance * DBU, 3)))
    return sorted(found)


def straddling(gates, implant):
    """Gates that the implant covers in part."""
    return gates.overlapping(implant).not_inside(implant)


def check(merged):
    """Violations of each own rule on the merged layers of one placement."""
    lvtn, hvtp, diff = merged["lvtn"], merged["hvtp"], merged["diff"]
    gates = merged["poly"] & diff
    pfet = gates & merged["nwell"]
    found = {
        "lvtn.9": markers(overlap=lvtn & hvtp),
        "hvtp.4": markers(overlap=straddling(pfet, hvtp)),
        "lvtn.3a": markers(overlap=straddling(gates, lvtn)),
    }

    # Measured in projection from the source and drain edges of each pfet gate,
    # and only to lvtn edges over a diffusion. The deck measures lvtn.3b from
    # the source and drain areas, and so never sees lvtn that lies on them.
    source_drain = pfet.outside(lvtn).edges().inside_part(diff)
    over_diff = lvtn.edges().inside_part(diff)
    found["lvtn.3b"] = markers(source_drain.separation_check(
        over_diff, RULES["lvtn.3b"][0], False, db.Edges.Projection))

    for layer, rule in NOTCHES.items():
        found[rule] = markers(merged[layer].notch_check(RULES[rule][0]))
    return found


def run(own, neighbours, fill, reference=None, holding=()):
    """The thinned placements, their own-rule violations and the count before thinning."""
    every = placements(own, neighbours, fill, reference, holding)
    named = thin(every)
    return named, [(name, check(layers(instances))) for name, instances in named], len(every)


# PLACEMENT GDS

def write_gds(named, path):
    """Writes every placement into one top cell, GAP apart, and returns the box and offset of each."""
    layout = db.Layout()
    layout.dbu = DBU
    copies = {}
    for _, instances in named:
        for cell, _, _, _ in instances:
            if cell.name not in copies:
                copies[cell.name] = layout.create_cell(cell.name)
                copies[cell.name].copy_tree(cell.cell)
    if layout.has_cell(TOP):
        raise ImplantError(f"a cell is named {TOP}, the name of the placement GDS's top cell")
    top = layout.create_cell(TOP)

    placed = []
    for _, instances in named:
        box = db.Box()
        arrays = []
        for cell, x, row, flip in instances:
            move = transform(cell, x, row, flip) * db.Trans(-cell.corner)
            arrays.append(db.CellInstArray(copies[cell.name].cell_index(), move))
            box += copies[cell.name].bbox().transformed(move)
        placed.append((box, arrays))

    width = max(box.width() for box, _ in placed) + GAP
    height = max(box.height() for box, _ in placed) + GAP
    columns = math.ceil(math.sqrt(len(placed)))
    offsets = []
    for index, (box, arrays) in enumerate(placed):
        offset = db.Vector(index % columns * width - box.left, index // columns * height - box.bottom)
        for array in arrays:
            top.insert(array.transformed(db.Trans(offset)))
        offsets.append((box.moved(offset), offset))
    layout.write(str(path))
    return offsets


# KIT DECK

def run_deck(deck, gds, workdir):
    """Runs the kit's deck on the placement GDS in batch; returns the report's path."""
    report = os.path.abspath(os.path.join(workdir, "deck.lyrdb"))
    log = os.path.join(workdir, "deck.log")
    if os.path.exists(report):
        os.remove(report)
    if not os.path.isfile(deck):
        raise ImplantError(f"{deck}: no such deck")
    command = ["klayout", "-b", "-r", os.path.abspath(deck),
               "-rd", f"input={os.path.abspath(gds)}", "-rd", f"report={report}"]
    try:
        with open(log, "w") as output:
            status = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT).returncode
    except FileNotFoundError:
        raise ImplantError("klayout is not on PATH") from None
    with open(log) as output:
        errors = [line.strip() for line in output if line.startswith("ERROR")]

    # KLayout ends with status 0 on some errors, among them a report it cannot write
    if status or errors:
        reason = errors[0] if errors else f"exit status {status}"
        raise ImplantError(f"klayout failed on {deck} ({reason}); log in {log}")
    return report


def value_box(value):
    if value.is_box():
        return value.box()
    if value.is_edge_pair():
        return value.edge_pair().bbox()
    if value.is_polygon():
        return value.polygon().bbox()
    if value.is_edge():
        return value.edge().bbox()
    raise ImplantError(f"deck marker of unknown kind: {value}")


def read_report(path, top=TOP):
    """Deck markers as [(rule, cell, box in um)]."""
    if not os.path.isfile(path):
        raise ImplantError(f"{path}: no deck report")
    database = rdb.ReportDatabase()
    try:
        database.load(path)
    except RuntimeError as problem:
        raise ImplantError(f"{path}: cannot read the deck report ({problem})") from None
    if database.top_cell_name != top:
        raise ImplantError(f"{path}: report is on cell {database.top_cell_name or 'none'}, not {top}")
    names = {category.name() for category in database.each_category()}
    missing = [rule for rule in DECK_RULES if rule not in names]
    if missing:
        raise ImplantError(f"{path}: no {', '.join(missing)} in the deck report, "
                           "so its front-end group did not run")

    found = []
    for item in database.each_item():
        rule = database.category_by_id(item.category_id()).name()
        cell = database.cell_by_id(item.cell_id()).name()
        box = db.DBox()
        for value in item.each_value():
            box += value_box(value)
        found.append((rule, cell, box))
    return found


def placement_of(box, named, offsets):
    """The placement that holds a marker of the top cell, and the marker's centre in its coordinates."""
    point = box.center().to_itype(DBU)
    for (name, _), (area, offset) in zip(named, offsets):
        if area.enlarged(1, 1).contains(point):
            local = point - offset
            return name, db.DPoint(local.x * DBU, local.y * DBU)
    return None, box.center()


def locate(deck_markers, named, offsets):
    """Report lines for deck markers, named by placement where they lie in the top cell."""
    lines = []
    for rule, cell, box in sorted(deck_markers, key=lambda marker: (marker[0], marker[1], str(marker[2]))):
        if cell != TOP:
            centre = box.center()
            lines.append(f"  {rule} in cell {cell} at ({centre.x:.3f}, {centre.y:.3f}) um, "
                         "in every placement of it")
            continue
        name, centre = placement_of(box, named, offsets)
        where = f"in {name}" if name else "outside every placement,"
        lines.append(f"  {rule} {where} at ({centre.x:.3f}, {centre.y:.3f}) um")
    return lines


# REPORT

def figure_name(rule):
    return "implant_" + rule.replace(".", "_")


def figures(results, deck_markers=None, unthinned=None, cells=None):
    """Counts of our cells and of those that fall back, of each own rule, of the
    deck's markers where the deck ran, and their sum."""
    totals = {rule: 0 for rule in RULES}
    for _, found in results:
        for rule, violations in found.items():
            totals[rule] += len(violations)
    lines = []
    if cells is not None:
        lines += [("implant_cells", cells[0]), ("implant_fallback_cells", cells[1])]
    lines.append(("implant_placements", len(results)))
    if unthinned is not None:
        lines.append(("implant_placements_unthinned", unthinned))
    lines += [(figure_name(rule), count) for rule, count in totals.items()]
    if deck_markers is not None:
        lines.append(("implant_deck_markers", deck_markers))
    lines.append(("implant_violations", sum(totals.values()) + (deck_markers or 0)))
    return lines


def pick(own, name=None):
    """The reference cell: the named one, or else the first."""
    names = [cell.name for cell in own]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise ImplantError(f"more than one cell is named {', '.join(repeated)}")
    if name is None:
        return own[0]
    if name not in names:
        raise ImplantError(f"reference {name} is not among the cells given ({', '.join(names)})")
    return own[names.index(name)]


def strip_report(own, reference, holding, problems):
    lines = [f"strips of {reference.name} held by {len(holding)} of {len(own)} cells"]
    for cell in own:
        if cell.name in holding:
            continue
        found = problems[cell.name] or ["no reference"]
        lines.append(f"{cell.name} falls back to every own cell: {found[0]}")
        lines += [f"  {problem}" for problem in found[1:]]
    return lines


def report(results, every=False, unthinned=None):
    lines = [f"{len(results)} placements checked"]
    if unthinned is not None:
        lines[0] += f", one of each set of the {unthinned} that are the same layout up to a mirror, a half turn and a shift"
    for name, found in results:
        counts = [f"{rule} {len(found[rule])}" for rule in RULES if found[rule]]
        total = sum(len(violations) for violations in found.values())
        if not total:
            if every:
                lines.append(f"{name}: 0 violations")
            continue
        lines.append(f"{name}: {total} violations ({', '.join(counts)})")
        for rule in RULES:
            limit, what = RULES[rule]
            for x, y, distance in found[rule]:
                measure = f"{distance:.3f} um, rule {limit * DBU:.3f} um, " if limit else ""
                lines.append(f"  {rule} in {name} at ({x:.3f}, {y:.3f}) um: {measure}{what}")
    return lines


def main(argv=None):
    root = os.environ.get("PDK_ROOT")
    parser = argparse.ArgumentParser(
        prog=COMMAND,
        description="Our cells placed beside, corner to corner and stacked with kit cells on "
                    "flipped rows, checked by the front-end group of the kit's KLayout deck on "
                    "one GDS and by own rules for the overlaps and notches that the deck passes over.")
    parser.add_argument("gds", nargs="*", help="GDS of our cells, one top cell each")
    rules = parser.add_mutually_exclusive_group()
    rules.add_argument("--deck", help="the kit's sky130A.lydrc with its front-end group on")
    rules.add_argument("--own-only", action="store_true", help="run the own rules only, without the deck")
    parser.add_argument("--workdir", default="build/implants",
                        help="folder for the placement GDS, the deck report and its log")
    parser.add_argument("--kit", default=os.path.join(root, kit.HD_GDS) if root else None,
                        help="kit GDS (default from PDK_ROOT)")
    parser.add_argument("--kit-cells", nargs="+", default=NEIGHBOURS, help="kit neighbour cells")
    parser.add_argument("--fill", default=FILL, help="kit cell that fills the gaps in a row")
    parser.add_argument("--kit-own", action="append", default=[], metavar="CELL",
                        help="a kit cell placed where our cells go, to check the check on the kit")
    parser.add_argument("--reference", metavar="CELL",
                        help="our cell whose strips stand for the template's (default: the first given)")
    parser.add_argument("--strict", action="store_true", help="exit 1 on any violation")
    parser.add_argument("--every", action="store_true", help="list clean placements too")
    arguments = parser.parse_args(argv)

    started = time.monotonic()
    try:
        if arguments.kit is None:
            raise ImplantError("PDK_ROOT is not set and no --kit was given")
        if not arguments.gds and not arguments.kit_own:
            raise ImplantError("no cells to check: give GDS files or --kit-own")
        if not arguments.deck and not arguments.own_only:
            raise ImplantError("no --deck given; the own rules alone need --own-only")
        own = [load_own(path) for path in arguments.gds]
        own += load_kit(arguments.kit, arguments.kit_own)
        neighbours = load_kit(arguments.kit, arguments.kit_cells)
        fill = load_kit(arguments.kit, [arguments.fill])[0]
        reference = pick(own, arguments.reference)
        holding, problems = hold(own, reference)
        named, results, unthinned = run(own, neighbours, fill, reference, holding)
        deck_lines = None
        if arguments.deck:
            os.makedirs(arguments.workdir, exist_ok=True)
            gds = os.path.join(arguments.workdir, "placements.gds")
            offsets = write_gds(named, gds)
            deck_started = time.monotonic()
            deck_lines = locate(read_report(run_deck(arguments.deck, gds, arguments.workdir)),
                                named, offsets)
            deck_seconds = time.monotonic() - deck_started
    except ImplantError as error:
        print(f"implants: error: {error}", file=sys.stderr)
        return 1

    for line in strip_report(own, reference, holding, problems):
        print(line)
    for line in report(results, arguments.every, unthinned):
        print(line)
    if deck_lines is None:
        print("kit deck: not run (--own-only)")
    else:
        print(f"kit deck {arguments.deck} on {gds}: {len(deck_lines)} markers in {deck_seconds:.1f} s")
        for line in deck_lines:
            print(line)
    print(f"elapsed: {time.monotonic() - started:.1f} s")
    lines = figures(results, None if deck_lines is None else len(deck_lines), unthinned,
                    (len(own), len(own) - len(holding)))
    for name, value in lines:
        print(f"{name} = {value}")
    total = dict(lines)["implant_violations"]
    if total:
        print(f"FAIL: {total} implant rule violations")
        if arguments.strict:
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
