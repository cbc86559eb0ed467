import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from lullcarry import groupfloor, kit, operating
from lullcarry import registerfloor as rf
from lullcarry.registerfloor import FloorError, Point

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases" / "registerfloor"
SUPPLY = 0.55
PERIOD = 1e-3  # s
RAMP = 1e-6  # s
DELAY = 20e-6  # s
TRANSITION = 4e-6  # s, Q from rail to rail


# SYNTHETIC WAVEFORMS
# An ideal register on a 0.1 us grid: the clock of the bench, and Q moving in
# a straight line centred DELAY after each clock edge crosses half the supply.

def clock_wave(time_axis, supply=SUPPLY):
    corners = [(0.0, 0.0)]
    for edge in range(1, len(rf.CAPTURED) + 1):
        start = edge * PERIOD
        corners += [(start, 0.0), (start + RAMP, supply),
                    (start + PERIOD / 2, supply), (start + PERIOD / 2 + RAMP, 0.0)]
    corners.append((rf.stop_time(PERIOD), 0.0))
    times, levels = zip(*corners)
    return np.interp(time_axis, times, levels)


def register_wave(time_axis, supply=SUPPLY, delay=DELAY, values=rf.CAPTURED):
    corners = [(0.0, 0.0)]
    previous = 0
    for edge, value in enumerate(values, start=1):
        centre = edge * PERIOD + RAMP / 2 + delay
        if value != previous:
            corners += [(centre - TRANSITION / 2, previous * supply),
                        (centre + TRANSITION / 2, value * supply)]
        previous = value
    corners.append((rf.stop_time(PERIOD), previous * supply))
    times, levels = zip(*corners)
    return np.interp(time_axis, times, levels)


def waveform(supply=SUPPLY, **register):
    time_axis = np.linspace(0.0, rf.stop_time(PERIOD), 40001)
    return {"time": time_axis, "v(clk)": clock_wave(time_axis, supply),
            "v(d)": np.zeros_like(time_axis), "v(reset_b)": np.full_like(time_axis, supply),
            "v(q)": register_wave(time_axis, supply, **register)}


def set_q(wave, start, stop, level):
    inside = (wave["time"] >= start) & (wave["time"] <= stop)
    wave["v(q)"][inside] = level


# JUDGE

def test_ideal_register_passes_with_hand_delays():
    point = rf.judge(waveform(), SUPPLY, PERIOD, RAMP)
    assert point.passed, point.reason
    # Straight lines: Q crosses half the supply DELAY after the clock does.
    assert point.delays == pytest.approx([DELAY] * 3, abs=1e-9)
    assert point.delay == pytest.approx(DELAY, abs=1e-9)


def test_slower_register_reports_its_own_delay():
    point = rf.judge(waveform(delay=3 * DELAY), SUPPLY, PERIOD, RAMP)
    assert point.passed
    assert point.delays == pytest.approx([3 * DELAY] * 3, abs=1e-9)


def test_output_that_has_not_settled_at_the_falling_edge_fails():
    # Q is still on its way up when the clock falls, at 80 % of the supply.
    wave = waveform()
    slow = (wave["time"] >= PERIOD) & (wave["time"] <= 1.5 * PERIOD + 0.05 * PERIOD)
    fraction = (wave["time"][slow] - PERIOD) / (0.5 * PERIOD) * 0.8
    wave["v(q)"][slow] = np.minimum(fraction, 1.0) * SUPPLY
    point = rf.judge(wave, SUPPLY, PERIOD, RAMP)
    assert not point.passed
    assert "expected high after edge 1" in point.reason


def test_output_that_loses_its_value_after_the_falling_edge_fails():
    wave = waveform()
    time_axis = wave["time"]
    decay = time_axis > 1.6 * PERIOD
    wave["v(q)"] = np.where(decay & (time_axis < 2 * PERIOD),
                            SUPPLY * np.exp(-(time_axis - 1.6 * PERIOD) / (0.1 * PERIOD)),
                            wave["v(q)"])
    point = rf.judge(wave, SUPPLY, PERIOD, RAMP)
    assert not point.passed
    assert "after edge 1" in point.reason


@pytest.mark.parametrize("level, passes", [
    ((1 - rf.RAIL_BAND) * SUPPLY - 1e-4, False),
    ((1 - rf.RAIL_BAND) * SUPPLY + 1e-4, True),
])
def test_high_band_edge(level, passes):
    wave = waveform()
    set_q(wave, 1.8 * PERIOD, 1.81 * PERIOD, level)
    assert rf.judge(wave, SUPPLY, PERIOD, RAMP).passed is passes


@pytest.mark.parametrize("level, passes", [
    (rf.RAIL_BAND * SUPPLY + 1e-4, False),
    (rf.RAIL_BAND * SUPPLY - 1e-4, True),
])
def test_low_band_edge(level, passes):
    wave = waveform()
    set_q(wave, 2.8 * PERIOD, 2.81 * PERIOD, level)
    assert rf.judge(wave, SUPPLY, PERIOD, RAMP).passed is passes


def test_output_high_before_the_first_edge_fails():
    wave = waveform()
    set_q(wave, 0.8 * PERIOD, 0.9 * PERIOD, SUPPLY)
    point = rf.judge(wave, SUPPLY, PERIOD, RAMP)
    assert not point.passed
    assert "from reset" in point.reason


def test_output_that_follows_d_fails():
    # Q takes the value of edge 2 while the clock is still low after edge 1.
    wave = waveform()
    set_q(wave, 1.8 * PERIOD, 2 * PERIOD, 0.0)
    assert not rf.judge(wave, SUPPLY, PERIOD, RAMP).passed


def test_clock_below_the_supply_fails():
    with pytest.raises(FloorError, match="supply was not set"):
        rf.judge(waveform(supply=0.5), SUPPLY, PERIOD, RAMP)


def test_short_transient_fails():
    wave = waveform()
    short = wave["time"] <= 3.5 * PERIOD
    with pytest.raises(FloorError, match="transient ends"):
        rf.judge({name: values[short] for name, values in wave.items()}, SUPPLY, PERIOD, RAMP)


# NGSPICE OUTPUT

def test_readable_waveform():
    wave = rf.read_waveform(CASES / "readable.data", 1e-6)
    assert list(wave) == ["time", *rf.SIGNALS]
    assert wave["v(clk)"][-1] == pytest.approx(0.11)


@pytest.mark.parametrize("case, message", [
    ("garbled.data", "unreadable number"),
    ("wrong_columns.data", "columns"),
    ("short_row.data", "4 columns instead of 5"),
    ("absent.data", "waveform missing"),
])
def test_bad_waveform_fails(case, message):
    with pytest.raises(FloorError, match=message):
        rf.read_waveform(CASES / case, 1e-6)


def test_time_step_past_the_limit_fails():
    with pytest.raises(FloorError, match="longer than the limit"):
        rf.read_waveform(CASES / "readable.data", 7.9e-7)


def test_model_check_warning_passes():
    rf.check_spice_output((CASES / "model_check.txt").read_text(), "in a test")


@pytest.mark.parametrize("case", ["convergence.txt", "other_warning.txt"])
def test_spice_trouble_fails(case):
    with pytest.raises(FloorError):
        rf.check_spice_output((CASES / case).read_text(), "in a test")


def stand_in(monkeypatch, tmp_path, script):
    folder = tmp_path / "bin"
    folder.mkdir()
    shutil.copy(CASES / script, folder / "ngspice")
    monkeypatch.setenv("PATH", f"{folder}:/usr/bin:/bin")
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    (run_dir / "register.spice").write_text("* stand-in deck\n.end\n")
    return run_dir


@pytest.mark.parametrize("script, message", [
    ("ngspice_silent", "ngspice ended"),
    ("ngspice_nodata", "waveform missing"),
    ("ngspice_garbled", "unreadable number"),
])
def test_bad_ngspice_run_fails(monkeypatch, tmp_path, script, message):
    run_dir = stand_in(monkeypatch, tmp_path, script)
    with pytest.raises(FloorError, match=message):
        runner = rf.Spice(run_dir / "register.spice", run_dir)
        try:
            runner.point(SUPPLY, PERIOD, RAMP)
        finally:
            runner.close(check=False)


def test_missing_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(FloorError, match="not found"):
        rf.Spice(tmp_path / "register.spice", tmp_path)


# SEARCH

def synthetic_register(floor, delay):
    """A register that works above its floor when half a period covers its delay."""
    runs = []

    def evaluate(supply, period, ramp):
        runs.append((supply, period, ramp))
        passed = supply >= floor and period / 2 > delay
        return Point(supply, passed, "" if passed else "synthetic", [delay] * 3 if passed else [])
    return evaluate, runs


def test_search_scales_the_period_and_brackets_the_floor():
    evaluate, runs = synthetic_register(0.4668, 30e-6)
    period, top, floor, below, coarse, coarse_fail, coarse_pass = rf.search(evaluate, SUPPLY)
    # Calibration runs at 10, 40 and 160 us; the last is the first with half a period over 30 us.
    assert [period for _, period, _ in runs[:3]] == pytest.approx([10e-6, 40e-6, 160e-6])
    assert [ramp for _, _, ramp in runs[:3]] == pytest.approx([10e-9, 40e-9, 160e-9])
    assert period == pytest.approx(rf.PERIOD_FACTOR * 30e-6)
    assert [ramp for _, used, ramp in runs if used == period] == pytest.approx(
        [rf.RAMP_FACTOR * 30e-6] * (2 + rf.BISECTION_STEPS + 4))
    assert top.passed and top.supply == SUPPLY
    assert below < 0.4668 <= floor.supply
    assert (coarse_fail, coarse_pass) == (0.45, 0.50)
    # The bracket ends are shared with the coarse sweep and run once.
    bench = [supply for supply, used, _ in runs if used == period]
    assert len(bench) == len(set(bench)) == 2 + rf.BISECTION_STEPS + 4


def test_register_that_never_works_fails():
    evaluate, _ = synthetic_register(0.60, 30e-6)
    with pytest.raises(FloorError, match="fails at the locked supply"):
        rf.search(evaluate, SUPPLY)


def test_edges_longer_than_a_quarter_period_fail():
    evaluate, runs = synthetic_register(0.4668, 30e-6)
    with pytest.raises(FloorError, match="quarter"):
        rf.search(evaluate, SUPPLY, period_factor=4, ramp_factor=1)
    assert not runs


@pytest.mark.parametrize("floor, odd, setting, message", [
    (0.29, None, {}, "ss: passes at the bottom of the bracket, 0.3000 V"),
    (0.42, 0.50, {}, "ss: the sweep is not monotonic: it passes at 0.450 V and fails above, at 0.500 V"),
    (0.4668, None, {"COARSE_STEP": 0.0}, "ss: sweep 0.3000..0.5500 V in steps of 0.0 V is empty"),
    (0.4668, None, {"COARSE_STEP": 0.25}, "ss: sweep 0.3000..0.5500 V has only 2 points"),
])
def test_search_error_fails_the_command(monkeypatch, tmp_path, capsys, floor, odd, setting, message):
    # Synthetic corners stand in for ngspice. The bisection never visits the
    # odd supply, which fails at the bench period.
    evaluate, _ = synthetic_register(floor, 30e-6)

    def register(supply, period, ramp):
        point = evaluate(supply, period, ramp)
        if supply == odd and period > 1e-3:
            point.passed = False
        return point

    def corner(process, temp, supply, *rest):
        rf.search(register, supply)

    for name, value in setting.items():
        monkeypatch.setattr(rf, name, value)
    monkeypatch.setattr(rf, "run_corner", corner)
    assert rf.main(["--workdir", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert error.startswith("register floor: FAIL: ")
    assert message in error


# WORST FLOOR AND SUPPLY RULE

@pytest.mark.parametrize("floors, worst", [
    ({"ss": 0.4680, "sf": 0.4621, "fs": 0.4328}, ("ss", 0.4680)),
    ({"fs": 0.4328, "sf": 0.4621, "ss": 0.4680}, ("ss", 0.4680)),
    ({"ss": 0.4621, "sf": 0.4680, "fs": 0.4328}, ("sf", 0.4680)),
    ({"fs": 0.4328, "sf": 0.4680, "ss": 0.4621}, ("sf", 0.4680)),
    ({"fs": 0.4700, "sf": 0.4621, "ss": 0.4680}, ("fs", 0.4700)),
    ({"fs": 0.4680, "ss": 0.4680}, ("ss", 0.4680)),
])
def test_worst_floor(floors, worst):
    assert rf.worst_floor(floors) == worst


def test_headroom_against_hand_value():
    # 0.55 / 0.467 = 1.177730, so 17.773 % above the floor.
    assert rf.headroom(0.55, 0.467) == pytest.approx(17.773, abs=1e-3)
    assert rf.headroom(0.50, 0.467) == pytest.approx(7.066, abs=1e-3)


@pytest.mark.parametrize("ratio, meets", [(1.1499, False), (1.1501, True)])
def test_headroom_limit(ratio, meets):
    assert rf.meets_register_bound(0.55, 0.55 / ratio) is meets


@pytest.mark.parametrize("floor, supply", [(0.467, 0.55), (0.4782, 0.55), (0.4783, 0.60), (0.40, 0.50)])
def test_lowest_supply_step(floor, supply):
    # 1.15 x 0.4782 = 0.54993 V and 1.15 x 0.4783 = 0.55005 V.
    assert rf.lowest_supply(floor) == pytest.approx(supply)


def test_headroom_of_a_zero_floor_fails():
    with pytest.raises(FloorError):
        rf.headroom(0.55, 0.0)


def test_bound_is_the_supply_over_one_point_one_five():
    assert rf.bound(0.55) == 0.55 / 1.15
    assert rf.bound(0.55) == pytest.approx(0.4782609, abs=1e-7)


@pytest.mark.parametrize("offset, meets", [(-1e-6, True), (1e-6, False)])
def test_bound_and_headroom_are_one_rule(offset, meets):
    assert rf.meets_register_bound(0.55, rf.bound(0.55) + offset) is meets


@pytest.mark.parametrize("supply", [0.0, -0.55])
def test_bound_of_no_supply_fails(supply):
    with pytest.raises(FloorError):
        rf.bound(supply)


def test_bench_timing_from_the_calibration():
    evaluate, runs = synthetic_register(0.4668, 30e-6)
    period, ramp = rf.bench_timing(evaluate, SUPPLY)
    assert (period, ramp) == pytest.approx((rf.PERIOD_FACTOR * 30e-6, rf.RAMP_FACTOR * 30e-6))
    assert [supply for supply, _, _ in runs] == [SUPPLY] * 3


def corner(process, floor, below):
    top = Point(SUPPLY, True, "", [40e-6] * 3)
    bottom = Point(floor, True, "", [400e-6] * 3)
    return rf.Corner(process, 0.0, 16e-3, top, bottom, below, {}, 0.45, 0.50, 1.0)


def test_figures_name_the_worst_corner_and_headroom():
    corners = [corner("ss", 0.4621, 0.4602), corner("sf", 0.4680, 0.4660), corner("fs", 0.4328, 0.4309)]
    lines, worst = rf.figures(corners, SUPPLY)
    values = {name: value for name, value, _ in lines}
    assert worst == "sf"
    assert values["floor_worst"] == 0.4680
    assert values["headroom_pct"] == pytest.approx((0.55 / 0.4680 - 1) * 100)
    assert values["tcq_floor_ss_us"] == pytest.approx(400)
    text = rf.table(corners, SUPPLY, "python3 -m lullcarry.registerfloor --table x.inc", {"deck": "0" * 64})
    assert text.splitlines()[0] == ".. generated by python3 -m lullcarry.registerfloor --table x.inc"
    assert text.splitlines()[2:4] == [
        ".. study record of the run, which python3 -m lullcarry.registerfloor --bound checks; digests are sha256",
        "   deck = " + "0" * 64]


# OPERATING POINT AND DECK

def test_operating_point_from_the_locked_limits():
    assert rf.operating_point() == (pytest.approx(0.55), 0)


def test_changed_limits_move_the_supply(tmp_path):
    copy = tmp_path / "lull_sc.limits.toml"
    shutil.copy(operating.LIMITS, copy)
    copy.write_text(copy.read_text().replace("vdd = 0.55", "vdd = 0.6"))
    assert rf.operating_point(copy)[0] == pytest.approx(0.6)


def test_limits_without_a_slow_corner_fail():
    with pytest.raises(FloorError, match="process ss"):
        rf.operating_point(CASES / "no_ss.toml")
    assert rf.main(["--limits", str(CASES / "no_ss.toml")]) == 1


def test_kit_register_ports():
    library = Path(rf.kit.model_root(FloorError)) / rf.CELL_LIBRARY
    assert rf.cell_ports(library) == ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]


@pytest.mark.parametrize("case, message", [
    ("nokit_cells.spice", "0 definitions"),
    ("wrong_ports.spice", "has ports"),
    ("absent.spice", "cannot read"),
])
def test_bad_cell_library_fails(case, message):
    with pytest.raises(FloorError, match=message):
        rf.cell_ports(CASES / case)


def test_d_follows_the_captured_values():
    assert rf.d_points() == (
        "0 0 {0.75*period} 0 {0.75*period+ramp} {supply} "
        "{1.75*period} {supply} {1.75*period+ramp} 0 "
        "{2.75*period} 0 {2.75*period+ramp} {supply}")


def test_deck_names_the_corner_and_the_register(tmp_path):
    deck = tmp_path / "register.spice"
    rf.write_deck(deck, "sf", 0, SUPPLY)
    text = deck.read_text()
    assert "$" not in text
    assert text.splitlines()[0].startswith("* python3 -m lullcarry.registerfloor:")
    assert "\n".join(kit.model_lines("sf", FloorError)) + "\n" in text
    assert ".lib " not in text
    assert ".temp 0\n" in text
    assert "xdut clk d reset_b 0 0 vpwr vpwr q sky130_fd_sc_hd__dfrtp_1\n" in text
    assert ".option gmin=1e-15\n" in text


def test_deck_takes_the_register_from_a_given_netlist(tmp_path):
    deck = tmp_path / "register.spice"
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "wrong_ports.spice").read_text())
    with pytest.raises(FloorError, match="has ports"):
        rf.write_deck(deck, "ss", 0, SUPPLY, netlist)
    library = Path(rf.kit.model_root(FloorError)) / rf.CELL_LIBRARY
    shutil.copy(library, netlist)
    rf.write_deck(deck, "ss", 0, SUPPLY, netlist)
    assert f".include {netlist}\n" in deck.read_text()


# BOUND RUN
# A synthetic register stands in for ngspice, as in the search tests above.

BOUND = SUPPLY / 1.15


def test_bound_run_takes_the_search_period():
    search, search_runs = synthetic_register(0.4668, 30e-6)
    period, *_ = rf.search(search, SUPPLY)
    evaluate, runs = synthetic_register(0.4668, 30e-6)
    found, top, bottom = rf.bound_points(evaluate, SUPPLY, BOUND)
    assert found == period == pytest.approx(rf.PERIOD_FACTOR * 30e-6)
    # Calibration as in the search, then the supply and the bound at the bench period.
    assert runs[:3] == search_runs[:3]
    assert runs[3:] == [(SUPPLY, period, rf.RAMP_FACTOR * 30e-6), (BOUND, period, rf.RAMP_FACTOR * 30e-6)]
    assert runs[3] in search_runs
    assert top.passed and bottom.passed


@pytest.mark.parametrize("floor, passes", [
    (BOUND - 1e-9, True),
    (BOUND, True),
    (BOUND + 1e-9, False),
    (BOUND + 1e-3, False),
])
def test_bound_just_past_the_floor(floor, passes):
    evaluate, runs = synthetic_register(floor, 30e-6)
    _, top, bottom = rf.bound_points(evaluate, SUPPLY, rf.bound(SUPPLY))
    assert top.passed
    assert bottom.supply == runs[-1][0] == 0.55 / 1.15
    assert bottom.passed is passes


def slow_register(longest):
    """A register that passes at 0.40 V and above, but only with periods up to `longest`."""
    def evaluate(supply, period, ramp):
        passed = supply >= 0.40 and period / 2 > 30e-6 and period <= longest
        return Point(supply, passed, "" if passed else "synthetic", [30e-6] * 3 if passed else [])
    return evaluate


@pytest.mark.parametrize("evaluate, message", [
    (synthetic_register(0.5501, 30e-6)[0], "fails at the locked supply 0.5500 V with every calibration period"),
    (slow_register(1e-3), "fails at the locked supply 0.5500 V with the bench period"),
])
def test_failure_at_the_locked_supply(evaluate, message):
    with pytest.raises(FloorError, match=message):
        rf.bound_points(evaluate, SUPPLY, BOUND)


def test_point_sends_the_bound_in_full(tmp_path):
    runner = object.__new__(rf.Spice)
    runner.run_dir, runner.steps, runner.count = tmp_path, 4000, 0
    sent = []
    runner.send = lambda commands: sent.extend(commands) or ""
    with pytest.raises(FloorError, match="waveform missing"):
        runner.point(BOUND, PERIOD, RAMP)
    assert sent[0] == "alterparam supply = 0.47826086956521746"
    assert float(sent[0].split("=")[1]) == 0.55 / 1.15


def bound_corner(process, floor, delay=30e-6):
    evaluate, runs = synthetic_register(floor, delay)
    period, top, bottom = rf.bound_points(evaluate, SUPPLY, BOUND)
    return rf.BoundCorner(process, 0.0, period, top, bottom, 1.0, len(runs))


@pytest.mark.parametrize("floors, failing", [
    ({"ss": 0.4680, "sf": 0.4621, "fs": 0.4328}, []),
    ({"ss": BOUND + 1e-6, "sf": BOUND - 1e-6, "fs": 0.4328}, ["ss"]),
    ({"ss": BOUND - 1e-6, "sf": BOUND + 1e-6, "fs": 0.4328}, ["sf"]),
    ({"ss": 0.49, "sf": 0.40, "fs": 0.50}, ["ss", "fs"]),
])
def test_bound_figures_count_the_failures(floors, failing):
    corners = [bound_corner(process, floor) for process, floor in floors.items()]
    values = {name: value for name, value, _ in rf.bound_figures(corners, SUPPLY, BOUND)}
    assert values["bound_v"] == BOUND
    assert values["bound_failures"] == len(failing)
    for process in floors:
        assert values[f"pass_supply_{process}"] == 1
        assert values[f"pass_bound_{process}"] == int(process not in failing)


@pytest.mark.parametrize("delays", [(30e-6, 60e-6), (60e-6, 30e-6)])
def test_bound_figures_keep_each_process_apart(delays):
    corners = [bound_corner("ss", 0.40, delays[0]), bound_corner("sf", 0.40, delays[1]), bound_corner("fs", 0.40)]
    values = {name: value for name, value, _ in rf.bound_figures(corners, SUPPLY, BOUND)}
    assert values["tcq_supply_ss_us"] == pytest.approx(delays[0] * 1e6)
    assert values["tcq_supply_sf_us"] == pytest.approx(delays[1] * 1e6)
    assert values["period_sf_us"] == pytest.approx(rf.PERIOD_FACTOR * delays[1] * 1e6)


@pytest.fixture(scope="module")
def record():
    return rf.study_record(SUPPLY, 0)


def changed_inputs(study, now):
    return groupfloor.changed_inputs(groupfloor.read_record(study), now, study)


@pytest.fixture
def study(tmp_path, record):
    table = tmp_path / "floors.inc"
    table.write_text("\n".join([".. generated by a test", "", *rf.record_lines(record), "", "text", ""]))
    return table


def bound_command(tmp_path, study, *more):
    return rf.main(["--workdir", str(tmp_path), "--bound", "--study", str(study), *more])


@pytest.mark.parametrize("floors, failures", [
    ({"ss": 0.4680, "sf": 0.4621, "fs": 0.4328}, 0),
    ({"ss": 0.4680, "sf": BOUND + 1e-6, "fs": 0.4328}, 1),
])
def test_bound_command_prints_the_figures(tmp_path, capsys, monkeypatch, study, floors, failures):
    def corner_run(process, temp, supply, bound_supply, run_dir, *rest):
        assert (supply, bound_supply, temp) == (SUPPLY, BOUND, 0)
        return bound_corner(process, floors[process])

    monkeypatch.setattr(rf, "run_bound_corner", corner_run)
    assert bound_command(tmp_path, study) == 0
    out = capsys.readouterr().out
    assert "bound_v = 0.478261\n" in out
    assert "pass_supply_sf = 1\n" in out
    assert f"pass_bound_sf = {1 - failures}\n" in out
    assert f"bound_failures = {failures}\n" in out
    assert "tcq_supply_ss_us = 30.00\n" in out
    assert "ngspice 3.0 s in 15 runs" in out
    assert "headroom_pct" not in out and "floor_" not in out


def test_bound_command_fails_at_the_locked_supply(tmp_path, capsys, monkeypatch, study):
    def corner_run(process, temp, supply, bound_supply, *rest):
        evaluate, _ = synthetic_register(0.56 if process == "fs" else 0.40, 30e-6)
        rf.bound_points(evaluate, supply, bound_supply)

    monkeypatch.setattr(rf, "run_bound_corner", corner_run)
    assert bound_command(tmp_path, study) == 1
    error = capsys.readouterr().err
    assert error.startswith("register floor: FAIL: ")
    assert "fs: the register fails at the locked supply 0.5500 V" in error


def no_run(*arguments):
    raise AssertionError("a corner ran")


GROUP_CASES = Path(__file__).parent / "cases" / "groupfloor"


@pytest.mark.parametrize("more, message", [
    (["--table", "x.inc"], "--table writes the floors"),
    (["--steps", "16000"], "setting steps (4000 in the study, 16000 now)"),
    (["--period-factor", "1600"], "setting period_factor (400 in the study, 1600 now)"),
    (["--limits", str(CASES / "no_ss.toml")], "process ss"),
    (["--netlist", str(CASES / "wrong_ports.spice")], "has ports"),
    (["--netlist", str(CASES / "absent.spice")], "cannot read"),
])
def test_bound_command_fails_before_any_run(tmp_path, capsys, monkeypatch, study, more, message):
    monkeypatch.setattr(rf, "run_bound_corners", no_run)
    assert bound_command(tmp_path, study, *more) == 1
    error = capsys.readouterr().err
    assert error.startswith("register floor: FAIL: ") and message in error


@pytest.mark.parametrize("case, message", [
    (CASES / "absent.inc", "cannot read the study table"),
    (GROUP_CASES / "record_none.inc", "0 study records, expected one"),
    (GROUP_CASES / "record_twice.inc", "2 study records, expected one"),
    (GROUP_CASES / "record_unreadable.inc", "unreadable line in the study record"),
    (ROOT / "doc" / "register_floors_group.inc", "lacks cell sky130_fd_sc_hd__dfrtp_1 and holds unknown cell lull_sc__gcarry2inv_1"),
])
def test_bound_command_fails_on_a_bad_study_table(tmp_path, capsys, monkeypatch, case, message):
    monkeypatch.setattr(rf, "run_bound_corners", no_run)
    assert bound_command(tmp_path, case) == 1
    assert message in capsys.readouterr().err


def test_bound_command_without_a_kit_fails(tmp_path, capsys, monkeypatch, study):
    monkeypatch.setattr(rf, "run_bound_corners", no_run)
    monkeypatch.delenv("PDK_ROOT")
    assert bound_command(tmp_path, study) == 1
    assert "PDK_ROOT is not set" in capsys.readouterr().err


# STUDY RECORD

def test_record_names_every_input(record):
    assert list(record)[:6] == ["cell sky130_fd_sc_hd__dfrtp_1", "models ss", "models sf", "models fs", "deck",
                                "simulator"]
    assert record["simulator"].startswith("ngspice-")
    assert record["setting steps"] == "4000" and record["setting period_factor"] == "400"
    assert all(groupfloor.DIGEST.fullmatch(record[name]) for name in list(record)[:5])
    assert len(set(list(record.values())[:5])) == 5


def test_matching_record_passes(study, record):
    rf.check_record(study, rf.study_record(SUPPLY, 0))


@pytest.mark.parametrize("ends", [".ends", f".ends {rf.CELL}", f".ENDS {rf.CELL}  "])
def test_record_of_signoffs_netlist_is_the_same(tmp_path, record, ends):
    # Sign-off passes the register alone, in a file under its own run folder,
    # and names the cell on its .ends line.
    library = Path(rf.register_source())
    text = library.read_text(errors="replace")
    start = text.index(f".subckt {rf.CELL} ")
    single = tmp_path / "elsewhere" / "cells.spice"
    single.parent.mkdir()
    single.write_text("* The cells of bench register_floor\n" + text[start:text.index(".ends", start)] + ends + "\n")
    assert rf.study_record(SUPPLY, 0, single) == record


@pytest.mark.parametrize("body, ends", [
    ("", ".ends sky130_fd_sc_hd__dfrtp_2"),
    ("* a comment inside the cell\n", ".ends"),
])
def test_other_text_of_the_register_changes_the_record(tmp_path, record, body, ends):
    library = Path(rf.register_source())
    text = library.read_text(errors="replace")
    start = text.index(f".subckt {rf.CELL} ")
    single = tmp_path / "cells.spice"
    single.write_text(text[start:text.index(".ends", start)] + body + ends + "\n")
    assert rf.study_record(SUPPLY, 0, single)[f"cell {rf.CELL}"] != record[f"cell {rf.CELL}"]


def test_changed_register_is_named(tmp_path, study):
    library = Path(rf.register_source())
    copy = tmp_path / "cells.spice"
    text = library.read_text(errors="replace")
    start = text.index(f".subckt {rf.CELL} ")
    changed = text[:start] + re.sub(r"(?i)(\sw=)([0-9.]+)", r"\g<1>9\2", text[start:], count=1)
    copy.write_text(changed)
    now = rf.study_record(SUPPLY, 0, copy)
    assert changed_inputs(study, now) == [f"cell {rf.CELL}"]
    with pytest.raises(FloorError, match=f"was run on other inputs: cell {rf.CELL}. Run the study again: "
                                         "python3 -m lullcarry.registerfloor --table doc/register_floors.inc"):
        rf.check_record(study, now)


@pytest.mark.parametrize("change, changed", [
    ({"temp": 25}, ["deck"]),
    ({"supply": 0.60}, ["deck"]),
    ({"steps": 16000}, ["setting steps (4000 in the study, 16000 now)"]),
    ({"ramp_factor": 2}, ["setting ramp_factor (0.5 in the study, 2 now)"]),
])
def test_changed_run_is_named(study, change, changed):
    arguments = {"supply": SUPPLY, "temp": 0} | change
    now = rf.study_record(**arguments)
    assert changed_inputs(study, now) == changed


@pytest.mark.parametrize("module, name, value, changed", [
    (rf.characterise, "SPICE_OPTIONS", "gmin=1e-12", "deck"),
    (rf, "CALIBRATION_START", 20e-6, "deck"),
    (rf, "D_LEAD", 0.5, "deck"),
    (rf, "RAIL_BAND", 0.05, "setting rail_band (0.1 in the study, 0.05 now)"),
    (rf, "BISECTION_STEPS", 8, "setting bisection_steps (7 in the study, 8 now)"),
])
def test_changed_bench_constant_is_named(monkeypatch, study, module, name, value, changed):
    monkeypatch.setattr(module, name, value)
    assert changed in changed_inputs(study, rf.study_record(SUPPLY, 0))


def test_changed_bench_deck_is_named(tmp_path, monkeypatch, study):
    bench = tmp_path / "bench"
    bench.mkdir()
    template = (rf.BENCH / "register.spice").read_text()
    (bench / "register.spice").write_text(template.replace(".option ${OPTIONS}\n", ""))
    monkeypatch.setattr(rf, "BENCH", bench)
    assert changed_inputs(study, rf.study_record(SUPPLY, 0)) == ["deck"]


def test_committed_study_matches_the_inputs():
    rf.check_record(ROOT / rf.STUDY_TABLE, rf.study_record(*rf.operating_point()))
