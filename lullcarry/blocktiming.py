import argparse
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lullcarry import cells as catalogue
from lullcarry import characterise, kit, liberty, operating, rst, spice
from lullcarry.liberty import LibertyError
from lullcarry.spice import SpiceError

REPOSITORY = Path(__file__).resolve().parents[1]
COMMAND = "python3 -m lullcarry.blocktiming"
BLOCKS = ("accumulator", "accumulator_kit", "accumulator_stock")
CORNER = "ss_000C_0v55"
RESULTS = Path("build") / "flow" / "results" / "sky130hd"
RESULT_FILES = {"odb": "6_final.odb", "sdc": "6_final.sdc", "spef": "6_final.spef"}
SUM_PORT = "total"
KIT_LEF = Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd" / "lef" / "sky130_fd_sc_hd.lef"
KIT_TECH_LEF = Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd" / "techlef" / "sky130_fd_sc_hd__nom.tlef"

# REPORT UNITS
# The report is printed in these units whatever the Liberty's, so that its
# numbers keep six decimals of resolution on the nanosecond and femtofarad.
TIME_UNIT = ("ns", 1e-9)
CAPACITANCE_UNIT = ("fF", 1e-15)
DIGITS = 6

MARK = "@@blocktiming"
SECTIONS = ("units", "clocks", "driving cells", "instances", "sum registers", "carry paths", "worst paths",
            "worst slack")

# A table edge is compared at this share of the value, to pass a value that
# equals the edge after the unit conversion.
EDGE_ROUNDING = 1e-9

# Times that should add up in the report are compared within this much, which
# covers the report's float32 sums at 200 us.
SUM_TOLERANCE = 0.01  # ns
SUM_RELATIVE = 2e-6

TROUBLE = re.compile(r"\[(WARNING|ERROR)\b|^\s*(Warning|Error)\b", re.IGNORECASE)
# The kit's LEF and ours carry a statement that LEF 5.6 dropped, which the
# chain's run reads and OpenROAD ignores with this warning.
LEF_OBSOLETE = re.compile(r"^\[WARNING ODB-0220\] WARNING \(LEFPARS-2008\): NOWIREEXTENSIONATPIN statement "
                          r"is obsolete in version 5\.6 or later\.$")


class TimingError(Exception):
    pass


# PATH REPORT

@dataclass(frozen=True)
class Row:
    line: int
    label: str  # description of a row that is not a pin; "" for a pin
    edge: str | None  # "rise", "fall" or None
    pin: str | None
    cell: str | None  # library cell, or "in" and "out" for a port
    cap: float | None  # F
    slew: float | None  # s
    delay: float | None  # s
    time: float  # s


@dataclass(frozen=True)
class TimingPath:
    startpoint: str
    endpoint: str
    endpoint_kind: str
    group: str
    launch: tuple  # rows up to the data arrival
    capture: tuple  # rows up to the data required time
    arrival: float  # s
    required: float  # s
    slack: float  # s

    @property
    def check(self):
        """The row that sets the requirement: a library check or an output delay."""
        for row in reversed(self.capture):
            if row.label in CHECKS or row.label == "output external delay":
                return row.label
        raise TimingError(f"path to {self.endpoint}: no check or output delay in the required time")

    @property
    def end_pin(self):
        pins = [row for row in self.launch if row.pin]
        if not pins:
            raise TimingError(f"path to {self.endpoint} has no pin")
        return pins[-1]

    @property
    def launch_edge(self):
        return self.launch[0].time

    @property
    def clock(self):
        return CLOCK_EDGE.match(self.capture[0].label).group(1)

    @property
    def delay(self):
        """Data arrival at the end pin, from the launching clock edge."""
        return self.arrival - self.launch_edge

    @property
    def data_delay(self):
        """Data arrival at the end pin, from the launching register's clock pin or the input port."""
        pins = [row for row in self.launch
                if row.pin and (row.pin == self.startpoint or row.pin.startswith(f"{self.startpoint}/"))]
        if not pins:
            raise TimingError(f"path to {self.endpoint} has no launching pin of {self.startpoint}")
        return self.arrival - pins[0].time


NUMBER = r"-?\d+\.\d+"
LEADING = re.compile(rf"^\s*((?:{NUMBER}\s+)*)(\S.*?)\s*$")
PIN = re.compile(r"^([v^]) (\S+) \(([^()\s]+)\)$")
EDGE_LABEL = re.compile(r"^([v^]) (.+)$")
CLOCK_EDGE = re.compile(r"^clock (\S+) \((rise|fall) edge\)$")
SLACK = re.compile(r"^slack \((MET|VIOLATED)\)$")
STARTPOINT = re.compile(r"^Startpoint: (\S+) \((.+)\)$")
ENDPOINT = re.compile(r"^Endpoint: (\S+) \((.+)\)$")
GROUP = re.compile(r"^Path Group: (\S+)$")
HEADER = re.compile(r"^\s*Cap\s+Slew\s+Delay\s+Time\s+Description\s*$")
DASHES = re.compile(r"^-{20,}$")

CHECKS = {"library setup time": "setup", "library recovery time": "recovery"}
# Labels of rows that are not pins, with the count of numbers each carries
LABELS = {
    "clock source latency": (2,),
    "clock network delay (propagated)": (2,),
    "clock network delay (ideal)": (2,),
    "clock reconvergence pessimism": (2,),
    "clock uncertainty": (2,),
    "input external delay": (2,),
    "output external delay": (2,),
    "library setup time": (2,),
    "library recovery time": (2,),
    "data arrival time": (1,),
    "data required time": (1,),
}
EDGES = {"^": "rise", "v": "fall"}


def _close(a, b):
    return abs(a - b) <= SUM_TOLERANCE * TIME_UNIT[1] + SUM_RELATIVE * max(abs(a), abs(b))


def parse_row(text, number):
    """One row of a path's table, in SI units."""
    match = LEADING.match(text)
    if not match:
        raise TimingError(f"line {number}: not a row of a path: {text.strip()!r}")
    numbers = [float(value) for value in match.group(1).split()]
    rest = match.group(2)
    scale_time, scale_cap = TIME_UNIT[1], CAPACITANCE_UNIT[1]

    pin = PIN.match(rest)
    if pin:
        if len(numbers) == 4:
            cap, slew, delay, moment = numbers
            cap *= scale_cap
        elif len(numbers) == 3:
            cap, (slew, delay, moment) = None, numbers
        else:
            raise TimingError(f"line {number}: {len(numbers)} numbers on the pin row {rest!r}")
        return Row(number, "", EDGES[pin.group(1)], pin.group(2), pin.group(3), cap,
                   slew * scale_time, delay * scale_time, moment * scale_time)

    edge = None
    labelled = EDGE_LABEL.match(rest)
    if labelled and labelled.group(2) in LABELS:
        edge, rest = EDGES[labelled.group(1)], labelled.group(2)
    if rest in LABELS or CLOCK_EDGE.match(rest) or SLACK.match(rest):
        # An ideal clock's edge also carries its slew.
        expected = LABELS.get(rest, (2, 3) if CLOCK_EDGE.match(rest) else (1,))
        if len(numbers) not in expected:
            raise TimingError(f"line {number}: {len(numbers)} numbers on {rest!r}, expected "
                              f"{' or '.join(str(count) for count in expected)}")
        slew = numbers[0] * scale_time if len(numbers) == 3 else None
        delay = numbers[-2] * scale_time if len(numbers) >= 2 else None
        return Row(number, rest, edge, None, None, None, slew, delay, numbers[-1] * scale_time)
    raise TimingError(f"line {number}: unknown row {rest!r}")


def _expect(lines, index, pattern, what):
    if index >= len(lines):
        raise TimingError(f"the report ends where {what} was expected")
    match = pattern.match(lines[index])
    if not match:
        raise TimingError(f"line {index + 1}: expected {what}, found {lines[index].strip()!r}")
    return match


def _rows(lines, index, last_label, what):
    """Rows from index up to and including the row labelled last_label."""
    rows = []
    while True:
        if index >= len(lines):
            raise TimingError(f"the report ends inside the {what} of a path")
        if not lines[index].strip():
            raise TimingError(f"line {index + 1}: blank line inside the {what} of a path")
        row = parse_row(lines[index], index + 1)
        rows.append(row)
        index += 1
        if row.label == last_label:
            return tuple(rows), index


def _check_sums(rows, what):
    previous = 0.0
    for row in rows:
        expected = previous + (row.delay if row.delay is not None else 0.0)
        if not _close(row.time, expected):
            raise TimingError(f"line {row.line}: time {row.time * 1e9:.6f} ns does not follow from "
                              f"{previous * 1e9:.6f} ns and the delay, in the {what}")
        previous = row.time


def parse_paths(text):
    """Every path of a report_checks text report (full_clock_expanded, fields slew, cap and input_pins)."""
    lines = text.splitlines()
    paths = []
    index = 0
    while index < len(lines):
        if not lines[index].strip():
            index += 1
            continue
        if lines[index].strip() == "No paths found.":
            raise TimingError("OpenSTA found no paths")
        start = _expect(lines, index, STARTPOINT, "Startpoint:")
        end = _expect(lines, index + 1, ENDPOINT, "Endpoint:")
        group = _expect(lines, index + 2, GROUP, "Path Group:")
        if index + 3 >= len(lines) or lines[index + 3].strip() != "Path Type: max":
            raise TimingError(f"line {index + 4}: expected Path Type: max")
        if index + 4 >= len(lines) or lines[index + 4].strip():
            raise TimingError(f"line {index + 5}: expected a blank line")
        _expect(lines, index + 5, HEADER, "the column header Cap Slew Delay Time Description")
        _expect(lines, index + 6, DASHES, "a line of dashes")
        launch, index = _rows(lines, index + 7, "data arrival time", "data arrival")
        if index >= len(lines) or lines[index].strip():
            raise TimingError(f"line {index + 1}: expected a blank line after the data arrival time")
        capture, index = _rows(lines, index + 1, "data required time", "data required time")
        _expect(lines, index, DASHES, "a line of dashes")
        required = parse_row(lines[index + 1], index + 2) if index + 1 < len(lines) else None
        arrival = parse_row(lines[index + 2], index + 3) if index + 2 < len(lines) else None
        if (required is None or required.label != "data required time"
                or arrival is None or arrival.label != "data arrival time"):
            raise TimingError(f"line {index + 2}: expected the data required and data arrival times")
        _expect(lines, index + 3, DASHES, "a line of dashes")
        if index + 4 >= len(lines):
            raise TimingError("the report ends where the slack was expected")
        slack_row = parse_row(lines[index + 4], index + 5)
        verdict = SLACK.match(slack_row.label)
        if not verdict:
            raise TimingError(f"line {index + 5}: expected the slack")
        index += 5

        where = f"path to {end.group(1)}"
        if not CLOCK_EDGE.match(launch[0].label) or not CLOCK_EDGE.match(capture[0].label):
            raise TimingError(f"{where}: the launch and the capture must each begin with a clock edge")
        _check_sums(launch, f"data arrival of the {where}")
        _check_sums(capture, f"data required time of the {where}")
        if not (_close(required.time, capture[-1].time) and _close(-arrival.time, launch[-1].time)):
            raise TimingError(f"{where}: the summary does not repeat the arrival and required times")
        slack = slack_row.time
        if not _close(slack, capture[-1].time - launch[-1].time):
            raise TimingError(f"{where}: slack {slack * 1e9:.6f} ns is not required less arrival")
        if (verdict.group(1) == "MET") != (slack >= 0):
            raise TimingError(f"{where}: slack {slack * 1e9:.6f} ns is marked {verdict.group(1)}")
        paths.append(TimingPath(start.group(1), end.group(1), end.group(2), group.group(1), launch, capture,
                                launch[-1].time, capture[-1].time, slack))
    return paths


def worst(paths):
    """The path of least slack; a tie goes to the endpoint, then the startpoint, that sorts first."""
    if not paths:
        raise TimingError("no path to pick the worst from")
    return min(paths, key=lambda path: (path.slack, path.endpoint, path.startpoint))


# ARCS ON A PATH

ESCAPED_SLASH = re.compile(r"(?<!\\)/")


def split_pin(name):
    """Instance and port of a pin name; a top-level port has no instance."""
    parts = ESCAPED_SLASH.split(name)
    if len(parts) == 1:
        return None, name
    return "/".join(parts[:-1]), parts[-1]


@dataclass(frozen=True)
class Arc:
    instance: str
    cell: str
    kind: str  # "cell", "setup" or "recovery"
    related: str  # input pin of a cell arc ("" for any), clock pin of a check
    pin: str  # output pin of a cell arc, data pin of a check
    related_edge: str
    edge: str
    values: tuple  # (variable, value in SI units) pairs the tables are indexed by

    @property
    def name(self):
        return f"{self.instance} ({self.cell}) {self.related or 'any input'} to {self.pin}"


@dataclass(frozen=True)
class Drive:
    cell: str
    pin: str
    from_pin: str  # "" where the constraint names none
    slews: tuple  # s, the input slews of a rising and a falling edge


def drive_arcs(row, drives):
    """The driving cell's arc behind an input port, read at each of its input slews.

    The port's edge picks the tables, and both input slews are held to them,
    because which one OpenSTA reads follows the driving cell's sense.
    """
    if row.pin not in drives:
        return []
    drive = drives[row.pin]
    return [Arc(f"driving cell of port {row.pin}", drive.cell, "cell", drive.from_pin, drive.pin, edge, row.edge,
                (("input_net_transition", slew), ("total_output_net_capacitance", row.cap)))
            for edge, slew in zip(("rise", "fall"), drive.slews)]


def path_arcs(path, drives=None):
    """Cell arcs on both sides of a path, the arcs of driving cells and the capturing register's check."""
    arcs = []
    for rows in (path.launch, path.capture):
        for row in rows:
            if row.pin and row.cell == "in" and drives:
                arcs += drive_arcs(row, drives)
        pins = [row for row in rows if row.pin]
        for before, after in zip(pins, pins[1:]):
            if after.cap is None or after.cell in ("in", "out"):
                continue
            instance, port = split_pin(after.pin)
            before_instance, before_port = split_pin(before.pin)
            if instance is None:
                raise TimingError(f"line {after.line}: driver pin {after.pin} has no instance")
            if before_instance != instance or before.cap is not None or before.cell != after.cell:
                raise TimingError(f"line {after.line}: {after.pin} is not preceded by an input pin "
                                  f"of its own instance")
            arcs.append(Arc(instance, after.cell, "cell", before_port, port, before.edge, after.edge,
                            (("input_net_transition", before.slew),
                             ("total_output_net_capacitance", after.cap))))
    check = path.check
    if check in CHECKS:
        data = path.end_pin
        clocks = [row for row in path.capture if row.pin]
        if not clocks:
            raise TimingError(f"path to {path.endpoint}: the required time has no clock pin")
        clock = clocks[-1]
        instance, port = split_pin(data.pin)
        clock_instance, clock_port = split_pin(clock.pin)
        if instance is None or instance != clock_instance:
            raise TimingError(f"path to {path.endpoint}: data pin {data.pin} and clock pin {clock.pin} "
                              f"are not on one register")
        arcs.append(Arc(instance, data.cell, CHECKS[check], clock_port, port, clock.edge, data.edge,
                        (("related_pin_transition", clock.slew), ("constrained_pin_transition", data.slew))))
    return arcs


# LIBERTY TABLES

def _text(value):
    return str(value).strip().strip('"').strip()


UNIT_SCALES = {"ps": 1e-12, "ns": 1e-9, "us": 1e-6}
CAPACITANCE_SCALES = {"ff": 1e-15, "pf": 1e-12}
TABLES = {
    ("cell", "rise"): ("cell_rise", "rise_transition"),
    ("cell", "fall"): ("cell_fall", "fall_transition"),
    ("setup", "rise"): ("rise_constraint",),
    ("setup", "fall"): ("fall_constraint",),
    ("recovery", "rise"): ("rise_constraint",),
    ("recovery", "fall"): ("fall_constraint",),
}
SCALES = {
    "input_net_transition": "time",
    "related_pin_transition": "time",
    "constrained_pin_transition": "time",
    "total_output_net_capacitance": "capacitance",
}


class Library:
    """Cells and table templates of one or more Liberty files."""

    def __init__(self, paths):
        if not paths:
            raise TimingError("no Liberty files")
        self.cells = {}
        for path in paths:
            group = liberty.read(path)
            units = self._units(group, path)
            templates = {}
            for kind in ("lu_table_template", "power_lut_template"):
                for template in group.get_groups(kind):
                    templates[_text(template.args[0])] = template
            for cell in group.get_groups("cell"):
                name = _text(cell.args[0])
                if name in self.cells:
                    raise TimingError(f"cell {name} is in more than one Liberty file")
                self.cells[name] = (cell, templates, units, Path(path).name)

    @staticmethod
    def _units(group, path):
        time_unit = re.fullmatch(r"(\d+)(ps|ns|us)", _text(group["time_unit"]))
        load_unit = group["capacitive_load_unit"]
        if not time_unit:
            raise TimingError(f"{path}: unreadable time_unit {group['time_unit']}")
        try:
            load_scale = float(load_unit[0]) * CAPACITANCE_SCALES[str(load_unit[1]).lower()]
        except (TypeError, IndexError, KeyError, ValueError):
            raise TimingError(f"{path}: unreadable capacitive_load_unit {load_unit}") from None
        return {"time": float(time_unit.group(1)) * UNIT_SCALES[time_unit.group(2)],
                "capacitance": load_scale}

    def area(self, name):
        cell = self._cell(name)[0]
        try:
            return float(cell["area"])
        except (TypeError, ValueError):
            raise TimingError(f"{name} has no readable area") from None

    def _cell(self, name):
        if name not in self.cells:
            raise TimingError(f"no Liberty cell {name}")
        return self.cells[name]

    def _timing(self, cell, name, arc):
        pins = [pin for pin in cell.get_groups("pin") if _text(pin.args[0]) == arc.pin]
        if len(pins) != 1:
            raise TimingError(f"{arc.name}: {name} has {len(pins)} pins named {arc.pin}")
        groups = []
        for group in pins[0].get_groups("timing"):
            if arc.related and arc.related not in _text(group["related_pin"]).split():
                continue
            kind = _text(group["timing_type"]) if group["timing_type"] is not None else "combinational"
            clock_edge = "rising" if arc.related_edge == "rise" else "falling"
            if arc.kind == "cell" or kind == f"{arc.kind}_{clock_edge}":
                groups.append(group)
        if not groups:
            raise TimingError(f"{arc.name}: {name} has no {arc.kind} timing from {arc.related} to {arc.pin}")
        return groups

    def ranges(self, arc):
        """(table, variable, low, high) in SI units for every table that the arc reads."""
        cell, templates, units, source = self._cell(arc.cell)
        groups = self._timing(cell, arc.cell, arc)
        found = []
        for kind in TABLES[(arc.kind, arc.edge)]:
            tables = [table for group in groups for table in group.get_groups(kind)]
            if not tables:
                raise TimingError(f"{arc.name}: {source} has no {kind} table for an output {arc.edge}")
            for table in tables:
                found += self._axes(table, kind, templates, units, arc, source)
        return found

    @staticmethod
    def _axes(table, kind, templates, units, arc, source):
        template_name = _text(table.args[0]) if table.args else ""
        if template_name == "scalar":
            return []
        if template_name not in templates:
            raise TimingError(f"{arc.name}: {kind} names the template {template_name or 'none'}, "
                              f"which {source} does not define")
        template = templates[template_name]
        axes = []
        for number in (1, 2, 3):
            variable = template[f"variable_{number}"]
            if variable is None:
                continue
            variable = _text(variable)
            if variable not in SCALES:
                raise TimingError(f"{arc.name}: {kind} is indexed by {variable}, which this check "
                                  f"cannot place on the path")
            # A table's own index overrides its template's.
            holder = table if table[f"index_{number}"] is not None else template
            if holder[f"index_{number}"] is None:
                raise TimingError(f"{arc.name}: {kind} has no index_{number}")
            values = holder.get_array(f"index_{number}").flatten() * units[SCALES[variable]]
            if len(values) < 1 or np.any(np.diff(values) <= 0):
                raise TimingError(f"{arc.name}: index_{number} of {kind} does not rise")
            axes.append((kind, variable, float(values[0]), float(values[-1])))
        if not axes:
            raise TimingError(f"{arc.name}: {kind} has no variables")
        return axes


@dataclass(frozen=True)
class Outside:
    arc: Arc
    tables: tuple
    variable: str
    value: float
    low: float
    high: float

    def __str__(self):
        unit, scale = (TIME_UNIT if SCALES[self.variable] == "time" else CAPACITANCE_UNIT)
        side = "below" if self.value < self.low else "above"
        return (f"{self.arc.name}, {self.arc.related_edge} to {self.arc.edge}: {self.variable} "
                f"{self.value / scale:.6g} {unit} is {side} the range {self.low / scale:.6g} to "
                f"{self.high / scale:.6g} {unit} of {' and '.join(self.tables)}")


def outside(arcs, library):
    """Every table lookup of the arcs that falls outside the table's index range.

    Tables of one arc with the same axis are reported together.
    """
    found = {}
    for arc in arcs:
        values = dict(arc.values)
        for table, variable, low, high in library.ranges(arc):
            if variable not in values:
                raise TimingError(f"{arc.name}: {table} is indexed by {variable}, which such an arc "
                                  f"does not have")
            value = values[variable]
            if value is None:
                raise TimingError(f"{arc.name}: the report gives no {variable}")
            if low * (1 - EDGE_ROUNDING) <= value <= high * (1 + EDGE_ROUNDING):
                continue
            key = (arc, variable, low, high)
            found.setdefault(key, []).append(table)
    return [Outside(arc, tuple(tables), variable, dict(arc.values)[variable], low, high)
            for (arc, variable, low, high), tables in found.items()]


# OPENROAD RUN

def _tcl_path(path):
    text = str(Path(path).resolve())
    if any(character in text for character in "{}\\ \t\n"):
        raise TimingError(f"path {text} cannot be quoted for Tcl")
    return "{" + text + "}"


def script(libraries, odb, sdc, spef, sum_port, command=COMMAND):
    """The Tcl script that reads the routed block and prints every section that the check parses."""
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", sum_port):
        raise TimingError(f"sum port {sum_port!r} is not a plain port name")
    reads = "\n".join(f"read_liberty {_tcl_path(path)}" for path in libraries)
    fields = (f"-format full_clock_expanded -fields {{slew cap input_pins}} -digits {DIGITS} "
              f"-no_line_splits")
    return f"""# {command}
{reads}
read_db {_tcl_path(odb)}
read_sdc {_tcl_path(sdc)}
set_propagated_clock [all_clocks]
read_spef {_tcl_path(spef)}
set_cmd_units -time {TIME_UNIT[0]} -capacitance {CAPACITANCE_UNIT[0]}

puts "{MARK} units"
report_units

puts "{MARK} clocks"
foreach clock [all_clocks] {{
  puts "[get_name $clock] [get_property $clock period]"
}}

# OpenSTA has no query for a port's driving cell, so the constraints are
# written back, which gives each port its own line with both input slews.
puts "{MARK} driving cells"
write_sdc -no_timestamp written.sdc
set written [open written.sdc]
foreach line [split [read $written] "\n"] {{
  if {{[string match "set_driving_cell*" $line]}} {{ puts $line }}
}}
close $written

# Signal pins tell logic from tap, fill and decap cells.
puts "{MARK} instances"
foreach inst [[ord::get_db_block] getInsts] {{
  set signals 0
  foreach mterm [[$inst getMaster] getMTerms] {{
    if {{[$mterm getSigType] eq "SIGNAL"}} {{ incr signals }}
  }}
  puts "[$inst getName] [[$inst getMaster] getName] $signals"
}}

# SUM REGISTERS
# They are the registers that reach the sum port, found by their fan-in
# rather than by name, so that the check follows the flow's renaming.
puts "{MARK} sum registers"
set sum_ports [get_ports -quiet {sum_port}]
foreach port $sum_ports {{ puts "port [get_full_name $port]" }}
set sum_names {{}}
if {{[llength $sum_ports] > 0}} {{
  foreach pin [get_fanin -to $sum_ports -startpoints_only -flat] {{
    puts "start [get_full_name $pin]"
  }}
  foreach cell [get_fanin -to $sum_ports -startpoints_only -flat -only_cells] {{
    lappend sum_names [get_full_name $cell]
    puts "register [get_full_name $cell] [get_property $cell ref_name]"
  }}
}}
set sum_data {{}}
foreach pin [all_registers -data_pins] {{
  if {{[lsearch -exact $sum_names [get_full_name [get_cells -of_objects $pin]]] >= 0}} {{
    lappend sum_data $pin
  }}
}}

puts "{MARK} carry paths"
if {{[llength $sum_data] > 0}} {{
  report_checks -path_delay max -to $sum_data -group_path_count 100000 -endpoint_path_count 1 {fields}
}}

puts "{MARK} worst paths"
report_checks -path_delay max -group_path_count 1 -endpoint_path_count 1 {fields}

puts "{MARK} worst slack"
report_worst_slack -max -digits {DIGITS}

puts "{MARK} end"
"""


def run_openroad(text, folder, name="sta"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.tcl").write_text(text)
    try:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", f"{name}.tcl"], cwd=folder,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise TimingError("openroad not found on PATH") from None
    (folder / f"{name}.log").write_text(result.stdout)
    if result.returncode != 0:
        tail = "\n".join(result.stdout.splitlines()[-5:])
        raise TimingError(f"openroad exited with code {result.returncode} (log {folder / name}.log):\n{tail}")
    return result.stdout


def check_log(log, passed=()):
    for number, line in enumerate(log.splitlines(), start=1):
        if TROUBLE.search(line) and not any(pattern.match(line.strip()) for pattern in passed):
            raise TimingError(f"log line {number}: {line.strip()}")


def split_sections(log, expected):
    """The log's sections by name; each must appear once, in order, and the end mark last."""
    found, current, names = {}, None, []
    for line in log.splitlines():
        if line.startswith(MARK + " "):
            current = line[len(MARK) + 1:].strip()
            names.append(current)
            found[current] = []
        elif current is not None:
            found[current].append(line)
    expected = [*expected, "end"]
    if names != expected:
        missing = [name for name in expected if name not in names]
        if missing:
            raise TimingError(f"the log has no section {missing[0]}")
        raise TimingError(f"the log's sections are {names}, expected {expected}")
    if any(line.strip() for line in found["end"]):
        raise TimingError("the log goes on after its end mark")
    return {name: "\n".join(found[name]) for name in expected[:-1]}


def sections(log):
    check_log(log)
    return split_sections(log, SECTIONS)


# SECTIONS

def parse_units(text):
    units = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+) (\S+)\s*", line)
        if not match:
            raise TimingError(f"units: unreadable line {line.strip()!r}")
        units[match.group(1)] = match.group(2)
    for quantity, (unit, _) in (("time", TIME_UNIT), ("capacitance", CAPACITANCE_UNIT)):
        if units.get(quantity) != f"1{unit}":
            raise TimingError(f"units: {quantity} is in {units.get(quantity, 'nothing')}, expected 1{unit}")
    return units


def parse_clocks(text):
    clocks = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(rf"(\S+) ({NUMBER})", line.strip())
        if not match:
            raise TimingError(f"clocks: unreadable line {line.strip()!r}")
        clocks[match.group(1)] = float(match.group(2)) * TIME_UNIT[1]
    if not clocks:
        raise TimingError("clocks: the block has no clock")
    return clocks


DRIVING_CELL = re.compile(
    rf"set_driving_cell -lib_cell (\S+) -pin \{{(\S+)\}}(?: -from_pin \{{(\S+)\}})? "
    rf"-input_transition_rise ({NUMBER}) -input_transition_fall ({NUMBER}) \[get_ports \{{(\S+)\}}\]")


def parse_driving_cells(text):
    """Driving cells by port, from the constraints as OpenSTA writes them back, in ns."""
    drives = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = DRIVING_CELL.fullmatch(line.strip())
        if not match:
            raise TimingError(f"driving cells: unreadable line {line.strip()!r}")
        cell, pin, from_pin, rise, fall, port = match.groups()
        if port in drives:
            raise TimingError(f"driving cells: port {port} appears twice")
        drives[port] = Drive(cell, pin, from_pin or "", (float(rise) * TIME_UNIT[1], float(fall) * TIME_UNIT[1]))
    return drives


def parse_instances(text, library):
    """Count and Liberty area of the logic cells, and the count of cells without signal pins."""
    logic, area, physical = 0, 0.0, 0
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"(\S+) (\S+) (\d+)", line.strip())
        if not match:
            raise TimingError(f"instances: unreadable line {line.strip()!r}")
        instance, master, signals = match.group(1), match.group(2), int(match.group(3))
        if signals == 0:
            physical += 1
            continue
        if master not in library.cells:
            raise TimingError(f"instance {instance} of {master} has signal pins but no Liberty cell, "
                              f"so its arcs and pin loads are missing from the timing")
        logic += 1
        area += library.area(master)
    if logic == 0:
        raise TimingError("instances: the block has no logic cell")
    return {"cells": logic, "area": area, "physical": physical}


def parse_sum_registers(text):
    ports, starts, registers = [], [], {}
    for line in text.splitlines():
        if not line.strip():
            continue
        words = line.split()
        if words[0] == "port" and len(words) == 2:
            ports.append(words[1])
        elif words[0] == "start" and len(words) == 2:
            starts.append(words[1])
        elif words[0] == "register" and len(words) == 3:
            registers[words[1]] = words[2]
        else:
            raise TimingError(f"sum registers: unreadable line {line.strip()!r}")
    if not ports:
        raise TimingError("sum registers: the block has no sum port")
    for start in starts:
        instance, _ = split_pin(start)
        if instance not in registers:
            raise TimingError(f"sum registers: the sum port is reached from {start}, not from a register")
    if len(registers) != len(ports):
        raise TimingError(f"sum registers: {len(registers)} registers reach {len(ports)} sum port bits")
    return registers


def parse_worst_slack(text):
    values = [line.strip() for line in text.splitlines() if line.strip()]
    match = re.fullmatch(rf"worst slack(?: max)? ({NUMBER})", values[0]) if len(values) == 1 else None
    if not match:
        raise TimingError(f"worst slack: expected one line 'worst slack max VALUE', found {values}")
    return float(match.group(1)) * TIME_UNIT[1]


# ONE BLOCK

@dataclass(frozen=True)
class BlockResult:
    name: str
    carry: TimingPath
    worst: TimingPath
    period: float  # s
    cells: dict
    arcs: int
    outside: tuple


def carry_path(paths, registers):
    """The setup path of least slack among those to the sum registers; each register must have one."""
    setups = [path for path in paths if path.check == "library setup time"]
    reached = {}
    for path in setups:
        instance, _ = split_pin(path.end_pin.pin)
        if instance in reached:
            raise TimingError(f"two setup paths end at {instance}")
        reached[instance] = path
    missing = sorted(set(registers) - set(reached))
    if missing:
        raise TimingError(f"no setup path ends at the sum register {missing[0]}")
    extra = sorted(set(reached) - set(registers))
    if extra:
        raise TimingError(f"a setup path ends at {extra[0]}, which is not a sum register")
    return worst(setups)


def evaluate(log, library, name):
    parts = sections(log)
    parse_units(parts["units"])
    clocks = parse_clocks(parts["clocks"])
    drives = parse_driving_cells(parts["driving cells"])
    cells = parse_instances(parts["instances"], library)
    registers = parse_sum_registers(parts["sum registers"])
    carry_paths = parse_paths(parts["carry paths"])
    worst_paths = parse_paths(parts["worst paths"])
    if not carry_paths:
        raise TimingError("the carry paths section holds no path")
    if not worst_paths:
        raise TimingError("the worst paths section holds no path")
    carry = carry_path(carry_paths, registers)
    block_worst = worst(worst_paths)
    reported = parse_worst_slack(parts["worst slack"])
    if not _close(block_worst.slack, reported):
        raise TimingError(f"the worst path's slack {block_worst.slack * 1e9:.6f} ns differs from "
                          f"OpenSTA's worst slack {reported * 1e9:.6f} ns")
    if carry.clock not in clocks:
        raise TimingError(f"the carry path's clock {carry.clock} is not among {sorted(clocks)}")
    # An arc that several paths share is checked once.
    arcs = list(dict.fromkeys(arc for path in carry_paths + worst_paths for arc in path_arcs(path, drives)))
    found = outside(arcs, library)
    return BlockResult(name, carry, block_worst, clocks[carry.clock], cells, len(arcs), tuple(found))


def block_files(results, name):
    folder = Path(results) / name / "base"
    files = {kind: folder / filename for kind, filename in RESULT_FILES.items()}
    for path in files.values():
        if not path.is_file():
            raise TimingError(f"{name}: no {path}")
    return files


def time_block(name, results, libraries, workdir, sum_port=SUM_PORT):
    files = block_files(results, name)
    library = Library(libraries)
    text = script(libraries, files["odb"], files["sdc"], files["spef"], sum_port,
                  command=f"{COMMAND}: {name}")
    log = run_openroad(text, Path(workdir) / name)
    try:
        return evaluate(log, library, name)
    except TimingError as error:
        raise TimingError(f"{name}: {error}") from None


# TABLE

def _us(value):
    return f"{value * 1e6:.2f}"


def revision():
    try:
        head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=REPOSITORY, text=True,
                              stdout=subprocess.PIPE, stderr=subprocess.PIPE, check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=REPOSITORY,
                                 text=True, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                                 check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise TimingError(f"cannot read the git commit: {error}") from None
    return head + (" with uncommitted changes" if changes else "")


def rst_table(header, body, title, command):
    out = [f".. generated by {command}", "", *rst.simple_table(header, body, title)]
    return "\n".join(out) + "\n"


def table(results, corner, command, commit):
    rows = [
        ("carry path from", [result.carry.startpoint for result in results]),
        ("carry path to", [result.carry.end_pin.pin for result in results]),
        ("carry-path arrival (us)", [_us(result.carry.delay) for result in results]),
        ("carry-path delay from the launching pin (us)", [_us(result.carry.data_delay) for result in results]),
        ("carry-path slack (us)", [_us(result.carry.slack) for result in results]),
        ("worst setup slack (us)", [_us(result.worst.slack) for result in results]),
        ("worst path to", [result.worst.end_pin.pin for result in results]),
        ("clock period (us)", [_us(result.period) for result in results]),
        ("logic cells", [str(result.cells["cells"]) for result in results]),
        ("logic area (um2)", [f"{result.cells['area']:.1f}" for result in results]),
        ("arcs checked against their tables", [str(result.arcs) for result in results]),
    ]
    header = ["", *(result.name for result in results)]
    body = [[label, *values] for label, values in rows]
    return rst_table(header, body, f"Setup timing at {corner} from OpenSTA on the routed blocks, made by "
                     f"``{command}`` at commit {commit}", command)


# SECOND SIMULATION
# Two group-carry stages of the adder map in a chain, each loaded as in the
# block by the next group's carry cell, sum stage and group-carry cell and by
# its own upper sum stage, timed by OpenSTA from the Liberty and by ngspice on
# the extracted cells. A lone group-carry cell with a capacitor equal to
# OpenSTA's load on the first stage separates the table lookup from the load
# model.

CHAIN_SLEW = 1000e-9  # s, 20 % to 80 % of the ramp into the first stage, between grid points
CHAIN_GROUPS = 3  # two timed groups and the one that loads the second
CARRY_CELL = "lull_sc__gcarry2inv_1"
# Tolerances on OpenSTA against ngspice. Rise and fall delays of the first
# stage differ by a factor of 2.4, so a swapped edge, like a factor of 2, is
# far outside either.
# The lumped stage tests the lookup alone, which signoff holds to 5 % of a
# simulation of the same table point.
LUMPED_TOLERANCE = 0.05
# In the chain OpenSTA takes the sum of the Liberty pin capacitances as the
# load. Those are averaged over every state and edge of the load cells, while
# here the load cells switch with the carry, and single stages came out
# between 2 % faster and 10 % slower in OpenSTA than in ngspice.
CHAIN_TOLERANCE = 0.15
CHAIN_STEPS_PER_SLEW = 20  # largest time step, as a share of the input ramp
# Inner nodes of the stacks creep towards their levels long after an output
# has settled, and the first stage of the second edge came 0.9 % faster with
# the edges 20 us apart than 100 us apart, so they are half the block's
# period apart.
CHAIN_SETTLE = 100e-6  # s
CHAIN_LEAD = 1e-6  # s, before the first edge


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    pins: dict  # port -> net


def chain_instances(groups=CHAIN_GROUPS):
    """The adder map's groups with every operand bit propagating (a != b), carry nets c0 to cN."""
    instances = []
    for group in range(groups):
        carry_in, carry_out = f"c{group}", f"c{group + 1}"
        # Complemented groups take inverted operands, which swaps the levels of A and B.
        high, low = ("high", "low") if group % 2 == 0 else ("low", "high")
        inner_n, inner = f"inner_n{group}", f"inner{group}"
        instances += [
            Instance(f"gcarry{group}", CARRY_CELL,
                     {"G1": "low", "P1": "high", "G0": "low", "P0": "high", "CIN": carry_in, "COUT_N": carry_out}),
            Instance(f"carry_low{group}", "lull_sc__majinv_1",
                     {"A": high, "B": low, "CIN": carry_in, "COUT_N": inner_n}),
            Instance(f"invert{group}", characterise.KIT_INVERTER, {"A": inner_n, "Y": inner}),
            Instance(f"sum_low{group}", "lull_sc__suminv_1",
                     {"A": high, "B": low, "CIN": carry_in, "COUT_N": inner_n, "SUM_N": f"sum_low_n{group}"}),
            Instance(f"sum_high{group}", "lull_sc__suminv_1",
                     {"A": high, "B": low, "CIN": inner, "COUT_N": carry_out, "SUM_N": f"sum_high_n{group}"}),
        ]
    return instances


def chain_verilog(instances):
    lines = ["module chain (c0, high, low, carry_out);", "  input c0, high, low;", "  output carry_out;"]
    nets = sorted({net for instance in instances for net in instance.pins.values()} - {"c0", "high", "low"})
    lines.append(f"  wire {', '.join(nets)};")
    for instance in instances:
        pins = ", ".join(f".{port}({net})" for port, net in instance.pins.items())
        lines.append(f"  {instance.cell} {instance.name} ({pins});")
    lines += ["  assign carry_out = c2;", "endmodule"]
    return "\n".join(lines) + "\n"


def chain_script(libraries, lefs, verilog, slew):
    reads = "\n".join([*(f"read_lef {_tcl_path(path)}" for path in lefs),
                       *(f"read_liberty {_tcl_path(path)}" for path in libraries)])
    fields = (f"-format full_clock_expanded -fields {{slew cap input_pins}} -digits {DIGITS} "
              f"-no_line_splits")
    return f"""# {COMMAND} crosscheck
{reads}
read_verilog {_tcl_path(verilog)}
link_design chain
set_cmd_units -time {TIME_UNIT[0]} -capacitance {CAPACITANCE_UNIT[0]}
create_clock -name virtual -period 1000000
set_input_delay 0 -clock virtual [get_ports c0]
set_output_delay 0 -clock virtual [get_ports carry_out]
set_input_transition {slew / TIME_UNIT[1]:.6f} [get_ports c0]
set_load 0 [get_ports carry_out]
set_case_analysis 1 [get_ports high]
set_case_analysis 0 [get_ports low]

puts "{MARK} rise"
report_checks -path_delay max -rise_from [get_ports c0] -to [get_ports carry_out] {fields}
puts "{MARK} fall"
report_checks -path_delay max -fall_from [get_ports c0] -to [get_ports carry_out] {fields}
puts "{MARK} end"
"""


def sta_stages(path):
    """Delay, output slew and load of each group-carry stage on a chain path, in order."""
    stages = []
    for row in path.launch:
        if row.pin and row.cap is not None and row.cell == CARRY_CELL:
            stages.append({"pin": row.pin, "edge": row.edge, "delay": row.delay, "slew": row.slew,
                           "load": row.cap})
    pins = [stage["pin"] for stage in stages]
    if pins != ["gcarry0/COUT_N", "gcarry1/COUT_N"]:
        raise TimingError(f"the chain path passes {pins}, expected gcarry0/COUT_N and gcarry1/COUT_N")
    return stages


def parse_chain_log(log):
    check_log(log, passed=(LEF_OBSOLETE,))
    parts = split_sections(log, ("rise", "fall"))
    found = {}
    for edge in ("rise", "fall"):
        paths = parse_paths(parts[edge])
        if len(paths) != 1:
            raise TimingError(f"the chain's {edge} report holds {len(paths)} paths, expected 1")
        starts = [row for row in paths[0].launch if row.pin == "c0"]
        if not starts or starts[0].edge != edge:
            raise TimingError(f"the chain's {edge} report does not start with a {edge} at c0")
        found[edge] = sta_stages(paths[0])
    return found


def chain_deck(instances, netlists, kit_netlist, corner, slew, lumped_loads):
    """The chain and one lumped stage for each input edge; returns the deck and the run's length.

    lumped_loads maps the input edge to the capacitor of its lumped stage.
    """
    vdd = corner.vdd
    ramp = slew / (characterise.SLEW_HIGH_LEVEL - characterise.SLEW_LOW_LEVEL)
    fall_at = CHAIN_LEAD + ramp + CHAIN_SETTLE
    lines = [f"* {COMMAND} crosscheck: group-carry chain at {corner.name}",
             *kit.model_lines(corner.process, TimingError), f".temp {corner.temp:g}",
             f".option {characterise.SPICE_OPTIONS}"]
    lines += [f".include {Path(path).resolve()}" for path in [*netlists.values(), kit_netlist]]
    lines += [f"vpwr vpwr 0 {vdd:g}", f"vhigh high 0 {vdd:g}", "vlow low 0 0",
              f"vc0 c0 0 pwl(0 0 {CHAIN_LEAD:.6g} 0 {CHAIN_LEAD + ramp:.6g} {vdd:g} "
              f"{fall_at:.6g} {vdd:g} {fall_at + ramp:.6g} 0)"]
    lumped = [Instance(f"lumped_{edge}", CARRY_CELL, {"G1": "low", "P1": "high", "G0": "low", "P0": "high",
                                                     "CIN": "c0", "COUT_N": f"lumped_{edge}"})
              for edge in ("rise", "fall")]
    for instance in [*instances, *lumped]:
        source = netlists.get(instance.cell, kit_netlist)
        ports = catalogue.read_ports(source, instance.cell)
        nodes = dict(instance.pins, VPWR="vpwr", VPB="vpwr", VGND="0", VNB="0")
        if set(nodes) != set(ports):
            raise TimingError(f"{instance.cell}: the netlist's ports {list(ports)} do not match the chain")
        lines.append(f"x{instance.name} {' '.join(nodes[port] for port in ports)} {instance.cell}")
    lines += [f"cl_{edge} lumped_{edge} 0 {lumped_loads[edge]:.6g}" for edge in ("rise", "fall")]
    lines.append(".end")
    return "\n".join(lines) + "\n", fall_at + ramp + CHAIN_SETTLE


def spice_stages(pipe, vdd, slew, end):
    """Delay and output slew of stages c0 to c1 and c1 to c2, and the lumped stage's delay, for each c0 edge."""
    step = slew / CHAIN_STEPS_PER_SLEW
    middle = characterise.DELAY_LEVEL * vdd
    low, high = characterise.SLEW_LOW_LEVEL * vdd, characterise.SLEW_HIGH_LEVEL * vdd
    commands = [f"tran {step:.6g} {end:.6g} 0 {step:.6g}"]
    names = []
    for edge in ("rise", "fall"):
        other = "fall" if edge == "rise" else "rise"
        senses = {"c0": edge, "c1": other, "c2": edge, f"lumped_{edge}": other}
        for node, sense in senses.items():
            names.append(f"t{edge}_{node}")
            commands.append(f"meas tran t{edge}_{node} when v({node})={middle:.6g} {sense}=1")
            if node in ("c1", "c2"):
                first, second = (low, high) if sense == "rise" else (high, low)
                names += [f"a{edge}_{node}", f"b{edge}_{node}"]
                commands.append(f"meas tran a{edge}_{node} when v({node})={first:.6g} {sense}=1")
                commands.append(f"meas tran b{edge}_{node} when v({node})={second:.6g} {sense}=1")
    output = pipe.run(commands)
    spice.check_output(output, "group-carry chain", passed=characterise.MODEL_CHECKS)
    values = spice.read_values(output, names)
    found = {}
    for edge in ("rise", "fall"):
        found[edge] = {
            "stages": [{"delay": values[f"t{edge}_{after}"] - values[f"t{edge}_{before}"],
                        "slew": values[f"b{edge}_{after}"] - values[f"a{edge}_{after}"]}
                       for before, after in (("c0", "c1"), ("c1", "c2"))],
            "lumped": values[f"t{edge}_lumped_{edge}"] - values[f"t{edge}_c0"],
        }
    return found


@dataclass(frozen=True)
class Comparison:
    edge: str  # of c0
    what: str
    sta: float  # s
    spice: float  # s
    tolerance: float

    @property
    def error(self):
        return (self.sta - self.spice) / self.spice

    @property
    def within(self):
        return abs(self.error) <= self.tolerance


def compare_chain(sta, simulated):
    """OpenSTA's lumped stage, stage and chain delays against ngspice's, for each edge of c0."""
    found = []
    for edge in ("rise", "fall"):
        stages, spiced = sta[edge], simulated[edge]["stages"]
        if len(stages) != 2 or len(spiced) != 2:
            raise TimingError(f"the {edge} chain needs two stages from each tool")
        found.append(Comparison(edge, "stage 1, lumped load", stages[0]["delay"], simulated[edge]["lumped"],
                                LUMPED_TOLERANCE))
        for index in range(2):
            found.append(Comparison(edge, f"stage {index + 1}", stages[index]["delay"], spiced[index]["delay"],
                                    CHAIN_TOLERANCE))
        found.append(Comparison(edge, "two stages", stages[0]["delay"] + stages[1]["delay"],
                                spiced[0]["delay"] + spiced[1]["delay"], CHAIN_TOLERANCE))
    for comparison in found:
        if not comparison.sta > 0 or not comparison.spice > 0:
            raise TimingError(f"c0 {comparison.edge}, {comparison.what}: delays {comparison.sta:.4g} s and "
                              f"{comparison.spice:.4g} s must both be positive")
    return found


def crosscheck(netlists, libraries, corner, workdir, slew=CHAIN_SLEW):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    root = kit.model_root(TimingError)
    kit_netlist = Path(root) / characterise.KIT_CELLS
    lefs = [Path(root) / KIT_TECH_LEF, Path(root) / KIT_LEF, *sorted((REPOSITORY / "views" / "lef").glob("*.lef"))]
    for path in [kit_netlist, *lefs]:
        if not Path(path).is_file():
            raise TimingError(f"no {path}")
    sources = {}
    for cell in (CARRY_CELL, "lull_sc__majinv_1", "lull_sc__suminv_1"):
        path = Path(netlists) / f"{cell}.spice"
        if not path.is_file():
            raise TimingError(f"no extracted netlist {path}")
        sources[cell] = path

    instances = chain_instances()
    (workdir / "chain.v").write_text(chain_verilog(instances))
    log = run_openroad(chain_script(libraries, lefs, workdir / "chain.v", slew), workdir, "chain")
    sta = parse_chain_log(log)

    loads = {edge: sta[edge][0]["load"] for edge in ("rise", "fall")}
    deck, end = chain_deck(instances, sources, kit_netlist, corner, slew, loads)
    (workdir / "chain.sp").write_text(deck)
    try:
        with spice.Pipe("chain.sp", workdir, "chain_spice.log", passed=characterise.MODEL_CHECKS) as pipe:
            simulated = spice_stages(pipe, corner.vdd, slew, end)
    except SpiceError as error:
        raise TimingError(f"chain simulation: {error}") from None
    return sta, simulated, compare_chain(sta, simulated)


# COMMAND

def default_libraries(corner):
    return [Path("views") / "lib" / "kit" / f"{characterise.KIT_LIBRARY}__{corner}.lib",
            Path("views") / "lib" / f"{characterise.LIBRARY}__{corner}.lib"]


def run_report(arguments, command):
    results, failures = [], []
    for name in arguments.blocks:
        started = time.monotonic()
        try:
            result = time_block(name, arguments.results, arguments.liberty, arguments.workdir,
                                arguments.sum_port)
        except (TimingError, LibertyError) as error:
            failures.append(str(error))
            continue
        print(f"{name}: carry path {result.carry.startpoint} to {result.carry.end_pin.pin}, "
              f"arrival {result.carry.delay * 1e6:.3f} us, slack {result.carry.slack * 1e6:.3f} us; "
              f"worst setup slack {result.worst.slack * 1e6:.3f} us at {result.worst.end_pin.pin}; "
              f"period {result.period * 1e6:.3f} us; {result.arcs} arcs checked "
              f"({time.monotonic() - started:.1f} s)")
        for item in result.outside:
            failures.append(f"{name}: {item}")
        results.append(result)
    if failures:
        for failure in failures:
            print(f"blocktiming: FAIL: {failure}", file=sys.stderr)
        return 1
    if arguments.table:
        text = table(results, arguments.corner, command, revision())
        Path(arguments.table).write_text(text)
        print(f"wrote {arguments.table}")
    return 0


def chain_table(comparisons, corner, slew, command, commit):
    header = ["c0 edge", "delay", "OpenSTA (ns)", "ngspice (ns)", "error (%)", "tolerance (%)"]
    body = [[comparison.edge, comparison.what, f"{comparison.sta * 1e9:.1f}", f"{comparison.spice * 1e9:.1f}",
             f"{comparison.error * 100:+.1f}", f"{comparison.tolerance * 100:g}"] for comparison in comparisons]
    return rst_table(header, body, f"Group-carry chain at {corner}, input slew {slew * 1e9:g} ns, made by "
                     f"``{command}`` at commit {commit}", command)


def run_crosscheck(arguments, command):
    corner = operating.corner(arguments.corner, arguments.limits)
    started = time.monotonic()
    slew = arguments.slew * 1e-9
    sta, simulated, comparisons = crosscheck(arguments.netlists, arguments.liberty, corner,
                                             Path(arguments.workdir) / "crosscheck", slew)
    for edge in ("rise", "fall"):
        for index, (table_stage, spice_stage) in enumerate(zip(sta[edge], simulated[edge]["stages"])):
            print(f"c0 {edge}, stage {index + 1}: output {table_stage['edge']}, "
                  f"load {table_stage['load'] * 1e15:.3f} fF, output slew OpenSTA "
                  f"{table_stage['slew'] * 1e9:.1f} ns, ngspice {spice_stage['slew'] * 1e9:.1f} ns")
    for comparison in comparisons:
        print(f"c0 {comparison.edge}, {comparison.what}: OpenSTA {comparison.sta * 1e9:.1f} ns, "
              f"ngspice {comparison.spice * 1e9:.1f} ns, error {comparison.error * 100:+.1f} % "
              f"(tolerance {comparison.tolerance * 100:g} %){'' if comparison.within else ', OUTSIDE'}")
    for what in ("lumped", "chain"):
        chosen = [comparison for comparison in comparisons if ("lumped" in comparison.what) == (what == "lumped")]
        print(f"{what}_error_max_pct = {max(abs(comparison.error) for comparison in chosen) * 100:.3f}")
    print(f"wall {time.monotonic() - started:.1f} s")
    failed = [comparison for comparison in comparisons if not comparison.within]
    for comparison in failed:
        print(f"blocktiming: FAIL: c0 {comparison.edge}, {comparison.what}: OpenSTA is "
              f"{comparison.error * 100:+.1f} % from ngspice, past {comparison.tolerance * 100:g} %",
              file=sys.stderr)
    if failed:
        return 1
    if arguments.table:
        Path(arguments.table).write_text(chain_table(comparisons, corner.name, slew, command, revision()))
        print(f"wrote {arguments.table}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Setup timing of the routed blocks at the "
                                     "slow corner, with every table lookup held inside its table.")
    parser.add_argument("mode", nargs="?", choices=["report", "crosscheck"], default="report",
                        help="report: OpenSTA on the routed blocks; crosscheck: a two-stage carry "
                        "chain in OpenSTA against ngspice on the extracted cells")
    parser.add_argument("--blocks", nargs="+", default=list(BLOCKS))
    parser.add_argument("--results", default=str(RESULTS), help="ORFS results of the platform, "
                        "holding BLOCK/base/6_final.odb, .sdc and .spef")
    parser.add_argument("--corner", default=CORNER)
    parser.add_argument("--liberty", nargs="+", help="Liberty files (default: the committed kit and "
                        "lull_sc files of the corner)")
    parser.add_argument("--sum-port", default=SUM_PORT, help="output port fed by the sum registers")
    parser.add_argument("--workdir", default=str(Path("build") / "blocktiming"))
    parser.add_argument("--table", help="write the table for doc/block_timing.rst to this file (the block "
                        "table in report mode, the chain table in crosscheck mode)")
    parser.add_argument("--netlists", default=str(Path("build") / "extracted"),
                        help="extracted netlists of our cells, for crosscheck")
    parser.add_argument("--slew", type=float, default=CHAIN_SLEW * 1e9,
                        help="input slew of the chain in ns, for crosscheck")
    parser.add_argument("--limits", default=str(operating.LIMITS))
    arguments = parser.parse_args(argv)
    arguments.liberty = arguments.liberty or default_libraries(arguments.corner)
    command = " ".join([COMMAND, *(sys.argv[1:] if argv is None else argv)])

    try:
        if arguments.mode == "crosscheck":
            return run_crosscheck(arguments, command)
        return run_report(arguments, command)
    except (TimingError, LibertyError, SpiceError, catalogue.CellError, operating.OperatingError) as error:
        print(f"blocktiming: FAIL: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
