import argparse
import json
import math
import os
import random
import re
import shutil
import subprocess
import sys
import tempfile
import time
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from lullcarry import operating

REPOSITORY = Path(__file__).resolve().parents[1]
COMMAND = "python3 -m lullcarry.blockfunction"
TOP = "accumulator"
RTL = (REPOSITORY / "block" / "rtl" / "accumulator.v", REPOSITORY / "block" / "rtl" / "event_frontend.v")
ADDER_MAP = REPOSITORY / "block" / "synth" / "adder_map.v"
KIT_MAP = REPOSITORY / "block" / "synth" / "fa_ripple_map.v"
MODELS = REPOSITORY / "views" / "verilog"
LIBRARY = REPOSITORY / "views" / "lib"
KIT_LIBRARY = REPOSITORY / "views" / "lib" / "kit"
KIT_MODELS = ("primitives.v", "sky130_fd_sc_hd.v")

# Only the kit's registers take UNIT_DELAY; its gates have no delay, so the
# clock tree has no skew and every register changes 1 ns after the edge.
KIT_DEFINES = ("FUNCTIONAL", "UNIT_DELAY=#1")

GROUP_CARRY = "lull_sc__gcarry2inv_1"
CARRY = "lull_sc__majinv_1"
SUM = "lull_sc__suminv_1"
FULL_ADDER = "sky130_fd_sc_hd__fa_1"
SCHMITT_PREFIX = "lull_sc__sch"
SUPPLIES = {"VPWR": 1, "VPB": 1, "VGND": 0, "VNB": 0}
TIE_CELL = "sky130_fd_sc_hd__conb_1"

# STIMULUS
EVENTS = 20000
SEED = 1
EXHAUSTIVE_WIDTH = 4
RESET_CYCLES = 2
PHASE_CYCLES = (1, 4)  # least and most cycles of an event's low and high phases
ENABLE_ODDS = 0.85  # chance that enable is high in a cycle of the high phase
SETTLE_CYCLES = 6  # after the last event, more than the four edges from event to sum

# Inputs change only in the middle half of a cycle and the totals are sampled
# at seven eighths, so a change is never nearer an edge than a quarter period.
WINDOW = (0.25, 0.75)
SAMPLE = 0.875
SIGNALS = ("rst_n", "event_raw", "enable", "word")


class FunctionError(Exception):
    pass


class NetlistError(FunctionError):
    pass


# NETLIST READING

@dataclass
class Instance:
    cell: str
    name: str
    pins: dict  # pin name to connected net text; positional connections are keyed by their index


@dataclass
class Module:
    name: str
    ports: list = field(default_factory=list)
    directions: dict = field(default_factory=dict)  # port name to (direction, width)
    supplies: set = field(default_factory=set)  # nets declared supply0 or supply1
    instances: list = field(default_factory=list)


TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/)
  | (?P<attribute>\(\*(?!\)).*?\*\))
  | (?P<directive>`[A-Za-z_]\w*[^\n]*)
  | (?P<escaped>\\\S+)
  | (?P<number>\d*\s*'[sS]?[bBoOdDhH]\s*[0-9a-fA-FxXzZ_?]+|\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<string>"(?:[^"\\\n]|\\.)*")
  | (?P<symbol>[()\[\]{},;.:#=~&|^!?+\-*/<>@])
""", re.S | re.X)
DIRECTIVES = {"timescale", "default_nettype", "celldefine", "endcelldefine", "resetall"}
DIRECTIONS = {"input", "output", "inout"}
NETS = {"wire", "reg", "tri", "supply0", "supply1", "wand", "wor", "logic"}
SKIPPED = {"assign", "parameter", "localparam", "defparam"}
BEHAVIOUR = {"always", "initial", "function", "task", "generate", "begin", "module", "specify"}


def tokens(text, where):
    found = []
    position = 0
    while position < len(text):
        if text.startswith("/*", position) and "*/" not in text[position + 2:]:
            raise NetlistError(f"{where}: line {text.count(chr(10), 0, position) + 1}: comment never closed")
        match = TOKEN.match(text, position)
        if match is None:
            line = text.count("\n", 0, position) + 1
            raise NetlistError(f"{where}: line {line}: cannot read {text[position:position + 20]!r}")
        kind = match.lastgroup
        value = match.group()
        line = text.count("\n", 0, position) + 1
        position = match.end()
        if kind in ("space", "comment", "attribute"):
            continue
        if kind == "directive":
            directive = value[1:].split()[0]
            if directive not in DIRECTIVES:
                raise NetlistError(f"{where}: line {line}: compiler directive `{directive} in a netlist")
            continue
        if kind == "escaped":
            value = value[1:]
        found.append((kind, value, line))
    return found


def _split(items, separator=","):
    """Token lists between separators at bracket depth 0."""
    parts, current, depth = [], [], 0
    for item in items:
        if item[1] in "([{" and item[0] == "symbol":
            depth += 1
        elif item[1] in ")]}" and item[0] == "symbol":
            depth -= 1
        if depth == 0 and item[0] == "symbol" and item[1] == separator:
            parts.append(current)
            current = []
        else:
            current.append(item)
    parts.append(current)
    return parts


def _text(items):
    return " ".join(value for _, value, _ in items)


def _width(items, where):
    """Width of a declaration's range [msb:lsb], or 1 without one."""
    if not items or items[0][1] != "[":
        return 1, items
    try:
        close = next(index for index, item in enumerate(items) if item[1] == "]")
        msb, lsb = _text(items[1:close]).split(":")
        return abs(int(msb) - int(lsb)) + 1, items[close + 1:]
    except (StopIteration, ValueError):
        raise NetlistError(f"{where}: line {items[0][2]}: cannot read the range {_text(items[:6])}") from None


def _declare(module, direction, items, where):
    while items and items[0][1] in NETS | {"signed"}:
        items = items[1:]
    width, items = _width(items, where)
    for part in _split(items):
        if len(part) != 1 or part[0][0] not in ("name", "escaped"):
            raise NetlistError(f"{where}: line {part[0][2] if part else '?'}: cannot read the port {_text(part)!r}")
        module.directions[part[0][1]] = (direction, width)
    return [part[0][1] for part in _split(items)]


def _instance(module, statement, where):
    line = statement[0][2]
    cell = statement[0][1]
    rest = statement[1:]
    if rest and rest[0][1] == "#":
        if len(rest) < 2 or rest[1][1] != "(":
            raise NetlistError(f"{where}: line {line}: cannot read the parameters of {cell}")
        depth, index = 0, 1
        for index in range(1, len(rest)):
            depth += {"(": 1, ")": -1}.get(rest[index][1], 0)
            if depth == 0:
                break
        rest = rest[index + 1:]
    closing, depth = None, 0
    for index, item in enumerate(rest[1:], 1):
        depth += {"(": 1, ")": -1}.get(item[1], 0) if item[0] == "symbol" else 0
        if depth == 0:
            closing = index
            break
    if len(rest) < 3 or rest[0][0] not in ("name", "escaped") or rest[1][1] != "(" or closing != len(rest) - 1:
        raise NetlistError(f"{where}: line {line}: cannot read the statement {_text(statement[:8])!r}")
    name = rest[0][1]
    inner = rest[2:-1]
    pins = {}
    if inner:
        for index, part in enumerate(_split(inner)):
            if part and part[0][1] == ".":
                if len(part) < 4 or part[1][0] not in ("name", "escaped") or part[2][1] != "(" or part[-1][1] != ")":
                    raise NetlistError(f"{where}: line {line}: cannot read the connection {_text(part)!r} of {name}")
                pins[part[1][1]] = _text(part[3:-1])
            else:
                pins[index] = _text(part)
    module.instances.append(Instance(cell, name, pins))


def parse_netlist(netlist):
    """Modules of a gate-level netlist by name. Behavioural code is refused."""
    path = Path(netlist)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"cannot read the netlist {path}: {error}") from None
    where = str(path)
    items = tokens(text, where)
    if not items:
        raise NetlistError(f"{where}: empty netlist")

    modules = {}
    position = 0
    while position < len(items):
        kind, value, line = items[position]
        if value != "module":
            raise NetlistError(f"{where}: line {line}: {value!r} outside a module")
        if position + 1 >= len(items) or items[position + 1][0] not in ("name", "escaped"):
            raise NetlistError(f"{where}: line {line}: module without a name")
        module = Module(items[position + 1][1])
        position += 2

        # HEADER
        end = next((index for index in range(position, len(items)) if items[index][1] == ";"), None)
        if end is None:
            raise NetlistError(f"{where}: line {line}: module {module.name} has no header")
        header = items[position:end]
        if header and header[0][1] == "(" and header[-1][1] == ")":
            direction = None
            for part in _split(header[1:-1]):
                if not part:
                    continue
                if part[0][1] in DIRECTIONS:
                    direction = part[0][1]
                    module.ports += _declare(module, direction, part[1:], where)
                elif direction is not None:
                    module.ports += _declare(module, direction, part, where)
                elif len(part) == 1 and part[0][0] in ("name", "escaped"):
                    module.ports.append(part[0][1])
                else:
                    raise NetlistError(f"{where}: line {part[0][2]}: cannot read the port {_text(part)!r}")
        elif header:
            raise NetlistError(f"{where}: line {line}: cannot read the header of module {module.name}")
        position = end + 1

        # BODY
        while True:
            if position >= len(items):
                raise NetlistError(f"{where}: module {module.name} has no endmodule")
            kind, value, line = items[position]
            if value == "endmodule":
                position += 1
                break
            end, depth = position, 0
            while end < len(items):
                symbol = items[end][1] if items[end][0] == "symbol" else ""
                if symbol in ("(", "[", "{"):
                    depth += 1
                elif symbol in (")", "]", "}"):
                    depth -= 1
                elif symbol == ";" and depth == 0:
                    break
                elif items[end][1] in ("endmodule", "module") and items[end][0] == "name":
                    raise NetlistError(f"{where}: line {line}: statement {value!r} never ends")
                end += 1
            if end >= len(items):
                raise NetlistError(f"{where}: line {line}: statement {value!r} never ends")
            statement = items[position:end]
            position = end + 1
            if kind not in ("name", "escaped"):
                raise NetlistError(f"{where}: line {line}: cannot read the statement {_text(statement[:8])!r}")
            if value in DIRECTIONS:
                _declare(module, value, statement[1:], where)
            elif value in ("supply0", "supply1"):
                module.supplies.update(_declare(Module(module.name), value, statement[1:], where))
            elif value in NETS or value in SKIPPED:
                continue
            elif value in BEHAVIOUR:
                raise NetlistError(f"{where}: line {line}: {value} in a gate-level netlist")
            else:
                _instance(module, statement, where)

        if module.name in modules:
            raise NetlistError(f"{where}: module {module.name} is defined twice")
        for port in module.ports:
            if port not in module.directions:
                raise NetlistError(f"{where}: port {port} of {module.name} has no direction")
        modules[module.name] = module
    return modules


def _top(modules, top, where):
    if top not in modules:
        raise NetlistError(f"{where}: no module {top}")
    return modules[top]


def leaf_instances(netlist, top=TOP):
    """(hierarchical name, cell) of every leaf instance under the top module."""
    modules = parse_netlist(netlist)
    _top(modules, top, netlist)

    def walk(name, prefix, path):
        if name in path:
            raise NetlistError(f"{netlist}: module {name} instantiates itself")
        for instance in modules[name].instances:
            full = prefix + instance.name
            if instance.cell in modules:
                yield from walk(instance.cell, full + ".", path + (name,))
            else:
                yield full, instance.cell

    return list(walk(top, "", ()))


def count_cells(netlist, top=TOP):
    """Leaf cells under the top module, by cell name, through any hierarchy in the file."""
    return Counter(cell for _, cell in leaf_instances(netlist, top))


def schmitt_instances(netlist, top=TOP):
    """(instance, cell) of every Schmitt cell in a netlist."""
    return [(name, cell) for name, cell in leaf_instances(netlist, top) if cell.startswith(SCHMITT_PREFIX)]


def adder_cells(width, adder="lull"):
    """Cells that the adder map places for one adder of the given width."""
    if adder == "lull":
        if width < 2 or width % 2:
            raise FunctionError(f"the lull_sc map takes even widths of 2 or more, not {width}")
        return {GROUP_CARRY: width // 2, CARRY: width // 2, SUM: width}
    if adder == "kit":
        return {FULL_ADDER: width}
    raise FunctionError(f"no adder {adder!r}; lull or kit")


def check_counts(found, expected, what="netlist"):
    """Fails on every expected cell whose count differs."""
    wrong = [f"{cell}: {found.get(cell, 0)}, expected {count}"
             for cell, count in sorted(expected.items()) if found.get(cell, 0) != count]
    if wrong:
        raise FunctionError(f"{what} holds the wrong number of adder cells ({'; '.join(wrong)})")


def check_schmitt(netlist, expected):
    """Every expected (instance, cell) must be in the netlist under its own name and cell."""
    if not expected:
        raise FunctionError("the RTL holds no Schmitt instance to look for")
    found = dict(schmitt_instances(netlist))
    present = dict(leaf_instances(netlist))
    missing = []
    for name, cell in expected:
        if found.get(name) != cell:
            now = present.get(name)
            missing.append(f"{name} ({cell}){' is ' + now if now else ' is missing'}")
    if missing:
        raise FunctionError(f"{netlist}: Schmitt instances of the RTL not in the netlist: {', '.join(missing)}")
    return sorted(found.items())


# TOOLS

def _tool(name):
    path = shutil.which(name)
    if path is None:
        raise FunctionError(f"{name} is not on PATH")
    return path


def slow_corner(limits=operating.LIMITS):
    slow = [corner.name for corner in operating.corners(limits) if corner.process == "ss"]
    if len(slow) != 1:
        raise FunctionError(f"{limits}: {len(slow)} corners with ss models, expected one")
    return slow[0]


def liberty_files(corner):
    files = (KIT_LIBRARY / f"sky130_fd_sc_hd__{corner}.lib", LIBRARY / f"lull_sc__{corner}.lib")
    for path in files:
        if not path.is_file():
            raise FunctionError(f"no Liberty file {path}")
    return files


def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise FunctionError("PDK_ROOT is not set, so the kit's Verilog models cannot be found")
    folder = Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    files = [folder / name for name in KIT_MODELS]
    for path in files:
        if not path.is_file():
            raise FunctionError(f"no kit model {path}")
    return files


def our_models(folder=MODELS):
    files = sorted(Path(folder).glob("lull_sc__*.v"))
    if not files:
        raise FunctionError(f"no lull_sc Verilog models in {folder}")
    return files


def _existing(paths):
    for path in paths:
        if not Path(path).is_file():
            raise FunctionError(f"no file {path}")
    return [Path(path) for path in paths]


def yosys(script, folder, name):
    """Runs a Yosys script in the folder and returns its log."""
    _tool("yosys")
    folder = Path(folder)
    (folder / f"{name}.ys").write_text(script)
    log = folder / f"{name}.yosys.txt"
    run = subprocess.run(["yosys", "-q", "-l", str(log), f"{name}.ys"], cwd=folder,
                         capture_output=True, text=True)
    text = log.read_text() if log.is_file() else ""
    if run.returncode != 0:
        errors = [line for line in (text + run.stderr).splitlines() if "ERROR" in line]
        detail = errors[-1].strip() if errors else (run.stderr.strip().splitlines() or ["no message"])[-1]
        raise FunctionError(f"yosys {name} failed ({log}): {detail}")
    return text


# SYNTHESIS

def synthesis_script(out, width, adder_map, defines, libraries):
    kit, ours = libraries
    lines = [f"read_liberty -lib {kit}", f"read_liberty -lib {ours}"]
    flags = "".join(f" -D{define}" for define in defines)
    lines.append(f"read_verilog -defer{flags} " + " ".join(str(path) for path in RTL))
    lines += [
        f"chparam -set WIDTH {width} {TOP}",
        f"hierarchy -check -top {TOP}",
        f"synth -flatten -top {TOP}" + (f" -extra-map {adder_map}" if adder_map else ""),
        f"dfflibmap -liberty {kit}",
        f"abc -liberty {kit} -dont_use lull_sc__*",
        f"hilomap -singleton -hicell {TIE_CELL} HI -locell {TIE_CELL} LO",
        "opt_clean -purge",
        f"write_verilog -noattr {out}",
    ]
    return "\n".join(lines) + "\n"


def synthesise(out, width=16, adder_map=ADDER_MAP, defines=(), corner=None, folder=None):
    """A gate-level netlist of the RTL at the given width, made as the flow's synthesis makes it.
    Without an adder map, Yosys's own adder stands."""
    _existing([*RTL, *([adder_map] if adder_map else [])])
    libraries = liberty_files(corner or slow_corner())
    out = Path(out).resolve()
    folder = Path(folder or out.parent)
    folder.mkdir(parents=True, exist_ok=True)
    adder_map = Path(adder_map).resolve() if adder_map else None
    yosys(synthesis_script(out, width, adder_map, defines, libraries), folder, "synthesis")
    if not out.is_file():
        raise FunctionError(f"yosys wrote no netlist {out}")
    return out


def rtl_cells(defines, folder, corner=None):
    """(hierarchical name, cell) of every library cell that the RTL instantiates by name."""
    _existing(RTL)
    kit, ours = liberty_files(corner or slow_corner())
    flags = "".join(f" -D{define}" for define in defines)
    script = "\n".join([
        f"read_liberty -lib {kit}",
        f"read_liberty -lib {ours}",
        f"read_verilog{flags} " + " ".join(str(path) for path in RTL),
        f"hierarchy -check -top {TOP}",
        "proc",
        "flatten",
        "write_json rtl_cells.json",
    ]) + "\n"
    yosys(script, folder, "rtl_cells")
    try:
        design = json.loads((Path(folder) / "rtl_cells.json").read_text())
        cells = design["modules"][TOP]["cells"]
    except (OSError, ValueError, KeyError) as error:
        raise FunctionError(f"cannot read the RTL's cells from Yosys: {error}") from None
    return sorted((name, cell["type"]) for name, cell in cells.items() if not cell["type"].startswith("$"))


# STIMULUS AND CYCLE MODEL

@dataclass(frozen=True)
class Cycle:
    reset_n: int
    event: int
    enable: int
    word: int
    offsets: tuple  # ns after the cycle starts, one for each of SIGNALS


def _offsets(generator, period):
    # Drawn as fractions, so that one seed gives the same events at every period
    low, high = WINDOW
    return tuple(int(period * (low + (high - low) * generator.random())) for _ in SIGNALS)


def random_stimulus(events, width, seed, period):
    """Cycles that give exactly the number of events, with random words, phases and enable."""
    if events < 1:
        raise FunctionError(f"{events} events; at least one is needed")
    generator = random.Random(seed)
    cycles = [Cycle(0, 0, 0, 0, _offsets(generator, period)) for _ in range(RESET_CYCLES)]
    counted = 0
    while counted < events:
        word = generator.getrandbits(width)
        for _ in range(generator.randint(*PHASE_CYCLES)):
            cycles.append(Cycle(1, 0, generator.randint(0, 1), word, _offsets(generator, period)))
        qualified = 0
        for _ in range(generator.randint(*PHASE_CYCLES)):
            enable = int(generator.random() < ENABLE_ODDS)
            if enable and not qualified:
                if counted == events:
                    enable = 0
                else:
                    counted += 1
            qualified = enable
            cycles.append(Cycle(1, 1, enable, word, _offsets(generator, period)))
    for _ in range(SETTLE_CYCLES):
        cycles.append(Cycle(1, 0, 0, cycles[-1].word, _offsets(generator, period)))
    return cycles


def exhaustive_stimulus(width, seed, period):
    """For every (sum, word) pair: reset, an event that brings the sum to its value, then the word's event."""
    generator = random.Random(seed)
    cycles = []
    for start in range(1 << width):
        for word in range(1 << width):
            # the sum takes the word of the fourth cycle after its event
            plan = [(0, 0, start)] + [(1, 1, start)] + [(1, 0, start)] * 3 + [(1, 1, word)] + [(1, 0, word)] * 4
            for reset_n, event, value in plan:
                cycles.append(Cycle(reset_n, event, 1, value, _offsets(generator, period)))
    return cycles


def model(cycles, width):
    """Totals seen at each cycle's sample point and every addition as (cycle, sum, word), cycle by cycle."""
    mask = (1 << width) - 1
    stage0 = stage1 = seen = add = total = 0
    samples, additions = [], []
    for index, cycle in enumerate(cycles):
        if not cycle.reset_n:
            stage0 = stage1 = seen = add = total = 0
            samples.append(total)
            continue
        samples.append(total)
        next_total = total
        if add:
            additions.append((index, total, cycle.word))
            next_total = (total + cycle.word) & mask
        stage0, stage1, seen, add, total = (
            cycle.event & cycle.enable, stage0, stage1, int(stage1 and not seen), next_total)
    return samples, additions


def missing_pairs(additions, width):
    pairs = {(start, word) for _, start, word in additions}
    return [(start, word) for start in range(1 << width) for word in range(1 << width)
            if (start, word) not in pairs]


def stimulus_text(cycles, period):
    """Changes and sample points as absolute times, one record a line: time, signal, value."""
    # The testbench starts out of reset, so that the first cycle's reset is an edge.
    records = []
    previous = Cycle(1, 0, 0, 0, ())
    for index, cycle in enumerate(cycles):
        start = index * period
        values = (cycle.reset_n, cycle.event, cycle.enable, cycle.word)
        olds = (previous.reset_n, previous.event, previous.enable, previous.word)
        for signal, (value, old, offset) in enumerate(zip(values, olds, cycle.offsets)):
            if value != old:
                records.append((start + offset, signal, value))
        records.append((start + int(period * SAMPLE), len(SIGNALS), index))
        previous = cycle
    records.sort()
    return "".join(f"{at} {signal} {value:x}\n" for at, signal, value in records)


# TESTBENCH

def specify_delay(models):
    """Largest specify delay of our models, in ns."""
    largest = 0.0
    for path in models:
        for match in re.finditer(r"\)\s*=\s*\(([^)]*)\)\s*;", Path(path).read_text()):
            for value in match.group(1).split(","):
                try:
                    largest = max(largest, float(value.split(":")[-1]))
                except ValueError:
                    raise FunctionError(f"{path}: cannot read the specify delay {match.group(0)!r}") from None
    if largest <= 0:
        raise FunctionError("no specify delay in our Verilog models")
    return largest


def clock_period(cells, models):
    """Period in ns whose quiet quarter covers a path through every one of our cells in the netlist."""
    ours = sum(count for cell, count in cells.items() if cell.startswith("lull_sc__"))
    settle = max(ours, 1) * specify_delay(models)
    return 4 * 100 * math.ceil(settle / 100)


def reference_rtl():
    """The RTL with its modules renamed so that it can run beside a netlist of the same top."""
    text = "\n".join(path.read_text() for path in _existing(RTL))
    renamed = re.sub(r"\bmodule(\s+)accumulator\b", r"module\1reference_accumulator", text)
    renamed = re.sub(r"\bevent_frontend\b", "reference_event_frontend", renamed)
    for name in ("reference_accumulator", "reference_event_frontend"):
        if not re.search(rf"\bmodule\s+{name}\b", renamed):
            raise FunctionError(f"the RTL no longer has the module that becomes {name}")
    return renamed


def _hierarchical(name):
    return ".".join(part if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", part) else f"\\{part} "
                    for part in name.split("."))


def testbench_text(width, period, supply_ports, powered_cells):
    connections = [f".{name}({name})" for name in SIGNALS] + [".clk(clk)"]
    netlist_pins = connections + [".total(total_netlist)"]
    netlist_pins += [f".{port}({'supply_high' if SUPPLIES[port] else 'supply_low'})" for port in supply_ports]
    forces = []
    for name in powered_cells:
        for pin, level in SUPPLIES.items():
            forces.append(f"        force reference.{_hierarchical(name)}.{pin} = 1'b{level};")
    return f"""`timescale 1ns / 1ps
module bench;
    localparam WIDTH = {width};
    localparam PERIOD = {period};

    reg clk = 1'b0;
    reg rst_n = 1'b1;
    reg event_raw = 1'b0;
    reg enable = 1'b0;
    reg [WIDTH-1:0] word = {{WIDTH{{1'b0}}}};
    wire [WIDTH-1:0] total_rtl, total_netlist;
    supply1 supply_high;
    supply0 supply_low;

    reference_accumulator #(.WIDTH(WIDTH)) reference ({", ".join(connections)}, .total(total_rtl));
    accumulator netlist ({", ".join(netlist_pins)});

    // CLOCK, RISING AT EVERY MULTIPLE OF THE PERIOD
    always begin
        #(PERIOD / 2) clk = 1'b0;
        #(PERIOD / 2) clk = 1'b1;
    end

    // STIMULUS
    reg [63:0] at, value;
    integer file, status, signal;
    initial begin
{chr(10).join(forces)}
        file = $fopen("stimulus.txt", "r");
        if (file == 0) begin
            $display("error cannot open stimulus.txt");
            $finish;
        end
        while (!$feof(file)) begin
            status = $fscanf(file, "%d %d %h\\n", at, signal, value);
            if (status != 3) begin
                $display("error unreadable stimulus record");
                $finish;
            end
            #(at - $time);
            case (signal)
                0: rst_n = value[0];
                1: event_raw = value[0];
                2: enable = value[0];
                3: word = value[WIDTH-1:0];
                4: $display("sample %0d %b %b", value, total_rtl, total_netlist);
                default: $display("error signal %0d", signal);
            endcase
        end
        $display("done");
        $finish;
    end
endmodule
"""


@dataclass(frozen=True)
class Sample:
    cycle: int
    rtl: str  # bits as Icarus prints them, MSB first
    netlist: str


def _value(bits):
    return int(bits, 2) if bits and set(bits) <= {"0", "1"} else None


def first_mismatch(samples):
    """The earliest sample whose netlist total is undriven or differs from the RTL's."""
    wrong = [sample for sample in samples if _value(sample.netlist) is None or sample.netlist != sample.rtl]
    return min(wrong, key=lambda sample: sample.cycle) if wrong else None


def read_samples(text, width, cycles):
    samples = []
    finished = False
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "sample" and len(fields) == 4 and fields[1].isdigit():
            if len(fields[2]) != width or len(fields[3]) != width:
                raise FunctionError(f"sample of the wrong width: {line!r}")
            samples.append(Sample(int(fields[1]), fields[2], fields[3]))
        elif fields == ["done"]:
            finished = True
        elif re.fullmatch(r"\S+:\d+: \$finish called at \d+ \(\S+\)", line.strip()):
            continue
        else:
            raise FunctionError(f"unexpected simulator output: {line!r}")
    if not finished:
        raise FunctionError("the testbench did not reach the end of its stimulus")
    if [sample.cycle for sample in samples] != list(range(cycles)):
        raise FunctionError(f"{len(samples)} samples for {cycles} cycles")
    return samples


def judge(samples, expected):
    """Fails on an RTL total that differs from the cycle model or a netlist total that differs from the RTL."""
    for sample in samples:
        rtl = _value(sample.rtl)
        if rtl is None:
            raise FunctionError(f"cycle {sample.cycle}: the RTL's total is undriven ({sample.rtl})")
        if rtl != expected[sample.cycle]:
            raise FunctionError(f"cycle {sample.cycle}: the RTL's total {rtl:#x} differs from the cycle model's "
                                f"{expected[sample.cycle]:#x}; the testbench or the model is wrong")
    wrong = first_mismatch(samples)
    if wrong is not None:
        count = sum(1 for sample in samples if sample.netlist != sample.rtl)
        what = "is undriven (x/z)" if _value(wrong.netlist) is None else "differs from the RTL"
        raise FunctionError(f"cycle {wrong.cycle}: the netlist's total {wrong.netlist} {what}, RTL {wrong.rtl} "
                            f"({count} of {len(samples)} samples wrong)")


@dataclass
class Result:
    cycles: int
    events: int
    period: int
    folder: Path
    cells: Counter


def simulate(netlist, cycles_of, width, folder, defines=(), models=MODELS):
    """Runs the netlist beside the RTL over the stimulus that cycles_of(period) gives and judges every sample."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise FunctionError(f"no netlist {netlist}")
    modules = parse_netlist(netlist)
    top = _top(modules, TOP, netlist)
    wanted = {"clk": 1, "rst_n": 1, "event_raw": 1, "enable": 1, "word": width, "total": width}
    for port, bits in wanted.items():
        if port not in top.directions or top.directions[port][1] != bits:
            found = top.directions.get(port)
            raise NetlistError(f"{netlist}: port {port} of {TOP} is {found[1] if found else 'missing'}"
                               f"{' bits' if found else ''}, the RTL's has {bits} bits")
    extra = [port for port in top.ports if port not in wanted and port not in SUPPLIES]
    if extra:
        raise NetlistError(f"{netlist}: ports {', '.join(extra)} of {TOP} are not the RTL's")
    supply_ports = [port for port in top.ports if port in SUPPLIES]
    powered = any(pin in SUPPLIES for module in modules.values()
                  for instance in module.instances for pin in instance.pins)
    if powered and not supply_ports and not top.supplies:
        raise NetlistError(f"{netlist}: cells have power pins, but {TOP} has no supply port or net to drive them")
    powered = powered or bool(supply_ports)

    iverilog, vvp = _tool("iverilog"), _tool("vvp")
    model_files = our_models(models)
    sources = kit_models() + model_files
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells = count_cells(netlist)
    period = clock_period(cells, model_files)
    cycles = cycles_of(period)
    expected, additions = model(cycles, width)

    powered_cells = []
    if powered:
        powered_cells = [name for name, _ in rtl_cells(defines, folder)]
    (folder / "reference.v").write_text(reference_rtl())
    (folder / "bench.v").write_text(testbench_text(width, period, supply_ports, powered_cells))
    (folder / "stimulus.txt").write_text(stimulus_text(cycles, period))
    flags = [f"-D{define}" for define in (*KIT_DEFINES, *defines)]
    if powered:
        flags.append("-DUSE_POWER_PINS")
    command = [iverilog, "-g2012", "-gspecify", *flags, "-o", "bench.vvp",
               *map(str, sources), "reference.v", str(netlist.resolve()), "bench.v"]
    compiled = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    messages = [line for line in (compiled.stdout + compiled.stderr).splitlines() if line.strip()]
    if compiled.returncode != 0 or messages:
        (folder / "iverilog.txt").write_text("\n".join(messages) + "\n")
        raise FunctionError(f"iverilog {'failed' if compiled.returncode else 'warned'} on the netlist "
                            f"({folder / 'iverilog.txt'}): {messages[0] if messages else 'no message'}")
    run = subprocess.run([vvp, "-n", "bench.vvp"], cwd=folder, capture_output=True, text=True)
    (folder / "vvp.txt").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise FunctionError(f"vvp failed ({folder / 'vvp.txt'}): {(run.stderr.strip().splitlines() or ['?'])[-1]}")
    samples = read_samples(run.stdout, width, len(cycles))
    judge(samples, expected)
    return Result(len(cycles), len(additions), period, folder, cells), additions


def run_random(netlist, folder, width=16, events=EVENTS, seed=SEED, defines=()):
    result, additions = simulate(netlist, lambda period: random_stimulus(events, width, seed, period),
                                 width, folder, defines)
    if len(additions) != events:
        raise FunctionError(f"the stimulus gave {len(additions)} events, not {events}")
    return result


def run_exhaustive(folder, width=EXHAUSTIVE_WIDTH, adder_map=ADDER_MAP, seed=SEED, corner=None):
    """Synthesises the RTL at a small width through the map and runs every (sum, word) pair."""
    folder = Path(folder)
    netlist = synthesise(folder / f"accumulator_{width}.v", width, adder_map, corner=corner, folder=folder)
    cells = count_cells(netlist)
    check_counts(cells, adder_cells(width), f"the {width}-bit netlist")
    result, additions = simulate(netlist, lambda period: exhaustive_stimulus(width, seed, period), width, folder)
    missing = missing_pairs(additions, width)
    if missing:
        raise FunctionError(f"{len(missing)} (sum, word) pairs never added, first {missing[0]}")
    return result


# PROOF

def adder_text(width):
    return f"""module adder (
    input  [{width - 1}:0] a,
    input  [{width - 1}:0] b,
    output [{width - 1}:0] y
);
    assign y = a + b;
endmodule
"""


def prove(folder, width=16, adder_map=ADDER_MAP, corner=None, models=MODELS):
    """Maps y = a + b into our cells and proves it equal to the plain adder. Returns the mapped cells."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kit, ours = liberty_files(corner or slow_corner())
    adder_map = _existing([adder_map])[0].resolve()
    (folder / "adder.v").write_text(adder_text(width))
    yosys("\n".join([
        f"read_liberty -lib {kit}",
        f"read_liberty -lib {ours}",
        "read_verilog adder.v",
        f"synth -flatten -top adder -extra-map {adder_map}",
        f"abc -liberty {kit} -dont_use lull_sc__*",
        f"hilomap -singleton -hicell {TIE_CELL} HI -locell {TIE_CELL} LO",
        "opt_clean -purge",
        "write_verilog -noattr mapped.v",
    ]) + "\n", folder, "map")
    cells = count_cells(folder / "mapped.v", top="adder")
    check_counts(cells, adder_cells(width), f"the mapped {width}-bit adder")

    # Our cells take their functions from the Verilog models, whose specify blocks
    # Yosys drops, and the kit's cells from the functions in their Liberty.
    script = "\n".join([
        *[f"read_verilog {path}" for path in our_models(models)],
        f"read_liberty {kit}",
        "read_verilog adder.v",
        "rename adder gold",
        "read_verilog mapped.v",
        "rename adder gate",
        "hierarchy -check",
        "proc",
        "flatten gate",
        "select -assert-none gate/t:lull_sc__* gate/t:sky130_fd_sc_hd__*",
        "miter -equiv -flatten -make_outputs gold gate miter",
        "hierarchy -top miter",
        "sat -verify -prove trigger 0 -show-ports miter",
    ]) + "\n"
    try:
        log = yosys(script, folder, "prove")
    except FunctionError as error:
        text = folder / "prove.yosys.txt"
        if text.is_file() and "model found: FAIL" in text.read_text():
            raise FunctionError(f"the mapped {width}-bit adder differs from $add; "
                                f"the counterexample is in {text}") from None
        raise
    if "SAT proof finished - no model found: SUCCESS!" not in log:
        raise FunctionError(f"the proof did not finish ({folder / 'prove.yosys.txt'})")
    return cells


# COMMAND

def _run_folder(workdir):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    return Path(tempfile.mkdtemp(prefix="run-", dir=workdir))


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Function of the accumulator's gate-level netlists.")
    parser.add_argument("--workdir", default=str(REPOSITORY / "build" / "blockfunction"),
                        help="parent folder of the run folder")
    parser.add_argument("--corner", help="Liberty corner for synthesis (default the slow corner)")
    commands = parser.add_subparsers(dest="command", required=True)

    simulate_parser = commands.add_parser("simulate", help="a netlist against the RTL over seeded random events")
    simulate_parser.add_argument("netlist")
    simulate_parser.add_argument("--width", type=int, default=16)
    simulate_parser.add_argument("--events", type=int, default=EVENTS)
    simulate_parser.add_argument("--seed", type=int, default=SEED)
    simulate_parser.add_argument("--define", action="append", default=[],
                                 help="Verilog define for the RTL, such as KIT_FRONTEND")

    exhaustive_parser = commands.add_parser("exhaustive", help="every (sum, word) pair on a small synthesised build")
    exhaustive_parser.add_argument("--width", type=int, default=EXHAUSTIVE_WIDTH)
    exhaustive_parser.add_argument("--map", default=str(ADDER_MAP))
    exhaustive_parser.add_argument("--seed", type=int, default=SEED)

    prove_parser = commands.add_parser("prove", help="the mapped adder equal to $add")
    prove_parser.add_argument("--width", type=int, default=16)
    prove_parser.add_argument("--map", default=str(ADDER_MAP))

    count_parser = commands.add_parser("count", help="adder cells in a netlist")
    count_parser.add_argument("netlist")
    count_parser.add_argument("--adder", choices=["lull", "kit"], default="lull")
    count_parser.add_argument("--width", type=int, default=16)

    schmitt_parser = commands.add_parser("schmitt", help="every Schmitt instance of the RTL in a netlist")
    schmitt_parser.add_argument("netlist")

    synthesise_parser = commands.add_parser("synthesise", help="a netlist of the RTL through an adder map")
    synthesise_parser.add_argument("out")
    synthesise_parser.add_argument("--width", type=int, default=16)
    synthesise_parser.add_argument("--map", default=str(ADDER_MAP), help="adder map, or none for Yosys's own")
    synthesise_parser.add_argument("--define", action="append", default=[])

    arguments = parser.parse_args(argv)
    command = " ".join([COMMAND, *(sys.argv[1:] if argv is None else argv)])
    started = time.monotonic()
    try:
        if arguments.command == "simulate":
            folder = _run_folder(arguments.workdir)
            result = run_random(arguments.netlist, folder, arguments.width, arguments.events,
                                arguments.seed, arguments.define)
            print(f"{arguments.netlist}: {result.events} events over {result.cycles} cycles of {result.period} ns, "
                  f"seed {arguments.seed}; netlist and RTL agree at every cycle")
        elif arguments.command == "exhaustive":
            folder = _run_folder(arguments.workdir)
            result = run_exhaustive(folder, arguments.width, arguments.map, arguments.seed, arguments.corner)
            pairs = 1 << 2 * arguments.width
            print(f"{arguments.width}-bit build of {arguments.map}: {dict(sorted(adder_cells(arguments.width).items()))}; "
                  f"{pairs} (sum, word) pairs over {result.cycles} cycles of {result.period} ns; "
                  f"netlist and RTL agree at every cycle")
        elif arguments.command == "prove":
            folder = _run_folder(arguments.workdir)
            cells = prove(folder, arguments.width, arguments.map, arguments.corner)
            print(f"{arguments.width}-bit adder through {arguments.map}: "
                  f"{', '.join(f'{count} {cell}' for cell, count in sorted(cells.items()))}; equal to $add (SAT proof)")
        elif arguments.command == "count":
            cells = count_cells(arguments.netlist)
            check_counts(cells, adder_cells(arguments.width, arguments.adder), arguments.netlist)
            print(f"{arguments.netlist}: "
                  f"{', '.join(f'{cells[cell]} {cell}' for cell in sorted(adder_cells(arguments.width, arguments.adder)))}")
        elif arguments.command == "schmitt":
            folder = _run_folder(arguments.workdir)
            found = check_schmitt(arguments.netlist, [item for item in rtl_cells((), folder, arguments.corner)
                                                       if item[1].startswith(SCHMITT_PREFIX)])
            print(f"{arguments.netlist}: {', '.join(f'{name} ({cell})' for name, cell in found)}")
        elif arguments.command == "synthesise":
            adder_map = None if arguments.map == "none" else arguments.map
            out = synthesise(arguments.out, arguments.width, adder_map, arguments.define, arguments.corner)
            print(f"wrote {out}")
    except (FunctionError, operating.OperatingError) as error:
        print(f"blockfunction: FAIL: {error}", file=sys.stderr)
        return 1
    print(f"{command}: {time.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
