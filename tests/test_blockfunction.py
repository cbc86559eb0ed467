import re
import shutil
import subprocess
from collections import Counter
from dataclasses import astuple
from pathlib import Path

import pytest

from lullcarry import blockfunction as bf
from lullcarry.blockfunction import Cycle, FunctionError, NetlistError, Sample

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "blockfunction"
NO_GROUP_INVERTER = Path(__file__).parent / "faults" / "adder_map_no_group_inverter.patch"
EVENTS = 150


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlists")
    return {
        "lull16": bf.synthesise(folder / "lull16.v", 16, folder=folder / "lull16"),
        "kit16": bf.synthesise(folder / "kit16.v", 16, bf.KIT_MAP, ["KIT_FRONTEND"], folder=folder / "kit16"),
        "lull4": bf.synthesise(folder / "lull4.v", 4, folder=folder / "lull4"),
    }


def broken_map(folder):
    """A copy of the adder map with the deliberate test bug applied."""
    copy = Path(folder) / "adder_map.v"
    shutil.copy(bf.ADDER_MAP, copy)
    subprocess.run(["patch", "--quiet", str(copy), str(NO_GROUP_INVERTER)], check=True)
    assert "assign inner = inner_n;" in copy.read_text()
    return copy


def edited(source, folder, name, *replacements):
    text = Path(source).read_text()
    for old, new in replacements:
        assert old in text, old
        text = text.replace(old, new, 1)
    path = Path(folder) / name
    path.write_text(text)
    return path


def with_power(source, folder, name, supply_ports=True):
    """A copy of a Yosys netlist with power pins on every cell, and tap, fill and decap cells."""
    text = Path(source).read_text()
    if supply_ports:
        text = text.replace("module accumulator(clk,", "module accumulator(VPWR, VGND, clk,")
        text = text.replace("  input clk;", "  inout VPWR;\n  inout VGND;\n  input clk;", 1)
    text = re.sub(r"(\n  (?:sky130|lull)\S+ (?:\\\S+ |\S+) \()",
                  r"\1\n    .VPWR(VPWR), .VGND(VGND), .VPB(VPWR), .VNB(VGND),", text)
    physical = ("  sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_0 (.VPWR(VPWR), .VGND(VGND));\n"
                "  sky130_fd_sc_hd__fill_2 FILLER_0 (.VPWR(VPWR), .VGND(VGND), .VPB(VPWR), .VNB(VGND));\n"
                "  sky130_ef_sc_hd__decap_12 FILLER_1 (.VPWR(VPWR), .VGND(VGND), .VPB(VPWR), .VNB(VGND));\n")
    text = text.replace("endmodule", physical + "endmodule")
    path = Path(folder) / name
    path.write_text(text)
    return path


# EXHAUSTIVE 4-BIT RUN

def test_four_bit_build_adds_every_pair(tmp_path):
    result = bf.run_exhaustive(tmp_path)
    assert result.cells[bf.GROUP_CARRY] == 2 and result.cells[bf.CARRY] == 2 and result.cells[bf.SUM] == 4
    assert result.cycles == 256 * 10


def test_four_bit_build_without_group_inverter_fails(tmp_path):
    with pytest.raises(FunctionError, match="differs from the RTL"):
        bf.run_exhaustive(tmp_path, adder_map=broken_map(tmp_path))


def test_pair_coverage_one_short_fails():
    additions = [(0, start, word) for start in range(16) for word in range(16)]
    assert bf.missing_pairs(additions, 4) == []
    assert bf.missing_pairs(additions[:-1], 4) == [(15, 15)]


def test_exhaustive_stimulus_reaches_every_pair():
    cycles = bf.exhaustive_stimulus(4, 1, 8000)
    samples, additions = bf.model(cycles, 4)
    assert bf.missing_pairs(additions, 4) == []
    # the last cycle of each pair shows the sum of its two events
    assert samples[9] == 0 and samples[10 * 17 + 9] == 2 and samples[-1] == (15 + 15) % 16


# PROOF OF THE MAPPED ADDER

def test_mapped_adder_equals_add(tmp_path):
    cells = bf.prove(tmp_path)
    assert (cells[bf.GROUP_CARRY], cells[bf.CARRY], cells[bf.SUM]) == (8, 8, 16)


def test_mapped_adder_without_group_inverter_fails_the_proof(tmp_path):
    with pytest.raises(FunctionError, match="differs from \\$add"):
        bf.prove(tmp_path / "run", adder_map=broken_map(tmp_path))


def test_proof_without_a_cell_model_fails(tmp_path):
    models = tmp_path / "models"
    models.mkdir()
    for path in bf.our_models():
        if bf.SUM not in path.name:
            shutil.copy(path, models)
    with pytest.raises(FunctionError, match="yosys prove failed"):
        bf.prove(tmp_path / "run", models=models)


# SYNTHESIS COUNTS (DR-3)

def test_synthesis_places_the_carry_cells(netlists):
    cells = bf.count_cells(netlists["lull16"])
    assert {cell: cells[cell] for cell in (bf.GROUP_CARRY, bf.CARRY, bf.SUM)} == {
        bf.GROUP_CARRY: 8, bf.CARRY: 8, bf.SUM: 16}
    bf.check_counts(cells, bf.adder_cells(16))
    assert cells[bf.FULL_ADDER] == 0


def test_kit_synthesis_places_a_full_adder_ripple(netlists):
    cells = bf.count_cells(netlists["kit16"])
    assert cells[bf.FULL_ADDER] == 16
    bf.check_counts(cells, bf.adder_cells(16, "kit"))
    assert not [cell for cell in cells if cell.startswith("lull_sc__")]


@pytest.mark.parametrize("change", [-1, 1])
def test_unequal_counts_fail(netlists, change):
    cells = bf.count_cells(netlists["lull16"])
    cells[bf.SUM] += change
    with pytest.raises(FunctionError, match=f"{bf.SUM}: {16 + change}, expected 16"):
        bf.check_counts(cells, bf.adder_cells(16))


def test_missing_cell_kind_fails():
    with pytest.raises(FunctionError, match=f"{bf.GROUP_CARRY}: 0, expected 8"):
        bf.check_counts(Counter({bf.CARRY: 8, bf.SUM: 16}), bf.adder_cells(16))


def test_counts_follow_the_hierarchy():
    cells = bf.count_cells(CASES / "hierarchy.v")
    assert cells == Counter({bf.GROUP_CARRY: 2, bf.CARRY: 2, bf.SUM: 2, "lull_sc__schinv_1": 1,
                             "sky130_fd_sc_hd__fill_1": 1})


def test_count_command_fails_on_a_short_netlist(netlists, tmp_path):
    short = edited(netlists["lull16"], tmp_path, "short.v", ("  lull_sc__suminv_1 ", "  lull_sc__majinv_1 "))
    assert bf.main(["--workdir", str(tmp_path), "count", str(netlists["lull16"])]) == 0
    assert bf.main(["--workdir", str(tmp_path), "count", str(short)]) == 1


# SCHMITT INSTANCES (DR-13)

def test_rtl_names_its_schmitt_inverter(tmp_path):
    assert bf.rtl_cells((), tmp_path) == [("frontend.condition", "lull_sc__schinv_1")]
    assert bf.rtl_cells(["KIT_FRONTEND"], tmp_path) == [("frontend.condition", "sky130_fd_sc_hd__inv_1")]


def test_schmitt_instances_through_the_hierarchy():
    assert bf.schmitt_instances(CASES / "hierarchy.v") == [("front.schmitt[0]", "lull_sc__schinv_1")]


def test_schmitt_check_passes_on_the_netlist(netlists, tmp_path):
    expected = [("frontend.condition", "lull_sc__schinv_1")]
    assert bf.check_schmitt(netlists["lull16"], expected) == expected
    assert bf.main(["--workdir", str(tmp_path), "schmitt", str(netlists["lull16"])]) == 0


def test_schmitt_check_fails_when_swapped_for_a_plain_inverter(netlists, tmp_path):
    with pytest.raises(FunctionError, match="frontend.condition \\(lull_sc__schinv_1\\) is sky130_fd_sc_hd__inv_1"):
        bf.check_schmitt(netlists["kit16"], [("frontend.condition", "lull_sc__schinv_1")])
    assert bf.main(["--workdir", str(tmp_path), "schmitt", str(netlists["kit16"])]) == 1


def test_schmitt_check_fails_when_the_instance_is_gone(netlists, tmp_path):
    gone = edited(netlists["lull16"], tmp_path, "gone.v",
                  ("  lull_sc__schinv_1 \\frontend.condition  (\n    .A(event_raw),\n    .Y(\\frontend.event_n )\n  );\n",
                   ""))
    with pytest.raises(FunctionError, match="frontend.condition \\(lull_sc__schinv_1\\) is missing"):
        bf.check_schmitt(gone, [("frontend.condition", "lull_sc__schinv_1")])


def test_schmitt_check_without_expected_instances_fails(netlists):
    with pytest.raises(FunctionError, match="no Schmitt instance"):
        bf.check_schmitt(netlists["lull16"], [])


# RANDOM RUN AT 16 BITS

def test_random_run_on_our_netlist(netlists, tmp_path):
    result = bf.run_random(netlists["lull16"], tmp_path, events=EVENTS)
    assert result.events == EVENTS
    # 33 of our cells at the largest specify delay, 218.5113 ns, give 7210.9 ns,
    # so a quarter period of 7300 ns
    assert result.period == 29200


def test_random_run_on_the_kit_netlist(netlists, tmp_path):
    result = bf.run_random(netlists["kit16"], tmp_path, events=EVENTS, defines=["KIT_FRONTEND"])
    assert result.events == EVENTS


def test_netlist_with_power_pins_and_physical_cells(netlists, tmp_path):
    ours = with_power(netlists["lull16"], tmp_path, "lull16_power.v")
    kit = with_power(netlists["kit16"], tmp_path, "kit16_power.v")
    assert bf.run_random(ours, tmp_path / "ours", events=50).events == 50
    assert bf.run_random(kit, tmp_path / "kit", events=50, defines=["KIT_FRONTEND"]).events == 50


def test_power_pins_without_a_supply_fail(netlists, tmp_path):
    floating = with_power(netlists["kit16"], tmp_path, "floating.v", supply_ports=False)
    with pytest.raises(NetlistError, match="no supply port"):
        bf.run_random(floating, tmp_path / "run", events=10, defines=["KIT_FRONTEND"])


def test_swapped_word_bits_fail(netlists, tmp_path):
    text = Path(netlists["lull4"]).read_text()
    text = text.replace("word[0]", "word_zero").replace("word[1]", "word[0]").replace("word_zero", "word[1]")
    swapped = tmp_path / "swapped.v"
    swapped.write_text(text)
    with pytest.raises(FunctionError, match="differs from the RTL"):
        bf.run_random(swapped, tmp_path / "run", width=4, events=20)


def test_undriven_total_fails(netlists, tmp_path):
    text = Path(netlists["lull4"]).read_text()
    match = re.search(r"\.Q\(total\[0\]\)", text)
    assert match
    floating = edited(netlists["lull4"], tmp_path, "floating.v", (".Q(total[0])", ".Q()"))
    with pytest.raises(FunctionError, match="is undriven \\(x/z\\)"):
        bf.run_random(floating, tmp_path / "run", width=4, events=20)


def test_wrong_width_fails(netlists, tmp_path):
    with pytest.raises(NetlistError, match="port word of accumulator is 4 bits, the RTL's has 16 bits"):
        bf.run_random(netlists["lull4"], tmp_path, width=16, events=10)


def test_random_stimulus_gives_the_events_and_keeps_off_the_edges():
    period = 8000
    cycles = bf.random_stimulus(300, 16, 3, period)
    _, additions = bf.model(cycles, 16)
    assert len(additions) == 300
    offsets = [offset for cycle in cycles for offset in cycle.offsets]
    assert min(offsets) >= period // 4 and max(offsets) < 3 * period // 4
    assert cycles == bf.random_stimulus(300, 16, 3, period)
    other = bf.random_stimulus(300, 16, 3, 2 * period)
    assert [cycle[:4] for cycle in map(astuple, cycles)] == [cycle[:4] for cycle in map(astuple, other)]
    assert any(not cycle.enable for cycle in cycles if cycle.event)


# CYCLE MODEL AND JUDGING

def test_cycle_model_against_a_hand_count():
    # Reset for two cycles, then events in cycles 2 and 4. An event in cycle k passes
    # the synchroniser at the ends of cycles k and k+1, sets the strobe at the end of
    # k+2, adds the word of cycle k+3 at its end and is seen from cycle k+4.
    words = [0, 0, 5, 5, 5, 5, 7, 7, 7, 7]
    events = [0, 0, 1, 0, 1, 0, 0, 0, 0, 0]
    cycles = [Cycle(int(index >= 2), events[index], 1, words[index], (0, 0, 0, 0)) for index in range(10)]
    samples, additions = bf.model(cycles, 4)
    assert additions == [(5, 0, 5), (7, 5, 7)]
    assert samples == [0, 0, 0, 0, 0, 0, 5, 5, 12, 12]
    cycles[3] = Cycle(1, 0, 0, 5, (0, 0, 0, 0))
    cycles[4] = Cycle(1, 1, 0, 5, (0, 0, 0, 0))
    assert bf.model(cycles, 4)[0][-1] == 5


def test_rtl_is_judged_against_the_cycle_model(netlists, tmp_path, monkeypatch):
    original = bf.model

    def last_sample_off_by_one(cycles, width):
        samples, additions = original(cycles, width)
        return samples[:-1] + [samples[-1] + 1], additions

    monkeypatch.setattr(bf, "model", last_sample_off_by_one)
    with pytest.raises(FunctionError, match="differs from the cycle model"):
        bf.run_random(netlists["lull4"], tmp_path, width=4, events=5)


def test_first_mismatch_is_the_earliest_in_either_order():
    samples = [Sample(0, "0000", "0000"), Sample(3, "0001", "0011"), Sample(7, "0010", "0x10")]
    assert bf.first_mismatch(samples).cycle == 3
    assert bf.first_mismatch(list(reversed(samples))).cycle == 3
    assert bf.first_mismatch(samples[:1]) is None


def test_clock_period_against_a_hand_calculation():
    # nine of our cells at 218.3827 ns (G1 to COUT_N rise of the group carry in
    # the committed models) give 1965.4 ns, rounded up to a 2000 ns quarter
    cells = Counter({bf.GROUP_CARRY: 2, bf.CARRY: 2, bf.SUM: 4, "lull_sc__schinv_1": 1, "sky130_fd_sc_hd__inv_1": 5})
    assert bf.specify_delay(bf.our_models()) == pytest.approx(218.3827)
    assert bf.clock_period(cells, bf.our_models()) == 8000


def test_samples_must_cover_every_cycle():
    text = "sample 0 0000 0000\nsample 2 0000 0000\ndone\n"
    with pytest.raises(FunctionError, match="2 samples for 3 cycles"):
        bf.read_samples(text, 4, 3)
    with pytest.raises(FunctionError, match="did not reach the end"):
        bf.read_samples("sample 0 0000 0000\n", 4, 1)
    with pytest.raises(FunctionError, match="unexpected simulator output"):
        bf.read_samples("sample 0 0000 0000\nVCD warning\ndone\n", 4, 1)


# MISSING AND GARBLED INPUTS

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FunctionError, match="no netlist"):
        bf.run_random(tmp_path / "absent.v", tmp_path, events=10)
    with pytest.raises(NetlistError, match="cannot read the netlist"):
        bf.count_cells(tmp_path / "absent.v")
    assert bf.main(["--workdir", str(tmp_path), "simulate", str(tmp_path / "absent.v"), "--events", "10"]) == 1


@pytest.mark.parametrize("case, message", [
    ("garbled.v", "line 12: cannot read the statement"),
    ("behavioural.v", "line 8: always in a gate-level netlist"),
])
def test_garbled_netlist_fails(tmp_path, case, message):
    with pytest.raises(NetlistError, match=message):
        bf.run_random(CASES / case, tmp_path, width=4, events=10)


def test_truncated_netlist_fails(netlists, tmp_path):
    text = Path(netlists["lull4"]).read_text()
    truncated = tmp_path / "truncated.v"
    truncated.write_text(text[:len(text) // 2])
    with pytest.raises(NetlistError, match="never ends|no endmodule"):
        bf.count_cells(truncated)
    assert bf.main(["--workdir", str(tmp_path), "simulate", str(truncated), "--width", "4", "--events", "10"]) == 1


def test_empty_netlist_and_wrong_top_fail(tmp_path):
    empty = tmp_path / "empty.v"
    empty.write_text("// nothing\n")
    with pytest.raises(NetlistError, match="empty netlist"):
        bf.count_cells(empty)
    with pytest.raises(NetlistError, match="no module adder"):
        bf.count_cells(CASES / "hierarchy.v", top="adder")


def test_missing_tool_fails(netlists, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(FunctionError, match="iverilog is not on PATH"):
        bf.run_random(netlists["lull4"], tmp_path, width=4, events=10)
    with pytest.raises(FunctionError, match="yosys is not on PATH"):
        bf.prove(tmp_path)


def test_missing_kit_fails(netlists, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(FunctionError, match="no kit model"):
        bf.run_random(netlists["lull4"], tmp_path, width=4, events=10)
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(FunctionError, match="PDK_ROOT is not set"):
        bf.run_random(netlists["lull4"], tmp_path, width=4, events=10)
