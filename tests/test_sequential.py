import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from lullcarry import liberty, measure, operating, sequential, spice
from lullcarry.measure import CharacteriseError, Grid

CASES = Path(__file__).parent / "cases" / "sequential"
VDD = 0.55
CORNER = operating.Corner("tt_test", "tt", VDD, 25)
GRID = Grid(fo4=1e-9, input_capacitance=1e-15, register_slew=4e-9,
            slews=tuple(1e-9 * 2 ** index for index in range(7)),
            loads=tuple(1e-15 * 2 ** index for index in range(7)))


class FakePipe:
    """Answers each batch with the next canned text and keeps the commands."""

    def __init__(self, answers=()):
        self.answers = list(answers)
        self.batches = []

    def run(self, commands):
        self.batches.append(commands)
        return self.answers.pop(0) if self.answers else ""


# BISECTION

def test_bracket_without_the_edge_fails():
    with pytest.raises(CharacteriseError, match="passes at both ends"):
        sequential.bisect(lambda value: True, -1.0, 1.0, 4, "case")
    with pytest.raises(CharacteriseError, match="fails at both ends"):
        sequential.bisect(lambda value: value > 2.0, -1.0, 1.0, 4, "case")


@pytest.mark.parametrize("ends", [(0.0, 1.0), (1.0, 0.0)])
def test_bisection_keeps_the_passing_side_in_both_orders(ends):
    passing, failing = sequential.bisect(lambda value: value >= 0.3, *ends, 10, "case")
    assert 0.3 <= passing < 0.3 + 2 ** -10
    assert failing < 0.3 <= passing
    # passing at the low end instead
    passing, failing = sequential.bisect(lambda value: value <= 0.3, *ends, 10, "case")
    assert 0.3 - 2 ** -10 < passing <= 0.3 < failing


def test_bisection_takes_exactly_its_step_count():
    calls = []

    def judge(value):
        calls.append(value)
        return value >= 0.3

    sequential.bisect(judge, 0.0, 1.0, 7, "case")
    assert len(calls) == 2 + 7
    with pytest.raises(CharacteriseError, match="at least one step"):
        sequential.bisect(judge, 0.0, 1.0, 0, "case")


def test_run_just_past_its_step_limit_fails():
    scale = sequential.Scale(unit=1e-9, vdd=VDD, step=1e-9)
    waves = {"clk": (0, []), "d": (0, []), "reset": (0, [])}
    pipe = FakePipe()
    inside = sequential.Scenario(waves, 0.0, "low", sequential.STEP_LIMIT * 1e-9)
    past = sequential.Scenario(waves, 0.0, "low", (sequential.STEP_LIMIT + 1) * 1e-9)
    with pytest.raises(CharacteriseError, match="over the limit"):
        sequential.fixed_run(pipe, past, 1e-15, scale, "case")
    assert pipe.batches == []
    pipe = FakePipe(["", f"tend = {inside.end!r}\n"])
    sequential.fixed_run(pipe, inside, 1e-15, scale, "case")


def test_run_that_ends_early_fails():
    scale = sequential.Scale(unit=1e-9, vdd=VDD, step=1e-9)
    scenario = sequential.Scenario({"clk": (0, [])}, 0.0, "low", 100e-9)
    with pytest.raises(CharacteriseError, match="ended at"):
        sequential.fixed_run(FakePipe(["", "tend = 5e-08\n"]), scenario, 1e-15, scale, "case")


# WAVEFORMS

def test_edges_against_hand_values():
    # one rising edge at 10 ns with a 2 ns ramp at 0.55 V
    assert sequential.pwl(0, [(10e-9, 1, 2e-9)], VDD) == "0 0 9e-09 0 1.1e-08 0.55"


def test_narrow_pulse_keeps_its_width():
    # 1 ns high pulse with 4 ns ramps: a triangle peaking at 0.5 + 0.5 / 4 of the swing
    points = sequential.pwl(0, [(10e-9, 1, 4e-9), (11e-9, 0, 4e-9)], VDD).split()
    times, levels = [float(value) for value in points[::2]], [float(value) for value in points[1::2]]
    assert times == pytest.approx([0, 8e-9, 10.5e-9, 13e-9])
    assert levels[2] == pytest.approx(0.625 * VDD)
    # The 50 % crossings lie at 10 ns and 11 ns.
    rise = np.interp(VDD / 2, levels[1:3], times[1:3])
    fall = np.interp(-VDD / 2, [-levels[2], -levels[3]], times[2:4])
    assert (rise, fall) == pytest.approx((10e-9, 11e-9))


def test_overlapping_edges_fail():
    with pytest.raises(CharacteriseError, match="overlap"):
        sequential.pwl(0, [(10e-9, 1, 2e-9), (10e-9, 1, 2e-9)], VDD)
    with pytest.raises(CharacteriseError, match="starts before"):
        sequential.pwl(0, [(10e-9, 1, 2e-9), (20e-9, 0, 2e-9), (20.5e-9, 1, 2e-9), (21e-9, 0, 2e-9)], VDD)
    with pytest.raises(CharacteriseError, match="does not change"):
        sequential.pwl(1, [(10e-9, 1, 2e-9)], VDD)


def test_setup_scenario_puts_data_before_the_clock():
    scale = sequential.Scale(unit=4e-9, vdd=VDD, step=0.1e-9)
    scenario = sequential.constraint_scenario("setup_rise", 3e-9, 1e-9, 2e-9, scale, 0.5e-9)
    (data_time, data_level, data_ramp), = scenario.waves["d"][1]
    (clock_time, clock_level, clock_ramp), = scenario.waves["clk"][1]
    assert clock_time - data_time == pytest.approx(3e-9)
    assert (data_level, clock_level, data_ramp, clock_ramp) == (1, 1, 1e-9, 2e-9)
    assert scenario.reference == clock_time
    hold = sequential.constraint_scenario("hold_rise", 3e-9, 1e-9, 2e-9, scale, 0.5e-9)
    assert hold.waves["d"][1][-1][0] - hold.reference == pytest.approx(3e-9)
    assert hold.expect == "fall"


# LIBERTY

def made_up_result():
    shape = (len(GRID.slews), len(GRID.loads))
    arcs = {arc: {"delay": np.full(shape, 2e-9), "slew": np.full(shape, 1e-9), "energy": np.full(shape, 3e-15)}
            for arc in sequential.EDGE_STATES}
    table = np.array([[1e-9, 2e-9, 3e-9], [4e-9, 5e-9, 6e-9], [7e-9, 8e-9, 9e-9]])
    constraints = {kind: (table, np.zeros((3, 3))) for kind in sequential.CONSTRAINTS}
    constraints["hold_rise"] = (-table, np.zeros((3, 3)))
    pulses = {kind: (np.array([1e-9, 2e-9, 3e-9]), np.zeros(3)) for kind in sequential.PULSES}
    leakage = {state: 1e-12 for state in sequential.LEAKAGE_ORDER if state is not None}
    capacitance = {pin: {"rise": 2e-15, "fall": 1e-15} for pin in sequential.PINS}
    return sequential.Result(GRID, leakage, capacitance, arcs, constraints, pulses)


def written_library(tmp_path, result):
    text = liberty.library_text("test", CORNER, GRID, [*sequential.templates(GRID),
                                                       sequential.cell_group(result, 25.0)], "test")
    path = tmp_path / "test.lib"
    path.write_text(text)
    return liberty.read(path)


def pin_of(cell, name):
    return [group for group in cell.get_groups("pin") if group.args[0] == name][0]


def timing_of(pin, kind):
    return [group for group in pin.get_groups("timing") if group["timing_type"] == kind][0]


def test_liberty_cell_against_hand_values(tmp_path):
    library = written_library(tmp_path, made_up_result())
    cell = library.get_groups("cell")[0]
    flop = cell.get_groups("ff")[0]
    assert str(flop["next_state"]).strip('"') == "D"
    assert str(flop["clocked_on"]).strip('"') == "CLK"
    assert str(flop["clear"]).strip('"') == "!RESET_B"
    assert len(cell.get_groups("leakage_power")) == 12
    assert cell["cell_leakage_power"] == pytest.approx(0.001)  # 1 pW in nW

    clock = pin_of(cell, "CLK")
    assert clock["rise_capacitance"] == pytest.approx(0.002)  # 2 fF in pF
    pulse = timing_of(clock, "min_pulse_width")
    assert pulse.get_groups("rise_constraint")[0].get_array("values").flatten() == pytest.approx([1, 2, 3])

    data = pin_of(cell, "D")
    setup = timing_of(data, "setup_rising").get_groups("rise_constraint")[0]
    # rows are the CLK slews, columns the D slews
    assert setup.get_array("values")[0, 2] == pytest.approx(3.0)
    assert setup.get_array("index_1").flatten() == pytest.approx([1, 8, 64])
    hold = timing_of(data, "hold_rising").get_groups("rise_constraint")[0]
    assert hold.get_array("values")[1, 0] == pytest.approx(-4.0)

    output = pin_of(cell, "Q")
    edge = timing_of(output, "rising_edge")
    assert edge["timing_sense"] == "non_unate"
    assert edge.get_groups("cell_rise")[0].get_array("values")[0, 0] == pytest.approx(2.0)
    clear = timing_of(output, "clear")
    assert clear["timing_sense"] == "positive_unate"
    assert not clear.get_groups("cell_rise")
    power = output.get_groups("internal_power")[0]
    assert power.get_groups("rise_power")[0].get_array("values")[0, 0] == pytest.approx(0.003)

    reset = pin_of(cell, "RESET_B")
    assert {group["timing_type"] for group in reset.get_groups("timing")} == {
        "recovery_rising", "removal_rising", "min_pulse_width"}


def test_liberty_without_a_leakage_state_fails():
    result = made_up_result()
    del result.leakage[(1, 1, 1, 1)]
    with pytest.raises(liberty.LibertyError, match="RESET_B&CLK&D&Q"):
        sequential.cell_group(result, 25.0)


def test_liberty_with_a_short_constraint_table_fails():
    result = made_up_result()
    result.constraints["removal"] = (np.zeros((2, 3)), np.zeros((2, 3)))
    with pytest.raises(liberty.LibertyError, match="removal|rise_constraint"):
        sequential.cell_group(result, 25.0)


def test_leakage_states_walk_one_pin_at_a_time():
    states = [sequential.PASSED_STATE if state is None else state for state in sequential.LEAKAGE_ORDER]
    for previous, state in zip(states, states[1:]):
        assert sum(a != b for a, b in zip(previous[:3], state[:3])) == 1
    measured = [state for state in sequential.LEAKAGE_ORDER if state is not None]
    assert len(set(measured)) == 12
    assert sequential.when((1, 0, 1, 0)) == "RESET_B&CLK&!D&!Q"


# SECOND CALCULATION
# The grid of the typical corner, rounded, and one point of it: CLK and D
# slews of 481 ns and a load of 0.705 fF, 5.64 fF for the clock to Q.
KIT_GRID = Grid(fo4=4.73e-7, input_capacitance=1.41e-15, register_slew=1.78e-6,
                slews=(1.18e-07, 1.89e-07, 3.01e-07, 4.81e-07, 7.68e-07, 1.23e-06, 1.96e-06),
                loads=(7.05e-16, 1.41e-15, 2.82e-15, 5.64e-15, 1.13e-14, 2.26e-14, 4.51e-14))
TYPICAL = operating.Corner("tt_025C_0v55", "tt", VDD, 25)


def second_run(tmp_path, setup, clock_slew, data_slew, load, heavy):
    models, kit_cells = measure.kit_paths()
    clock, clock_ramp, data_ramp = 10e-6, sequential.ramp(clock_slew), sequential.ramp(data_slew)
    at, short = clock - setup, clock - 0.7 * setup
    deck = (CASES / "setup.sp.in").read_text()
    for name, value in {"MODELS": models, "KIT_CELLS": kit_cells, "LOAD": load, "HEAVY": heavy,
                        "CLOCK_START": clock - clock_ramp / 2, "CLOCK_END": clock + clock_ramp / 2,
                        "AT_START": at - data_ramp / 2, "AT_END": at + data_ramp / 2,
                        "SHORT_START": short - data_ramp / 2, "SHORT_END": short + data_ramp / 2}.items():
        deck = deck.replace("${" + name + "}", str(value))
    (tmp_path / "setup.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    output = subprocess.run(["ngspice", "-b", "setup.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1")).stdout
    values = {}
    for name in ("tclock", "tfar", "tat", "theavy", "shortend", "shortmax"):
        match = re.search(rf"^{name}\s*=\s*(\S+)", output, re.MULTILINE)
        assert match, f"{name} missing from ngspice output"
        values[name] = float(match.group(1))
    return values


def test_constraint_step_follows_the_slowest_ramp():
    fast = sequential._scale(GRID, CORNER)
    assert fast.step == pytest.approx((GRID.register_slew + sequential.ramp(GRID.slews[0]))
                                      / sequential.CONSTRAINT_RESOLUTION)
    assert sequential._scale(GRID, CORNER, sequential.ramp(GRID.slews[0]) / 2) == fast
    slow = sequential._scale(GRID, CORNER, sequential.ramp(GRID.slews[-1]))
    assert slow.step == pytest.approx((GRID.register_slew + sequential.ramp(GRID.slews[-1]))
                                      / sequential.CONSTRAINT_RESOLUTION)


def test_setup_and_clock_to_q_against_a_second_simulation(tmp_path):
    grid, corner = KIT_GRID, TYPICAL
    scale = sequential._scale(grid, corner)
    clock, data, sharp = sequential.ramp(grid.slews[3]), sequential.ramp(grid.slews[3]), sequential.ramp(grid.slews[0])
    span = sequential.bracket(scale.unit, data, clock)
    with sequential.open_pipe(corner, tmp_path / "run", grid.loads[0]) as pipe:
        setup, _, _ = sequential.search(
            pipe, lambda value: sequential.constraint_scenario("setup_rise", value, data, clock, scale, sharp),
            grid.loads[0], scale, -span, span, "setup")
        nothing = {state: 0.0 for pair in sequential.EDGE_STATES.values() for state in pair}
        delay = sequential.run_edge(pipe, "clock_rise", grid.slews[3], grid.loads[3], grid, corner,
                                    nothing, "clock to Q")[0]
    assert setup > 0

    second = second_run(tmp_path, setup, grid.slews[3], grid.slews[3], grid.loads[0], grid.loads[3])
    settled = second["tfar"] - second["tclock"]
    # Works at the setup time, and is disturbed 30 % short of it.
    assert second["tat"] - second["tclock"] <= (1 + sequential.DEGRADE) * settled
    assert second["shortend"] < 0.5 * VDD or second["shortmax"] < 0.5 * VDD
    assert delay == pytest.approx(second["theavy"] - second["tclock"], rel=0.02)


def test_garbled_netlist_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        with sequential.open_pipe(TYPICAL, tmp_path, 1e-15, netlist=CASES / "garbled.spice"):
            pass


def test_leakage_against_an_operating_point(tmp_path):
    # In reset with CLK low both latches are forced, so the operating point is unique.
    leakage, _ = sequential.run_static(TYPICAL, KIT_GRID, tmp_path / "run")
    models, kit_cells = measure.kit_paths()
    deck = (CASES / "leakage.sp.in").read_text().replace("${MODELS}", str(models))
    (tmp_path / "leakage.sp").write_text(deck.replace("${KIT_CELLS}", str(kit_cells)))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    output = subprocess.run(["ngspice", "-b", "leakage.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1")).stdout
    match = re.search(r"^power\s*=\s*(\S+)", output, re.MULTILINE)
    assert match, "power missing from ngspice output"
    assert leakage[(0, 1, 0, 0)] == pytest.approx(float(match.group(1)), rel=0.05)


# SIDE STATES OF A PULSE

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_widest_side_per_point_in_both_orders(order):
    results = {0: [(5.0, 4.0), (1.0, 0.5)], 1: [(3.0, 2.0), (2.0, 1.5)]}
    picked = sequential.widest({side: results[side] for side in order})
    assert picked == [(5.0, 4.0), (2.0, 1.5)]


def test_widest_without_sides_fails():
    with pytest.raises(CharacteriseError):
        sequential.widest({})
    with pytest.raises(CharacteriseError, match="point counts"):
        sequential.widest({0: [(1.0, 0.5)], 1: []})


def test_edge_step_follows_the_output_edge_on_slow_ramps():
    # a sharp ramp: (0.1 + 1) us / 200 = 5.5 ns, under 1 us / 50 = 20 ns
    assert sequential.edge_step(0.1e-6, 1e-6) == pytest.approx(5.5e-9)
    # a slow ramp: 20 ns from the output edge, not (99 + 1) us / 200 = 500 ns
    assert sequential.edge_step(99e-6, 1e-6) == pytest.approx(20e-9)
