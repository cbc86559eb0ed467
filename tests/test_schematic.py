import pytest

from lullcarry import schematic
from lullcarry.schematic import SchematicError


def test_carry_cell_netlist(tmp_path):
    text = schematic.cdl("cells/lull_sc__majinv_1/lull_sc__majinv_1.sch", tmp_path)
    lines = text.splitlines()
    assert lines[0].startswith("* written by python3 -m lullcarry.schematic")
    assert not any("sch_path" in line for line in lines)
    assert lines[1] == ".subckt lull_sc__majinv_1 A B CIN VGND VNB VPB VPWR COUT_N"
    devices = [line.split() for line in lines if line.startswith("XM")]
    assert len(devices) == 10
    assert sum(1 for d in devices if d[5] == "sky130_fd_pr__nfet_01v8_lvt" and "W=0.63" in d) == 5
    assert sum(1 for d in devices if d[5] == "sky130_fd_pr__pfet_01v8" and "W=0.42" in d) == 5


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(SchematicError, match="no schematic"):
        schematic.cdl(tmp_path / "lull_sc__absent_1.sch", tmp_path)


def test_schematic_without_subcircuit_fails(tmp_path):
    # a schematic with no pins nets to a plain deck, not a .subckt of its name
    sch = tmp_path / "lulltest_empty.sch"
    sch.write_text("v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n")
    with pytest.raises(SchematicError):
        schematic.cdl(sch, tmp_path)


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SchematicError, match="no xschemrc"):
        schematic.cdl("cells/lull_sc__majinv_1/lull_sc__majinv_1.sch", tmp_path)
