import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rocksalt.sizing import dc_fit, equations, simulate
from rocksalt.sizing.dc_fit import FLATNESS_LIMIT, GM_COLUMNS, RESIDUAL_LIMIT, SWEEP_COLUMNS, DcFitError
from rocksalt.sizing.physics import thermal_voltage

ROOT = Path(__file__).resolve().parents[1]
VDIFF = np.round(np.arange(-150, 151) * 2e-3, 9)
UT = thermal_voltage(27.0)
GAIN = 0.75 / (2 * UT)  # kappa 0.75 at 27 C


def tanh_current(amplitude=101e-9, gain=GAIN, centre=3e-3, offset=-2e-9):
    return offset + amplitude * np.tanh(gain * (VDIFF - centre))


def write_run(folder, current, gm_us=1.45, sense=None, ib=100e-9, frequency=1.0):
    sense = gm_us * 1e-6 if sense is None else sense
    lines = [" " + " ".join(SWEEP_COLUMNS)] + [f" {v:.12e} {i:.12e}" for v, i in zip(VDIFF, current)]
    (folder / dc_fit.SWEEP_FILE).write_text("\n".join(lines) + "\n")
    row = " ".join(f"{value:.12e}" for value in (frequency, gm_us, sense, ib))
    (folder / dc_fit.GM_FILE).write_text(f" {' '.join(GM_COLUMNS)}\n {row}\n")
    return folder


def run_main(monkeypatch, capsys, folder, temp="27"):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    if temp is None:
        monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_TEMP", temp)
    code = dc_fit.main()
    out, err = capsys.readouterr()
    return code, out, err


def analyse(current, gm_ac=1.45e-6):
    return dc_fit.analyse(VDIFF, current, gm_ac, 100e-9, 27.0)


def clipped(current, side, level):
    """One side held flat at level times its own end current."""
    if side == "positive":
        return np.minimum(current, level * current[-1])
    return np.maximum(current, level * current[0])


# FIT

def test_synthetic_tanh_is_recovered():
    result = analyse(tanh_current())
    fit = result.fit
    assert fit.amplitude == pytest.approx(101e-9, rel=1e-6)
    assert fit.offset == pytest.approx(-2e-9, rel=1e-5)
    assert fit.centre == pytest.approx(3e-3, rel=1e-6)
    assert fit.gain == pytest.approx(GAIN, rel=1e-6)
    assert fit.residual < 1e-8


def test_figures_against_the_hand_calculation():
    # k = 0.75 / (2 x 25.865 mV) = 14.498 /V, so Gm is 101 nA x 14.498 /V = 1.46434 uS at v0 and
    # 1.46434 uS x sech^2(14.498 /V x 3 mV) = 1.46157 uS at the origin, 0.19 % less.
    result = analyse(tanh_current())
    assert result.gm_tanh == pytest.approx(1.46157e-6, rel=2e-5)
    assert result.kappa == pytest.approx(0.75, rel=1e-6)
    low, high = result.intercepts
    assert high - low == pytest.approx(2 / GAIN, rel=1e-6)
    assert (low + high) / 2 == pytest.approx(3e-3, rel=1e-6)

    # Asymptotes at -2 + 101 = 99 nA and -2 - 101 = -103 nA
    assert result.isat_pos_ratio == pytest.approx(0.99, rel=1e-5)
    assert result.isat_neg_ratio == pytest.approx(1.03, rel=1e-5)


@pytest.mark.parametrize("ratio, agreement", [(1.03, 100 * 0.03 / 1.03), (0.97, 100 * 0.03 / 0.97)])
def test_agreement_is_taken_over_the_ac_gm_either_way(ratio, agreement):
    gm_tanh = analyse(tanh_current()).gm_tanh
    result = analyse(tanh_current(), gm_ac=gm_tanh * ratio)
    assert result.agreement_pct == pytest.approx(agreement, rel=1e-9)


def test_printed_figures(tmp_path, monkeypatch, capsys):
    code, out, err = run_main(monkeypatch, capsys, write_run(tmp_path, tanh_current()))
    assert code == 0 and err == ""
    names = [line.split(" = ")[0] for line in out.splitlines()]
    assert names == ["gm_tanh_us", "gm_agreement_pct", "kappa_tanh", "isat_pos_ratio", "isat_neg_ratio"]
    assert "kappa_tanh = 0.75000" in out.splitlines()


# CLIPPED AND UNSETTLED SIDES

@pytest.mark.parametrize("side", ["positive", "negative"])
def test_clipped_side_fails(side):
    with pytest.raises(DcFitError, match="residual .* clipped"):
        analyse(clipped(tanh_current(), side, 0.9))


@pytest.mark.parametrize("centre, side", [(0.2, "positive"), (-0.2, "negative")])
def test_side_not_yet_flat_fails(centre, side):
    with pytest.raises(DcFitError, match=f"not flat at the {side} end"):
        analyse(tanh_current(centre=centre, offset=0.0))


def end_share(x, gain):
    """Slope of the last 2 mV step of a tanh ending at x = k (0.3 V - v0), over the slope at the centre."""
    return (math.tanh(x) - math.tanh(x - gain * 2e-3)) / (gain * 2e-3)


def centre_for_end_share(share, gain, side):
    low, high = 0.5, 20.0
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if end_share(middle, gain) > share else (low, middle)
    centre = 0.3 - low / gain
    return centre if side == "positive" else -centre


@pytest.mark.parametrize("side", ["positive", "negative"])
@pytest.mark.parametrize("factor, fails", [(1.02, True), (0.98, False)])
def test_flatness_bound(side, factor, fails):
    current = tanh_current(centre=centre_for_end_share(FLATNESS_LIMIT * factor, GAIN, side), offset=0.0)
    if fails:
        with pytest.raises(DcFitError, match=f"not flat at the {side} end"):
            analyse(current)
    else:
        shares = dict(zip(("negative", "positive"), analyse(current).end_slopes))
        assert shares[side] == pytest.approx(FLATNESS_LIMIT * factor, rel=1e-4)


def with_step(height, side):
    """A smooth step of height on one tail, flat at both ends and rising throughout."""
    where = 0.15 if side == "positive" else -0.15
    return tanh_current() + height * 100e-9 * (1 + np.tanh((VDIFF - where) / 0.01)) / 2


@pytest.mark.parametrize("side", ["positive", "negative"])
@pytest.mark.parametrize("factor, fails", [(1.03, True), (0.97, False)])
def test_residual_bound(side, factor, fails):
    # The fit's largest residual is linear in a small step, so one trial scales it to the bound.
    trial = dc_fit.fit_tanh(VDIFF, with_step(0.01, side)).residual
    current = with_step(0.01 * RESIDUAL_LIMIT * factor / trial, side)
    if fails:
        with pytest.raises(DcFitError, match="residual"):
            analyse(current)
    else:
        assert analyse(current).fit.residual == pytest.approx(RESIDUAL_LIMIT * factor, rel=0.01)


# BAD INPUTS

def test_sweep_that_falls_through_zero_fails():
    with pytest.raises(DcFitError, match="does not cross zero"):
        analyse(-tanh_current())


def test_sweep_that_stays_positive_fails():
    with pytest.raises(DcFitError, match="does not cross zero"):
        analyse(tanh_current(offset=105e-9))


@pytest.mark.parametrize("file", [dc_fit.SWEEP_FILE, dc_fit.GM_FILE])
def test_missing_file(tmp_path, monkeypatch, capsys, file):
    (write_run(tmp_path, tanh_current()) / file).unlink()
    code, out, err = run_main(monkeypatch, capsys, tmp_path)
    assert code == 1 and out == ""
    assert err.startswith("dc_fit: error: ") and file in err


@pytest.mark.parametrize("temp, words", [(None, "SIGNOFF_TEMP is not set"), ("hot", "not a temperature"),
                                         ("nan", "not a temperature"), ("-300", "not a temperature")])
def test_bad_temperature(tmp_path, monkeypatch, capsys, temp, words):
    code, out, err = run_main(monkeypatch, capsys, write_run(tmp_path, tanh_current()), temp)
    assert code == 1 and out == "" and words in err


def test_missing_run_folder(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert dc_fit.main() == 1
    out, err = capsys.readouterr()
    assert out == "" and "SIGNOFF_DIR is not set" in err


@pytest.mark.parametrize("damage, words", [
    ("word", "expected 2 numbers"), ("nan", "expected 2 numbers"), ("inf", "expected 2 numbers"),
    ("short", "300 points"), ("header", "header"), ("grid", "does not run from"),
])
def test_garbled_sweep(tmp_path, monkeypatch, capsys, damage, words):
    path = write_run(tmp_path, tanh_current()) / dc_fit.SWEEP_FILE
    lines = path.read_text().splitlines()
    value = lines[200].split()[1]
    if damage in ("word", "nan", "inf"):
        lines[200] = lines[200].replace(value, {"word": "garbage", "nan": "nan", "inf": "inf"}[damage])
    elif damage == "short":
        lines = lines[:-1]
    elif damage == "header":
        lines[0] = " v-sweep i(vout)"
    else:
        lines[1:] = [f" {v / 2:.12e} {i:.12e}" for v, i in zip(VDIFF, tanh_current())]
    path.write_text("\n".join(lines) + "\n")
    code, out, err = run_main(monkeypatch, capsys, tmp_path)
    assert code == 1 and out == ""
    assert err.startswith("dc_fit: error: ") and dc_fit.SWEEP_FILE in err and words in err


@pytest.mark.parametrize("values, words", [
    ({"sense": -1.45e-6}, "falls as Vdiff rises"),
    ({"gm_us": 0.0, "sense": 0.0}, "not positive"),
    ({"gm_us": -1.45, "sense": 1.45e-6}, "not positive"),
    ({"sense": 1.45}, "does not match"),
    ({"ib": 0.0}, "ib_a"),
    ({"frequency": 10.0}, "frequency"),
])
def test_bad_ac_line(tmp_path, monkeypatch, capsys, values, words):
    code, out, err = run_main(monkeypatch, capsys, write_run(tmp_path, tanh_current(), **values))
    assert code == 1 and out == "" and dc_fit.GM_FILE in err and words in err


@pytest.mark.parametrize("factor, fails", [(1.0102, True), (0.9898, True), (1.0098, False), (0.9902, False)])
def test_sense_against_the_magnitude(tmp_path, monkeypatch, capsys, factor, fails):
    folder = write_run(tmp_path, tanh_current(), gm_us=1.46, sense=1.46e-6 * factor)
    code, out, err = run_main(monkeypatch, capsys, folder)
    if fails:
        assert code == 1 and out == "" and "does not match" in err
    else:
        assert code == 0 and err == ""


def test_ac_file_with_two_rows(tmp_path, monkeypatch, capsys):
    path = write_run(tmp_path, tanh_current()) / dc_fit.GM_FILE
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines + lines[1:]) + "\n")
    code, out, err = run_main(monkeypatch, capsys, tmp_path)
    assert code == 1 and out == "" and "2 rows" in err


def test_module_refuses_to_run_without_its_folder(tmp_path):
    env = {"PATH": "/usr/bin:/bin", "SIGNOFF_TEMP": "27"}
    done = subprocess.run([sys.executable, "-m", "rocksalt.sizing.dc_fit"], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    assert done.returncode == 1 and done.stdout == ""
    assert done.stderr.strip() == "dc_fit: error: SIGNOFF_DIR is not set"


# BENCH

def test_gm_at_tt_against_the_hand_calculation():
    # Gm = kappa Ib / (2 UT) with the pair's kappa at 50 nA per side from the tables, source grounded
    figures = simulate.printed("signoff/ota.toml", "dc", "--corner", "tt", root=ROOT)["tt temp=27 vdd=3.3"]
    kappa = equations.PAIR.value(equations.Tables(ROOT / "sizing" / "tables"), "kappa", "tt", 27, equations.IB_NA / 2)
    hand = equations.gm(equations.IB_NA * 1e-9, kappa, 27.0)
    assert figures["gm_tanh_us"] > 0
    assert figures["gm_tanh_us"] * 1e-6 == pytest.approx(hand, rel=0.3)
    assert figures["gm_agreement_pct"] < 5
    assert figures["isat_pos_ratio"] > 0 and figures["isat_neg_ratio"] > 0
