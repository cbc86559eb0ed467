import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from lullcarry import devicestudy as study
from lullcarry import characterise, operating
from lullcarry.devicestudy import StudyError

CASES = Path(__file__).resolve().parent / "cases"
PFET = study.P_DEVICES[0]

# The synthetic curves are drawn for a 0.55 V supply of their own, apart
# from the limits file, so that their hand values stay fixed.
CURVE_SUPPLY = 0.55
CURVE_FLOOR = study.margin_floor(CURVE_SUPPLY)
GRID = np.round(np.arange(0, CURVE_SUPPLY + 1e-12, 0.5e-3), 6)


def piecewise(corners):
    xs, ys = zip(*corners)
    return GRID, np.interp(GRID, xs, ys)


# SYNTHETIC TRANSFER CURVE

def test_margins_match_hand_calculation():
    # Slopes -0.25, -4.5 and -0.2: the unity-gain points are the two kinks.
    vin, vout = piecewise([(0, 0.55), (0.2, 0.50), (0.3, 0.05), (0.55, 0.0)])
    result = study.noise_margins(vin, vout)
    assert result["vm"] == pytest.approx(1.4 / 5.5, abs=1e-5)
    assert result["vil"] == pytest.approx(0.2, abs=1e-3)
    assert result["vih"] == pytest.approx(0.3, abs=1e-3)
    assert result["voh"] == pytest.approx(0.50, abs=1e-3)
    assert result["vol"] == pytest.approx(0.05, abs=1e-3)
    assert result["nml"] == pytest.approx(0.15, abs=1e-3)
    assert result["nmh"] == pytest.approx(0.20, abs=1e-3)


def test_margins_with_high_side_smaller():
    # Slopes -0.1, -5.25 and -0.588: NML 0.20 V, NMH 0.14 V.
    vin, vout = piecewise([(0, 0.55), (0.3, 0.52), (0.38, 0.10), (0.55, 0.0)])
    result = study.noise_margins(vin, vout)
    assert result["vm"] == pytest.approx(2.095 / 6.25, abs=1e-5)
    assert result["nml"] == pytest.approx(0.20, abs=1e-3)
    assert result["nmh"] == pytest.approx(0.14, abs=1e-3)


@pytest.mark.parametrize("level", [0.0, 0.56])
def test_curve_that_never_crosses_fails(level):
    with pytest.raises(StudyError, match="never crosses"):
        study.switching_threshold(GRID, np.full_like(GRID, level))


def test_curve_that_crosses_twice_fails():
    vin, vout = piecewise([(0, 0.55), (0.2, 0.1), (0.3, 0.45), (0.45, 0.3), (0.55, 0.0)])
    with pytest.raises(StudyError, match="3 times"):
        study.switching_threshold(vin, vout)


def test_gain_of_one_at_vm_has_no_margin():
    with pytest.raises(study.NoMargin, match="gain at VM"):
        study.noise_margins(GRID, 0.55 - 0.9 * GRID)


def test_gain_above_one_up_to_the_supply_has_no_high_margin():
    vin, vout = piecewise([(0, 0.55), (0.2, 0.50), (0.55, 0.0)])
    with pytest.raises(study.NoMargin, match="above VM"):
        study.noise_margins(vin, vout)


@pytest.mark.parametrize("low, high, fails", [
    (0.0549, 0.55, False), (0.0551, 0.55, True), (0.0, 0.4951, False), (0.0, 0.4949, True)])
def test_rail_limit_either_side(low, high, fails):
    vin, vout = piecewise([(0, high), (0.2, high - 0.01), (0.35, low + 0.01), (0.55, low)])
    assert (study.rail_failure(vin, vout, CURVE_SUPPLY) is not None) == fails


def test_curve_missing_a_rail_reports_no_margin():
    vin, vout = piecewise([(0, 0.55), (0.45, 0.54), (0.55, 0.50)])
    result = study.transfer_figures(vin, vout, CURVE_SUPPLY, "case")
    assert result["switches"] is False
    assert "output low" in result["failure"]
    assert "nml" not in result


# SYNTHETIC WAVEFORMS

def edge_case():
    time = np.linspace(0, 100e-9, 10001)
    source = np.interp(time, [0, 10e-9, 11e-9, 50e-9, 51e-9], [0, 0, 0.55, 0.55, 0])
    driver = np.interp(time, [0, 12e-9, 16e-9, 53e-9, 57e-9], [0.55, 0.55, 0, 0, 0.55])
    output = np.interp(time, [0, 15e-9, 25e-9, 58e-9, 63e-9], [0, 0, 0.55, 0.55, 0])
    return time, source, driver, output


def test_edges_match_hand_calculation():
    # Driver 50 % at 14 ns and 55 ns; output 50 % at 20 ns (rising) and 60.5 ns (falling).
    figures = study.edge_figures(*edge_case(), 0.55)
    assert figures["rise"] == pytest.approx(6e-9, rel=1e-3, abs=0)
    assert figures["fall"] == pytest.approx(5.5e-9, rel=1e-3, abs=0)
    assert figures["rise_slew"] == pytest.approx(6e-9, rel=1e-3, abs=0)
    assert figures["fall_slew"] == pytest.approx(3e-9, rel=1e-3, abs=0)


def test_output_that_never_falls_fails():
    time, source, driver, output = edge_case()
    with pytest.raises(StudyError, match="no falling crossing"):
        study.edge_figures(time, source, driver, np.where(time > 58e-9, 0.55, output), 0.55)


@pytest.mark.parametrize("step, fails", [(0.9e-3, False), (1.1e-3, True)])
def test_settle_limit(step, fails):
    time = np.linspace(0, 1e-6, 1001)
    wave = np.where(time > 0.95e-6, 0.3 + step, 0.3)
    if fails:
        with pytest.raises(StudyError, match="did not settle"):
            study.check_settled(time, wave, [1e-6], 1e-6, "case")
    else:
        study.check_settled(time, wave, [1e-6], 1e-6, "case")


def test_gate_charge_of_a_constant_current():
    time = np.linspace(0, 1e-6, 101)
    assert study.gate_charge(time, np.full_like(time, 1e-9)) == pytest.approx(1e-15, rel=1e-9, abs=0)


# WORST-CASE PICKS AND CHOICE

@pytest.mark.parametrize("first, second", [(0.1, 0.2), (0.2, 0.1)])
def test_least_and_greatest_in_both_orders(first, second):
    points = {"a": {"x": first}, "b": {"x": second}}
    assert study.worst_least(points, "x") == (("a", first) if first < second else ("b", second))
    assert study.worst_greatest(points, "x") == (("a", first) if first > second else ("b", second))


@pytest.mark.parametrize("nml, nmh, expected", [
    ((0.05, 0.20), (0.10, 0.15), ("a", "NML", 0.05)),
    ((0.20, 0.15), (0.30, 0.04), ("b", "NMH", 0.04)),
])
def test_worst_margin_names_point_and_edge(nml, nmh, expected):
    points = {"a": {"nml": nml[0], "nmh": nmh[0]}, "b": {"nml": nml[1], "nmh": nmh[1]}}
    assert study.worst_margin(points) == expected


def test_summary_leaves_failing_points_out_of_the_worst_cases():
    working = {"switches": True, "vm": 0.3, "nml": 0.2, "nmh": 0.1, "rise": 2e-9, "fall": 3e-9,
               "leak_low": 1e-12, "leak_high": 4e-12}
    failing = {"switches": False, "failure": "output low still 508 mV", "vm": 0.53,
               "leak_low": 2e-12, "leak_high": 9e-12}
    summary = study.summarise({"tt": {25: working}, "fs": {25: failing}})
    assert summary["failures"] == [("fs 25 C", "output low still 508 mV")]
    assert (summary["margin"], summary["margin_edge"], summary["margin_at"]) == (0.1, "NMH", "tt 25 C")
    assert (summary["delay"], summary["delay_edge"]) == (3e-9, "fall")
    assert (summary["vm_high"], summary["vm_high_at"]) == (0.53, "fs 25 C")
    assert (summary["leak"], summary["leak_state"], summary["leak_at"]) == (9e-12, "input high", "fs 25 C")


def test_worst_pick_of_nothing_fails():
    with pytest.raises(StudyError):
        study.worst_least({}, "x")


def sizing_row(margin):
    return {"wp": 0.42, "wn": 0.63, "margin": margin}


@pytest.mark.parametrize("first, second, expected", [
    (0.09, 0.06, "one"), (0.06, 0.09, "two")])
def test_choice_by_margin_in_both_orders(first, second, expected):
    sizing = {"one": [sizing_row(first)], "two": [sizing_row(second)]}
    summaries = {"one": {"delay": 1.0}, "two": {"delay": 2.0}}
    assert study.choose(sizing, summaries, CURVE_FLOOR) == (expected, "margin")


@pytest.mark.parametrize("first, second, expected", [(1.0, 2.0, "one"), (2.0, 1.0, "two")])
def test_choice_by_delay_on_a_margin_tie(first, second, expected):
    sizing = {"one": [sizing_row(0.080)], "two": [sizing_row(0.085)]}
    summaries = {"one": {"delay": first}, "two": {"delay": second}}
    assert study.choose(sizing, summaries, CURVE_FLOOR) == (expected, "delay")


def test_choice_of_the_only_usable_device():
    sizing = {"one": [sizing_row(None)], "two": [sizing_row(0.06)]}
    assert study.choose(sizing, {"one": {}, "two": {}}, CURVE_FLOOR) == ("two", "usable")


def test_choice_without_usable_device_fails():
    sizing = {"one": [sizing_row(None)], "two": [sizing_row(CURVE_FLOOR - 1e-4)]}
    with pytest.raises(StudyError, match="no p device"):
        study.choose(sizing, {"one": {}, "two": {}}, CURVE_FLOOR)


def test_margin_floor_either_side():
    rows = [sizing_row(CURVE_FLOOR - 1e-4), sizing_row(CURVE_FLOOR + 1e-4)]
    assert study.usable_pairs(rows, CURVE_FLOOR) == [rows[1]]


@pytest.mark.parametrize("first, second, expected", [(1.0, 2.0, 0), (2.0, 1.0, 1)])
def test_sizing_pick_in_both_orders(first, second, expected):
    rows = [{"summary": {"delay": first, "margin": 0.06}}, {"summary": {"delay": second, "margin": 0.07}}]
    assert study.pick_sizing(rows) is rows[expected]


# NOTE FIGURES

@pytest.mark.parametrize("value, text", [
    (1234.5, "1234"), (123.4, "123"), (12.34, "12.3"), (1.234, "1.23"), (0.1234, "0.123"),
    (0.002386, "0.00239"), (0.0, "0.00"), (-0.0123, "-0.0123"),
])
def test_figure_keeps_three_significant_figures(value, text):
    assert study.figure(value, 1) == text
    assert study.figure(value * 1e-12, 1e12) == text


@pytest.mark.parametrize("options, gmin", [
    ("gmin=1e-15", 1e-15), ("reltol=1e-4 GMIN=2e-15", 2e-15), (None, 1e-15)])
def test_deck_gmin_from_the_options(options, gmin):
    assert study.deck_gmin(options) == gmin


@pytest.mark.parametrize("options, message", [
    ("reltol=1e-4", "set gmin 0 times"), ("gmin=1e-15 gmin=1e-12", "set gmin 2 times"),
    ("gmin=small", "unreadable value"), ("gmin=0", "not positive"), ("gmin=", "unreadable value"),
])
def test_bad_gmin_option_fails(options, message):
    with pytest.raises(StudyError, match=message):
        study.deck_gmin(options)


def leak_record(first, second):
    """Two devices at two points with made-up leakages in A, 0.55 V and gmin 1e-15 S."""
    def points(low, high):
        return {"ss": {0: {"leak_low": low, "leak_high": high}}, "fs": {0: {"leak_low": 2 * low, "leak_high": high}}}
    return {"vdd": 0.55, "gmin": 1e-15, "figures": {"pfet_01v8": points(*first), "pfet_01v8_lvt": points(*second)}}


@pytest.mark.parametrize("first, second, least, below", [
    ((2.2e-15, 1e-12), (4e-15, 1e-9), "pfet_01v8 ss 0 C, input low", 4),
    ((4e-15, 1e-9), (2.2e-15, 1e-12), "pfet_01v8_lvt ss 0 C, input low", 4),
    ((4e-15, 2.2e-15), (4e-15, 1e-12), "pfet_01v8 ss 0 C, input high", 6),
])
def test_leakage_note_names_the_least_figure(first, second, least, below):
    note = study.leakage_note(leak_record(first, second))
    # 1e-15 S x 0.55 V = 0.55 fA, a quarter of 2.2 fA.
    assert "gmin adds 0.550 fA to every leakage figure" in note
    assert f"That is 25 % of the least one (0.00220 pA, {least})." in note
    assert f"would add 0.550 pA, more than {below} of the 8 leakage figures" in note


@pytest.mark.parametrize("leak, below", [(0.5499e-12, 6), (0.5501e-12, 4)])
def test_leakage_just_either_side_of_the_default_shunt(leak, below):
    note = study.leakage_note(leak_record((2.2e-15, leak), (4e-15, 1e-9)))
    assert f"more than {below} of the 8 leakage figures" in note


# INPUTS THAT MUST FAIL

def test_template_value_missing_fails():
    with pytest.raises(StudyError, match="CORNER"):
        study.render("* title\n.lib x {{CORNER}}\n", {})


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(StudyError, match="PDK_ROOT"):
        study.model_library()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(StudyError, match="no model library"):
        study.model_library()


def test_missing_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(StudyError, match="not on PATH"):
        study.run_ngspice("* title\n.end\n", tmp_path / "run", "case")


def test_ngspice_error_fails(tmp_path):
    deck = "* broken deck\nv1 a 0 1\nx1 a 0 nokit_model\n.op\n.end\n"
    with pytest.raises(StudyError, match="ngspice"):
        study.run_ngspice(deck, tmp_path / "run", "case")


def test_only_the_known_model_checks_pass():
    assert study.MODEL_CHECK_PATTERN.match(
        "Warning: A2 = 1.06392 is larger than 1. A2 is set to 1 and A1 is set to 0.")
    assert study.MODEL_CHECK_PATTERN.match("Warning: Pdibl2 = -0.000642045 is negative.")
    assert not study.MODEL_CHECK_PATTERN.match("Warning: Pdibl2 = 0.1 is negative.")
    assert not study.MODEL_CHECK_PATTERN.match("Warning: vector good is not available.")


def test_wrdata_problems_fail(tmp_path):
    path = tmp_path / "case.data"
    with pytest.raises(StudyError, match="no output file"):
        study.read_wrdata(path, ["v(b)"], "case")
    path.write_text(" time v(b)\n 0 0.1\n 1e-9 garbage\n")
    with pytest.raises(StudyError, match="unreadable number"):
        study.read_wrdata(path, ["v(b)"], "case")
    path.write_text(" time v(a)\n 0 0.1\n")
    with pytest.raises(StudyError, match="columns"):
        study.read_wrdata(path, ["v(b)"], "case")
    path.write_text(" time v(b)\n 0 0.1\n 1e-9\n")
    with pytest.raises(StudyError, match="1 columns instead of 2"):
        study.read_wrdata(path, ["v(b)"], "case")
    path.write_text(" time v(b)\n 0 nan\n")
    with pytest.raises(StudyError, match="not finite"):
        study.read_wrdata(path, ["v(b)"], "case")


def test_settle_report_problems_fail():
    with pytest.raises(StudyError, match="no settle report"):
        study.read_settle_lines("SETTLE 0 1 1 1e-6\n", (0, 25), "case")
    with pytest.raises(StudyError, match="garbled"):
        study.read_settle_lines("SETTLE 25 1 x 1e-6\n", (25,), "case")


# OPERATING POINT

def limits_copy(folder, old, new):
    copy = folder / "lull_sc.limits.toml"
    text = operating.LIMITS.read_text()
    assert old in text
    copy.write_text(text.replace(old, new))
    return copy


def supply_lines(deck):
    lines = [line.strip() for line in deck.splitlines()]
    return [line for line in lines if line.startswith(("vdd ", "vddvtc ", "dc vvtc "))]


def test_locked_limits_give_the_signed_off_points():
    vdd, points = study.operating_point()
    assert vdd == operating.supply()
    assert points == [("tt", 25), ("ss", 0)]


def test_changed_supply_moves_the_decks_and_the_floor(tmp_path):
    locked, _ = study.operating_point()
    changed, _ = study.operating_point(limits_copy(tmp_path, "vdd = 0.55", "vdd = 0.6"))
    assert changed == 0.6

    old = study.inverter_deck("tt", PFET, locked)
    new = study.inverter_deck("tt", PFET, changed)
    assert supply_lines(old) == ["vdd vpwr 0 0.55", "vddvtc vpwrvtc 0 0.55", "dc vvtc 0 0.55 0.0005"]
    assert supply_lines(new) == ["vdd vpwr 0 0.6", "vddvtc vpwrvtc 0 0.6", "dc vvtc 0 0.6 0.0005"]
    moved = [pair for pair in zip(old.splitlines(), new.splitlines()) if pair[0] != pair[1]]
    assert len(moved) == 5  # the two supplies, the sweep, the half period and the input edges
    assert "0.6" in study.length_deck(changed) and "0.55" not in study.length_deck(changed)

    # 10 % of the supply: 55 mV and 60 mV, so a 58 mV pair passes only the first
    assert study.margin_floor(locked) == pytest.approx(0.055, abs=1e-12)
    assert study.margin_floor(changed) == pytest.approx(0.060, abs=1e-12)
    row = sizing_row(0.058)
    assert study.usable_pairs([row], study.margin_floor(locked)) == [row]
    assert study.usable_pairs([row], study.margin_floor(changed)) == []


def test_corner_outside_the_study_range_fails(tmp_path):
    copy = limits_copy(tmp_path, "temp = 0", "temp = -40")
    with pytest.raises(StudyError, match="outside the study"):
        study.operating_point(copy)


@pytest.mark.parametrize("limits, message", [
    ("absent.toml", "cannot read"), (CASES / "operating" / "garbled.toml", "garbled.toml")])
def test_missing_or_garbled_limits_fail_the_study(limits, message, tmp_path, capsys):
    code = study.main(["--limits", str(tmp_path / limits), "--work", str(tmp_path / "work"), "--jobs", "1"])
    assert code == 1
    error = capsys.readouterr().err
    assert "device study failed" in error and message in error
    assert not (tmp_path / "work").exists()


# REAL NGSPICE POINT: TT, 25 C, PFET_01V8

SUPPLY = operating.supply()


@pytest.fixture(scope="module")
def typical_run(tmp_path_factory):
    work = tmp_path_factory.mktemp("devicestudy")
    figures = study.run_inverter("tt", PFET, work, SUPPLY, temperatures=(25,))
    return work / f"inverter-{PFET.name}-tt", figures[25]


@pytest.fixture(scope="module")
def second_simulation(typical_run, tmp_path_factory):
    _, figures = typical_run
    values = {
        "PDK_ROOT": study.model_library(), "VDD": f"{SUPPLY:g}", "HALF": f"{0.5 * SUPPLY:g}",
        "LOW": f"{0.2 * SUPPLY:g}", "HIGH": f"{0.8 * SUPPLY:g}",
        "BIASES": " ".join(f"{SUPPLY * step / 22:.6g}" for step in range(22, -1, -1)),
        "VM": f"{figures['vm']:.6f}",
        "VIL_START": f"{figures['vil'] - 0.5e-3:.6f}", "VIL_STOP": f"{figures['vil'] + 0.5e-3:.6f}",
        "VIH_START": f"{figures['vih'] - 0.5e-3:.6f}", "VIH_STOP": f"{figures['vih'] + 0.5e-3:.6f}",
    }
    deck = study.render((CASES / "devicestudy" / "second_check.sp.in").read_text(), values)
    # The second deck takes the study's gmin too, or its leakage would be the kit's default shunt.
    title, models, *rest = deck.splitlines()
    deck = "\n".join([title, models, f".option {characterise.SPICE_OPTIONS}", *rest]) + "\n"
    log = study.run_ngspice(deck, tmp_path_factory.mktemp("check") / "run", "second simulation")
    results = {}
    capacitance = []
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 2 and re.fullmatch(r"[A-Z_]+", fields[0]):
            results[fields[0]] = float(fields[1])
        elif len(fields) == 3 and fields[0] == "CGG":
            capacitance.append((float(fields[1]), float(fields[2])))
    results["CGG"] = sorted(capacitance)
    return results


def test_fo4_fall_against_second_simulation(typical_run, second_simulation):
    _, figures = typical_run
    assert figures["fall"] == pytest.approx(second_simulation["TFALL"], rel=0.03, abs=0)


def test_fo4_rise_and_slews_against_second_simulation(typical_run, second_simulation):
    _, figures = typical_run
    assert figures["rise"] == pytest.approx(second_simulation["TRISE"], rel=0.03, abs=0)
    assert figures["rise_slew"] == pytest.approx(second_simulation["SRISE"], rel=0.03, abs=0)
    assert figures["fall_slew"] == pytest.approx(second_simulation["SFALL"], rel=0.03, abs=0)


def test_leakage_against_second_simulation(typical_run, second_simulation):
    _, figures = typical_run
    assert figures["leak_low"] == pytest.approx(-second_simulation["LEAK_LOW"], rel=0.02, abs=0)
    assert figures["leak_high"] == pytest.approx(-second_simulation["LEAK_HIGH"], rel=0.02, abs=0)


def test_transfer_points_against_second_simulation(typical_run, second_simulation):
    _, figures = typical_run
    assert second_simulation["VM_OUT"] == pytest.approx(figures["vm"], abs=3e-3)
    assert second_simulation["VIL_SLOPE"] == pytest.approx(-1.0, abs=0.1)
    assert second_simulation["VIH_SLOPE"] == pytest.approx(-1.0, abs=0.1)
    assert second_simulation["VOH_OUT"] == pytest.approx(figures["voh"], abs=1e-3)
    assert second_simulation["VOL_OUT"] == pytest.approx(figures["vol"], abs=1e-3)


def test_garbled_and_missing_outputs_of_a_real_run_fail(typical_run, tmp_path):
    folder, _ = typical_run
    log = (folder / "ngspice.log").read_text()
    copy = tmp_path / "copy"
    shutil.copytree(folder, copy)
    study.analyse_inverter(copy, log, PFET, "tt", SUPPLY, temperatures=(25,))

    lines = (copy / "dc-25.data").read_text().splitlines()
    lines[5] = lines[5].replace("e-", "x-", 1)
    (copy / "dc-25.data").write_text("\n".join(lines) + "\n")
    with pytest.raises(StudyError, match="pfet_01v8 tt 25 C: dc-25.data:6: unreadable number"):
        study.analyse_inverter(copy, log, PFET, "tt", SUPPLY, temperatures=(25,))

    shutil.copy(folder / "dc-25.data", copy / "dc-25.data")
    (copy / "tran-25.data").unlink()
    with pytest.raises(StudyError, match="pfet_01v8 tt 25 C: no output file tran-25.data"):
        study.analyse_inverter(copy, log, PFET, "tt", SUPPLY, temperatures=(25,))

    with pytest.raises(StudyError, match="no settle report"):
        study.analyse_inverter(folder, log.replace("SETTLE", "SETLE"), PFET, "tt", SUPPLY,
                               temperatures=(25,))
    unsettled = re.sub(r"SETTLE 25 1 (\d+)", r"SETTLE 25 0 \1", log)
    with pytest.raises(StudyError, match="pfet_01v8 tt 25 C: transient did not settle"):
        study.analyse_inverter(folder, unsettled, PFET, "tt", SUPPLY, temperatures=(25,))


def test_short_first_period_is_doubled_to_the_same_delays(typical_run, monkeypatch, tmp_path):
    # A tenth of the usual first half period cannot settle, so the deck's loop must double it.
    _, figures = typical_run
    monkeypatch.setattr(study, "HALF_PERIOD_FACTOR", study.HALF_PERIOD_FACTOR / 10)
    doubled = study.run_inverter("tt", PFET, tmp_path, SUPPLY, pairs=(), temperatures=(25,))[25]
    assert doubled["tries"] > 1
    assert doubled["fall"] == pytest.approx(figures["fall"], rel=0.03, abs=0)
    assert doubled["rise"] == pytest.approx(figures["rise"], rel=0.03, abs=0)


@pytest.fixture(scope="module")
def length_rows(tmp_path_factory):
    return study.run_length(tmp_path_factory.mktemp("length"), SUPPLY)


def test_length_sweep_against_second_simulation(length_rows, second_simulation):
    row = next(row for row in length_rows if row["device"] == PFET.name and row["length"] == 0.15)
    assert row["current"] == pytest.approx(second_simulation["ION_P"], rel=0.01, abs=0)
    bias, capacitance = (np.array(values) for values in zip(*second_simulation["CGG"]))
    charge = np.sum(0.5 * (capacitance[1:] + capacitance[:-1]) * np.diff(bias))
    average = charge / (bias[-1] - bias[0])
    assert row["capacitance"] == pytest.approx(average, rel=0.05, abs=0)


def test_length_sweep_has_one_row_per_size(length_rows):
    sizes = [(row["device"], row["length"]) for row in length_rows]
    assert len(sizes) == len(set(sizes)) == 12
    assert all(row["per_capacitance"] > 0 for row in length_rows)
