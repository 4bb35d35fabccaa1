import json
import math
import re
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from rocksalt.blocks import Block, BlockError, Placement, tail_n
from rocksalt.build import build
from rocksalt.checks import centroid, rules
from rocksalt.compiler import layers
from rocksalt.primitives import mirror_n, tail_bottom, tail_top


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    build([tail_n(), tail_bottom(), tail_top()], out)
    return out


def copy(built, folder, name="tail_n"):
    """GDS and metadata of one built cell copied into folder/gds and folder/meta."""
    paths = []
    for sub, suffix in (("gds", "gds"), ("meta", "json")):
        (folder / sub).mkdir(exist_ok=True)
        paths.append(Path(shutil.copy(built / sub / f"{name}.{suffix}", folder / sub / f"{name}.{suffix}")))
    return tuple(paths)


def read_meta(path):
    return json.loads(path.read_text())


def write_meta(path, meta):
    path.write_text(json.dumps(meta))


def entry(meta, name):
    return next(item for item in meta["instances"] if item["name"] == name)


def edit(path, change):
    layout = db.Layout()
    layout.read(str(path))
    change(layout)
    layout.write(str(path))


def reshape(cell, spec, change):
    """The polygons of one layer of cell replaced by change(region); texts stay."""
    shapes = cell.shapes(cell.layout().layer(*spec))
    texts = [shape.text for shape in shapes.each() if shape.is_text()]
    region = change(db.Region(shapes))
    shapes.clear()
    shapes.insert(region)
    for text in texts:
        shapes.insert(text)


def dbox(layout, *corners):
    return db.Region(db.DBox(*corners).to_itype(layout.dbu))


def block_lines(capsys, build_folder, *cells):
    status = centroid.main([*cells, "--build", str(build_folder)])
    return status, capsys.readouterr().out.splitlines()


# LAYOUT MUTATIONS

def cut_ring_corner(meta, name):
    ring = entry(meta, name)["meta"]["ring"]
    left, bottom, _, _ = ring["outer_um"]
    inner_left, inner_bottom, _, _ = ring["inner_um"]

    def change(layout):
        cell = layout.cell(entry(meta, name)["cell"])
        gone = dbox(layout, left - 1, bottom - 1, inner_left, inner_bottom)
        for spec in (layers.ACTIV, layers.PSD, layers.METAL1):
            reshape(cell, spec, lambda region: region - gone)
    return change


def drop_ring_contacts(meta, name):
    ring = entry(meta, name)["meta"]["ring"]

    def change(layout):
        strip = dbox(layout, *ring["outer_um"]) - dbox(layout, *ring["inner_um"])
        reshape(layout.cell(entry(meta, name)["cell"]), layers.CONT, lambda region: region - strip)
    return change


def swap_columns(meta, name, first, second):
    """Everything inside the ring in two columns of the top row traded, units and their local wiring."""
    inner = entry(meta, name)["meta"]
    pitch = inner["pitch_um"][0]
    _, bottom, _, top = inner["ring"]["inner_um"]
    centre = {unit["column"]: unit["gate_centres_um"][0][0] for unit in inner["units"] if unit["row"] == 0}

    def change(layout):
        cell = layout.cell(entry(meta, name)["cell"])
        cell.flatten(True)
        one = dbox(layout, centre[first] - pitch / 2, bottom, centre[first] + pitch / 2, top)
        two = dbox(layout, centre[second] - pitch / 2, bottom, centre[second] + pitch / 2, top)
        step = round((centre[second] - centre[first]) / layout.dbu)
        for index in layout.layer_indexes():
            spec = (layout.get_info(index).layer, layout.get_info(index).datatype)
            reshape(cell, spec, lambda region: (region - one - two) + (region & one).moved(step, 0)
                    + (region & two).moved(-step, 0))
    return change


def remove_instance(cell_name):
    """The instance and its cell both gone, as a build that never placed the array would write it."""
    def change(layout):
        top = layout.top_cell()
        for inst in [inst for inst in top.each_inst() if inst.cell.name == cell_name]:
            inst.delete()
        layout.prune_cell(layout.cell(cell_name).cell_index(), -1)
    return change


def place_instance(cell_name, trans):
    def change(layout):
        for inst in layout.top_cell().each_inst():
            if inst.cell.name == cell_name:
                inst.trans = trans
    return change


# CENTROID CHECKER

def test_tail_passes_instance_by_instance(built, tmp_path, capsys):
    copy(built, tmp_path)
    status, lines = block_lines(capsys, tmp_path, "tail_n")
    assert status == 0
    assert lines[-2:] == ["tail_n: PASS, every array instance passes (xbottom, xtop)", "CENTROID PASS"]
    # The centroids of A lie halfway between the inner ring sides, in the instance's own
    # coordinates: (3.3 + 98.08) / 2 = 50.69 um for xbottom and (3.9 + 18.52) / 2 = 11.21 um for xtop.
    assert lines[0].startswith("tail_n/xbottom: centroids A=(50.690, ")
    assert lines[1].startswith("tail_n/xtop: centroids A=(11.210, ")


def test_instance_reads_like_its_array_alone(built, tmp_path):
    block = centroid.check_block(*copy(built, tmp_path))
    for name, alone in (("xbottom", "tail_n_bottom"), ("xtop", "tail_n_top")):
        own = centroid.check(*copy(built, tmp_path, alone))
        report = next(instance.report for instance in block.instances if instance.name == name)
        assert report.passed and own.passed
        assert report.centroids == own.centroids
        assert report.tie_gap == own.tie_gap


def test_plain_array_is_not_taken_for_a_block(built, tmp_path):
    report = centroid.check_cell(*copy(built, tmp_path, "tail_n_top"))
    assert isinstance(report, centroid.Report) and report.passed


@pytest.mark.parametrize("failing, passing", [("xbottom", "xtop"), ("xtop", "xbottom")])
def test_ring_corner_cut_in_one_instance(built, tmp_path, capsys, failing, passing):
    gds, meta_path = copy(built, tmp_path)
    edit(gds, cut_ring_corner(read_meta(meta_path), failing))
    status, lines = block_lines(capsys, tmp_path, "tail_n")
    assert status == 1
    opened = [line.split(": open when shrunk")[0] for line in lines if "open when shrunk" in line]
    assert opened == [f"tail_n/{failing}: FAIL ring on {layer}" for layer in ("Activ", "pSD", "Metal1")]
    assert (f"tail_n/{failing}: FAIL ring on Activ: open when shrunk by 0.299 um, just under half its "
            f"0.600 um width") in lines
    assert not any(line.startswith(f"tail_n/{passing}: FAIL") for line in lines)
    assert f"tail_n: FAIL, failing array instances: {failing}" in lines


def test_ring_contacts_deleted_in_one_instance(built, tmp_path):
    gds, meta_path = copy(built, tmp_path)
    edit(gds, drop_ring_contacts(read_meta(meta_path), "xtop"))
    block = centroid.check_block(gds, meta_path)
    bottom, top = block.instances
    assert bottom.passed
    sides = [fault.split(" um of the ")[1].split()[0] for fault in top.report.faults]
    assert sides == ["bottom", "top", "left", "right"]


def test_swapped_units_in_one_instance(built, tmp_path, capsys):
    # DABBAD drawn as DBABAD puts A at columns 3 and 5 and B at 2 and 4, one 2.28 um pitch apart.
    gds, meta_path = copy(built, tmp_path)
    meta = read_meta(meta_path)
    assert entry(meta, "xtop")["meta"]["pitch_um"][0] == 2.28
    edit(gds, swap_columns(meta, "xtop", 1, 2))
    status, lines = block_lines(capsys, tmp_path, "tail_n")
    assert status == 1
    assert "tail_n/xtop: FAIL centroids of A and B are 2.2800 um apart (at most 0.01 um)" in lines
    assert "tail_n/xtop: FAIL row 1, column 2 holds B where the pattern has A" in lines
    assert not any(line.startswith("tail_n/xbottom: FAIL") for line in lines)


@pytest.mark.parametrize("axis", [0, 1])
def test_displacement_off_by_one_micron(built, tmp_path, capsys, axis):
    gds, meta_path = copy(built, tmp_path)
    meta = read_meta(meta_path)
    entry(meta, "xtop")["displacement_um"][axis] += 1.0
    write_meta(meta_path, meta)
    wanted = ["(105.380, 0.000)", "(104.380, 1.000)"][axis]
    status, lines = block_lines(capsys, tmp_path, "tail_n")
    assert status == 1
    assert (f"tail_n/xtop: FAIL cannot check: top cell tail_n holds no unrotated, unmirrored instance of "
            f"tail_n_top at {wanted}; tail_n_top is placed (104.380, 0.000) r0") in lines
    assert ("tail_n: FAIL top cell tail_n places tail_n_top at (104.380, 0.000) r0, which no instance entry "
            "of the metadata describes") in lines
    assert not any(line.startswith("tail_n/xbottom: FAIL") for line in lines)


@pytest.mark.parametrize("trans, seen", [
    (db.Trans(db.Vector(105380, 0)), "(105.380, 0.000) r0"),
    (db.Trans(db.Trans.R180, db.Vector(104380 + 22420, 17100)), "(126.800, 17.100) r180"),
    (db.Trans(db.Trans.M90, db.Vector(104380 + 22420, 0)), "(126.800, 0.000) m90"),
])
def test_instance_moved_turned_or_mirrored_in_the_layout(built, tmp_path, trans, seen):
    gds, meta_path = copy(built, tmp_path)
    edit(gds, place_instance("tail_n_top", trans))
    block = centroid.check_block(gds, meta_path)
    top = block.instances[1]
    assert top.report is None
    assert top.error.endswith(f"tail_n_top is placed {seen}")
    assert block.instances[0].passed
    assert not block.passed


def test_instance_removed_from_the_layout(built, tmp_path, capsys):
    gds, meta_path = copy(built, tmp_path)
    edit(gds, remove_instance("tail_n_top"))
    status, lines = block_lines(capsys, tmp_path, "tail_n")
    assert status == 1
    assert ("tail_n/xtop: FAIL cannot check: top cell tail_n holds no unrotated, unmirrored instance of "
            "tail_n_top at (104.380, 0.000); tail_n_top is placed nowhere") in lines
    assert lines[-2:] == ["tail_n: FAIL, failing array instances: xtop", "CENTROID FAIL"]


def test_instance_the_metadata_leaves_out(built, tmp_path):
    gds, meta_path = copy(built, tmp_path)
    meta = read_meta(meta_path)
    meta["instances"] = [entry(meta, "xbottom")]
    write_meta(meta_path, meta)
    block = centroid.check_block(gds, meta_path)
    assert block.instances[0].passed
    assert block.faults == ["top cell tail_n places tail_n_top at (104.380, 0.000) r0, "
                            "which no instance entry of the metadata describes"]
    assert not block.passed


@pytest.mark.parametrize("shift, overlap", [(-3.0, True), (-2.99, False)])
def test_arrays_that_touch(built, tmp_path, shift, overlap):
    # The bounding boxes of the two arrays stand 3 um apart, so at -3 um they meet.
    gds, meta_path = copy(built, tmp_path)
    meta = read_meta(meta_path)
    entry(meta, "xtop")["displacement_um"][0] += shift
    write_meta(meta_path, meta)
    edit(gds, place_instance("tail_n_top", db.Trans(db.Vector(104380 + round(shift * 1000), 0))))
    bottom, top = centroid.check_block(gds, meta_path).instances
    reaching = [fault for fault in top.report.faults if fault.startswith("shapes of")]
    assert reaching == (["shapes of tail_n_bottom at (0.000, 0.000) r0 reach into the box of this instance"]
                        if overlap else [])
    assert any(fault.startswith("shapes of tail_n_top") for fault in bottom.report.faults) == overlap


def no_instances(meta):
    del meta["instances"]


def empty_instances(meta):
    meta["instances"] = []


def instance_not_an_object(meta):
    meta["instances"][1] = "xtop"


def instance_without_displacement(meta):
    del meta["instances"][1]["displacement_um"]


def instance_without_meta(meta):
    meta["instances"][1]["meta"] = None


def repeated_name(meta):
    meta["instances"][1]["name"] = "xbottom"


def other_cell(meta):
    meta["instances"][1]["cell"] = "tail_n_bottom"


def flat_box(meta):
    meta["instances"][1]["meta"]["bbox_um"] = [0, 0, 0, 17.1]


@pytest.mark.parametrize("spoil, words", [
    (no_instances, "block tail_n lists no array instances"),
    (empty_instances, "block tail_n lists no array instances"),
    (instance_not_an_object, "instances[1] is not an object"),
    (instance_without_displacement, "instances[1] (xtop): displacement_um must be [dx, dy]"),
    (instance_without_meta, "instances[1] (xtop) has no meta of its array"),
    (repeated_name, "instances[1] (xbottom) repeats the name xbottom"),
    (other_cell, "instances[1] (xtop) places cell tail_n_bottom but its meta describes 'tail_n_top'"),
    (flat_box, "instances[1] (xtop): meta.bbox_um must be [left, bottom, right, top]"),
])
def test_garbled_block_metadata_fails(built, tmp_path, capsys, spoil, words):
    gds, meta_path = copy(built, tmp_path)
    meta = read_meta(meta_path)
    spoil(meta)
    write_meta(meta_path, meta)
    with pytest.raises(centroid.CheckError, match=re.escape(words)):
        centroid.check_block(gds, meta_path)
    status, lines = block_lines(capsys, tmp_path, "tail_n")
    assert status == 1
    assert lines[0].startswith("tail_n: FAIL cannot check: metadata ") and words in lines[0]
    with pytest.raises(rules.RuleError, match="tail_n.json"):
        rules.check(gds)


def test_instance_metadata_missing_a_key(built, tmp_path, capsys):
    gds, meta_path = copy(built, tmp_path)
    meta = read_meta(meta_path)
    del entry(meta, "xtop")["meta"]["units"]
    write_meta(meta_path, meta)
    status, lines = block_lines(capsys, tmp_path, "tail_n")
    assert status == 1
    assert f"tail_n/xtop: FAIL cannot check: metadata {meta_path} instance xtop lacks units" in lines


def test_one_placement_claimed_twice(built, tmp_path):
    gds, meta_path = copy(built, tmp_path)
    meta = read_meta(meta_path)
    meta["instances"][0] = {**entry(meta, "xtop"), "name": "xfirst"}
    write_meta(meta_path, meta)
    block = centroid.check_block(gds, meta_path)
    assert [instance.passed for instance in block.instances] == [True, False]
    assert block.instances[1].error == "the instance of tail_n_top at (104.380, 0.000) is already the one of entry xfirst"
    assert block.faults == ["top cell tail_n places tail_n_bottom at (0.000, 0.000) r0, "
                            "which no instance entry of the metadata describes"]


@pytest.mark.parametrize("spoil, words", [
    (lambda path: path.unlink(), "tail_n.gds does not exist"),
    (lambda path: path.write_bytes(path.read_bytes()[: path.stat().st_size // 2]), "tail_n.gds cannot be read"),
])
def test_block_layout_missing_or_truncated(built, tmp_path, capsys, spoil, words):
    gds, _ = copy(built, tmp_path)
    spoil(gds)
    status, lines = block_lines(capsys, tmp_path, "tail_n")
    assert status == 1
    assert lines[0].startswith("tail_n: FAIL cannot check: GDS file ") and words in lines[0]


def test_top_cell_of_another_name(built, tmp_path):
    gds, meta_path = copy(built, tmp_path)
    edit(gds, lambda layout: layout.rename_cell(layout.top_cell().cell_index(), "other_block"))
    with pytest.raises(centroid.CheckError, match="has top cell other_block"):
        centroid.check_block(gds, meta_path)


# LATCH-UP

def test_tail_lu_against_the_ring(built, tmp_path):
    # The worst N+ point lies in xtop and its nearest tie is the inner left side of xtop's
    # ring, at 104.38 + 3.9 = 108.28 um in the block.
    gds, meta_path = copy(built, tmp_path)
    figure = rules.check(gds).figures["lu_b"]
    assert figure.status == "pass" and figure.instance == "xtop"
    x, y = figure.point_um
    ring = [104.38 + 3.9, 0.7, 104.38 + 18.52, 16.4]
    assert figure.distance_um == pytest.approx(min(x - ring[0], y - ring[1], ring[2] - x, ring[3] - y), abs=0.002)
    assert figure.distance_um == pytest.approx(rules.check(copy(built, tmp_path, "tail_n_top")[0])
                                               .figures["lu_b"].distance_um, abs=1e-9)


def test_lu_names_the_instance(built, tmp_path, capsys):
    copy(built, tmp_path)
    assert rules.main([str(tmp_path / "gds" / "tail_n.gds")]) == 0
    first, last = capsys.readouterr().out.splitlines()
    assert re.fullmatch(r"tail_n lu_b_um = 7\.010 at \(\d+\.\d{3}, \d+\.\d{3}\) in xtop, limit 20, pass", first)
    assert last == "LU PASS"


def via3_under(meta, name, port):
    """The Via3 that joins one instance's port strap to its Metal4 stub, removed from the top cell."""
    left, bottom, right, top = entry(meta, name)["meta"]["ports"][port]
    dx, dy = entry(meta, name)["displacement_um"]

    def change(layout):
        reshape(layout.top_cell(), layers.VIA3,
                lambda region: region - dbox(layout, left + dx, bottom + dy, right + dx, top + dy))
    return change


def test_ties_cut_off_from_the_block_rail(built, tmp_path):
    # Without the Via3 on xtop's VSS strap, xtop's ring reaches only xtop's own Metal3 VSS
    # label, which LVS joins to the block's VSS through the substrate. LU must not count it.
    # The nearest tie is then the top right corner of xbottom's ring.
    gds, meta_path = copy(built, tmp_path)
    meta = read_meta(meta_path)
    edit(gds, via3_under(meta, "xtop", "VSS"))
    figure = rules.check(gds).figures["lu_b"]
    assert figure.failed and figure.instance == "xtop"
    _, _, right, top = entry(meta, "xbottom")["meta"]["ring"]["outer_um"]
    x, y = figure.point_um
    assert figure.distance_um == pytest.approx(math.hypot(x - right, y - top), abs=0.002)
    assert figure.distance_um > 20


def test_block_label_is_the_rail(built, tmp_path):
    gds, meta_path = copy(built, tmp_path)

    def unlabel(layout):
        layout.top_cell().shapes(layout.layer(*layers.METAL5_TEXT)).clear()
    edit(gds, unlabel)
    figure = rules.check(gds).figures["lu_b"]
    assert figure.failed
    assert figure.reason == "N+ Activ outside an NWell but no pSD substrate tie on VSS (taps that do not reach VSS: 5)"


def test_ring_contacts_deleted_fail_lu(built, tmp_path):
    gds, meta_path = copy(built, tmp_path)
    edit(gds, drop_ring_contacts(read_meta(meta_path), "xtop"))
    figure = rules.check(gds).figures["lu_b"]
    assert figure.failed and figure.instance == "xtop"


def test_expected_figures_are_the_union_of_instances(built, tmp_path):
    gds, meta_path = copy(built, tmp_path)
    meta = read_meta(meta_path)
    entry(meta, "xtop")["meta"]["unit"]["device"] = "pmosHV"
    write_meta(meta_path, meta)
    report = rules.check(gds)
    assert report.figures["lu_b"].status == "pass"
    assert report.figures["lu_a"].failed
    assert report.figures["lu_a"].reason == ("no P+ Activ inside an NWell, which instances xtop of pmosHV "
                                             "units must have")


def test_instance_without_a_unit_device_fails(built, tmp_path):
    gds, meta_path = copy(built, tmp_path)
    meta = read_meta(meta_path)
    del entry(meta, "xbottom")["meta"]["unit"]
    write_meta(meta_path, meta)
    with pytest.raises(rules.RuleError, match=re.escape("instances[0] (xbottom) names unit device None")):
        rules.check(gds)


# WIDE LINES

def test_tail_wide_metal5_by_hand(built, tmp_path):
    # The 1.0 um VSS track stands 0.6 um above the 0.3 um OUT track, margin 0.6 - 0.24 = 0.36 um.
    # The OUT track runs from 0 to the centre of xtop's OUT strap, 104.38 + 1.35, plus 0.15 um.
    gds, meta_path = copy(built, tmp_path)
    tracks = read_meta(meta_path)["tracks_um"]
    space = (tracks["VSS"][0] - tracks["VSS"][1] / 2) - (tracks["OUT"][0] + tracks["OUT"][1] / 2)
    assert space == pytest.approx(0.6, abs=1e-9)
    figure = rules.check_wide(gds).figures["Metal5"]
    assert (figure.status, figure.rule.name) == ("pass", "M5.e")
    assert figure.margin_um == pytest.approx(0.36, abs=1e-9)
    assert figure.run_um == pytest.approx(105.88, abs=1e-9)
    assert figure.point_um == pytest.approx((52.94, 19.6), abs=1e-9)


def test_tail_wide_reads_inside_the_arrays(built, tmp_path):
    block = rules.check_wide(copy(built, tmp_path)[0]).figures
    alone = [rules.check_wide(copy(built, tmp_path, name)[0]).figures for name in ("tail_n_bottom", "tail_n_top")]
    assert block["Metal1"].margin_um == min(figures["Metal1"].margin_um for figures in alone)


@pytest.mark.parametrize("space, status", [(0.235, "fail"), (0.24, "pass")])
def test_metal5_beside_the_supply_track(built, tmp_path, space, status):
    # A 1.1 um Metal5 piece under the right end of the VSS track, clear of the OUT track's end at 105.88 um.
    gds, meta_path = copy(built, tmp_path)
    centre, width = read_meta(meta_path)["tracks_um"]["VSS"]
    below = centre - width / 2 - space

    def add(layout):
        layout.top_cell().shapes(layout.layer(*layers.METAL5)).insert(
            db.DBox(105.98, below - 0.3, 107.08, below).to_itype(layout.dbu))
    edit(gds, add)
    figure = rules.check_wide(gds).figures["Metal5"]
    assert figure.status == status
    assert figure.margin_um == pytest.approx(space - 0.24, abs=1e-9)


# BLOCK ASSEMBLER

def twin():
    mirror = mirror_n()
    return Block(name="twin", ports=("IN", "OUT", "OUT2", "VSS"), placements=(
        Placement("xleft", mirror, {"IN": "IN", "OUT": "OUT", "VSS": "VSS"}),
        Placement("xright", mirror, {"IN": "IN", "OUT": "OUT2", "VSS": "VSS"}),
    ))


def block_body(text, name):
    lines = text.splitlines()
    return lines[lines.index(next(line for line in lines if line.startswith(f".subckt {name} "))) + 1:
                 lines.index(f".ends {name}")]


@pytest.mark.parametrize("make, primitives, body", [
    (twin, ["mirror_n"], ["xleft IN OUT VSS mirror_n", "xright IN OUT2 VSS mirror_n"]),
    (tail_n, ["tail_n_bottom", "tail_n_top"],
     ["xbottom IBIAS XREF XOUT VSS tail_n_bottom", "xtop IBIAS OUT XREF XOUT VSS tail_n_top"]),
])
def test_block_netlist(make, primitives, body):
    block = make()
    text = block.netlist()
    for name in primitives:
        assert len(re.findall(rf"^\.subckt {name} ", text, re.MULTILINE)) == 1
    assert block_body(text, block.name) == body
    assert not re.search(r"\bm\s*=", text, re.IGNORECASE)


def netted(placement, **nets):
    return Placement(placement.name, placement.primitive, nets)


def repeated_names(block):
    bottom, top = block.placements
    return Block(block.name, block.ports, (bottom, Placement("xbottom", top.primitive, top.nets)))


def port_left_out(block):
    bottom, top = block.placements
    nets = {port: net for port, net in top.nets.items() if port != "XOUT"}
    return Block(block.name, block.ports, (bottom, netted(top, **nets)))


def unknown_port(block):
    bottom, top = block.placements
    return Block(block.name, block.ports, (bottom, netted(top, **top.nets, BODY="VSS")))


def loose_block_port(block):
    return Block(block.name, (*block.ports, "ENABLE"), block.placements)


def inner_net_on_one_instance(block):
    bottom, top = block.placements
    return Block(block.name, block.ports, (bottom, netted(top, **{**top.nets, "XREF": "OUT"})))


@pytest.mark.parametrize("spoil, words", [
    (repeated_names, "block tail_n: instance names xbottom xbottom repeat"),
    (port_left_out, "block tail_n: instance xtop must join every port of tail_n_top "
                    "(IBIAS OUT XREF XOUT VSS), not IBIAS OUT XREF VSS"),
    (unknown_port, "block tail_n: instance xtop must join every port of tail_n_top "
                   "(IBIAS OUT XREF XOUT VSS), not IBIAS OUT XREF XOUT VSS BODY"),
    (loose_block_port, "block tail_n: ports ENABLE reach no instance"),
    (inner_net_on_one_instance, "block tail_n: inner net XREF reaches only one instance"),
])
def test_block_errors_name_the_block_and_the_input(spoil, words):
    block = spoil(tail_n())
    for step in (block.check, block.netlist):
        with pytest.raises(BlockError, match=re.escape(words)):
            step()


def test_two_primitives_under_one_name_fail():
    from rocksalt.blocks import Block, BlockError, Placement
    from rocksalt.primitives import mirror_n

    nets = {"IN": "IN", "OUT": "OUT", "VSS": "VSS"}
    block = Block("twins", ("IN", "OUT", "VSS"),
                  (Placement("x1", mirror_n(), nets), Placement("x2", mirror_n(w="2u"), nets)))
    with pytest.raises(BlockError, match="block twins: instance x2 places another cell under the name mirror_n"):
        block.netlist()
