import json

import klayout.db as db
import pytest

from rocksalt.build import write_gds
from rocksalt.cases import CaseError, load as load_case
from rocksalt.checks import rules
from rocksalt.compiler import captiler, layers
from rocksalt.compiler.lef import write_lef
from rocksalt.compiler.netlist import NetlistError, cap_subckt
from rocksalt.compiler.pattern import parse
from rocksalt.compiler.tiler import TilerError
from rocksalt.compiler.units import Unit, UnitError, make_units
from rocksalt.primitives import Primitive, load_caps

SMALL = Unit("cmim", "5u", "5u")
PAIR = {"A": {"p": "PA", "m": "MA"}, "B": {"p": "PB", "m": "MB"}}


@pytest.fixture(scope="module")
def cap_units(tmp_path_factory):
    return make_units([SMALL, load_caps().unit], tmp_path_factory.mktemp("cap_units"))


@pytest.fixture(scope="module")
def load(cap_units, tmp_path_factory):
    folder = tmp_path_factory.mktemp("load_caps")
    cell = load_caps()
    array = cell.draw(cap_units[cell.unit.key])
    write_gds(array, folder / "load_caps.gds")
    (folder / "load_caps.json").write_text(json.dumps(array.meta))
    return array, folder


# UNITS

def test_cmim_unit_key_model_and_capacitance():
    unit = Unit("cmim", "22.31u", "22.31u")
    assert unit.key == "cmim_w22p31u_l22p31u"
    assert unit.model == "cap_cmim"
    assert unit.params() == {"w": "22.31u", "l": "22.31u"}
    # 1.5 fF/um2 x 497.74 um2 + 0.04 fF/um x 89.24 um
    assert unit.capacitance_ff == pytest.approx(750.17, abs=0.01)


@pytest.mark.parametrize("w, l, words", [
    ("1.13u", "5u", "w='1.13u'"),      # under MIM.a
    ("5u", "5.005u", "l='5.005u'"),    # off the 10 nm grid
    ("75.01u", "75u", "5625.75 um2"),  # over MIM.g by a hair
    ("5u", "abc", "l='abc'"),          # garbled
])
def test_cmim_sizes_outside_the_pcell_fail(w, l, words):
    with pytest.raises(UnitError) as caught:
        Unit("cmim", w, l)
    assert words in str(caught.value)


def test_cmim_limits_themselves_pass():
    Unit("cmim", "1.14u", "1.14u")
    Unit("cmim", "72.9u", "72.9u")  # 7.983 pF


def test_cmim_over_the_largest_capacitance_fails():
    with pytest.raises(UnitError, match="8 pF"):
        Unit("cmim", "73u", "73u")  # 8.005 pF


# NETLIST

def test_netlist_writes_one_line_per_unit_top_plate_first():
    text = cap_subckt("caps", parse("DABBAD"), SMALL, PAIR, ["PA", "MA", "PB", "MB", "VSS"])
    lines = text.splitlines()
    assert lines[1] == ".subckt caps PA MA PB MB VSS"
    assert lines[2:8] == [
        "xd_r0c0 VSS VSS cap_cmim w=5u l=5u",
        "xa_r0c1 PA MA cap_cmim w=5u l=5u",
        "xb_r0c2 PB MB cap_cmim w=5u l=5u",
        "xb_r0c3 PB MB cap_cmim w=5u l=5u",
        "xa_r0c4 PA MA cap_cmim w=5u l=5u",
        "xd_r0c5 VSS VSS cap_cmim w=5u l=5u",
    ]
    assert " m=" not in text


def test_netlist_refuses_a_missing_rail_and_plate_and_a_stray_port():
    with pytest.raises(NetlistError, match="rail VSS"):
        cap_subckt("caps", parse("DAB"), SMALL, PAIR, ["PA", "MA", "PB", "MB"])
    with pytest.raises(NetlistError, match="device B"):
        cap_subckt("caps", parse("AB"), SMALL, {"A": PAIR["A"], "B": {"p": "PB"}}, ["PA", "MA", "PB"])
    with pytest.raises(NetlistError, match="XX"):
        cap_subckt("caps", parse("AB"), SMALL, PAIR, ["PA", "MA", "PB", "MB", "XX"])


# CASES

def test_case_defaults_give_each_label_its_own_plates(tmp_path):
    path = tmp_path / "two.toml"
    path.write_text('pattern = "ABBA"\ndevice = "cmim"\nw = "5u"\nl = "5u"\n')
    cell = load_case(path)
    assert cell.devices == PAIR
    assert cell.ports == ("PA", "MA", "PB", "MB")
    path.write_text('pattern = "DABD"\ndevice = "cmim"\nw = "5u"\nl = "5u"\n')
    assert load_case(path).ports[-1] == "VSS"


@pytest.mark.parametrize("text, words", [
    ('pattern = "AB"\ndevice = "cmim"\nw = "5u"\nl = "5u"\n[nets]\nA = {d = "X"}\n', "p and m"),
    ('pattern = "AB"\ndevice = "cmim"\nw = "5u"\nl = "5u"\nseries = 2\n', "parallel only"),
    ('pattern = "AB"\ndevice = "cmim"\nw = "1u"\nl = "5u"\n', "w='1u'"),
])
def test_bad_capacitor_cases_fail_naming_the_input(tmp_path, text, words):
    path = tmp_path / "bad.toml"
    path.write_text(text)
    with pytest.raises(CaseError) as caught:
        load_case(path)
    assert words in str(caught.value) and "bad.toml" in str(caught.value)


# TILER

def test_load_caps_plates_are_common_centroid_on_a_uniform_grid(load):
    array, _ = load
    meta = array.meta
    pitch_x, pitch_y = meta["pitch_um"]
    centres = {}
    for unit in meta["units"]:
        (x, y), = unit["plate_centres_um"]
        centres.setdefault(unit["label"], []).append((x, y))
        column, row = unit["grid"]
        assert x == pytest.approx(meta["units"][0]["plate_centres_um"][0][0] + (column - 0) * pitch_x, abs=1e-3)
    means = {label: [sum(v) / len(v) for v in zip(*points)] for label, points in centres.items()}
    assert means["A"] == pytest.approx(means["B"], abs=1e-3)
    assert len(centres["A"]) == len(centres["B"]) == 16


def test_load_caps_footprint(load):
    # 8 columns of 23.51 um plates 1 um apart, and two straps of TopMetal1 and one of Metal5
    # each side: 8 x 24.51 - 1 + 2 x (1 + 1.2 + 1 + 3.8 + 1.8) = 212.68 um.
    array, _ = load
    assert array.meta["bbox_um"][2] == pytest.approx(212.68, abs=0.01)
    assert array.meta["area_um2"] == pytest.approx(24109, rel=0.01)


def test_ports_sit_on_their_straps_layers(load):
    array, folder = load
    assert array.meta["port_layers"] == {"C1": "TopMetal1", "C2": "TopMetal1", "VSS": "Metal5"}
    lef = write_lef(folder / "load_caps.gds", "load_caps", ["C1", "C2", "VSS"])
    pins = {block.split()[0]: block for block in lef.split("  PIN ")[1:]}
    assert "LAYER TopMetal1" in pins["C1"] and "LAYER Metal5" in pins["VSS"]


def test_every_unit_reaches_its_nets(load):
    """Top plates through Vmim and TopMetal1 to the label's strap, bottom plates to VSS on Metal5."""
    array, folder = load
    layout = db.Layout()
    layout.read(str(folder / "load_caps.gds"))
    top = layout.top_cell()
    top.flatten(True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    made = {name: l2n.make_layer(layout.layer(*spec), name) for name, spec in (
        ("mim", layers.MIM), ("vmim", layers.VMIM), ("tm1", layers.TOPMETAL1), ("tv1", layers.TOPVIA1),
        ("m5", layers.METAL5), ("v4", layers.VIA4), ("m4", layers.METAL4))}
    texts = {"m5": l2n.make_text_layer(layout.layer(*layers.METAL5_TEXT), "m5_text"),
             "tm1": l2n.make_text_layer(layout.layer(*layers.TOPMETAL1_TEXT), "tm1_text")}
    for layer in made.values():
        l2n.connect(layer)
    for lower, upper in (("mim", "vmim"), ("vmim", "tm1"), ("tm1", "tv1"), ("tv1", "m5"), ("m5", "v4"), ("v4", "m4")):
        l2n.connect(made[lower], made[upper])
    for name, text in texts.items():
        l2n.connect(made[name], text)
    l2n.extract_netlist()
    for unit in array.meta["units"]:
        (x, y), = unit["plate_centres_um"]
        point = db.DPoint(x, y)
        assert l2n.probe_net(made["mim"], point).name == unit["nets"]["p"]
        assert l2n.probe_net(made["m5"], point).name == unit["nets"]["m"]


def test_tiler_refuses_units_too_small_for_its_stubs(cap_units, tmp_path):
    tiny = Unit("cmim", "3u", "5u")
    paths = make_units([tiny], tmp_path)
    cell = Primitive(name="tiny", pattern="AB", ratio="1:1", unit=tiny, devices=PAIR, ports=("PA", "MA", "PB", "MB"))
    with pytest.raises(TilerError, match="w='3u'"):
        cell.draw(paths[tiny.key])


def test_tiler_refuses_a_series_pattern_and_a_missing_dummy_rail(cap_units):
    with pytest.raises(TilerError, match="parallel only"):
        captiler.tile_caps("caps", parse("AB", series=2), SMALL, cap_units[SMALL.key], PAIR,
                           ["PA", "MA", "PB", "MB"])
    with pytest.raises(TilerError, match="rail VSS"):
        captiler.tile_caps("caps", parse("DAB"), SMALL, cap_units[SMALL.key], PAIR, ["PA", "MA", "PB", "MB"])


# LATCH-UP AND WIDE LINES

def test_latch_up_is_not_applicable_to_a_capacitor_array(load, tmp_path):
    array, folder = load
    (tmp_path / "gds").mkdir()
    (tmp_path / "meta").mkdir()
    write_gds(array, tmp_path / "gds" / "load_caps.gds")
    (tmp_path / "meta" / "load_caps.json").write_text(json.dumps(array.meta))
    report = rules.check(tmp_path / "gds" / "load_caps.gds")
    assert report.passed
    assert report.figures["lu_b"].status == "not applicable"


def test_mos_metadata_on_an_array_without_activ_still_fails(load, tmp_path):
    array, _ = load
    (tmp_path / "gds").mkdir()
    (tmp_path / "meta").mkdir()
    write_gds(array, tmp_path / "gds" / "load_caps.gds")
    meta = dict(array.meta, unit=dict(array.meta["unit"], device="nmosHV"))
    (tmp_path / "meta" / "load_caps.json").write_text(json.dumps(meta))
    with pytest.raises(rules.RuleError, match="no Activ"):
        rules.check(tmp_path / "gds" / "load_caps.gds")


@pytest.mark.parametrize("space, status", [(0.59, "fail"), (0.60, "pass")])
def test_a_metal5_line_beside_a_plate_keeps_the_wide_space(load, tmp_path, space, status):
    """A line 0.2 um wide runs 12 um along the top edge of a top-row plate, in the top channel."""
    array, folder = load
    layout = db.Layout()
    layout.read(str(folder / "load_caps.gds"))
    top = layout.top_cell()
    plates = [unit for unit in array.meta["units"] if unit["row"] == 0 and unit["column"] == 2]
    (x, y), = plates[0]["plate_centres_um"]
    edge = y + 22.31 / 2 + 0.6
    top.shapes(layout.layer(*layers.METAL5)).insert(db.DBox(x - 1, edge + space, x + 11, edge + space + 0.2))
    layout.write(str(tmp_path / "mutated.gds"))
    figure = rules.check_wide(tmp_path / "mutated.gds").figures["Metal5"]
    assert figure.status == status
    assert figure.rule.name == "M5.f"
    assert figure.space_um == pytest.approx(space)
