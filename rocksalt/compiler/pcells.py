# Runs inside klayout -zz with the SG13_dev library loaded; request is set by -rd.
import json

import pya

for entry in json.load(open(request)):
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    variant = layout.create_cell(entry["device"], "SG13_dev", entry["params"])
    if variant is None:
        raise SystemExit(f"SG13_dev has no PCell {entry['device']}")
    unit = layout.create_cell(entry["key"])
    unit.copy_tree(variant)
    options = pya.SaveLayoutOptions()
    options.select_cell(unit.cell_index())
    layout.write(entry["path"], options)
    print("unit", entry["key"], unit.dbbox())
