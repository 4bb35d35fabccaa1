import json

import klayout.db as db
import pytest

from rocksalt import layers
from rocksalt.build import write_gds
from rocksalt.checks.centroid import CheckError, check
from rocksalt.pattern import parse
from rocksalt.tiler import tile
from rocksalt.units import Unit, make_units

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


def move_unit(array, position, dx_um):
    """Shift the unit instances of one pattern position along x."""
    for x, y in position["gate_centres_um"]:
        point = db.DPoint(x, y)
        for inst in array.cell.each_inst():
            if inst.dbbox().contains(point):
                inst.transform(db.Trans(db.Vector(round(dx_um / array.layout.dbu), 0)))
                break
        else:
            raise AssertionError(f"no unit under {point}")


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
    array = draw(units, "DABBAD/DBAABD")
    move_unit(array, next(p for p in array.units if p["label"] == "A"), shift)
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
