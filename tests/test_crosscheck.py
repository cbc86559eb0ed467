from pathlib import Path

import pytest

from lullcarry import cells, crosscheck
from lullcarry.crosscheck import CrosscheckError
from made_up import CORNER, MAJINV, carry_library


class FakePipe:
    def __init__(self, answer):
        self.answer = answer
        self.batches = []

    def run(self, commands):
        self.batches.append(commands)
        return self.answer(commands) if callable(self.answer) else self.answer


def carry():
    return cells.describe("lull_sc__majinv_1", MAJINV)


# FIGURES FROM THE LIBERTY

def test_figures_in_si_units(tmp_path):
    path = tmp_path / "test.lib"
    path.write_text(carry_library())
    figures = crosscheck.liberty_figures(path, "lull_sc__majinv_1")
    assert figures["leakage"]["!A&!B&!CIN"] == pytest.approx(1e-12)
    assert figures["leakage_mean"] == pytest.approx(2.5e-12)
    assert figures["capacitance"]["B"] == {"rise": pytest.approx(2e-15), "fall": pytest.approx(1e-15)}
    # The point (1, 1) is entry 4 of each made-up table.
    assert figures["energy"][("A", "COUT_N", "rise")] == pytest.approx(2e-15)
    assert figures["energy"][("A", "COUT_N", "fall")] == pytest.approx(-1e-16)
    assert figures["delay"][("CIN", "COUT_N", "rise")] == pytest.approx(25e-9)
    assert figures["slew"] == pytest.approx(2e-9)
    assert figures["load"] == pytest.approx(2e-15)


def test_missing_cell_or_file_fails(tmp_path):
    path = tmp_path / "test.lib"
    path.write_text(carry_library())
    with pytest.raises(CrosscheckError):
        crosscheck.liberty_figures(path, "nokit__inv_1")
    with pytest.raises(Exception):
        crosscheck.liberty_figures(tmp_path / "absent.lib", "lull_sc__majinv_1")


# COMPARISONS

def test_leakage_errors_against_hand_values():
    table = {"A": 1.02e-12, "!A": 3e-12}
    simulated = {"A": 1e-12, "!A": 4e-12}
    errors = crosscheck.compare_leakage(table, simulated, 2.5e-12)
    assert errors["A"] == pytest.approx(2.0)
    assert errors["!A"] == pytest.approx(25.0)
    assert errors["mean"] == pytest.approx(0.0)


def test_leakage_states_that_differ_fail():
    with pytest.raises(CrosscheckError, match="states differ"):
        crosscheck.compare_leakage({"A": 1e-12}, {"!A": 1e-12}, 1e-12)


def test_range_error():
    assert crosscheck.compare_range(1.5, [1.0, 2.0], 10.0) == 0.0
    assert crosscheck.compare_range(2.5, [1.0, 2.0], 10.0) == pytest.approx(5.0)
    assert crosscheck.compare_range(0.5, [2.0, 1.0], 10.0) == pytest.approx(5.0)
    with pytest.raises(CrosscheckError):
        crosscheck.compare_range(0.5, [1.0], 0.0)


@pytest.mark.parametrize("order", [("x", "y"), ("y", "x")])
def test_worst_in_both_orders(order):
    errors = {"x": 1.0, "y": 3.0}
    assert crosscheck.worst({key: errors[key] for key in order}) == ("y", 3.0)


def test_worst_of_nothing_fails():
    with pytest.raises(CrosscheckError):
        crosscheck.worst({})


# SIMULATION STEPS FROM CANNED OUTPUT

def test_leakage_deck_ties_each_vector():
    text, vectors = crosscheck.leakage_deck(carry(), CORNER, MAJINV, None)
    assert len(vectors) == 8
    # Vector 5 is A=1 B=0 CIN=1.
    line = [line for line in text.splitlines() if line.startswith("x5 ")][0]
    assert line == "x5 high low high 0 0 pb5 pwr5 out5_cout_n lull_sc__majinv_1"


def test_quasi_static_charge_of_a_constant_capacitance():
    pipe = FakePipe("qrise = -1.1e-15\nqfall = 1.0e-15\n")
    rise, fall = crosscheck.quasi_static_charge(pipe, carry(), "A", (("B", 0), ("CIN", 1)), 0.55, 1e-9)
    assert (rise, fall) == (pytest.approx(1.1e-15), pytest.approx(1.0e-15))
    commands = pipe.batches[0]
    assert "alter @vin_b[pwl] = [ 0 0 1 0 ]" in commands
    assert "alter @vin_cin[pwl] = [ 0 0.55 1 0.55 ]" in commands
    # A ramp 1000 delays long after a lead of 10 delays, 20 delays to settle, and the same down
    ramp = next(command for command in commands if command.startswith("alter @vin_a[pwl]"))
    assert ramp == "alter @vin_a[pwl] = [ 0 0 1e-08 0 1.01e-06 0.55 1.04e-06 0.55 2.04e-06 0 ]"
    tran = next(command for command in commands if command.startswith("tran "))
    assert tran.split()[2] == "2.06e-06"


def test_quasi_static_charge_of_a_capacitor_in_ngspice(tmp_path):
    # A made-up cell that is only 3 fF from A to ground and 1 fF from A to the
    # output, which its inverter drives: the charge over a full swing is
    # (3 fF + 2 * 1 fF) * 0.55 V each way.
    netlist = tmp_path / "capacitor.spice"
    netlist.write_text(".subckt lull_sc__schinv_1 A VGND VNB VPB VPWR Y\n"
                       "c1 A VGND 3f\nc2 A Y 1f\n"
                       "b1 Y VGND v = {0.55} - {0.55} / (1 + exp(-(v(A) - 0.275) / 0.005))\n"
                       ".ends\n")
    cell = cells.describe("lull_sc__schinv_1", netlist)
    deck = crosscheck.cell_deck(cell, CORNER, netlist, None, "test", "pwl(0 0 1 0)", 1e-18)
    deck = "\n".join(line for line in deck.splitlines() if not line.startswith((".lib", ".option")))
    (tmp_path / "deck.sp").write_text(deck + "\n")
    with crosscheck.spice.Pipe("deck.sp", tmp_path, "deck.log") as pipe:
        rise, fall = crosscheck.quasi_static_charge(pipe, cell, "A", (), CORNER.vdd, 1e-9)
        # load change and read-back in ngspice itself
        crosscheck.set_loads(pipe, cell, 2e-15)
    assert rise == pytest.approx(5e-15 * CORNER.vdd, rel=0.01)
    assert fall == pytest.approx(5e-15 * CORNER.vdd, rel=0.01)


@pytest.mark.parametrize("answer, message", [
    ("@cload_cout_n[capacitance] = 1.1500000000e-15\n", None),
    ("@cload_cout_n[capacitance] = 1.1500000001e-15\n", "not at 1.15e-15 F after the change: "
                                                       "@cload_cout_n\\[capacitance\\] = 1.1500000001e-15"),
    ("@cload_cout_n[capacitance] = 1.0000000000e-18\n", "not at 1.15e-15 F"),
    ("", "missing from ngspice output"),
    ("Error: no such device cload_cout_n\n@cload_cout_n[capacitance] = 1.15e-15\n", "no such device"),
])
def test_load_change_is_read_back(answer, message):
    pipe = FakePipe(answer)
    if message is None:
        crosscheck.set_loads(pipe, carry(), 1.15e-15)
        assert pipe.batches[0] == ["alter cload_cout_n = 1.15e-15", "print @cload_cout_n[capacitance]"]
    else:
        with pytest.raises((CrosscheckError, crosscheck.SpiceError), match=message):
            crosscheck.set_loads(pipe, carry(), 1.15e-15)


def test_edge_energies_against_hand_values():
    cell = carry()
    arc = next(arc for arc in cell.arcs() if arc.pin == "A")
    leakage = {cells.when(tuple(vector.items())): 1e-12 for vector in cell.vectors()}
    answer = "qrise = -2e-16\nqbrise = 0\nqfall = -3e-15\nqbfall = -1e-17\nvmid = 0.001\nvend = 0.549\n"
    energies = crosscheck.edge_energies(FakePipe(answer), cell, arc, (("B", 0), ("CIN", 1)), CORNER,
                                        1e-9, 2e-15, 1e-6, leakage)
    ramp = 1e-9 / 0.6
    duration = 1e-6 + ramp
    # A rising input gives the falling output; the falling input charges the load.
    assert energies["fall"] == pytest.approx(0.55 * 2e-16 - 1e-12 * duration)
    assert energies["rise"] == pytest.approx(0.55 * 3.01e-15 - 1e-12 * duration - 2e-15 * 0.55 ** 2)


def test_window_too_short_fails():
    cell = carry()
    arc = next(arc for arc in cell.arcs() if arc.pin == "A")
    leakage = {cells.when(tuple(vector.items())): 1e-12 for vector in cell.vectors()}
    answer = "qrise = 0\nqbrise = 0\nqfall = 0\nqbfall = 0\nvmid = 0.2\nvend = 0.549\n"
    with pytest.raises(CrosscheckError, match="too short"):
        crosscheck.edge_energies(FakePipe(answer), cell, arc, (("B", 0), ("CIN", 1)), CORNER,
                                 1e-9, 2e-15, 1e-6, leakage)


# INPUTS

def test_missing_netlist_fails(tmp_path, capsys):
    code = crosscheck.main(["lull_sc__majinv_1", "--corner", "tt_025C_0v55",
                            "--netlist", str(tmp_path / "absent.spice"), "--workdir", str(tmp_path)])
    assert code == 1
    assert "no netlist" in capsys.readouterr().err


def test_unknown_corner_fails(tmp_path, capsys):
    code = crosscheck.main(["lull_sc__majinv_1", "--corner", "nokit_corner", "--netlist", str(MAJINV),
                            "--workdir", str(tmp_path)])
    assert code == 1


def test_garbled_liberty_fails(tmp_path, capsys):
    library = tmp_path / "lib"
    library.mkdir()
    (library / "lull_sc__tt_025C_0v55.lib").write_text("library (x) {\n  cell (\n")
    code = crosscheck.main(["lull_sc__majinv_1", "--corner", "tt_025C_0v55", "--netlist", str(MAJINV),
                            "--liberty-dir", str(library), "--workdir", str(tmp_path)])
    assert code == 1
    assert "cannot parse" in capsys.readouterr().err


# KIT CELLS

KIT_LIBERTY = Path(__file__).parent / "cases" / "characterise" / "kit_cells.lib"
KIT_NETLIST = Path(__file__).parent / "cases" / "characterise" / "kit_cells.spice"


def kit_arguments(name, tmp_path):
    return [name, "--kit", "--kit-liberty", str(KIT_LIBERTY), "--netlist", str(KIT_NETLIST),
            "--corner", "tt_025C_0v55", "--liberty-dir", str(tmp_path), "--workdir", str(tmp_path)]


def test_kit_register_is_refused(tmp_path, capsys):
    assert crosscheck.main(kit_arguments("test_dff", tmp_path)) == 1
    assert "sequential" in capsys.readouterr().err


def test_kit_cell_missing_from_the_kit_liberty_fails(tmp_path, capsys):
    assert crosscheck.main(kit_arguments("test_nand3", tmp_path)) == 1
    assert "has no cell test_nand3" in capsys.readouterr().err


def test_kit_cell_takes_the_kit_library_name(tmp_path, capsys):
    # The function comes from the kit's Liberty, and the Liberty under test is
    # the kit library of the corner, which is absent here.
    assert crosscheck.main(kit_arguments("test_xor2", tmp_path)) == 1
    assert "sky130_fd_sc_hd__tt_025C_0v55.lib" in capsys.readouterr().err
