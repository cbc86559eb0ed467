import argparse
import math
import os
import string
import sys
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

from lullcarry import cells as catalogue
from lullcarry import characterise, floorsearch, kit, operating, rst, spice
from lullcarry.floorsearch import SearchError
from lullcarry.spice import SpiceError

REPOSITORY = Path(__file__).resolve().parents[1]
BENCH = REPOSITORY / "benches" / "minvdd"
COMMAND = "python3 -m lullcarry.minvdd"
JOBS = 2  # ngspice processes at a time, unless told

RAIL_BAND = 0.1  # of the supply, about the rail that the function gives
SUPPLY_CHECK = 1e-8  # V, supply node against the value set

# SEARCH
BRACKET_LOW = 0.05  # V, must fail
BISECTION_STEPS = 10
SWEEP_STEP = 0.025  # V

# PRINTED CORNERS
# The slow corner gives the lower temperature, and HOT is the top of the
# library's temperature range.
HOT = 85  # C
PROCESSES = ("ss", "sf", "fs")


class MinvddError(SearchError):
    pass


@dataclass(frozen=True)
class Condition:
    process: str
    temp: float  # C
    corner: str | None = None  # the signed-off corner's name; None for a printed corner
    header: str | None = None  # signoff's models and temperature, in place of the kit's library

    @property
    def label(self):
        return f"{self.process} {self.temp:g} C"

    @property
    def figure(self):
        return "minvdd" if self.corner else f"minvdd_{self.process}_{self.temp:g}c"

    @property
    def folder(self):
        return self.corner or f"{self.process}_{self.temp:g}c"


@dataclass(frozen=True)
class Point:
    supply: float  # V
    passed: bool
    output: str  # the output farthest from its rail
    vector: tuple  # its input levels, as (pin, level) pairs
    level: float  # V
    error: float  # distance from the rail, as a fraction of the supply

    def describe(self):
        return (f"{self.output} at {catalogue.when(self.vector)} sits {self.level:.4f} V, "
                f"{self.error * 100:.2f} % of the supply from its rail")


@dataclass
class Floor:
    condition: Condition
    floor: Point  # lowest passing supply of the bisection
    below: Point  # highest failing supply of the bisection
    sweep: dict  # supply -> passed
    sweep_fail: float
    sweep_pass: float
    points: int  # operating points run
    seconds: float


# VERDICT AT ONE SUPPLY

def expectations(cell):
    """(vector index, vector, output, logic level) for every output of every input vector."""
    found = []
    for index, vector in enumerate(cell.vectors()):
        for output in cell.outputs:
            found.append((index, tuple(vector.items()), output, cell.evaluate(output, vector)))
    return found


def judge(expected, supply, levels):
    """Pass when every output lies within the rail band of its rail.

    levels maps (vector index, output) to the DC level. The point keeps the
    output farthest from its rail, the first in vector and output order on a tie.
    """
    if not supply > 0:
        raise MinvddError(f"supply {supply} V is not positive")
    if not expected:
        raise MinvddError("no vectors to judge")
    worst = None
    for index, vector, output, logic in expected:
        if (index, output) not in levels:
            raise MinvddError(f"no level of {output} at {catalogue.when(vector)}")
        level = levels[(index, output)]
        if not math.isfinite(level):
            raise MinvddError(f"{output} at {catalogue.when(vector)} is not a number")
        error = abs(level - logic * supply) / supply
        if worst is None or error > worst[3]:
            worst = (output, vector, level, error)
    output, vector, level, error = worst
    return Point(supply, error <= RAIL_BAND, output, vector, level, error)


# WORST CORNER

def worst_corner(floors):
    """The corner with the highest floor, the first in print order on a tie."""
    if not floors:
        raise MinvddError("no floors to pick the worst from")
    worst = floors[0]
    for floor in floors[1:]:
        if floor.floor.supply > worst.floor.supply:
            worst = floor
    return worst


# DECK

def output_node(index, output):
    return f"out{index}_{output.lower()}"


def model_lines(condition):
    if condition.header:
        path = Path(condition.header)
        if not path.is_file():
            raise MinvddError(f"no header {path}")
        lines = [f".include {path.resolve()}"]
    else:
        lines = [*kit.model_lines(condition.process, MinvddError), f".temp {condition.temp:g}"]
    return lines + [f".option {characterise.SPICE_OPTIONS}"]


def instance_lines(cell):
    lines = []
    for index, vector in enumerate(cell.vectors()):
        nodes = {name: ("vpwr" if level else "0") for name, level in vector.items()}
        nodes.update(VPWR="vpwr", VPB="vpwr", VGND="0", VNB="0")
        for output in cell.outputs:
            nodes[output] = output_node(index, output)
        lines.append(f"x{index} {' '.join(nodes[port] for port in cell.ports)} {cell.name}")
    return lines


def write_deck(path, cell, netlist, condition, supply):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise MinvddError(f"no netlist {netlist}")
    deck = string.Template((BENCH / "cell.spice").read_text()).substitute(
        COMMAND=COMMAND, CELL=cell.name, CORNER=condition.corner or condition.label,
        MODELS="\n".join(model_lines(condition)), NETLIST=netlist.resolve(),
        SUPPLY=f"{supply:g}", INSTANCES="\n".join(instance_lines(cell)))
    Path(path).write_text(deck)


# NGSPICE

class Bench:
    """One ngspice process in pipe mode for every supply of one cell at one corner."""

    def __init__(self, cell, netlist, condition, supply, folder):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        write_deck(folder / "cell.spice", cell, netlist, condition, supply)
        self.where = f"{cell.name} at {condition.corner or condition.label}"
        self.expected = expectations(cell)
        self.names = ["v(vpwr)", *[f"v({output_node(index, output)})"
                                   for index, _, output, _ in self.expected]]
        try:
            self.pipe = spice.Pipe("cell.spice", folder)
        except SpiceError as error:
            raise MinvddError(f"{self.where}: {error}") from None

    def point(self, supply):
        try:
            output = self.pipe.run([f"alter vvpwr dc = {supply:.9f}", "op",
                                    "print " + " ".join(self.names), "destroy all"])
            spice.check_output(output, f"at {supply:.4f} V")
            values = spice.read_values(output, self.names)
        except SpiceError as error:
            raise MinvddError(str(error)) from None
        if abs(values["v(vpwr)"] - supply) > SUPPLY_CHECK:
            raise MinvddError(f"the supply node sits at {values['v(vpwr)']:.9f} V, not {supply:.9f} V")
        levels = {(index, output): values[f"v({output_node(index, output)})"]
                  for index, _, output, _ in self.expected}
        return judge(self.expected, supply, levels)

    def close(self, check=True):
        try:
            self.pipe.close(check)
        except SpiceError as error:
            raise MinvddError(f"{self.where}: {error}") from None


def run_condition(cell, netlist, condition, supply, folder):
    started = time.monotonic()
    bench = Bench(cell, netlist, condition, supply, folder)
    try:
        found = floorsearch.search(bench.point, BRACKET_LOW, supply, BISECTION_STEPS, SWEEP_STEP)
    except SearchError as error:
        bench.close(check=False)
        raise MinvddError(f"{bench.where}: {error}") from None
    except BaseException:
        bench.close(check=False)
        raise
    bench.close()
    return Floor(condition, found.floor, found.below, found.sweep, found.sweep_fail, found.sweep_pass,
                 len(found.points), time.monotonic() - started)


def run_cells(cells, conditions, supply, workdir, jobs=JOBS):
    """Floors of every (cell, netlist) pair at every condition, by cell name in condition order."""
    if jobs < 1:
        raise MinvddError("jobs must be at least 1")
    tasks = {}
    for cell, netlist in cells:
        for index, condition in enumerate(conditions):
            folder = Path(workdir) / cell.name / condition.folder
            tasks[(cell.name, index)] = (run_condition, (cell, netlist, condition, supply, folder))
    results, failures = spice.run_tasks(tasks, jobs, MinvddError)
    if failures:
        raise MinvddError("; ".join(message for _, message in failures))
    return {cell.name: [results[(cell.name, index)] for index in range(len(conditions))]
            for cell, _ in cells}


# CORNERS

def slow_corner(limits):
    slow = [corner for corner in operating.corners(limits) if corner.process == "ss"]
    if len(slow) != 1:
        raise MinvddError(f"{limits}: {len(slow)} corners of process ss, expected one")
    return slow[0]


def conditions(limits, corner=None, header=None, every=False):
    """The signed-off corner and, with every, the printed corners after the slow corner."""
    slow = slow_corner(limits)
    signed = operating.corner(corner, limits) if corner else slow
    first = Condition(signed.process, signed.temp, signed.name, header)
    if not every:
        return [first]
    if signed.name != slow.name:
        raise MinvddError(f"the other corners are printed beside the slow corner {slow.name} only, "
                          f"not beside {signed.name}")
    if not slow.temp < HOT:
        raise MinvddError(f"the slow corner's temperature {slow.temp:g} C is not below {HOT} C")
    others = [Condition(process, slow.temp) for process in PROCESSES if process != slow.process]
    others += [Condition(process, HOT) for process in PROCESSES]
    return [first, *others]


# REPORT

def figures(floors):
    """Printed figures as (name, value) of one cell, the signed-off corner first."""
    signed = floors[0]
    lines = [("minvdd_v", signed.floor.supply), ("minvdd_below_v", signed.below.supply),
             ("minvdd_sweep_fail_v", signed.sweep_fail), ("minvdd_sweep_pass_v", signed.sweep_pass)]
    lines += [(f"{floor.condition.figure}_v", floor.floor.supply) for floor in floors[1:]]
    if len(floors) > 1:
        lines.append(("minvdd_worst_v", worst_corner(floors).floor.supply))
    return lines


def table(results, command):
    """Floors of every cell at every printed corner, and the signed-off corner's search, in reStructuredText."""
    first = next(iter(results.values()))
    labels = [floor.condition.label for floor in first]
    floors_rows, search_rows = [], []
    for name, floors in results.items():
        if [floor.condition.label for floor in floors] != labels:
            raise MinvddError(f"{name} was run at other corners")
        worst = worst_corner(floors)
        floors_rows.append([name, *[f"{floor.floor.supply:.4f}" for floor in floors], worst.condition.label,
                            f"{worst.below.output} at {catalogue.when(worst.below.vector)}"])
        signed = floors[0]
        search_rows.append([name, f"{signed.floor.supply:.4f}", f"{signed.below.supply:.4f}",
                            f"fails {signed.sweep_fail:.3f}, passes {signed.sweep_pass:.3f}",
                            f"{signed.below.output} at {catalogue.when(signed.below.vector)}"])
    out = [f".. generated by {command}", ""]
    out += rst.simple_table(["cell", *labels, "worst corner", "set by, at the worst corner"], floors_rows,
                            f"Minimum functional supply (V), made by ``{COMMAND}``")
    out += [""]
    out += rst.simple_table(["cell", "floor (V)", "last failure (V)", "sweep (V)", "set by"], search_rows,
                            f"Search at {first[0].condition.corner}, made by ``{COMMAND}``")
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog=COMMAND,
        description="Lowest supply at which every output of a cell settles within "
                    f"{RAIL_BAND * 100:g} % of its rail for every input vector.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--netlist", help="extracted netlist of the one cell given "
                        "(default build/extracted/CELL.spice)")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"),
                        help="signed-off corner (default $SIGNOFF_CORNER, else the slow corner)")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"),
                        help="models and temperature of that corner (default $SIGNOFF_HEADER, "
                             "else the kit's library)")
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR", str(REPOSITORY / "build" / "minvdd")),
                        help="parent folder of the run folder")
    parser.add_argument("--limits", default=str(operating.LIMITS), help="the locked limits file")
    parser.add_argument("--jobs", type=int, default=JOBS, help="ngspice processes at a time")
    parser.add_argument("--every-corner", action="store_true",
                        help=f"also the floors at sf and fs at the slow corner's temperature and at ss, sf "
                             f"and fs at {HOT} C, from the kit's library")
    parser.add_argument("--table", help="write the floor table for the supply note to this file "
                        "(implies --every-corner)")
    arguments = parser.parse_args(argv)
    command = " ".join([COMMAND, *(sys.argv[1:] if argv is None else argv)])

    started = time.monotonic()
    before = os.times()
    try:
        if arguments.netlist and len(arguments.cells) != 1:
            raise MinvddError("--netlist takes one cell")
        supply = operating.supply(arguments.limits)
        runs = conditions(arguments.limits, arguments.corner, arguments.header,
                          arguments.every_corner or bool(arguments.table))
        cells = []
        for name in arguments.cells:
            netlist = Path(arguments.netlist or REPOSITORY / "build" / "extracted" / f"{name}.spice")
            cells.append((catalogue.describe(name, netlist), netlist))
        workdir = Path(arguments.workdir)
        workdir.mkdir(parents=True, exist_ok=True)
        run_dir = Path(tempfile.mkdtemp(prefix="run-", dir=workdir))
        results = run_cells(cells, runs, supply, run_dir, arguments.jobs)
        text = table(results, command) if arguments.table else None
        printed = {name: figures(floors) for name, floors in results.items()}
    except (MinvddError, catalogue.CellError, operating.OperatingError) as error:
        print(f"minvdd: FAIL: {error}", file=sys.stderr)
        return 1

    after = os.times()
    print(f"run folder: {run_dir}")
    print(f"every output within {RAIL_BAND * 100:g} % of its rail at every input vector, DC operating "
          f"points; bisection {BRACKET_LOW:g}..{supply:g} V in {BISECTION_STEPS} steps, sweep in "
          f"{SWEEP_STEP * 1000:g} mV steps")
    for name, floors in results.items():
        for floor in floors:
            where = floor.condition.corner or floor.condition.label
            print(f"{name} {where}: floor {floor.floor.supply:.4f} V; at {floor.below.supply:.4f} V "
                  f"{floor.below.describe()}; sweep fails at {floor.sweep_fail:.3f} V and passes from "
                  f"{floor.sweep_pass:.3f} V; {floor.points} operating points, {floor.seconds:.1f} s")
        if len(floors) > 1:
            worst = worst_corner(floors)
            print(f"{name} worst corner: {worst.condition.label}, {worst.floor.supply:.4f} V")
    processes = (after.children_user - before.children_user
                 + after.children_system - before.children_system)
    print(f"elapsed {time.monotonic() - started:.1f} s, ngspice {processes:.1f} core-seconds")
    if len(results) == 1:
        for name, value in next(iter(printed.values())):
            print(f"{name} = {value:.4f}")

    if arguments.table:
        Path(arguments.table).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
