import math

import pytest

from rocksalt.sizing import pierce
from rocksalt.sizing.physics import thermal_voltage


def test_critical_gm_by_hand():
    # (144 + 1.3 x 24)^2 = 175.2^2 (pF^2), so gm = 70k x (2 pi 32768)^2 x 175.2^2 / 144 x 1e-12 = 0.6325 uS
    assert pierce.critical_gm(12e-12, 12e-12, 1.3e-12) == pytest.approx(0.6325e-6, rel=1e-3)


def test_negative_resistance_scales_with_gm_and_falls_with_c0():
    base = pierce.negative_resistance(1e-6, 12e-12, 12e-12, 1.3e-12)
    assert pierce.negative_resistance(2e-6, 12e-12, 12e-12, 1.3e-12) == pytest.approx(2 * base)
    assert pierce.negative_resistance(1e-6, 12e-12, 12e-12, 2.6e-12) < base
    assert pierce.negative_resistance(1e-6, 10e-12, 14e-12) == pytest.approx(pierce.negative_resistance(1e-6, 14e-12, 10e-12))


def test_margin_just_past_the_row():
    gm = 5 * pierce.critical_gm()
    assert pierce.negative_resistance(gm) / pierce.RM_OHM == pytest.approx(5.0)
    assert pierce.negative_resistance(gm * 0.999) / pierce.RM_OHM < 5.0


def test_startup_current_gives_the_margin():
    needed = pierce.startup_na(0.61, 125, "wcs")
    assert pierce.margin_at(needed, 0.61, 125, "wcs") == pytest.approx(pierce.MARGIN)


def test_load_caps_at_the_cap_corners():
    assert pierce.load_at("typ") == pytest.approx(12.003e-12, rel=1e-3)
    assert pierce.load_at("wcs") > pierce.load_at("typ") > pierce.load_at("bcs")
    with pytest.raises(pierce.PierceError, match="nocorner"):
        pierce.load_at("nocorner")


def test_bessel_and_the_rectifier_ratio():
    assert pierce.bessel_i0(0.0) == 1.0
    assert pierce.bessel_i0(1.0) == pytest.approx(1.2660659)
    ratio = pierce.rectifier_ratio(200, 0.65, 27)
    assert pierce.amplitude_mv(ratio, 0.65, 27) == pytest.approx(200, rel=1e-6)
    assert pierce.amplitude_mv(ratio, 0.65, 125) > 200  # the amplitude follows UT
    with pytest.raises(pierce.PierceError):
        pierce.amplitude_mv(1.0, 0.65, 27)


def test_pseudo_resistance_follows_ut():
    assert pierce.pseudo_resistance(26e-12, 27) == pytest.approx(thermal_voltage(27) / 26e-12)
    ratio = pierce.pseudo_resistance(1e-9, 125) / pierce.pseudo_resistance(1e-9, -40)
    assert ratio == pytest.approx((125 + 273.15) / (-40 + 273.15), rel=1e-3)
    with pytest.raises(pierce.PierceError):
        pierce.pseudo_resistance(0.0, 27)


def test_motional_inductance():
    assert pierce.lmotional_h() == pytest.approx(7.86e3, rel=0.01)
    assert math.isclose(1 / (2 * math.pi * math.sqrt(pierce.lmotional_h() * pierce.CM_F)), pierce.FS_HZ)


def test_follower_filter_time_constant():
    # 16.5 pF x 2 x 25.865 mV / (0.65 x 3 nA) = 0.4377 ms
    assert pierce.follower_tau(16.5e-12, 3e-9, 0.65, 27) == pytest.approx(0.4377e-3, rel=1e-3)
    assert pierce.follower_tau(16.5e-12, 3e-9, 0.65, 125) > pierce.follower_tau(16.5e-12, 3e-9, 0.65, -40)


def test_settled_core_current_by_hand():
    assert pierce.bessel_i1(1.0) == pytest.approx(0.5651591)
    # I0(x) = 44 at x = 5.53, where x I0 / (2 I1) = 3.06, so the core needs 3.06 times the
    # critical gm: 0.6327 uS x 3.06 x 25.865 mV / 0.65 = 77.0 nA
    assert pierce.settled_core_na(44.0, 0.65, 27) == pytest.approx(77.0, rel=0.01)
    assert pierce.settled_supply_na(73.0, pierce.DESIGN) == pytest.approx(73.0 * (1 + 1 / 32) + 56.0)  # 20 + 24 + 10 + 1 + 1
