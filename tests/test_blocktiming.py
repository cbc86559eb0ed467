import dataclasses
import os
import re
import shutil

import numpy as np
import pytest

from lullcarry import blocktiming as bt
from lullcarry import liberty
from lullcarry.blocktiming import TimingError
from blocktiming_cases import CASES, LIBERTY, build_odb, read_log, write_results


@pytest.fixture(scope="module")
def library():
    return bt.Library(LIBERTY)


def evaluate(case, library):
    return bt.evaluate(read_log(case), library, case)


def section(log, name):
    return bt.sections(log)[name]


# RANGE CHECK AT EACH TABLE EDGE

OUTSIDE_CASES = {
    "slew_below": ("first", "input_net_transition", 107.9e-9, "below"),
    "slew_above": ("first", "input_net_transition", 62260e-9, "above"),
    "load_above": ("first", "total_output_net_capacitance", None, "above"),
    "load_below": ("second", "total_output_net_capacitance", 0.4635e-15, "below"),
    "drive_zero": ("driving cell of port word", "input_net_transition", 0.0, "below"),
}


@pytest.mark.parametrize("case", sorted(OUTSIDE_CASES))
def test_just_outside_a_table_edge_fails(case, library):
    instance, variable, value, side = OUTSIDE_CASES[case]
    found = evaluate(case, library).outside
    assert found, case
    assert {item.arc.instance for item in found} == {instance}
    assert {item.variable for item in found} == {variable}
    for item in found:
        if value is not None:
            assert item.value == pytest.approx(value, rel=1e-6, abs=1e-21)
        message = str(item)
        assert instance in message and side in message and item.arc.pin in message
        assert re.search(r"range [0-9.e+-]+ to [0-9.e+-]+ (ns|fF)", message)


def test_load_above_is_just_past_the_edge(library):
    item = evaluate("load_above", library).outside[0]
    assert item.high == pytest.approx(29.7e-15)
    assert 1 < item.value / item.high < 1.002


@pytest.mark.parametrize("case", ["inside", "slew_low_inside", "slew_high_inside", "load_high_inside",
                                  "load_low_inside", "drive_inside"])
def test_just_inside_every_table_passes(case, library):
    result = evaluate(case, library)
    assert result.outside == ()
    assert result.arcs >= 9


def test_an_arc_on_several_paths_is_checked_once(library):
    log = read_log("inside")
    paths = bt.parse_paths(section(log, "carry paths")) + bt.parse_paths(section(log, "worst paths"))
    arcs = [arc for path in paths for arc in bt.path_arcs(path)]
    clock = [arc for arc in arcs if arc.instance == "clock_buffer"]
    assert len(clock) > 1 and len(set(clock)) == 1
    # clock buffer, register clock to Q, word buffer, the two carry stages, two setup and two recovery checks
    assert evaluate("inside", library).arcs == len(set(arcs)) == 9


def test_inside_cases_sit_near_their_edges(library):
    """The passing cases are the failing ones moved 0.1 % back across the edge."""
    low = [row for path in bt.parse_paths(section(read_log("slew_low_inside"), "worst paths"))
           for row in path.launch if row.pin == "first/CIN"]
    assert low[0].slew == pytest.approx(108.1e-9)
    high = [row for path in bt.parse_paths(section(read_log("load_high_inside"), "worst paths"))
            for row in path.launch if row.pin == "first/COUT_N"]
    assert 29.6e-15 < high[0].cap <= 29.7e-15


def test_setup_arc_outside_its_table_fails(library):
    arc = bt.Arc("sum", "sky130_fd_sc_hd__dfrtp_1", "setup", "CLK", "D", "rise", "fall",
                 (("related_pin_transition", 6000e-9), ("constrained_pin_transition", 3040e-9)))
    found = bt.outside([arc], library)
    assert [(item.variable, item.tables) for item in found] == [("constrained_pin_transition",
                                                                 ("fall_constraint",))]
    inside = dataclasses.replace(arc, values=(("related_pin_transition", 6000e-9),
                                             ("constrained_pin_transition", 3060e-9)))
    assert bt.outside([inside], library) == []
    clock = dataclasses.replace(arc, values=(("related_pin_transition", 366500e-9),
                                            ("constrained_pin_transition", 5000e-9)))
    assert [item.variable for item in bt.outside([clock], library)] == ["related_pin_transition"]


def test_recovery_arc_reads_its_own_table(library):
    arc = bt.Arc("sum", "sky130_fd_sc_hd__dfrtp_1", "recovery", "CLK", "RESET_B", "rise", "rise",
                 (("related_pin_transition", 6000e-9), ("constrained_pin_transition", 1e-9)))
    assert [item.tables for item in bt.outside([arc], library)] == [("rise_constraint",)]
    falling = dataclasses.replace(arc, edge="fall")
    with pytest.raises(TimingError, match="no fall_constraint"):
        bt.outside([falling], library)


# HAND CALCULATION OF THE LOOKUPS

def bilinear(first_axis, second_axis, values, x, y):
    i = min(max(np.searchsorted(first_axis, x) - 1, 0), len(first_axis) - 2)
    j = min(max(np.searchsorted(second_axis, y) - 1, 0), len(second_axis) - 2)
    u = (x - first_axis[i]) / (first_axis[i + 1] - first_axis[i])
    v = (y - second_axis[j]) / (second_axis[j + 1] - second_axis[j])
    return ((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
            + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])


def liberty_table(path, cell, pin, related, kind, timing_type=None):
    library = liberty.read(path)
    group = next(group for group in library.get_groups("cell") if str(group.args[0]).strip('"') == cell)
    for pin_group in group.get_groups("pin"):
        if str(pin_group.args[0]).strip('"') != pin:
            continue
        for timing in pin_group.get_groups("timing"):
            if str(timing["related_pin"]).strip('"') != related:
                continue
            if timing_type and str(timing["timing_type"]).strip('"') != timing_type:
                continue
            table = timing.get_groups(kind)[0]
            return (table.get_array("index_1").flatten(), table.get_array("index_2").flatten(),
                    table.get_array("values"))
    raise AssertionError(f"no {kind} of {cell} {related} to {pin}")


def test_carry_stage_delay_against_the_table_by_hand():
    """first/COUT_N rises from a 1000 ns fall at CIN into second/CIN, whose rise capacitance is 1.205319 fF."""
    path = bt.worst(bt.parse_paths(section(read_log("inside"), "worst paths")))
    row = next(row for row in path.launch if row.pin == "first/COUT_N")
    assert row.edge == "rise"
    slews, loads, values = liberty_table(LIBERTY[1], "lull_sc__gcarry2inv_1", "COUT_N", "CIN", "cell_rise")
    by_hand = bilinear(slews, loads, values, 1000.0, 0.001205319) * 1e-9
    assert row.delay == pytest.approx(by_hand, rel=1e-4)
    swapped = bilinear(*liberty_table(LIBERTY[1], "lull_sc__gcarry2inv_1", "COUT_N", "CIN", "cell_fall"),
                       1000.0, 0.001205319) * 1e-9
    assert abs(row.delay - swapped) > 0.2 * row.delay


def test_setup_time_and_slack_against_the_table_by_hand():
    paths = bt.parse_paths(section(read_log("inside"), "carry paths"))
    path = next(path for path in paths if path.end_pin.pin == "sum[0]$_DFF_PN0_/D")
    data, clock = path.end_pin, [row for row in path.capture if row.pin][-1]
    assert (data.edge, clock.edge) == ("rise", "rise")
    tables = {edge: liberty_table(LIBERTY[0], "sky130_fd_sc_hd__dfrtp_1", "D", "CLK", f"{edge}_constraint",
                                  "setup_rising") for edge in ("rise", "fall")}
    setup = bilinear(*tables["rise"], clock.slew * 1e9, data.slew * 1e9) * 1e-9
    swapped = bilinear(*tables["fall"], clock.slew * 1e9, data.slew * 1e9) * 1e-9
    row = next(row for row in path.capture if row.label == "library setup time")
    assert -row.delay == pytest.approx(setup, rel=1e-5)
    assert abs(swapped - setup) > 0.2 * abs(setup)
    by_hand = 200000e-9 + clock.time - 200000e-9 - setup - path.arrival
    assert path.slack == pytest.approx(by_hand, abs=0.05e-9)


def test_area_and_cell_count_by_hand(library):
    cells = evaluate("inside", library).cells
    # two gcarry2inv_1 (8 sites), two dfrtp_1 (20 sites), buf_1 and clkbuf_1 (3 sites each)
    site = 0.46 * 2.72
    assert cells["cells"] == 6
    assert cells["area"] == pytest.approx((2 * 8 + 2 * 20 + 2 * 3) * site, rel=1e-4)


# WORST PATH

def made_up_path(endpoint, slack, check="library setup time", start="x"):
    clock = bt.Row(1, "clock clk (rise edge)", None, None, None, None, None, 0.0, 0.0)
    pin = bt.Row(2, "", "rise", f"{endpoint}/D", "cell", None, 1e-9, 0.0, 1e-6)
    capture = (bt.Row(3, "clock clk (rise edge)", None, None, None, None, None, 2e-4, 2e-4),
               bt.Row(4, "", "rise", f"{endpoint}/CLK", "cell", None, 1e-9, 0.0, 2e-4),
               bt.Row(5, check, None, None, None, None, None, -1e-6, 2e-4 - 1e-6))
    return bt.TimingPath(start, endpoint, "flip-flop", "clk", (clock, pin), capture, 1e-6, 2e-4, slack)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_takes_the_least_slack_in_either_order(order):
    paths = [made_up_path("a", 5e-6), made_up_path("b", -1e-6)]
    assert bt.worst([paths[index] for index in order]).endpoint == "b"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_tie_goes_to_the_name_that_sorts_first(order):
    paths = [made_up_path("b", 1e-6), made_up_path("a", 1e-6)]
    assert bt.worst([paths[index] for index in order]).endpoint == "a"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_carry_path_is_the_least_slack_among_sum_registers(order):
    paths = [made_up_path("s0", 3e-6), made_up_path("s1", 2e-6),
             made_up_path("s0", -9e-6, check="library recovery time")]
    chosen = bt.carry_path([paths[index] for index in order] + paths[2:], {"s0": "reg", "s1": "reg"})
    assert chosen.endpoint == "s1"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_carry_path_in_the_stored_reports(order, library):
    paths = bt.parse_paths(section(read_log("inside"), "carry paths"))
    setups = [path for path in paths if path.check == "library setup time"]
    assert len(setups) == 2 and setups[0].slack != setups[1].slack
    registers = bt.parse_sum_registers(section(read_log("inside"), "sum registers"))
    chosen = bt.carry_path([setups[index] for index in order], registers)
    assert chosen.slack == min(path.slack for path in setups)
    assert chosen.end_pin.pin == "sum[0]$_DFF_PN0_/D"


def test_a_sum_register_without_a_setup_path_fails():
    with pytest.raises(TimingError, match="no setup path ends at the sum register s1"):
        bt.carry_path([made_up_path("s0", 1e-6)], {"s0": "reg", "s1": "reg"})
    with pytest.raises(TimingError, match="not a sum register"):
        bt.carry_path([made_up_path("s0", 1e-6), made_up_path("other", 1e-6)], {"s0": "reg"})


def test_worst_of_nothing_fails():
    with pytest.raises(TimingError):
        bt.worst([])


# BROKEN REPORTS

def test_missing_report_fails(library):
    with pytest.raises(TimingError, match="no section units"):
        bt.evaluate("", library, "empty")


@pytest.mark.parametrize("name", bt.SECTIONS)
def test_report_missing_a_section_fails(name, library):
    log = read_log("inside").replace(f"{bt.MARK} {name}\n", "")
    with pytest.raises(TimingError, match=f"no section {name}"):
        bt.evaluate(log, library, "inside")


@pytest.mark.parametrize("name", ["carry paths", "worst paths"])
def test_report_with_an_empty_path_section_fails(name, library):
    text = read_log("inside")
    start = text.index(f"{bt.MARK} {name}\n") + len(f"{bt.MARK} {name}\n")
    end = text.index(f"{bt.MARK} ", start)
    with pytest.raises(TimingError, match="holds no path"):
        bt.evaluate(text[:start] + text[end:], library, "inside")


def test_report_without_its_end_mark_fails(library):
    log = read_log("inside").replace(f"{bt.MARK} end", "")
    with pytest.raises(TimingError, match="no section end"):
        bt.evaluate(log, library, "inside")


GARBLED = {
    "unknown row": ("library setup time", "library setip time"),
    "number": ("6266.575195 8788.484375 208788.484375", "6266.575195 87x8.484375 208788.484375"),
    "extra number": ("5000.000000    0.000000 40000.000000 ^ rst_n (in)",
                     "1.0 2.0 5000.000000    0.000000 40000.000000 ^ rst_n (in)"),
    "slack": ("178871.484375   slack (MET)", "178871.484375   slack (VIOLATED)"),
    "sum": ("8788.484375 208788.484375 ^ clock_buffer/X", "8788.484375 208798.484375 ^ clock_buffer/X"),
    "header": ("Path Type: max", "Path Type: min"),
    "unit": (" time 1ns", " time 1ps"),
    "warning": (f"{bt.MARK} units", f"[WARNING STA-1140] something\n{bt.MARK} units"),
    "worst slack": ("worst slack max", "worst slack min"),
    "sum register": ("port total[1]", "port total[1] extra"),
}


@pytest.mark.parametrize("kind", sorted(GARBLED))
def test_garbled_report_fails(kind, library):
    old, new = GARBLED[kind]
    log = read_log("inside")
    assert old in log
    with pytest.raises(TimingError):
        bt.evaluate(log.replace(old, new), library, "inside")


def test_truncated_report_fails(library):
    log = read_log("inside")
    cut = log.index("data required time", log.index(f"{bt.MARK} worst paths"))
    with pytest.raises(TimingError):
        bt.evaluate(log[:cut], library, "inside")


def test_worst_slack_that_disagrees_with_the_paths_fails(library):
    log = read_log("inside")
    reported = re.search(r"worst slack max (\S+)", log).group(1)
    changed = f"{float(reported) - 1:.6f}"
    with pytest.raises(TimingError, match="differs from OpenSTA's worst slack"):
        bt.evaluate(log.replace(f"worst slack max {reported}", f"worst slack max {changed}"), library, "inside")


def test_sum_port_reached_from_an_input_fails():
    text = "port total[0]\nstart word\nregister sum0 sky130_fd_sc_hd__dfrtp_1\n"
    with pytest.raises(TimingError, match="not from a register"):
        bt.parse_sum_registers(text)
    with pytest.raises(TimingError, match="2 registers reach 1"):
        bt.parse_sum_registers("port total[0]\nregister a x\nregister b x\n")
    with pytest.raises(TimingError, match="no sum port"):
        bt.parse_sum_registers("")


def test_signal_cell_without_liberty_fails(library):
    with pytest.raises(TimingError, match="no Liberty cell"):
        bt.parse_instances("antenna sky130_fd_sc_hd__diode_2 1\n", library)
    counted = bt.parse_instances("tap sky130_fd_sc_hd__tapvpwrvgnd_1 0\nbuffer sky130_fd_sc_hd__buf_1 2\n", library)
    assert (counted["cells"], counted["physical"]) == (1, 1)


def test_driving_cell_lines():
    line = ("set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin {X} -input_transition_rise 5000.0000 "
            "-input_transition_fall 0.0000 [get_ports {word[3]}]")
    drives = bt.parse_driving_cells(line)
    assert drives["word[3]"] == bt.Drive("sky130_fd_sc_hd__buf_1", "X", "", (5000e-9, 0.0))
    with pytest.raises(TimingError, match="unreadable"):
        bt.parse_driving_cells(line.replace("-input_transition_fall 0.0000 ", ""))
    with pytest.raises(TimingError, match="twice"):
        bt.parse_driving_cells(line + "\n" + line)


# LIBERTY

def edited_library(tmp_path, old, new, count=1):
    text = LIBERTY[1].read_text()
    assert old in text
    path = tmp_path / LIBERTY[1].name
    path.write_text(text.replace(old, new, count))
    return bt.Library([LIBERTY[0], path])


def test_missing_liberty_table_fails(tmp_path):
    text = LIBERTY[1].read_text()
    start = text.index("cell (lull_sc__gcarry2inv_1)")
    cut = text.index("cell_rise (", text.index("related_pin : \"CIN\"", start))
    edited = text[:cut] + "cell_rose (" + text[cut + len("cell_rise ("):]
    path = tmp_path / LIBERTY[1].name
    path.write_text(edited)
    with pytest.raises(TimingError, match="no cell_rise table"):
        evaluate("inside", bt.Library([LIBERTY[0], path]))


def test_missing_liberty_cell_fails(tmp_path):
    library = edited_library(tmp_path, "cell (lull_sc__gcarry2inv_1)", "cell (nokit__gcarry2inv_1)")
    with pytest.raises(TimingError, match="lull_sc__gcarry2inv_1"):
        evaluate("inside", library)


def test_missing_liberty_file_fails(tmp_path):
    with pytest.raises(liberty.LibertyError):
        bt.Library([tmp_path / "absent.lib"])


def test_cell_in_two_liberty_files_fails():
    with pytest.raises(TimingError, match="more than one"):
        bt.Library([LIBERTY[1], LIBERTY[1]])


def test_liberty_units_convert(tmp_path):
    # The same axes written in ps must give the same ranges in seconds.
    text = LIBERTY[1].read_text().replace('time_unit : "1ns"', 'time_unit : "1ps"')
    path = tmp_path / "ps.lib"
    path.write_text(text)
    arc = bt.Arc("first", "lull_sc__gcarry2inv_1", "cell", "CIN", "COUT_N", "fall", "rise",
                 (("input_net_transition", 0.1079e-9), ("total_output_net_capacitance", 1e-15)))
    found = bt.outside([arc], bt.Library([path]))
    assert found and found[0].low == pytest.approx(0.108e-9)


# THE COMMAND ON A ROUTED-LIKE FOLDER

@pytest.fixture(scope="module")
def tiny_odb(tmp_path_factory):
    return build_odb(tmp_path_factory.mktemp("odb"))


def run_command(tmp_path, odb, case, *extra):
    results = tmp_path / "results"
    write_results(results, odb, case)
    table = tmp_path / "block.inc"
    code = bt.main(["report", "--blocks", "tiny", "--results", str(results), "--liberty", *map(str, LIBERTY),
                    "--workdir", str(tmp_path / "work"), "--table", str(table), *extra])
    return code, table


def test_command_writes_the_table(tmp_path, tiny_odb, capsys):
    code, table = run_command(tmp_path, tiny_odb, "inside")
    assert code == 0, capsys.readouterr().err
    text = table.read_text()
    assert text.startswith(".. generated by python3 -m lullcarry.blocktiming report")
    assert "commit" in text and "tiny" in text
    assert re.search(r"carry-path arrival \(us\)\s+78\.18", text)
    assert re.search(r"clock period \(us\)\s+200\.00", text)
    assert re.search(r"logic cells\s+6\b", text)
    # The live run gives the stored log, apart from its header.
    assert (tmp_path / "work" / "tiny" / "sta.log").read_text() == read_log("inside")


def test_command_fails_outside_a_table(tmp_path, tiny_odb, capsys):
    code, table = run_command(tmp_path, tiny_odb, "slew_below")
    assert code == 1
    assert "first (lull_sc__gcarry2inv_1) CIN to COUT_N" in capsys.readouterr().err
    assert not table.exists()


@pytest.mark.parametrize("kind", sorted(bt.RESULT_FILES))
def test_command_fails_on_a_missing_result(kind, tmp_path, tiny_odb, capsys):
    results = tmp_path / "results"
    base = write_results(results, tiny_odb)
    os.remove(base / bt.RESULT_FILES[kind])
    code = bt.main(["report", "--blocks", "tiny", "--results", str(results), "--liberty", *map(str, LIBERTY),
                    "--workdir", str(tmp_path / "work")])
    assert code == 1
    assert bt.RESULT_FILES[kind] in capsys.readouterr().err


def test_command_fails_without_openroad(tmp_path, tiny_odb, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path / "nothing"))
    code, _ = run_command(tmp_path, tiny_odb, "inside")
    assert code == 1
    assert "openroad not found" in capsys.readouterr().err


def test_openroad_error_fails(tmp_path, tiny_odb, capsys):
    results = tmp_path / "results"
    base = write_results(results, tiny_odb)
    (base / "6_final.spef").write_text("*SPEF garbled\n")
    code = bt.main(["report", "--blocks", "tiny", "--results", str(results), "--liberty", *map(str, LIBERTY),
                    "--workdir", str(tmp_path / "work")])
    assert code == 1
    assert "openroad exited with code" in capsys.readouterr().err


# SECOND SIMULATION

def stage(delay, load=6.8e-15):
    return {"pin": "g/COUT_N", "edge": "rise", "delay": delay, "slew": 1e-6, "load": load}


def simulated_chain(first, second, lumped):
    return {"stages": [{"delay": first, "slew": 1e-6}, {"delay": second, "slew": 1e-6}], "lumped": lumped}


def test_stored_chain_report():
    found = bt.parse_chain_log(read_log("chain"))
    assert [stage["edge"] for stage in found["rise"]] == ["fall", "rise"]
    assert [stage["edge"] for stage in found["fall"]] == ["rise", "fall"]
    # c1 carries the next group's carry, sum and group-carry inputs and its own upper sum stage.
    capacitance = {"rise": 1.293263 + 3.002148 + 1.205319 + 1.296114,
                   "fall": 1.293263 + 3.002148 + 1.205319 + 1.296114}
    capacitance["fall"] = 1.294023 + 2.971334 + 1.167122 + 1.296834
    assert found["fall"][0]["load"] == pytest.approx(capacitance["rise"] * 1e-15, rel=1e-5)
    assert found["rise"][0]["load"] == pytest.approx(capacitance["fall"] * 1e-15, rel=1e-5)


def test_chain_report_without_a_section_fails():
    with pytest.raises(TimingError, match="no section fall"):
        bt.parse_chain_log(read_log("chain").replace(f"{bt.MARK} fall\n", ""))
    log = read_log("chain")
    delay = re.search(r"(\d+\.\d+) (\d+\.\d+) v gcarry0/COUT_N", log).group(1)
    with pytest.raises(TimingError, match="does not follow"):
        bt.parse_chain_log(log.replace(f"{delay} {delay} v gcarry0/COUT_N", f"{delay} 1.000000 v gcarry0/COUT_N"))


def test_chain_loads_follow_the_adder_map():
    instances = bt.chain_instances()
    loads = sorted((instance.name, port) for instance in instances for port, net in instance.pins.items()
                   if net == "c1" and port != "COUT_N")
    assert loads == [("carry_low1", "CIN"), ("gcarry1", "CIN"), ("sum_low1", "CIN")]
    outputs = [(instance.name, port) for instance in instances for port, net in instance.pins.items()
               if net == "c1" and port == "COUT_N"]
    assert outputs == [("gcarry0", "COUT_N"), ("sum_high0", "COUT_N")]
    levels = {instance.name: (instance.pins["A"], instance.pins["B"]) for instance in instances
              if instance.cell == "lull_sc__majinv_1"}
    assert levels == {"carry_low0": ("high", "low"), "carry_low1": ("low", "high"), "carry_low2": ("high", "low")}


@pytest.mark.parametrize("sign", [1, -1])
def test_chain_tolerance_just_past_each_limit(sign):
    spice = 2e-6

    def rows(chain_error, lumped_error):
        table = spice * (1 + sign * chain_error)
        sta = {edge: [stage(table), stage(spice)] for edge in ("rise", "fall")}
        simulated = {edge: simulated_chain(spice, spice, table / (1 + sign * lumped_error))
                     for edge in ("rise", "fall")}
        return [row.what for row in bt.compare_chain(sta, simulated) if not row.within]

    assert rows(bt.CHAIN_TOLERANCE - 0.001, bt.LUMPED_TOLERANCE - 0.001) == []
    assert rows(bt.CHAIN_TOLERANCE - 0.001, bt.LUMPED_TOLERANCE + 0.001) == ["stage 1, lumped load"] * 2
    assert rows(bt.CHAIN_TOLERANCE + 0.001, bt.LUMPED_TOLERANCE - 0.001) == ["stage 1"] * 2


def test_chain_catches_a_swapped_edge():
    # Stage 1 of the stored chain: OpenSTA gives 1213 ns for a falling output and 2871 ns for a rising one.
    found = bt.parse_chain_log(read_log("chain"))
    swapped = {"rise": found["fall"], "fall": found["rise"]}
    simulated = {edge: simulated_chain(found[edge][0]["delay"], found[edge][1]["delay"], found[edge][0]["delay"])
                 for edge in ("rise", "fall")}
    assert all(row.within for row in bt.compare_chain(found, simulated))
    assert not any(row.within for row in bt.compare_chain(swapped, simulated) if row.what.startswith("stage 1"))


def test_chain_needs_positive_delays():
    sta = {edge: [stage(1e-6), stage(1e-6)] for edge in ("rise", "fall")}
    simulated = {edge: simulated_chain(1e-6, -1e-6, 1e-6) for edge in ("rise", "fall")}
    with pytest.raises(TimingError, match="positive"):
        bt.compare_chain(sta, simulated)


def test_chain_deck_ports_follow_the_netlists(tmp_path):
    netlists = {name: bt.REPOSITORY / "views" / "cdl" / f"{name}.cdl"
                for name in ("lull_sc__gcarry2inv_1", "lull_sc__majinv_1", "lull_sc__suminv_1")}
    kit_netlist = os.path.join(os.environ["PDK_ROOT"], bt.characterise.KIT_CELLS)
    corner = bt.operating.corner(bt.CORNER)
    deck, end = bt.chain_deck(bt.chain_instances(), netlists, kit_netlist, corner, 1e-6,
                              {"rise": 6.7e-15, "fall": 6.8e-15})
    assert "xgcarry1 low high low high c1 0 0 vpwr vpwr c2 lull_sc__gcarry2inv_1" in deck
    assert "xinvert0 inner_n0 0 0 vpwr vpwr inner0 sky130_fd_sc_hd__inv_1" in deck
    assert "cl_fall lumped_fall 0 6.8e-15" in deck
    assert end > 2 * bt.CHAIN_SETTLE
    broken = dict(netlists, lull_sc__majinv_1=netlists["lull_sc__suminv_1"])
    with pytest.raises(Exception):
        bt.chain_deck(bt.chain_instances(), broken, kit_netlist, corner, 1e-6, {"rise": 1e-15, "fall": 1e-15})


def test_crosscheck_fails_without_extracted_netlists(tmp_path):
    corner = bt.operating.corner(bt.CORNER)
    with pytest.raises(TimingError, match="no extracted netlist"):
        bt.crosscheck(tmp_path, LIBERTY, corner, tmp_path / "work")


def test_data_delay_starts_at_the_launching_clock_pin():
    # clock edge at 0, a buffer of 3 us to CLK, Q at 5 us, D at 9 us:
    # 9 us from the edge and 6 us from the clock pin
    rows = (bt.Row(0, "clock clk (rise edge)", None, None, None, None, None, 0.0, 0.0),
            bt.Row(1, "", "rise", "clkbuf/X", "clkbuf", None, 1e-9, 3e-6, 3e-6),
            bt.Row(2, "", "rise", "r0/CLK", "dfrtp", None, 1e-9, 0.0, 3e-6),
            bt.Row(3, "", "rise", "r0/Q", "dfrtp", None, 1e-9, 2e-6, 5e-6),
            bt.Row(4, "", "fall", "r1/D", "dfrtp", None, 1e-9, 4e-6, 9e-6))
    path = bt.TimingPath("r0", "r1", "flip-flop", "clk", rows, (), 9e-6, 2e-4, 1e-6)
    assert path.delay == pytest.approx(9e-6)
    assert path.data_delay == pytest.approx(6e-6)
    with pytest.raises(TimingError, match="launching pin"):
        bt.TimingPath("r0", "r1", "flip-flop", "clk", rows[:2] + rows[4:], (), 9e-6, 2e-4, 1e-6).data_delay
    # a path from an input port starts at the port
    port = rows[:1] + (bt.Row(1, "", "rise", "word", None, None, 1e-9, 4e-6, 4e-6),) + rows[4:]
    assert bt.TimingPath("word", "r1", "input port", "clk", port, (), 9e-6, 2e-4,
                         1e-6).data_delay == pytest.approx(5e-6)
