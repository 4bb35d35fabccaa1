import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .tanh_kappa import TanhError, environment, environment_number, read_rows

SWEEP_FILE = "ota_cmr_sweep.txt"
# Figure tag, sweep file and the bias that its bias column must hold
BIASES = (("", SWEEP_FILE, 100e-9), ("_10n", "ota_cmr_sweep_10n.txt", 10e-9))
SWEEP_COLUMNS = ("v-sweep", "iout_pos", "iout_neg", "bias")
STEP_V = 0.01  # of the bench's dc lines, from 0 V to VDD
VDIFF_SPAN_V = 0.01  # Vdiff runs from -5 mV in one sweep to +5 mV in the other
BAND = 0.1  # Gm within 10% of its value at VDD/2
# A healthy block gives Gm/Ib of 11 per volt or more at VDD/2 (kappa over 2 UT at 125 C).
# Far below that the ratios are noise, and no range is given.
LEAST_GM_PER_IB = 1.0  # 1/V


class CmrError(TanhError):
    pass


@dataclass(frozen=True)
class Range:
    vdd: float
    gm_mid: float  # S
    low: float  # V
    high: float  # V

    def lines(self, tag=""):
        return [
            f"cmr_gm_mid{tag}_us = {self.gm_mid * 1e6:.5f}",
            f"cmr_low{tag}_v = {self.low:.4f}",
            f"cmr_high{tag}_v = {self.high:.4f}",
            f"cmr_high_below_vdd{tag}_v = {self.vdd - self.high:.4f}",
        ]


# READING

def read_vdd():
    return environment_number("SIGNOFF_VDD", "a supply in V", lambda vdd: vdd > 0)


def read_sweep(path, vdd, at_ib=None):
    """(Vcm, Gm in S, Ib in A) of the two sweeps, which must run from 0 V to VDD in the bench's steps,
    and at the given bias where one is given."""
    try:
        rows = read_rows(path, SWEEP_COLUMNS)
    except TanhError as error:
        raise CmrError(str(error)) from None
    count = round(vdd / STEP_V) + 1
    if len(rows) != count:
        raise CmrError(f"{path}: {len(rows)} points, the sweep from 0 V to {vdd:g} V has {count}")
    expected = STEP_V * np.arange(count)
    expected[-1] = vdd
    if np.max(np.abs(rows[:, 0] - expected)) > STEP_V * 1e-3:
        raise CmrError(f"{path}: Vcm does not run from 0 V to {vdd:g} V in steps of {STEP_V} V")
    vcm, pos, neg, bias = rows.T
    if not (bias[0] > 0 and np.all(bias == bias[0])):
        raise CmrError(f"{path}: the bias column is not one positive Ib")
    if at_ib is not None and not math.isclose(bias[0], at_ib, rel_tol=1e-6):
        raise CmrError(f"{path}: the bias column holds {bias[0]:.4g} A, this sweep is at {at_ib:.4g} A")
    return vcm, (pos - neg) / VDIFF_SPAN_V, float(bias[0])


# RANGE

def edge(points):
    """Where the ratio first leaves the band, walking out from VDD/2; None if it never does."""
    for (v_in, r_in), (v_out, r_out) in zip(points, points[1:]):
        if abs(r_out - 1) > BAND:
            bound = 1 + BAND if r_out > 1 else 1 - BAND
            return v_in + (bound - r_in) / (r_out - r_in) * (v_out - v_in)
    return None


def analyse(vcm, gm, vdd, ib):
    vcm = np.asarray(vcm, dtype=float)
    gm = np.asarray(gm, dtype=float)
    middle = vdd / 2
    gm_mid = float(np.interp(middle, vcm, gm))
    if not gm_mid > 0:
        raise CmrError(f"Gm at VDD/2 is {gm_mid:.4g} S, not positive: the output current does not rise with Vdiff")
    if gm_mid < LEAST_GM_PER_IB * ib:
        raise CmrError(f"Gm at VDD/2 is {gm_mid:.4g} S, {gm_mid / ib:.3g} Ib per volt at Ib = {ib:.3g} A, under "
                       f"{LEAST_GM_PER_IB:g}: the block does not amplify")
    ratio = gm / gm_mid

    below = [(middle, 1.0)] + [(v, r) for v, r in zip(vcm[::-1], ratio[::-1]) if v < middle]
    above = [(middle, 1.0)] + [(v, r) for v, r in zip(vcm, ratio) if v > middle]
    low = edge(below)
    high = edge(above)
    return Range(vdd=vdd, gm_mid=gm_mid, low=0.0 if low is None else low, high=vdd if high is None else high)


def measure(folder, vdd, name=SWEEP_FILE, at_ib=None):
    folder = Path(folder)
    if not folder.is_dir():
        raise CmrError(f"run folder {folder} is missing")
    vcm, gm, ib = read_sweep(folder / name, vdd, at_ib)
    try:
        return analyse(vcm, gm, vdd, ib)
    except CmrError as error:
        raise CmrError(f"{folder / name}: {error}") from None


def measure_biases(folder, vdd):
    """Lines of every bias's figures; nothing is printed unless every sweep gives its range."""
    lines = []
    for tag, name, bias in BIASES:
        lines += measure(folder, vdd, name, bias).lines(tag)
    return lines


def main():
    try:
        lines = measure_biases(environment("SIGNOFF_DIR"), read_vdd())
    except TanhError as error:
        print(f"cmr: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
