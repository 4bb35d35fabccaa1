"""Bracketing solve of -R(Im) = Rm on log Im (Illinois regula falsi).

R is steep only near the solution and flat outside it, where a secant cycles for ever (U1 of the
design review). So the solve starts from the two ends of the range, keeps every new point inside the
bracket, and fails when the two ends give the same sign or when the bracket is not within the
tolerance after a fixed count of points.
"""

import math


class SolveError(ValueError):
    pass


def illinois(g, low, high, tolerance=math.log(1.01), points=10, inside=0.05, high_first=False):
    """Root of g on [low, high], g of opposite signs at the ends.

    g is called once a point, in order, ends first (low, then high, or high first). A new point is the Illinois
    interpolation, moved to at least `inside` of the bracket's width from either end; the solve ends
    when the bracket is no wider than tolerance. Returns (root, history), root interpolated inside the
    last bracket, history the list of (x, g(x)) in the order evaluated.
    """
    if not (math.isfinite(low) and math.isfinite(high)) or not low < high:
        raise SolveError(f"the range [{low!r}, {high!r}] is not an increasing pair of numbers")
    if points < 3:
        raise SolveError(f"a count of {points} points cannot bracket a root")
    history = []

    def call(x):
        value = g(x)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SolveError(f"the figure at {x:.6g} is {value!r}, not a number")
        history.append((x, float(value)))
        return float(value)

    if high_first:
        fb = call(high)
        fa = call(low)
    else:
        fa, fb = call(low), call(high)
    a, b = low, high
    if fa == 0:
        return a, history
    if fb == 0:
        return b, history
    if (fa > 0) == (fb > 0):
        side = "above" if fa > 0 else "below"
        raise SolveError(f"the figure stays {side} zero over the whole range ({fa:.4g} at {a:.6g}, {fb:.4g} at {b:.6g})")
    kept = None  # the end that the last two points have kept
    while b - a > tolerance:
        if len(history) >= points:
            raise SolveError(f"the bracket [{a:.6g}, {b:.6g}] is {b - a:.4g} wide after {len(history)} points, "
                             f"not within {tolerance:.4g}")
        x = (a * fb - b * fa) / (fb - fa)
        margin = inside * (b - a)
        x = min(max(x, a + margin), b - margin)
        fx = call(x)
        if fx == 0:
            return x, history
        if (fx > 0) == (fa > 0):
            a, fa = x, fx
            if kept == "b":
                fb /= 2
            kept = "b"
        else:
            b, fb = x, fx
            if kept == "a":
                fa /= 2
            kept = "a"
    return (a * fb - b * fa) / (fb - fa), history


def bracket(history):
    """The two points of history nearest the root on either side: ((x, g) below zero's side of the low
    end, (x, g) of the other), ordered by x."""
    if len(history) < 2:
        raise SolveError("a bracket needs two points")
    ordered = sorted(history)
    for left, right in zip(ordered, ordered[1:]):
        if (left[1] > 0) != (right[1] > 0):
            return left, right
    raise SolveError("the points hold no change of sign")
