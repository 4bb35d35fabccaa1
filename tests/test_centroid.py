import json

import klayout.db as db
import pytest

from rocksalt.compiler import layers
from rocksalt.build import write_gds
from rocksalt.checks.centroid import SHOWN, TIE_GAP_UM, CheckError, Element, check, main, placement_faults
from rocksalt.compiler.pattern import parse
from rocksalt.compiler.tiler import tile
from rocksalt.compiler.units import Unit, make_units

NMOS = Unit("nmosHV", "2u", "1u")
PMOS = Unit("pmosHV", "2u", "1u")
NETS = {label: {"d": f"D{label}", "g": f"G{label}", "s": "S"} for label in "ABC"}


@pytest.fixture(scope="module")
def units(tmp_path_factory):
    return make_units([NMOS, PMOS], tmp_path_factory.mktemp("units"))


def draw(units, text, unit=NMOS, ratio="1:1", series=1, claimed=None):
    """An array drawn from text; its metadata may claim another pattern."""
    pattern = parse(text, ratio, series)
    devices = {label: NETS[label] for label in pattern.labels}
    ports = sorted({net for nets in devices.values() for net in nets.values()}) + [unit.rail]
    array = tile("case", pattern, unit, units[unit.key], devices, ports)
    if claimed:
        array.meta["pattern"] = claimed
    return array


def save(array, folder):
    gds, meta = folder / "case.gds", folder / "case.json"
    write_gds(array, gds)
    meta.write_text(json.dumps(array.meta))
    return gds, meta


def unit_at(array, x, y):
    for inst in array.cell.each_inst():
        if inst.dbbox().contains(db.DPoint(x, y)):
            return inst
    raise AssertionError(f"no unit under ({x}, {y})")


def move_unit(array, position, dx_um, recorded=False):
    """Shift the unit instances of one pattern position along x, and its recorded gate centres when asked."""
    for x, y in position["gate_centres_um"]:
        unit_at(array, x, y).transform(db.Trans(db.Vector(round(dx_um / array.layout.dbu), 0)))
    if recorded:
        position["gate_centres_um"] = [[x + dx_um, y] for x, y in position["gate_centres_um"]]


def cut_ring_edge(array, specs):
    """Take the right-hand edge out of the ring on the given layers."""
    ring = array.meta["ring"]
    left, bottom, right, top = ring["outer_um"]
    inner_right = ring["inner_um"][2]
    gone = db.Region(db.DBox(inner_right - 0.3, bottom - 1, right + 1, top + 1).to_itype(array.layout.dbu))
    for spec in specs:
        shapes = array.cell.shapes(array.layout.layer(*spec))
        kept = db.Region(shapes) - gone
        shapes.clear()
        shapes.insert(kept)


def save_cell(array, build, name):
    (build / "gds").mkdir(parents=True, exist_ok=True)
    (build / "meta").mkdir(parents=True, exist_ok=True)
    write_gds(array, build / "gds" / f"{name}.gds")
    (build / "meta" / f"{name}.json").write_text(json.dumps(array.meta))


def ring_contacts(array, side):
    """Cont shapes of one side of the ring, ordered along it; corners belong to bottom and top."""
    left, bottom, right, top = array.meta["ring"]["outer_um"]
    inner_left, inner_bottom, inner_right, inner_top = array.meta["ring"]["inner_um"]
    strip = {"bottom": (left, bottom, right, inner_bottom), "top": (left, inner_top, right, top),
             "left": (left, inner_bottom, inner_left, inner_top),
             "right": (inner_right, inner_bottom, right, inner_top)}[side]
    area = db.DBox(*strip)
    shapes = array.cell.shapes(array.layout.layer(*layers.CONT))
    found = [shape for shape in shapes.each() if area.contains(shape.dbbox().center())]
    along = (lambda shape: shape.dbbox().center().x) if side in ("bottom", "top") else (lambda shape: shape.dbbox().center().y)
    return sorted(found, key=along)


def cut(array, specs, area_um):
    gone = db.Region(db.DBox(*area_um).to_itype(array.layout.dbu))
    for spec in specs:
        shapes = array.cell.shapes(array.layout.layer(*spec))
        kept = db.Region(shapes) - gone
        shapes.clear()
        shapes.insert(kept)


def test_clean_common_centroid_passes(units, tmp_path):
    report = check(*save(draw(units, "DABBAD/DBAABD"), tmp_path))
    assert report.passed, report.faults
    assert report.worst[0] < 1e-6


def test_one_unit_swap_fails(units, tmp_path):
    array = draw(units, "DBABAD/DBAABD", claimed="DABBAD/DBAABD")
    report = check(*save(array, tmp_path))
    assert not report.passed
    assert any("centroids of A and B" in fault for fault in report.faults)


@pytest.mark.parametrize("shift, passes", [(0.044, False), (0.036, True)])
def test_centroid_tolerance(units, tmp_path, shift, passes):
    # Moving one of A's four units by 44 nm moves A's centroid by 11 nm, 36 nm by 9 nm.
    # The metadata follows the unit, so only the centroid tolerance decides.
    array = draw(units, "DABBAD/DBAABD")
    move_unit(array, next(p for p in array.units if p["label"] == "A"), shift, recorded=True)
    report = check(*save(array, tmp_path))
    assert report.worst[0] == pytest.approx(shift / 4, abs=1e-6)
    assert report.passed == passes


@pytest.mark.parametrize("shift_a, shift_c, worst", [(0.08, 0.16, ("B", "C")), (0.16, 0.08, ("A", "B"))])
def test_worst_pair_is_picked_in_either_order(units, tmp_path, shift_a, shift_c, worst):
    # A moves by shift_a / 4 and C by shift_c / 4, so the worst pair is the one with the larger move
    array = draw(units, "DABCCBAD/DCBAABCD", ratio="1:1:1")
    move_unit(array, next(p for p in array.units if p["label"] == "A"), shift_a)
    move_unit(array, next(p for p in array.units if p["label"] == "C"), shift_c)
    report = check(*save(array, tmp_path))
    assert report.worst[1:] == worst
    assert report.worst[0] == pytest.approx(0.04, abs=1e-6)
    assert not report.passed


def test_series_case_passes_clean_and_fails_swapped(units, tmp_path):
    clean = check(*save(draw(units, "DABBAD/DBAABD", series=2), tmp_path))
    assert clean.passed, clean.faults
    swapped = check(*save(draw(units, "DBABAD/DBAABD", series=2, claimed="DABBAD/DBAABD"), tmp_path))
    assert any("centroids of A and B" in fault for fault in swapped.faults)


def test_series_count_mismatch_fails(units, tmp_path):
    array = draw(units, "DABBAD/DBAABD", series=2)
    array.meta["series"] = 3
    report = check(*save(array, tmp_path))
    assert any("series is 3" in fault for fault in report.faults)


def test_open_ptap_ring_fails(units, tmp_path):
    array = draw(units, "DABBAD/DBAABD")
    cut_ring_edge(array, [layers.ACTIV, layers.PSD, layers.METAL1])
    report = check(*save(array, tmp_path))
    assert {fault.split(":")[0] for fault in report.faults} == {"ring on Activ", "ring on pSD", "ring on Metal1"}


def test_open_ntap_ring_fails(units, tmp_path):
    array = draw(units, "DABBAD/DBAABD", unit=PMOS)
    assert check(*save(array, tmp_path)).passed
    cut_ring_edge(array, [layers.ACTIV])
    report = check(*save(array, tmp_path))
    assert [fault.split(":")[0] for fault in report.faults] == ["ring on Activ"]


def test_unit_count_against_pattern(units, tmp_path):
    array = draw(units, "DABBAD/DBAABD", claimed="DABBAB/DBAABD")
    array.meta["ratio"] = "4:5"
    report = check(*save(array, tmp_path))
    assert any("device B: 4 units in the layout, 5 in the pattern" in fault for fault in report.faults)


def test_missing_layout_fails(units, tmp_path):
    gds, meta = save(draw(units, "DABBAD/DBAABD"), tmp_path)
    gds.unlink()
    with pytest.raises(CheckError, match="case.gds does not exist"):
        check(gds, meta)


def test_truncated_layout_fails(units, tmp_path):
    gds, meta = save(draw(units, "DABBAD/DBAABD"), tmp_path)
    gds.write_bytes(gds.read_bytes()[: gds.stat().st_size // 2])
    with pytest.raises(CheckError, match="cannot be read"):
        check(gds, meta)


def test_missing_metadata_fails(units, tmp_path):
    gds, meta = save(draw(units, "DABBAD/DBAABD"), tmp_path)
    meta.unlink()
    with pytest.raises(CheckError, match="case.json is missing"):
        check(gds, meta)


@pytest.mark.parametrize("text, words", [("{not json", "not JSON"), ('{"cell": "case"}', "lacks")])
def test_garbled_metadata_fails(units, tmp_path, text, words):
    gds, meta = save(draw(units, "DABBAD/DBAABD"), tmp_path)
    meta.write_text(text)
    with pytest.raises(CheckError, match=words):
        check(gds, meta)


# PLACEMENT AGAINST THE PATTERN

@pytest.mark.parametrize("drawn, claimed, series, expected", [
    ("DABBAD/DABBAD", "DABBAD/DBAABD", 1, "row 2, column 2 holds A where the pattern has B"),
    ("DBAABD/DABBAD", "DABBAD/DBAABD", 1, "row 1, column 2 holds B where the pattern has A"),
    ("DAABBD/DBBAAD", "DABBAD/DBAABD", 1, "row 1, column 3 holds A where the pattern has B"),
    ("DABBAD/DABBAD", "DABBAD/DBAABD", 2, "row 2, column 5 holds A where the pattern has B"),
])
def test_swap_keeping_centroids_fails(units, tmp_path, drawn, claimed, series, expected):
    report = check(*save(draw(units, drawn, series=series, claimed=claimed), tmp_path))
    assert report.worst[0] < 1e-6
    assert expected in report.faults
    assert not any("centroids" in fault for fault in report.faults)


def test_interdigitation_against_pairs_fails(units, tmp_path):
    report = check(*save(draw(units, "ABABABAB", claimed="AABBAABB"), tmp_path))
    assert report.faults == [
        "row 1, column 2 holds B where the pattern has A",
        "row 1, column 3 holds A where the pattern has B",
        "row 1, column 6 holds B where the pattern has A",
        "row 1, column 7 holds A where the pattern has B",
    ]


def test_labels_recorded_by_the_tiler_are_not_trusted(units, tmp_path):
    array = draw(units, "DABBAD/DABBAD", claimed="DABBAD/DBAABD")
    for position in array.units:
        position["label"] = "DABBAD/DBAABD".split("/")[position["row"]][position["column"]]
    report = check(*save(array, tmp_path))
    assert "row 2, column 3 holds B where the pattern has A" in report.faults


def test_dummy_at_a_device_position_fails(units, tmp_path):
    report = check(*save(draw(units, "ADBBAD/DBAABD", claimed="DABBAD/DBAABD"), tmp_path))
    assert "row 1, column 1 holds A where the pattern has D" in report.faults
    assert "row 1, column 2 holds D where the pattern has A" in report.faults


@pytest.mark.parametrize("shift, passes", [(0.011, False), (0.009, True)])
def test_unit_position_tolerance(units, tmp_path, shift, passes):
    array = draw(units, "DABBAD/DBAABD")
    position = next(p for p in array.units if p["label"] == "B")
    move_unit(array, position, shift)
    report = check(*save(array, tmp_path))
    assert report.passed == passes, report.faults
    if not passes:
        x, y = position["gate_centres_um"][0]
        assert report.faults == [
            f"unit at ({x + shift:.3f}, {y:.3f}) lies at no pattern position "
            f"(nearest is row 1, column 3, 0.0110 um away)",
            "row 1, column 3 (B): 1 of 1 units missing",
        ]


def test_missing_dummy_fails(units, tmp_path):
    array = draw(units, "DABBAD/DBAABD")
    unit_at(array, *array.units[0]["gate_centres_um"][0]).delete()
    report = check(*save(array, tmp_path))
    assert "dummies: 3 elements in the layout, 4 in the pattern" in report.faults
    assert "row 1, column 1 (D): 1 of 1 units missing" in report.faults


def test_unlabelled_node_of_three_elements_fails(units, tmp_path):
    # Metal1 across the middle unit of a series-3 stack shorts its source to its drain.
    array = draw(units, "DABBAD/DBAABD", series=3)
    (x0, y), _, (x2, _) = next(p for p in array.units if p["label"] == "A")["gate_centres_um"]
    array.cell.shapes(array.layout.layer(*layers.METAL1)).insert(db.DBox(x0, y - 0.1, x2, y + 0.1))
    report = check(*save(array, tmp_path))
    assert "an unlabelled node joins 3 elements, so no chain can be formed" in report.faults


def test_placement_faults_are_capped(units, tmp_path):
    drawn = "DABBAD/DBAABD/DABBAD/DBAABD"
    report = check(*save(draw(units, drawn, claimed="DBAABD/DABBAD/DBAABD/DABBAD"), tmp_path))
    assert len([fault for fault in report.faults if " holds " in fault]) == SHOWN
    assert f"{16 - SHOWN} more placement faults" in report.faults


def test_chain_across_two_positions_fails(units, tmp_path):
    # The metadata pairs the first units of columns 2 and 3, and their second units.
    array = draw(units, "DABBAD/DBAABD", series=2)
    first, second = array.units[1], array.units[2]
    first["gate_centres_um"], second["gate_centres_um"] = (
        [first["gate_centres_um"][0], second["gate_centres_um"][0]],
        [first["gate_centres_um"][1], second["gate_centres_um"][1]])
    report = check(*save(array, tmp_path))
    assert sum("spans 2 pattern positions" in fault for fault in report.faults) == 2


def test_two_units_at_one_position_fail():
    pattern = parse("AB")
    positions = {(0, 0): [(0.0, 0.0)], (0, 1): [(5.0, 0.0)]}

    def unit(x):
        return [Element(ends=("DA", "S"), gate="GA", centre=(x, 0.0), kind="nmos")]

    faults = placement_faults(pattern, positions, [(unit(0.0), "A"), (unit(0.004), "A")], 0.01)
    assert faults == ["row 1, column 1 holds a second unit at (0.004, 0.000)",
                      "row 1, column 2 (B): 1 of 1 units missing"]


def test_series_placement_passes_clean(units, tmp_path):
    report = check(*save(draw(units, "DABBAD", series=3, unit=PMOS), tmp_path))
    assert report.passed, report.faults


# GUARD RING CLOSURE

@pytest.mark.parametrize("unit, specs, names", [
    (NMOS, [layers.ACTIV, layers.PSD, layers.METAL1], ["Activ", "pSD", "Metal1"]),
    (PMOS, [layers.ACTIV, layers.METAL1], ["Activ", "Metal1"]),
])
def test_ring_with_a_corner_cut_fails(units, tmp_path, unit, specs, names):
    # The bottom and left sides still meet at one point, so the unshrunk ring is one loop with a hole.
    array = draw(units, "DABBAD/DBAABD", unit=unit)
    left, bottom, _, _ = array.meta["ring"]["outer_um"]
    inner_left, inner_bottom, _, _ = array.meta["ring"]["inner_um"]
    cut(array, specs, (left - 1, bottom - 1, inner_left, inner_bottom))
    report = check(*save(array, tmp_path))
    opened = [fault.split(":")[0] for fault in report.faults if "open when shrunk" in fault]
    assert opened == [f"ring on {name}" for name in names]


@pytest.mark.parametrize("notch, passes", [(0.005, False), (0.0, True)])
def test_narrowed_ring_side(units, tmp_path, notch, passes):
    # A neck 5 nm narrower than the ring is lost once the ring is shrunk by 0.299 um from each side.
    array = draw(units, "DABBAD/DBAABD")
    _, bottom, _, _ = array.meta["ring"]["outer_um"]
    x = sum(array.meta["ring"]["outer_um"][0::2]) / 2
    if notch:
        cut(array, [layers.ACTIV], (x - 0.2, bottom - 1, x + 0.2, bottom + notch))
    report = check(*save(array, tmp_path))
    assert report.passed == passes
    if not passes:
        assert report.faults == ["ring on Activ: open when shrunk by 0.299 um, just under half its 0.600 um width"]


def test_ntap_ring_leaving_the_nwell_fails(units, tmp_path):
    array = draw(units, "DABBAD/DBAABD", unit=PMOS)
    _, bottom, right, top = array.meta["ring"]["outer_um"]
    cut(array, [layers.NWELL], (right - 0.5, bottom - 2, right + 2, top + 2))
    report = check(*save(array, tmp_path))
    assert "ntap ring leaves the NWell" in report.faults


def test_ntap_ring_carrying_psd_fails(units, tmp_path):
    array = draw(units, "DABBAD/DBAABD", unit=PMOS)
    left, bottom, _, _ = array.meta["ring"]["outer_um"]
    array.cell.shapes(array.layout.layer(*layers.PSD)).insert(db.DBox(left, bottom, left + 2, bottom + 1))
    report = check(*save(array, tmp_path))
    assert "ntap ring carries pSD" in report.faults


# GUARD RING TIES

def test_tie_gap_against_hand_count(units, tmp_path):
    # The left side runs from 0.7 to 15.4 um, and its contacts fill the strip from 0.9 to
    # 15.2 um. That is 35 contacts on a 0.4 um pitch, 13.76 um long, centred with 0.27 um
    # to spare at each end, so the side starts with 0.2 + 0.27 = 0.47 um without a contact.
    array = draw(units, "DABBAD/DBAABD")
    assert array.meta["ring"]["inner_um"][1::2] == [0.7, 15.4]
    assert len(ring_contacts(array, "left")) == 35
    report = check(*save(array, tmp_path))
    assert report.passed, report.faults
    assert report.tie_gap[0] == pytest.approx(0.47, abs=1e-6)
    assert report.tie_gap[1] in ("left", "right")


@pytest.mark.parametrize("unit", [NMOS, PMOS])
def test_ring_without_contacts_fails(units, tmp_path, unit):
    array = draw(units, "DABBAD/DBAABD", unit=unit)
    for side in ("bottom", "top", "left", "right"):
        for shape in ring_contacts(array, side):
            array.cell.shapes(array.layout.layer(*layers.CONT)).erase(shape)
    report = check(*save(array, tmp_path))
    assert [fault.split(" um of the ")[1].split()[0] for fault in report.faults] == ["bottom", "top", "left", "right"]


def test_ring_metal_off_the_rail_fails(units, tmp_path):
    # Without the Via1 from the ring to the VSS tracks, the ring's contacts reach a floating Metal1.
    array = draw(units, "DABBAD/DBAABD")
    left, bottom, right, top = array.meta["ring"]["outer_um"]
    inner_left, _, inner_right, _ = array.meta["ring"]["inner_um"]
    cut(array, [layers.VIA1], (left, bottom, inner_left, top))
    cut(array, [layers.VIA1], (inner_right, bottom, right, top))
    report = check(*save(array, tmp_path))
    assert len(report.faults) == 4
    assert all("without a contact to Metal1 on VSS" in fault for fault in report.faults)


@pytest.mark.parametrize("shift, passes", [(0.0, False), (0.035, False), (0.045, True)])
def test_tie_gap_limit(units, tmp_path, shift, passes):
    # Two contacts out of the bottom side leave 0.24 + 2 * 0.4 = 1.04 um; the next one moved
    # towards the gap shortens it by its shift.
    array = draw(units, "DABBAD/DBAABD")
    contacts = ring_contacts(array, "bottom")
    middle = len(contacts) // 2
    shapes = array.cell.shapes(array.layout.layer(*layers.CONT))
    shapes.erase(contacts[middle])
    shapes.erase(contacts[middle + 1])
    shapes.transform(contacts[middle + 2], db.DTrans(db.DVector(-shift, 0)))
    report = check(*save(array, tmp_path))
    gap = 1.04 - shift
    assert report.tie_gap == (pytest.approx(gap, abs=1e-6), "bottom")
    assert report.passed == passes
    if not passes:
        assert report.faults == [f"ring on Activ: {gap:.3f} um of the bottom side without a contact "
                                 f"to Metal1 on VSS (at most {TIE_GAP_UM} um)"]


@pytest.mark.parametrize("bottom, top, worst", [(2, 3, ("top", 1.44)), (3, 2, ("bottom", 1.44))])
def test_worst_tie_gap_in_either_order(units, tmp_path, bottom, top, worst):
    array = draw(units, "DABBAD/DBAABD")
    shapes = array.cell.shapes(array.layout.layer(*layers.CONT))
    for side, count in (("bottom", bottom), ("top", top)):
        contacts = ring_contacts(array, side)
        middle = len(contacts) // 2
        for shape in contacts[middle:middle + count]:
            shapes.erase(shape)
    report = check(*save(array, tmp_path))
    assert report.tie_gap == (pytest.approx(worst[1], abs=1e-6), worst[0])
    assert len(report.faults) == 2


# METADATA

def no_device_b(meta):
    del meta["devices"]["B"]


def no_gate_net(meta):
    del meta["devices"]["A"]["g"]


def empty_ring(meta):
    meta["ring"] = {}


def no_units(meta):
    del meta["units"]


def units_not_a_list(meta):
    meta["units"] = {}


def one_position_short(meta):
    meta["units"].pop(0)


def position_twice(meta):
    meta["units"][1] = dict(meta["units"][0])


def position_outside(meta):
    meta["units"][0]["column"] = 6


def garbled_centres(meta):
    meta["units"][0]["gate_centres_um"] = [["x", 1.0]]


def columns_exchanged(meta):
    first, second = meta["units"][1], meta["units"][2]
    first["gate_centres_um"], second["gate_centres_um"] = second["gate_centres_um"], first["gate_centres_um"]


def rows_exchanged(meta):
    first, second = meta["units"][1], meta["units"][7]
    first["gate_centres_um"], second["gate_centres_um"] = second["gate_centres_um"], first["gate_centres_um"]


@pytest.mark.parametrize("garble, words", [
    (no_device_b, "lacks devices.B"),
    (no_gate_net, "lacks devices.A.g"),
    (empty_ring, "lacks ring.kind"),
    (no_units, "lacks units"),
    (units_not_a_list, "units is not of type list"),
    (one_position_short, "lacks units at row 1, column 1"),
    (position_twice, "holds row 1, column 1 twice"),
    (position_outside, "is at row 1, column 7, outside pattern"),
    (garbled_centres, r"units\[0\].gate_centres_um must hold"),
    (columns_exchanged, "units at row 1, column 3 are not right of column 2"),
    (rows_exchanged, "units at row 2, column 2 are not below row 1"),
])
def test_bad_metadata_cannot_be_checked(units, tmp_path, garble, words):
    gds, meta = save(draw(units, "DABBAD/DBAABD"), tmp_path)
    data = json.loads(meta.read_text())
    garble(data)
    meta.write_text(json.dumps(data))
    with pytest.raises(CheckError, match=words):
        check(gds, meta)


# COMMAND LINE

def test_main_passes_clean_cells(units, tmp_path, capsys):
    save_cell(draw(units, "DABBAD/DBAABD"), tmp_path, "first")
    save_cell(draw(units, "DABBAD/DBAABD", unit=PMOS), tmp_path, "second")
    assert main(["first", "second", "--build", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(":")[0] for line in lines] == ["first", "second", "CENTROID PASS"]


def test_main_goes_on_past_cells_it_cannot_check(units, tmp_path, capsys):
    for name in ("bad", "missing", "good", "swapped"):
        save_cell(draw(units, "DABBAD/DBAABD"), tmp_path, name)
    save_cell(draw(units, "DABBAD/DABBAD", claimed="DABBAD/DBAABD"), tmp_path, "swapped")
    meta = tmp_path / "meta" / "bad.json"
    data = json.loads(meta.read_text())
    del data["devices"]["B"]
    meta.write_text(json.dumps(data))
    (tmp_path / "gds" / "missing.gds").unlink()

    assert main(["bad", "missing", "good", "swapped", "--build", str(tmp_path)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == f"bad: FAIL cannot check: metadata {meta} lacks devices.B"
    assert lines[1] == f"missing: FAIL cannot check: GDS file {tmp_path / 'gds' / 'missing.gds'} does not exist"
    assert lines[2].startswith("good: centroids A=")
    assert "swapped: FAIL row 2, column 2 holds A where the pattern has B" in lines
    assert not any(line.startswith("good: FAIL") for line in lines)
    assert lines[-1] == "CENTROID FAIL"
