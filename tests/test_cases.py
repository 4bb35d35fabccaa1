import tomllib
from pathlib import Path

import pytest

from rocksalt.cases import CASES, CaseError, all_cases, load
from rocksalt.score import cases as score_cases
from rocksalt.units import make_units

ROOT = Path(__file__).resolve().parents[1]


def test_every_case_is_a_cell_of_the_arrays_signoff():
    config = tomllib.loads((ROOT / "signoff" / "arrays.toml").read_text())
    assert set(all_cases()) <= set(config["library"]["cells"])


def test_cases_cover_the_pattern_kinds():
    found = all_cases()
    assert len(found) >= 8
    assert {case.unit.device for case in found.values()} == {"nmosHV", "pmosHV"}
    assert {case.series for case in found.values()} >= {1, 2, 3}
    parsed = [case.parsed() for case in found.values()]
    assert any(p.common_centroid_groups() for p in parsed)
    assert any(p.nrows == 1 and not p.common_centroid_groups() for p in parsed)
    assert any(max(p.ratio) > 1 for p in parsed)
    assert any(set(p.rows[0]) == {"D"} for p in parsed)


def test_cross_case_has_inner_tap_columns_and_rows(tmp_path):
    case = load(CASES / "cross_nmos.toml")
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
