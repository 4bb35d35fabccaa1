"""Primitive cells drawn by the array compiler."""

from dataclasses import dataclass

from .compiler.captiler import tile_caps
from .compiler.netlist import cap_subckt, res_subckt, subckt
from .compiler.pattern import parse
from .compiler.restiler import tile_resistors
from .compiler.tiler import tile
from .compiler.units import Unit


@dataclass(frozen=True)
class Primitive:
    name: str
    pattern: str
    ratio: str
    unit: Unit
    devices: dict
    ports: tuple
    series: int = 1

    @property
    def units(self):
        return [self.unit]

    def parsed(self):
        return parse(self.pattern, self.ratio, self.series)

    def netlist(self):
        write = cap_subckt if self.unit.is_capacitor else res_subckt if self.unit.is_resistor else subckt
        return write(self.name, self.parsed(), self.unit, self.devices, list(self.ports))

    def draw(self, unit_path):
        draw = tile_caps if self.unit.is_capacitor else tile_resistors if self.unit.is_resistor else tile
        return draw(self.name, self.parsed(), self.unit, unit_path, self.devices, list(self.ports))


def mirror_n(pattern="DABBAD/DBAABD", w="4u", l="10u"):
    """1:1 NMOS mirror, A the diode on IN and B the output on OUT."""
    return Primitive(
        name="mirror_n", pattern=pattern, ratio="1:1", unit=Unit("nmosHV", w, l),
        devices={"A": {"d": "IN", "g": "IN", "s": "VSS"}, "B": {"d": "OUT", "g": "IN", "s": "VSS"}},
        ports=("IN", "OUT", "VSS"))


def mirror_p(pattern="DABBAD/DBAABD", w="5u", l="10u"):
    """1:1 PMOS mirror, A the diode on IN and B the output on OUT."""
    return Primitive(
        name="mirror_p", pattern=pattern, ratio="1:1", unit=Unit("pmosHV", w, l),
        devices={"A": {"d": "IN", "g": "IN", "s": "VDD"}, "B": {"d": "OUT", "g": "IN", "s": "VDD"}},
        ports=("IN", "OUT", "VDD"))


def pair_n(pattern="DABBAD/DBAABD", w="5u", l="2u"):
    """NMOS differential pair, A on G1 and D1, B on G2 and D2, common source S."""
    return Primitive(
        name="pair_n", pattern=pattern, ratio="1:1", unit=Unit("nmosHV", w, l),
        devices={"A": {"d": "D1", "g": "G1", "s": "S"}, "B": {"d": "D2", "g": "G2", "s": "S"}},
        ports=("D1", "D2", "G1", "G2", "S", "VSS"))


def mirror_1to4_n(pattern="DBBABBD/DBBABBD", w="2u", l="10u"):
    """1:4 NMOS mirror, A the diode on IN and B the output on OUT."""
    return Primitive(
        name="mirror_1to4_n", pattern=pattern, ratio="1:4", unit=Unit("nmosHV", w, l),
        devices={"A": {"d": "IN", "g": "IN", "s": "VSS"}, "B": {"d": "OUT", "g": "IN", "s": "VSS"}},
        ports=("IN", "OUT", "VSS"))


# CASCODED TAIL ARRAYS

def tail_bottom(pattern="DABD/DBAD", w="1u", l="10u", series=2):
    """Long bottom devices of the tail, A under the reference and B under the output, gates on G."""
    return Primitive(
        name="tail_n_bottom", pattern=pattern, ratio="1:1", unit=Unit("nmosHV", w, l), series=series,
        devices={"A": {"d": "XREF", "g": "G", "s": "VSS"}, "B": {"d": "XOUT", "g": "G", "s": "VSS"}},
        ports=("G", "XREF", "XOUT", "VSS"))


def tail_top(pattern="DABBAD", w="10u", l="1u"):
    """Wide top devices of the tail, A the reference diode on IBIAS and B the output on OUT."""
    return Primitive(
        name="tail_n_top", pattern=pattern, ratio="1:1", unit=Unit("nmosHV", w, l),
        devices={"A": {"d": "IBIAS", "g": "IBIAS", "s": "XREF"}, "B": {"d": "OUT", "g": "IBIAS", "s": "XOUT"}},
        ports=("IBIAS", "OUT", "XREF", "XOUT", "VSS"))


# CAPACITORS

def load_caps(pattern="ABBAABBA/BAABBAAB/ABBAABBA/BAABBAAB", w="22.31u", l="22.31u"):
    """The Pierce oscillator's 12 pF load capacitors, A as C1 and B as C2, bottom plates on VSS."""
    return Primitive(
        name="load_caps", pattern=pattern, ratio="1:1", unit=Unit("cmim", w, l),
        devices={"A": {"p": "C1", "m": "VSS"}, "B": {"p": "C2", "m": "VSS"}},
        ports=("C1", "C2", "VSS"))


# RESISTORS

def res_pair(pattern="ABBA", w="0.5u", l="48u", series=8):
    """A matched pair of about 100 kOhm, A from A1 to A2 and B from B1 to B2, in a ptap ring on VSS."""
    return Primitive(
        name="res_pair", pattern=pattern, ratio="1:1", unit=Unit("rppd", w, l), series=series,
        devices={"A": {"p": "A1", "m": "A2"}, "B": {"p": "B1", "m": "B2"}},
        ports=("A1", "A2", "B1", "B2", "VSS"))


CELLS = {"mirror_n": mirror_n, "mirror_p": mirror_p, "pair_n": pair_n, "mirror_1to4_n": mirror_1to4_n,
         "load_caps": load_caps, "res_pair": res_pair}
