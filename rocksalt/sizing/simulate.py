"""Figures of one bench from signoff sim, read back from the values.csv it leaves."""

import csv
import shutil
import subprocess
from pathlib import Path


class SimulateError(RuntimeError):
    pass


def run(config, bench, *args, root="."):
    """The finished signoff sim of bench and the spec folder it leaves; args go to signoff sim as they are."""
    if not shutil.which("signoff"):
        raise SimulateError("signoff is not on PATH")
    done = subprocess.run(["signoff", "sim", str(config), bench, *args], cwd=root, capture_output=True, text=True)
    if done.returncode:
        raise SimulateError(f"signoff sim {config} {bench} failed: {(done.stdout + done.stderr)[-800:]}")
    return done, Path(root) / "build" / "signoff" / f"{Path(config).stem}.sim.{bench}" / "spec"


def signoff_sim(config, bench, *extra, root="."):
    """[(row, where, value)] of a schematic run of bench; extra goes to signoff sim as it is."""
    _, folder = run(config, bench, "--schematic", *extra, root=root)
    table = folder / "values.csv"
    if not table.exists():
        raise SimulateError(f"signoff sim {config} {bench} left no {table}")
    with open(table) as handle:
        return [(entry["row"], entry["where"], float(entry["value"])) for entry in csv.DictReader(handle)]


def printed(config, bench, *extra, root=".", schematic=True):
    """{where: {name: value}} of every figure that a run of bench prints, on the schematic by default."""
    done, _ = run(config, bench, *(["--schematic"] if schematic else []), *extra, root=root)
    return parse_printed(done.stdout, bench)


def parse_printed(text, bench):
    """Lines 'BENCH WHERE: name=value, ...' of signoff sim's output."""
    found = {}
    for line in text.splitlines():
        if not line.startswith(f"{bench} ") or ": " not in line:
            continue
        where, figures = line[len(bench) + 1:].split(": ", 1)
        entry = found.setdefault(where, {})
        for item in figures.split(", "):
            name, equals, value = item.partition("=")
            try:
                entry[name.strip()] = float(value)
            except ValueError:
                raise SimulateError(f"signoff sim {bench}: garbled figure {item!r} in {line!r}") from None
            if not equals or not name.strip():
                raise SimulateError(f"signoff sim {bench}: garbled figure {item!r} in {line!r}")
    if not found:
        raise SimulateError(f"signoff sim {bench} printed no figures")
    return found


def sample_runs(config, bench, *extra, root="."):
    """{run folder name: folder} of an extracted run of bench with samples; extra goes to signoff sim as it is."""
    _, folder = run(config, bench, *extra, root=root)
    runs = {path.name: path for path in sorted((folder / bench).glob("*_sample_*"))}
    if not runs:
        raise SimulateError(f"signoff sim {config} {bench} left no sample folders in {folder / bench}")
    return runs


def logged(folder, names):
    """{name: value} of lines 'name = value' in a run's run.log; every name must be there once, as a number."""
    path = Path(folder) / "run.log"
    if not path.is_file():
        raise SimulateError(f"{path} is missing")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        name, equals, value = line.partition(" = ")
        name = name.strip()
        if not equals or name not in names:
            continue
        if name in found:
            raise SimulateError(f"{path}: {name} is printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise SimulateError(f"{path}: {name} = {value.strip()!r} is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulateError(f"{path}: no line for {', '.join(missing)}")
    return found
