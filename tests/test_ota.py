import re

import pytest

from rocksalt.blocks import Block, BlockError, Placement, ota, tail_n
from rocksalt.primitives import mirror_n, tail_bottom, tail_top
from rocksalt.sizing import equations, simulate, tail
from rocksalt.sizing.report import AGREEMENT

CONFIG = "signoff/ota.toml"
TYPICAL = "tt temp=27.0 vdd=3.3"  # as signoff sim names a condition given by --at


def body(text, name):
    lines = text.splitlines()
    start = lines.index(next(line for line in lines if line.startswith(f".subckt {name} ")))
    return lines[start + 1:lines.index(f".ends {name}")]


# NETLIST

def test_amplifier_instances_and_nets():
    text = ota().netlist()
    assert text.splitlines()[-len(body(text, "ota")) - 2] == ".subckt ota INP INN OUT IBIAS VDD VSS"
    assert body(text, "ota") == [
        "xm34 D1 OUT VDD mirror_p",
        "xm56 D2 D6 VDD mirror_p",
        "xpair D1 D2 INP INN CS VSS pair_n",
        "xtail IBIAS CS VSS tail_n",
        "xm78 D6 OUT VSS mirror_n",
    ]
    assert body(text, "tail_n") == ["xbottom IBIAS XREF XOUT VSS tail_n_bottom", "xtop IBIAS OUT XREF XOUT VSS tail_n_top"]


def test_every_subcircuit_once_and_before_its_use():
    text = ota().netlist()
    names = re.findall(r"^\.subckt (\S+)", text, re.MULTILINE)
    assert sorted(names) == sorted(["mirror_p", "pair_n", "tail_n_bottom", "tail_n_top", "tail_n", "mirror_n", "ota"])
    assert names.index("tail_n_bottom") < names.index("tail_n") < names.index("ota")
    assert not re.search(r"\bm\s*=", text, re.IGNORECASE)


def test_blocks_hold_no_device_of_their_own():
    text = ota().netlist()
    for name in ("ota", "tail_n"):
        assert all(line.split()[-1] in {"mirror_p", "pair_n", "tail_n", "mirror_n", "tail_n_bottom", "tail_n_top"}
                   for line in body(text, name))


def test_primitives_below_a_placed_block_are_found():
    assert [primitive.name for primitive in ota().primitives] == [
        "mirror_p", "pair_n", "tail_n_bottom", "tail_n_top", "mirror_n"]


# ERRORS

def test_block_inside_itself_fails():
    inner = Block("loop", ("IN", "OUT", "VSS"), (Placement("x1", mirror_n(), {"IN": "IN", "OUT": "OUT", "VSS": "VSS"}),))
    outer = Block("loop", ("IN", "OUT", "VSS"), (Placement("xinner", inner, {"IN": "IN", "OUT": "OUT", "VSS": "VSS"}),))
    with pytest.raises(BlockError, match="block loop: instance xinner places a cell of the block's own name"):
        outer.netlist()
    deeper = Block("deep", ("IN", "OUT", "VSS"), (Placement("xouter", outer, {"IN": "IN", "OUT": "OUT", "VSS": "VSS"}),))
    named = Block("mirror_n", ("IN", "OUT", "VSS"), (Placement("xdeep", deeper, {"IN": "IN", "OUT": "OUT", "VSS": "VSS"}),))
    with pytest.raises(BlockError, match="block mirror_n: instance xdeep/xouter/xinner/x1 places a cell of the block's own name"):
        named.netlist()


def test_another_cell_under_a_name_used_inside_a_placed_block_fails():
    odd_tail = tail_n(bottom=tail_bottom(w="2u"))
    nets = {"IBIAS": "IBIAS", "OUT": "OUT", "VSS": "VSS"}
    block = Block("twotails", ("IBIAS", "OUT", "VSS"),
                  (Placement("xone", tail_n(), nets), Placement("xtwo", odd_tail, nets)))
    with pytest.raises(BlockError, match="block twotails: instance xtwo/xbottom places another cell under the name tail_n_bottom"):
        block.netlist()
    nets = {"G": "IBIAS", "XREF": "XREF", "XOUT": "XOUT", "VSS": "VSS"}
    block = Block("mixed", ("IBIAS", "OUT", "VSS"),
                  (Placement("xone", tail_n(), {"IBIAS": "IBIAS", "OUT": "OUT", "VSS": "VSS"}),
                   Placement("xtwo", tail_bottom(w="2u"), nets),
                   Placement("xthree", tail_top(), {"IBIAS": "IBIAS", "OUT": "OUT2", "XREF": "XREF", "XOUT": "XOUT",
                                                     "VSS": "VSS"})))
    with pytest.raises(BlockError, match="block mixed: instance xtwo places another cell under the name tail_n_bottom"):
        block.netlist()


# PREDICTION AGAINST THE BENCHES AT TT, 27 C

@pytest.fixture(scope="module")
def predicted():
    tables = equations.Tables()
    composite = tail.of_primitives(tail_bottom(), tail_top())

    def tail_error(corner, temp_c, id_na, vout):
        return tail.error(tables, composite, corner, temp_c, id_na, vout)

    return equations.amplifier_at(tables, "tt", 27, 3.3, tail=tail_error)


def typical(bench, *extra):
    return simulate.printed(CONFIG, bench, "--corner", "tt", "--at", "temp=27", "--at", "vdd=3.3", *extra)[TYPICAL]


def test_gain_and_gm_against_the_benches(predicted):
    gain = 10 ** (typical("ac")["gain_db"] / 20)
    gm_s = typical("gm")["gm_ib_100n"] * 100e-9
    assert predicted["gain"] == pytest.approx(gain, rel=AGREEMENT)
    assert predicted["gm_s"] == pytest.approx(gm_s, rel=AGREEMENT)


def test_offset_sigma_against_forty_samples(predicted):
    rows = simulate.signoff_sim(CONFIG, "offset", "--corner", "tt", "--at", "temp=27", "--at", "vdd=3.3")
    sigma = [value for row, where, value in rows if row == "offset_sigma" and where.startswith(TYPICAL)]
    assert len(sigma) == 1
    assert predicted["offset_sigma"] * 1e3 == pytest.approx(sigma[0], rel=AGREEMENT)
