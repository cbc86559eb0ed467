import argparse
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

REPOSITORY = Path(__file__).resolve().parents[1]
LIMITS = REPOSITORY / "signoff" / "lull_sc.limits.toml"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


class OperatingError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float  # V
    temp: float  # C


def _number(entry, key, where):
    value = entry.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise OperatingError(f"{where}: {key} is missing or not a number")
    return float(value)


def corners(path=LIMITS):
    """The signed-off corners of the library, in the order the limits file gives them."""
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except OSError as error:
        raise OperatingError(f"cannot read {path}: {error}") from None
    except tomllib.TOMLDecodeError as error:
        raise OperatingError(f"{path}: {error}") from None

    entries = data.get("corner")
    if not isinstance(entries, list) or not entries:
        raise OperatingError(f"{path}: no [[corner]]")
    found = []
    for index, entry in enumerate(entries):
        where = f"{path}: corner {index + 1}"
        name = entry.get("name")
        process = entry.get("process")
        if not isinstance(name, str) or not name:
            raise OperatingError(f"{where}: no name")
        if process not in PROCESSES:
            raise OperatingError(f"{where}: process {process!r} is not one of {', '.join(PROCESSES)}")
        vdd = _number(entry, "vdd", where)
        if vdd <= 0:
            raise OperatingError(f"{where}: vdd {vdd} is not positive")
        found.append(Corner(name, process, vdd, _number(entry, "temp", where)))
    names = [corner.name for corner in found]
    if len(set(names)) != len(names):
        raise OperatingError(f"{path}: corner names repeat")
    return found


def supply(path=LIMITS):
    """The one supply that every corner shares."""
    voltages = {corner.vdd for corner in corners(path)}
    if len(voltages) != 1:
        raise OperatingError(f"{path}: corners have different supplies {sorted(voltages)}")
    return voltages.pop()


def corner(name, path=LIMITS):
    for candidate in corners(path):
        if candidate.name == name:
            return candidate
    raise OperatingError(f"{path}: no corner named {name}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lullcarry.operating")
    parser.add_argument("what", choices=["names", "typical", "slow"])
    parser.add_argument("--limits", default=str(LIMITS))
    arguments = parser.parse_args(argv)
    try:
        found = corners(arguments.limits)
    except OperatingError as error:
        print(f"operating: FAIL: {error}", file=sys.stderr)
        return 1
    if arguments.what == "names":
        print(" ".join(corner.name for corner in found))
        return 0
    process = {"typical": "tt", "slow": "ss"}[arguments.what]
    chosen = [corner.name for corner in found if corner.process == process]
    if len(chosen) != 1:
        print(f"operating: FAIL: {len(chosen)} corners with {process} models", file=sys.stderr)
        return 1
    print(chosen[0])
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
