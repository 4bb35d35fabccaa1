"""Kappa of the NMOS pair by the tanh-intercept method, from an ngspice DC sweep."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .physics import thermal_voltage

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "sizing" / "decks" / "tanh_pair.sp"
NETLIST = ROOT / "build" / "spice" / "pair_n.spice"
RUNS = ROOT / "build" / "sizing" / "tanh"
KIT = "ihp-sg13g2"

SWEEP_FILE = "tanh_pair.txt"
COLUMNS = ("v-sweep", "idiff", "i1", "i2", "vs")
VDIFF_V = (-0.3, 0.3, 0.001)  # start, stop, step of the deck's dc line
CORNERS = ("tt", "ss", "ff", "sf", "fs")
VCM_V = 0.55  # S near 70 mV at tt, 27 C
RMS_LIMIT = 0.02  # fit RMS error as a share of Isat



class TanhError(Exception):
    pass



@dataclass(frozen=True)
class Sweep:
    vdiff: np.ndarray
    idiff: np.ndarray
    i1: np.ndarray
    i2: np.ndarray
    vsource: np.ndarray


@dataclass(frozen=True)
class Fit:
    isat: float
    kappa: float
    vos: float
    rms: float  # share of isat
    ut: float

    @property
    def slope(self):
        return self.isat * self.kappa / (2 * self.ut)

    def current(self, vdiff):
        return self.isat * np.tanh(self.kappa * (np.asarray(vdiff) - self.vos) / (2 * self.ut))


@dataclass(frozen=True)
class Intercepts:
    low: float
    high: float
    spacing: float
    kappa: float


@dataclass(frozen=True)
class Result:
    corner: str
    temp_c: float
    vcm: float
    fit: Fit
    intercepts: Intercepts
    slope_measured: float
    vsource_origin: float
    vsource_range: tuple
    folder: Path

    def lines(self):
        low, high = self.vsource_range
        return [
            f"kappa_intercept = {self.intercepts.kappa:.4f}",
            f"kappa_fit = {self.fit.kappa:.4f}",
            f"isat_na = {self.fit.isat * 1e9:.3f}",
            f"vos_mv = {self.fit.vos * 1e3:.4f}",
            f"g0_ns = {self.fit.slope * 1e9:.2f}",
            f"g0_measured_ns = {self.slope_measured * 1e9:.2f}",
            f"fit_rms_pct = {self.fit.rms * 100:.3f}",
            f"vs_origin_mv = {self.vsource_origin * 1e3:.1f} ({low * 1e3:.1f} to {high * 1e3:.1f} over the sweep)",
            f"corner = {self.corner}, temp_c = {self.temp_c:g}, vcm_v = {self.vcm:g}",
            f"run = {self.folder}",
        ]


# READING

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise TanhError(f"{name} is not set")
    return value


def environment_number(name, meaning, valid):
    """A number from the environment that valid() accepts; meaning names it in the error."""
    text = environment(name)
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not (math.isfinite(value) and valid(value)):
        raise TanhError(f"{name} is {text!r}, not {meaning}")
    return value


def read_rows(path, columns):
    """Numbers of a wrdata file under the header columns, one row a line."""
    path = Path(path)
    if not path.is_file():
        raise TanhError(f"file {path} is missing")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines or tuple(lines[0].split()) != tuple(columns):
        raise TanhError(f"{path}: first line is not the header {' '.join(columns)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            values = []
        if len(values) != len(columns) or not all(math.isfinite(value) for value in values):
            raise TanhError(f"{path}, line {number}: expected {len(columns)} numbers, found {line.strip()!r}")
        rows.append(values)
    return np.array(rows).reshape(len(rows), len(columns))


def read_table(path, columns, grid):
    """Rows of a wrdata file whose first column runs over grid (start, stop, step)."""
    rows = read_rows(path, columns)
    start, stop, step = grid
    count = round((stop - start) / step) + 1
    if len(rows) != count:
        raise TanhError(f"{path}: {len(rows)} points, the sweep from {start} V to {stop} V has {count}")
    expected = start + step * np.arange(count)
    if np.max(np.abs(rows[:, 0] - expected)) > step * 1e-3:
        raise TanhError(f"{path}: Vdiff does not run from {start} V to {stop} V in steps of {step} V")
    return rows


def read_sweep(path):
    return Sweep(*read_table(path, COLUMNS, VDIFF_V).T)


def check_rising(sweep):
    rising(sweep.vdiff, sweep.idiff, "I1 - I2")


def rising(vdiff, current, name):
    """The sweep must rise through zero, strictly near the centre and within noise on the tails."""
    if not (current[0] < 0 < current[-1]):
        raise TanhError(f"{name} does not cross zero from below: {current[0]:.4g} A at {vdiff[0]:g} V, "
                        f"{current[-1]:.4g} A at {vdiff[-1]:g} V")
    half = (current[-1] - current[0]) / 2
    middle = (current[-1] + current[0]) / 2
    steps = np.diff(current)

    # The tails are flat to a few pA per step, so there only a fall beyond solver noise counts.
    central = np.abs(current[:-1] - middle) < 0.9 * half
    falls = np.flatnonzero((central & (steps <= 0)) | (steps < -1e-3 * half))
    if falls.size:
        where = falls[0]
        raise TanhError(f"{name} is not monotonic: it falls from {current[where]:.4g} A at "
                        f"{vdiff[where] * 1e3:.0f} mV to {current[where + 1]:.4g} A")


# FIT

def crossing(vdiff, current):
    above = np.argmax(current >= 0)
    if not (current[0] < 0 <= current[above]):
        raise TanhError("I1 - I2 does not cross zero from below")
    left, right = above - 1, above
    return vdiff[left] - current[left] * (vdiff[right] - vdiff[left]) / (current[right] - current[left])


def gauss_newton(model, params, target, iterations=100, floor=1e-6):
    """Damped Gauss-Newton least squares of target against model(params), which gives (values, jacobian).

    A step counts as converged below 1e-12 of each parameter's size, and floor is the least size.
    """
    params = np.asarray(params, dtype=float)
    damping = 1e-3
    values, jacobian = model(params)
    error = target - values
    cost = error @ error
    for _ in range(iterations):
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        while True:
            step = np.linalg.solve(normal + damping * np.diag(np.diag(normal)), gradient)
            trial = params + step
            trial_values, trial_jacobian = model(trial)
            trial_error = target - trial_values
            trial_cost = trial_error @ trial_error
            if trial_cost <= cost:
                break
            damping *= 10
            if damping > 1e12:
                raise TanhError("tanh fit stalled")
        converged = np.all(np.abs(step) <= 1e-12 * (np.abs(params) + floor))
        params, error, cost, jacobian = trial, trial_error, trial_cost, trial_jacobian
        damping = max(damping / 10, 1e-9)
        if converged or cost == 0:
            break
    else:
        raise TanhError(f"tanh fit did not converge in {iterations} iterations")
    return params, cost


def fit_tanh(vdiff, current, temp_c, iterations=100):
    """Least-squares fit of I = Isat tanh(kappa (V - Vos) / (2 UT)) by damped Gauss-Newton.

    No output offset is fitted: the ideal tail fixes I1 + I2 and the schematic pair has no
    mismatch, so the two asymptotes agree to about 0.01 % and the RMS limit catches any data
    that would need one.
    """
    vdiff = np.asarray(vdiff, dtype=float)
    current = np.asarray(current, dtype=float)
    ut = thermal_voltage(temp_c)

    # Currents scaled to the half span, so the three parameters are of order 1, 10 and 0.
    scale = (current.max() - current.min()) / 2
    if not scale > 0:
        raise TanhError("I1 - I2 is flat, there is nothing to fit")
    target = current / scale
    centre = crossing(vdiff, target)
    index = np.clip(np.searchsorted(vdiff, centre), 1, len(vdiff) - 2)
    slope = (target[index + 1] - target[index - 1]) / (vdiff[index + 1] - vdiff[index - 1])
    params = np.array([1.0, slope, centre])  # amplitude, tanh gain, offset

    def model(values):
        amplitude, gain, offset = values
        shape = np.tanh(gain * (vdiff - offset))
        flank = amplitude * (1 - shape ** 2)
        jacobian = np.column_stack([shape, flank * (vdiff - offset), -flank * gain])
        return amplitude * shape, jacobian

    params, cost = gauss_newton(model, params, target, iterations)

    amplitude, gain, offset = params
    if not (amplitude > 0 and gain > 0):
        raise TanhError(f"tanh fit ended with amplitude {amplitude:.4g} and gain {gain:.4g} per volt")
    rms = math.sqrt(cost / len(target)) / amplitude
    return Fit(isat=float(amplitude * scale), kappa=float(2 * ut * gain), vos=float(offset), rms=rms, ut=ut)


def intercepts(fit):
    """Tangent at the centre of the fitted tanh, carried out to the asymptotes -Isat and +Isat."""
    low = fit.vos - fit.isat / fit.slope
    high = fit.vos + fit.isat / fit.slope
    spacing = high - low
    return Intercepts(low=low, high=high, spacing=spacing, kappa=4 * fit.ut / spacing)


def slope_at(vdiff, current, where):
    """Central difference of the sweep, interpolated to one Vdiff."""
    middles = vdiff[1:-1]
    differences = (current[2:] - current[:-2]) / (vdiff[2:] - vdiff[:-2])
    return float(np.interp(where, middles, differences))


def analyse(sweep, temp_c, corner="tt", vcm=VCM_V, folder=None):
    check_rising(sweep)
    fit = fit_tanh(sweep.vdiff, sweep.idiff, temp_c)
    if fit.rms > RMS_LIMIT:
        raise TanhError(f"tanh fit RMS error is {fit.rms * 100:.2f} % of Isat, above {RMS_LIMIT * 100:g} %")
    return Result(
        corner=corner, temp_c=temp_c, vcm=vcm, fit=fit, intercepts=intercepts(fit),
        slope_measured=slope_at(sweep.vdiff, sweep.idiff, fit.vos),
        vsource_origin=float(np.interp(fit.vos, sweep.vdiff, sweep.vsource)),
        vsource_range=(float(sweep.vsource.min()), float(sweep.vsource.max())),
        folder=folder,
    )


# SIMULATION

def run_name(corner, temp_c, vcm):
    return f"{corner}_{temp_c:g}c_vcm{round(vcm * 1000)}mv"


def _replace(text, pattern, line, deck):
    text, count = re.subn(pattern, line, text, flags=re.MULTILINE)
    if count != 1:
        raise TanhError(f"deck {deck} has {count} lines matching {pattern!r}, expected one")
    return text


def deck_text(corner, temp_c, vcm, deck=DECK):
    deck = Path(deck)
    if not deck.is_file():
        raise TanhError(f"deck {deck} is missing")
    text = deck.read_text()
    text = _replace(text, r"^\.lib cornerMOShv\.lib mos_\w+$", f".lib cornerMOShv.lib mos_{corner}", deck)
    text = _replace(text, r"^\.temp \S+$", f".temp {temp_c:g}", deck)
    text = _replace(text, r"^\.param vcm=\S+$", f".param vcm={vcm:g}", deck)

    found = re.search(r"^dc Vdiff (\S+) (\S+) (\S+)$", text, re.MULTILINE)
    if not found or any(not math.isclose(float(value), expected) for value, expected in zip(found.groups(), VDIFF_V)):
        raise TanhError(f"deck {deck} does not sweep Vdiff from {VDIFF_V[0]} to {VDIFF_V[1]} in {VDIFF_V[2]} V steps")
    return text


def kit_spiceinit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TanhError("PDK_ROOT is not set")
    path = Path(root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise TanhError(f"the kit's ngspice set-up {path} is missing")
    return path


def simulate(corner="tt", temp_c=27.0, vcm=VCM_V, netlist=NETLIST, runs=RUNS, deck=DECK):
    """Run the deck in a folder of its own and return the path of its sweep file."""
    if corner not in CORNERS:
        raise TanhError(f"unknown corner {corner!r}; the corners are {', '.join(CORNERS)}")
    netlist = Path(netlist)
    if not netlist.is_file():
        raise TanhError(f"netlist {netlist} is missing; run python3 -m rocksalt.build pair_n")
    if not shutil.which("ngspice"):
        raise TanhError("ngspice is not on PATH")
    text = deck_text(corner, temp_c, vcm, deck)

    folder = Path(runs) / run_name(corner, temp_c, vcm)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "tanh_pair.sp").write_text(text)
    shutil.copy(netlist, folder / "pair_n.spice")
    shutil.copy(kit_spiceinit(), folder / ".spiceinit")

    env = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "tanh_pair.sp"], cwd=folder, capture_output=True, text=True, env=env)
    output = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(output)
    errors = [line.strip() for line in output.splitlines() if re.match(r"\s*error\b", line, re.IGNORECASE)]
    if done.returncode != 0 or errors:
        detail = "; ".join(errors[:3]) or output.strip()[-500:]
        raise TanhError(f"ngspice failed in {folder} (exit {done.returncode}): {detail}")
    return folder / SWEEP_FILE


def measure(corner="tt", temp_c=27.0, vcm=VCM_V, **paths):
    sweep_path = simulate(corner, temp_c, vcm, **paths)
    return analyse(read_sweep(sweep_path), temp_c, corner, vcm, sweep_path.parent)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rocksalt.sizing.tanh_kappa")
    parser.add_argument("--corner", default="tt", choices=CORNERS)
    parser.add_argument("--temp", type=float, default=27.0, help="temperature in C")
    parser.add_argument("--vcm", type=float, default=VCM_V, help="common mode of the gates in V")
    args = parser.parse_args(argv)
    try:
        result = measure(args.corner, args.temp, args.vcm)
    except TanhError as error:
        print(f"tanh_kappa: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(result.lines()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
