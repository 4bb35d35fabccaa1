"""The cascoded tail's error and output resistance from the device tables."""

import math
from dataclasses import dataclass

from .equations import SizingError
from .physics import thermal_voltage
from .sweeps import CURRENTS_NA

MODEL = "sg13_hv_nmos"


@dataclass(frozen=True)
class Composite:
    """One branch of the self-cascode: a long bottom device under a wide top device, gates tied."""
    bottom_w: float  # unit W (um)
    bottom_l: float  # unit L (um), the table length
    bottom_series: int  # units in series in each stack
    bottom_stacks: int  # stacks in parallel
    top_w: float
    top_l: float
    top_units: int

    @property
    def bottom_ratio(self):
        return self.bottom_w * self.bottom_stacks / (self.bottom_l * self.bottom_series)

    @property
    def top_ratio(self):
        return self.top_w * self.top_units / self.top_l

    @property
    def unit_ratio(self):
        return self.bottom_w / self.bottom_l


def of_primitives(bottom, top):
    """The composite of the tail's two arrays, each device holding the same number of positions."""
    positions = {label: len(bottom.parsed().positions(label)) for label in bottom.parsed().labels}
    tops = {label: len(top.parsed().positions(label)) for label in top.parsed().labels}
    if len(set(positions.values())) != 1 or len(set(tops.values())) != 1:
        raise SizingError(f"tail arrays {bottom.name} and {top.name} must give every device the same units")
    return Composite(bottom_w=microns(bottom.unit.w), bottom_l=microns(bottom.unit.l), bottom_series=bottom.series,
                     bottom_stacks=next(iter(positions.values())), top_w=microns(top.unit.w), top_l=microns(top.unit.l),
                     top_units=next(iter(tops.values())))


def microns(text):
    if not text.endswith("u"):
        raise SizingError(f"size {text!r} is not in um")
    return float(text[:-1])


def current_at(tables, corner, temp_c, l_um, w_over_l, vgs):
    """Drain current (nA) of a table size at a gate voltage, in ln(Id) between the table currents.

    Below the least table current the device is in weak inversion, so the current is carried
    down from there with that point's kappa_wi.
    """
    points = [(tables.value("vgs_v", MODEL, corner, temp_c, l_um, w_over_l, current), current)
              for current in CURRENTS_NA]
    if vgs > points[-1][0]:
        raise SizingError(f"{MODEL} L = {l_um:g} um W/L = {w_over_l:g}: {vgs:.3f} V lies above the table")
    if vgs <= points[0][0]:
        kappa = tables.value("kappa_wi", MODEL, corner, temp_c, l_um, w_over_l, points[0][1])
        return points[0][1] * math.exp((vgs - points[0][0]) * kappa / thermal_voltage(temp_c))
    for (v_low, i_low), (v_high, i_high) in zip(points, points[1:]):
        if v_low <= vgs <= v_high:
            share = (vgs - v_low) / (v_high - v_low)
            return math.exp(math.log(i_low) + share * math.log(i_high / i_low))
    raise SizingError(f"{MODEL}: the table's gate voltages do not rise with current at {corner}, {temp_c:g} C")


def output_resistance(tables, composite, corner, temp_c, id_na):
    """Rout (Ohm) = ro of the bottom device times (gm + gmb) ro of the top device.

    The bottom device runs at a Vds of a few UT, where its output conductance is the reverse
    current over UT, so ro_bottom = (UT / I) times the ratio of the top's current to the bottom's
    at the top's gate-source voltage. The drawn W/L ratio would overstate it several times,
    because the short top device carries far less current per square than the long one.
    """
    ut = thermal_voltage(temp_c)
    current = id_na * 1e-9
    vgs_top = tables.value("vgs_v", MODEL, corner, temp_c, composite.top_l, composite.top_ratio, id_na)
    # Each stack of series units carries 1/series of one unit's current at the same gate voltage.
    bottom_na = current_at(tables, corner, temp_c, composite.bottom_l, composite.unit_ratio, vgs_top) \
        * composite.bottom_stacks / composite.bottom_series
    ratio = id_na / bottom_na
    ro_bottom = ut / current * ratio
    early_top = tables.value("va_0p5_v", MODEL, corner, temp_c, composite.top_l, composite.top_ratio, id_na)
    ro_top = early_top / current
    return ro_bottom * (1 + current / ut * ro_top)


def gate_voltage(tables, composite, corner, temp_c, id_na):
    """The reference's IBIAS voltage, taken as the long bottom device's Vgs in saturation."""
    stack_na = id_na / composite.bottom_stacks * composite.bottom_series
    return tables.value("vgs_v", MODEL, corner, temp_c, composite.bottom_l, composite.unit_ratio, stack_na)


def error(tables, composite, corner, temp_c, id_na, vout):
    """Iout/Ibias - 1 with OUT at vout, from the drain voltage difference over Rout I."""
    rout = output_resistance(tables, composite, corner, temp_c, id_na)
    return (vout - gate_voltage(tables, composite, corner, temp_c, id_na)) / (rout * id_na * 1e-9)
