import math
from dataclasses import dataclass

import pytest

from lullcarry import floorsearch as fs
from lullcarry.floorsearch import SearchError

# Bracket bottom, bisection steps and sweep step of the register floor and of
# the minimum-supply bench.
REGISTER = (0.30, 7, 0.05)
CELL = (0.05, 10, 0.025)
TOP = 0.55


@dataclass
class Point:
    supply: float
    passed: bool


def edge_at(edge):
    calls = []

    def passes(supply):
        calls.append(supply)
        return supply >= edge
    return passes, calls


def bench(passes):
    runs = []

    def evaluate(supply):
        runs.append(supply)
        return Point(supply, passes(supply))
    return evaluate, runs


# BISECTION

@pytest.mark.parametrize("low, steps", [REGISTER[:2], CELL[:2]])
def test_bisection_brackets_a_known_edge(low, steps):
    passes, calls = edge_at(0.3217)
    below, floor = fs.bisect(passes, low, TOP, steps)
    assert below < 0.3217 <= floor
    assert floor - below == pytest.approx((TOP - low) / 2 ** steps)
    assert len(calls) == 2 + steps


def test_edge_on_a_midpoint_is_the_floor():
    passes, _ = edge_at(0.425)
    assert fs.bisect(passes, 0.30, TOP, 7)[1] == pytest.approx(0.425)


@pytest.mark.parametrize("edge, message", [
    (TOP - 1e-4, None),
    (TOP + 1e-4, "fails at the top of the bracket, 0.5500 V"),
    (0.30 + 1e-4, None),
    (0.30 - 1e-4, "passes at the bottom of the bracket, 0.3000 V"),
])
def test_bracket_ends(edge, message):
    passes, _ = edge_at(edge)
    if message is None:
        below, floor = fs.bisect(passes, 0.30, TOP, 7)
        assert below < edge <= floor
    else:
        with pytest.raises(SearchError, match=message):
            fs.bisect(passes, 0.30, TOP, 7)


def test_bisection_whose_top_fails_and_bottom_passes():
    # An inverted verdict is caught at the top, before any step is run.
    passes, calls = edge_at(0.40)
    with pytest.raises(SearchError, match="fails at the top"):
        fs.bisect(lambda supply: not passes(supply), 0.30, TOP, 7)
    assert calls == [TOP]


@pytest.mark.parametrize("low, high", [(0.30, 0.30), (0.40, 0.30), (0.0, 0.55), (-0.05, 0.55)])
def test_empty_bracket_fails(low, high):
    passes, calls = edge_at(0.40)
    with pytest.raises(SearchError, match="is empty"):
        fs.bisect(passes, low, high, 7)
    assert not calls


@pytest.mark.parametrize("steps, fails", [(1, False), (0, True), (-1, True), (2.0, True), (True, True)])
def test_step_count(steps, fails):
    passes, _ = edge_at(0.40)
    if fails:
        with pytest.raises(SearchError, match="steps"):
            fs.bisect(passes, 0.30, TOP, steps)
    else:
        assert fs.bisect(passes, 0.30, TOP, steps) == pytest.approx((0.30, 0.425))


@pytest.mark.parametrize("verdict", [None, "pass", 1, 0.0])
def test_garbled_verdict_fails(verdict):
    with pytest.raises(SearchError, match="neither pass nor fail"):
        fs.bisect(lambda supply: verdict, 0.30, TOP, 7)


# SWEEP GRID

def test_grid_ends_at_the_top():
    assert fs.sweep_grid(0.30, 0.55, 0.05) == pytest.approx([0.30, 0.35, 0.40, 0.45, 0.50, 0.55])
    assert fs.sweep_grid(0.30, 0.57, 0.05)[-2:] == pytest.approx([0.55, 0.57])
    grid = fs.sweep_grid(0.05, 0.55, 0.025)
    assert len(grid) == 21 and grid[0] == 0.05 and grid[-1] == 0.55


@pytest.mark.parametrize("low, high, count", [(0.30, 0.40, 3), (0.30, 0.36, 3), (0.30, 0.35, None),
                                              (0.30, 0.34, None)])
def test_grid_of_three_points_and_fewer(low, high, count):
    if count:
        assert len(fs.sweep_grid(low, high, 0.05)) == count
    else:
        with pytest.raises(SearchError, match="only 2 points"):
            fs.sweep_grid(low, high, 0.05)


@pytest.mark.parametrize("low, high, step", [
    (0.30, 0.55, 0.0), (0.30, 0.55, -0.05), (0.30, 0.55, math.nan), (0.55, 0.55, 0.05), (0.55, 0.30, 0.05)])
def test_empty_grid_fails(low, high, step):
    with pytest.raises(SearchError, match="is empty"):
        fs.sweep_grid(low, high, step)


# SWEEP EDGE

def sweep(edge, grid=None):
    return {supply: supply >= edge for supply in grid or fs.sweep_grid(0.05, 0.55, 0.025)}


def test_edge_of_a_monotonic_sweep():
    assert fs.sweep_edge(sweep(0.31)) == (0.3, 0.325)
    assert fs.sweep_edge(sweep(0.4621, fs.sweep_grid(0.30, 0.55, 0.05))) == (0.45, 0.50)


def test_failure_above_the_lowest_pass_fails():
    results = sweep(0.31)
    results[0.45] = False
    with pytest.raises(SearchError, match="not monotonic: it passes at 0.325 V and fails above, at 0.450 V"):
        fs.sweep_edge(results)


def test_pass_below_the_highest_failure_fails():
    results = sweep(0.31)
    results[0.15] = True
    with pytest.raises(SearchError, match="not monotonic: it passes at 0.150 V and fails above, at "
                                          "0.175, 0.200, 0.225, 0.250, 0.275, 0.300 V"):
        fs.sweep_edge(results)


def test_sweep_that_passes_everywhere_or_nowhere_fails():
    with pytest.raises(SearchError, match="passes at its lowest point, 0.050 V"):
        fs.sweep_edge(sweep(0.0))
    with pytest.raises(SearchError, match="every point of the sweep fails"):
        fs.sweep_edge(sweep(1.0))
    with pytest.raises(SearchError, match="every point of the sweep fails"):
        fs.sweep_edge({})


@pytest.mark.parametrize("results, message", [
    ({0.30: False, 0.35: "pass", 0.40: True}, "neither pass nor fail"),
    ({0.30: False, 0.35: None, 0.40: True}, "neither pass nor fail"),
    ({0.30: False, math.nan: True, 0.40: True}, "not a number"),
    ({0.30: False, "0.35": True, 0.40: True}, "not a number"),
    ({0.30: False, True: True, 0.40: True}, "not a number"),
])
def test_garbled_results_fail(results, message):
    with pytest.raises(SearchError, match=message):
        fs.sweep_edge(results)


# CROSS-CHECK

@pytest.mark.parametrize("below, floor, holds", [
    (0.3003, 0.3008, True),
    (0.2998, 0.3003, True),  # the sweep's last failure just below the floor
    (0.2995, 0.3000, False),  # ... and at it
    (0.3245, 0.3250, True),  # the sweep's first pass just above the last failure
    (0.3250, 0.3255, False),  # ... and at it
    (0.3240, 0.3252, True),  # the first pass between the two ends of the bisection
])
def test_cross_check_bracket(below, floor, holds):
    if holds:
        fs.check_bracketed(below, floor, 0.3, 0.325)
    else:
        with pytest.raises(SearchError, match="does not bracket"):
            fs.check_bracketed(below, floor, 0.3, 0.325)


def test_sweep_pass_between_the_last_two_bisection_points_holds():
    # The edge lies between 0.4498 and 0.4502 V, and the sweep passes at 0.45 V.
    fs.check_bracketed(0.4498, 0.4502, 0.40, 0.45)


# SEARCH

@pytest.mark.parametrize("setting, edge, found, count", [
    (REGISTER, 0.4668, (0.45, 0.50), 2 + 7 + 6 - 2),
    (CELL, 0.3217, (0.3, 0.325), 2 + 10 + 21 - 4),
])
def test_search_runs_each_supply_once(setting, edge, found, count):
    low, steps, step = setting
    evaluate, runs = bench(lambda supply: supply >= edge)
    result = fs.search(evaluate, low, TOP, steps, step)
    assert result.below.supply < edge <= result.floor.supply
    assert result.floor.supply - result.below.supply == pytest.approx((TOP - low) / 2 ** steps)
    assert (result.sweep_fail, result.sweep_pass) == found
    assert result.top.supply == TOP and result.top.passed
    # The bracket ends are shared with the sweep, and with the cell bench's
    # steps the points at 0.3 and 0.425 V are too.
    assert len(runs) == len({round(supply, 9) for supply in runs}) == count
    assert len(result.points) == count


def test_failure_that_the_bisection_never_visits_fails():
    evaluate, _ = bench(lambda supply: supply >= 0.3217 and abs(supply - 0.45) > 1e-6)
    with pytest.raises(SearchError, match="not monotonic"):
        fs.search(evaluate, 0.05, TOP, 10, 0.025)


def test_pass_that_the_sweep_never_visits_fails():
    # The bisection's first midpoint, 0.425 V, passes alone below the edge, so
    # the bisection ends at 0.425 - 0.25 / 2**7 = 0.42305 V and 0.425 V.
    evaluate, _ = bench(lambda supply: supply >= 0.4668 or abs(supply - 0.425) < 1e-9)
    with pytest.raises(SearchError, match="edge 0.4500..0.5000 V does not bracket the bisection's "
                                          "0.4230..0.4250 V"):
        fs.search(evaluate, 0.30, TOP, 7, 0.05)


def test_bad_grid_fails_before_any_run():
    evaluate, runs = bench(lambda supply: supply >= 0.40)
    with pytest.raises(SearchError, match="is empty"):
        fs.search(evaluate, 0.30, TOP, 7, 0.0)
    assert not runs
