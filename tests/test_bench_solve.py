"""The bracketing solve of the amplitude bench on step-shaped figures (U1 of the design review)."""

import math

import pytest

from rocksalt.benches.solve import SolveError, bracket, illinois

LOW, HIGH = math.log(0.30), math.log(1.30)


def step_shaped(root, width, high=1.8, low=-1.0):
    """ln(-R/Rm) against ln Im: flat at both levels, a straight fall of +-width around root."""
    def g(x):
        if x < root - width:
            return high
        if x > root + width:
            return low
        return high + (low - high) * (x - root + width) / (2 * width)
    return g


def crossing(g, a, b):
    for _ in range(200):
        m = (a + b) / 2
        a, b = (m, b) if (g(m) > 0) == (g(a) > 0) else (a, m)
    return (a + b) / 2


@pytest.mark.parametrize("width", [0.1, 0.02, 0.005])
@pytest.mark.parametrize("sense", [1, -1])
def test_step_shaped_from_both_ends(width, sense):
    g0 = step_shaped(math.log(0.65), width)
    g = (lambda x: sense * g0(x))
    root, history = illinois(g, LOW, HIGH, points=14)
    assert [x for x, _ in history[:2]] == [LOW, HIGH]
    assert abs(root - crossing(g, LOW, HIGH)) <= math.log(1.01)
    lows, highs = sorted(history)[0][0], sorted(history)[-1][0]
    assert all(LOW <= x <= HIGH for x, _ in history) and (lows, highs) == (LOW, HIGH)


def test_high_end_first():
    g = step_shaped(math.log(0.65), 0.02)
    root, history = illinois(g, LOW, HIGH, points=14, high_first=True)
    assert [x for x, _ in history[:2]] == [HIGH, LOW]
    assert abs(root - crossing(g, LOW, HIGH)) <= math.log(1.01)


def test_every_new_point_inside_the_bracket():
    g = step_shaped(math.log(0.65), 0.02)
    _, history = illinois(g, LOW, HIGH, points=14)
    a, b = LOW, HIGH
    for x, value in history[2:]:
        assert a < x < b
        a, b = (x, b) if (value > 0) == (g(LOW) > 0) else (a, x)


def test_crossing_just_inside_the_range():
    g = step_shaped(HIGH - 0.011, 0.01)
    root, _ = illinois(g, LOW, HIGH, points=14)
    assert root < HIGH


def test_crossing_just_outside_the_range_fails():
    above = step_shaped(HIGH + 0.011, 0.01)
    with pytest.raises(SolveError, match="stays above zero over the whole range"):
        illinois(above, LOW, HIGH)
    below = step_shaped(LOW - 0.011, 0.01)
    with pytest.raises(SolveError, match="stays below zero over the whole range"):
        illinois(below, LOW, HIGH)


def test_a_count_of_points_too_small_fails():
    g = step_shaped(math.log(0.65), 0.005)
    with pytest.raises(SolveError, match="not within"):
        illinois(g, LOW, HIGH, points=4)


def test_a_secant_would_not_converge_but_the_bracket_does():
    """The review's case: a secant from the ends cycles; the bracket ends within 1% in ten points."""
    g = step_shaped(math.log(0.52), 0.1)
    root, history = illinois(g, math.log(0.24), math.log(1.05), points=10)
    assert len(history) <= 10 and abs(root - crossing(g, math.log(0.24), math.log(1.05))) < math.log(1.01)


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), None, "1.0"])
def test_a_garbled_figure_fails(bad):
    with pytest.raises(SolveError, match="not a number"):
        illinois(lambda x: bad, LOW, HIGH)


@pytest.mark.parametrize("low, high", [(1.0, 1.0), (1.0, 0.0), (float("nan"), 1.0)])
def test_a_bad_range_fails(low, high):
    with pytest.raises(SolveError, match="range"):
        illinois(lambda x: x, low, high)


def test_bracket_picks_the_pair_around_the_sign_change_in_both_orders():
    points = [(0.0, 2.0), (0.5, 1.0), (0.6, -0.5), (1.0, -1.0)]
    assert bracket(points) == ((0.5, 1.0), (0.6, -0.5))
    assert bracket(list(reversed(points))) == ((0.5, 1.0), (0.6, -0.5))
    with pytest.raises(SolveError):
        bracket([(0.0, 1.0), (1.0, 2.0)])
