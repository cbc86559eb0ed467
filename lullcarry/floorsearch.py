import math
from dataclasses import dataclass


class SearchError(Exception):
    pass


@dataclass
class Search:
    top: object  # point at the top of the bracket
    below: object  # point at the highest failing supply of the bisection
    floor: object  # point at the lowest passing supply of the bisection
    sweep: dict  # supply -> passed
    sweep_fail: float
    sweep_pass: float
    points: dict  # supply rounded to 1 nV -> point, for every supply run


def _verdict(passed, supply):
    if not isinstance(passed, bool):
        raise SearchError(f"verdict {passed!r} at {supply} V is neither pass nor fail")
    return passed


def _supply(value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SearchError(f"supply {value!r} is not a number")
    return value


# BISECTION AND SWEEP

def bisect(passes, low, high, steps):
    """Final failing and passing supplies of a bisection with a fixed count of steps."""
    if not 0 < low < high:
        raise SearchError(f"bisection bracket {low:.4f}..{high:.4f} V is empty")
    if isinstance(steps, bool) or not isinstance(steps, int) or steps < 1:
        raise SearchError(f"a bisection of {steps!r} steps")
    if not _verdict(passes(high), high):
        raise SearchError(f"fails at the top of the bracket, {high:.4f} V, "
                          "so the floor lies above the bracket")
    if _verdict(passes(low), low):
        raise SearchError(f"passes at the bottom of the bracket, {low:.4f} V, "
                          "so the floor lies below the bracket")
    for _ in range(steps):
        middle = (low + high) / 2
        if _verdict(passes(middle), middle):
            high = middle
        else:
            low = middle
    return low, high


def sweep_grid(low, high, step):
    """Supplies from low to high in whole steps, with high always the last."""
    if not (step > 0 and low < high):
        raise SearchError(f"sweep {low:.4f}..{high:.4f} V in steps of {step} V is empty")
    count = int(math.floor((high - low) / step + 1e-9))
    grid = [round(low + index * step, 9) for index in range(count + 1)]
    if high - grid[-1] > 1e-9:
        grid.append(high)
    if len(grid) < 3:
        raise SearchError(f"sweep {low:.4f}..{high:.4f} V has only {len(grid)} points")
    return grid


def sweep_edge(results):
    """Highest failing and lowest passing supply of a sweep.

    Every point above the lowest pass must pass too.
    """
    ordered = sorted((_supply(supply), _verdict(passed, supply)) for supply, passed in results.items())
    passing = [supply for supply, passed in ordered if passed]
    if not passing:
        raise SearchError("every point of the sweep fails")
    lowest = passing[0]
    above = [supply for supply, passed in ordered if supply > lowest and not passed]
    if above:
        raise SearchError(
            f"the sweep is not monotonic: it passes at {lowest:.3f} V and fails above, at "
            + ", ".join(f"{supply:.3f}" for supply in above) + " V")
    failing = [supply for supply, passed in ordered if supply < lowest]
    if not failing:
        raise SearchError(f"the sweep passes at its lowest point, {lowest:.3f} V")
    return failing[-1], lowest


def check_bracketed(below, floor, sweep_fail, sweep_pass):
    # A sweep point can fall between the last two supplies of the bisection,
    # so the sweep's first pass is held above the bisection's last failure,
    # not above its floor.
    if not (sweep_fail < floor and below < sweep_pass):
        raise SearchError(
            f"the sweep's edge {sweep_fail:.4f}..{sweep_pass:.4f} V does not bracket the "
            f"bisection's {below:.4f}..{floor:.4f} V")


# SEARCH

def search(evaluate, low, high, steps, step):
    """Bisection and sweep from a failing low to a passing high supply.

    evaluate(supply) returns a point with a `passed` verdict. A supply already
    run is not run again, because the bench gives the same answer.
    """
    grid = sweep_grid(low, high, step)
    points = {}

    def run(supply):
        key = round(supply, 9)
        if key not in points:
            points[key] = evaluate(supply)
        return points[key]

    below, floor = bisect(lambda supply: run(supply).passed, low, high, steps)
    sweep = {supply: run(supply).passed for supply in grid}
    sweep_fail, sweep_pass = sweep_edge(sweep)
    check_bracketed(below, floor, sweep_fail, sweep_pass)
    return Search(run(high), run(below), run(floor), sweep, sweep_fail, sweep_pass, points)
