import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from lullcarry import characterise, kit, operating, rst, spice
from lullcarry.spice import SpiceError

REPOSITORY = Path(__file__).resolve().parent.parent
BENCH = REPOSITORY / "benches" / "device_choice"
COMMAND = "python3 -m lullcarry.devicestudy"

# The study's own range, wider than the signed-off corners of the limits file
CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (0, 25, 85)
MAX_WORKERS = 3

N_MODEL = "sky130_fd_pr__nfet_01v8_lvt"
N_WIDTH = 0.42
N_LENGTH = 0.15


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    polarity: str
    width: float
    length: float


N_DEVICE = Device("nfet_01v8_lvt", N_MODEL, "n", N_WIDTH, N_LENGTH)
P_DEVICES = (
    Device("pfet_01v8", "sky130_fd_pr__pfet_01v8", "p", 1.0, 0.15),
    Device("pfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt", "p", 1.0, 0.35),
)

# TRANSIENT LIMITS
HALF_PERIOD_FACTOR = 1.0e-13  # farads, times the supply over the weaker on-current
SETTLE_TRIES = 5
TRANSIENT_POINTS = 2000
SETTLE_MOTION = 1.0e-3  # volts over the last tenth of a half period
RAIL_FRACTION = 0.1  # static output levels must lie within this of the rails
DC_STEP = 0.5e-3

# WIDTH RATIO SWEEP
# The narrower device stays at the 0.42 um bin edge and the other one grows.
SIZING_PAIRS = (
    (0.42, 4.2), (0.42, 2.8), (0.42, 1.68), (0.42, 1.05), (0.42, 0.63),
    (0.42, 0.42), (0.63, 0.42), (1.0, 0.42), (1.68, 0.42), (2.52, 0.42),
    (3.36, 0.42),
)

# LENGTH SWEEP
LENGTH_CORNER = "tt"
LENGTH_TEMPERATURE = 25
LENGTHS = (0.15, 0.18, 0.25, 0.35, 0.5)
LENGTH_DEVICES = (N_DEVICE,) + P_DEVICES
CHARGE_RAMP_START = 0.1e-6
CHARGE_RAMP_END = 1.1e-6
CHARGE_STOP = 1.2e-6
CHARGE_STEP = 1.0e-9

# CHOICE AND SIZING
MARGIN_FRACTION = 0.1  # least worst-case static margin of a usable width pair, over the supply
MARGIN_LEAD = 0.010  # a worst-case margin lead smaller than this is a tie

# ngspice's own gmin, which the decks replace by the characteriser's
DEFAULT_GMIN = 1e-12  # S

ERROR_PATTERN = re.compile(
    r"error|fail|warning|no such|not available|too small|singular|abort|unknown",
    re.IGNORECASE)


# Some ff bins of pfet_01v8 trip BSIM4's own parameter checks, which clamp A2
# and accept the negative DIBL terms. Only these exact messages are passed.
MODEL_CHECK_PATTERN = re.compile(
    r"^Warning: (A2 = [0-9.eE+-]+ is larger than 1\. A2 is set to 1 and A1 is set to 0"
    r"|Pdibl[12] = -[0-9.eE+-]+ is negative)\.$")


class StudyError(Exception):
    pass


class NoMargin(StudyError):
    """The transfer curve has no regenerative region bounded by two unity-gain points."""


# OPERATING POINT

def operating_point(limits=operating.LIMITS):
    """Supply and signed-off (corner, temperature) points of the limits file."""
    try:
        vdd = operating.supply(limits)
        corners = operating.corners(limits)
    except operating.OperatingError as error:
        raise StudyError(str(error)) from None
    points = []
    for corner in corners:
        if corner.process not in CORNERS or corner.temp not in TEMPERATURES:
            raise StudyError(f"{limits}: corner {corner.name} ({corner.process}, {corner.temp:g} C) "
                             f"lies outside the study's corners and temperatures")
        points.append((corner.process, int(corner.temp)))
    return vdd, points


def margin_floor(vdd):
    return MARGIN_FRACTION * vdd


def deck_gmin(options=None):
    """gmin of the decks in siemens, from the characteriser's options."""
    options = characterise.SPICE_OPTIONS if options is None else options
    values = [word.split("=", 1)[1] for word in options.split() if word.lower().startswith("gmin=")]
    if len(values) != 1:
        raise StudyError(f"the options {options!r} set gmin {len(values)} times, expected once")
    try:
        value = float(values[0])
    except ValueError:
        raise StudyError(f"the options {options!r} give gmin an unreadable value") from None
    if not value > 0:
        raise StudyError(f"the options {options!r} give gmin a value that is not positive")
    return value


# DECK HANDLING

def render(template, values):
    text = template
    for key, value in values.items():
        text = text.replace("{{" + key + "}}", str(value))
    left = re.findall(r"\{\{(\w+)\}\}", text)
    if left:
        raise StudyError(f"deck template has no value for {', '.join(sorted(set(left)))}")
    return text


def model_library():
    return kit.model_root(StudyError)


def run_ngspice(deck, folder, point):
    executable = shutil.which("ngspice")
    if executable is None:
        raise StudyError(f"{point}: ngspice is not on PATH")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(deck)
    spice.single_thread(folder)
    environment = spice.environment()
    with open(folder / "ngspice.log", "w") as log:
        result = subprocess.run([executable, "-b", "deck.sp"], cwd=folder, env=environment,
                                stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "ngspice.log").read_text(errors="replace")
    if result.returncode != 0:
        raise StudyError(f"{point}: ngspice exited with {result.returncode}")
    for line in text.splitlines():
        if ERROR_PATTERN.search(line) and not MODEL_CHECK_PATTERN.match(line.strip()):
            raise StudyError(f"{point}: ngspice reported: {line.strip()}")
    return text


def read_wrdata(path, names, point):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not path.is_file():
        raise StudyError(f"{point}: no output file {path.name}")
    try:
        data = spice.read_table(path, names)
    except SpiceError as error:
        raise StudyError(f"{point}: {error}") from None
    if len(data) < 1:
        raise StudyError(f"{point}: {path.name} holds no data")
    return {name: data[:, index] for index, name in enumerate(["scale"] + list(names))}


# TRANSFER CURVE

def switching_threshold(vin, vout, point="curve"):
    """VM, where the transfer curve falls through VOUT = VIN. Exactly one crossing is accepted."""
    difference = np.asarray(vout, float) - np.asarray(vin, float)
    above = difference > 0
    changes = np.nonzero(above[:-1] != above[1:])[0]
    if len(changes) == 0:
        raise StudyError(f"{point}: transfer curve never crosses VOUT = VIN")
    if len(changes) > 1:
        raise StudyError(f"{point}: transfer curve crosses VOUT = VIN {len(changes)} times")
    index = int(changes[0])
    if not above[index]:
        raise StudyError(f"{point}: transfer curve rises through VOUT = VIN")
    fraction = difference[index] / (difference[index] - difference[index + 1])
    return float(vin[index] + fraction * (vin[index + 1] - vin[index]))


def _unity_crossing(vin, vout, slope, inside, outside):
    # Linear interpolation of the slope between a sample inside the gain
    # region and its neighbour outside it.
    fraction = (-1.0 - slope[inside]) / (slope[outside] - slope[inside])
    vin_point = vin[inside] + fraction * (vin[outside] - vin[inside])
    vout_point = vout[inside] + fraction * (vout[outside] - vout[inside])
    return float(vin_point), float(vout_point)


def noise_margins(vin, vout, point="curve"):
    """Unity-gain points around VM and the static noise margins they give."""
    vin = np.asarray(vin, float)
    vout = np.asarray(vout, float)
    if len(vin) < 3 or np.any(np.diff(vin) <= 0):
        raise StudyError(f"{point}: transfer curve input is not a rising sweep")
    vm = switching_threshold(vin, vout, point)
    slope = np.gradient(vout, vin)
    centre = int(np.searchsorted(vin, vm))
    centre = min(max(centre, 0), len(vin) - 1)
    if slope[centre] >= -1.0:
        raise NoMargin(f"{point}: gain at VM is below 1 ({-slope[centre]:.3f})")

    left = centre
    while left > 0 and slope[left - 1] < -1.0:
        left -= 1
    if left == 0:
        raise NoMargin(f"{point}: no unity-gain point below VM")
    right = centre
    while right < len(vin) - 1 and slope[right + 1] < -1.0:
        right += 1
    if right == len(vin) - 1:
        raise NoMargin(f"{point}: no unity-gain point above VM")

    vil, voh = _unity_crossing(vin, vout, slope, left, left - 1)
    vih, vol = _unity_crossing(vin, vout, slope, right, right + 1)
    return {"vm": vm, "vil": vil, "voh": voh, "vih": vih, "vol": vol,
            "nml": vil - vol, "nmh": voh - vih}


# WAVEFORMS

def crossing(time_axis, wave, level, after, rising, point="waveform"):
    """First time after `after` at which `wave` passes `level` in the given sense."""
    time_axis = np.asarray(time_axis, float)
    wave = np.asarray(wave, float)
    for index in range(len(wave) - 1):
        if time_axis[index + 1] <= after:
            continue
        low, high = wave[index], wave[index + 1]
        passes = low < level <= high if rising else low > level >= high
        if passes:
            step = time_axis[index + 1] - time_axis[index]
            moment = time_axis[index] + (level - low) / (high - low) * step
            if moment > after:
                return float(moment)
    sense = "rising" if rising else "falling"
    raise StudyError(f"{point}: no {sense} crossing of {level:.4g} V after {after:.4g} s")


def edge_figures(time_axis, source, driver, output, vdd, point="waveform"):
    """FO4 delays and output slews of the inverter between `driver` and `output`.

    The source starts low, rises once and falls once, so the driver falls and
    then rises, and the output rises and then falls.
    """
    half = 0.5 * vdd
    source_rise = crossing(time_axis, source, half, 0.0, True, point)
    driver_fall = crossing(time_axis, driver, half, source_rise, False, point)
    output_rise = crossing(time_axis, output, half, driver_fall, True, point)
    rise_start = crossing(time_axis, output, 0.2 * vdd, source_rise, True, point)
    rise_end = crossing(time_axis, output, 0.8 * vdd, rise_start, True, point)

    source_fall = crossing(time_axis, source, half, output_rise, False, point)
    driver_rise = crossing(time_axis, driver, half, source_fall, True, point)
    output_fall = crossing(time_axis, output, half, driver_rise, False, point)
    fall_start = crossing(time_axis, output, 0.8 * vdd, source_fall, False, point)
    fall_end = crossing(time_axis, output, 0.2 * vdd, fall_start, False, point)

    return {"rise": output_rise - driver_fall, "fall": output_fall - driver_rise,
            "rise_slew": rise_end - rise_start, "fall_slew": fall_end - fall_start}


def check_settled(time_axis, wave, moments, half, point):
    """The wave moved less than SETTLE_MOTION over the tenth of a half period before each moment."""
    for moment in moments:
        early = float(np.interp(moment - half / 10, time_axis, wave))
        late = float(np.interp(moment, time_axis, wave))
        if abs(late - early) >= SETTLE_MOTION:
            raise StudyError(f"{point}: transient did not settle "
                             f"({(late - early) * 1e3:.2f} mV over the last tenth before {moment:.4g} s)")


def rail_failure(vin, vout, vdd):
    """Why the static output levels miss the rails, or None when both are inside RAIL_FRACTION."""
    high = float(vout[np.argmin(vin)])
    low = float(vout[np.argmax(vin)])
    reasons = []
    if high < (1 - RAIL_FRACTION) * vdd:
        reasons.append(f"output high only {high * 1e3:.0f} mV")
    if low > RAIL_FRACTION * vdd:
        reasons.append(f"output low still {low * 1e3:.0f} mV")
    return ", ".join(reasons) or None


# WORST-CASE PICKS

def worst_least(points, key):
    """The point with the least value of `key`, as (label, value)."""
    if not points:
        raise StudyError(f"no points to pick the least {key} from")
    label = min(points, key=lambda name: points[name][key])
    return label, points[label][key]


def worst_greatest(points, key):
    if not points:
        raise StudyError(f"no points to pick the greatest {key} from")
    label = max(points, key=lambda name: points[name][key])
    return label, points[label][key]


def worst_margin(points):
    """The smaller of NML and NMH over every point, as (label, edge, value)."""
    low_label, low = worst_least(points, "nml")
    high_label, high = worst_least(points, "nmh")
    if low <= high:
        return low_label, "NML", low
    return high_label, "NMH", high


# INVERTER RUN

def inverter_deck(corner, device, vdd, n_width=N_WIDTH, pairs=SIZING_PAIRS, temperatures=TEMPERATURES):
    far_loads = "\n".join(f"xfar{load}{copy} c{load} far{load}{copy} vpwr 0 inv"
                          for load in range(1, 5) for copy in range(1, 5))
    instances = "\n".join(f"xratio{index} vtcin ratio{index} vpwr 0 inv wp={wp} wn={wn}"
                          for index, (wp, wn) in enumerate(pairs))
    values = {
        "PDK_ROOT": model_library(), "OPTIONS": characterise.SPICE_OPTIONS, "CORNER": corner,
        "PMODEL": device.model,
        "WP": device.width, "LP": device.length, "WN": n_width, "LN": N_LENGTH,
        "VDD": vdd, "VSTEP": DC_STEP, "TEMPS": " ".join(str(t) for t in temperatures),
        "FAR_LOADS": far_loads, "RATIO_INSTANCES": instances,
        "RATIO_VECTORS": " ".join(ratio_vectors(pairs)),
        "HALF_FACTOR": HALF_PERIOD_FACTOR, "TRIES": SETTLE_TRIES,
        "POINTS": TRANSIENT_POINTS, "SETTLE_TOL": SETTLE_MOTION,
    }
    return render((BENCH / "inverter.sp.in").read_text(), values)


def ratio_vectors(pairs):
    return [f"v(ratio{index})" for index in range(len(pairs))]


def read_settle_lines(log, temperatures, point):
    settle = {}
    for line in log.splitlines():
        fields = line.split()
        if fields[:1] == ["SETTLE"]:
            if len(fields) != 5:
                raise StudyError(f"{point}: garbled settle line: {line.strip()}")
            try:
                settle[int(float(fields[1]))] = (int(fields[2]), int(fields[3]), float(fields[4]))
            except ValueError:
                raise StudyError(f"{point}: garbled settle line: {line.strip()}") from None
    for temperature in temperatures:
        if temperature not in settle:
            raise StudyError(f"{point} {temperature} C: no settle report from ngspice")
    return settle


def transfer_figures(vin, vout, vdd, point):
    """VM and margins of one transfer curve, or a failed status when its levels miss the rails."""
    vm = switching_threshold(vin, vout, point)
    failure = rail_failure(vin, vout, vdd)
    if failure:
        return {"switches": False, "failure": failure, "vm": vm}
    try:
        result = noise_margins(vin, vout, point)
    except NoMargin as error:
        return {"switches": False, "failure": str(error).split(": ", 1)[-1], "vm": vm}
    result.update({"switches": True, "failure": None})
    return result


def analyse_inverter(folder, log, device, corner, vdd, pairs=SIZING_PAIRS, temperatures=TEMPERATURES):
    """Figures of one corner and p device from the files of its run folder."""
    base = f"{device.name} {corner}"
    settle = read_settle_lines(log, temperatures, base)
    figures = {}
    for temperature in temperatures:
        point = f"{base} {temperature} C"
        settled, tries, half = settle[temperature]
        if settled != 1:
            raise StudyError(f"{point}: transient did not settle in {tries} tries")

        # TRANSFER CURVE AND LEAKAGE
        dc = read_wrdata(folder / f"dc-{temperature}.data",
                         ["v(vtcout)", "i(vddvtc)", "i(vnon)", "i(vpon)"] + ratio_vectors(pairs), point)
        vin = dc["scale"]
        if abs(vin[0]) > 1e-9 or abs(vin[-1] - vdd) > 1e-9:
            raise StudyError(f"{point}: transfer sweep runs from {vin[0]} to {vin[-1]} V")
        result = transfer_figures(vin, dc["v(vtcout)"], vdd, point)
        leak_low = -dc["i(vddvtc)"][0]
        leak_high = -dc["i(vddvtc)"][-1]
        if leak_low <= 0 or leak_high <= 0:
            raise StudyError(f"{point}: supply current has the wrong sign")
        result.update({
            "leak_low": float(leak_low), "leak_high": float(leak_high),
            "ion_n": float(abs(dc["i(vnon)"][0])), "ion_p": float(abs(dc["i(vpon)"][0])),
            "half_period": half, "tries": tries,
        })
        result["ratios"] = [
            dict(transfer_figures(vin, dc[f"v(ratio{index})"], vdd, f"{point} widths {wp}/{wn}"),
                 wp=wp, wn=wn)
            for index, (wp, wn) in enumerate(pairs)]

        # FANOUT-4 TRANSIENT
        tran = read_wrdata(folder / f"tran-{temperature}.data",
                           ["v(in)", "v(a)", "v(b)", "v(c1)"], point)
        second_edge = 1.05 * half
        end = 2.05 * half
        if abs(tran["scale"][-1] - end) > 1e-4 * end:
            raise StudyError(f"{point}: transient ends at {tran['scale'][-1]:.4g} s, not {end:.4g} s")
        for node in ("v(b)", "v(c1)"):
            check_settled(tran["scale"], tran[node], (second_edge, end), half, f"{point} {node}")
        if result["switches"]:
            result.update(edge_figures(tran["scale"], tran["v(in)"], tran["v(a)"], tran["v(b)"],
                                       vdd, point))
        figures[temperature] = result
    return figures


def run_inverter(corner, device, work, vdd, n_width=N_WIDTH, pairs=SIZING_PAIRS,
                 temperatures=TEMPERATURES, name=None):
    folder = work / (name or f"inverter-{device.name}-{corner}")
    deck = inverter_deck(corner, device, vdd, n_width, pairs, temperatures)
    log = run_ngspice(deck, folder, f"{device.name} {corner}")
    return analyse_inverter(folder, log, device, corner, vdd, pairs, temperatures)


# LENGTH RUN

def length_points():
    points = []
    for device in LENGTH_DEVICES:
        for length in LENGTHS:
            if length >= device.length:
                points.append((device, length))
    return points


def length_tag(device, length):
    flavour = "lvt" if device.name.endswith("_lvt") else ""
    return f"{device.polarity}{flavour}{round(length * 1000)}"


def length_deck(vdd, corner=LENGTH_CORNER, temperature=LENGTH_TEMPERATURE):
    lines = []
    for device, length in length_points():
        tag = length_tag(device, length)
        geometry = (f"w={device.width} l={length} ad={device.width * 0.29:.4g} as={device.width * 0.29:.4g} "
                    f"pd={2 * (device.width + 0.29):.4g} ps={2 * (device.width + 0.29):.4g}")
        if device.polarity == "n":
            lines += [f"von{tag} vpwr drain{tag} 0",
                      f"xon{tag} drain{tag} vpwr 0 0 {device.model} {geometry}",
                      f"vq{tag} ngate gate{tag} 0",
                      f"xq{tag} 0 gate{tag} 0 0 {device.model} {geometry}"]
        else:
            lines += [f"von{tag} drain{tag} 0 0",
                      f"xon{tag} drain{tag} 0 vpwr vpwr {device.model} {geometry}",
                      f"vq{tag} pgate gate{tag} 0",
                      f"xq{tag} vpwr gate{tag} vpwr vpwr {device.model} {geometry}"]
    tags = [length_tag(device, length) for device, length in length_points()]
    values = {
        "PDK_ROOT": model_library(), "OPTIONS": characterise.SPICE_OPTIONS, "CORNER": corner,
        "TEMP": temperature, "VDD": vdd,
        "RAMP_START": CHARGE_RAMP_START, "RAMP_END": CHARGE_RAMP_END,
        "TSTOP": CHARGE_STOP, "TSTEP": CHARGE_STEP, "DEVICES": "\n".join(lines),
        "ON_VECTORS": " ".join(f"i(von{tag})" for tag in tags),
        "CHARGE_VECTORS": " ".join(f"i(vq{tag})" for tag in tags),
    }
    return render((BENCH / "length.sp.in").read_text(), values)


def gate_charge(time_axis, current):
    """Charge delivered through the gate source, by the trapezoid rule."""
    time_axis = np.asarray(time_axis, float)
    current = np.asarray(current, float)
    return float(np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(time_axis)))


def analyse_length(folder, vdd):
    point = f"length sweep {LENGTH_CORNER} {LENGTH_TEMPERATURE} C"
    tags = [length_tag(device, length) for device, length in length_points()]
    on = read_wrdata(folder / "on.data", [f"i(von{tag})" for tag in tags], point)
    charge = read_wrdata(folder / "charge.data", [f"i(vq{tag})" for tag in tags], point)
    if charge["scale"][-1] < CHARGE_STOP * (1 - 1e-6):
        raise StudyError(f"{point}: gate ramp stopped at {charge['scale'][-1]:.4g} s")
    rows = []
    for device, length in length_points():
        tag = length_tag(device, length)
        current = abs(float(on[f"i(von{tag})"][0]))
        capacitance = abs(gate_charge(charge["scale"], charge[f"i(vq{tag})"])) / vdd
        if current <= 0 or capacitance <= 0:
            raise StudyError(f"{point} {device.name} L {length}: zero current or gate charge")
        rows.append({"device": device.name, "width": device.width, "length": length,
                     "current": current, "capacitance": capacitance,
                     "per_capacitance": current / capacitance})
    return rows


def run_length(work, vdd):
    folder = work / "length"
    run_ngspice(length_deck(vdd), folder, f"length sweep {LENGTH_CORNER} {LENGTH_TEMPERATURE} C")
    return analyse_length(folder, vdd)


# SUMMARY AND CHOICE

def flatten(figures):
    """Corner and temperature figures of one inverter keyed by a readable label."""
    return {f"{corner} {temperature} C": values
            for corner, temperatures in figures.items()
            for temperature, values in temperatures.items()}


def summarise(figures):
    points = flatten(figures)
    working = {label: values for label, values in points.items() if values["switches"]}
    summary = {"failures": [(label, values["failure"]) for label, values in points.items()
                            if not values["switches"]],
               "points": len(points)}
    summary["vm_low_at"], summary["vm_low"] = worst_least(points, "vm")
    summary["vm_high_at"], summary["vm_high"] = worst_greatest(points, "vm")
    low_label, leak_low = worst_greatest(points, "leak_low")
    high_label, leak_high = worst_greatest(points, "leak_high")
    if leak_low >= leak_high:
        summary.update(leak=leak_low, leak_at=low_label, leak_state="input low")
    else:
        summary.update(leak=leak_high, leak_at=high_label, leak_state="input high")
    if not working:
        summary.update(margin=None, delay=None)
        return summary
    summary["margin_at"], summary["margin_edge"], summary["margin"] = worst_margin(working)
    rise_label, rise = worst_greatest(working, "rise")
    fall_label, fall = worst_greatest(working, "fall")
    if rise >= fall:
        summary.update(delay=rise, delay_at=rise_label, delay_edge="rise")
    else:
        summary.update(delay=fall, delay_at=fall_label, delay_edge="fall")
    return summary


def sizing_table(figures):
    """Worst-case margin of every width pair of the ratio sweep, or the points where it fails."""
    pairs = [(row["wp"], row["wn"]) for row in figures["tt"][25]["ratios"]]
    rows = []
    for index, (wp, wn) in enumerate(pairs):
        points = {label: values["ratios"][index] for label, values in flatten(figures).items()}
        failures = [label for label, values in points.items() if not values["switches"]]
        row = {"wp": wp, "wn": wn, "ratio": wp / wn, "failures": failures,
               "vm_typical": figures["tt"][25]["ratios"][index]["vm"], "margin": None}
        if not failures:
            row["at"], row["edge"], row["margin"] = worst_margin(points)
        rows.append(row)
    return rows


def usable_pairs(rows, floor):
    """Width pairs that switch everywhere with at least `floor` of worst-case margin."""
    return [row for row in rows if row["margin"] is not None and row["margin"] >= floor]


def best_margin(rows):
    working = [row for row in rows if row["margin"] is not None]
    if not working:
        return None
    return max(working, key=lambda row: row["margin"])


def choose(sizing, summaries, floor):
    """The p device with a usable width pair; between two, the larger best margin, then the faster."""
    if len(sizing) != 2:
        raise StudyError(f"the choice needs two p devices, not {len(sizing)}")
    usable = [name for name, rows in sizing.items() if usable_pairs(rows, floor)]
    if not usable:
        raise StudyError("no p device has a width pair with the margin floor at every point")
    if len(usable) == 1:
        return usable[0], "usable"
    first, second = usable
    lead = best_margin(sizing[first])["margin"] - best_margin(sizing[second])["margin"]
    if abs(lead) >= MARGIN_LEAD:
        return (first if lead > 0 else second), "margin"
    first_delay, second_delay = summaries[first]["delay"], summaries[second]["delay"]
    if first_delay is None or second_delay is None or first_delay == second_delay:
        raise StudyError("the p devices tie on margin and cannot be told apart by delay")
    return (first if first_delay < second_delay else second), "delay"


def pick_sizing(candidates):
    """The candidate with the least worst-case FO4 delay; candidates carry a summary each."""
    if not candidates:
        raise StudyError("no width pair to pick a sizing from")
    return min(candidates, key=lambda row: (row["summary"]["delay"], -row["summary"]["margin"]))


# RUN

def run_tasks(tasks, jobs):
    """Run (function, arguments) tasks on at most `jobs` workers; every failure is named."""
    if not 1 <= jobs <= MAX_WORKERS:
        raise StudyError(f"jobs must be between 1 and {MAX_WORKERS}")
    results, failures = spice.run_tasks(tasks, jobs, StudyError)
    if failures:
        raise StudyError("; ".join(sorted(message for _, message in failures)))
    return results


def run_study(work, limits=operating.LIMITS, jobs=MAX_WORKERS):
    vdd, sign_off = operating_point(limits)
    floor = margin_floor(vdd)
    gmin = deck_gmin()
    model_library()
    work.mkdir(parents=True, exist_ok=True)

    # BOTH P DEVICES AT THE STUDY WIDTHS
    tasks = {("length", None): (run_length, (work, vdd))}
    for device in P_DEVICES:
        for corner in CORNERS:
            tasks[(device.name, corner)] = (run_inverter, (corner, device, work, vdd))
    results = run_tasks(tasks, jobs)
    lengths = results[("length", None)]
    figures = {device.name: {corner: results[(device.name, corner)] for corner in CORNERS}
               for device in P_DEVICES}
    summaries = {name: summarise(values) for name, values in figures.items()}
    sizing = {name: sizing_table(values) for name, values in figures.items()}
    choice, reason = choose(sizing, summaries, floor)

    # FO4 OF THE CHOSEN DEVICE AT EVERY USABLE WIDTH PAIR
    device = next(device for device in P_DEVICES if device.name == choice)
    candidates = usable_pairs(sizing[choice], floor)
    tasks = {}
    for row in candidates:
        sized = replace(device, width=row["wp"])
        for corner in CORNERS:
            tasks[(row["wp"], row["wn"], corner)] = (
                run_inverter, (corner, sized, work, vdd, row["wn"], (), TEMPERATURES,
                               f"sized-{choice}-{row['wp']}-{row['wn']}-{corner}"))
    results = run_tasks(tasks, jobs)
    for row in candidates:
        row["figures"] = {corner: results[(row["wp"], row["wn"], corner)] for corner in CORNERS}
        row["summary"] = summarise(row["figures"])
        own = row["summary"]["margin"]
        if own is None or abs(own - row["margin"]) > 0.5e-3:
            raise StudyError(f"{choice} widths {row['wp']}/{row['wn']}: margin of its own run "
                             f"disagrees with the ratio sweep")
    best = pick_sizing(candidates)

    return {"vdd": vdd, "floor": floor, "gmin": gmin, "sign_off": sign_off,
            "choice": choice, "reason": reason, "summaries": summaries, "sizing": sizing,
            "best": best, "lengths": lengths, "figures": figures}


# NOTE

def figure(value, scale):
    """Three significant figures, or the whole number above 1000, without exponent."""
    value = value * scale
    if abs(value) >= 100:
        return f"{value:.0f}"
    if abs(value) >= 10:
        return f"{value:.1f}"
    if abs(value) >= 1 or value == 0:
        return f"{value:.2f}"
    return f"{value:.{2 - math.floor(math.log10(abs(value)))}f}"


def millivolts(value):
    return f"{value * 1e3:.0f}"


def table(title, headers, rows):
    return "\n".join(rst.simple_table(headers, rows, title)) + "\n"


def point_rows(figures):
    rows = []
    for corner, temperatures in figures.items():
        for temperature, values in temperatures.items():
            if values["switches"]:
                cells = [millivolts(values["vm"]), millivolts(values["nml"]), millivolts(values["nmh"]),
                         figure(values["rise"], 1e9), figure(values["fall"], 1e9),
                         figure(values["rise_slew"], 1e9), figure(values["fall_slew"], 1e9)]
            else:
                cells = [millivolts(values["vm"])] + ["fails"] * 6
            cells += [figure(values["leak_low"], 1e12), figure(values["leak_high"], 1e12)]
            rows.append([corner, str(temperature)] + cells)
    return rows


POINT_HEADERS = ["corner", "T (C)", "VM (mV)", "NML (mV)", "NMH (mV)", "rise (ns)", "fall (ns)",
                 "rise slew (ns)", "fall slew (ns)", "leak in low (pA)", "leak in high (pA)"]


def spoken_list(items):
    items = list(items)
    if len(items) < 2:
        return "".join(items)
    return ", ".join(items[:-1]) + " and " + items[-1]


def failure_text(failures):
    return spoken_list(f"{label} ({reason})" for label, reason in failures)


def compare(word_less, word_more, ours, theirs):
    return word_less if ours < theirs else word_more


def point_label(label):
    corner, temperature, _ = label.split()
    return corner, int(temperature)


def leakage_note(record):
    """What gmin adds to the leakage figures at the study widths, and what the default would add."""
    vdd, gmin = record["vdd"], record["gmin"]
    leaks = [(f"{name} {label}, input {state}", values[f"leak_{state}"])
             for name, figures in record["figures"].items()
             for label, values in flatten(figures).items() for state in ("low", "high")]
    least_label, least = min(leaks, key=lambda item: item[1])
    below = sum(value < DEFAULT_GMIN * vdd for _, value in leaks)
    return (f"- Every deck sets gmin to {gmin:g} S, as characterisation does. ngspice places gmin across "
            f"each pn junction, and in a static inverter the drain junction of the off device holds the "
            f"whole supply, so gmin adds {figure(gmin * vdd, 1e15)} fA to every leakage figure. That is "
            f"{gmin * vdd / least * 100:.0f} % of the least one ({figure(least, 1e12)} pA, {least_label}). "
            f"ngspice's default of {DEFAULT_GMIN:g} S would add {figure(DEFAULT_GMIN * vdd, 1e12)} pA, "
            f"more than {below} of the {len(leaks)} leakage figures at the study widths.")


def write_note(record):
    command = record["command"]
    made = f"``{command}``"
    choice = record["choice"]
    other = next(device.name for device in P_DEVICES if device.name != choice)
    chosen = next(device for device in P_DEVICES if device.name == choice)
    figures = record["figures"]
    summaries = record["summaries"]
    ours, theirs = summaries[choice], summaries[other]
    best = record["best"]
    sized = best["summary"]
    study = next(row for row in record["sizing"][choice]
                 if abs(row["wp"] - chosen.width) < 1e-9 and abs(row["wn"] - N_WIDTH) < 1e-9)
    vdd = record["vdd"]
    floor = millivolts(record["floor"])
    out = [f".. generated by {command}", ""]

    # DECISION
    out += ["Device choice", "=============", ""]
    out += [f"The p device of lull_sc is sky130_fd_pr__{choice} at L = {chosen.length} um, beside "
            f"sky130_fd_pr__nfet_01v8_lvt at L = {N_LENGTH} um. Our inverter has a p width of "
            f"{best['wp']} um and an n width of {best['wn']} um. Every figure in this note was made "
            f"by {made}, which runs ngspice on the kit's models at VPWR = {vdd} V over the corners "
            f"{spoken_list(CORNERS)}, each at {spoken_list(str(t) for t in TEMPERATURES)} C.", ""]
    if choice != "pfet_01v8":
        out += ["The runs below favour it over pfet_01v8, the other p device studied.", ""]
    if record["reason"] == "usable":
        out += [f"We chose {choice} because it is the only candidate for which some width pair "
                f"switches at all {ours['points']} corner and temperature points with at least "
                f"{floor} mV of static noise margin.", ""]
    elif record["reason"] == "margin":
        out += [f"We chose {choice} because its best width pair keeps the larger worst-case static "
                f"noise margin over all {ours['points']} corner and temperature points.", ""]
    else:
        out += [f"We chose {choice} because both candidates keep about the same worst-case margin "
                f"and its worst-case FO4 delay is the shorter.", ""]

    bullets = []
    if theirs["failures"]:
        label = theirs["failures"][0][0]
        values = figures[other][label.split()[0]][int(label.split()[1])]
        bullets.append(
            f"At the study widths the inverter with {other} does not switch at "
            f"{failure_text(theirs['failures'])}. At {label} the supply current with the input high "
            f"is {figure(values['leak_high'], 1e9)} nA, while the n device carries "
            f"{figure(values['ion_n'], 1e9)} nA when fully on, so the held-off p device keeps the "
            f"output up.")
    other_best = best_margin(record["sizing"][other])
    if other_best is None:
        bullets.append(f"No width pair of the ratio sweep makes the {other} inverter switch at every point.")
    else:
        bullets.append(f"The best width pair of the sweep for {other} (p {other_best['wp']} um, "
                       f"n {other_best['wn']} um) keeps {millivolts(other_best['margin'])} mV "
                       f"of worst-case margin ({other_best['edge']} at {other_best['at']}).")
    if ours["margin"] is not None and theirs["margin"] is not None:
        bullets.append(
            f"Where it switches, {other} is {compare('slower', 'faster', ours['delay'], theirs['delay'])} "
            f"(worst FO4 {figure(theirs['delay'], 1e9)} ns against {figure(ours['delay'], 1e9)} ns at "
            f"the study widths) and {compare('leaks more', 'leaks less', ours['leak'], theirs['leak'])} "
            f"(worst {figure(theirs['leak'], 1e12)} pA against {figure(ours['leak'], 1e12)} pA).")
    bullets.append("The supply rule (Architecture of the lull_sc library, Operating point) keeps every "
                   "device in weak inversion and so also weighs against a low-threshold p device. "
                   "Thresholds are not measured by this study.")
    out += [f"- {bullet}" for bullet in bullets] + [""]

    # BENCHES
    out += ["Benches", "-------", ""]
    out += [
        "The decks are in benches/device_choice. Each ngspice process holds one corner and one p "
        "device and steps through the three temperatures with ``option temp``.",
        "",
        f"- The transfer curve is a DC sweep of one unloaded inverter in {DC_STEP * 1e3} mV steps. "
        f"VM is the point where VOUT = VIN. NML and NMH are taken at the two points around VM where "
        f"the gain is 1. An inverter whose output levels stay more than "
        f"{RAIL_FRACTION * 100:.0f} % of the supply from a rail, or whose curve has no unity-gain "
        f"point on one side of VM, is reported as failing at that point.",
        "- Leakage is the supply current of the same inverter at the two ends of the sweep.",
        leakage_note(record),
        "- FO4 delay is measured on a chain. A ramp drives an identical inverter with a fanout of 4, "
        "whose output drives the inverter under test. That inverter drives four copies of itself, "
        "each loaded by four more. Delays run from 50 % of the input to 50 % of the output, and "
        "slews from 20 % to 80 % of the output swing.",
        f"- The transient's half period starts at {HALF_PERIOD_FACTOR * 1e15:.0f} fF times VPWR over "
        f"the weaker on-current and is doubled, at most {SETTLE_TRIES} times, until the outputs "
        f"move less than {SETTLE_MOTION * 1e3:.0f} mV over the last tenth of each half period. "
        f"The time step is at most 1/{TRANSIENT_POINTS} of the run.",
        "- Source and drain areas assume 0.29 um of diffusion beyond the gate, as the kit's xschem "
        "device symbols do. Layout parasitics and mismatch are not included.",
        "",
        "BSIM4 prints parameter-check warnings for some bins of the kit's models (A2 above 1, "
        "negative Pdibl1 and Pdibl2). The study passes exactly these messages and fails on any "
        "other warning or error.",
        ""]

    # INVERTER FIGURES
    out += ["Inverter figures", "----------------", ""]
    p_widths = spoken_list(sorted({f"{device.width} um" for device in P_DEVICES}))
    out += [f"Both inverters have a p width of {p_widths} and an n width of {N_WIDTH} um, the study "
            f"widths. A point where the inverter does not switch has no margin or delay.", ""]
    for device in P_DEVICES:
        out += [table(f"Inverter with {device.name} (p {device.width} um, L {device.length} um; "
                      f"n {N_WIDTH} um, L {N_LENGTH} um), made by {made}",
                      POINT_HEADERS, point_rows(figures[device.name])), ""]
    summary_rows = []
    for device in P_DEVICES:
        summary = summaries[device.name]
        failing = ", ".join(label for label, _ in summary["failures"]) or "none"
        margin = (f"{millivolts(summary['margin'])} {summary['margin_edge']} {summary['margin_at']}"
                  if summary["margin"] is not None else "none")
        delay = (f"{figure(summary['delay'], 1e9)} {summary['delay_edge']} {summary['delay_at']}"
                 if summary["delay"] is not None else "none")
        summary_rows.append([device.name, failing, margin, delay,
                             f"{millivolts(summary['vm_low'])} to {millivolts(summary['vm_high'])}",
                             f"{figure(summary['leak'], 1e12)} {summary['leak_state']} {summary['leak_at']}"])
    out += [table(f"Worst cases at the study widths, made by {made}",
                  ["p device", "fails at", "worst margin (mV)", "worst FO4 (ns)", "VM (mV)",
                   "worst leakage (pA)"], summary_rows), ""]

    typical = figures[choice]["tt"][25]
    if (figures[choice]["sf"][25]["ion_n"] > typical["ion_n"] > figures[choice]["fs"][25]["ion_n"]
            and figures[choice]["fs"][25]["ion_p"] > typical["ion_p"] > figures[choice]["sf"][25]["ion_p"]):
        out += ["Note that in the kit's sf section the n device is the fast one and the p device the "
                "slow one, and fs is the reverse, as the on-currents show.", ""]
    current_rows = []
    for corner in CORNERS:
        values = [figures[device.name][corner][25] for device in P_DEVICES]
        current_rows.append([corner, figure(values[0]["ion_n"], 1e9)]
                            + [figure(value["ion_p"], 1e9) for value in values])
    out += [table(f"On-current at abs(VGS) = abs(VDS) = {vdd} V and 25 C, made by {made}",
                  ["corner", f"n {N_WIDTH} um (nA)"]
                  + [f"{device.name} {device.width} um (nA)" for device in P_DEVICES],
                  current_rows), ""]

    # LENGTH SWEEP
    out += ["Channel length", "--------------", ""]
    by_device = {}
    for row in record["lengths"]:
        by_device.setdefault(row["device"], []).append(row)
    n_rows = by_device[N_DEVICE.name]
    n_best = max(n_rows, key=lambda row: row["per_capacitance"])
    p_rows = by_device["pfet_01v8"]
    lvt_rows = by_device["pfet_01v8_lvt"]
    out += [
        f"Subthreshold delay is set by current per unit of gate capacitance, not per unit of width, "
        f"so the length sweep reports the current, the gate capacitance and their ratio, at "
        f"{LENGTH_CORNER} and {LENGTH_TEMPERATURE} C and at the study widths. The current is taken "
        f"at abs(VGS) = abs(VDS) = {vdd} V. The gate capacitance "
        f"is the charge drawn by the gate during a {(CHARGE_RAMP_END - CHARGE_RAMP_START) * 1e6:.0f} us "
        f"ramp over {vdd} V, with source, drain and body tied to the source rail, divided by {vdd} V. "
        f"It is the gate capacitance averaged over the swing at VDS = 0. Every length has its own "
        f"instance, because the binned models keep the bin chosen at load time when L is altered.",
        "",
        f"- pfet_01v8 gives {figure(p_rows[0]['per_capacitance'], 1e-6)} nA/fF at "
        f"{p_rows[0]['length']} um and {figure(p_rows[1]['per_capacitance'], 1e-6)} nA/fF at "
        f"{p_rows[1]['length']} um, so it stays at the shortest length.",
        f"- nfet_01v8_lvt gives {figure(n_rows[0]['per_capacitance'], 1e-6)} nA/fF at "
        f"{n_rows[0]['length']} um and the most, {figure(n_best['per_capacitance'], 1e-6)} nA/fF, "
        f"at {n_best['length']} um. A longer n device also has a lower threshold (Architecture of "
        f"the lull_sc library, Operating point), which the supply rule forbids, so it stays at "
        f"{N_LENGTH} um.",
        f"- pfet_01v8_lvt gives {figure(lvt_rows[0]['per_capacitance'], 1e-6)} nA/fF at "
        f"{lvt_rows[0]['length']} um, {lvt_rows[0]['per_capacitance'] / p_rows[0]['per_capacitance']:.0f} "
        f"times pfet_01v8, which is why it is fast where it switches.",
        ""]
    out += [table(f"Current per gate capacitance against L, made by {made}",
                  ["device", "W (um)", "L (um)", "current (nA)", "gate C (fF)", "current/C (nA/fF)"],
                  [[row["device"], f"{row['width']}", f"{row['length']}", figure(row["current"], 1e9),
                    f"{row['capacitance'] * 1e15:.3f}", figure(row["per_capacitance"], 1e-6)]
                   for row in record["lengths"]]), ""]

    # SIZING RULE
    out += ["Sizing rule", "-----------", ""]
    corner, temperature = point_label(study["at"])
    limit = figures[choice][corner][temperature]
    stronger, weaker = ("p", "n") if limit["ion_p"] > limit["ion_n"] else ("n", "p")
    ratio = max(limit["ion_p"], limit["ion_n"]) / min(limit["ion_p"], limit["ion_n"])
    out += [
        f"Our cells give the p and n devices of each stack position widths in the ratio "
        f"{best['wp']} to {best['wn']} (p/n = {best['ratio']:.2f}), and series stacks are widened "
        f"from there in the usual way.",
        "",
        f"At the study widths (p {chosen.width} um, n {N_WIDTH} um) the inverter keeps only "
        f"{millivolts(study['margin'])} mV of worst-case margin ({study['edge']} at {study['at']}). "
        f"There the {stronger} device carries {ratio:.0f} times the on-current of the {weaker} device "
        f"and VM sits at {millivolts(limit['vm'])} mV. We hold every cell to at least {floor} mV "
        f"({MARGIN_FRACTION * 100:.0f} % of the supply) at every point, a floor of our own. Among the "
        f"pairs of the sweep that meet it, p {best['wp']} um with n {best['wn']} um has the shortest "
        f"worst-case FO4 delay ({figure(sized['delay'], 1e9)} ns, {sized['delay_edge']} at "
        f"{sized['delay_at']}) and keeps {millivolts(sized['margin'])} mV ({sized['margin_edge']} at "
        f"{sized['margin_at']}). Wider n devices buy more margin at the cost of the rise delay "
        f"where the p device is weak.",
        ""]
    sign_off = []
    for corner, temperature in record["sign_off"]:
        new = best["figures"][corner][temperature]
        old = figures[choice][corner][temperature]
        sign_off.append(f"{corner} {temperature} C (rise {figure(new['rise'], 1e9)} ns and fall "
                        f"{figure(new['fall'], 1e9)} ns, against {figure(old['rise'], 1e9)} ns and "
                        f"{figure(old['fall'], 1e9)} ns at the study widths)")
    out += [f"At the sign-off corners the FO4 delays are {spoken_list(sign_off)}.", ""]
    out += [f"The ratio sweep holds the narrower device at {min(SIZING_PAIRS)[0]} um and widens the "
            f"other. It is a DC run of every pair at every point, in the same ngspice processes as "
            f"the inverter tables. The FO4 chain was run only for the pairs of {choice} that meet "
            f"the floor.", ""]
    for device in P_DEVICES:
        runs = {(row["wp"], row["wn"]): row for row in
                (usable_pairs(record["sizing"][choice], record["floor"]) if device.name == choice else [])}
        rows = []
        for row in record["sizing"][device.name]:
            if row["margin"] is None:
                margin = "fails at " + ", ".join(row["failures"])
            else:
                margin = f"{millivolts(row['margin'])} {row['edge']} {row['at']}"
            run = runs.get((row["wp"], row["wn"]))
            delay = (f"{figure(run['summary']['delay'], 1e9)} {run['summary']['delay_edge']} "
                     f"{run['summary']['delay_at']}" if run and "summary" in run else "not run")
            rows.append([f"{row['wp']}", f"{row['wn']}", f"{row['ratio']:.2f}", margin,
                         millivolts(row["vm_typical"]), delay])
        out += [table(f"Width ratio with {device.name}, made by {made}",
                      ["p W (um)", "n W (um)", "p/n", "worst margin (mV)", "VM tt 25 C (mV)",
                       "worst FO4 (ns)"], rows), ""]
    out += [table(f"Inverter with {choice} at the chosen widths (p {best['wp']} um, n {best['wn']} um), "
                  f"made by {made}", POINT_HEADERS, point_rows(best["figures"])), ""]
    return "\n".join(out).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--work", default=str(REPOSITORY / "build" / "device_choice"), help="run folder")
    parser.add_argument("--doc", help="note to write, for example doc/device_choice.rst")
    parser.add_argument("--jobs", type=int, default=MAX_WORKERS, help="ngspice processes at once")
    parser.add_argument("--limits", default=str(operating.LIMITS),
                        help="limits file that gives the supply and the signed-off corners")
    arguments = parser.parse_args(argv)
    command = " ".join([COMMAND] + list(sys.argv[1:] if argv is None else argv))

    start = time.monotonic()
    children_before = os.times()
    try:
        record = run_study(Path(arguments.work), arguments.limits, arguments.jobs)
    except StudyError as error:
        print(f"device study failed: {error}", file=sys.stderr)
        return 1
    children_after = os.times()
    wall = time.monotonic() - start
    cpu = (children_after.children_user - children_before.children_user
           + children_after.children_system - children_before.children_system)

    record.update(command=command, wall_seconds=wall, process_seconds=cpu)
    (Path(arguments.work) / "results.json").write_text(json.dumps(record, indent=1))
    if arguments.doc:
        Path(arguments.doc).write_text(write_note(record))

    for name, summary in record["summaries"].items():
        for label, failure in summary["failures"]:
            print(f"{name} does not switch at {label}: {failure}")
        if summary["margin"] is not None:
            print(f"{name}: worst margin {summary['margin'] * 1e3:.1f} mV ({summary['margin_edge']} at "
                  f"{summary['margin_at']}), worst FO4 {summary['delay'] * 1e9:.1f} ns "
                  f"({summary['delay_edge']} at {summary['delay_at']})")
        print(f"{name}: worst leakage {summary['leak'] * 1e12:.0f} pA "
              f"({summary['leak_state']} at {summary['leak_at']})")
    best = record["best"]
    print(f"choice: {record['choice']} (by {record['reason']}); widths p {best['wp']} um, "
          f"n {best['wn']} um: worst margin {best['summary']['margin'] * 1e3:.1f} mV, "
          f"worst FO4 {best['summary']['delay'] * 1e9:.1f} ns")
    print(f"wall time {wall:.1f} s, ngspice process time {cpu / 60:.2f} core-minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
