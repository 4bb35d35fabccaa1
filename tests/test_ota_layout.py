import json
from dataclasses import replace

import pytest
from test_blocks import block_lines, copy, cut_ring_corner, edit, read_meta, swap_columns, via3_under

from rocksalt import blocks
from rocksalt.blocks import BlockError, Stub, choose_sides, ota, runs_beside, stub_clashes
from rocksalt.build import build
from rocksalt.checks import centroid, rules
from rocksalt.compiler.units import make_units

AREA_LIMIT_UM2 = 20000


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    build([ota()], out)
    return out


@pytest.fixture(scope="module")
def unit_paths(tmp_path_factory):
    return make_units(ota().units, tmp_path_factory.mktemp("units"))


@pytest.fixture(scope="module")
def meta(built):
    return json.loads((built / "meta" / "ota.json").read_text())


def entry(meta, name):
    return next(item for item in meta["instances"] if item["name"] == name)


def span_x(meta, name):
    item = entry(meta, name)
    left, _, right, _ = item["meta"]["bbox_um"]
    return left + item["displacement_um"][0], right + item["displacement_um"][0]


# FLATTENED INSTANCES

def test_leaves_name_the_tail_arrays_by_path():
    leaves = {leaf.path: leaf for leaf in ota().leaves()}
    assert list(leaves) == ["xm34", "xm56", "xpair", "xtail/xbottom", "xtail/xtop", "xm78"]
    assert leaves["xtail/xbottom"].nets == {"G": "IBIAS", "XREF": "xtail/XREF", "XOUT": "xtail/XOUT", "VSS": "VSS"}
    assert leaves["xtail/xtop"].nets["OUT"] == "CS"


# FLOORPLAN

def test_rows_as_drawn(meta):
    assert meta["rows"] == [["xtail/xbottom", "xtail/xtop", "xpair", "xm78"], ["xm56", "xm34"]]
    assert {item["name"]: item["row"] for item in meta["instances"]} == {
        "xtail/xbottom": 0, "xtail/xtop": 0, "xpair": 0, "xm78": 0, "xm56": 1, "xm34": 1}


def test_signal_placement(meta):
    # The pair sits beside the tail, the PMOS mirrors side by side above, Q4 over Q8 at the OUT edge.
    assert span_x(meta, "xtail/xtop")[1] + blocks.ARRAY_GAP == pytest.approx(span_x(meta, "xpair")[0])
    assert span_x(meta, "xm56")[1] + blocks.ARRAY_GAP == pytest.approx(span_x(meta, "xm34")[0])
    right = meta["bbox_um"][2]
    assert span_x(meta, "xm34")[1] == pytest.approx(right) and span_x(meta, "xm78")[1] == pytest.approx(right)


def test_pins_at_the_edges(meta):
    left, _, right, _ = meta["bbox_um"]
    assert meta["ports"]["OUT"][2] == pytest.approx(right)
    for port in ("INP", "INN", "IBIAS", "VDD", "VSS"):
        assert meta["ports"][port][0] == pytest.approx(left)


def test_area_and_ratio(meta):
    left, bottom, right, top = meta["bbox_um"]
    assert meta["area_um2"] == pytest.approx((right - left) * (top - bottom), abs=0.01)
    assert meta["area_um2"] <= AREA_LIMIT_UM2
    arrays = sum((b[2] - b[0]) * (b[3] - b[1]) for b in (item["meta"]["bbox_um"] for item in meta["instances"]))
    assert meta["array_ratio"] == pytest.approx(arrays / meta["area_um2"], abs=1e-4)


def test_sensitive_nets_run_short(meta):
    assert all(length <= blocks.RUN_LIMIT_UM for others in meta["runs_beside_um"].values()
               for length in others.values())


def test_block_checks_pass(built):
    gds, meta_path = built / "gds" / "ota.gds", built / "meta" / "ota.json"
    assert centroid.check_cell(gds, meta_path).passed
    assert not any(figure.failed for figure in rules.check(gds).figures.values())


# THE BLOCK'S GDS MUTATED

def test_ring_corner_cut_in_the_output_mirror(built, tmp_path, capsys):
    gds, meta_path = copy(built, tmp_path, "ota")
    edit(gds, cut_ring_corner(read_meta(meta_path), "xm78"))
    status, lines = block_lines(capsys, tmp_path, "ota")
    assert status == 1
    assert "ota: FAIL, failing array instances: xm78" in lines


def test_pair_units_swapped(built, tmp_path, capsys):
    gds, meta_path = copy(built, tmp_path, "ota")
    edit(gds, swap_columns(read_meta(meta_path), "xpair", 1, 2))
    status, lines = block_lines(capsys, tmp_path, "ota")
    assert status == 1
    assert "ota/xpair: FAIL row 1, column 2 holds B where the pattern has A" in lines
    assert "ota: FAIL, failing array instances: xpair" in lines


def test_output_mirror_cut_off_from_the_block_rail(built, tmp_path):
    # Without the Via3 on xm78's VSS strap its ring ties nothing to the block's VSS, and the
    # nearest tie of its middle units is then more than 20 um away.
    gds, meta_path = copy(built, tmp_path, "ota")
    edit(gds, via3_under(read_meta(meta_path), "xm78", "VSS"))
    figure = rules.check(gds).figures["lu_b"]
    assert figure.failed and figure.instance == "xm78"


@pytest.mark.parametrize("change, words", [
    (dict(rows=(("xpair", "xm78"), ("xm56", "xm34"))), "rows leave out: xtail/xbottom xtail/xtop"),
    (dict(rows=(("xtail/xbottom", "xtail/xtop", "xpair", "xm78", "xm34"), ("xm56", "xm34"))), "rows repeat: xm34"),
    (dict(rows=(("xtail", "xpair", "xm78"), ("xm56", "xm34"))), "rows name no array instance: xtail"),
    (dict(rows=(("xtail/xbottom", "xtail/xtop"), ("xpair", "xm78"), ("xm56", "xm34"))), "rows must be one or 2 lists"),
    (dict(align="centre"), "align must be left or right, not 'centre'"),
    (dict(tracks=("VSS", "VDD")), "tracks leave out: CS D1 D2 D6 IBIAS INN INP OUT xtail/XOUT xtail/XREF"),
    (dict(east=("D1",)), "east names D1, which is no port"),
    (dict(sensitive=("NOPE",)), "sensitive names NOPE, which the block does not hold"),
    (dict(loud=("OUT",)), "OUT cannot be both sensitive and loud"),
])
def test_floorplan_errors_name_the_input(change, words):
    with pytest.raises(BlockError, match=f"block ota: {words}"):
        replace(ota(), **change).check()


def test_track_order_that_clashes_names_both_stubs(unit_paths):
    # D2 below D1 brings xm56's IN stub down past the top of xpair's D1 stub, 0.1 um apart.
    order = ("VSS", "INP", "INN", "IBIAS", "xtail/XOUT", "xtail/XREF", "CS", "D2", "D6", "D1", "OUT", "VDD")
    with pytest.raises(BlockError, match=r"block ota: Metal4 stubs of different nets too close: "
                                         r"xpair/D1 \(D1\) and xm56/IN \(D2\) at x 156\.870 and 156\.770"):
        replace(ota(), tracks=order).draw(unit_paths)


def test_track_order_that_runs_out_beside_a_supply_fails(unit_paths):
    # OUT directly under VDD runs beside it along the whole of the OUT track.
    plain = replace(ota(), east=())
    order = ("VSS", "INP", "INN", "IBIAS", "xtail/XOUT", "xtail/XREF", "CS", "D1", "D2", "D6", "OUT", "VDD")
    with pytest.raises(BlockError, match=r"block ota: sensitive nets run beside loud nets for more than 10 um: "
                                         r"OUT beside VDD for \d+\.\d um"):
        replace(plain, tracks=order).draw(unit_paths)


# SIDE CHOICE, CLASHES AND RUNS

def pair(left, right):
    return ([left - 0.15, 0, left + 0.15, 1], [right - 0.15, 0, right + 0.15, 1])


def test_sides_give_the_shortest_track():
    assert choose_sides([pair(0, 10), pair(12, 30)], None) == (1, 0)
    assert choose_sides([pair(12, 30), pair(0, 10)], None) == (0, 1)


def test_sides_reach_the_pin_edge():
    assert choose_sides([pair(10, 45), pair(30, 40)], 50.0) == (1, 1)
    assert choose_sides([pair(10, 45), pair(30, 40)], 0.0) == (0, 0)


def test_sides_tie_takes_the_left_straps():
    assert choose_sides([pair(0, 10), pair(20, 30)], 0.0) == (0, 0)


def stub(net, x, low, high):
    return Stub(net, f"x/{net}", "left", x, low, high, low)


@pytest.mark.parametrize("dx, clash", [(0.509, True), (0.51, False)])
def test_stub_space(dx, clash):
    one, two = stub("A", 1.0, 0, 5), stub("B", 1.0 + dx, 0, 5)
    assert bool(stub_clashes([one, two])) == clash
    assert bool(stub_clashes([two, one])) == clash


@pytest.mark.parametrize("gap, clash", [(0.209, True), (0.21, False)])
def test_stubs_one_above_the_other(gap, clash):
    assert bool(stub_clashes([stub("A", 1.0, 0, 5), stub("B", 1.0, 5 + gap, 9)])) == clash


def test_stubs_of_one_net_never_clash():
    assert stub_clashes([stub("A", 1.0, 0, 5), stub("A", 1.2, 0, 5)]) == []


def track(net, y, start, end, width=0.3):
    return (net, "Metal5", False, y - width / 2, y + width / 2, start, end)


def test_run_beside_a_loud_track():
    wires = [track("D1", 0.0, 0, 12.5), track("VDD", 0.9, 2.0, 40)]
    assert runs_beside(wires, {"D1"}, {"VDD"}) == {"D1": {"VDD": 10.5}}
    assert runs_beside(list(reversed(wires)), {"D1"}, {"VDD"}) == {"D1": {"VDD": 10.5}}


@pytest.mark.parametrize("pitch, counted", [(0.9, True), (0.901, False)])
def test_run_gap_edge(pitch, counted):
    wires = [track("D1", 0.0, 0, 5), track("INP", pitch, 0, 5)]
    assert bool(runs_beside(wires, {"D1"}, {"INP"})) == counted


def test_runs_add_up_and_skip_other_layers_and_directions():
    wires = [track("OUT", 0, 0, 6), track("VSS", 0.9, 0, 3), track("VSS", -0.9, 1, 4),
             ("VSS", "Metal4", False, 0.75, 1.05, 0, 6), ("VSS", "Metal5", True, 0.75, 1.05, 0, 6)]
    assert runs_beside(wires, {"OUT"}, {"VSS"}) == {"OUT": {"VSS": 6.0}}


def test_quiet_nets_are_not_counted():
    wires = [track("D1", 0, 0, 20), track("D6", 0.9, 0, 20)]
    assert runs_beside(wires, {"D1"}, {"VDD"}) == {}
