import re
from pathlib import Path

import numpy as np
import pytest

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


# ONE POINT, FROM CANNED NGSPICE OUTPUT

def carry_point(rising, answers, load=2e-15):
    cell = cells.describe("lull_sc__majinv_1", MAJINV)
    arc = next(arc for arc in cell.arcs() if arc.pin == "A")
    state = (("B", 0), ("CIN", 1))
    leakage = {(("A", 0), ("B", 0), ("CIN", 1)): 2e-12, (("A", 1), ("B", 0), ("CIN", 1)): 4e-12}
    levels = {(("A", 1), ("B", 0), ("CIN", 1)): {"COUT_N": 0.001},
              (("A", 0), ("B", 0), ("CIN", 1)): {"COUT_N": 0.549}}
    pipe = FakePipe(answers)
    point = characterise.run_point(pipe, cell, arc, state, rising, 3e-9, load, GRID, CORNER,
                                   leakage, levels, "test point")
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
