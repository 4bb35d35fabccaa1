import math
from dataclasses import replace

import pytest

from rocksalt.primitives import tail_bottom, tail_top
from rocksalt.sizing import equations, simulate, tail


@pytest.fixture(scope="module")
def tables():
    return equations.Tables()


@pytest.fixture(scope="module")
def composite():
    return tail.of_primitives(tail_bottom(), tail_top())


def test_composite_of_the_drawn_arrays(composite):
    # Two stacks of two 1u x 10u units under two 10u x 1u units: 2u x 20u under 20u x 1u
    assert composite.bottom_ratio == pytest.approx(0.1)
    assert composite.top_ratio == pytest.approx(20)


def test_arrays_with_unequal_devices_fail():
    with pytest.raises(equations.SizingError, match="same units"):
        tail.of_primitives(replace(tail_bottom(), pattern="DABBD", ratio="1:2"), tail_top())


@pytest.mark.parametrize("text", ["10", "10n", "u"])
def test_size_not_in_um_fails(text):
    with pytest.raises((equations.SizingError, ValueError)):
        tail.microns(text)


def test_current_at_a_table_point_is_that_point(tables):
    vgs = tables.value("vgs_v", tail.MODEL, "tt", 27, 10, 0.1, 50)
    assert tail.current_at(tables, "tt", 27, 10, 0.1, vgs) == pytest.approx(50, rel=1e-6)


def test_current_below_the_table_falls_with_kappa(tables):
    vgs = tables.value("vgs_v", tail.MODEL, "tt", 27, 10, 0.1, 5)
    kappa = tables.value("kappa_wi", tail.MODEL, "tt", 27, 10, 0.1, 5)
    step = 0.1
    expected = 5 * math.exp(-step * kappa / equations.thermal_voltage(27))
    assert tail.current_at(tables, "tt", 27, 10, 0.1, vgs - step) == pytest.approx(expected, rel=1e-9)


def test_current_above_the_table_fails(tables):
    with pytest.raises(equations.SizingError, match="above the table"):
        tail.current_at(tables, "tt", 27, 10, 0.1, 3.0)


@pytest.mark.parametrize("vout, sign", [(0.35, -1), (1.2, 1)])
def test_error_follows_the_output_voltage(tables, composite, vout, sign):
    # Below the reference's gate voltage the output carries less than Ibias, above it more.
    assert math.copysign(1, tail.error(tables, composite, "tt", 27, 100, vout)) == sign


def test_output_resistance_rises_as_the_current_falls(tables, composite):
    high = tail.output_resistance(tables, composite, "tt", 27, 100)
    low = tail.output_resistance(tables, composite, "tt", 27, 10)
    assert 5 < low / high < 20


def test_output_resistance_against_signoff_sim(tables, composite):
    # Rout = ro_bottom (gm + gmb) ro_top, against the tail bench on the compiler's netlist at tt, 27 C
    figures = simulate.printed("signoff/arrays.toml", "tail", "--corner", "tt")["tt temp=27 vdd=3.3"]
    for current in (100, 10):
        hand = tail.output_resistance(tables, composite, "tt", 27, current)
        assert hand == pytest.approx(figures[f"rout_{current}n_gohm"] * 1e9, rel=0.3), current
        error = tail.error(tables, composite, "tt", 27, current, 0.35) * 100
        assert -error == pytest.approx(figures[f"error_{current}n_pct"], rel=0.3), current


@pytest.mark.parametrize("text, words", [
    ("tail tt temp=27 vdd=3.3: error_100n_pct=0.1, rout_100n_gohm=abc\n", "garbled figure"),
    ("tail tt temp=27 vdd=3.3: error_100n_pct 0.1\n", "garbled figure"),
    ("row tail_error_100n, met\n", "printed no figures"),
])
def test_garbled_printout_fails(text, words):
    with pytest.raises(simulate.SimulateError, match=words):
        simulate.parse_printed(text, "tail")


def test_printout_read_back():
    text = ("tail tt temp=27 vdd=3.3: error_100n_pct=0.10102, rout_100n_gohm=3.3707\n"
            "tail tt temp=-40 vdd=2.2: error_100n_pct=0.12262, rout_100n_gohm=3.2399\n")
    found = simulate.parse_printed(text, "tail")
    assert found["tt temp=-40 vdd=2.2"]["rout_100n_gohm"] == 3.2399
    assert found["tt temp=27 vdd=3.3"] == {"error_100n_pct": 0.10102, "rout_100n_gohm": 3.3707}
