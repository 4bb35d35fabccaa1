"""Blocks placed from primitive arrays in rows and routed on Metal4 and Metal5 above their port straps."""

from dataclasses import dataclass
from itertools import product

import klayout.db as db

from .compiler import layers
from .compiler.tiler import VIA, um
from .primitives import Primitive, mirror_n, mirror_p, pair_n, tail_bottom, tail_top

# PLACEMENT
ARRAY_GAP = 3.0  # between the bounding boxes of neighbouring arrays
CHANNEL_GAP = 1.0  # arrays to the nearest Metal5 track
MAX_ROWS = 2  # one channel, below the second row

# ROUTING
STUB_W = 0.30  # Metal4 from a strap to its track
TRACK_W = 0.30
SUPPLY_W = 1.00
TRACK_SPACE = 0.60  # above the wide-line space of Metal5 beside a supply track
METAL4_SPACE = 0.21  # M4.b
VIA3_FROM_END = 0.15  # Via3 centre inside the end of its strap
PIN_LENGTH = 0.60  # port pin at the block's edge, on its track

# SENSITIVE NETS
BESIDE_UM = 0.60  # facing edges this close, with no wire between, count as running beside
RUN_LIMIT_UM = 10.0  # longest run of a sensitive net beside one loud net


class BlockError(ValueError):
    pass


@dataclass(frozen=True)
class Placement:
    name: str  # instance name in the layout and the netlist
    primitive: "Primitive | Block"  # an array, or a block placed whole
    nets: dict  # port of the placed cell -> block net


@dataclass(frozen=True)
class Leaf:
    """One array instance of a block, with nested placements flattened."""
    path: str  # xtail/xbottom
    primitive: Primitive
    nets: dict  # port of the array -> net of the top block


@dataclass(frozen=True)
class Block:
    name: str
    ports: tuple
    placements: tuple
    supplies: tuple = ("VSS",)
    rows: tuple = ()  # array instance paths, bottom row first, each left to right; default one row
    align: str = "left"  # rows narrower than the widest sit at its left or its right
    tracks: tuple = ()  # channel order of the nets, bottom first; default ports, then inner nets
    east: tuple = ()  # ports pinned at the right edge; the rest at the left
    sensitive: tuple = ()  # nets that no loud net may run beside for long
    loud: tuple = ()  # supplies and inputs
    drawn: bool = True  # False while a block has its netlist only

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
        self.check_floorplan()

    def check_floorplan(self):
        leaves = self.leaves()
        paths = [leaf.path for leaf in leaves]
        if self.rows:
            if len(self.rows) > MAX_ROWS or not all(self.rows):
                raise BlockError(f"block {self.name}: rows must be one or {MAX_ROWS} lists of instances, "
                                 f"not {self.rows!r}")
            placed = [path for row in self.rows for path in row]
            unknown = [path for path in placed if path not in paths]
            twice = sorted({path for path in placed if placed.count(path) > 1})
            missing = [path for path in paths if path not in placed]
            for what, found in (("name no array instance", unknown), ("repeat", twice), ("leave out", missing)):
                if found:
                    raise BlockError(f"block {self.name}: rows {what}: {' '.join(found)}")
        if self.align not in ("left", "right"):
            raise BlockError(f"block {self.name}: align must be left or right, not {self.align!r}")
        nets = {net for leaf in leaves for net in leaf.nets.values()}
        if self.tracks:
            unknown = [net for net in self.tracks if net not in nets]
            missing = sorted(nets - set(self.tracks))
            twice = sorted({net for net in self.tracks if self.tracks.count(net) > 1})
            for what, found in (("name no net", unknown), ("leave out", missing), ("repeat", twice)):
                if found:
                    raise BlockError(f"block {self.name}: tracks {what}: {' '.join(found)}")
        for key in ("east", "sensitive", "loud", "supplies"):
            strangers = [net for net in getattr(self, key) if net not in (self.ports if key == "east" else nets)]
            if strangers:
                raise BlockError(f"block {self.name}: {key} names {' '.join(strangers)}, which "
                                 f"{'is no port' if key == 'east' else 'the block does not hold'}")
        both = sorted(set(self.sensitive) & set(self.loud))
        if both:
            raise BlockError(f"block {self.name}: {' '.join(both)} cannot be both sensitive and loud")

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

    def leaves(self):
        """Every array instance below, its inner nets named by their path (xtail/XREF)."""
        found = []

        def visit(block, prefix, outer):
            for placement in block.placements:
                path = f"{prefix}{placement.name}"
                nets = {port: outer(net) for port, net in placement.nets.items()}
                if isinstance(placement.primitive, Block):
                    inner = placement.primitive
                    visit(inner, f"{path}/", lambda net, nets=nets, inner=inner, path=path:
                          nets[net] if net in inner.ports else f"{path}/{net}")
                else:
                    found.append(Leaf(path, placement.primitive, nets))

        visit(self, "", lambda net: net)
        return found

    @property
    def primitives(self):
        """Each array once, in placement order, those inside placed blocks included."""
        return [cell for cell in self.cells() if isinstance(cell, Primitive)]

    @property
    def units(self):
        return [primitive.unit for primitive in self.primitives]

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
        return assemble(self, unit_paths)


@dataclass
class Assembly:
    name: str
    layout: db.Layout
    cell: db.Cell
    meta: dict


@dataclass
class Placed:
    leaf: Leaf
    array: object
    dx: float
    dy: float
    row: int


@dataclass
class Stub:
    net: str
    where: str  # instance/port
    side: str  # left or right strap
    x: float
    low: float  # Metal4 from here
    high: float  # up to here
    via3_y: float


def box(x1, y1, x2, y2):
    return db.Box(um(x1), um(y1), um(x2), um(y2))


def square(x, y, size):
    return box(x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def draw_arrays(block, unit_paths, layout):
    """Each primitive drawn once into layout; name -> (cell, array)."""
    drawn = {}
    for primitive in block.primitives:
        array = primitive.draw(unit_paths[primitive.unit.key])
        cell = layout.create_cell(primitive.name)
        cell.copy_tree(array.cell)
        drawn[primitive.name] = (cell, array)
    return drawn


def floorplan(block):
    leaves = {leaf.path: leaf for leaf in block.leaves()}
    return [[leaves[path] for path in row] for row in block.rows] or [list(leaves.values())]


def row_width(row, drawn):
    widths = [drawn[leaf.primitive.name][1].meta["bbox_um"] for leaf in row]
    return sum(right - left for left, _, right, _ in widths) + ARRAY_GAP * (len(row) - 1)


def track_plan(block, leaves):
    """(net, width) per track in channel order, bottom first."""
    nets = {net for leaf in leaves for net in leaf.nets.values()}
    order = list(block.tracks) or ([net for net in block.ports if net in nets] + sorted(nets - set(block.ports)))
    return [(net, SUPPLY_W if net in block.supplies else TRACK_W) for net in order]


def place_rows(rows, drawn, channel_height):
    """Rows packed left to right with ARRAY_GAP, the second above the channel; Placed per instance."""
    widest = max(row_width(row, drawn) for row in rows)
    placed = []
    base = 0.0
    for number, row in enumerate(rows):
        x = 0.0
        top = base
        for leaf in row:
            left, bottom, right, upper = drawn[leaf.primitive.name][1].meta["bbox_um"]
            placed.append(Placed(leaf, drawn[leaf.primitive.name][1], round(x - left, 4), round(base - bottom, 4), number))
            x += right - left + ARRAY_GAP
            top = max(top, base + upper - bottom)
        base = top + channel_height
    return placed, widest


def align_rows(placed, drawn, rows, widest, align):
    if align == "right":
        for number, row in enumerate(rows):
            shift = round(widest - row_width(row, drawn), 4)
            for item in placed:
                if item.row == number:
                    item.dx = round(item.dx + shift, 4)


def strap_choices(placed):
    """net -> [(instance/port, row, left strap, right strap)], straps moved into the block."""
    choices = {}
    for item in placed:
        for port, net in item.leaf.nets.items():
            straps = [[left + item.dx, bottom + item.dy, right + item.dx, top + item.dy]
                      for left, bottom, right, top in item.array.meta["straps"][port]]
            choices.setdefault(net, []).append((f"{item.leaf.path}/{port}", item.row, *straps))
    return choices


def choose_sides(straps, anchor):
    """For each strap pair the side that gives the shortest track, reaching anchor where given;
    among equals the fewest right-hand straps."""
    best = None
    for sides in product((0, 1), repeat=len(straps)):
        xs = [(pair[side][0] + pair[side][2]) / 2 for pair, side in zip(straps, sides)]
        if anchor is not None:
            xs.append(anchor)
        key = (round(max(xs) - min(xs), 4), sum(sides), sides)
        best = min(best, key) if best else key
    return best[2]


def plan_stubs(block, placed, tracks, bbox_x):
    """The Metal4 stub of every joined strap, each on the strap side that keeps its track short."""
    stubs = []
    for net, straps in strap_choices(placed).items():
        anchor = None
        if net in block.ports:
            anchor = bbox_x[1] if net in block.east else bbox_x[0]
        sides = choose_sides([(left, right) for _, _, left, right in straps], anchor)
        track_y, width = tracks[net]
        for (where, row, *pair), side in zip(straps, sides):
            left, bottom, right, top = pair[side]
            x = (left + right) / 2
            if row == 0:
                via3_y = top - VIA3_FROM_END
                low, high = via3_y - STUB_W / 2, track_y + width / 2
            else:
                via3_y = bottom + VIA3_FROM_END
                low, high = track_y - width / 2, via3_y + STUB_W / 2
            stubs.append(Stub(net, where, ("left", "right")[side], x, low, high, via3_y))
    return stubs


def stub_clashes(stubs):
    """Pairs of stubs of different nets closer than the Metal4 space."""
    clashes = []
    reach = STUB_W + METAL4_SPACE
    for i, one in enumerate(stubs):
        for two in stubs[i + 1:]:
            if one.net == two.net or abs(one.x - two.x) >= reach - 1e-6:
                continue
            if min(one.high, two.high) - max(one.low, two.low) > -METAL4_SPACE + 1e-6:
                clashes.append((one, two))
    return clashes


def runs_beside(wires, sensitive, loud):
    """Length over which each sensitive net runs beside each loud net, from parallel wires
    (net, layer, vertical, across_low, across_high, along_low, along_high)."""
    runs = {}
    for net, layer, vertical, low, high, start, end in wires:
        if net not in sensitive:
            continue
        for other, layer2, vertical2, low2, high2, start2, end2 in wires:
            if other not in loud or layer2 != layer or vertical2 != vertical:
                continue
            gap = max(low2 - high, low - high2)
            run = min(end, end2) - max(start, start2)
            if 0 < gap <= BESIDE_UM + 1e-6 and run > 1e-6:
                runs.setdefault(net, {}).setdefault(other, 0.0)
                runs[net][other] = round(runs[net][other] + run, 3)
    return runs


def assemble(block, unit_paths):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(block.name)

    def put(spec, item):
        top.shapes(layout.layer(*spec)).insert(item)

    # PLACEMENT
    drawn = draw_arrays(block, unit_paths, layout)
    rows = floorplan(block)
    plan = track_plan(block, [leaf for row in rows for leaf in row])
    channel = 2 * CHANNEL_GAP + sum(width for _, width in plan) + TRACK_SPACE * (len(plan) - 1)
    placed, widest = place_rows(rows, drawn, channel)
    align_rows(placed, drawn, rows, widest, block.align)
    for item in placed:
        cell = drawn[item.leaf.primitive.name][0]
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Vector(um(item.dx), um(item.dy)))))

    # TRACKS
    ceiling = max(item.array.meta["bbox_um"][3] + item.dy for item in placed if item.row == 0)
    y = ceiling + CHANNEL_GAP
    tracks = {}
    for net, width in plan:
        tracks[net] = (round(y + width / 2, 4), width)
        y += width + TRACK_SPACE
    bbox_x = (0.0, widest)
    stubs = plan_stubs(block, placed, tracks, bbox_x)
    clashes = stub_clashes(stubs)
    if clashes:
        shown = "; ".join(f"{one.where} ({one.net}) and {two.where} ({two.net}) at x {one.x:.3f} and {two.x:.3f}"
                          for one, two in clashes)
        raise BlockError(f"block {block.name}: Metal4 stubs of different nets too close: {shown}")

    # ROUTING
    pins, wires = {}, []
    for net, (track_y, width) in tracks.items():
        xs = [stub.x for stub in stubs if stub.net == net]
        start, end = min(xs) - STUB_W / 2, max(xs) + STUB_W / 2
        if net in block.ports:
            if net in block.east:
                end = bbox_x[1]
                start = min(start, end - PIN_LENGTH)
                pins[net] = (end - PIN_LENGTH, track_y - width / 2, end, track_y + width / 2)
            else:
                start = bbox_x[0]
                end = max(end, start + PIN_LENGTH)
                pins[net] = (start, track_y - width / 2, start + PIN_LENGTH, track_y + width / 2)
        put(layers.METAL5, box(start, track_y - width / 2, end, track_y + width / 2))
        wires.append((net, "Metal5", False, track_y - width / 2, track_y + width / 2, start, end))
    for stub in stubs:
        put(layers.VIA3, square(stub.x, stub.via3_y, VIA))
        put(layers.METAL4, box(stub.x - STUB_W / 2, stub.low, stub.x + STUB_W / 2, stub.high))
        put(layers.VIA4, square(stub.x, tracks[stub.net][0], VIA))
        wires.append((stub.net, "Metal4", True, stub.x - STUB_W / 2, stub.x + STUB_W / 2, stub.low, stub.high))
    runs = runs_beside(wires, set(block.sensitive), set(block.loud))
    long = [f"{net} beside {other} for {length:.1f} um" for net, others in sorted(runs.items())
            for other, length in sorted(others.items()) if length > RUN_LIMIT_UM]
    if long:
        raise BlockError(f"block {block.name}: sensitive nets run beside loud nets for more than "
                         f"{RUN_LIMIT_UM:g} um: {', '.join(long)}")

    # PORTS
    for net, (x1, y1, x2, y2) in pins.items():
        put(layers.METAL5_PIN, box(x1, y1, x2, y2))
        top.shapes(layout.layer(*layers.METAL5_TEXT)).insert(
            db.Text(net, db.Trans(db.Vector(um((x1 + x2) / 2), um((y1 + y2) / 2)))))

    bbox = top.dbbox()
    if bbox.left < -1e-6 or bbox.bottom < -1e-6:
        raise BlockError(f"block {block.name}: drawn below or left of the origin at {bbox}")
    area = bbox.width() * bbox.height()
    arrays = sum((m[2] - m[0]) * (m[3] - m[1]) for m in (item.array.meta["bbox_um"] for item in placed))
    meta = {
        "cell": block.name,
        "kind": "block",
        "ports": {net: [round(v, 4) for v in pin] for net, pin in pins.items()},
        "tracks_um": {net: [y, width] for net, (y, width) in tracks.items()},
        "stubs": [{"net": stub.net, "strap": stub.where, "side": stub.side, "x_um": round(stub.x, 4),
                   "via3_y_um": round(stub.via3_y, 4)} for stub in stubs],
        "runs_beside_um": runs,
        "rows": [[leaf.path for leaf in row] for row in rows],
        "instances": [{"name": item.leaf.path, "cell": item.leaf.primitive.name, "nets": dict(item.leaf.nets),
                       "row": item.row, "displacement_um": [item.dx, item.dy], "meta": item.array.meta}
                      for item in placed],
        "bbox_um": [round(v, 4) for v in (bbox.left, bbox.bottom, bbox.right, bbox.top)],
        "area_um2": round(area, 3),
        "array_area_um2": round(arrays, 3),
        "array_ratio": round(arrays / area, 4),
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
        rows=(("xtail/xbottom", "xtail/xtop", "xpair", "xm78"), ("xm56", "xm34")), align="right",
        tracks=("VSS", "INP", "INN", "IBIAS", "xtail/XOUT", "xtail/XREF", "CS", "D1", "D2", "D6", "OUT", "VDD"),
        east=("OUT",), sensitive=("D1", "D2", "OUT"), loud=("VDD", "VSS", "INP", "INN"),
        placements=(
            Placement("xm34", load, {"IN": "D1", "OUT": "OUT", "VDD": "VDD"}),
            Placement("xm56", load, {"IN": "D2", "OUT": "D6", "VDD": "VDD"}),
            Placement("xpair", pair, {"D1": "D1", "D2": "D2", "G1": "INP", "G2": "INN", "S": "CS", "VSS": "VSS"}),
            Placement("xtail", tail, {"IBIAS": "IBIAS", "OUT": "CS", "VSS": "VSS"}),
            Placement("xm78", sink, {"IN": "D6", "OUT": "OUT", "VSS": "VSS"}),
        ))


BLOCKS = {"tail_n": tail_n, "ota": ota}
