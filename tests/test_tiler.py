import json

import klayout.db as db
import pytest

from rocksalt.compiler import layers, rings, tiler
from rocksalt.build import write_gds
from rocksalt.checks import rules
from rocksalt.checks.centroid import check
from rocksalt.compiler.pattern import parse
from rocksalt.primitives import mirror_n
from rocksalt.compiler.units import Unit, make_units

CNT_B_UM = 0.18  # Cnt.b, least contact space
V1_B_UM = 0.22  # V1.b, least Via1 space


def region(array, spec):
    index = array.layout.find_layer(*spec)
    return db.Region(array.cell.begin_shapes_rec(index)).merged()


def test_pair_area_against_pitch_and_ring(drawn):
    # pair_n: unit Activ 2.68 um wide (L = 2 um plus 0.34 um each side), pitch 3.28 um.
    # Rows: 4 source/drain tracks (0.4 + 0.3 + 3 x 0.6 = 2.5 um), W = 5 um, 3 gate tracks
    # (0.7 + 0.3 + 2 x 0.6 = 2.2 um) and 0.3 um to the next row, so 10.0 um a row.
    # Width:  6 x 3.28 + 2 x (0.6 ring + 0.5 gap) + 2 x (0.6 + 6 nets x 0.6 straps) = 30.28 um
    # Height: 2 x 10.0 + 2 x (0.6 + 0.5) = 22.2 um, so about 672 um2.
    meta = drawn["pair_n"].meta
    assert meta["pitch_um"] == pytest.approx([3.28, 10.0])
    assert meta["area_um2"] == pytest.approx(672, rel=0.1)


def test_mirror_is_wide_enough_for_an_inner_tap(drawn):
    assert len(drawn["mirror_n"].meta["inner_tap_columns_um"]) == 1
    assert drawn["pair_n"].meta["inner_tap_columns_um"] == []


def test_ports_are_labelled_on_metal3(drawn):
    for name, ports in (("mirror_n", {"IN", "OUT", "VSS"}), ("pair_n", {"D1", "D2", "G1", "G2", "S", "VSS"})):
        array = drawn[name]
        index = array.layout.find_layer(*layers.METAL3_TEXT)
        texts = {shape.text_string for shape in array.cell.shapes(index).each() if shape.is_text()}
        assert texts == ports
        metal3 = region(array, layers.METAL3)
        for net, pin in array.ports.items():
            assert metal3.interacting(db.Region(pin.to_itype(0.001))).count() == 1


def test_gate_centres_share_a_centroid(drawn):
    for name in ("mirror_n", "pair_n"):
        units = drawn[name].units
        centres = {}
        for label in "AB":
            points = [p for u in units if u["label"] == label for p in u["gate_centres_um"]]
            assert len(points) == 4
            centres[label] = (sum(p[0] for p in points) / 4, sum(p[1] for p in points) / 4)
        assert centres["A"] == pytest.approx(centres["B"], abs=0.001)


def test_origin_at_the_lower_left_corner(drawn):
    for array in drawn.values():
        bbox = array.cell.dbbox()
        assert (bbox.left, bbox.bottom) == (0, 0)
        assert array.meta["bbox_um"][:2] == [0, 0]


def test_ring_is_one_loop(drawn):
    for name in ("mirror_n", "pair_n"):
        ring = region(drawn[name], layers.ACTIV)
        loops = [poly for poly in ring.each() if poly.holes() == 1]
        assert len(loops) == 1


def test_one_oxide_rectangle(drawn):
    for array in drawn.values():
        oxide = region(array, layers.THICKGATEOX)
        assert oxide.count() == 1 and oxide.is_box()


def test_pmos_array_sits_in_one_nwell_with_an_ntap_ring(tmp_path):
    unit = Unit("pmosHV", "2u", "1u")
    paths = make_units([unit], tmp_path)
    array = tiler.tile("p", parse("ABBA/BAAB"), unit, paths[unit.key],
                       {"A": {"d": "X", "g": "X", "s": "VDD"}, "B": {"d": "Y", "g": "X", "s": "VDD"}},
                       ["X", "Y", "VDD"])
    well = region(array, layers.NWELL)
    assert well.count() == 1 and well.is_box()
    tap = region(array, layers.ACTIV) - region(array, layers.PSD)
    loops = [poly for poly in tap.each() if poly.holes() == 1]
    assert len(loops) == 1
    assert array.meta["ring"]["kind"] == "ntap"
    assert array.meta["ring"]["width_um"] >= 1.0
    assert (tap - well).is_empty()


def test_series_stack_widens_the_pitch(tmp_path):
    unit = Unit("nmosHV", "2u", "1u")
    paths = make_units([unit], tmp_path)
    devices = {"A": {"d": "DA", "g": "GA", "s": "S"}, "B": {"d": "DB", "g": "GB", "s": "S"}}
    single = tiler.tile("s1", parse("ABBA", series=1), unit, paths[unit.key], devices, ["DA", "GA", "S", "DB", "GB", "VSS"])
    triple = tiler.tile("s3", parse("ABBA", series=3), unit, paths[unit.key], devices, ["DA", "GA", "S", "DB", "GB", "VSS"])
    assert triple.meta["pitch_um"][0] == pytest.approx(3 * single.meta["pitch_um"][0])
    assert all(len(position["gate_centres_um"]) == 3 for position in triple.units)


def test_label_without_nets_fails(unit_paths):
    cell = mirror_n()
    with pytest.raises(tiler.TilerError, match="B"):
        tiler.tile("m", parse("DABBAD/DBAABD"), cell.unit, unit_paths[cell.unit.key],
                   {"A": {"d": "IN", "g": "IN", "s": "VSS"}}, ["IN", "VSS"])


def test_missing_unit_file_fails(tmp_path):
    with pytest.raises(tiler.TilerError, match="absent.gds"):
        mirror_n().draw(tmp_path / "absent.gds")


def test_garbled_unit_file_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    with pytest.raises(tiler.TilerError, match="garbled.gds"):
        mirror_n().draw(garbled)


@pytest.mark.parametrize("device", ["nmosHV", "pmosHV"])
def test_crossing_tap_strips_keep_contacts_apart(tmp_path, device):
    unit = Unit(device, "10u", "10u")
    paths = make_units([unit], tmp_path)
    rail = unit.rail
    devices = {"A": {"d": "DA", "g": "GA", "s": rail}, "B": {"d": "DB", "g": "GB", "s": rail}}
    array = tiler.tile("x", parse("ABBA/BAAB/ABBA"), unit, paths[unit.key], devices, ["DA", "GA", "DB", "GB", rail])
    columns, rows = array.meta["inner_tap_columns_um"], array.meta["inner_tap_rows_um"]
    assert columns and rows

    # single contacts, no bars, at least Cnt.b apart
    contacts = region(array, layers.CONT)
    assert all(poly.is_box() and poly.bbox().width() == poly.bbox().height() == 160 for poly in contacts.each())
    assert contacts.space_check(tiler.um(CNT_B_UM)).is_empty()
    assert region(array, layers.VIA1).space_check(tiler.um(V1_B_UM)).is_empty()

    # both strips still tied at and beside every crossing
    width = array.meta["ring"]["width_um"]
    via1 = region(array, layers.VIA1)
    for x in columns:
        for y in rows:
            cross = db.Region(tiler.box(x - width / 2, y - width / 2, x + width / 2, y + width / 2))
            above = db.Region(tiler.box(x - width / 2, y + width / 2, x + width / 2, y + width / 2 + 1.0))
            below = db.Region(tiler.box(x - width / 2, y - width / 2 - 1.0, x + width / 2, y - width / 2))
            for part in (cross, above, below):
                assert contacts.interacting(part).count() >= 1
            assert via1.inside(cross).count() == 1


def test_tap_strip_pieces_between_crossings():
    strip = db.DBox(0, 0, 10, 0.6)
    cuts = [db.DBox(7, -1, 8, 2), db.DBox(3, -1, 4, 2)]
    found = [(b.left, b.right) for b in rings.pieces(strip, cuts)]
    assert found == [(0, 3), (4, 7), (8, 10)]
    assert [(b.left, b.right) for b in rings.pieces(strip, [db.DBox(9.8, -1, 11, 2)])] == [(0, 9.8)]
    assert rings.pieces(strip, [db.DBox(-1, -1, 11, 2)]) == []
    column = db.DBox(0, 0, 0.6, 10)
    assert [(b.bottom, b.top) for b in rings.pieces(column, [db.DBox(-1, 5, 2, 5.6)])] == [(0, 5), (5.6, 10)]


# INNER TAPS AND COMMON CENTROID

def test_balanced_gaps_of_an_offset_pattern():
    # DDDABBA: A at columns 3 and 6, B at 4 and 5. A tap in gap g moves the units at or past g.
    # Gap 4 moves half of A and all of B, gap 6 half of A and none of B; gaps 1 to 3 and 5 move
    # equal shares.
    pattern = parse("DDDABBA")
    assert tiler.balanced_gaps(pattern, 0) == [1, 2, 3, 5]
    assert tiler.balanced_gaps(pattern, 1) == []


def test_balanced_gaps_of_two_rows():
    # ABBA over BAAB: a row tap moves the top row, half of A and half of B, and every column
    # holds one A and one B, so each column gap moves equal shares too.
    pattern = parse("ABBA/BAAB")
    assert tiler.balanced_gaps(pattern, 1) == [1]
    assert tiler.balanced_gaps(pattern, 0) == [1, 2, 3]


@pytest.mark.parametrize("candidates, chosen", [(None, [2, 5]), ([1, 2, 3, 5], [2, 5]), ([2, 3, 4], [2, 4])])
def test_gaps_nearest_the_even_spread(candidates, chosen):
    # 7 positions of 11.28 um need two taps; the even spread sits at 2.33 and 4.67.
    assert tiler.gaps_for(7, 11.28, 1.8, candidates) == chosen


def test_gaps_that_leave_a_long_run_fail():
    # Gaps 1 and 6 leave five positions, 56.4 um, between two taps.
    with pytest.raises(tiler.TilerError, match="common-centroid devices centred \\(1, 6\\)"):
        tiler.gaps_for(7, 11.28, 1.8, [1, 6], "array x")


def test_inner_tap_keeps_an_offset_common_centroid(tmp_path):
    unit = Unit("nmosHV", "2u", "1u")
    paths = make_units([unit], tmp_path)
    devices = {"A": {"d": "DA", "g": "GA", "s": "S"}, "B": {"d": "DB", "g": "GB", "s": "S"}}
    array = tiler.tile("offset", parse("DDDABBA", series=3), unit, paths[unit.key], devices,
                       ["DA", "GA", "DB", "GB", "S", "VSS"])
    assert len(array.meta["inner_tap_columns_um"]) == 1
    gds, meta = tmp_path / "offset.gds", tmp_path / "offset.json"
    write_gds(array, gds)
    meta.write_text(json.dumps(array.meta))
    report = check(gds, meta)
    assert report.passed, report.faults


def test_common_centroid_with_no_balanced_gap_fails(tmp_path):
    # Three rows of ABCBA at 10 um units are over 40 um both ways; every column gap moves A, B and C
    # by unequal shares, and the rows are too tall for the ring alone.
    unit = Unit("nmosHV", "10u", "10u")
    paths = make_units([unit], tmp_path)
    devices = {label: {"d": f"D{label}", "g": f"G{label}", "s": "S"} for label in "ABC"}
    with pytest.raises(tiler.TilerError, match="ABCBA.*common-centroid devices centred \\(none\\)"):
        tiler.tile("abcba", parse("ABCBA/ABCBA/ABCBA", "6:6:3"), unit, paths[unit.key], devices,
                   ["DA", "GA", "DB", "GB", "DC", "GC", "S", "VSS"])


def test_short_array_with_no_balanced_gap_needs_no_column(tmp_path):
    # One row of ABCBA is 56 um wide but only one row tall, so the ring keeps it within LU.b.
    unit = Unit("nmosHV", "10u", "10u")
    paths = make_units([unit], tmp_path)
    devices = {label: {"d": f"D{label}", "g": f"G{label}", "s": "S"} for label in "ABC"}
    array = tiler.tile("abcba", parse("ABCBA", "2:2:1"), unit, paths[unit.key], devices,
                       ["DA", "GA", "DB", "GB", "DC", "GC", "S", "VSS"])
    assert array.meta["inner_tap_columns_um"] == []
    gds = tmp_path / "abcba.gds"
    write_gds(array, gds)
    (tmp_path / "abcba.json").write_text(json.dumps(array.meta))
    report = rules.check(gds, tmp_path / "abcba.json")
    assert report.passed
    assert report.figures["lu_b"].distance_um < 20


@pytest.mark.parametrize("across, fails", [(39.9, False), (40.1, True)])
def test_no_column_only_when_short_the_other_way(across, fails):
    if fails:
        with pytest.raises(tiler.TilerError, match="\\(1, 6\\)"):
            tiler.gaps_for(7, 11.28, 1.8, [1, 6], "array x", across=across)
    else:
        assert tiler.gaps_for(7, 11.28, 1.8, [1, 6], "array x", across=across) == []
