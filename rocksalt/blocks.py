"""Blocks placed from primitive arrays and routed on Metal4 and Metal5 above their port straps."""

from dataclasses import dataclass

import klayout.db as db

from .compiler import layers
from .compiler.tiler import VIA, um
from .primitives import Primitive, tail_bottom, tail_top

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
    primitive: Primitive
    nets: dict  # primitive port -> block net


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
        cells = {placement.primitive.name for placement in self.placements}
        if self.name in cells:
            raise BlockError(f"block {self.name}: a primitive has the block's own name")
        first = {}
        for placement in self.placements:
            seen = first.setdefault(placement.primitive.name, placement.primitive)
            if seen != placement.primitive:
                raise BlockError(f"block {self.name}: instance {placement.name} places another primitive "
                                 f"under the name {seen.name}")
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

    @property
    def primitives(self):
        """Each primitive once, in placement order."""
        found = {}
        for placement in self.placements:
            found.setdefault(placement.primitive.name, placement.primitive)
        return list(found.values())

    @property
    def units(self):
        return [primitive.unit for primitive in self.primitives]

    def netlist(self):
        """The primitives' own subcircuits and one instance line for each placement."""
        self.check()
        parts = [primitive.netlist() for primitive in self.primitives]
        lines = [f"* {self.name}: block of {', '.join(p.name for p in self.placements)}",
                 f".subckt {self.name} {' '.join(self.ports)}"]
        for placement in self.placements:
            nets = [placement.nets[port] for port in placement.primitive.ports]
            lines.append(f"{placement.name} {' '.join(nets)} {placement.primitive.name}")
        lines.append(f".ends {self.name}")
        return "".join(parts) + "\n".join(lines) + "\n"

    def draw(self, unit_paths):
        self.check()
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


BLOCKS = {"tail_n": tail_n}
