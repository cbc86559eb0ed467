import argparse
import math
import os
import re
import string
import sys
import tempfile
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from lullcarry import characterise, floorsearch, kit, operating, rst, spice
from lullcarry import floorrecord
from lullcarry.floorrecord import FloorError
from lullcarry.floorsearch import SearchError
from lullcarry.spice import SpiceError

REPOSITORY = Path(__file__).resolve().parents[1]
BENCH = REPOSITORY / "benches" / "register_floor"
COMMAND = "python3 -m lullcarry.registerfloor"
STUDY_TABLE = Path("doc") / "register_floors.inc"

CELL = "sky130_fd_sc_hd__dfrtp_1"
CELL_LIBRARY = Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
NETS = {"CLK": "clk", "D": "d", "RESET_B": "reset_b", "Q": "q",
        "VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
PROCESSES = ("ss", "sf", "fs")
MAX_WORKERS = 2

# STIMULUS
CAPTURED = (1, 0, 1)  # D at the active edges
D_LEAD = 0.25  # D moves this fraction of a period before its edge
RAIL_BAND = 0.1  # of the supply, about each rail

# TIME SCALE
# Period and input edges are multiples of the register's own clock-to-Q at the
# locked supply. At the floors clock-to-Q is 70 to 180 times longer, and every
# floor moves with the period, so the bound run takes its period in the same
# way as the search. Steps near the register's own delay can flip the verdict
# either way, so the delay is measured at the shortest calibration period that
# works, growing from a start far below it, and every run has the same count
# of steps.
CALIBRATION_START = 10e-6  # s
CALIBRATION_GROWTH = 4
CALIBRATION_TRIES = 8
CALIBRATION_RAMP = 0.001  # of the calibration period
PERIOD_FACTOR = 400
RAMP_FACTOR = 0.5  # input edges over the clock-to-Q at the locked supply
TRANSIENT_STEPS = 4000  # per run; the time step is the run over this count

# SEARCH
BRACKET_LOW = 0.30  # V, must fail
BISECTION_STEPS = 7
COARSE_STEP = 0.05  # V

# SUPPLY RULE
# The floor must be at most the supply divided by 1 + HEADROOM, which is the
# same as supply / floor - 1 at least HEADROOM.
HEADROOM = 0.15
SUPPLY_STEP = 0.05  # V

SIGNALS = ("v(clk)", "v(d)", "v(reset_b)", "v(q)")


@dataclass
class Point:
    supply: float
    passed: bool
    reason: str = ""
    delays: list = field(default_factory=list)  # clock-to-Q of each active edge, s

    @property
    def delay(self):
        return max(self.delays) if self.delays else None


@dataclass
class Corner:
    process: str
    temp: float
    period: float
    top: Point
    floor: Point
    below: float  # highest failing supply of the bisection
    coarse: dict  # supply -> passed
    coarse_fail: float
    coarse_pass: float
    seconds: float


# WORST FLOOR AND SUPPLY RULE

def worst_floor(floors):
    """The corner with the highest floor, first in PROCESSES order on a tie."""
    if not floors:
        raise FloorError("no floors to pick the worst from")
    order = {process: index for index, process in enumerate(PROCESSES)}
    return max(sorted(floors.items(), key=lambda item: order.get(item[0], len(order))),
               key=lambda item: item[1])


def headroom(supply, floor):
    """supply / floor - 1, in percent; at least 15 when the floor is at most the supply divided by 1.15."""
    if not floor > 0:
        raise FloorError(f"floor {floor} V is not positive")
    return (supply / floor - 1) * 100


def bound(supply, limit=HEADROOM):
    """Highest floor that the supply allows: the supply divided by 1 + limit, not rounded."""
    if not supply > 0:
        raise FloorError(f"supply {supply} V is not positive")
    return supply / (1 + limit)


def meets_register_bound(supply, floor, limit=HEADROOM):
    return headroom(supply, floor) >= limit * 100


def lowest_supply(floor, limit=HEADROOM, step=SUPPLY_STEP):
    """The lowest whole supply step whose bound, the step divided by 1 + limit, is at or above the floor."""
    count = math.ceil((1 + limit) * floor / step - 1e-9)
    supply = round(count * step, 9)
    while not meets_register_bound(supply, floor, limit):
        supply = round(supply + step, 9)
    return supply


# WAVEFORM JUDGE

def read_waveform(path, step, signals=SIGNALS):
    """Time and one column per signal from a wrdata file written with wr_singlescale and wr_vecnames.

    No interval of the time axis may be longer than the run's time step.
    """
    path = Path(path)
    try:
        data = spice.read_table(path, signals, "time")
    except SpiceError as error:
        raise FloorError(f"waveform {error}") from None
    if len(data) < 2:
        raise FloorError(f"waveform {path.name} has {len(data)} rows")
    intervals = np.diff(data[:, 0])
    if np.any(intervals <= 0):
        raise FloorError(f"waveform {path.name} has a time axis that does not rise")
    if intervals.max() > step * 1.001:
        raise FloorError(f"waveform {path.name} has a time step of {intervals.max():.4g} s, "
                         f"longer than the limit {step:.4g} s")
    return {name: data[:, index] for index, name in enumerate(["time", *signals])}


def stop_time(period):
    return (len(CAPTURED) + 1) * period


def first_crossing(time_axis, wave, level, after, rising):
    """First time after `after` at which the wave passes the level in the given sense, or None."""
    start = max(int(np.searchsorted(time_axis, after, side="right")) - 1, 0)
    for index in range(start, len(wave) - 1):
        low, high = wave[index], wave[index + 1]
        passes = low < level <= high if rising else low > level >= high
        if passes:
            moment = time_axis[index] + (level - low) / (high - low) * (time_axis[index + 1] - time_axis[index])
            if moment > after:
                return float(moment)
    return None


def outside_band(time_axis, wave, start, stop, expected, supply):
    """First sample in [start, stop] more than RAIL_BAND of the supply from the expected rail."""
    inside = (time_axis >= start) & (time_axis <= stop)
    if not np.any(inside):
        raise FloorError(f"no waveform samples between {start:.4g} s and {stop:.4g} s")
    if expected:
        wrong = inside & (wave < (1 - RAIL_BAND) * supply)
    else:
        wrong = inside & (wave > RAIL_BAND * supply)
    hits = np.nonzero(wrong)[0]
    return int(hits[0]) if hits.size else None


def judge(waveform, supply, period, ramp):
    """Whether the register captured and held every value of CAPTURED.

    Q must stay within RAIL_BAND of the supply at its reset value up to the
    first active edge, and after each active edge it must be within the band
    of the captured value from the falling clock edge up to the next active
    edge (the end of the run after the last).
    """
    time_axis = waveform["time"]
    clock = waveform["v(clk)"]
    output = waveform["v(q)"]
    stop = stop_time(period)
    if abs(time_axis[-1] - stop) > 1e-6 * stop:
        raise FloorError(f"transient ends at {time_axis[-1]:.6g} s, not {stop:.6g} s")
    high = float(np.max(clock))
    if abs(high - supply) > 1e-3:
        raise FloorError(f"clock reaches {high:.4f} V, not the supply {supply:.4f} V "
                         "(the supply was not set)")
    half = supply / 2

    wrong = outside_band(time_axis, output, 0.0, period, 0, supply)
    if wrong is not None:
        return Point(supply, False, f"Q {output[wrong]:.4f} V at {time_axis[wrong]:.4g} s, "
                                    "expected low from reset")

    delays = []
    previous = 0
    for edge, value in enumerate(CAPTURED, start=1):
        start = edge * period
        clock_edge = first_crossing(time_axis, clock, half, start - ramp, True)
        if clock_edge is None or abs(clock_edge - (start + ramp / 2)) > ramp:
            raise FloorError(f"clock edge {edge} is not at {start + ramp / 2:.4g} s")
        hold_from = start + period / 2
        hold_to = min(start + period, stop)
        wrong = outside_band(time_axis, output, hold_from, hold_to, value, supply)
        if wrong is not None:
            level = "high" if value else "low"
            return Point(supply, False,
                         f"Q {output[wrong]:.4f} V at {time_axis[wrong]:.4g} s, expected {level} "
                         f"after edge {edge}", delays)
        if value != previous:
            moment = first_crossing(time_axis, output, half, start, bool(value))
            if moment is None or moment > hold_from:
                return Point(supply, False, f"Q did not cross half the supply between edge {edge} "
                                            "and the falling clock edge", delays)
            delays.append(moment - clock_edge)
        previous = value
    return Point(supply, True, "", delays)


# DECK

def cell_ports(library):
    """Port order of CELL in the kit's SPICE library."""
    try:
        text = Path(library).read_text(errors="replace")
    except OSError as error:
        raise FloorError(f"cannot read the cell library: {error}") from None
    found = re.findall(rf"^\.subckt\s+{re.escape(CELL)}\s+([^\n]*)$", text,
                       re.IGNORECASE | re.MULTILINE)
    if len(found) != 1:
        raise FloorError(f"{library}: {len(found)} definitions of {CELL}")
    ports = found[0].split()
    if sorted(ports) != sorted(NETS):
        raise FloorError(f"{library}: {CELL} has ports {' '.join(ports)}, "
                         f"expected {' '.join(sorted(NETS))}")
    return ports


def d_points():
    """PWL points of D, in deck expressions of supply, period and ramp."""
    points = ["0 0"]
    previous = 0
    for edge, value in enumerate(CAPTURED, start=1):
        if value == previous:
            continue
        moment = f"{edge - D_LEAD:g}*period"
        levels = ("0", "{supply}") if value else ("{supply}", "0")
        points.append(f"{{{moment}}} {levels[0]} {{{moment}+ramp}} {levels[1]}")
        previous = value
    return " ".join(points)


def register_source(netlist=None):
    root = kit.model_root(FloorError)
    return Path(netlist).resolve() if netlist else Path(root) / CELL_LIBRARY


def model_text(process, portable=False):
    """The lines of the kit's model section for a process, under $PDK_ROOT in a portable deck."""
    root = Path(os.path.normpath(kit.model_root(FloorError)))
    text = "\n".join(kit.model_lines(process, FloorError))
    return text.replace(f"{root}/", "$PDK_ROOT/") if portable else text


def deck_text(process, temp, supply, netlist=None, portable=False):
    """The bench deck of one corner, with the register from netlist or else from the kit's library.

    A portable deck names $PDK_ROOT and $NETLIST in place of this machine's
    paths, so that another checkout, or sign-off's copy of the register, gives
    the same text. It is not run.
    """
    root = kit.model_root(FloorError)
    library = register_source(netlist)
    ports = cell_ports(library)
    paths = {"PDK_ROOT": "$PDK_ROOT", "CELL_LIBRARY": "$NETLIST"} if portable else \
        {"PDK_ROOT": root, "CELL_LIBRARY": library}
    return string.Template((BENCH / "register.spice").read_text()).substitute(
        paths, MODELS=model_text(process, portable), COMMAND=COMMAND, CELL=CELL, PROCESS=process, TEMP=f"{temp:g}",
        OPTIONS=characterise.SPICE_OPTIONS, SUPPLY=f"{supply:.6f}",
        PERIOD=f"{CALIBRATION_START:.6e}", RAMP=f"{CALIBRATION_START * CALIBRATION_RAMP:.6e}",
        D_POINTS=d_points(), PORTS=" ".join(NETS[port] for port in ports))


def write_deck(path, process, temp, supply, netlist=None):
    Path(path).write_text(deck_text(process, temp, supply, netlist))


# STUDY RECORD
# The floor table carries digests of what the search read, and the bound run
# compares them with what it reads itself, so that a stale table fails CI.

def settings_record(period_factor=PERIOD_FACTOR, ramp_factor=RAMP_FACTOR, steps=TRANSIENT_STEPS):
    values = {
        "period_factor": period_factor, "ramp_factor": ramp_factor, "steps": steps,
        "calibration_start": CALIBRATION_START, "calibration_growth": CALIBRATION_GROWTH,
        "calibration_tries": CALIBRATION_TRIES, "calibration_ramp": CALIBRATION_RAMP,
        "rail_band": RAIL_BAND, "bracket_low": BRACKET_LOW, "bisection_steps": BISECTION_STEPS,
        "coarse_step": COARSE_STEP,
    }
    return {f"setting {name}": f"{float(value):.12g}" for name, value in values.items()}


def register_text(netlist=None):
    """The register's text from .subckt to .ends, with trailing blanks and the cell's name after .ends dropped.

    Sign-off copies the kit's netlist of the cell with its name on the .ends
    line, which ngspice ignores, so that word is not part of the record.
    """
    text = floorrecord.single_definitions([register_source(netlist)], (CELL,))[CELL][3]
    lines = text.splitlines()
    if [word.lower() for word in lines[-1].split()] in ([".ends"], [".ends", CELL.lower()]):
        lines[-1] = ".ends"
    return "".join(f"{line}\n" for line in lines)


def study_record(supply, temp, netlist=None, period_factor=PERIOD_FACTOR, ramp_factor=RAMP_FACTOR,
                 steps=TRANSIENT_STEPS):
    """What a run of the bench reads, by name: digests of the register, models and decks, the simulator and the settings."""
    root = kit.model_root(FloorError)
    record = {f"cell {CELL}": floorrecord.sha256(register_text(netlist).encode())}
    for process in PROCESSES:
        record[f"models {process}"] = floorrecord.models_digest(root, process)
    decks = "".join(deck_text(process, temp, supply, netlist, portable=True) for process in PROCESSES)
    record["deck"] = floorrecord.sha256(decks.encode())
    record["simulator"] = floorrecord.simulator()
    return record | settings_record(period_factor, ramp_factor, steps)


def record_lines(record):
    return [f"{floorrecord.RECORD_MARKER} of the run, which {COMMAND} --bound checks; digests are sha256",
            *[f"   {name} = {value}" for name, value in record.items()]]


def check_record(path, record):
    changed = floorrecord.changed_inputs(floorrecord.read_record(path), record, path)
    if changed:
        raise FloorError(f"the study in {path} was run on other inputs: {'; '.join(changed)}. "
                         f"Run the study again: {COMMAND} --table {STUDY_TABLE.as_posix()}")


# NGSPICE

def check_spice_output(text, what):
    # The ss section of the kit's models trips a BSIM4 parameter check on load.
    try:
        spice.check_output(text, what, passed=(spice.ETA0_NEGATIVE,))
    except SpiceError as error:
        raise FloorError(str(error)) from None


class Spice:
    """One ngspice process in pipe mode for every point of a corner."""

    def __init__(self, deck, run_dir, steps=TRANSIENT_STEPS):
        self.run_dir = Path(run_dir)
        self.steps = steps
        self.count = 0
        try:
            self.pipe = spice.Pipe(Path(deck).name, self.run_dir, passed=(spice.ETA0_NEGATIVE,))
        except SpiceError as error:
            raise FloorError(str(error)) from None
        check_spice_output(self.send(["set wr_singlescale", "set wr_vecnames"]), "while loading the deck")

    def send(self, commands):
        try:
            return self.pipe.run(commands)
        except SpiceError as error:
            raise FloorError(str(error)) from None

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
        check_spice_output(output, f"at {supply:.4f} V")
        return judge(read_waveform(self.run_dir / name, step), supply, period, ramp)

    def close(self, check=True):
        try:
            self.pipe.close(check)
        except SpiceError as error:
            raise FloorError(str(error)) from None


# CORNER RUN

def calibrate(evaluate, supply, what="the register"):
    """The first passing run at the locked supply, over growing periods."""
    period = CALIBRATION_START
    for _ in range(CALIBRATION_TRIES):
        point = evaluate(supply, period, period * CALIBRATION_RAMP)
        if point.passed:
            return point
        period *= CALIBRATION_GROWTH
    raise FloorError(f"{what} fails at the locked supply {supply:.4f} V with every "
                     f"calibration period up to {period / CALIBRATION_GROWTH:.4g} s: {point.reason}")


def bench_timing(evaluate, supply, period_factor=PERIOD_FACTOR, ramp_factor=RAMP_FACTOR, what="the register"):
    """Bench period and input edge, from the clock-to-Q of the calibration at the locked supply."""
    if not 0 < 4 * ramp_factor < period_factor:
        raise FloorError(f"input edges of {ramp_factor:g} clock-to-Q do not fit a quarter of a "
                         f"period of {period_factor:g} clock-to-Q")
    delay = calibrate(evaluate, supply, what).delay
    return period_factor * delay, ramp_factor * delay


def search(evaluate, supply, period_factor=PERIOD_FACTOR, ramp_factor=RAMP_FACTOR, what="the register"):
    """Period, top point, bisection and coarse sweep of one corner.

    evaluate(supply, period, ramp) returns a Point. A supply already run at
    the bench period is not run again, because ngspice gives the same answer.
    """
    period, ramp = bench_timing(evaluate, supply, period_factor, ramp_factor, what)
    found = floorsearch.search(lambda voltage: evaluate(voltage, period, ramp),
                               BRACKET_LOW, supply, BISECTION_STEPS, COARSE_STEP)
    return (period, found.top, found.floor, found.below.supply, found.sweep,
            found.sweep_fail, found.sweep_pass)


def bound_points(evaluate, supply, bound_supply, period_factor=PERIOD_FACTOR, ramp_factor=RAMP_FACTOR,
                 what="the register"):
    """Bench period, then one point at the locked supply and one at the bound, both at that period.

    The period comes from the calibration at the locked supply, as in the
    search. A period calibrated at the bound would be longer, and a longer
    period lowers the floors at ss and fs and raises the one at sf, so the run
    could disagree with the search either way.
    """
    period, ramp = bench_timing(evaluate, supply, period_factor, ramp_factor, what)
    top = evaluate(supply, period, ramp)
    if not top.passed:
        raise FloorError(f"{what} fails at the locked supply {supply:.4f} V with the bench period "
                         f"{period:.4g} s: {top.reason}")
    return period, top, evaluate(bound_supply, period, ramp)


@dataclass
class BoundCorner:
    process: str
    temp: float
    period: float
    top: Point  # at the locked supply
    bound: Point  # at the bound
    seconds: float
    runs: int  # transient runs of the ngspice process


def corner_runs(process, temp, supply, run_dir, steps, netlist, measure):
    """measure(evaluate) on one ngspice process that holds the deck of the corner."""
    started = time.monotonic()
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    deck = run_dir / "register.spice"
    write_deck(deck, process, temp, supply, netlist)
    runner = Spice(deck, run_dir, steps)
    try:
        found = measure(runner.point)
    except BaseException:
        runner.close(check=False)
        raise
    runner.close()
    return found, time.monotonic() - started, runner.count


def run_corner(process, temp, supply, run_dir, period_factor=PERIOD_FACTOR,
               ramp_factor=RAMP_FACTOR, steps=TRANSIENT_STEPS, netlist=None):
    found, seconds, _ = corner_runs(process, temp, supply, run_dir, steps, netlist,
                                    lambda evaluate: search(evaluate, supply, period_factor, ramp_factor))
    period, top, floor, below, coarse, coarse_fail, coarse_pass = found
    return Corner(process, temp, period, top, floor, below, coarse, coarse_fail, coarse_pass, seconds)


def run_bound_corner(process, temp, supply, bound_supply, run_dir, period_factor=PERIOD_FACTOR,
                     ramp_factor=RAMP_FACTOR, steps=TRANSIENT_STEPS, netlist=None):
    found, seconds, runs = corner_runs(
        process, temp, supply, run_dir, steps, netlist,
        lambda evaluate: bound_points(evaluate, supply, bound_supply, period_factor, ramp_factor))
    period, top, bottom = found
    return BoundCorner(process, temp, period, top, bottom, seconds, runs)


def run_processes(function, arguments, workdir, jobs):
    """function(process, *arguments(run folder)) at each process, on at most `jobs` ngspice at a time."""
    if not 1 <= jobs <= MAX_WORKERS:
        raise FloorError(f"jobs must be between 1 and {MAX_WORKERS}")
    kit.model_root(FloorError)
    tasks = {process: (function, (process, *arguments(Path(workdir) / process))) for process in PROCESSES}
    results, failures = spice.run_tasks(tasks, jobs, SearchError)
    if failures:
        raise FloorError("; ".join(f"{process}: {message}" for process, message in failures))
    return [results[process] for process in PROCESSES]


def run_corners(supply, temp, workdir, jobs=MAX_WORKERS, period_factor=PERIOD_FACTOR,
                ramp_factor=RAMP_FACTOR, steps=TRANSIENT_STEPS, netlist=None):
    return run_processes(run_corner, lambda folder: (temp, supply, folder, period_factor, ramp_factor,
                                                     steps, netlist), workdir, jobs)


def run_bound_corners(supply, bound_supply, temp, workdir, jobs=MAX_WORKERS, period_factor=PERIOD_FACTOR,
                      ramp_factor=RAMP_FACTOR, steps=TRANSIENT_STEPS, netlist=None):
    return run_processes(run_bound_corner, lambda folder: (temp, supply, bound_supply, folder, period_factor,
                                                           ramp_factor, steps, netlist), workdir, jobs)


# REPORT

def operating_point(limits=operating.LIMITS):
    """Locked supply and the temperature of the slow corner."""
    try:
        supply = operating.supply(limits)
        slow = [corner for corner in operating.corners(limits) if corner.process == "ss"]
    except operating.OperatingError as error:
        raise FloorError(str(error)) from None
    if len(slow) != 1:
        raise FloorError(f"{limits}: {len(slow)} corners of process ss, expected one")
    return supply, slow[0].temp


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
            (f"tcq_floor_{name}_us", corner.floor.delay * 1e6, ".2f"),
        ]
    worst, floor = worst_floor({corner.process: corner.floor.supply for corner in corners})
    lines += [
        ("floor_worst", floor, ".4f"),
        ("headroom_pct", headroom(supply, floor), ".2f"),
        ("supply_register_bound", lowest_supply(floor), "g"),
    ]
    return lines, worst


def bound_figures(corners, supply, bound_supply, timing=lambda corner: []):
    """Figures of the bound run as (name, value, format) in print order; a verdict is 1 for a pass.

    timing gives the further timing figures of a corner at the locked supply.
    """
    lines = [("supply", supply, "g"), ("bound_v", bound_supply, ".6f")]
    for corner in corners:
        name = corner.process
        lines += [
            (f"period_{name}_us", corner.period * 1e6, ".1f"),
            (f"tcq_supply_{name}_us", corner.top.delay * 1e6, ".2f"),
            *timing(corner),
            (f"pass_supply_{name}", int(corner.top.passed), "d"),
            (f"pass_bound_{name}", int(corner.bound.passed), "d"),
        ]
    lines.append(("bound_failures", sum(not corner.bound.passed for corner in corners), "d"))
    return lines


def print_bound(corners, lines, started):
    for corner in corners:
        top, bottom = corner.top, corner.bound
        if bottom.passed:
            verdict = f"passes (clock-to-Q {bottom.delay * 1e6:.2f} us)"
        else:
            verdict = f"fails: {bottom.reason}"
        print(f"{corner.process}: period {corner.period * 1e6:.1f} us; at {top.supply:.4f} V passes "
              f"(clock-to-Q {top.delay * 1e6:.2f} us); at the bound {bottom.supply:.6f} V {verdict}; "
              f"{corner.runs} runs, {corner.seconds:.1f} s")
    print(f"elapsed: {time.monotonic() - started:.1f} s, ngspice "
          f"{sum(corner.seconds for corner in corners):.1f} s in "
          f"{sum(corner.runs for corner in corners)} runs")
    for name, value, form in lines:
        print(f"{name} = {value:{form}}")


def table(corners, supply, command, record):
    """The floor table for the supply note, in reStructuredText, with the study record."""
    headers = ["process", "T (C)", "period (us)", "clock-to-Q at supply (us)", "floor (V)",
               "last failure (V)", "coarse sweep (V)", "clock-to-Q at floor (us)", "headroom (%)"]
    rows = [[corner.process, f"{corner.temp:g}", f"{corner.period * 1e6:.0f}",
             f"{corner.top.delay * 1e6:.1f}", f"{corner.floor.supply:.4f}", f"{corner.below:.4f}",
             f"fails {corner.coarse_fail:.2f}, passes {corner.coarse_pass:.2f}",
             f"{corner.floor.delay * 1e6:.0f}", f"{headroom(supply, corner.floor.supply):.1f}"]
            for corner in corners]
    out = [f".. generated by {command}", "", *record_lines(record), "",
           *rst.simple_table(headers, rows, f"Floor of {CELL} at {supply:g} V, made by ``{command}``")]
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog=COMMAND,
        description=f"Lowest supply at which the kit's {CELL} captures and holds data at "
                    f"{', '.join(PROCESSES)} and the slow corner's temperature. With --bound, one run "
                    f"at the locked supply and one at the bound (the locked supply divided by "
                    f"{1 + HEADROOM:g}) at each process instead.")
    parser.add_argument("--workdir", default=str(REPOSITORY / "build" / "register_floor"),
                        help="parent folder of the run folder")
    parser.add_argument("--netlist", help="SPICE netlist holding the register, "
                        "in place of the kit's hd library")
    parser.add_argument("--limits", default=str(operating.LIMITS), help="the locked limits file")
    parser.add_argument("--jobs", type=int, default=MAX_WORKERS, help="ngspice processes at a time")
    parser.add_argument("--period-factor", type=float, default=PERIOD_FACTOR,
                        help="clock period over the clock-to-Q at the locked supply")
    parser.add_argument("--ramp-factor", type=float, default=RAMP_FACTOR,
                        help="input edges over the clock-to-Q at the locked supply")
    parser.add_argument("--steps", type=int, default=TRANSIENT_STEPS,
                        help="time steps of every transient run")
    parser.add_argument("--table", help="write the floor table for the supply note to this file")
    parser.add_argument("--bound", action="store_true",
                        help="judge at the locked supply and at the bound only, after checking the study record")
    parser.add_argument("--study", default=str(REPOSITORY / STUDY_TABLE),
                        help="floor table whose study record the bound run checks")
    arguments = parser.parse_args(argv)
    command = " ".join([COMMAND, *(sys.argv[1:] if argv is None else argv)])

    started = time.monotonic()
    try:
        if not arguments.period_factor > 0 or not arguments.steps > 0:
            raise FloorError("the period factor and the step count must be positive")
        if arguments.bound and arguments.table:
            raise FloorError("--table writes the floors, which the bound run does not find")
        supply, temp = operating_point(arguments.limits)
        record = None
        if arguments.bound or arguments.table:
            record = study_record(supply, temp, arguments.netlist, arguments.period_factor,
                                  arguments.ramp_factor, arguments.steps)
        if arguments.bound:
            check_record(arguments.study, record)
        workdir = Path(arguments.workdir)
        workdir.mkdir(parents=True, exist_ok=True)
        run_dir = Path(tempfile.mkdtemp(prefix="run-", dir=workdir))
        settings = (arguments.jobs, arguments.period_factor, arguments.ramp_factor, arguments.steps,
                    arguments.netlist)
        if arguments.bound:
            bound_supply = bound(supply)
            corners = run_bound_corners(supply, bound_supply, temp, run_dir, *settings)
            lines = bound_figures(corners, supply, bound_supply)
        else:
            corners = run_corners(supply, temp, run_dir, *settings)
            lines, worst = figures(corners, supply)
    except SearchError as error:
        print(f"register floor: FAIL: {error}", file=sys.stderr)
        return 1

    print(f"run folder: {run_dir}")
    captures = f"{CELL}: captures {', '.join(str(value) for value in CAPTURED)} and holds each, {temp:g} C"
    if arguments.bound:
        print(f"{captures}, at the locked supply {supply:g} V and at the bound {supply:g} / "
              f"{1 + HEADROOM:g} = {bound_supply:.6f} V")
        print(f"study record of {arguments.study} matches these inputs")
        print_bound(corners, lines, started)
        return 0

    print(f"{captures}, bisection {BRACKET_LOW:g}..{supply:g} V in {BISECTION_STEPS} steps, "
          f"coarse sweep in {COARSE_STEP * 1000:g} mV steps")
    print_floors(corners, worst, lines, started)

    if arguments.table:
        Path(arguments.table).write_text(table(corners, supply, command, record))
    return 0


def print_floors(corners, worst, lines, started):
    """Each corner's floor with its sweep, then the figures that signoff reads."""
    for corner in corners:
        sweep = ", ".join(f"{voltage:.2f} {'pass' if passed else 'fail'}"
                          for voltage, passed in sorted(corner.coarse.items()))
        print(f"{corner.process}: floor {corner.floor.supply:.4f} V, fails at {corner.below:.4f} V; "
              f"coarse {sweep}; {corner.seconds:.1f} s")
    print(f"worst floor at {worst}")
    print(f"elapsed: {time.monotonic() - started:.1f} s, ngspice "
          f"{sum(corner.seconds for corner in corners):.1f} s")
    for name, value, form in lines:
        print(f"{name} = {value:{form}}")


if __name__ == "__main__":
    sys.exit(main())
