import argparse
import math
import os
import pickle
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from liberty.types import Attribute, EscapedString, Group

from lullcarry import liberty, measure, operating, spice
from lullcarry.measure import (DELAY_LEVEL, MODEL_CHECKS, RAIL_FRACTION, RAMP_END, REGISTER_LOAD, SETTLE_FRACTION,
                               SLEW_HIGH_LEVEL, SLEW_LOW_LEVEL, SPICE_OPTIONS, CharacteriseError, _measure,
                               _settled_run)
from lullcarry.spice import SpiceError

REPOSITORY = Path(__file__).resolve().parents[1]
BENCH = REPOSITORY / "benches" / "sequential"
COMMAND = "python3 -m lullcarry.sequential"
CELL = "sky130_fd_sc_hd__dfrtp_1"
KIT_LEF = Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd" / "lef" / "sky130_fd_sc_hd.lef"
LIBRARY = "sky130_fd_sc_hd_dfrtp"

# GRID
TABLE_SIZE = 7

# TIME SCALE
# Every run is laid out in units of the kit register's own output slew at
# REGISTER_LOAD (the grid's register_slew), which tracks its clock-to-Q from
# corner to corner.
RESOLUTION = 200  # time steps over one estimated output edge
OUTPUT_RESOLUTION = 50  # at least this many time steps over the output's own edge
STEP_LIMIT = 20000  # of one transient
SETTLE_UNITS = 4  # between a preparing edge and the next edge, in estimated edges
CONSTRAINT_RESOLUTION = 100  # time steps over the unit plus the shortest ramp

# CONSTRAINT SEARCH
# A constraint is the least separation at which Q reaches its new rail no more
# than DEGRADE later than with the constrained edge far away; removal is the
# least at which Q stays within RAIL_FRACTION of ground.
DEGRADE = 0.10
BRACKET_UNITS = 2  # half width of a bracket, in the unit plus both ramps
BISECTION_STEPS = 10

# LEAKAGE AND CAPACITANCE
# Inner nodes that leakage alone moves take milliseconds to settle, so a
# leakage state is held for LEAKAGE_UNITS; the time step grows with it, and
# ngspice's own step control still resolves the edges between states.
LEAKAGE_UNITS = 100000  # in each leakage state
LEAKAGE_STEPS = 400  # time steps of one leakage state
AVERAGE_SHARE = 0.2  # last share of a state over which the supply current is averaged
CHARGE_UNITS = 30  # from one edge of the pin charge run to the next
STATIC_RESOLUTION = 20  # time steps a unit in the pin charge run

PINS = ("CLK", "D", "RESET_B")
CONSTRAINTS = ("setup_rise", "setup_fall", "hold_rise", "hold_fall", "recovery", "removal")
PULSES = ("clock_high", "clock_low", "reset_low")


# WAVEFORMS

def ramp(slew):
    return slew / (SLEW_HIGH_LEVEL - SLEW_LOW_LEVEL)


def pwl(start, edges, vdd):
    """PWL points of a wave from its start level and its edges (50 % time, new level, ramp).

    An edge closer to the next than its ramp is cut short into a triangle whose
    50 % crossings keep their times, so a pulse narrower than its ramp keeps its width.
    """
    times, levels = [0.0], [float(start)]
    level = float(start)
    pending = list(edges)
    index = 0
    while index < len(pending):
        middle, final, width = pending[index]
        final = float(final)
        if final == level:
            raise CharacteriseError(f"edge at {middle:.4g} s does not change the level")
        begin = middle - width / 2
        if begin <= times[-1]:
            raise CharacteriseError(f"edge at {middle:.4g} s starts before the one before it ends")
        following = pending[index + 1] if index + 1 < len(pending) else None
        if following and following[0] - following[2] / 2 < middle + width / 2:
            back, _, back_width = following
            if back_width != width or back < middle:
                raise CharacteriseError(f"edges at {middle:.4g} s and {back:.4g} s overlap")
            if following[1] != level:
                raise CharacteriseError(f"edges at {middle:.4g} s and {back:.4g} s overlap")
            peak = (middle + back) / 2
            height = 0.5 + (peak - middle) / width
            top = level + (final - level) * height
            times += [begin, peak, back + width / 2]
            levels += [level, top, level]
            index += 2
            continue
        times += [begin, middle + width / 2]
        levels += [level, final]
        level = final
        index += 1
    return " ".join(f"{moment:.9g} {value * vdd:.6g}" for moment, value in zip(times, levels))


@dataclass
class Scenario:
    waves: dict  # source name -> (start level, edges)
    reference: float  # s, 50 % time of the edge that Q answers
    expect: str  # "rise", "fall" or "low"
    end: float  # s


@dataclass(frozen=True)
class Scale:
    unit: float  # s
    vdd: float  # V
    step: float  # s


def apply(pipe, scenario, load, vdd):
    commands = [f"alter @v{name}[pwl] = [ {pwl(start, edges, vdd)} ]"
                for name, (start, edges) in scenario.waves.items()]
    commands.append(f"alter cload c = {load:.6g}")
    pipe.run(commands)


def fixed_run(pipe, scenario, load, scale, what):
    """One transient of the whole scenario at the scale's step; fails past STEP_LIMIT steps."""
    needed = math.ceil(scenario.end / scale.step)
    if needed > STEP_LIMIT:
        raise CharacteriseError(f"{what}: needs {needed} time steps, over the limit of {STEP_LIMIT}")
    apply(pipe, scenario, load, scale.vdd)
    # A stop at a time earlier than the previous run's end is refused by
    # ngspice, so a run of fixed length ends with its own stop time.
    output = pipe.run(["delete all", f"tran {scale.step:.6g} {scenario.end:.9g} 0 {scale.step:.6g}",
                       "let tend = time[length(time)-1]", "print tend"])
    spice.check_output(output, what, passed=MODEL_CHECKS)
    end = spice.read_values(output, ["tend"])["tend"]
    if abs(end - scenario.end) > 1e-6 * scenario.end:
        raise CharacteriseError(f"{what}: the run ended at {end:.6g} s, not {scenario.end:.6g} s")


def outcome(pipe, scenario, scale, what):
    """Whether Q did what the scenario expects, and its 50 % delay from the reference edge."""
    vdd = scale.vdd
    values = _measure(pipe, [
        f"meas tran qend find v(q) at={scenario.end - scale.step:.9g}",
        f"meas tran qbefore find v(q) at={scenario.reference:.9g}",
        f"meas tran qmax max v(q) from={scenario.reference:.9g} to={scenario.end:.9g}"],
        ["qend", "qbefore", "qmax"], what)
    if scenario.expect == "low":
        pipe.run(["destroy all"])
        if values["qbefore"] > RAIL_FRACTION * vdd:
            raise CharacteriseError(f"{what}: Q is at {values['qbefore']:.4g} V before the edge, not low")
        return values["qmax"] <= RAIL_FRACTION * vdd, None
    rising = scenario.expect == "rise"
    start_ok = values["qbefore"] < RAIL_FRACTION * vdd if rising else values["qbefore"] > (1 - RAIL_FRACTION) * vdd
    if not start_ok:
        pipe.run(["destroy all"])
        raise CharacteriseError(f"{what}: Q is at {values['qbefore']:.4g} V before the edge, "
                                f"not at the {'low' if rising else 'high'} rail")
    arrived = values["qend"] > (1 - RAIL_FRACTION) * vdd if rising else values["qend"] < RAIL_FRACTION * vdd
    if not arrived:
        pipe.run(["destroy all"])
        return False, None
    crossing = _measure(pipe, [
        f"meas tran tq when v(q)={DELAY_LEVEL * vdd:.6g} {'rise' if rising else 'fall'}=LAST",
        "destroy all"], ["tq"], what)
    return True, crossing["tq"] - scenario.reference


# SCENARIOS
# Times are 50 % points. RESET_B starts low, so every run starts from Q low;
# a run that needs Q high first clocks a 1 in with sharp edges.

def _prepare_high(scale, sharp, gap):
    """Waves that leave Q high with CLK low and D high at 3 gaps."""
    release, clock = gap / 2, gap
    return {"reset": (0, [(release, 1, sharp)]), "d": (1, []),
            "clk": (0, [(clock, 1, sharp), (clock + gap, 0, sharp)])}, 2 * gap


def constraint_scenario(kind, value, constrained, related, scale, sharp):
    """The scenario of one constraint at one separation, from the constrained and related ramps."""
    unit = scale.unit
    gap = SETTLE_UNITS * (unit + max(constrained, related))
    span = bracket(unit, constrained, related)
    window = span + gap

    if kind in ("setup_rise", "hold_fall", "recovery", "removal"):
        clock = gap + span + constrained
        waves = {"reset": (0, [(gap / 2, 1, sharp)]), "clk": (0, [(clock, 1, related)])}
        if kind == "setup_rise":
            waves["d"] = (0, [(clock - value, 1, constrained)])
        elif kind == "hold_fall":
            waves["d"] = (1, [(clock + value, 0, constrained)])
        else:
            waves["d"] = (1, [])
            moment = clock - value if kind == "recovery" else clock + value
            waves["reset"] = (0, [(moment, 1, constrained)])
        expect = "low" if kind == "removal" else "rise"
        return Scenario(waves, clock, expect, clock + window)

    waves, ready = _prepare_high(scale, sharp, gap)
    clock = ready + gap + span + constrained
    if kind == "setup_fall":
        waves["d"] = (1, [(clock - value, 0, constrained)])
    elif kind == "hold_rise":
        waves["d"] = (1, [(ready, 0, sharp), (clock + value, 1, constrained)])
    else:
        raise CharacteriseError(f"no constraint {kind}")
    waves["clk"][1].append((clock, 1, related))
    return Scenario(waves, clock, "fall", clock + window)


def pulse_scenario(kind, width, related, scale, sharp, clock_level=0):
    """The scenario of one pulse width; clock_level is CLK during a RESET_B pulse."""
    unit = scale.unit
    gap = SETTLE_UNITS * (unit + related)
    window = bracket(unit, 0, related) + gap
    if kind == "clock_high":
        clock = gap + related
        waves = {"reset": (0, [(gap / 2, 1, sharp)]), "d": (1, []),
                 "clk": (0, [(clock, 1, related), (clock + width, 0, related)])}
        return Scenario(waves, clock, "rise", clock + width + window)
    waves, ready = _prepare_high(scale, sharp, gap)
    if kind == "clock_low":
        # CLK is held high from the preparing edge, then falls and rises again.
        fall = ready + gap
        waves["clk"] = (0, [(gap, 1, sharp), (fall, 0, related), (fall + width, 1, related)])
        waves["d"] = (1, [(ready, 0, sharp)])
        return Scenario(waves, fall + width, "fall", fall + width + window)
    if kind == "reset_low":
        fall = ready + gap
        if clock_level:
            waves["clk"] = (0, [(gap, 1, sharp)])
        waves["reset"] = (0, [(gap / 2, 1, sharp), (fall, 0, related), (fall + width, 1, related)])
        return Scenario(waves, fall, "fall", fall + width + window)
    raise CharacteriseError(f"no pulse {kind}")


def bracket(unit, constrained, related):
    return BRACKET_UNITS * (unit + constrained + related)


# BISECTION

def bisect(judge, first, second, steps, what):
    """The boundary between a failing and a passing end after a fixed count of halvings.

    Exactly one end of the bracket must pass. Returns the last passing and
    the last failing value.
    """
    if steps < 1:
        raise CharacteriseError(f"{what}: a bisection needs at least one step, not {steps}")
    first_passes, second_passes = judge(first), judge(second)
    if first_passes == second_passes:
        state = "passes" if first_passes else "fails"
        raise CharacteriseError(f"{what}: the bracket {first:.4g} to {second:.4g} s does not hold "
                                f"the edge (it {state} at both ends)")
    passing, failing = (first, second) if first_passes else (second, first)
    for _ in range(steps):
        middle = (passing + failing) / 2
        if judge(middle):
            passing = middle
        else:
            failing = middle
    return passing, failing


def search(pipe, make, load, scale, low, high, what):
    """One constraint: the reference run at the passing end, then the bisection."""
    reference = make(high)
    fixed_run(pipe, reference, load, scale, f"{what}, reference")
    passed, settled_delay = outcome(pipe, reference, scale, f"{what}, reference")
    if not passed:
        raise CharacteriseError(f"{what}: Q did not {reference.expect if reference.expect != 'low' else 'stay low'} "
                                f"with the constrained edge {high:.4g} s away")

    def judge(value):
        scenario = make(value)
        fixed_run(pipe, scenario, load, scale, f"{what} at {value:.4g} s")
        passed, delay = outcome(pipe, scenario, scale, f"{what} at {value:.4g} s")
        if scenario.expect == "low" or not passed:
            return passed
        return delay <= (1 + DEGRADE) * settled_delay

    passing, failing = bisect(judge, low, high, BISECTION_STEPS, what)
    return passing, failing, settled_delay


# RUN FOLDERS

def open_pipe(corner, folder, load, netlist=None):
    models, kit_cells = measure.kit_paths()
    kit_cells = Path(netlist).resolve() if netlist else kit_cells
    folder = measure.fresh(Path(folder))
    deck = measure.render(BENCH / "register.sp.in", folder, "register.sp", CELL=CELL,
                          CORNER=corner.name, MODELS=measure.model_text(models, corner.process),
                          KIT_CELLS=kit_cells, TEMP=f"{corner.temp:g}", VDD=f"{corner.vdd:g}",
                          OPTIONS=SPICE_OPTIONS, LOAD=f"{load:g}")
    return spice.Pipe(deck, folder, passed=MODEL_CHECKS)


def _scale(grid, corner, slowest=None):
    """The time scale of a constraint run, whose step follows the slowest ramp of the run."""
    unit = grid.register_slew
    slowest = max(ramp(grid.slews[0]), slowest or 0.0)
    return Scale(unit, corner.vdd, (unit + slowest) / CONSTRAINT_RESOLUTION)


def run_constraint(kind, corner, grid, folder):
    """A 3 by 3 table over the related (CLK) and constrained pin ramps, in seconds."""
    scale = _scale(grid, corner)
    sharp = ramp(grid.slews[0])
    load = grid.loads[0]
    values = np.zeros((len(constraint_points(grid)), len(constraint_points(grid))))
    spans = np.zeros_like(values)
    try:
        with open_pipe(corner, folder, load) as pipe:
            for row, related_index in enumerate(constraint_points(grid)):
                for column, constrained_index in enumerate(constraint_points(grid)):
                    related = ramp(grid.slews[related_index])
                    constrained = ramp(grid.slews[constrained_index])
                    scale = _scale(grid, corner, max(related, constrained))
                    span = bracket(scale.unit, constrained, related)
                    what = (f"{CELL} {kind} at {corner.name}, CLK slew {grid.slews[related_index]:.4g} s, "
                            f"{'RESET_B' if kind in ('recovery', 'removal') else 'D'} slew "
                            f"{grid.slews[constrained_index]:.4g} s")
                    passing, failing, _ = search(
                        pipe, lambda value: constraint_scenario(kind, value, constrained, related, scale, sharp),
                        load, scale, -span, span, what)
                    values[row, column] = passing
                    spans[row, column] = abs(passing - failing)
    except SpiceError as error:
        raise CharacteriseError(f"{CELL} {kind} at {corner.name}: {error}") from None
    return values, spans


# CLK levels during a pulse. With CLK high the reset must clear the master
# latch too, which takes longer than the slave alone.
PULSE_SIDES = {"clock_high": (0,), "clock_low": (0,), "reset_low": (0, 1)}


def widest(results):
    """Per point, the (passing, failing) pair of the side with the largest passing value.

    results maps a side to its list of pairs; a tie goes to the side that sorts first.
    """
    if not results:
        raise CharacteriseError("no side to pick the widest pulse from")
    sides = sorted(results)
    counts = {len(results[side]) for side in sides}
    if len(counts) != 1:
        raise CharacteriseError("sides have different point counts")
    picked = []
    for index in range(counts.pop()):
        best = sides[0]
        for side in sides[1:]:
            if results[side][index][0] > results[best][index][0]:
                best = side
        picked.append(results[best][index])
    return picked


def run_pulse(kind, corner, grid, folder):
    """Least pulse width at each of the pulse's own slews, in seconds."""
    scale = _scale(grid, corner)
    sharp = ramp(grid.slews[0])
    load = grid.loads[0]
    values = np.zeros(len(constraint_points(grid)))
    spans = np.zeros_like(values)
    try:
        with open_pipe(corner, folder, load) as pipe:
            sides = {}
            for side in PULSE_SIDES[kind]:
                sides[side] = []
                for index in constraint_points(grid):
                    related = ramp(grid.slews[index])
                    scale = _scale(grid, corner, related)
                    what = f"{CELL} {kind} pulse at {corner.name}, slew {grid.slews[index]:.4g} s"
                    if kind == "reset_low":
                        what += f", CLK {'high' if side else 'low'}"
                    passing, failing, _ = search(
                        pipe, lambda width: pulse_scenario(kind, width, related, scale, sharp, side),
                        load, scale, 0.0, bracket(scale.unit, 0, related), what)
                    sides[side].append((passing, failing))
            for row, (passing, failing) in enumerate(widest(sides)):
                values[row] = passing
                spans[row] = abs(passing - failing)
    except SpiceError as error:
        raise CharacteriseError(f"{CELL} {kind} pulse at {corner.name}: {error}") from None
    return values, spans


# DELAY, SLEW AND ENERGY TABLES

def edge_scenario(arc, slew_ramp, event, sharp):
    """Q rising or falling on CLK, or falling on RESET_B, with the measured edge last."""
    gap = SETTLE_UNITS * event
    if arc == "clock_rise":
        clock = gap + slew_ramp
        waves = {"reset": (0, [(gap / 2, 1, sharp)]), "d": (1, []), "clk": (0, [(clock, 1, slew_ramp)])}
        return Scenario(waves, clock, "rise", clock)
    waves = {"reset": (0, [(gap / 2, 1, sharp)]), "d": (1, []),
             "clk": (0, [(gap, 1, sharp), (2 * gap, 0, sharp)])}
    moment = 3 * gap + slew_ramp
    if arc == "clock_fall":
        waves["d"] = (1, [(2 * gap, 0, sharp)])
        waves["clk"][1].append((moment, 1, slew_ramp))
    elif arc == "reset_fall":
        waves["reset"][1].append((moment, 0, slew_ramp))
    else:
        raise CharacteriseError(f"no arc {arc}")
    return Scenario(waves, moment, "fall", moment)


# Static states before and after each measured edge, as (CLK, D, RESET_B, Q)
EDGE_STATES = {
    "clock_rise": ((0, 1, 1, 0), (1, 1, 1, 1)),
    "clock_fall": ((0, 0, 1, 1), (1, 0, 1, 0)),
    "reset_fall": ((0, 1, 1, 1), (0, 1, 0, 0)),
}


def edge_step(slew_ramp, output):
    """Time step of an edge run, from the input ramp and the estimated output edge.

    With a slow clock ramp the event is up to 100 output edges long, and a step
    of 1/RESOLUTION of the event left Q's fall slew at tt 7 % to 22 % long
    against signoff's own simulation. The step is therefore also held to
    1/OUTPUT_RESOLUTION of the output edge.
    """
    return min((slew_ramp + output) / RESOLUTION, output / OUTPUT_RESOLUTION)


def run_edge(pipe, arc, slew, load, grid, corner, leakage, what):
    """Delay, output slew and internal energy of one edge, and the charge into the driven pin."""
    vdd = corner.vdd
    slew_ramp, sharp = ramp(slew), ramp(grid.slews[0])
    output = grid.register_slew * (1 + load / REGISTER_LOAD)
    event = slew_ramp + output
    scenario = edge_scenario(arc, slew_ramp, event, sharp)
    step = edge_step(slew_ramp, output)
    start = scenario.reference - slew_ramp / 2
    source = "reset" if arc == "reset_fall" else "clk"
    node = "reset_b" if arc == "reset_fall" else "clk"
    input_rises = arc != "reset_fall"
    rises = scenario.expect == "rise"

    apply(pipe, scenario, load, vdd)
    pipe.run([f"alter @vmark[pwl] = [ 0 0 {start:.9g} 0 {start * 1.000001:.9g} 1 ]"])
    ramp_done = (f"v({node}) > {(1 - RAMP_END) * vdd:.6g}" if input_rises
                 else f"v({node}) < {RAMP_END * vdd:.6g}")
    settled = (f"v(q) > {(1 - SETTLE_FRACTION) * vdd:.6g}" if rises
               else f"v(q) < {SETTLE_FRACTION * vdd:.6g}")
    limit = math.ceil(start / step) + STEP_LIMIT
    end = _settled_run(pipe, f"stop when v(mark) > 0.5 when {ramp_done} when {settled}",
                       step, limit, what)

    in_edge, out_edge = ("rise" if input_rises else "fall"), scenario.expect
    low, high = (SLEW_LOW_LEVEL, SLEW_HIGH_LEVEL) if rises else (SLEW_HIGH_LEVEL, SLEW_LOW_LEVEL)
    values = _measure(pipe, [
        f"meas tran qbefore find v(q) at={start:.9g}",
        f"meas tran tin when v({node})={DELAY_LEVEL * vdd:.6g} {in_edge}=LAST",
        f"meas tran tout when v(q)={DELAY_LEVEL * vdd:.6g} {out_edge}=LAST",
        f"meas tran tfirst when v(q)={low * vdd:.6g} {out_edge}=LAST",
        f"meas tran tsecond when v(q)={high * vdd:.6g} {out_edge}=LAST",
        f"meas tran qpwr integ i(vvpwr) from={start:.9g} to={end:.9g}",
        f"meas tran qpb integ i(vvpb) from={start:.9g} to={end:.9g}",
        f"meas tran qin integ i(v{source}) from={start:.9g} to={end:.9g}",
        "destroy all"], ["qbefore", "tin", "tout", "tfirst", "tsecond", "qpwr", "qpb", "qin"], what)

    before = values["qbefore"]
    if (rises and before > SETTLE_FRACTION * vdd) or (not rises and before < (1 - SETTLE_FRACTION) * vdd):
        raise CharacteriseError(f"{what}: Q sits at {before:.4g} V before the edge, not settled at its rail")
    delay = values["tout"] - values["tin"]
    transition = values["tsecond"] - values["tfirst"]
    if not delay > 0 or not transition > 0:
        raise CharacteriseError(f"{what}: delay {delay:.4g} s or slew {transition:.4g} s is not positive")
    tail = measure.tail_charge(pipe, end, delay, step, what)
    supplied = -vdd * (values["qpwr"] + values["qpb"] + tail)
    first, last = EDGE_STATES[arc]
    leaked = (leakage[first] * (values["tin"] - start)
              + leakage[last] * (end + measure.TAIL_DELAYS * delay - values["tin"]))
    energy = supplied - leaked - (load * vdd ** 2 if rises else 0)
    return delay, transition, energy, -values["qin"]


def run_arc(arc, corner, grid, leakage, folder):
    """Delay, slew and energy tables of one arc over input slew and load, in SI units."""
    shape = (len(grid.slews), len(grid.loads))
    tables = {name: np.zeros(shape) for name in ("delay", "slew", "energy")}
    try:
        with open_pipe(corner, folder, grid.loads[0]) as pipe:
            for row, slew in enumerate(grid.slews):
                for column, load in enumerate(grid.loads):
                    what = (f"{CELL} {arc} at {corner.name}, slew {row} ({slew:.4g} s), "
                            f"load {column} ({load:.4g} F)")
                    figures = run_edge(pipe, arc, slew, load, grid, corner, leakage, what)
                    for name, value in zip(("delay", "slew", "energy"), figures):
                        tables[name][row, column] = value
    except SpiceError as error:
        raise CharacteriseError(f"{CELL} {arc} at {corner.name}: {error}") from None
    return tables


# LEAKAGE AND PIN CAPACITANCE

# States in the order one transient passes through them, as (CLK, D, RESET_B, Q).
# None marks a state passed through but not measured.
LEAKAGE_ORDER = (
    (0, 0, 0, 0), (1, 0, 0, 0), (1, 1, 0, 0), (0, 1, 0, 0),
    (0, 1, 1, 0), (0, 0, 1, 0), (1, 0, 1, 0), (1, 1, 1, 0), None,
    (1, 1, 1, 1), (1, 0, 1, 1), (0, 0, 1, 1), (0, 1, 1, 1),
)
PASSED_STATE = (0, 1, 1, 0)
SOURCES = ("vclk", "vd", "vreset")  # in the order of a state's first three levels


def leakage_scenario(dwell, sharp):
    """Waves that hold each state of LEAKAGE_ORDER for one dwell."""
    states = [PASSED_STATE if state is None else state for state in LEAKAGE_ORDER]
    edges = {"clk": [], "d": [], "reset": []}
    for index, (previous, state) in enumerate(zip(states, states[1:]), start=1):
        for position, name in enumerate(("clk", "d", "reset")):
            if state[position] != previous[position]:
                edges[name].append((index * dwell, state[position], sharp))
    waves = {name: (states[0][position], edges[name]) for position, name in enumerate(("clk", "d", "reset"))}
    return Scenario(waves, 0.0, "none", len(states) * dwell)


def when(state):
    clock, data, reset, output = state
    return "&".join(("" if level else "!") + name
                    for name, level in (("RESET_B", reset), ("CLK", clock), ("D", data), ("Q", output)))


def run_static(corner, grid, folder):
    """Leakage power of every reachable state and rise and fall capacitance of each input pin."""
    vdd = corner.vdd
    unit, sharp = grid.register_slew, ramp(grid.slews[0])
    dwell = LEAKAGE_UNITS * unit
    leakage, capacitance = {}, {}
    try:
        with open_pipe(corner, folder, grid.loads[0]) as pipe:
            scenario = leakage_scenario(dwell, sharp)
            fixed_run(pipe, scenario, grid.loads[0], Scale(unit, vdd, dwell / LEAKAGE_STEPS),
                      f"{CELL} leakage at {corner.name}")
            commands, names = [], []
            for index, state in enumerate(LEAKAGE_ORDER):
                if state is None:
                    continue
                begin, finish = (index + 1 - AVERAGE_SHARE) * dwell, (index + 1 - 1 / LEAKAGE_STEPS) * dwell
                supplies = ["vvpwr", "vvpb"] + [source for source, level in zip(SOURCES, state) if level]
                for number, source in enumerate(supplies):
                    commands.append(f"meas tran i{index}_{number} avg i({source}) from={begin:.9g} to={finish:.9g}")
                    names.append(f"i{index}_{number}")
                commands.append(f"meas tran vq{index} find v(q) at={finish:.9g}")
                names.append(f"vq{index}")
            values = _measure(pipe, commands + ["destroy all"], names, f"{CELL} leakage at {corner.name}")
            for index, state in enumerate(LEAKAGE_ORDER):
                if state is None:
                    continue
                level = values[f"vq{index}"]
                if abs(level - state[3] * vdd) > RAIL_FRACTION * vdd:
                    raise CharacteriseError(f"{CELL} at {corner.name}: Q sits at {level:.4g} V in state "
                                            f"{when(state)}")
                # Every source at the supply counts, the inputs held high too.
                supplies = 2 + sum(state[:3])
                leakage[state] = -vdd * sum(values[f"i{index}_{number}"] for number in range(supplies))

            scenario, windows = capacitance_scenario(CHARGE_UNITS * unit, sharp)
            fixed_run(pipe, scenario, grid.loads[0], Scale(unit, vdd, unit / STATIC_RESOLUTION),
                      f"{CELL} pin charge at {corner.name}")
            commands, names = [], []
            for number, (pin, edge, begin, finish) in enumerate(windows):
                source = {"CLK": "vclk", "D": "vd", "RESET_B": "vreset"}[pin]
                commands.append(f"meas tran charge{number} integ i({source}) from={begin:.9g} to={finish:.9g}")
                names.append(f"charge{number}")
            values = _measure(pipe, commands + ["destroy all"], names, f"{CELL} pin charge at {corner.name}")
            for number, (pin, edge, _, _) in enumerate(windows):
                # The source's branch current is negative while it charges the pin.
                charge = -values[f"charge{number}"] if edge == "rise" else values[f"charge{number}"]
                if not charge > 0:
                    raise CharacteriseError(f"{CELL} {pin} {edge} at {corner.name}: charge {charge:.4g} C "
                                            "has the wrong sense")
                capacitance.setdefault(pin, {})[edge] = charge / vdd
    except SpiceError as error:
        raise CharacteriseError(f"{CELL} static run at {corner.name}: {error}") from None
    return leakage, capacitance


def capacitance_scenario(dwell, sharp):
    """One edge of each input pin per dwell with Q low throughout, and the charge window of each."""
    # D moves in reset, CLK with D low, RESET_B with CLK and D low.
    order = (("D", "rise"), ("D", "fall"), ("RESET_B", "rise"), ("CLK", "rise"), ("CLK", "fall"),
             ("RESET_B", "fall"))
    edges = {"CLK": [], "D": [], "RESET_B": []}
    windows = []
    for index, (pin, edge) in enumerate(order, start=1):
        moment = index * dwell
        edges[pin].append((moment, 1 if edge == "rise" else 0, sharp))
        windows.append((pin, edge, moment - sharp, moment + dwell - sharp))
    waves = {"clk": (0, edges["CLK"]), "d": (0, edges["D"]), "reset": (0, edges["RESET_B"])}
    return Scenario(waves, 0.0, "none", (len(order) + 1) * dwell), windows


# GRID FROM THE KIT INVERTER
# The same runs as lullcarry.characterise.measure_grid, on the fanout-4 chain of
# sky130_fd_sc_hd__inv_1 in benches/sequential/grid.sp.in.

def measure_kit_grid(corner, folder, count=TABLE_SIZE):
    models, kit_cells = measure.kit_paths()
    folder = measure.fresh(Path(folder))
    deck = measure.render(BENCH / "grid.sp.in", folder, "grid.sp", CORNER=corner.name,
                          MODELS=measure.model_text(models, corner.process), KIT_CELLS=kit_cells, TEMP=f"{corner.temp:g}",
                          VDD=f"{corner.vdd:g}", REGISTER_LOAD=f"{REGISTER_LOAD:g}",
                          OPTIONS=SPICE_OPTIONS)
    vdd = corner.vdd
    low, middle, high = SETTLE_FRACTION * vdd, DELAY_LEVEL * vdd, (1 - SETTLE_FRACTION) * vdd
    where = f"kit grid at {corner.name}"
    try:
        with spice.Pipe(deck, folder, passed=MODEL_CHECKS) as pipe:
            delays, charges = [], []
            for rising in (True, False):
                first, last = (0, vdd) if rising else (vdd, 0)
                pipe.run([f"alter @vin[pwl] = [ 0 {first} 1n {first} 1.001n {last} ]"])
                b_stop = f"v(b) > {high:.6g}" if rising else f"v(b) < {low:.6g}"
                qc_stop = f"v(qc) < {low:.6g}" if rising else f"v(qc) > {high:.6g}"
                end = _settled_run(pipe, f"stop when {b_stop} when {qc_stop}", measure.GRID_STEP,
                                   measure.GRID_STEP_LIMIT,
                                   f"{where}, fanout-4 {'rise' if rising else 'fall'}")
                a_edge, b_edge = ("fall", "rise") if rising else ("rise", "fall")
                values = _measure(pipe, [
                    f"meas tran ta when v(a)={middle:.6g} {a_edge}=1",
                    f"meas tran tb when v(b)={middle:.6g} {b_edge}=1",
                    f"meas tran qin integ i(vcharge) from=0 to={end:.9g}",
                    "destroy all"], ["ta", "tb", "qin"], where)
                delays.append(values["tb"] - values["ta"])
                charges.append(values["qin"])
            if min(delays) <= 0:
                raise CharacteriseError(f"{where}: fanout-4 delays {delays} are not positive")
            fo4 = sum(delays) / 2
            input_capacitance = (charges[0] - charges[1]) / (2 * vdd)
            if input_capacitance <= 0:
                raise CharacteriseError(f"{where}: input charges {charges} have the wrong sense")

            unit = fo4
            phase = measure.REGISTER_PHASE
            clock_one = 10 * unit
            data_fall = clock_one + phase * unit
            clock_two = clock_one + 2 * phase * unit
            edge = 2 * unit
            pipe.run([
                f"alter @vreset[pwl] = [ 0 0 {unit:.6g} 0 {2 * unit:.6g} {vdd} ]",
                f"alter @vd[pwl] = [ 0 {vdd} {data_fall:.6g} {vdd} {data_fall + edge:.6g} 0 ]",
                f"alter @vclk[pwl] = [ 0 0 {clock_one:.6g} 0 {clock_one + edge:.6g} {vdd} "
                f"{data_fall:.6g} {vdd} {data_fall + edge:.6g} 0 {clock_two:.6g} 0 "
                f"{clock_two + edge:.6g} {vdd} ]"])
            step = measure.REGISTER_STEP * unit
            limit = int(round((clock_two + phase * unit) / step))
            _settled_run(pipe, f"stop when time > {clock_two:.6g} when v(qreg) < {low:.6g}",
                         step, limit, f"{where}, kit register")
            register = _measure(pipe, [
                f"meas tran qhigh find v(qreg) at={data_fall:.6g}",
                f"meas tran rise_low when v(qreg)={SLEW_LOW_LEVEL * vdd:.6g} rise=1",
                f"meas tran rise_high when v(qreg)={SLEW_HIGH_LEVEL * vdd:.6g} rise=1",
                f"meas tran fall_high when v(qreg)={SLEW_HIGH_LEVEL * vdd:.6g} fall=1",
                f"meas tran fall_low when v(qreg)={SLEW_LOW_LEVEL * vdd:.6g} fall=1",
                "destroy all"], ["qhigh", "rise_low", "rise_high", "fall_high", "fall_low"], where)
    except SpiceError as error:
        raise CharacteriseError(f"{where}: {error}") from None
    if register["qhigh"] < high:
        raise CharacteriseError(f"{where}: the kit register's Q reached {register['qhigh']:.4g} V, "
                                f"short of {high:.4g} V, before the data changed")
    if not register["fall_high"] > clock_two:
        raise CharacteriseError(f"{where}: the kit register's Q fell before the second clock edge")
    register_slew = max(register["rise_high"] - register["rise_low"],
                        register["fall_low"] - register["fall_high"])
    return measure.make_grid(fo4, input_capacitance, register_slew, count)


# WHOLE CELL

@dataclass
class Result:
    grid: object
    leakage: dict  # state -> W
    capacitance: dict  # pin -> edge -> F
    arcs: dict  # arc -> figure -> array
    constraints: dict  # kind -> (values, spans)
    pulses: dict  # kind -> (values, spans)


def _errors():
    return (CharacteriseError, operating.OperatingError)


def characterise_register(corners, grids, work, jobs):
    """Every table of the register at each corner, from the given grids."""
    work = Path(work)

    def run(tasks):
        results, failures = spice.run_tasks(tasks, jobs, _errors())
        if failures:
            raise CharacteriseError("; ".join(message for _, message in failures))
        return results

    statics = run({corner.name: (run_static, (corner, grids[corner.name], work / corner.name / "static"))
                   for corner in corners})
    tasks = {}
    for corner in corners:
        grid, leakage = grids[corner.name], statics[corner.name][0]
        for arc in EDGE_STATES:
            tasks[(corner.name, "arc", arc)] = (run_arc, (arc, corner, grid, leakage, work / corner.name / arc))
        for kind in CONSTRAINTS:
            tasks[(corner.name, "constraint", kind)] = (run_constraint, (kind, corner, grid, work / corner.name / kind))
        for kind in PULSES:
            tasks[(corner.name, "pulse", kind)] = (run_pulse, (kind, corner, grid, work / corner.name / kind))
    results = run(tasks)
    found = {}
    for corner in corners:
        name = corner.name
        found[name] = Result(
            grids[name], *statics[name],
            {arc: results[(name, "arc", arc)] for arc in EDGE_STATES},
            {kind: results[(name, "constraint", kind)] for kind in CONSTRAINTS},
            {kind: results[(name, "pulse", kind)] for kind in PULSES})
    return found


# LIBERTY

CONSTRAINT_TEMPLATE = "constraint_template_{size}x{size}"
PULSE_TEMPLATE = "pulse_template_{size}"


def constraint_points(grid):
    """Slew-axis indices of the constraint tables: the first, middle and last slew."""
    last = len(grid.slews) - 1
    if last < 2:
        raise CharacteriseError(f"a slew axis of {last + 1} points has no middle")
    return (0, last // 2, last)


def constraint_slews(grid):
    return [grid.slews[index] for index in constraint_points(grid)]


def templates(grid):
    """The constraint and pulse templates that the cell's tables name, beside lullcarry.liberty's."""
    size = len(constraint_points(grid))
    axis = liberty.row(constraint_slews(grid), liberty.TIME)
    return [
        Group("lu_table_template", [CONSTRAINT_TEMPLATE.format(size=size)], [
            Attribute("variable_1", "related_pin_transition"),
            Attribute("variable_2", "constrained_pin_transition"),
            Attribute("index_1", [axis]),
            Attribute("index_2", [axis])]),
        Group("lu_table_template", [PULSE_TEMPLATE.format(size=size)], [
            Attribute("variable_1", "related_pin_transition"),
            Attribute("index_1", [axis])]),
    ]


def constraint_table(kind, grid, values):
    size = len(constraint_points(grid))
    values = np.asarray(values, dtype=float)
    if values.shape != (size, size):
        raise liberty.LibertyError(f"{kind} table is {values.shape}, not {size} by {size}")
    axis = liberty.row(constraint_slews(grid), liberty.TIME)
    return Group(kind, [CONSTRAINT_TEMPLATE.format(size=size)], [
        Attribute("index_1", [axis]), Attribute("index_2", [axis]),
        Attribute("values", [liberty.row(line, liberty.TIME) for line in values])])


def pulse_table(kind, grid, values):
    size = len(constraint_points(grid))
    values = np.asarray(values, dtype=float)
    if values.shape != (size,):
        raise liberty.LibertyError(f"{kind} table has {values.shape} values, not {size}")
    return Group(kind, [PULSE_TEMPLATE.format(size=size)], [
        Attribute("index_1", [liberty.row(constraint_slews(grid), liberty.TIME)]),
        Attribute("values", [liberty.row(values, liberty.TIME)])])


def _input_pin(name, capacitance, grid, groups, clock=False):
    rise, fall = capacitance[name]["rise"], capacitance[name]["fall"]
    attributes = [
        Attribute("direction", "input"),
        Attribute("clock", "true" if clock else "false"),
        Attribute("capacitance", float(liberty.number((rise + fall) / 2 * liberty.CAPACITANCE))),
        Attribute("rise_capacitance", float(liberty.number(rise * liberty.CAPACITANCE))),
        Attribute("fall_capacitance", float(liberty.number(fall * liberty.CAPACITANCE))),
        Attribute("max_transition", float(liberty.number(grid.slews[-1] * liberty.TIME))),
        Attribute("related_ground_pin", "VGND"),
        Attribute("related_power_pin", "VPWR"),
    ]
    return Group("pin", [name], attributes, groups)


def _constraint(related, kind, tables):
    return Group("timing", [], [Attribute("related_pin", EscapedString(related)),
                                Attribute("timing_type", kind)], tables)


def cell_group(result, area):
    """The Liberty cell group of the register, in lullcarry.liberty's units."""
    grid = result.grid
    arcs, constraints, pulses = result.arcs, result.constraints, result.pulses
    delay = liberty.DELAY_TEMPLATE.format(rows=len(grid.slews), columns=len(grid.loads))
    energy = liberty.ENERGY_TEMPLATE.format(rows=len(grid.slews), columns=len(grid.loads))
    missing = [state for state in LEAKAGE_ORDER if state is not None and state not in result.leakage]
    if missing:
        raise liberty.LibertyError(f"{CELL}: no leakage for {', '.join(when(state) for state in missing)}")
    leakage = [result.leakage[state] for state in LEAKAGE_ORDER if state is not None]

    attributes = [Attribute("area", float(liberty.number(area))),
                  Attribute("cell_leakage_power", float(liberty.number(np.mean(leakage) * liberty.POWER)))]
    groups = [Group("leakage_power", [], [Attribute("when", EscapedString(when(state))),
                                          Attribute("value", float(liberty.number(result.leakage[state] * liberty.POWER)))])
              for state in LEAKAGE_ORDER if state is not None]
    groups.append(Group("ff", ["IQ", "IQN"], [Attribute("clear", EscapedString("!RESET_B")),
                                              Attribute("clocked_on", EscapedString("CLK")),
                                              Attribute("next_state", EscapedString("D"))]))
    groups += liberty._supply_pins()

    groups.append(_input_pin("CLK", result.capacitance, grid, [
        _constraint("CLK", "min_pulse_width", [pulse_table("rise_constraint", grid, pulses["clock_high"][0]),
                                               pulse_table("fall_constraint", grid, pulses["clock_low"][0])])],
        clock=True))
    groups.append(_input_pin("D", result.capacitance, grid, [
        _constraint("CLK", "setup_rising", [constraint_table("rise_constraint", grid, constraints["setup_rise"][0]),
                                            constraint_table("fall_constraint", grid, constraints["setup_fall"][0])]),
        _constraint("CLK", "hold_rising", [constraint_table("rise_constraint", grid, constraints["hold_rise"][0]),
                                           constraint_table("fall_constraint", grid, constraints["hold_fall"][0])])]))

    rise, fall, clear = arcs["clock_rise"], arcs["clock_fall"], arcs["reset_fall"]
    timing = [
        Group("timing", [], [Attribute("related_pin", EscapedString("CLK")),
                             Attribute("timing_sense", "non_unate"),
                             Attribute("timing_type", "rising_edge")], [
            liberty.table("cell_rise", delay, grid, rise["delay"], liberty.TIME),
            liberty.table("rise_transition", delay, grid, rise["slew"], liberty.TIME),
            liberty.table("cell_fall", delay, grid, fall["delay"], liberty.TIME),
            liberty.table("fall_transition", delay, grid, fall["slew"], liberty.TIME)]),
        Group("timing", [], [Attribute("related_pin", EscapedString("RESET_B")),
                             Attribute("timing_sense", "positive_unate"),
                             Attribute("timing_type", "clear")], [
            liberty.table("cell_fall", delay, grid, clear["delay"], liberty.TIME),
            liberty.table("fall_transition", delay, grid, clear["slew"], liberty.TIME)]),
        Group("internal_power", [], [Attribute("related_pin", EscapedString("CLK"))], [
            liberty.table("rise_power", energy, grid, rise["energy"], liberty.ENERGY),
            liberty.table("fall_power", energy, grid, fall["energy"], liberty.ENERGY)]),
    ]
    groups.append(Group("pin", ["Q"], [
        Attribute("direction", "output"),
        Attribute("function", EscapedString("IQ")),
        Attribute("max_capacitance", float(liberty.number(grid.loads[-1] * liberty.CAPACITANCE))),
        Attribute("related_ground_pin", "VGND"),
        Attribute("related_power_pin", "VPWR")], timing))

    groups.append(_input_pin("RESET_B", result.capacitance, grid, [
        _constraint("CLK", "recovery_rising", [constraint_table("rise_constraint", grid, constraints["recovery"][0])]),
        _constraint("CLK", "removal_rising", [constraint_table("rise_constraint", grid, constraints["removal"][0])]),
        _constraint("RESET_B", "min_pulse_width", [pulse_table("fall_constraint", grid, pulses["reset_low"][0])])]))
    return Group("cell", [CELL], attributes, groups)


def kit_area():
    root = measure.kit_paths()[0].parents[3]
    return measure.read_area(root / KIT_LEF, CELL)


# CLOCK TO Q AT THE SKEWED CORNERS
COMPARED = ("ss", "sf", "fs")
COMPARED_POINT = (3, 3)  # slew and load indices of the slow corner's grid


def compare_corners(slow, grid, work, jobs):
    """CLK to Q rise and fall at ss, sf and fs at the slow corner's supply and temperature."""
    corners = [operating.Corner(f"{process}_{slow.temp:g}C", process, slow.vdd, slow.temp) for process in COMPARED]
    slew, load = grid.slews[COMPARED_POINT[0]], grid.loads[COMPARED_POINT[1]]
    nothing = {state: 0.0 for pair in EDGE_STATES.values() for state in pair}

    def one(corner):
        try:
            with open_pipe(corner, Path(work) / corner.name, load) as pipe:
                return tuple(run_edge(pipe, arc, slew, load, grid, corner, nothing,
                                      f"{CELL} {arc} at {corner.name}")[0]
                             for arc in ("clock_rise", "clock_fall"))
        except SpiceError as error:
            raise CharacteriseError(f"{CELL} at {corner.name}: {error}") from None

    results, failures = spice.run_tasks({corner.process: (one, (corner,)) for corner in corners}, jobs, _errors())
    if failures:
        raise CharacteriseError("; ".join(message for _, message in failures))
    return slew, load, {process: results[process] for process in COMPARED}


# COMMAND

def spread(result):
    """Largest bisection interval of any constraint or pulse width, in seconds."""
    worst = 0.0
    for values, spans in list(result.constraints.values()) + list(result.pulses.values()):
        worst = max(worst, float(np.max(spans)))
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--out", default="build/lib/sequential", help="folder for the Liberty files")
    parser.add_argument("--work", default="build/sequential", help="run folders")
    parser.add_argument("--limits", default=str(REPOSITORY / "signoff" / "kit_hd.limits.toml"),
                        help="locked limits with the corners")
    parser.add_argument("--corner", action="append", help="corner name (default: every locked corner)")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice processes at once")
    parser.add_argument("--compare", action="store_true",
                        help="also print CLK to Q at ss, sf and fs at the slow corner's temperature")
    arguments = parser.parse_args(argv)

    started = time.monotonic()
    before = os.times()
    work = Path(arguments.work)
    try:
        if arguments.jobs < 1:
            raise CharacteriseError("--jobs must be at least 1")
        corners = operating.corners(arguments.limits)
        if arguments.corner:
            corners = [operating.corner(name, arguments.limits) for name in arguments.corner]
        grid_results, failures = spice.run_tasks(
            {corner.name: (measure_kit_grid, (corner, work / corner.name / "grid")) for corner in corners},
            arguments.jobs, _errors())
        if failures:
            raise CharacteriseError("; ".join(message for _, message in failures))
        results = characterise_register(corners, grid_results, work, arguments.jobs)
        with open(work / "results.pickle", "wb") as handle:
            pickle.dump(results, handle)
        area = kit_area()
        texts = {}
        for corner in corners:
            result = results[corner.name]
            texts[corner.name] = liberty.library_text(
                f"{LIBRARY}__{corner.name}", corner, result.grid,
                [*templates(result.grid), cell_group(result, area)], COMMAND, notes(result.grid))
        compared = None
        if arguments.compare:
            slow = [corner for corner in corners if corner.process == "ss"]
            if len(slow) != 1:
                raise CharacteriseError("--compare needs exactly one ss corner")
            compared = compare_corners(slow[0], results[slow[0].name].grid, work / "compare", arguments.jobs)
    except (CharacteriseError, operating.OperatingError, liberty.LibertyError) as error:
        print(f"sequential: FAIL: {error}", file=sys.stderr)
        return 1

    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    for corner in corners:
        result = results[corner.name]
        grid = result.grid
        path = out / f"{LIBRARY}__{corner.name}.lib"
        path.write_text(texts[corner.name])
        print(f"{corner.name}: fanout-4 {grid.fo4 * 1e9:.4g} ns, inverter input {grid.input_capacitance * 1e15:.3g} fF, "
              f"register slew {grid.register_slew * 1e9:.4g} ns; wrote {path}")
        for arc, tables in result.arcs.items():
            print(f"  {arc}: delay {tables['delay'].min() * 1e9:.4g} to {tables['delay'].max() * 1e9:.4g} ns, "
                  f"slew up to {tables['slew'].max() * 1e9:.4g} ns (axis ends at {grid.slews[-1] * 1e9:.4g} ns)")
        for kind, (values, _) in {**result.constraints, **result.pulses}.items():
            print(f"  {kind}: {values.min() * 1e9:.4g} to {values.max() * 1e9:.4g} ns")
        print(f"  widest bisection interval {spread(result) * 1e9:.4g} ns")
    if compared:
        slew, load, delays = compared
        print(f"CLK to Q at {COMPARED_POINT} (CLK slew {slew * 1e9:.4g} ns, load {load * 1e15:.3g} fF):")
        for process, (rise, fall) in delays.items():
            print(f"  {process}: rise {rise * 1e9:.5g} ns, fall {fall * 1e9:.5g} ns")
    after = os.times()
    processes = (after.children_user - before.children_user + after.children_system - before.children_system)
    print(f"wall {time.monotonic() - started:.1f} s, ngspice {processes / 60:.2f} core-minutes")
    return 0


def notes(grid):
    return (f"The grids are scaled from the fanout-4 delay ({grid.fo4 * liberty.TIME:.4g} ns) and the input "
            f"capacitance ({grid.input_capacitance * 1e15:.3g} fF) of sky130_fd_sc_hd__inv_1.",
            f"The input slews reach {measure.SLEW_TOP_MARGIN:g} times the output slew of {CELL} "
            f"driving {REGISTER_LOAD * 1e15:g} fF ({grid.register_slew * liberty.TIME:.4g} ns).",
            f"Constraints are bisected in {BISECTION_STEPS} steps; a constraint holds where Q reaches "
            f"its new level at most {DEGRADE:.0%} later than with the constrained edge far away.")


if __name__ == "__main__":
    sys.exit(main())
