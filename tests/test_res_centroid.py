import json

import klayout.db as db
import pytest
from block_wrap import in_block

from rocksalt.build import build, write_gds
from rocksalt.cases import CASES, load
from rocksalt.checks.centroid import BlockReport, CheckError, check, check_cell, main
from rocksalt.compiler import layers
from rocksalt.compiler.pattern import parse
from rocksalt.compiler.restiler import ResShape, tile_resistors
from rocksalt.compiler.tiler import LANDING, VIA, read_unit
from rocksalt.compiler.units import Unit, make_units
from rocksalt.primitives import res_pair

CELLS = ("res_pair", "res_ratio_1to4", "res_series3", "res_interdigitated")
MARGIN = 0.05  # around a shape that is cut out, clear of its neighbours


@pytest.fixture(scope="session")
def resistors(tmp_path_factory):
    out = tmp_path_factory.mktemp("resistors")
    build([res_pair(), *(load(CASES / f"{name}.toml") for name in CELLS[1:])], out)
    return out


@pytest.fixture(scope="session")
def other_lengths(resistors):
    units = [Unit("rppd", "1u", length) for length in ("7.9u", "8.1u")]
    paths = make_units(units, resistors / "units")
    return {unit.l: (unit, paths[unit.key]) for unit in units}


# LAYOUT EDITS

def open_cell(resistors, name, flat=True):
    """The layout, its top cell, the metadata and the ResShape of the unit of one built cell."""
    layout = db.Layout()
    layout.read(str(resistors / "gds" / f"{name}.gds"))
    top = layout.top_cell()
    unit = next(inst.cell for inst in top.each_inst())
    shape = ResShape.of(layout, unit)
    if flat:
        top.flatten(True)
    meta = json.loads((resistors / "meta" / f"{name}.json").read_text())
    return layout, top, meta, shape


def save(layout, meta, folder):
    gds, path = folder / "case.gds", folder / "case.json"
    layout.write(str(gds))
    path.write_text(json.dumps(meta))
    return gds, path


def position(meta, row, column):
    return next(p for p in meta["units"] if (p["row"], p["column"]) == (row, column))


def square(x, y, side):
    return db.DBox(x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def put(cell, spec, box):
    cell.shapes(cell.layout().layer(*spec)).insert(box)


def erase(cell, spec, box):
    shapes = cell.shapes(cell.layout().layer(*spec))
    kept = db.Region(shapes) - db.Region(box.to_itype(cell.layout().dbu))
    shapes.clear()
    shapes.insert(kept)


def head(shape, centre, side):
    """The Metal1 head at one end of the unit whose body centre is centre."""
    middle = shape.body.center()
    return (shape.bottom if side == "bottom" else shape.top).moved(db.DVector(centre[0] - middle.x,
                                                                              centre[1] - middle.y))


def drop_via(cell, shape, centre, side):
    """The Via1 that takes one head to its track, the nearest one below or above it."""
    pad = head(shape, centre, side)
    found = [s.dbbox().center() for s in cell.shapes(cell.layout().layer(*layers.VIA1)).each()
             if abs(s.dbbox().center().x - centre[0]) < 1e-6]
    if side == "bottom":
        return max((p for p in found if p.y < pad.bottom), key=lambda p: p.y)
    return min((p for p in found if p.y > pad.top), key=lambda p: p.y)


def lead(cell, shape, centre, side, y):
    """Take one head of a unit to the track at y instead of its own."""
    pad = head(shape, centre, side)
    via = drop_via(cell, shape, centre, side)
    x, half = centre[0], LANDING / 2
    if side == "bottom":
        erase(cell, layers.METAL1, db.DBox(x - half - MARGIN, via.y - half - MARGIN,
                                           x + half + MARGIN, pad.bottom - MARGIN))
        put(cell, layers.METAL1, db.DBox(x - half, y - half, x + half, pad.center().y))
    else:
        erase(cell, layers.METAL1, db.DBox(x - half - MARGIN, pad.top + MARGIN,
                                           x + half + MARGIN, via.y + half + MARGIN))
        put(cell, layers.METAL1, db.DBox(x - half, pad.center().y, x + half, y + half))
    erase(cell, layers.VIA1, square(x, via.y, LANDING))
    put(cell, layers.VIA1, square(x, y, VIA))


def swap_stacks(cell, meta, shape, first, second):
    """Exchange the end drops of two stacks, so that each takes the nets of the other."""
    series = meta["series"]
    last = "top" if series % 2 else "bottom"
    for index, side in ((0, "bottom"), (series - 1, last)):
        one, other = first["body_centres_um"][index], second["body_centres_um"][index]
        y_one, y_other = drop_via(cell, shape, one, side).y, drop_via(cell, shape, other, side).y
        lead(cell, shape, one, side, y_other)
        lead(cell, shape, other, side, y_one)


def move_unit(cell, centre, dx_um):
    point = db.DPoint(*centre)
    inst = next(inst for inst in cell.each_inst() if inst.dbbox().contains(point))
    inst.transform(db.Trans(db.Vector(round(dx_um / cell.layout().dbu), 0)))


def where(centre):
    return f"({centre[0]:.3f}, {centre[1]:.3f})"


# CLEAN CELLS

@pytest.mark.parametrize("name", CELLS)
def test_built_res_cell_passes(resistors, name):
    report = check(resistors / "gds" / f"{name}.gds", resistors / "meta" / f"{name}.json")
    assert report.passed, report.faults
    assert report.worst[0] < 1e-6
    assert report.tie_gap[0] < 1.0


def draw(resistors, text, series=1, ratio="1:1", labels="AB"):
    """An rppd array of the 1u by 8u unit that res_series3 leaves in the build."""
    unit = Unit("rppd", "1u", "8u")
    devices = {label: {"p": f"P{label}", "m": f"M{label}"} for label in labels}
    ports = [net for label in labels for net in devices[label].values()] + ["VSS"]
    return tile_resistors("case", parse(text, ratio, series), unit, resistors / "units" / f"{unit.key}.gds",
                          devices, ports)


def save_array(array, folder):
    gds, meta = folder / "case.gds", folder / "case.json"
    write_gds(array, gds)
    meta.write_text(json.dumps(array.meta))
    return gds, meta


@pytest.mark.parametrize("text, series, spare", [("DABBAD", 2, 0), ("ABBA/DDDD", 1, 2)])
def test_pattern_dummies_pass(resistors, tmp_path, text, series, spare):
    array = draw(resistors, text, series)
    assert len(array.meta["end_dummies"]) == spare
    report = check(*save_array(array, tmp_path))
    assert report.passed, report.faults


def test_main_passes_res_cells(resistors, capsys):
    assert main([*CELLS, "--build", str(resistors)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(":")[0] for line in lines] == [*CELLS, "CENTROID PASS"]


# LAYOUT FAULTS

def test_missing_end_contact_fails(resistors, tmp_path):
    layout, cell, meta, shape = open_cell(resistors, "res_interdigitated")
    centre, = position(meta, 0, 0)["body_centres_um"]
    erase(cell, layers.CONT, head(shape, centre, "bottom"))
    report = check(*save(layout, meta, tmp_path))
    assert report.faults[:3] == [f"unit at {where(centre)}: the bottom head reaches no named net and no other unit",
                                 f"chain at {where(centre)} with ends ['MA'] matches 0 devices of the pattern",
                                 "device A: 3 units in the layout, 4 in the pattern"]


def test_missing_bridge_contact_splits_the_stack(resistors, tmp_path):
    # The top heads of the first two units of a stack are bridged, so the stack falls into 1 and 2 units.
    layout, cell, meta, shape = open_cell(resistors, "res_series3")
    first, second, _ = position(meta, 0, 0)["body_centres_um"]
    erase(cell, layers.CONT, head(shape, first, "top"))
    report = check(*save(layout, meta, tmp_path))
    assert report.faults[:4] == [f"unit at {where(first)}: the top head reaches no named net and no other unit",
                                 f"unit at {where(second)}: the top head reaches no named net and no other unit",
                                 f"chain at {where(first)} with ends ['PA'] matches 0 devices of the pattern",
                                 f"chain at {where(second)} with ends ['MA'] matches 0 devices of the pattern"]
    assert "device A: 3 units in the layout, 4 in the pattern" in report.faults


@pytest.mark.parametrize("name", ["res_interdigitated", "res_pair", "res_series3"])
def test_two_stacks_swapped_fail(resistors, tmp_path, name):
    # Each of the two stacks moves one column, so the centroids part by two pitches over the count.
    layout, cell, meta, shape = open_cell(resistors, name)
    swap_stacks(cell, meta, shape, position(meta, 0, 0), position(meta, 0, 1))
    report = check(*save(layout, meta, tmp_path))
    assert report.faults[:2] == ["row 1, column 1 holds B where the pattern has A",
                                 "row 1, column 2 holds A where the pattern has B"]
    assert report.faults[2].startswith("centroids of A and B are ")
    count = parse(meta["pattern"], meta["ratio"], meta["series"]).count("A")
    assert report.worst[0] == pytest.approx(2 * meta["pitch_um"][0] / count, abs=1e-6)


@pytest.mark.parametrize("side, ends", [("bottom", ["PA", "VSS"]), ("top", ["VSS", "MA"])])
def test_end_dummy_on_a_signal_fails(resistors, tmp_path, side, ends):
    # The left end dummy is led to the track of the A unit beside it.
    layout, cell, meta, shape = open_cell(resistors, "res_interdigitated")
    dummy = next(d["body_centre_um"] for d in meta["end_dummies"] if d["side"] == "left")
    neighbour, = position(meta, 0, 0)["body_centres_um"]
    lead(cell, shape, dummy, side, drop_via(cell, shape, neighbour, side).y)
    report = check(*save(layout, meta, tmp_path))
    assert report.faults == [f"chain at {where(dummy)} with ends {ends} matches 0 devices of the pattern",
                             "dummies: 1 elements in the layout, 2 in the pattern and at its row ends"]


@pytest.mark.parametrize("length", ["7.9u", "8.1u"])
def test_unit_of_another_length_fails(resistors, other_lengths, tmp_path, length):
    # The middle unit of a stack is replaced by the PCell of another length, centred on the same spot.
    other, path = other_lengths[length]
    layout, cell, meta, shape = open_cell(resistors, "res_series3", flat=False)
    centre = position(meta, 1, 2)["body_centres_um"][1]
    inst = next(inst for inst in cell.each_inst() if inst.dbbox().contains(db.DPoint(*centre)))
    replacement = read_unit(layout, other, path)
    shift = shape.body.center() - ResShape.of(layout, replacement).body.center()
    inst.cell_index = replacement.cell_index()
    inst.transform(db.Trans(db.Vector(round(shift.x / layout.dbu), round(shift.y / layout.dbu))))
    report = check(*save(layout, meta, tmp_path))
    assert report.faults == [f"unit at {where(centre)} is 1.000 by {float(length[:-1]):.3f} um "
                             f"where the unit is 1.000 by 8.000 um"]


# PLACEMENT AND CENTROIDS

@pytest.mark.parametrize("shift, passes", [(0.011, False), (0.009, True)])
def test_unit_position_tolerance(resistors, tmp_path, shift, passes):
    layout, cell, meta, _ = open_cell(resistors, "res_interdigitated", flat=False)
    centre, = position(meta, 0, 1)["body_centres_um"]
    move_unit(cell, centre, shift)
    report = check(*save(layout, meta, tmp_path))
    assert report.passed == passes, report.faults
    if not passes:
        x, y = centre
        assert report.faults[0] == (f"unit at ({x + shift:.3f}, {y:.3f}) lies at no pattern position "
                                    f"(nearest is row 1, column 2, 0.0110 um away)")


@pytest.mark.parametrize("shift, passes", [(0.044, False), (0.036, True)])
def test_centroid_tolerance(resistors, tmp_path, shift, passes):
    # One of A's four units moved by 44 nm moves A's centroid by 11 nm, by 36 nm 9 nm.
    layout, cell, meta, _ = open_cell(resistors, "res_interdigitated", flat=False)
    place = position(meta, 0, 0)
    move_unit(cell, place["body_centres_um"][0], shift)
    place["body_centres_um"] = [[x + shift, y] for x, y in place["body_centres_um"]]
    report = check(*save(layout, meta, tmp_path))
    assert report.worst[0] == pytest.approx(shift / 4, abs=1e-6)
    assert report.passed == passes


@pytest.mark.parametrize("shift_a, shift_c, worst", [(0.08, 0.16, ("B", "C")), (0.16, 0.08, ("A", "B"))])
def test_worst_pair_is_picked_in_either_order(resistors, tmp_path, shift_a, shift_c, worst):
    array = draw(resistors, "ABCCBA/CBAABC", ratio="1:1:1", labels="ABC")
    for label, shift in (("A", shift_a), ("C", shift_c)):
        place = next(p for p in array.units if p["label"] == label)
        move_unit(array.cell, place["body_centres_um"][0], shift)
        place["body_centres_um"] = [[x + shift, y] for x, y in place["body_centres_um"]]
    report = check(*save_array(array, tmp_path))
    assert report.worst[1:] == worst
    assert report.worst[0] == pytest.approx(0.04, abs=1e-6)
    assert report.faults == [f"centroids of {worst[0]} and {worst[1]} are 0.0400 um apart (at most 0.01 um)"]


# BLOCKS

@pytest.mark.parametrize("swapped", [False, True])
def test_res_array_in_a_block(resistors, tmp_path, swapped):
    layout, cell, meta, shape = open_cell(resistors, "res_interdigitated")
    if swapped:
        swap_stacks(cell, meta, shape, position(meta, 0, 0), position(meta, 0, 1))
    gds, path = in_block(layout, cell, meta, tmp_path, "resblock")
    report = check_cell(gds, path)
    assert isinstance(report, BlockReport)
    instance = report.instances[0]
    assert instance.report is not None, instance.error
    assert report.passed != swapped, instance.report.faults
    if swapped:
        assert instance.report.faults[2].startswith("centroids of A and B are 1.0000 um apart")


# METADATA

def no_body_centres(meta):
    del meta["units"][0]["body_centres_um"]


def gate_centres_only(meta):
    for place in meta["units"]:
        place["gate_centres_um"] = place.pop("body_centres_um")


def no_end_dummies(meta):
    del meta["end_dummies"]


def garbled_end_dummy(meta):
    meta["end_dummies"][1]["body_centre_um"] = "right"


def end_dummy_inside_its_row(meta):
    meta["end_dummies"][0]["body_centre_um"] = position(meta, 0, 1)["body_centres_um"][0]


def no_end_net(meta):
    del meta["devices"]["A"]["m"]


def garbled_length(meta):
    meta["unit"]["l"] = "long"


@pytest.mark.parametrize("garble, words", [
    (no_body_centres, r"lacks units\[0\].body_centres_um"),
    (gate_centres_only, r"lacks units\[0\].body_centres_um"),
    (no_end_dummies, "lacks end_dummies"),
    (garbled_end_dummy, r"end_dummies\[1\].body_centre_um must be an \(x, y\) point"),
    (end_dummy_inside_its_row, "the left end dummy of row 1 is not left of its row"),
    (no_end_net, "lacks devices.A.m"),
    (garbled_length, "unit parameter l='long'"),
])
def test_bad_metadata_cannot_be_checked(resistors, tmp_path, garble, words):
    layout, _, meta, _ = open_cell(resistors, "res_pair")
    garble(meta)
    with pytest.raises(CheckError, match=words):
        check(*save(layout, meta, tmp_path))


@pytest.mark.parametrize("text, words", [(None, "case.json is missing"), ("{not json", "not JSON"),
                                         ('{"cell": "case", "unit": {"device": "rppd"}}', "lacks")])
def test_missing_or_garbled_metadata_fails(resistors, tmp_path, text, words):
    layout, _, meta, _ = open_cell(resistors, "res_pair")
    gds, path = save(layout, meta, tmp_path)
    if text is None:
        path.unlink()
    else:
        path.write_text(text)
    with pytest.raises(CheckError, match=words):
        check(gds, path)
