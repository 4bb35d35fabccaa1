import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from rocksalt.sizing import sweeps

ROOT = Path(__file__).resolve().parents[1]
NMOS = "sg13_hv_nmos"
SIZE = sweeps.Size(2.0, 20.0)
LEAK_A = 1e-14


# SYNTHETIC SWEEPS

def synthetic(kappa_low, kappa_high, scale=1.0, early_v=20.0, vds=0.5):
    """Id(Vg) whose UT d ln(Id)/dVg is kappa_low up to 0.5 V, then kappa_high, falling off above 1 V."""
    gate = sweeps.gate_voltages()
    ut = sweeps.thermal_voltage(27)
    blend = 0.5 * (1 + np.tanh((gate - 0.5) / 0.01))
    slope = (kappa_low + (kappa_high - kappa_low) * blend) / (1 + np.exp((gate - 1.0) / 0.05))
    steps = np.concatenate(([0.0], np.cumsum((slope[1:] + slope[:-1]) / 2 * np.diff(gate))))
    return scale * 1e-13 * np.exp(steps / ut) * (1 + vds / early_v) + LEAK_A


def write_raw(folder, curve):
    """vds_low.txt and vds_mid.txt as wrdata writes them, for one device of curve(vds)."""
    gate = sweeps.gate_voltages()
    for key, centre in (("low", sweeps.VDS_LOW_V), ("mid", sweeps.VDS_MID_V)):
        lines = [" v-sweep         i(vsense1)"]
        for vds in sweeps.drain_values(centre):
            lines += [f" {vg:.8e} {current:.8e}" for vg, current in zip(gate, curve(vds))]
        (folder / sweeps.RAW_FILES[key]).write_text("\n".join(lines) + "\n")


def analyse(folder, currents_na=(50,)):
    return sweeps.analyse(folder, NMOS, "tt", 27, [SIZE], currents_na)


def test_synthetic_sweep_gives_its_kappa_and_early_voltage(tmp_path):
    write_raw(tmp_path, lambda vds: synthetic(0.7, 0.7, vds=vds))
    (row,) = analyse(tmp_path)
    assert row["kappa_wi"] == pytest.approx(0.7, rel=2e-3)
    assert row["kappa"] == pytest.approx(0.7, rel=2e-3)
    assert row["ic"] < 0.01
    # Id/gds of Id0 (1 + Vds/VA) is VA + Vds
    assert row["va_0p5_v"] == pytest.approx(20.5, rel=1e-3)
    assert row["va_mid_v"] == pytest.approx(21.65, rel=1e-3)


@pytest.mark.parametrize("kappa_low, kappa_high", [(0.6, 0.7), (0.7, 0.6)])
def test_kappa_wi_is_the_greatest_slope(tmp_path, kappa_low, kappa_high):
    write_raw(tmp_path, lambda vds: synthetic(kappa_low, kappa_high, vds=vds))
    (row,) = analyse(tmp_path)
    assert row["kappa_wi"] == pytest.approx(0.7, rel=2e-3)


def test_falling_leakage_below_the_range_used_is_accepted(tmp_path):
    # GIDL that falls as the gate rises, as sg13_hv_pmos shows at ff, 27 C and Vds = 1.65 V
    write_raw(tmp_path, lambda vds: synthetic(0.7, 0.7, vds=vds) + 1e-11 * np.exp(-sweeps.gate_voltages() / 0.05))
    (row,) = analyse(tmp_path)
    assert row["kappa_wi"] == pytest.approx(0.7, rel=2e-3)


def test_spike_in_the_slope_fails(tmp_path):
    def curve(vds):
        current = synthetic(0.7, 0.7, vds=vds)
        current[150] *= 1.003
        return current

    write_raw(tmp_path, curve)
    with pytest.raises(sweeps.SweepError, match="is a spike"):
        analyse(tmp_path)


def test_falling_id_fails(tmp_path):
    write_raw(tmp_path, lambda vds: 1e-6 * np.exp(-sweeps.gate_voltages() / 0.1))
    with pytest.raises(sweeps.SweepError, match=r"run folder .*L = 2 um W = 20 um at tt, 27 C.*does not rise"):
        analyse(tmp_path)


def test_target_not_reached_fails(tmp_path):
    write_raw(tmp_path, lambda vds: synthetic(0.7, 0.7, scale=1e-8, vds=vds))
    with pytest.raises(sweeps.SweepError, match=r"L = 2 um W = 20 um at tt.*target 5 nA not reached"):
        analyse(tmp_path, currents_na=(5,))


@pytest.mark.parametrize("damage, message", [
    (lambda path: path.unlink(), r"vds_low.txt is missing"),
    (lambda path: path.write_text(path.read_text().replace("e-", "x-", 1)), r"vds_low.txt:2: garbled line"),
    (lambda path: path.write_text("\n".join(path.read_text().splitlines()[:900])), r"vds_low.txt holds 899 points"),
])
def test_damaged_raw_sweep_fails(tmp_path, damage, message):
    write_raw(tmp_path, lambda vds: synthetic(0.7, 0.7, vds=vds))
    damage(tmp_path / "vds_low.txt")
    with pytest.raises(sweeps.SweepError, match=f"run folder {re.escape(str(tmp_path))}: {message}"):
        analyse(tmp_path)


# TABLES

def table_rows():
    rows = []
    for corner, temp_c, kappa in (("tt", 27, 0.70), ("ss", -40, 0.60), ("ff", 125, 0.65)):
        for id_na, factor in ((10, 1.0), (100, 0.9)):
            rows.append({"device": NMOS, "corner": corner, "temp_c": temp_c, "l_um": 2.0, "w_um": 20.0, "ng": 2,
                         "id_na": id_na, "vgs_v": 0.45, "kappa": kappa * factor, "kappa_wi": kappa,
                         "ic": 0.01 / factor, "va_0p5_v": 15.0, "va_mid_v": 16.0})
    return rows


# Full grid of one device. Kappa is 0.70 at tt, 27 C and 10 nA and falls by 0.07 a decade of current.
SHIFTS = {"tt": 0.0, "ss": -0.05, "ff": 0.02, "sf": -0.01, "fs": -0.02}


def grid_rows(device=NMOS):
    rows = []
    for corner in sweeps.CORNERS:
        for temp_c in sweeps.TEMPS_C:
            for size in sweeps.sizes(device):
                for id_na in sweeps.CURRENTS_NA:
                    kappa = 0.70 + SHIFTS[corner] + 1e-4 * (27 - temp_c) - 0.07 * math.log10(id_na / 10)
                    rows.append({"device": device, "corner": corner, "temp_c": temp_c, "l_um": size.l_um,
                                 "w_um": size.w_um, "ng": size.ng, "id_na": id_na, "vgs_v": 0.45, "kappa": kappa,
                                 "kappa_wi": 0.72, "ic": 0.01, "va_0p5_v": 15.0, "va_mid_v": 16.0})
    return rows


def test_table_round_trip_and_lookup(tmp_path):
    path = tmp_path / f"{NMOS}.csv"
    sweeps.write_table(path, grid_rows(), "python3 -m rocksalt.sizing.sweeps --out x")
    assert path.read_text().splitlines()[0] == "# generated by python3 -m rocksalt.sizing.sweeps --out x; do not edit"
    rows = sweeps.read_table(path)
    assert len(rows) == 5 * 3 * 27 * 6  # 25 sizes and the two narrow ones at L = 10 um
    assert sweeps.kappa(rows, NMOS, "tt", 27, 2, 10, 10) == pytest.approx(0.70, abs=1e-4)
    # halfway in ln(Id) between 20 nA (0.6789) and 50 nA (0.6511)
    assert sweeps.kappa(rows, NMOS, "tt", 27, 2, 10, math.sqrt(1000)) == pytest.approx(0.665, abs=1e-4)
    with pytest.raises(sweeps.TableError, match="300 nA lies outside the table's 5 nA to 200 nA"):
        sweeps.va(rows, NMOS, "tt", 27, 2, 10, 300)
    with pytest.raises(sweeps.TableError, match="W/L = 3 at tt, 27 C is not in the table"):
        sweeps.kappa(rows, NMOS, "tt", 27, 2, 3, 10)


def test_lookup_between_table_currents():
    rows = table_rows()
    assert sweeps.kappa(rows, NMOS, "tt", 27, 2, 10, 10) == pytest.approx(0.70)
    # halfway in ln(Id) between 10 nA and 100 nA
    assert sweeps.kappa(rows, NMOS, "tt", 27, 2, 10, math.sqrt(1000)) == pytest.approx(0.665)
    with pytest.raises(sweeps.TableError, match="200 nA lies outside the table's 10 nA to 100 nA"):
        sweeps.va(rows, NMOS, "tt", 27, 2, 10, 200)
    with pytest.raises(sweeps.TableError, match="W/L = 5 at tt, 27 C is not in the table"):
        sweeps.kappa(rows, NMOS, "tt", 27, 2, 5, 10)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_corner_in_both_orders(order):
    rows = table_rows()[::order]
    assert sweeps.worst(rows, "kappa", NMOS, 2, 10, 10) == (pytest.approx(0.60), "ss", -40)
    assert sweeps.worst(rows, "kappa", NMOS, 2, 10, 10, highest=True) == (pytest.approx(0.70), "tt", 27)


def test_missing_table_fails(tmp_path):
    with pytest.raises(sweeps.TableError, match="no such table"):
        sweeps.read_table(tmp_path / "none.csv")


def test_garbled_table_line_fails(tmp_path):
    path = tmp_path / f"{NMOS}.csv"
    sweeps.write_table(path, table_rows(), "python3 -m rocksalt.sizing.sweeps")
    lines = path.read_text().splitlines()
    lines[4] = lines[4].replace(",0.45", ",0.4x5", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(sweeps.TableError, match=f"{re.escape(str(path))}:5: garbled line"):
        sweeps.read_table(path)


def test_table_without_generated_comment_fails(tmp_path):
    path = tmp_path / f"{NMOS}.csv"
    sweeps.write_table(path, table_rows(), "python3 -m rocksalt.sizing.sweeps")
    path.write_text("\n".join(path.read_text().splitlines()[1:]) + "\n")
    with pytest.raises(sweeps.TableError, match=f"{re.escape(str(path))}:1: first line is not the generated-file"):
        sweeps.read_table(path)


@pytest.mark.parametrize("device", list(sweeps.DEVICES))
def test_committed_tables_hold_the_full_grid(device):
    rows = sweeps.load_table(device)
    assert len(rows) == len(sweeps.grid(device)) == 2430


def write_lines(path, rows, change=None):
    """A table of rows, with change(lines) applied to its text lines (comment and header included)."""
    sweeps.write_table(path, rows, "python3 -m rocksalt.sizing.sweeps")
    lines = path.read_text().splitlines()
    if change:
        lines = change(lines)
    path.write_text("\n".join(lines) + "\n")
    return lines


def test_table_of_another_device_fails(tmp_path):
    path = tmp_path / f"{NMOS}.csv"
    write_lines(path, grid_rows("sg13_hv_pmos"))
    with pytest.raises(sweeps.TableError, match="holds sg13_hv_pmos, not sg13_hv_nmos"):
        sweeps.load_table(NMOS, tmp_path)


@pytest.mark.parametrize("where", ["after", "before"])
def test_duplicate_row_fails(tmp_path, where):
    # The copy carries another kappa, so whichever came last would have won
    path = tmp_path / f"{NMOS}.csv"

    def duplicate(lines):
        fields = lines[10].split(",")
        fields[8] = "0.9000"
        copy = ",".join(fields)
        return lines[:11] + [copy] + lines[11:] if where == "after" else lines[:10] + [copy] + lines[10:]

    write_lines(path, grid_rows(), duplicate)
    with pytest.raises(sweeps.TableError, match=f"{re.escape(str(path))}:12: sg13_hv_nmos at ff, -40 C, .* again, "
                                                "first on line 11"):
        sweeps.read_table(path)


@pytest.mark.parametrize("current", ["-5", "0", "-0"])
def test_current_not_above_zero_fails(tmp_path, current):
    path = tmp_path / f"{NMOS}.csv"

    def negate(lines):
        fields = lines[2].split(",")
        assert fields[6] == "5"
        fields[6] = current
        return lines[:2] + [",".join(fields)] + lines[3:]

    write_lines(path, grid_rows(), negate)
    with pytest.raises(sweeps.TableError, match=f"{re.escape(str(path))}:3: current {current} nA is not above zero"):
        sweeps.read_table(path)


@pytest.mark.parametrize("value", ["5x", "nan", "", "inf"])
def test_garbled_current_fails(tmp_path, value):
    path = tmp_path / f"{NMOS}.csv"

    def garble(lines):
        fields = lines[3].split(",")
        fields[6] = value
        return lines[:3] + [",".join(fields)] + lines[4:]

    write_lines(path, grid_rows(), garble)
    with pytest.raises(sweeps.TableError, match=f"{re.escape(str(path))}:4: garbled line"):
        sweeps.read_table(path)


@pytest.mark.parametrize("change, point", [
    ({"id_na": 7}, "sg13_hv_nmos at tt, -40 C, L = 0.45 um W = 0.45 um ng = 1, 7 nA"),
    ({"ng": 2}, "sg13_hv_nmos at tt, -40 C, L = 0.45 um W = 0.45 um ng = 2, 5 nA"),
    ({"w_um": 0.46}, "sg13_hv_nmos at tt, -40 C, L = 0.45 um W = 0.46 um ng = 1, 5 nA"),
    ({"device": "sg13_hv_pmos", "l_um": 0.4, "w_um": 0.4},
     "sg13_hv_pmos at tt, -40 C, L = 0.4 um W = 0.4 um ng = 1, 5 nA"),
])
def test_row_off_the_grid_fails(tmp_path, change, point):
    path = tmp_path / f"{NMOS}.csv"
    extra = dict(grid_rows()[0], **change)
    lines = write_lines(path, grid_rows() + [extra])
    number = lines.index(",".join(sweeps.format_value(column, extra[column]) for column in sweeps.COLUMNS)) + 1
    with pytest.raises(sweeps.TableError, match=f"{re.escape(str(path))}:{number}: {re.escape(point)} is not a point "
                                                "of the sweep grid"):
        sweeps.read_table(path)


@pytest.mark.parametrize("drop, message", [
    (lambda row: (row["corner"], row["temp_c"]) == ("ss", 125), r"162 of the 2430 .* at ss, 125 C \(all 162\)$"),
    (lambda row: row["corner"] == "ss", r"486 of the 2430 .* at ss, -40 C \(all 162\); ss, 27 C \(all 162\); "
                                        r"ss, 125 C \(all 162\)$"),
    (lambda row: row["id_na"] == 200, r"405 of the 2430 .* at tt, -40 C \(27 of 162, first .*L = 0.45 um W = 0.45 um "
                                      r"ng = 1, 200 nA\); .* and 12 more conditions$"),
    (lambda row: (row["corner"], row["temp_c"], row["l_um"], row["w_um"], row["id_na"]) == ("tt", 27, 10, 200, 50),
     r"1 of the 2430 .* at tt, 27 C \(1 of 162, first sg13_hv_nmos at tt, 27 C, L = 10 um W = 200 um ng = 20, "
     r"50 nA\)$"),
])
def test_incomplete_grid_fails(tmp_path, drop, message):
    path = tmp_path / f"{NMOS}.csv"
    write_lines(path, [row for row in grid_rows() if not drop(row)])
    with pytest.raises(sweeps.TableError, match=f"^{re.escape(str(path))}: {message}"):
        sweeps.read_table(path)


def test_committed_table_without_its_worst_condition_fails(tmp_path):
    # The pair's least kappa lies at ss, 125 C, and without those rows another condition would pass for the worst
    rows = sweeps.load_table(NMOS)
    value, corner, temp_c = sweeps.worst(rows, "kappa", NMOS, 2, 10, 50)
    assert (corner, temp_c) == ("ss", 125)
    lines = (sweeps.TABLES / f"{NMOS}.csv").read_text().splitlines()
    path = tmp_path / f"{NMOS}.csv"
    path.write_text("\n".join(line for line in lines if ",ss,125," not in line) + "\n")
    with pytest.raises(sweeps.TableError, match="ss, 125 C"):
        sweeps.read_table(path)


# COMMAND LINE

def test_unknown_kit_fails_before_any_run(tmp_path, capsys):
    runs = tmp_path / "runs"
    assert sweeps.main(["--kit", "nokit", "--out", str(tmp_path / "tables"), "--runs", str(runs)]) == 1
    assert "kit 'nokit' is not supported" in capsys.readouterr().err
    assert not runs.exists() and not (tmp_path / "tables").exists()


# NGSPICE

def test_real_sweep_against_two_points_and_two_operating_points(tmp_path):
    rows, cpu = sweeps.run_sweep(NMOS, "tt", 27, tmp_path / "sweep", [SIZE])
    row = next(row for row in rows if row["id_na"] == 50)
    ut = sweeps.thermal_voltage(27)

    # In weak inversion Id doubles every UT ln 2 / kappa, so two sweep points 10 mV apart
    # around the target give kappa = UT ln(I2 / I1) / 10 mV.
    data = np.loadtxt(tmp_path / "sweep" / "vds_low.txt", skiprows=1)
    gate, current = data[801:1602, 0], data[801:1602, 1]
    first = int(round((row["vgs_v"] - 0.005) / sweeps.GATE_STEP_V))
    second = first + 5
    kappa_two = ut * math.log(current[second] / current[first]) / (gate[second] - gate[first])
    assert row["kappa"] == pytest.approx(kappa_two, rel=0.02)

    # Two operating points at the table's gate voltage, 40 mV apart in Vds
    folder = tmp_path / "op"
    folder.mkdir()
    models = sweeps.kit_models()
    shutil.copy(models / ".spiceinit", folder / ".spiceinit")
    deck = (ROOT / "tests" / "cases" / "sweep_op_point.sp").read_text()
    (folder / "deck.sp").write_text(deck.format(vgs=row["vgs_v"], vds_low=0.48, vds_high=0.52,
                                                w=SIZE.w_um, l=SIZE.l_um, ng=SIZE.ng))
    env = dict(os.environ, PDK=sweeps.KIT, OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, env=env)
    found = dict(re.findall(r"^(id_low|id_high) = (\S+)", done.stdout, re.MULTILINE))
    assert len(found) == 2, done.stdout[-2000:] + done.stderr[-2000:]
    low, high = float(found["id_low"]), float(found["id_high"])
    early = (low + high) / 2 / ((high - low) / 0.04)
    assert row["va_0p5_v"] == pytest.approx(early, rel=0.05)
    assert cpu > 0
