from pathlib import Path

import pytest

from lullcarry import kit, spice

LIBRARY = Path(__file__).parent / "cases" / "vth_library" / "models.lib"


class ModelError(Exception):
    pass


# MODEL SECTIONS

def test_section_lines_with_absolute_paths():
    lines = kit.section_lines(LIBRARY, "slow", ModelError)
    part = (LIBRARY.parent / "parts" / "load.spice").resolve()
    assert lines == [".param corner_r=2k", f".include {part}"]
    assert kit.section_lines(LIBRARY, "FAST", ModelError)[0] == ".param corner_r=1k"


@pytest.mark.parametrize("change, section, message", [
    (None, "typical", "0 sections named typical"),
    ((".lib slow", ".lib fast"), "fast", "2 sections named fast"),
    ((".endl slow", ""), "slow", "section slow has no .endl"),
    (('.include "parts/load.spice"', ".include"), "slow", "unreadable line in section slow: .include"),
    ((".param corner_r=2k\n.include \"parts/load.spice\"\n", ""), "slow", "section slow is empty"),
])
def test_garbled_library_fails(tmp_path, change, section, message):
    text = LIBRARY.read_text()
    if change:
        assert change[0] in text
        text = text.replace(change[0], change[1])
    path = tmp_path / "models.lib"
    path.write_text(text)
    with pytest.raises(ModelError, match=message):
        kit.section_lines(path, section, ModelError)


def test_missing_library_fails(tmp_path):
    with pytest.raises(ModelError, match="cannot read the model library"):
        kit.section_lines(tmp_path / "absent.lib", "tt", ModelError)


def load_current(tmp_path, models):
    deck = tmp_path / "load.sp"
    deck.write_text("* load current\n" + "\n".join(models) + "\nv1 a 0 1\nx1 a 0 lulltest_load\n.end\n")
    with spice.Pipe(deck.name, tmp_path, "load.log") as pipe:
        output = pipe.run(["op", "print i(v1)"])
        spice.check_output(output, "load")
    return spice.read_values(output, ["i(v1)"])["i(v1)"]


@pytest.mark.parametrize("section, current", [("fast", -1e-3), ("slow", -0.5e-3)])
def test_section_lines_give_ngspice_the_models_of_its_lib_line(tmp_path, section, current):
    by_lib = load_current(tmp_path, [f".lib {LIBRARY.resolve()} {section}"])
    by_lines = load_current(tmp_path, kit.section_lines(LIBRARY, section, ModelError))
    assert by_lib == by_lines == pytest.approx(current)
