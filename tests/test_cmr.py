import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from rocksalt.sizing import cmr, simulate
from rocksalt.sizing.cmr import BAND, SWEEP_COLUMNS, CmrError
from rocksalt.sizing.physics import thermal_voltage

ROOT = Path(__file__).resolve().parents[1]
VDD = 2.2
VCM = np.round(np.arange(0, 221) * 0.01, 9)
GM = 1.5e-6
IB = 100e-9
LOW_FILE = "ota_cmr_sweep_10n.txt"


def ratio_curve(low_slope=0.0, high_slope=0.0, knee=0.5):
    """Gm over Gm at VDD/2: flat, with a straight fall below knee and a straight rise above VDD/2."""
    ratio = np.ones_like(VCM)
    ratio -= low_slope * np.clip(knee - VCM, 0, None)
    ratio += high_slope * np.clip(VCM - VDD / 2, 0, None)
    return ratio


def write_sweep(folder, gm, vcm=VCM, header=SWEEP_COLUMNS, bias=None, name=cmr.SWEEP_FILE):
    base = 40e-9
    bias = np.full(len(vcm), IB) if bias is None else bias
    lines = [" " + " ".join(header)]
    lines += [f" {v:.12e} {base + g * 0.005:.12e} {base - g * 0.005:.12e} {b:.12e}"
              for v, g, b in zip(vcm, gm, bias)]
    (folder / name).write_text("\n".join(lines) + "\n")
    return folder


def write_both(folder, high=None, low=None):
    """The bench's two sweeps: 100 nA with a fall below 0.5 V, 10 nA a tenth of its Gm with a fall below 0.3 V."""
    high = GM * ratio_curve(low_slope=1.0) if high is None else high
    low = GM / 10 * ratio_curve(low_slope=1.0, knee=0.3) if low is None else low
    write_sweep(folder, high)
    write_sweep(folder, low, bias=np.full(len(VCM), IB / 10), name=LOW_FILE)
    return folder


def run_main(monkeypatch, capsys, folder, vdd="2.2"):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    if vdd is None:
        monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_VDD", vdd)
    code = cmr.main()
    out, err = capsys.readouterr()
    return code, out, err


# RANGE

def test_flat_gm_spans_the_whole_sweep():
    found = cmr.analyse(VCM, GM * ratio_curve(), VDD, IB)
    assert found.gm_mid == pytest.approx(GM)
    assert found.low == 0.0
    assert found.high == VDD
    assert "cmr_high_below_vdd_v = 0.0000" in found.lines()


def test_low_end_is_where_the_fall_crosses_the_band():
    # Gm falls 1 per volt below 0.5 V, so it is 10% down at 0.4 V.
    found = cmr.analyse(VCM, GM * ratio_curve(low_slope=1.0), VDD, IB)
    assert found.low == pytest.approx(0.4, abs=1e-9)
    assert found.high == VDD


def test_high_end_is_where_a_rise_crosses_the_band():
    # Gm rises 0.2 per volt above 1.1 V, so it is 10% up at 1.6 V.
    found = cmr.analyse(VCM, GM * ratio_curve(high_slope=0.2), VDD, IB)
    assert found.high == pytest.approx(1.6, abs=1e-9)
    assert found.low == 0.0
    assert "cmr_high_below_vdd_v = 0.6000" in found.lines()


def test_a_point_just_past_the_band_ends_the_range():
    ratio = ratio_curve()
    ratio[30] = 1 - BAND - 0.001
    found = cmr.analyse(VCM, GM * ratio, VDD, IB)
    assert 0.30 < found.low < 0.31
    ratio[30] = 1 - BAND + 0.001
    assert cmr.analyse(VCM, GM * ratio, VDD, IB).low == 0.0


def test_a_point_just_past_the_band_above_ends_the_range():
    ratio = ratio_curve()
    ratio[200] = 1 + BAND + 0.001
    found = cmr.analyse(VCM, GM * ratio, VDD, IB)
    assert 1.99 < found.high < 2.0
    ratio[200] = 1 + BAND - 0.001
    assert cmr.analyse(VCM, GM * ratio, VDD, IB).high == VDD


def test_each_side_has_its_own_end_in_both_orders():
    fall_low = cmr.analyse(VCM, GM * ratio_curve(low_slope=1.0, knee=0.7), VDD, IB)
    assert fall_low.low == pytest.approx(0.6, abs=1e-9)
    assert fall_low.high == VDD

    # The same curve mirrored about VDD/2: the fall is now at the top.
    mirrored = ratio_curve(low_slope=1.0, knee=0.7)[::-1]
    found = cmr.analyse(VCM, GM * mirrored, VDD, IB)
    assert found.low == 0.0
    assert found.high == pytest.approx(VDD - 0.6, abs=1e-9)


def test_the_first_exit_counts_when_gm_comes_back():
    ratio = ratio_curve()
    ratio[70:80] = 0.8
    ratio[150:160] = 1.3
    found = cmr.analyse(VCM, GM * ratio, VDD, IB)
    assert 0.79 < found.low < 0.80
    assert 1.49 < found.high < 1.50


def test_gm_that_falls_with_vdiff_fails():
    with pytest.raises(CmrError, match="not positive"):
        cmr.analyse(VCM, -GM * ratio_curve(), VDD, IB)


def test_block_that_does_not_amplify_fails():
    floor = cmr.LEAST_GM_PER_IB * IB
    with pytest.raises(CmrError, match="does not amplify"):
        cmr.analyse(VCM, 0.999 * floor * ratio_curve(), VDD, IB)
    assert cmr.analyse(VCM, 1.001 * floor * ratio_curve(), VDD, IB).low == 0.0


# READING

def test_sweep_is_read_back(tmp_path):
    vcm, gm, ib = cmr.read_sweep(write_sweep(tmp_path, GM * ratio_curve(low_slope=1.0)) / cmr.SWEEP_FILE, VDD)
    assert ib == pytest.approx(IB)
    assert vcm[-1] == pytest.approx(VDD)
    assert gm[110] == pytest.approx(GM, rel=1e-9)
    assert gm[0] == pytest.approx(GM * 0.5, rel=1e-9)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(CmrError, match="missing"):
        cmr.measure(tmp_path, VDD)


def test_wrong_header_fails(tmp_path):
    write_sweep(tmp_path, GM * ratio_curve(), header=("v-sweep", "iout_neg", "iout_pos"))
    with pytest.raises(CmrError, match="header"):
        cmr.measure(tmp_path, VDD)


def test_garbled_line_fails(tmp_path):
    write_sweep(tmp_path, GM * ratio_curve())
    path = tmp_path / cmr.SWEEP_FILE
    lines = path.read_text().splitlines()
    lines[50] = lines[50].replace("e-08", "e-0x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(CmrError, match="line 51"):
        cmr.measure(tmp_path, VDD)


@pytest.mark.parametrize("bias", [np.zeros(221), np.r_[np.full(220, IB), 2 * IB]])
def test_bias_column_that_is_not_one_positive_current_fails(tmp_path, bias):
    write_sweep(tmp_path, GM * ratio_curve(), bias=bias)
    with pytest.raises(CmrError, match="bias column"):
        cmr.measure(tmp_path, VDD)


def test_sweep_that_stops_short_of_vdd_fails(tmp_path):
    write_sweep(tmp_path, GM * ratio_curve()[:-5], vcm=VCM[:-5])
    with pytest.raises(CmrError, match="216 points"):
        cmr.measure(tmp_path, VDD)


def test_sweep_to_another_supply_fails(tmp_path):
    write_sweep(tmp_path, GM * ratio_curve())
    with pytest.raises(CmrError, match="221 points"):
        cmr.measure(tmp_path, 3.3)


def test_main_prints_the_figures_of_both_biases(tmp_path, monkeypatch, capsys):
    write_both(tmp_path)
    code, out, err = run_main(monkeypatch, capsys, tmp_path)
    assert code == 0, err
    assert out.splitlines() == [
        "cmr_gm_mid_us = 1.50000", "cmr_low_v = 0.4000", "cmr_high_v = 2.2000", "cmr_high_below_vdd_v = 0.0000",
        "cmr_gm_mid_10n_us = 0.15000", "cmr_low_10n_v = 0.2000", "cmr_high_10n_v = 2.2000",
        "cmr_high_below_vdd_10n_v = 0.0000"]


def test_sweeps_of_the_two_biases_swapped_fail(tmp_path, monkeypatch, capsys):
    write_sweep(tmp_path, GM / 10 * ratio_curve(), bias=np.full(len(VCM), IB / 10))
    write_sweep(tmp_path, GM * ratio_curve(), name=LOW_FILE)
    code, out, err = run_main(monkeypatch, capsys, tmp_path)
    assert code == 1
    assert "ota_cmr_sweep.txt: the bias column holds 1e-08 A, this sweep is at 1e-07 A" in err
    assert out == ""


@pytest.mark.parametrize("share, passes", [(1 + 0.5e-6, True), (1 + 2e-6, False), (1 - 2e-6, False)])
def test_bias_column_just_off_its_bias(tmp_path, share, passes):
    write_sweep(tmp_path, GM * ratio_curve(), bias=np.full(len(VCM), IB * share))
    if passes:
        assert cmr.measure(tmp_path, VDD, at_ib=IB).gm_mid == pytest.approx(GM)
    else:
        with pytest.raises(CmrError, match="bias column holds"):
            cmr.measure(tmp_path, VDD, at_ib=IB)


def test_main_without_the_10n_sweep_prints_nothing(tmp_path, monkeypatch, capsys):
    write_sweep(tmp_path, GM * ratio_curve())
    code, out, err = run_main(monkeypatch, capsys, tmp_path)
    assert code == 1
    assert f"{LOW_FILE}" in err and "missing" in err
    assert out == ""


def test_main_with_a_flat_10n_sweep_prints_nothing(tmp_path, monkeypatch, capsys):
    write_both(tmp_path, low=0.5 * cmr.LEAST_GM_PER_IB * IB / 10 * ratio_curve())
    code, out, err = run_main(monkeypatch, capsys, tmp_path)
    assert code == 1
    assert LOW_FILE in err and "does not amplify" in err
    assert out == ""


@pytest.mark.parametrize("vdd", [None, "2.2V", "-1"])
def test_main_without_a_supply_fails(tmp_path, monkeypatch, capsys, vdd):
    write_sweep(tmp_path, GM * ratio_curve())
    code, out, err = run_main(monkeypatch, capsys, tmp_path, vdd=vdd)
    assert code == 1
    assert "SIGNOFF_VDD" in err
    assert out == ""


def test_main_without_a_folder_fails(tmp_path, monkeypatch, capsys):
    code, out, err = run_main(monkeypatch, capsys, tmp_path / "nowhere")
    assert code == 1
    assert "missing" in err


# AGAINST A SECOND SIMULATION AND A HAND ESTIMATE, TT, 27 C, 2.2 V, 100 NA

AT = ("--corner", "tt", "--at", "temp=27", "--at", "vdd=2.2")


@pytest.fixture(scope="module")
def typical():
    def figures(config, bench, *extra):
        printed = simulate.printed(config, bench, *AT, *extra, root=ROOT)
        assert len(printed) == 1, printed
        return next(iter(printed.values()))

    return {
        "cmr": figures("signoff/ota.toml", "cmr"),
        "gm": figures("signoff/ota.toml", "gm"),
        "dc": figures("signoff/ota.toml", "dc"),
        "tail": figures("signoff/arrays.toml", "tail"),
    }


def test_gm_at_the_middle_against_the_ac_bench(typical):
    # The +-5 mV step reads the tanh's slope about 0.15% low. Gm/Ib is in 1/V, so
    # Gm in uS is Gm/Ib times 0.1 at 100 nA and times 0.01 at 10 nA.
    assert typical["cmr"]["cmr_gm_mid_us"] == pytest.approx(typical["gm"]["gm_ib_100n"] * 0.1, rel=0.01)
    assert typical["cmr"]["cmr_gm_mid_10n_us"] == pytest.approx(typical["gm"]["gm_ib_10n"] * 0.01, rel=0.01)


def test_low_end_against_the_tail_knee_and_the_pair(typical):
    # The tail's current is 1% down at its knee and, with the exponential knee of weak
    # inversion, 10% down ln(10) UT lower. The pair's source follows its gates with
    # slope kappa, so CS reaches that point when Vcm has fallen (CS - V10) / kappa
    # below VDD/2.
    knee_10pct = typical["tail"]["knee_100n_v"] - math.log(10) * thermal_voltage(27.0)
    estimate = VDD / 2 - (typical["gm"]["cs_100n_v"] - knee_10pct) / typical["dc"]["kappa_tanh"]
    assert typical["cmr"]["cmr_low_v"] == pytest.approx(estimate, abs=0.03)
    assert typical["cmr"]["cmr_high_v"] == pytest.approx(VDD)


# A BUILT LAYOUT WITH THE TAIL'S GATE CONTACTS GONE

MUTANT_CONFIG = '''include = "signoff/ota.limits.toml"

[library]
cells = ["ota"]
layout = "build/test_cmr/{cell}.gds"
schematic = "build/spice/{cell}.spice"
parasitics = "rc"

[[bench]]
name = "cmr"
deck = "benches/ota_cmr.sp"
cell = "ota"
post = "build/venv/bin/python -m rocksalt.sizing.cmr"
'''


def test_layout_without_the_tail_gate_contacts_fails():
    import klayout.db as db

    built = ROOT / "build" / "gds" / "ota.gds"
    if not built.exists():
        pytest.fail(f"{built} is not built; run make first")
    layout = db.Layout()
    layout.read(str(built))
    contact, poly = layout.layer(6, 0), layout.layer(5, 0)
    top = layout.cell("tail_n_top")
    removed = 0
    for index in [top.cell_index(), *top.called_cells()]:
        cell = layout.cell(index)
        gates = db.Region(cell.shapes(poly))
        doomed = [shape for shape in cell.shapes(contact).each()
                  if not (gates & db.Region(shape.polygon)).is_empty()]
        for shape in doomed:
            cell.shapes(contact).erase(shape)
        removed += len(doomed)
    assert removed > 0
    folder = ROOT / "build" / "test_cmr"
    folder.mkdir(parents=True, exist_ok=True)
    layout.write(str(folder / "ota.gds"))
    (folder / "mutant.toml").write_text(MUTANT_CONFIG)

    done = subprocess.run(["signoff", "sim", "build/test_cmr/mutant.toml", "cmr", *AT],
                          cwd=ROOT, capture_output=True, text=True)
    text = done.stdout + done.stderr
    assert "the block does not amplify" in text, text[-2000:]
    assert "cmr_low_v" not in text
