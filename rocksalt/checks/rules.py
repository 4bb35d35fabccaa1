"""Latch-up tie distances LU.a and LU.b, and the space beside wide metal lines."""

import argparse
import math
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import klayout.db as db
import numpy as np

from ..compiler import gds, layers
from .centroid import CheckError, block_entries, is_block, load_meta

LIMIT_UM = 20.0
STEP_UM = 0.25  # first sampling grid
TOLERANCE_UM = 0.001  # figures read at most 0.0015 um under the true distance
PAIRS_PER_PASS = 1 << 20  # point-edge pairs held in memory at once

CORNERS = np.array([[-1.0, -1.0], [1.0, -1.0], [-1.0, 1.0], [1.0, 1.0]])

# rule, diffusion, tie
RULES = {
    "lu_b": ("N+ Activ outside an NWell", "pSD substrate tie"),
    "lu_a": ("P+ Activ inside an NWell", "N+ well tie"),
}
RAILS = {"lu_b": "VSS", "lu_a": "VDD"}  # net a tie must reach
EXPECTED = {"nmosHV": "lu_b", "pmosHV": "lu_a"}  # unit device, figure its array must give
PASSIVE = {"cmim", "rppd"}  # unit devices with no N+ or P+ diffusion of their own


class RuleError(Exception):
    pass


@dataclass(frozen=True)
class Figure:
    rule: str
    status: str  # pass, fail or not applicable
    distance_um: float | None = None
    point_um: tuple[float, float] | None = None
    limit_um: float = LIMIT_UM
    reason: str = ""
    instance: str = ""  # block instance whose box holds the point

    @property
    def failed(self):
        return self.status == "fail"

    def line(self, name):
        if self.distance_um is None:
            return f"{name} {self.rule}: {self.status}, {self.reason}"
        x, y = self.point_um
        inside = f" in {self.instance}" if self.instance else ""
        return (f"{name} {self.rule}_um = {self.distance_um:.3f} at ({x:.3f}, {y:.3f}){inside}, "
                f"limit {self.limit_um:g}, {self.status}")


@dataclass(frozen=True)
class Report:
    path: Path
    name: str
    figures: dict

    @property
    def passed(self):
        return not any(figure.failed for figure in self.figures.values())


# GEOMETRY

def _edges(edges, dbu):
    rows = [(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y) for edge in edges]
    return np.array(rows, dtype=float).reshape(-1, 4) * dbu


def _passes(points, edges):
    rows = max(1, PAIRS_PER_PASS // max(1, len(edges)))
    for first in range(0, len(points), rows):
        yield first, points[first:first + rows]


def _nearest(points, edges):
    """Distance from each point to the nearest edge, and the nearest point on it."""
    x1, y1 = edges[:, 0], edges[:, 1]
    dx, dy = edges[:, 2] - x1, edges[:, 3] - y1
    length = np.maximum(dx * dx + dy * dy, 1e-30)
    distance = np.empty(len(points))
    foot = np.empty_like(points)
    for first, chunk in _passes(points, edges):
        ox = chunk[:, :1] - x1
        oy = chunk[:, 1:] - y1
        along = np.clip((ox * dx + oy * dy) / length, 0.0, 1.0)
        gx = ox - along * dx
        gy = oy - along * dy
        squared = gx * gx + gy * gy
        best = squared.argmin(axis=1)
        rows = np.arange(len(chunk))
        distance[first:first + len(chunk)] = np.sqrt(squared[rows, best])
        foot[first:first + len(chunk), 0] = x1[best] + along[rows, best] * dx[best]
        foot[first:first + len(chunk), 1] = y1[best] + along[rows, best] * dy[best]
    return distance, foot


def _inside(points, edges):
    """Even-odd test, which holds for a merged region with holes."""
    x1, y1, x2, y2 = edges.T
    result = np.empty(len(points), dtype=bool)
    for first, chunk in _passes(points, edges):
        px, py = chunk[:, :1], chunk[:, 1:]
        spans = (y1 > py) != (y2 > py)
        with np.errstate(divide="ignore", invalid="ignore"):
            crossing = x1 + (py - y1) * (x2 - x1) / (y2 - y1)
        hits = spans & (px < crossing)
        result[first:first + len(chunk)] = hits.sum(axis=1) % 2 == 1
    return result


def _grid(polygon, dbu):
    """The first cells, STEP_UM wide, over one polygon's box."""
    box = polygon.bbox()
    counts = [max(1, math.ceil(size * dbu / STEP_UM - 1e-9)) for size in (box.width(), box.height())]
    xs = box.left * dbu + (np.arange(counts[0]) + 0.5) * STEP_UM
    ys = box.bottom * dbu + (np.arange(counts[1]) + 0.5) * STEP_UM
    centres = np.stack(np.meshgrid(xs, ys), axis=-1).reshape(-1, 2)
    return _place(centres, _edges(polygon.each_edge(), dbu), STEP_UM / 2)


def _place(centres, edges, half):
    """Cells that can touch the region, which centres lie inside it, and their nearest boundary points."""
    inside = _inside(centres, edges)
    reach, foot = _nearest(centres, edges)
    keep = inside | (reach <= half * math.sqrt(2))
    return centres[keep], inside[keep], foot[keep]


def worst_distance(sources, ties, dbu):
    """Largest distance from any point of sources to the nearest tie, and where it lies.

    The distance to the ties is 1-Lipschitz, so no point of a cell of half width h lies
    more than h sqrt(2) above the centre. Cells that cannot beat the best point found so
    far are dropped and the rest are split in four until h is below the tolerance. Sources
    and ties never overlap, which makes the distance to a tie the distance to its edges.
    """
    source_edges = _edges(sources.edges().each(), dbu)
    tie_edges = _edges(ties.edges().each(), dbu)

    # vertices, then cells
    candidates = source_edges[:, :2]
    values = _nearest(candidates, tie_edges)[0]
    top = values.argmax()
    best, point = values[top], candidates[top]
    half = STEP_UM / 2
    first = [_grid(polygon, dbu) for polygon in sources.each()]
    cells, inside, foot = (np.concatenate(parts) for parts in zip(*first))

    while True:
        # Score a centre where it lies inside, otherwise its nearest boundary point.
        bounds = _nearest(cells, tie_edges)[0]
        samples = np.where(inside[:, None], cells, foot)
        values = bounds.copy()
        values[~inside] = _nearest(samples[~inside], tie_edges)[0]
        if len(values) and values.max() > best:
            top = values.argmax()
            best, point = values[top], samples[top]
        if half <= TOLERANCE_UM / 2:
            break

        # split what can still beat the best
        cells = cells[bounds + half * math.sqrt(2) > best + TOLERANCE_UM]
        half /= 2
        cells, inside, foot = _place((cells[:, None, :] + half * CORNERS).reshape(-1, 2), source_edges, half)

    return float(best), (float(point[0]), float(point[1]))


# LAYOUT

def _region(layout, top, spec):
    index = layout.find_layer(db.LayerInfo(*spec))
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def _texts(layout, top, spec):
    index = layout.find_layer(db.LayerInfo(*spec))
    if index is None:
        return db.Texts()
    return db.Texts(top.begin_shapes_rec(index))


def _tied(layout, top, taps, block=False):
    """The tap polygons of each rule that reach the rule's rail through Cont and the metal stack.

    A tap polygon counts whole once any of its contacts reaches the rail. The rule text measures
    to the tie, and the kit's maximal deck also takes an ntap as the whole tap shape that covers
    a contact. A long tap with a single contact therefore counts in full. The tiler contacts every
    tap along its whole length, and a tap with no contact on the rail is no tie at all.

    In a block the rail is the block's own Metal5 label in its top cell, reached up through Via3,
    Metal4 and Via4. The arrays' Metal3 labels are left out. LVS joins the arrays' rails through
    the substrate, so it passes an array whose strap is cut off from the block's VSS track.
    """
    l2n = db.LayoutToNetlist(top.name, layout.dbu)
    specs = [layers.GATPOLY, layers.CONT, layers.METAL1, layers.VIA1, layers.METAL2, layers.VIA2, layers.METAL3]
    if block:
        specs += [layers.VIA3, layers.METAL4, layers.VIA4, layers.METAL5]
        index = layout.find_layer(db.LayerInfo(*layers.METAL5_TEXT))
        labels = db.Texts() if index is None else db.Texts(top.shapes(index))
    else:
        labels = _texts(layout, top, layers.METAL3_TEXT)
    poly, cont, *stack = conductors = [_region(layout, top, spec) for spec in specs]
    for index, layer in enumerate(conductors):
        l2n.register(layer, f"conductor{index}")
    for rule, tap in taps.items():
        l2n.register(tap, f"{rule}_tap")
    l2n.register(labels, "labels")

    for layer in (*conductors, *taps.values()):
        l2n.connect(layer)
    for layer in (poly, *taps.values()):
        l2n.connect(layer, cont)
    for lower, upper in zip([cont, *stack], stack):
        l2n.connect(lower, upper)
    l2n.connect(stack[-1], labels)
    l2n.extract_netlist()

    # A layout with no conductor gives no circuit at all. A net with several labels is named "A,B".
    circuit = l2n.netlist().top_circuit()
    tied = {rule: db.Region() for rule in taps}
    for net in circuit.each_net() if circuit else ():
        names = (net.name or "").split(",")
        for rule, tap in taps.items():
            if RAILS[rule] in names:
                tied[rule] += l2n.shapes_of_net(net, tap, True)
    return {rule: region.merged() for rule, region in tied.items()}


def _figure(rule, label, sources, ties, loose, dbu, subject=None):
    diffusion, tie = RULES[rule]
    if sources.is_empty():
        return Figure(label, "not applicable", reason=f"no {diffusion}")
    if ties.is_empty():
        reason = f"{subject or diffusion} but no {tie} on {RAILS[rule]}"
        if loose:
            reason += f" (taps that do not reach {RAILS[rule]}: {loose})"
        return Figure(label, "fail", reason=reason)
    distance, point = worst_distance(sources, ties, dbu)
    status = "fail" if distance > LIMIT_UM + 1e-9 else "pass"
    return Figure(label, status, round(distance, 4), (round(point[0], 3), round(point[1], 3)))


def _load_meta(path):
    try:
        return load_meta(path)
    except CheckError as error:
        raise RuleError(str(error)) from None


def _device_of(meta, source):
    unit = meta.get("unit") if isinstance(meta, dict) else None
    device = unit.get("device") if isinstance(unit, dict) else unit
    if not isinstance(device, str) or device not in (*EXPECTED, *PASSIVE):
        raise RuleError(f"metadata {source} names unit device {device!r}, not one of "
                        f"{', '.join([*EXPECTED, *PASSIVE])}")
    return device


def block_instances(meta, path):
    """(name, unit device, box in um) of every array instance of a block, the box moved into the block."""
    try:
        entries = block_entries(meta, path)
    except CheckError as error:
        raise RuleError(str(error)) from None
    found = []
    for index, entry in enumerate(entries):
        device = _device_of(entry["meta"], f"{path} instances[{index}] ({entry['name']})")
        left, bottom, right, top = entry["meta"]["bbox_um"]
        dx, dy = entry["displacement_um"]
        found.append((entry["name"], device, (left + dx, bottom + dy, right + dx, top + dy)))
    return found


def check(path, meta_path=None):
    """LU.b and LU.a figures of the top cell of one GDS file, with metadata from ../meta by default."""
    path = Path(path)
    layout = gds.read(path, RuleError)
    top = gds.single_top(layout, path, RuleError)
    if meta_path is None:
        meta_path = path.parent.parent / "meta" / f"{path.stem}.json"
    meta = _load_meta(meta_path)
    block = is_block(meta)
    if block:
        instances = block_instances(meta, meta_path)
        devices = {}
        for name, device, _ in instances:
            devices.setdefault(device, []).append(name)
    else:
        devices = {_device_of(meta, meta_path): []}

    # The gate is left in, because the channel counts as N+ Activ for these rules.
    activ = _region(layout, top, layers.ACTIV)
    psd = _region(layout, top, layers.PSD)
    nwell = _region(layout, top, layers.NWELL)
    poly = _region(layout, top, layers.GATPOLY)
    if activ.is_empty():
        if devices and set(devices) <= PASSIVE:
            reason = f"no Activ, as an array of {', '.join(sorted(devices))} units holds no diffusion"
            return Report(path, top.name, {"lu_b": Figure("lu_b", "not applicable", reason=reason)})
        raise RuleError(f"{path}: no Activ ({layers.ACTIV[0]}/{layers.ACTIV[1]}) in top cell {top.name}")

    # Diffusion that touches a gate is a source or drain, never a tie.
    gates = activ & poly
    taps = {
        "lu_b": ((activ & psd) - nwell).not_interacting(gates),
        "lu_a": ((activ & nwell) - psd).not_interacting(gates),
    }
    tied = _tied(layout, top, taps, block)

    # SUBSTRATE
    dbu = layout.dbu
    loose = (taps["lu_b"] - tied["lu_b"]).count()
    figures = {"lu_b": _figure("lu_b", "lu_b", activ - psd - nwell, tied["lu_b"], loose, dbu)}

    # EACH NWELL HOLDING P+
    wells = sorted(nwell.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
    holding = [(well, db.Region(well)) for well in wells if not (activ & psd & db.Region(well)).is_empty()]
    for number, (well, region) in enumerate(holding, 1):
        label = "lu_a" if number == 1 else f"lu_a_{number}"
        sources = activ & psd & region
        box = well.bbox().to_dtype(dbu)
        subject = (f"P+ Activ in the NWell at ({box.left:.3f}, {box.bottom:.3f}; "
                   f"{box.right:.3f}, {box.top:.3f})")
        ties = tied["lu_a"] & region
        loose = ((taps["lu_a"] & region) - ties).count()
        figures[label] = _figure("lu_a", label, sources, ties, loose, dbu, subject)

    for device, names in sorted(devices.items()):
        if device in PASSIVE:
            continue
        wanted = EXPECTED[device]
        owner = f"instances {', '.join(names)} of {device} units" if names else f"an array of {device} units"
        if wanted not in figures or figures[wanted].status == "not applicable":
            figures[wanted] = Figure(wanted, "fail", reason=f"no {RULES[wanted][0]}, which {owner} must have")

    if block:
        for label, figure in figures.items():
            if figure.point_um is not None:
                x, y = figure.point_um
                holding = [name for name, _, (left, bottom, right, upper) in instances
                           if left <= x <= right and bottom <= y <= upper]
                figures[label] = replace(figure, instance=", ".join(holding))
    return Report(path, top.name, figures)


# WIDE LINES

@dataclass(frozen=True)
class WideRule:
    name: str
    width_um: float  # a line wider than this is wide
    run_um: float  # the rule holds over a parallel run longer than this
    space_um: float  # a space equal to this passes


_WIDE_UPPER = {"Metal2": layers.METAL2, "Metal3": layers.METAL3, "Metal4": layers.METAL4, "Metal5": layers.METAL5}

# layer: GDS layer, search distance in um, rules
WIDE_LAYERS = {
    "Metal1": (layers.METAL1, 2.0, (WideRule("M1.e", 0.3, 1.0, 0.22), WideRule("M1.f", 10.0, 10.0, 0.6))),
    **{name: (spec, 2.0, (WideRule(f"M{name[-1]}.e", 0.39, 1.0, 0.24), WideRule(f"M{name[-1]}.f", 10.0, 10.0, 0.6)))
       for name, spec in _WIDE_UPPER.items()},
    "TopMetal2": (layers.TOPMETAL2, 10.0, (WideRule("TM2.bR", 5.0, 50.0, 5.0),)),
}

# Each facing direction is turned to face up, so only upward spaces are measured.
WIDE_ROTATIONS = (db.Trans.R0, db.Trans.R90, db.Trans.R180, db.Trans.R270)


@dataclass(frozen=True)
class WideFigure:
    layer: str
    status: str  # pass, fail or not applicable
    margin_um: float | None = None
    space_um: float | None = None
    run_um: float | None = None
    rule: WideRule | None = None
    point_um: tuple[float, float] | None = None
    reason: str = ""

    @property
    def failed(self):
        return self.status == "fail"

    def line(self, name):
        if self.margin_um is None:
            return f"{name} wide_space {self.layer}: {self.status}, {self.reason}"
        x, y = self.point_um
        return (f"{name} wide_space {self.layer}: least margin {self.margin_um:.3f} um "
                f"(space {self.space_um:.3f}, run {self.run_um:.3f}, limit {self.rule.space_um:g}, "
                f"{self.rule.name}) at ({x:.3f}, {y:.3f}), {self.status}")


def _wide_steps(value_um, dbu, path):
    steps = value_um / dbu
    if abs(steps - round(steps)) > 1e-6:
        raise RuleError(f"{path}: {value_um} um is off the {dbu} um database grid")
    return round(steps)


def _wide_part(metal, width):
    """Every point of the metal that a square wider than width fits around.

    Sizing runs on doubled coordinates, so an odd width stays on the grid. The opening of
    a Manhattan region has its corners on the region's own coordinates, so halving back is
    exact. A line exactly width wide erodes to nothing and is not wide.
    """
    doubled = metal.transformed(db.ICplxTrans(2.0))
    opened = doubled.sized(-width).sized(width)
    return opened.transformed(db.ICplxTrans(0.5)) & metal


def _wide_rows(edges):
    """Top and bottom edges as (y, left, right); the metal lies right of every edge."""
    tops, bottoms = [], []
    for edge in edges.each():
        if edge.p1.y != edge.p2.y:
            continue
        if edge.p1.x < edge.p2.x:
            tops.append((edge.p1.y, edge.p1.x, edge.p2.x))
        else:
            bottoms.append((edge.p1.y, edge.p2.x, edge.p1.x))
    return (np.array(tops, dtype=np.int64).reshape(-1, 3),
            np.array(bottoms, dtype=np.int64).reshape(-1, 3))


def _wide_facing(wide_tops, metal_tops):
    """The parts of the wide tops that are tops of the metal too, so nothing lies on them."""
    pieces = []
    for y, left, right in wide_tops:
        same = metal_tops[(metal_tops[:, 0] == y) & (metal_tops[:, 1] < right) & (metal_tops[:, 2] > left)]
        pieces.extend((y, max(left, low), min(right, high)) for _, low, high in same)
    return pieces


def _wide_spaces(pieces, bottoms, search):
    """Each run from a facing piece up to the first metal edge it sees, as (space, run, left, right, y)."""
    bottoms = bottoms[np.argsort(bottoms[:, 0], kind="stable")]
    for y, left, right in pieces:
        low, high = np.searchsorted(bottoms[:, 0], [y, y + search], side="right")
        near = bottoms[low:high]
        near = near[(near[:, 1] < right) & (near[:, 2] > left)]
        if not len(near):
            continue

        # first edge above each stretch between cuts
        cuts = np.unique(np.clip(np.concatenate(([left, right], near[:, 1], near[:, 2])), left, right))
        middles = (cuts[:-1] + cuts[1:]) / 2
        covers = (near[None, :, 1] < middles[:, None]) & (near[None, :, 2] > middles[:, None])
        heights = np.where(covers, near[None, :, 0], np.iinfo(np.int64).max)
        first = np.where(covers.any(axis=1), heights.argmin(axis=1), -1)

        # join stretches that see the same edge
        start = 0
        for index in range(1, len(first) + 1):
            if index < len(first) and first[index] == first[start]:
                continue
            if first[start] >= 0:
                space = int(near[first[start], 0] - y)
                yield space, int(cuts[index] - cuts[start]), int(cuts[start]), int(cuts[index]), int(y)
            start = index


def wide_pairs(metal, width, run, search, limit=0):
    """Every space beside a line wider than width over a run above run, as (space, run, x, y) in dbu.

    Width is the side of the largest square that fits in the metal around a point, so a line
    that is wide over part of its length is wide there only, and only that part counts for
    the run. The run is the length over which the wide edge and the facing edge project onto
    each other, less any part hidden behind other metal. Neighbouring stretches that are all
    closer than limit join into one run, so a facing edge that steps inside the limit is one
    run. A notch of one polygon counts as a space like any other. The point lies halfway
    across the least space, in doubled dbu.
    """
    wide = _wide_part(metal, width)
    pairs = []
    for turn in WIDE_ROTATIONS:
        metal_tops, bottoms = _wide_rows(metal.transformed(turn).edges())
        wide_tops = _wide_rows(wide.transformed(turn).edges())[0]
        back = turn.inverted()
        runs = []  # [space, length, left, right, y, least left, least right]
        for space, length, left, right, y in _wide_spaces(_wide_facing(wide_tops, metal_tops), bottoms, search):
            last = runs[-1] if runs else None
            if last and space < limit and last[0] < limit and (last[3], last[4]) == (left, y):
                if space < last[0]:
                    last[0], last[5], last[6] = space, left, right
                last[1] += length
                last[3] = right
            else:
                runs.append([space, length, left, right, y, left, right])
        for space, length, _, _, y, left, right in runs:
            if length > run:
                middle = back * db.Point(left + right, 2 * y + space)
                pairs.append((space, length, middle.x, middle.y))
    return pairs


def _wide_region(layout, top, spec):
    index = layout.find_layer(db.LayerInfo(*spec))
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def _wide_off_axis(metal):
    for edge in metal.edges().each():
        if edge.p1.x != edge.p2.x and edge.p1.y != edge.p2.y:
            return edge
    return None


def _wide_figure(name, metal, dbu, path):
    spec, search_um, branches = WIDE_LAYERS[name]
    if metal.is_empty():
        return WideFigure(name, "not applicable", reason=f"no {name} in the layout")
    edge = _wide_off_axis(metal)
    if edge is not None:
        raise RuleError(f"{path}: {name} has an edge off the axes at ({edge.p1.x * dbu:.3f}, "
                        f"{edge.p1.y * dbu:.3f}), which the wide-line check cannot measure")

    search = _wide_steps(search_um, dbu, path)
    worst = None
    for rule in branches:
        limit = _wide_steps(rule.space_um, dbu, path)
        width, run = _wide_steps(rule.width_um, dbu, path), _wide_steps(rule.run_um, dbu, path)
        for space, length, x, y in wide_pairs(metal, width, run, search, limit):
            key = (space - limit, x, y)
            if worst is None or key < worst[0]:
                worst = (key, space, length, rule)
    if worst is None:
        first = branches[0]
        if _wide_part(metal, _wide_steps(first.width_um, dbu, path)).is_empty():
            return WideFigure(name, "not applicable", reason=f"no line wider than {first.width_um:g} um")
        return WideFigure(name, "not applicable",
                          reason=f"no metal within {search_um:g} um of a line wider than "
                                 f"{first.width_um:g} um over a run above {first.run_um:g} um")

    (margin, x, y), space, run, rule = worst
    return WideFigure(name, "fail" if margin < 0 else "pass", round(margin * dbu, 6),
                      round(space * dbu, 6), round(run * dbu, 6), rule,
                      (round(x * dbu / 2, 4), round(y * dbu / 2, 4)))


def check_wide(path):
    """Least margin beside wide lines on every metal of the top cell of one GDS file."""
    path = Path(path)
    layout = gds.read(path, RuleError)
    top = gds.single_top(layout, path, RuleError)

    metals = {name: _wide_region(layout, top, spec) for name, (spec, _, _) in WIDE_LAYERS.items()}
    if all(metal.is_empty() for metal in metals.values()):
        raise RuleError(f"{path}: no metal from Metal1 to TopMetal2 in top cell {top.name}")

    figures = {name: _wide_figure(name, metal, layout.dbu, path) for name, metal in metals.items()}
    return Report(path, top.name, figures)


# COMMAND LINE

def report_all(paths, measure, rule):
    """Print every figure of every file and one verdict line; a file that can't be measured fails."""
    passed = True
    for path in paths:
        try:
            report = measure(path)
        except RuleError as error:
            print(error, file=sys.stderr)
            passed = False
            continue
        except Exception as error:
            # An unforeseen error is a failure of that file, never a silent pass.
            print(f"{path}: unexpected {type(error).__name__}: {error}", file=sys.stderr)
            passed = False
            continue
        for figure in report.figures.values():
            print(figure.line(report.name))
        passed = passed and report.passed

    print(f"{rule} PASS" if passed else f"{rule} FAIL")
    return 0 if passed else 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rocksalt.checks.rules")
    parser.add_argument("--wide", action="store_true", help="space beside wide metal lines instead of LU")
    parser.add_argument("gds", nargs="+", type=Path)
    parser.add_argument("--meta", type=Path, help="folder of the cells' metadata (default: ../meta beside each GDS)")
    args = parser.parse_args(argv)
    if args.wide:
        return report_all(args.gds, check_wide, "WIDE")
    return report_all(args.gds, lambda path: check(path, args.meta / f"{path.stem}.json" if args.meta else None),
                      "LU")


if __name__ == "__main__":
    sys.exit(main())
