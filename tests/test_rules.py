import json
import subprocess
import sys

import klayout.db as db
import pytest

from rocksalt.compiler import layers
from rocksalt.checks import rules

PSD_OVER = 0.1
STACK = (layers.CONT, layers.VIA1, layers.METAL2, layers.VIA2, layers.METAL3)


def write(path, nplus=(), ties=(), pplus=(), well_ties=(), wells=(), gates=(), loose_ties=(), device=None,
          tie_net="VSS", well_net="VDD", contacts=True):
    """A GDS of boxes (left, bottom, right, top in um) in path.parent/gds, with its metadata in path.parent/meta.

    The N+ Activ goes in a unit sub-cell. Every tie gets Metal1 over it and a stack up to a Metal3
    pad labelled with its net, which tie_net=None leaves unlabelled. Loose ties are pSD taps with
    Metal1 over them and no Cont.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    unit = layout.create_cell("unit")
    top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans()))

    def draw(cell, spec, box):
        cell.shapes(layout.layer(*spec)).insert(box)

    def tie(box, net):
        box = db.DBox(*box)
        draw(top, layers.ACTIV, box)
        draw(top, layers.METAL1, box)
        centre = box.center()
        for spec in STACK:
            if spec != layers.CONT or contacts:
                draw(top, spec, db.DBox(centre, centre).enlarged(0.08, 0.08))
        if net:
            top.shapes(layout.layer(*layers.METAL3_TEXT)).insert(db.DText(net, db.DTrans(centre - db.DPoint())))
        return box

    for box in nplus:
        draw(unit, layers.ACTIV, db.DBox(*box))
    for box in well_ties:
        tie(box, well_net)
    for box in ties:
        draw(top, layers.PSD, tie(box, tie_net).enlarged(PSD_OVER, PSD_OVER))
    for box in loose_ties:
        for spec in (layers.ACTIV, layers.METAL1):
            draw(top, spec, db.DBox(*box))
        draw(top, layers.PSD, db.DBox(*box).enlarged(PSD_OVER, PSD_OVER))
    for box in pplus:
        draw(top, layers.ACTIV, db.DBox(*box))
        draw(top, layers.PSD, db.DBox(*box).enlarged(PSD_OVER, PSD_OVER))
    for box in wells:
        draw(top, layers.NWELL, db.DBox(*box))
    for box in gates:
        draw(top, layers.GATPOLY, db.DBox(*box))

    gds, meta = path.parent / "gds" / path.name, path.parent / "meta" / f"{path.stem}.json"
    for folder in (gds.parent, meta.parent):
        folder.mkdir(exist_ok=True)
    layout.write(str(gds))
    if device is None:
        device = "pmosHV" if pplus and not nplus else "nmosHV"
    meta.write_text(json.dumps({"cell": "case", "unit": {"device": device}}))
    return gds


def meta_of(path):
    return path.parent.parent / "meta" / f"{path.stem}.json"


def lu_b(path):
    return rules.check(path).figures["lu_b"]


# DISTANCE

@pytest.mark.parametrize("scale, status", [(4.002, "fail"), (3.998, "pass")])
def test_far_corner_of_a_rectangle(tmp_path, scale, status):
    # Tie corner at the origin, N+ from (1, 1) to (3 s, 4 s), so every N+ point sees the tie
    # corner and the worst is the far corner at 5 s: 4.002 x 5 = 20.01 um, 3.998 x 5 = 19.99 um.
    # The near corner is 1.41 um from the tie, so the kit's deck passes both. This is the
    # hand check of a printed figure at one point.
    far = (3 * scale, 4 * scale)
    path = write(tmp_path / "corner.gds", nplus=[(1, 1, *far)], ties=[(-2, -2, 0, 0)])
    figure = lu_b(path)
    assert figure.distance_um == pytest.approx(5 * scale, abs=0.002)
    assert figure.point_um == pytest.approx(far, abs=0.002)
    assert figure.status == status


@pytest.mark.parametrize("gap, status", [(40.02, "fail"), (39.98, "pass")])
def test_worst_point_between_two_ties(tmp_path, gap, status):
    # Every vertex of the strip is 1 um from a tie, and the worst is gap / 2 on the midline.
    path = write(tmp_path / "strip.gds", nplus=[(1, 0, gap - 1, 5)],
                 ties=[(-2, 0, 0, 5), (gap, 0, gap + 2, 5)])
    figure = lu_b(path)
    assert figure.distance_um == pytest.approx(gap / 2, abs=0.002)
    assert figure.point_um[0] == pytest.approx(gap / 2, abs=0.01)
    assert figure.status == status


@pytest.mark.parametrize("order", [1, -1])
def test_greater_of_two_shapes(tmp_path, order):
    # Left shape's far edge is 13 um from the tie, the right one's 11 um.
    shapes = [(-15, 0, -3, 5), (1, 0, 11, 5)][::order]
    figure = lu_b(write(tmp_path / "two.gds", nplus=shapes, ties=[(-2, 0, 0, 5)]))
    assert figure.distance_um == pytest.approx(13, abs=0.002)
    assert figure.point_um[0] == pytest.approx(-15, abs=0.002)


def test_array_inside_a_ring(tmp_path):
    # 70 x 20 um ring around two rows of 21 units; the row edges at y = 8 and 12 are 8 um
    # from the ring, and every other point is nearer.
    units = [(1 + 3.28 * i, bottom, 3.68 + 3.28 * i, bottom + 6) for i in range(21) for bottom in (2, 12)]
    ring = [(-0.6, -0.6, 70.6, 0), (-0.6, 20, 70.6, 20.6), (-0.6, 0, 0, 20), (70, 0, 70.6, 20)]
    figure = lu_b(write(tmp_path / "array.gds", nplus=units, ties=ring))
    assert figure.distance_um == pytest.approx(8, abs=0.002)
    assert figure.status == "pass"


# PMOS AND MISSING TIES

def test_pmos_reports_lu_a_only(tmp_path, capsys):
    path = write(tmp_path / "pmos.gds", pplus=[(1, 0, 16, 5)], well_ties=[(-2, 0, 0, 5)],
                 wells=[(-5, -5, 30, 10)])
    report = rules.check(path)
    assert report.figures["lu_b"].status == "not applicable"
    assert report.figures["lu_b"].distance_um is None
    assert report.figures["lu_a"].distance_um == pytest.approx(16, abs=0.002)
    assert report.passed
    assert rules.main([str(path)]) == 0
    assert "case lu_b: not applicable, no N+ Activ outside an NWell" in capsys.readouterr().out


def test_no_tie_fails(tmp_path, capsys):
    path = write(tmp_path / "bare.gds", nplus=[(0, 0, 5, 5)])
    figure = lu_b(path)
    assert figure.failed and "no pSD substrate tie" in figure.reason
    assert rules.main([str(path)]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "LU FAIL"


# LU.A

@pytest.mark.parametrize("scale, status", [(4.002, "fail"), (3.998, "pass")])
def test_lu_a_far_corner_of_a_rectangle(tmp_path, scale, status):
    # The LU.b corner case inside one NWell, with a well tie: the far corner is 5 s from the tie
    # corner at the origin, 20.01 um and 19.99 um.
    far = (3 * scale, 4 * scale)
    path = write(tmp_path / "corner.gds", pplus=[(1, 1, *far)], well_ties=[(-2, -2, 0, 0)],
                 wells=[(-5, -5, 20, 25)])
    figure = rules.check(path).figures["lu_a"]
    assert figure.distance_um == pytest.approx(5 * scale, abs=0.002)
    assert figure.point_um == pytest.approx(far, abs=0.002)
    assert figure.status == status
    assert rules.main([str(path)]) == (1 if status == "fail" else 0)


def test_well_without_a_tie_fails(tmp_path, capsys):
    path = write(tmp_path / "bare.gds", pplus=[(1, 1, 5, 5)], wells=[(0, 0, 6, 6)])
    figure = rules.check(path).figures["lu_a"]
    assert figure.failed
    assert "P+ Activ in the NWell at (0.000, 0.000; 6.000, 6.000) but no N+ well tie on VDD" in figure.reason
    assert rules.main([str(path)]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "LU FAIL"


def test_moat_leaves_a_well_without_a_tie(tmp_path):
    # A 0.3 um moat at x = 5 parts the P+ from the only tie, which is 6 um away across it.
    path = write(tmp_path / "moat.gds", pplus=[(6, 0, 10, 5)], well_ties=[(-2, 0, 0, 5)],
                 wells=[(-5, -5, 5, 10), (5.3, -5, 30, 10)])
    report = rules.check(path)
    assert report.figures["lu_a"].failed
    assert "NWell at (5.300, -5.000; 30.000, 10.000)" in report.figures["lu_a"].reason
    assert not report.passed


def test_lu_a_counts_ties_of_the_same_well_only(tmp_path):
    # The right-hand P+ is 6 um from the left well's tie but 16 um from its own.
    path = write(tmp_path / "two_wells.gds", pplus=[(1, 0, 3, 5), (6, 0, 10, 5)],
                 well_ties=[(-2, 0, 0, 5), (22, 0, 24, 5)], wells=[(-5, -5, 5, 10), (5.3, -5, 30, 10)])
    figures = rules.check(path).figures
    assert figures["lu_a"].distance_um == pytest.approx(3, abs=0.002)
    assert figures["lu_a_2"].distance_um == pytest.approx(16, abs=0.002)
    assert figures["lu_a_2"].point_um[0] == pytest.approx(6, abs=0.002)


@pytest.mark.parametrize("order", [1, -1])
def test_every_well_is_judged(tmp_path, capsys, order):
    # Each well has its tie 1 um in from its left edge and P+ reaching 16 um or 21 um from it.
    reach = [16, 21][::order]
    wells = [(0, 0, 30, 10), (40, 0, 70, 10)]
    path = write(tmp_path / "wells.gds", wells=wells,
                 well_ties=[(left + 1, 2, left + 2, 8) for left, *_ in wells],
                 pplus=[(left + 3, 2, left + 2 + length, 8) for (left, *_), length in zip(wells, reach)])
    report = rules.check(path)
    for key, length in zip(("lu_a", "lu_a_2"), reach):
        assert report.figures[key].distance_um == pytest.approx(length, abs=0.002)
        assert report.figures[key].failed == (length > 20)
    assert not report.passed
    assert rules.main([str(path)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert any(line.startswith("case lu_a_2_um = ") for line in lines)


# TIES

def test_uncontacted_tap_is_no_tie(tmp_path):
    # A tap with Metal1 over it and no Cont lies next to the N+, and the contacted tie starts at
    # x = 30, so the worst point is the near end of the N+ at 29 um.
    path = write(tmp_path / "loose.gds", nplus=[(1, 0, 11, 5)], loose_ties=[(-2, 0, 0, 5)],
                 ties=[(30, 0, 32, 5)])
    figure = lu_b(path)
    assert figure.distance_um == pytest.approx(29, abs=0.002)
    assert figure.point_um[0] == pytest.approx(1, abs=0.002)
    assert figure.failed


@pytest.mark.parametrize("dead", [{"contacts": False}, {"tie_net": None}, {"tie_net": "VDD"}],
                         ids=["no Cont", "floating", "on VDD"])
def test_tap_off_the_rail_is_no_tie(tmp_path, dead):
    path = write(tmp_path / "dead.gds", nplus=[(1, 0, 11, 5)], ties=[(-2, 0, 0, 5)], **dead)
    figure = lu_b(path)
    assert figure.failed
    assert "no pSD substrate tie on VSS (taps that do not reach VSS: 1)" in figure.reason


def test_well_tap_off_the_rail_is_no_tie(tmp_path):
    path = write(tmp_path / "dead_well.gds", pplus=[(1, 0, 5, 5)], well_ties=[(-2, 0, 0, 5)],
                 wells=[(-5, -5, 10, 10)], well_net="VSS")
    assert rules.check(path).figures["lu_a"].failed


def test_gated_diffusion_is_no_tie(tmp_path):
    # P+ source and drain beside the N+, with GatPoly across them, outside any NWell.
    path = write(tmp_path / "gated.gds", nplus=[(1, 0, 11, 5)], pplus=[(-6, 0, 0, 5)],
                 gates=[(-4, -1, -2, 6)], device="nmosHV")
    figure = lu_b(path)
    assert figure.failed and "no pSD substrate tie" in figure.reason


def test_pmos_without_its_nwell_fails(tmp_path):
    # A PMOS unit and its ntap with the NWell deleted. The P+ source and drain must not pass as
    # substrate ties, and the LU.a figure that a pmosHV array must give is missing.
    path = write(tmp_path / "no_well.gds", pplus=[(0, 0, 10, 5)], gates=[(4, -1, 6, 6)],
                 well_ties=[(-3, 0, -2, 5)])
    report = rules.check(path)
    assert report.figures["lu_b"].failed
    assert "no pSD substrate tie" in report.figures["lu_b"].reason
    assert report.figures["lu_a"].failed
    assert "no P+ Activ inside an NWell" in report.figures["lu_a"].reason
    assert not report.passed


def test_nmos_cell_must_give_lu_b(tmp_path):
    path = write(tmp_path / "no_nplus.gds", pplus=[(1, 0, 5, 5)], well_ties=[(-2, 0, 0, 5)],
                 wells=[(-5, -5, 10, 10)], device="nmosHV")
    report = rules.check(path)
    assert report.figures["lu_a"].status == "pass"
    assert report.figures["lu_b"].failed
    assert "which an array of nmosHV units must have" in report.figures["lu_b"].reason


# BAD INPUT

def missing(tmp_path):
    return tmp_path / "missing.gds"


def truncated(tmp_path):
    path = write(tmp_path / "truncated.gds", nplus=[(1, 1, 5, 5)], ties=[(-2, -2, 0, 0)])
    data = path.read_bytes()
    path.write_bytes(data[:len(data) // 2])
    return path


def garbled(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream file\n" * 20)
    return path


def no_activ(tmp_path):
    return write(tmp_path / "no_activ.gds", wells=[(0, 0, 10, 10)])


def no_top_cell(tmp_path):
    path = tmp_path / "no_top_cell.gds"
    db.Layout().write(str(path))
    return path


@pytest.mark.parametrize("make", [missing, truncated, garbled, no_activ, no_top_cell])
def test_bad_input_fails_naming_the_file(tmp_path, capsys, make):
    path = make(tmp_path)
    with pytest.raises(rules.RuleError, match=path.name):
        rules.check(path)
    assert rules.main([str(path)]) == 1
    captured = capsys.readouterr()
    assert path.name in captured.err
    assert captured.out.splitlines()[-1] == "LU FAIL"


def test_unexpected_error_fails(tmp_path, monkeypatch, capsys):
    path = write(tmp_path / "corner.gds", nplus=[(1, 1, 5, 5)], ties=[(-2, -2, 0, 0)])

    def broken(*arguments):
        raise ValueError("broken")

    monkeypatch.setattr(rules, "worst_distance", broken)
    assert rules.main([str(path)]) == 1
    assert "unexpected ValueError" in capsys.readouterr().err


# METADATA

def no_meta(path):
    meta_of(path).unlink()


def not_json(path):
    meta_of(path).write_text('{"unit": ')


def no_unit(path):
    meta_of(path).write_text(json.dumps({"cell": "case"}))


def wrong_device(path):
    meta_of(path).write_text(json.dumps({"cell": "case", "unit": {"device": "nodevice"}}))


@pytest.mark.parametrize("spoil", [no_meta, not_json, no_unit, wrong_device])
def test_bad_metadata_fails_naming_the_file(tmp_path, capsys, spoil):
    path = write(tmp_path / "case.gds", nplus=[(1, 0, 11, 5)], ties=[(-2, 0, 0, 5)])
    spoil(path)
    with pytest.raises(rules.RuleError, match="case.json"):
        rules.check(path)
    assert rules.main([str(path)]) == 1
    captured = capsys.readouterr()
    assert str(meta_of(path)) in captured.err
    assert captured.out.splitlines()[-1] == "LU FAIL"


def test_metadata_folder_option(tmp_path):
    path = write(tmp_path / "case.gds", nplus=[(1, 0, 11, 5)], ties=[(-2, 0, 0, 5)])
    elsewhere = tmp_path / "elsewhere"
    elsewhere.mkdir()
    meta_of(path).rename(elsewhere / "case.json")
    assert rules.main([str(path)]) == 1
    assert rules.main([str(path), "--meta", str(elsewhere)]) == 0


# COMMAND LINE

def test_command_line(tmp_path):
    near = write(tmp_path / "near.gds", nplus=[(1, 0, 11, 5)], ties=[(-2, 0, 0, 5)])
    far = write(tmp_path / "far.gds", nplus=[(1, 0, 21, 5)], ties=[(-2, 0, 0, 5)])
    command = [sys.executable, "-m", "rocksalt.checks.rules"]

    passing = subprocess.run([*command, str(near)], capture_output=True, text=True)
    assert passing.returncode == 0
    first, last = passing.stdout.splitlines()
    assert first.startswith("case lu_b_um = 11.000 at (11.000, ") and first.endswith("limit 20, pass")
    assert last == "LU PASS"

    failing = subprocess.run([*command, str(near), str(far)], capture_output=True, text=True)
    assert failing.returncode == 1
    assert failing.stdout.splitlines()[1].startswith("case lu_b_um = 21.000 at (21.000, ")
    assert failing.stdout.splitlines()[-1] == "LU FAIL"
