import math
import re
from pathlib import Path

import numpy as np
import pytest

from lullcarry import characterise, kit, operating, spice, vth
from lullcarry.vth import Result, Size, VthError

CASES = Path(__file__).parent / "cases"
LIBRARY = CASES / "vth_library" / "models.lib"

NFET_REF = Size("nfet_01v8_lvt", 1.0, 0.15)
PFET_REF = Size("pfet_01v8", 1.0, 0.15)
PFET_LVT_REF = Size("pfet_01v8_lvt", 1.0, 0.35)

# Synthetic subthreshold device: 1 nA at 0.3 V and 80 mV per decade.
# Against 100 nA x 1/0.15 = 666.667 nA the crossing is
# 0.3 + 0.08 * log10(666.667) = 0.3 + 0.08 * 2.823909 = 0.5259127 V.
HAND_CROSSING = 0.5259127


def synthetic(gate):
    return 1e-9 * 10 ** ((np.asarray(gate, dtype=float) - 0.3) / 0.08)


def sweep_table(start, stop, step=0.002):
    gate = np.arange(start, stop + step / 2, step)
    return gate, synthetic(gate)


# TARGET AND INTERPOLATION

def test_target_is_100na_per_square():
    assert NFET_REF.target == pytest.approx(666.667e-9, rel=1e-6)
    assert PFET_LVT_REF.target == pytest.approx(285.714e-9, rel=1e-6)


def test_two_point_interpolation_is_logarithmic():
    # 100 nA is halfway between 50 nA and 200 nA on a log scale.
    assert vth.crossing([0.500, 0.502], [50e-9, 200e-9], 100e-9) == pytest.approx(0.501, abs=1e-9)


def test_sweep_crossing_against_hand_value():
    gate, current = sweep_table(0.0, 1.0)
    assert vth.crossing(gate, current, NFET_REF.target) == pytest.approx(HAND_CROSSING, abs=2e-6)
    # Half the current moves the crossing by 24 mV.
    doubled = vth.crossing(gate, current, 2 * NFET_REF.target)
    assert doubled - HAND_CROSSING == pytest.approx(0.08 * math.log10(2), abs=2e-6)


def test_drain_current_sign_per_polarity():
    gate, current = sweep_table(0.0, 1.0)
    nfet = vth.conduction("n", -current)
    pfet = vth.conduction("p", current)
    assert vth.crossing(gate, nfet, NFET_REF.target) == pytest.approx(HAND_CROSSING, abs=2e-6)
    assert vth.crossing(gate, pfet, NFET_REF.target) == pytest.approx(HAND_CROSSING, abs=2e-6)
    with pytest.raises(VthError):
        vth.crossing(gate, vth.conduction("n", current), NFET_REF.target)
    with pytest.raises(VthError):
        vth.crossing(gate, vth.conduction("p", -current), NFET_REF.target)


def test_crossing_just_inside_sweep_end_passes():
    gate, current = sweep_table(0.0, HAND_CROSSING + 0.001, step=0.001)
    assert vth.crossing(gate, current, NFET_REF.target) == pytest.approx(HAND_CROSSING, abs=2e-6)


def test_crossing_just_past_sweep_end_fails():
    gate, current = sweep_table(0.0, HAND_CROSSING - 0.001, step=0.001)
    with pytest.raises(VthError, match="above the sweep range"):
        vth.crossing(gate, current, NFET_REF.target)


def test_crossing_just_below_sweep_start_fails():
    gate, current = sweep_table(HAND_CROSSING + 0.001, 1.0)
    with pytest.raises(VthError, match="below the sweep range"):
        vth.crossing(gate, current, NFET_REF.target)


# BISECTION

def evaluate_synthetic(gates):
    return list(synthetic(gates))


def test_bisection_against_hand_value():
    targets = [NFET_REF.target, 2 * NFET_REF.target]
    found = vth.bisect(evaluate_synthetic, targets, bracket=(0.1, 1.5), steps=20)
    assert found[0] == pytest.approx(HAND_CROSSING, abs=2e-6)
    assert found[1] - found[0] == pytest.approx(0.08 * math.log10(2), abs=4e-6)


def test_bisection_bracket_ending_below_crossing_fails():
    with pytest.raises(VthError, match="does not contain"):
        vth.bisect(evaluate_synthetic, [NFET_REF.target], bracket=(0.1, HAND_CROSSING - 0.001))


def test_bisection_bracket_starting_above_crossing_fails():
    with pytest.raises(VthError, match="does not contain"):
        vth.bisect(evaluate_synthetic, [NFET_REF.target], bracket=(HAND_CROSSING + 0.001, 1.5))


def test_bisection_wrong_sign_fails():
    with pytest.raises(VthError):
        vth.bisect(lambda gates: [-value for value in synthetic(gates)], [NFET_REF.target])


# MAXIMUM GM

def test_max_gm_threshold_against_hand_value():
    # I = A (x^2 - x^3/3) with x = VGS - 0.3 V has gm = A (2x - x^2), the peak at
    # x = 1 (1.3 V) with I = 2A/3, so the tangent meets zero at 1.3 - 2/3 = 0.63333 V
    # and the threshold is 0.63333 - 0.025 = 0.60833 V.
    gate = np.arange(0.0, 1.8005, 0.001)
    x = np.clip(gate - 0.3, 0.0, None)
    current = 1e-4 * (x**2 - x**3 / 3)
    assert vth.max_gm_threshold(gate, current, 0.05) == pytest.approx(0.60833, abs=1e-4)


def test_max_gm_at_sweep_edge_fails():
    gate, current = sweep_table(0.0, 1.0)
    with pytest.raises(VthError, match="sweep edge"):
        vth.max_gm_threshold(gate, current)


# LEAST MARGIN, FIGURES AND AGREEMENT

SMALL_NFET = Size("nfet_01v8_lvt", 0.42, 0.15)
LONG_NFET = Size("nfet_01v8_lvt", 0.42, 0.25)


def test_least_margin_first_smaller():
    assert vth.least_margin({SMALL_NFET: 10.0, LONG_NFET: 30.0}) == (SMALL_NFET, 10.0)


def test_least_margin_second_smaller():
    assert vth.least_margin({SMALL_NFET: 30.0, LONG_NFET: 10.0}) == (LONG_NFET, 10.0)


def test_least_margin_of_nothing_fails():
    with pytest.raises(VthError):
        vth.least_margin({})


def reference_results():
    return {
        NFET_REF: Result(0.611, 0.6111, 0.653),
        PFET_REF: Result(0.766, 0.766, 0.744),
        PFET_LVT_REF: Result(0.367, 0.367, 0.484),
    }


@pytest.mark.parametrize("small, long, least", [(0.6178, 0.5329, LONG_NFET), (0.5329, 0.6178, SMALL_NFET)])
def test_figures_against_hand_values(small, long, least):
    results = reference_results()
    results[SMALL_NFET] = Result(small, small, 0.0)
    results[LONG_NFET] = Result(long, long, 0.0)
    drawn = {SMALL_NFET: ["lulltest_inv/XM1"], LONG_NFET: ["lulltest_nand2/XM2"]}
    lines, picked = vth.figures(results, drawn, 0.55)
    values = {name: value for name, value, _ in lines}
    assert picked == least
    assert values["margin_nfet_01v8_lvt_w0p42_l0p15_mv"] == pytest.approx((small - 0.55) * 1000)
    assert values["margin_nfet_01v8_lvt_w0p42_l0p25_mv"] == pytest.approx((long - 0.55) * 1000)
    assert values["margin_min_mv"] == pytest.approx(-17.1)
    assert values["vth_min_drawn"] == pytest.approx(0.5329)
    assert values["vth_nfet_01v8_lvt_ref"] == 0.611
    assert values["vth_maxgm_pfet_01v8_lvt_ref"] == 0.484
    assert values["sweep_bisect_diff_max_mv"] == pytest.approx(0.1)


# SUPPLY FROM THE LIMITS FILE

def synthetic_measure(sizes, run_dir):
    # The long nfet gets 0.5329 V and every other drawn size 0.6178 V, as in the hand case above.
    results = reference_results()
    for size in sizes:
        if size not in results:
            value = 0.5329 if size == LONG_NFET else 0.6178
            results[size] = Result(value, value, None)
    return results


def margin_run(monkeypatch, tmp_path, capsys, limits):
    monkeypatch.setattr(vth, "measure", synthetic_measure)
    code = vth.main(["--netlists", str(CASES / "vth_cells.cdl"), "--workdir", str(tmp_path),
                     "--limits", str(limits)])
    output = capsys.readouterr()
    assert code == 0, output.err
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", output.out, re.MULTILINE)}


def test_changed_supply_moves_the_margin(monkeypatch, tmp_path, capsys):
    copy = tmp_path / "lull_sc.limits.toml"
    copy.write_text(operating.LIMITS.read_text().replace("vdd = 0.55", "vdd = 0.6"))
    locked = margin_run(monkeypatch, tmp_path, capsys, operating.LIMITS)
    changed = margin_run(monkeypatch, tmp_path, capsys, copy)

    # The drawn pfet_01v8_lvt (0.367 V) is least: -183.0 mV at 0.55 V and -233.0 mV
    # at 0.6 V. The short nfet (0.6178 V) goes from 67.8 mV to 17.8 mV.
    assert (locked["supply"], changed["supply"]) == (0.55, 0.6)
    assert locked["margin_min_mv"] == pytest.approx(-183.0, abs=0.05)
    assert changed["margin_min_mv"] == pytest.approx(-233.0, abs=0.05)
    assert locked["margin_nfet_01v8_lvt_w0p42_l0p15_mv"] == pytest.approx(67.8, abs=0.05)
    assert changed["margin_nfet_01v8_lvt_w0p42_l0p15_mv"] == pytest.approx(17.8, abs=0.05)
    assert changed["margin_nfet_01v8_lvt_w0p42_l0p25_mv"] == pytest.approx(-67.1, abs=0.05)
    assert changed["vth_min_drawn"] == locked["vth_min_drawn"] == 0.367


@pytest.mark.parametrize("limits, message", [
    ("absent.toml", "cannot read"), (CASES / "operating" / "garbled.toml", "garbled.toml")])
def test_missing_or_garbled_limits_fail_the_command(limits, message, monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(vth, "measure", synthetic_measure)
    code = vth.main(["--netlists", str(CASES / "vth_cells.cdl"), "--workdir", str(tmp_path),
                     "--limits", str(tmp_path / limits)])
    assert code == 1
    error = capsys.readouterr().err
    assert "vth: FAIL" in error and message in error


def test_drawn_only_measures_and_prints_no_reference(monkeypatch, tmp_path, capsys):
    measured = []

    def recording_measure(sizes, run_dir):
        measured.append(list(sizes))
        return synthetic_measure(sizes, run_dir)

    monkeypatch.setattr(vth, "measure", recording_measure)
    arguments = ["--netlists", str(CASES / "vth_cells.cdl"), "--workdir", str(tmp_path)]
    assert vth.main(arguments) == 0
    every = capsys.readouterr().out
    assert vth.main([*arguments, "--drawn-only"]) == 0
    drawn = capsys.readouterr().out

    # pfet_01v8_lvt 1/0.35 is drawn in lulltest_nand2, so it stays as a drawn size.
    assert set(measured[0]) == set(vth.REFERENCES) | {SMALL_NFET, LONG_NFET, Size("pfet_01v8", 0.55, 0.15)}
    assert set(measured[1]) == {SMALL_NFET, LONG_NFET, Size("pfet_01v8", 0.55, 0.15), PFET_LVT_REF}
    assert "vth_nfet_01v8_lvt_ref = " in every and "_ref" not in drawn
    assert "vth_maxgm_" not in drawn
    margins = [re.search(r"^margin_min_mv = (\S+)$", text, re.MULTILINE).group(1) for text in (every, drawn)]
    assert margins == ["-183.0", "-183.0"]


def test_agreement_just_inside_limit_passes():
    vth.check_agreement({NFET_REF: Result(0.6110, 0.6159, 0.0)})


def test_agreement_just_past_limit_fails():
    with pytest.raises(VthError, match="differ"):
        vth.check_agreement({NFET_REF: Result(0.6110, 0.6161, 0.0)})
    with pytest.raises(VthError, match="differ"):
        vth.check_agreement({NFET_REF: Result(0.6161, 0.6110, 0.0)})


# NGSPICE OUTPUT

def write_sweep(path, step, bad_row=None):
    rows = [" v-sweep         i(vd_0)         i(vd_1)"]
    for index in range(5):
        rows.append(f" {index * step:.8e} {-1e-9 * (index + 1):.8e} {1e-9 * (index + 1):.8e}")
    if bad_row is not None:
        rows[2] = bad_row
    path.write_text("\n".join(rows) + "\n")
    return path


def test_sweep_file_at_step_limit_passes(tmp_path):
    gate, columns = vth.read_sweep(write_sweep(tmp_path / "s.dat", 0.002), ["i(vd_0)", "i(vd_1)"])
    assert gate[-1] == pytest.approx(0.008)
    assert columns["i(vd_0)"][1] == pytest.approx(-2e-9)


def test_sweep_file_past_step_limit_fails(tmp_path):
    with pytest.raises(VthError, match="steps"):
        vth.read_sweep(write_sweep(tmp_path / "s.dat", 0.0021), ["i(vd_0)", "i(vd_1)"])


def test_garbled_sweep_file_fails(tmp_path):
    path = write_sweep(tmp_path / "s.dat", 0.001, bad_row=" 1.0e-03 -2.0e-09 nan?")
    with pytest.raises(VthError, match="unreadable"):
        vth.read_sweep(path, ["i(vd_0)", "i(vd_1)"])
    path = write_sweep(tmp_path / "t.dat", 0.001, bad_row=" 1.0e-03 -2.0e-09")
    with pytest.raises(VthError, match="columns"):
        vth.read_sweep(path, ["i(vd_0)", "i(vd_1)"])


def test_sweep_file_missing_column_or_file_fails(tmp_path):
    path = write_sweep(tmp_path / "s.dat", 0.001)
    with pytest.raises(VthError):
        vth.read_sweep(path, ["i(vd_0)", "i(vd_1)", "i(vd_2)"])
    with pytest.raises(VthError, match="missing"):
        vth.read_sweep(tmp_path / "absent.dat", ["i(vd_0)"])


def test_print_output_parsed():
    text = "ngspice 13 -> print i(vd_0) i(vd_1)\ni(vd_0) = -5.715000694e-08\ni(vd_1) = 8.6381427622e-07\n"
    assert vth.parse_print(text, ["i(vd_0)", "i(vd_1)"]) == [-5.715000694e-08, 8.6381427622e-07]


def test_garbled_print_output_fails():
    with pytest.raises(VthError, match="unreadable"):
        vth.parse_print("i(vd_0) = -5.71e-08x\n", ["i(vd_0)"])
    with pytest.raises(VthError, match="missing"):
        vth.parse_print("i(vd_0) = -5.71e-08\n", ["i(vd_0)", "i(vd_1)"])
    with pytest.raises(VthError, match="missing"):
        vth.parse_print("i(vd_0) -5.71e-08\n", ["i(vd_0)"])


def test_spice_errors_fail():
    vth.check_spice_output("Doing analysis at TEMP = 25.000000\nNo. of Data Rows : 1801\n", "test")
    with pytest.raises(VthError):
        vth.check_spice_output("Error: unknown subckt: x_2 d_2 gate_p 0 0 nokit__pfet\n", "test")
    with pytest.raises(VthError):
        vth.check_spice_output(" Reference value :  0.00000e+00Error: no such vector i(vd_7)\n", "test")


# MODELS

def test_decks_take_the_kit_section_and_the_characteriser_options(tmp_path):
    sizes = [NFET_REF, PFET_REF]
    for template, own_gate, extra in (("sweep.spice", False, {"OUTPUT": "s.dat", "VECTORS": "i(vd_0)"}),
                                      ("bisect.spice", True, {})):
        path = tmp_path / template
        vth.write_deck(template, path, sizes, own_gate, **extra)
        lines = path.read_text().splitlines()
        assert not [line for line in lines if line.lower().startswith(".lib")]
        models = kit.model_lines("tt", VthError)
        start = lines.index(models[0])
        assert lines[start:start + len(models)] == models
        assert f".option {characterise.SPICE_OPTIONS}" in lines
        assert ".temp 25" in lines


# NETLISTS

def test_netlist_sizes():
    sizes = vth.read_netlists([str(CASES / "vth_cells.cdl")])
    assert sizes == {
        SMALL_NFET: ["lulltest_inv/XM1", "lulltest_nand2/XM1"],
        Size("pfet_01v8", 0.55, 0.15): ["lulltest_inv/XM2"],
        LONG_NFET: ["lulltest_nand2/XM2"],
        PFET_LVT_REF: ["lulltest_nand2/XM3", "lulltest_nand2/XM4"],
    }


def test_extracted_netlist_sizes():
    sizes = vth.read_netlists([str(CASES / "vth_extracted.spice")])
    assert sizes == {
        SMALL_NFET: ["lulltest_inv/X0"],
        Size("pfet_01v8", 1.0, 0.15): ["lulltest_inv/X1"],
    }


@pytest.mark.parametrize("name, message", [
    ("vth_bad_parasitic.spice", "unreadable element"),
    ("vth_garbled.cdl", "terminals"),
    ("vth_units.cdl", "plain number"),
    ("vth_nokit.cdl", "nokit__nfet is not one of"),
    ("vth_empty.cdl", "no devices"),
])
def test_bad_netlist_fails(name, message):
    with pytest.raises(VthError, match=message):
        vth.read_netlists([str(CASES / name)])


def test_missing_netlist_glob_fails():
    with pytest.raises(VthError, match="matches no file"):
        vth.read_netlists([str(CASES / "lulltest_absent_*.cdl")])


@pytest.mark.parametrize("name", ["lulltest_absent_*.cdl", "vth_garbled.cdl", "vth_nokit.cdl"])
def test_command_fails_on_bad_netlists(name, tmp_path, capsys):
    assert vth.main(["--netlists", str(CASES / name), "--workdir", str(tmp_path)]) == 1
    assert "FAIL" in capsys.readouterr().err


# NGSPICE

def test_real_run_of_the_drawn_sizes_prints_the_same_margins(tmp_path, capsys):
    arguments = ["--netlists", str(CASES / "vth_cells.cdl"), "--workdir", str(tmp_path)]
    printed = []
    for extra in ([], ["--drawn-only"]):
        assert vth.main([*arguments, *extra]) == 0
        output = capsys.readouterr().out
        printed.append(dict(re.findall(r"^(margin_\w+|vth_min_drawn) = (\S+)$", output, re.MULTILINE)))
    assert len(printed[0]) == 6
    assert printed[0] == printed[1]


def test_real_run(tmp_path, capsys):
    code = vth.main(["--netlists", str(CASES / "vth_cells.cdl"), "--workdir", str(tmp_path)])
    output = capsys.readouterr()
    assert code == 0, output.err
    figures = dict(re.findall(r"^(\w+) = (\S+)$", output.out, re.MULTILINE))
    swept = float(figures["vth_nfet_01v8_lvt_ref"])
    bisected = float(figures["vth_nfet_01v8_lvt_ref_bisect"])
    supply = operating.supply()
    assert float(figures["supply"]) == supply
    assert supply < swept < 0.70
    assert abs(swept - bisected) < 0.005
    assert float(figures["margin_nfet_01v8_lvt_w0p42_l0p15_mv"]) == pytest.approx(
        (float(figures["vth_nfet_01v8_lvt_w0p42_l0p15"]) - supply) * 1000, abs=0.1)
