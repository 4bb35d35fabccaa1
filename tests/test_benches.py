import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from rocksalt.sizing import simulate

ROOT = Path(__file__).resolve().parents[1]


def arrays_sim(bench, *extra):
    """{where: value} of the rows of one arrays bench, on the schematic at tt."""
    return {where: value for _, where, value in
            simulate.signoff_sim("signoff/arrays.toml", bench, "--corner", "tt", *extra, root=ROOT)}


def test_pair_offset_sigma_against_pelgrom(tmp_path):
    # Each device is four units of 5 um x 2 um, so 40 um2 of gate. With 7 mV um for the
    # threshold of one device, the pair's offset sigma is sqrt(2) x 7 / sqrt(40) = 1.565 mV.
    # Forty samples estimate a sigma to about 11 %, so 20 % still catches sqrt(2) and 2.
    values = arrays_sim("pair", "--at", "temp=27")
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

    values = arrays_sim("mirror", "--at", "temp=27", "--at", "vdd=3.3")
    measured = next(value for where, value in values.items() if "temp=27" in where)
    assert expected > 0.1
    assert measured == pytest.approx(expected, rel=0.1)
