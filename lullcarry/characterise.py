import argparse
import dataclasses
import hashlib
import json
import math
import os
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from lullcarry import cells as catalogue
from lullcarry import kit, liberty, operating, sequential, spice
# Other modules read these as characterise.NAME, so every name of lullcarry.measure is imported.
from lullcarry.measure import (BENCH, DELAY_LEVEL, GRID_STEP, GRID_STEP_LIMIT, KIT_CELLS, LOAD_HIGH, LOAD_LOW,
                               MODEL_CHECKS, RAIL_FRACTION, RAMP_END, REGISTER_LOAD, REGISTER_PHASE,
                               REGISTER_STEP, REPOSITORY, RESOLUTION, SETTLE_FRACTION, SIGNIFICANT,
                               SLEW_HIGH_LEVEL, SLEW_LOW_FO4, SLEW_LOW_LEVEL, SLEW_TOP_MARGIN, SPICE_OPTIONS,
                               STEP_LIMIT, TABLE_SIZE, TAIL_DELAYS, TAIL_RESOLUTION, TAIL_STEP_LIMIT,
                               CharacteriseError, Grid, _measure, _settled_run, fresh, geometric, kit_paths,
                               make_grid, model_text, read_area, render, significant, tail_charge)
from lullcarry.spice import SpiceError

COMMAND = "python3 -m lullcarry.characterise"
LIBRARY = "lull_sc"
KIT_LIBRARY = "sky130_fd_sc_hd"
KIT_INVERTER = "sky130_fd_sc_hd__inv_1"

# KIT GRID
# The kit's tables are finer than ours because signoff tests kit tables between
# grid points too. The kit cells drive each other in the kit-only block, so the
# longest input slew must reach the slowest output slew of any kit cell at the
# last load; the characteriser fails where one does not.
KIT_TABLE_SIZE = 7
# The slowest input ramps bend the output slew of the kit's two-stage cells, and
# signoff found ha_1's SUM slew 8 % off between the last two slews at ss. The
# last KIT_SLOW_SPLITS intervals of the input-slew axis therefore get a point
# at their geometric middle.
KIT_SLOW_SPLITS = 2
# signoff also found a21oi_1's fall slew 5.0 % off between the last two loads
# at ss, so the last KIT_LOAD_SPLITS intervals of the load axis are split too.
KIT_LOAD_SPLITS = 2
KIT_SLEW_TOP_FO4 = 30  # longest input slew, in fanout-4 delays of the kit inverter
# Our cells drive kit cells in the accumulator, with output slews at ss down to
# 40 ns, or 0.0033 fanout-4 delays of the kit inverter, and OpenSTA would read
# such an edge below the axis without a warning. The input-slew axis therefore
# starts with one more point, at KIT_SLEW_FLOOR_FO4.
KIT_SLEW_FLOOR_FO4 = 0.002
KIT_REGISTER_FLOOR_FO4 = 0.05  # the register's first slew (register_grid)

# KIT RUNS
# The kit grid's input charge is taken on a ramp of this many grid steps,
# because the charge of a 1 ps step was integrated 25 % short at ss.
CHARGE_RAMP_STEPS = 100
# A kit point whose output edge took fewer steps than this between its slew
# thresholds runs again with a step of 1/EDGE_STEPS of that edge. The kit's
# falling edges are 20 times faster than the rising ones that set the grid, and
# their slews were 6 % long at the first step.
EDGE_STEPS = 20


# SIDE-STATE SCREEN
# Our cells run every candidate of an output edge (an input edge in a side
# state) at one grid point, and the whole grid only for the SCREEN_COUNT
# slowest there. The full search in tests/cases/characterise/side_states.json
# holds the choice to what a full search picks (doc/characterisation.rst).
SCREEN_POINT = (5, 0)  # slew index, load index: the slowest input into the lightest load
SCREEN_COUNT = 2


@dataclass
class PinResult:
    leakage: dict = field(default_factory=dict)  # input vector -> W
    tables: dict = field(default_factory=dict)  # (output, input edge, state) -> figure -> array
    charge: dict = field(default_factory=dict)  # (output, input edge, state) -> array of C
    screen: dict = field(default_factory=dict)  # (output, input edge, state) -> figures at the screen point
    screen_point: tuple = None  # (slew index, load index), or None for a full search
    kept: dict = field(default_factory=dict)  # output -> (input edge, state) pairs that the screen kept


# KIT GRID AXES

def split_last(axis, splits, what):
    """The axis with a point at the geometric middle of each of its last intervals."""
    axis = list(axis)
    count = len(axis)
    if not 0 <= splits < count:
        raise CharacteriseError(f"{splits} split intervals on a {what} axis of {count} points")
    for index in range(count - 1, count - 1 - splits, -1):
        axis.insert(index, significant(math.sqrt(axis[index - 1] * axis[index])))
    axis = tuple(axis)
    if any(b <= a for a, b in zip(axis, axis[1:])):
        raise CharacteriseError(f"{what} axis {axis} does not rise at {SIGNIFICANT} digits")
    return axis


def make_kit_grid(fo4, input_capacitance, count=KIT_TABLE_SIZE, splits=KIT_SLOW_SPLITS,
                  load_splits=KIT_LOAD_SPLITS):
    slews = split_last(geometric(SLEW_LOW_FO4 * fo4, KIT_SLEW_TOP_FO4 * fo4, count), splits, "slew")
    slews = (significant(KIT_SLEW_FLOOR_FO4 * fo4),) + slews
    loads = split_last(geometric(LOAD_LOW * input_capacitance, LOAD_HIGH * input_capacitance, count),
                       load_splits, "load")
    return Grid(fo4, input_capacitance, None, slews, loads)


# GRID FROM THE LIBRARY INVERTER AND THE KIT REGISTER

def fanout4(pipe, vdd, where, charge_source=None):
    """Fanout-4 delay and input capacitance of the inverter chain of a grid deck.

    Where the deck drives the charged inverter from its own source, that source
    takes a ramp of CHARGE_RAMP_STEPS grid steps.
    """
    low, middle, high = SETTLE_FRACTION * vdd, DELAY_LEVEL * vdd, (1 - SETTLE_FRACTION) * vdd
    delays, charges = [], []
    ramp_end = 1e-9 + CHARGE_RAMP_STEPS * GRID_STEP
    for rising in (True, False):
        first, last = (0, vdd) if rising else (vdd, 0)
        # a falls and b rises on a rising input
        commands = [f"alter @vin[pwl] = [ 0 {first} 1n {first} 1.001n {last} ]"]
        if charge_source:
            commands.append(f"alter @{charge_source}[pwl] = [ 0 {first} 1n {first} {ramp_end:.6g} {last} ]")
        pipe.run(commands)
        b_stop = f"v(b) > {high:.6g}" if rising else f"v(b) < {low:.6g}"
        qc_stop = f"v(qc) < {low:.6g}" if rising else f"v(qc) > {high:.6g}"
        end = _settled_run(pipe, f"stop when {b_stop} when {qc_stop}", GRID_STEP,
                           GRID_STEP_LIMIT, f"{where}, fanout-4 {'rise' if rising else 'fall'}")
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
    # vcharge is in series with the gate, so its current is positive while it charges it.
    input_capacitance = (charges[0] - charges[1]) / (2 * vdd)
    if input_capacitance <= 0:
        raise CharacteriseError(f"{where}: input charges {charges} have the wrong sense")
    return sum(delays) / 2, input_capacitance


def measure_kit_grid(corner, folder):
    models, kit_cells = kit_paths()
    folder = fresh(folder)
    deck = render("kit_grid.sp.in", folder, "grid.sp", CORNER=corner.name,
                  MODELS=model_text(models, corner.process), KIT_CELLS=kit_cells, TEMP=f"{corner.temp:g}",
                  VDD=f"{corner.vdd:g}", OPTIONS=SPICE_OPTIONS)
    where = f"kit grid at {corner.name}"
    try:
        with spice.Pipe(deck, folder, passed=MODEL_CHECKS) as pipe:
            fo4, input_capacitance = fanout4(pipe, corner.vdd, where, charge_source="vdrive")
    except SpiceError as error:
        raise CharacteriseError(f"{where}: {error}") from None
    return make_kit_grid(fo4, input_capacitance)


def measure_grid(corner, folder):
    models, kit_cells = kit_paths()
    folder = fresh(folder)
    deck = render("grid.sp.in", folder, "grid.sp", CORNER=corner.name,
                  MODELS=model_text(models, corner.process), KIT_CELLS=kit_cells, TEMP=f"{corner.temp:g}",
                  VDD=f"{corner.vdd:g}", REGISTER_LOAD=f"{REGISTER_LOAD:g}", OPTIONS=SPICE_OPTIONS)
    vdd = corner.vdd
    low, high = SETTLE_FRACTION * vdd, (1 - SETTLE_FRACTION) * vdd
    where = f"grid at {corner.name}"
    try:
        with spice.Pipe(deck, folder, passed=MODEL_CHECKS) as pipe:
            fo4, input_capacitance = fanout4(pipe, vdd, where)

            # Reset holds Q low at the start, so the first clock edge gives a rising Q.
            unit = fo4
            clock_one = 10 * unit
            data_fall = clock_one + REGISTER_PHASE * unit
            clock_two = clock_one + 2 * REGISTER_PHASE * unit
            ramp = 2 * unit
            pipe.run([
                f"alter @vreset[pwl] = [ 0 0 {unit:.6g} 0 {2 * unit:.6g} {vdd} ]",
                f"alter @vd[pwl] = [ 0 {vdd} {data_fall:.6g} {vdd} {data_fall + ramp:.6g} 0 ]",
                f"alter @vclk[pwl] = [ 0 0 {clock_one:.6g} 0 {clock_one + ramp:.6g} {vdd} "
                f"{data_fall:.6g} {vdd} {data_fall + ramp:.6g} 0 {clock_two:.6g} 0 "
                f"{clock_two + ramp:.6g} {vdd} ]"])
            step = REGISTER_STEP * unit
            limit = int(round((clock_two + REGISTER_PHASE * unit) / step))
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
    return make_grid(fo4, input_capacitance, register_slew)


# ARCS OF ONE INPUT PIN

def _node(port):
    return port.lower()


def _level_source(pin, level, vdd):
    value = vdd if level else 0
    return f"alter @vin_{_node(pin)}[pwl] = [ 0 {value:g} 1 {value:g} ]"


def point_name(cell, arc, state, rising, slew_index, load_index, grid, corner):
    side = catalogue.when(state) or "none"
    return (f"{cell.name} {arc.pin} to {arc.output}, input {'rise' if rising else 'fall'}, "
            f"side {side}, slew {slew_index} ({grid.slews[slew_index]:.4g} s), "
            f"load {load_index} ({grid.loads[load_index]:.4g} F) at {corner.name}")


def static_levels(pipe, cell, vdd, what):
    """Leakage and output level of every input vector, from operating points."""
    leakage, levels = {}, {}
    names = ["ipwr", "ipb"] + [f"vout_{_node(output)}" for output in cell.outputs]
    for vector in cell.vectors():
        key = tuple(vector.items())
        commands = [_level_source(pin, level, vdd) for pin, level in vector.items()]
        commands += ["op", "let ipwr = i(vvpwr)", "let ipb = i(vvpb)"]
        commands += [f"let vout_{_node(output)} = v({_node(output)})" for output in cell.outputs]
        commands += ["print " + " ".join(names)]
        output = pipe.run(commands)
        spice.check_output(output, f"{what}, operating point {catalogue.when(key)}", passed=MODEL_CHECKS)
        values = spice.read_values(output, names)
        leakage[key] = -vdd * (values["ipwr"] + values["ipb"])
        levels[key] = {}
        for name in cell.outputs:
            level = values[f"vout_{_node(name)}"]
            expected = cell.evaluate(name, vector)
            if abs(level - expected * vdd) > RAIL_FRACTION * vdd:
                raise CharacteriseError(
                    f"{what}: {name} sits at {level:.4g} V for {catalogue.when(key)}, "
                    f"not within {RAIL_FRACTION:.0%} of the {'high' if expected else 'low'} rail")
            levels[key][name] = level
    return leakage, levels


def run_point(pipe, cell, arc, state, rising, slew, load, grid, corner, leakage, levels, what,
              edge_steps=None):
    vdd = corner.vdd
    ramp = slew / (SLEW_HIGH_LEVEL - SLEW_LOW_LEVEL)
    lead = ramp / 10
    before = dict(state) | {arc.pin: 0 if rising else 1}
    after = dict(state) | {arc.pin: 1 if rising else 0}
    start_key = tuple((pin, before[pin]) for pin in cell.inputs)
    end_key = tuple((pin, after[pin]) for pin in cell.inputs)
    output_rises = cell.evaluate(arc.output, after) == 1
    final = levels[end_key][arc.output]
    pin = _node(arc.pin)
    first, last = (0, vdd) if rising else (vdd, 0)

    commands = [_level_source(name, level, vdd) for name, level in state]
    commands.append(f"alter @vin_{pin}[pwl] = [ 0 {first:g} {lead:.6g} {first:g} "
                    f"{lead + ramp:.6g} {last:g} ]")
    for output in cell.outputs:
        commands.append(f"alter cload_{_node(output)} c = {load if output == arc.output else grid.loads[0]:.6g}")
    pipe.run(commands)

    event = lead + ramp + 2 * grid.fo4 * (1 + load / (4 * grid.input_capacitance))
    step = event / RESOLUTION
    end, values = _edge(pipe, arc, rising, output_rises, final, vdd, step, what)
    transition = values["tsecond"] - values["tfirst"]
    if edge_steps and 0 < transition < edge_steps * step:
        step = transition / edge_steps
        end, values = _edge(pipe, arc, rising, output_rises, final, vdd, step, what)

    delay = values["tout"] - values["tin"]
    transition = values["tsecond"] - values["tfirst"]
    if not transition > 0:
        raise CharacteriseError(f"{what}: output slew {transition:.4g} s is not positive")
    tail = tail_charge(pipe, end, delay, step, what)
    supplied = -vdd * (values["qpwr"] + values["qpb"] + tail)
    leaked = leakage[start_key] * values["tin"] + leakage[end_key] * (end + TAIL_DELAYS * delay - values["tin"])
    energy = supplied - leaked - (load * vdd ** 2 if output_rises else 0)
    # The source's branch current is negative while it charges the pin.
    return delay, transition, energy, -values["qin"]


def _edge(pipe, arc, rising, output_rises, final, vdd, step, what):
    """One transient of a point at the given time step; its end and measurements."""
    out, pin = _node(arc.output), _node(arc.pin)
    last = vdd if rising else 0
    # The run goes on to the end of the input ramp even where the output settles
    # sooner, so that the charge and energy of the whole edge are counted.
    threshold = final - SETTLE_FRACTION * vdd if output_rises else final + SETTLE_FRACTION * vdd
    ramp_done = f"v({pin}) > {last - RAMP_END * vdd:.6g}" if rising else f"v({pin}) < {RAMP_END * vdd:.6g}"
    stop = f"stop when {ramp_done} when v({out}) {'>' if output_rises else '<'} {threshold:.6g}"
    end = _settled_run(pipe, stop, step, STEP_LIMIT, what)

    in_edge = "rise" if rising else "fall"
    out_edge = "rise" if output_rises else "fall"
    low, high = (SLEW_LOW_LEVEL, SLEW_HIGH_LEVEL) if output_rises else (SLEW_HIGH_LEVEL, SLEW_LOW_LEVEL)
    values = _measure(pipe, [
        f"meas tran tin when v({pin})={DELAY_LEVEL * vdd:.6g} {in_edge}=1",
        f"meas tran tout when v({out})={DELAY_LEVEL * vdd:.6g} {out_edge}=1",
        f"meas tran tfirst when v({out})={low * vdd:.6g} {out_edge}=1",
        f"meas tran tsecond when v({out})={high * vdd:.6g} {out_edge}=1",
        f"meas tran qpwr integ i(vvpwr) from=0 to={end:.9g}",
        f"meas tran qpb integ i(vvpb) from=0 to={end:.9g}",
        f"meas tran qin integ i(vin_{pin}) from=0 to={end:.9g}",
        "destroy all"], ["tin", "tout", "tfirst", "tsecond", "qpwr", "qpb", "qin"], what)
    return end, values


def characterise_pin(cell, pin, netlist, corner, grid, folder, edge_steps=None, screen_point=None):
    """Leakage and the arcs of one input pin, in one ngspice process.

    Without a screen point every side state runs on the whole grid.
    """
    models, _ = kit_paths()
    folder = fresh(folder)
    arcs = [arc for arc in cell.arcs() if arc.pin == pin]
    sources = "\n".join(f"vin_{_node(name)} {_node(name)} 0 pwl(0 0 1 0)" for name in cell.inputs)
    loads = "\n".join(f"cload_{_node(name)} {_node(name)} 0 {grid.loads[0]:g}" for name in cell.outputs)
    ports = " ".join(_node(port) for port in cell.ports)
    deck = render("arc.sp.in", folder, "arc.sp", CELL=cell.name, PIN=pin, CORNER=corner.name,
                  MODELS=model_text(models, corner.process), NETLIST=Path(netlist).resolve(),
                  TEMP=f"{corner.temp:g}", VDD=f"{corner.vdd:g}", SOURCES=sources,
                  PORTS=ports, LOADS=loads, OPTIONS=SPICE_OPTIONS)
    what = f"{cell.name} {pin} at {corner.name}"
    try:
        with spice.Pipe(deck, folder, passed=MODEL_CHECKS) as pipe:
            leakage, levels = static_levels(pipe, cell, corner.vdd, what)

            def point(arc, state, rising, slew_index, load_index):
                where = point_name(cell, arc, state, rising, slew_index, load_index, grid, corner)
                try:
                    return run_point(pipe, cell, arc, state, rising, grid.slews[slew_index],
                                     grid.loads[load_index], grid, corner, leakage, levels, where, edge_steps)
                except SpiceError as error:
                    raise CharacteriseError(f"{where}: {error}") from None

            result = measure_arcs(cell, arcs, grid, point, screen_point)
    except SpiceError as error:
        raise CharacteriseError(f"{what}: {error}") from None
    result.leakage = leakage
    return result


def measure_arcs(cell, arcs, grid, point, screen_point=None):
    """Tables of every candidate of the arcs, or of those that the screen keeps.

    point(arc, state, rising, slew index, load index) gives the delay, slew,
    energy and input charge of one grid point.
    """
    shape = (len(grid.slews), len(grid.loads))
    result = PinResult(screen_point=screen_point)
    every = [(arc, state, rising) for arc in arcs for state in arc.states for rising in (True, False)]
    measured = {}
    if screen_point is None:
        run = every
    else:
        if len(screen_point) != 2 or not all(0 <= index < size for index, size in zip(screen_point, shape)):
            raise CharacteriseError(f"screen point {screen_point} lies outside the {shape[0]} by "
                                    f"{shape[1]} grid")
        for arc, state, rising in every:
            measured[(arc, state, rising, *screen_point)] = point(arc, state, rising, *screen_point)
        for arc in arcs:
            delays = {(edge, state): measured[(arc, state, edge == "rise", *screen_point)][0]
                      for edge in ("rise", "fall") for state in arc.states}
            result.kept[arc.output] = screened(cell, arc, delays)
        run = [(arc, state, rising) for arc, state, rising in every
               if ("rise" if rising else "fall", state) in result.kept[arc.output]]

    for arc, state, rising in run:
        figures = {name: np.zeros(shape) for name in ("delay", "slew", "energy")}
        charge = np.zeros(shape)
        for slew_index in range(shape[0]):
            for load_index in range(shape[1]):
                key = (arc, state, rising, slew_index, load_index)
                values = measured[key] if key in measured else point(arc, state, rising, slew_index, load_index)
                for name, value in zip(("delay", "slew", "energy"), values):
                    figures[name][slew_index, load_index] = value
                charge[slew_index, load_index] = values[3]
        edge = "rise" if rising else "fall"
        result.tables[(arc.output, edge, state)] = figures
        result.charge[(arc.output, edge, state)] = charge

    if screen_point is not None:
        for arc, state, rising in every:
            result.screen[(arc.output, "rise" if rising else "fall", state)] = \
                measured[(arc, state, rising, *screen_point)]
    return result


def characterise_static(cell, netlist, corner, folder):
    """Leakage and output levels of a cell without inputs, such as a tie cell."""
    models, _ = kit_paths()
    folder = fresh(folder)
    loads = "\n".join(f"cload_{_node(name)} {_node(name)} 0 1f" for name in cell.outputs)
    ports = " ".join(_node(port) for port in cell.ports)
    deck = render("arc.sp.in", folder, "arc.sp", CELL=cell.name, PIN="none", CORNER=corner.name,
                  MODELS=model_text(models, corner.process), NETLIST=Path(netlist).resolve(),
                  TEMP=f"{corner.temp:g}", VDD=f"{corner.vdd:g}", SOURCES="",
                  PORTS=ports, LOADS=loads, OPTIONS=SPICE_OPTIONS)
    result = PinResult()
    what = f"{cell.name} at {corner.name}"
    try:
        with spice.Pipe(deck, folder, passed=MODEL_CHECKS) as pipe:
            result.leakage, _ = static_levels(pipe, cell, corner.vdd, what)
    except SpiceError as error:
        raise CharacteriseError(f"{what}: {error}") from None
    return result


# SLOWEST SIDE STATE

def slowest(tables):
    """Per grid point, the figures of the side state with the longest delay.

    tables maps a state to its delay, slew and energy arrays. A tie goes to the
    state that sorts first, so the result does not depend on dictionary order.
    """
    if not tables:
        raise CharacteriseError("no side state to pick the slowest from")
    states = sorted(tables)
    shape = tables[states[0]]["delay"].shape
    if any(tables[state]["delay"].shape != shape for state in states):
        raise CharacteriseError("side states have tables of different sizes")
    delays = np.stack([tables[state]["delay"] for state in states])
    pick = np.argmax(delays, axis=0)
    chosen = {}
    for name in ("delay", "slew", "energy"):
        stack = np.stack([tables[state][name] for state in states])
        chosen[name] = np.take_along_axis(stack, pick[None], axis=0)[0]
    return chosen, [[states[index] for index in row] for row in pick]


# LIBRARY

def build_cell(cell, results, grid, corner, area):
    """The Liberty description of one cell from its pin results."""
    leakage = {}
    for result in results.values():
        for key, value in result.leakage.items():
            leakage.setdefault(key, []).append(value)
    for key, values in leakage.items():
        if max(values) - min(values) > 1e-3 * max(abs(value) for value in values) + 1e-18:
            raise CharacteriseError(f"{cell.name}: leakage at {catalogue.when(key)} differs "
                                    f"between runs: {values}")
    leakage = {key: values[0] for key, values in leakage.items()}

    pins = {}
    for pin in cell.inputs:
        result = results[pin]
        rise = [charge.mean() for (_, edge, _), charge in result.charge.items() if edge == "rise"]
        fall = [-charge.mean() for (_, edge, _), charge in result.charge.items() if edge == "fall"]
        if not rise or not fall:
            raise CharacteriseError(f"{cell.name}: no charge measured on {pin}")
        pins[pin] = {"rise": sum(rise) / len(rise) / corner.vdd, "fall": sum(fall) / len(fall) / corner.vdd}

    slew_top = grid.slews[-1]
    for pin in cell.inputs:
        for (output, edge, state), figures in sorted(results[pin].tables.items()):
            if figures["slew"].max() > slew_top:
                raise CharacteriseError(
                    f"{cell.name} {pin} to {output}, input {edge}, side {catalogue.when(state) or 'none'}: "
                    f"output slew reaches {figures['slew'].max():.4g} s, past the slew axis end "
                    f"{slew_top:.4g} s")

        for (output, edge, state), figures in sorted(results[pin].screen.items()):
            if figures[1] > slew_top:
                raise CharacteriseError(
                    f"{cell.name} {pin} to {output}, input {edge}, side {catalogue.when(state) or 'none'}: "
                    f"output slew at the screen point is {figures[1]:.4g} s, past the slew axis end "
                    f"{slew_top:.4g} s")

    arcs = []
    for arc in cell.arcs():
        result = results[arc.pin]
        kept = None
        if result.screen_point is not None:
            if arc.output not in result.kept:
                raise CharacteriseError(f"{cell.name} {arc.pin} to {arc.output}: screened, but nothing "
                                        f"says what the screen kept")
            kept = result.kept[arc.output]
        arcs.append((arc, output_edges(cell, arc, result.tables, kept)))
    return liberty.cell_group(cell, area, leakage, pins, arcs, grid)


def candidates(cell, arc):
    """The (input edge, side state) pairs that give each output edge of an arc.

    A unate arc's output edge follows from the input edge alone. A non-unate
    arc's output edge also depends on the side state.
    """
    found = {"rise": [], "fall": []}
    for input_edge in ("rise", "fall"):
        for state in arc.states:
            output_edge = "rise" if cell.output_rises(arc, state, input_edge == "rise") else "fall"
            found[output_edge].append((input_edge, state))
    for output_edge, pairs in found.items():
        if not pairs:
            raise CharacteriseError(f"{cell.name} {arc.pin} to {arc.output}: no side state gives "
                                    f"an output {output_edge}")
    return found


def output_edges(cell, arc, tables, kept=None):
    """The slowest figures of each output edge of an arc.

    Each output edge takes, at each grid point, the slowest of the side states
    and input edges that give it, among those in kept (every one by default).
    """
    edges = {}
    for output_edge, pairs in candidates(cell, arc).items():
        found = {}
        for input_edge, state in pairs:
            if kept is not None and (input_edge, state) not in kept:
                continue
            key = (arc.output, input_edge, state)
            if key not in tables:
                raise CharacteriseError(f"{cell.name} {arc.pin} to {arc.output}: no tables for input "
                                        f"{input_edge}, side {catalogue.when(state) or 'none'}")
            found[(input_edge, state)] = tables[key]
        if not found:
            raise CharacteriseError(f"{cell.name} {arc.pin} to {arc.output}: the screen kept no "
                                    f"candidate of an output {output_edge}")
        edges[output_edge], _ = slowest(found)
    return edges


# SIDE-STATE SCREEN

def screen(delays, count=SCREEN_COUNT):
    """The candidates that run on the whole grid: the count slowest at the screen point.

    A candidate that ties with the last one kept is kept too, so the choice
    does not depend on the order of the candidates.
    """
    if not delays:
        raise CharacteriseError("no candidate to screen")
    if count < 1:
        raise CharacteriseError(f"a screen that keeps {count} candidates keeps nothing")
    for key, delay in delays.items():
        if not (math.isfinite(delay) and delay > 0):
            raise CharacteriseError(f"screen delay {delay} of {key} is not a positive number")
    order = sorted(delays, key=lambda key: (-delays[key], key))
    floor = delays[order[min(count, len(order)) - 1]]
    return sorted(key for key in order if delays[key] >= floor)


def screened(cell, arc, delays, count=SCREEN_COUNT):
    """The (input edge, side state) pairs of an arc that the screen keeps, for both output edges.

    delays maps each pair to its delay at the screen point.
    """
    kept = []
    for pairs in candidates(cell, arc).values():
        missing = [pair for pair in pairs if pair not in delays]
        if missing:
            input_edge, state = missing[0]
            raise CharacteriseError(f"{cell.name} {arc.pin} to {arc.output}: no screen delay for input "
                                    f"{input_edge}, side {catalogue.when(state) or 'none'}")
        kept += screen({pair: delays[pair] for pair in pairs}, count)
    return sorted(kept)


def run_tasks(tasks, jobs):
    results, failures = spice.run_tasks(
        tasks, jobs, (CharacteriseError, catalogue.CellError, operating.OperatingError))
    if failures:
        raise CharacteriseError("; ".join(sorted(message for _, message in failures)))
    return results


def describe_ours(names, netlists, lefs):
    described = {}
    for name in names:
        netlist = Path(netlists) / f"{name}.spice"
        described[name] = (catalogue.describe(name, netlist), netlist,
                           read_area(Path(lefs) / f"{name}.lef", name))
    return described


def describe_kit(names, kit_liberty, netlist):
    """Kit cells from the kit's SPICE netlist, with functions and areas from its Liberty.

    Returns the combinational cells and the names of the sequential ones, which
    are left to lullcarry.sequential.
    """
    if not names:
        raise CharacteriseError("no kit cells to characterise")
    if len(set(names)) != len(names):
        raise CharacteriseError(f"kit cells repeat in {names}")
    found = catalogue.read_kit(kit_liberty, names)
    described, sequential_names = {}, []
    for name in names:
        entry = found[name]
        if entry.sequential:
            sequential_names.append(name)
            continue
        cell = catalogue.describe(name, netlist, entry.functions)
        if set(cell.inputs) != set(entry.inputs):
            raise CharacteriseError(f"{name}: the netlist has inputs {list(cell.inputs)}, "
                                    f"the kit's Liberty {list(entry.inputs)}")
        described[name] = (cell, Path(netlist), entry.area)
    return described, sequential_names


def measure_cells(described, corners, work, jobs, grid_bench, edge_steps=None, screen_point=None):
    """The grid of each corner and the results of every input pin, by (corner, cell, pin)."""
    work = Path(work)
    grids = run_tasks({corner.name: (grid_bench, (corner, work / corner.name / "grid"))
                       for corner in corners}, jobs)
    tasks, sizes = {}, {}
    for corner in corners:
        for name, (cell, netlist, _) in described.items():
            if not cell.inputs:
                tasks[(corner.name, name, "")] = (
                    characterise_static, (cell, netlist, corner, work / corner.name / name / "static"))
                sizes[(corner.name, name, "")] = 0
            for pin in cell.inputs:
                tasks[(corner.name, name, pin)] = (
                    characterise_pin,
                    (cell, pin, netlist, corner, grids[corner.name], work / corner.name / name / pin,
                     edge_steps, screen_point))
                sizes[(corner.name, name, pin)] = sum(len(arc.states) for arc in cell.arcs() if arc.pin == pin)

    # Pins with the most side states start first, so that they do not set the wall time.
    order = sorted(tasks, key=lambda key: -sizes[key])
    return grids, run_tasks({key: tasks[key] for key in order}, jobs)


def build_libraries(described, corners, grids, results):
    libraries = {}
    for corner in corners:
        groups = []
        for name, (cell, _, area) in described.items():
            pins = {pin: results[(corner.name, name, pin)] for pin in cell.inputs or ("",)}
            groups.append(build_cell(cell, pins, grids[corner.name], corner, area))
        libraries[corner.name] = (grids[corner.name], groups)
    return libraries


def characterise_cells(described, corners, work, jobs, grid_bench, edge_steps=None, screen_point=None):
    """Cell groups of every described cell at every corner, with the grid of each corner."""
    grids, results = measure_cells(described, corners, work, jobs, grid_bench, edge_steps,
                                   screen_point=screen_point)
    return build_libraries(described, corners, grids, results)


def grid_notes(grid):
    return (f"The grids are scaled from the fanout-4 delay ({grid.fo4 * liberty.TIME:.3g} ns) and the input "
            f"capacitance ({grid.input_capacitance * 1e15:.3g} fF) of the inverter in "
            f"benches/characterise/grid.sp.in, which has the library's devices and sizes, "
            f"because lull_sc__inv_1 is not drawn yet.",
            f"The input slews reach {SLEW_TOP_MARGIN:g} times the output slew of "
            f"sky130_fd_sc_hd__dfrtp_1 driving {REGISTER_LOAD * 1e15:g} fF "
            f"({grid.register_slew * liberty.TIME:.3g} ns).")


def screen_notes(grid):
    slew, load = SCREEN_POINT
    return (*grid_notes(grid),
            f"Side states were screened at input slew {grid.slews[slew] * liberty.TIME:.3g} ns and load "
            f"{grid.loads[load] * 1e15:.3g} fF. Each output edge of an arc takes, at each grid point, the "
            f"slowest of the {SCREEN_COUNT} slowest side states and input edges there, and input "
            f"capacitances are the mean over those on the whole grid.")


def kit_grid_notes(grid):
    return (f"Kit cells characterised at this corner from the kit's SPICE netlist "
            f"(libs.ref/sky130_fd_sc_hd/spice), with functions and areas from the kit's Liberty.",
            f"The {len(grid.slews)} by {len(grid.loads)} grids are scaled from the fanout-4 delay "
            f"({grid.fo4 * liberty.TIME:.3g} ns) and the input capacitance "
            f"({grid.input_capacitance * 1e15:.3g} fF) of {KIT_INVERTER} in "
            f"benches/characterise/kit_grid.sp.in.",
            f"Input slews start at {KIT_SLEW_FLOOR_FO4:g} fanout-4 delays, for edges from our own "
            f"cells, then run in {KIT_TABLE_SIZE - 1} geometric steps from {SLEW_LOW_FO4:g} to "
            f"{KIT_SLEW_TOP_FO4:g} fanout-4 delays, with a point in the middle of each of the last "
            f"{KIT_SLOW_SPLITS}, and loads in {KIT_TABLE_SIZE - 1} steps from {LOAD_LOW:g} to {LOAD_HIGH:g} "
            f"inverter input capacitances, with a point in the middle of each of the last {KIT_LOAD_SPLITS}. "
            f"No output slew of these cells passes the last input slew.")


def registers(names, corners, libraries, work, jobs):
    """Cell groups, with their templates, of the kit's registers on each corner's kit grid."""
    if not names:
        return None
    if names != [sequential.CELL]:
        raise CharacteriseError(f"of the sequential cells only {sequential.CELL} is characterised, not {names}")
    work = Path(work)
    measured = run_tasks({corner.name: (sequential.measure_kit_grid, (corner, work / corner.name / "grid"))
                          for corner in corners}, jobs)
    grids = {corner.name: register_grid(libraries[corner.name][0], measured[corner.name].register_slew)
             for corner in corners}
    results = sequential.characterise_register(corners, grids, work, jobs)
    area = sequential.kit_area()
    return {corner.name: [*register_templates(libraries[corner.name][0], grids[corner.name]),
                          *sequential.templates(grids[corner.name]),
                          sequential.cell_group(results[corner.name], area)] for corner in corners}


def register_templates(grid, register):
    """Delay and energy templates of the register's grid that the library's grid does not define.

    A table gives its own indices, so a template of the same size serves both.
    """
    defined = {tuple(group.args) for group in liberty.templates(grid)}
    return [group for group in liberty.templates(register) if tuple(group.args) not in defined]


def register_grid(grid, register_slew):
    """The kit grid for the register, with its own floor point.

    Only kit cells drive the register (the clock tree, the reset's buffer and
    the gates at D), whose fastest edges at D were 0.1 fanout-4 delays in the
    accumulator. The register's runs also take the first slew as their sharp
    edge, and with the kit grid's floor, 24 ns at ss, the leakage run of one
    make kit-lib left Q uncaptured (doc/characterisation.rst).
    """
    if grid.slews[0] != significant(KIT_SLEW_FLOOR_FO4 * grid.fo4):
        raise CharacteriseError(f"kit grid starts at {grid.slews[0]:.4g} s, not at its floor point")
    slews = (significant(KIT_REGISTER_FLOOR_FO4 * grid.fo4),) + grid.slews[1:]
    return dataclasses.replace(grid, slews=slews, register_slew=register_slew)


def kit_register_notes(grid):
    return (*kit_grid_notes(grid),
            f"{sequential.CELL} is characterised by lullcarry.sequential on the same grid, but with its first "
            f"slew at {KIT_REGISTER_FLOOR_FO4:g} fanout-4 delays, because only kit cells drive it. Its constraints "
            f"are bisected in {sequential.BISECTION_STEPS} steps, and a constraint holds where Q reaches "
            f"its new level at most {sequential.DEGRADE:.0%} later than with the constrained edge far away.")


def write_libraries(libraries, corners, prefix, out, command, notes, extra=None):
    """One Liberty file a corner; extra maps a corner name to further cell groups, such as registers."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for corner in corners:
        grid, groups = libraries[corner.name]
        groups = list(groups) + list((extra or {}).get(corner.name, ()))
        name = f"{prefix}__{corner.name}"
        text = liberty.library_text(name, corner, grid, groups, command, notes(grid))
        path = out / f"{name}.lib"
        path.write_text(text)
        written.append(path)
    return written


# SIDE-STATE RECORD

def digest(path):
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"no netlist {path}")
    return hashlib.sha256(path.read_bytes()).hexdigest()


def side_state_record(described, corners, grids, results, command):
    """Every candidate's delay table from a full search, with the digests of the netlists it ran on."""
    record = {"written_by": command,
              "netlists": {name: digest(netlist) for name, (_, netlist, _) in described.items()},
              "corners": {}}
    for corner in corners:
        grid = grids[corner.name]
        entries = []
        for name, (cell, _, _) in described.items():
            for arc in cell.arcs():
                result = results[(corner.name, name, arc.pin)]
                if result.screen_point is not None:
                    raise CharacteriseError(f"{name} {arc.pin} at {corner.name} was screened, and the record "
                                            f"needs a full search")
                for output_edge, pairs in candidates(cell, arc).items():
                    for input_edge, state in pairs:
                        entries.append({"cell": name, "pin": arc.pin, "output": arc.output,
                                        "side": catalogue.when(state), "input_edge": input_edge,
                                        "output_edge": output_edge,
                                        "delay": result.tables[(arc.output, input_edge, state)]["delay"].tolist()})
        record["corners"][corner.name] = {"slews": list(grid.slews), "loads": list(grid.loads),
                                          "candidates": entries}
    return record


def write_record(path, record):
    """The record as JSON, with the command that wrote it on the first line and a candidate a line."""
    lines = ['{"written_by": ' + json.dumps(record["written_by"]) + ",",
             ' "netlists": ' + json.dumps(record["netlists"], sort_keys=True) + ",",
             ' "corners": {']
    corners = list(record["corners"].items())
    for number, (name, entry) in enumerate(corners):
        lines.append(f"  {json.dumps(name)}: {{\"slews\": {json.dumps(entry['slews'])}, "
                     f"\"loads\": {json.dumps(entry['loads'])}, \"candidates\": [")
        rows = [f"   {json.dumps(candidate)}" for candidate in entry["candidates"]]
        lines.append(",\n".join(rows) + "]}" + ("," if number < len(corners) - 1 else ""))
    lines.append(" }}")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


RECORD_FIELDS = {"cell", "pin", "output", "side", "input_edge", "output_edge", "delay"}
# The Liberty holds 7 digits, and a record of other models or of another
# characteriser moves the delays by far more than this.
LIBERTY_TOLERANCE = 1e-5


def _numbers(values, shape, what):
    try:
        array = np.array(values, dtype=float)
    except (TypeError, ValueError):
        raise CharacteriseError(f"{what} is not a table of numbers") from None
    if array.shape != shape:
        raise CharacteriseError(f"{what} has shape {array.shape}, not {shape}")
    if not np.all(np.isfinite(array)) or not np.all(array > 0):
        raise CharacteriseError(f"{what} holds a value that is not a positive number")
    return array


def read_record(path):
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"no side-state record {path}")
    try:
        record = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise CharacteriseError(f"{path}: garbled ({error})") from None
    if not isinstance(record, dict) or set(record) != {"written_by", "netlists", "corners"}:
        raise CharacteriseError(f"{path}: garbled, it needs written_by, netlists and corners")
    command = record["written_by"]
    if not isinstance(command, str) or not command.startswith(COMMAND) or "--full-search" not in command.split():
        raise CharacteriseError(f"{path}: written_by {command!r} is not a full search of {COMMAND}")
    if not isinstance(record["netlists"], dict) or not isinstance(record["corners"], dict):
        raise CharacteriseError(f"{path}: garbled netlists or corners")
    return record


def _liberty_delays(path, names):
    """cell_rise and cell_fall of every arc, by (cell, pin, output, output edge), in s, and the axes."""
    library = liberty.read(path)
    delays, axes = {}, set()
    for cell in library.get_groups("cell"):
        name = str(cell.args[0]).strip('"')
        if name not in names:
            continue
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                related = str(timing["related_pin"]).strip('"')
                for edge in ("rise", "fall"):
                    group = timing.get_groups(f"cell_{edge}")[0]
                    axes.add((tuple(group.get_array("index_1").flatten() / liberty.TIME),
                              tuple(group.get_array("index_2").flatten() / liberty.CAPACITANCE)))
                    delays[(name, related, str(pin.args[0]).strip('"'), edge)] = \
                        group.get_array("values") / liberty.TIME
    return delays, axes


def check_record(path, names, netlists, liberty_dir, corners, point=SCREEN_POINT, count=SCREEN_COUNT):
    """Holds the screen to the full search in the record, on every arc of the named cells at every corner.

    Fails when the record is not of the netlists in netlists, does not cover
    every candidate of every arc, or does not give the delay tables of the
    Liberty in liberty_dir, or when the screen at point would drop a candidate
    that the full search picks at some grid point. Returns the lines of a summary.
    """
    record = read_record(path)
    failures = []
    described = {}
    for name in names:
        netlist = Path(netlists) / f"{name}.spice"
        described[name] = catalogue.describe(name, netlist)
        if name not in record["netlists"]:
            failures.append(f"the record is not of {netlist}: it has no netlist of {name}")
        elif record["netlists"][name] != digest(netlist):
            failures.append(f"the record is not of {netlist}: sha256 {record['netlists'][name]} in the "
                            f"record, {digest(netlist)} built")
    for name in sorted(set(record["netlists"]) - set(names)):
        failures.append(f"the record holds {name}, which is not among the cells {' '.join(names)}")
    wanted = [corner.name for corner in corners]
    if sorted(record["corners"]) != sorted(wanted):
        raise CharacteriseError(f"{path}: corners {sorted(record['corners'])}, not {sorted(wanted)}; "
                                + "; ".join(failures))

    summary = []
    for corner in corners:
        entry = record["corners"][corner.name]
        where = f"{path} at {corner.name}"
        if not isinstance(entry, dict) or set(entry) != {"slews", "loads", "candidates"}:
            raise CharacteriseError(f"{where}: garbled, it needs slews, loads and candidates")
        slews = _numbers(entry["slews"], (len(entry["slews"]),), f"{where}: slews")
        loads = _numbers(entry["loads"], (len(entry["loads"]),), f"{where}: loads")
        shape = (len(slews), len(loads))
        if len(point) != 2 or not all(0 <= index < size for index, size in zip(point, shape)):
            raise CharacteriseError(f"{where}: screen point {point} lies outside the {shape[0]} by {shape[1]} grid")

        tables = {}
        if not isinstance(entry["candidates"], list):
            raise CharacteriseError(f"{where}: garbled candidates")
        for number, candidate in enumerate(entry["candidates"]):
            if (not isinstance(candidate, dict) or set(candidate) != RECORD_FIELDS
                    or not all(isinstance(candidate[name], str) for name in RECORD_FIELDS - {"delay"})):
                raise CharacteriseError(f"{where}: candidate {number} is garbled")
            key = tuple(candidate[name] for name in ("cell", "pin", "output", "side", "input_edge"))
            if key in tables:
                raise CharacteriseError(f"{where}: candidate {' '.join(key)} appears twice")
            tables[key] = (candidate["output_edge"], _numbers(candidate["delay"], shape,
                                                              f"{where}: delay of {' '.join(key)}"))

        built, axes = _liberty_delays(Path(liberty_dir) / f"{LIBRARY}__{corner.name}.lib", names)
        for slew_axis, load_axis in axes:
            if not (len(slew_axis) == len(slews) and np.allclose(slew_axis, slews, rtol=1e-6, atol=0)
                    and len(load_axis) == len(loads) and np.allclose(load_axis, loads, rtol=1e-6, atol=0)):
                failures.append(f"{where}: the record's axes are not those of the built Liberty")
                break

        expected = set()
        arcs = kept_count = total = 0
        rank, gap = 1, (math.inf, "")
        for name in names:
            cell = described[name]
            for arc in cell.arcs():
                for output_edge, pairs in candidates(cell, arc).items():
                    arc_name = f"{name} {arc.pin} to {arc.output} {output_edge} at {corner.name}"
                    found = {}
                    for input_edge, state in pairs:
                        key = (name, arc.pin, arc.output, catalogue.when(state), input_edge)
                        expected.add(key)
                        if key not in tables:
                            failures.append(f"the record does not cover {arc_name}, input {input_edge}, "
                                            f"side {catalogue.when(state) or 'none'}")
                            continue
                        if tables[key][0] != output_edge:
                            failures.append(f"{where}: {' '.join(key)} gives an output {output_edge}, "
                                            f"not {tables[key][0]}")
                        found[(input_edge, state)] = tables[key][1]
                    if len(found) != len(pairs):
                        continue
                    _, picks = slowest({pair: {"delay": delays, "slew": delays, "energy": delays}
                                        for pair, delays in found.items()})
                    picked = {pair for row in picks for pair in row}
                    at_point = {pair: float(delays[point]) for pair, delays in found.items()}
                    kept = set(screen(at_point, count))
                    order = sorted(at_point, key=lambda pair: (-at_point[pair], pair))
                    for input_edge, state in sorted(picked - kept):
                        failures.append(f"the screen drops {arc_name}, input {input_edge}, side "
                                        f"{catalogue.when(state) or 'none'}, which the full search picks; it ranks "
                                        f"{order.index((input_edge, state)) + 1} at the screen point")
                    rank = max(rank, *(order.index(pair) + 1 for pair in picked))
                    dropped = [at_point[pair] for pair in order if pair not in kept]
                    if dropped:
                        share = 1 - dropped[0] / min(at_point[pair] for pair in picked)
                        if share < gap[0]:
                            gap = (share, arc_name)
                    arcs += 1
                    kept_count += len(kept)
                    total += len(pairs)

                    slowest_delays = np.max(np.stack(list(found.values())), axis=0)
                    liberty_key = (name, arc.pin, arc.output, output_edge)
                    if liberty_key not in built:
                        failures.append(f"{where}: the built Liberty has no cell_{output_edge} for {arc_name}")
                    elif not np.allclose(built[liberty_key], slowest_delays, rtol=LIBERTY_TOLERANCE, atol=0):
                        error = np.max(np.abs(built[liberty_key] / slowest_delays - 1))
                        failures.append(f"the built cell_{output_edge} of {arc_name} is {error:.2%} off the "
                                        f"record's slowest candidate")
        for key in sorted(set(tables) - expected):
            failures.append(f"{where}: {' '.join(key)} is not a candidate of the cells")
        closest = (f"the first candidate dropped lies {gap[0]:.2%} below the fastest pick ({gap[1]})"
                   if gap[1] else "no candidate is dropped")
        summary.append(f"{corner.name}: {arcs} arc edges, the screen keeps {kept_count} of {total} candidates; "
                       f"every candidate that the full search picks ranks at most {rank} at the screen point, "
                       f"and {closest}")
    if failures:
        raise CharacteriseError("; ".join(failures))
    return summary


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--library", choices=[LIBRARY, "kit"], default=LIBRARY,
                        help="our cells from their extracted netlists, or kit cells from the kit's SPICE")
    parser.add_argument("--netlists", default="build/extracted", help="folder of CELL.spice from signoff extract")
    parser.add_argument("--lef", default="build/lef", help="folder of CELL.lef")
    parser.add_argument("--kit-liberty", help="kit Liberty with the kit cells' functions and areas "
                        "(default: the kit's tt_025C_1v80 library under PDK_ROOT)")
    parser.add_argument("--out", help="folder for the Liberty files (default: build/lib, or build/lib/kit)")
    parser.add_argument("--work", help="run folders (default: build/characterise, or build/characterise/kit)")
    parser.add_argument("--limits", default=str(operating.LIMITS), help="locked limits with the corners")
    parser.add_argument("--corner", action="append", help="corner name (default: every locked corner)")
    parser.add_argument("--jobs", type=int, default=os.cpu_count(), help="ngspice processes at once")
    parser.add_argument("--full-search", action="store_true",
                        help="every side state on the whole grid, without the screen (always so for the kit)")
    parser.add_argument("--record", help="with --full-search, write every candidate's delay table to this file")
    parser.add_argument("--check-record", metavar="RECORD",
                        help="simulate nothing; hold the screen to the full search in RECORD, against the "
                        "netlists and the Liberty in --out")
    arguments = parser.parse_args(argv)
    if arguments.check_record:
        return check_main(arguments)
    kit_library = arguments.library == "kit"
    out = Path(arguments.out or ("build/lib/kit" if kit_library else "build/lib"))
    work = Path(arguments.work or ("build/characterise/kit" if kit_library else "build/characterise"))

    started = time.monotonic()
    before = os.times()
    try:
        corners = operating.corners(arguments.limits)
        if arguments.corner:
            corners = [operating.corner(name, arguments.limits) for name in arguments.corner]
        if arguments.jobs < 1:
            raise CharacteriseError("--jobs must be at least 1")
        if arguments.record and (kit_library or not arguments.full_search):
            raise CharacteriseError("--record needs a full search of our cells (--full-search)")
        if kit_library:
            _, netlist = kit_paths()
            kit_liberty = arguments.kit_liberty or Path(kit.model_root(CharacteriseError)) / catalogue.KIT_LIBERTY
            described, sequential_names = describe_kit(arguments.cells, kit_liberty, netlist)
            if not described:
                raise CharacteriseError("no combinational kit cell among the cells asked for")
            # The kit keeps the full search, so that its committed Liberty stays that of make kit-lib.
            libraries = characterise_cells(described, corners, work, arguments.jobs, measure_kit_grid,
                                           EDGE_STEPS, screen_point=None)
            extra = registers(sequential_names, corners, libraries, work / "register", arguments.jobs)
            prefix, command = KIT_LIBRARY, f"{COMMAND} --library kit"
            notes = kit_register_notes if sequential_names else kit_grid_notes
        else:
            screen_point = None if arguments.full_search else SCREEN_POINT
            described = describe_ours(arguments.cells, arguments.netlists, arguments.lef)
            grids, results = measure_cells(described, corners, work, arguments.jobs, measure_grid,
                                           screen_point=screen_point)
            libraries = build_libraries(described, corners, grids, results)
            prefix, extra = LIBRARY, None
            command = f"{COMMAND} --full-search" if arguments.full_search else COMMAND
            notes = grid_notes if arguments.full_search else screen_notes
            if arguments.record:
                record_command = f"{COMMAND} {' '.join(arguments.cells)} --full-search --record {arguments.record}"
                write_record(arguments.record, side_state_record(described, corners, grids, results,
                                                                 record_command))
        paths = write_libraries(libraries, corners, prefix, out, command, notes, extra)
    except (CharacteriseError, catalogue.CellError, operating.OperatingError,
            liberty.LibertyError) as error:
        print(f"characterise: FAIL: {error}", file=sys.stderr)
        return 1

    for corner, path in zip(corners, paths):
        grid = libraries[corner.name][0]
        register = ("" if grid.register_slew is None else
                    f", kit register slew at {REGISTER_LOAD * 1e15:g} fF {grid.register_slew * 1e9:.1f} ns")
        print(f"{corner.name}: fanout-4 {grid.fo4 * 1e9:.3f} ns, inverter input "
              f"{grid.input_capacitance * 1e15:.3f} fF{register}; wrote {path}")
    after = os.times()
    processes = (after.children_user - before.children_user
                 + after.children_system - before.children_system)
    if arguments.record:
        print(f"wrote {arguments.record}")
    print(f"wall {time.monotonic() - started:.1f} s, ngspice {processes / 60:.2f} core-minutes")
    return 0


def check_main(arguments):
    try:
        if arguments.library != LIBRARY or arguments.full_search or arguments.record:
            raise CharacteriseError("--check-record takes our cells alone, without --library kit, --full-search "
                                    "or --record")
        corners = operating.corners(arguments.limits)
        if arguments.corner:
            corners = [operating.corner(name, arguments.limits) for name in arguments.corner]
        summary = check_record(arguments.check_record, arguments.cells, arguments.netlists,
                               arguments.out or "build/lib", corners, SCREEN_POINT, SCREEN_COUNT)
    except (CharacteriseError, catalogue.CellError, operating.OperatingError, liberty.LibertyError) as error:
        print(f"characterise: FAIL: {error}", file=sys.stderr)
        return 1
    for line in summary:
        print(line)
    print(f"side states: PASS, the screen at slew {SCREEN_POINT[0]} and load {SCREEN_POINT[1]} keeps every "
          f"candidate that the full search in {arguments.check_record} picks")
    return 0


if __name__ == "__main__":
    sys.exit(main())
