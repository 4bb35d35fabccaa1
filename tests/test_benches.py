import csv
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def signoff_sim(bench, *extra):
    """Run one bench on the schematic with signoff sim; return {where: value} of its rows."""
    if not shutil.which("signoff"):
        pytest.fail("signoff is not on PATH")
    done = subprocess.run(["signoff", "sim", "signoff/arrays.toml", bench, "--schematic", "--corner", "tt", *extra],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    table = ROOT / "build" / "signoff" / f"arrays.sim.{bench}" / "spec" / "values.csv"
    with open(table) as handle:
        return {row["where"]: float(row["value"]) for row in csv.DictReader(handle)}


def test_pair_offset_sigma_against_pelgrom(tmp_path):
    # Each device is four units of 5 um x 2 um, so 40 um2 of gate. With 7 mV um for the
    # threshold of one device, the pair's offset sigma is sqrt(2) x 7 / sqrt(40) = 1.565 mV.
    # Forty samples estimate a sigma to about 11 %, so 20 % still catches sqrt(2) and 2.
    values = signoff_sim("pair", "--at", "temp=27")
    sigma = next(value for where, value in values.items() if "temp=27" in where)
    assert sigma == pytest.approx(math.sqrt(2) * 7 / math.sqrt(40), rel=0.2)


def test_mirror_error_against_a_second_simulation(tmp_path):
    kit = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2"
    spiceinit = kit / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.exists():
        pytest.fail(f"no ngspice set-up at {spiceinit}")
    shutil.copy(spiceinit, tmp_path / ".spiceinit")
    shutil.copy(ROOT / "tests" / "cases" / "mirror_second.sp", tmp_path / "deck.sp")
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, env=env)
    found = re.search(r"^ratio_error_pct = (\S+)", done.stdout, re.MULTILINE)
    assert found, done.stdout[-2000:] + done.stderr[-2000:]
    expected = float(found.group(1))

    values = signoff_sim("mirror", "--at", "temp=27", "--at", "vdd=3.3")
    measured = next(value for where, value in values.items() if "temp=27" in where)
    assert expected > 0.1
    assert measured == pytest.approx(expected, rel=0.1)
