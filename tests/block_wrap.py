import json

import klayout.db as db


def in_block(layout, cell, meta, folder, name):
    """GDS and metadata of a block that places cell alone at (5, 3) um, as the block assembler records it."""
    block = layout.create_cell(name)
    block.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(5.0, 3.0))))
    options = db.SaveLayoutOptions()
    options.select_cell(block.cell_index())
    gds, path = folder / f"{name}.gds", folder / f"{name}.json"
    layout.write(str(gds), options)
    path.write_text(json.dumps({"kind": "block", "cell": name, "instances": [
        {"name": "x1", "cell": cell.name, "displacement_um": [5.0, 3.0], "meta": meta}]}))
    return gds, path
