from pathlib import Path

import pytest

from lullcarry import cells
from lullcarry.cells import CellError

CASES = Path(__file__).parent / "cases" / "characterise"
MAJINV = Path(__file__).parents[1] / "views" / "cdl" / "lull_sc__majinv_1.cdl"


@pytest.fixture
def made_up(monkeypatch):
    functions = dict(cells.FUNCTIONS)
    functions["test_xor2"] = {"X": "A^B"}
    functions["test_nand2"] = {"Y": "!(A&B)"}
    monkeypatch.setattr(cells, "FUNCTIONS", functions)


def test_carry_cell_ports_and_arcs():
    cell = cells.describe("lull_sc__majinv_1", MAJINV)
    assert cell.inputs == ("A", "B", "CIN")
    assert cell.outputs == ("COUT_N",)
    arcs = {arc.pin: arc for arc in cell.arcs()}
    assert set(arcs) == {"A", "B", "CIN"}
    assert all(arc.sense == "negative_unate" for arc in arcs.values())
    # A reaches the output only while B and CIN differ.
    assert arcs["A"].states == ((("B", 0), ("CIN", 1)), (("B", 1), ("CIN", 0)))


def test_carry_function_truth_table():
    cell = cells.describe("lull_sc__majinv_1", MAJINV)
    for levels in cell.vectors():
        majority = levels["A"] + levels["B"] + levels["CIN"] >= 2
        assert cell.evaluate("COUT_N", levels) == int(not majority)


def test_vectors_count_in_binary_order():
    cell = cells.describe("lull_sc__majinv_1", MAJINV)
    vectors = list(cell.vectors())
    assert len(vectors) == 8
    assert vectors[1] == {"A": 0, "B": 0, "CIN": 1}


def test_condition_text():
    assert cells.when((("A", 1), ("B", 0))) == "A&!B"
    assert cells.when(()) == ""


def test_continued_port_line(made_up):
    assert cells.read_ports(CASES / "continued.spice", "test_nand2") == (
        "A", "B", "VGND", "VNB", "VPB", "VPWR", "Y")


def test_non_unate_arc_found_with_both_senses(made_up):
    cell = cells.describe("test_xor2", CASES / "xor2.spice")
    arcs = {arc.pin: arc for arc in cell.arcs()}
    assert set(arcs) == {"A", "B"}
    assert all(arc.sense == "non_unate" for arc in arcs.values())
    # With B low the output follows A, with B high it is A's complement.
    assert arcs["A"].states == ((("B", 0),), (("B", 1),))
    assert cell.output_rises(arcs["A"], (("B", 0),), rising=True)
    assert not cell.output_rises(arcs["A"], (("B", 1),), rising=True)
    assert cell.output_rises(arcs["A"], (("B", 1),), rising=False)


def test_and_function_gives_positive_unate_arcs(monkeypatch):
    monkeypatch.setattr(cells, "FUNCTIONS", dict(cells.FUNCTIONS, test_nand2={"Y": "(A&B)"}))
    cell = cells.describe("test_nand2", CASES / "continued.spice")
    assert [arc.sense for arc in cell.arcs()] == ["positive_unate", "positive_unate"]


def test_missing_supply_fails(made_up):
    with pytest.raises(CellError, match="supply"):
        cells.describe("test_nand2", CASES / "no_supply.spice")


def test_function_against_ports_fails(made_up):
    with pytest.raises(CellError, match="inputs"):
        cells.describe("test_nand2", CASES / "wrong_inputs.spice")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CellError, match="no netlist"):
        cells.describe("lull_sc__majinv_1", tmp_path / "absent.spice")


def test_cell_not_in_netlist_fails():
    with pytest.raises(CellError, match="no .subckt"):
        cells.read_ports(CASES / "xor2.spice", "lull_sc__majinv_1")


def test_unknown_cell_fails():
    with pytest.raises(CellError, match="no function"):
        cells.describe("nokit__inv_1", MAJINV)


# KIT CELLS FROM THE KIT'S LIBERTY

KIT_LIB = CASES / "kit_cells.lib"
KIT_NETLIST = CASES / "kit_cells.spice"


def test_kit_functions_and_areas():
    found = cells.read_kit(KIT_LIB, ["test_xor2", "test_fa"])
    assert found["test_xor2"].functions == {"X": "(A&!B) | (!A&B)"}
    assert found["test_xor2"].inputs == ("A", "B")
    assert found["test_xor2"].area == pytest.approx(8.7584)
    assert found["test_fa"].functions["COUT"] == "(A&B) | (A&CIN) | (B&CIN)"
    assert not found["test_fa"].sequential


def test_kit_register_is_marked_sequential():
    assert cells.read_kit(KIT_LIB, ["test_dff"])["test_dff"].sequential


def test_multi_output_cell_arcs():
    entry = cells.read_kit(KIT_LIB, ["test_fa"])["test_fa"]
    cell = cells.describe("test_fa", KIT_NETLIST, entry.functions)
    assert cell.inputs == ("A", "B", "CIN")
    assert cell.outputs == ("COUT", "SUM")
    arcs = {(arc.pin, arc.output): arc for arc in cell.arcs()}
    assert len(arcs) == 6
    assert arcs[("A", "COUT")].sense == "positive_unate"
    # A reaches COUT only while B and CIN differ, and SUM in every side state.
    assert arcs[("A", "COUT")].states == ((("B", 0), ("CIN", 1)), (("B", 1), ("CIN", 0)))
    assert arcs[("CIN", "SUM")].sense == "non_unate"
    assert len(arcs[("CIN", "SUM")].states) == 4
    for levels in cell.vectors():
        total = levels["A"] + levels["B"] + levels["CIN"]
        assert cell.evaluate("SUM", levels) == total % 2
        assert cell.evaluate("COUT", levels) == int(total >= 2)


def test_constant_outputs_have_no_arcs():
    entry = cells.read_kit(KIT_LIB, ["test_conb"])["test_conb"]
    cell = cells.describe("test_conb", KIT_NETLIST, entry.functions)
    assert cell.inputs == ()
    assert cell.outputs == ("HI", "LO")
    assert cell.arcs() == []
    assert list(cell.vectors()) == [{}]
    assert cell.evaluate("HI", {}) == 1
    assert cell.evaluate("LO", {}) == 0


def test_missing_kit_liberty_fails(tmp_path):
    with pytest.raises(CellError, match="no kit Liberty"):
        cells.read_kit(tmp_path / "absent.lib", ["test_xor2"])


def test_garbled_kit_liberty_fails():
    with pytest.raises(CellError, match="cannot parse"):
        cells.read_kit(CASES / "kit_garbled.lib", ["test_xor2"])


def test_cell_missing_from_kit_liberty_fails():
    with pytest.raises(CellError, match="has no cell nokit__inv_1"):
        cells.read_kit(KIT_LIB, ["test_xor2", "nokit__inv_1"])


def test_kit_output_without_function_fails():
    with pytest.raises(CellError, match="output Y of test_no_function has no function"):
        cells.read_kit(KIT_LIB, ["test_no_function"])


def test_kit_cell_without_area_fails():
    with pytest.raises(CellError, match="no readable area"):
        cells.read_kit(KIT_LIB, ["test_no_area"])


def test_kit_netlist_without_the_subcircuit_fails():
    entry = cells.read_kit(KIT_LIB, ["test_xor2"])["test_xor2"]
    with pytest.raises(CellError, match="no .subckt test_xor2"):
        cells.describe("test_xor2", CASES / "continued.spice", entry.functions)


def test_kit_netlist_with_other_inputs_fails():
    entry = cells.read_kit(KIT_LIB, ["test_xor2"])["test_xor2"]
    with pytest.raises(CellError, match="inputs"):
        cells.describe("test_xor2", CASES / "kit_wrong_inputs.spice", entry.functions)
