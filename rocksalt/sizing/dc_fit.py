import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .physics import thermal_voltage
from .tanh_kappa import (TanhError, crossing, environment, environment_number, gauss_newton, read_rows,
                         read_table, rising)

SWEEP_FILE = "ota_dc_sweep.txt"
SWEEP_COLUMNS = ("v-sweep", "iout")
GM_FILE = "ota_dc_gm.txt"
GM_COLUMNS = ("frequency", "gm_us", "gm_sign", "ib_a")
VDIFF_V = (-0.3, 0.3, 0.002)  # start, stop, step of the bench's dc line
GM_FREQUENCY_HZ = 1.0

# On the schematic the clean amplifier reaches 0.19 % and 0.52 % at worst over the 45 conditions.
RESIDUAL_LIMIT = 0.01  # largest fit residual as a share of the fitted half span
FLATNESS_LIMIT = 0.02  # slope of the last step at either end over the fitted slope at the centre
SENSE_TOLERANCE = 0.01  # real part of the AC output current against its magnitude, at 1 Hz


class DcFitError(TanhError):
    pass


@dataclass(frozen=True)
class Fit:
    offset: float  # c in A
    amplitude: float  # a in A
    gain: float  # k in 1/V
    centre: float  # v0 in V
    residual: float  # largest, as a share of amplitude

    def slope(self, vdiff):
        return float(self.amplitude * self.gain * (1 - np.tanh(self.gain * (vdiff - self.centre)) ** 2))


@dataclass(frozen=True)
class Result:
    gm_ac: float  # S
    ib: float  # A
    ut: float  # V
    fit: Fit
    end_slopes: tuple  # negative and positive end, as shares of the slope at the centre

    @property
    def gm_tanh(self):
        return self.fit.slope(0.0)

    @property
    def agreement_pct(self):
        return 100 * abs(self.gm_ac - self.gm_tanh) / self.gm_ac

    @property
    def intercepts(self):
        """Tangent at the centre of the fitted tanh, carried out to the asymptotes c - a and c + a."""
        fit = self.fit
        slope = fit.slope(fit.centre)
        return fit.centre - fit.amplitude / slope, fit.centre + fit.amplitude / slope

    @property
    def kappa(self):
        low, high = self.intercepts
        return 4 * self.ut / (high - low)

    @property
    def isat_pos_ratio(self):
        return (self.fit.offset + self.fit.amplitude) / self.ib

    @property
    def isat_neg_ratio(self):
        return (self.fit.amplitude - self.fit.offset) / self.ib

    def lines(self):
        return [
            f"gm_tanh_us = {self.gm_tanh * 1e6:.5f}",
            f"gm_agreement_pct = {self.agreement_pct:.4f}",
            f"kappa_tanh = {self.kappa:.5f}",
            f"isat_pos_ratio = {self.isat_pos_ratio:.5f}",
            f"isat_neg_ratio = {self.isat_neg_ratio:.5f}",
        ]


# READING

def read_temperature():
    return environment_number("SIGNOFF_TEMP", "a temperature in C", lambda temp_c: temp_c > -273.15)


def read_sweep(path):
    vdiff, current = read_table(path, SWEEP_COLUMNS, VDIFF_V).T
    return vdiff, current


def read_gm(path):
    """(Gm in S, Ib in A) from the AC line at the origin; the real part of the current carries the sense."""
    rows = read_rows(path, GM_COLUMNS)
    if len(rows) != 1:
        raise DcFitError(f"{path}: {len(rows)} rows, expected one")
    frequency, gm_us, sense, ib = rows[0]
    if not math.isclose(frequency, GM_FREQUENCY_HZ, rel_tol=1e-6):
        raise DcFitError(f"{path}: frequency {frequency:g} Hz, expected {GM_FREQUENCY_HZ:g} Hz")
    if not gm_us > 0:
        raise DcFitError(f"{path}: gm_us is {gm_us:g}, not positive")
    if sense < 0:
        raise DcFitError(f"{path}: gm_sign is {sense:.4g} A/V, the output current falls as Vdiff rises")
    if abs(sense * 1e6 - gm_us) > SENSE_TOLERANCE * gm_us:
        raise DcFitError(f"{path}: gm_sign {sense:.4g} A/V does not match gm_us {gm_us:.5g}")
    if not ib > 0:
        raise DcFitError(f"{path}: ib_a is {ib:g}, not positive")
    return gm_us * 1e-6, ib


# FIT

def fit_tanh(vdiff, current, iterations=100):
    """Least-squares fit of I = c + a tanh(k (V - v0)) by damped Gauss-Newton."""
    vdiff = np.asarray(vdiff, dtype=float)
    current = np.asarray(current, dtype=float)

    # Currents scaled to the half span, so c, a, k and v0 start near 0, 1, 10 and 0.
    scale = (current.max() - current.min()) / 2
    if not scale > 0:
        raise DcFitError("Iout is flat, there is nothing to fit")
    target = current / scale
    middle = (target.max() + target.min()) / 2
    centre = crossing(vdiff, target - middle)
    index = np.clip(np.searchsorted(vdiff, centre), 1, len(vdiff) - 2)
    slope = (target[index + 1] - target[index - 1]) / (vdiff[index + 1] - vdiff[index - 1])

    def model(values):
        offset, amplitude, gain, centre = values
        shape = np.tanh(gain * (vdiff - centre))
        flank = amplitude * (1 - shape ** 2)
        jacobian = np.column_stack([np.ones_like(vdiff), shape, flank * (vdiff - centre), -flank * gain])
        return offset + amplitude * shape, jacobian

    # The output offset can sit at zero, so each step is judged against a size of at least 1.
    try:
        params, _ = gauss_newton(model, [middle, 1.0, slope, centre], target, iterations, floor=1.0)
    except np.linalg.LinAlgError as error:
        raise DcFitError(f"tanh fit failed: {error}") from None
    offset, amplitude, gain, centre = params
    if not (amplitude > 0 and gain > 0):
        raise DcFitError(f"tanh fit ended with amplitude {amplitude * scale:.4g} A and gain {gain:.4g} per volt")
    residual = np.max(np.abs(target - model(params)[0])) / amplitude
    return Fit(offset=float(offset * scale), amplitude=float(amplitude * scale), gain=float(gain),
               centre=float(centre), residual=float(residual))


def end_slopes(vdiff, current, fit):
    centre = fit.slope(fit.centre)
    low = (current[1] - current[0]) / (vdiff[1] - vdiff[0])
    high = (current[-1] - current[-2]) / (vdiff[-1] - vdiff[-2])
    return abs(low) / centre, abs(high) / centre


def analyse(vdiff, current, gm_ac, ib, temp_c):
    try:
        rising(vdiff, current, "Iout")
        fit = fit_tanh(vdiff, current)
    except DcFitError:
        raise
    except TanhError as error:
        raise DcFitError(str(error)) from None
    slopes = end_slopes(vdiff, current, fit)
    for side, share in zip(("negative", "positive"), slopes):
        if share > FLATNESS_LIMIT:
            raise DcFitError(f"Iout is not flat at the {side} end of the sweep: its slope is "
                             f"{share * 100:.3f} % of the slope at the centre, above {FLATNESS_LIMIT * 100:g} %")
    if fit.residual > RESIDUAL_LIMIT:
        raise DcFitError(f"tanh fit residual reaches {fit.residual * 100:.3f} % of the half span, above "
                         f"{RESIDUAL_LIMIT * 100:g} %, so a side is clipped or the sweep is not a tanh")
    return Result(gm_ac=gm_ac, ib=ib, ut=thermal_voltage(temp_c), fit=fit, end_slopes=slopes)


def measure(folder, temp_c):
    folder = Path(folder)
    if not folder.is_dir():
        raise DcFitError(f"run folder {folder} is missing")
    gm_ac, ib = read_gm(folder / GM_FILE)
    vdiff, current = read_sweep(folder / SWEEP_FILE)
    try:
        return analyse(vdiff, current, gm_ac, ib, temp_c)
    except DcFitError as error:
        raise DcFitError(f"{folder / SWEEP_FILE}: {error}") from None


def main():
    try:
        folder = environment("SIGNOFF_DIR")
        result = measure(folder, read_temperature())
    except TanhError as error:
        print(f"dc_fit: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(result.lines()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
