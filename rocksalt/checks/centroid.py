"""Centroid and guard-ring checker: devices extracted from the GDS against the pattern metadata."""

import argparse
import itertools
import json
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import numpy as np

from ..compiler import gds
from ..compiler.layers import (ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL3, METAL3_TEXT, METAL4, METAL5, METAL5_TEXT,
                               MIM, NWELL, POLYRES, PSD, TOPMETAL1, TOPMETAL1_TEXT, TOPVIA1, VIA1, VIA2, VIA4, VMIM)
from ..compiler.pattern import DUMMY, PatternError, parse
from ..compiler.units import UnitError, microns

TOLERANCE_UM = 0.01
TIE_GAP_UM = 1.0  # longest stretch of a ring side without a tie contact
SHOWN = 12  # placement faults printed per cell
AREA_TOLERANCE_UM2 = 0.001  # below the 0.0057 um2 of one 5 nm grid step on a 1.14 um MIM side
CAPACITOR = "cmim"
RESISTOR = "rppd"
SIDE_TOLERANCE_UM = 0.001  # one database unit
PROBE_UM = 0.005  # past a body edge, into the head poly

# metadata key: type the checker needs
NEEDED = {"cell": str, "pattern": str, "ratio": str, "series": int, "labels": list, "devices": dict,
          "rail": str, "ring": dict, "unit": dict, "units": list}
CAP_NEEDED = {key: kind for key, kind in NEEDED.items() if key != "ring"}
RES_NEEDED = {**NEEDED, "end_dummies": list}


class CheckError(Exception):
    """The check cannot run on this input."""


@dataclass
class Element:
    ends: tuple  # source/drain nets, None where unlabelled
    gate: str
    centre: tuple
    kind: str
    inner: tuple = ()  # ids of unlabelled source/drain nets


@dataclass
class Capacitor:
    top: str  # net of the MIM, empty where unlabelled
    bottom: str  # net of the Metal5 under the MIM, empty where unlabelled, None where there is none
    centre: tuple
    area: float  # um2 of MIM
    sides: tuple = ()  # width and height of its box, in um


@dataclass
class Resistor:
    centre: tuple
    sides: tuple  # width and length of the PolyRes body, in um
    heads: dict  # bottom and top: net name, id of an unlabelled net, or None where no head poly lies past the body
    rectangle: bool = True

    @property
    def ends(self):
        return tuple(head if isinstance(head, str) else None for head in self.heads.values())

    @property
    def inner(self):
        return tuple(head for head in self.heads.values() if isinstance(head, int))


@dataclass
class Extraction:
    elements: list
    l2n: db.LayoutToNetlist
    circuit: db.Circuit
    layers: dict  # name: region known to l2n


@dataclass
class Report:
    cell: str
    faults: list = field(default_factory=list)
    centroids: dict = field(default_factory=dict)
    worst: tuple = None  # (distance, label, label)
    tie_gap: tuple = None  # (um, side) of the ring side with the longest stretch without a tie

    @property
    def passed(self):
        return not self.faults


# METADATA

def load_meta(path):
    path = Path(path)
    if not path.exists():
        raise CheckError(f"metadata {path} is missing")
    try:
        return json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise CheckError(f"metadata {path} is not JSON: {error}") from None


def is_capacitor(meta):
    return isinstance(meta.get("unit"), dict) and meta["unit"].get("device") == CAPACITOR


def is_resistor(meta):
    return isinstance(meta.get("unit"), dict) and meta["unit"].get("device") == RESISTOR


def array_meta(meta, source):
    """meta itself once it holds every key an array check needs; source names it in errors."""
    if not isinstance(meta, dict):
        raise CheckError(f"metadata {source} lacks {', '.join(sorted(NEEDED))}")
    needed = CAP_NEEDED if is_capacitor(meta) else RES_NEEDED if is_resistor(meta) else NEEDED
    missing = sorted(set(needed) - set(meta))
    if missing:
        raise CheckError(f"metadata {source} lacks {', '.join(missing)}")
    for key, kind in needed.items():
        if not isinstance(meta[key], kind) or isinstance(meta[key], bool):
            raise CheckError(f"metadata {source}: {key} is not of type {kind.__name__}")
    return meta


def read_meta(path):
    return array_meta(load_meta(path), path)


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def check_devices(meta, pattern, path, terminals):
    for label in pattern.labels:
        nets = meta["devices"].get(label)
        if not isinstance(nets, dict):
            raise CheckError(f"metadata {path} lacks devices.{label}")
        for terminal in terminals:
            if not isinstance(nets.get(terminal), str) or not nets[terminal]:
                raise CheckError(f"metadata {path} lacks devices.{label}.{terminal}")


def check_entries(meta, pattern, path, terminals="dgs"):
    check_devices(meta, pattern, path, terminals)
    if not isinstance(meta["ring"].get("kind"), str):
        raise CheckError(f"metadata {path} lacks ring.kind")


def read_positions(meta, pattern, tolerance, path, key="gate_centres_um"):
    """Centres of every pattern position, keyed by (row from top, column), from the key of each unit.

    The key is gate_centres_um for MOS arrays, plate_centres_um for capacitor arrays and
    body_centres_um for resistor arrays.
    """
    wanted = {(r, c) for r, c, _ in pattern.units()}
    centres = key.removesuffix("_um").replace("_", " ")
    positions = {}
    for index, unit in enumerate(meta["units"]):
        where = f"units[{index}]"
        if not isinstance(unit, dict):
            raise CheckError(f"metadata {path}: {where} is not an object")
        for entry in ("row", "column", key):
            if entry not in unit:
                raise CheckError(f"metadata {path} lacks {where}.{entry}")
        row, column, points = unit["row"], unit["column"], unit[key]
        if not all(isinstance(v, int) and not isinstance(v, bool) for v in (row, column)):
            raise CheckError(f"metadata {path}: {where} has no whole row and column")
        if (row, column) not in wanted:
            raise CheckError(f"metadata {path}: {where} is at row {row + 1}, column {column + 1}, "
                             f"outside pattern {pattern.text!r}")
        if (row, column) in positions:
            raise CheckError(f"metadata {path}: units holds row {row + 1}, column {column + 1} twice")
        good = (isinstance(points, list) and points
                and all(isinstance(p, list) and len(p) == 2 and all(map(is_number, p)) for p in points))
        if not good:
            raise CheckError(f"metadata {path}: {where}.{key} must hold (x, y) points")
        positions[row, column] = [(float(x), float(y)) for x, y in points]
    for row, column in sorted(wanted - set(positions)):
        raise CheckError(f"metadata {path} lacks units at row {row + 1}, column {column + 1}")

    # Positions too close together, or out of grid order, would let a unit match the wrong position.
    points = np.array([p for spot in sorted(positions) for p in positions[spot]])
    apart = np.hypot(*(points[:, None, :] - points[None, :, :]).transpose(2, 0, 1))
    np.fill_diagonal(apart, np.inf)
    if apart.min() <= 2 * tolerance:
        raise CheckError(f"metadata {path}: two {centres} of units lie within {2 * tolerance} um")
    centre = {key: np.mean(value, axis=0) for key, value in positions.items()}
    for (row, column), (x, y) in centre.items():
        if (row, column + 1) in centre and centre[row, column + 1][0] <= x:
            raise CheckError(f"metadata {path}: units at row {row + 1}, column {column + 2} "
                             f"are not right of column {column + 1}")
        if (row + 1, column) in centre and centre[row + 1, column][1] >= y:
            raise CheckError(f"metadata {path}: units at row {row + 2}, column {column + 1} "
                             f"are not below row {row + 1}")
    return positions


def read_end_dummies(meta, pattern, positions, tolerance, path):
    """Body centres of the dummies that close the rows, keyed by (row from top, side)."""
    ends = {}
    for index, entry in enumerate(meta["end_dummies"]):
        where = f"end_dummies[{index}]"
        if not isinstance(entry, dict):
            raise CheckError(f"metadata {path}: {where} is not an object")
        for key in ("row", "side", "body_centre_um"):
            if key not in entry:
                raise CheckError(f"metadata {path} lacks {where}.{key}")
        row, side, point = entry["row"], entry["side"], entry["body_centre_um"]
        if not (isinstance(row, int) and not isinstance(row, bool) and 0 <= row < pattern.nrows):
            raise CheckError(f"metadata {path}: {where} is in no row of pattern {pattern.text!r}")
        if side not in ("left", "right"):
            raise CheckError(f"metadata {path}: {where}.side is neither left nor right")
        if not (isinstance(point, list) and len(point) == 2 and all(map(is_number, point))):
            raise CheckError(f"metadata {path}: {where}.body_centre_um must be an (x, y) point")
        if (row, side) in ends:
            raise CheckError(f"metadata {path}: end_dummies holds the {side} end of row {row + 1} twice")
        ends[row, side] = (float(point[0]), float(point[1]))

    for (row, side), (x, y) in ends.items():
        xs = [px for (r, _), points in positions.items() if r == row for px, _ in points]
        if (side == "left" and x >= min(xs)) or (side == "right" and x <= max(xs)):
            raise CheckError(f"metadata {path}: the {side} end dummy of row {row + 1} is not {side} of its row")
        others = [p for points in positions.values() for p in points] + [p for key, p in ends.items()
                                                                          if key != (row, side)]
        if any(math.hypot(x - px, y - py) <= 2 * tolerance for px, py in others):
            raise CheckError(f"metadata {path}: the {side} end dummy of row {row + 1} lies within "
                             f"{2 * tolerance} um of another body centre")
    return ends


def read_layout(path):
    layout = gds.read(path, CheckError)
    gds.single_top(layout, path, CheckError)
    return layout


# EXTRACTION

def flat_netlist(layout):
    """The flattened top cell, a LayoutToNetlist over it, and a maker of its layers."""
    top = layout.top_cell()
    top.flatten(True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def make(spec, name):
        return l2n.make_layer(layout.layer(*spec), name)

    return top, l2n, make


def extract(layout):
    """MOS elements of the flattened top cell, each with its nets and gate centre."""
    top, l2n, make = flat_netlist(layout)

    activ, implant, well = make(ACTIV, "activ"), make(PSD, "psd"), make(NWELL, "nwell")
    poly, cont = make(GATPOLY, "poly"), make(CONT, "cont")
    metal1, via1, metal2 = make(METAL1, "metal1"), make(VIA1, "via1"), make(METAL2, "metal2")
    via2, metal3 = make(VIA2, "via2"), make(METAL3, "metal3")
    labels = l2n.make_text_layer(layout.layer(*METAL3_TEXT), "labels")

    n_activ = (activ - implant) - well
    p_activ = (activ & implant) & well
    diffusions = []
    for kind, region in (("nmos", n_activ), ("pmos", p_activ)):
        gate, diffusion = region & poly, region - poly
        l2n.register(gate, f"{kind}_gate")
        l2n.register(diffusion, f"{kind}_sd")
        l2n.extract_devices(db.DeviceExtractorMOS3Transistor(kind.upper()), {"SD": diffusion, "G": gate, "P": poly})
        diffusions.append(diffusion)
    taps = {"ptap": (activ - well) & implant, "ntap": (activ & well) - implant}
    for name, tap in taps.items():
        l2n.register(tap, name)

    for layer in (poly, cont, metal1, via1, metal2, via2, metal3, *diffusions, *taps.values()):
        l2n.connect(layer)
    for layer in (poly, *diffusions, *taps.values()):
        l2n.connect(layer, cont)
    for lower, upper in ((cont, metal1), (metal1, via1), (via1, metal2), (metal2, via2), (via2, metal3)):
        l2n.connect(lower, upper)
    l2n.connect(metal3, labels)
    l2n.extract_netlist()

    circuit = l2n.netlist().top_circuit()
    elements = []
    for device in circuit.each_device():
        nets = {}
        for terminal in device.device_class().terminal_definitions():
            net = device.net_for_terminal(terminal.id())
            nets[terminal.name] = net
        ends, inner = [], []
        for name in ("S", "D"):
            net = nets[name]
            if net is not None and net.name:
                ends.append(net.name)
            else:
                ends.append(None)
                inner.append(net.cluster_id if net is not None else id(device))
        gate = nets["G"].name if nets["G"] is not None else None
        # KLayout places a MOS device at the centre of its gate's bounding box.
        centre = (device.trans.disp.x, device.trans.disp.y)
        elements.append(Element(ends=tuple(ends), gate=gate, centre=centre,
                                kind=device.device_class().name.lower(), inner=tuple(inner)))
    return Extraction(elements=elements, l2n=l2n, circuit=circuit,
                      layers={"cont": cont, "metal1": metal1, **taps})


def inside_point(polygon):
    """A point inside polygon: the mean corner of its largest trapezoid, which is convex."""
    pieces = polygon.decompose_trapezoids()
    largest = max(pieces, key=lambda piece: piece.area())
    corners = list(largest.each_point())
    return db.Point(round(sum(p.x for p in corners) / len(corners)), round(sum(p.y for p in corners) / len(corners)))


def extract_caps(layout):
    """cmim units of the flattened top cell, one for each merged MIM polygon, with their plate nets."""
    top, l2n, make = flat_netlist(layout)

    mim, vmim, topmetal1 = make(MIM, "mim"), make(VMIM, "vmim"), make(TOPMETAL1, "topmetal1")
    topvia1, metal5 = make(TOPVIA1, "topvia1"), make(METAL5, "metal5")
    via4, metal4 = make(VIA4, "via4"), make(METAL4, "metal4")
    metal5_labels = l2n.make_text_layer(layout.layer(*METAL5_TEXT), "metal5_labels")
    topmetal1_labels = l2n.make_text_layer(layout.layer(*TOPMETAL1_TEXT), "topmetal1_labels")

    # MIM and Metal5 stay unconnected because the MIM dielectric lies between them.
    stack = (mim, vmim, topmetal1, topvia1, metal5, via4, metal4)
    for layer in stack:
        l2n.connect(layer)
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(lower, upper)
    l2n.connect(metal5, metal5_labels)
    l2n.connect(topmetal1, topmetal1_labels)
    l2n.extract_netlist()

    dbu = layout.dbu
    units = []
    for polygon in db.Region(top.begin_shapes_rec(layout.layer(*MIM))).merged().each():
        point = inside_point(polygon)
        plate = l2n.probe_net(mim, point)
        under = l2n.probe_net(metal5, point)
        centre = polygon.bbox().center()
        units.append(Capacitor(top="" if plate is None else plate.name or "",
                               bottom=None if under is None else under.name or "",
                               centre=(centre.x * dbu, centre.y * dbu), area=polygon.area() * dbu * dbu,
                               sides=(polygon.bbox().width() * dbu, polygon.bbox().height() * dbu)))
    units.sort(key=lambda unit: (-unit.centre[1], unit.centre[0]))
    return units


def extract_resistors(layout):
    """rppd units of the flattened top cell, one for each merged PolyRes polygon, with the nets of its heads."""
    top, l2n, make = flat_netlist(layout)

    activ, implant, well = make(ACTIV, "activ"), make(PSD, "psd"), make(NWELL, "nwell")
    poly, body, cont = make(GATPOLY, "poly"), make(POLYRES, "polyres"), make(CONT, "cont")
    metal1, via1, metal2 = make(METAL1, "metal1"), make(VIA1, "via1"), make(METAL2, "metal2")
    via2, metal3 = make(VIA2, "via2"), make(METAL3, "metal3")
    labels = l2n.make_text_layer(layout.layer(*METAL3_TEXT), "labels")

    # The body is cut out of the poly, so that a unit does not join its own two heads.
    heads = poly - body
    l2n.register(heads, "heads")
    taps = {"ptap": (activ - well) & implant, "ntap": (activ & well) - implant}
    for name, tap in taps.items():
        l2n.register(tap, name)

    stack = (heads, cont, metal1, via1, metal2, via2, metal3)
    for layer in (*stack, *taps.values()):
        l2n.connect(layer)
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(lower, upper)
    for tap in taps.values():
        l2n.connect(tap, cont)
    l2n.connect(metal3, labels)
    l2n.extract_netlist()

    dbu = layout.dbu
    step = round(PROBE_UM / dbu)
    units = []
    for polygon in db.Region(top.begin_shapes_rec(layout.layer(*POLYRES))).merged().each():
        box = polygon.bbox()
        middle = box.center()
        found = {}
        for side, y in (("bottom", box.bottom - step), ("top", box.top + step)):
            net = l2n.probe_net(heads, db.Point(middle.x, y))
            found[side] = None if net is None else net.name or net.cluster_id
        units.append(Resistor(centre=(middle.x * dbu, middle.y * dbu), sides=(box.width() * dbu, box.height() * dbu),
                              heads=found, rectangle=polygon.is_box()))
    units.sort(key=lambda unit: (-unit.centre[1], unit.centre[0]))
    return Extraction(elements=units, l2n=l2n, circuit=l2n.netlist().top_circuit(),
                      layers={"cont": cont, "metal1": metal1, **taps})


def chains(elements):
    """Join elements that meet at an unlabelled node shared by exactly two of them."""
    sharing = {}
    for index, element in enumerate(elements):
        for node in element.inner:
            sharing.setdefault(node, []).append(index)
    parent = list(range(len(elements)))

    def root(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    loose = []
    for node, members in sharing.items():
        members = sorted(set(members))
        if len(members) == 2:
            parent[root(members[0])] = root(members[1])
        else:
            loose.append((node, members))
    groups = {}
    for index in range(len(elements)):
        groups.setdefault(root(index), []).append(elements[index])
    return list(groups.values()), loose


# PLACEMENT

def placement_faults(pattern, positions, owners, tolerance):
    """Every element at a gate centre of the pattern position that carries its own label.

    owners pairs each chain with its label, D for a dummy, or None where the chain matched no device.
    """
    keys = [(row, column) for row, column in sorted(positions) for _ in positions[row, column]]
    points = np.array([p for key in sorted(positions) for p in positions[key]])
    taken = [False] * len(keys)
    faults, wrong = [], {}

    for chain, label in owners:
        spots = set()
        for element in chain:
            x, y = element.centre
            distance = np.hypot(points[:, 0] - x, points[:, 1] - y)
            nearest = int(np.argmin(distance))
            row, column = keys[nearest]
            if distance[nearest] > tolerance:
                faults.append(f"unit at ({x:.3f}, {y:.3f}) lies at no pattern position "
                              f"(nearest is row {row + 1}, column {column + 1}, {distance[nearest]:.4f} um away)")
                continue
            if taken[nearest]:
                faults.append(f"row {row + 1}, column {column + 1} holds a second unit at ({x:.3f}, {y:.3f})")
                continue
            taken[nearest] = True
            spots.add((row, column))
            if label is not None and label != pattern.rows[row][column]:
                wrong.setdefault((row, column), set()).add(label)
        if len(spots) > 1:
            x, y = chain[0].centre
            faults.append(f"chain at ({x:.3f}, {y:.3f}) spans {len(spots)} pattern positions")

    for (row, column), labels in sorted(wrong.items()):
        for label in sorted(labels):
            faults.append(f"row {row + 1}, column {column + 1} holds {label} "
                          f"where the pattern has {pattern.rows[row][column]}")
    empty = {}
    for key, used in zip(keys, taken):
        if not used:
            empty[key] = empty.get(key, 0) + 1
    for (row, column), count in sorted(empty.items()):
        faults.append(f"row {row + 1}, column {column + 1} ({pattern.rows[row][column]}): "
                      f"{count} of {len(positions[row, column])} units missing")

    if len(faults) > SHOWN:
        faults = faults[:SHOWN] + [f"{len(faults) - SHOWN} more placement faults"]
    return faults


def end_faults(row_ends, owners, tolerance):
    """Owners less the units at the row ends, and the faults of those ends.

    A unit on no device at a row end is already reported where it failed to match, so it only takes the end.
    """
    taken, faults, rest = set(), [], []
    for chain, label in owners:
        kept = []
        for unit in chain:
            x, y = unit.centre
            spot = next((key for key, (ex, ey) in row_ends.items() if math.hypot(x - ex, y - ey) <= tolerance),
                        None)
            if spot is None:
                kept.append(unit)
                continue
            row, side = spot
            if spot in taken:
                faults.append(f"the {side} end of row {row + 1} holds a second unit at ({x:.3f}, {y:.3f})")
            elif label not in (DUMMY, None):
                faults.append(f"the {side} end of row {row + 1} holds {label} where the metadata has a dummy")
            taken.add(spot)
        if kept:
            rest.append((kept, label))
    for row, side in sorted(set(row_ends) - taken):
        faults.append(f"the {side} end of row {row + 1}: dummy missing")
    return rest, faults


# GUARD RING

def loops_around(region, points):
    """(polygon, hole count) of every polygon of region with a hole that holds every point."""
    found = []
    for polygon in region.each():
        holes = [db.Polygon(list(polygon.each_point_hole(i))) for i in range(polygon.holes())]
        if any(all(hole.inside(p) for p in points) for hole in holes):
            found.append((polygon, len(holes)))
    return found


def side_boxes(loop):
    """The four sides of a ring polygon with one hole; the corners belong to bottom and top."""
    outer = loop.bbox()
    inner = db.Polygon(list(loop.each_point_hole(0))).bbox()
    return {
        "bottom": db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        "top": db.Box(outer.left, inner.top, outer.right, outer.top),
        "left": db.Box(outer.left, inner.bottom, inner.left, inner.top),
        "right": db.Box(inner.right, inner.bottom, outer.right, inner.top),
    }


def longest_gap(spans, start, end):
    """Longest stretch of [start, end] that no span covers."""
    gap, reach = 0, start
    for low, high in sorted(spans):
        gap = max(gap, low - reach)
        reach = max(reach, high)
    return max(gap, end - reach)


def tie_gaps(extraction, loop, kind, rail):
    """Longest stretch without a tie on each side, in dbu, or None where no net carries the rail's name.

    A tie is a Cont that sits inside the ring's tap Activ and under Metal1, both on the rail net.
    """
    net = extraction.circuit.net_by_name(rail)
    if net is None:
        return None
    l2n, layers = extraction.l2n, extraction.layers
    tap = l2n.shapes_of_net(net, layers[kind], True)
    metal = l2n.shapes_of_net(net, layers["metal1"], True)
    contacts = l2n.shapes_of_net(net, layers["cont"], True)
    ties = [polygon.bbox() for polygon in contacts.inside(db.Region(loop) & tap & metal).each()]

    gaps = {}
    for side, strip in side_boxes(loop).items():
        inside = [tie for tie in ties if strip.contains(tie.center())]
        if side in ("bottom", "top"):
            gaps[side] = longest_gap([(t.left, t.right) for t in inside], strip.left, strip.right)
        else:
            gaps[side] = longest_gap([(t.bottom, t.top) for t in inside], strip.bottom, strip.top)
    return gaps


def ring_faults(layout, meta, centres, extraction, report):
    """The ring must be one closed loop, with exactly one hole holding every gate, tied along every side."""
    top = layout.top_cell()

    def region(spec):
        index = layout.find_layer(*spec)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index)).merged()

    activ, implant, well, metal1 = region(ACTIV), region(PSD), region(NWELL), region(METAL1)
    kind = meta["ring"]["kind"]
    rail = meta["rail"]
    if kind == "ptap":
        layers_to_check = {"Activ": (activ & implant) - well, "pSD": implant - well, "Metal1": metal1}
    elif kind == "ntap":
        # The loop is found on all Activ, so that the well and implant tests below can see a fault.
        layers_to_check = {"Activ": activ, "Metal1": metal1}
    else:
        return [f"ring kind {kind!r} is neither ptap nor ntap"]

    dbu = layout.dbu
    points = [db.Point(round(x / dbu), round(y / dbu)) for x, y in centres]
    faults = []
    loops = {}
    for name, shapes in layers_to_check.items():
        found = loops_around(shapes, points)
        if len(found) != 1:
            faults.append(f"ring on {name}: {len(found)} closed loops enclose every device, not 1")
            continue
        if found[0][1] != 1:
            faults.append(f"ring on {name}: the loop has {found[0][1]} holes, not 1")
            continue
        loop = found[0][0]
        loops[name] = loop

        # Two sides that meet only at a corner point merge into one loop, so closure is
        # tested again on the ring shrunk by just under half its narrowest side.
        width = min(box.width() if side in ("left", "right") else box.height()
                    for side, box in side_boxes(loop).items())
        depth = (width - 1) // 2
        shrunk = loops_around(db.Region(loop).sized(-depth), points)
        if len(shrunk) != 1 or shrunk[0][1] != 1:
            faults.append(f"ring on {name}: open when shrunk by {depth * dbu:.3f} um, "
                          f"just under half its {width * dbu:.3f} um width")

    if "Activ" in loops:
        gaps = tie_gaps(extraction, loops["Activ"], kind, rail)
        if gaps is None:
            faults.append(f"ring on Activ: no net named {rail} in the layout, so nothing ties the ring")
        else:
            side = max(gaps, key=gaps.get)
            report.tie_gap = (gaps[side] * dbu, side)
            for side, gap in gaps.items():
                if gap * dbu > TIE_GAP_UM:
                    faults.append(f"ring on Activ: {gap * dbu:.3f} um of the {side} side without a "
                                  f"contact to Metal1 on {rail} (at most {TIE_GAP_UM} um)")

    if kind == "ntap" and "Activ" in loops:
        ring = db.Region(loops["Activ"])
        if not (ring - well).is_empty():
            faults.append("ntap ring leaves the NWell")
        if not (ring & implant).is_empty():
            faults.append("ntap ring carries pSD")
    return faults


# CHECK

def check(gds, meta_path, tolerance=TOLERANCE_UM):
    meta = read_meta(meta_path)
    layout = read_layout(gds)
    return check_array(layout, meta, meta_path, tolerance)


def read_array(report, meta, meta_path, tolerance, terminals, key):
    """The pattern and unit positions of an array's metadata, its devices' terminals checked, and a fault
    in report where a position lists other than series centres."""
    try:
        pattern = parse(meta["pattern"], meta["ratio"], meta["series"])
    except PatternError as error:
        raise CheckError(f"metadata {meta_path}: {error}") from None
    check_devices(meta, pattern, meta_path, terminals)
    positions = read_positions(meta, pattern, tolerance, meta_path, key)
    counts = sorted({len(points) for points in positions.values()})
    if counts != [pattern.series]:
        centres = key.removesuffix("_um").replace("_", " ")
        report.faults.append(f"the unit list has {counts} {centres} per position where series is {pattern.series}")
    return pattern, positions


def pattern_faults(report, pattern, positions, by_label, dummies, owners, tolerance, spare=0):
    """Unit counts, placement and common centroids of the chains sorted by label into by_label.

    spare counts the dummies that the array adds outside the pattern, at its row ends.
    """
    series = pattern.series
    for label, found in by_label.items():
        wanted = pattern.count(label)
        if len(found) != wanted:
            report.faults.append(f"device {label}: {len(found)} units in the layout, {wanted} in the pattern")
        short = [len(chain) for chain in found if len(chain) != series]
        if short:
            report.faults.append(f"device {label}: chains of {short} elements where series is {series}")
    wanted = pattern.count(DUMMY) * series + spare
    if len(dummies) != wanted:
        beyond = " and at its row ends" if spare else ""
        report.faults.append(f"dummies: {len(dummies)} elements in the layout, {wanted} in the pattern{beyond}")
    report.faults += placement_faults(pattern, positions, owners, tolerance)

    for label, found in by_label.items():
        centres = [element.centre for chain in found for element in chain]
        if centres:
            report.centroids[label] = (sum(c[0] for c in centres) / len(centres), sum(c[1] for c in centres) / len(centres))

    for group in pattern.common_centroid_groups():
        for first, second in itertools.combinations(group, 2):
            if first not in report.centroids or second not in report.centroids:
                continue
            (x1, y1), (x2, y2) = report.centroids[first], report.centroids[second]
            distance = math.hypot(x1 - x2, y1 - y2)
            if report.worst is None or distance > report.worst[0]:
                report.worst = (distance, first, second)
    if report.worst and report.worst[0] > tolerance:
        distance, first, second = report.worst
        report.faults.append(f"centroids of {first} and {second} are {distance:.4f} um apart "
                             f"(at most {tolerance} um)")


def check_array(layout, meta, meta_path, tolerance=TOLERANCE_UM):
    """The array in the top cell of layout against its metadata; meta_path names the metadata in errors."""
    if is_capacitor(meta):
        return check_caps(layout, meta, meta_path, tolerance)
    if is_resistor(meta):
        return check_resistors(layout, meta, meta_path, tolerance)
    report = Report(cell=meta["cell"])
    pattern, positions = read_array(report, meta, meta_path, tolerance, "dgs", "gate_centres_um")
    check_entries(meta, pattern, meta_path)
    rail = meta["rail"]
    devices = meta["devices"]

    extraction = extract(layout)
    elements = extraction.elements
    if not elements:
        report.faults.append("no MOS device found in the layout")
        return report
    groups, loose = chains(elements)
    for node, members in loose:
        report.faults.append(f"an unlabelled node joins {len(members)} elements, so no chain can be formed")

    by_label = {label: [] for label in pattern.labels}
    dummies = []
    owners = []
    for chain in groups:
        gates = {element.gate for element in chain}
        ends = [end for element in chain for end in element.ends if end is not None]
        where = "(%.3f, %.3f)" % chain[0].centre
        if len(gates) != 1 or None in gates:
            report.faults.append(f"chain at {where} has gates on {sorted(map(str, gates))}")
            owners.append((chain, None))
            continue
        gate = gates.pop()
        if all(end == rail for end in ends) and gate == rail and len(chain) == 1:
            dummies.append(chain)
            owners.append((chain, DUMMY))
            continue
        matches = [label for label in pattern.labels
                   if devices[label]["g"] == gate and sorted(ends) == sorted([devices[label]["d"], devices[label]["s"]])]
        if len(matches) != 1:
            report.faults.append(f"chain at {where} with ends {ends} and gate {gate} matches "
                                 f"{len(matches)} devices of the pattern")
            owners.append((chain, None))
            continue
        by_label[matches[0]].append(chain)
        owners.append((chain, matches[0]))

    pattern_faults(report, pattern, positions, by_label, dummies, owners, tolerance)
    report.faults += ring_faults(layout, meta, [e.centre for e in elements], extraction, report)
    return report


def unit_sides(meta, meta_path):
    """w and l of the metadata's unit, in um."""
    try:
        return microns(meta["unit"].get("w"), "w"), microns(meta["unit"].get("l"), "l")
    except UnitError as error:
        raise CheckError(f"metadata {meta_path}: {error}") from None


def check_caps(layout, meta, meta_path, tolerance=TOLERANCE_UM):
    """A cmim array: every MIM of the unit's area, its plates on a device's nets, placed as the pattern says.

    A capacitor array has no guard ring, so the ring faults of the MOS path are skipped.
    """
    report = Report(cell=meta["cell"])
    pattern, positions = read_array(report, meta, meta_path, tolerance, "pm", "plate_centres_um")
    sides = unit_sides(meta, meta_path)
    area = sides[0] * sides[1]
    rail = meta["rail"]
    devices = meta["devices"]

    units = extract_caps(layout)
    if not units:
        report.faults.append("no MIM capacitor found in the layout")
        return report

    # UNITS BY PLATE NETS
    by_label = {label: [] for label in pattern.labels}
    dummies = []
    owners = []
    for unit in units:
        where = "(%.3f, %.3f)" % unit.centre
        if abs(unit.area - area) > AREA_TOLERANCE_UM2:
            report.faults.append(f"unit at {where} has {unit.area:.4f} um2 of MIM where the unit has {area:.4f} um2")
        elif any(abs(got - wanted) > 0.001 for got, wanted in zip(unit.sides, sides)):
            report.faults.append(f"unit at {where} is {unit.sides[0]:.3f} by {unit.sides[1]:.3f} um "
                                 f"where the unit is {sides[0]:.3f} by {sides[1]:.3f} um")
        open_plates = []
        if not unit.top:
            open_plates.append(f"unit at {where}: top plate on no named net")
        if unit.bottom is None:
            open_plates.append(f"unit at {where}: no Metal5 under the MIM")
        elif not unit.bottom:
            open_plates.append(f"unit at {where}: bottom plate on no named net")
        if open_plates:
            report.faults += open_plates
            owners.append(([unit], None))
            continue
        if unit.top == rail and unit.bottom == rail:
            dummies.append([unit])
            owners.append(([unit], DUMMY))
            continue
        matches = [label for label in pattern.labels
                   if (devices[label]["p"], devices[label]["m"]) == (unit.top, unit.bottom)]
        if len(matches) != 1:
            report.faults.append(f"unit at {where} with top plate {unit.top} and bottom plate {unit.bottom} "
                                 f"matches {len(matches)} devices of the pattern")
            owners.append(([unit], None))
            continue
        by_label[matches[0]].append([unit])
        owners.append(([unit], matches[0]))

    pattern_faults(report, pattern, positions, by_label, dummies, owners, tolerance)
    return report


def check_resistors(layout, meta, meta_path, tolerance=TOLERANCE_UM):
    """An rppd array: stacks of series units between a device's two nets, placed as the pattern says,
    a dummy at each open row end, all inside a closed ring."""
    report = Report(cell=meta["cell"])
    pattern, positions = read_array(report, meta, meta_path, tolerance, "pm", "body_centres_um")
    check_entries(meta, pattern, meta_path, "pm")
    row_ends = read_end_dummies(meta, pattern, positions, tolerance, meta_path)
    sides = unit_sides(meta, meta_path)
    rail = meta["rail"]
    devices = meta["devices"]

    extraction = extract_resistors(layout)
    units = extraction.elements
    if not units:
        report.faults.append("no rppd body found in the layout")
        return report

    # BODIES AND HEADS
    for unit in units:
        where = "(%.3f, %.3f)" % unit.centre
        if not unit.rectangle:
            report.faults.append(f"unit at {where}: the PolyRes body is no rectangle")
        elif any(abs(got - wanted) > SIDE_TOLERANCE_UM for got, wanted in zip(unit.sides, sides)):
            report.faults.append(f"unit at {where} is {unit.sides[0]:.3f} by {unit.sides[1]:.3f} um "
                                 f"where the unit is {sides[0]:.3f} by {sides[1]:.3f} um")
        for side, head in unit.heads.items():
            if head is None:
                report.faults.append(f"unit at {where}: no head poly past the {side} edge of the body")
        if unit.heads["bottom"] == unit.heads["top"] and unit.inner:
            report.faults.append(f"unit at {where}: both heads on one unlabelled node")

    # STACKS BY END NETS
    groups, loose = chains(units)
    for node, members in loose:
        if len(members) > 1:
            report.faults.append(f"an unlabelled node joins {len(members)} units, so no chain can be formed")
            continue
        unit = units[members[0]]
        side = next(side for side, head in unit.heads.items() if head == node)
        if unit.heads["bottom"] != unit.heads["top"]:
            report.faults.append(f"unit at ({unit.centre[0]:.3f}, {unit.centre[1]:.3f}): the {side} head "
                                 f"reaches no named net and no other unit")

    by_label = {label: [] for label in pattern.labels}
    dummies = []
    owners = []
    for chain in groups:
        named = [end for unit in chain for end in unit.ends if end is not None]
        where = "(%.3f, %.3f)" % chain[0].centre
        if len(chain) == 1 and chain[0].ends == (rail, rail):
            dummies.append(chain)
            owners.append((chain, DUMMY))
            continue
        matches = [label for label in pattern.labels
                   if sorted(named) == sorted([devices[label]["p"], devices[label]["m"]])]
        if len(matches) != 1:
            report.faults.append(f"chain at {where} with ends {named} matches {len(matches)} devices of the pattern")
            owners.append((chain, None))
            continue
        by_label[matches[0]].append(chain)
        owners.append((chain, matches[0]))

    owners, faults = end_faults(row_ends, owners, tolerance)
    report.faults += faults
    pattern_faults(report, pattern, positions, by_label, dummies, owners, tolerance, spare=len(row_ends))
    report.faults += ring_faults(layout, meta, [unit.centre for unit in units], extraction, report)
    return report


# BLOCKS

@dataclass
class Instance:
    name: str
    report: Report = None
    error: str = ""  # why the instance cannot be checked

    @property
    def passed(self):
        return self.report is not None and self.report.passed


@dataclass
class BlockReport:
    cell: str
    instances: list = field(default_factory=list)
    faults: list = field(default_factory=list)  # of the block as a whole

    @property
    def passed(self):
        return not self.faults and all(instance.passed for instance in self.instances)


def is_block(meta):
    return isinstance(meta, dict) and meta.get("kind") == "block"


def block_entries(meta, path):
    """The block's instance entries, each with a name, a cell, a displacement and the array's own metadata."""
    cell = meta.get("cell")
    if not isinstance(cell, str) or not cell:
        raise CheckError(f"metadata {path}: the block has no cell name")
    entries = meta.get("instances")
    if not isinstance(entries, list) or not entries:
        raise CheckError(f"metadata {path}: block {cell} lists no array instances")

    names = set()
    for index, entry in enumerate(entries):
        where = f"metadata {path}: instances[{index}]"
        if not isinstance(entry, dict):
            raise CheckError(f"{where} is not an object")
        name = entry.get("name")
        if not isinstance(name, str) or not name:
            raise CheckError(f"{where} has no name")
        where += f" ({name})"
        if name in names:
            raise CheckError(f"{where} repeats the name {name}")
        names.add(name)
        if not isinstance(entry.get("cell"), str) or not entry["cell"]:
            raise CheckError(f"{where} has no cell")
        shift = entry.get("displacement_um")
        if not (isinstance(shift, list) and len(shift) == 2 and all(map(is_number, shift))):
            raise CheckError(f"{where}: displacement_um must be [dx, dy]")
        inner = entry.get("meta")
        if not isinstance(inner, dict):
            raise CheckError(f"{where} has no meta of its array")
        if inner.get("cell") != entry["cell"]:
            raise CheckError(f"{where} places cell {entry['cell']} but its meta describes {inner.get('cell')!r}")
        bbox = inner.get("bbox_um")
        if not (isinstance(bbox, list) and len(bbox) == 4 and all(map(is_number, bbox))
                and bbox[0] < bbox[2] and bbox[1] < bbox[3]):
            raise CheckError(f"{where}: meta.bbox_um must be [left, bottom, right, top]")
    return entries


def placed_at(inst):
    text = ", ".join(f"({t.disp.x * inst.layout().dbu:.3f}, {t.disp.y * inst.layout().dbu:.3f}) "
                     f"{t.to_s().split()[0]}" for t in inst.cell_inst.each_cplx_trans())
    return f"{text}{' with magnification' if inst.is_complex() else ''}"


def is_plain(inst, shift):
    """A single placement by a pure displacement of exactly shift dbu."""
    trans = inst.trans
    return (not inst.is_regular_array() and not inst.is_complex() and trans.rot == 0
            and not trans.is_mirror() and trans.disp == shift)


def intruders(layout, box, others):
    """The instances among others whose shapes touch or enter box."""
    area = db.Region(box)
    found = []
    for inst in others:
        if not inst.bbox().touches(box):
            continue
        for trans in inst.cell_inst.each_cplx_trans():
            inside = trans.inverted() * box
            shapes = db.Region()
            for index in layout.layer_indexes():
                shapes += db.Region(db.RecursiveShapeIterator(layout, inst.cell, index, inside, False))
            if not shapes.transformed(trans).interacting(area).is_empty():
                found.append(inst)
                break
    return found


def clip(layout, top, box, shift, name):
    """A flat layout of every shape of top within box, moved by -shift into the instance's own coordinates."""
    part = db.Layout()
    part.dbu = layout.dbu
    cell = part.create_cell(name)
    back = db.Trans(-shift)
    area = db.Region(box)
    for index in layout.layer_indexes():
        target = cell.shapes(part.layer(layout.get_info(index)))
        polygons = db.Region(db.RecursiveShapeIterator(layout, top, index, box, False))
        target.insert((polygons & area).transformed(back))
        texts = db.Texts(db.RecursiveShapeIterator(layout, top, index, box, False))
        for text in texts.each():
            if box.contains(db.Point(text.x, text.y)):
                target.insert(text.transformed(back))
    return part


def check_block(gds, meta_path, tolerance=TOLERANCE_UM):
    """Every array instance of a block, clipped to its own box and checked against its own metadata."""
    meta = load_meta(meta_path)
    entries = block_entries(meta, meta_path)
    layout = read_layout(gds)
    top = layout.top_cell()
    block = BlockReport(cell=meta["cell"])
    if top.name != meta["cell"]:
        raise CheckError(f"GDS file {gds} has top cell {top.name}, metadata {meta_path} describes {meta['cell']}")

    dbu = layout.dbu
    placements = list(top.each_inst())
    claimed = []  # (GDS instance, entry name)
    for entry in entries:
        instance = Instance(entry["name"])
        block.instances.append(instance)
        shift = db.Vector(round(entry["displacement_um"][0] / dbu), round(entry["displacement_um"][1] / dbu))
        wanted = f"{entry['cell']} at ({shift.x * dbu:.3f}, {shift.y * dbu:.3f})"
        found = [inst for inst in placements if inst.cell.name == entry["cell"]]
        exact = [inst for inst in found if is_plain(inst, shift)]
        if not exact:
            seen = "; ".join(placed_at(inst) for inst in found) or "nowhere"
            instance.error = (f"top cell {top.name} holds no unrotated, unmirrored instance of {wanted}; "
                              f"{entry['cell']} is placed {seen}")
            continue
        if len(exact) > 1:
            instance.error = f"top cell {top.name} places {wanted} {len(exact)} times"
            continue
        owner = next((name for inst, name in claimed if inst == exact[0]), None)
        if owner is not None:
            instance.error = f"the instance of {wanted} is already the one of entry {owner}"
            continue
        claimed.append((exact[0], entry["name"]))

        left, bottom, right, upper = (round(value / dbu) for value in entry["meta"]["bbox_um"])
        own = db.Box(left, bottom, right, upper)
        if not exact[0].cell.bbox().inside(own):
            instance.error = (f"cell {entry['cell']} spans {exact[0].cell.dbbox()}, "
                              f"outside its meta.bbox_um {entry['meta']['bbox_um']}")
            continue
        box = own.moved(shift)
        others = [inst for inst in placements if inst != exact[0]]
        reaching = [f"{inst.cell.name} at {placed_at(inst)}" for inst in intruders(layout, box, others)]

        source = f"{meta_path} instance {entry['name']}"
        try:
            inner = array_meta(entry["meta"], source)
            instance.report = check_array(clip(layout, top, box, shift, entry["cell"]), inner, source, tolerance)
        except CheckError as error:
            instance.error = str(error)
            continue
        instance.report.faults[:0] = [f"shapes of {intruder} reach into the box of this instance"
                                      for intruder in reaching]

    for inst in placements:
        if not any(inst == own for own, _ in claimed):
            block.faults.append(f"top cell {top.name} places {inst.cell.name} at {placed_at(inst)}, "
                                f"which no instance entry of the metadata describes")
    return block


def check_cell(gds, meta_path, tolerance=TOLERANCE_UM):
    """A block instance by instance, anything else as one array."""
    if is_block(load_meta(meta_path)):
        return check_block(gds, meta_path, tolerance)
    return check(gds, meta_path, tolerance)


def show(name, report):
    worst = f", worst pair {report.worst[1]}-{report.worst[2]} {report.worst[0]:.4f} um" if report.worst else ""
    tie = f", ring tie gap {report.tie_gap[0]:.3f} um ({report.tie_gap[1]})" if report.tie_gap else ""
    shown = " ".join(f"{label}=({x:.3f}, {y:.3f})" for label, (x, y) in sorted(report.centroids.items()))
    print(f"{name}: centroids {shown}{worst}{tie}")
    for fault in report.faults:
        print(f"{name}: FAIL {fault}")


def show_block(name, block):
    for instance in block.instances:
        label = f"{name}/{instance.name}"
        if instance.report is None:
            print(f"{label}: FAIL cannot check: {instance.error}")
        else:
            show(label, instance.report)
    for fault in block.faults:
        print(f"{name}: FAIL {fault}")
    failing = [instance.name for instance in block.instances if not instance.passed]
    if block.passed:
        print(f"{name}: PASS, every array instance passes ({', '.join(i.name for i in block.instances)})")
    else:
        print(f"{name}: FAIL, failing array instances: {', '.join(failing) or 'none, the block itself fails'}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rocksalt.checks.centroid")
    parser.add_argument("cells", nargs="+", help="cell names, read from BUILD/gds and BUILD/meta")
    parser.add_argument("--build", default="build")
    args = parser.parse_args(argv)

    failed = False
    for name in args.cells:
        gds = Path(args.build) / "gds" / f"{name}.gds"
        meta = Path(args.build) / "meta" / f"{name}.json"
        try:
            report = check_cell(gds, meta)
        except CheckError as error:
            print(f"{name}: FAIL cannot check: {error}")
            failed = True
            continue
        if isinstance(report, BlockReport):
            show_block(name, report)
        else:
            show(name, report)
        failed |= not report.passed
    print("CENTROID FAIL" if failed else "CENTROID PASS")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
