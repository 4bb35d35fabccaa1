import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from rocksalt.sizing.physics import thermal_voltage
from rocksalt.views import model
from rocksalt.views.model import ModelError

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "veriloga" / "ota_tanh.va"
CARD = ROOT / "veriloga" / "ota_tanh_tt.lib"
FAULT = ROOT / "tests" / "faults" / "doubled_kappa.patch"

DECK = """tanh model at one point
.temp {temp}
.include {card}
Vdd vdd 0 {vdd}
Iib 0 ibias {ib}
Vinp inp 0 {vinp}
Vinn inn 0 {vinn}
Vout out 0 {vout}
Nmodel inp inn out ibias vdd 0 ota_tanh_tt
.control
op
print i(vout) i(vdd) v(ibias)
.endc
.end
"""


# COMPILED MODEL

def compile_model(source, folder):
    if not shutil.which("openvaf"):
        pytest.fail("openvaf is not on PATH")
    done = subprocess.run(["openvaf", str(source), "-o", str(folder / "ota_tanh.osdi")],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder / "ota_tanh.osdi"


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    return compile_model(SOURCE, tmp_path_factory.mktemp("osdi"))


def operating_point(osdi, folder, temp=27, vdd=3.3, ib=100e-9, vdiff=0.05, common=None, vout=None, card=CARD):
    """Iout (A, sourced into OUT), supply current (A) and IBIAS voltage of the model at one point."""
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    common = vdd / 2 if common is None else common
    vout = vdd / 2 if vout is None else vout
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(osdi, folder / "ota_tanh.osdi")
    (folder / ".spiceinit").write_text("osdi ota_tanh.osdi\n")
    (folder / "point.sp").write_text(DECK.format(temp=temp, card=card, vdd=vdd, ib=ib, vinp=common + vdiff / 2,
                                                 vinn=common - vdiff / 2, vout=vout))
    done = subprocess.run(["ngspice", "-b", "point.sp"], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    assert done.returncode == 0 and "rror" not in output, output
    found = {name: float(value) for name, value in re.findall(r"^(\S+) = (\S+)", output, re.MULTILINE)}
    return found["i(vout)"], -found["i(vdd)"], found["v(ibias)"]


def hand(values, vdiff, temp_c=27, grid=(1, 1)):
    """Ipos or Ineg times tanh(kappa (Vd - Vos) / (2 UT)) at a grid point of the card, per ampere of Ib."""
    a, b = grid
    kappa, vos = values[f"kappa{a}{b}"], values[f"vos{a}{b}"]
    side = values[f"pos{a}{b}"] if vdiff > vos else values[f"neg{a}{b}"]
    return values[f"tail{a}{b}"] * side * math.tanh(kappa * (vdiff - vos) / (2 * thermal_voltage(temp_c)))


# HAND CALCULATION

def test_sourcing_at_50mv_against_the_hand_calculation(compiled, tmp_path):
    values = model.read_card(CARD)
    iout, _, _ = operating_point(compiled, tmp_path)
    expected = 100e-9 * hand(values, 0.05)
    assert expected == pytest.approx(6.5e-8, rel=0.05)
    assert iout == pytest.approx(expected, rel=0.01)

    # The same without Vos, as Ipos tanh(kappa 0.05 / (2 UT)) is usually written
    plain = 100e-9 * values["tail11"] * values["pos11"] * math.tanh(values["kappa11"] * 0.05 / (2 * thermal_voltage(27)))
    assert iout == pytest.approx(plain, rel=0.01)


def test_sinking_at_minus_50mv_takes_the_sink_asymptote(compiled, tmp_path):
    values = model.read_card(CARD)
    iout, _, _ = operating_point(compiled, tmp_path, vdiff=-0.05)
    assert iout < 0
    assert iout == pytest.approx(100e-9 * hand(values, -0.05), rel=0.01)
    assert values["neg11"] > values["pos11"]


def test_bias_current_is_read_from_ibias(compiled, tmp_path):
    high, supply_high, _ = operating_point(compiled, tmp_path / "high", ib=100e-9)
    low, supply_low, _ = operating_point(compiled, tmp_path / "low", ib=10e-9)
    assert low == pytest.approx(high / 10, rel=0.01)
    assert supply_high == pytest.approx(2 * 100e-9 * model.read_card(CARD)["tail11"], rel=0.05)
    assert supply_low == pytest.approx(supply_high / 10, rel=0.01)


def test_ut_follows_temperature(compiled, tmp_path):
    values = model.read_card(CARD)
    iout, _, _ = operating_point(compiled, tmp_path, temp=125, vdiff=0.05)
    assert iout == pytest.approx(100e-9 * hand(values, 0.05, temp_c=125, grid=(2, 1)), rel=0.01)


def test_output_conductance_follows_the_gain(compiled, tmp_path):
    values = model.read_card(CARD)
    centre, _, _ = operating_point(compiled, tmp_path / "centre", vdiff=values["vos11"])
    raised, _, _ = operating_point(compiled, tmp_path / "raised", vdiff=values["vos11"], vout=1.75)
    gm = 100e-9 * values["tail11"] * values["kappa11"] / (2 * thermal_voltage(27))
    assert centre == pytest.approx(0, abs=1e-12)
    assert (centre - raised) / 0.1 == pytest.approx(gm / values["gain11"], rel=0.02)


def offsets_card(folder):
    """The committed card with Vos set to a different whole number of millivolts at every grid point."""
    lines = []
    for line in CARD.read_text().splitlines():
        for a in range(3):
            for b in range(3):
                line = re.sub(rf"\bvos{a}{b}=\S+", f"vos{a}{b}={(3 * a + b + 1) * 1e-3:g}", line)
        lines.append(line)
    path = folder / "offsets.lib"
    path.write_text("\n".join(lines) + "\n")
    return path


def lagrange(x, points, values):
    return sum(value * math.prod((x - other) / (point - other) for other in points if other != point)
               for point, value in zip(points, values))


@pytest.mark.parametrize("temp, vdd, millivolts", [
    (-40, 2.2, 1), (-40, 3.6, 3), (27, 3.3, 5), (27, 2.2, 4), (125, 3.3, 8), (125, 3.6, 9),
    (150, 3.3, 8), (27, 5.0, 6), (76, 3.3, None)])
def test_each_grid_point_is_used_where_it_stands(compiled, tmp_path, temp, vdd, millivolts):
    """Iout is nulled at Vd = Vos of the grid point; between points Vos is quadratic, beyond them flat."""
    if millivolts is None:
        millivolts = lagrange(temp, (-40, 27, 125), (2, 5, 8))
        assert 5 < millivolts < 8
    iout, _, _ = operating_point(compiled, tmp_path / "run", temp=temp, vdd=vdd, vdiff=millivolts * 1e-3,
                                 card=offsets_card(tmp_path))
    assert abs(iout) < 1e-12


def test_output_current_fades_at_the_rails(compiled, tmp_path):
    sourcing, _, _ = operating_point(compiled, tmp_path / "top", vdiff=0.3, vout=3.3)
    sinking, _, _ = operating_point(compiled, tmp_path / "bottom", vdiff=-0.3, vout=0.0)
    swing, _, _ = operating_point(compiled, tmp_path / "margin", vdiff=0.3, vout=3.05)
    assert abs(sourcing) < 1e-12 and abs(sinking) < 1e-12
    assert swing > 0.9 * 100e-9


def test_doubled_kappa_leaves_the_hand_calculation(tmp_path):
    copy = tmp_path / "copy"
    (copy / "veriloga").mkdir(parents=True)
    shutil.copy(SOURCE, copy / "veriloga" / "ota_tanh.va")
    done = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    osdi = compile_model(copy / "veriloga" / "ota_tanh.va", tmp_path)
    iout, _, _ = operating_point(osdi, tmp_path / "run")
    assert abs(iout / (100e-9 * hand(model.read_card(CARD), 0.05)) - 1) > 0.2


# PARAMETERS

def test_card_is_what_the_sizing_code_gives_now(tmp_path):
    written = model.card(model.parameters(ROOT / "sizing" / "tables"))
    assert written == CARD.read_text()


def test_card_round_trips():
    values = model.read_card(CARD)
    assert model.read_card(CARD) == values
    assert len(values) == 6 + 9 * len(model.GRID_FIGURES) + 2 * 3


def test_kappa_comes_from_the_bench_at_half_the_supply():
    asked = []

    def kappa(temp_c, vdd):
        asked.append((temp_c, vdd))
        return 0.5 + vdd / 10

    values = model.parameters(ROOT / "sizing" / "tables", kappa=kappa)
    assert sorted(asked) == sorted((t, v) for t in model.TEMPS for v in model.SUPPLIES)
    assert values["kappa01"] == pytest.approx(0.5 + 0.33)
    assert values["kappa20"] == pytest.approx(0.5 + 0.22)


def test_sink_asymptote_lies_above_the_source_one():
    values = model.read_card(CARD)
    for a in range(3):
        for b in range(3):
            assert 1.0 <= values[f"pos{a}{b}"] < values[f"neg{a}{b}"] < 1.05


def test_missing_card(tmp_path):
    with pytest.raises(ModelError, match="missing"):
        model.read_card(tmp_path / "none.lib")


@pytest.mark.parametrize("damage", ["model", "continuation", "number"])
def test_garbled_card(tmp_path, damage):
    lines = CARD.read_text().splitlines()
    if damage == "model":
        lines[1] = ".model ota_tanh_tt nokit"
    elif damage == "continuation":
        lines[4] = lines[4].lstrip("+ ")
    else:
        lines[-1] = lines[-1].replace("=", "=x", 1)
    path = tmp_path / "garbled.lib"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ModelError, match="garbled.lib"):
        model.read_card(path)


def test_missing_tables(tmp_path):
    with pytest.raises(Exception, match="sg13_hv_nmos"):
        model.parameters(tmp_path / "none", kappa=lambda temp_c, vdd: 0.8)


def test_main_reports_a_missing_tables_folder(tmp_path, capsys):
    assert model.main(["--tables", str(tmp_path / "none"), "--out", str(tmp_path / "card.lib")]) == 1
    assert "model: error:" in capsys.readouterr().err
    assert not (tmp_path / "card.lib").exists()
