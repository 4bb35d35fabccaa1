import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

KIT = "ihp-sg13g2"
MODELS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / KIT / "libs.tech" / "ngspice" / "models"


class SimulationError(RuntimeError):
    pass


def printed(output, name, what):
    """The one positive number that ngspice printed as 'name = value'; what names it in errors."""
    found = re.findall(rf"^{name} = (.*)$", output, re.MULTILINE)
    if len(found) != 1:
        raise SimulationError(f"ngspice printed {name} {len(found)} times, not once:\n{output[-2000:]}")
    try:
        value = float(found[0])
    except ValueError:
        raise SimulationError(f"ngspice printed {name} = {found[0]!r}, not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise SimulationError(f"ngspice printed {name} = {found[0]}, not {what}")
    return value


def run_deck(folder, text):
    """Output of one batch ngspice run of text in folder, beside the kit's start-up file."""
    spiceinit = MODELS.parent / ".spiceinit"
    if not spiceinit.exists() or not shutil.which("ngspice"):
        pytest.fail(f"ngspice or its kit set-up at {spiceinit} is missing")
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / "deck.sp").write_text(text)

    env = dict(os.environ, PDK=KIT, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True, text=True)
    output = done.stdout + done.stderr
    if done.returncode:
        raise SimulationError(f"ngspice exited with {done.returncode}:\n{output[-2000:]}")
    return output
