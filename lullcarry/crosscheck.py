import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from lullcarry import cells as catalogue
from lullcarry import characterise, kit, liberty, operating, spice
from lullcarry.liberty import LibertyError
from lullcarry.spice import SpiceError

COMMAND = "python3 -m lullcarry.crosscheck"
POINT = (1, 1)  # index_1 (input slew) and index_2 (load) of the energy check
RAMP_DELAYS = 1000  # length of the slow input ramp, in the table's delay at the point
RAMP_STEPS = 4000  # time steps of the slow rising and falling swing
WINDOW_DELAYS = 20  # an edge's window, in the table's delay at the point, after the ramp
CHARGE_LOAD = 1e-18  # F on each output while the input charge is measured


class CrosscheckError(Exception):
    pass


# LIBERTY FIGURES

def _unquoted(value):
    return str(value).strip('"')


def liberty_figures(path, name, point=POINT):
    """Leakage per state, pin capacitances and edge energies of one cell, in SI units."""
    library = liberty.read(path)
    found = [group for group in library.get_groups("cell") if _unquoted(group.args[0]) == name]
    if len(found) != 1:
        raise CrosscheckError(f"{path} has {len(found)} cells named {name}")
    cell = found[0]

    leakage = {}
    for group in cell.get_groups("leakage_power"):
        condition = _unquoted(group["when"])
        if condition in leakage:
            raise CrosscheckError(f"{name}: leakage state {condition} appears twice")
        leakage[condition] = float(group["value"]) / liberty.POWER
    mean = cell["cell_leakage_power"]
    if mean is None:
        raise CrosscheckError(f"{name} has no cell_leakage_power")

    capacitance, energy, delay, axes = {}, {}, {}, None
    for pin in cell.get_groups("pin"):
        pin_name = _unquoted(pin.args[0])
        if _unquoted(pin["direction"]) == "input":
            capacitance[pin_name] = {edge: float(pin[f"{edge}_capacitance"]) / liberty.CAPACITANCE
                                     for edge in ("rise", "fall")}
            continue
        for group in pin.get_groups("internal_power"):
            related = _unquoted(group["related_pin"])
            for edge in ("rise", "fall"):
                tables = group.get_groups(f"{edge}_power")
                if len(tables) != 1:
                    raise CrosscheckError(f"{name} {related} to {pin_name}: {len(tables)} {edge}_power tables")
                values = tables[0].get_array("values")
                axes = (tables[0].get_array("index_1").flatten() / liberty.TIME,
                        tables[0].get_array("index_2").flatten() / liberty.CAPACITANCE)
                energy[(related, pin_name, edge)] = float(values[point]) / liberty.ENERGY
        for group in pin.get_groups("timing"):
            related = _unquoted(group["related_pin"])
            for edge in ("rise", "fall"):
                values = group.get_groups(f"cell_{edge}")[0].get_array("values")
                delay[(related, pin_name, edge)] = float(values[point]) / liberty.TIME
    if axes is None:
        raise CrosscheckError(f"{name} has no internal power")
    return {"leakage": leakage, "leakage_mean": float(mean) / liberty.POWER,
            "capacitance": capacitance, "energy": energy, "delay": delay,
            "slew": float(axes[0][point[0]]), "load": float(axes[1][point[1]])}


# DECKS

def header_lines(corner, header):
    """Models and temperature from signoff's header when given, else the kit's library.

    The characteriser's options follow either, and a unit test holds them equal
    to signoff's own.
    """
    if header:
        path = Path(header)
        if not path.is_file():
            raise CrosscheckError(f"no header {path}")
        return [f".include {path.resolve()}", f".option {characterise.SPICE_OPTIONS}"]
    return [*kit.model_lines(corner.process, CrosscheckError), f".temp {corner.temp:g}",
            f".option {characterise.SPICE_OPTIONS}"]


def leakage_deck(cell, corner, netlist, header):
    """Every input vector on its own instance, with its own supply ammeters."""
    lines = [f"* {COMMAND}: leakage of {cell.name} at {corner.name}, one instance a vector",
             *header_lines(corner, header), f".include {Path(netlist).resolve()}",
             f"vhigh high 0 {corner.vdd:g}", "vlow low 0 0"]
    vectors = list(cell.vectors())
    for index, vector in enumerate(vectors):
        nodes = {name: ("high" if level else "low") for name, level in vector.items()}
        nodes.update(VPWR=f"pwr{index}", VPB=f"pb{index}", VGND="0", VNB="0")
        for output in cell.outputs:
            nodes[output] = f"out{index}_{output.lower()}"
        lines.append(f"vpwr{index} pwr{index} 0 {corner.vdd:g}")
        lines.append(f"vpb{index} pb{index} 0 {corner.vdd:g}")
        lines.append(f"x{index} {' '.join(nodes[port] for port in cell.ports)} {cell.name}")
    lines.append(".end")
    return "\n".join(lines) + "\n", vectors


def cell_deck(cell, corner, netlist, header, purpose, source, load):
    """The cell with each input on its own source of the given form and a load on each output."""
    lines = [f"* {COMMAND}: {purpose} of {cell.name} at {corner.name}",
             *header_lines(corner, header), f".include {Path(netlist).resolve()}",
             f"vvpwr vpwr 0 {corner.vdd:g}", f"vvpb vpb 0 {corner.vdd:g}"]
    for name in cell.inputs:
        lines.append(f"vin_{name.lower()} {name.lower()} 0 {source}")
    nodes = {port: port.lower() for port in cell.ports}
    nodes.update(VGND="0", VNB="0")
    lines.append(f"xdut {' '.join(nodes[port] for port in cell.ports)} {cell.name}")
    for output in cell.outputs:
        lines.append(f"cload_{output.lower()} {output.lower()} 0 {load:g}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


# SIMULATIONS

def set_loads(pipe, cell, load):
    """Every output's load capacitor to the given value, read back from ngspice."""
    names = [f"@cload_{output.lower()}[capacitance]" for output in cell.outputs]
    commands = [f"alter cload_{output.lower()} = {load:g}" for output in cell.outputs]
    output = pipe.run(commands + ["print " + " ".join(names)])
    spice.check_output(output, "load change")
    values = spice.read_values(output, names)
    wrong = [f"{name} = {value!r}" for name, value in values.items() if value != float(f"{load:g}")]
    if wrong:
        raise CrosscheckError(f"output loads not at {load:g} F after the change: {', '.join(wrong)}")


def simulate_leakage(cell, corner, netlist, header, folder):
    text, vectors = leakage_deck(cell, corner, netlist, header)
    (folder / "leakage.sp").write_text(text)
    names = [f"i{kind}{index}" for index in range(len(vectors)) for kind in ("pwr", "pb")]
    commands = ["op"] + [f"let i{kind}{index} = i(v{kind}{index})"
                         for index in range(len(vectors)) for kind in ("pwr", "pb")]
    with spice.Pipe("leakage.sp", folder, "leakage.log") as pipe:
        output = pipe.run(commands + ["print " + " ".join(names)])
        spice.check_output(output, "leakage operating point", passed=characterise.MODEL_CHECKS)
        values = spice.read_values(output, names)
    return {catalogue.when(tuple(vector.items())):
            -corner.vdd * (values[f"ipwr{index}"] + values[f"ipb{index}"])
            for index, vector in enumerate(vectors)}


def quasi_static_charge(pipe, cell, pin, state, vdd, delay):
    """Charge into the pin over a slow rising and then falling full swing, as (rise, fall).

    A transient is used rather than AC capacitance along a DC sweep, because a
    Schmitt cell's output jumps at its threshold and the charge that the jump
    couples back into the input has no capacitance at any DC point.
    """
    ramp = RAMP_DELAYS * delay
    settle = WINDOW_DELAYS * delay
    lead = ramp / 100
    top = lead + ramp + settle
    end = 2 * top
    commands = [f"alter @vin_{name.lower()}[pwl] = [ 0 {vdd if level else 0:g} 1 {vdd if level else 0:g} ]"
                for name, level in state]
    commands.append(f"alter @vin_{pin.lower()}[pwl] = [ 0 0 {lead:.6g} 0 {lead + ramp:.6g} {vdd:g} "
                    f"{top + lead:.6g} {vdd:g} {top + lead + ramp:.6g} 0 ]")
    step = end / RAMP_STEPS
    commands += [f"tran {step:.6g} {end:.6g} 0 {step:.6g}",
                 f"meas tran qrise integ i(vin_{pin.lower()}) from=0 to={top:.9g}",
                 f"meas tran qfall integ i(vin_{pin.lower()}) from={top:.9g} to={end:.9g}",
                 "destroy all"]
    output = pipe.run(commands)
    spice.check_output(output, f"{pin} slow swing", passed=characterise.MODEL_CHECKS)
    values = spice.read_values(output, ["qrise", "qfall"])
    # The source's branch current is negative while it charges the pin.
    return -values["qrise"], values["qfall"]


def edge_energies(pipe, cell, arc, state, corner, slew, load, window, leakage):
    """Energy from the supplies of a rising then a falling input edge, in fixed windows."""
    vdd = corner.vdd
    ramp = slew / (characterise.SLEW_HIGH_LEVEL - characterise.SLEW_LOW_LEVEL)
    first = window
    second = 2 * window + ramp
    end = 3 * window + 2 * ramp
    pin = arc.pin.lower()
    commands = [f"alter @vin_{name.lower()}[pwl] = [ 0 {vdd if level else 0:g} 1 {vdd if level else 0:g} ]"
                for name, level in state]
    commands.append(f"alter @vin_{pin}[pwl] = [ 0 0 {first:.6g} 0 {first + ramp:.6g} {vdd:g} "
                    f"{second:.6g} {vdd:g} {second + ramp:.6g} 0 ]")
    step = (end / 20000)
    commands += [f"tran {step:.6g} {end:.6g} 0 {step:.6g}",
                 f"meas tran qrise integ i(vvpwr) from={first:.9g} to={second:.9g}",
                 f"meas tran qbrise integ i(vvpb) from={first:.9g} to={second:.9g}",
                 f"meas tran qfall integ i(vvpwr) from={second:.9g} to={end:.9g}",
                 f"meas tran qbfall integ i(vvpb) from={second:.9g} to={end:.9g}",
                 f"meas tran vmid find v({arc.output.lower()}) at={second:.9g}",
                 f"meas tran vend find v({arc.output.lower()}) at={end - window / 100:.9g}",
                 "destroy all"]
    output = pipe.run(commands)
    spice.check_output(output, f"{arc.pin} edges", passed=characterise.MODEL_CHECKS)
    values = spice.read_values(output, ["qrise", "qbrise", "qfall", "qbfall", "vmid", "vend"])

    low = dict(state) | {arc.pin: 0}
    high = dict(state) | {arc.pin: 1}
    low_key = catalogue.when(tuple((name, low[name]) for name in cell.inputs))
    high_key = catalogue.when(tuple((name, high[name]) for name in cell.inputs))
    rises_on_rise = cell.evaluate(arc.output, high) == 1
    for value, expected, moment in ((values["vmid"], high, "after the rising input"),
                                    (values["vend"], low, "after the falling input")):
        level = cell.evaluate(arc.output, expected) * vdd
        if abs(value - level) > characterise.SETTLE_FRACTION * vdd:
            raise CrosscheckError(f"{arc.pin} to {arc.output}: the output sat at {value:.4g} V "
                                  f"{moment}; the window of {window:.4g} s is too short")
    duration = second - first
    on_rise = -vdd * (values["qrise"] + values["qbrise"]) - leakage[high_key] * duration
    on_fall = -vdd * (values["qfall"] + values["qbfall"]) - leakage[low_key] * duration
    if rises_on_rise:
        return {"rise": on_rise - load * vdd ** 2, "fall": on_fall}
    return {"fall": on_rise, "rise": on_fall - load * vdd ** 2}


# COMPARISONS

def percent(error, scale):
    if not scale > 0:
        raise CrosscheckError(f"no scale to judge an error of {error:.4g} against")
    return 100 * abs(error) / scale


def compare_leakage(table, simulated, mean):
    if set(table) != set(simulated):
        raise CrosscheckError(f"leakage states differ: Liberty {sorted(table)}, "
                              f"simulated {sorted(simulated)}")
    errors = {state: percent(table[state] - simulated[state], abs(simulated[state]))
              for state in sorted(simulated)}
    errors["mean"] = percent(mean - np.mean(list(simulated.values())), np.mean(list(simulated.values())))
    return errors


def compare_range(value, candidates, scale):
    """Error of a value against the range that the side states span, as a share of scale."""
    low, high = min(candidates), max(candidates)
    if low <= value <= high:
        return 0.0
    return percent(min(abs(value - low), abs(value - high)), scale)


def worst(errors):
    """The largest error and its name; a tie goes to the name that sorts first."""
    if not errors:
        raise CrosscheckError("nothing was compared")
    name = min(errors, key=lambda key: (-errors[key], key))
    return name, errors[name]


def run(name, netlist, library_path, corner, header, folder, functions=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cell = catalogue.describe(name, netlist, functions)
    table = liberty_figures(library_path, name)
    figures = []

    simulated = simulate_leakage(cell, corner, netlist, header, folder)
    leakage_errors = compare_leakage(table["leakage"], simulated, table["leakage_mean"])
    for vector in cell.vectors():
        bits = "".join(str(level) for level in vector.values())
        figures.append((f"leakage_{bits}_pw", simulated[catalogue.when(tuple(vector.items()))] * 1e12))

    # The input charge and the edges run in one process on one deck, whose
    # loads are changed in between.
    (folder / "cell.sp").write_text(cell_deck(cell, corner, netlist, header, "input charge and edge energy",
                                              "pwl(0 0 1 0)", CHARGE_LOAD))
    capacitance_errors, energy_errors = {}, {}
    with spice.Pipe("cell.sp", folder, "cell.log") as pipe:
        for pin in cell.inputs:
            arcs = [arc for arc in cell.arcs() if arc.pin == pin]
            delay = max(table["delay"][(pin, arc.output, edge)] for arc in arcs for edge in ("rise", "fall"))
            states = sorted({state for arc in arcs for state in arc.states})
            charges = np.array([quasi_static_charge(pipe, cell, pin, state, corner.vdd, delay)
                                for state in states])
            for index, edge in enumerate(("rise", "fall")):
                quasi = float(np.mean(charges[:, index])) / corner.vdd
                figures.append((f"capacitance_{pin}_{edge}_ff", quasi * 1e15))
                capacitance_errors[f"{pin}_{edge}"] = percent(table["capacitance"][pin][edge] - quasi, quasi)

        set_loads(pipe, cell, table["load"])
        for arc in cell.arcs():
            delays = [table["delay"][(arc.pin, arc.output, edge)] for edge in ("rise", "fall")]
            window = WINDOW_DELAYS * max(delays) + table["slew"]
            per_state = [edge_energies(pipe, cell, arc, state, corner, table["slew"], table["load"],
                                       window, simulated) for state in arc.states]
            scale = max(abs(energies["rise"]) + abs(energies["fall"]) for energies in per_state)
            for edge in ("rise", "fall"):
                candidates = [energies[edge] for energies in per_state]
                figures.append((f"energy_{arc.pin}_{arc.output}_{edge}_fj", max(candidates) * 1e15))
                energy_errors[f"{arc.pin}_{arc.output}_{edge}"] = compare_range(
                    table["energy"][(arc.pin, arc.output, edge)], candidates, scale)

    for kind, errors in (("leakage", leakage_errors), ("capacitance", capacitance_errors),
                         ("energy", energy_errors)):
        for where in sorted(errors):
            print(f"{kind} error at {where}: {errors[where]:.2f} %")
        where, value = worst(errors)
        figures.append((f"{kind}_error_max_pct", value))
        print(f"worst {kind} error: {value:.2f} % at {where}")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("cell")
    parser.add_argument("--netlist", help="extracted netlist (default build/extracted/CELL.spice)")
    parser.add_argument("--liberty-dir", help="folder of the Liberty files (default build/lib, or views/lib/kit "
                        "for a kit cell, whose Liberty is committed and not remade in CI)")
    parser.add_argument("--kit", action="store_true",
                        help="a kit cell, whose function comes from the kit's Liberty")
    parser.add_argument("--kit-liberty", help="kit Liberty with the function (default: the kit's "
                        "tt_025C_1v80 library under PDK_ROOT)")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"),
                        help="locked corner name (default $SIGNOFF_CORNER)")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"),
                        help="models and temperature (default $SIGNOFF_HEADER, else the kit's library)")
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR", "build/crosscheck"))
    parser.add_argument("--limits", default=str(operating.LIMITS))
    arguments = parser.parse_args(argv)

    try:
        if not arguments.corner:
            raise CrosscheckError("no corner: give --corner or run under signoff")
        corner = operating.corner(arguments.corner, arguments.limits)
        functions = None
        if arguments.kit:
            kit_liberty = arguments.kit_liberty or Path(kit.model_root(CrosscheckError)) / catalogue.KIT_LIBERTY
            found = catalogue.read_kit(kit_liberty, [arguments.cell])[arguments.cell]
            if found.sequential:
                raise CrosscheckError(f"{arguments.cell} is sequential, which this check does not cover")
            functions = found.functions
            netlist = arguments.netlist or str(Path(kit.model_root(CrosscheckError)) / characterise.KIT_CELLS)
            prefix, liberty_dir = characterise.KIT_LIBRARY, arguments.liberty_dir or "views/lib/kit"
        else:
            netlist = arguments.netlist or f"build/extracted/{arguments.cell}.spice"
            prefix, liberty_dir = characterise.LIBRARY, arguments.liberty_dir or "build/lib"
        library_path = Path(liberty_dir) / f"{prefix}__{corner.name}.lib"
        figures = run(arguments.cell, netlist, library_path, corner, arguments.header,
                      Path(arguments.workdir), functions)
    except (CrosscheckError, LibertyError, SpiceError, catalogue.CellError,
            operating.OperatingError) as error:
        print(f"crosscheck: FAIL: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        if not math.isfinite(value):
            print(f"crosscheck: FAIL: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
