"""Blocks placed from primitive arrays and routed on Metal4 and Metal5 above their port straps."""

from dataclasses import dataclass

import klayout.db as db

from .compiler import layers
from .compiler.tiler import VIA, um
from .primitives import Primitive, mirror_n, mirror_p, pair_n, tail_bottom, tail_top

# PLACEMENT
ARRAY_GAP = 3.0  # between the bounding boxes of neighbouring arrays
CHANNEL_GAP = 1.0  # highest array to the first Metal5 track

# ROUTING
STUB_W = 0.30  # Metal4 from a strap up to its track
TRACK_W = 0.30
SUPPLY_W = 1.00
TRACK_SPACE = 0.60  # above the wide-line space of Metal5 beside a supply track
VIA3_FROM_END = 0.15  # Via3 centre below the top of its strap
PIN_LENGTH = 0.60  # port pin at the left end of its track


class BlockError(ValueError):
    pass


@dataclass(frozen=True)
class Placement:
    name: str  # instance name in the layout and the netlist
    primitive: "Primitive | Block"  # an array, or a block placed whole
    nets: dict  # port of the placed cell -> block net


@dataclass(frozen=True)
class Block:
    name: str
    ports: tuple
    placements: tuple  # left to right
    supplies: tuple = ("VSS",)

    def check(self):
        names = [placement.name for placement in self.placements]
        if len(set(names)) != len(names):
            raise BlockError(f"block {self.name}: instance names {' '.join(names)} repeat")
        self.cells()
        used = set()
        for placement in self.placements:
            primitive = placement.primitive
            if set(placement.nets) != set(primitive.ports):
                raise BlockError(f"block {self.name}: instance {placement.name} must join every port of "
                                 f"{primitive.name} ({' '.join(primitive.ports)}), not {' '.join(placement.nets)}")
            used.update(placement.nets.values())
        loose = [port for port in self.ports if port not in used]
        if loose:
            raise BlockError(f"block {self.name}: ports {' '.join(loose)} reach no instance")
        for net in used - set(self.ports):
            if sum(net in placement.nets.values() for placement in self.placements) < 2:
                raise BlockError(f"block {self.name}: inner net {net} reaches only one instance")

    def cells(self):
        """Every cell placed below this block once, each block after the cells it places."""
        found = {}

        def visit(cell, where):
            if cell.name == self.name:
                raise BlockError(f"block {self.name}: instance {where} places a cell of the block's own name")
            if isinstance(cell, Block):
                for placement in cell.placements:
                    visit(placement.primitive, f"{where}/{placement.name}")
            seen = found.setdefault(cell.name, cell)
            if seen != cell:
                raise BlockError(f"block {self.name}: instance {where} places another cell "
                                 f"under the name {seen.name}")

        for placement in self.placements:
            visit(placement.primitive, placement.name)
        return list(found.values())

    @property
    def primitives(self):
        """Each array once, in placement order, those inside placed blocks included."""
        return [cell for cell in self.cells() if isinstance(cell, Primitive)]

    @property
    def units(self):
        return [primitive.unit for primitive in self.primitives]

    @property
    def drawn(self):
        """Whether the assembler can draw it: a block that places another block has a netlist only."""
        return not any(isinstance(placement.primitive, Block) for placement in self.placements)

    def subckt(self):
        """This block's own subcircuit: one instance line for each placement, no device of its own."""
        lines = [f"* {self.name}: block of {', '.join(p.name for p in self.placements)}",
                 f".subckt {self.name} {' '.join(self.ports)}"]
        for placement in self.placements:
            nets = [placement.nets[port] for port in placement.primitive.ports]
            lines.append(f"{placement.name} {' '.join(nets)} {placement.primitive.name}")
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    def netlist(self):
        """The subcircuits of every cell below, each written once by its own netlister, then this block's."""
        self.check()
        parts = [cell.netlist() if isinstance(cell, Primitive) else cell.subckt() for cell in self.cells()]
        return "".join(parts) + self.subckt()

    def draw(self, unit_paths):
        self.check()
        if not self.drawn:
            raise BlockError(f"block {self.name}: places a block, which the assembler does not draw yet")
        return assemble(self, unit_paths)


@dataclass
class Assembly:
    name: str
    layout: db.Layout
    cell: db.Cell
    meta: dict


def box(x1, y1, x2, y2):
    return db.Box(um(x1), um(y1), um(x2), um(y2))


def square(x, y, size):
    return box(x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def place_arrays(block, unit_paths, layout, top):
    """Each primitive drawn once and placed left to right; (placement, cell, array, dx) per instance."""
    drawn = {}
    for primitive in block.primitives:
        array = primitive.draw(unit_paths[primitive.unit.key])
        cell = layout.create_cell(primitive.name)
        cell.copy_tree(array.cell)
        drawn[primitive.name] = (cell, array)

    placed = []
    x = 0.0
    for placement in block.placements:
        cell, array = drawn[placement.primitive.name]
        left, bottom, right, _ = array.meta["bbox_um"]
        dx, dy = x - left, -bottom
        inst = db.CellInstArray(cell.cell_index(), db.Trans(db.Vector(um(dx), um(dy))))
        top.insert(inst)
        placed.append((placement, array, round(dx, 4), round(dy, 4)))
        x += right - left + ARRAY_GAP
    return placed


def route(block, placed, put):
    """One Metal5 track per net above the arrays, a Metal4 stub from every joined strap up to it."""
    stubs = {}  # net -> [(x, strap top)]
    for placement, array, dx, dy in placed:
        for port, net in placement.nets.items():
            left, bottom, right, top = array.meta["ports"][port]
            stubs.setdefault(net, []).append(((left + right) / 2 + dx, top + dy))

    ceiling = max(array.meta["bbox_um"][3] + dy for _, array, _, dy in placed)
    order = [net for net in block.ports if net in stubs] + sorted(set(stubs) - set(block.ports))
    y = ceiling + CHANNEL_GAP
    tracks = {}
    for net in order:
        width = SUPPLY_W if net in block.supplies else TRACK_W
        tracks[net] = (y + width / 2, width)
        y += width + TRACK_SPACE

    left_edge = min(x for points in stubs.values() for x, _ in points) - STUB_W / 2
    pins = {}
    for net in order:
        track_y, width = tracks[net]
        xs = [x for x, _ in stubs[net]]
        start = left_edge if net in block.ports else min(xs) - STUB_W / 2
        pin_end = start + PIN_LENGTH if net in block.ports else start
        end = max(max(xs) + STUB_W / 2, pin_end)
        put(layers.METAL5, box(start, track_y - width / 2, end, track_y + width / 2))
        for x, strap_top in stubs[net]:
            via_y = strap_top - VIA3_FROM_END
            put(layers.VIA3, square(x, via_y, VIA))
            put(layers.METAL4, box(x - STUB_W / 2, via_y - STUB_W / 2, x + STUB_W / 2, track_y + width / 2))
            put(layers.VIA4, square(x, track_y, VIA))
        if net in block.ports:
            pins[net] = (start, track_y - width / 2, pin_end, track_y + width / 2)
    return tracks, pins


def assemble(block, unit_paths):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(block.name)

    def put(spec, item):
        top.shapes(layout.layer(*spec)).insert(item)

    placed = place_arrays(block, unit_paths, layout, top)
    tracks, pins = route(block, placed, put)

    # PORTS
    for net, (x1, y1, x2, y2) in pins.items():
        put(layers.METAL5_PIN, box(x1, y1, x2, y2))
        top.shapes(layout.layer(*layers.METAL5_TEXT)).insert(
            db.Text(net, db.Trans(db.Vector(um((x1 + x2) / 2), um((y1 + y2) / 2)))))

    bbox = top.dbbox()
    if bbox.left < -1e-6 or bbox.bottom < -1e-6:
        raise BlockError(f"block {block.name}: drawn below or left of the origin at {bbox}")
    meta = {
        "cell": block.name,
        "kind": "block",
        "ports": {net: [round(v, 4) for v in pin] for net, pin in pins.items()},
        "tracks_um": {net: [round(y, 4), width] for net, (y, width) in tracks.items()},
        "instances": [{"name": placement.name, "cell": placement.primitive.name, "nets": dict(placement.nets),
                       "displacement_um": [dx, dy], "meta": array.meta}
                      for placement, array, dx, dy in placed],
        "bbox_um": [round(v, 4) for v in (bbox.left, bbox.bottom, bbox.right, bbox.top)],
        "area_um2": round(bbox.width() * bbox.height(), 3),
    }
    return Assembly(name=block.name, layout=layout, cell=top, meta=meta)


def tail_n(bottom=None, top=None):
    """Cascoded NMOS tail: 1:1 self-cascode mirror from IBIAS, bottom and top devices in arrays of their own."""
    bottom = bottom or tail_bottom()
    top = top or tail_top()
    return Block(
        name="tail_n", ports=("IBIAS", "OUT", "VSS"),
        placements=(
            Placement("xbottom", bottom, {"G": "IBIAS", "XREF": "XREF", "XOUT": "XOUT", "VSS": "VSS"}),
            Placement("xtop", top, {"IBIAS": "IBIAS", "OUT": "OUT", "XREF": "XREF", "XOUT": "XOUT", "VSS": "VSS"}),
        ))


def ota(pair=None, load=None, sink=None, tail=None):
    """Mead's wide-range amplifier with its bias mirror, Iout = I1 - I2 into OUT.

    Q1 (pair A) on INP and Q2 (pair B) on INN share the tail's output CS. Q3/Q4 (xm34) mirror I1 from D1 into
    OUT; Q5/Q6 (xm56) mirror I2 from D2 into D6, where Q7/Q8 (xm78) turn it round and sink it from OUT.
    IBIAS is sunk into the block by the cascoded tail.
    """
    pair = pair or pair_n()
    load = load or mirror_p()
    sink = sink or mirror_n()
    tail = tail or tail_n()
    return Block(
        name="ota", ports=("INP", "INN", "OUT", "IBIAS", "VDD", "VSS"), supplies=("VDD", "VSS"),
        placements=(
            Placement("xm34", load, {"IN": "D1", "OUT": "OUT", "VDD": "VDD"}),
            Placement("xm56", load, {"IN": "D2", "OUT": "D6", "VDD": "VDD"}),
            Placement("xpair", pair, {"D1": "D1", "D2": "D2", "G1": "INP", "G2": "INN", "S": "CS", "VSS": "VSS"}),
            Placement("xtail", tail, {"IBIAS": "IBIAS", "OUT": "CS", "VSS": "VSS"}),
            Placement("xm78", sink, {"IN": "D6", "OUT": "OUT", "VSS": "VSS"}),
        ))


BLOCKS = {"tail_n": tail_n, "ota": ota}
