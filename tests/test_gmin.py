import ast
import importlib.util
import re
from pathlib import Path

import pytest

from lullcarry import (blocktiming, cells, characterise, crosscheck, devicestudy, groupfloor, hysteresis, minvdd,
                       operating, registerfloor, sequential, spice, vth)
from made_up import CORNER, GRID, MAJINV, ROOT

CASES = Path(__file__).parent / "cases" / "gmin"
SCHINV = ROOT / "views" / "cdl" / "lull_sc__schinv_1.cdl"
OUR_CELLS = [ROOT / "views" / "cdl" / f"{cell}.cdl" for cell in groupfloor.OUR_CELLS]
HEADER = Path(__file__).parent / "cases" / "minvdd" / "header.spice"
SUPPLY = operating.supply()

# Modules that start ngspice and the decks that each writes. spice.py is the
# driver that the others call, and floorrecord.py asks ngspice only for its
# version; neither writes a deck. groupfloor.py runs its deck through
# registerfloor's runner, so the search below does not find it.
DRIVERS = {"lullcarry/spice.py", "lullcarry/floorrecord.py"}
MODULES = {
    "lullcarry/devicestudy.py", "lullcarry/registerfloor.py", "lullcarry/groupfloor.py", "lullcarry/minvdd.py",
    "lullcarry/vth.py", "lullcarry/hysteresis.py", "lullcarry/crosscheck.py", "lullcarry/characterise.py",
    "lullcarry/sequential.py", "lullcarry/blocktiming.py", "benches/characterise/energy_tail.py",
}


# OPTION CHECK

def logical_lines(deck):
    lines = []
    for line in deck.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def option_settings(deck):
    """(name, value, in the control block) of every option that the deck sets, in order."""
    found = []
    control = False
    for line in logical_lines(deck):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".control":
            control = True
        elif keyword == ".endc":
            control = False
        elif keyword in ((("option", "options") if control else (".option", ".options", ".opt"))):
            text = re.sub(r"\s*=\s*", "=", line.split(None, 1)[1] if len(words) > 1 else "")
            for word in text.split():
                name, _, value = word.partition("=")
                found.append((name.lower(), value, control))
    return found


def number(value):
    try:
        return float(value)
    except ValueError:
        return None


def missing_options(deck):
    """What the deck lacks of the characteriser's options, or sets to another value; empty when it matches."""
    settings = option_settings(deck)
    problems = []
    for wanted in characterise.SPICE_OPTIONS.split():
        name, _, value = wanted.partition("=")
        values = [(given, control) for key, given, control in settings if key == name.lower()]
        if not any(not control and number(given) == number(value) for given, control in values):
            problems.append(f"no .option {wanted}")
        problems += [f"{name} set to {given}" for given, _ in values if number(given) != number(value)]
    return problems


def test_characteriser_gmin_is_below_the_kit_default():
    assert characterise.SPICE_OPTIONS == "gmin=1e-15"
    assert missing_options(".option gmin=1e-15\n") == []


@pytest.mark.parametrize("deck, problems", [
    ("* no options\n.end\n", ["no .option gmin=1e-15"]),
    (".option reltol=1e-4\n", ["no .option gmin=1e-15"]),
    (".option gmin=1e-14\n", ["no .option gmin=1e-15", "gmin set to 1e-14"]),
    (".option gmin=9.9e-16\n", ["no .option gmin=1e-15", "gmin set to 9.9e-16"]),
    (".option gmin=1e-15x\n", ["no .option gmin=1e-15", "gmin set to 1e-15x"]),
    (".option gmin=\n", ["no .option gmin=1e-15", "gmin set to "]),
    ("* .option gmin=1e-15\n", ["no .option gmin=1e-15"]),
    (".control\noption gmin=1e-15\n.endc\n", ["no .option gmin=1e-15"]),
    (".option gmin=1e-15\n.control\noption gmin=1e-12\n.endc\n", ["gmin set to 1e-12"]),
    (".option gmin=1e-15\n.option gmin=1e-12\n", ["gmin set to 1e-12"]),
])
def test_deck_without_the_option_fails(deck, problems):
    assert missing_options(deck) == problems


@pytest.mark.parametrize("deck", [
    ".option gmin=1e-15\n", ".OPTIONS reltol=1e-4 GMIN=1e-15\n", ".option gmin = 1e-15\n",
    ".option reltol=1e-4\n+ gmin=1e-15\n", ".option gmin=1e-15\n.control\noption gmin=1e-15\n.endc\n",
])
def test_deck_with_the_option_passes(deck):
    assert missing_options(deck) == []


def test_planted_register_deck_without_the_option_fails():
    planted = (CASES / "register_without_gmin.spice").read_text()
    assert planted.startswith("* python3 -m lullcarry.registerfloor: sky130_fd_sc_hd__dfrtp_1")
    assert missing_options(planted) == ["no .option gmin=1e-15"]


def test_rendered_deck_without_its_option_line_fails():
    deck = registerfloor.deck_text("ss", 0, SUPPLY)
    assert missing_options(deck) == []
    stripped = "\n".join(line for line in deck.splitlines() if not line.startswith(".option"))
    assert missing_options(stripped) == ["no .option gmin=1e-15"]


# MODULES THAT START NGSPICE

def starts_ngspice(path):
    """Whether the file calls spice.Pipe or passes the word ngspice to a call, such as subprocess.run."""
    for node in ast.walk(ast.parse(path.read_text(), str(path))):
        if not isinstance(node, ast.Call):
            continue
        function = node.func
        name = function.attr if isinstance(function, ast.Attribute) else getattr(function, "id", None)
        if name == "Pipe":
            return True
        for argument in [*node.args, *(keyword.value for keyword in node.keywords)]:
            if any(isinstance(inner, ast.Constant) and inner.value == "ngspice" for inner in ast.walk(argument)):
                return True
    return False


def simulating_files(root=ROOT):
    files = [*sorted((root / "lullcarry").glob("*.py")), *sorted((root / "benches").rglob("*.py"))]
    return {path.relative_to(root).as_posix() for path in files if starts_ngspice(path)}


def test_every_module_that_starts_ngspice_is_checked():
    assert simulating_files() <= MODULES | DRIVERS
    assert all((ROOT / name).is_file() for name in MODULES | DRIVERS)


def test_new_bench_is_caught(tmp_path):
    for folder in ("lullcarry", "benches/made_up"):
        (tmp_path / folder).mkdir(parents=True)
    (tmp_path / "lullcarry" / "quiet.py").write_text("import subprocess\nsubprocess.run(['yosys', '-q'])\n")
    (tmp_path / "lullcarry" / "piped.py").write_text("from lullcarry import spice\nspice.Pipe('a.sp', '.')\n")
    (tmp_path / "lullcarry" / "batch.py").write_text(
        "import subprocess\nsubprocess.run(['ngspice', '-b', 'a.sp'])\n")
    (tmp_path / "benches" / "made_up" / "which.py").write_text("import shutil\nshutil.which('ngspice')\n")
    assert simulating_files(tmp_path) == {"lullcarry/piped.py", "lullcarry/batch.py",
                                          "benches/made_up/which.py"}


# DECKS AS EACH MODULE WRITES THEM

class Started(Exception):
    pass


def first_decks(monkeypatch, *calls):
    """The deck of each call, read where spice.Pipe would start ngspice on it."""
    decks = []

    class Stop:
        def __init__(self, deck, folder, *rest, **named):
            decks.append((Path(folder) / deck).read_text())
            raise Started

    monkeypatch.setattr(spice, "Pipe", Stop)
    for call in calls:
        with pytest.raises(Started):
            call()
    return decks


def carry():
    return cells.describe("lull_sc__majinv_1", MAJINV)


def devicestudy_decks(tmp_path, monkeypatch):
    return [devicestudy.inverter_deck(corner, device, SUPPLY)
            for corner in devicestudy.CORNERS for device in devicestudy.P_DEVICES] + \
        [devicestudy.length_deck(SUPPLY)]


def registerfloor_decks(tmp_path, monkeypatch):
    netlist = tmp_path / "register.spice"
    netlist.write_text(Path(registerfloor.register_source()).read_text(errors="replace"))
    return [registerfloor.deck_text(process, 0, SUPPLY, netlist=source)
            for process in registerfloor.PROCESSES for source in (None, netlist)]


def groupfloor_decks(tmp_path, monkeypatch):
    return [groupfloor.deck_text(process, 0, SUPPLY, OUR_CELLS) for process in registerfloor.PROCESSES]


def minvdd_decks(tmp_path, monkeypatch):
    decks = []
    for condition in (minvdd.Condition("ss", 0, "ss_000C_0v55"), minvdd.Condition("fs", 85),
                      minvdd.Condition("tt", 25, "tt_025C_0v55", str(HEADER))):
        path = tmp_path / f"{condition.process}.spice"
        minvdd.write_deck(path, carry(), MAJINV, condition, SUPPLY)
        decks.append(path.read_text())
    return decks


def vth_decks(tmp_path, monkeypatch):
    sizes = list(vth.REFERENCES)
    names = " ".join(f"i(vd_{index})" for index in range(len(sizes)))
    vth.write_deck("sweep.spice", tmp_path / "sweep.spice", sizes, own_gate=False, OUTPUT="sweep.dat",
                   VECTORS=names)
    vth.write_deck("bisect.spice", tmp_path / "bisect.spice", sizes, own_gate=True)
    return [(tmp_path / name).read_text() for name in ("sweep.spice", "bisect.spice")]


def hysteresis_decks(tmp_path, monkeypatch):
    cell = cells.describe("lull_sc__schinv_1", SCHINV)
    found = hysteresis.arcs(cell)
    decks = []
    for template in ("sweep.sp.in", "ramp.sp.in"):
        for header in (None, HEADER):
            path = tmp_path / template
            hysteresis.write_deck(template, path, cell, CORNER, SCHINV, header, found)
            decks.append(path.read_text())
    return decks


def crosscheck_decks(tmp_path, monkeypatch):
    decks = []
    for header in (None, HEADER):
        decks.append(crosscheck.leakage_deck(carry(), CORNER, MAJINV, header)[0])
        decks.append(crosscheck.cell_deck(carry(), CORNER, MAJINV, header, "test", "pwl(0 0 1 0)", 1e-18))
    return decks


def characterise_decks(tmp_path, monkeypatch):
    return first_decks(
        monkeypatch,
        lambda: characterise.measure_kit_grid(CORNER, tmp_path / "kit_grid"),
        lambda: characterise.measure_grid(CORNER, tmp_path / "grid"),
        lambda: characterise.characterise_pin(carry(), "A", MAJINV, CORNER, GRID, tmp_path / "arc"),
        lambda: characterise.characterise_static(carry(), MAJINV, CORNER, tmp_path / "static"))


def sequential_decks(tmp_path, monkeypatch):
    return first_decks(
        monkeypatch,
        lambda: sequential.open_pipe(CORNER, tmp_path / "register", 1e-15),
        lambda: sequential.measure_kit_grid(CORNER, tmp_path / "grid"))


def blocktiming_decks(tmp_path, monkeypatch):
    netlists = dict(zip(groupfloor.OUR_CELLS, OUR_CELLS))
    kit_netlist = Path(characterise.kit_paths()[1])
    deck, _ = blocktiming.chain_deck(blocktiming.chain_instances(), netlists, kit_netlist, CORNER, 1e-6,
                                     {"rise": 1e-15, "fall": 1e-15})
    return [deck]


def energy_tail_decks(tmp_path, monkeypatch):
    path = ROOT / "benches" / "characterise" / "energy_tail.py"
    spec = importlib.util.spec_from_file_location("energy_tail", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    cell = carry()
    arc = cell.arcs()[0]
    return first_decks(monkeypatch, lambda: module.tail(cell, MAJINV, arc, True, CORNER, GRID, 0, 0,
                                                        tmp_path / "tail"))


RENDERERS = {
    "lullcarry/devicestudy.py": devicestudy_decks,
    "lullcarry/registerfloor.py": registerfloor_decks,
    "lullcarry/groupfloor.py": groupfloor_decks,
    "lullcarry/minvdd.py": minvdd_decks,
    "lullcarry/vth.py": vth_decks,
    "lullcarry/hysteresis.py": hysteresis_decks,
    "lullcarry/crosscheck.py": crosscheck_decks,
    "lullcarry/characterise.py": characterise_decks,
    "lullcarry/sequential.py": sequential_decks,
    "lullcarry/blocktiming.py": blocktiming_decks,
    "benches/characterise/energy_tail.py": energy_tail_decks,
}


def test_every_module_has_its_decks_rendered():
    assert set(RENDERERS) == MODULES


@pytest.mark.parametrize("module", sorted(RENDERERS))
def test_decks_run_at_the_characteriser_gmin(module, tmp_path, monkeypatch):
    decks = RENDERERS[module](tmp_path, monkeypatch)
    assert decks
    failing = [(index, deck.splitlines()[0], found) for index, deck in enumerate(decks)
               if (found := missing_options(deck))]
    assert failing == []
