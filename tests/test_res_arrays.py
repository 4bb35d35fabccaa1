import json

import pytest

from rocksalt.build import write_gds
from rocksalt.cases import CaseError, load as load_case
from rocksalt.checks import rules
from rocksalt.compiler.netlist import NetlistError, res_subckt
from rocksalt.compiler.pattern import parse
from rocksalt.compiler.restiler import end_dummies, stack, tile_resistors
from rocksalt.compiler.tiler import TilerError
from rocksalt.compiler.units import Unit, UnitError, make_units
from rocksalt.primitives import res_pair

SMALL = Unit("rppd", "0.5u", "10u")
PAIR = {"A": {"p": "PA", "m": "MA"}, "B": {"p": "PB", "m": "MB"}}
PORTS = ["PA", "MA", "PB", "MB", "VSS"]


@pytest.fixture(scope="module")
def res_units(tmp_path_factory):
    return make_units([SMALL, res_pair().unit], tmp_path_factory.mktemp("res_units"))


@pytest.fixture(scope="module")
def pair(res_units):
    cell = res_pair()
    return cell.draw(res_units[cell.unit.key])


# UNITS

def test_rppd_unit_key_model_and_resistance():
    unit = Unit("rppd", "0.5u", "48u")
    assert unit.key == "rppd_w0p5u_l48u_b0"
    assert unit.model == "rppd"
    assert unit.rail == "VSS"
    assert unit.params() == {"w": "0.5u", "l": "48u", "b": "0"}
    # 260 Ohm x 48 / 0.506 + 2 x 35 Ohm um / 0.5 um
    assert unit.resistance_ohm == pytest.approx(24664.0 + 140.0, abs=0.1)


@pytest.mark.parametrize("w, l, b, words", [
    ("0.49u", "10u", "0", "w='0.49u'"),    # under rppd_minW
    ("0.5u", "0.49u", "0", "l='0.49u'"),   # under rppd_minL
    ("0.5u", "1000.01u", "0", "l='1000.01u'"),  # over rppd_maxL
    ("0.505u", "10u", "0", "w='0.505u'"),  # off the 10 nm grid
    ("0.5u", "10u", "101", "b='101'"),     # over rppd_maxB
    ("0.5u", "10u", "one", "b='one'"),     # garbled
])
def test_rppd_sizes_outside_the_pcell_fail(w, l, b, words):
    with pytest.raises(UnitError) as caught:
        Unit("rppd", w, l, b=b)
    assert words in str(caught.value)


def test_rppd_limits_themselves_pass():
    Unit("rppd", "0.5u", "0.5u")
    Unit("rppd", "1000u", "1000u", b="100")


# SERIES STACKS

@pytest.mark.parametrize("series, ends, bridges", [
    (1, [("PA", "MA")], []),
    (2, [("PA", None), ("MA", None)], [("top", 0)]),
    (3, [("PA", None), (None, None), (None, "MA")], [("top", 0), ("bottom", 1)]),
])
def test_stack_ends_and_bridges(series, ends, bridges):
    assert stack("A", PAIR, "VSS", series) == (ends, bridges)


def test_end_dummies_only_where_a_row_has_none():
    assert end_dummies(parse("ABBA")) == (True, True)
    assert end_dummies(parse("DABBAD/DBAABD")) == (False, False)
    assert end_dummies(parse("DABBA/DBAAB")) == (False, True)


# NETLIST

def test_netlist_names_series_nodes_as_the_mos_stacks_and_adds_end_dummies():
    text = res_subckt("res", parse("AB", series=2), SMALL, PAIR, PORTS)
    lines = text.splitlines()
    assert lines[1] == ".subckt res PA MA PB MB VSS"
    assert lines[2:8] == [
        "xd_r0_left VSS VSS VSS rppd w=0.5u l=10u",
        "xa_r0c0_0 PA na_r0c0_1 VSS rppd w=0.5u l=10u",
        "xa_r0c0_1 na_r0c0_1 MA VSS rppd w=0.5u l=10u",
        "xb_r0c1_0 PB nb_r0c1_1 VSS rppd w=0.5u l=10u",
        "xb_r0c1_1 nb_r0c1_1 MB VSS rppd w=0.5u l=10u",
        "xd_r0_right VSS VSS VSS rppd w=0.5u l=10u",
    ]
    assert " m=" not in text


def test_netlist_refuses_a_missing_ring_rail_and_a_bad_device():
    with pytest.raises(NetlistError, match="rail VSS"):
        res_subckt("res", parse("AB"), SMALL, PAIR, PORTS[:-1])
    with pytest.raises(NetlistError, match="device B"):
        res_subckt("res", parse("AB"), SMALL, {"A": PAIR["A"], "B": {"d": "X"}}, PORTS)


# CASES

def test_case_defaults_and_series(tmp_path):
    path = tmp_path / "stack.toml"
    path.write_text('pattern = "ABBA"\nseries = 2\ndevice = "rppd"\nw = "0.5u"\nl = "5u"\n')
    cell = load_case(path)
    assert cell.devices == PAIR
    assert cell.ports == ("PA", "MA", "PB", "MB", "VSS")
    assert cell.series == 2


def test_bad_resistor_case_names_its_file(tmp_path):
    path = tmp_path / "bad.toml"
    path.write_text('pattern = "AB"\ndevice = "rppd"\nw = "0.5u"\nl = "5u"\n[nets]\nA = {g = "X"}\n')
    with pytest.raises(CaseError, match="bad.toml.*p and m"):
        load_case(path)


# TILER

def test_res_pair_is_common_centroid_with_a_dummy_at_each_end(pair):
    meta = pair.meta
    centres = {}
    for unit in meta["units"]:
        for x, y in unit["body_centres_um"]:
            centres.setdefault(unit["label"], []).append((x, y))
    means = {label: [sum(v) / len(v) for v in zip(*points)] for label, points in centres.items()}
    assert means["A"] == pytest.approx(means["B"], abs=1e-3)
    assert len(centres["A"]) == len(centres["B"]) == 16
    sides = [(dummy["row"], dummy["side"]) for dummy in meta["end_dummies"]]
    assert sides == [(0, "left"), (0, "right")]
    xs = sorted(x for points in centres.values() for x, _ in points)
    left, right = meta["end_dummies"][0]["body_centre_um"][0], meta["end_dummies"][1]["body_centre_um"][0]
    assert xs[0] - left == pytest.approx(1.5) and right - xs[-1] == pytest.approx(1.5)


def test_res_pair_footprint(pair):
    # 34 units at a 1.5 um pitch, a 0.6 um ring 0.5 um out, and 5 nets of straps each side.
    assert pair.meta["pitch_um"][0] == pytest.approx(8 * 1.5)
    assert pair.meta["area_um2"] == pytest.approx(3281, rel=0.01)


def test_tiler_refuses_bends_and_a_missing_rail(res_units, tmp_path):
    bent = Unit("rppd", "0.5u", "10u", b="2")
    with pytest.raises(TilerError, match="b='2'"):
        tile_resistors("res", parse("AB"), bent, res_units[SMALL.key], PAIR, PORTS)
    with pytest.raises(TilerError, match="rail VSS"):
        tile_resistors("res", parse("AB"), SMALL, res_units[SMALL.key], PAIR, PORTS[:-1])


def test_latch_up_is_not_applicable_but_runs(pair, tmp_path):
    (tmp_path / "gds").mkdir()
    (tmp_path / "meta").mkdir()
    write_gds(pair, tmp_path / "gds" / "res_pair.gds")
    (tmp_path / "meta" / "res_pair.json").write_text(json.dumps(pair.meta))
    report = rules.check(tmp_path / "gds" / "res_pair.gds")
    assert report.passed
    assert report.figures["lu_b"].status == "not applicable"
    assert "no N+ Activ" in report.figures["lu_b"].reason
