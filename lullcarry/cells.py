import itertools
import re
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import parse_boolean_function

SUPPLIES = ("VPWR", "VGND", "VPB", "VNB")
KIT_LIBERTY = Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd" / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
SEQUENTIAL_GROUPS = ("ff", "latch", "ff_bank", "latch_bank", "statetable")

# Output functions in Liberty syntax, one entry a cell
FUNCTIONS = {
    "lull_sc__majinv_1": {"COUT_N": "!((A&B) | (CIN&(A|B)))"},
    "lull_sc__suminv_1": {"SUM_N": "!((A&B&CIN) | ((A|B|CIN)&COUT_N))"},
    "lull_sc__gcarry2inv_1": {"COUT_N": "!(G1 | (P1&(G0 | (P0&CIN))))"},
    "lull_sc__schinv_1": {"Y": "!A"},
}


class CellError(Exception):
    pass


@dataclass(frozen=True)
class Arc:
    pin: str
    output: str
    sense: str  # negative_unate, positive_unate or non_unate
    states: tuple  # side-input vectors that let the pin through, each a tuple of (pin, level)


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple  # in the netlist's order
    inputs: tuple
    outputs: tuple
    functions: dict  # output -> Liberty function text

    def evaluate(self, output, levels):
        """The output's level for a dict of input levels."""
        expression = parse_boolean_function(self.functions[output])
        value = expression.subs({name: bool(levels[name]) for name in self.inputs})
        if value not in (True, False):
            raise CellError(f"{self.name}: {output} does not reduce to a level for {levels}")
        return int(bool(value))

    def output_rises(self, arc, state, rising):
        """Whether the arc's output rises when its pin takes the given edge in a side state."""
        return self.evaluate(arc.output, dict(state) | {arc.pin: 1 if rising else 0}) == 1

    def vectors(self):
        """Every input vector, as dicts, in binary order of the inputs."""
        for levels in itertools.product((0, 1), repeat=len(self.inputs)):
            yield dict(zip(self.inputs, levels))

    def arcs(self):
        found = []
        for output in self.outputs:
            for pin in self.inputs:
                others = [name for name in self.inputs if name != pin]
                states = []
                senses = set()
                for levels in itertools.product((0, 1), repeat=len(others)):
                    side = dict(zip(others, levels))
                    low = self.evaluate(output, {**side, pin: 0})
                    high = self.evaluate(output, {**side, pin: 1})
                    if low != high:
                        states.append(tuple(sorted(side.items())))
                        senses.add("positive_unate" if high > low else "negative_unate")
                if not states:
                    continue
                sense = senses.pop() if len(senses) == 1 else "non_unate"
                found.append(Arc(pin, output, sense, tuple(states)))
        return found


def when(levels):
    """A Liberty condition for a set of pin levels, such as A&!B."""
    return "&".join(name if level else f"!{name}" for name, level in levels)


SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.IGNORECASE)


def read_ports(netlist, name):
    """Port order of the named subcircuit in a SPICE netlist."""
    path = Path(netlist)
    if not path.is_file():
        raise CellError(f"no netlist {path}")
    lines = path.read_text().splitlines()
    for number, line in enumerate(lines):
        match = SUBCKT.match(line.strip())
        if match and match.group(1) == name:
            ports = match.group(2).split()
            for follow in lines[number + 1:]:
                if not follow.startswith("+"):
                    break
                ports += follow[1:].split()
            return tuple(port for port in ports if "=" not in port)
    raise CellError(f"{path} has no .subckt {name}")


@dataclass(frozen=True)
class KitCell:
    name: str
    inputs: tuple  # in the Liberty's order
    functions: dict  # output -> Liberty function text
    area: float  # um2
    sequential: bool


def _text(value):
    return str(value).strip().strip('"').strip()


def read_kit(path, names):
    """Pin directions, output functions and area of the named cells from the kit's Liberty."""
    path = Path(path)
    if not path.is_file():
        raise CellError(f"no kit Liberty {path}")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise CellError(f"{path}: cannot parse ({error})") from None
    groups = {}
    for group in library.get_groups("cell"):
        if group.args:
            groups[_text(group.args[0])] = group
    found = {}
    for name in names:
        if name not in groups:
            raise CellError(f"{path} has no cell {name}")
        group = groups[name]
        sequential = any(group.get_groups(kind) for kind in SEQUENTIAL_GROUPS)
        inputs, functions = [], {}
        for pin in group.get_groups("pin"):
            pin_name = _text(pin.args[0]) if pin.args else ""
            direction = _text(pin["direction"]) if pin["direction"] is not None else ""
            if direction == "input":
                inputs.append(pin_name)
            elif direction == "output":
                if pin["function"] is None:
                    raise CellError(f"{path}: output {pin_name} of {name} has no function")
                functions[pin_name] = _text(pin["function"])
            else:
                raise CellError(f"{path}: pin {pin_name} of {name} has direction {direction or 'none'}")
        if not functions:
            raise CellError(f"{path}: {name} has no output")
        area = group["area"]
        try:
            area = float(area)
        except (TypeError, ValueError):
            raise CellError(f"{path}: {name} has no readable area") from None
        if not area > 0:
            raise CellError(f"{path}: {name} has area {area}")
        found[name] = KitCell(name, tuple(inputs), functions, area, sequential)
    return found


def describe(name, netlist, functions=None):
    """The cell's ports from its netlist, checked against its function.

    The functions of our cells are listed in FUNCTIONS, and those of the kit's
    cells are passed in from its Liberty.
    """
    if functions is None:
        if name not in FUNCTIONS:
            raise CellError(f"{name} has no function in lullcarry.cells")
        functions = FUNCTIONS[name]
    ports = read_ports(netlist, name)
    missing = [supply for supply in SUPPLIES if supply not in ports]
    if missing:
        raise CellError(f"{name}: netlist lacks the supply ports {', '.join(missing)}")
    outputs = tuple(port for port in ports if port in functions)
    if set(outputs) != set(functions):
        raise CellError(f"{name}: outputs {sorted(functions)} are not all ports of the netlist")
    inputs = tuple(port for port in ports if port not in SUPPLIES and port not in functions)
    used = set()
    for output, text in functions.items():
        try:
            used |= {str(symbol) for symbol in parse_boolean_function(text).free_symbols}
        except Exception as error:
            raise CellError(f"{name}: cannot read the function of {output}: {error}") from None
    if used != set(inputs):
        raise CellError(f"{name}: the functions use {sorted(used)}, the netlist has inputs {list(inputs)}")
    return Cell(name, ports, inputs, outputs, dict(functions))
