import sys

import pytest

from lullcarry import steptime

# Burns processor time in a grandchild and prints what it measured itself.
BURN = (f"{sys.executable} -c 'import time\n"
        "start = time.process_time()\n"
        "while time.process_time() - start < 0.4: pass\n"
        "print(time.process_time())'")


def test_processor_time_of_a_grandchild_matches_its_own_count(tmp_path, capfd):
    log = tmp_path / "times.txt"
    assert steptime.main(["burn", "--log", str(log), "--", BURN]) == 0
    output = capfd.readouterr().out.splitlines()
    own = float(output[0])
    status, wall, processor = steptime.run(BURN)
    assert status == 0
    assert processor == pytest.approx(own, rel=0.25)
    assert processor < 2 * own and wall >= 0.4
    assert log.read_text().startswith("burn ")


def test_a_failing_step_passes_its_status_on_and_says_so(tmp_path, capfd):
    log = tmp_path / "times.txt"
    assert steptime.main(["broken", "--log", str(log), "--", "exit 3"]) == 3
    assert "failed with exit status 3" in capfd.readouterr().out
    assert log.read_text().rstrip().endswith("failed")


def test_a_missing_command_fails(capfd):
    assert steptime.main(["missing", "--", "no-such-command-here"]) == 127


def test_no_command_is_an_error():
    with pytest.raises(SystemExit):
        steptime.main(["empty"])
