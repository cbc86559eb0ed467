import argparse
import os
import sys
import time

import klayout.db as db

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

# SkyWater SKY130 periphery rules, sections lvtn, hvtp, nsdm and psdm (dbu)
RULES = {
    "lvtn.9": 380,
    "hvtp.4": 180,
    "lvtn.3a": 180,
    "lvtn.3b": 235,
    "hvtp.1": 380,
    "hvtp.2": 380,
    "lvtn.1a": 380,
    "lvtn.2": 380,
    "nsdm.1": 380,
    "nsdm.2": 380,
    "psdm.1": 380,
    "psdm.2": 380,
}
WIDTH_SPACE = {
    "hvtp": ("hvtp.1", "hvtp.2"),
    "lvtn": ("lvtn.1a", "lvtn.2"),
    "nsdm": ("nsdm.1", "nsdm.2"),
    "psdm": ("psdm.1", "psdm.2"),
}


class ImplantError(Exception):
    pass


# CELLS

class Cell:
    def __init__(self, layout, cell, origin, source):
        self.name = cell.name
        self.origin = origin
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

        self.layers = {}
        for layer, spec in LAYERS.items():
            self.layers[layer] = region(spec).moved(-box.left, -box.bottom)
        for layer in REQUIRED[origin]:
            if self.layers[layer].is_empty():
                raise ImplantError(f"{source}: cell {self.name} has no {layer} "
                                   f"({LAYERS[layer][0]}/{LAYERS[layer][1]})")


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


def placements(own, neighbours, fill):
    """Named placements of each own cell with its neighbours, as [(name, instances)]."""
    flips = [(a, b) for a in (False, True) for b in (False, True)]
    names = {cell.name for cell in own}
    others = own + [cell for cell in neighbours if cell.name not in names]
    built = {}

    # side by side in one row
    for a in own:
        for b in others:
            for a_flip, b_flip in flips:
                for first, second in (((a, a_flip), (b, b_flip)), ((b, b_flip), (a, a_flip))):
                    name = f"beside {label(first[0], 0, first[1])} {label(second[0], 0, second[1])}"
                    built[name] = [(first[0], 0, 0, first[1]), (second[0], first[0].width, 0, second[1])]

    # four cells meeting at one corner of a shared rail
    for rail, row in (("vgnd", -1), ("vpwr", 1)):
        for a in own:
            for b in others:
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
            for b in others:
                for offset in OFFSETS:
                    for a_flip, b_flip in flips:
                        name = f"stacked_{rail}_{offset} {label(a, 0, a_flip)} {label(b, row, b_flip)}"
                        built[name] = filled([(a, 0, 0, a_flip), (b, offset * SITE, row, b_flip)], fill)

    return list(built.items())


# CHECKS

def markers(pairs, overlap=None):
    """Violations as [(x, y, distance)] in um, one per cluster of touching error markers."""
    pieces = [(pair.bbox().enlarged(1, 1), pair.distance()) for pair in pairs.each()]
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


def check(merged):
    """Violations of each rule on the merged layers of one placement."""
    lvtn, hvtp, diff = merged["lvtn"], merged["hvtp"], merged["diff"]
    gates = merged["poly"] & diff
    pfet = gates & merged["nwell"]
    found = {}

    found["lvtn.9"] = markers(lvtn.separation_check(hvtp, RULES["lvtn.9"]), lvtn & hvtp)

    # A gate partly under the implant is cut where the implant ends, so its
    # uncovered part touches the implant at zero distance and is reported.
    found["hvtp.4"] = markers(hvtp.separation_check(pfet - hvtp, RULES["hvtp.4"]))
    found["lvtn.3a"] = markers(lvtn.separation_check(gates - lvtn, RULES["lvtn.3a"]))

    # Along the source/drain direction means facing a source or drain edge of the
    # gate, so this one is measured in projection from those edges only.
    source_drain = pfet.outside(lvtn).edges().inside_part(diff)
    found["lvtn.3b"] = markers(source_drain.separation_check(
        lvtn.edges(), RULES["lvtn.3b"], False, db.Edges.Projection))

    for layer, (width, space) in WIDTH_SPACE.items():
        found[width] = markers(merged[layer].width_check(RULES[width]))
        found[space] = markers(merged[layer].space_check(RULES[space]))
    return found


def run(own, neighbours, fill):
    return [(name, check(layers(instances))) for name, instances in placements(own, neighbours, fill)]


def figure_name(rule):
    return "implant_" + rule.replace(".", "_")


def figures(results):
    totals = {rule: 0 for rule in RULES}
    for _, found in results:
        for rule, violations in found.items():
            totals[rule] += len(violations)
    lines = [("implant_placements", len(results)), ("implant_violations", sum(totals.values()))]
    lines += [(figure_name(rule), count) for rule, count in totals.items()]
    return lines


# REPORT

def report(results, every=False):
    lines = [f"{len(results)} placements checked"]
    for name, found in results:
        counts = [f"{rule} {len(found[rule])}" for rule in RULES if found[rule]]
        total = sum(len(violations) for violations in found.values())
        if not total:
            if every:
                lines.append(f"{name}: 0 violations")
            continue
        lines.append(f"{name}: {total} violations ({', '.join(counts)})")
        for rule in RULES:
            for x, y, distance in found[rule]:
                lines.append(f"  {rule} in {name} at ({x:.3f}, {y:.3f}) um: "
                             f"{distance:.3f} um, rule {RULES[rule] * DBU:.3f} um")
    return lines


def main(argv=None):
    root = os.environ.get("PDK_ROOT")
    parser = argparse.ArgumentParser(
        prog=COMMAND,
        description="Implant rules that the kit's decks do not check (lvtn.9, hvtp.4, lvtn.3a, "
                    "lvtn.3b), and implant width and space, on our cells placed beside, "
                    "corner to corner and stacked with kit cells on flipped rows.")
    parser.add_argument("gds", nargs="*", help="GDS of our cells, one top cell each")
    parser.add_argument("--kit", default=os.path.join(root, kit.HD_GDS) if root else None,
                        help="kit GDS (default from PDK_ROOT)")
    parser.add_argument("--kit-cells", nargs="+", default=NEIGHBOURS, help="kit neighbour cells")
    parser.add_argument("--fill", default=FILL, help="kit cell that fills the gaps in a row")
    parser.add_argument("--kit-own", action="append", default=[], metavar="CELL",
                        help="a kit cell placed where our cells go, to check the check on the kit")
    parser.add_argument("--strict", action="store_true", help="exit 1 on any violation")
    parser.add_argument("--every", action="store_true", help="list clean placements too")
    arguments = parser.parse_args(argv)

    started = time.monotonic()
    try:
        if arguments.kit is None:
            raise ImplantError("PDK_ROOT is not set and no --kit was given")
        if not arguments.gds and not arguments.kit_own:
            raise ImplantError("no cells to check: give GDS files or --kit-own")
        own = [load_own(path) for path in arguments.gds]
        own += load_kit(arguments.kit, arguments.kit_own)
        neighbours = load_kit(arguments.kit, arguments.kit_cells)
        fill = load_kit(arguments.kit, [arguments.fill])[0]
        results = run(own, neighbours, fill)
    except ImplantError as error:
        print(f"implants: error: {error}", file=sys.stderr)
        return 1

    for line in report(results, arguments.every):
        print(line)
    print(f"elapsed: {time.monotonic() - started:.1f} s")
    lines = figures(results)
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
