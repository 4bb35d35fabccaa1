"""Latch-up tie distances LU.a and LU.b, measured at every point of the diffusion."""

import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import numpy as np

from .. import gds, layers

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

    @property
    def failed(self):
        return self.status == "fail"

    def line(self, name):
        if self.distance_um is None:
            return f"{name} {self.rule}: {self.status}, {self.reason}"
        x, y = self.point_um
        return (f"{name} {self.rule}_um = {self.distance_um:.3f} at ({x:.3f}, {y:.3f}), "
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


def _tied(layout, top, taps):
    """The tap polygons of each rule that reach the rule's rail through Cont and the metal stack.

    A tap polygon counts whole once any of its contacts reaches the rail. The rule text measures
    to the tie, and the kit's maximal deck also takes an ntap as the whole tap shape that covers
    a contact. A long tap with a single contact therefore counts in full. The tiler contacts every
    tap along its whole length, and a tap with no contact on the rail is no tie at all.
    """
    l2n = db.LayoutToNetlist(top.name, layout.dbu)
    specs = (layers.GATPOLY, layers.CONT, layers.METAL1, layers.VIA1, layers.METAL2, layers.VIA2, layers.METAL3)
    poly, cont, *stack = conductors = [_region(layout, top, spec) for spec in specs]
    labels = _texts(layout, top, layers.METAL3_TEXT)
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


def unit_device(path):
    """The unit device that a cell's metadata names, which sets the figures it must give."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"metadata {path} does not exist")
    try:
        meta = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise RuleError(f"metadata {path} is not JSON ({error})") from None
    unit = meta.get("unit") if isinstance(meta, dict) else None
    device = unit.get("device") if isinstance(unit, dict) else unit
    if not isinstance(device, str) or device not in EXPECTED:
        raise RuleError(f"metadata {path} names unit device {device!r}, not one of {', '.join(EXPECTED)}")
    return device


def check(path, meta_path=None):
    """LU.b and LU.a figures of the top cell of one GDS file, with metadata from ../meta by default."""
    path = Path(path)
    layout = gds.read(path, RuleError)
    top = gds.single_top(layout, path, RuleError)
    if meta_path is None:
        meta_path = path.parent.parent / "meta" / f"{path.stem}.json"
    device = unit_device(meta_path)

    # The gate is left in, because the channel counts as N+ Activ for these rules.
    activ = _region(layout, top, layers.ACTIV)
    psd = _region(layout, top, layers.PSD)
    nwell = _region(layout, top, layers.NWELL)
    poly = _region(layout, top, layers.GATPOLY)
    if activ.is_empty():
        raise RuleError(f"{path}: no Activ ({layers.ACTIV[0]}/{layers.ACTIV[1]}) in top cell {top.name}")

    # Diffusion that touches a gate is a source or drain, never a tie.
    gates = activ & poly
    taps = {
        "lu_b": ((activ & psd) - nwell).not_interacting(gates),
        "lu_a": ((activ & nwell) - psd).not_interacting(gates),
    }
    tied = _tied(layout, top, taps)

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

    wanted = EXPECTED[device]
    if wanted not in figures or figures[wanted].status == "not applicable":
        figures[wanted] = Figure(wanted, "fail", reason=f"no {RULES[wanted][0]}, which an array of "
                                                        f"{device} units must have")
    return Report(path, top.name, figures)


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rocksalt.checks.rules")
    parser.add_argument("gds", nargs="+", type=Path)
    parser.add_argument("--meta", type=Path, help="folder of the cells' metadata (default: ../meta beside each GDS)")
    args = parser.parse_args(argv)

    passed = True
    for path in args.gds:
        try:
            report = check(path, args.meta / f"{path.stem}.json" if args.meta else None)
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

    print("LU PASS" if passed else "LU FAIL")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
