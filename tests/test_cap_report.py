import pytest

from rocksalt.compiler.units import Unit
from rocksalt.primitives import load_caps
from rocksalt.sizing import equations, report
from rocksalt.sizing.simulate import printed

ROOT = report.Path(__file__).resolve().parents[1]


def load_caps_pf(cap, temp_c):
    return 16 * report.unit_capacitance_ff(load_caps().unit, cap, temp_c) / 1000


def test_hand_value_at_each_cap_corner():
    # 16 x (1.5 x 497.7361 + 0.04 x 89.24) fF = 12.0028 pF; wcs scales the area term alone,
    # 16 x (1.65 x 497.7361 + 3.5696) fF = 13.1973 pF, and 125 C adds 3.6e-6 x 98 + 2e-9 x 98^2.
    assert load_caps_pf("typ", 27) == pytest.approx(12.0028, abs=1e-4)
    assert load_caps_pf("wcs", 27) == pytest.approx(13.1973, abs=1e-4)
    assert load_caps_pf("bcs", 27) == pytest.approx(10.8082, abs=1e-4)
    assert load_caps_pf("wcs", 125) == pytest.approx(13.1973 * (1 + 3.6e-6 * 98 + 2e-9 * 98 ** 2), abs=1e-4)


def test_hand_value_against_the_schematic_at_ss():
    """The worst corner of the C rows, wcs at 125 C, from the caps bench on the compiler's netlist."""
    runs = printed("signoff/arrays.toml", "caps", "--samples", "0", "--corner", "ss", root=ROOT)
    assert runs["ss"]["c1_pf"] == pytest.approx(load_caps_pf("wcs", 125), rel=0.002)
    assert runs["ss"]["c2_pf"] == pytest.approx(load_caps_pf("wcs", 125), rel=0.002)


def test_cap_corners_come_from_the_limits():
    corners = report.cap_corners(ROOT / "signoff" / "arrays.toml")
    assert corners["ss"] == ("wcs", 125) and corners["ff"] == ("bcs", -40) and corners["tt"] == ("typ", 27)


def test_unknown_cap_corner_fails():
    with pytest.raises(KeyError):
        report.unit_capacitance_ff(Unit("cmim", "5u", "5u"), "nocorner", 27)


def test_section_needs_every_corner():
    footprints = []
    run = {"c1_pf": 12.2, "c2_pf": 12.2, "ratio_error_pct": 0.0}
    with pytest.raises(equations.SizingError, match="at ff"):
        report.capacitor_section(footprints, {"tt": run, "ff": run}, {"tt": run}, {"tt": ("typ", 27), "ff": ("bcs", -40)})


def test_section_signs_the_ratio_in_both_orders():
    corners = {"tt": ("typ", 27)}
    schematic = {"tt": {"c1_pf": 12.0, "c2_pf": 12.0}}
    high = report.capacitor_section([], schematic, {"tt": {"c1_pf": 12.06, "c2_pf": 12.0, "ratio_error_pct": 0.5}},
                                    corners)
    low = report.capacitor_section([], schematic, {"tt": {"c1_pf": 12.0, "c2_pf": 12.06, "ratio_error_pct": 0.498}},
                                   corners)
    assert "+0.500%" in "\n".join(high)
    assert "-0.498%" in "\n".join(low)
