from pathlib import Path

import pytest

from rocksalt.sizing import crossings
from rocksalt.sizing.crossings import CrossingError, Row

ROOT = Path(__file__).resolve().parents[1]
SUPPLIES = ("2.2", "3.6")

HEAD = '''
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
'''

SPECS = {
    "gain_db": 'figure = "ac.gain_db"\nmin = 40\nat = {vdd = [2.2, 3.6]}',
    "gain_db_10n": 'figure = "ac.gain_10n_db"\nmin = 40\nat = {vdd = [2.2, 3.6]}',
    "psrr_db": 'figure = "ac.psrr_db"\nmin = 60\nstretch = true\nat = {vdd = [2.2, 3.6]}',
    "psrr_db_10n": 'figure = "ac.psrr_10n_db"\nmin = 60\nstretch = true\nat = {vdd = [2.2, 3.6]}',
    "offset": 'figure = "offset.offset_mv"\nmin = -3\nmax = 3\nat = {vdd = [2.2, 3.6]}',
    "offset_10n": 'figure = "offset.offset_10n_mv"\nmin = -3\nmax = 3\nat = {vdd = [2.2, 3.6]}',
    "gm_ratio": 'figure = "gm.gm_ratio"\nmax = 1.15\nat = {vdd = [2.2, 3.6]}',
    "gm_agreement": 'figure = "dc.gm_agreement_pct"\nmax = 5\nat = {vdd = [2.2, 3.6], ib = ["10n", "100n"]}',
}

CLEAN = {
    "gain_db": (66, 67), "gain_db_10n": (60, 61),
    "psrr_db": (80, 81), "psrr_db_10n": (70, 71),
    "offset": (0.4, -0.6), "offset_10n": (0.5, -0.7),
    "gm_ratio": (1.02, 1.03),
}
AGREEMENT = {"10n": (0.1, 0.2), "100n": (0.4, 0.6)}


def config_text(without=(), **changes):
    specs = {name: changes.get(name, text) for name, text in SPECS.items() if name not in without}
    return HEAD + "".join(f'\n[[spec]]\nname = "{name}"\n{text}\n' for name, text in specs.items())


def values_file(folder, lines):
    path = folder / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return path


def clean_lines(agreement=AGREEMENT, **changes):
    lines = [f"{name},tt vdd={vdd},{value},,layout"
             for name, pair in (CLEAN | changes).items() for vdd, value in zip(SUPPLIES, pair)]
    lines += [f"gm_agreement,tt ib={bias} vdd={vdd},{value},%,layout"
              for bias, pair in agreement.items() for vdd, value in zip(SUPPLIES, pair)]
    return lines


def run(tmp_path, lines, config=None):
    path = tmp_path / "study.toml"
    path.write_text(config or config_text())
    rows, corners = crossings.read_rows(path)
    return crossings.table(rows, corners, crossings.read_values(values_file(tmp_path, lines)))


def body(text):
    return [line.split(" | ") for line in text.splitlines()[2:]]


def limited(low, high):
    return Row("row", low, high, False, "row", crossings.BIASES, False)


# WORST

@pytest.mark.parametrize("values", [(41.0, 45.0), (45.0, 41.0)])
def test_least_of_a_row_with_a_minimum(values):
    assert limited(40, None).worst(values) == 41.0


@pytest.mark.parametrize("values", [(1.02, 1.09), (1.09, 1.02)])
def test_greatest_of_a_row_with_a_maximum(values):
    assert limited(None, 1.15).worst(values) == 1.09


@pytest.mark.parametrize("values", [(0.5, -2.5), (-2.5, 0.5), (2.5, -0.5), (-0.5, 2.5)])
def test_nearest_limit_of_a_row_with_both(values):
    assert abs(limited(-3, 3).worst(values)) == 2.5


def test_just_past_each_limit_misses():
    low = limited(40, None)
    high = limited(None, 1.15)
    assert low.holds(40.0) and not low.holds(39.999)
    assert high.holds(1.15) and not high.holds(1.1501)


# TABLE

def test_clean_study_holds_every_row(tmp_path):
    text = run(tmp_path, clean_lines())
    assert text.splitlines()[0] == "| Crossing | Ib | gain_db | psrr_db | offset | gm_ratio | gm_agreement | Holds |"
    cells = body(text)
    assert [cell[1] for cell in cells] == ["10nA", "100nA"]
    assert all(cell[-1] == "every row |" for cell in cells)
    assert cells[0][2:7] == ["60", "70", "-0.7", "1.03", "0.2"]
    assert cells[1][2:7] == ["66", "80", "-0.6", "1.03", "0.6"]


def test_10n_row_fills_the_10na_line(tmp_path):
    cells = body(run(tmp_path, clean_lines(gain_db=(70, 72), gain_db_10n=(50, 52))))
    assert cells[0][2] == "50"
    assert cells[1][2] == "70"


@pytest.mark.parametrize("gain", [(41, 45), (45, 41)])
def test_least_of_the_supplies_at_10na(tmp_path, gain):
    cells = body(run(tmp_path, clean_lines(gain_db_10n=gain)))
    assert cells[0][2] == "41"


@pytest.mark.parametrize("offset", [(2.5, -0.5), (-0.5, 2.5)])
def test_nearest_limit_of_the_supplies_at_10na(tmp_path, offset):
    cells = body(run(tmp_path, clean_lines(offset_10n=offset)))
    assert cells[0][4] == "2.5"
    assert cells[1][4] == "-0.6"


@pytest.mark.parametrize("pair", [(0.1, 0.3), (0.3, 0.1)])
def test_row_at_each_ib_is_read_per_bias(tmp_path, pair):
    cells = body(run(tmp_path, clean_lines(agreement={"10n": pair, "100n": (4.0, 3.0)})))
    assert cells[0][6] == "0.3"
    assert cells[1][6] == "4"


def test_binding_miss_is_named_on_its_line(tmp_path):
    cells = body(run(tmp_path, clean_lines(gain_db_10n=(39.5, 61))))
    assert cells[0][-1] == "misses gain_db |"
    assert cells[1][-1] == "every row |"
    cells = body(run(tmp_path, clean_lines(gain_db=(67, 39.5))))
    assert cells[0][-1] == "every row |"
    assert cells[1][-1] == "misses gain_db |"


def test_stretch_miss_is_marked(tmp_path):
    cells = body(run(tmp_path, clean_lines(psrr_db_10n=(59, 71))))
    assert cells[0][-1] == "misses psrr_db (stretch) |"


def test_row_at_each_ib_misses_on_its_line(tmp_path):
    cells = body(run(tmp_path, clean_lines(agreement={"10n": (0.1, 0.2), "100n": (5.01, 0.6)})))
    assert cells[0][-1] == "every row |"
    assert cells[1][-1] == "misses gm_agreement |"


def test_row_without_bias_serves_both(tmp_path):
    cells = body(run(tmp_path, clean_lines(gm_ratio=(1.2, 1.0))))
    assert cells[0][5] == cells[1][5] == "1.2"
    assert cells[1][-1] == "misses gm_ratio |"


# BAD INPUT

def test_10n_row_without_its_twin_fails(tmp_path):
    config = tmp_path / "study.toml"
    config.write_text(config_text(without=["gain_db"]))
    with pytest.raises(CrossingError, match="row 'gain_db_10n' at 10 nA has no twin 'gain_db'"):
        crossings.read_rows(config)


def test_row_without_its_10n_twin_fails(tmp_path):
    config = tmp_path / "study.toml"
    config.write_text(config_text(without=["psrr_db_10n"]))
    with pytest.raises(CrossingError, match="row 'psrr_db' sets no ib and has no twin 'psrr_db_10n'"):
        crossings.read_rows(config)


def test_row_at_one_ib_fails(tmp_path):
    config = tmp_path / "study.toml"
    config.write_text(config_text(gm_agreement='figure = "dc.gm_agreement_pct"\nmax = 5\nat = {ib = "10n"}'))
    with pytest.raises(CrossingError, match="row 'gm_agreement' sets ib to 10n but not to 100n"):
        crossings.read_rows(config)


@pytest.mark.parametrize("row, bias", [("psrr_db", "100n"), ("psrr_db_10n", "10n"), ("gm_agreement", "100n")])
def test_missing_figure_fails(tmp_path, row, bias):
    lines = [line for line in clean_lines() if not line.startswith(f"{row},")
             or (row == "gm_agreement" and f"ib={bias}" not in line)]
    with pytest.raises(CrossingError, match=f"row {row} at tt, Ib = {bias}"):
        run(tmp_path, lines)


def test_garbled_value_fails(tmp_path):
    lines = clean_lines()
    lines[0] = lines[0].replace(",66,", ",6O,")
    with pytest.raises(CrossingError, match="line 2: value '6O'"):
        run(tmp_path, lines)


def test_garbled_place_fails(tmp_path):
    lines = clean_lines()
    lines[-1] = lines[-1].replace("ib=100n", "ib100n")
    with pytest.raises(CrossingError, match="garbled setting 'ib100n'"):
        run(tmp_path, lines)


def test_garbled_configuration_fails(tmp_path):
    config = tmp_path / "study.toml"
    config.write_text(config_text().replace('name = "gm_ratio"', 'name = gm_ratio'))
    with pytest.raises(CrossingError, match="study.toml"):
        crossings.read_rows(config)


def test_missing_values_file_fails(tmp_path, capsys):
    config = tmp_path / "study.toml"
    config.write_text(config_text())
    assert crossings.main(["--config", str(config), "--values", str(tmp_path / "none.csv")]) == 1
    assert "none.csv is missing" in capsys.readouterr().err


def test_missing_configuration_fails(tmp_path, capsys):
    values = values_file(tmp_path, clean_lines())
    assert crossings.main(["--config", str(tmp_path / "none.toml"), "--values", str(values)]) == 1
    assert "none.toml is missing" in capsys.readouterr().err


def test_row_without_a_limit_fails(tmp_path):
    config = tmp_path / "study.toml"
    config.write_text(config_text().replace("max = 1.15\n", ""))
    with pytest.raises(CrossingError, match="gm_ratio"):
        crossings.read_rows(config)


def test_row_without_a_name_fails(tmp_path):
    config = tmp_path / "study.toml"
    config.write_text(config_text().replace('name = "gm_ratio"\n', ""))
    with pytest.raises(CrossingError, match="a \\[\\[spec\\]\\] row has no name"):
        crossings.read_rows(config)


# COMMITTED STUDY

def test_committed_study_keeps_its_columns():
    rows, corners = crossings.read_rows(ROOT / crossings.CONFIG)
    assert "ss_cold" in corners and "ff_wcs_hot" in corners
    assert list(dict.fromkeys(row.column for row in rows)) == [
        "gain_db", "gain_stretch_db", "psrr_db", "gm_ratio", "tail_headroom", "offset_systematic",
        "swing", "supply_current", "gm_agreement", "cmr_low", "cmr_high_below_vdd"]
    filled = sorted((row.column, bias) for row in rows for bias in row.biases)
    assert len(filled) == len(set(filled)) == 2 * 11
    assert {row.name for row in rows if row.keyed} == {"gm_agreement"}
