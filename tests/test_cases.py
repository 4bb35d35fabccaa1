import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from rocksalt.cases import CASES, CaseError, all_cases, load
from rocksalt.score import cases as score_cases
from rocksalt.compiler.units import make_units

ROOT = Path(__file__).resolve().parents[1]


def test_every_case_is_a_cell_of_the_arrays_signoff():
    config = tomllib.loads((ROOT / "signoff" / "arrays.toml").read_text())
    assert set(all_cases()) <= set(config["library"]["cells"])


def test_cases_cover_the_pattern_kinds():
    found = all_cases()
    assert len(found) >= 8
    assert {case.unit.device for case in found.values()} == {"nmosHV", "pmosHV", "cmim", "rppd"}
    assert {case.series for case in found.values()} >= {1, 2, 3}
    parsed = [case.parsed() for case in found.values()]
    assert any(p.common_centroid_groups() for p in parsed)
    assert any(p.nrows == 1 and not p.common_centroid_groups() for p in parsed)
    assert any(max(p.ratio) > 1 for p in parsed)
    assert any(set(p.rows[0]) == {"D"} for p in parsed)

    # capacitor cases: 1:1, 1:4 and a dummy frame
    capacitors = [case.parsed() for case in found.values() if case.unit.is_capacitor]
    assert {p.ratio for p in capacitors} >= {(1, 1), (1, 4)}
    assert any(set(p.rows[0]) == {"D"} for p in capacitors)

    # resistor cases: 1:4, a series stack and an interdigitated row
    resistors = [case.parsed() for case in found.values() if case.unit.is_resistor]
    assert any(p.ratio == (1, 4) for p in resistors)
    assert any(p.series > 1 for p in resistors)
    assert any(p.nrows == 1 and "ABAB" in p.rows[0] for p in resistors)


@pytest.mark.parametrize("name", ["cross_nmos", "cross_pmos"])
def test_cross_case_has_inner_tap_columns_and_rows(tmp_path, name):
    case = load(CASES / f"{name}.toml")
    paths = make_units([case.unit], tmp_path)
    meta = case.draw(paths[case.unit.key]).meta
    assert len(meta["inner_tap_columns_um"]) >= 1
    assert len(meta["inner_tap_rows_um"]) >= 1


def test_case_with_unknown_key_fails(tmp_path):
    path = tmp_path / "odd.toml"
    path.write_text('pattern = "ABAB"\ndevice = "nmosHV"\nw = "2u"\nl = "1u"\ncolour = "red"\n')
    with pytest.raises(CaseError, match="colour"):
        load(path)


def test_garbled_case_fails(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text('pattern = "ABAB\n')
    with pytest.raises(CaseError, match="garbled.toml"):
        load(path)


def test_score_draws_are_fixed_by_the_seed():
    first = [(c.pattern, c.ratio, c.series, c.unit) for c in score_cases(1, 5)]
    again = [(c.pattern, c.ratio, c.series, c.unit) for c in score_cases(1, 5)]
    other = [(c.pattern, c.ratio, c.series, c.unit) for c in score_cases(2, 5)]
    assert first == again != other
    for cell in score_cases(1, 20):
        cell.parsed()


# MALFORMED CASES

MALFORMED = ROOT / "tests" / "cases" / "malformed"
MALFORMED_CASES = [
    ("lower_case.toml", "column 3"),
    ("short_row.toml", "column 6"),
    ("off_ratio.toml", "column 2"),
    ("signed_ratio.toml", "column 1"),
    ("series_text.toml", "series = '2'"),
    ("unknown_device.toml", "device 'nodevice'"),
    ("stranger_net.toml", "nets name C"),
    ("number_width.toml", "w = 2"),
]


@pytest.mark.parametrize("name, words", MALFORMED_CASES)
def test_malformed_case_fails_when_loaded(name, words):
    with pytest.raises(CaseError) as caught:
        load(MALFORMED / name)
    message = str(caught.value)
    assert message.startswith(f"case {MALFORMED / name}: ")
    assert words in message


@pytest.mark.parametrize("name, words", MALFORMED_CASES)
def test_build_names_the_malformed_case_in_one_line(tmp_path, name, words):
    cases = tmp_path / "cases"
    cases.mkdir()
    shutil.copy(ROOT / "tests" / "cases" / "abab_nmos.toml", cases)
    shutil.copy(MALFORMED / name, cases)
    command = [sys.executable, "-m", "rocksalt.build", "--cases", str(cases), "--out", str(tmp_path / "out")]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stdout == ""
    lines = done.stderr.splitlines()
    assert len(lines) == 1, done.stderr
    assert str(cases / name) in lines[0] and words in lines[0]
    assert not (tmp_path / "out").exists()


def test_build_fails_on_a_missing_case_folder(tmp_path):
    done = subprocess.run([sys.executable, "-m", "rocksalt.build", "--cases", str(tmp_path / "none"),
                           "--out", str(tmp_path / "out")], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stderr.splitlines() == [f"python3 -m rocksalt.build: error: case folder {tmp_path / 'none'} is missing"]


# BLOCK CASES

BLOCKS = ROOT / "tests" / "cases" / "blocks"
MALFORMED_BLOCKS = [
    ("unknown_key.toml", "unknown keys ['route']"),
    ("no_place.toml", "missing keys ['place']"),
    ("unknown_cell.toml", "cell 'mirror_q' is neither a primitive nor a pattern case"),
    ("port_left_open.toml", "must join every port of mirror_n"),
    ("same_name_twice.toml", "instance names x1 x1 repeat"),
    ("port_nowhere.toml", "ports EN reach no instance"),
    ("lone_inner_net.toml", "inner net FLOAT reaches only one instance"),
    ("ports_not_a_list.toml", "ports must be a list of net names"),
    ("garbled.toml", "block case"),
]


def test_every_malformed_block_case_is_listed():
    assert sorted(path.name for path in (BLOCKS / "malformed").glob("*.toml")) == sorted(
        name for name, _ in MALFORMED_BLOCKS)


@pytest.fixture(scope="module")
def arrays():
    from rocksalt.primitives import CELLS

    return {name: make() for name, make in CELLS.items()}


@pytest.mark.parametrize("name, words", MALFORMED_BLOCKS)
def test_malformed_block_case_fails_when_loaded(arrays, name, words):
    from rocksalt.cases import load_block

    with pytest.raises(CaseError) as caught:
        load_block(BLOCKS / "malformed" / name, arrays)
    assert str(caught.value).startswith(f"block case {BLOCKS / 'malformed' / name}")
    assert words in str(caught.value)


def test_block_cases_place_their_cells(arrays):
    from rocksalt.cases import all_blocks

    blocks = all_blocks(BLOCKS, arrays)
    assert sorted(blocks) == ["mirror_chain", "three_mirrors"]
    three = blocks["three_mirrors"]
    assert [placement.name for placement in three.placements] == ["x1", "x2", "x3"]
    assert three.netlist().count(".subckt mirror_n ") == 1
    assert blocks["mirror_chain"].supplies == ("VDD", "VSS")


def test_build_names_the_malformed_block_case_in_one_line(tmp_path):
    blocks = tmp_path / "blocks"
    blocks.mkdir()
    shutil.copy(BLOCKS / "malformed" / "unknown_cell.toml", blocks)
    command = [sys.executable, "-m", "rocksalt.build", "--blocks", str(blocks), "--out", str(tmp_path / "out")]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    lines = done.stderr.splitlines()
    assert len(lines) == 1 and str(blocks / "unknown_cell.toml") in lines[0], done.stderr


def test_build_fails_on_a_missing_block_folder(tmp_path):
    done = subprocess.run([sys.executable, "-m", "rocksalt.build", "--blocks", str(tmp_path / "none"),
                           "--out", str(tmp_path / "out")], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert f"block case folder {tmp_path / 'none'} is missing" in done.stderr
