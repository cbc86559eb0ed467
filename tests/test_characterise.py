import dataclasses
import json
import os
import re
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from lullcarry import cells, characterise, operating
from lullcarry.characterise import CharacteriseError, Grid

CASES = Path(__file__).parent / "cases" / "characterise"
MAJINV = Path(__file__).parents[1] / "views" / "cdl" / "lull_sc__majinv_1.cdl"
VDD = 0.55
CORNER = operating.Corner("tt_test", "tt", VDD, 25)
GRID = Grid(fo4=1e-9, input_capacitance=1e-15, register_slew=50e-9,
            slews=(1e-9, 2e-9, 4e-9), loads=(1e-15, 2e-15, 4e-15))


class FakePipe:
    """Answers each batch with the next canned text and keeps the commands."""

    def __init__(self, answers):
        self.answers = list(answers)
        self.batches = []

    def run(self, commands):
        self.batches.append(commands)
        return self.answers.pop(0) if self.answers else ""


def printed(**values):
    return "\n".join(f"{name} = {value!r}" for name, value in values.items()) + "\n"


# GRID

def test_grid_against_hand_values():
    # fo4 1 ns, 1 fF, register slew 50 ns: slews 0.25 ns to 55 ns, loads 0.5 fF to 32 fF
    grid = characterise.make_grid(1e-9, 1e-15, 50e-9)
    assert grid.slews[0] == pytest.approx(0.25e-9)
    assert grid.slews[-1] == pytest.approx(55e-9)
    assert grid.loads[0] == pytest.approx(0.5e-15)
    assert grid.loads[-1] == pytest.approx(32e-15)
    assert len(grid.slews) == len(grid.loads) == characterise.TABLE_SIZE
    ratio = (55 / 0.25) ** 0.2
    assert grid.slews[1] == pytest.approx(0.25e-9 * ratio, rel=5e-3)


def test_slew_axis_reaches_the_register():
    grid = characterise.make_grid(1e-9, 1e-15, 500e-9)
    assert grid.slews[-1] >= 500e-9


def test_kit_grid_against_hand_values():
    # fo4 1 us, 2 fF: slews 2 ns, then 0.25 us to 30 us in six steps of
    # 120^(1/6), with points in the middle of the last two; loads 1 fF to
    # 64 fF in six doublings, with points in the middle of the last two
    grid = characterise.make_kit_grid(1e-6, 2e-15)
    step = 120 ** (1 / 6)
    assert len(grid.loads) == 9
    assert len(grid.slews) == 10
    assert grid.slews[0] == pytest.approx(2e-9)
    assert grid.slews[1] == pytest.approx(0.25e-6)
    assert grid.slews[2] == pytest.approx(0.25e-6 * step, rel=5e-3)
    assert grid.slews[-1] == pytest.approx(30e-6)
    assert grid.slews[-2] == pytest.approx(30e-6 / step ** 0.5, rel=5e-3)
    assert grid.slews[-3] == pytest.approx(30e-6 / step, rel=5e-3)
    assert grid.slews[-4] == pytest.approx(30e-6 / step ** 1.5, rel=5e-3)
    assert grid.slews[-5] == pytest.approx(30e-6 / step ** 2, rel=5e-3)
    assert grid.loads[0] == pytest.approx(1e-15)
    assert grid.loads[-1] == pytest.approx(64e-15)
    assert grid.loads[-2] == pytest.approx(64e-15 / 2 ** 0.5, rel=5e-3)
    assert grid.loads[-3] == pytest.approx(32e-15, rel=5e-3)
    assert grid.loads[-4] == pytest.approx(32e-15 / 2 ** 0.5, rel=5e-3)
    assert grid.loads[-5] == pytest.approx(16e-15, rel=5e-3)
    assert grid.register_slew is None


def test_kit_grid_with_too_many_splits_fails():
    with pytest.raises(CharacteriseError, match="split"):
        characterise.make_kit_grid(1e-6, 2e-15, count=3, splits=3, load_splits=0)
    with pytest.raises(CharacteriseError, match="split"):
        characterise.make_kit_grid(1e-6, 2e-15, count=3, splits=0, load_splits=3)
    grid = characterise.make_kit_grid(1e-6, 2e-15, count=3, splits=2, load_splits=2)
    assert (len(grid.slews), len(grid.loads)) == (6, 5)


def test_empty_or_short_grid_fails():
    with pytest.raises(CharacteriseError):
        characterise.geometric(2.0, 1.0)
    with pytest.raises(CharacteriseError):
        characterise.geometric(1.0, 2.0, count=1)
    with pytest.raises(CharacteriseError):
        characterise.significant(float("nan"))


def test_grid_that_rounds_flat_fails():
    with pytest.raises(CharacteriseError, match="does not rise"):
        characterise.geometric(1.000, 1.001, count=6)


# SLOWEST SIDE STATE

def tables(delays, slews):
    return {"delay": np.array(delays), "slew": np.array(slews), "energy": np.zeros((1, 2))}


@pytest.mark.parametrize("order", [("x", "y"), ("y", "x")])
def test_slowest_state_per_point_in_both_orders(order):
    figures = {"x": tables([[1.0, 5.0]], [[10.0, 50.0]]), "y": tables([[2.0, 3.0]], [[20.0, 30.0]])}
    chosen, picks = characterise.slowest({key: figures[key] for key in order})
    assert chosen["delay"].tolist() == [[2.0, 5.0]]
    # The slew comes from the state whose delay was taken.
    assert chosen["slew"].tolist() == [[20.0, 50.0]]
    assert picks == [["y", "x"]]


def test_slowest_tie_goes_to_first_state():
    figures = {"y": tables([[1.0, 1.0]], [[3.0, 3.0]]), "x": tables([[1.0, 1.0]], [[2.0, 2.0]])}
    _, picks = characterise.slowest(figures)
    assert picks == [["x", "x"]]


def test_slowest_of_nothing_fails():
    with pytest.raises(CharacteriseError):
        characterise.slowest({})


def test_slowest_of_unequal_sizes_fails():
    figures = {"x": tables([[1.0, 1.0]], [[1.0, 1.0]]),
               "y": {"delay": np.ones((2, 2)), "slew": np.ones((2, 2)), "energy": np.ones((2, 2))}}
    with pytest.raises(CharacteriseError):
        characterise.slowest(figures)


# OUTPUT EDGES OF AN ARC

KIT_LIB = CASES / "kit_cells.lib"
KIT_NETLIST = CASES / "kit_cells.spice"


def kit_cell(name):
    entry = cells.read_kit(KIT_LIB, [name])[name]
    return cells.describe(name, KIT_NETLIST, entry.functions)


def flat(delay, slew=None):
    shape = (len(GRID.slews), len(GRID.loads))
    return {"delay": np.full(shape, delay), "slew": np.full(shape, delay / 2 if slew is None else slew),
            "energy": np.full(shape, delay * 1e-6)}


@pytest.mark.parametrize("slow", [(("B", 0),), (("B", 1),)])
def test_non_unate_edge_takes_the_slowest_state_and_input_edge(slow):
    cell = kit_cell("test_xor2")
    arc = next(arc for arc in cell.arcs() if arc.pin == "A")
    # With B low, a rising A gives a rising X; with B high, a falling A does.
    tables = {}
    for state in arc.states:
        scale = 3.0 if state == slow else 1.0
        tables[("X", "rise", state)] = flat(scale * (1e-9 if state == (("B", 0),) else 2e-9))
        tables[("X", "fall", state)] = flat(scale * (5e-9 if state == (("B", 0),) else 7e-9))
    edges = characterise.output_edges(cell, arc, tables)
    if slow == (("B", 0),):
        # rise: 3 ns (A rise, B low) over 7 ns (A fall, B high) is taken as 7 ns
        assert edges["rise"]["delay"][0, 0] == pytest.approx(7e-9)
        assert edges["fall"]["delay"][0, 0] == pytest.approx(15e-9)
    else:
        assert edges["rise"]["delay"][0, 0] == pytest.approx(21e-9)
        assert edges["fall"]["delay"][0, 0] == pytest.approx(6e-9)
    assert edges["rise"]["slew"][0, 0] == pytest.approx(edges["rise"]["delay"][0, 0] / 2)


@pytest.mark.parametrize("order", [0, 1])
def test_non_unate_pick_does_not_depend_on_order(order):
    cell = kit_cell("test_xor2")
    arc = next(arc for arc in cell.arcs() if arc.pin == "B")
    entries = [(("X", "rise", (("A", 0),)), flat(4e-9)), (("X", "fall", (("A", 1),)), flat(6e-9)),
               (("X", "fall", (("A", 0),)), flat(2e-9)), (("X", "rise", (("A", 1),)), flat(1e-9))]
    if order:
        entries.reverse()
    edges = characterise.output_edges(cell, arc, dict(entries))
    # Output rises on B rising with A low, or B falling with A high.
    assert edges["rise"]["delay"][0, 0] == pytest.approx(6e-9)
    assert edges["fall"]["delay"][0, 0] == pytest.approx(2e-9)


def test_unate_edges_follow_the_sense():
    cell = kit_cell("test_fa")
    arc = next(arc for arc in cell.arcs() if arc.pin == "A" and arc.output == "COUT")
    tables = {}
    for state in arc.states:
        tables[("COUT", "rise", state)] = flat(1e-9 if state[0][1] else 2e-9)
        tables[("COUT", "fall", state)] = flat(3e-9)
    edges = characterise.output_edges(cell, arc, tables)
    assert edges["rise"]["delay"][0, 0] == pytest.approx(2e-9)
    assert edges["fall"]["delay"][0, 0] == pytest.approx(3e-9)


def test_missing_state_table_fails():
    cell = kit_cell("test_xor2")
    arc = next(arc for arc in cell.arcs() if arc.pin == "A")
    with pytest.raises(CharacteriseError, match="no tables for input fall, side B"):
        characterise.output_edges(cell, arc, {("X", "rise", (("B", 0),)): flat(1e-9),
                                              ("X", "rise", (("B", 1),)): flat(1e-9),
                                              ("X", "fall", (("B", 0),)): flat(1e-9)})


# SIDE-STATE SCREEN

@pytest.mark.parametrize("order", [0, 1])
def test_screen_keeps_the_two_slowest_in_both_orders(order):
    delays = [("a", 3e-9), ("b", 5e-9), ("c", 4e-9), ("d", 1e-9)]
    if order:
        delays.reverse()
    assert characterise.screen(dict(delays), 2) == ["b", "c"]


def test_screen_keeps_a_tie_with_the_last_one_kept():
    assert characterise.screen({"d": 1e-9, "c": 2e-9, "b": 2e-9, "a": 3e-9}, 2) == ["a", "b", "c"]
    assert characterise.screen({"b": 2e-9, "a": 2e-9}, 1) == ["a", "b"]


def test_screen_count_just_past_its_limit():
    # The third candidate lies one part in 1e9 below the second.
    delays = {"a": 3e-9, "b": 2e-9, "c": 2e-9 * (1 - 1e-9)}
    assert characterise.screen(delays, 2) == ["a", "b"]
    assert characterise.screen(delays, 3) == ["a", "b", "c"]
    assert characterise.screen(delays, 4) == ["a", "b", "c"]


@pytest.mark.parametrize("delays, count", [({}, 2), ({"a": 1e-9}, 0), ({"a": 1e-9, "b": float("nan")}, 2),
                                           ({"a": 1e-9, "b": 0.0}, 2), ({"a": 1e-9, "b": -1e-9}, 2)])
def test_screen_of_nothing_or_of_bad_delays_fails(delays, count):
    with pytest.raises(CharacteriseError):
        characterise.screen(delays, count)


def sum_arc():
    cell = kit_cell("test_fa")
    return cell, next(arc for arc in cell.arcs() if arc.pin == "A" and arc.output == "SUM")


def test_candidates_of_a_non_unate_arc_mix_input_edges():
    cell, arc = sum_arc()
    found = characterise.candidates(cell, arc)
    # SUM rises on A rising with B equal to CIN, and on A falling with them unequal.
    assert found["rise"] == [("rise", (("B", 0), ("CIN", 0))), ("rise", (("B", 1), ("CIN", 1))),
                             ("fall", (("B", 0), ("CIN", 1))), ("fall", (("B", 1), ("CIN", 0)))]
    assert len(found["fall"]) == 4


@pytest.mark.parametrize("order", [0, 1])
def test_screen_of_a_non_unate_arc_keeps_two_of_each_output_edge(order):
    cell, arc = sum_arc()
    pairs = [pair for found in characterise.candidates(cell, arc).values() for pair in found]
    delays = dict(zip(pairs, [4e-9, 1e-9, 3e-9, 2e-9, 5e-9, 6e-9, 7e-9, 8e-9]))
    if order:
        delays = dict(reversed(list(delays.items())))
    kept = characterise.screened(cell, arc, delays, 2)
    # rise: 4 ns from A rising and 3 ns from A falling; fall: the two slowest of 5 to 8 ns
    assert kept == sorted([pairs[0], pairs[2], pairs[6], pairs[7]])


def test_screen_without_a_candidate_delay_fails():
    cell, arc = sum_arc()
    pairs = [pair for found in characterise.candidates(cell, arc).values() for pair in found]
    with pytest.raises(CharacteriseError, match="no screen delay for input fall"):
        characterise.screened(cell, arc, {pair: 1e-9 for pair in pairs[:-1]}, 2)


def sum_delay(pair, slew_index, load_index):
    """Delays of the SUM arc's candidates, distinct at every grid point."""
    edge, state = pair
    index = 2 * sum(level << number for number, (_, level) in enumerate(state)) + (edge == "rise")
    return (1 + index) * 1e-9 * (1 + 0.1 * slew_index + 0.01 * load_index)


def test_screened_pin_runs_the_grid_only_for_what_it_keeps():
    cell = kit_cell("test_fa")
    arcs = [arc for arc in cell.arcs() if arc.pin == "A"]
    calls = []

    def point(arc, state, rising, slew_index, load_index):
        calls.append((arc.output, rising, state, slew_index, load_index))
        delay = sum_delay(("rise" if rising else "fall", state), slew_index, load_index)
        return delay, delay / 2, 1e-15, 1e-15 if rising else -1e-15

    result = characterise.measure_arcs(cell, arcs, GRID, point, screen_point=(1, 2))
    every = sum(2 * len(arc.states) for arc in arcs)
    kept = len(result.tables)
    # COUT: 2 candidates of each edge; SUM: 2 of the 4 of each edge
    assert kept == 4 + 4
    assert len(calls) == every + kept * (len(GRID.slews) * len(GRID.loads) - 1)
    assert len(result.screen) == every
    for key, figures in result.tables.items():
        assert figures["delay"][1, 2] == result.screen[key][0]
    full = characterise.measure_arcs(cell, arcs, GRID, point)
    assert set(full.tables) >= set(result.tables) and len(full.tables) == every
    for arc in arcs:
        kept_pairs = characterise.screened(cell, arc, {(edge, state): result.screen[(arc.output, edge, state)][0]
                                                       for edge in ("rise", "fall") for state in arc.states})
        assert result.kept[arc.output] == kept_pairs
        screened_edges = characterise.output_edges(cell, arc, result.tables, kept_pairs)
        full_edges = characterise.output_edges(cell, arc, full.tables)
        for edge in ("rise", "fall"):
            assert np.array_equal(screened_edges[edge]["delay"], full_edges[edge]["delay"])


def test_screen_point_off_the_grid_fails():
    cell = kit_cell("test_fa")
    arcs = [arc for arc in cell.arcs() if arc.pin == "A"]
    with pytest.raises(CharacteriseError, match="outside the 3 by 3 grid"):
        characterise.measure_arcs(cell, arcs, GRID, lambda *point: (1e-9, 1e-9, 0.0, 0.0), screen_point=(3, 0))


def fa_results(delay=sum_delay):
    """Full-search results of test_fa at CORNER, with the SUM arcs' delays from delay and 1 ns to COUT."""
    cell = kit_cell("test_fa")
    shape = (len(GRID.slews), len(GRID.loads))
    results = {}
    for pin in cell.inputs:
        result = characterise.PinResult()
        result.leakage = {tuple(levels.items()): 1e-12 for levels in cell.vectors()}
        for arc in (arc for arc in cell.arcs() if arc.pin == pin):
            for state in arc.states:
                for edge in ("rise", "fall"):
                    delays = np.array([[delay((edge, state), row, column) if arc.output == "SUM" else 1e-9
                                        for column in range(shape[1])] for row in range(shape[0])])
                    result.tables[(arc.output, edge, state)] = {"delay": delays, "slew": np.full(shape, 1e-9),
                                                                "energy": np.full(shape, 1e-15)}
                    result.charge[(arc.output, edge, state)] = np.full(shape, 1e-15 if edge == "rise" else -1e-15)
        results[pin] = result
    return cell, results


def screened_fa(point=(1, 1)):
    """fa results as the screen leaves them: figures of every candidate at point, tables of the kept."""
    cell, results = fa_results()
    for pin, result in results.items():
        result.screen_point = point
        result.screen = {key: (float(figures["delay"][point]), float(figures["slew"][point]), 1e-15,
                               float(result.charge[key][point])) for key, figures in result.tables.items()}
        for arc in (arc for arc in cell.arcs() if arc.pin == pin):
            kept = characterise.screened(cell, arc, {(edge, state): result.screen[(arc.output, edge, state)][0]
                                                     for edge in ("rise", "fall") for state in arc.states})
            result.kept[arc.output] = kept
            for edge in ("rise", "fall"):
                for state in arc.states:
                    if (edge, state) not in kept:
                        del result.tables[(arc.output, edge, state)]
                        del result.charge[(arc.output, edge, state)]
    return cell, results


def test_screened_cell_takes_capacitance_from_the_kept_states():
    cell, results = screened_fa()
    # Every rising edge kept charges the pin with 1 fF, those dropped would have with 3 fF.
    for result in results.values():
        for key, figures in result.screen.items():
            if key not in result.charge and key[1] == "rise":
                result.screen[key] = figures[:3] + (3e-15,)
    assert len(results["A"].charge) == 8 and len(results["A"].screen) == 12
    group = characterise.build_cell(cell, results, GRID, CORNER, 20.0)
    pins = {pin.args[0]: pin for pin in group.get_groups("pin")}
    assert pins["A"]["rise_capacitance"] == pytest.approx(1e-15 / VDD * 1e12)
    timing = [group_ for group_ in pins["SUM"].get_groups("timing") if group_["related_pin"] == "A"][0]
    assert timing.get_groups("cell_rise")[0].get_array("values")[2, 2] == pytest.approx(
        max(sum_delay(pair, 2, 2) for pair in characterise.candidates(*sum_arc())["rise"]) * 1e9)


def test_screened_cell_without_a_kept_table_fails():
    cell, results = screened_fa()
    del results["A"].tables[next(key for key in results["A"].tables if key[0] == "SUM")]
    with pytest.raises(CharacteriseError, match="no tables for input"):
        characterise.build_cell(cell, results, GRID, CORNER, 20.0)


def test_screened_cell_without_its_kept_pairs_fails():
    cell, results = screened_fa()
    del results["A"].kept["SUM"]
    with pytest.raises(CharacteriseError, match="nothing says what the screen kept"):
        characterise.build_cell(cell, results, GRID, CORNER, 20.0)


def test_screened_cell_with_a_slow_edge_at_the_screen_point_fails():
    cell, results = screened_fa()
    key = next(key for key in results["A"].screen if key not in results["A"].tables)
    results["A"].screen[key] = (1e-9, GRID.slews[-1] * 1.001, 0.0, 1e-15)
    with pytest.raises(CharacteriseError, match="at the screen point .* past the slew axis end"):
        characterise.build_cell(cell, results, GRID, CORNER, 20.0)


# SIDE-STATE RECORD

RECORD_COMMAND = "python3 -m lullcarry.characterise test_fa --full-search --record record.json"


def fa_build(tmp_path, monkeypatch, delay=sum_delay, built_scale=1.0):
    """A full search of test_fa at CORNER: the folders of its netlist and Liberty, and the record's path."""
    monkeypatch.setattr(cells, "FUNCTIONS", dict(cells.FUNCTIONS, test_fa=kit_cell("test_fa").functions))
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    netlist = netlists / "test_fa.spice"
    netlist.write_text(KIT_NETLIST.read_text())
    cell, pins = fa_results(delay)
    results = {(CORNER.name, "test_fa", pin): result for pin, result in pins.items()}
    described = {"test_fa": (cell, netlist, 20.0)}
    grids = {CORNER.name: GRID}
    record = tmp_path / "record.json"
    characterise.write_record(record, characterise.side_state_record(described, [CORNER], grids, results,
                                                                     RECORD_COMMAND))
    for result in results.values():
        for figures in result.tables.values():
            figures["delay"] = figures["delay"] * built_scale
    libraries = characterise.build_libraries(described, [CORNER], grids, results)
    characterise.write_libraries(libraries, [CORNER], characterise.LIBRARY, tmp_path / "lib", characterise.COMMAND,
                                 characterise.grid_notes)
    return netlists, tmp_path / "lib", record


def check(netlists, lib, record, names=("test_fa",), corners=(CORNER,)):
    return characterise.check_record(record, list(names), netlists, lib, list(corners), point=(1, 1), count=2)


def test_record_of_the_build_passes(tmp_path, monkeypatch):
    netlists, lib, record = fa_build(tmp_path, monkeypatch)
    assert record.read_text().splitlines()[0] == '{"written_by": "' + RECORD_COMMAND + '",'
    summary = check(netlists, lib, record)
    # 3 arcs to COUT with 2 candidates an edge, all kept, and 3 to SUM, which keep 2 of 4 an edge
    assert summary[0].startswith("tt_test: 12 arc edges, the screen keeps 24 of 36 candidates")
    assert "ranks at most 1" in summary[0]


def test_stale_record_fails(tmp_path, monkeypatch):
    netlists, lib, record = fa_build(tmp_path, monkeypatch)
    netlist = netlists / "test_fa.spice"
    netlist.write_text(netlist.read_text() + "* redrawn\n")
    with pytest.raises(CharacteriseError, match="the record is not of .*test_fa.spice"):
        check(netlists, lib, record)


def test_record_of_other_delays_than_the_liberty_fails(tmp_path, monkeypatch):
    netlists, lib, record = fa_build(tmp_path, monkeypatch, built_scale=1.0001)
    with pytest.raises(CharacteriseError, match=r"is 0.01% off the record's slowest candidate"):
        check(netlists, lib, record)


def test_incomplete_record_fails(tmp_path, monkeypatch):
    netlists, lib, record = fa_build(tmp_path, monkeypatch)
    lines = record.read_text().splitlines()
    dropped = next(number for number, line in enumerate(lines) if '"pin": "CIN", "output": "SUM"' in line)
    del lines[dropped]
    record.write_text("\n".join(lines) + "\n")
    with pytest.raises(CharacteriseError, match="the record does not cover test_fa CIN to SUM"):
        check(netlists, lib, record)


def test_record_without_a_cell_or_corner_fails(tmp_path, monkeypatch):
    netlists, lib, record = fa_build(tmp_path, monkeypatch)
    (netlists / "test_xor2.spice").write_text(KIT_NETLIST.read_text())
    monkeypatch.setattr(cells, "FUNCTIONS", dict(cells.FUNCTIONS, test_xor2=kit_cell("test_xor2").functions))
    with pytest.raises(CharacteriseError, match="the record is not of .*test_xor2.spice"):
        check(netlists, lib, record, names=("test_fa", "test_xor2"))
    with pytest.raises(CharacteriseError, match="corners"):
        check(netlists, lib, record, corners=(CORNER, dataclasses.replace(CORNER, name="ss_test")))


def test_record_with_a_cell_not_built_fails(tmp_path, monkeypatch):
    netlists, lib, record = fa_build(tmp_path, monkeypatch)
    data = json.loads(record.read_text())
    data["netlists"]["test_xor2"] = data["netlists"]["test_fa"]
    record.write_text(json.dumps(data))
    with pytest.raises(CharacteriseError, match="holds test_xor2, which is not among the cells"):
        check(netlists, lib, record)


def edited(text, change):
    """The record with its first candidate changed."""
    data = json.loads(text)
    change(data["corners"][CORNER.name]["candidates"][0])
    return json.dumps(data)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text[:len(text) // 2], "garbled"),
    (lambda text: "", "garbled"),
    (lambda text: text.replace('"delay": [[', '"delay": [["x", ', 1), "not a table of numbers"),
    (lambda text: text.replace('"delay": [[', '"delay": [[1e-9, ', 1), "not a table of numbers"),
    (lambda text: edited(text, lambda first: first["delay"].pop()), r"shape \(2, 3\), not \(3, 3\)"),
    (lambda text: edited(text, lambda first: first["delay"][0].__setitem__(0, -1e-9)), "not a positive number"),
    (lambda text: edited(text, lambda first: first["delay"][0].__setitem__(0, float("nan"))),
     "not a positive number"),
    (lambda text: text.replace('"output_edge": "rise"', '"output_edge": "fall"', 1), "gives an output rise"),
    (lambda text: text.replace(" --full-search", "", 1), "not a full search"),
    (lambda text: text.replace('"loads"', '"load"', 1), "garbled"),
    (lambda text: text.replace('"side": ', '"state": ', 1), "candidate 0 is garbled"),
    (lambda text: edited(text, lambda first: first.__setitem__("pin", 1)), "candidate 0 is garbled"),
    (lambda text: text.replace('"slews": [1e-09', '"slews": [1.1e-09', 1), "axes are not those of the built Liberty"),
])
def test_garbled_record_fails(tmp_path, monkeypatch, edit, message):
    netlists, lib, record = fa_build(tmp_path, monkeypatch)
    record.write_text(edit(record.read_text()))
    with pytest.raises(CharacteriseError, match=message):
        check(netlists, lib, record)


def test_record_with_a_candidate_twice_fails(tmp_path, monkeypatch):
    netlists, lib, record = fa_build(tmp_path, monkeypatch)
    data = json.loads(record.read_text())
    candidates = data["corners"][CORNER.name]["candidates"]
    candidates.append(candidates[0])
    record.write_text(json.dumps(data))
    with pytest.raises(CharacteriseError, match="appears twice"):
        check(netlists, lib, record)


def test_missing_record_fails(tmp_path, monkeypatch):
    netlists, lib, record = fa_build(tmp_path, monkeypatch)
    with pytest.raises(CharacteriseError, match="no side-state record"):
        check(netlists, lib, tmp_path / "absent.json")


def test_screen_that_drops_a_pick_fails(tmp_path, monkeypatch):
    # Of the four candidates of a rising SUM from A (2, 3, 5 and 8 ns at the first point), the one of
    # 3 ns ranks third at the screen point (1, 1) but is the slowest at slew 2, load 2.
    cell, arc = sum_arc()
    third = sorted(characterise.candidates(cell, arc)["rise"])[1]

    def crossing(pair, slew_index, load_index):
        if pair == third and (slew_index, load_index) == (2, 2):
            return 100e-9
        return sum_delay(pair, slew_index, load_index)

    netlists, lib, record = fa_build(tmp_path, monkeypatch, delay=crossing)
    with pytest.raises(CharacteriseError, match="the screen drops test_fa A to SUM rise at tt_test, input fall, "
                                                "side B&!CIN, which the full search picks; it ranks 3"):
        check(netlists, lib, record)


def test_check_command_reads_the_record(tmp_path, monkeypatch, capsys):
    netlists, lib, record = fa_build(tmp_path, monkeypatch)
    monkeypatch.setattr(characterise, "SCREEN_POINT", (1, 1))
    monkeypatch.setattr(operating, "corners", lambda limits=None: [CORNER])
    arguments = ["test_fa", "--check-record", str(record), "--netlists", str(netlists), "--out", str(lib)]
    assert characterise.main(arguments) == 0
    assert "side states: PASS" in capsys.readouterr().out
    record.write_text("{")
    assert characterise.main(arguments) == 1
    assert "garbled" in capsys.readouterr().err


@pytest.mark.parametrize("options, point", [([], characterise.SCREEN_POINT), (["--full-search"], None),
                                            (["--library", "kit"], None)])
def test_screen_point_of_each_run(tmp_path, monkeypatch, options, point):
    seen = {}

    def stop(*arguments, screen_point="not given", **keywords):
        seen["point"] = screen_point
        raise CharacteriseError("stopped")

    monkeypatch.setattr(characterise, "describe_ours", lambda names, netlists, lefs: {})
    monkeypatch.setattr(characterise, "describe_kit", lambda names, kit_liberty, netlist: ({"test_xor2": None}, []))
    monkeypatch.setattr(characterise, "measure_cells", stop)
    code = characterise.main(["test_xor2", *options, "--kit-liberty", str(KIT_LIB),
                              "--out", str(tmp_path / "lib"), "--work", str(tmp_path / "work")])
    assert code == 1
    assert seen["point"] == point


def test_record_needs_a_full_search(tmp_path, capsys):
    code = characterise.main(["lull_sc__majinv_1", "--record", str(tmp_path / "record.json"),
                              "--out", str(tmp_path / "lib"), "--work", str(tmp_path / "work")])
    assert code == 1
    assert "--record needs a full search" in capsys.readouterr().err


# CELL GROUPS

def xor_results(slew):
    cell = kit_cell("test_xor2")
    results = {}
    for pin in cell.inputs:
        result = characterise.PinResult()
        result.leakage = {tuple(levels.items()): 1e-12 for levels in cell.vectors()}
        for arc in cell.arcs():
            if arc.pin != pin:
                continue
            for state in arc.states:
                for edge in ("rise", "fall"):
                    result.tables[(arc.output, edge, state)] = flat(1e-9, slew)
                    result.charge[(arc.output, edge, state)] = np.full((3, 3), 1e-15 if edge == "rise" else -1e-15)
        results[pin] = result
    return cell, results


def test_output_slew_just_past_the_axis_fails():
    cell, results = xor_results(GRID.slews[-1] * 1.001)
    with pytest.raises(CharacteriseError, match="past the slew axis end"):
        characterise.build_cell(cell, results, GRID, CORNER, 8.7584)
    cell, results = xor_results(GRID.slews[-1])
    group = characterise.build_cell(cell, results, GRID, CORNER, 8.7584)
    output = [pin for pin in group.get_groups("pin") if pin.args[0] == "X"][0]
    assert [timing["timing_sense"] for timing in output.get_groups("timing")] == ["non_unate", "non_unate"]


def test_constant_cell_has_leakage_and_no_arcs():
    cell = kit_cell("test_conb")
    static = characterise.PinResult()
    static.leakage = {(): 3e-12}
    group = characterise.build_cell(cell, {"": static}, GRID, CORNER, 3.7536)
    assert group["cell_leakage_power"] == pytest.approx(0.003)
    assert group.get_groups("leakage_power") == []
    pins = {pin.args[0]: pin for pin in group.get_groups("pin")}
    assert set(pins) == {"HI", "LO"}
    assert str(pins["HI"]["function"]).strip('"') == "1"
    assert pins["HI"].get_groups("timing") == []


# KIT CELLS

def test_kit_register_is_left_out_and_named():
    described, sequential = characterise.describe_kit(["test_dff", "test_xor2", "test_conb"], KIT_LIB,
                                                      KIT_NETLIST)
    assert sequential == ["test_dff"]
    assert list(described) == ["test_xor2", "test_conb"]
    assert described["test_conb"][2] == pytest.approx(3.7536)


def test_kit_cells_that_repeat_fail():
    with pytest.raises(CharacteriseError, match="repeat"):
        characterise.describe_kit(["test_xor2", "test_xor2"], KIT_LIB, KIT_NETLIST)


def test_kit_liberty_inputs_against_netlist(monkeypatch):
    entry = cells.KitCell("test_xor2", ("A", "B", "C"), {"X": "(A&!B) | (!A&B)"}, 8.7584, False)
    monkeypatch.setattr(cells, "read_kit", lambda path, names: {"test_xor2": entry})
    with pytest.raises(CharacteriseError, match="the kit's Liberty"):
        characterise.describe_kit(["test_xor2"], KIT_LIB, KIT_NETLIST)


def test_kit_cell_missing_from_netlist_fails(tmp_path):
    netlist = tmp_path / "kit.spice"
    netlist.write_text((KIT_NETLIST).read_text().replace("test_xor2", "test_other"))
    with pytest.raises(cells.CellError, match="no .subckt test_xor2"):
        characterise.describe_kit(["test_xor2"], KIT_LIB, netlist)


@pytest.mark.parametrize("liberty_file, message", [("absent.lib", "no kit Liberty"),
                                                   ("kit_garbled.lib", "cannot parse"),
                                                   ("kit_cells.lib", "has no cell nokit__inv_1")])
def test_kit_command_fails_on_a_bad_liberty(tmp_path, capsys, liberty_file, message):
    code = characterise.main(["nokit__inv_1", "--library", "kit", "--kit-liberty", str(CASES / liberty_file),
                              "--out", str(tmp_path / "lib"), "--work", str(tmp_path / "work")])
    assert code == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "lib").exists()


def test_kit_grid_deck_matches_the_kit_inverter(tmp_path):
    _, netlist = characterise.kit_paths()
    ports = cells.read_ports(netlist, characterise.KIT_INVERTER)
    assert ports == ("A", "VGND", "VNB", "VPB", "VPWR", "Y")
    deck = (Path(characterise.BENCH) / "kit_grid.sp.in").read_text()
    instances = [line.split() for line in deck.splitlines() if line.startswith("x")]
    assert len(instances) == 15
    for instance in instances:
        assert instance[-1] == characterise.KIT_INVERTER
        # input, VGND, VNB, VPB, VPWR, output
        assert instance[2:6] == ["0", "0", "vpwr", "vpwr"]


def test_kit_spice_options_match_signoff():
    text = (Path(__file__).parents[1] / "signoff" / "kit_hd.toml").read_text()
    assert re.search(rf'^options = "{re.escape(characterise.SPICE_OPTIONS)}"$', text, re.MULTILINE)


# ONE POINT, FROM CANNED NGSPICE OUTPUT

def carry_point(rising, answers, load=2e-15, edge_steps=None):
    cell = cells.describe("lull_sc__majinv_1", MAJINV)
    arc = next(arc for arc in cell.arcs() if arc.pin == "A")
    state = (("B", 0), ("CIN", 1))
    leakage = {(("A", 0), ("B", 0), ("CIN", 1)): 2e-12, (("A", 1), ("B", 0), ("CIN", 1)): 4e-12}
    levels = {(("A", 1), ("B", 0), ("CIN", 1)): {"COUT_N": 0.001},
              (("A", 0), ("B", 0), ("CIN", 1)): {"COUT_N": 0.549}}
    pipe = FakePipe(answers)
    point = characterise.run_point(pipe, cell, arc, state, rising, 3e-9, load, GRID, CORNER,
                                   leakage, levels, "test point", edge_steps)
    return point, pipe


TAIL = printed(tend=70.1e-9)
TAIL_MEASURES = printed(qtpwr=-2e-17, qtpb=-1e-18)


def test_falling_output_against_hand_values():
    measures = printed(tin=2e-9, tout=5e-9, tfirst=4e-9, tsecond=7e-9, qpwr=-1e-16, qpb=-2e-17, qin=-3e-15)
    (delay, slew, energy, charge), pipe = carry_point(True, ["", printed(tend=10e-9), measures,
                                                             TAIL, TAIL_MEASURES])
    assert delay == pytest.approx(3e-9)
    assert slew == pytest.approx(3e-9)
    # 0.55 V x (1.2e-16 C to the settling at 10 ns and 2.1e-17 C in the 60 ns
    # after it), less 2 pW for 2 ns and 4 pW for 68 ns
    assert energy == pytest.approx(0.55 * 1.41e-16 - (2e-12 * 2e-9 + 4e-12 * 68e-9))
    assert charge == pytest.approx(3e-15)
    stop = [line for line in pipe.batches[1] if line.startswith("stop")][0]
    assert stop == "stop when v(a) > 0.54945 when v(cout_n) < 0.0065"
    measure = "\n".join(pipe.batches[2])
    assert "when v(a)=0.275 rise=1" in measure
    assert "when v(cout_n)=0.275 fall=1" in measure
    # A falling output passes 80 % first.
    assert "tfirst when v(cout_n)=0.44 fall=1" in measure


def test_rising_output_takes_off_the_load_energy():
    measures = printed(tin=2e-9, tout=5e-9, tfirst=4e-9, tsecond=7e-9, qpwr=-1e-14, qpb=0.0, qin=3e-15)
    (_, _, energy, charge), pipe = carry_point(False, ["", printed(tend=10e-9), measures,
                                                       TAIL, printed(qtpwr=0.0, qtpb=0.0)], load=4e-15)
    supplied = 0.55 * 1e-14
    leaked = 4e-12 * 2e-9 + 2e-12 * 68e-9
    assert energy == pytest.approx(supplied - leaked - 4e-15 * 0.55 ** 2)
    assert charge == pytest.approx(-3e-15)
    stop = [line for line in pipe.batches[1] if line.startswith("stop")][0]
    assert stop == "stop when v(a) < 0.00055 when v(cout_n) > 0.5435"


def test_point_that_does_not_settle_fails():
    # The run ends at its step limit: a ramp of 5 ns after a lead of 0.5 ns,
    # and twice 1.5 fanout-4 delays, is an event of 8.5 ns.
    end = 8.5e-9 / characterise.RESOLUTION * characterise.STEP_LIMIT
    with pytest.raises(CharacteriseError, match="test point.*not settled"):
        carry_point(True, ["", printed(tend=end)])
    carry_point(True, ["", printed(tend=end * 0.999), printed(
        tin=2e-9, tout=5e-9, tfirst=4e-9, tsecond=7e-9, qpwr=-1e-16, qpb=0.0, qin=-3e-15),
        TAIL, TAIL_MEASURES])


# FAST OUTPUT EDGES

def test_fast_edge_runs_again_at_a_finer_step():
    # The event is 8.5 ns, so the step is 42.5 ps and 20 steps are 0.85 ns.
    fast = printed(tin=2e-9, tout=5e-9, tfirst=4e-9, tsecond=4.84e-9, qpwr=-1e-16, qpb=0.0, qin=-3e-15)
    again = printed(tin=2e-9, tout=5.1e-9, tfirst=4e-9, tsecond=4.8e-9, qpwr=-1e-16, qpb=0.0, qin=-3e-15)
    (delay, slew, _, _), pipe = carry_point(True, ["", printed(tend=10e-9), fast, printed(tend=10e-9), again,
                                                   TAIL, TAIL_MEASURES], edge_steps=20)
    assert delay == pytest.approx(3.1e-9)
    assert slew == pytest.approx(0.8e-9)
    first = [line for line in pipe.batches[1] if line.startswith("tran")][0]
    second = [line for line in pipe.batches[3] if line.startswith("tran")][0]
    assert first.startswith("tran 4.25e-11 ")
    # 0.84 ns over 20 steps
    assert second.startswith("tran 4.2e-11 ")


def test_edge_of_twenty_steps_runs_once():
    edge = printed(tin=2e-9, tout=5e-9, tfirst=4e-9, tsecond=4.86e-9, qpwr=-1e-16, qpb=0.0, qin=-3e-15)
    (_, slew, _, _), pipe = carry_point(True, ["", printed(tend=10e-9), edge, TAIL, TAIL_MEASURES],
                                        edge_steps=20)
    assert slew == pytest.approx(0.86e-9)
    assert len(pipe.batches) == 5


def test_our_cells_keep_their_first_step():
    fast = printed(tin=2e-9, tout=5e-9, tfirst=4e-9, tsecond=4.84e-9, qpwr=-1e-16, qpb=0.0, qin=-3e-15)
    (_, slew, _, _), pipe = carry_point(True, ["", printed(tend=10e-9), fast, TAIL, TAIL_MEASURES])
    assert slew == pytest.approx(0.84e-9)
    assert len(pipe.batches) == 5


# ENERGY TAIL

SETTLED = printed(tin=2e-9, tout=5e-9, tfirst=4e-9, tsecond=7e-9, qpwr=-1e-16, qpb=-2e-17, qin=-3e-15)


def test_tail_runs_twenty_delays_past_the_settling():
    _, pipe = carry_point(True, ["", printed(tend=10e-9), SETTLED, TAIL, TAIL_MEASURES])
    # The delay is 3 ns, so the tail ends 60 ns after the output settled at 10 ns.
    assert "stop when time > 7e-08" in pipe.batches[3]
    assert "tran 3e-10 6.06e-06 0 3e-10" in pipe.batches[3]
    measure = "\n".join(pipe.batches[4])
    assert "qtpwr integ i(vvpwr) from=1e-08 to=7e-08" in measure
    assert "qtpb integ i(vvpb) from=1e-08 to=7e-08" in measure


@pytest.mark.parametrize("step, expected", [(1e-10, "3e-10"), (5e-10, "5e-10")])
def test_tail_step_is_the_longer_of_the_two(step, expected):
    # A delay of 3 ns gives a tail step of 0.3 ns, against the first run's step.
    pipe = FakePipe([printed(tend=70.1e-9), TAIL_MEASURES])
    charge = characterise.tail_charge(pipe, 10e-9, 3e-9, step, "test point")
    assert charge == pytest.approx(-2.1e-17)
    tran = [line for line in pipe.batches[0] if line.startswith("tran")][0]
    assert tran.startswith(f"tran {expected} ")


def test_tail_that_does_not_reach_its_end_fails():
    # A tail step of 0.3 ns and a limit of TAIL_STEP_LIMIT steps
    end = 3e-10 * characterise.TAIL_STEP_LIMIT
    with pytest.raises(CharacteriseError, match="energy tail: the run had not reached 7e-08 s after"):
        carry_point(True, ["", printed(tend=10e-9), SETTLED, printed(tend=end)])
    carry_point(True, ["", printed(tend=10e-9), SETTLED, printed(tend=end * 0.999), TAIL_MEASURES])


def test_tail_of_a_point_without_delay_fails():
    measures = printed(tin=5e-9, tout=5e-9, tfirst=4e-9, tsecond=7e-9, qpwr=-1e-16, qpb=0.0, qin=-3e-15)
    with pytest.raises(CharacteriseError, match="delay 0 s is not positive"):
        carry_point(True, ["", printed(tend=10e-9), measures])


@pytest.mark.parametrize("answer, message", [("qtpwr = -2e-17\nqtpb = garbled\n", "unreadable"),
                                             ("qtpwr = -2e-17\n", "missing.*qtpb"),
                                             ("Error: measure qtpb failed\n", "ngspice")])
def test_garbled_or_missing_tail_fails(answer, message):
    with pytest.raises(Exception, match=message):
        carry_point(True, ["", printed(tend=10e-9), SETTLED, TAIL, answer])


def test_garbled_measure_fails():
    measures = "tin = 2e-9\ntout = garbled\n"
    with pytest.raises(Exception, match="unreadable"):
        carry_point(True, ["", printed(tend=10e-9), measures])


def test_failed_measure_fails():
    measures = "Error: measure tout failed\n"
    with pytest.raises(Exception):
        carry_point(True, ["", printed(tend=10e-9), measures])


# INPUTS

def test_missing_netlist_fails(tmp_path, capsys):
    code = characterise.main(["lull_sc__majinv_1", "--netlists", str(tmp_path), "--lef", str(tmp_path),
                              "--out", str(tmp_path / "lib"), "--work", str(tmp_path / "work")])
    assert code == 1
    assert "no netlist" in capsys.readouterr().err


def test_area_from_lef():
    lef = Path(__file__).parents[1] / "views" / "lef" / "lull_sc__majinv_1.lef"
    assert characterise.read_area(lef, "lull_sc__majinv_1") == pytest.approx(3.68 * 2.72)


def test_lef_without_size_fails(tmp_path):
    lef = tmp_path / "cell.lef"
    lef.write_text("MACRO test_cell\n  CLASS CORE ;\nEND test_cell\n")
    with pytest.raises(CharacteriseError, match="no SIZE"):
        characterise.read_area(lef, "test_cell")


def test_spice_options_match_signoff():
    text = (Path(__file__).parents[1] / "signoff" / "lull_sc.toml").read_text()
    assert re.search(rf'^options = "{re.escape(characterise.SPICE_OPTIONS)}"$', text, re.MULTILINE)


# NGSPICE

def test_slow_cell_fails_with_its_point_named(tmp_path, monkeypatch):
    monkeypatch.setattr(cells, "FUNCTIONS", dict(cells.FUNCTIONS, test_slow_inv={"Y": "!A"}))
    cell = cells.describe("test_slow_inv", CASES / "slow_inv.spice")
    with pytest.raises(CharacteriseError, match=r"test_slow_inv A to Y, input rise, side none, "
                                               r"slew 0 .* load 0 .*not settled after 20000"):
        characterise.characterise_pin(cell, "A", CASES / "slow_inv.spice", CORNER, GRID, tmp_path)


# ENERGY TAIL STUDY

def energy_tail():
    import importlib.util
    path = Path(__file__).parents[1] / "benches" / "characterise" / "energy_tail.py"
    spec = importlib.util.spec_from_file_location("energy_tail", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_study_finds_the_inner_nodes_of_the_carry_cell():
    assert energy_tail().inner_nodes(MAJINV, "lull_sc__majinv_1") == ["n1", "n2", "p1", "p2"]


def test_study_of_a_cell_without_inner_nodes_fails():
    with pytest.raises(CharacteriseError, match="no inner nodes"):
        energy_tail().inner_nodes(CASES / "slow_inv.spice", "test_slow_inv")


# COMMITTED KIT LIBERTY

ROOT = Path(__file__).parents[1]
KIT_LIST = [line.strip() for line in (ROOT / "block" / "kit_cells.txt").read_text().splitlines() if line.strip()]
SEQUENTIAL = ["sky130_fd_sc_hd__dfrtp_1"]


def kit_library(corner):
    from lullcarry import liberty
    return liberty.read(ROOT / "views" / "lib" / "kit" / f"sky130_fd_sc_hd__{corner.name}.lib")


def named(groups, name):
    return [group for group in groups if str(group.args[0]).strip('"') == name][0]


def test_kit_list_is_the_signoff_list():
    text = (ROOT / "signoff" / "kit_hd.toml").read_text()
    import tomllib
    assert tomllib.loads(text)["library"]["cells"] == KIT_LIST
    assert len(set(KIT_LIST)) == len(KIT_LIST)


@pytest.mark.parametrize("corner", operating.corners(), ids=lambda corner: corner.name)
def test_committed_kit_library(corner):
    path = ROOT / "views" / "lib" / "kit" / f"sky130_fd_sc_hd__{corner.name}.lib"
    assert path.read_text().splitlines()[0] == "/* written by python3 -m lullcarry.characterise --library kit */"
    library = kit_library(corner)
    assert str(library.args[0]).strip('"') == f"sky130_fd_sc_hd__{corner.name}"
    assert str(library["time_unit"]).strip('"') == "1ns"
    assert str(library["leakage_power_unit"]).strip('"') == "1nW"
    assert library["nom_voltage"] == pytest.approx(corner.vdd)
    names = [str(group.args[0]).strip('"') for group in library.get_groups("cell")]
    # The register comes last, from lullcarry.sequential on the same grid but
    # for its first slew.
    assert names == [name for name in KIT_LIST if name not in SEQUENTIAL] + SEQUENTIAL
    for cell in library.get_groups("cell"):
        if str(cell.args[0]).strip('"') in SEQUENTIAL:
            continue
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                top = timing.get_groups("cell_rise")[0].get_array("index_1").max()
                for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    values = timing.get_groups(kind)[0].get_array("values")
                    assert values.shape == (10, 9)
                    if kind.endswith("transition"):
                        assert values.max() <= top


@pytest.mark.parametrize("corner", operating.corners(), ids=lambda corner: corner.name)
def test_committed_kit_senses(corner):
    library = kit_library(corner)
    senses = {}
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                key = (str(cell.args[0]).strip('"')[17:], str(pin.args[0]).strip('"'),
                       str(timing["related_pin"]).strip('"'))
                senses[key] = str(timing["timing_sense"])
    assert senses[("xor2_1", "X", "A")] == "non_unate"
    assert senses[("xnor2_1", "Y", "B")] == "non_unate"
    assert senses[("fa_1", "SUM", "CIN")] == "non_unate"
    assert senses[("fa_1", "COUT", "CIN")] == "positive_unate"
    assert senses[("ha_1", "SUM", "A")] == "non_unate"
    assert senses[("nor2_1", "Y", "A")] == "negative_unate"
    assert not any(key[0] == "conb_1" for key in senses)


def test_committed_kit_areas_are_the_kits():
    # The area is read here with a plain pattern, apart from the characteriser's Liberty parser.
    kit_liberty = Path(os.environ["PDK_ROOT"]) / cells.KIT_LIBERTY
    text = kit_liberty.read_text()
    library = kit_library(operating.corners()[0])
    for cell in library.get_groups("cell"):
        name = str(cell.args[0]).strip('"')
        match = re.search(rf'cell \("{name}"\) \{{.*?\barea : *([0-9.]+);', text, re.DOTALL)
        assert cell["area"] == pytest.approx(float(match.group(1)), rel=1e-6), name


@pytest.mark.parametrize("corner", operating.corners(), ids=lambda corner: corner.name)
def test_kit_inverter_capacitance_is_the_grid_benchs(corner):
    # The grid bench takes the inverter's input charge on one ramp into a
    # loaded inverter, and the characteriser over every ramp of the table.
    path = ROOT / "views" / "lib" / "kit" / f"sky130_fd_sc_hd__{corner.name}.lib"
    header = re.search(r"the input capacitance \(([0-9.e+]+) fF\)", path.read_text())
    cell = named(kit_library(corner).get_groups("cell"), "sky130_fd_sc_hd__inv_1")
    pin = named(cell.get_groups("pin"), "A")
    assert pin["capacitance"] == pytest.approx(float(header.group(1)) * 1e-3, rel=0.02)


def table_at(timing, kind, slew, load):
    """A table value, interpolated on the logarithms of both axes."""
    group = timing.get_groups(kind)[0]
    slews = np.log(group.get_array("index_1").flatten())
    loads = np.log(group.get_array("index_2").flatten())
    values = np.log(group.get_array("values"))
    by_load = [np.interp(np.log(load), loads, row) for row in values]
    return float(np.exp(np.interp(np.log(slew), slews, by_load)))


@pytest.mark.parametrize("corner", operating.corners(), ids=lambda corner: corner.name)
def test_kit_inverter_table_gives_its_fanout_4_delay(corner):
    # The fanout-4 delay in the header is measured on a chain of kit inverters
    # whose first stage takes a sharp edge. The table of sky130_fd_sc_hd__inv_1
    # must give it again: the first stage's output slew at four inputs' load,
    # from the shortest input slew, drives the stage under test at the same load.
    path = ROOT / "views" / "lib" / "kit" / f"sky130_fd_sc_hd__{corner.name}.lib"
    header = re.search(r"fanout-4 delay \(([0-9.e+]+) ns\) and the input capacitance \(([0-9.e+]+) fF\)",
                       path.read_text())
    fo4, load = float(header.group(1)), 4 * float(header.group(2)) * 1e-3
    cell = named(kit_library(corner).get_groups("cell"), "sky130_fd_sc_hd__inv_1")
    timing = named(cell.get_groups("pin"), "Y").get_groups("timing")[0]
    sharp = timing.get_groups("cell_rise")[0].get_array("index_1").min()
    rise = table_at(timing, "cell_rise", table_at(timing, "fall_transition", sharp, load), load)
    fall = table_at(timing, "cell_fall", table_at(timing, "rise_transition", sharp, load), load)
    assert (rise + fall) / 2 == pytest.approx(fo4, rel=0.1)


def _transition_range(path, index=None):
    library = parse_liberty(Path(path).read_text())
    values = []
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                for kind in ("rise_transition", "fall_transition", "cell_rise", "cell_fall"):
                    for table in timing.get_groups(kind):
                        if index is None and kind.endswith("transition"):
                            values += [v for row in table.get_array("values") for v in row]
                        elif index is not None:
                            values += table.get_array(index).flatten().tolist()
    assert values, f"no tables read from {path}"
    return min(values), max(values)


@pytest.mark.parametrize("corner", ["tt_025C_0v55", "ss_000C_0v55"])
def test_kit_slew_axis_reaches_our_fastest_output(corner):
    # Our cells drive kit cells in the accumulator, so every output slew of
    # ours must lie on the kit's input-slew axis.
    fastest, _ = _transition_range(ROOT / "views" / "lib" / f"lull_sc__{corner}.lib")
    kit_low, _ = _transition_range(ROOT / "views" / "lib" / "kit" / f"sky130_fd_sc_hd__{corner}.lib",
                                   index="index_1")
    assert kit_low <= fastest


def test_register_grid_takes_its_own_floor_point():
    grid = characterise.make_kit_grid(1e-6, 2e-15)
    register = characterise.register_grid(grid, 5e-6)
    assert register.slews[1:] == grid.slews[1:]
    assert register.slews[0] == pytest.approx(50e-9)
    assert register.register_slew == 5e-6
    with pytest.raises(CharacteriseError, match="floor"):
        characterise.register_grid(register, 5e-6)


def test_register_templates_repeat_no_name_of_the_library():
    grid = characterise.make_kit_grid(1e-6, 2e-15)
    register = characterise.register_grid(grid, 5e-6)
    assert characterise.register_templates(grid, register) == []
    smaller = dataclasses.replace(register, slews=register.slews[:-1])
    names = [group.args[0] for group in characterise.register_templates(grid, smaller)]
    assert names == ["delay_template_9x9", "energy_template_9x9"]


def test_registers_other_than_dfrtp_1_fail(tmp_path):
    assert characterise.registers([], [CORNER], {}, tmp_path, 1) is None
    with pytest.raises(CharacteriseError, match="only sky130_fd_sc_hd__dfrtp_1 is characterised"):
        characterise.registers(["sky130_fd_sc_hd__dfxtp_1"], [CORNER], {}, tmp_path, 1)
    assert not any(tmp_path.iterdir())


@pytest.mark.parametrize("corner", operating.corners(), ids=lambda corner: corner.name)
def test_register_note_is_that_of_the_committed_kit_library(corner):
    grid = characterise.make_kit_grid(1e-6, 2e-15)
    notes = characterise.kit_register_notes(grid)
    assert notes[:-1] == characterise.kit_grid_notes(grid)
    assert notes[-1].startswith("sky130_fd_sc_hd__dfrtp_1 is characterised by lullcarry.sequential")
    assert notes[-1] in (ROOT / "views" / "lib" / "kit" / f"sky130_fd_sc_hd__{corner.name}.lib").read_text()
