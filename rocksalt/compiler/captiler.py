"""Capacitor tiler: cmim units on a fixed pitch, Metal4 tracks in the channels between rows,
Metal5 and TopMetal1 straps at both edges."""

from dataclasses import dataclass

import klayout.db as db

from . import layers
from .tiler import DBU, Array, TilerError, box, open_cell, square, to_origin, um, unit_boxes

# CHANNEL TRACKS
TRACK_W = 0.50  # Metal4
TRACK_PITCH = 0.90
TRACK_CLEAR = 0.60  # plate edge to the nearest track edge

# VIAS AND STUBS
VIA4 = 0.19
TOPVIA1 = 0.42
PAD = 0.64  # Metal5 under a TopVia1, 0.11 each side
TOP_STUB = 1.80  # TopMetal1, over the 1.64 um least width
BOTTOM_STUB = 0.60  # Metal5
STUB_INTO_PLATE = 0.50
TOP_STUB_AT = 0.30  # share of the plate width left of the top-plate stub
BOTTOM_STUB_AT = 0.70

# SPACES
PLATE_GAP = 1.00  # Metal5 plates side by side; M5.f asks 0.6 beside a wide plate
TOP_SPACE = 1.80  # TopMetal1 to TopMetal1 across a channel; TM1.b asks 1.64
MIM_SPACE = 0.80  # TopMetal1 stub to the MIM of the next row; MIM.e asks 0.6
STRAP_GAP = 1.00  # outer plate edge to the first strap
BOTTOM_STRAP = 0.60  # Metal5 strap width
BOTTOM_STRAP_PITCH = 1.20
TOP_STRAP = 1.80  # TopMetal1 strap width
TOP_STRAP_PITCH = 3.80
TOP_STRAP_END = 0.90  # TopMetal1 past a strap's outer via, for TV1.d

LEAST_SIDE_UM = 4.0  # both stubs fit on the plate, clear of each other
BLOCKAGES = ("Metal4", "Metal5", "TopMetal1")


@dataclass
class CapShape:
    """Where the cmim PCell put its MIM, bottom plate and top metal, in its own um."""
    mim: db.DBox
    plate: db.DBox
    top: db.DBox

    @classmethod
    def of(cls, layout, cell):
        def one(spec, what):
            found = unit_boxes(layout, cell, spec)
            if len(found) != 1:
                raise TilerError(f"unit {cell.name}: expected one {what} shape, found {len(found)}")
            return found[0]

        return cls(mim=one(layers.MIM, "MIM"), plate=one(layers.METAL5, "Metal5"),
                   top=one(layers.TOPMETAL1, "TopMetal1"))


@dataclass
class Channels:
    """Track slots of every channel, the same in each so that the row pitch is uniform.

    Top-plate and bottom-plate slots alternate where they can, so that two labels' top plates
    are kept apart by a bottom-plate track, which is most often the rail.
    """
    tops: list  # nets of top plates
    bottoms: list  # nets of bottom plates
    slots: list  # (kind, net) from the lower row up
    height: float = 0.0

    def y(self, low, kind, net):
        return low + TRACK_CLEAR + TRACK_W / 2 + self.slots.index((kind, net)) * TRACK_PITCH

    def top_y(self, low, net):
        return self.y(low, "top", net)

    def bottom_y(self, low, net):
        return self.y(low, "bottom", net)


def check_inputs(name, pattern, unit, devices, ports):
    if not unit.is_capacitor:
        raise TilerError(f"array {name}: unit {unit.device} is no capacitor")
    if pattern.series != 1:
        raise TilerError(f"array {name}: series = {pattern.series}, but cap_cmim units are joined in parallel only")
    small = [f"{key}={text!r}" for key, text, value in (("w", unit.w, unit.w_um), ("l", unit.l, unit.l_um))
             if value < LEAST_SIDE_UM]
    if small:
        raise TilerError(f"array {name}: unit {' '.join(small)} is under the {LEAST_SIDE_UM:g} um side "
                         "that the capacitor tiler needs for its plate stubs")
    for label in pattern.labels:
        nets = devices.get(label)
        if not isinstance(nets, dict) or set(nets) != {"p", "m"}:
            raise TilerError(f"array {name}: device {label} needs exactly a top net p and a bottom net m, "
                             f"not {nets!r}")
    used = {unit.rail} | {net for label in pattern.labels for net in devices[label].values()}
    for net in ports:
        if net not in used:
            raise TilerError(f"array {name}: port {net} is on no unit of pattern {pattern.text!r}")
    if "D" in pattern.text and unit.rail not in ports:
        raise TilerError(f"array {name}: the dummies' rail {unit.rail} must be a port, got {' '.join(ports)}")


def nets_of(char, devices, rail):
    """(top, bottom) of one pattern character; a dummy has both plates on the rail."""
    if char == "D":
        return rail, rail
    return devices[char]["p"], devices[char]["m"]


def plan_channels(pattern, devices, rail, shape):
    chars = [char for row in pattern.rows for char in row]
    plates = [nets_of(char, devices, rail) for char in chars]
    tops = sorted({top for top, _ in plates}, key=lambda n: (n == rail, n))
    bottoms = sorted({bottom for _, bottom in plates}, key=lambda n: (n != rail, n))
    slots = []
    for index in range(max(len(tops), len(bottoms))):
        slots += [("top", tops[index])] if index < len(tops) else []
        slots += [("bottom", bottoms[index])] if index < len(bottoms) else []
    channels = Channels(tops=tops, bottoms=bottoms, slots=slots)

    height = TRACK_CLEAR + TRACK_W + (len(slots) - 1) * TRACK_PITCH + TRACK_CLEAR
    stub_end = max(channels.top_y(0.0, net) for net in tops) + TOP_STUB / 2
    height = max(height, stub_end + TOP_SPACE - (shape.top.bottom - shape.plate.bottom),
                 stub_end + MIM_SPACE - (shape.mim.bottom - shape.plate.bottom))
    channels.height = round(height / 0.005) * 0.005
    return channels


def tile_caps(name, pattern, unit, unit_path, devices, port_order):
    """Draw pattern with one cmim unit per position; each label's units are joined in parallel."""
    ports_wanted = list(port_order)
    check_inputs(name, pattern, unit, devices, ports_wanted)
    rail = unit.rail
    layout, top, unit_cell, put = open_cell(name, unit, unit_path)
    shape = CapShape.of(layout, unit_cell)

    channels = plan_channels(pattern, devices, rail, shape)
    plate_w, plate_h = shape.plate.width(), shape.plate.height()
    pitch_x = plate_w + PLATE_GAP
    pitch_y = plate_h + channels.height

    # UNITS AND STUBS
    placed = []
    used = {}  # channel -> nets whose track it needs
    for r, c, char in pattern.units():
        g = pattern.nrows - 1 - r
        top_net, bottom_net = nets_of(char, devices, rail)
        left = c * pitch_x
        bottom = channels.height + g * pitch_y
        x0, y0 = left - shape.plate.left, bottom - shape.plate.bottom
        top.insert(db.CellInstArray(unit_cell.cell_index(), db.Trans(db.Vector(um(x0), um(y0)))))

        x_top = round((left + TOP_STUB_AT * plate_w) / 0.005) * 0.005
        x_bottom = round((left + BOTTOM_STUB_AT * plate_w) / 0.005) * 0.005

        # top plate up to its track in the channel above
        y = channels.top_y((g + 1) * pitch_y, top_net)
        put(layers.TOPMETAL1, box(x_top - TOP_STUB / 2, y0 + shape.top.top - STUB_INTO_PLATE,
                                  x_top + TOP_STUB / 2, y + TOP_STUB / 2))
        put(layers.TOPVIA1, square(x_top, y, TOPVIA1))
        put(layers.METAL5, square(x_top, y, PAD))
        put(layers.VIA4, square(x_top, y, VIA4))
        used.setdefault(g + 1, set()).add(("top", top_net))

        # bottom plate down to its track in the channel below
        y = channels.bottom_y(g * pitch_y, bottom_net)
        put(layers.METAL5, box(x_bottom - BOTTOM_STUB / 2, y - BOTTOM_STUB / 2,
                               x_bottom + BOTTOM_STUB / 2, bottom + STUB_INTO_PLATE))
        put(layers.VIA4, square(x_bottom, y, VIA4))
        used.setdefault(g, set()).add(("bottom", bottom_net))

        mim = shape.mim.moved(db.DVector(x0, y0))
        placed.append({"row": r, "column": c, "label": char, "grid": [c, g],
                       "plate_centres_um": [[mim.center().x, mim.center().y]],
                       "nets": {"p": top_net, "m": bottom_net}})

    # TRACKS
    # The rail's bottom-plate track runs through every channel, as a shield between top plates.
    if rail in channels.bottoms:
        for channel in range(pattern.nrows + 1):
            used.setdefault(channel, set()).add(("bottom", rail))
    tracks = []  # (net, y)
    for channel, kinds in sorted(used.items()):
        low = channel * pitch_y
        for kind, net in sorted(kinds):
            y = channels.top_y(low, net) if kind == "top" else channels.bottom_y(low, net)
            tracks.append((net, y))

    # STRAPS, METAL5 FOR BOTTOM-ONLY NETS AND TOPMETAL1 FOR THE REST
    nets = sorted({net for net, _ in tracks}, key=lambda n: (n != rail, n))
    on_top = [net for net in nets if net in channels.tops]
    on_bottom = [net for net in nets if net not in channels.tops]
    width = pattern.ncols * pitch_x - PLATE_GAP
    strap_x = {}
    for i, net in enumerate(on_bottom):
        offset = STRAP_GAP + BOTTOM_STRAP / 2 + i * BOTTOM_STRAP_PITCH
        strap_x[net] = (-offset, width + offset)
    first_top = STRAP_GAP + len(on_bottom) * BOTTOM_STRAP_PITCH + (STRAP_GAP if on_bottom else 0) + TOP_STRAP / 2
    for i, net in enumerate(on_top):
        offset = first_top + i * TOP_STRAP_PITCH
        strap_x[net] = (-offset, width + offset)
    reach = max(offset for pair in strap_x.values() for offset in (-pair[0],))
    reach += (TOP_STRAP if on_top else BOTTOM_STRAP) / 2

    for net, y in tracks:
        put(layers.METAL4, box(-reach, y - TRACK_W / 2, width + reach, y + TRACK_W / 2))
        for x in strap_x[net]:
            put(layers.VIA4, square(x, y, VIA4))
            if net in on_top:
                put(layers.METAL5, square(x, y, PAD))
                put(layers.TOPVIA1, square(x, y, TOPVIA1))

    ports, straps = {}, {}
    for net in nets:
        ys = [y for n, y in tracks if n == net]
        if net in on_top:
            spec, pin, text, half, end = layers.TOPMETAL1, layers.TOPMETAL1_PIN, layers.TOPMETAL1_TEXT, \
                TOP_STRAP / 2, TOP_STRAP_END
        else:
            spec, pin, text, half, end = layers.METAL5, layers.METAL5_PIN, layers.METAL5_TEXT, \
                BOTTOM_STRAP / 2, BOTTOM_STRAP / 2
        low, high = min(ys) - end, max(ys) + end
        shapes = [box(x - half, low, x + half, high) for x in strap_x[net]]
        for strap in shapes:
            put(spec, strap)
        if net in ports_wanted:
            put(pin, shapes[0])
            x = strap_x[net][0]
            top.shapes(layout.layer(*text)).insert(db.Text(net, db.Trans(db.Vector(um(x), um((low + high) / 2)))))
            ports[net] = shapes[0].to_dtype(DBU)
            straps[net] = [s.to_dtype(DBU) for s in shapes]
    missing = [net for net in ports_wanted if net not in ports]
    if missing:
        raise TilerError(f"array {name}: ports {' '.join(missing)} have no track")

    # METADATA, WITH THE LOWER LEFT CORNER MOVED TO THE ORIGIN
    corner, at, span = to_origin(top)

    for position in placed:
        position["plate_centres_um"] = [at(x, y) for x, y in position["plate_centres_um"]]
    ports = {net: b.moved(db.DVector(-corner.x, -corner.y)) for net, b in ports.items()}
    bbox = top.dbbox()
    meta = {
        "cell": name,
        "pattern": pattern.text,
        "ratio": ":".join(str(p) for p in pattern.ratio),
        "series": 1,
        "labels": list(pattern.labels),
        "devices": {label: dict(devices[label]) for label in pattern.labels},
        "common_centroid": pattern.common_centroid_groups(),
        "unit": {"device": unit.device, "model": unit.model, "w": unit.w, "l": unit.l,
                 "capacitance_ff": round(unit.capacitance_ff, 3)},
        "rail": rail,
        "pitch_um": [round(pitch_x, 4), round(pitch_y, 4)],
        "grid_centroids": {label: list(pattern.centroid(label)) for label in pattern.labels},
        "units": placed,
        "ring": {"kind": "none"},
        "ports": {net: [round(v, 4) for v in (b.left, b.bottom, b.right, b.top)] for net, b in ports.items()},
        "port_layers": {net: "TopMetal1" if net in on_top else "Metal5" for net in ports},
        "straps": {net: [span(b) for b in pair] for net, pair in straps.items()},
        "blockages": list(BLOCKAGES),
        "bbox_um": [round(v, 4) for v in (bbox.left, bbox.bottom, bbox.right, bbox.top)],
        "area_um2": round(bbox.width() * bbox.height(), 3),
    }
    return Array(name=name, layout=layout, cell=top, ports=ports, units=placed, meta=meta)
