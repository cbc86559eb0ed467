import importlib.util
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from liberty.types import parse_boolean_function

from lullcarry import cells, kit, registerfloor, spice
from lullcarry import groupfloor as gf
from lullcarry.registerfloor import Corner, FloorError

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases" / "groupfloor"
FAULT = Path(__file__).parent / "faults" / "group_no_inverter.patch"
SCHEMATICS = [ROOT / "views" / "cdl" / f"{cell}.cdl" for cell in gf.OUR_CELLS]
SUPPLY = 0.55
PERIOD = 1e-3  # s
RAMP = 1e-6  # s
DELAY = 20e-6  # s, clock to Q
PATH = 35e-6  # s, clock to D
TRANSITION = 4e-6  # s, rail to rail


# EXPECTED SEQUENCE

def test_sequence_of_the_word_against_a_hand_table():
    # 0 + 1 = 01, 10 with a carry out of bit 0, 11, 00 with a carry out of the group, 01.
    assert gf.STATES == [(1, 0, 0), (0, 1, 0), (1, 1, 0), (0, 0, 1), (1, 0, 0)]
    assert gf.sequence(3, 4) == [(1, 1, 0), (0, 1, 1), (1, 0, 1), (0, 0, 1)]


def test_every_register_captures_a_one_and_then_a_zero():
    for column in zip(*gf.STATES):
        assert 0 in column[column.index(1):]


def test_sequence_carries_out_of_bit_zero_and_of_the_group():
    states = [(0, 0, 0), *gf.STATES]
    carries = [before[0] + (gf.WORD & 1) > 1 for before in states[:-1]]
    assert carries == [False, True, False, True, False]
    assert [state[2] for state in gf.STATES] == [0, 0, 0, 1, 0]


def test_operands_of_a_word_against_hand_values():
    assert gf.operands(1) == {"b0": "vpwr", "g0": "q0", "p0": "vpwr", "b1": "0", "g1": "0", "p1": "q1"}
    assert gf.operands(2) == {"b0": "0", "g0": "0", "p0": "q0", "b1": "vpwr", "g1": "q1", "p1": "vpwr"}


# LOGIC OF THE WIRING
# The instance table evaluated with the cells' own functions must give the
# sum and carry of plain addition for every register state.

INVERTER_FUNCTION = "!A"


def next_state(table, state):
    levels = {"0": 0, "vpwr": 1, "q0": state[0], "q1": state[1]}
    gates = [entry for entry in table if entry[1] != gf.REGISTER]
    for _ in range(len(gates)):
        for _, cell, nets in gates:
            inputs = {port: net for port, net in nets.items() if port not in ("Y", "COUT_N", "SUM_N")}
            output = "Y" if cell == gf.INVERTER else "SUM_N" if cell == gf.SUM else "COUT_N"
            if cell == gf.SUM:
                inputs["COUT_N"] = nets["COUT_N"]
            if all(net in levels for net in inputs.values()):
                function = INVERTER_FUNCTION if cell == gf.INVERTER else cells.FUNCTIONS[cell][output]
                value = parse_boolean_function(function).subs(
                    {port: bool(levels[net]) for port, net in inputs.items()})
                levels[nets[output]] = int(bool(value))
    return tuple(levels[data] for _, data in gf.REGISTERS)


@pytest.mark.parametrize("word", [1, 2, 3])
def test_wiring_adds_the_word(word):
    table = gf.instances(word)
    for total in range(4):
        state = (total & 1, total >> 1 & 1)
        after = total + word
        assert next_state(table, state) == (after & 1, after >> 1 & 1, after >> 2 & 1)


def load_faulted(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "lullcarry", copy / "lullcarry")
    subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(FAULT)], check=True, capture_output=True)
    spec = importlib.util.spec_from_file_location("groupfloor_faulted", copy / "lullcarry" / "groupfloor.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_fault_patch_says_it_is_a_test_bug():
    assert FAULT.read_text().startswith("Deliberate test bug:")


def test_wiring_without_the_group_inverter_does_not_add(tmp_path):
    faulted = load_faulted(tmp_path)
    assert next_state(faulted.instances(1), (0, 0)) == (1, 1, 0)
    assert next_state(faulted.instances(1), (1, 1)) == (0, 0, 1)


# SYNTHETIC WAVEFORMS
# An ideal accumulator on a 0.1 us grid: the bench's clock, each Q moving in a
# straight line centred DELAY after the clock edge, and each D PATH after it.

def ramps(time_axis, values, delay, start_value=0):
    corners = [(0.0, start_value * SUPPLY)]
    previous = start_value
    for edge, value in enumerate(values, start=1):
        centre = edge * PERIOD + RAMP / 2 + delay
        if value != previous:
            corners += [(centre - TRANSITION / 2, previous * SUPPLY), (centre + TRANSITION / 2, value * SUPPLY)]
        previous = value
    corners.append((gf.stop_time(PERIOD), previous * SUPPLY))
    times, levels = zip(*corners)
    return np.interp(time_axis, times, levels)


def clock_wave(time_axis, supply=SUPPLY):
    corners = [(0.0, 0.0)]
    for edge in range(1, gf.EDGES + 1):
        start = edge * PERIOD
        corners += [(start, 0.0), (start + RAMP, supply),
                    (start + PERIOD / 2, supply), (start + PERIOD / 2 + RAMP, 0.0)]
    corners.append((gf.stop_time(PERIOD), 0.0))
    times, levels = zip(*corners)
    return np.interp(time_axis, times, levels)


def waveform(states=None, supply=SUPPLY):
    states = gf.STATES if states is None else states
    time_axis = np.linspace(0.0, gf.stop_time(PERIOD), 60001)
    wave = {"time": time_axis, "v(clk)": clock_wave(time_axis, supply)}
    for index, (output, data) in enumerate(gf.REGISTERS):
        column = [state[index] for state in states]
        wave[f"v({output})"] = ramps(time_axis, column, DELAY)
        # D holds the next state from reset on, and moves after each edge.
        wave[f"v({data})"] = ramps(time_axis, column[1:] + column[-1:], PATH, column[0])
    return wave


def set_level(wave, signal, start, stop, level):
    inside = (wave["time"] >= start) & (wave["time"] <= stop)
    wave[signal][inside] = level


def test_ideal_accumulator_passes_with_hand_delays():
    point = gf.judge(waveform(), SUPPLY, PERIOD, RAMP)
    assert point.passed, point.reason
    # Q changes: q0 at every edge, q1 at 2 and 4, the carry at 4 and 5.
    assert sorted(point.delays) == sorted([("q0", 1), ("q0", 2), ("q0", 3), ("q0", 4), ("q0", 5),
                                           ("q1", 2), ("q1", 4), ("qcarry", 4), ("qcarry", 5)])
    assert list(point.delays.values()) == pytest.approx([DELAY] * 9, abs=1e-9)
    # D changes that a later edge captures: edges 1 to 4.
    changes = [("d0", 1), ("d0", 2), ("d0", 3), ("d0", 4), ("d1", 1), ("d1", 3), ("dcarry", 3), ("dcarry", 4)]
    assert sorted(point.paths) == sorted(point.races) == sorted(changes)
    assert list(point.paths.values()) == pytest.approx([PATH] * 8, abs=1e-9)
    assert point.delay == pytest.approx(DELAY, abs=1e-9)
    assert point.path == pytest.approx(PATH, abs=1e-9)
    assert point.race == pytest.approx(PATH, abs=1e-9)


def test_slowest_register_and_path_set_the_figures():
    wave = waveform()
    late = (wave["time"] > 4 * PERIOD) & (wave["time"] < 4.5 * PERIOD)
    shifted = np.interp(wave["time"] - 3 * DELAY, wave["time"], wave["v(qcarry)"])
    wave["v(qcarry)"] = np.where(late, shifted, wave["v(qcarry)"])
    slow_d = np.interp(wave["time"] - 2 * PATH, wave["time"], wave["v(d1)"])
    window = (wave["time"] > 3 * PERIOD) & (wave["time"] < 3.5 * PERIOD)
    wave["v(d1)"] = np.where(window, slow_d, wave["v(d1)"])
    point = gf.judge(wave, SUPPLY, PERIOD, RAMP)
    assert point.passed, point.reason
    assert point.delays[("qcarry", 4)] == pytest.approx(4 * DELAY, abs=1e-9)
    assert point.delay == pytest.approx(4 * DELAY, abs=1e-9)
    assert point.paths[("d1", 3)] == pytest.approx(3 * PATH, abs=1e-9)
    assert point.path == pytest.approx(3 * PATH, abs=1e-9)
    assert point.race == pytest.approx(PATH, abs=1e-9)


def test_bit_one_without_its_carry_fails():
    # Bit 1 never takes the carry out of bit 0: 01, 00, 01, 00, 01.
    wrong = [(1, 0, 0), (0, 0, 0), (1, 0, 0), (0, 0, 0), (1, 0, 0)]
    point = gf.judge(waveform(wrong), SUPPLY, PERIOD, RAMP)
    assert not point.passed
    assert point.reason.startswith("q1 0.0000 V at ")
    assert "expected high after edge 2 (sum 10, carry 0)" in point.reason


def test_missing_group_carry_fails():
    wrong = [(1, 0, 0), (0, 1, 0), (1, 1, 0), (0, 0, 0), (1, 0, 0)]
    point = gf.judge(waveform(wrong), SUPPLY, PERIOD, RAMP)
    assert not point.passed
    assert "qcarry" in point.reason and "expected high after edge 4" in point.reason


def test_sequence_without_the_group_inverter_fails():
    # With bit 1 fed the complemented carry of bit 0 the accumulator steps 11, 00, 11, 00, 11.
    wrong = [(1, 1, 0), (0, 0, 1), (1, 1, 0), (0, 0, 1), (1, 1, 0)]
    point = gf.judge(waveform(wrong), SUPPLY, PERIOD, RAMP)
    assert not point.passed
    assert "expected low after edge 1" in point.reason


@pytest.mark.parametrize("level, passes", [
    ((1 - registerfloor.RAIL_BAND) * SUPPLY - 1e-4, False),
    ((1 - registerfloor.RAIL_BAND) * SUPPLY + 1e-4, True),
])
def test_high_band_edge(level, passes):
    # The carry is high from edge 4 to edge 5.
    wave = waveform()
    set_level(wave, "v(qcarry)", 4.8 * PERIOD, 4.81 * PERIOD, level)
    assert gf.judge(wave, SUPPLY, PERIOD, RAMP).passed is passes


@pytest.mark.parametrize("level, passes", [
    (registerfloor.RAIL_BAND * SUPPLY + 1e-4, False),
    (registerfloor.RAIL_BAND * SUPPLY - 1e-4, True),
])
def test_low_band_edge(level, passes):
    # Bit 1 is low after edge 5, up to the end of the run.
    wave = waveform()
    set_level(wave, "v(q1)", 5.99 * PERIOD, 6 * PERIOD, level)
    assert gf.judge(wave, SUPPLY, PERIOD, RAMP).passed is passes


def test_register_out_of_reset_fails():
    wave = waveform()
    set_level(wave, "v(q1)", 0.5 * PERIOD, 0.6 * PERIOD, SUPPLY)
    point = gf.judge(wave, SUPPLY, PERIOD, RAMP)
    assert not point.passed
    assert point.reason.startswith("q1 ") and "from reset" in point.reason


def test_output_that_settles_after_the_falling_edge_fails():
    wave = waveform()
    set_level(wave, "v(q0)", 3 * PERIOD, 3.52 * PERIOD, 0.0)
    point = gf.judge(wave, SUPPLY, PERIOD, RAMP)
    assert not point.passed
    assert "after edge 3" in point.reason


def test_d_that_never_moves_fails():
    wave = waveform()
    set_level(wave, "v(d1)", PERIOD, 2 * PERIOD, 0.0)
    point = gf.judge(wave, SUPPLY, PERIOD, RAMP)
    assert not point.passed
    assert point.reason == "d1 did not cross half the supply between edge 1 and edge 2"


def test_clock_below_the_supply_fails():
    with pytest.raises(FloorError, match="supply was not set"):
        gf.judge(waveform(supply=0.5), SUPPLY, PERIOD, RAMP)


def test_short_transient_fails():
    wave = waveform()
    short = wave["time"] <= 5.5 * PERIOD
    with pytest.raises(FloorError, match="transient ends"):
        gf.judge({name: values[short] for name, values in wave.items()}, SUPPLY, PERIOD, RAMP)


def test_crossings_against_hand_values():
    time_axis = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    wave = np.array([0.0, 1.0, 0.0, 0.0, 1.0])
    assert gf.crossings(time_axis, wave, 0.25, 0.0, 4.0) == pytest.approx([0.25, 1.75, 3.25])
    assert gf.crossings(time_axis, wave, 0.25, 0.0, 2.0) == pytest.approx([0.25, 1.75])
    assert gf.crossings(time_axis, wave, 0.25, 2.0, 3.0) == []


def test_glitch_on_a_steady_d_is_its_race():
    # D1 holds 1 across edge 2 and dips low from 10 us to 30 us after the clock.
    wave = waveform()
    start = 2 * PERIOD + RAMP / 2
    set_level(wave, "v(d1)", start + 10e-6, start + 30e-6, 0.0)
    point = gf.judge(wave, SUPPLY, PERIOD, RAMP)
    assert point.passed, point.reason
    assert point.races[("d1", 2)] == pytest.approx(10e-6, abs=0.2e-6)
    assert point.paths[("d1", 2)] == pytest.approx(30e-6, abs=0.2e-6)
    assert point.race == pytest.approx(10e-6, abs=0.2e-6)
    assert point.path == pytest.approx(PATH, abs=1e-9)


def test_fine_points_follow_each_active_edge():
    points = gf.fine_points(4).split()
    assert points[:4] == ["0", "0", "{period*1+ramp*0.1}", "1m"]
    times = points[2::2]
    assert len(times) == gf.EDGES * (gf.RAMP_SPLIT - 1 + 4)
    assert times[8:13] == ["{period*1+ramp*0.9}", "{period*1+ramp+period*0.0025}", "{period*1+ramp+period*0.005}",
                           "{period*1+ramp+period*0.0075}", "{period*1+ramp+period*0.01}"]
    assert times[-1] == f"{{period*{gf.EDGES}+ramp+period*{gf.FINE_WINDOW:g}}}"


def test_fine_points_miss_the_clock_corners():
    # At a period of 1 and edges of 0.005 the old grid put a corner on the end of each edge.
    for ramp in (0.00125, 0.005, 0.0025):
        values = {"period": 1.0, "ramp": ramp}
        moments = [sum(np.prod([float(values.get(factor, factor)) for factor in term.split("*")])
                       for term in point.strip("{}").split("+"))
                   for point in gf.fine_points(400).split()[2::2]]
        assert moments == sorted(moments)
        corners = [edge + offset for edge in range(1, gf.EDGES + 1) for offset in (0, ramp, 0.5, 0.5 + ramp)]
        gap = min(abs(moment - corner) for moment in moments for corner in corners)
        assert gap >= min(ramp / gf.RAMP_SPLIT, gf.FINE_WINDOW / 400) * 0.999


# NETLISTS

def test_extracted_and_schematic_netlists_are_read():
    ports = gf.definitions([CASES / "cells.spice"], gf.OUR_CELLS, check=True)
    assert ports[gf.CARRY] == ["A", "B", "CIN", "VGND", "VNB", "VPB", "VPWR", "COUT_N"]
    ports = gf.definitions(SCHEMATICS, gf.OUR_CELLS, check=True)
    assert ports[gf.SUM] == ["A", "B", "CIN", "COUT_N", "VGND", "VNB", "VPB", "VPWR", "SUM_N"]


@pytest.mark.parametrize("files, message", [
    (["absent.spice"], "cannot read the netlist"),
    (["garbled.spice"], "lull_sc__majinv_1 has an unreadable line: X1 COUT_N A VPWR"),
    (["garbled_value.spice"], "unreadable line: Cw0 A B 5.1e-17x!"),
    (["no_ends.spice"], ".subckt lull_sc__majinv_1 has no .ends before .subckt lull_sc__suminv_1"),
    (["no_suminv.spice"], "0 definitions of lull_sc__suminv_1"),
    (["cells.spice", "cells.spice"], "2 definitions of lull_sc__gcarry2inv_1"),
])
def test_bad_netlist_fails(files, message):
    with pytest.raises(FloorError, match=re.escape(message)):
        gf.definitions([CASES / name for name in files], gf.OUR_CELLS, check=True)


def test_wrong_ports_fail_when_the_deck_is_written(tmp_path):
    ports = gf.definitions([CASES / "wrong_ports.spice"], gf.OUR_CELLS, check=True)
    library = Path(registerfloor.kit.model_root(FloorError)) / registerfloor.CELL_LIBRARY
    ports |= gf.definitions([library], gf.KIT_CELLS)
    with pytest.raises(FloorError, match="lull_sc__suminv_1 has ports A B C COUT_N"):
        gf.instance_lines(ports)
    with pytest.raises(FloorError, match="has ports"):
        gf.write_deck(tmp_path / "group.spice", "ss", 0, SUPPLY, [CASES / "wrong_ports.spice"])


@pytest.mark.parametrize("case", ["garbled.spice", "absent.spice"])
def test_command_fails_on_a_bad_netlist_before_any_run(tmp_path, capsys, monkeypatch, case):
    def no_run(*arguments):
        raise AssertionError("a corner ran")

    monkeypatch.setattr(gf, "run_corners", no_run)
    assert gf.main(["--netlist", str(CASES / case), "--workdir", str(tmp_path)]) == 1
    assert capsys.readouterr().err.startswith("register floor with carry group: FAIL: ")


def test_deck_wires_the_group_for_the_word(tmp_path):
    deck = tmp_path / "group.spice"
    gf.write_deck(deck, "fs", 0, SUPPLY, SCHEMATICS)
    text = deck.read_text()
    assert "$" not in text
    assert text.splitlines()[0] == "* python3 -m lullcarry.groupfloor: two-bit accumulator adding 01 at process fs and 0 C"
    assert "\n".join(kit.model_lines("fs", registerfloor.FloorError)) + "\n" in text
    assert ".lib " not in text
    assert ".option gmin=1e-15\n" in text
    assert f"vfine fine 0 pwl({gf.fine_points()})\n" in text
    # G1 low, P1 = Q1, G0 = Q0, P0 high and CIN low, in the cell's port order.
    assert "xgroup 0 q1 q0 vpwr 0 0 0 vpwr vpwr carry_n lull_sc__gcarry2inv_1\n" in text
    assert "xsum1 q1 0 carry0 carry_n 0 0 vpwr vpwr sum1_n lull_sc__suminv_1\n" in text
    assert "xcarry0_inv carry0_n 0 0 vpwr vpwr carry0 sky130_fd_sc_hd__inv_1\n" in text
    assert "xreg_qcarry clk dcarry reset_b 0 0 vpwr vpwr qcarry sky130_fd_sc_hd__dfrtp_1\n" in text
    for netlist in SCHEMATICS:
        assert f".include {netlist.resolve()}\n" in text


# ONE RUN IN NGSPICE
# The schematic netlists stand in for the extracted ones, which are not built
# when the tests run. The delays are measured again by ngspice's own measure
# on the same run.

@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("group")
    faulted = load_faulted(folder)

    def run(module, name):
        run_dir = folder / name
        run_dir.mkdir()
        module.write_deck(run_dir / "group.spice", "ss", 0, SUPPLY, SCHEMATICS)
        runner = module.Spice(run_dir / "group.spice", run_dir, 2400)
        try:
            point = runner.point(SUPPLY, 400e-6, 20e-6)
            half = SUPPLY / 2
            measured = spice.read_values(runner.send([
                f"meas tran tcq_q0 trig v(clk) val={half} rise=1 targ v(q0) val={half} rise=1",
                f"meas tran tcq_q1 trig v(clk) val={half} rise=2 targ v(q1) val={half} rise=1",
                f"meas tran tcq_carry trig v(clk) val={half} rise=4 targ v(qcarry) val={half} rise=1",
                f"meas tran path_d1 trig v(clk) val={half} rise=1 targ v(d1) val={half} rise=1",
            ]), ["tcq_q0", "tcq_q1", "tcq_carry", "path_d1"])
        finally:
            runner.close()
        return point, measured

    tasks = {"good": (run, (gf, "good")), "faulted": (run, (faulted, "faulted"))}
    results, failures = spice.run_tasks(tasks, 2, Exception)
    assert not failures, failures
    return results


def test_accumulator_passes_at_the_supply_with_delays_as_measured(runs):
    point, measured = runs["good"]
    assert point.passed, point.reason
    assert point.delays[("q0", 1)] == pytest.approx(measured["tcq_q0"], rel=1e-3)
    assert point.delays[("q1", 2)] == pytest.approx(measured["tcq_q1"], rel=1e-3)
    assert point.delays[("qcarry", 4)] == pytest.approx(measured["tcq_carry"], rel=1e-3)
    assert point.paths[("d1", 1)] == pytest.approx(measured["path_d1"], rel=1e-3)
    assert point.race <= point.path
    # Bit 1's D waits for Q0 and the carry of bit 0, so it comes after Q0.
    assert point.paths[("d1", 1)] > point.delays[("q0", 1)]


def test_accumulator_without_the_group_inverter_fails(runs):
    point, _ = runs["faulted"]
    assert not point.passed
    assert point.reason.startswith("q1 ")
    assert "expected low after edge 1 (sum 01, carry 0)" in point.reason


# WORST FLOOR AND HEADROOM

def corner(process, floor, below=None):
    top = gf.Point(SUPPLY, True, "", {("q0", 1): 45e-6}, {("d1", 1): 70e-6}, {("d1", 1): 50e-6})
    bottom = gf.Point(floor, True, "", {("q0", 1): 400e-6}, {("d1", 1): 600e-6}, {("d1", 1): 500e-6})
    return Corner(process, 0.0, 18e-3, top, bottom, floor - 0.002 if below is None else below,
                  {}, 0.45, 0.50, 1.0)


@pytest.mark.parametrize("floors, worst", [
    ({"ss": 0.4700, "sf": 0.4650, "fs": 0.4400}, "ss"),
    ({"ss": 0.4650, "sf": 0.4700, "fs": 0.4400}, "sf"),
    ({"ss": 0.4400, "sf": 0.4650, "fs": 0.4700}, "fs"),
    ({"ss": 0.4700, "sf": 0.4400, "fs": 0.4650}, "ss"),
])
def test_highest_floor_sets_the_headroom(floors, worst):
    corners = [corner(process, floor) for process, floor in floors.items()]
    lines, found = gf.figures(corners, SUPPLY)
    values = {name: value for name, value, _ in lines}
    assert found == worst
    assert values["floor_worst"] == 0.4700
    # 0.55 / 0.47 = 1.170213, so 17.02 % above the floor.
    assert values["headroom_pct"] == pytest.approx(17.0213, abs=1e-4)
    assert values["tcq_floor_ss_us"] == pytest.approx(400)
    assert values["path_supply_fs_us"] == pytest.approx(70)
    assert values["race_supply_sf_us"] == pytest.approx(50)


@pytest.mark.parametrize("ratio, headroom, bound", [(1.1499, 14.99, 0.60), (1.1501, 15.01, 0.55)])
def test_headroom_just_past_the_limit(ratio, headroom, bound):
    corners = [corner("ss", SUPPLY / ratio), corner("sf", 0.40), corner("fs", 0.41)]
    values = {name: value for name, value, _ in gf.figures(corners, SUPPLY)[0]}
    assert values["headroom_pct"] == pytest.approx(headroom, abs=1e-9)
    assert values["supply_group_bound"] == pytest.approx(bound)


def test_table_names_its_command_and_carries_the_record(tmp_path):
    corners = [corner("ss", 0.47), corner("sf", 0.46), corner("fs", 0.44)]
    record = {"cell lull_sc__majinv_1": "0" * 64, "setting steps": "6000"}
    text = gf.table(corners, SUPPLY, "python3 -m lullcarry.groupfloor --table x.inc", record)
    assert text.splitlines()[0] == ".. generated by python3 -m lullcarry.groupfloor --table x.inc"
    assert "fails 0.45, passes 0.50" in text
    table = tmp_path / "x.inc"
    table.write_text(text)
    assert gf.read_record(table) == record


# COMMAND

def test_command_prints_the_figures(tmp_path, capsys, monkeypatch):
    floors = {"ss": 0.4680, "sf": 0.4720, "fs": 0.4400}

    def corners(supply, temp, workdir, netlists, *rest):
        assert [Path(netlist) for netlist in netlists] == SCHEMATICS
        return [corner(process, floor) for process, floor in floors.items()]

    monkeypatch.setattr(gf, "run_corners", corners)
    table = tmp_path / "floors.inc"
    arguments = [argument for netlist in SCHEMATICS for argument in ("--netlist", str(netlist))]
    assert gf.main([*arguments, "--workdir", str(tmp_path), "--table", str(table)]) == 0
    out = capsys.readouterr().out
    assert "worst floor at sf\n" in out
    assert "floor_worst = 0.4720\n" in out
    assert "headroom_pct = 16.53\n" in out
    assert table.read_text().startswith(".. generated by python3 -m lullcarry.groupfloor --netlist")


def test_corner_failure_fails_the_command(tmp_path, capsys, monkeypatch):
    def corner_run(process, *rest):
        if process == "sf":
            raise FloorError("the accumulator fails at the locked supply 0.5500 V")
        return corner(process, 0.46)

    monkeypatch.setattr(gf, "run_corner", corner_run)
    arguments = [argument for netlist in SCHEMATICS for argument in ("--netlist", str(netlist))]
    assert gf.main([*arguments, "--workdir", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert "sf: the accumulator fails at the locked supply 0.5500 V" in error


def test_no_jobs_fails(tmp_path):
    with pytest.raises(FloorError, match="at least 1"):
        gf.run_corners(SUPPLY, 0, tmp_path, SCHEMATICS, jobs=0)


# BOUND RUN
# A synthetic accumulator stands in for ngspice. It passes at and above its
# floor when half a period covers its delay, as a timing floor would.

BOUND = SUPPLY / 1.15


def synthetic_accumulator(floor, delay=30e-6, path=45e-6, slow_above=None):
    """evaluate(supply, period, ramp) and the list of its runs; slow_above fails at every longer period."""
    runs = []

    def evaluate(supply, period, ramp):
        runs.append((supply, period, ramp))
        passed = supply >= floor and period / 2 > delay and (slow_above is None or period <= slow_above)
        if not passed:
            return gf.Point(supply, False, "synthetic")
        return gf.Point(supply, True, "", {("q0", 1): delay}, {("d1", 1): path}, {("d1", 1): path / 2})
    return evaluate, runs


def test_bound_run_takes_the_study_period():
    study, study_runs = synthetic_accumulator(0.4250)
    period, *_ = registerfloor.search(study, SUPPLY, what="the accumulator")
    evaluate, runs = synthetic_accumulator(0.4250)
    found, top, bottom = gf.bound_points(evaluate, SUPPLY, BOUND)
    assert found == period == pytest.approx(registerfloor.PERIOD_FACTOR * 30e-6)
    # Calibration as in the study, then the supply and the bound at the bench period.
    assert runs[:3] == study_runs[:3]
    assert runs[3:] == [(SUPPLY, period, registerfloor.RAMP_FACTOR * 30e-6),
                        (BOUND, period, registerfloor.RAMP_FACTOR * 30e-6)]
    assert runs[3] in study_runs
    assert top.passed and bottom.passed


@pytest.mark.parametrize("floor, passes", [
    (BOUND - 1e-9, True),
    (BOUND, True),
    (BOUND + 1e-9, False),
    (BOUND + 1e-3, False),
])
def test_bound_just_past_the_floor(floor, passes):
    evaluate, runs = synthetic_accumulator(floor)
    _, top, bottom = gf.bound_points(evaluate, SUPPLY, registerfloor.bound(SUPPLY))
    assert top.passed
    assert bottom.supply == runs[-1][0] == 0.55 / 1.15
    assert bottom.passed is passes


@pytest.mark.parametrize("evaluate, message", [
    (synthetic_accumulator(0.5501)[0], "fails at the locked supply 0.5500 V with every calibration period"),
    (synthetic_accumulator(0.40, slow_above=1e-3)[0], "fails at the locked supply 0.5500 V with the bench period"),
])
def test_failure_at_the_locked_supply(evaluate, message):
    with pytest.raises(FloorError, match=message):
        gf.bound_points(evaluate, SUPPLY, BOUND)


def test_point_sends_the_bound_in_full(tmp_path):
    runner = object.__new__(gf.Spice)
    runner.run_dir, runner.steps, runner.count = tmp_path, 6000, 0
    sent = []
    runner.send = lambda commands: sent.extend(commands) or ""
    with pytest.raises(FloorError, match="waveform missing"):
        runner.point(BOUND, PERIOD, RAMP)
    assert sent[0] == "alterparam supply = 0.47826086956521746"
    assert float(sent[0].split("=")[1]) == 0.55 / 1.15


def bound_corner(process, floor, delay=30e-6, path=45e-6):
    evaluate, _ = synthetic_accumulator(floor, delay, path)
    period, top, bottom = gf.bound_points(evaluate, SUPPLY, BOUND)
    return gf.BoundCorner(process, 0.0, period, top, bottom, 1.0)


@pytest.mark.parametrize("floors, failing", [
    ({"ss": 0.40, "sf": 0.42, "fs": 0.38}, []),
    ({"ss": BOUND + 1e-6, "sf": BOUND - 1e-6, "fs": 0.38}, ["ss"]),
    ({"ss": BOUND - 1e-6, "sf": BOUND + 1e-6, "fs": 0.38}, ["sf"]),
    ({"ss": 0.49, "sf": 0.40, "fs": 0.50}, ["ss", "fs"]),
])
def test_bound_figures_count_the_failures(floors, failing):
    corners = [bound_corner(process, floor) for process, floor in floors.items()]
    values = {name: value for name, value, _ in gf.bound_figures(corners, SUPPLY, BOUND)}
    assert values["bound_v"] == BOUND
    assert values["bound_failures"] == len(failing)
    for process in floors:
        assert values[f"pass_supply_{process}"] == 1
        assert values[f"pass_bound_{process}"] == int(process not in failing)


@pytest.mark.parametrize("delays", [(30e-6, 60e-6), (60e-6, 30e-6)])
def test_bound_figures_keep_each_process_apart(delays):
    corners = [bound_corner("ss", 0.40, delays[0], 2 * delays[0]), bound_corner("sf", 0.40, delays[1], 2 * delays[1]),
               bound_corner("fs", 0.40)]
    values = {name: value for name, value, _ in gf.bound_figures(corners, SUPPLY, BOUND)}
    assert values["tcq_supply_ss_us"] == pytest.approx(delays[0] * 1e6)
    assert values["tcq_supply_sf_us"] == pytest.approx(delays[1] * 1e6)
    assert values["path_supply_sf_us"] == pytest.approx(2 * delays[1] * 1e6)
    assert values["period_ss_us"] == pytest.approx(registerfloor.PERIOD_FACTOR * delays[0] * 1e6)


@pytest.fixture(scope="module")
def record():
    return gf.study_record(SCHEMATICS, SUPPLY, 0)


@pytest.fixture
def study(tmp_path, record):
    table = tmp_path / "floors.inc"
    table.write_text("\n".join([".. generated by a test", "", *gf.record_lines(record), "", "text", ""]))
    return table


def bound_command(tmp_path, study, *more):
    netlists = [argument for netlist in SCHEMATICS for argument in ("--netlist", str(netlist))]
    return gf.main([*netlists, "--workdir", str(tmp_path), "--bound", "--study", str(study), *more])


@pytest.mark.parametrize("floors, failures", [
    ({"ss": 0.3859, "sf": 0.4250, "fs": 0.3742}, 0),
    ({"ss": 0.3859, "sf": BOUND + 1e-6, "fs": 0.3742}, 1),
])
def test_bound_command_prints_the_figures(tmp_path, capsys, monkeypatch, study, floors, failures):
    def corner_run(process, temp, supply, bound_supply, run_dir, netlists, *rest):
        assert (supply, bound_supply, temp) == (SUPPLY, BOUND, 0)
        return bound_corner(process, floors[process])

    monkeypatch.setattr(gf, "run_bound_corner", corner_run)
    assert bound_command(tmp_path, study) == 0
    out = capsys.readouterr().out
    assert "bound_v = 0.478261\n" in out
    assert "pass_supply_sf = 1\n" in out
    assert f"pass_bound_sf = {1 - failures}\n" in out
    assert f"bound_failures = {failures}\n" in out
    assert "tcq_supply_ss_us = 30.00\n" in out and "path_supply_fs_us = 45.00\n" in out
    assert "headroom_pct" not in out


def test_bound_command_fails_at_the_locked_supply(tmp_path, capsys, monkeypatch, study):
    def corner_run(process, temp, supply, bound_supply, *rest):
        evaluate, _ = synthetic_accumulator(0.56 if process == "fs" else 0.40)
        gf.bound_points(evaluate, supply, bound_supply)

    monkeypatch.setattr(gf, "run_bound_corner", corner_run)
    assert bound_command(tmp_path, study) == 1
    error = capsys.readouterr().err
    assert error.startswith("register floor with carry group: FAIL: ")
    assert "fs: the accumulator fails at the locked supply 0.5500 V" in error


def no_run(*arguments):
    raise AssertionError("a corner ran")


@pytest.mark.parametrize("more, message", [
    (["--table", "x.inc"], "--table writes the study's floors"),
    (["--steps", "24000"], "setting steps (6000 in the study, 24000 now)"),
    (["--limits", str(ROOT / "tests" / "cases" / "registerfloor" / "no_ss.toml")], "process ss"),
])
def test_bound_command_fails_before_any_run(tmp_path, capsys, monkeypatch, study, more, message):
    monkeypatch.setattr(gf, "run_bound_corners", no_run)
    assert bound_command(tmp_path, study, *more) == 1
    assert message in capsys.readouterr().err


@pytest.mark.parametrize("case", ["garbled.spice", "absent.spice"])
def test_bound_command_fails_on_a_bad_netlist(tmp_path, capsys, monkeypatch, study, case):
    monkeypatch.setattr(gf, "run_bound_corners", no_run)
    arguments = ["--netlist", str(CASES / case), "--workdir", str(tmp_path), "--bound", "--study", str(study)]
    assert gf.main(arguments) == 1
    assert capsys.readouterr().err.startswith("register floor with carry group: FAIL: ")


@pytest.mark.parametrize("case, message", [
    ("absent.inc", "cannot read the study table"),
    ("record_none.inc", "0 study records, expected one"),
    ("record_twice.inc", "2 study records, expected one"),
    ("record_unreadable.inc", "unreadable line in the study record: cell lull_sc__majinv_1 13aa61"),
])
def test_bound_command_fails_on_a_bad_study_table(tmp_path, capsys, monkeypatch, case, message):
    monkeypatch.setattr(gf, "run_bound_corners", no_run)
    assert bound_command(tmp_path, CASES / case) == 1
    assert message in capsys.readouterr().err


def test_bound_command_without_a_kit_fails(tmp_path, capsys, monkeypatch, study):
    monkeypatch.setattr(gf, "run_bound_corners", no_run)
    monkeypatch.delenv("PDK_ROOT")
    assert bound_command(tmp_path, study) == 1
    assert "PDK_ROOT is not set" in capsys.readouterr().err


# STUDY RECORD

def test_record_names_every_input(record):
    assert list(record)[:9] == ["cell lull_sc__gcarry2inv_1", "cell lull_sc__majinv_1", "cell lull_sc__suminv_1",
                                "models ss", "models sf", "models fs", "kit library", "deck", "simulator"]
    assert record["simulator"].startswith("ngspice-")
    assert record["setting steps"] == "6000" and record["setting period_factor"] == "400"
    assert all(gf.DIGEST.fullmatch(record[name]) for name in list(record)[:8])
    assert len(set(list(record.values())[:8])) == 8


def test_matching_record_passes(study, record):
    assert gf.read_record(study) == record
    gf.check_record(study, gf.study_record(SCHEMATICS, SUPPLY, 0))


def test_record_of_signoffs_single_netlist_is_the_same(tmp_path, record):
    # Sign-off passes the three cells in one file under its own run folder.
    single = tmp_path / "elsewhere" / "cells.spice"
    single.parent.mkdir()
    single.write_text("* The cells of a bench\n" + "".join(netlist.read_text() + "\n" for netlist in SCHEMATICS))
    assert gf.study_record([single], SUPPLY, 0) == record


def test_cell_text_runs_from_subckt_to_ends():
    (_, _, _, text), = [entry for entry in gf.subcircuits(CASES / "cells.spice") if entry[0] == gf.CARRY]
    lines = text.splitlines()
    assert lines[:2] == [".subckt lull_sc__majinv_1 A B CIN VGND VNB VPB VPWR", "+ COUT_N"]
    assert lines[-1] == ".ends"
    assert text.endswith("\n") and all(line == line.rstrip() for line in lines)


@pytest.fixture(scope="module")
def kit_files():
    real = Path(registerfloor.kit.model_root(FloorError))
    names = {registerfloor.CELL_LIBRARY.as_posix()}
    for process in registerfloor.PROCESSES:
        names |= {name.split()[0] for name, _ in gf.model_files(real, process)}
    return real, sorted(names)


def kit_tree(tmp_path, kit_files, changes=()):
    """A PDK_ROOT of links to every file the record reads, with the changed files as edited copies."""
    real, names = kit_files
    root = tmp_path / "pdk"
    for name in names:
        target = root / name
        target.parent.mkdir(parents=True, exist_ok=True)
        target.symlink_to(real / name)
    for name, change in dict(changes).items():
        target = root / name
        text = target.read_text()
        target.unlink()
        target.write_text(change(text))
    return root


def appended(text):
    return text + "* changed\n"


COMBINED = "sky130A/libs.tech/combined/"


@pytest.mark.parametrize("changes, changed", [
    ({}, []),
    ({COMBINED + "corners/sf.spice": appended}, ["models sf"]),
    ({COMBINED + "continuous/models_fet.spice": appended}, ["models ss", "models sf", "models fs"]),
    ({COMBINED + "sky130.lib.spice": lambda text: text.replace("\n.endl fs\n", "\n* changed\n.endl fs\n", 1)},
     ["models fs"]),
    ({COMBINED + "sky130.lib.spice": lambda text: text.replace("\n.endl tt\n", "\n* changed\n.endl tt\n", 1)}, []),
    ({"sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_01v8__ss.pm3.spice": appended},
     ["models ss"]),
    ({registerfloor.CELL_LIBRARY.as_posix(): appended}, ["kit library"]),
])
def test_changed_kit_file_is_named(tmp_path, monkeypatch, study, kit_files, changes, changed):
    monkeypatch.setenv("PDK_ROOT", str(kit_tree(tmp_path, kit_files, changes)))
    now = gf.study_record(SCHEMATICS, SUPPLY, 0)
    assert gf.changed_inputs(gf.read_record(study), now, study) == changed
    if changed:
        with pytest.raises(FloorError, match="the study in .* was run on other inputs: " + re.escape(changed[0])):
            gf.check_record(study, now)


def test_changed_cell_is_named(tmp_path, study):
    netlists = []
    for netlist in SCHEMATICS:
        copy = tmp_path / netlist.name
        text = netlist.read_text()
        copy.write_text(text.replace("W=0.63", "W=0.65", 1) if gf.SUM in netlist.name else text)
        netlists.append(copy)
    now = gf.study_record(netlists, SUPPLY, 0)
    assert gf.changed_inputs(gf.read_record(study), now, study) == ["cell lull_sc__suminv_1"]


def test_comment_outside_the_cells_changes_nothing(tmp_path, study):
    netlists = []
    for netlist in SCHEMATICS:
        copy = tmp_path / netlist.name
        copy.write_text("* written elsewhere\n" + netlist.read_text())
        netlists.append(copy)
    assert gf.changed_inputs(gf.read_record(study), gf.study_record(netlists, SUPPLY, 0), study) == []


@pytest.mark.parametrize("change, changed", [
    ({"temp": 25}, ["deck"]),
    ({"supply": 0.60}, ["deck"]),
    ({"fine_steps": 400}, ["deck", "setting fine_steps (100 in the study, 400 now)"]),
    ({"period_factor": 1600}, ["setting period_factor (400 in the study, 1600 now)"]),
    ({"ramp_factor": 1}, ["setting ramp_factor (0.5 in the study, 1 now)"]),
])
def test_changed_run_is_named(study, change, changed):
    arguments = {"supply": SUPPLY, "temp": 0} | change
    now = gf.study_record(SCHEMATICS, **arguments)
    assert gf.changed_inputs(gf.read_record(study), now, study) == changed


@pytest.mark.parametrize("module, name, value, changed", [
    (gf.characterise, "SPICE_OPTIONS", "gmin=1e-12", "deck"),
    (registerfloor, "CALIBRATION_START", 20e-6, "deck"),
    (registerfloor, "RAIL_BAND", 0.05, "setting rail_band (0.1 in the study, 0.05 now)"),
    (registerfloor, "BISECTION_STEPS", 8, "setting bisection_steps (7 in the study, 8 now)"),
    (gf, "RAMP_SPLIT", 20, "setting ramp_split (10 in the study, 20 now)"),
])
def test_changed_bench_constant_is_named(monkeypatch, study, module, name, value, changed):
    monkeypatch.setattr(module, name, value)
    now = gf.study_record(SCHEMATICS, SUPPLY, 0)
    assert changed in gf.changed_inputs(gf.read_record(study), now, study)


def test_changed_bench_deck_is_named(tmp_path, monkeypatch, study):
    bench = tmp_path / "bench"
    bench.mkdir()
    template = (gf.BENCH / "group.spice").read_text()
    (bench / "group.spice").write_text(template.replace("{period/4+ramp}", "{period/2+ramp}"))
    monkeypatch.setattr(gf, "BENCH", bench)
    now = gf.study_record(SCHEMATICS, SUPPLY, 0)
    assert gf.changed_inputs(gf.read_record(study), now, study) == ["deck"]


def test_other_simulator_is_named(tmp_path, monkeypatch, study):
    folder = tmp_path / "bin"
    folder.mkdir()
    shutil.copy(CASES / "ngspice_other_version", folder / "ngspice")
    monkeypatch.setenv("PATH", f"{folder}:/usr/bin:/bin")
    now = gf.study_record(SCHEMATICS, SUPPLY, 0)
    changed = gf.changed_inputs(gf.read_record(study), now, study)
    assert changed == [f"simulator ({gf.read_record(study)['simulator']} in the study, ngspice-0 now)"]


@pytest.mark.parametrize("script, message", [
    (None, "ngspice not found"),
    ("ngspice_silent", "cannot read the version"),
    ("ngspice_no_version", "cannot read the version"),
])
def test_unreadable_simulator_fails(tmp_path, monkeypatch, script, message):
    folder = tmp_path / "bin"
    folder.mkdir()
    if script:
        source = ROOT / "tests" / "cases" / "registerfloor" / script if script == "ngspice_silent" else CASES / script
        shutil.copy(source, folder / "ngspice")
    monkeypatch.setenv("PATH", f"{folder}:/usr/bin:/bin" if script else str(folder))
    with pytest.raises(FloorError, match=message):
        gf.simulator()


def edited(study, tmp_path, change):
    lines = study.read_text().splitlines()
    copy = tmp_path / "edited.inc"
    copy.write_text("\n".join(change(lines)) + "\n")
    return copy


def replace_line(start, new):
    def change(lines):
        return [new if line.startswith(start) else line for line in lines]
    return change


@pytest.mark.parametrize("change, message", [
    (lambda lines: [line for line in lines if "models sf" not in line], "lacks models sf and holds unknown nothing"),
    (lambda lines: [*lines[:3], "   models tt = " + "0" * 64, *lines[3:]], "lacks nothing and holds unknown models tt"),
    (lambda lines: [*lines[:4], lines[3], *lines[4:]], "is recorded twice"),
    (replace_line("   deck = ", "   deck = 5b20c98d"), "deck = 5b20c98d is not a sha256 digest"),
    (replace_line("   kit library = ", "   kit library = " + "A" * 64), "is not a sha256 digest"),
    (replace_line("   setting steps = ", "   setting steps = six"), "setting steps = six is not a number"),
    (replace_line("   deck = ", "   deck ="), "unreadable line in the study record: deck ="),
    (replace_line("   deck = ", "deck = " + "0" * 64), "unreadable line in the study record: deck = 000"),
    (lambda lines: [*lines[:8], "", *lines[8:]], "lacks models fs, kit library"),
])
def test_garbled_record_fails(tmp_path, study, record, change, message):
    with pytest.raises(FloorError, match=re.escape(message)):
        gf.check_record(edited(study, tmp_path, change), record)


@pytest.mark.parametrize("section, message", [
    (".lib ss\n.include absent.spice\n.endl ss\n", "cannot read the model file"),
    (".lib ss\n.include\n.endl ss\n", "unreadable line: .include"),
    (".lib sf\n.endl sf\n", "0 sections named ss"),
    (".lib ss\n.endl ss\n.lib ss\n.endl ss\n", "2 sections named ss"),
    (".lib ss\n.include other.spice\n", "section ss has no .endl"),
    (".lib ss\n.lib sky130.lib.spice ss\n.endl ss\n", "reads itself"),
])
def test_unreadable_models_fail(tmp_path, section, message):
    library = tmp_path / registerfloor.kit.MODEL_LIBRARY
    library.parent.mkdir(parents=True)
    library.write_text(section)
    with pytest.raises(FloorError, match=re.escape(message)):
        gf.model_files(tmp_path, "ss")


def test_model_files_follow_the_kit_in_reading_order():
    names = [name for name, _ in gf.model_files(registerfloor.kit.model_root(FloorError), "fs")]
    assert names[:3] == [COMBINED + "sky130.lib.spice fs", COMBINED + "continuous/parameters_fet_fs.spice",
                         COMBINED + "continuous/parameters_res_nom.spice"]
    assert COMBINED + "corners/fs.spice" in names
    assert "sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_01v8__fs.pm3.spice" in names
    assert COMBINED + "corners/ss.spice" not in names


def test_committed_study_matches_all_but_the_extracted_cells():
    # The extracted netlists are not built when the tests run. The schematic
    # netlists have their ports in the same order, so the deck is the same.
    committed = gf.read_record(ROOT / gf.STUDY_TABLE)
    now = gf.study_record(SCHEMATICS, *registerfloor.operating_point())
    assert [name for name in gf.changed_inputs(committed, now, gf.STUDY_TABLE)
            if not name.startswith("cell ")] == []
