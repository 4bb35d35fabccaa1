import klayout.db as db
import pytest

from rocksalt.compiler import lef
from rocksalt.primitives import CELLS

# SYNTHETIC CELL
# 12.4 um by 7.6 um, framed by a Metal1 loop, so a swapped axis or a factor of 2 shows
WIDTH, HEIGHT = 12.4, 7.6
PORTS = {"A": (1.0, 1.5, 1.3, 6.2), "VSS": (2.0, 0.8, 2.3, 3.1)}
A_STRAP_TOP = 6.8  # Metal3 of A runs on above its pin
METAL3_SPARE = (10.0, 1.0, 10.3, 6.5)
UNIT_METAL1 = (0.0, 0.0, 0.29, 2.0)
UNIT_PLACES = ((4.0, 2.0), (6.0, 2.0))
METAL2_ELBOW = ((3.0, 1.0), (9.0, 1.0), (9.0, 1.3), (3.3, 1.3), (3.3, 5.0), (3.0, 5.0))


def nm(value):
    return int(round(float(value) * 1000))


def box(x1, y1, x2, y2):
    return db.Box(nm(x1), nm(y1), nm(x2), nm(y2))


def synthetic(folder, name="slab", offset=(0.0, 0.0), unpinned=(), unlabelled=()):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    unit = layout.create_cell("unit")

    def put(cell, spec, shape):
        cell.shapes(layout.layer(*spec)).insert(shape)

    # Kit units carry Metal1 pin shapes of their own, which must not become pins.
    put(unit, (8, 0), box(*UNIT_METAL1))
    put(unit, (8, 2), box(*UNIT_METAL1))
    for x, y in UNIT_PLACES:
        top.insert(db.CellInstArray(unit.cell_index(), db.Trans(db.Vector(nm(x), nm(y)))))

    frame = db.Region(box(0, 0, WIDTH, HEIGHT)) - db.Region(box(0.6, 0.6, WIDTH - 0.6, HEIGHT - 0.6))
    top.shapes(layout.layer(8, 0)).insert(frame)
    put(top, (10, 0), db.Polygon([db.Point(nm(x), nm(y)) for x, y in METAL2_ELBOW]))
    put(top, (30, 0), box(*METAL3_SPARE))
    for port, (x1, y1, x2, y2) in PORTS.items():
        put(top, (30, 0), box(x1, y1, x2, A_STRAP_TOP if port == "A" else y2))
        if port not in unpinned:
            put(top, (30, 2), box(x1, y1, x2, y2))
        if port not in unlabelled:
            put(top, (30, 25), db.Text(port, db.Trans(db.Vector(nm((x1 + x2) / 2), nm((y1 + y2) / 2)))))

    top.transform(db.Trans(db.Vector(nm(offset[0]), nm(offset[1]))))
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


# LEF READER
def read_lef(text):
    """SIZE in nm, PIN names in order, and {PIN name or OBS: {layer: Region}}."""
    size, order, shapes, owner, layer = None, [], {}, None, None
    for line in text.splitlines():
        words = line.replace(";", " ").split()
        if not words:
            continue
        if words[0] == "SIZE":
            size = (nm(words[1]), nm(words[3]))
        elif words[0] == "PIN":
            owner = words[1]
            order.append(owner)
        elif words[0] == "OBS":
            owner = "OBS"
        elif words[0] == "LAYER":
            layer = words[1]
        elif words[0] in ("RECT", "POLYGON"):
            values = [nm(word) for word in words[1:]]
            points = [db.Point(x, y) for x, y in zip(values[::2], values[1::2])]
            shape = db.Box(*points) if words[0] == "RECT" else db.Polygon(points)
            shapes.setdefault(owner, {}).setdefault(layer, db.Region()).insert(shape)
    return size, order, shapes


def metal(path, name, number, datatype=0):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    return db.Region(cell.begin_shapes_rec(layout.layer(number, datatype))).merged()


def assert_covered(path, name, text):
    _, _, shapes = read_lef(text)
    for layer, number in lef.METALS.items():
        drawn = metal(path, name, number)
        cover = sum((found.get(layer, db.Region()) for found in shapes.values()), db.Region())
        assert (drawn - cover).is_empty(), f"{name}: {layer} outside every PIN and OBS"
        assert (cover - drawn).is_empty(), f"{name}: {layer} PIN or OBS over no metal"
        pins = sum((found.get(layer, db.Region()) for owner, found in shapes.items() if owner != "OBS"), db.Region())
        assert (pins & shapes.get("OBS", {}).get(layer, db.Region())).is_empty()


# TESTS
def test_size_and_pins_match_the_gds(tmp_path):
    path = synthetic(tmp_path)
    size, order, shapes = read_lef(lef.write_lef(path, "slab"))

    layout = db.Layout()
    layout.read(str(path))
    bbox = layout.cell("slab").bbox()
    assert size == (bbox.width(), bbox.height()) == (nm(WIDTH), nm(HEIGHT))

    pin_layer = layout.find_layer(30, 2)
    drawn = sorted(shape.bbox() for shape in layout.cell("slab").shapes(pin_layer).each())
    assert sorted(shapes[port]["Metal3"].bbox() for port in order) == drawn
    for port, corners in PORTS.items():
        assert shapes[port]["Metal3"].count() == 1
        assert shapes[port]["Metal3"].bbox() == box(*corners)
        assert set(shapes[port]) == {"Metal3"}


def test_every_metal_shape_is_under_a_pin_or_obstruction(tmp_path):
    path = synthetic(tmp_path)
    text = lef.write_lef(path, "slab")
    assert_covered(path, "slab", text)

    _, _, shapes = read_lef(text)
    spare = shapes["OBS"]["Metal3"]
    assert spare.interacting(db.Region(box(*METAL3_SPARE))).count() == 1
    assert not (spare & db.Region(box(1.0, 6.2, 1.3, A_STRAP_TOP))).is_empty()
    for x, y in UNIT_PLACES:
        unit = box(*UNIT_METAL1).moved(nm(x), nm(y))
        assert (db.Region(unit) - shapes["OBS"]["Metal1"]).is_empty()


def test_drawn_arrays_are_covered_and_keep_their_ports(drawn, tmp_path):
    for name, array in drawn.items():
        # The tiler puts every cell's lower-left corner at (0, 0), which write_lef requires.
        path = tmp_path / f"{name}.gds"
        options = db.SaveLayoutOptions()
        options.select_cell(array.cell.cell_index())
        array.layout.write(str(path), options)
        ports = CELLS[name]().ports

        text = lef.write_lef(path, name, ports)
        size, order, shapes = read_lef(text)
        bbox = array.cell.bbox()
        assert size == (bbox.width(), bbox.height())
        assert order == list(ports)
        for port, pin in array.ports.items():
            assert shapes[port]["Metal3"].bbox() == pin.to_itype(0.001)
        assert_covered(path, name, text)


def test_pin_order_and_use(tmp_path):
    path = synthetic(tmp_path)
    assert read_lef(lef.write_lef(path, "slab"))[1] == ["A", "VSS"]
    text = lef.write_lef(path, "slab", ["VSS", "A"])
    assert read_lef(text)[1] == ["VSS", "A"]
    assert "PIN VSS\n    DIRECTION INOUT ;\n    USE GROUND ;" in text
    assert "PIN A\n    DIRECTION INOUT ;\n    USE SIGNAL ;" in text
    assert text.startswith("VERSION 5.8 ;") and text.rstrip().endswith("END slab\n\nEND LIBRARY")


def test_ports_must_match_the_labels(tmp_path):
    path = synthetic(tmp_path)
    with pytest.raises(lef.LefError, match="ports B have no labelled pin"):
        lef.write_lef(path, "slab", "A B VSS")
    with pytest.raises(lef.LefError, match="labels VSS are not among the ports"):
        lef.write_lef(path, "slab", "A")


def test_label_without_pin_shape_fails(tmp_path):
    path = synthetic(tmp_path, unpinned=["VSS"])
    with pytest.raises(lef.LefError, match=r"slab: label VSS at \(2.15, 1.95\) has no Metal3 pin shape"):
        lef.write_lef(path, "slab")


def test_pin_shape_without_label_fails(tmp_path):
    path = synthetic(tmp_path, unlabelled=["A"])
    with pytest.raises(lef.LefError, match=r"slab: the Metal3 pin shape at \(1.15, 3.85\) has no label"):
        lef.write_lef(path, "slab")


def test_cell_off_the_origin_fails(tmp_path):
    path = synthetic(tmp_path, offset=(0.5, -0.25))
    with pytest.raises(lef.LefError, match=r"cell slab .* starts at \(0.5, -0.25\), not at \(0, 0\)"):
        lef.write_lef(path, "slab")


def test_origin_within_a_nanometre_is_taken(tmp_path):
    path = synthetic(tmp_path, offset=(0.001, 0.0))
    size, _, shapes = read_lef(lef.write_lef(path, "slab"))
    assert size == (nm(WIDTH), nm(HEIGHT))
    assert shapes["A"]["Metal3"].bbox() == box(*PORTS["A"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(lef.LefError, match="absent.gds does not exist"):
        lef.write_lef(tmp_path / "absent.gds", "slab")


def test_truncated_gds_fails(tmp_path):
    path = synthetic(tmp_path)
    data = path.read_bytes()
    path.write_bytes(data[:len(data) // 2])
    with pytest.raises(lef.LefError, match="slab.gds cannot be read"):
        lef.write_lef(path, "slab")


def test_unknown_cell_fails(tmp_path):
    path = synthetic(tmp_path)
    with pytest.raises(lef.LefError, match="holds no cell pair_n"):
        lef.write_lef(path, "pair_n")


def test_command_line(tmp_path, capsys):
    path = synthetic(tmp_path)
    out = tmp_path / "lef" / "slab.lef"
    assert lef.main([str(path), str(out), "--ports", "VSS A"]) == 0
    assert out.read_text() == lef.write_lef(path, "slab", ["VSS", "A"])

    assert lef.main([str(tmp_path / "absent.gds"), str(out)]) == 1
    assert "absent.gds" in capsys.readouterr().err
