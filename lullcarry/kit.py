import os
from pathlib import Path

import klayout.db as db

MODEL_LIBRARY = Path("sky130A") / "libs.tech" / "combined" / "sky130.lib.spice"
HD_GDS = Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd" / "gds" / "sky130_fd_sc_hd.gds"

# GDS layer and datatype
GDS_LAYERS = {
    "prBoundary": (236, 0),
    "areaid.sc": (81, 4),
    "nwell": (64, 20),
    "diff": (65, 20),
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "li1.pin": (67, 16),
    "li1.label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.pin": (68, 16),
    "met1.label": (68, 5),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "hvtp": (78, 44),
    "npc": (95, 20),
    "lvtn": (125, 44),
}


def model_root(error):
    """PDK_ROOT, once the combined model library is found under it."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise error("PDK_ROOT is not set")
    library = Path(root) / MODEL_LIBRARY
    if not library.is_file():
        raise error(f"no model library at {library}")
    return root


def read_gds(path, error):
    if not os.path.isfile(path):
        raise error(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as problem:
        raise error(f"{path}: cannot read GDS ({problem})") from None
    return layout
