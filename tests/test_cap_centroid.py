import json

import klayout.db as db
import pytest
from block_wrap import in_block

from rocksalt.build import build, write_gds
from rocksalt.cases import CASES, load
from rocksalt.checks.centroid import BlockReport, CheckError, check, check_cell, main
from rocksalt.compiler import layers
from rocksalt.compiler.captiler import BOTTOM_STUB, PAD, TOP_STUB, TOPVIA1, TRACK_W, VIA4, tile_caps
from rocksalt.compiler.pattern import parse
from rocksalt.compiler.units import Unit, make_units, microns
from rocksalt.primitives import load_caps

CELLS = ("load_caps", "cap_abba", "cap_ratio_1to4", "cap_dummy_frame")
UNIT = Unit("cmim", "5u", "5u")
MARGIN = 0.05  # around a shape that is cut out, clear of its neighbours


@pytest.fixture(scope="session")
def caps(tmp_path_factory):
    out = tmp_path_factory.mktemp("caps")
    build([load_caps(), *(load(CASES / f"{name}.toml") for name in CELLS[1:])], out)
    return out


# LAYOUT EDITS

def open_cell(caps, name, flat=True):
    layout = db.Layout()
    layout.read(str(caps / "gds" / f"{name}.gds"))
    if flat:
        layout.top_cell().flatten(True)
    meta = json.loads((caps / "meta" / f"{name}.json").read_text())
    return layout, layout.top_cell(), meta


def save(layout, meta, folder):
    gds, path = folder / "case.gds", folder / "case.json"
    layout.write(str(gds))
    path.write_text(json.dumps(meta))
    return gds, path


def position(meta, row, column):
    return next(p for p in meta["units"] if (p["row"], p["column"]) == (row, column))


def centre(place):
    (x, y), = place["plate_centres_um"]
    return x, y


def square(x, y, side):
    return db.DBox(x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def put(cell, spec, box):
    cell.shapes(cell.layout().layer(*spec)).insert(box)


def erase(cell, spec, box):
    shapes = cell.shapes(cell.layout().layer(*spec))
    kept = db.Region(shapes) - db.Region(box.to_itype(cell.layout().dbu))
    shapes.clear()
    shapes.insert(kept)


def mim(cell, place):
    point = db.DPoint(*centre(place))
    found = [shape for shape in cell.shapes(cell.layout().layer(*layers.MIM)).each() if shape.dbbox().contains(point)]
    assert len(found) == 1
    return found[0]


def stub_via(cell, meta, place, kind):
    """The via that takes one unit's plate to its track: TopVia1 above the unit for the top plate,
    Via4 below it for the bottom plate."""
    box = mim(cell, place).dbbox()
    channel = meta["pitch_um"][1] - box.height()
    if kind == "top":
        spec, area = layers.TOPVIA1, db.DBox(box.left, box.top, box.center().x, box.top + channel)
    else:
        spec, area = layers.VIA4, db.DBox(box.center().x, box.bottom - channel, box.right, box.bottom)
    found = [shape.dbbox().center() for shape in cell.shapes(cell.layout().layer(*spec)).each()
             if area.contains(shape.dbbox().center())]
    assert len(found) == 1
    return found[0]


def move_stub(cell, meta, place, kind, y):
    """Lead one unit's top or bottom plate to the track at y instead of its own."""
    box = mim(cell, place).dbbox()
    via = stub_via(cell, meta, place, kind)
    x = via.x
    if kind == "top":
        erase(cell, layers.TOPMETAL1, db.DBox(x - TOP_STUB / 2 - MARGIN, box.top + MARGIN,
                                              x + TOP_STUB / 2 + MARGIN, via.y + TOP_STUB / 2 + MARGIN))
        for spec in (layers.TOPVIA1, layers.METAL5, layers.VIA4):
            erase(cell, spec, square(x, via.y, PAD + 2 * MARGIN))
        put(cell, layers.TOPMETAL1, db.DBox(x - TOP_STUB / 2, box.top, x + TOP_STUB / 2, y + TOP_STUB / 2))
        put(cell, layers.TOPVIA1, square(x, y, TOPVIA1))
        put(cell, layers.METAL5, square(x, y, PAD))
        put(cell, layers.VIA4, square(x, y, VIA4))
    else:
        # The Metal5 plate reaches 0.6 um below the MIM, so the stub is cut 1 um below it.
        erase(cell, layers.METAL5, db.DBox(x - BOTTOM_STUB / 2 - MARGIN, via.y - BOTTOM_STUB / 2 - MARGIN,
                                           x + BOTTOM_STUB / 2 + MARGIN, box.bottom - 1.0))
        erase(cell, layers.VIA4, square(x, via.y, PAD))
        put(cell, layers.METAL5, db.DBox(x - BOTTOM_STUB / 2, y - BOTTOM_STUB / 2, x + BOTTOM_STUB / 2, box.bottom - 0.9))
        put(cell, layers.VIA4, square(x, y, VIA4))


def swap_plates(cell, meta, first, second, kinds):
    for kind in kinds:
        one, other = stub_via(cell, meta, first, kind), stub_via(cell, meta, second, kind)
        move_stub(cell, meta, first, kind, other.y)
        move_stub(cell, meta, second, kind, one.y)


def move_unit(cell, place, dx_um, recorded=False):
    """Shift the unit instance of one position along x, and its recorded plate centre when asked."""
    point = db.DPoint(*centre(place))
    inst = next(inst for inst in cell.each_inst() if inst.dbbox().contains(point))
    inst.transform(db.Trans(db.Vector(round(dx_um / cell.layout().dbu), 0)))
    if recorded:
        place["plate_centres_um"] = [[x + dx_um, y] for x, y in place["plate_centres_um"]]


# CLEAN CELLS

@pytest.mark.parametrize("name", [
    "load_caps", "cap_abba", "cap_ratio_1to4", "cap_dummy_frame"])
def test_built_cap_cell_passes(caps, name):
    report = check(caps / "gds" / f"{name}.gds", caps / "meta" / f"{name}.json")
    assert report.passed, report.faults
    assert report.worst[0] < 1e-6
    assert report.tie_gap is None


def test_main_passes_cap_cells(caps, capsys):
    assert main([*CELLS, "--build", str(caps)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(":")[0] for line in lines] == [*CELLS, "CENTROID PASS"]


def test_metadata_without_ring_passes(caps, tmp_path):
    layout, _, meta = open_cell(caps, "cap_abba")
    del meta["ring"]
    report = check(*save(layout, meta, tmp_path))
    assert report.passed, report.faults


# LAYOUT FAULTS

def test_unit_without_vmim_fails(caps, tmp_path):
    layout, cell, meta = open_cell(caps, "cap_abba")
    place = position(meta, 0, 0)
    erase(cell, layers.VMIM, mim(cell, place).dbbox())
    report = check(*save(layout, meta, tmp_path))
    x, y = centre(place)
    assert report.faults[0] == f"unit at ({x:.3f}, {y:.3f}): top plate on no named net"
    assert "device A: 3 units in the layout, 4 in the pattern" in report.faults


def test_track_cut_from_its_straps_fails(caps, tmp_path):
    # The MA track under the bottom row is cut beside both end columns, between the plates and the straps.
    layout, cell, meta = open_cell(caps, "cap_abba")
    y = stub_via(cell, meta, position(meta, 1, 1), "bottom").y
    half = microns(meta["unit"]["w"], "w") / 2
    xs = [x for place in meta["units"] for x, _ in place["plate_centres_um"]]
    for x in (min(xs) - half - 1.0, max(xs) + half + 1.0):
        erase(cell, layers.METAL4, db.DBox(x - 0.2, y - TRACK_W / 2 - MARGIN, x + 0.2, y + TRACK_W / 2 + MARGIN))
    report = check(*save(layout, meta, tmp_path))
    opened = [f"unit at ({x:.3f}, {y:.3f}): bottom plate on no named net"
              for x, y in (centre(position(meta, 1, 1)), centre(position(meta, 1, 2)))]
    assert report.faults[:2] == opened
    assert "device A: 2 units in the layout, 4 in the pattern" in report.faults


def test_unit_without_metal5_fails(caps, tmp_path):
    layout, cell, meta = open_cell(caps, "cap_abba")
    place = position(meta, 1, 3)
    erase(cell, layers.METAL5, mim(cell, place).dbbox().enlarged(1.0, 1.0))
    report = check(*save(layout, meta, tmp_path))
    x, y = centre(place)
    assert f"unit at ({x:.3f}, {y:.3f}): no Metal5 under the MIM" in report.faults


@pytest.mark.parametrize("name, kinds, count", [("load_caps", ("top",), 16), ("cap_abba", ("top", "bottom"), 4)])
def test_two_units_swapped_fail(caps, tmp_path, name, kinds, count):
    # Each of the two units moves one column, so the centroids part by two pitches over the count.
    layout, cell, meta = open_cell(caps, name)
    swap_plates(cell, meta, position(meta, 0, 0), position(meta, 0, 1), kinds)
    report = check(*save(layout, meta, tmp_path))
    assert report.faults[:2] == ["row 1, column 1 holds B where the pattern has A",
                                 "row 1, column 2 holds A where the pattern has B"]
    assert report.faults[2].startswith("centroids of A and B are ")
    assert report.worst[0] == pytest.approx(2 * meta["pitch_um"][0] / count, abs=1e-6)


def test_top_plate_alone_swapped_matches_no_device(caps, tmp_path):
    layout, cell, meta = open_cell(caps, "cap_abba")
    swap_plates(cell, meta, position(meta, 0, 0), position(meta, 0, 1), ("top",))
    report = check(*save(layout, meta, tmp_path))
    x, y = centre(position(meta, 0, 0))
    assert f"unit at ({x:.3f}, {y:.3f}) with top plate PB and bottom plate MA matches 0 devices of the pattern" \
        in report.faults


@pytest.mark.parametrize("grow, area", [(-0.05, 24.01), (0.05, 26.01)])
def test_unit_of_another_size_fails(caps, tmp_path, grow, area):
    layout, cell, meta = open_cell(caps, "cap_abba")
    place = position(meta, 1, 2)
    shape = mim(cell, place)
    box = shape.dbbox().enlarged(grow, grow)
    cell.shapes(layout.layer(*layers.MIM)).erase(shape)
    put(cell, layers.MIM, box)
    report = check(*save(layout, meta, tmp_path))
    x, y = centre(place)
    assert report.faults == [f"unit at ({x:.3f}, {y:.3f}) has {area:.4f} um2 of MIM where the unit has 25.0000 um2"]


def test_unit_of_the_same_area_but_other_sides_fails(caps, tmp_path):
    layout, cell, meta = open_cell(caps, "cap_abba")
    place = position(meta, 1, 2)
    shape = mim(cell, place)
    middle = shape.dbbox().center()
    cell.shapes(layout.layer(*layers.MIM)).erase(shape)
    put(cell, layers.MIM, db.DBox(middle.x - 2.0, middle.y - 3.125, middle.x + 2.0, middle.y + 3.125))
    report = check(*save(layout, meta, tmp_path))
    x, y = centre(place)
    assert report.faults == [f"unit at ({x:.3f}, {y:.3f}) is 4.000 by 6.250 um where the unit is 5.000 by 5.000 um"]


@pytest.mark.parametrize("kind, nets", [("top", ("PA", "VSS")), ("bottom", ("VSS", "MA"))])
def test_dummy_off_the_rail_fails(caps, tmp_path, kind, nets):
    # The dummy at row 2, column 1 is led to the track of the A unit beside it.
    layout, cell, meta = open_cell(caps, "cap_dummy_frame")
    dummy, neighbour = position(meta, 1, 0), position(meta, 1, 1)
    move_stub(cell, meta, dummy, kind, stub_via(cell, meta, neighbour, kind).y)
    report = check(*save(layout, meta, tmp_path))
    x, y = centre(dummy)
    assert report.faults == [
        f"unit at ({x:.3f}, {y:.3f}) with top plate {nets[0]} and bottom plate {nets[1]} matches 0 devices of the pattern",
        "dummies: 15 elements in the layout, 16 in the pattern"]


# PLACEMENT AND CENTROIDS

@pytest.mark.parametrize("shift, passes", [(0.011, False), (0.009, True)])
def test_unit_position_tolerance(caps, tmp_path, shift, passes):
    layout, cell, meta = open_cell(caps, "cap_abba", flat=False)
    place = position(meta, 0, 1)
    move_unit(cell, place, shift)
    report = check(*save(layout, meta, tmp_path))
    assert report.passed == passes, report.faults
    if not passes:
        x, y = centre(place)
        assert report.faults[0] == (f"unit at ({x + shift:.3f}, {y:.3f}) lies at no pattern position "
                                    f"(nearest is row 1, column 2, 0.0110 um away)")


@pytest.mark.parametrize("shift, passes", [(0.044, False), (0.036, True)])
def test_centroid_tolerance(caps, tmp_path, shift, passes):
    # One of A's four units moved by 44 nm moves A's centroid by 11 nm, by 36 nm 9 nm.
    layout, cell, meta = open_cell(caps, "cap_abba", flat=False)
    move_unit(cell, position(meta, 0, 0), shift, recorded=True)
    report = check(*save(layout, meta, tmp_path))
    assert report.worst[0] == pytest.approx(shift / 4, abs=1e-6)
    assert report.passed == passes


@pytest.fixture(scope="module")
def three_labels(caps):
    unit_path = make_units([UNIT], caps / "units")[UNIT.key]

    def draw():
        pattern = parse("ABCCBA/CBAABC", "1:1:1")
        devices = {label: {"p": f"P{label}", "m": "VSS"} for label in "ABC"}
        return tile_caps("case", pattern, UNIT, unit_path, devices, ["PA", "PB", "PC", "VSS"])
    return draw


@pytest.mark.parametrize("shift_a, shift_c, worst", [(0.08, 0.16, ("B", "C")), (0.16, 0.08, ("A", "B"))])
def test_worst_pair_is_picked_in_either_order(three_labels, tmp_path, shift_a, shift_c, worst):
    array = three_labels()
    move_unit(array.cell, next(p for p in array.units if p["label"] == "A"), shift_a, recorded=True)
    move_unit(array.cell, next(p for p in array.units if p["label"] == "C"), shift_c, recorded=True)
    gds, meta = tmp_path / "case.gds", tmp_path / "case.json"
    write_gds(array, gds)
    meta.write_text(json.dumps(array.meta))
    report = check(gds, meta)
    assert report.worst[1:] == worst
    assert report.worst[0] == pytest.approx(0.04, abs=1e-6)
    assert report.faults == [f"centroids of {worst[0]} and {worst[1]} are 0.0400 um apart (at most 0.01 um)"]


# BLOCKS

@pytest.mark.parametrize("swapped", [False, True])
def test_cap_array_in_a_block(caps, tmp_path, swapped):
    layout, cell, meta = open_cell(caps, "cap_abba")
    if swapped:
        swap_plates(cell, meta, position(meta, 0, 0), position(meta, 0, 1), ("top", "bottom"))
    gds, path = in_block(layout, cell, meta, tmp_path, "capblock")
    report = check_cell(gds, path)
    assert isinstance(report, BlockReport)
    instance = report.instances[0]
    assert instance.report is not None, instance.error
    assert report.passed != swapped, instance.report.faults
    if swapped:
        assert instance.report.faults[2].startswith("centroids of A and B are 3.6000 um apart")


# METADATA

def no_plate_centres(meta):
    del meta["units"][0]["plate_centres_um"]


def gate_centres_only(meta):
    for place in meta["units"]:
        place["gate_centres_um"] = place.pop("plate_centres_um")


def no_top_net(meta):
    del meta["devices"]["A"]["p"]


def garbled_width(meta):
    meta["unit"]["w"] = "five"


def columns_exchanged(meta):
    first, second = meta["units"][0], meta["units"][1]
    first["plate_centres_um"], second["plate_centres_um"] = second["plate_centres_um"], first["plate_centres_um"]


@pytest.mark.parametrize("garble, words", [
    (no_plate_centres, r"lacks units\[0\].plate_centres_um"),
    (gate_centres_only, r"lacks units\[0\].plate_centres_um"),
    (no_top_net, "lacks devices.A.p"),
    (garbled_width, "unit parameter w='five'"),
    (columns_exchanged, "units at row 1, column 2 are not right of column 1"),
])
def test_bad_metadata_cannot_be_checked(caps, tmp_path, garble, words):
    layout, _, meta = open_cell(caps, "cap_abba")
    garble(meta)
    with pytest.raises(CheckError, match=words):
        check(*save(layout, meta, tmp_path))


@pytest.mark.parametrize("text, words", [(None, "case.json is missing"), ("{not json", "not JSON"),
                                         ('{"cell": "case", "unit": {"device": "cmim"}}', "lacks")])
def test_missing_or_garbled_metadata_fails(caps, tmp_path, text, words):
    layout, _, meta = open_cell(caps, "cap_abba")
    gds, path = save(layout, meta, tmp_path)
    if text is None:
        path.unlink()
    else:
        path.write_text(text)
    with pytest.raises(CheckError, match=words):
        check(gds, path)
