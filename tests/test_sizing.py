import math
import re
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

from rocksalt.sizing import equations


def test_thermal_voltage_at_room_temperature():
    assert equations.thermal_voltage(27) == pytest.approx(0.025865, rel=1e-4)


def test_gm_equation_5_6():
    # Ib = 100 nA, kappa = 0.7, UT = 25.865 mV: Gm = 100n x 0.7 / 51.73 mV = 1.353 uS
    assert equations.gm(100e-9, 0.7, 27) == pytest.approx(1.3532e-6, rel=1e-3)


def test_gain_forms_differ_by_two():
    # kappa 0.61, VN 63 V, VP 240 V at 27 C: 0.61 / (25.865 mV x 0.020040) = 1176.8, 61.4 dB;
    # equation 5.10 gives half of it, 55.4 dB (design review R1).
    derived = equations.gain_derived(0.61, 63, 240, 27)
    mead = equations.gain_mead(0.61, 63, 240, 27)
    assert equations.db(derived) == pytest.approx(61.4, abs=0.05)
    assert equations.db(mead) == pytest.approx(55.4, abs=0.05)
    assert derived / mead == pytest.approx(2)


def test_pair_offset_against_pelgrom():
    # sqrt(2) x 7 mV um / sqrt(40 um2) = 1.565 mV; the mobility term adds about 0.04 mV
    sigma = equations.pair_offset_sigma(40, 0.007, 0.005, 0.7, 27)
    assert sigma == pytest.approx(1.5657e-3, rel=0.01)
    assert sigma > math.sqrt(2) * 0.007 / math.sqrt(40)


def test_mirror_offset_in_weak_inversion_equals_its_threshold_term():
    # With kappa_mirror = kappa_pair and no mobility term, the input-referred sigma is the mirror's delta Vt
    sigma = equations.mirror_offset_sigma(160, 0.0045, 0.0, 0.6, 0.6, 27)
    assert sigma == pytest.approx(math.sqrt(2) * 0.0045 / math.sqrt(160), rel=1e-6)


def test_mismatch_coefficients_from_the_kit():
    found = equations.mismatch_coefficients()
    assert found["sg13_hv_nmos"] == (0.007, 0.005)
    assert found["sg13_hv_pmos"] == (0.0045, 0.004)


def test_wrong_kit_fails():
    with pytest.raises(equations.SizingError, match="nokit"):
        equations.mismatch_coefficients("nokit")


def test_missing_mismatch_library_fails(tmp_path):
    with pytest.raises(equations.SizingError, match="missing"):
        equations.mismatch_coefficients(root=tmp_path)


@pytest.mark.parametrize("values, lowest, expected", [
    ({"tt": 2.0, "ss": 1.0}, True, (1.0, "ss")),
    ({"ss": 1.0, "tt": 2.0}, True, (1.0, "ss")),
    ({"tt": 2.0, "ss": 1.0}, False, (2.0, "tt")),
    ({"ss": 1.0, "tt": 2.0}, False, (2.0, "tt")),
])
def test_worst_in_either_order(values, lowest, expected):
    assert equations.worst(values, lowest) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(equations.SizingError):
        equations.worst({})


# TABLES AND THE CHECK AMPLIFIER

@pytest.fixture(scope="module")
def tables():
    return equations.Tables()


def test_wl_between_table_sizes_lies_between_their_values(tables):
    low = tables.value("kappa", "sg13_hv_nmos", "tt", 27, 10, 1, 50)
    high = tables.value("kappa", "sg13_hv_nmos", "tt", 27, 10, 2, 50)
    middle = tables.value("kappa", "sg13_hv_nmos", "tt", 27, 10, 1.6, 50)
    assert min(low, high) < middle < max(low, high)


@pytest.mark.parametrize("l_um, w_over_l, words", [(3, 2, "not a table length"), (10, 25, "outside")])
def test_size_off_the_table_fails(tables, l_um, w_over_l, words):
    with pytest.raises(equations.SizingError, match=words):
        tables.value("kappa", "sg13_hv_nmos", "tt", 27, l_um, w_over_l, 50)


def test_early_voltage_between_the_two_columns(tables):
    low = tables.early("sg13_hv_nmos", "tt", 27, 10, 1, 50, 0.5)
    mid = tables.early("sg13_hv_nmos", "tt", 27, 10, 1, 50, 1.65)
    between = tables.early("sg13_hv_nmos", "tt", 27, 10, 1, 50, 1.075)
    assert between == pytest.approx((low + mid) / 2)
    assert tables.early("sg13_hv_nmos", "tt", 27, 10, 1, 50, 3.0) == mid


def test_two_kappas_agree(tables):
    # The tanh bench runs pair_n with its source near ground, the table's bias: 50 nA per side, L = 2 um, W/L = 10
    from rocksalt.sizing import tanh_kappa
    from rocksalt.primitives import pair_n

    import tempfile
    from pathlib import Path

    with tempfile.TemporaryDirectory() as folder:
        netlist = Path(folder) / "pair_n.spice"
        netlist.write_text(pair_n().netlist())
        result = tanh_kappa.measure(netlist=netlist, runs=Path(folder) / "runs")
    table = equations.PAIR.value(tables, "kappa", "tt", 27, 50)
    assert result.intercepts.kappa == pytest.approx(table, rel=0.10)


def test_prediction_against_signoff_sim(tables):
    from rocksalt.sizing.report import AGREEMENT, simulated_check

    predicted = equations.simple_amplifier(tables, "tt", 27, 3.3)
    simulated = simulated_check()
    for figure in ("gain", "gm_s", "offset_sigma"):
        assert predicted[figure] == pytest.approx(simulated[figure], rel=AGREEMENT), figure


# BODY EFFECT IN THE REPORT

def bench(kappa, vcm, source_v):
    return SimpleNamespace(vcm=vcm, vsource_origin=source_v, intercepts=SimpleNamespace(kappa=kappa))


@pytest.mark.parametrize("table, near_ground, common_mode, words", [
    # 0.84 / 0.70 = 1.20 and 0.84 / 0.75 = 1.12
    (0.70, 0.75, 0.84, "gives 0.8400 there, about 20% above the table's 0.7000 and 12% above the same bench"),
    # 0.72 / 0.80 = 0.90 and 0.72 / 0.78 = 0.923
    (0.80, 0.78, 0.72, "gives 0.7200 there, about 10% below the table's 0.8000 and 8% below the same bench"),
])
def test_body_effect_figure_follows_the_kappas(table, near_ground, common_mode, words):
    from rocksalt.sizing.report import body_effect

    text = body_effect(table, bench(near_ground, 0.55, 0.069), bench(common_mode, 1.65, 0.933))
    assert words in text
    assert "inputs sit at 1.65 V and the pair's source 0.93 V above its bulk" in text
    assert "with its source at 69 mV." in text


def test_body_effect_in_the_document_follows_its_own_kappas():
    text = (Path(__file__).resolve().parents[1] / "doc" / "sizing.md").read_text()
    found = re.search(r"gives (0\.\d{4}) there, about (\d+)% (above|below) the table's (0\.\d{4}) and (\d+)% "
                      r"(above|below) the same bench with its source at (\d+) mV", text)
    assert found, "the body-effect sentence is missing from doc/sizing.md"
    common_mode, to_table, table_sense, table, to_near, near_sense, source_mv = found.groups()
    slope_row = re.search(r"^\| slope of ln\(Id\) .* \| (0\.\d{4}) \|$", text, re.MULTILINE)
    near_row = re.search(rf"^\| tanh intercepts, .* source at {source_mv} mV \| (0\.\d{{4}}) \|$", text, re.MULTILINE)
    assert slope_row.group(1) == table
    sign = {"above": 1, "below": -1}
    assert round((float(common_mode) / float(table) - 1) * 100) == sign[table_sense] * int(to_table)
    assert round((float(common_mode) / float(near_row.group(1)) - 1) * 100) == sign[near_sense] * int(to_near)


def test_sweeps_load_without_the_sizing_equations():
    code = "import sys, rocksalt.sizing.sweeps; print('rocksalt.sizing.equations' in sys.modules)"
    done = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, check=True)
    assert done.stdout.strip() == "False"


@pytest.mark.parametrize("text, words", [("ss temp=125 vdd=2.2", "ss, 125 C, 2.2 V"),
                                         ("tt temp=-40 vdd=3.6", "tt, -40 C, 3.6 V")])
def test_bench_conditions_in_the_page_words(text, words):
    from rocksalt.sizing.report import bench_where

    assert bench_where(text) == words


@pytest.mark.parametrize("text", ["ss", "ss temp125 vdd=2.2", "ss temp=hot vdd=2.2"])
def test_garbled_bench_conditions_fail(text):
    from rocksalt.sizing.report import bench_where

    with pytest.raises((KeyError, ValueError)):
        bench_where(text)
