"""Random-pattern score: draw patterns from a seed, build them, count LVS-clean and checker-clean ones.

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
from .units import Unit, make_units

SIZES = {"nmosHV": [("2u", "1u"), ("1u", "2u")], "pmosHV": [("2u", "1u"), ("1u", "2u")]}
CONFIG = """kind = "analog"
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


def draw_pattern(rng):
    """Random rows of labels and dummies in which every label has at least one unit."""
    while True:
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
        text, ratio = draw_pattern(rng)
        device = rng.choice(sorted(SIZES))
        w, l = rng.choice(SIZES[device])
        series = rng.randint(1, 3)
        unit = Unit(device, w, l)
        labels = sorted(set(text) - {"D", "/"})
        devices = {label: {"d": f"D{label}", "g": f"G{label}", "s": "S"} for label in labels}
        ports = [net for label in labels for net in (f"D{label}", f"G{label}")] + ["S", unit.rail]
        drawn.append(Primitive(name=f"score_{seed}_{index}", pattern=text, ratio=ratio, unit=unit,
                               devices=devices, ports=tuple(ports), series=series))
    return drawn


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rocksalt.score")
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--count", type=int, default=20)
    parser.add_argument("--out", default="build/score")
    args = parser.parse_args(argv)
    if args.count < 1:
        parser.error("--count must be 1 or more")

    folder = Path(args.out)
    for sub in ("gds", "spice", "meta", "units"):
        (folder / sub).mkdir(parents=True, exist_ok=True)
    drawn = cases(args.seed, args.count)
    paths = make_units([cell.unit for cell in drawn], folder / "units")
    broken = {}
    for cell in drawn:
        try:
            array = cell.draw(paths[cell.unit.key])
        except ValueError as error:
            broken[cell.name] = str(error)
            continue
        write_gds(array, folder / "gds" / f"{cell.name}.gds")
        (folder / "spice" / f"{cell.name}.spice").write_text(cell.netlist())
        (folder / "meta" / f"{cell.name}.json").write_text(json.dumps(array.meta, indent=1) + "\n")
    config = folder / "score.toml"
    built = [cell.name for cell in drawn if cell.name not in broken]
    config.write_text(CONFIG.format(cells=", ".join(f'"{name}"' for name in built), folder=folder))

    lvs_clean = checker_clean = 0
    for cell in drawn:
        if cell.name in broken:
            print(f"{cell.name} {cell.pattern}: not built: {broken[cell.name]}")
            continue
        done = subprocess.run(["signoff", "extract", str(config), cell.name], capture_output=True, text=True)
        lvs = done.returncode == 0
        try:
            report = check(folder / "gds" / f"{cell.name}.gds", folder / "meta" / f"{cell.name}.json")
            clean, why = report.passed, "; ".join(report.faults)
        except CheckError as error:
            clean, why = False, str(error)
        lvs_clean += lvs
        checker_clean += clean
        print(f"{cell.name} {cell.pattern} ratio {cell.ratio} series {cell.series} {cell.unit.device}: "
              f"lvs {'clean' if lvs else 'FAIL'}, checker {'clean' if clean else 'FAIL ' + why}")
        if not lvs:
            print("  " + (done.stdout + done.stderr).strip().replace("\n", "\n  ")[:600])
    print(f"score seed {args.seed}: {lvs_clean} of {len(drawn)} LVS-clean, {checker_clean} of {len(drawn)} checker-clean")
    return 0


if __name__ == "__main__":
    sys.exit(main())
