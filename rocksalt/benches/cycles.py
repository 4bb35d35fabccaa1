"""Whole-cycle figures of a driven or free-running oscillation, settling windows, single-pole fits
and the three-pole phase margin of the amplitude loop."""

import math

import numpy as np

from ..sizing.pierce import FS_HZ

PERIOD_S = 1 / FS_HZ


class CycleError(ValueError):
    pass


def _native(time, start, period):
    """The run's own time points inside one whole cycle, with the cycle's two ends added. Integrating
    on them, and not on a finer grid of interpolated values, keeps the fundamental of a sine sampled
    at 12 points a cycle exact, where linear interpolation would lower it by 2.3%."""
    if start < time[0] - 1e-15 or start + period > time[-1] + 1e-15:
        raise CycleError(f"the cycle at {start * 1e3:.4f} ms lies outside the run ({time[0] * 1e3:.4f} ms "
                         f"to {time[-1] * 1e3:.4f} ms)")
    inside = np.nonzero((time > start) & (time < start + period))[0]
    if len(inside) < 7:
        raise CycleError(f"the cycle at {start * 1e3:.4f} ms holds {len(inside)} time points, fewer than 7")
    return np.concatenate([[start], time[inside], [start + period]]), inside


def _values(time, values, grid, inside):
    ends = np.interp([grid[0], grid[-1]], time, values)
    return np.concatenate([[ends[0]], values[inside], [ends[1]]])


def cycle(time, vectors, start, period=PERIOD_S):
    """Means over one whole cycle from start and the fundamental amplitude (peak) of every vector.
    vectors: {name: values on time}."""
    grid, inside = _native(time, start, period)
    phase = 2 * math.pi * (grid - start) / period
    out = {}
    for name, values in vectors.items():
        if len(values) != len(time):
            raise CycleError(f"vector {name} holds {len(values)} values against {len(time)} times")
        sampled = _values(time, values, grid, inside)
        mean = np.trapezoid(sampled, grid) / period
        out[f"mean:{name}"] = mean
        # the mean comes off first: on time points that do not divide the cycle evenly, a DC level of
        # 3 V would leak millivolts into the fundamental
        cos = np.trapezoid((sampled - mean) * np.cos(phase), grid) * 2 / period
        sin = np.trapezoid((sampled - mean) * np.sin(phase), grid) * 2 / period
        out[f"amp:{name}"] = math.hypot(cos, sin)
    return out


def power(time, current, v_plus, v_minus, start, period=PERIOD_S):
    """Mean power that a current entering at v_plus and leaving at v_minus delivers over one cycle."""
    grid, inside = _native(time, start, period)
    current = _values(time, current, grid, inside)
    voltage = _values(time, v_plus, grid, inside) - _values(time, v_minus, grid, inside)
    current = current - np.trapezoid(current, grid) / period
    voltage = voltage - np.trapezoid(voltage, grid) / period
    return np.trapezoid(current * voltage, grid) / period


def dc_part(time, values, start, period=PERIOD_S):
    """c of the least-squares fit c + a cos + b sin over the samples of one whole cycle from start."""
    inside = (time >= start) & (time <= start + period)
    if inside.sum() < 8:
        raise CycleError(f"the cycle at {start * 1e3:.4f} ms holds {inside.sum()} samples, fewer than 8")
    omega = 2 * math.pi / period * time[inside]
    basis = np.vstack([np.ones_like(omega), np.cos(omega), np.sin(omega)]).T
    return float(np.linalg.lstsq(basis, values[inside], rcond=None)[0][0])


def measured_period(time, values, first, last):
    """The oscillation's own period over [first, last] from its upward crossings of its mean, by linear
    interpolation. A crystal under trapezoidal integration rings below fs (2.2% at 12 points a cycle),
    so its whole cycles are taken on this period and not on 1/fs. Needs three or more crossings."""
    inside = (time >= first) & (time <= last)
    t, v = time[inside], values[inside]
    if len(t) < 8:
        raise CycleError(f"{len(t)} time points between {first * 1e3:.4f} ms and {last * 1e3:.4f} ms, fewer than 8")
    v = v - np.mean(v)
    rising = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    if len(rising) < 3:
        raise CycleError(f"{len(rising)} upward crossings between {first * 1e3:.4f} ms and {last * 1e3:.4f} ms, "
                         "fewer than 3")
    crossings = t[rising] - v[rising] * (t[rising + 1] - t[rising]) / (v[rising + 1] - v[rising])
    return float((crossings[-1] - crossings[0]) / (len(crossings) - 1)), float(crossings[0])


def cycle_starts(first, last, period=PERIOD_S):
    """Starts of the whole cycles, on multiples of the period, inside [first, last]."""
    k0 = math.ceil(first / period - 1e-9)
    k1 = math.floor(last / period + 1e-9) - 1
    return [k * period for k in range(k0, k1 + 1)]


def agree(first, second, tolerance=0.01, floor=0.0):
    """True when two window figures differ by at most tolerance of the larger magnitude, or of floor
    where both are smaller than it (R near zero is judged against Rm, the scale of the solve)."""
    if not (math.isfinite(first) and math.isfinite(second)):
        raise CycleError(f"window figures {first!r} and {second!r} are not numbers")
    scale = max(abs(first), abs(second), floor)
    return scale == 0 or abs(first - second) <= tolerance * scale


def fit_pole(times, values, final=None, share=0.05):
    """Time constant of a single exponential approach: a straight line through ln|y - y_final| over
    the samples whose distance from the final value is above `share` of the first one. final is the
    last value when not given. Raises when fewer than three samples are usable or the line rises."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(times) != len(values) or len(times) < 4:
        raise CycleError(f"a pole fit needs four or more samples, not {len(times)}")
    final = values[-1] if final is None else final
    distance = np.abs(values - final)
    if distance[0] == 0:
        raise CycleError("the response starts at its final value, so it holds no pole")
    usable = np.nonzero(distance > share * distance[0])[0]
    # keep the leading run of usable samples, before noise near the final value
    run = usable[:np.argmax(np.diff(np.append(usable, usable[-1] + 2)) > 1) + 1]
    if len(run) < 3:
        raise CycleError(f"only {len(run)} samples lie above {share:.0%} of the first distance")
    slope = np.polyfit(times[run], np.log(distance[run]), 1)[0]
    if slope >= 0:
        raise CycleError("the response moves away from its final value, so it holds no decaying pole")
    return -1 / slope


def phase_margin(loop_gain, poles):
    """Phase margin in degrees of L0 / prod(1 + s/p) for poles p in rad/s, at the frequency where the
    loop gain's magnitude is one. A loop gain of one or less has no crossover and its margin is 180."""
    if not math.isfinite(loop_gain) or loop_gain <= 0:
        raise CycleError(f"loop gain {loop_gain!r} is not a positive number")
    if not poles or any(not math.isfinite(p) or p <= 0 for p in poles):
        raise CycleError(f"poles {poles!r} must be positive numbers")
    if loop_gain <= 1:
        return 180.0

    def magnitude(omega):
        return loop_gain / math.prod(math.hypot(1, omega / p) for p in poles)

    low, high = 0.0, max(poles) * loop_gain * 10
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    omega = (low + high) / 2
    return 180 - math.degrees(sum(math.atan(omega / p) for p in poles))
