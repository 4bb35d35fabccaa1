"""The regulator's offset moves the settled amplitude by what the regulator's gain predicts: the
amplitude bench at tt, 27 C, 3.3 V with INN at VREF, 3 sigma above it and 3 sigma below it, run through
`signoff sim` on the schematic, three runs at once."""

import math
import re
import subprocess
from pathlib import Path

import pytest

from rocksalt.benches.startup import OFFSET_SIGMA_V
from rocksalt.sizing.pierce import bessel_i0, bessel_i1
from rocksalt.sizing.physics import thermal_voltage

ROOT = Path(__file__).resolve().parents[1]
KAPPA = 0.65  # weak-inversion kappa of the HV PMOS rectifier (doc/pierce.md, Sizing)

CONFIG = """kind = "analog"
kit = "ihp-sg13g2"
[library]
cells = ["pierce"]
layout = ""
schematic = "build/spice/{{cell}}.spice"
[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
[[bench]]
name = "amplitude"
cell = "pierce"
command = "build/venv/bin/python -m rocksalt.benches.amplitude{option}"
"""


def launch(tmp_path, name, option):
    config = ROOT / "build" / f"offset_{name}.toml"
    config.write_text(CONFIG.format(option=option))
    return subprocess.Popen(["signoff", "sim", str(config.relative_to(ROOT)), "amplitude", "--corner", "tt",
                             "--at", "temp=27", "--at", "vdd=3.3", "--schematic"],
                            cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


def figure(text, name):
    found = re.search(rf"\b{name}=([-0-9.e+]+)", text)
    assert found, f"no {name} in: {text[-1500:]}"
    return float(found.group(1))


def test_three_sigma_moves_the_amplitude_both_ways(tmp_path):
    sigma3 = 3 * OFFSET_SIGMA_V * 1e3
    runs = {name: launch(tmp_path, name, option) for name, option in
            (("none", ""), ("plus", f" --offset-mv {sigma3!r}"), ("minus", f" --offset-mv {-sigma3!r}"))}
    out = {name: run.communicate(timeout=1800)[0] for name, run in runs.items()}
    amplitude = {name: figure(text, "amplitude_mv") for name, text in out.items()}
    gain = figure(out["none"], "loop_gain")
    # INN above VREF balances where VSIG sits above VREF by the offset. The signal rectifier's source
    # VSIG falls as XI's swing grows (it conducts at XI's troughs), so +3 sigma lowers the amplitude
    # and -3 sigma raises it
    assert amplitude["plus"] < amplitude["none"] < amplitude["minus"]
    # by the mean-current model of the rectifiers: d(VSIG - VREF)/dA = -I1(x)/I0(x) with
    # x = kappa A / UT, and the proportional loop keeps L / (1 + L) of the step. The bench moves 1.7
    # times as far (9.6 mV and 9.2 mV against 5.6 mV in the run of this step): the hold capacitors
    # make the rectifiers partly peak detectors, which the model leaves out. The test holds the
    # direction and a factor of 2.
    x = KAPPA * amplitude["none"] * 1e-3 / thermal_voltage(27)
    predicted = sigma3 / (bessel_i1(x) / bessel_i0(x)) * gain / (1 + gain)
    for name in ("plus", "minus"):
        moved = abs(amplitude[name] - amplitude["none"])
        assert 0.5 * predicted < moved < 2 * predicted, (name, moved, predicted)
