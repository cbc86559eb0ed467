import math
from pathlib import Path

import numpy as np
import pytest

from lullcarry import cells as catalogue
from lullcarry import hysteresis, operating
from lullcarry.hysteresis import Arc, HysteresisError, Thresholds

CASES = Path(__file__).parent / "cases" / "hysteresis"
SUPPLY = 0.55
TYPICAL = "tt_025C_0v55"


INVERTER = Arc("A", "Y", (), 1, 0)


def triangle(step=0.0005, supply=SUPPLY):
    count = round(supply / step)
    rising = np.arange(count + 1) * step
    return np.concatenate([rising, rising[::-1][1:]])


def ideal_output(inputs, rising_threshold, falling_threshold, supply=SUPPLY):
    """Inverting output that jumps at one input on the way up and another on the way down."""
    peak = int(np.argmax(inputs))
    output = np.where(inputs < rising_threshold, supply, 0.0)
    output[peak:] = np.where(inputs[peak:] > falling_threshold, 0.0, supply)
    return output


def fold(c, w, g):
    """Thresholds of the ideal Schmitt inverter in tests/cases/hysteresis, worked out from its equations.

    With u = A - c - w*(Y/V - 1/2) and Y = V/2*(1 - tanh(g*u)), the input on a
    branch is A = c + u - (w/2)*tanh(g*u). The branch ends where dA/du = 0,
    sech(g*u)^2 = 2/(w*g), and the DC sweep jumps within one step after it.
    """
    u = math.acosh(math.sqrt(w * g / 2)) / g
    reach = w / 2 * math.tanh(g * u) - u
    return c + reach, c - reach


# HAND CASES

def test_fold_of_the_ideal_cell_by_hand():
    # g = 200 /V, w = 0.1 V: sech^2 = 0.1, g*u = acosh(sqrt(10)) = 1.81845,
    # u = 9.0923 mV, tanh = sqrt(0.9) = 0.948683, so VT+ = 0.3 + 0.0474342 - 0.0090923.
    rising, falling = fold(0.3, 0.1, 200)
    assert rising == pytest.approx(0.3383419, abs=1e-6)
    assert falling == pytest.approx(0.2616581, abs=1e-6)


def test_table_with_known_jumps():
    # Jumps between 359.5 and 360 mV up and between 240.5 and 240 mV down, each
    # crossing half the supply halfway between the two points.
    data = hysteresis.read(CASES / "readable.dat", ["v(in)", "v(out0_y)"], "v-sweep")
    result = hysteresis.thresholds(data[:, 1], data[:, 2], INVERTER, SUPPLY, "readable.dat")
    assert result.rising == pytest.approx(0.35975, abs=1e-9)
    assert result.falling == pytest.approx(0.24025, abs=1e-9)
    assert result.hysteresis == pytest.approx(0.1195, abs=1e-9)
    assert result.level_error == 0.0


def test_crossing_is_interpolated_linearly():
    assert hysteresis.crossings([0.30, 0.31], [0.50, 0.10], 0.275) == [pytest.approx(0.305625)]
    assert hysteresis.crossings([0.30, 0.31, 0.32], [0.50, 0.50, 0.50], 0.275) == []


def test_non_inverting_arc_reads_the_same_thresholds():
    inputs = triangle()
    output = SUPPLY - ideal_output(inputs, 0.33, 0.21)
    result = hysteresis.thresholds(inputs, output, Arc("A", "X", (), 0, 1), SUPPLY, "buffer")
    assert (result.rising, result.falling) == (pytest.approx(0.32975), pytest.approx(0.21025))


# LIMITS: CROSSINGS, STEPS, LEVELS AND THE CROSS-CHECK BOUND

def test_one_crossing_each_way_passes():
    inputs = triangle()
    result = hysteresis.thresholds(inputs, ideal_output(inputs, 0.36, 0.24), INVERTER, SUPPLY, "case")
    assert result.hysteresis == pytest.approx(0.1195, abs=1e-9)


def test_second_crossing_on_the_rising_input_fails():
    inputs = triangle()
    output = ideal_output(inputs, 0.36, 0.24)
    output[(inputs > 0.40) & (inputs < 0.41) & (np.arange(inputs.size) < np.argmax(inputs))] = SUPPLY
    with pytest.raises(HysteresisError, match="3 times on the rising input"):
        hysteresis.thresholds(inputs, output, INVERTER, SUPPLY, "case")


def test_second_crossing_on_the_falling_input_fails():
    inputs = triangle()
    output = ideal_output(inputs, 0.36, 0.24)
    output[(inputs < 0.10) & (np.arange(inputs.size) > np.argmax(inputs))] = 0.0
    with pytest.raises(HysteresisError, match="2 times on the falling input"):
        hysteresis.thresholds(inputs, output, INVERTER, SUPPLY, "case")


def test_no_crossing_fails():
    inputs = triangle()
    with pytest.raises(HysteresisError, match="never crosses"):
        hysteresis.thresholds(inputs, np.full(inputs.size, SUPPLY), INVERTER, SUPPLY, "case")


def test_end_levels_just_inside_and_past_ten_percent():
    inputs = triangle()
    output = ideal_output(inputs, 0.36, 0.24)
    output[output == 0.0] = 0.0549
    result = hysteresis.thresholds(inputs, output, INVERTER, SUPPLY, "case")
    assert result.level_error == pytest.approx(0.0549)
    output[output == 0.0549] = 0.0551
    with pytest.raises(HysteresisError, match="within 10%"):
        hysteresis.thresholds(inputs, output, INVERTER, SUPPLY, "case")


def test_swapped_sense_fails():
    inputs = triangle()
    output = SUPPLY - ideal_output(inputs, 0.36, 0.24)
    with pytest.raises(HysteresisError, match="at the start of the rising input"):
        hysteresis.thresholds(inputs, output, INVERTER, SUPPLY, "case")


def test_step_just_inside_and_past_the_limit():
    inputs = triangle(step=0.0005)
    hysteresis.split(inputs, SUPPLY)
    coarse = triangle(step=0.00055)
    with pytest.raises(HysteresisError, match="0.55 mV between points"):
        hysteresis.split(coarse, SUPPLY)


def test_input_that_stops_short_of_the_supply_fails():
    with pytest.raises(HysteresisError, match="turns at"):
        hysteresis.split(triangle(supply=0.5), SUPPLY)


def test_input_that_does_not_return_fails():
    with pytest.raises(HysteresisError, match="back to 0 V"):
        hysteresis.split(triangle()[:-10], SUPPLY)


def test_crosscheck_just_inside_and_past_the_bound():
    assert hysteresis.CROSSCHECK_BOUND == pytest.approx(0.002)
    swept = {"A": Thresholds(0.35, 0.23)}
    inside = {"A": Thresholds(0.35 + 0.00199, 0.23)}
    assert hysteresis.disagreement(swept, inside) == pytest.approx(0.00199)
    for past in (Thresholds(0.35 + 0.00201, 0.23), Thresholds(0.35, 0.23 - 0.00201)):
        with pytest.raises(HysteresisError, match="more than 2 mV"):
            hysteresis.disagreement(swept, {"A": past})


def test_crosscheck_catches_swapped_thresholds():
    with pytest.raises(HysteresisError, match="A rising"):
        hysteresis.disagreement({"A": Thresholds(0.35, 0.23)}, {"A": Thresholds(0.23, 0.35)})


def test_crosscheck_needs_the_same_arcs():
    with pytest.raises(HysteresisError, match="the sweep measured"):
        hysteresis.disagreement({"A": Thresholds(0.35, 0.23)}, {"B": Thresholds(0.35, 0.23)})


# LEAST OVER PINS

@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_least_hysteresis_in_both_orders(order):
    values = {"A": Thresholds(0.36, 0.24), "B": Thresholds(0.34, 0.26)}
    results = {label: values[label] for label in order}
    assert hysteresis.least(results) == ("B", values["B"])
    values = {"A": Thresholds(0.34, 0.26), "B": Thresholds(0.36, 0.24)}
    results = {label: values[label] for label in order}
    assert hysteresis.least(results) == ("A", values["A"])


def test_least_on_a_tie_takes_the_first_label():
    results = {"B": Thresholds(0.36, 0.24), "A": Thresholds(0.36, 0.24)}
    assert hysteresis.least(results)[0] == "A"


def test_least_of_nothing_fails():
    with pytest.raises(HysteresisError):
        hysteresis.least({})


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_reported_thresholds_come_from_the_least_pin(order):
    values = {"A": Thresholds(0.36, 0.24), "B": Thresholds(0.33, 0.25)}
    lines, label = hysteresis.figures({key: values[key] for key in order})
    reported = dict(lines)
    assert label == "B"
    assert reported["hysteresis_mv"] == pytest.approx(80.0)
    assert reported["vt_plus_mv"] == pytest.approx(330.0)
    assert reported["vt_minus_mv"] == pytest.approx(250.0)
    assert reported["hysteresis_a_mv"] == pytest.approx(120.0)


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_level_error_is_the_largest_over_pins(order):
    values = {"A": Thresholds(0.36, 0.24, 0.001), "B": Thresholds(0.34, 0.26, 0.003)}
    lines, _ = hysteresis.figures({key: values[key] for key in order})
    assert dict(lines)["level_error_max_mv"] == pytest.approx(3.0)


# ARCS OF A TWO-INPUT CELL

def made_up(function):
    return catalogue.Cell("made_up_schnand2", ("A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"),
                          ("A", "B"), ("Y",), {"Y": function})


def test_nand_inputs_see_the_other_input_high():
    cell = made_up("!(A&B)")
    found = hysteresis.arcs(cell)
    assert [(arc.pin, arc.state, arc.low_level, arc.high_level) for arc in found] == [
        ("A", (("B", 1),), 1, 0), ("B", (("A", 1),), 1, 0)]
    assert hysteresis.labels(found) == ["A", "B"]
    text, vectors = hysteresis.instances(cell, found)
    assert text.splitlines() == ["x0 in high 0 0 high high out0_y made_up_schnand2",
                                 "x1 high in 0 0 high high out1_y made_up_schnand2"]
    assert vectors == ["v(out0_y)", "v(out1_y)"]


def test_nor_inputs_see_the_other_input_low():
    text, _ = hysteresis.instances(made_up("!(A|B)"), hysteresis.arcs(made_up("!(A|B)")))
    assert text.splitlines()[0] == "x0 in 0 0 0 high high out0_y made_up_schnand2"


def test_cell_without_a_switching_input_fails():
    with pytest.raises(HysteresisError, match="no input"):
        hysteresis.arcs(made_up("A|!A"))


# FILES

@pytest.mark.parametrize("name, message", [
    ("garbled.dat", "unreadable number"),
    ("short_row.dat", "2 columns instead of 3"),
    ("wrong_columns.dat", "expected"),
    ("empty.dat", "empty"),
    ("missing.dat", "missing"),
])
def test_bad_sweep_files_fail(name, message):
    with pytest.raises(HysteresisError, match=message):
        hysteresis.read(CASES / name, ["v(in)", "v(out0_y)"], "v-sweep")


def main_arguments(netlist, workdir, corner=TYPICAL):
    return ["lull_sc__schinv_1", "--netlist", str(netlist), "--corner", corner,
            "--header", str(CASES / "no_models.spice"), "--workdir", str(workdir)]


def test_missing_netlist_fails(tmp_path, capsys):
    assert hysteresis.main(main_arguments(CASES / "missing.spice", tmp_path)) == 1
    assert "no netlist" in capsys.readouterr().err


def test_netlist_without_the_cell_fails(tmp_path, capsys):
    assert hysteresis.main(main_arguments(CASES / "no_subckt.spice", tmp_path)) == 1
    assert "has no .subckt lull_sc__schinv_1" in capsys.readouterr().err


def test_unknown_corner_fails(tmp_path, capsys):
    assert hysteresis.main(main_arguments(CASES / "ideal_schinv.spice", tmp_path, corner="nokit_corner")) == 1
    assert "no corner named nokit_corner" in capsys.readouterr().err


def test_missing_header_fails(tmp_path, capsys):
    arguments = main_arguments(CASES / "ideal_schinv.spice", tmp_path)
    arguments[arguments.index("--header") + 1] = str(CASES / "missing_header.spice")
    assert hysteresis.main(arguments) == 1
    assert "no header" in capsys.readouterr().err


# NGSPICE ON BEHAVIOURAL CELLS

def test_garbled_netlist_fails_in_ngspice(tmp_path, capsys):
    assert hysteresis.main(main_arguments(CASES / "garbled.spice", tmp_path)) == 1
    assert "ngspice" in capsys.readouterr().err


def test_ideal_inverter_against_the_hand_fold(tmp_path, capsys):
    assert operating.corner(TYPICAL).vdd == SUPPLY
    assert hysteresis.main(main_arguments(CASES / "ideal_schinv.spice", tmp_path)) == 0
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            printed[name] = float(value)
    rising, falling = fold(0.3, 0.1, 200)
    # The sweep jumps in the step that holds the fold, and the interpolated
    # crossing lies inside that step.
    assert printed["vt_plus_mv"] == pytest.approx(rising * 1000, abs=0.5)
    assert printed["vt_minus_mv"] == pytest.approx(falling * 1000, abs=0.5)
    assert printed["hysteresis_mv"] == pytest.approx((rising - falling) * 1000, abs=1.0)
    assert printed["ramp_vt_plus_a_mv"] == pytest.approx(rising * 1000, abs=1.0)
    assert printed["ramp_vt_minus_a_mv"] == pytest.approx(falling * 1000, abs=1.0)
    assert printed["crosscheck_error_mv"] <= 2.0
    assert printed["crosscheck_bound_mv"] == 2.0
    assert printed["level_error_max_mv"] < 0.01


def test_ideal_nand_reports_the_least_pin(tmp_path):
    cell = catalogue.Cell("made_up_schnand2", ("A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"),
                          ("A", "B"), ("Y",), {"Y": "!(A&B)"})
    corner = operating.corner(TYPICAL)
    found = hysteresis.arcs(cell)
    swept = hysteresis.simulate("sweep.sp.in", "sweep.dat", cell, corner, CASES / "ideal_nand.spice",
                                CASES / "no_models.spice", found, tmp_path, "v-sweep")
    for label, width in (("A", 0.1), ("B", 0.06)):
        rising, falling = fold(0.3, width, 200)
        assert swept[label].rising == pytest.approx(rising, abs=0.0005)
        assert swept[label].falling == pytest.approx(falling, abs=0.0005)
    assert hysteresis.least(swept)[0] == "B"
