import argparse
import string
import sys
import tempfile
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from lullcarry import characterise, kit, operating, registerfloor, rst, spice
from lullcarry.floorrecord import (DIGEST, RECORD_MARKER, changed_inputs, definitions, model_files, models_digest,
                                   read_bytes, read_record, sha256, simulator, single_definitions, subcircuits)
from lullcarry.floorsearch import SearchError
from lullcarry.registerfloor import (PROCESSES, FloorError, first_crossing, headroom, lowest_supply,
                                     outside_band, worst_floor)

REPOSITORY = Path(__file__).resolve().parents[1]
BENCH = registerfloor.BENCH
COMMAND = "python3 -m lullcarry.groupfloor"
STUDY_TABLE = Path("doc") / "register_floors_group.inc"
JOBS = 2  # ngspice processes at a time, unless told

REGISTER = "sky130_fd_sc_hd__dfrtp_1"
INVERTER = "sky130_fd_sc_hd__inv_1"
GROUP_CARRY = "lull_sc__gcarry2inv_1"
CARRY = "lull_sc__majinv_1"
SUM = "lull_sc__suminv_1"
KIT_CELLS = (REGISTER, INVERTER)
OUR_CELLS = (GROUP_CARRY, CARRY, SUM)
SUPPLY_NETS = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}

# STIMULUS
WORD = 1  # added on every active edge
EDGES = 5  # active clock edges after reset
REGISTERS = (("q0", "d0"), ("q1", "d1"), ("qcarry", "dcarry"))  # Q and D of sum bit 0, bit 1, carry out
SIGNALS = ("v(clk)", *(f"v({output})" for output, _ in REGISTERS), *(f"v({data})" for _, data in REGISTERS))

# TIME SCALE
# The period and the step per period are those of the register-only bench, on
# the slowest clock-to-Q of the three registers, so the registers are judged
# on the same time scale and the sum logic has hundreds of delays to settle.
# That step is longer than a gate of the group at fs, and a glitch on D just
# after the clock edge then flips a register that holds in a finer run, so the
# deck adds time points on each active edge and in a short window after it.
STEPS_PER_PERIOD = 1000
TRANSIENT_STEPS = STEPS_PER_PERIOD * (EDGES + 1)
FINE_WINDOW = 0.01  # of the period, after each active edge
FINE_STEPS = 100  # time points in that window
RAMP_SPLIT = 10  # parts of each active edge


# EXPECTED SEQUENCE

def sequence(word=WORD, edges=EDGES):
    """Register values (bit 0, bit 1, carry out) after each active edge, from reset."""
    states = []
    total = 0
    for _ in range(edges):
        total += word
        states.append((total & 1, total >> 1 & 1, total >> 2 & 1))
        total &= 3
    return states


STATES = sequence()


def describe(state):
    bit0, bit1, carry = state
    return f"sum {bit1}{bit0}, carry {carry}"


# ACCUMULATOR

def operands(word=WORD):
    """Nets of B, G and P of both bits when B holds the word: G = Q & B and P = Q | B reduce to Q or a rail."""
    nets = {}
    for bit in (0, 1):
        high = bool(word >> bit & 1)
        nets[f"b{bit}"] = "vpwr" if high else "0"
        nets[f"g{bit}"] = f"q{bit}" if high else "0"
        nets[f"p{bit}"] = "vpwr" if high else f"q{bit}"
    return nets


def instances(word=WORD):
    """(instance, cell, signal port -> net) of one true group of the adder map and its registers."""
    net = operands(word)
    registers = [(f"xreg_{output}", REGISTER, {"CLK": "clk", "D": data, "RESET_B": "reset_b", "Q": output})
                 for output, data in REGISTERS]
    return registers + [
        ("xgroup", GROUP_CARRY, {"G1": net["g1"], "P1": net["p1"], "G0": net["g0"], "P0": net["p0"],
                                 "CIN": "0", "COUT_N": "carry_n"}),
        ("xcarry0", CARRY, {"A": "q0", "B": net["b0"], "CIN": "0", "COUT_N": "carry0_n"}),
        ("xcarry0_inv", INVERTER, {"A": "carry0_n", "Y": "carry0"}),
        ("xsum0", SUM, {"A": "q0", "B": net["b0"], "CIN": "0", "COUT_N": "carry0_n", "SUM_N": "sum0_n"}),
        ("xsum1", SUM, {"A": "q1", "B": net["b1"], "CIN": "carry0", "COUT_N": "carry_n", "SUM_N": "sum1_n"}),
        ("xsum0_inv", INVERTER, {"A": "sum0_n", "Y": "d0"}),
        ("xsum1_inv", INVERTER, {"A": "sum1_n", "Y": "d1"}),
        ("xcarry_inv", INVERTER, {"A": "carry_n", "Y": "dcarry"}),
    ]


# NETLISTS

def instance_lines(ports, word=WORD):
    lines = []
    for name, cell, signals in instances(word):
        nets = dict(signals, **SUPPLY_NETS)
        if sorted(ports[cell]) != sorted(nets):
            raise FloorError(f"{cell} has ports {' '.join(ports[cell])}, expected {' '.join(sorted(nets))}")
        lines.append(f"{name} {' '.join(nets[port] for port in ports[cell])} {cell}")
    return lines


def default_netlists():
    return [REPOSITORY / "build" / "extracted" / f"{cell}.spice" for cell in OUR_CELLS]


def fine_points(steps=FINE_STEPS, window=FINE_WINDOW):
    """PWL corners of the breakpoint source, in deck expressions of the period and the edge.

    ngspice crawls between two breakpoints that nearly meet, and prints their
    time points with the same time. No corner therefore lies on a corner of
    the clock: the edge is split into RAMP_SPLIT parts, and the window starts
    one step after the edge's end.
    """
    points = ["0 0"]
    level = 0
    for edge in range(1, EDGES + 1):
        moments = [f"{{period*{edge}+ramp*{index / RAMP_SPLIT:g}}}" for index in range(1, RAMP_SPLIT)]
        moments += [f"{{period*{edge}+ramp+period*{index * window / steps:.8g}}}"
                    for index in range(1, steps + 1)]
        for moment in moments:
            level = 1 - level
            points.append(f"{moment} {level}m")
    return " ".join(points)


def deck_ports(netlists):
    """Port order of the kit's cells and of ours, as the deck instantiates them."""
    library = Path(kit.model_root(FloorError)) / registerfloor.CELL_LIBRARY
    return definitions([library], KIT_CELLS) | definitions(netlists, OUR_CELLS, check=True)


def deck_text(process, temp, supply, netlists, fine_steps=FINE_STEPS, portable=False, ports=None):
    """The bench deck of one corner, with our cells from the netlists and the kit's from its hd library.

    A portable deck names $PDK_ROOT and $NETLISTS in place of this machine's
    paths, so that another checkout gives the same text. It is not run.
    """
    root = kit.model_root(FloorError)
    library = Path(root) / registerfloor.CELL_LIBRARY
    netlists = [Path(netlist).resolve() for netlist in netlists]
    ports = deck_ports(netlists) if ports is None else ports
    if portable:
        paths = {"PDK_ROOT": "$PDK_ROOT", "KIT_LIBRARY": f"$PDK_ROOT/{registerfloor.CELL_LIBRARY.as_posix()}",
                 "NETLISTS": ".include $NETLISTS"}
    else:
        paths = {"PDK_ROOT": root, "KIT_LIBRARY": library,
                 "NETLISTS": "\n".join(f".include {netlist}" for netlist in netlists)}
    return string.Template((BENCH / "group.spice").read_text()).substitute(
        paths, MODELS=registerfloor.model_text(process, portable), COMMAND=COMMAND, WORD=f"{WORD:02b}", PROCESS=process, TEMP=f"{temp:g}",
        OPTIONS=characterise.SPICE_OPTIONS, SUPPLY=f"{supply:.6f}",
        PERIOD=f"{registerfloor.CALIBRATION_START:.6e}",
        RAMP=f"{registerfloor.CALIBRATION_START * registerfloor.CALIBRATION_RAMP:.6e}",
        FINE_POINTS=fine_points(fine_steps) if fine_steps else "0 0",
        INSTANCES="\n".join(instance_lines(ports)))


def write_deck(path, process, temp, supply, netlists, fine_steps=FINE_STEPS):
    Path(path).write_text(deck_text(process, temp, supply, netlists, fine_steps))


# STUDY RECORD

def settings_record(period_factor, ramp_factor, steps, fine_steps):
    values = {
        "period_factor": period_factor, "ramp_factor": ramp_factor, "steps": steps, "fine_steps": fine_steps,
        "fine_window": FINE_WINDOW, "ramp_split": RAMP_SPLIT,
        "calibration_start": registerfloor.CALIBRATION_START,
        "calibration_growth": registerfloor.CALIBRATION_GROWTH,
        "calibration_tries": registerfloor.CALIBRATION_TRIES,
        "calibration_ramp": registerfloor.CALIBRATION_RAMP,
        "rail_band": registerfloor.RAIL_BAND,
        "bracket_low": registerfloor.BRACKET_LOW,
        "bisection_steps": registerfloor.BISECTION_STEPS,
        "coarse_step": registerfloor.COARSE_STEP,
    }
    return {f"setting {name}": f"{float(value):.12g}" for name, value in values.items()}


def study_record(netlists, supply, temp, period_factor=registerfloor.PERIOD_FACTOR,
                 ramp_factor=registerfloor.RAMP_FACTOR, steps=TRANSIENT_STEPS, fine_steps=FINE_STEPS):
    """What a run of the bench reads, by name: digests of its inputs, the simulator and the settings."""
    root = kit.model_root(FloorError)
    cells = single_definitions(netlists, OUR_CELLS)
    record = {f"cell {cell}": sha256(cells[cell][3].encode()) for cell in OUR_CELLS}
    for process in PROCESSES:
        record[f"models {process}"] = models_digest(root, process)
    record["kit library"] = sha256(read_bytes(Path(root) / registerfloor.CELL_LIBRARY, "the kit's cell library"))
    ports = deck_ports(netlists)
    decks = "".join(deck_text(process, temp, supply, netlists, fine_steps, True, ports) for process in PROCESSES)
    record["deck"] = sha256(decks.encode())
    record["simulator"] = simulator()
    return record | settings_record(period_factor, ramp_factor, steps, fine_steps)


def record_lines(record):
    return [f"{RECORD_MARKER} of the run, which {COMMAND} --bound checks; digests are sha256",
            *[f"   {name} = {value}" for name, value in record.items()]]


def check_record(path, record):
    changed = changed_inputs(read_record(path), record, path)
    if changed:
        raise FloorError(f"the study in {path} was run on other inputs: {'; '.join(changed)}. "
                         f"Run the study again: {COMMAND} --table {STUDY_TABLE.as_posix()}")


# WAVEFORM JUDGE

@dataclass
class Point:
    supply: float
    passed: bool
    reason: str = ""
    delays: dict = field(default_factory=dict)  # (Q net, edge) -> clock to Q, s
    paths: dict = field(default_factory=dict)  # (D net, edge) -> clock to the last crossing of D, s
    races: dict = field(default_factory=dict)  # (D net, edge) -> clock to the first crossing of D, s

    @property
    def delay(self):
        return max(self.delays.values()) if self.delays else None

    @property
    def path(self):
        return max(self.paths.values()) if self.paths else None

    @property
    def race(self):
        return min(self.races.values()) if self.races else None


def stop_time(period):
    return (EDGES + 1) * period


def crossings(time_axis, wave, level, start, stop):
    """Times in [start, stop] at which the wave passes the level in either sense."""
    inside = np.nonzero((time_axis >= start) & (time_axis <= stop))[0]
    if inside.size < 2:
        return []
    below = wave[inside] < level
    found = []
    for index in inside[np.nonzero(below[:-1] != below[1:])[0]]:
        low, high = wave[index], wave[index + 1]
        found.append(float(time_axis[index] + (level - low) / (high - low)
                           * (time_axis[index + 1] - time_axis[index])))
    return found


def judge(waveform, supply, period, ramp):
    """Whether the registers step through STATES and hold each state.

    Every Q must stay within the rail band of VGND up to the first active edge.
    After each active edge every Q must be within the band of its expected
    value from the falling clock edge up to the next active edge (the end of
    the run after the last). Between an active edge and the next, the first
    crossing of half the supply by any D is its race against the registers'
    hold, and the last is its settled next state.
    """
    time_axis = waveform["time"]
    clock = waveform["v(clk)"]
    stop = stop_time(period)
    if abs(time_axis[-1] - stop) > 1e-6 * stop:
        raise FloorError(f"transient ends at {time_axis[-1]:.6g} s, not {stop:.6g} s")
    high = float(np.max(clock))
    if abs(high - supply) > 1e-3:
        raise FloorError(f"clock reaches {high:.4f} V, not the supply {supply:.4f} V "
                         "(the supply was not set)")
    half = supply / 2

    for output, _ in REGISTERS:
        wave = waveform[f"v({output})"]
        wrong = outside_band(time_axis, wave, 0.0, period, 0, supply)
        if wrong is not None:
            return Point(supply, False, f"{output} {wave[wrong]:.4f} V at {time_axis[wrong]:.4g} s, "
                                        "expected low from reset")

    # CAPTURE AND HOLD
    clock_edges = []
    delays = {}
    previous = (0,) * len(REGISTERS)
    for edge, state in enumerate(STATES, start=1):
        start = edge * period
        clock_edge = first_crossing(time_axis, clock, half, start - ramp, True)
        if clock_edge is None or abs(clock_edge - (start + ramp / 2)) > ramp:
            raise FloorError(f"clock edge {edge} is not at {start + ramp / 2:.4g} s")
        clock_edges.append(clock_edge)
        hold_from = start + period / 2
        hold_to = min(start + period, stop)
        for (output, _), value, old in zip(REGISTERS, state, previous):
            wave = waveform[f"v({output})"]
            wrong = outside_band(time_axis, wave, hold_from, hold_to, value, supply)
            if wrong is not None:
                level = "high" if value else "low"
                return Point(supply, False,
                             f"{output} {wave[wrong]:.4f} V at {time_axis[wrong]:.4g} s, expected {level} "
                             f"after edge {edge} ({describe(state)})", delays)
            if value != old:
                moment = first_crossing(time_axis, wave, half, start, bool(value))
                if moment is None or moment > hold_from:
                    return Point(supply, False, f"{output} did not cross half the supply between edge "
                                                f"{edge} and the falling clock edge", delays)
                delays[(output, edge)] = moment - clock_edge
        previous = state

    # NEXT STATE AT D
    # Only what a later edge captures is timed, which leaves out the last edge.
    paths = {}
    races = {}
    for edge in range(1, len(STATES)):
        start = clock_edges[edge - 1]
        for (_, data), now, following in zip(REGISTERS, STATES[edge - 1], STATES[edge]):
            moments = crossings(time_axis, waveform[f"v({data})"], half, start, (edge + 1) * period)
            if now != following and not moments:
                return Point(supply, False, f"{data} did not cross half the supply between edge {edge} "
                                            f"and edge {edge + 1}", delays)
            if moments:
                races[(data, edge)] = moments[0] - start
                paths[(data, edge)] = moments[-1] - start
    return Point(supply, True, "", delays, paths, races)


# NGSPICE

class Spice(registerfloor.Spice):
    """One ngspice process in pipe mode for every point of a corner."""

    def point(self, supply, period, ramp):
        self.count += 1
        name = f"point-{self.count:02d}.data"
        step = stop_time(period) / self.steps
        # The supply goes in full, because the bound is the locked supply divided
        # by 1.15, and a rounded bound can lie above it.
        output = self.send([
            f"alterparam supply = {supply!r}",
            f"alterparam period = {period:.6e}",
            f"alterparam ramp = {ramp:.6e}",
            "reset",
            f"tran {step:.6e} {stop_time(period):.6e} 0 {step:.6e}",
            f"wrdata {name} {' '.join(SIGNALS)}",
        ])
        registerfloor.check_spice_output(output, f"at {supply:.4f} V")
        return judge(registerfloor.read_waveform(self.run_dir / name, step, SIGNALS), supply, period, ramp)


# CORNER RUN

@dataclass
class BoundCorner:
    process: str
    temp: float
    period: float
    top: Point  # at the locked supply
    bound: Point  # at the bound
    seconds: float


def bound_points(evaluate, supply, bound_supply, period_factor=registerfloor.PERIOD_FACTOR,
                 ramp_factor=registerfloor.RAMP_FACTOR):
    """Bench period, then one point at the locked supply and one at the bound, both at that period.

    A period calibrated at the bound would be longer and could pass where the
    study fails, because this floor is set by timing.
    """
    return registerfloor.bound_points(evaluate, supply, bound_supply, period_factor, ramp_factor,
                                      "the accumulator")


class Runner:
    """The deck of one corner in its run folder, and one ngspice process for it."""

    def __init__(self, process, temp, supply, run_dir, netlists, steps, fine_steps):
        self.started = time.monotonic()
        run_dir = Path(run_dir)
        run_dir.mkdir(parents=True, exist_ok=True)
        deck = run_dir / "group.spice"
        write_deck(deck, process, temp, supply, netlists, fine_steps)
        self.spice = Spice(deck, run_dir, steps)

    def __enter__(self):
        return self.spice

    def __exit__(self, kind, value, traceback):
        self.spice.close(check=kind is None)
        self.seconds = time.monotonic() - self.started
        return False


def run_corner(process, temp, supply, run_dir, netlists, period_factor=registerfloor.PERIOD_FACTOR,
               ramp_factor=registerfloor.RAMP_FACTOR, steps=TRANSIENT_STEPS, fine_steps=FINE_STEPS):
    runner = Runner(process, temp, supply, run_dir, netlists, steps, fine_steps)
    with runner as bench:
        found = registerfloor.search(bench.point, supply, period_factor, ramp_factor, "the accumulator")
    period, top, floor, below, coarse, coarse_fail, coarse_pass = found
    return registerfloor.Corner(process, temp, period, top, floor, below, coarse, coarse_fail,
                                coarse_pass, runner.seconds)


def run_bound_corner(process, temp, supply, bound_supply, run_dir, netlists,
                     period_factor=registerfloor.PERIOD_FACTOR, ramp_factor=registerfloor.RAMP_FACTOR,
                     steps=TRANSIENT_STEPS, fine_steps=FINE_STEPS):
    runner = Runner(process, temp, supply, run_dir, netlists, steps, fine_steps)
    with runner as bench:
        period, top, bottom = bound_points(bench.point, supply, bound_supply, period_factor, ramp_factor)
    return BoundCorner(process, temp, period, top, bottom, runner.seconds)


def run_processes(function, arguments, workdir, jobs):
    """function(process, *arguments, run folder, ...) at each process, on at most `jobs` ngspice at a time."""
    if jobs < 1:
        raise FloorError("jobs must be at least 1")
    kit.model_root(FloorError)
    tasks = {process: (function, (process, *arguments(Path(workdir) / process))) for process in PROCESSES}
    results, failures = spice.run_tasks(tasks, jobs, SearchError)
    if failures:
        raise FloorError("; ".join(f"{process}: {message}" for process, message in failures))
    return [results[process] for process in PROCESSES]


def run_corners(supply, temp, workdir, netlists, jobs=JOBS, period_factor=registerfloor.PERIOD_FACTOR,
                ramp_factor=registerfloor.RAMP_FACTOR, steps=TRANSIENT_STEPS, fine_steps=FINE_STEPS):
    return run_processes(run_corner, lambda folder: (temp, supply, folder, netlists, period_factor,
                                                     ramp_factor, steps, fine_steps), workdir, jobs)


def run_bound_corners(supply, bound_supply, temp, workdir, netlists, jobs=JOBS,
                      period_factor=registerfloor.PERIOD_FACTOR, ramp_factor=registerfloor.RAMP_FACTOR,
                      steps=TRANSIENT_STEPS, fine_steps=FINE_STEPS):
    return run_processes(run_bound_corner, lambda folder: (temp, supply, bound_supply, folder, netlists,
                                                           period_factor, ramp_factor, steps, fine_steps),
                         workdir, jobs)


# REPORT

def figures(corners, supply):
    """Reported figures as (name, value, format) in print order."""
    lines = [("supply", supply, "g")]
    for corner in corners:
        name = corner.process
        lines += [
            (f"floor_{name}", corner.floor.supply, ".4f"),
            (f"floor_below_{name}", corner.below, ".4f"),
            (f"coarse_fail_{name}", corner.coarse_fail, ".3f"),
            (f"coarse_pass_{name}", corner.coarse_pass, ".3f"),
            (f"period_{name}_us", corner.period * 1e6, ".1f"),
            (f"tcq_supply_{name}_us", corner.top.delay * 1e6, ".2f"),
            (f"path_supply_{name}_us", corner.top.path * 1e6, ".2f"),
            (f"race_supply_{name}_us", corner.top.race * 1e6, ".2f"),
            (f"tcq_floor_{name}_us", corner.floor.delay * 1e6, ".2f"),
            (f"path_floor_{name}_us", corner.floor.path * 1e6, ".2f"),
        ]
    worst, floor = worst_floor({corner.process: corner.floor.supply for corner in corners})
    lines += [
        ("floor_worst", floor, ".4f"),
        ("headroom_pct", headroom(supply, floor), ".2f"),
        ("supply_group_bound", lowest_supply(floor), "g"),
    ]
    return lines, worst


def bound_figures(corners, supply, bound_supply):
    """Figures of the bound run as (name, value, format) in print order; a verdict is 1 for a pass."""
    def timing(corner):
        return [(f"path_supply_{corner.process}_us", corner.top.path * 1e6, ".2f"),
                (f"race_supply_{corner.process}_us", corner.top.race * 1e6, ".2f")]

    return registerfloor.bound_figures(corners, supply, bound_supply, timing)


def print_bound(corners, lines, started):
    for corner in corners:
        top, bottom = corner.top, corner.bound
        if bottom.passed:
            verdict = (f"passes (clock-to-Q {bottom.delay * 1e6:.2f} us, "
                       f"D settled {bottom.path * 1e6:.2f} us)")
        else:
            verdict = f"fails: {bottom.reason}"
        print(f"{corner.process}: period {corner.period * 1e6:.1f} us; at {top.supply:.4f} V passes "
              f"(clock-to-Q {top.delay * 1e6:.2f} us, D settled {top.path * 1e6:.2f} us); "
              f"at the bound {bottom.supply:.6f} V {verdict}; {corner.seconds:.1f} s")
    print(f"elapsed: {time.monotonic() - started:.1f} s, ngspice "
          f"{sum(corner.seconds for corner in corners):.1f} s")
    for name, value, form in lines:
        print(f"{name} = {value:{form}}")


def table(corners, supply, command, record):
    """The floor table for the supply note, in reStructuredText, with the study record."""
    headers = ["process", "T (C)", "period (us)", "clock-to-Q at supply (us)", "first D change at supply (us)",
               "D settled at supply (us)", "floor (V)", "last failure (V)", "coarse sweep (V)",
               "clock-to-Q at floor (us)", "D settled at floor (us)", "headroom (%)"]
    rows = [[corner.process, f"{corner.temp:g}", f"{corner.period * 1e6:.0f}",
             f"{corner.top.delay * 1e6:.1f}", f"{corner.top.race * 1e6:.1f}", f"{corner.top.path * 1e6:.1f}",
             f"{corner.floor.supply:.4f}", f"{corner.below:.4f}",
             f"fails {corner.coarse_fail:.2f}, passes {corner.coarse_pass:.2f}",
             f"{corner.floor.delay * 1e6:.0f}", f"{corner.floor.path * 1e6:.0f}",
             f"{headroom(supply, corner.floor.supply):.1f}"]
            for corner in corners]
    out = [f".. generated by {command}", "", *record_lines(record), "",
           *rst.simple_table(headers, rows, f"Floor of the two-bit accumulator at {supply:g} V, "
                                            f"made by ``{command}``")]
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog=COMMAND,
        description=f"Lowest supply at which three {REGISTER} and one carry group of lull_sc cells "
                    f"accumulate {WORD:02b} correctly at {', '.join(PROCESSES)} and the slow corner's "
                    "temperature. With --bound, one run at the locked supply and one at the bound "
                    f"(the locked supply divided by {1 + registerfloor.HEADROOM:g}) at each process instead, "
                    "on the inputs that the study recorded.")
    parser.add_argument("--netlist", action="append",
                        help=f"SPICE netlist holding {', '.join(OUR_CELLS)}; may be given more than once "
                             "(default: their extracted netlists in build/extracted)")
    parser.add_argument("--workdir", default=str(REPOSITORY / "build" / "register_floor_group"),
                        help="parent folder of the run folder")
    parser.add_argument("--limits", default=str(operating.LIMITS), help="the locked limits file")
    parser.add_argument("--jobs", type=int, default=JOBS, help="ngspice processes at a time")
    parser.add_argument("--period-factor", type=float, default=registerfloor.PERIOD_FACTOR,
                        help="clock period over the slowest clock-to-Q at the locked supply")
    parser.add_argument("--ramp-factor", type=float, default=registerfloor.RAMP_FACTOR,
                        help="clock and reset edges over that clock-to-Q")
    parser.add_argument("--steps", type=int, default=TRANSIENT_STEPS,
                        help="uniform time steps of every transient run")
    parser.add_argument("--fine-steps", type=int, default=FINE_STEPS,
                        help=f"added time points after each active edge, over {FINE_WINDOW:g} of the period "
                             f"(0 for none; each edge is also split in {RAMP_SPLIT})")
    parser.add_argument("--table", help="write the floor table for the supply note, with the study record, "
                                        "to this file")
    parser.add_argument("--bound", action="store_true",
                        help="judge at the locked supply and at the bound only, after checking the study record")
    parser.add_argument("--study", default=str(REPOSITORY / STUDY_TABLE),
                        help="floor table whose study record the bound run checks")
    arguments = parser.parse_args(argv)
    command = " ".join([COMMAND, *(sys.argv[1:] if argv is None else argv)])
    settings = (arguments.period_factor, arguments.ramp_factor, arguments.steps, arguments.fine_steps)

    started = time.monotonic()
    try:
        if not arguments.period_factor > 0 or not arguments.steps > 0 or arguments.fine_steps < 0:
            raise FloorError("the period factor and the step count must be positive, "
                             "and the fine steps not negative")
        if arguments.bound and arguments.table:
            raise FloorError("--table writes the study's floors, which the bound run does not find")
        netlists = [Path(path) for path in arguments.netlist] if arguments.netlist else default_netlists()
        definitions(netlists, OUR_CELLS, check=True)
        supply, temp = registerfloor.operating_point(arguments.limits)
        record = study_record(netlists, supply, temp, *settings) if arguments.bound or arguments.table else None
        if arguments.bound:
            check_record(arguments.study, record)
        workdir = Path(arguments.workdir)
        workdir.mkdir(parents=True, exist_ok=True)
        run_dir = Path(tempfile.mkdtemp(prefix="run-", dir=workdir))
        if arguments.bound:
            bound_supply = registerfloor.bound(supply)
            corners = run_bound_corners(supply, bound_supply, temp, run_dir, netlists, arguments.jobs, *settings)
            lines = bound_figures(corners, supply, bound_supply)
        else:
            corners = run_corners(supply, temp, run_dir, netlists, arguments.jobs, *settings)
            lines, worst = figures(corners, supply)
    except SearchError as error:
        print(f"register floor with carry group: FAIL: {error}", file=sys.stderr)
        return 1

    print(f"run folder: {run_dir}")
    sequence_text = f"accumulator adding {WORD:02b}: {', '.join(describe(state) for state in STATES)}, {temp:g} C"
    if arguments.bound:
        print(f"{sequence_text}, at the locked supply {supply:g} V and at the bound {supply:g} / "
              f"{1 + registerfloor.HEADROOM:g} = {bound_supply:.6f} V")
        print(f"study record of {arguments.study} matches these inputs")
        print_bound(corners, lines, started)
        return 0

    print(f"{sequence_text}, bisection {registerfloor.BRACKET_LOW:g}..{supply:g} V in "
          f"{registerfloor.BISECTION_STEPS} steps, coarse sweep in {registerfloor.COARSE_STEP * 1000:g} mV steps")
    registerfloor.print_floors(corners, worst, lines, started)

    if arguments.table:
        Path(arguments.table).write_text(table(corners, supply, command, record))
    return 0


if __name__ == "__main__":
    sys.exit(main())
