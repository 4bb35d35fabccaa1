"""Sizing equations of the wide-range amplifier, fed by the device sweep tables."""

import math
import os
import re
from pathlib import Path

from . import sweeps
from .physics import thermal_voltage

KIT = "ihp-sg13g2"


class SizingError(ValueError):
    pass


def gm(ib, kappa, temp_c):
    """Mead, chapter 5, Simple Transconductance Amplifier, equation 5.6: Gm = Ib / (2kT/(q kappa))."""
    return ib * kappa / (2 * thermal_voltage(temp_c))


def gain_derived(kappa, vn, vp, temp_c):
    """Gm over the output conductance (Ib/2)(1/VN + 1/VP): A = kappa / (UT (1/VN + 1/VP))."""
    return kappa / (thermal_voltage(temp_c) * (1 / vn + 1 / vp))


def gain_mead(kappa, vn, vp, temp_c):
    """Mead, chapter 5, Voltage Output, equation 5.10 with VN and VP in kT/q units."""
    ut = thermal_voltage(temp_c)
    return 1 / ((ut / vn + ut / vp) * 2 / kappa)


def db(ratio):
    return 20 * math.log10(ratio)


def gm_ratio(kappa_low, kappa_high):
    """Gm/Ib at the low bias over Gm/Ib at the high bias; UT cancels at one temperature."""
    return kappa_low / kappa_high


def mismatch_library(kit=KIT, root=None):
    root = Path(root or os.environ.get("PDK_ROOT", ""))
    if kit != KIT:
        raise SizingError(f"kit {kit!r} is not available; the sizing reads {KIT} only")
    return root / kit / "libs.tech" / "ngspice" / "models" / "sg13g2_moshv_mismatch.lib"


def mismatch_coefficients(kit=KIT, root=None):
    """{model: (threshold in V um, factor of mobility in um)} as one-sigma agauss values of the kit."""
    path = mismatch_library(kit, root)
    if not path.exists():
        raise SizingError(f"mismatch library {path} is missing")
    values = dict(re.findall(r"^\.param\s+(\S+)\s*=\s*(\S+)", path.read_text(), re.MULTILINE))
    found = {}
    for model, prefix in (("sg13_hv_nmos", "sg13g2_hv_nmos"), ("sg13_hv_pmos", "sg13g2_hv_pmos")):
        try:
            found[model] = (float(values[f"{prefix}_delvto_mm"]), float(values[f"{prefix}_factuo_mm"]))
        except (KeyError, ValueError):
            raise SizingError(f"mismatch library {path} lacks {prefix}_delvto_mm or {prefix}_factuo_mm") from None
    return found


def pair_offset_sigma(area_um2, threshold_v_um, factor_um, kappa, temp_c):
    """Input offset sigma of a weak-inversion pair, in V, per device of area_um2 of gate."""
    threshold = math.sqrt(2) * threshold_v_um / math.sqrt(area_um2)
    beta = math.sqrt(2) * factor_um / math.sqrt(area_um2) * thermal_voltage(temp_c) / kappa
    return math.hypot(threshold, beta)


def mirror_offset_sigma(area_um2, threshold_v_um, factor_um, kappa_mirror, kappa_pair, temp_c):
    """A 1:1 mirror's current error sigma referred to the pair's input, in V.

    A relative current error e of the mirror shifts the output by e Ib/2, which the pair's
    Gm = kappa_pair Ib / (2 UT) cancels with e UT / kappa_pair at the input.
    """
    ut = thermal_voltage(temp_c)
    threshold = math.sqrt(2) * threshold_v_um / math.sqrt(area_um2) * kappa_mirror / ut
    beta = math.sqrt(2) * factor_um / math.sqrt(area_um2)
    return math.hypot(threshold, beta) * ut / kappa_pair


def combined(*sigmas):
    return math.sqrt(sum(s * s for s in sigmas))


def worst(values, lowest=True):
    """(value, where) of the least or greatest entry of {where: value}."""
    if not values:
        raise SizingError("no value to pick a worst from")
    pick = min if lowest else max
    where = pick(values, key=lambda key: values[key])
    return values[where], where


# DEVICE TABLES

CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPS = (-40, 27, 125)
SUPPLIES = (2.2, 3.3, 3.6)
VDS_LOW, VDS_MID = 0.5, 1.65  # the two drain voltages of the Early-voltage columns


class Tables:
    """Both device tables, with W/L interpolated geometrically between table sizes."""

    def __init__(self, folder="sizing/tables"):
        self.rows = {model: sweeps.load_table(model, folder) for model in ("sg13_hv_nmos", "sg13_hv_pmos")}

    def value(self, column, model, corner, temp_c, l_um, w_over_l, id_na):
        rows = self.rows[model]
        ratios = sorted({round(row["w_um"] / row["l_um"], 6) for row in rows if math.isclose(row["l_um"], l_um)})
        if not ratios:
            raise SizingError(f"{model}: L = {l_um:g} um is not a table length")
        if not ratios[0] <= w_over_l <= ratios[-1]:
            raise SizingError(f"{model}: W/L = {w_over_l:g} lies outside the table's {ratios[0]:g} to {ratios[-1]:g}")
        low = max(r for r in ratios if r <= w_over_l + 1e-9)
        high = min(r for r in ratios if r >= w_over_l - 1e-9)
        at_low = sweeps.lookup(rows, column, model, corner, temp_c, l_um, low, id_na)
        if math.isclose(low, high):
            return at_low
        at_high = sweeps.lookup(rows, column, model, corner, temp_c, l_um, high, id_na)
        share = math.log(w_over_l / low) / math.log(high / low)
        return at_low + share * (at_high - at_low)

    def early(self, model, corner, temp_c, l_um, w_over_l, id_na, vds):
        """Early voltage at vds, linear between the 0.5 V and 1.65 V columns and held flat outside them."""
        low = self.value("va_0p5_v", model, corner, temp_c, l_um, w_over_l, id_na)
        mid = self.value("va_mid_v", model, corner, temp_c, l_um, w_over_l, id_na)
        share = min(max((vds - VDS_LOW) / (VDS_MID - VDS_LOW), 0.0), 1.0)
        return low + share * (mid - low)


class Device:
    """One matched pair of devices, each of units in parallel."""

    def __init__(self, name, role, model, cell, unit_w, unit_l, units):
        self.name, self.role, self.model, self.cell = name, role, model, cell
        self.unit_w, self.unit_l, self.units = unit_w, unit_l, units

    @property
    def w_um(self):
        return self.unit_w * self.units

    @property
    def l_um(self):
        return self.unit_l

    @property
    def w_over_l(self):
        return self.w_um / self.l_um

    @property
    def gate_area_um2(self):
        return self.w_um * self.l_um

    def value(self, tables, column, corner, temp_c, id_na):
        return tables.value(column, self.model, corner, temp_c, self.l_um, self.w_over_l, id_na)

    def early(self, tables, corner, temp_c, id_na, vds):
        return tables.early(self.model, corner, temp_c, self.l_um, self.w_over_l, id_na, vds)


# WIDE-RANGE AMPLIFIER

IB_NA = 100.0
PAIR = Device("Q1, Q2", "input pair, Q1 on INP", "sg13_hv_nmos", "pair_n", 5, 2, 4)
LOAD_ONE = Device("Q3, Q4", "PMOS mirror, Q3 diode on Q1's drain, Q4 output source", "sg13_hv_pmos", "mirror_p",
                  5, 10, 4)
LOAD_TWO = Device("Q5, Q6", "PMOS mirror, Q5 diode on Q2's drain, Q6 feeds Q7", "sg13_hv_pmos", "mirror_p", 5, 10, 4)
SINK = Device("Q7, Q8", "NMOS mirror, Q7 diode, Q8 output sink", "sg13_hv_nmos", "mirror_n", 4, 10, 4)
AMPLIFIER = (PAIR, LOAD_ONE, LOAD_TWO, SINK)
SWING_MARGIN_V = 0.25
OVERDRIVE_V = 0.3


def mirror_error(device, tables, corner, temp_c, id_na, vds_diode, vds_out):
    """Relative excess current of a mirror's output over its diode from their drain voltages."""
    early = device.early(tables, corner, temp_c, id_na, (vds_diode + vds_out) / 2)
    return (vds_out - vds_diode) / early


def amplifier_at(tables, corner, temp_c, vdd, devices=AMPLIFIER, ib_na=IB_NA, tail=None):
    """Predicted figures of the wide-range amplifier with inputs and output at VDD/2.

    tail(corner, temp_c, id_na, vout) gives the tail's Iout/Ibias - 1 with its output at vout;
    without it the tail is taken as exact.
    """
    pair, load_one, load_two, sink = devices
    half = ib_na / 2
    ut = thermal_voltage(temp_c)
    vout = vdd / 2

    # Tail output at the pair's common source, at Ib and at Ib / 10
    tail_errors = {}
    for current in (ib_na, ib_na / 10):
        common_source = vdd / 2 - pair.value(tables, "vgs_v", corner, temp_c, current / 2)
        tail_errors[current] = tail(corner, temp_c, current, common_source) if tail else 0.0
    kappa_pair = pair.value(tables, "kappa", corner, temp_c, half)
    vn = sink.early(tables, corner, temp_c, half, vout)
    vp = load_one.early(tables, corner, temp_c, half, vdd - vout)

    coefficients = mismatch_coefficients()
    threshold_n, factor_n = coefficients["sg13_hv_nmos"]
    threshold_p, factor_p = coefficients["sg13_hv_pmos"]
    sigmas = {
        pair.name: pair_offset_sigma(pair.gate_area_um2, threshold_n, factor_n, kappa_pair, temp_c),
        load_one.name: mirror_offset_sigma(load_one.gate_area_um2, threshold_p, factor_p,
                                           load_one.value(tables, "kappa", corner, temp_c, half), kappa_pair, temp_c),
        load_two.name: mirror_offset_sigma(load_two.gate_area_um2, threshold_p, factor_p,
                                           load_two.value(tables, "kappa", corner, temp_c, half), kappa_pair, temp_c),
        sink.name: mirror_offset_sigma(sink.gate_area_um2, threshold_n, factor_n,
                                       sink.value(tables, "kappa", corner, temp_c, half), kappa_pair, temp_c),
    }

    # Iout = I1 (1 + e34) - I2 (1 + e56)(1 + e78), and the input nulls it with -error UT / kappa.
    vsg = load_one.value(tables, "vgs_v", corner, temp_c, half)
    vgs_sink = sink.value(tables, "vgs_v", corner, temp_c, half)
    e34 = mirror_error(load_one, tables, corner, temp_c, half, vsg, vdd - vout)
    e56 = mirror_error(load_two, tables, corner, temp_c, half, vsg, vdd - vgs_sink)
    e78 = mirror_error(sink, tables, corner, temp_c, half, vgs_sink, vout)
    error = (1 + e34) - (1 + e56) * (1 + e78)
    systematic = -error * ut / kappa_pair

    # Overdriven, one output device carries all of Ib with SWING_MARGIN_V across it.
    share = math.tanh(kappa_pair * OVERDRIVE_V / (2 * ut))
    saturation = 1 - math.exp(-SWING_MARGIN_V / ut)
    vsg_full = load_one.value(tables, "vgs_v", corner, temp_c, ib_na)
    vgs_full = sink.value(tables, "vgs_v", corner, temp_c, ib_na)
    sourcing = share * saturation * (1 + mirror_error(load_one, tables, corner, temp_c, ib_na, vsg_full,
                                                       SWING_MARGIN_V))
    sinking = share * saturation * (1 + mirror_error(load_two, tables, corner, temp_c, ib_na, vsg_full,
                                                     vdd - vgs_full)) \
        * (1 + mirror_error(sink, tables, corner, temp_c, ib_na, vgs_full, SWING_MARGIN_V))
    supply = max(2 + (e34 + e56) / 4, 2 + mirror_error(load_one, tables, corner, temp_c, ib_na, vsg_full, vout)) \
        + tail_errors[ib_na]

    return {
        "kappa_pair": kappa_pair,
        "vn": vn,
        "vp": vp,
        "gain": gain_derived(kappa_pair, vn, vp, temp_c),
        "gain_510": gain_mead(kappa_pair, vn, vp, temp_c),
        "gm_ratio": gm_ratio(pair.value(tables, "kappa", corner, temp_c, half / 10), kappa_pair)
        * (1 + tail_errors[ib_na / 10]) / (1 + tail_errors[ib_na]),
        "tail_errors": tail_errors,
        "gm_s": gm(ib_na * 1e-9, kappa_pair, temp_c),
        "offset_sigmas": sigmas,
        "offset_sigma": combined(*sigmas.values()),
        "mirror_errors": {"Q3, Q4": e34, "Q5, Q6": e56, "Q7, Q8": e78},
        "offset_systematic": systematic,
        "swing": min(sourcing, sinking),
        "supply_ratio": supply,
        "pair_ic": pair.value(tables, "ic", corner, temp_c, half),
    }


def conditions():
    return [(corner, temp_c, vdd) for corner in CORNERS for temp_c in TEMPS for vdd in SUPPLIES]


def over_corners(tables, devices=AMPLIFIER, ib_na=IB_NA, tail=None):
    return {where: amplifier_at(tables, *where, devices=devices, ib_na=ib_na, tail=tail) for where in conditions()}


def simple_amplifier(tables, corner, temp_c, vdd, ib_na=IB_NA):
    """The one-stage check amplifier: PAIR with a PMOS mirror load, output at VDD/2."""
    load = LOAD_ONE
    half = ib_na / 2
    kappa_pair = PAIR.value(tables, "kappa", corner, temp_c, half)
    source = vdd / 2 - PAIR.value(tables, "vgs_v", corner, temp_c, half)
    vn = PAIR.early(tables, corner, temp_c, half, vdd / 2 - source)
    vp = load.early(tables, corner, temp_c, half, vdd / 2)
    coefficients = mismatch_coefficients()
    threshold_n, factor_n = coefficients["sg13_hv_nmos"]
    threshold_p, factor_p = coefficients["sg13_hv_pmos"]
    sigma = combined(
        pair_offset_sigma(PAIR.gate_area_um2, threshold_n, factor_n, kappa_pair, temp_c),
        mirror_offset_sigma(load.gate_area_um2, threshold_p, factor_p,
                            load.value(tables, "kappa", corner, temp_c, half), kappa_pair, temp_c))
    return {"gain": gain_derived(kappa_pair, vn, vp, temp_c), "gm_s": gm(ib_na * 1e-9, kappa_pair, temp_c),
            "offset_sigma": sigma, "vn": vn, "vp": vp, "kappa_pair": kappa_pair}
