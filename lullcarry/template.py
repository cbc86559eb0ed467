import argparse
import math
import os
import sys

import klayout.db as db

from lullcarry import kit, rst

COMMAND = "python3 -m lullcarry.template"
PREFIX = "sky130_fd_sc_hd__"
GRID = 0.005

# role of each measured kit cell
CELLS = {
    "inv_1": "logic",
    "nand2_1": "logic",
    "a21oi_1": "logic",
    "fa_1": "logic",
    "dfrtp_1": "logic",
    "tapvpwrvgnd_1": "tap",
    "fill_1": "fill",
}
LOGIC = [name for name, role in CELLS.items() if role == "logic"]

LAYERS = kit.GDS_LAYERS

REQUIRED = {
    "all": ["areaid.sc", "met1", "met1.label", "li1", "nwell", "nsdm", "psdm", "hvtp"],
    "logic": ["prBoundary", "diff", "poly", "npc", "li1.pin", "li1.label"],
}
RAILS = ("VGND", "VPWR")
SUPPLIES = ("VGND", "VPWR", "VNB", "VPB")

# implant and threshold layers checked at the side edges, with the cell roles
# whose edge is expected to show exactly one interval
EDGE_LAYERS = {
    "nsdm": ("logic", "fill"),
    "psdm": ("logic", "fill"),
    "hvtp": ("logic", "fill", "tap"),
    "npc": ("logic",),
}


class TemplateError(Exception):
    pass


# GEOMETRY HELPERS

def snap(value, dbu):
    """Database units to um on the 0.005 um grid."""
    steps = round(value * dbu / GRID)
    return round(steps * GRID, 3) + 0.0


def y_intervals(region):
    intervals = [(poly.bbox().bottom, poly.bbox().top) for poly in region.merged().each()]
    return sorted(intervals)


def full_width_bands(region, x0, x1, y0, y1):
    """Y intervals in which the region covers every x from x0 to x1."""
    window = db.Region(db.Box(x0, y0, x1, y1))
    gaps = y_intervals(window - region)
    bands = []
    low = y0
    for bottom, top in gaps:
        if bottom > low:
            bands.append((low, bottom))
        low = max(low, top)
    if low < y1:
        bands.append((low, y1))
    return bands


# CELL MEASUREMENT

class Cell:
    def __init__(self, layout, name):
        self.layout = layout
        self.name = name
        self.role = CELLS[name]
        self.cell = layout.cell(PREFIX + name)
        if self.cell is None:
            raise TemplateError(f"cell {PREFIX + name} is not in the GDS")

    def region(self, layer):
        index = self.layout.find_layer(*LAYERS[layer])
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index)).merged()

    def texts(self, layer):
        index = self.layout.find_layer(*LAYERS[layer])
        if index is None:
            return []
        return list(db.Texts(self.cell.begin_shapes_rec(index)).each())

    def has(self, layer):
        return not self.region(layer).is_empty() or bool(self.texts(layer))

    def fail(self, message):
        raise TemplateError(f"{self.name}: {message}")


def measure_cell(layout, name):
    cell = Cell(layout, name)
    um = lambda value: snap(value, layout.dbu)

    # required layers
    needed = REQUIRED["all"] + (REQUIRED["logic"] if cell.role == "logic" else [])
    for layer in needed:
        if not cell.has(layer):
            cell.fail(f"layer {layer} {LAYERS[layer]} is missing")

    # outline
    area = cell.region("areaid.sc").bbox()
    outline = area
    if cell.has("prBoundary"):
        outline = cell.region("prBoundary").bbox()
        if outline != area:
            cell.fail(f"prBoundary {outline} and areaid.sc {area} differ")
    if outline.left != 0 or outline.bottom != 0:
        cell.fail(f"outline {outline} does not start at the origin")
    width, height = outline.right, outline.top
    result = {
        "role": cell.role,
        "outline_layer": "prBoundary" if cell.has("prBoundary") else "areaid.sc",
        "width_dbu": width,
        "width": um(width),
        "height": um(height),
    }

    # supply rails
    met1 = cell.region("met1")
    labels = {text.string: text for text in cell.texts("met1.label")}
    bands = full_width_bands(met1, 0, width, -height, 2 * height)
    for rail in RAILS:
        if rail not in labels:
            cell.fail(f"no {rail} label on met1")
        y = labels[rail].y
        spans = [band for band in bands if band[0] <= y <= band[1]]
        if not spans:
            cell.fail(f"no met1 {rail} rail spans the cell width")
        bottom, top = spans[0]
        result[f"{rail.lower()}_m1"] = (um(bottom), um(top))
        li_bands = full_width_bands(cell.region("li1"), 0, width, bottom, top)
        if len(li_bands) != 1:
            cell.fail(f"expected one li1 rail under the {rail} rail, found {len(li_bands)}")
        result[f"{rail.lower()}_li"] = tuple(um(value) for value in li_bands[0])

    # nwell
    nwell = cell.region("nwell").bbox()
    result["nwell"] = (um(nwell.bottom), um(nwell.top))
    result["nwell_overhang"] = um(min(-nwell.left, nwell.right - width))

    # layers at the side edges and overall
    for layer in EDGE_LAYERS:
        shapes = cell.region(layer)
        if shapes.is_empty():
            continue
        sides = {}
        for side, x in (("left", 0), ("right", width - 1)):
            strip = db.Region(db.Box(x, -height, x + 1, 2 * height))
            sides[side] = [(um(b), um(t)) for b, t in y_intervals(shapes & strip)]
            if cell.role in EDGE_LAYERS[layer] and len(sides[side]) != 1:
                cell.fail(f"expected one {layer} interval at the {side} edge, found {sides[side]}")
        result[f"{layer}_edges"] = sides
        box = shapes.bbox()
        result[f"{layer}_extent"] = (um(box.bottom), um(box.top))

    # devices
    if cell.role == "logic":
        gates = cell.region("poly") & cell.region("diff")
        for kind, implant in (("ndev", "nsdm"), ("pdev", "psdm")):
            channels = y_intervals(gates & cell.region(implant))
            if not channels:
                cell.fail(f"no gate under {implant}")
            result[kind] = (um(min(b for b, _ in channels)), um(max(t for _, t in channels)))
        hvt = (gates & cell.region("nwell")).each()
        boxes = [poly.bbox() for poly in hvt]
        if not boxes:
            cell.fail("no gate inside nwell")
        result["hvt_gate_edge"] = um(min(min(box.left, width - box.right) for box in boxes))
        result["hvt_gate_bottom"] = um(min(box.bottom for box in boxes))
        diffusion = [poly.bbox() for poly in cell.region("diff").each()]
        result["diff_edge"] = um(min(min(box.left, width - box.right) for box in diffusion))

    # pin layers
    signal, rails = set(), set()
    for layer in ("li1", "met1"):
        for text in cell.texts(layer + ".label"):
            if text.string in RAILS:
                rails.add(layer)
            elif text.string not in SUPPLIES:
                signal.add(layer)
    result["signal_pin_layers"] = sorted(signal)
    result["rail_pin_layers"] = sorted(rails)
    result["lvtn"] = cell.has("lvtn")
    return result


# REDUCTION OVER CELLS

def least(values):
    """Smallest value of a {cell: value} map and the cells that give it."""
    low = min(values.values())
    return low, [cell for cell, value in values.items() if value == low]


def greatest(values):
    high = max(values.values())
    return high, [cell for cell, value in values.items() if value == high]


def equal(item, values):
    if len(set(values.values())) != 1:
        listing = ", ".join(f"{cell} {value}" for cell, value in values.items())
        raise TemplateError(f"{item} differs between cells: {listing}")
    return next(iter(values.values()))


def setter(reduction, cells, among):
    return reduction if sorted(cells) == sorted(among) else f"{reduction}, set by {short_cells(cells)}"


def short_cells(cells):
    if sorted(cells) == sorted(CELLS):
        return "all"
    if sorted(cells) == sorted(LOGIC):
        return "logic"
    rest = [cell for cell in cells if cell not in LOGIC]
    if all(cell in cells for cell in LOGIC):
        return ", ".join(["logic"] + rest)
    return ", ".join(cells)


def reduce_cells(measured, dbu):
    """Template values, table rows and remarks from the per-cell measurements."""
    values, rows, remarks = {}, [], []

    def add(key, item, value, cells, reduction):
        if key:
            values[key] = value
        rows.append((item, value, short_cells(cells), reduction))

    def over(field, roles=None, pick=None):
        cells = [c for c, m in measured.items() if field in m and (roles is None or m["role"] in roles)]
        return {cell: pick(measured[cell][field]) if pick else measured[cell][field] for cell in cells}

    # outline and site
    add("height", "cell height", equal("height", over("height")), list(measured), "equal in all")
    widths = over("width_dbu")
    site_dbu = math.gcd(*widths.values())
    site = snap(site_dbu, dbu)
    sites = ", ".join(str(width // site_dbu) for width in widths.values())
    add("site", "site width", site, list(measured), f"gcd of widths ({sites} sites)")
    fallback = [c for c, m in measured.items() if m["outline_layer"] != "prBoundary"]
    if fallback:
        remarks.append(f"{', '.join(fallback)} contain no prBoundary, so their outline is read "
                       "from areaid.sc. In the other cells both layers give the same box.")

    # rails
    for rail in ("vgnd", "vpwr"):
        for level, layer in (("m1", "met1"), ("li", "li1")):
            extent = equal(f"{rail} {layer} rail", over(f"{rail}_{level}"))
            add(f"{rail}_{level}_bottom", f"{rail.upper()} {layer} bottom", extent[0], list(measured), "equal in all")
            add(f"{rail}_{level}_top", f"{rail.upper()} {layer} top", extent[1], list(measured), "equal in all")
    rail_width = equal("met1 rail width", {
        cell: round(m[f"{rail}_m1"][1] - m[f"{rail}_m1"][0], 3) for cell, m in measured.items() for rail in ("vgnd", "vpwr")})
    add("rail_m1_width", "met1 rail width", rail_width, list(measured), "equal in all")

    # nwell
    value, _ = least(over("nwell", pick=lambda extent: extent[0]))
    add("nwell_bottom", "nwell bottom", value, list(measured), "least")
    value, _ = greatest(over("nwell", pick=lambda extent: extent[1]))
    add("nwell_top", "nwell top", value, list(measured), "greatest")
    value, _ = least(over("nwell_overhang"))
    add("nwell_overhang", "nwell overhang past side edges", value, list(measured), "least")

    # layers at the side edges
    for layer, roles in EDGE_LAYERS.items():
        field = f"{layer}_edges"
        edges = over(field, roles)
        bottoms = {cell: min(sides["left"][0][0], sides["right"][0][0]) for cell, sides in edges.items()}
        tops = {cell: max(sides["left"][0][1], sides["right"][0][1]) for cell, sides in edges.items()}
        bottom, _ = least(bottoms)
        top, _ = greatest(tops)
        add(f"{layer}_edge_bottom", f"{layer} at side edges, bottom", bottom, list(edges), "least")
        add(f"{layer}_edge_top", f"{layer} at side edges, top", top, list(edges), "greatest")
        for cell, sides in over(field).items():
            odd = [side for side in ("left", "right") if sides[side] != [(bottom, top)]]
            if odd:
                where = "both edges" if len(odd) == 2 and sides["left"] == sides["right"] else f"its {odd[0]} edge"
                spans = " and ".join(f"{b} to {t}" for b, t in sides[odd[0]])
                remarks.append(f"{cell} has {layer} from {spans} um at {where}.")
                if len(odd) == 2 and sides["left"] != sides["right"]:
                    spans = " and ".join(f"{b} to {t}" for b, t in sides["right"])
                    remarks.append(f"{cell} has {layer} from {spans} um at its right edge.")
        missing = [cell for cell in measured if field not in measured[cell]]
        if missing:
            remarks.append(f"{', '.join(missing)} contain no {layer}.")

    # overall extents
    for layer in ("nsdm", "psdm", "hvtp"):
        extents = over(f"{layer}_extent")
        bottom, low_cells = least({cell: extent[0] for cell, extent in extents.items()})
        top, high_cells = greatest({cell: extent[1] for cell, extent in extents.items()})
        add(None, f"{layer} overall, bottom", bottom, list(extents), setter("least", low_cells, extents))
        add(None, f"{layer} overall, top", top, list(extents), setter("greatest", high_cells, extents))

    # devices
    for kind, label in (("ndev", "n channels"), ("pdev", "p channels")):
        value, _ = least(over(kind, pick=lambda extent: extent[0]))
        add(f"{kind}_bottom", f"{label}, bottom", value, LOGIC, "least")
        value, _ = greatest(over(kind, pick=lambda extent: extent[1]))
        add(f"{kind}_top", f"{label}, top", value, LOGIC, "greatest")
    value, cells = least(over("hvt_gate_edge"))
    add("hvt_gate_edge", "hvt pFET gate to side edge", value, LOGIC, setter("least", cells, LOGIC))
    value, cells = least(over("hvt_gate_bottom"))
    add("hvt_gate_bottom", "hvt pFET gate, bottom", value, LOGIC, setter("least", cells, LOGIC))
    value, cells = least(over("diff_edge"))
    add("diff_edge", "diffusion to side edge", value, LOGIC, setter("least", cells, LOGIC))

    # pin layers
    for field, kind in (("signal_pin_layers", "Signal pins"), ("rail_pin_layers", "VGND and VPWR")):
        cells_by_layer = {}
        for cell, layers in over(field).items():
            for layer in layers:
                cells_by_layer.setdefault(layer, []).append(cell)
        found = sorted(cells_by_layer.items(), key=lambda entry: -len(entry[1]))
        places = " and ".join(f"{layer} ({short_cells(cells)})" for layer, cells in found)
        remarks.append(f"{kind} are labelled on {places}.")

    lvtn = [cell for cell, m in measured.items() if m["lvtn"]]
    remarks.append(f"lvtn is drawn in {', '.join(lvtn)}." if lvtn else "No cell contains lvtn.")
    return values, rows, remarks


# INPUT AND OUTPUT

def load(path):
    return kit.read_gds(path, TemplateError)


def measure(path):
    layout = load(path)
    measured = {name: measure_cell(layout, name) for name in CELLS}
    values, rows, remarks = reduce_cells(measured, layout.dbu)
    return measured, values, rows, remarks


def number(value):
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def show_path(path):
    root = os.environ.get("PDK_ROOT")
    if root and os.path.abspath(path).startswith(os.path.abspath(root) + os.sep):
        return "$PDK_ROOT" + os.path.abspath(path)[len(os.path.abspath(root)):]
    return os.path.basename(path)


def write_tcl(path, values):
    lines = [f"# generated by {COMMAND}"]
    lines += [f"set tpl({key}) {number(value)}" for key, value in values.items()]
    with open(path, "w") as out:
        out.write("\n".join(lines) + "\n")


def write_doc(path, gds, rows, remarks):
    table = [("Item", "Value (um)", "Kit cells", "Reduction")]
    table += [(item, number(value), cells, reduction) for item, value, cells, reduction in rows]

    text = [
        f".. generated by {COMMAND}",
        "",
        "Row template",
        "============",
        "",
        "The lull_sc cells are placed on the sky130_fd_sc_hd rows and abut its cells, so every edge",
        f"that abutment depends on is read from the hd GDS of the PDK ({show_path(gds)}).",
        "We measure seven hd cells and reduce each item over them as the table states.",
        "Cell names are given without the sky130_fd_sc_hd\\_\\_ prefix, and \"logic\" stands for",
        "inv_1, nand2_1, a21oi_1, fa_1 and dfrtp_1. Values are in um on the 0.005 um grid.",
        "Y is measured from the bottom of the cell, and the side edges are x = 0 and x = cell width.",
        "",
        *rst.simple_table(table[0], table[1:], caption=None),
        "",
        "The tap cell is left out of the nsdm and psdm edge rows because its implants are swapped",
        "around the well and substrate taps. Its edges are listed in the notes below.",
        "Channels are poly over diff, split by nsdm and psdm, and the hvt pFET gates are poly over",
        "diff inside nwell. A pin layer is a layer whose labels carry the pin names.",
        "",
        "Notes on the kit geometry:",
        "",
        *[f"- {remark}" for remark in remarks],
        "",
        "The same values are written to layout/template_numbers.tcl for the Magic template.",
    ]
    with open(path, "w") as out:
        out.write("\n".join(text) + "\n")


def main(argv=None):
    root = os.environ.get("PDK_ROOT")
    kit_gds = os.path.join(root, kit.HD_GDS) if root else None
    parser = argparse.ArgumentParser(prog=COMMAND, description="Measure the row template on the hd GDS.")
    parser.add_argument("--gds", default=kit_gds)
    parser.add_argument("--doc", default="doc/template.rst")
    parser.add_argument("--tcl", default="layout/template_numbers.tcl")
    args = parser.parse_args(argv)

    try:
        if args.gds is None:
            raise TemplateError("PDK_ROOT is not set and no --gds was given")
        measured, values, rows, remarks = measure(args.gds)
    except TemplateError as error:
        print(f"template: error: {error}", file=sys.stderr)
        return 1
    write_tcl(args.tcl, values)
    write_doc(args.doc, args.gds, rows, remarks)
    return 0


if __name__ == "__main__":
    sys.exit(main())
