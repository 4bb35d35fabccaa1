"""Tiler: unit cells on a fixed pitch, Metal2 tracks per row, Metal3 straps at both edges."""

import math
from fractions import Fraction
from dataclasses import dataclass, field

import klayout.db as db

from . import gds, layers
from .rings import WIDTH, pieces, ring, tap_strip

DBU = 0.001

# ROUTING
TRACK_W = 0.30
TRACK_PITCH = 0.60
VIA = 0.19
LANDING = 0.29  # Metal1 around a Via1, 0.05 each side
BOTTOM_GAP = 0.40  # Activ bottom to the first source/drain track
TOP_GAP = 0.70  # Activ top to the first gate track
ROW_GAP = TRACK_PITCH - TRACK_W
UNIT_GAP = 0.60  # Activ to Activ between neighbouring units
BRIDGE = 0.26  # Metal1 joining the units of a series stack, under the wide-metal width

# GATE CONTACT
POLY_PAD_TOP = 0.48  # above the Activ top edge
CONT_LOW = 0.25
CONT = 0.16
GATE_PAD_LOW = 0.20

# RING AND TAPS
RING_GAP = 0.50  # ThickGateOx and tracks to the ring's inner edge
STRAP_GAP = 0.60  # ring outer edge to the first strap
TAP_GAP = 0.60  # unit Activ to an inner tap's Activ
TAP_END_GAP = 0.70  # an inner tap's end to the ring, so their pSD stays 0.31 apart
NWELL_OVER = 0.50  # NWell past the ntap ring
OXIDE_INSIDE = 0.40  # ring inner edge to ThickGateOx, which then covers inner taps by 0.3
PSD_CLOSE = 0.20  # PMOS pSD gaps under 0.4 um are filled, since pSD.b wants 0.31
TAP_VIA_PITCH = 2.0  # Via1 along a tap row
TAP_VIA_END = 0.50  # tap row Via1 to the end of its piece
MIN_STRAP = 0.60  # Metal3 area rule M3.d
LU_SPAN_UM = 40.0  # wider or taller than this gets inner taps

# device: tap kind of its ring, which ties the body to the unit's rail
WELLS = {"nmosHV": "ptap", "pmosHV": "ntap"}


def um(value):
    """um to database units on the 5 nm grid."""
    return int(round(value / 0.005)) * 5


def box(x1, y1, x2, y2):
    return db.Box(um(x1), um(y1), um(x2), um(y2))


def square(x, y, size):
    return box(x - size / 2, y - size / 2, x + size / 2, y + size / 2)


class TilerError(ValueError):
    pass


@dataclass
class UnitShape:
    """Where a unit PCell put its diffusion, strips and gate, in its own um."""
    activ: db.DBox
    source: db.DBox
    drain: db.DBox
    gate: db.DBox
    oxide: db.DBox

    @classmethod
    def of(cls, layout, cell):
        def boxes(spec):
            index = layout.find_layer(*spec)
            if index is None:
                return []
            return [shape.dbbox() for shape in cell.shapes(index).each() if shape.is_box() or shape.is_polygon()]

        activ = boxes(layers.ACTIV)
        strips = sorted(boxes(layers.METAL1), key=lambda b: b.left)
        gates = boxes(layers.GATPOLY)
        oxide = boxes(layers.THICKGATEOX)
        if not activ or len(strips) != 2 or len(gates) != 1:
            raise TilerError(f"unit {cell.name}: expected one gate and two Metal1 strips, "
                             f"found {len(gates)} and {len(strips)}")
        union = db.DBox()
        for one in activ:
            union += one
        halo = db.DBox()
        for one in oxide or [union]:
            halo += one
        return cls(activ=union, source=strips[0], drain=strips[1], gate=gates[0], oxide=halo)


@dataclass
class Array:
    name: str
    layout: db.Layout
    cell: db.Cell
    ports: dict  # net -> DBox of its Metal3 port
    units: list  # one dict per pattern position
    meta: dict = field(default_factory=dict)


def balanced_gaps(pattern, axis):
    """Gaps (1..count-1) where an inner tap shifts the same share of every common-centroid device.

    A tap in gap g moves every position at or past g by the tap's width, so a device's centroid
    moves by that width times its share of units past g. The devices of a common-centroid group
    keep one centroid only where those shares are equal.
    """
    count = pattern.ncols if axis == 0 else pattern.nrows
    groups = pattern.common_centroid_groups()

    def share(label, gap):
        points = pattern.positions(label)
        return Fraction(sum(1 for point in points if point[axis] >= gap), len(points))

    return [gap for gap in range(1, count)
            if all(len({share(label, gap) for label in group}) == 1 for group in groups)]


def gaps_for(count, pitch, extra, candidates=None, what="array", across=None):
    """Gap indices (1..count-1) that take an inner tap, chosen from candidates, so that no run
    of positions between two taps or a tap and the ring spans more than LU_SPAN_UM.

    Where no candidate gap can hold the taps but the array spans at most LU_SPAN_UM the other
    way (across), the ring on the long sides already keeps every unit within half of that of a
    tie, so the array is drawn without inner taps on this axis.
    """
    span = count * pitch
    if span <= LU_SPAN_UM:
        return []
    try:
        return _choose_gaps(count, pitch, extra, candidates, what, span)
    except TilerError:
        if across is not None and across <= LU_SPAN_UM:
            return []
        raise


def _choose_gaps(count, pitch, extra, candidates, what, span):
    allowed = list(range(1, count)) if candidates is None else sorted(candidates)
    needed = math.ceil((span + extra) / LU_SPAN_UM) - 1
    while needed <= len(allowed):
        ideals = [count * (i + 1) / (needed + 1) for i in range(needed)]
        chosen = sorted({min(allowed, key=lambda gap: (abs(gap - ideal), abs(gap - round(ideal))))
                         for ideal in ideals})
        bounds = [0, *chosen, count]
        longest = max(high - low for low, high in zip(bounds, bounds[1:])) * pitch
        if len(chosen) == needed and longest <= LU_SPAN_UM:
            return chosen
        needed += 1
    if len(allowed) < count - 1:
        raise TilerError(f"{what} is {span:.1f} um across, and the gaps that keep its common-centroid "
                         f"devices centred ({', '.join(map(str, allowed)) or 'none'}) cannot hold its inner taps")
    raise TilerError(f"{what} is {span:.1f} um across with too few gaps for its inner taps")


def read_unit(layout, unit, unit_path):
    source = gds.read(unit_path, TilerError)
    cell = layout.create_cell(unit.key)
    cell.copy_tree(gds.single_top(source, unit_path, TilerError))
    return cell


@dataclass
class Nets:
    rail: str
    diffusion: list  # source/drain track order, rail first
    gate: list
    every: list  # strap order, rail first

    def of(self, char, devices):
        """(drain, gate, source) of one pattern character; dummies sit on the rail."""
        if char == "D":
            return self.rail, self.rail, self.rail
        terminals = devices[char]
        return terminals["d"], terminals["g"], terminals["s"]


@dataclass
class Grid:
    unit_pitch: float
    pitch_x: float
    pitch_y: float
    below: float  # row base to the bottom of its lowest track
    tap_extra: float
    column_gaps: list
    row_gaps: list

    def column_x(self, c):
        return c * self.pitch_x + sum(self.tap_extra for gap in self.column_gaps if gap <= c)

    def row_y(self, g):
        return g * self.pitch_y + sum(self.tap_extra for gap in self.row_gaps if gap <= g)


@dataclass
class Drawing:
    """The cell being drawn and what every step needs of it."""
    name: str
    pattern: object
    unit: object
    devices: dict
    layout: db.Layout
    top: db.Cell
    unit_cell: db.Cell
    shape: UnitShape
    kind: str

    def put(self, spec, item):
        self.top.shapes(self.layout.layer(*spec)).insert(item)


def check_inputs(name, pattern, unit, devices):
    if unit.device not in WELLS:
        raise TilerError(f"array {name}: no well rules for {unit.device}")
    missing = [label for label in pattern.labels if label not in devices]
    if missing:
        raise TilerError(f"array {name}: pattern {pattern.text!r} has labels {', '.join(missing)} with no nets")


def start_drawing(name, pattern, unit, unit_path, devices):
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(name)
    unit_cell = read_unit(layout, unit, unit_path)
    return Drawing(name=name, pattern=pattern, unit=unit, devices=devices, layout=layout, top=top,
                   unit_cell=unit_cell, shape=UnitShape.of(layout, unit_cell), kind=WELLS[unit.device])


def plan_nets(drawing, port_order):
    """One track slot per net, with the rail first so that it sits nearest the units."""
    pattern, rail = drawing.pattern, drawing.unit.rail
    nets = Nets(rail=rail, diffusion=[], gate=[], every=[])
    chars = "".join(pattern.rows)
    terminals = [nets.of(char, drawing.devices) for char in chars]
    nets.diffusion = [rail] + sorted({net for d, _, s in terminals for net in (d, s)} - {rail})
    nets.gate = sorted({g for _, g, _ in terminals})
    nets.every = sorted(set(nets.diffusion) | set(nets.gate), key=lambda n: (n != rail, n))
    for net in port_order:
        if net not in nets.every:
            raise TilerError(f"array {drawing.name}: port {net} is on no unit of pattern {pattern.text!r}")
    return nets


def plan_grid(drawing, nets):
    """Unit pitch from the unit and its tracks, and the gaps that take inner taps."""
    pattern, shape = drawing.pattern, drawing.shape
    unit_pitch = shape.activ.width() + UNIT_GAP
    pitch_x = pattern.series * unit_pitch
    below = BOTTOM_GAP + TRACK_W + (len(nets.diffusion) - 1) * TRACK_PITCH
    above = TOP_GAP + TRACK_W + (len(nets.gate) - 1) * TRACK_PITCH
    pitch_y = below + shape.activ.height() + above + ROW_GAP

    tap_extra = 2 * TAP_GAP + WIDTH[drawing.kind] - UNIT_GAP
    what = f"array {drawing.name} ({pattern.text})"
    column_gaps = gaps_for(pattern.ncols, pitch_x, tap_extra, balanced_gaps(pattern, 0), what,
                           across=pattern.nrows * pitch_y)
    row_gaps = gaps_for(pattern.nrows, pitch_y, tap_extra, balanced_gaps(pattern, 1), what,
                        across=pattern.ncols * pitch_x)
    return Grid(unit_pitch=unit_pitch, pitch_x=pitch_x, pitch_y=pitch_y, below=below, tap_extra=tap_extra,
                column_gaps=column_gaps, row_gaps=row_gaps)


def place_units(drawing, nets, grid):
    """Every unit with its source/drain drops, series bridges and gate contact; one record per position."""
    pattern, shape, put = drawing.pattern, drawing.shape, drawing.put
    series, rail = pattern.series, nets.rail
    height = shape.activ.height()
    row_y = grid.row_y
    unit_pitch = grid.unit_pitch

    def nets_of(char):
        return nets.of(char, drawing.devices)

    def drop(x, base, net):
        """A strip's Metal1 down to its source/drain track."""
        y = base - BOTTOM_GAP - TRACK_W / 2 - nets.diffusion.index(net) * TRACK_PITCH
        put(layers.METAL1, box(x - LANDING / 2, y - LANDING / 2, x + LANDING / 2, base + 0.1))
        put(layers.VIA1, square(x, y, VIA))

    # UNITS AND LOCAL WIRING
    placed = []
    for r, c, char in pattern.units():
        g = pattern.nrows - 1 - r
        drain, gate, source_net = nets_of(char)
        base = row_y(g)
        roof = base + height
        centres = []
        for j in range(series):
            x0 = grid.column_x(c) + j * unit_pitch - shape.activ.left
            y0 = base - shape.activ.bottom
            drawing.top.insert(db.CellInstArray(drawing.unit_cell.cell_index(),
                                                db.Trans(db.Vector(um(x0), um(y0)))))
            source_x, drain_x = x0 + shape.source.center().x, x0 + shape.drain.center().x

            if char == "D":
                drop(source_x, base, rail)
                drop(drain_x, base, rail)
            else:
                if j == 0:
                    drop(source_x, base, source_net)
                if j == series - 1:
                    drop(drain_x, base, drain)
                else:
                    next_source = x0 + unit_pitch + shape.source.right
                    middle = base + height / 2
                    put(layers.METAL1, box(x0 + shape.drain.left, middle - BRIDGE / 2,
                                           next_source, middle + BRIDGE / 2))

            gx = x0 + shape.gate.center().x
            put(layers.GATPOLY, box(x0 + shape.gate.left, roof, x0 + shape.gate.right, roof + POLY_PAD_TOP))
            put(layers.CONT, box(gx - CONT / 2, roof + CONT_LOW, gx + CONT / 2, roof + CONT_LOW + CONT))
            y = roof + TOP_GAP + TRACK_W / 2 + nets.gate.index(gate) * TRACK_PITCH
            put(layers.METAL1, box(gx - LANDING / 2, roof + GATE_PAD_LOW, gx + LANDING / 2, y + LANDING / 2))
            put(layers.VIA1, square(gx, y, VIA))
            centres.append([gx, y0 + shape.gate.center().y])

        placed.append({"row": r, "column": c, "label": char, "grid": [c, g], "gate_centres_um": centres,
                       "nets": {"d": drain, "g": gate, "s": source_net}})
    return placed


def row_tracks(drawing, nets, grid):
    """(net, y) of every Metal2 track, only for nets that the row uses."""
    pattern, height = drawing.pattern, drawing.shape.activ.height()
    tracks = []
    for g in range(pattern.nrows):
        row = pattern.rows[pattern.nrows - 1 - g]
        terminals = [nets.of(char, drawing.devices) for char in row]
        used_diffusion = {nets.rail} | {n for d, _, s in terminals for n in (d, s)}
        used_gate = {gate for _, gate, _ in terminals}
        base = grid.row_y(g)
        for slot, net in enumerate(nets.diffusion):
            if net in used_diffusion:
                tracks.append((net, base - BOTTOM_GAP - TRACK_W / 2 - slot * TRACK_PITCH))
        for slot, net in enumerate(nets.gate):
            if net in used_gate:
                tracks.append((net, base + height + TOP_GAP + TRACK_W / 2 + slot * TRACK_PITCH))
    return tracks


@dataclass
class Enclosure:
    inner: db.DBox
    outer: db.DBox
    tap_columns: list  # x of each inner tap column
    tap_rows: list  # y of each inner tap row
    column_strips: list
    row_strips: list


def draw_ring_and_taps(drawing, grid, tracks):
    """ThickGateOx, the ring, the NWell of a PMOS array and the inner tap strips.

    Tap rows join the rail's tracks, so they are appended to tracks.
    """
    layout, top, shape, kind, put = drawing.layout, drawing.top, drawing.shape, drawing.kind, drawing.put
    core = db.DBox()
    for inst in top.each_inst():
        core += shape.oxide.transformed(db.DCplxTrans(inst.dcplx_trans.disp))
    for _, y in tracks:
        core += db.DBox(core.left, y - TRACK_W / 2, core.right, y + TRACK_W / 2)
    inner = core.enlarged(RING_GAP, RING_GAP)
    put(layers.THICKGATEOX, inner.enlarged(-OXIDE_INSIDE, -OXIDE_INSIDE).to_itype(DBU))
    if kind == "ntap":
        implant = db.Region(drawing.unit_cell.begin_shapes_rec(layout.layer(*layers.PSD)))
        placed_implant = db.Region()
        for inst in top.each_inst():
            placed_implant += implant.transformed(inst.trans)
        put(layers.PSD, placed_implant.sized(um(PSD_CLOSE)).sized(-um(PSD_CLOSE)).merged())
    outer = ring(top, layout, inner, kind)
    if kind == "ntap":
        put(layers.NWELL, outer.enlarged(NWELL_OVER, NWELL_OVER).to_itype(DBU))

    tap_w = WIDTH[kind]
    tap_columns = [grid.column_x(gap) - TAP_GAP - tap_w / 2 for gap in grid.column_gaps]
    tap_rows = [grid.row_y(gap) - grid.below - TAP_GAP - tap_w / 2 for gap in grid.row_gaps]
    column_strips = [db.DBox(x - tap_w / 2, inner.bottom + TAP_END_GAP, x + tap_w / 2, inner.top - TAP_END_GAP)
                     for x in tap_columns]
    row_strips = [db.DBox(inner.left + TAP_END_GAP, y - tap_w / 2, inner.right - TAP_END_GAP, y + tap_w / 2)
                  for y in tap_rows]
    for strip in column_strips:
        tap_strip(top, layout, strip, kind, crossings=row_strips)
    for strip, y in zip(row_strips, tap_rows):
        tap_strip(top, layout, strip, kind)
        tracks.append((drawing.unit.rail, y))
    return Enclosure(inner=inner, outer=outer, tap_columns=tap_columns, tap_rows=tap_rows,
                     column_strips=column_strips, row_strips=row_strips)


def draw_straps(drawing, nets, tracks, enclosure, port_order):
    """Metal2 tracks across the array, Metal3 straps at both edges, and the labelled ports."""
    put, top, layout = drawing.put, drawing.top, drawing.layout
    inner, outer = enclosure.inner, enclosure.outer
    tap_w = WIDTH[drawing.kind]
    ring_x = (outer.left + tap_w / 2, outer.right - tap_w / 2)
    x_left = outer.left - STRAP_GAP - TRACK_W / 2
    x_right = outer.right + STRAP_GAP + TRACK_W / 2
    strap_x = {net: (x_left - i * TRACK_PITCH, x_right + i * TRACK_PITCH) for i, net in enumerate(nets.every)}
    far_left = x_left - (len(nets.every) - 1) * TRACK_PITCH - TRACK_W / 2
    far_right = x_right + (len(nets.every) - 1) * TRACK_PITCH + TRACK_W / 2

    for net, y in tracks:
        put(layers.METAL2, box(far_left, y - TRACK_W / 2, far_right, y + TRACK_W / 2))
        for x in strap_x[net]:
            put(layers.VIA2, square(x, y, VIA))
        if net == nets.rail:
            inside = inner.bottom + TAP_END_GAP + LANDING / 2 <= y <= inner.top - TAP_END_GAP - LANDING / 2
            for x in ring_x + (tuple(enclosure.tap_columns) if inside else ()):
                put(layers.VIA1, square(x, y, VIA))

    # Via1 on tap rows, between columns
    for strip in enclosure.row_strips:
        for piece in pieces(strip, enclosure.column_strips):
            if piece.width() < 2 * TAP_VIA_END:
                continue
            count = int((piece.width() - 2 * TAP_VIA_END) / TAP_VIA_PITCH)
            for i in range(count + 1):
                put(layers.VIA1, square(piece.left + TAP_VIA_END + i * TAP_VIA_PITCH, strip.center().y, VIA))

    ports, straps = {}, {}
    for net in nets.every:
        ys = [y for n, y in tracks if n == net]
        low, high = min(ys) - TRACK_W / 2, max(ys) + TRACK_W / 2
        if high - low < MIN_STRAP:
            middle = (low + high) / 2
            low, high = middle - MIN_STRAP / 2, middle + MIN_STRAP / 2
        for x in strap_x[net]:
            put(layers.METAL3, box(x - TRACK_W / 2, low, x + TRACK_W / 2, high))
        if net in port_order:
            straps[net] = [box(x - TRACK_W / 2, low, x + TRACK_W / 2, high).to_dtype(DBU) for x in strap_x[net]]
            x = strap_x[net][0]
            pin = box(x - TRACK_W / 2, low, x + TRACK_W / 2, high)
            put(layers.METAL3_PIN, pin)
            top.shapes(layout.layer(*layers.METAL3_TEXT)).insert(
                db.Text(net, db.Trans(db.Vector(um(x), um((low + high) / 2)))))
            ports[net] = pin.to_dtype(DBU)
    return ports, straps


def to_origin(cell):
    """Move the cell's lower left corner to the origin; returns that corner and maps of a point and a box
    into the moved um."""
    corner = cell.dbbox().p1
    cell.transform(db.Trans(db.Vector(-um(corner.x), -um(corner.y))))

    def at(x, y):
        return [round(x - corner.x, 4), round(y - corner.y, 4)]

    def span(b):
        return at(b.left, b.bottom) + at(b.right, b.top)

    return corner, at, span


def metadata(drawing, nets, grid, placed, enclosure, ports, straps):
    """Move the cell's lower left corner to the origin and describe what was drawn, in the moved um."""
    pattern, unit, top = drawing.pattern, drawing.unit, drawing.top
    corner = top.dbbox().p1
    shift_x, shift_y = corner.x, corner.y
    top.transform(db.Trans(db.Vector(-um(shift_x), -um(shift_y))))

    def at(x, y):
        return [round(x - shift_x, 4), round(y - shift_y, 4)]

    def span(b):
        return at(b.left, b.bottom) + at(b.right, b.top)

    for position in placed:
        position["gate_centres_um"] = [at(x, y) for x, y in position["gate_centres_um"]]
    ports = {net: b.moved(db.DVector(-shift_x, -shift_y)) for net, b in ports.items()}
    straps = {net: [span(b) for b in pair] for net, pair in straps.items()}
    bbox = top.dbbox()
    meta = {
        "cell": drawing.name,
        "pattern": pattern.text,
        "ratio": ":".join(str(p) for p in pattern.ratio),
        "series": pattern.series,
        "labels": list(pattern.labels),
        "devices": {label: dict(drawing.devices[label]) for label in pattern.labels},
        "common_centroid": pattern.common_centroid_groups(),
        "unit": {"device": unit.device, "model": unit.model, "w": unit.w, "l": unit.l, "ng": unit.ng},
        "rail": nets.rail,
        "body": nets.rail,
        "pitch_um": [round(grid.pitch_x, 4), round(grid.pitch_y, 4)],
        "grid_centroids": {label: list(pattern.centroid(label)) for label in pattern.labels},
        "units": placed,
        "ring": {"kind": drawing.kind, "net": nets.rail, "width_um": WIDTH[drawing.kind],
                 "inner_um": span(enclosure.inner), "outer_um": span(enclosure.outer)},
        "inner_tap_columns_um": [round(x - shift_x, 4) for x in enclosure.tap_columns],
        "inner_tap_rows_um": [round(y - shift_y, 4) for y in enclosure.tap_rows],
        "ports": {net: [round(v, 4) for v in (b.left, b.bottom, b.right, b.top)] for net, b in ports.items()},
        "straps": straps,  # port -> its left and its right Metal3 strap, joined by the Metal2 tracks
        "bbox_um": [round(v, 4) for v in (bbox.left, bbox.bottom, bbox.right, bbox.top)],
        "area_um2": round(bbox.width() * bbox.height(), 3),
    }
    return ports, meta


def tile(name, pattern, unit, unit_path, devices, port_order):
    """Draw pattern with one stack of pattern.series units per position.

    devices maps each label to its {'d', 'g', 's'} nets; dummies sit on the unit's rail.
    """
    check_inputs(name, pattern, unit, devices)
    drawing = start_drawing(name, pattern, unit, unit_path, devices)
    nets = plan_nets(drawing, port_order)
    grid = plan_grid(drawing, nets)
    placed = place_units(drawing, nets, grid)
    tracks = row_tracks(drawing, nets, grid)
    enclosure = draw_ring_and_taps(drawing, grid, tracks)
    ports, straps = draw_straps(drawing, nets, tracks, enclosure, port_order)
    ports, meta = metadata(drawing, nets, grid, placed, enclosure, ports, straps)
    return Array(name=name, layout=drawing.layout, cell=drawing.top, ports=ports, units=placed, meta=meta)


# SHARED BY THE CAPACITOR AND RESISTOR TILERS

def unit_boxes(layout, cell, spec):
    """Boxes of every shape on spec below cell, in the cell's own um."""
    index = layout.find_layer(*spec)
    if index is None:
        return []
    return [item.shape().dbbox().transformed(item.dtrans()) for item in cell.begin_shapes_rec(index).each()]


def open_cell(name, unit, unit_path):
    """A new layout with the top cell name, the unit read in, and a function that puts a shape in the top cell."""
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(name)
    unit_cell = read_unit(layout, unit, unit_path)

    def put(spec, item):
        top.shapes(layout.layer(*spec)).insert(item)

    return layout, top, unit_cell, put

