from pathlib import Path

import pytest

from rocksalt.sizing import crossings
from rocksalt.sizing.crossings import CrossingError, Row

ROOT = Path(__file__).resolve().parents[1]

CONFIG = '''
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[spec]]
name = "gain_db"
figure = "ac.gain_db"
min = 40
at = {vdd = [2.2, 3.6], ib = ["10n", "100n"]}

[[spec]]
name = "psrr_db"
figure = "ac.psrr_db"
min = 60
stretch = true
at = {vdd = [2.2, 3.6], ib = ["10n", "100n"]}

[[spec]]
name = "offset"
figure = "offset.offset_mv"
min = -3
max = 3
at = {vdd = [2.2, 3.6], ib = ["10n", "100n"]}

[[spec]]
name = "gm_ratio"
figure = "gm.gm_ratio"
max = 1.15
at = {vdd = [2.2, 3.6]}
'''


def values_file(folder, lines):
    path = folder / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return path


def clean_lines(gain=(60, 61), psrr=(70, 71), offset=(0.5, -0.7), ratio=(1.02, 1.03)):
    lines = []
    for bias in crossings.BIASES:
        for vdd, g, p, o in zip(("2.2", "3.6"), gain, psrr, offset):
            lines += [f"gain_db,tt ib={bias} vdd={vdd},{g},dB,layout",
                      f"psrr_db,tt ib={bias} vdd={vdd},{p},dB,layout",
                      f"offset,tt ib={bias} vdd={vdd},{o},mV,layout"]
    lines += [f"gm_ratio,tt vdd={vdd},{r},,layout" for vdd, r in zip(("2.2", "3.6"), ratio)]
    return lines


def run(tmp_path, lines):
    config = tmp_path / "study.toml"
    config.write_text(CONFIG)
    rows, corners = crossings.read_rows(config)
    return crossings.table(rows, corners, crossings.read_values(values_file(tmp_path, lines)))


def body(text):
    return [line.split(" | ") for line in text.splitlines()[2:]]


# WORST

@pytest.mark.parametrize("values", [(41.0, 45.0), (45.0, 41.0)])
def test_least_of_a_row_with_a_minimum(values):
    assert Row("gain", 40, None, False, True).worst(values) == 41.0


@pytest.mark.parametrize("values", [(1.02, 1.09), (1.09, 1.02)])
def test_greatest_of_a_row_with_a_maximum(values):
    assert Row("ratio", None, 1.15, False, False).worst(values) == 1.09


@pytest.mark.parametrize("values", [(0.5, -2.5), (-2.5, 0.5), (2.5, -0.5), (-0.5, 2.5)])
def test_nearest_limit_of_a_row_with_both(values):
    worst = Row("offset", -3, 3, False, True).worst(values)
    assert abs(worst) == 2.5


def test_just_past_each_limit_misses():
    low = Row("gain", 40, None, False, True)
    high = Row("ratio", None, 1.15, False, False)
    assert low.holds(40.0) and not low.holds(39.999)
    assert high.holds(1.15) and not high.holds(1.1501)


# TABLE

def test_clean_study_holds_every_row(tmp_path):
    cells = body(run(tmp_path, clean_lines()))
    assert [cell[1] for cell in cells] == ["10nA", "100nA"]
    assert all(cell[-1] == "every row |" for cell in cells)
    assert cells[0][2:6] == ["60", "70", "-0.7", "1.03"]


def test_binding_miss_is_named(tmp_path):
    cells = body(run(tmp_path, clean_lines(gain=(39.5, 61))))
    assert cells[0][-1] == "misses gain_db |"


def test_stretch_miss_is_marked(tmp_path):
    cells = body(run(tmp_path, clean_lines(psrr=(59, 71))))
    assert cells[0][-1] == "misses psrr_db (stretch) |"


def test_row_without_bias_serves_both(tmp_path):
    cells = body(run(tmp_path, clean_lines(ratio=(1.2, 1.0))))
    assert cells[0][5] == cells[1][5] == "1.2"
    assert cells[1][-1] == "misses gm_ratio |"


# BAD INPUT

def test_missing_figure_fails(tmp_path):
    lines = [line for line in clean_lines() if not line.startswith("psrr_db,tt ib=100n")]
    with pytest.raises(CrossingError, match="psrr_db at tt, Ib = 100n"):
        run(tmp_path, lines)


def test_garbled_value_fails(tmp_path):
    lines = clean_lines()
    lines[0] = lines[0].replace(",60,", ",6O,")
    with pytest.raises(CrossingError, match="line 2"):
        run(tmp_path, lines)


def test_garbled_place_fails(tmp_path):
    lines = clean_lines()
    lines[0] = lines[0].replace("ib=10n", "ib10n")
    with pytest.raises(CrossingError, match="garbled setting 'ib10n'"):
        run(tmp_path, lines)


def test_missing_values_file_fails(tmp_path, capsys):
    config = tmp_path / "study.toml"
    config.write_text(CONFIG)
    assert crossings.main(["--config", str(config), "--values", str(tmp_path / "none.csv")]) == 1
    assert "missing" in capsys.readouterr().err


def test_missing_configuration_fails(tmp_path, capsys):
    values = values_file(tmp_path, clean_lines())
    assert crossings.main(["--config", str(tmp_path / "none.toml"), "--values", str(values)]) == 1
    assert "missing" in capsys.readouterr().err


def test_row_without_a_limit_fails(tmp_path):
    config = tmp_path / "study.toml"
    config.write_text(CONFIG.replace("max = 1.15\n", ""))
    with pytest.raises(CrossingError, match="gm_ratio"):
        crossings.read_rows(config)


def test_committed_study_is_read():
    rows, corners = crossings.read_rows(ROOT / crossings.CONFIG)
    assert "ss_cold" in corners and "ff_wcs_hot" in corners
    assert {"gain_db", "swing", "supply_current", "cmr_low"} <= {row.name for row in rows}
