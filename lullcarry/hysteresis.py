import argparse
import math
import os
import string
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lullcarry import cells as catalogue
from lullcarry import characterise, kit, operating, spice
from lullcarry.spice import SpiceError

REPOSITORY = Path(__file__).resolve().parents[1]
BENCH = REPOSITORY / "benches" / "hysteresis"
COMMAND = "python3 -m lullcarry.hysteresis"

# The cross-check bound adds one input step of each analysis, since both find
# the jump only between two points, and 1 mV for the output lagging the 1 s
# ramp (at most 0.75 mV measured, at ss and 0 C).
STEP_LIMIT = 0.0005  # V of input between points, DC sweep and ramp alike
LAG_ALLOWANCE = 0.001  # V
CROSSCHECK_BOUND = 2 * STEP_LIMIT + LAG_ALLOWANCE
SETTLE_FRACTION = 0.1  # of the supply, at both ends of each half


class HysteresisError(Exception):
    pass


@dataclass(frozen=True)
class Arc:
    pin: str
    output: str
    state: tuple  # other inputs at their enabling levels, as (pin, level) pairs
    low_level: int  # output level with the pin low
    high_level: int

    def label(self, single_output, single_state):
        text = self.pin
        if not single_state:
            text += "_" + "".join(f"{name}{level}" for name, level in self.state)
        if not single_output:
            text += "_" + self.output
        return text


@dataclass(frozen=True)
class Thresholds:
    rising: float  # V, VT+
    falling: float  # V, VT-
    level_error: float = 0.0  # V, farthest end of a half from its rail

    @property
    def hysteresis(self):
        return self.rising - self.falling


# ARCS

def arcs(cell):
    """Every input, output and enabling state by which an input reaches an output."""
    found = []
    for arc in cell.arcs():
        for state in arc.states:
            side = dict(state)
            found.append(Arc(arc.pin, arc.output, tuple(state),
                             cell.evaluate(arc.output, {**side, arc.pin: 0}),
                             cell.evaluate(arc.output, {**side, arc.pin: 1})))
    if not found:
        raise HysteresisError(f"{cell.name} has no input that switches an output")
    return found


def labels(found):
    """Short names of the arcs: the pin, with the state and output only where they vary."""
    single_output = len({arc.output for arc in found}) == 1
    single_state = max(Counter((arc.pin, arc.output) for arc in found).values()) == 1
    named = [arc.label(single_output, single_state) for arc in found]
    if len(set(named)) != len(named):
        raise HysteresisError(f"arc labels repeat: {named}")
    return named


# CROSSINGS

def crossings(inputs, output, level):
    """Input voltages at which the output passes the level, interpolated linearly."""
    inputs = np.asarray(inputs, dtype=float)
    output = np.asarray(output, dtype=float)
    above = output > level
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        fraction = (level - output[index]) / (output[index + 1] - output[index])
        found.append(float(inputs[index] + fraction * (inputs[index + 1] - inputs[index])))
    return found


def split(inputs, supply):
    """Index of the turn from the rising to the falling half, checked against the supply."""
    inputs = np.asarray(inputs, dtype=float)
    if inputs.ndim != 1 or inputs.size < 5:
        raise HysteresisError(f"the input has {inputs.size} points")
    peak = int(np.argmax(inputs))
    if abs(inputs[0]) > 1e-6 or abs(inputs[-1]) > 1e-6:
        raise HysteresisError(f"the input runs from {inputs[0]:.4g} V to {inputs[-1]:.4g} V, not from 0 V back to 0 V")
    if abs(inputs[peak] - supply) > 1e-6:
        raise HysteresisError(f"the input turns at {inputs[peak]:.4g} V, not at the supply {supply:g} V")
    steps = np.diff(inputs)
    if np.any(steps[:peak] < 0) or np.any(steps[peak:] > 0):
        raise HysteresisError("the input does not rise to its peak and then fall")
    largest = float(np.max(np.abs(steps)))
    if largest > STEP_LIMIT * (1 + 1e-4):  # rounding of the time steps
        raise HysteresisError(f"the input moves {largest * 1000:.3g} mV between points, "
                              f"more than {STEP_LIMIT * 1000:g} mV")
    return peak


def thresholds(inputs, output, arc, supply, what):
    """VT+ and VT- of one arc from a table that runs the input up and back down."""
    peak = split(inputs, supply)
    half = supply / 2
    result = {}
    level_error = 0.0
    for name, part, start, end in (("rising", slice(0, peak + 1), arc.low_level, arc.high_level),
                                   ("falling", slice(peak, None), arc.high_level, arc.low_level)):
        levels = np.asarray(output, dtype=float)[part]
        found = crossings(np.asarray(inputs, dtype=float)[part], levels, half)
        if not found:
            raise HysteresisError(f"{what}: the output never crosses {half:g} V on the {name} input "
                                  f"(from {levels[0]:.4g} V to {levels[-1]:.4g} V)")
        if len(found) > 1:
            places = ", ".join(f"{value * 1000:.1f}" for value in found)
            raise HysteresisError(f"{what}: the output crosses {half:g} V {len(found)} times on the "
                                  f"{name} input, at {places} mV")
        for moment, value, level in (("start", levels[0], start), ("end", levels[-1], end)):
            level_error = max(level_error, abs(value - level * supply))
            if abs(value - level * supply) > SETTLE_FRACTION * supply:
                raise HysteresisError(f"{what}: the output is at {value:.4g} V at the {moment} of the "
                                      f"{name} input, not within {SETTLE_FRACTION:.0%} of {level * supply:g} V")
        result[name] = found[0]
    return Thresholds(result["rising"], result["falling"], level_error)


def least(results):
    """The label with the least hysteresis; a tie goes to the label that sorts first."""
    if not results:
        raise HysteresisError("no arcs to pick the least hysteresis from")
    label = min(results, key=lambda key: (results[key].hysteresis, key))
    return label, results[label]


def disagreement(swept, ramped, bound=CROSSCHECK_BOUND):
    """Largest distance of a ramp threshold from the swept one, failing past the bound."""
    if set(swept) != set(ramped):
        raise HysteresisError(f"the sweep measured {sorted(swept)} and the ramp {sorted(ramped)}")
    worst = 0.0
    failures = []
    for label in sorted(swept):
        for edge in ("rising", "falling"):
            error = abs(getattr(ramped[label], edge) - getattr(swept[label], edge))
            worst = max(worst, error)
            if not error <= bound:
                failures.append(f"{label} {edge}: sweep {getattr(swept[label], edge) * 1000:.2f} mV, "
                                f"ramp {getattr(ramped[label], edge) * 1000:.2f} mV")
    if failures:
        raise HysteresisError(f"ramp and sweep differ by more than {bound * 1000:g} mV: " + "; ".join(failures))
    return worst


# DECKS

def header_lines(corner, header):
    """signoff's header when given, else the kit's library at the corner, with the characteriser's options."""
    if header:
        path = Path(header)
        if not path.is_file():
            raise HysteresisError(f"no header {path}")
        return [f".include {path.resolve()}", f".option {characterise.SPICE_OPTIONS}"]
    return [*kit.model_lines(corner.process, HysteresisError), f".temp {corner.temp:g}",
            f".option {characterise.SPICE_OPTIONS}"]


def instances(cell, found):
    """One instance an arc, its pin on the swept input and the other inputs at their levels."""
    lines = []
    vectors = []
    for index, arc in enumerate(found):
        nodes = {name: ("high" if level else "0") for name, level in arc.state}
        nodes.update(VPWR="high", VPB="high", VGND="0", VNB="0")
        nodes[arc.pin] = "in"
        for output in cell.outputs:
            nodes[output] = f"out{index}_{output.lower()}"
        lines.append(f"x{index} {' '.join(nodes[port] for port in cell.ports)} {cell.name}")
        vectors.append(f"v(out{index}_{arc.output.lower()})")
    return "\n".join(lines), vectors


def write_deck(template, path, cell, corner, netlist, header, found):
    text, vectors = instances(cell, found)
    try:
        source = (BENCH / template).read_text()
    except OSError as error:
        raise HysteresisError(f"no deck template: {error}") from None
    deck = string.Template(source).substitute(
        COMMAND=COMMAND, CELL=cell.name, CORNER=corner.name,
        HEADER="\n".join(header_lines(corner, header)), NETLIST=Path(netlist).resolve(),
        SUPPLY=f"{corner.vdd:g}", INSTANCES=text, OUTPUTS=" ".join(vectors))
    Path(path).write_text(deck)
    return vectors


def simulate(template, table, cell, corner, netlist, header, found, folder, scale):
    """Thresholds of every arc from one deck run, each under its label."""
    vectors = write_deck(template, folder / template.removesuffix(".in"), cell, corner, netlist, header, found)
    (folder / table).unlink(missing_ok=True)

    # The deck's control block runs as ngspice loads it, and the pipe checks
    # everything that ngspice prints.
    with spice.Pipe(template.removesuffix(".in"), folder, template.removesuffix(".sp.in") + ".log"):
        pass

    data = read(folder / table, ["v(in)", *vectors], scale)
    results = {}
    for label, arc, column in zip(labels(found), found, range(2, data.shape[1])):
        results[label] = thresholds(data[:, 1], data[:, column], arc, corner.vdd,
                                    f"{cell.name} {label} in the {template.split('.')[0]}")
    return results


def read(path, names, scale):
    try:
        data = spice.read_table(path, names, scale)
    except SpiceError as error:
        raise HysteresisError(f"{Path(path).name}: {error}") from None
    if len(data) < 5:
        raise HysteresisError(f"{Path(path).name} has {len(data)} points")
    return data


def typical(limits):
    found = [corner for corner in operating.corners(limits) if corner.process == "tt"]
    if len(found) != 1:
        raise HysteresisError(f"{len(found)} corners with tt models in {limits}")
    return found[0].name


# REPORT

def figures(swept, ramped=None):
    """Reported figures in mV as (name, value), in print order."""
    lines = []
    for label in sorted(swept):
        lines += [(f"vt_plus_{label.lower()}_mv", swept[label].rising * 1000),
                  (f"vt_minus_{label.lower()}_mv", swept[label].falling * 1000),
                  (f"hysteresis_{label.lower()}_mv", swept[label].hysteresis * 1000)]
    label, result = least(swept)
    lines += [("vt_plus_mv", result.rising * 1000), ("vt_minus_mv", result.falling * 1000),
              ("hysteresis_mv", result.hysteresis * 1000),
              ("level_error_max_mv", max(value.level_error for value in swept.values()) * 1000)]
    if ramped is not None:
        for name in sorted(ramped):
            lines += [(f"ramp_vt_plus_{name.lower()}_mv", ramped[name].rising * 1000),
                      (f"ramp_vt_minus_{name.lower()}_mv", ramped[name].falling * 1000)]
        lines += [("crosscheck_error_mv", disagreement(swept, ramped) * 1000),
                  ("crosscheck_bound_mv", CROSSCHECK_BOUND * 1000)]
    return lines, label


def run(name, netlist, corner, header, folder, crosscheck):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cell = catalogue.describe(name, netlist)
    found = arcs(cell)
    swept = simulate("sweep.sp.in", "sweep.dat", cell, corner, netlist, header, found, folder, "v-sweep")
    ramped = None
    if crosscheck:
        ramped = simulate("ramp.sp.in", "ramp.dat", cell, corner, netlist, header, found, folder, "time")
    return figures(swept, ramped)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog=COMMAND,
        description="VT+, VT- and hysteresis of a Schmitt cell from a DC sweep up and back down, "
                    "with a slow transient ramp as the cross-check at one corner.")
    parser.add_argument("cell")
    parser.add_argument("--netlist", help="netlist of the cell (default build/extracted/CELL.spice)")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"),
                        help="locked corner name (default $SIGNOFF_CORNER)")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"),
                        help="models and temperature (default $SIGNOFF_HEADER, else the kit's library)")
    parser.add_argument("--crosscheck-corner",
                        help="corner of the transient cross-check (default the one with tt models)")
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR", "build/hysteresis"))
    parser.add_argument("--limits", default=str(operating.LIMITS))
    arguments = parser.parse_args(argv)

    try:
        if not arguments.corner:
            raise HysteresisError("no corner: give --corner or run under signoff")
        corner = operating.corner(arguments.corner, arguments.limits)
        crosscheck_corner = arguments.crosscheck_corner or typical(arguments.limits)
        operating.corner(crosscheck_corner, arguments.limits)
        netlist = arguments.netlist or f"build/extracted/{arguments.cell}.spice"
        lines, label = run(arguments.cell, netlist, corner, arguments.header, arguments.workdir,
                           corner.name == crosscheck_corner)
    except (HysteresisError, SpiceError, catalogue.CellError, operating.OperatingError) as error:
        print(f"hysteresis: FAIL: {error}", file=sys.stderr)
        return 1
    for figure, value in lines:
        if not math.isfinite(value):
            print(f"hysteresis: FAIL: {figure} is not finite", file=sys.stderr)
            return 1
    print(f"least hysteresis at {label}")
    for figure, value in lines:
        print(f"{figure} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
