"""The amplitude bench's driven run on a linear stand-in of the block (tests/cases/benches), against a
hand calculation of R and of the amplitude, and the drive check of U5 with a change at a current
peak and at a current zero. Each case runs in its own process, since ngspice's shared library holds
one instance a process."""

import json
import math
import subprocess
import sys
from pathlib import Path

import pytest

from rocksalt.sizing.pierce import negative_resistance

CASE = Path(__file__).parent / "cases" / "benches" / "linear_pierce.spice"
OMEGA = 2 * math.pi * 32768

RUNNER = r"""
import json, math, os, sys
from pathlib import Path
from rocksalt.benches import amplitude, deck
from rocksalt.benches.ngshared import Ngspice

folder = Path(sys.argv[1]); at_zero = sys.argv[2] == "zero"
os.chdir(folder)
(folder / "header.spice").write_text("* no models\n")
ng = Ngspice(folder / "ngspice.log")
ng.command("set num_threads=1")
body = [line for line in amplitude.body(3.3) if not line.startswith(".nodeset")]
ng.load(deck.circuit("linear", folder / "header.spice", sys.argv[3], body))


class AtZero(amplitude.DrivenRun):
    # the change is centred on a current zero, the error U5 guards against
    def change(self, amplitude_ua):
        after = super().change(amplitude_ua)
        peak, old, new = self.changes[-1]
        self.changes[-1] = (peak - amplitude.T / 4, old, new)
        return after - amplitude.T / 4


run = AtZero(ng) if at_zero else amplitude.DrivenRun(ng)
bench = amplitude.AmplitudeBench(run, log=lambda text: None)
first = bench.settle(0.5)
second = bench.settle(0.515)
run.close()
print(json.dumps({"r": first.windows[-1]["r"], "amplitude": first.windows[-1]["amplitude"],
                  "settled": first.settled and second.settled, "kicks": [k["kick_v"] for k in bench.kicks]}))
"""


def driven(tmp_path, where):
    done = subprocess.run([sys.executable, "-c", RUNNER, str(tmp_path), where, str(CASE)],
                          capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stderr[-2000:]
    return json.loads(done.stdout.strip().splitlines()[-1])


def hand_impedance():
    """Z between XI and XO of the stand-in with C0 beside it, by nodal analysis at fs."""
    gm, c1, c2, c0, rb, rl = 5e-6, 12e-12, 12e-12, 1.3e-12, 1e9, 100e6
    s = 1j * OMEGA
    # unknowns v(xi), v(xo); a current of 1 A enters XI and leaves XO
    a = [[s * c1 + 1 / rb + s * c0, -1 / rb - s * c0],
         [gm - 1 / rb - s * c0, s * c2 + 1 / rb + 1 / rl + s * c0]]
    det = a[0][0] * a[1][1] - a[0][1] * a[1][0]
    vxi = (1 * a[1][1] - (-1) * a[0][1]) / det
    vxo = (a[0][0] * (-1) - a[1][0] * 1) / det
    return vxi - vxo, vxi


def test_resistance_and_amplitude_by_hand(tmp_path):
    found = driven(tmp_path, "peak")
    z, zxi = hand_impedance()
    assert found["settled"]
    # the transconductor alone gives -gm / (w^2 C1 C2) with C0's correction; Rb and Rl add a little
    assert -z.real == pytest.approx(negative_resistance(5e-6, 12e-12, 12e-12, 1.3e-12), rel=0.05)
    # trapezoidal integration at 12 points a cycle and the whole-cycle reading agree with the hand
    # value within 5%, far inside the factor of 2 or a swapped sign that this test is for
    assert found["r"] == pytest.approx(z.real, rel=0.05)
    assert found["amplitude"] == pytest.approx(0.5e-6 * abs(zxi), rel=0.05)


def test_a_change_at_a_current_peak_leaves_no_kick_and_one_at_a_zero_does(tmp_path):
    peak = driven(tmp_path / "peak", "peak") if (tmp_path / "peak").mkdir() is None else None
    zero = driven(tmp_path / "zero", "zero") if (tmp_path / "zero").mkdir() is None else None
    # by hand: 0.015 uA switched as a step at a current zero leaves a charge of dIm / w; spread as a
    # raised cosine over the cycle centred on that zero it leaves a third of it (the integral of the
    # ramp's difference from the step against the sine is -2/3 of dIm / w). Over the 14.8 pF that the
    # drive sees at XI that is 1.64 mV, past the 1 mV of U5.
    hand = 0.015e-6 / OMEGA / 3 * OMEGA * abs(hand_impedance()[1])
    assert abs(peak["kicks"][0]) < 0.1e-3
    assert abs(zero["kicks"][0]) == pytest.approx(hand, rel=0.1)
    assert abs(zero["kicks"][0]) > 1e-3
