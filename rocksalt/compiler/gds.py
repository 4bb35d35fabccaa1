"""GDS reading shared by the tiler, the checks and the LEF writer; errors name the file."""

from pathlib import Path

import klayout.db as db


def read(path, error=ValueError):
    """The layout in path, or error naming the file."""
    path = Path(path)
    if not path.is_file():
        raise error(f"GDS file {path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as failure:
        reason = str(failure).split(", in file:")[0].split(" in Layout.read")[0]
        raise error(f"GDS file {path} cannot be read ({reason})") from None
    return layout


def single_top(layout, path, error=ValueError):
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise error(f"GDS file {path} needs exactly one top cell, found {names}")
    return tops[0]
