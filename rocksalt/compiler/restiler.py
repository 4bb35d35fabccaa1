"""Resistor tiler: rppd units side by side, joined on Metal1, Metal2 tracks below and above each row,
Metal3 straps at both edges, inside a ptap ring on VSS."""

from dataclasses import dataclass
from types import SimpleNamespace

import klayout.db as db

from . import layers
from .rings import WIDTH, ring
from .tiler import (BOTTOM_GAP, LANDING, RING_GAP, ROW_GAP, TRACK_PITCH, TRACK_W, VIA, Array, Enclosure,
                    TilerError, box, draw_straps, open_cell, square, to_origin, unit_boxes, um)

UNIT_GAP = 1.00  # body to body of neighbouring units
TOP_GAP = BOTTOM_GAP  # unit top to the first track above it
BRIDGE = 0.26  # Metal1 joining two heads of a series stack, under the wide-metal width
KIND = "ptap"


@dataclass
class ResShape:
    """Where the rppd PCell put its body and its two Metal1 heads, in its own um."""
    body: db.DBox
    bottom: db.DBox
    top: db.DBox
    outline: db.DBox

    @classmethod
    def of(cls, layout, cell):
        bodies = unit_boxes(layout, cell, layers.POLYRES)
        heads = sorted(unit_boxes(layout, cell, layers.METAL1), key=lambda b: b.bottom)
        if len(bodies) != 1 or len(heads) != 2:
            raise TilerError(f"unit {cell.name}: expected one PolyRes body and two Metal1 heads, "
                             f"found {len(bodies)} and {len(heads)}")
        if heads[1].bottom <= bodies[0].top:
            raise TilerError(f"unit {cell.name}: both heads sit at one end, as a unit with an odd number of "
                             "bends has them; the resistor tiler draws units with a head at each end")
        return cls(body=bodies[0], bottom=heads[0], top=heads[1], outline=cell.dbbox())


def check_inputs(name, pattern, unit, devices, ports):
    if not unit.is_resistor:
        raise TilerError(f"array {name}: unit {unit.device} is no resistor")
    if str(unit.b) != "0":
        raise TilerError(f"array {name}: unit b={unit.b!r}; the resistor tiler draws straight units only")
    for label in pattern.labels:
        nets = devices.get(label)
        if not isinstance(nets, dict) or set(nets) != {"p", "m"}:
            raise TilerError(f"array {name}: device {label} needs exactly the nets p and m of its ends, "
                             f"not {nets!r}")
    if unit.rail not in ports:
        raise TilerError(f"array {name}: the ring's rail {unit.rail} must be a port, got {' '.join(ports)}")
    used = {unit.rail} | {net for label in pattern.labels for net in devices[label].values()}
    for net in ports:
        if net not in used:
            raise TilerError(f"array {name}: port {net} is on no unit of pattern {pattern.text!r}")


def end_dummies(pattern):
    """(left, right): whether some row lacks a dummy at that end, so that every row gets one there."""
    return (any(row[0] != "D" for row in pattern.rows), any(row[-1] != "D" for row in pattern.rows))


def stack(char, devices, rail, series):
    """(bottom net, top net) of each unit of one position, and the heads joined by Metal1 bridges.

    Unit j runs from node j at one end to node j + 1 at the other, so node 0 (p) is the bottom head of
    the first unit and node k (m) ends on the bottom head of the last unit where k is even, on its top
    head where k is odd. Bridges join the top heads of units 0 and 1, the bottom heads of 1 and 2, and
    so on.
    """
    if char == "D":
        return [(rail, rail)] * series, []
    p, m = devices[char]["p"], devices[char]["m"]
    position = None  # inner nodes are unnamed in the layout
    ends = []
    for j in range(series):
        low = p if j == 0 else position
        high = m if j == series - 1 else position
        ends.append((low, high) if j % 2 == 0 else (high, low))
    return ends, [("top" if j % 2 == 0 else "bottom", j) for j in range(series - 1)]


def tile_resistors(name, pattern, unit, unit_path, devices, port_order):
    """Draw pattern with one stack of pattern.series rppd units per position, a dummy unit at each row end."""
    ports_wanted = list(port_order)
    check_inputs(name, pattern, unit, devices, ports_wanted)
    rail = unit.rail
    layout, top, unit_cell, put = open_cell(name, unit, unit_path)
    shape = ResShape.of(layout, unit_cell)

    # NETS AND PITCH
    stacks = {char: stack(char, devices, rail, pattern.series) for char in set("".join(pattern.rows)) | {"D"}}
    bottom_nets = sorted({low for ends, _ in stacks.values() for low, _ in ends if low} | {rail},
                         key=lambda n: (n != rail, n))
    top_nets = sorted({high for ends, _ in stacks.values() for _, high in ends if high} | {rail},
                      key=lambda n: (n != rail, n))
    unit_pitch = shape.body.width() + UNIT_GAP
    pitch_x = pattern.series * unit_pitch
    height = shape.outline.height()
    below = BOTTOM_GAP + TRACK_W + (len(bottom_nets) - 1) * TRACK_PITCH
    above = TOP_GAP + TRACK_W + (len(top_nets) - 1) * TRACK_PITCH
    pitch_y = below + height + above + ROW_GAP
    left_dummy, right_dummy = end_dummies(pattern)
    first_x = unit_pitch if left_dummy else 0.0

    def bottom_track(base, net):
        return base - BOTTOM_GAP - TRACK_W / 2 - bottom_nets.index(net) * TRACK_PITCH

    def top_track(base, net):
        return base + height + TOP_GAP + TRACK_W / 2 + top_nets.index(net) * TRACK_PITCH

    def drop(x, y_head, y_track):
        put(layers.METAL1, box(x - LANDING / 2, min(y_head, y_track) - LANDING / 2,
                               x + LANDING / 2, max(y_head, y_track) + LANDING / 2))
        put(layers.VIA1, square(x, y_track, VIA))

    # UNITS, HEADS AND BRIDGES
    placed, tracks, dummies = [], set(), []

    def unit_at(x0, base, low, high):
        """One unit with its body's left edge at x0 and its outline's bottom at base; returns the body centre."""
        dx, dy = x0 - shape.body.left, base - shape.outline.bottom
        top.insert(db.CellInstArray(unit_cell.cell_index(), db.Trans(db.Vector(um(dx), um(dy)))))
        x = dx + shape.body.center().x
        for net, head, track in ((low, shape.bottom, bottom_track), (high, shape.top, top_track)):
            if net:
                y = track(base, net)
                drop(x, dy + head.center().y, y)
                tracks.add((net, y))
        return [x, dy + shape.body.center().y]

    for r, row in enumerate(pattern.rows):
        g = pattern.nrows - 1 - r
        base = g * pitch_y
        if row[0] != "D" and left_dummy:
            dummies.append({"row": r, "side": "left", "body_centre_um": unit_at(0.0, base, rail, rail)})
        if row[-1] != "D" and right_dummy:
            x = first_x + pattern.ncols * pitch_x
            dummies.append({"row": r, "side": "right", "body_centre_um": unit_at(x, base, rail, rail)})
        for c, char in enumerate(row):
            ends, bridges = stacks[char]
            x0 = first_x + c * pitch_x
            centres = [unit_at(x0 + j * unit_pitch, base, low, high) for j, (low, high) in enumerate(ends)]
            for end, j in bridges:
                head = shape.top if end == "top" else shape.bottom
                y = base - shape.outline.bottom + head.center().y
                left = x0 + j * unit_pitch + (head.right - shape.body.left)
                right = x0 + (j + 1) * unit_pitch + (head.left - shape.body.left)
                put(layers.METAL1, box(left - 0.05, y - BRIDGE / 2, right + 0.05, y + BRIDGE / 2))
            nets = {"p": rail, "m": rail} if char == "D" else dict(devices[char])
            placed.append({"row": r, "column": c, "label": char, "grid": [c, g], "body_centres_um": centres,
                           "nets": nets})

    # RING AROUND UNITS AND TRACKS
    core = db.DBox()
    for inst in top.each_inst():
        core += inst.dbbox()
    for _, y in tracks:
        core += db.DBox(core.left, y - TRACK_W / 2, core.right, y + TRACK_W / 2)
    inner = core.enlarged(RING_GAP, RING_GAP)
    outer = ring(top, layout, inner, KIND)
    enclosure = Enclosure(inner=inner, outer=outer, tap_columns=[], tap_rows=[], column_strips=[], row_strips=[])

    # STRAPS, AS THE MOS TILER DRAWS THEM
    every = sorted({net for net, _ in tracks}, key=lambda n: (n != rail, n))
    drawing = SimpleNamespace(put=put, top=top, layout=layout, kind=KIND)
    ports, straps = draw_straps(drawing, SimpleNamespace(every=every, rail=rail), sorted(tracks, key=lambda t: t[1]),
                                enclosure, ports_wanted)
    missing = [net for net in ports_wanted if net not in ports]
    if missing:
        raise TilerError(f"array {name}: ports {' '.join(missing)} have no track")

    # METADATA, WITH THE LOWER LEFT CORNER MOVED TO THE ORIGIN
    corner, at, span = to_origin(top)

    for position in placed:
        position["body_centres_um"] = [at(x, y) for x, y in position["body_centres_um"]]
    for dummy in dummies:
        dummy["body_centre_um"] = at(*dummy["body_centre_um"])
    ports = {net: b.moved(db.DVector(-corner.x, -corner.y)) for net, b in ports.items()}
    bbox = top.dbbox()
    meta = {
        "cell": name,
        "pattern": pattern.text,
        "ratio": ":".join(str(p) for p in pattern.ratio),
        "series": pattern.series,
        "labels": list(pattern.labels),
        "devices": {label: dict(devices[label]) for label in pattern.labels},
        "common_centroid": pattern.common_centroid_groups(),
        "unit": {"device": unit.device, "model": unit.model, "w": unit.w, "l": unit.l, "b": str(unit.b),
                 "resistance_ohm": round(unit.resistance_ohm, 1)},
        "rail": rail,
        "body": rail,
        "pitch_um": [round(pitch_x, 4), round(pitch_y, 4)],
        "grid_centroids": {label: list(pattern.centroid(label)) for label in pattern.labels},
        "units": placed,
        "end_dummies": dummies,
        "ring": {"kind": KIND, "net": rail, "width_um": WIDTH[KIND], "inner_um": span(inner), "outer_um": span(outer)},
        "ports": {net: [round(v, 4) for v in (b.left, b.bottom, b.right, b.top)] for net, b in ports.items()},
        "straps": {net: [span(b) for b in pair] for net, pair in straps.items()},
        "bbox_um": [round(v, 4) for v in (bbox.left, bbox.bottom, bbox.right, bbox.top)],
        "area_um2": round(bbox.width() * bbox.height(), 3),
    }
    return Array(name=name, layout=layout, cell=top, ports=ports, units=placed, meta=meta)
