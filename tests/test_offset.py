from pathlib import Path

import pytest

from rocksalt.sizing import simulate

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "tests/cases/benches/offset_forms.toml"
FIGURES = ("offset_mv", "offset_10n_mv")
AT = ("--corner", "tt", "--at", "temp=27", "--at", "vdd=3.3", "--samples", "2")


# RUN LOG

def write_log(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text(text)
    return folder


def test_log_figures_are_read(tmp_path):
    folder = write_log(tmp_path, "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
                                 "offset_mv = -0.487406\noffset_10n_mv = -0.565575\n")
    assert simulate.logged(folder, FIGURES) == {"offset_mv": -0.487406, "offset_10n_mv": -0.565575}


@pytest.mark.parametrize("text, words", [
    ("offset_mv = -0.487406\n", "no line for offset_10n_mv"),
    ("offset_mv = -0.487406\noffset_10n_mv = nan(ind)\n", "is not a number"),
    ("offset_mv = -0.487406\noffset_mv = -0.4874\noffset_10n_mv = 1\n", "printed twice"),
])
def test_log_with_a_figure_missing_garbled_or_twice_fails(tmp_path, text, words):
    with pytest.raises(simulate.SimulateError, match=words):
        simulate.logged(write_log(tmp_path, text), FIGURES)


def test_missing_log_fails(tmp_path):
    with pytest.raises(simulate.SimulateError, match="missing"):
        simulate.logged(tmp_path, FIGURES)


# FOLLOWER AGAINST THE SERVO FORM, TT, 27 C, 3.3 V, EXTRACTED NETLIST

@pytest.fixture(scope="module")
def forms():
    return {bench: {name: simulate.logged(folder, FIGURES)
                    for name, folder in simulate.sample_runs(CONFIG, bench, *AT, root=ROOT).items()}
            for bench in ("follower", "servo")}


def test_follower_agrees_with_the_servo_within_a_microvolt(forms):
    assert sorted(forms["follower"]) == sorted(forms["servo"]) == [
        "tt_temp_27.0_vdd_3.3_sample_1", "tt_temp_27.0_vdd_3.3_sample_2"]
    for sample, figures in forms["follower"].items():
        for name in FIGURES:
            assert figures[name] == pytest.approx(forms["servo"][sample][name], abs=1e-3), (sample, name)


def test_samples_differ_and_keep_their_die_across_the_biases(forms):
    # Each sample is one die, so its offset moves little between the biases,
    # while two dies differ by far more than the agreement asked above.
    first, second = (forms["follower"][f"tt_temp_27.0_vdd_3.3_sample_{number}"] for number in (1, 2))
    assert abs(first["offset_mv"] - second["offset_mv"]) > 0.05
    for figures in (first, second):
        assert figures["offset_10n_mv"] == pytest.approx(figures["offset_mv"], rel=0.3)
