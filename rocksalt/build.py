"""Build every unit, array and netlist under build/."""

import argparse
import json
import sys
import time
from pathlib import Path

import klayout.db as db

from .primitives import CELLS
from .units import make_units


def write_gds(array, path):
    options = db.SaveLayoutOptions()
    options.select_cell(array.cell.cell_index())
    array.layout.write(str(path), options)


def build(names, out):
    out = Path(out)
    for folder in ("units", "gds", "spice", "meta"):
        (out / folder).mkdir(parents=True, exist_ok=True)
    cells = [CELLS[name]() for name in names]
    started = time.time()
    paths = make_units([cell.unit for cell in cells], out / "units")
    unit_seconds = time.time() - started

    for cell in cells:
        began = time.time()
        array = cell.draw(paths[cell.unit.key])
        write_gds(array, out / "gds" / f"{cell.name}.gds")
        (out / "spice" / f"{cell.name}.spice").write_text(cell.netlist())
        array.meta["build_seconds"] = round(time.time() - began, 3)
        (out / "meta" / f"{cell.name}.json").write_text(json.dumps(array.meta, indent=1) + "\n")
        print(f"{cell.name}: {array.meta['area_um2']} um2, {len(array.units)} units, "
              f"{array.meta['build_seconds']} s")
    print(f"units: {len(paths)} in {unit_seconds:.2f} s")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rocksalt.build")
    parser.add_argument("cells", nargs="*", default=sorted(CELLS))
    parser.add_argument("--out", default="build")
    args = parser.parse_args(argv)
    unknown = [name for name in args.cells if name not in CELLS]
    if unknown:
        parser.error(f"unknown cell {', '.join(unknown)}; the cells are {', '.join(sorted(CELLS))}")
    build(args.cells, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
