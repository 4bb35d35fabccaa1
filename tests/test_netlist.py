import re

import pytest

from rocksalt.compiler.netlist import NetlistError, subckt
from rocksalt.compiler.pattern import parse
from rocksalt.primitives import mirror_n, pair_n
from rocksalt.compiler.units import Unit


def instances(text):
    return [line.split() for line in text.splitlines() if line.lower().startswith("x")]


@pytest.mark.parametrize("make, ports", [
    (mirror_n, ["IN", "OUT", "VSS"]),
    (pair_n, ["D1", "D2", "G1", "G2", "S", "VSS"]),
])
def test_primitive_netlists(make, ports):
    cell = make()
    text = cell.netlist()
    header = next(line for line in text.splitlines() if line.startswith(".subckt"))
    assert header.split() == [".subckt", cell.name] + ports
    assert text.rstrip().endswith(f".ends {cell.name}")
    lines = instances(text)
    assert len(lines) == 12
    assert all(line[5] == "sg13_hv_nmos" for line in lines)
    assert not re.search(r"\bm\s*=", text, re.IGNORECASE)


def test_instances_follow_the_pattern_and_dummies_sit_on_the_rail():
    cell = mirror_n()
    lines = instances(cell.netlist())
    order = "".join(line[0][1].upper() for line in lines)
    assert order == "DABBADDBAABD"
    for line in lines:
        d, g, s, b = line[1:5]
        assert b == "VSS"
        if line[0].startswith("xd"):
            assert (d, g, s) == ("VSS", "VSS", "VSS")
        elif line[0].startswith("xa"):
            assert (d, g, s) == ("IN", "IN", "VSS")
        else:
            assert (d, g, s) == ("OUT", "IN", "VSS")


def test_sizes_are_written_per_unit():
    lines = instances(pair_n().netlist())
    assert all(line[6:] == ["w=5u", "l=2u", "ng=1"] for line in lines)


def test_port_on_no_unit_fails():
    devices = {"A": {"d": "IN", "g": "IN", "s": "VSS"}, "B": {"d": "OUT", "g": "IN", "s": "VSS"}}
    with pytest.raises(NetlistError, match="SPARE"):
        subckt("m", parse("DABBAD/DBAABD"), Unit("nmosHV", "4u", "10u"), devices, ["IN", "OUT", "SPARE", "VSS"])


def test_missing_rail_port_fails():
    devices = {"A": {"d": "IN", "g": "IN", "s": "VSS"}, "B": {"d": "OUT", "g": "IN", "s": "VSS"}}
    with pytest.raises(NetlistError, match="rail VSS"):
        subckt("m", parse("DABBAD/DBAABD"), Unit("nmosHV", "4u", "10u"), devices, ["IN", "OUT"])
