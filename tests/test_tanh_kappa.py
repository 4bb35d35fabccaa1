import math

import numpy as np
import pytest

from rocksalt.sizing import tanh_kappa
from rocksalt.primitives import pair_n
from rocksalt.sizing.tanh_kappa import COLUMNS, Sweep, TanhError

VDIFF = np.round(np.arange(-300, 301) * 1e-3, 9)


def synthetic(kappa=0.7, isat=100e-9, vos=5e-3, temp_c=27.0, noise=0.0, seed=1):
    ut = tanh_kappa.thermal_voltage(temp_c)
    current = isat * np.tanh(kappa * (VDIFF - vos) / (2 * ut))
    current = current + np.random.default_rng(seed).normal(0.0, noise * isat, VDIFF.size)
    half = current / 2
    return Sweep(VDIFF, current, 50e-9 + half, 50e-9 - half, 0.07 + 0.5 * VDIFF)


def write_sweep(path, sweep):
    rows = np.column_stack([sweep.vdiff, sweep.idiff, sweep.i1, sweep.i2, sweep.vsource])
    lines = [" ".join(COLUMNS)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


# FIT

def test_fit_recovers_a_noisy_tanh():
    sweep = synthetic(noise=1e-3)
    fit = tanh_kappa.fit_tanh(sweep.vdiff, sweep.idiff, 27.0)
    assert fit.kappa == pytest.approx(0.7, rel=0.01)
    assert fit.isat == pytest.approx(100e-9, rel=0.01)
    assert fit.vos == pytest.approx(5e-3, rel=0.01)
    assert fit.rms == pytest.approx(1e-3, rel=0.2)


@pytest.mark.parametrize("temp_c, kappa", [(27.0, 0.74), (-40.0, 0.6), (125.0, 0.8)])
def test_intercepts_lie_4ut_over_kappa_apart(temp_c, kappa):
    ut = tanh_kappa.thermal_voltage(temp_c)
    result = tanh_kappa.analyse(synthetic(kappa=kappa, temp_c=temp_c), temp_c)
    assert result.intercepts.spacing == pytest.approx(4 * ut / kappa, rel=1e-6)
    assert result.intercepts.kappa == pytest.approx(kappa, rel=1e-6)
    assert result.intercepts.kappa == pytest.approx(result.fit.kappa, rel=1e-12)
    assert (result.intercepts.low + result.intercepts.high) / 2 == pytest.approx(5e-3, abs=1e-9)
    assert result.slope_measured == pytest.approx(result.fit.slope, rel=1e-3)


def test_fit_with_an_output_offset_is_refused():
    sweep = synthetic()
    shifted = Sweep(sweep.vdiff, sweep.idiff + 10e-9, sweep.i1, sweep.i2, sweep.vsource)
    with pytest.raises(TanhError, match="RMS"):
        tanh_kappa.analyse(shifted, 27.0)


def test_thermal_voltage():
    assert tanh_kappa.thermal_voltage(27.0) == pytest.approx(25.865e-3, rel=1e-4)
    assert tanh_kappa.thermal_voltage(125.0) == pytest.approx(34.310e-3, rel=1e-4)


# BAD SWEEPS

def test_missing_sweep_file(tmp_path):
    with pytest.raises(TanhError, match="missing"):
        tanh_kappa.read_sweep(tmp_path / "tanh_pair.txt")


@pytest.mark.parametrize("damage", ["header", "word", "nan", "short row", "truncated", "empty"])
def test_garbled_sweep_file(tmp_path, damage):
    path = write_sweep(tmp_path / "tanh_pair.txt", synthetic())
    lines = path.read_text().splitlines()
    if damage == "header":
        lines[0] = "v-sweep idiff i1 i2"
    elif damage == "word":
        lines[300] = lines[300].replace(lines[300].split()[1], "garbage")
    elif damage == "nan":
        lines[300] = lines[300].replace(lines[300].split()[1], "nan")
    elif damage == "short row":
        lines[300] = " ".join(lines[300].split()[:4])
    elif damage == "truncated":
        lines = lines[:400]
    else:
        lines = []
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(TanhError):
        tanh_kappa.read_sweep(path)


def test_dip_near_the_origin_fails():
    sweep = synthetic()
    current = sweep.idiff.copy()
    current[305] = current[303]
    with pytest.raises(TanhError, match="not monotonic"):
        tanh_kappa.analyse(Sweep(sweep.vdiff, current, sweep.i1, sweep.i2, sweep.vsource), 27.0)


def test_swapped_drains_fail():
    sweep = synthetic()
    with pytest.raises(TanhError, match="cross zero"):
        tanh_kappa.analyse(Sweep(sweep.vdiff, -sweep.idiff, sweep.i2, sweep.i1, sweep.vsource), 27.0)


# SIMULATION

def test_corner_temperature_and_common_mode_reach_the_deck():
    text = tanh_kappa.deck_text("ss", -40.0, 0.7).splitlines()
    assert ".lib cornerMOShv.lib mos_ss" in text
    assert ".temp -40" in text
    assert ".param vcm=0.7" in text


def test_missing_netlist(tmp_path):
    with pytest.raises(TanhError, match="netlist .* is missing"):
        tanh_kappa.simulate(netlist=tmp_path / "pair_n.spice", runs=tmp_path)


def test_failed_ngspice_run(tmp_path):
    netlist = tmp_path / "pair_n.spice"
    netlist.write_text("* no subcircuit here\n")
    with pytest.raises(TanhError, match="ngspice failed"):
        tanh_kappa.simulate(netlist=netlist, runs=tmp_path / "runs")


def test_kappa_at_tt_against_the_slope_of_the_same_sweep(tmp_path):
    netlist = tmp_path / "pair_n.spice"
    netlist.write_text(pair_n().netlist())
    result = tanh_kappa.measure("tt", 27.0, netlist=netlist, runs=tmp_path / "runs")
    sweep = tanh_kappa.read_sweep(result.folder / "tanh_pair.txt")

    # Slope at the zero crossing from the two points either side, and Isat from the ends.
    above = np.flatnonzero(sweep.idiff >= 0)[0]
    g0 = (sweep.idiff[above] - sweep.idiff[above - 1]) / (sweep.vdiff[above] - sweep.vdiff[above - 1])
    isat = (sweep.idiff[-1] - sweep.idiff[0]) / 2
    kappa = 2 * tanh_kappa.thermal_voltage(27.0) * g0 / isat

    assert result.intercepts.kappa == pytest.approx(kappa, rel=0.03)
    assert result.intercepts.kappa == pytest.approx(result.fit.kappa, rel=1e-9)
    assert 0.0 < result.vsource_origin < 0.3
    assert result.fit.rms < 0.01
    assert math.isfinite(result.slope_measured)
