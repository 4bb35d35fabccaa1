"""Random-pattern score: draw patterns from a seed, build them, count LVS-, DRC- and checker-clean ones.

It is a score and gates nothing.
"""

import argparse
import json
import math
import random
import subprocess
import sys
from functools import reduce
from pathlib import Path

from .build import write_gds
from .checks.centroid import CheckError, check
from .primitives import Primitive
from .compiler.units import Unit, make_units

SIZES = {"nmosHV": [("2u", "1u"), ("1u", "2u")], "pmosHV": [("2u", "1u"), ("1u", "2u")]}
LARGE = ("10u", "10u")
LARGE_EVERY = 4  # every fourth draw needs inner tap columns and rows
NAME = "score"
CHECKS = ("lvs", "drc")
CONFIG = """name = "{name}"
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[library]
cells = [{cells}]
layout = "{folder}/gds/{{cell}}.gds"
schematic = "{folder}/spice/{{cell}}.spice"
"""


def draw_pattern(rng, large=False):
    """Random rows of labels and dummies in which every label has at least one unit."""
    while True:
        if large:
            rows, columns = rng.randint(3, 4), rng.randint(4, 6)
        else:
            rows, columns = rng.randint(1, 3), rng.randint(2, 8)
        labels = "ABC"[: rng.randint(2, 3)]
        text = "/".join("".join(rng.choice(labels + "D") for _ in range(columns)) for _ in range(rows))
        counts = [text.count(label) for label in labels]
        if all(counts):
            common = reduce(math.gcd, counts)
            return text, ":".join(str(count // common) for count in counts)


def cases(seed, count):
    rng = random.Random(seed)
    drawn = []
    for index in range(count):
        # Large draws have at least 4 columns of 11.28 um and 3 rows of 14.4 um, so both spans pass 40 um.
        large = index % LARGE_EVERY == LARGE_EVERY - 1
        text, ratio = draw_pattern(rng, large)
        device = rng.choice(sorted(SIZES))
        w, l = LARGE if large else rng.choice(SIZES[device])
        series = rng.randint(1, 2) if large else rng.randint(1, 3)
        unit = Unit(device, w, l)
        labels = sorted(set(text) - {"D", "/"})
        devices = {label: {"d": f"D{label}", "g": f"G{label}", "s": "S"} for label in labels}
        ports = [net for label in labels for net in (f"D{label}", f"G{label}")] + ["S", unit.rail]
        drawn.append(Primitive(name=f"score_{seed}_{index}", pattern=text, ratio=ratio, unit=unit,
                               devices=devices, ports=tuple(ports), series=series))
    return drawn


def read_report(path, cells, checks=CHECKS):
    """(clean, reason) for each cell and check from a signoff report.json.

    A cell is clean on a check only when it has items there and every one passed, so an
    unreadable report, a missing check or a cell without items counts as not clean.
    """
    results = {cell: {} for cell in cells}
    try:
        found = json.loads(Path(path).read_text())["checks"]
        if not isinstance(found, dict):
            raise TypeError("checks is not a table")
    except (OSError, ValueError, KeyError, TypeError) as error:
        for cell in cells:
            for name in checks:
                results[cell][name] = (False, f"report {path} unreadable: {error}")
        return results

    for name in checks:
        try:
            items = [(str(item["name"]), str(item["status"]), str(item.get("text", "")))
                     for item in found[name]["items"]]
        except (KeyError, TypeError, AttributeError) as error:
            for cell in cells:
                results[cell][name] = (False, f"report {path}: {name} unreadable: {error}")
            continue
        for cell in cells:
            own = [item for item in items if item[0].split("/")[0] == cell]
            failed = [f"{item} {status}: {text}" for item, status, text in own if status != "pass"]
            if not own:
                results[cell][name] = (False, f"{name} has no item for {cell}")
            elif failed:
                results[cell][name] = (False, "; ".join(failed))
            else:
                results[cell][name] = (True, "")
    return results


def run_signoff(config, cells, report):
    """signoff run --only drc,lvs on the scratch configuration, judged from its report.json."""
    report.unlink(missing_ok=True)
    try:
        done = subprocess.run(["signoff", "run", str(config), "--only", ",".join(CHECKS)],
                              capture_output=True, text=True)
    except OSError as error:
        return {cell: {name: (False, f"signoff did not run: {error}") for name in CHECKS} for cell in cells}
    if not report.exists():
        last = (done.stdout + done.stderr).strip().splitlines()[-1:] or ["no output"]
        return {cell: {name: (False, f"signoff wrote no report, its last line was: {last[0]}") for name in CHECKS}
                for cell in cells}
    return read_report(report, cells)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rocksalt.score")
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--count", type=int, default=20)
    parser.add_argument("--out", default="build/score")
    args = parser.parse_args(argv)
    if args.count < 1:
        parser.error("--count must be 1 or more")

    # BUILD
    folder = Path(args.out)
    for sub in ("gds", "spice", "meta", "units"):
        (folder / sub).mkdir(parents=True, exist_ok=True)
    drawn = cases(args.seed, args.count)
    paths = make_units([cell.unit for cell in drawn], folder / "units")
    broken = {}
    taps = {}
    for cell in drawn:
        try:
            array = cell.draw(paths[cell.unit.key])
        except ValueError as error:
            broken[cell.name] = str(error)
            continue
        write_gds(array, folder / "gds" / f"{cell.name}.gds")
        (folder / "spice" / f"{cell.name}.spice").write_text(cell.netlist())
        (folder / "meta" / f"{cell.name}.json").write_text(json.dumps(array.meta, indent=1) + "\n")
        taps[cell.name] = (len(array.meta["inner_tap_columns_um"]), len(array.meta["inner_tap_rows_um"]))

    # SIGN-OFF
    built = [cell.name for cell in drawn if cell.name not in broken]
    config = folder / f"{NAME}.toml"
    config.write_text(CONFIG.format(name=NAME, cells=", ".join(f'"{name}"' for name in built), folder=folder))
    results = run_signoff(config, built, Path("build") / "signoff" / NAME / "report.json") if built else {}

    # PER PATTERN
    clean = {"lvs": 0, "drc": 0, "checker": 0}
    crossed = 0
    for cell in drawn:
        if cell.name in broken:
            print(f"{cell.name} {cell.pattern}: not built: {broken[cell.name]}")
            continue
        try:
            report = check(folder / "gds" / f"{cell.name}.gds", folder / "meta" / f"{cell.name}.json")
            verdicts = dict(results[cell.name], checker=(report.passed, "; ".join(report.faults)))
        except CheckError as error:
            verdicts = dict(results[cell.name], checker=(False, str(error)))
        columns, rows = taps[cell.name]
        crossed += bool(columns and rows)
        words = []
        for name in ("lvs", "drc", "checker"):
            passed, _ = verdicts[name]
            clean[name] += passed
            words.append(f"{name} {'clean' if passed else 'FAIL'}")
        print(f"{cell.name} {cell.pattern} ratio {cell.ratio} series {cell.series} {cell.unit.device} "
              f"{cell.unit.w}/{cell.unit.l}, inner taps {columns} x {rows}: {', '.join(words)}")
        for name in ("lvs", "drc", "checker"):
            passed, why = verdicts[name]
            if not passed:
                print(f"  {name}: {why[:600]}")

    total = len(drawn)
    print(f"score seed {args.seed}: {clean['lvs']} of {total} LVS-clean, {clean['drc']} of {total} DRC-clean, "
          f"{clean['checker']} of {total} checker-clean, {crossed} with inner tap columns and rows")
    return 0


if __name__ == "__main__":
    sys.exit(main())
