import os
from pathlib import Path

import klayout.db as db

MODEL_LIBRARY = Path("sky130A") / "libs.tech" / "combined" / "sky130.lib.spice"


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
