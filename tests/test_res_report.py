import pytest

from rocksalt.compiler.units import Unit
from rocksalt.sizing import equations, report
from rocksalt.sizing.simulate import printed

ROOT = report.Path(__file__).resolve().parents[1]


def test_hand_value_at_each_res_corner():
    # 8 x (260 x 48 / 0.506 + 140) Ohm / 2 = 99.2161 kOhm; the corners scale the sheet alone, and
    # 125 C scales the body by 1 + 170e-6 x 98 + 0.4e-6 x 98^2 and the heads by 1 - 950e-6 x 98.
    assert report.res_pair_kohm("typ", 27) == pytest.approx(99.2161, abs=1e-4)
    assert report.res_pair_kohm("wcs", 27) == pytest.approx(109.0817, abs=1e-4)
    assert report.res_pair_kohm("bcs", 27) == pytest.approx(89.3505, abs=1e-4)
    assert report.res_pair_kohm("wcs", 125) == pytest.approx(
        (109.0817 - 0.56) * (1 + 170e-6 * 98 + 0.4e-6 * 98 ** 2) + 0.56 * (1 - 950e-6 * 98), abs=1e-4)


def test_hand_value_against_the_schematic_at_ss():
    """The slowest res corner, wcs at 125 C, from the res_pair bench on the compiler's netlist.

    The kit's rppd widens the body twice by 0.006 um, once in its subcircuit and once by the model's xw,
    so the schematic reads about 1.2% under the hand value.
    """
    runs = printed("signoff/arrays.toml", "res_pair", "--samples", "0", "--corner", "ss", root=ROOT)
    assert runs["ss temp=125"]["ra_kohm"] == pytest.approx(report.res_pair_kohm("wcs", 125), rel=0.02)
    assert runs["ss temp=125"]["rb_kohm"] == pytest.approx(report.res_pair_kohm("wcs", 125), rel=0.02)


def test_res_corners_come_from_the_limits():
    corners = report.res_corners(ROOT / "signoff" / "arrays.toml")
    assert corners["ss"] == ("wcs", 125) and corners["ff"] == ("bcs", -40) and corners["tt"] == ("typ", 27)
    assert corners["sf"] == ("typ", -40)


def test_unknown_res_corner_fails():
    with pytest.raises(KeyError):
        report.unit_resistance_ohm(Unit("rppd", "0.5u", "48u"), "nocorner", 27)


def test_section_needs_every_corner():
    run = {"ra_kohm": 98.1, "rb_kohm": 98.1, "ratio_error_pct": 0.0}
    with pytest.raises(equations.SizingError, match="at ff"):
        report.resistor_section([], {"tt temp=27": run, "ff temp=-40": run}, {"tt temp=27": run},
                                {"tt": ("typ", 27), "ff": ("bcs", -40)})


def test_section_signs_the_ratio_in_both_orders():
    corners = {"tt": ("typ", 27)}
    schematic = {"tt temp=27": {"ra_kohm": 100.0, "rb_kohm": 100.0, "ratio_error_pct": 0.0}}
    high = report.resistor_section(
        [], schematic, {"tt temp=27": {"ra_kohm": 100.5, "rb_kohm": 100.0, "ratio_error_pct": 0.5}}, corners)
    low = report.resistor_section(
        [], schematic, {"tt temp=27": {"ra_kohm": 100.0, "rb_kohm": 100.5, "ratio_error_pct": 0.4975}}, corners)
    assert "+0.5000%" in "\n".join(high)
    assert "-0.4975%" in "\n".join(low)


def test_section_leaves_an_unreadable_sign_open():
    # RA and RB print alike at five digits while the error, printed on its own, is not zero
    corners = {"tt": ("typ", 27)}
    schematic = {"tt temp=27": {"ra_kohm": 107.9, "rb_kohm": 107.9, "ratio_error_pct": 0.0}}
    lines = report.resistor_section(
        [], schematic, {"tt temp=27": {"ra_kohm": 107.9, "rb_kohm": 107.9, "ratio_error_pct": 0.0043}}, corners)
    assert "| +-0.0043% |" in "\n".join(lines)
