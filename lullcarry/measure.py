import math
import re
import shutil
import string
from dataclasses import dataclass
from pathlib import Path

from lullcarry import kit, spice

REPOSITORY = Path(__file__).resolve().parents[1]
BENCH = REPOSITORY / "benches" / "characterise"
KIT_CELLS = Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"

# GRID
TABLE_SIZE = 6
SLEW_LOW_FO4 = 0.25  # shortest input slew, in fanout-4 delays
SLEW_TOP_MARGIN = 1.1  # longest input slew over the kit register's output slew
LOAD_LOW = 0.5  # lightest load, in inverter input capacitances
LOAD_HIGH = 32  # heaviest load, in inverter input capacitances
REGISTER_LOAD = 20e-15  # F
SIGNIFICANT = 3  # digits of a grid value

# The kit's default gmin of 1e-12 S carries more current than the cells leak
# at this supply, so it is lowered here and in signoff's [spice] options.
SPICE_OPTIONS = "gmin=1e-15"

# The ss section of the kit's models trips a BSIM4 parameter check of
# nfet_01v8 on load, in the kit register of the grid bench.
MODEL_CHECKS = (spice.ETA0_NEGATIVE,)

# THRESHOLDS
DELAY_LEVEL = 0.5
SLEW_LOW_LEVEL = 0.2
SLEW_HIGH_LEVEL = 0.8
SETTLE_FRACTION = 0.01  # of the supply, from the output's final level
RAIL_FRACTION = 0.1  # a static output lies this close to its rail
RAMP_END = 1e-3  # of the supply, from the input's last level

# TRANSIENT LENGTH
# A transient takes a time step of 1/RESOLUTION of the event that the grid
# predicts and fails if the output has not settled after STEP_LIMIT steps.
RESOLUTION = 200
STEP_LIMIT = 20000
# The energy of an edge is counted for TAIL_DELAYS of the arc's own delays
# after the output has settled, because inner nodes that an n device pulls up
# (or a p device pulls down) go on creeping towards their final level for
# thousands of delays at this supply. The tail comes from a second run of the
# edge with a time step of 1/TAIL_RESOLUTION of the delay, which keeps its cost
# to a few hundred steps where the first run's step would take thousands.
TAIL_DELAYS = 20
TAIL_RESOLUTION = 10
TAIL_STEP_LIMIT = STEP_LIMIT + TAIL_DELAYS * TAIL_RESOLUTION
GRID_STEP = 0.2e-9  # s, for the fanout-4 runs before any time scale is known
GRID_STEP_LIMIT = 1_000_000
REGISTER_PHASE = 1000  # fanout-4 delays from a clock edge to the next data change
REGISTER_STEP = 0.25  # fanout-4 delays


class CharacteriseError(Exception):
    pass


@dataclass(frozen=True)
class Grid:
    fo4: float  # s
    input_capacitance: float  # F, of the library inverter
    register_slew: float  # s, None for the kit's grid
    slews: tuple  # s, 20 % to 80 %
    loads: tuple  # F


# DECKS

def render(template, folder, name, **values):
    text = string.Template((BENCH / template).read_text())
    try:
        deck = text.substitute(**values)
    except KeyError as error:
        raise CharacteriseError(f"deck {template} has no value for {error}") from None
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(deck)
    return name


def model_text(library, process):
    """The section of a model library for a process, as the MODELS lines of a deck."""
    return "\n".join(kit.section_lines(library, process, CharacteriseError))


def kit_paths():
    root = kit.model_root(CharacteriseError)
    cells = Path(root) / KIT_CELLS
    if not cells.is_file():
        raise CharacteriseError(f"no kit cell netlist at {cells}")
    return Path(root) / kit.MODEL_LIBRARY, cells


def fresh(folder):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


# GRID AXES

def significant(value, digits=SIGNIFICANT):
    if not value > 0 or not math.isfinite(value):
        raise CharacteriseError(f"grid value {value} is not a positive number")
    return float(f"{value:.{digits - 1}e}")


def geometric(low, high, count=TABLE_SIZE):
    if count < 2:
        raise CharacteriseError(f"a table needs at least 2 points, not {count}")
    if not 0 < low < high:
        raise CharacteriseError(f"grid from {low:.4g} to {high:.4g} is empty")
    values = [significant(low * (high / low) ** (index / (count - 1))) for index in range(count)]
    if any(b <= a for a, b in zip(values, values[1:])):
        raise CharacteriseError(f"grid {values} does not rise at {SIGNIFICANT} digits")
    return tuple(values)


def make_grid(fo4, input_capacitance, register_slew, count=TABLE_SIZE):
    top = max(SLEW_TOP_MARGIN * register_slew, fo4)
    slews = geometric(SLEW_LOW_FO4 * fo4, top, count)
    loads = geometric(LOAD_LOW * input_capacitance, LOAD_HIGH * input_capacitance, count)
    if slews[-1] < register_slew:
        raise CharacteriseError(f"slew axis ends at {slews[-1]:.4g} s, under the register's "
                                f"{register_slew:.4g} s")
    return Grid(fo4, input_capacitance, register_slew, slews, loads)


# TRANSIENTS

def _settled_run(pipe, stop, step, limit, what, missed="the output had not settled"):
    """One transient that ends on its stop condition; fails if it reaches its step limit."""
    stop_time = step * limit
    output = pipe.run(["delete all", stop, f"tran {step:.6g} {stop_time:.6g} 0 {step:.6g}",
                       "let tend = time[length(time)-1]", "print tend"])
    spice.check_output(output, what, allow_stop=True, passed=MODEL_CHECKS)
    end = spice.read_values(output, ["tend"])["tend"]
    if end >= stop_time * (1 - 1e-6):
        raise CharacteriseError(f"{what}: {missed} after {limit} time steps")
    return end


def _measure(pipe, lines, names, what):
    output = pipe.run(lines)
    spice.check_output(output, what, passed=MODEL_CHECKS)
    return spice.read_values(output, names)


def tail_charge(pipe, settled, delay, step, what):
    """Supply charge from the output's settling to TAIL_DELAYS delays later, from a second run of the edge.

    The second run takes the longer of the first run's time step and the
    tail's, so it never needs more steps than the first run and the tail.
    """
    if not delay > 0:
        raise CharacteriseError(f"{what}: delay {delay:.4g} s is not positive, so the energy "
                                f"window after the output settles has no length")
    finish = settled + TAIL_DELAYS * delay
    _settled_run(pipe, f"stop when time > {finish:.9g}", max(step, delay / TAIL_RESOLUTION), TAIL_STEP_LIMIT,
                 f"{what}, energy tail", missed=f"the run had not reached {finish:.4g} s")
    values = _measure(pipe, [
        f"meas tran qtpwr integ i(vvpwr) from={settled:.9g} to={finish:.9g}",
        f"meas tran qtpb integ i(vvpb) from={settled:.9g} to={finish:.9g}",
        "destroy all"], ["qtpwr", "qtpb"], f"{what}, energy tail")
    return values["qtpwr"] + values["qtpb"]


# CELL AREA

def read_area(lef, name):
    path = Path(lef)
    if not path.is_file():
        raise CharacteriseError(f"no LEF {path}")
    text = path.read_text()
    macro = re.search(rf"^MACRO\s+{re.escape(name)}\s*$(.*?)^END\s+{re.escape(name)}\s*$",
                      text, re.MULTILINE | re.DOTALL)
    if not macro:
        raise CharacteriseError(f"{path} has no MACRO {name}")
    size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", macro.group(1), re.MULTILINE)
    if not size:
        raise CharacteriseError(f"{path}: MACRO {name} has no SIZE")
    return round(float(size.group(1)) * float(size.group(2)), 6)
