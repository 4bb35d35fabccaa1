"""Whole-cycle figures, settling agreement, single-pole fits and the three-pole phase margin of the
Pierce benches, against hand calculations."""

import math

import numpy as np
import pytest

from rocksalt.benches import cycles

T = cycles.PERIOD_S
W = 2 * math.pi / T


def sampled(count=40, periods=6, jitter=False):
    time = np.linspace(0, periods * T, periods * count + 1)
    if jitter:
        time[1:-1] += (np.random.default_rng(1).random(len(time) - 2) - 0.5) * 0.3 * T / count
    return time


@pytest.mark.parametrize("count", [12, 40])
def test_fundamental_and_mean_of_a_sine(count):
    time = sampled(count=count)
    xi = 2.9 + 0.2 * np.sin(W * time + 0.3) + 0.01 * np.sin(3 * W * time)
    one = cycles.cycle(time, {"xi": xi}, 2 * T)
    assert one["amp:xi"] == pytest.approx(0.2, rel=1e-6)
    assert one["mean:xi"] == pytest.approx(2.9, abs=1e-5)


def test_fundamental_on_uneven_time_points_keeps_the_dc_out():
    """A 3 V level on time points that do not divide the cycle (an oscillation 2.2% below fs, as a
    crystal rings under trapezoidal integration at 12 points) leaks no DC into the fundamental."""
    period = T * 1.0221
    time = np.sort(np.concatenate([np.linspace(0, 8 * T, 97), [3.3 * T, 4.71 * T]]))
    xi = 2.74 + 1e-3 * np.sin(2 * math.pi * time / period)
    one = cycles.cycle(time, {"xi": xi}, 2 * period, period)
    assert one["amp:xi"] == pytest.approx(1e-3, rel=0.03)
    found, first = cycles.measured_period(time, xi, 0.1 * T, 7.9 * T)
    assert found == pytest.approx(period, rel=1e-3)


def test_measured_period_needs_three_crossings():
    time = np.linspace(0, 1.5 * T, 40)
    with pytest.raises(cycles.CycleError, match="fewer than 3"):
        cycles.measured_period(time, np.sin(W * time), 0, 1.5 * T)


def test_power_of_a_resistor_and_of_a_capacitor_by_hand():
    """i = Im sin; across R the power is Im^2 R / 2, across a capacitor it is zero."""
    time = sampled(count=16, jitter=True)
    current = 0.6e-6 * np.sin(W * time)
    resistor = 70e3 * current
    capacitor = -0.6e-6 / (W * 7.3e-12) * np.cos(W * time)
    zero = np.zeros_like(time)
    assert cycles.power(time, current, resistor, zero, 2 * T) == pytest.approx(0.5 * 0.6e-6 ** 2 * 70e3, rel=0.01)
    reactive = 0.5 * 0.6e-6 ** 2 / (W * 7.3e-12)
    assert abs(cycles.power(time, current, capacitor, zero, 2 * T)) < 0.01 * reactive
    # a negative resistance reads negative: the sense of the current is kept
    assert cycles.power(time, current, zero, resistor, 2 * T) < 0


def test_a_cycle_outside_the_run_fails():
    time = sampled(periods=2)
    with pytest.raises(cycles.CycleError, match="outside the run"):
        cycles.cycle(time, {"xi": np.zeros_like(time)}, 1.5 * T)
    with pytest.raises(cycles.CycleError, match="holds"):
        cycles.cycle(time, {"xi": np.zeros(3)}, 0)
    with pytest.raises(cycles.CycleError, match="fewer than 7"):
        cycles.cycle(sampled(count=6), {"xi": np.zeros(37)}, 0)


def test_dc_part_of_a_shifted_sine():
    time = sampled(count=12)
    assert cycles.dc_part(time, 1e-13 + 3e-12 * np.cos(W * time + 1), 2 * T) == pytest.approx(1e-13, rel=1e-6)
    with pytest.raises(cycles.CycleError, match="fewer than 8"):
        cycles.dc_part(time[:6], time[:6], 0)


def test_cycle_starts_are_whole_cycles():
    assert cycles.cycle_starts(0.5 * T, 3.2 * T) == pytest.approx([T, 2 * T])
    assert cycles.cycle_starts(T, 3 * T) == pytest.approx([T, 2 * T])


@pytest.mark.parametrize("first, second, agrees", [(100.0, 100.99, True), (100.0, 101.02, False),
                                                   (101.02, 100.0, False), (-70.0, -70.69, True),
                                                   (-70.0, -70.72, False)])
def test_agreement_within_one_percent_in_both_orders(first, second, agrees):
    assert cycles.agree(first, second) is agrees
    assert cycles.agree(second, first) is agrees


@pytest.mark.parametrize("first, second, agrees", [(5e3, 5.69e3, True), (5e3, 5.71e3, False), (5.71e3, 5e3, False)])
def test_agreement_near_zero_is_judged_against_the_floor(first, second, agrees):
    assert cycles.agree(first, second, 0.01, floor=70e3) is agrees
    assert not cycles.agree(5e3, 5.69e3, 0.01)


def test_agreement_of_a_garbled_figure_fails():
    with pytest.raises(cycles.CycleError):
        cycles.agree(float("nan"), 1.0)


def test_pole_fit_of_an_exponential():
    times = np.arange(200) * T
    values = 2.85 + 0.02 * np.exp(-times / 0.6e-3)
    assert cycles.fit_pole(times, values, final=2.85) == pytest.approx(0.6e-3, rel=1e-6)
    # with the last sample as the final value, 200 cycles (10 time constants) read within 1%
    assert cycles.fit_pole(times, values) == pytest.approx(0.6e-3, rel=0.01)
    # a record of two time constants ends far from the final value and reads short
    assert cycles.fit_pole(times[:40], values[:40]) < 0.7 * 0.6e-3


def test_pole_fit_refuses_what_holds_no_decaying_pole():
    times = np.arange(10) * T
    with pytest.raises(cycles.CycleError):
        cycles.fit_pole(times, np.exp(times / 1e-3), final=0.0)
    with pytest.raises(cycles.CycleError):
        cycles.fit_pole(times, np.ones(10))
    with pytest.raises(cycles.CycleError, match="four or more"):
        cycles.fit_pole(times[:3], np.ones(3))


def test_phase_margin_by_hand():
    # one pole: |L| = 1 at w = p sqrt(L0^2 - 1), margin 180 - atan(sqrt(99)) for L0 = 10
    assert cycles.phase_margin(10, [4.45]) == pytest.approx(180 - math.degrees(math.atan(math.sqrt(99))), abs=1e-6)
    # two equal poles: |L| = 1 at w = p sqrt(L0 - 1); L0 = 10 gives 180 - 2 atan(3) = 36.87 degrees
    assert cycles.phase_margin(10, [100.0, 100.0]) == pytest.approx(36.8699, abs=1e-3)
    # the envelope pole with far hold and filter poles keeps nearly 90 degrees past the envelope's phase
    assert cycles.phase_margin(8, [4.45, 1 / 0.25e-3, 1 / 0.6e-3]) > 90
    # a loop gain of one or less has no crossover
    assert cycles.phase_margin(0.8, [4.45]) == 180.0


@pytest.mark.parametrize("gain, poles", [(float("nan"), [1.0]), (-1.0, [1.0]), (10.0, []), (10.0, [0.0])])
def test_phase_margin_refuses_bad_input(gain, poles):
    with pytest.raises(cycles.CycleError):
        cycles.phase_margin(gain, poles)
