import argparse
import glob
import math
import re
import string
import subprocess
import sys
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lullcarry import characterise, kit, operating, spice
from lullcarry.spice import SpiceError

REPOSITORY = Path(__file__).resolve().parents[1]
BENCH = REPOSITORY / "benches" / "vth"
COMMAND = "python3 -m lullcarry.vth"

KIT_PREFIX = "sky130_fd_pr__"
POLARITY = {"nfet_01v8_lvt": "n", "pfet_01v8": "p", "pfet_01v8_lvt": "p"}

# The threshold is defined at tt and 25 C, which the decks set, whatever the
# signed-off corners are. Only the supply comes from the limits file.
PROCESS = "tt"
DRAIN_VOLTAGE = 0.05  # |VDS| in V
CURRENT_PER_SQUARE = 100e-9  # A per W/L
SWEEP_STEP_LIMIT = 0.002
BRACKET = (0.1, 1.5)  # |VGS| in V
BISECTION_STEPS = 20
AGREEMENT = 0.005  # V, sweep against bisection


class VthError(Exception):
    pass


@dataclass(frozen=True, order=True)
class Size:
    device: str
    width: float  # um
    length: float  # um
    fingers: int = 1

    @property
    def model(self):
        return KIT_PREFIX + self.device

    @property
    def polarity(self):
        return POLARITY[self.device]

    @property
    def target(self):
        return CURRENT_PER_SQUARE * self.width / self.length

    @property
    def label(self):
        text = f"{self.device}_w{_compact(self.width)}_l{_compact(self.length)}"
        if self.fingers != 1:
            text += f"_nf{self.fingers}"
        return text

    def describe(self):
        text = f"{self.device} W={_decimal(self.width)} L={_decimal(self.length)}"
        if self.fingers != 1:
            text += f" nf={self.fingers}"
        return text


def _decimal(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")


def _compact(value):
    return _decimal(value).replace(".", "p")


REFERENCES = (
    Size("nfet_01v8_lvt", 1.0, 0.15),
    Size("pfet_01v8", 1.0, 0.15),
    Size("pfet_01v8_lvt", 1.0, 0.35),
)


@dataclass
class Result:
    sweep: float
    bisection: float
    max_gm: float | None  # reference sizes only


# CURRENT AND CROSSING

def conduction(polarity, source_current):
    """Drain current in the conducting sense from the current through the drain source.

    ngspice reports the branch current of a voltage source flowing into its
    positive node, so an nfet with its drain at +VDS shows a negative value
    and a pfet with its drain at -VDS a positive one.
    """
    if polarity == "n":
        return -np.asarray(source_current, dtype=float)
    if polarity == "p":
        return np.asarray(source_current, dtype=float)
    raise VthError(f"unknown polarity {polarity!r}")


def crossing(gate, current, target):
    """Gate voltage at which the current first reaches the target, log-interpolated."""
    gate = np.asarray(gate, dtype=float)
    current = np.asarray(current, dtype=float)
    if gate.ndim != 1 or gate.shape != current.shape or gate.size < 2:
        raise VthError("sweep table is not two columns of equal length")
    if np.any(np.diff(gate) <= 0):
        raise VthError("sweep gate voltages do not rise")
    if current[0] >= target:
        raise VthError(
            f"current {current[0]:.4g} A at the sweep start {gate[0]:.4f} V already "
            f"reaches {target:.4g} A, so the crossing lies below the sweep range")
    above = np.nonzero(current >= target)[0]
    if above.size == 0:
        raise VthError(
            f"current stays below {target:.4g} A up to the sweep end {gate[-1]:.4f} V "
            f"(last {current[-1]:.4g} A), so the crossing lies above the sweep range")
    index = above[0]
    if np.any(current[: index + 1] <= 0):
        raise VthError("drain current has the wrong sign below the crossing")

    # Subthreshold current is exponential in the gate voltage, so interpolate log(I).
    low, high = math.log(current[index - 1]), math.log(current[index])
    fraction = (math.log(target) - low) / (high - low)
    return float(gate[index - 1] + fraction * (gate[index] - gate[index - 1]))


def max_gm_threshold(gate, current, drain_voltage=DRAIN_VOLTAGE):
    """Linear-extrapolation threshold at the point of maximum transconductance.

    The tangent at maximum gm meets zero current at VGSi, and the threshold is
    VGSi - VDS/2 (the usual correction for a linear-region extraction).
    """
    gate = np.asarray(gate, dtype=float)
    current = np.asarray(current, dtype=float)
    gm = np.gradient(current, gate)
    index = int(np.argmax(gm))
    if index == 0 or index == gate.size - 1:
        raise VthError(f"transconductance peaks at the sweep edge {gate[index]:.4f} V")
    if gm[index] <= 0:
        raise VthError("transconductance is not positive anywhere in the sweep")
    return float(gate[index] - current[index] / gm[index] - drain_voltage / 2)


def bisect(evaluate, targets, bracket=BRACKET, steps=BISECTION_STEPS):
    """Gate voltage at which each current reaches its target, by bisection.

    evaluate takes one gate voltage per device and returns one conduction
    current per device, so every device is stepped in the same batch.
    """
    count = len(targets)
    low = [float(bracket[0])] * count
    high = [float(bracket[1])] * count
    if not bracket[0] < bracket[1]:
        raise VthError(f"bisection bracket {bracket} is empty")

    at_low = evaluate(low)
    at_high = evaluate(high)
    for index, target in enumerate(targets):
        if not 0 < at_low[index] < target <= at_high[index]:
            raise VthError(
                f"bisection bracket {bracket[0]}..{bracket[1]} V does not contain the "
                f"crossing of instance x_{index}: {at_low[index]:.4g} A and "
                f"{at_high[index]:.4g} A against {target:.4g} A")

    for _ in range(steps):
        middle = [(a + b) / 2 for a, b in zip(low, high)]
        currents = evaluate(middle)
        for index, target in enumerate(targets):
            if currents[index] <= 0:
                raise VthError(f"drain current of instance x_{index} has the wrong sign")
            if currents[index] >= target:
                high[index] = middle[index]
            else:
                low[index] = middle[index]
    return [(a + b) / 2 for a, b in zip(low, high)]


def check_agreement(results, limit=AGREEMENT):
    failures = [
        f"{size.describe()}: sweep {result.sweep:.4f} V, bisection {result.bisection:.4f} V"
        for size, result in sorted(results.items())
        if not abs(result.sweep - result.bisection) <= limit
    ]
    if failures:
        raise VthError(f"sweep and bisection differ by more than {limit * 1000:g} mV: "
                       + "; ".join(failures))


def least_margin(margins):
    """The size with the least margin, first in size order on a tie."""
    if not margins:
        raise VthError("no drawn sizes to pick the least margin from")
    return min(sorted(margins.items()), key=lambda item: item[1])


# NETLISTS

ALLOWED_DOT_COMMANDS = {".subckt", ".ends", ".end", ".global", ".param", ".option", ".options"}


def _logical_lines(path):
    lines = []
    for number, raw in enumerate(Path(path).read_text().splitlines(), start=1):
        text = raw.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise VthError(f"{path}:{number}: continuation line with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:].strip())
            continue
        lines.append((number, text))
    return lines


def _tokens(text):
    # CDL puts annotations after a token that starts with $.
    tokens = []
    for token in text.split():
        if token.startswith("$"):
            break
        tokens.append(token)
    return tokens


def _number(text, where, name):
    try:
        value = float(text)
    except ValueError:
        raise VthError(f"{where}: {name}={text} is not a plain number in um") from None
    if not math.isfinite(value) or value <= 0:
        raise VthError(f"{where}: {name}={text} is not a positive number")
    if abs(value - round(value, 4)) > 1e-9:
        raise VthError(f"{where}: {name}={text} is finer than 0.1 nm")
    return round(value, 4)


def _count(text, where, name):
    if not re.fullmatch(r"[1-9][0-9]*", text):
        raise VthError(f"{where}: {name}={text} is not a positive whole number")
    return int(text)


def read_netlists(patterns):
    """Distinct device sizes drawn in the netlists, each with the instances that use it."""
    paths = []
    for pattern in patterns:
        matched = sorted(glob.glob(pattern))
        if not matched:
            raise VthError(f"netlist pattern {pattern} matches no file")
        paths.extend(matched)

    parsed = {}
    subcircuits = set()
    for path in paths:
        try:
            parsed[path] = _logical_lines(path)
        except OSError as error:
            raise VthError(f"cannot read netlist {path}: {error}") from None
        for _, text in parsed[path]:
            tokens = _tokens(text)
            if tokens and tokens[0].lower() == ".subckt":
                if len(tokens) < 2:
                    raise VthError(f"{path}: .subckt without a name")
                subcircuits.add(tokens[1].lower())

    sizes = {}
    for path in paths:
        cell = "(top)"
        devices = 0
        for number, text in parsed[path]:
            where = f"{path}:{number}"
            tokens = _tokens(text)
            if not tokens:
                raise VthError(f"{where}: unreadable line")
            head = tokens[0].lower()
            if head.startswith("."):
                if head not in ALLOWED_DOT_COMMANDS:
                    raise VthError(f"{where}: unsupported control line {tokens[0]}")
                if head == ".subckt":
                    cell = tokens[1]
                elif head == ".ends":
                    cell = "(top)"
                continue
            if head[0] in "cr":
                # parasitics of an extracted netlist
                if len(tokens) < 4:
                    raise VthError(f"{where}: unreadable element {tokens[0]}")
                continue
            if head[0] not in "xm":
                raise VthError(f"{where}: unsupported element {tokens[0]}")

            positional = []
            parameters = {}
            for token in tokens[1:]:
                if "=" in token:
                    key, _, value = token.partition("=")
                    if not key or not value:
                        raise VthError(f"{where}: unreadable parameter {token}")
                    parameters[key.lower()] = value
                elif parameters:
                    raise VthError(f"{where}: {token} follows the parameters")
                else:
                    positional.append(token)
            if not positional:
                raise VthError(f"{where}: instance without a model or cell name")
            model = positional[-1].lower()
            nodes = positional[:-1]
            if model in subcircuits and not parameters:
                continue

            device = model[len(KIT_PREFIX):] if model.startswith(KIT_PREFIX) else model
            if device not in POLARITY:
                allowed = ", ".join(KIT_PREFIX + name for name in POLARITY)
                raise VthError(f"{where}: model {positional[-1]} is not one of {allowed}")
            if len(nodes) != 4:
                raise VthError(f"{where}: device has {len(nodes)} terminals instead of 4")
            if "w" not in parameters or "l" not in parameters:
                raise VthError(f"{where}: device without W and L")
            width = _number(parameters["w"], where, "W")
            length = _number(parameters["l"], where, "L")
            fingers = _count(parameters.get("nf", "1"), where, "nf")
            for key in ("m", "mult"):
                if key in parameters:
                    _count(parameters[key], where, key)

            size = Size(device, width, length, fingers)
            sizes.setdefault(size, []).append(f"{cell}/{tokens[0]}")
            devices += 1
        if devices == 0:
            raise VthError(f"netlist {path} contains no devices")
    return sizes


# DECKS

def _device_lines(sizes, own_gate):
    lines = []
    for index, size in enumerate(sizes):
        sign = 1 if size.polarity == "n" else -1
        if own_gate:
            gate = f"g_{index}"
        else:
            gate = "gate" if size.polarity == "n" else "gate_p"
        lines.append(f"* {size.describe()}")
        if own_gate:
            lines.append(f"vg_{index} {gate} 0 0")
        lines.append(f"vd_{index} d_{index} 0 {sign * DRAIN_VOLTAGE:g}")
        lines.append(
            f"x_{index} d_{index} {gate} 0 0 {size.model} "
            f"w={_decimal(size.width)} l={_decimal(size.length)} nf={size.fingers}")
    return "\n".join(lines)


def _vectors(sizes):
    return [f"i(vd_{index})" for index in range(len(sizes))]


def write_deck(template, path, sizes, own_gate, **extra):
    text = (BENCH / template).read_text()
    deck = string.Template(text).substitute(
        COMMAND=COMMAND,
        MODELS="\n".join(kit.model_lines(PROCESS, VthError)),
        OPTIONS=characterise.SPICE_OPTIONS,
        DEVICES=_device_lines(sizes, own_gate),
        **extra,
    )
    Path(path).write_text(deck)


# NGSPICE OUTPUT

def check_spice_output(text, what):
    try:
        spice.check_output(text, what)
    except SpiceError as error:
        raise VthError(str(error)) from None


def read_sweep(path, names):
    """Gate scale and one current column per name from a wrdata file."""
    try:
        table = spice.read_table(path, names, "v-sweep")
    except SpiceError as error:
        raise VthError(f"sweep output {error}") from None
    if len(table) < 3:
        raise VthError(f"sweep output {path} has {len(table)} points")
    gate = table[:, 0]
    steps = np.diff(gate)
    if np.any(steps <= 0) or steps.max() > SWEEP_STEP_LIMIT + 1e-9:
        raise VthError(f"sweep steps run from {steps.min():.4g} to {steps.max():.4g} V, "
                       f"limit {SWEEP_STEP_LIMIT} V")
    return gate, {name: table[:, column + 1] for column, name in enumerate(names)}


def parse_print(text, names):
    """Values of the named vectors from ngspice print output of an operating point."""
    try:
        values = spice.read_values(text, names)
    except SpiceError as error:
        raise VthError(str(error)) from None
    return [values[name] for name in names]


# NGSPICE RUNS

def _start_batch(deck, run_dir, log):
    spice.single_thread(run_dir)
    try:
        return subprocess.Popen(["ngspice", "-b", deck], cwd=run_dir, env=spice.environment(),
                                stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise VthError("ngspice not found on PATH") from None


def _run_bisection(sizes, run_dir):
    deck = run_dir / "bisect.spice"
    write_deck("bisect.spice", deck, sizes, own_gate=True)
    names = _vectors(sizes)
    signs = [1 if size.polarity == "n" else -1 for size in sizes]

    try:
        with spice.Pipe(deck.name, run_dir, "bisect.log") as pipe:
            def evaluate(gates):
                commands = [f"alter vg_{index} dc = {sign * gate:.9f}"
                            for index, (sign, gate) in enumerate(zip(signs, gates))]
                output = pipe.run([*commands, "op", "print " + " ".join(names)])
                check_spice_output(output, "during the bisection")
                raw = parse_print(output, names)
                return [float(conduction(size.polarity, value))
                        for size, value in zip(sizes, raw)]

            thresholds = bisect(evaluate, [size.target for size in sizes])
    except SpiceError as error:
        raise VthError(f"bisection: {error}") from None
    return thresholds


def measure(sizes, run_dir):
    """Sweep, bisection and maximum-gm thresholds of every size, one ngspice process per deck."""
    sizes = list(sizes)
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    names = _vectors(sizes)

    deck = run_dir / "sweep.spice"
    write_deck("sweep.spice", deck, sizes, own_gate=False,
               OUTPUT="sweep.dat", VECTORS=" ".join(names))
    with open(run_dir / "sweep.log", "w") as log:
        sweep = _start_batch(deck.name, run_dir, log)
        try:
            bisection = _run_bisection(sizes, run_dir)
        finally:
            code = sweep.wait()
    check_spice_output((run_dir / "sweep.log").read_text(), "in the sweep")
    if code != 0:
        raise VthError(f"ngspice sweep exited with code {code}")

    gate, columns = read_sweep(run_dir / "sweep.dat", names)
    results = {}
    for size, name, bisected in zip(sizes, names, bisection):
        current = conduction(size.polarity, columns[name])
        try:
            swept = crossing(gate, current, size.target)
            gm = max_gm_threshold(gate, current) if size in REFERENCES else None
        except VthError as error:
            raise VthError(f"{size.describe()}: {error}") from None
        results[size] = Result(swept, bisected, gm)
    return results


# REPORT

def figures(results, drawn, supply, references=REFERENCES):
    """Reported figures as (name, value, format) in print order."""
    lines = []
    for size in references:
        result = results[size]
        lines.append((f"vth_{size.device}_ref", result.sweep, ".4f"))
        lines.append((f"vth_{size.device}_ref_bisect", result.bisection, ".4f"))
        lines.append((f"vth_maxgm_{size.device}_ref", result.max_gm, ".4f"))

    margins = {}
    for size in sorted(drawn):
        result = results[size]
        margins[size] = (result.sweep - supply) * 1000
        lines.append((f"vth_{size.label}", result.sweep, ".4f"))
        lines.append((f"vth_{size.label}_bisect", result.bisection, ".4f"))
        lines.append((f"margin_{size.label}_mv", margins[size], ".1f"))

    least, margin = least_margin(margins)
    difference = max(abs(result.sweep - result.bisection) for result in results.values())
    lines.append(("supply", supply, "g"))
    lines.append(("vth_min_drawn", results[least].sweep, ".4f"))
    lines.append(("margin_min_mv", margin, ".1f"))
    lines.append(("sweep_bisect_diff_max_mv", difference * 1000, ".2f"))
    return lines, least


def _table(results, drawn, supply, references):
    rows = [f"{'device':<15}{'W um':>7}{'L um':>7}{'nf':>4}{'sweep V':>10}{'bisect V':>10}"
            f"{'diff mV':>9}{'max-gm V':>10}{'margin mV':>11}  use"]
    for size in sorted(results):
        result = results[size]
        use = []
        if size in references:
            use.append("reference")
        if size in drawn:
            use.append(f"drawn x{len(drawn[size])}")
        margin = f"{(result.sweep - supply) * 1000:.1f}" if size in drawn else "-"
        max_gm = f"{result.max_gm:.4f}" if size in references else "-"
        rows.append(
            f"{size.device:<15}{_decimal(size.width):>7}{_decimal(size.length):>7}"
            f"{size.fingers:>4}{result.sweep:>10.4f}{result.bisection:>10.4f}"
            f"{(result.sweep - result.bisection) * 1000:>9.2f}{max_gm:>10}{margin:>11}"
            f"  {', '.join(use)}")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog=COMMAND,
        description="Constant-current threshold (100 nA x W/L at |VDS| = 50 mV, tt, 25 C) "
                    "of the reference devices and of every size drawn in the cells.")
    parser.add_argument("--netlists", nargs="+", default=["views/cdl/*.cdl"],
                        help="CDL or SPICE netlists of the cells (glob patterns)")
    parser.add_argument("--limits", default=str(operating.LIMITS),
                        help="limits file whose corners give the supply")
    parser.add_argument("--workdir", default=str(REPOSITORY / "build" / "vth"),
                        help="parent folder of the run folder")
    parser.add_argument("--drawn-only", action="store_true",
                        help="measure the drawn sizes alone, without the reference devices")
    arguments = parser.parse_args(argv)

    started = time.monotonic()
    references = () if arguments.drawn_only else REFERENCES
    try:
        supply = operating.supply(arguments.limits)
        drawn = read_netlists(arguments.netlists)
        sizes = sorted(set(references) | set(drawn))
        workdir = Path(arguments.workdir)
        workdir.mkdir(parents=True, exist_ok=True)
        run_dir = Path(tempfile.mkdtemp(prefix="run-", dir=workdir))
        results = measure(sizes, run_dir)
        check_agreement(results)
        lines, least = figures(results, drawn, supply, references)
    except (VthError, operating.OperatingError) as error:
        print(f"vth: FAIL: {error}", file=sys.stderr)
        return 1

    print(f"run folder: {run_dir}")
    print("threshold where |ID| reaches 100 nA x W/L at |VDS| 50 mV, tt, 25 C "
          "(max-gm is the linear-extrapolation threshold, a different point)")
    for row in _table(results, drawn, supply, references):
        print(row)
    print(f"least margin: {(results[least].sweep - supply) * 1000:.1f} mV "
          f"at {least.describe()} ({', '.join(drawn[least])})")
    print(f"elapsed: {time.monotonic() - started:.1f} s")
    for name, value, form in lines:
        print(f"{name} = {value:{form}}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
