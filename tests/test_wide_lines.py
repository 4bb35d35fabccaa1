import subprocess
import sys

import klayout.db as db
import pytest

from rocksalt.compiler import layers
from rocksalt.checks import rules

SPECS = {name: spec for name, (spec, _, _) in rules.WIDE_LAYERS.items()}

# layer, rule, width, run, space
BRANCHES = [
    ("Metal1", "M1.e", 0.3, 1.0, 0.22),
    ("Metal2", "M2.e", 0.39, 1.0, 0.24),
    ("Metal3", "M3.e", 0.39, 1.0, 0.24),
    ("Metal4", "M4.e", 0.39, 1.0, 0.24),
    ("Metal5", "M5.e", 0.39, 1.0, 0.24),
    ("Metal1", "M1.f", 10.0, 10.0, 0.6),
    ("Metal2", "M2.f", 10.0, 10.0, 0.6),
    ("Metal5", "M5.f", 10.0, 10.0, 0.6),
    ("TopMetal2", "TM2.bR", 5.0, 50.0, 5.0),
]
NAMES = [f"{layer}-{rule}" for layer, rule, *_ in BRANCHES]


def write(path, shapes, rotation=0):
    """A GDS of boxes (left, bottom, right, top in um) or point lists, per layer name, in a sub-cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    unit = layout.create_cell("unit")
    top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(rotation, False, 0, 0)))
    for name, shape in shapes:
        spec = SPECS.get(name, name)
        if len(shape) == 4 and not isinstance(shape[0], tuple):
            unit.shapes(layout.layer(*spec)).insert(db.DBox(*shape))
        else:
            unit.shapes(layout.layer(*spec)).insert(db.DPolygon([db.DPoint(*point) for point in shape]))
    layout.write(str(path))
    return path


def facing(layer, width, run, space):
    """A wide line along x and a narrow line above it over the given run."""
    narrow = 2.0 if layer == "TopMetal2" else 0.2
    return [(layer, (0, 0, run + 4, width)),
            (layer, (2, width + space, 2 + run, width + space + narrow))]


def figure(tmp_path, shapes, layer):
    return rules.check_wide(write(tmp_path / "case.gds", shapes)).figures[layer]


def lesser(layer):
    """The rule that still holds where the 10 um branch does not."""
    return ("M1.e", 0.22) if layer == "Metal1" else (f"M{layer[-1]}.e", 0.24)


# LIMITS

@pytest.mark.parametrize("offset, status", [(-0.005, "fail"), (0.0, "pass")])
@pytest.mark.parametrize("branch", BRANCHES, ids=NAMES)
def test_space_at_the_limit(tmp_path, branch, offset, status):
    layer, rule, width, run, space = branch
    found = figure(tmp_path, facing(layer, width + 0.005, run + 0.005, space + offset), layer)
    assert found.rule.name == rule
    assert found.space_um == pytest.approx(space + offset, abs=1e-6)
    assert found.margin_um == pytest.approx(offset, abs=1e-6)
    assert found.status == status


@pytest.mark.parametrize("offset", [-0.005, 0.0, 0.001, 0.005])
@pytest.mark.parametrize("branch", BRANCHES, ids=NAMES)
def test_width_threshold(tmp_path, branch, offset):
    # A line exactly at the threshold is not wider than it.
    layer, rule, width, run, space = branch
    found = figure(tmp_path, facing(layer, width + offset, run + 0.005, space - 0.005), layer)
    if offset > 0:
        assert (found.rule.name, found.status) == (rule, "fail")
    elif width == 10.0:
        assert (found.rule.name, found.status) == (lesser(layer)[0], "pass")
        assert found.margin_um == pytest.approx(space - 0.005 - lesser(layer)[1], abs=1e-6)
    else:
        assert found.status == "not applicable"
        assert found.reason == f"no line wider than {width:g} um"


@pytest.mark.parametrize("offset", [-0.005, 0.0, 0.005])
@pytest.mark.parametrize("branch", BRANCHES, ids=NAMES)
def test_run_threshold(tmp_path, branch, offset):
    layer, rule, width, run, space = branch
    found = figure(tmp_path, facing(layer, width + 0.005, run + offset, space - 0.005), layer)
    if offset > 0:
        assert (found.rule.name, found.status) == (rule, "fail")
        assert found.run_um == pytest.approx(run + offset, abs=1e-6)
    elif width == 10.0:
        assert (found.rule.name, found.status) == (lesser(layer)[0], "pass")
    else:
        assert found.status == "not applicable"
        assert found.reason.startswith("no metal within")


# WHERE THE SPACE IS TAKEN

# Wide line (0, 0) to (5, 0.5), neighbour (1, 0.8) to (3.5, 1.0): space 0.8 - 0.5 = 0.3,
# run 3.5 - 1 = 2.5, margin 0.3 - 0.22 = 0.08, and the gap centre (2.25, 0.65) turned with
# the whole cell.
@pytest.mark.parametrize("rotation, point", [(0, "2.250, 0.650"), (1, "-0.650, 2.250"),
                                             (2, "-2.250, -0.650"), (3, "0.650, -2.250")])
def test_printed_figure_by_hand(tmp_path, capsys, rotation, point):
    path = write(tmp_path / "case.gds", [("Metal1", (0, 0, 5, 0.5)), ("Metal1", (1, 0.8, 3.5, 1.0))], rotation)
    assert rules.main(["--wide", str(path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == ("case wide_space Metal1: least margin 0.080 um (space 0.300, run 2.500, "
                        f"limit 0.22, M1.e) at ({point}), pass")
    assert lines[-1] == "WIDE PASS"


@pytest.mark.parametrize("order", [1, -1])
def test_least_of_two_pairs(tmp_path, order):
    # Above the wide line at 0.19 um over x = 1 to 3 and at 0.21 um over x = 5 to 7.
    near = ("Metal1", (1, 0.69, 3, 0.89))
    far = ("Metal1", (5, 0.71, 7, 0.91))
    if order < 0:
        near, far = ("Metal1", (5, 0.69, 7, 0.89)), ("Metal1", (1, 0.71, 3, 0.91))
    shapes = [("Metal1", (0, 0, 8, 0.5)), near, far][::order]
    found = figure(tmp_path, shapes, "Metal1")
    assert found.margin_um == pytest.approx(-0.03, abs=1e-6)
    assert found.point_um[0] == pytest.approx(2 if order > 0 else 6, abs=1e-6)
    assert found.failed


@pytest.mark.parametrize("length, status", [(0.995, "not applicable"), (1.005, "fail")])
def test_line_wide_over_part_of_its_length(tmp_path, length, status):
    # 0.5 um wide for the given length, then 0.2 um wide to x = 5 along the same top edge.
    line = [(0, 0), (0, 0.5), (5, 0.5), (5, 0.3), (length, 0.3), (length, 0)]
    found = figure(tmp_path, [("Metal1", line), ("Metal1", (0, 0.7, 5, 0.9))], "Metal1")
    assert found.status == status


@pytest.mark.parametrize("notch, status", [(0.215, "fail"), (0.22, "pass")])
def test_notch_of_one_polygon(tmp_path, notch, status):
    # Two 0.5 um arms on a 0.5 um bar face each other over 2.5 um.
    right = 0.5 + notch
    outline = [(0, 0), (0, 3), (0.5, 3), (0.5, 0.5), (right, 0.5), (right, 3), (right + 0.5, 3), (right + 0.5, 0)]
    found = figure(tmp_path, [("Metal1", outline)], "Metal1")
    assert found.space_um == pytest.approx(notch, abs=1e-6)
    assert found.run_um == pytest.approx(2.5, abs=1e-6)
    assert found.status == status


@pytest.mark.parametrize("upper, status", [(0.71, "fail"), (0.72, "not applicable")])
def test_stepped_neighbour(tmp_path, upper, status):
    # The neighbour sits 0.20 um above the wide line over x = 2 to 2.6 and upper - 0.5 over 2.6
    # to 3.2. At 0.21 um it runs closer than 0.22 um for 1.2 um in all and fails with the least
    # space; at 0.22 um only the 0.6 um step is too close, which is no run above 1 um.
    step = [(2, 0.7), (2, 0.9), (3.2, 0.9), (3.2, upper), (2.6, upper), (2.6, 0.7)]
    found = figure(tmp_path, [("Metal1", (0, 0, 6, 0.5)), ("Metal1", step)], "Metal1")
    assert found.status == status
    if found.failed:
        assert (found.space_um, found.run_um) == (pytest.approx(0.2, abs=1e-6), pytest.approx(1.2, abs=1e-6))
        assert found.point_um == pytest.approx((2.3, 0.6), abs=1e-6)


def test_neighbour_beyond_the_search(tmp_path):
    found = figure(tmp_path, facing("Metal1", 0.5, 2, 2.005), "Metal1")
    assert (found.status, found.reason) == (
        "not applicable", "no metal within 2 um of a line wider than 0.3 um over a run above 1 um")


def test_absent_layers(tmp_path):
    report = rules.check_wide(write(tmp_path / "case.gds", facing("Metal1", 0.5, 2, 0.5)))
    assert report.passed
    assert report.figures["Metal2"].line("case") == "case wide_space Metal2: not applicable, no Metal2 in the layout"
    assert report.figures["Metal1"].status == "pass"


# BAD INPUT

def missing(tmp_path):
    return tmp_path / "missing.gds"


def truncated(tmp_path):
    path = write(tmp_path / "truncated.gds", facing("Metal1", 0.5, 2, 0.5))
    data = path.read_bytes()
    path.write_bytes(data[:len(data) // 2])
    return path


def garbled(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream file\n" * 20)
    return path


def empty_file(tmp_path):
    path = tmp_path / "empty_file.gds"
    path.write_bytes(b"")
    return path


def no_top_cell(tmp_path):
    path = tmp_path / "no_top_cell.gds"
    db.Layout().write(str(path))
    return path


def no_metal(tmp_path):
    return write(tmp_path / "no_metal.gds", [(layers.ACTIV, (0, 0, 5, 5))])


def off_axis(tmp_path):
    return write(tmp_path / "off_axis.gds", [("Metal1", [(0, 0), (2, 2), (4, 2), (2, 0)])])


@pytest.mark.parametrize("make", [missing, truncated, garbled, empty_file, no_top_cell, no_metal, off_axis])
def test_bad_input_fails_naming_the_file(tmp_path, capsys, make):
    path = make(tmp_path)
    with pytest.raises(rules.RuleError, match=path.name):
        rules.check_wide(path)
    assert rules.main(["--wide", str(path)]) == 1
    captured = capsys.readouterr()
    assert path.name in captured.err
    assert captured.out.splitlines()[-1] == "WIDE FAIL"


def test_unexpected_error_fails(tmp_path, monkeypatch, capsys):
    path = write(tmp_path / "case.gds", facing("Metal1", 0.5, 2, 0.5))

    def broken(*arguments):
        raise ValueError("broken")

    monkeypatch.setattr(rules, "wide_pairs", broken)
    assert rules.main(["--wide", str(path)]) == 1
    assert "unexpected ValueError" in capsys.readouterr().err


# COMMAND LINE

def test_command_line(tmp_path):
    clear = write(tmp_path / "clear.gds", facing("Metal2", 0.5, 2, 0.3))
    close = write(tmp_path / "close.gds", facing("Metal2", 0.5, 2, 0.235))
    command = [sys.executable, "-m", "rocksalt.checks.rules", "--wide"]

    passing = subprocess.run([*command, str(clear)], capture_output=True, text=True)
    assert passing.returncode == 0
    lines = passing.stdout.splitlines()
    assert len(lines) == len(rules.WIDE_LAYERS) + 1
    assert lines[1] == ("case wide_space Metal2: least margin 0.060 um (space 0.300, run 2.000, "
                        "limit 0.24, M2.e) at (3.000, 0.650), pass")
    assert lines[-1] == "WIDE PASS"

    failing = subprocess.run([*command, str(clear), str(close)], capture_output=True, text=True)
    assert failing.returncode == 1
    assert "least margin -0.005 um (space 0.235" in failing.stdout
    assert failing.stdout.splitlines()[-1] == "WIDE FAIL"
