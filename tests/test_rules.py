import subprocess
import sys

import klayout.db as db
import pytest

from rocksalt import layers
from rocksalt.checks import rules

PSD_OVER = 0.1


def write(path, nplus=(), ties=(), pplus=(), well_ties=(), wells=()):
    """A GDS of boxes (left, bottom, right, top in um), with the N+ Activ in a unit sub-cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    unit = layout.create_cell("unit")
    top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans()))

    def draw(cell, spec, box):
        cell.shapes(layout.layer(*spec)).insert(box)

    for box in nplus:
        draw(unit, layers.ACTIV, db.DBox(*box))
    for box in well_ties:
        draw(top, layers.ACTIV, db.DBox(*box))
    for box in (*ties, *pplus):
        draw(top, layers.ACTIV, db.DBox(*box))
        draw(top, layers.PSD, db.DBox(*box).enlarged(PSD_OVER, PSD_OVER))
    for box in wells:
        draw(top, layers.NWELL, db.DBox(*box))
    layout.write(str(path))
    return path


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
