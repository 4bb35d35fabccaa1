import math

import numpy as np
import pytest

from rocksalt.sizing import closed_loop

PERIOD = closed_loop.PERIOD_S


def signal(envelope, cycles=400, points=64):
    time = np.arange(cycles * points) * PERIOD / points
    return time, 2.5 + envelope(time) * np.sin(2 * math.pi * time / PERIOD)


def test_rising_envelope_by_hand():
    tau = 2e-3
    time, xi = signal(lambda t: 0.2 * (1 - np.exp(-t / tau)))
    found, _ = closed_loop.figures(time, xi, np.full_like(time, 150e-9))
    assert found["settled_mv"] == pytest.approx(200, rel=0.01)
    assert found["t90_ms"] == pytest.approx(tau * math.log(10) * 1e3, abs=2 * PERIOD * 1e3)
    assert found["overshoot_pct"] == pytest.approx(0, abs=0.5)
    assert found["supply_na"] == pytest.approx(150)
    assert found["xi_mean_v"] == pytest.approx(2.5, abs=1e-3)


@pytest.mark.parametrize("first, second", [(0.25, 0.2), (0.2, 0.25)])
def test_overshoot_is_the_greatest_over_the_settled(first, second):
    # the envelope holds first until 4 ms, then second; either order
    time, xi = signal(lambda t: np.where(t < 4e-3, first, second))
    found, _ = closed_loop.figures(time, xi, np.full_like(time, 1e-7))
    assert found["overshoot_pct"] == pytest.approx(100 * (max(first, second) / second - 1), abs=0.5)


def test_too_few_points_or_cycles_fail():
    time, xi = signal(lambda t: 0.2 + 0 * t, cycles=10)
    with pytest.raises(closed_loop.ClosedLoopError, match="too few"):
        closed_loop.figures(time, xi, np.zeros_like(time))
    time, xi = signal(lambda t: 0.2 + 0 * t, points=4)
    with pytest.raises(closed_loop.ClosedLoopError, match="only"):
        closed_loop.figures(time, xi, np.zeros_like(time))


def test_growth_rate_and_settling_by_hand():
    """An envelope that grows at 40 per second from 1 mV and then settles on 200 mV with a time
    constant of 1 ms reads both within 2%, and XF's fundamental against XI's gives their ratio."""
    def envelope(t):
        rise = 1e-3 * np.exp(40 * t)
        return np.where(rise < 0.18, rise, 0.2 - 0.02 * np.exp(-(t - math.log(180) / 40) / 1e-3))
    time = np.arange(int(0.16 / PERIOD) * 16) * PERIOD / 16
    xi = 2.9 + envelope(time) * np.sin(2 * math.pi * time / PERIOD)
    xf = 2.9 + envelope(time) / 30 * np.sin(2 * math.pi * time / PERIOD - 1.5)
    found, _ = closed_loop.figures(time, xi, np.full_like(time, 1.5e-7), xf)
    assert found["growth_per_s"] == pytest.approx(40, rel=0.02)
    assert found["settling_ms"] == pytest.approx(1.0, rel=0.05)
    assert found["xi_over_xf"] == pytest.approx(30, rel=0.01)
    assert found["kick_mv"] == pytest.approx(1e3 * envelope(np.array([8 * PERIOD]))[0], rel=0.02)


def test_missing_or_garbled_raw_fails(tmp_path):
    with pytest.raises(closed_loop.ClosedLoopError, match="missing"):
        closed_loop.read_raw(tmp_path / "none.raw")
    (tmp_path / "bad.raw").write_bytes(b"Title: x\nNo. Variables: 2\n")
    with pytest.raises(closed_loop.ClosedLoopError, match="binary"):
        closed_loop.read_raw(tmp_path / "bad.raw")
    (tmp_path / "short.raw").write_bytes(b"No. Variables: 2\nNo. Points: 5\nVariables:\n\t0\ttime\ttime\n"
                                         b"\t1\tv(xi)\tvoltage\nBinary:\n" + np.zeros(3).tobytes())
    with pytest.raises(closed_loop.ClosedLoopError, match="holds 3 values"):
        closed_loop.read_raw(tmp_path / "short.raw")
    assert closed_loop.main([str(tmp_path / "none.raw")]) == 1
