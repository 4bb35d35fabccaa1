"""Figures of one bench from signoff sim, read back from the values.csv it leaves."""

import csv
import shutil
import subprocess
from pathlib import Path


class SimulateError(RuntimeError):
    pass


def signoff_sim(config, bench, *extra, root="."):
    """[(row, where, value)] of a schematic run of bench; extra goes to signoff sim as it is."""
    if not shutil.which("signoff"):
        raise SimulateError("signoff is not on PATH")
    done = subprocess.run(["signoff", "sim", str(config), bench, "--schematic", *extra],
                          cwd=root, capture_output=True, text=True)
    table = Path(root) / "build" / "signoff" / f"{Path(config).stem}.sim.{bench}" / "spec" / "values.csv"
    if done.returncode or not table.exists():
        raise SimulateError(f"signoff sim {config} {bench} failed: {(done.stdout + done.stderr)[-800:]}")
    with open(table) as handle:
        return [(entry["row"], entry["where"], float(entry["value"])) for entry in csv.DictReader(handle)]
