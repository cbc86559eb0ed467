import shutil

import pytest

from lullcarry import operating
from lullcarry.operating import OperatingError

CASES = operating.REPOSITORY / "tests" / "cases" / "operating"


def test_locked_corners():
    names = [corner.name for corner in operating.corners()]
    assert names == ["tt_025C_0v55", "ss_000C_0v55"]
    assert operating.supply() == pytest.approx(0.55)
    assert operating.corner("ss_000C_0v55").temp == 0
    assert operating.corner("ss_000C_0v55").process == "ss"


def test_changed_copy_moves_the_supply(tmp_path):
    copy = tmp_path / "lull_sc.limits.toml"
    shutil.copy(operating.LIMITS, copy)
    copy.write_text(copy.read_text().replace("vdd = 0.55", "vdd = 0.6"))
    assert operating.supply(copy) == pytest.approx(0.6)


def test_unknown_corner_fails():
    with pytest.raises(OperatingError):
        operating.corner("ff_100C_0v55")


@pytest.mark.parametrize("case", ["mixed_supply", "bad_process", "garbled", "no_vdd"])
def test_bad_limits_fail(case):
    with pytest.raises(OperatingError):
        operating.supply(CASES / f"{case}.toml")


def test_missing_limits_fail(tmp_path):
    with pytest.raises(OperatingError):
        operating.corners(tmp_path / "absent.toml")


def test_command_prints_names_and_typical(capsys):
    assert operating.main(["names"]) == 0
    assert capsys.readouterr().out.split() == ["tt_025C_0v55", "ss_000C_0v55"]
    assert operating.main(["typical"]) == 0
    assert capsys.readouterr().out.strip() == "tt_025C_0v55"
    assert operating.main(["slow"]) == 0
    assert capsys.readouterr().out.strip() == "ss_000C_0v55"


def test_command_without_one_typical_corner_fails(tmp_path):
    copy = tmp_path / "limits.toml"
    copy.write_text(operating.LIMITS.read_text().replace('process = "tt"', 'process = "ff"'))
    assert operating.main(["typical", "--limits", str(copy)]) == 1
    assert operating.main(["names", "--limits", str(tmp_path / "absent.toml")]) == 1


def test_command_without_one_slow_corner_fails(tmp_path):
    copy = tmp_path / "limits.toml"
    copy.write_text(operating.LIMITS.read_text().replace('process = "ss"', 'process = "tt"'))
    assert operating.main(["slow", "--limits", str(copy)]) == 1
