import re
import subprocess

import numpy as np
import pytest

from lullcarry import liberty, operating, verilog
from lullcarry.liberty import LibertyError
from lullcarry.verilog import VerilogError
from made_up import ROOT, carry_library


def written(tmp_path, text):
    path = tmp_path / "test.lib"
    path.write_text(text)
    return path


# UNITS

def test_units_against_hand_values(tmp_path):
    library = liberty.read(written(tmp_path, carry_library()))
    cell = library.get_groups("cell")[0]
    pin = [group for group in cell.get_groups("pin") if group.args[0] == "A"][0]
    # 2 fF rise and 1 fF fall in pF
    assert pin["rise_capacitance"] == pytest.approx(0.002)
    assert pin["fall_capacitance"] == pytest.approx(0.001)
    assert pin["capacitance"] == pytest.approx(0.0015)
    output = [group for group in cell.get_groups("pin") if group.args[0] == "COUT_N"][0]
    timing = output.get_groups("timing")[0]
    rise = timing.get_groups("cell_rise")[0]
    # 1 ns at the first point, slews 1, 2 and 4 ns, loads 1, 2 and 4 fF in pF
    assert rise.get_array("values")[0, 0] == pytest.approx(1.0)
    assert rise.get_array("index_1").flatten().tolist() == pytest.approx([1, 2, 4])
    assert rise.get_array("index_2").flatten().tolist() == pytest.approx([0.001, 0.002, 0.004])
    power = output.get_groups("internal_power")[0]
    # 2 fJ is 0.002 pJ
    assert power.get_groups("rise_power")[0].get_array("values")[0, 0] == pytest.approx(0.002)
    assert power.get_groups("fall_power")[0].get_array("values")[0, 0] == pytest.approx(-0.0001)
    # 1 pW with no input high is 0.001 nW; the mean over 8 vectors is 2.5 pW
    states = {str(group["when"]).strip('"'): group["value"] for group in cell.get_groups("leakage_power")}
    assert states["!A&!B&!CIN"] == pytest.approx(0.001)
    assert states["A&B&CIN"] == pytest.approx(0.004)
    assert cell["cell_leakage_power"] == pytest.approx(0.0025)
    assert output["max_capacitance"] == pytest.approx(0.004)


def test_first_line_names_the_generator():
    assert carry_library().startswith("/* written by test */\n")


def test_edges_stay_apart(tmp_path):
    library = liberty.read(written(tmp_path, carry_library()))
    output = [group for group in library.get_groups("cell")[0].get_groups("pin") if group.args[0] == "COUT_N"][0]
    timing = output.get_groups("timing")[0]
    assert timing.get_groups("cell_rise")[0].get_array("values")[0, 0] == pytest.approx(1.0)
    assert timing.get_groups("cell_fall")[0].get_array("values")[0, 0] == pytest.approx(100.0)
    assert timing["timing_sense"] == "negative_unate"


# TABLE SIZE

def test_table_just_past_the_grid_fails():
    with pytest.raises(LibertyError, match="table is"):
        carry_library(shape=(4, 3))


def test_table_short_of_the_grid_fails():
    with pytest.raises(LibertyError, match="table is"):
        carry_library(shape=(3, 2))


def test_value_that_is_not_finite_fails():
    bad = np.full((3, 3), 1e-9)
    bad[1, 1] = np.nan
    with pytest.raises(LibertyError):
        carry_library(rise_delay=bad)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(LibertyError):
        liberty.read(tmp_path / "absent.lib")
    with pytest.raises(LibertyError):
        liberty.read(written(tmp_path, "library (x) {\n  cell (y) {\n    area : ;\n"))


# VERILOG FROM THE LIBERTY

def test_expression():
    assert verilog.expression("!((A&B) | (CIN&(A|B)))") == "~((A & B) | ((A | B) & CIN))"
    assert verilog.expression("A^B") == "(A ^ B)"
    with pytest.raises(VerilogError):
        verilog.expression("A &")


def test_specify_takes_rise_then_fall_at_the_stated_point(tmp_path):
    path = written(tmp_path, carry_library())
    # The point (2, 2) is entry 8 of each made-up table.
    assert verilog.POINT == (2, 2)
    out = tmp_path / "v"
    out.mkdir()
    text = verilog.write(path, ["lull_sc__majinv_1"], out)[0].read_text()
    assert "(A => COUT_N) = (9.0000, 108.0000);" in text
    assert "(B => COUT_N) = (19.0000, 118.0000);" in text
    assert "(CIN => COUT_N) = (29.0000, 128.0000);" in text
    assert text.splitlines()[0].startswith("// written by python3 -m lullcarry.verilog from ")
    assert "an input slew of 4 ns and a load of 0.004 pF (index 2 of input slew and 2 of load" in text


@pytest.mark.parametrize("point", [(3, 0), (0, 3)])
def test_point_outside_the_table_fails(tmp_path, point):
    path = written(tmp_path, carry_library())
    with pytest.raises(VerilogError):
        verilog.write(path, ["lull_sc__majinv_1"], tmp_path, point)


def test_cell_missing_from_the_library_fails(tmp_path):
    with pytest.raises(VerilogError, match="no cell"):
        verilog.write(written(tmp_path, carry_library()), ["nokit__inv_1"], tmp_path)


def test_output_without_timing_fails(tmp_path):
    library = liberty.read(written(tmp_path, carry_library()))
    for pin in library.get_groups("cell")[0].get_groups("pin"):
        pin.groups = [group for group in pin.groups if group.group_name != "timing"]
    with pytest.raises(VerilogError, match="no timing"):
        verilog.write(written(tmp_path, str(library)), ["lull_sc__majinv_1"], tmp_path)


# COMMITTED VIEWS

def test_committed_specify_delays_are_the_typical_tables():
    typical = [corner for corner in operating.corners() if corner.process == "tt"][0]
    library = liberty.read(ROOT / "views" / "lib" / f"lull_sc__{typical.name}.lib")
    for path in sorted((ROOT / "views" / "verilog").glob("*.v")):
        text = path.read_text()
        cell = [group for group in library.get_groups("cell") if group.args[0] == path.stem][0]
        paths = re.findall(r"\((\w+) => (\w+)\) = \(([0-9.]+), ([0-9.]+)\);", text)
        assert paths, path
        for related, output, rise, fall in paths:
            pin = [group for group in cell.get_groups("pin") if group.args[0] == output][0]
            timing = [group for group in pin.get_groups("timing")
                      if str(group["related_pin"]).strip('"') == related][0]
            for edge, value in (("rise", rise), ("fall", fall)):
                table = timing.get_groups(f"cell_{edge}")[0].get_array("values")
                assert float(value) == pytest.approx(table[verilog.POINT], abs=1e-4)


def test_opensta_reports_power_from_the_written_tables(tmp_path):
    # 2 fJ an edge at the first grid point; OpenSTA must read the power
    # tables, not stop on their axes
    library = written(tmp_path, carry_library())
    netlist = tmp_path / "one.v"
    netlist.write_text("module one (input a, output y);\n"
                       "  lull_sc__majinv_1 u (.A(a), .B(a), .CIN(a), .COUT_N(y));\n"
                       "endmodule\n")
    script = tmp_path / "power.tcl"
    script.write_text(f"read_liberty {library}\nread_verilog {netlist}\nlink_design one\n"
                      "create_clock -name c -period 1000 [get_ports a]\n"
                      "set_input_transition 1 [get_ports a]\nreport_power -digits 6\n")
    run = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True,
                         timeout=120)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert "unsupported table axes" not in output
    total = [line for line in output.splitlines() if line.startswith("Total")]
    assert total, output
