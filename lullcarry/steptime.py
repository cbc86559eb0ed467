import argparse
import resource
import subprocess
import sys
import time
from pathlib import Path

COMMAND = "python3 -m lullcarry.steptime"


def processor_seconds():
    """User and system time of every child process reaped so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(command):
    """Runs a shell command; returns its exit status, wall seconds and processor seconds."""
    before = processor_seconds()
    start = time.monotonic()
    status = subprocess.run(["bash", "-c", command]).returncode
    wall = time.monotonic() - start
    return status, wall, processor_seconds() - before


def line(name, wall, processor):
    return f"{name:<32} {wall:6.0f} s  {processor / 60:6.1f} core-minutes"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog=COMMAND,
        description="Runs one step of the build in bash and prints its wall time and the processor time "
                    "(user and system) of every process that it started and waited for.")
    parser.add_argument("name", help="the step's name in the report")
    parser.add_argument("--log", help="file to which the step's line is appended")
    parser.add_argument("command", nargs="+", help="the step, after --, as one shell command")
    arguments = parser.parse_args(argv)

    status, wall, processor = run(" ".join(arguments.command))
    print(f"{arguments.name} took {wall:.0f} s and {processor / 60:.1f} core-minutes"
          + ("" if status == 0 else f", and failed with exit status {status}"), flush=True)
    if arguments.log:
        log = Path(arguments.log)
        log.parent.mkdir(parents=True, exist_ok=True)
        with log.open("a") as out:
            out.write(line(arguments.name, wall, processor) + ("" if status == 0 else "  failed") + "\n")
    return status


if __name__ == "__main__":
    sys.exit(main())
