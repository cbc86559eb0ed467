import argparse
import sys
from pathlib import Path

import numpy as np

from lullcarry import cells as catalogue
from lullcarry import characterise, operating, spice
from lullcarry.characterise import CharacteriseError

COMMAND = "python3 benches/characterise/energy_tail.py"
TAIL_DELAYS = (0, 2, 5, 10, 20, 50)  # after the characteriser's stop
LONG_DELAYS = 60  # length of the reference run after the ramp
WHOLE_DELAYS = 5000  # length of the coarse run after the ramp
WHOLE_STEP = 0.5  # delays, the coarse run's longest time step
LEAKAGE_MULTIPLES = (10, 1, 0.1)  # edge current against the final state's leakage current
CROSSCHECK_DELAYS = 20


def inner_nodes(netlist, name):
    """Nets of the cell's devices that are not ports, in sorted order."""
    lines = Path(netlist).read_text().splitlines()
    ports = set(catalogue.read_ports(netlist, name))
    nets, inside = set(), False
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and words[1] == name:
            inside = True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "XxMm":
            nets.update(words[1:5])
    nets -= ports
    if not nets:
        raise CharacteriseError(f"{netlist}: {name} has no inner nodes")
    return sorted(nets)


def operating_nodes(pipe, cell, vector, nodes, vdd, what):
    commands = ["delete all"] + [characterise._level_source(pin, level, vdd) for pin, level in vector.items()]
    names = [f"v_{node.lower()}" for node in nodes]
    commands += ["op"] + [f"let {name} = v(xdut.{node.lower()})" for name, node in zip(names, nodes)]
    output = pipe.run(commands + ["print " + " ".join(names)])
    spice.check_output(output, what, passed=characterise.MODEL_CHECKS)
    values = spice.read_values(output, names)
    return {node: values[name] for node, name in zip(nodes, names)}


def tail(cell, netlist, arc, rising, corner, grid, slew_index, load_index, folder):
    models, _ = characterise.kit_paths()
    folder = characterise.fresh(Path(folder))
    pin = arc.pin
    nodes = inner_nodes(netlist, cell.name)
    sources = "\n".join(f"vin_{name.lower()} {name.lower()} 0 pwl(0 0 1 0)" for name in cell.inputs)
    loads = "\n".join(f"cload_{name.lower()} {name.lower()} 0 {grid.loads[0]:g}" for name in cell.outputs)
    deck = characterise.render(
        "arc.sp.in", folder, "arc.sp", CELL=cell.name, PIN=pin, CORNER=corner.name,
        MODELS=characterise.model_text(models, corner.process), NETLIST=Path(netlist).resolve(),
        TEMP=f"{corner.temp:g}", VDD=f"{corner.vdd:g}", SOURCES=sources, PORTS=" ".join(port.lower() for port in cell.ports),
        LOADS=loads, OPTIONS=characterise.SPICE_OPTIONS)
    vdd = corner.vdd
    slew, load = grid.slews[slew_index], grid.loads[load_index]
    ramp = slew / (characterise.SLEW_HIGH_LEVEL - characterise.SLEW_LOW_LEVEL)
    lead = ramp / 10
    rows = []
    with spice.Pipe(deck, folder, passed=characterise.MODEL_CHECKS) as pipe:
        leakage, levels = characterise.static_levels(pipe, cell, vdd, cell.name)
        for state in arc.states:
            what = characterise.point_name(cell, arc, state, rising, slew_index, load_index, grid, corner)
            delay, _, energy, _ = characterise.run_point(pipe, cell, arc, state, rising, slew, load, grid,
                                                        corner, leakage, levels, what)
            after = dict(state) | {pin: 1 if rising else 0}
            before = dict(state) | {pin: 0 if rising else 1}
            start_key = tuple((name, before[name]) for name in cell.inputs)
            end_key = tuple((name, after[name]) for name in cell.inputs)
            finals = operating_nodes(pipe, cell, after, nodes, vdd, what)
            output_final = levels[end_key][arc.output]
            output_rises = cell.evaluate(arc.output, after) == 1

            # Reference run with the characteriser's time step, long past the stop
            first, last = (0, vdd) if rising else (vdd, 0)
            commands = ["delete all"] + [characterise._level_source(name, level, vdd) for name, level in state]
            commands.append(f"alter @vin_{pin.lower()}[pwl] = [ 0 {first:g} {lead:.6g} {first:g} "
                            f"{lead + ramp:.6g} {last:g} ]")
            for output in cell.outputs:
                commands.append(f"alter cload_{output.lower()} c = "
                                f"{load if output == arc.output else grid.loads[0]:.6g}")
            event = lead + ramp + 2 * grid.fo4 * (1 + load / (4 * grid.input_capacitance))
            step = event / characterise.RESOLUTION
            stop = lead + ramp + LONG_DELAYS * abs(delay) + event
            vectors = ["v(" + pin.lower() + ")", "v(" + arc.output.lower() + ")", "i(vvpwr)", "i(vvpb)"]
            vectors += [f"v(xdut.{node.lower()})" for node in nodes]
            pipe.run(commands + ["set wr_singlescale", "set wr_vecnames"])
            output = pipe.run([f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
                               "wrdata tail.txt " + " ".join(vectors), "destroy all"])
            spice.check_output(output, what, passed=characterise.MODEL_CHECKS)
            data = spice.read_table(folder / "tail.txt", vectors, "time")
            time, vin, vout, ipwr, ipb = data[:, 0], data[:, 1], data[:, 2], data[:, 3], data[:, 4]
            inner = data[:, 5:]

            # The characteriser's stop, found again on the reference run
            ramp_done = vin > last - characterise.RAMP_END * vdd if rising else vin < characterise.RAMP_END * vdd
            band = characterise.SETTLE_FRACTION * vdd
            settled = vout > output_final - band if output_rises else vout < output_final + band
            hits = np.flatnonzero(ramp_done & settled)
            if not hits.size:
                raise CharacteriseError(f"{what}: the reference run never settled")
            t_stop = time[hits[0]]
            t_in = time[np.flatnonzero(vin > vdd / 2 if rising else vin < vdd / 2)[0]]
            current = ipwr + ipb
            charge = np.concatenate([[0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])

            def energy_at(moment):
                supplied = -vdd * np.interp(moment, time, charge)
                leaked = leakage[start_key] * t_in + leakage[end_key] * (moment - t_in)
                return supplied - leaked - (load * vdd ** 2 if output_rises else 0)

            energies = {count: energy_at(t_stop + count * abs(delay)) for count in TAIL_DELAYS
                        if t_stop + count * abs(delay) <= time[-1]}
            at_stop = {node: np.interp(t_stop, time, inner[:, index]) - finals[node]
                       for index, node in enumerate(nodes)}
            late = {}
            for index, node in enumerate(nodes):
                outside = np.flatnonzero(np.abs(inner[:, index] - finals[node]) > band)
                late[node] = (time[outside[-1]] - t_stop) / abs(delay) if outside.size else float("-inf")
            # Coarse run to the end of the whole edge
            output = pipe.run([f"tran {step:.6g} {lead + ramp + WHOLE_DELAYS * abs(delay):.6g} 0 "
                               f"{WHOLE_STEP * abs(delay):.6g}", "wrdata whole.txt " + " ".join(vectors), "destroy all"])
            spice.check_output(output, what, passed=characterise.MODEL_CHECKS)
            coarse = spice.read_table(folder / "whole.txt", vectors, "time")
            c_time, c_current = coarse[:, 0], coarse[:, 3] + coarse[:, 4]
            c_charge = np.concatenate([[0], np.cumsum(np.diff(c_time) * (c_current[1:] + c_current[:-1]) / 2)])
            c_charge += np.interp(t_stop, time, charge) - np.interp(t_stop, c_time, c_charge)
            finals_all = np.array([output_final] + [finals[node] for node in nodes])
            off = np.abs(coarse[:, [2] + list(range(5, 5 + len(nodes)))] - finals_all).max(axis=1)
            outside = np.flatnonzero(off > band)
            whole_time = c_time[outside[-1] + 1] if outside.size and outside[-1] + 1 < len(c_time) else float("nan")

            def coarse_energy(moment):
                supplied = -vdd * np.interp(moment, c_time, c_charge)
                leaked = leakage[start_key] * t_in + leakage[end_key] * (moment - t_in)
                return supplied - leaked - (load * vdd ** 2 if output_rises else 0)

            leak_current = leakage[end_key] / vdd
            current_ends = {}
            for multiple in LEAKAGE_MULTIPLES:
                near = np.flatnonzero((c_time > t_stop) & (np.abs(-c_current - leak_current) <= multiple * leak_current))
                current_ends[multiple] = c_time[near[0]] if near.size else float("nan")
            whole = dict(time=(whole_time - t_stop) / abs(delay), energy=coarse_energy(whole_time),
                         at_stop=coarse_energy(t_stop), steps=len(c_time),
                         current={multiple: ((moment - t_stop) / abs(delay), coarse_energy(moment))
                                  for multiple, moment in current_ends.items()})
            rows.append(dict(whole=whole, state=catalogue.when(state) or "none", delay=delay, energy=energy,
                             stop=(t_stop - lead - ramp) / abs(delay), energies=energies,
                             at_stop=at_stop, late=late, finals=finals))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("cell")
    parser.add_argument("pin")
    parser.add_argument("edge", choices=("rise", "fall"), help="input edge")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--slew-index", type=int, default=1)
    parser.add_argument("--load-index", type=int, default=1)
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--work", default="build/energy_tail")
    arguments = parser.parse_args(argv)
    try:
        corner = operating.corner(arguments.corner)
        netlist = Path(arguments.netlists) / f"{arguments.cell}.spice"
        cell = catalogue.describe(arguments.cell, netlist)
        arcs = [arc for arc in cell.arcs() if arc.pin == arguments.pin]
        if len(arcs) != 1:
            raise CharacteriseError(f"{arguments.cell} has {len(arcs)} arcs from {arguments.pin}")
        work = Path(arguments.work) / corner.name
        grid = characterise.measure_grid(corner, work / "grid")
        rows = tail(cell, netlist, arcs[0], arguments.edge == "rise", corner, grid, arguments.slew_index,
                    arguments.load_index, work / f"{arguments.cell}_{arguments.pin}_{arguments.edge}")
    except (CharacteriseError, catalogue.CellError, operating.OperatingError, spice.SpiceError) as error:
        print(f"energy_tail: FAIL: {error}", file=sys.stderr)
        return 1
    print(f"{arguments.cell} {arguments.pin} to {arcs[0].output}, input {arguments.edge}, at {corner.name}, "
          f"slew {grid.slews[arguments.slew_index]:.4g} s, load {grid.loads[arguments.load_index]:.4g} F")
    for row in rows:
        print(f"side {row['state']}: delay {row['delay'] * 1e9:.4g} ns, characterised energy "
              f"{row['energy'] * 1e15:.4f} fJ, stop {row['stop']:.2f} delays after the ramp")
        print("  energy (fJ) at stop + " + ", ".join(
            f"{count}: {value * 1e15:.4f}" for count, value in row["energies"].items()))
        whole = row["whole"]
        print(f"  coarse run ({whole['steps']} points): energy at stop {whole['at_stop'] * 1e15:.4f} fJ; every node "
              f"within 1 % at stop + {whole['time']:.0f} delays, energy {whole['energy'] * 1e15:.4f} fJ")
        for multiple, (moment, value) in whole["current"].items():
            print(f"  edge current within {multiple:g} x final leakage at stop + {moment:.1f} delays, "
                  f"energy {value * 1e15:.4f} fJ")
        for node in sorted(row["at_stop"]):
            print(f"  {node}: final {row['finals'][node]:.4f} V, off by {row['at_stop'][node] * 1e3:+.2f} mV "
                  f"at stop, last outside 1 % at stop + {row['late'][node]:.2f} delays")
    return 0


if __name__ == "__main__":
    sys.exit(main())
