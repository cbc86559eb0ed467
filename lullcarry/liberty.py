from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty
from liberty.types import Attribute, EscapedString, Group

from lullcarry import cells as catalogue

# UNITS
TIME = 1e9  # ns
CAPACITANCE = 1e12  # pF
ENERGY = 1e12  # pJ, from 1 V and 1 pF
POWER = 1e9  # nW

DELAY_TEMPLATE = "delay_template_{rows}x{columns}"
ENERGY_TEMPLATE = "energy_template_{rows}x{columns}"


class LibertyError(Exception):
    pass


def number(value):
    if not np.isfinite(value):
        raise LibertyError(f"{value} cannot be written to Liberty")
    return f"{float(value):.7g}"


def row(values, scale):
    return EscapedString(", ".join(number(value * scale) for value in values))


def table(kind, template, grid, values, scale):
    values = np.asarray(values, dtype=float)
    if values.shape != (len(grid.slews), len(grid.loads)):
        raise LibertyError(f"{kind} table is {values.shape}, the grid {len(grid.slews)} by {len(grid.loads)}")
    return Group(kind, [template], [
        Attribute("index_1", [row(grid.slews, TIME)]),
        Attribute("index_2", [row(grid.loads, CAPACITANCE)]),
        Attribute("values", [row(line, scale) for line in values]),
    ])


def templates(grid):
    size = {"rows": len(grid.slews), "columns": len(grid.loads)}
    indices = [
        Attribute("index_1", [row(grid.slews, TIME)]),
        Attribute("index_2", [row(grid.loads, CAPACITANCE)]),
    ]
    # Power tables name the input slew input_transition_time; OpenSTA's
    # report_power stops on input_net_transition there.
    delay = [Attribute("variable_1", "input_net_transition"),
             Attribute("variable_2", "total_output_net_capacitance")]
    energy = [Attribute("variable_1", "input_transition_time"),
              Attribute("variable_2", "total_output_net_capacitance")]
    return [Group("lu_table_template", [DELAY_TEMPLATE.format(**size)], delay + indices),
            Group("power_lut_template", [ENERGY_TEMPLATE.format(**size)], energy + indices)]


def _supply_pins():
    return [
        Group("pg_pin", ["VGND"], [Attribute("pg_type", "primary_ground"),
                                   Attribute("related_bias_pin", "VNB"),
                                   Attribute("voltage_name", "VGND")]),
        Group("pg_pin", ["VNB"], [Attribute("pg_type", "pwell"),
                                  Attribute("physical_connection", "device_layer"),
                                  Attribute("voltage_name", "VNB")]),
        Group("pg_pin", ["VPB"], [Attribute("pg_type", "nwell"),
                                  Attribute("physical_connection", "device_layer"),
                                  Attribute("voltage_name", "VPB")]),
        Group("pg_pin", ["VPWR"], [Attribute("pg_type", "primary_power"),
                                   Attribute("related_bias_pin", "VPB"),
                                   Attribute("voltage_name", "VPWR")]),
    ]


def cell_group(cell, area, leakage, capacitances, arcs, grid):
    """One cell: leakage per input vector, input capacitance and one arc per input and output.

    arcs holds (arc, {output edge: {"delay", "slew", "energy"}}) with arrays in SI units.
    """
    size = {"rows": len(grid.slews), "columns": len(grid.loads)}
    delay_template = DELAY_TEMPLATE.format(**size)
    energy_template = ENERGY_TEMPLATE.format(**size)

    attributes = [Attribute("area", float(number(area))),
                  Attribute("cell_leakage_power", float(number(np.mean(list(leakage.values())) * POWER)))]
    groups = []
    # A cell without inputs, such as a tie cell, has one state and no condition.
    for key in sorted(leakage, key=lambda levels: [level for _, level in levels]) if cell.inputs else ():
        groups.append(Group("leakage_power", [], [
            Attribute("when", EscapedString(catalogue.when(key))),
            Attribute("value", float(number(leakage[key] * POWER))),
        ]))
    groups += _supply_pins()

    for pin in cell.inputs:
        rise, fall = capacitances[pin]["rise"], capacitances[pin]["fall"]
        groups.append(Group("pin", [pin], [
            Attribute("direction", "input"),
            Attribute("capacitance", float(number((rise + fall) / 2 * CAPACITANCE))),
            Attribute("rise_capacitance", float(number(rise * CAPACITANCE))),
            Attribute("fall_capacitance", float(number(fall * CAPACITANCE))),
            Attribute("max_transition", float(number(grid.slews[-1] * TIME))),
            Attribute("related_ground_pin", "VGND"),
            Attribute("related_power_pin", "VPWR"),
        ]))

    for output in cell.outputs:
        timing, power = [], []
        for arc, edges in arcs:
            if arc.output != output:
                continue
            if set(edges) != {"rise", "fall"}:
                raise LibertyError(f"{cell.name} {arc.pin} to {output} lacks an output edge")
            timing.append(Group("timing", [], [
                Attribute("related_pin", EscapedString(arc.pin)),
                Attribute("timing_sense", arc.sense),
                Attribute("timing_type", "combinational"),
            ], [
                table("cell_rise", delay_template, grid, edges["rise"]["delay"], TIME),
                table("rise_transition", delay_template, grid, edges["rise"]["slew"], TIME),
                table("cell_fall", delay_template, grid, edges["fall"]["delay"], TIME),
                table("fall_transition", delay_template, grid, edges["fall"]["slew"], TIME),
            ]))
            power.append(Group("internal_power", [], [
                Attribute("related_pin", EscapedString(arc.pin)),
            ], [
                table("rise_power", energy_template, grid, edges["rise"]["energy"], ENERGY),
                table("fall_power", energy_template, grid, edges["fall"]["energy"], ENERGY),
            ]))
        groups.append(Group("pin", [output], [
            Attribute("direction", "output"),
            Attribute("function", EscapedString(cell.functions[output])),
            Attribute("max_capacitance", float(number(grid.loads[-1] * CAPACITANCE))),
            Attribute("related_ground_pin", "VGND"),
            Attribute("related_power_pin", "VPWR"),
        ], timing + power))
    return Group("cell", [cell.name], attributes, groups)


def library_text(name, corner, grid, cells, command, notes=()):
    """A whole library file, with the command that wrote it on its first line."""
    attributes = [
        Attribute("comment", EscapedString(" ".join(notes))) if notes else None,
        Attribute("technology", ["cmos"]),
        Attribute("delay_model", "table_lookup"),
        Attribute("time_unit", EscapedString("1ns")),
        Attribute("voltage_unit", EscapedString("1V")),
        Attribute("current_unit", EscapedString("1mA")),
        Attribute("pulling_resistance_unit", EscapedString("1kohm")),
        Attribute("leakage_power_unit", EscapedString("1nW")),
        Attribute("capacitive_load_unit", [1, "pf"]),
        Attribute("nom_process", 1.0),
        Attribute("nom_temperature", float(corner.temp)),
        Attribute("nom_voltage", float(corner.vdd)),
        Attribute("voltage_map", ["VPWR", float(corner.vdd)]),
        Attribute("voltage_map", ["VPB", float(corner.vdd)]),
        Attribute("voltage_map", ["VGND", 0.0]),
        Attribute("voltage_map", ["VNB", 0.0]),
        Attribute("default_operating_conditions", corner.name),
        Attribute("default_max_transition", float(number(grid.slews[-1] * TIME))),
        Attribute("in_place_swap_mode", "match_footprint"),
    ]
    for edge in ("rise", "fall"):
        attributes += [
            Attribute(f"input_threshold_pct_{edge}", 50.0),
            Attribute(f"output_threshold_pct_{edge}", 50.0),
            Attribute(f"slew_lower_threshold_pct_{edge}", 20.0),
            Attribute(f"slew_upper_threshold_pct_{edge}", 80.0),
        ]
    attributes.append(Attribute("slew_derate_from_library", 1.0))
    conditions = Group("operating_conditions", [corner.name], [
        Attribute("process", 1.0),
        Attribute("temperature", float(corner.temp)),
        Attribute("voltage", float(corner.vdd)),
    ])
    library = Group("library", [name], [attribute for attribute in attributes if attribute],
                    [conditions, *templates(grid), *cells])
    return f"/* written by {command} */\n{library}\n"


def read(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"no Liberty file {path}")
    try:
        return parse_liberty(path.read_text())
    except Exception as error:
        raise LibertyError(f"{path}: cannot parse ({error})") from None
