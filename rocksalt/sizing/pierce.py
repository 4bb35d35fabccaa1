"""Hand sizing of the Pierce oscillator: critical gm, start-up current, sink ratio, rectifier ratio,
pseudo-resistors and filter time constant, from the crystal and the kit's figures."""

import argparse
import math
import sys

from . import equations
from .physics import thermal_voltage
from .report import unit_capacitance_ff
from ..primitives import load_caps

# CRYSTAL, IN THE BENCHES
FS_HZ = 32768.0
RM_OHM = 70e3
CM_F = 3.0e-15
C0_F = 1.3e-12
OMEGA = 2 * math.pi * FS_HZ

# DESIGN
LOAD_F = 12e-12  # each of C1 and C2, as load_caps draws them
MARGIN = 5.0  # the locked margin row
REGULATOR_NA = 10.0  # the regulator amplifier's bias
SINK_RATIO = 32  # N of the sink mirror
STARTUP_NA = SINK_RATIO * REGULATOR_NA
FLOOR_NA = 1.0
TARGET_MV = 200.0
CORE = ("sg13_hv_pmos", 2.0, 50.0)  # model, L in um, W/L
TABLE_WIDEST_W_OVER_L = 20.0  # at L = 2 um
CAP_AREA_SCALE = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}  # the cap corners of cornerCAP.lib


class PierceError(ValueError):
    pass


def lmotional_h(cm=CM_F, fs=FS_HZ):
    return 1 / ((2 * math.pi * fs) ** 2 * cm)


def negative_resistance(gm, c1=LOAD_F, c2=LOAD_F, c0=C0_F, omega=OMEGA):
    """-Re(Z) that a transconductor gm with C1, C2 and C0 shows the motional branch."""
    if min(c1, c2, c0) <= 0 or gm < 0:
        raise PierceError(f"gm {gm!r}, C1 {c1!r}, C2 {c2!r} and C0 {c0!r} must be positive")
    return gm * c1 * c2 / ((c1 * c2 + c0 * (c1 + c2)) ** 2 * omega ** 2)


def critical_gm(c1=LOAD_F, c2=LOAD_F, c0=C0_F, rm=RM_OHM, omega=OMEGA):
    """gm at which -Re(Z) equals Rm."""
    return rm / negative_resistance(1.0, c1, c2, c0, omega)


def load_at(cap, temp_c=27):
    """C1 or C2 of load_caps at a cap corner, from the kit's area and perimeter figures."""
    if cap not in CAP_AREA_SCALE:
        raise PierceError(f"cap corner {cap!r} is not one of {', '.join(CAP_AREA_SCALE)}")
    cell = load_caps()
    return cell.pattern.count("A") * unit_capacitance_ff(cell.unit, cap, temp_c) * 1e-15


def startup_na(kappa, temp_c, cap="wcs", margin=MARGIN):
    """Core current that gives the margin in weak inversion, gm = kappa I / UT."""
    load = load_at(cap)
    return margin * critical_gm(load, load) * thermal_voltage(temp_c) / kappa * 1e9


def margin_at(current_na, kappa, temp_c, cap="typ"):
    load = load_at(cap)
    gm = kappa * current_na * 1e-9 / thermal_voltage(temp_c)
    return negative_resistance(gm, load, load) / RM_OHM


def bessel_i0(x, terms=40):
    return sum((x / 2) ** (2 * k) / math.factorial(k) ** 2 for k in range(terms))


def rectifier_ratio(amplitude_mv, kappa, temp_c):
    """Size ratio M of the reference rectifier at which the loop settles: I0(kappa V1 / UT) = M."""
    return bessel_i0(kappa * amplitude_mv * 1e-3 / thermal_voltage(temp_c))


def amplitude_mv(ratio, kappa, temp_c):
    """Peak amplitude at XI that a rectifier ratio sets, by bisection on I0."""
    if ratio <= 1:
        raise PierceError(f"rectifier ratio {ratio!r} must be above 1")
    low, high = 0.0, 60.0
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if bessel_i0(middle) < ratio else (low, middle)
    return (low + high) / 2 * thermal_voltage(temp_c) / kappa * 1e3


def bessel_i1(x, terms=40):
    return sum((x / 2) ** (2 * k + 1) / (math.factorial(k) * math.factorial(k + 1)) for k in range(terms))


def settled_core_na(ratio, kappa, temp_c, cap="typ"):
    """Core current at which the large-signal gm, gm 2 I1(x) / (x I0(x)), equals the critical gm."""
    load = load_at(cap)
    x = kappa * amplitude_mv(ratio, kappa, temp_c) * 1e-3 / thermal_voltage(temp_c)
    gm = critical_gm(load, load) * x * bessel_i0(x) / (2 * bessel_i1(x))
    return gm * thermal_voltage(temp_c) / kappa * 1e9


def settled_supply_na(core_na, design):
    """Core, the sink's diode and the fixed branches: each amplifier draws twice its bias, and the
    PMOS bias diode, floor, replica feed and rectifier feeds their own currents."""
    fixed = 2 * design["regulator_na"] + 2 * design["filter_bias_a"] * 1e9 + design["pb_na"] \
        + design["replica_feed_na"] + 2 * design["rectifier_feed_na"]
    return core_na * (1 + 1 / SINK_RATIO) + fixed


def pseudo_resistance(replica_a, temp_c):
    """A pseudo-resistor at small drain-source voltage with the gate of a replica carrying replica_a: UT / I."""
    if replica_a <= 0:
        raise PierceError(f"replica current {replica_a!r} must be above zero")
    return thermal_voltage(temp_c) / replica_a


def core_kappa(tables, corner, temp_c, current_na):
    """Weak-inversion kappa of the core at current_na, read at the table's widest W/L of the core's L
    and the same current per square, since the tables stop short of W/L = 50."""
    model, l_um, w_over_l = CORE
    widest = TABLE_WIDEST_W_OVER_L
    return tables.value("kappa_wi", model, corner, temp_c, l_um, widest, current_na * widest / w_over_l)


def follower_tau(capacitance, bias_a, kappa, temp_c):
    """The amplifier as a follower on a capacitor: tau = C / Gm with Gm = kappa Ib / (2 UT)."""
    return capacitance / equations.gm(bias_a, kappa, temp_c)


def rows(tables, design):
    """Hand figures at every corner and temperature, each as {name: value}."""
    found = {}
    for corner in equations.CORNERS:
        cap = {"ss": "wcs", "ff": "bcs"}.get(corner, "typ")
        for temp_c in equations.TEMPS:
            kappa = core_kappa(tables, corner, temp_c, 100.0)
            pair = tables.value("kappa_wi", "sg13_hv_nmos", corner, temp_c, 2.0, 2.5, 5.0)
            filter_f = design["filter_units"] * unit_capacitance_ff(load_caps().unit, cap, temp_c) * 1e-15
            found[corner, temp_c] = {
                "kappa": kappa,
                "critical_gm_us": critical_gm(load_at(cap), load_at(cap)) * 1e6,
                "startup_needed_na": startup_na(kappa, temp_c, cap),
                "margin": margin_at(design["startup_na"], kappa, temp_c, cap),
                "amplitude_mv": amplitude_mv(design["rectifier_ratio"], kappa, temp_c),
                "bias_gohm": pseudo_resistance(design["bias_replica_a"], temp_c) / 1e9,
                "filter_tau_ms": follower_tau(filter_f, design["filter_bias_a"], pair, temp_c) * 1e3,
            }
            core = settled_core_na(design["rectifier_ratio"], kappa, temp_c, cap)
            found[corner, temp_c]["settled_core_na"] = core
            found[corner, temp_c]["settled_supply_na"] = settled_supply_na(core, design)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rocksalt.sizing.pierce")
    parser.add_argument("--tables", default="sizing/tables")
    args = parser.parse_args(argv)
    try:
        tables = equations.Tables(args.tables)
        found = rows(tables, DESIGN)
    except (equations.SizingError, PierceError) as error:
        print(f"pierce sizing: error: {error}", file=sys.stderr)
        return 1
    print(f"critical gm {critical_gm() * 1e6:.3f} uS typical, {critical_gm(load_at('wcs'), load_at('wcs')) * 1e6:.3f} uS at wcs")
    for (corner, temp_c), values in found.items():
        print(f"{corner} {temp_c:g} C: " + ", ".join(f"{name}={value:.4g}" for name, value in values.items()))
    return 0


DESIGN = {
    "startup_na": STARTUP_NA,
    "rectifier_ratio": 44.0,  # pierce_rect, 1:44
    "bias_replica_a": 1e-9,  # pierce_nrep_out, all of the 1 nA in NR
    "filter_bias_a": 12e-9,  # 12 units of pierce_pbias
    "filter_units": 4,  # cap_cmim units of pierce_caps on XF
    "regulator_na": REGULATOR_NA,
    "pb_na": 10.0,  # the PMOS bias diode
    "replica_feed_na": 1.0,
    "rectifier_feed_na": 0.5,
}


if __name__ == "__main__":
    sys.exit(main())
