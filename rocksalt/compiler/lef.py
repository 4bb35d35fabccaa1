"""LEF abstract of one array cell, read back from its GDS."""

import argparse
import sys
from decimal import Decimal
from pathlib import Path

import klayout.db as db

from . import gds

# LEF name and GDS layer of every SG13G2 metal
METALS = {
    "Metal1": 8,
    "Metal2": 10,
    "Metal3": 30,
    "Metal4": 50,
    "Metal5": 67,
    "TopMetal1": 126,
    "TopMetal2": 134,
}
DRAWING = 0
PIN = 2
TEXT = 25

ORIGIN_SLACK_UM = 0.001
USES = {"VDD": "POWER", "VSS": "GROUND"}


class LefError(ValueError):
    pass


def read_cell(gds_path, cell_name=None):
    path = Path(gds_path)
    layout = gds.read(path, LefError)
    if cell_name is None:
        return layout, gds.single_top(layout, path, LefError)
    if not layout.has_cell(cell_name):
        raise LefError(f"GDS file {path} holds no cell {cell_name}")
    return layout, layout.cell(cell_name)


class Abstract:
    """Shapes of one cell on the metal layers, and their LEF text."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.dbu = Decimal(str(layout.dbu))

    def number(self, value):
        return format((Decimal(value) * self.dbu).normalize(), "f")

    def at(self, point):
        return f"({self.number(point.x)}, {self.number(point.y)})"

    def region(self, number, datatype, recursive=True):
        index = self.layout.find_layer(number, datatype)
        if index is None:
            return db.Region()
        shapes = self.cell.begin_shapes_rec(index) if recursive else self.cell.shapes(index)
        return db.Region(shapes).merged()

    def labels(self, number):
        index = self.layout.find_layer(number, TEXT)
        if index is None:
            return []
        return [(shape.text_string, shape.text.position())
                for shape in self.cell.shapes(index).each() if shape.is_text()]

    def statements(self, region):
        """RECT and POLYGON statements that tile region exactly, bottom row first."""
        found = []
        for piece in region.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
            box = piece.bbox()
            if piece.is_box():
                text = "RECT " + " ".join(self.number(v) for v in (box.left, box.bottom, box.right, box.top))
            else:
                text = "POLYGON " + " ".join(f"{self.number(p.x)} {self.number(p.y)}" for p in piece.each_point_hull())
            found.append(((box.bottom, box.left, box.top, box.right), text))
        return [text for _, text in sorted(found)]

    def pins(self):
        """{port: {LEF layer: Region}} from the top cell's pin shapes and the labels over them."""
        name = self.cell.name
        found = {}
        for metal, number in METALS.items():
            shapes = list(self.region(number, PIN, recursive=False).each())
            owners = [set() for _ in shapes]
            for text, position in self.labels(number):
                under = [i for i, shape in enumerate(shapes) if shape.inside(position)]
                if not under:
                    raise LefError(f"cell {name}: label {text} at {self.at(position)} has no {metal} pin shape "
                                   f"({number}/{PIN}) under it")
                for i in under:
                    owners[i].add(text)

            drawn = self.region(number, DRAWING)
            for shape, texts in zip(shapes, owners):
                where = self.at(shape.bbox().center())
                if not texts:
                    raise LefError(f"cell {name}: the {metal} pin shape at {where} has no label on {number}/{TEXT}")
                if len(texts) > 1:
                    raise LefError(f"cell {name}: one {metal} pin shape at {where} carries the labels "
                                   f"{', '.join(sorted(texts))}")
                if not (db.Region(shape) - drawn).is_empty():
                    raise LefError(f"cell {name}: the {metal} pin shape of {next(iter(texts))} at {where} "
                                   f"is not all over {metal} ({number}/{DRAWING})")
                found.setdefault(texts.pop(), {}).setdefault(metal, db.Region()).insert(shape)
        return found


def write_lef(gds_path, cell_name=None, ports=None):
    """LEF text of one cell; ports, when given, sets the PIN order and must match the labels exactly."""
    layout, cell = read_cell(gds_path, cell_name)
    name = cell.name
    abstract = Abstract(layout, cell)

    # OUTLINE
    bbox = cell.bbox()
    if bbox.empty():
        raise LefError(f"cell {name} in {gds_path} is empty")
    # The lef check of signoff lays the LEF over the GDS as drawn, so a cell that
    # starts elsewhere is refused rather than moved.
    slack = round(ORIGIN_SLACK_UM / layout.dbu)
    if abs(bbox.left) > slack or abs(bbox.bottom) > slack:
        raise LefError(f"cell {name} in {gds_path}: its bounding box starts at {abstract.at(bbox.p1)}, "
                       "not at (0, 0), so its LEF would not lie over its GDS")
    shift = db.ICplxTrans(db.Vector(-bbox.left, -bbox.bottom))
    bbox = bbox.transformed(shift)

    # PIN ORDER
    pins = abstract.pins()
    if ports is None:
        order = sorted(pins)
    else:
        order = ports.split() if isinstance(ports, str) else list(ports)
        missing = [port for port in order if port not in pins]
        if missing:
            raise LefError(f"cell {name} in {gds_path}: ports {' '.join(missing)} have no labelled pin shape")
        extra = sorted(set(pins) - set(order))
        if extra:
            raise LefError(f"cell {name} in {gds_path}: labels {' '.join(extra)} are not among the ports "
                           f"{' '.join(order)}")

    # MACRO
    lines = [
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {name}",
        "  CLASS BLOCK ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {name} 0 0 ;",
        f"  SIZE {abstract.number(bbox.width())} BY {abstract.number(bbox.height())} ;",
        "  SYMMETRY X Y ;",
    ]
    covered = {metal: db.Region() for metal in METALS}
    for port in order:
        lines += [f"  PIN {port}", "    DIRECTION INOUT ;", f"    USE {USES.get(port, 'SIGNAL')} ;", "    PORT"]
        for metal, region in pins[port].items():
            covered[metal] += region
            lines.append(f"      LAYER {metal} ;")
            lines += [f"        {text} ;" for text in abstract.statements(region.transformed(shift))]
        lines += ["    END", f"  END {port}"]

    # OBSTRUCTIONS
    blocked = []
    for metal, number in METALS.items():
        rest = abstract.region(number, DRAWING) - covered[metal]
        if not rest.is_empty():
            blocked.append(f"    LAYER {metal} ;")
            blocked += [f"      {text} ;" for text in abstract.statements(rest.transformed(shift))]
    if blocked:
        lines += ["  OBS", *blocked, "  END"]

    lines += [f"END {name}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rocksalt.compiler.lef")
    parser.add_argument("gds")
    parser.add_argument("out")
    parser.add_argument("--cell", help="cell to abstract (default: the file's only top cell)")
    parser.add_argument("--ports", help='PIN order as on the .subckt line, such as "D1 D2 G1 G2 S VSS"')
    args = parser.parse_args(argv)
    try:
        text = write_lef(args.gds, args.cell, args.ports)
    except LefError as error:
        print(f"{parser.prog}: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
