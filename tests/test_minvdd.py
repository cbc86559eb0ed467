import shutil
from pathlib import Path

import pytest

from lullcarry import cells, operating
from lullcarry import minvdd as mv
from lullcarry.minvdd import Condition, Floor, MinvddError, Point
from made_up import MAJINV

CASES = Path(__file__).parent / "cases" / "minvdd"
INVERTER = CASES / "inverter.spice"
HEADER = CASES / "header.spice"
SUPPLY = 0.55
STEP = (SUPPLY - mv.BRACKET_LOW) / 2 ** mv.BISECTION_STEPS


class FakePipe:
    def __init__(self, answer):
        self.answer = answer

    def run(self, commands):
        return self.answer


def carry():
    return cells.describe("lull_sc__majinv_1", MAJINV)


def behavioural(tmp_path, high_drop=0.031, low_drop=0.02):
    """A copy of the behavioural inverter with its own drops from the rails, in V."""
    text = INVERTER.read_text()
    text = text.replace("high_drop=0.031", f"high_drop={high_drop:g}")
    text = text.replace("low_drop=0.02", f"low_drop={low_drop:g}")
    path = tmp_path / "inverter.spice"
    path.write_text(text)
    return cells.describe("lull_sc__schinv_1", path), path


def simulate(tmp_path, **drops):
    cell, netlist = behavioural(tmp_path, **drops)
    condition = Condition("tt", 25, "tt_test", str(HEADER))
    return mv.run_condition(cell, netlist, condition, SUPPLY, tmp_path / "run")


# VERDICT AT ONE SUPPLY

def levels_of(cell, supply, overrides=None):
    """Every output at its rail, with some (vector index, output) levels replaced."""
    levels = {(index, output): logic * supply for index, _, output, logic in mv.expectations(cell)}
    levels.update(overrides or {})
    return levels


def test_carry_expectations_follow_the_majority():
    expected = mv.expectations(carry())
    assert len(expected) == 8
    # Vector 3 is A=0 B=1 CIN=1, whose majority is 1, so COUT_N is low.
    assert expected[3] == (3, (("A", 0), ("B", 1), ("CIN", 1)), "COUT_N", 0)
    assert expected[4][3] == 1


@pytest.mark.parametrize("level, passes", [
    ((1 - mv.RAIL_BAND) * SUPPLY + 1e-4, True),
    ((1 - mv.RAIL_BAND) * SUPPLY - 1e-4, False),
])
def test_high_band_edge(level, passes):
    cell = carry()
    # Vector 0 has every input low, so COUT_N is high.
    point = mv.judge(mv.expectations(cell), SUPPLY, levels_of(cell, SUPPLY, {(0, "COUT_N"): level}))
    assert point.passed is passes
    assert point.vector == (("A", 0), ("B", 0), ("CIN", 0))
    assert point.level == level


@pytest.mark.parametrize("level, passes", [
    (mv.RAIL_BAND * SUPPLY - 1e-4, True),
    (mv.RAIL_BAND * SUPPLY + 1e-4, False),
])
def test_low_band_edge(level, passes):
    cell = carry()
    point = mv.judge(mv.expectations(cell), SUPPLY, levels_of(cell, SUPPLY, {(7, "COUT_N"): level}))
    assert point.passed is passes
    assert point.vector == (("A", 1), ("B", 1), ("CIN", 1))


def test_band_scales_with_the_supply():
    # 50 mV off the rail passes at 0.55 V and fails at 0.40 V.
    cell = carry()
    for supply, passes in ((0.55, True), (0.40, False)):
        levels = levels_of(cell, supply, {(2, "COUT_N"): supply - 0.05})
        assert mv.judge(mv.expectations(cell), supply, levels).passed is passes


@pytest.mark.parametrize("first, second, worst", [(0.03, 0.02, 1), (0.02, 0.03, 6)])
def test_worst_vector_in_both_orders(first, second, worst):
    cell = carry()
    # Vector 1 is high and vector 6 low at COUT_N.
    levels = levels_of(cell, SUPPLY, {(1, "COUT_N"): SUPPLY - first, (6, "COUT_N"): second})
    point = mv.judge(mv.expectations(cell), SUPPLY, levels)
    assert point.vector == mv.expectations(cell)[worst][1]
    assert point.error == pytest.approx(0.03 / SUPPLY)


def test_tie_goes_to_the_first_vector():
    # Binary fractions, so that both distances are exactly equal.
    cell = carry()
    levels = levels_of(cell, 0.5, {(1, "COUT_N"): 0.5 - 0.125, (6, "COUT_N"): 0.125})
    assert mv.judge(mv.expectations(cell), 0.5, levels).vector == mv.expectations(cell)[1][1]


def test_missing_level_fails():
    cell = carry()
    levels = levels_of(cell, SUPPLY)
    del levels[(5, "COUT_N")]
    with pytest.raises(MinvddError, match="no level of COUT_N at A&!B&CIN"):
        mv.judge(mv.expectations(cell), SUPPLY, levels)


def test_level_that_is_not_a_number_fails():
    cell = carry()
    with pytest.raises(MinvddError, match="not a number"):
        mv.judge(mv.expectations(cell), SUPPLY, levels_of(cell, SUPPLY, {(0, "COUT_N"): float("nan")}))


def point(supply, passed):
    return Point(supply, passed, "Y", (("A", 0),), supply, 0.0)


# WORST CORNER

def floor_at(label, supply):
    process, temp = label
    return Floor(Condition(process, temp), point(supply, True), point(supply - STEP, False),
                 {}, 0.3, 0.325, 29, 1.0)


@pytest.mark.parametrize("first, second, worst", [(0.39, 0.46, "fs 85 C"), (0.46, 0.39, "sf 0 C")])
def test_worst_corner_in_both_orders(first, second, worst):
    floors = [floor_at(("ss", 0), 0.14), floor_at(("sf", 0), first), floor_at(("fs", 85), second)]
    assert mv.worst_corner(floors).condition.label == worst


def test_worst_corner_tie_goes_to_the_first():
    floors = [floor_at(("sf", 0), 0.4), floor_at(("fs", 0), 0.4)]
    assert mv.worst_corner(floors).condition.label == "sf 0 C"
    with pytest.raises(MinvddError):
        mv.worst_corner([])


# CORNERS

def test_slow_corner_runs_alone_unless_every_corner_is_asked():
    slow = [corner for corner in operating.corners() if corner.process == "ss"][0]
    assert mv.conditions(operating.LIMITS) == [Condition("ss", slow.temp, slow.name, None)]
    assert mv.conditions(operating.LIMITS, slow.name, "header.spice") == [
        Condition("ss", slow.temp, slow.name, "header.spice")]


def test_corners_from_the_locked_limits():
    runs = mv.conditions(operating.LIMITS, every=True)
    slow = [corner for corner in operating.corners() if corner.process == "ss"][0]
    assert runs[0] == Condition("ss", slow.temp, slow.name, None)
    assert [run.label for run in runs[1:]] == [
        f"sf {slow.temp:g} C", f"fs {slow.temp:g} C", f"ss {mv.HOT} C", f"sf {mv.HOT} C", f"fs {mv.HOT} C"]
    assert [run.figure for run in runs] == [
        "minvdd", "minvdd_sf_0c", "minvdd_fs_0c", "minvdd_ss_85c", "minvdd_sf_85c", "minvdd_fs_85c"]


def test_typical_corner_runs_alone():
    runs = mv.conditions(operating.LIMITS, "tt_025C_0v55", "header.spice")
    assert runs == [Condition("tt", 25, "tt_025C_0v55", "header.spice")]
    with pytest.raises(MinvddError, match="beside the slow corner ss_000C_0v55 only, not beside tt_025C_0v55"):
        mv.conditions(operating.LIMITS, "tt_025C_0v55", "header.spice", every=True)


def test_printed_corner_takes_the_section_of_the_kit_library():
    lines = mv.model_lines(Condition("fs", 85))
    assert not [line for line in lines if line.lower().startswith(".lib")]
    assert lines[-2:] == [".temp 85", ".option gmin=1e-15"]
    assert [line for line in lines if line.endswith("parameters_fet_fs.spice")]


def test_limits_without_a_slow_corner_fail():
    with pytest.raises(MinvddError, match="0 corners of process ss"):
        mv.conditions(CASES / "no_ss.toml")


def test_deck_ties_each_vector_to_a_rail(tmp_path):
    path = tmp_path / "deck.spice"
    mv.write_deck(path, carry(), MAJINV, Condition("tt", 25, "tt_test", str(HEADER)), SUPPLY)
    text = path.read_text()
    # Vector 5 is A=1 B=0 CIN=1; the netlist's ports are A B CIN VGND VNB VPB VPWR COUT_N.
    assert "x5 vpwr 0 vpwr 0 0 vpwr vpwr out5_cout_n lull_sc__majinv_1" in text.splitlines()
    assert f".include {HEADER.resolve()}" in text
    assert ".option gmin=1e-15" in text


# NGSPICE OUTPUT

def fake_bench(answer):
    cell = carry()
    bench = mv.Bench.__new__(mv.Bench)
    bench.where = "test"
    bench.expected = mv.expectations(cell)
    bench.names = ["v(vpwr)", *[f"v({mv.output_node(index, output)})"
                                for index, _, output, _ in bench.expected]]
    bench.pipe = FakePipe(answer)
    return bench


def printed(supply, levels):
    lines = [f"v(vpwr) = {supply}"]
    lines += [f"v(out{index}_cout_n) = {level}" for index, level in enumerate(levels)]
    return "\n".join(lines) + "\n"


CARRY_HIGH = (1, 1, 1, 0, 1, 0, 0, 0)


def test_printed_levels_are_judged():
    point = fake_bench(printed(0.3, [0.29 * high + 0.001 for high in CARRY_HIGH])).point(0.3)
    assert point.passed
    assert point.error == pytest.approx(0.009 / 0.3)


def test_supply_that_was_not_set_fails():
    with pytest.raises(MinvddError, match="supply node sits at 0.550000000 V"):
        fake_bench(printed(0.55, [0.3 * high for high in CARRY_HIGH])).point(0.3)


def test_unread_value_fails():
    text = printed(0.3, [0.3 * high for high in CARRY_HIGH]).replace("v(out6_cout_n)", "v(other)")
    with pytest.raises(MinvddError, match="missing from ngspice output: v\\(out6_cout_n\\)"):
        fake_bench(text).point(0.3)


def test_ngspice_error_fails():
    text = "Error: no such vector out6_cout_n\n" + printed(0.3, [0.3 * high for high in CARRY_HIGH])
    with pytest.raises(MinvddError, match="no such vector"):
        fake_bench(text).point(0.3)


# BEHAVIOURAL CELL IN NGSPICE

def test_floor_of_the_behavioural_cell_against_hand_value(tmp_path):
    # Y high sits 31 mV below the supply, 10 % of 0.31 V.
    floor = simulate(tmp_path)
    assert floor.below.supply < 0.31 <= floor.floor.supply
    assert floor.floor.supply == pytest.approx(0.31, abs=STEP)
    assert (floor.sweep_fail, floor.sweep_pass) == (0.3, 0.325)
    # The bench's own bracket, step count and sweep step
    assert floor.floor.supply - floor.below.supply == pytest.approx(STEP)
    assert len(floor.sweep) == 21 and min(floor.sweep) == mv.BRACKET_LOW and max(floor.sweep) == SUPPLY
    assert (floor.below.output, floor.below.vector) == ("Y", (("A", 0),))
    assert floor.below.level == pytest.approx(floor.below.supply - 0.031, abs=1e-9)


def test_floor_set_by_the_low_state(tmp_path):
    floor = simulate(tmp_path, high_drop=0.02, low_drop=0.031)
    assert floor.floor.supply == pytest.approx(0.31, abs=STEP)
    assert floor.below.vector == (("A", 1),)


@pytest.mark.parametrize("drop, message", [
    (0.0549, None),
    (0.0551, "fails at the top of the bracket"),
    (0.0051, None),
    (0.0049, "passes at the bottom of the bracket"),
])
def test_bracket_ends_in_ngspice(tmp_path, drop, message):
    if message is None:
        assert simulate(tmp_path, high_drop=drop, low_drop=0.001).floor.supply == pytest.approx(
            10 * drop, abs=STEP)
    else:
        with pytest.raises(MinvddError, match=message):
            simulate(tmp_path, high_drop=drop, low_drop=0.001)


# COMMAND

def command(tmp_path, netlist, *extra):
    return mv.main(["lull_sc__schinv_1", "--netlist", str(netlist), "--corner", "tt_025C_0v55",
                    "--header", str(HEADER), "--workdir", str(tmp_path), *extra])


def test_command_prints_figures(tmp_path, capsys):
    assert command(tmp_path, INVERTER) == 0
    out = capsys.readouterr().out
    values = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert set(values) == {"minvdd_v", "minvdd_below_v", "minvdd_sweep_fail_v", "minvdd_sweep_pass_v"}
    assert float(values["minvdd_v"]) == pytest.approx(0.31, abs=STEP)


def test_slow_corner_prints_its_own_floor_alone(tmp_path, capsys):
    assert mv.main(["lull_sc__schinv_1", "--netlist", str(INVERTER), "--corner", "ss_000C_0v55",
                    "--header", str(HEADER), "--workdir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    values = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert set(values) == {"minvdd_v", "minvdd_below_v", "minvdd_sweep_fail_v", "minvdd_sweep_pass_v"}
    assert "lull_sc__schinv_1 ss_000C_0v55: floor 0.3" in out
    assert "; 29 operating points, " in out
    assert len(list(tmp_path.glob("run-*/lull_sc__schinv_1/*/cell.spice"))) == 1


def test_missing_netlist_fails(tmp_path, capsys):
    assert command(tmp_path, tmp_path / "absent.spice") == 1
    assert "no netlist" in capsys.readouterr().err


def test_garbled_netlist_fails(tmp_path, capsys):
    assert command(tmp_path, CASES / "garbled.spice") == 1
    assert "unknown subckt" in capsys.readouterr().err


def test_netlist_without_the_cell_fails(tmp_path, capsys):
    netlist = tmp_path / "other.spice"
    shutil.copy(INVERTER, netlist)
    netlist.write_text(netlist.read_text().replace("lull_sc__schinv_1", "other_cell"))
    assert command(tmp_path, netlist) == 1
    assert "has no .subckt lull_sc__schinv_1" in capsys.readouterr().err


def test_missing_header_fails(tmp_path, capsys):
    assert mv.main(["lull_sc__schinv_1", "--netlist", str(INVERTER), "--corner", "tt_025C_0v55",
                    "--header", str(tmp_path / "absent.spice"), "--workdir", str(tmp_path)]) == 1
    assert "no header" in capsys.readouterr().err


@pytest.mark.parametrize("drop, setting, message", [
    (0.0551, {}, "fails at the top of the bracket, 0.5500 V, so the floor lies above the bracket"),
    (0.0049, {}, "passes at the bottom of the bracket, 0.0500 V, so the floor lies below the bracket"),
    (0.031, {"SWEEP_STEP": 0.0}, "sweep 0.0500..0.5500 V in steps of 0.0 V is empty"),
    (0.031, {"SWEEP_STEP": 0.5}, "sweep 0.0500..0.5500 V has only 2 points"),
    (0.031, {"BRACKET_LOW": 0.0}, "bisection bracket 0.0000..0.5500 V is empty"),
])
def test_search_error_fails_the_command(monkeypatch, tmp_path, capsys, drop, setting, message):
    _, netlist = behavioural(tmp_path, high_drop=drop, low_drop=0.001)
    for name, value in setting.items():
        monkeypatch.setattr(mv, name, value)
    assert command(tmp_path, netlist) == 1
    assert capsys.readouterr().err == f"minvdd: FAIL: lull_sc__schinv_1 at tt_025C_0v55: {message}\n"


@pytest.mark.parametrize("option", [["--table"], []])
def test_every_corner_needs_the_slow_corner(tmp_path, capsys, option):
    arguments = [*option, str(tmp_path / "table.inc")] if option else ["--every-corner"]
    assert command(tmp_path, INVERTER, *arguments) == 1
    assert "beside the slow corner ss_000C_0v55 only" in capsys.readouterr().err
    assert not (tmp_path / "table.inc").exists()


# TABLE

def test_table_names_its_command_and_the_worst_corner():
    signed = Floor(Condition("ss", 0, "ss_000C_0v55"), point(0.1413, True), point(0.1408, False),
                   {}, 0.125, 0.15, 29, 11.0)
    floors = [signed, floor_at(("sf", 0), 0.27), floor_at(("fs", 0), 0.39), floor_at(("fs", 85), 0.46)]
    text = mv.table({"lull_sc__majinv_1": floors}, "python3 -m lullcarry.minvdd --table x.inc")
    lines = text.splitlines()
    assert lines[0] == ".. generated by python3 -m lullcarry.minvdd --table x.inc"
    row = [line for line in lines if line.strip().startswith("lull_sc__majinv_1")][0].split()
    assert row[1:5] == ["0.1413", "0.2700", "0.3900", "0.4600"]
    assert row[5:8] == ["fs", "85", "C"]
