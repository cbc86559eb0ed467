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


# MODEL SECTIONS
# For a .lib line ngspice reads the files of every section of the library, 19
# of them in the kit's combined models and about 10 s of loading, and keeps
# one. The decks therefore take the lines of the one section instead, with
# its paths made absolute, which gives ngspice the same models.

LIBRARY_READS = (".include", ".inc", ".lib")


def section_lines(library, section, error):
    """Lines of one section of a model library, comments left out and every path read made absolute."""
    path = Path(library)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as problem:
        raise error(f"cannot read the model library {path}: {problem}") from None
    starts = [index for index, line in enumerate(lines)
              if [word.lower() for word in line.split()] == [".lib", section.lower()]]
    if len(starts) != 1:
        raise error(f"{path}: {len(starts)} sections named {section}")

    body = []
    for line in lines[starts[0] + 1:]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".endl":
            if not body:
                raise error(f"{path}: section {section} is empty")
            return body
        if keyword in LIBRARY_READS:
            if len(words) != (3 if keyword == ".lib" else 2):
                raise error(f"{path}: unreadable line in section {section}: {line.strip()}")
            target = Path(os.path.normpath(path.parent / words[1].strip("\"'")))
            body.append(" ".join([words[0], str(target), *words[2:]]))
        else:
            body.append(line)
    raise error(f"{path}: section {section} has no .endl")


def model_lines(process, error):
    """The section of the kit's combined models for a process, as lines for a deck."""
    return section_lines(Path(model_root(error)) / MODEL_LIBRARY, process, error)


def read_gds(path, error):
    if not os.path.isfile(path):
        raise error(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as problem:
        raise error(f"{path}: cannot read GDS ({problem})") from None
    return layout
