"""Centroid and guard-ring checker: devices extracted from the GDS against the pattern metadata."""

import argparse
import itertools
import json
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from ..pattern import PatternError, parse
from .. import gds

TOLERANCE_UM = 0.01

ACTIV, PSD, NWELL, GATPOLY, CONT = (1, 0), (14, 0), (31, 0), (5, 0), (6, 0)
METAL1, VIA1, METAL2, VIA2, METAL3, METAL3_TEXT = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (30, 25)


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
class Report:
    cell: str
    faults: list = field(default_factory=list)
    centroids: dict = field(default_factory=dict)
    worst: tuple = None  # (distance, label, label)

    @property
    def passed(self):
        return not self.faults


def read_meta(path):
    path = Path(path)
    if not path.exists():
        raise CheckError(f"metadata {path} is missing")
    try:
        meta = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise CheckError(f"metadata {path} is not JSON: {error}") from None
    needed = {"cell", "pattern", "ratio", "series", "labels", "devices", "rail", "ring", "unit"}
    if not isinstance(meta, dict) or needed - set(meta):
        missing = sorted(needed - set(meta)) if isinstance(meta, dict) else sorted(needed)
        raise CheckError(f"metadata {path} lacks {', '.join(missing)}")
    return meta


def read_layout(path):
    layout = gds.read(path, CheckError)
    gds.single_top(layout, path, CheckError)
    return layout


def extract(layout):
    """MOS elements of the flattened top cell, each with its nets and gate centre."""
    top = layout.top_cell()
    top.flatten(True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def make(spec, name):
        return l2n.make_layer(layout.layer(*spec), name)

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
    taps = (activ - well) & implant, (activ & well) - implant
    for index, tap in enumerate(taps):
        l2n.register(tap, f"tap{index}")

    for layer in (poly, cont, metal1, via1, metal2, via2, metal3, *diffusions, *taps):
        l2n.connect(layer)
    for layer in (poly, *diffusions, *taps):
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
    return elements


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
        if len(members) == 2:
            parent[root(members[0])] = root(members[1])
        else:
            loose.append((node, members))
    groups = {}
    for index in range(len(elements)):
        groups.setdefault(root(index), []).append(elements[index])
    return list(groups.values()), loose


def ring_faults(layout, meta, centres):
    """The ring must be one closed loop, with exactly one hole holding every gate."""
    top = layout.top_cell()

    def region(spec):
        index = layout.find_layer(*spec)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index)).merged()

    activ, implant, well, metal1 = region(ACTIV), region(PSD), region(NWELL), region(METAL1)
    kind = meta["ring"]["kind"]
    if kind == "ptap":
        layers_to_check = {"Activ": (activ & implant) - well, "pSD": implant - well, "Metal1": metal1}
    elif kind == "ntap":
        layers_to_check = {"Activ": (activ & well) - implant, "Metal1": metal1}
    else:
        return [f"ring kind {kind!r} is neither ptap nor ntap"]

    dbu = layout.dbu
    points = [db.Point(round(x / dbu), round(y / dbu)) for x, y in centres]
    faults = []
    loops = {}
    for name, shapes in layers_to_check.items():
        found = []
        for polygon in shapes.each():
            if polygon.holes() == 0:
                continue
            holes = [db.Polygon(list(polygon.each_point_hole(i))) for i in range(polygon.holes())]
            holding = [hole for hole in holes if all(hole.inside(p) for p in points)]
            if holding:
                found.append((polygon, len(holes)))
        if len(found) != 1:
            faults.append(f"ring on {name}: {len(found)} closed loops enclose every device, not 1")
        elif found[0][1] != 1:
            faults.append(f"ring on {name}: the loop has {found[0][1]} holes, not 1")
        else:
            loops[name] = found[0][0]

    if kind == "ntap" and "Activ" in loops:
        ring = db.Region(loops["Activ"])
        if not (ring - well).is_empty():
            faults.append("ntap ring leaves the NWell")
        if not (ring & implant).is_empty():
            faults.append("ntap ring carries pSD")
    return faults


def check(gds, meta_path, tolerance=TOLERANCE_UM):
    meta = read_meta(meta_path)
    layout = read_layout(gds)
    report = Report(cell=meta["cell"])
    try:
        pattern = parse(meta["pattern"], meta["ratio"], meta["series"])
    except PatternError as error:
        raise CheckError(f"metadata {meta_path}: {error}") from None
    rail = meta["rail"]
    devices = meta["devices"]
    series = pattern.series

    elements = extract(layout)
    if not elements:
        report.faults.append("no MOS device found in the layout")
        return report
    groups, loose = chains(elements)
    for node, members in loose:
        report.faults.append(f"an unlabelled node joins {len(members)} elements, so no chain can be formed")

    by_label = {label: [] for label in pattern.labels}
    dummies = []
    for chain in groups:
        gates = {element.gate for element in chain}
        ends = [end for element in chain for end in element.ends if end is not None]
        where = "(%.3f, %.3f)" % chain[0].centre
        if len(gates) != 1 or None in gates:
            report.faults.append(f"chain at {where} has gates on {sorted(map(str, gates))}")
            continue
        gate = gates.pop()
        if all(end == rail for end in ends) and gate == rail and len(chain) == 1:
            dummies.append(chain)
            continue
        matches = [label for label in pattern.labels
                   if devices[label]["g"] == gate and sorted(ends) == sorted([devices[label]["d"], devices[label]["s"]])]
        if len(matches) != 1:
            report.faults.append(f"chain at {where} with ends {ends} and gate {gate} matches "
                                 f"{len(matches)} devices of the pattern")
            continue
        by_label[matches[0]].append(chain)

    for label, found in by_label.items():
        wanted = pattern.count(label)
        if len(found) != wanted:
            report.faults.append(f"device {label}: {len(found)} units in the layout, {wanted} in the pattern")
        short = [len(chain) for chain in found if len(chain) != series]
        if short:
            report.faults.append(f"device {label}: chains of {short} elements where series is {series}")
    if len(dummies) != pattern.count("D") * series:
        report.faults.append(f"dummies: {len(dummies)} elements in the layout, "
                             f"{pattern.count('D') * series} in the pattern")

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

    report.faults += ring_faults(layout, meta, [e.centre for e in elements])
    return report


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
            report = check(gds, meta)
        except CheckError as error:
            print(f"{name}: cannot check: {error}")
            failed = True
            continue
        worst = f", worst pair {report.worst[1]}-{report.worst[2]} {report.worst[0]:.4f} um" if report.worst else ""
        shown = " ".join(f"{label}=({x:.3f}, {y:.3f})" for label, (x, y) in sorted(report.centroids.items()))
        print(f"{name}: centroids {shown}{worst}")
        for fault in report.faults:
            print(f"{name}: FAIL {fault}")
        failed |= not report.passed
    print("CENTROID FAIL" if failed else "CENTROID PASS")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
