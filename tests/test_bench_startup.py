"""The startup bench's envelope growth against a second simulation: sigma = (-Re(Z) - Rm) / (2 Lm)
with -Re(Z) = margin x Rm from the margin bench's AC analysis, at ss, 125 C, 2.2 V, where the margin is
least. Both run through `signoff sim` on the schematic, at once."""

import re
import subprocess
from pathlib import Path

import pytest

from rocksalt.benches.startup import LM_H, RM_OHM, settle_time

ROOT = Path(__file__).resolve().parents[1]


def sim(bench):
    return subprocess.Popen(["signoff", "sim", "signoff/pierce.toml", bench, "--corner", "ss", "--at", "temp=125",
                             "--at", "vdd=2.2", "--schematic"], cwd=ROOT, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)


def figure(text, name):
    found = re.search(rf"\b{name}=([-0-9.e+]+)", text)
    assert found, f"no {name} in: {text[-1500:]}"
    return float(found.group(1))


def test_growth_against_the_margin_bench():
    runs = {name: sim(name) for name in ("margin", "startup")}
    out = {name: run.communicate(timeout=1800)[0] for name, run in runs.items()}
    margin = figure(out["margin"], "margin_ratio")
    sigma = figure(out["startup"], "growth_per_s")
    # by hand from the AC figure; the bench's crystal rings 1.3% below fs under trapezoidal
    # integration, which moves -Re(Z) by about 2.6%, so they agree within 10%
    assert sigma == pytest.approx((margin - 1) * RM_OHM / (2 * LM_H), rel=0.1)


def test_settle_time_is_the_last_time_outside_in_both_orders():
    import numpy as np
    time = np.arange(10.0)
    xi = np.array([0, 1, 2, 2.5, 2.74, 2.745, 2.739, 2.74, 2.741, 2.74])
    xo = np.full(10, 2.74)
    assert settle_time(time, xi, xo, 2.74, 2.74) == 4.0
    assert settle_time(time, xo, xi, 2.74, 2.74) == 4.0
    # just past the tolerance at the last sample: not settled
    xi[-1] = 2.7501 + 1e-6
    assert settle_time(time, xi, xo, 2.74, 2.74) is None
    xi[-1] = 2.7499
    assert settle_time(time, xi, xo, 2.74, 2.74) == 4.0
