"""Primitive cells drawn by the array compiler."""

from dataclasses import dataclass

from .compiler.netlist import subckt
from .compiler.pattern import parse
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

    def parsed(self):
        return parse(self.pattern, self.ratio, self.series)

    def netlist(self):
        return subckt(self.name, self.parsed(), self.unit, self.devices, list(self.ports))

    def draw(self, unit_path):
        return tile(self.name, self.parsed(), self.unit, unit_path, self.devices, list(self.ports))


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


CELLS = {"mirror_n": mirror_n, "mirror_p": mirror_p, "pair_n": pair_n}
