import re

import klayout.db as kdb
import pytest

from layout_reading import layer_region, read
from crocus.cccii import layout, schematic
from crocus.export import lef
from crocus.tech import LAYERS

EXPECTED = {
    "vdd": ("INOUT", "POWER"),
    "vss": ("INOUT", "GROUND"),
    "y": ("INPUT", "ANALOG"),
    "x": ("INOUT", "ANALOG"),
    "z": ("OUTPUT", "ANALOG"),
    "ib": ("INPUT", "ANALOG"),
}
METALS = ("li1", "met1", "met2", "met3", "met4")


def parse(text):
    """Macro fields, {pin: {direction, use, layers: {layer: [Box]}}} and {layer: [Box]} of the obstructions, in nm."""
    macro, pins, obstructions = {}, {}, {}
    pin, shapes, layer = None, None, None
    for line in text.splitlines():
        words = line.replace(";", " ").split()
        if not words or words[0].startswith("#"):
            continue
        key = words[0]
        if key in ("ORIGIN", "SIZE", "CLASS"):
            macro[key] = words[1:]
        elif key == "PIN":
            pin = pins.setdefault(words[1], {"layers": {}})
        elif key in ("DIRECTION", "USE") and pin is not None:
            pin[key.lower()] = words[1]
        elif key == "PORT":
            shapes = pin["layers"]
        elif key == "OBS":
            pin, shapes = None, obstructions
        elif key == "LAYER":
            layer = words[1]
        elif key == "RECT":
            corners = [round(float(word) * 1000) for word in words[1:5]]
            shapes.setdefault(layer, []).append(kdb.Box(*corners))
        elif key == "END" and len(words) == 1:
            shapes = None
        elif key == "END" and pin is not None and words[1:] and words[1] in pins:
            pin = None
    return macro, pins, obstructions


def uncovered(gds, text):
    """{metal: the region of the GDS's metal under no PIN or OBS of the LEF}."""
    gds_layout, top = read(gds)
    _, pins, obstructions = parse(text)
    found = {}
    for metal in METALS:
        cover = kdb.Region()
        for boxes in [obstructions.get(metal, []), *(pin["layers"].get(metal, []) for pin in pins.values())]:
            for box in boxes:
                cover.insert(box)
        bare = layer_region(gds_layout, top, metal) - cover
        if not bare.is_empty():
            found[metal] = bare
    return found


# the conveyor

@pytest.fixture(scope="module")
def conveyor(tmp_path_factory):
    root = tmp_path_factory.mktemp("conveyor_lef")
    name = layout.write(root, 1)
    gds = root / "gds" / f"{name}.gds"
    path = root / "lef" / f"{name}.lef"
    lef.write(gds, path)
    return gds, path.read_text()


def test_size_equals_boundary(conveyor):
    gds, text = conveyor
    gds_layout, top = read(gds)
    box = layer_region(gds_layout, top, "prBoundary").bbox()
    macro, _, _ = parse(text)

    assert box.left == 0 and box.bottom == 0
    assert macro["CLASS"] == ["BLOCK"]
    assert macro["ORIGIN"] == ["0.000", "0.000"]
    assert macro["SIZE"] == [f"{box.width() / 1000:.3f}", "BY", f"{box.height() / 1000:.3f}"]


def test_six_pins_on_met3_with_their_directions(conveyor):
    gds, text = conveyor
    gds_layout, top = read(gds)
    pin_shapes = layer_region(gds_layout, top, "met3", "pin")
    labels = kdb.Texts(top.shapes(gds_layout.find_layer(*LAYERS["met3"]["label"])))
    drawn = {label.string: kdb.Region([piece for piece in pin_shapes.each_merged() if piece.inside(label.position())])
             for label in labels.each()}
    _, pins, _ = parse(text)

    assert list(pins) == list(schematic.PORTS)
    for name, pin in pins.items():
        assert (pin["direction"], pin["use"]) == EXPECTED[name]
        assert list(pin["layers"]) == ["met3"]
        assert not drawn[name].is_empty()
        assert (kdb.Region(pin["layers"]["met3"]) ^ drawn[name]).is_empty()


def test_obstructions_hold_every_metal(conveyor):
    gds, text = conveyor
    gds_layout, top = read(gds)
    _, pins, obstructions = parse(text)

    assert uncovered(gds, text) == {}
    assert sorted(obstructions) == sorted(METALS)
    for metal, boxes in obstructions.items():
        assert (kdb.Region(boxes) - layer_region(gds_layout, top, metal)).is_empty()
    for pin in pins.values():
        assert (kdb.Region(pin["layers"]["met3"]) & kdb.Region(obstructions["met3"])).is_empty()


def test_first_line_names_the_writer_and_output_repeats(conveyor, tmp_path):
    gds, text = conveyor
    lef.write(gds, tmp_path / "again.lef")

    assert text.splitlines()[0].startswith("# ") and "crocus.export.lef" in text.splitlines()[0]
    assert (tmp_path / "again.lef").read_text() == text
    assert str(gds.parent) not in text


def test_ports_are_the_schematic_ports():
    assert tuple(lef.PINS) == schematic.PORTS
    assert lef.PINS == EXPECTED


# small cells drawn here

def number(layer, purpose="drawing"):
    return LAYERS[layer][purpose]


def probe(folder, name="cccii_p", boundary=(0, 0, 10000, 20000), pins=None, extra=()):
    """A GDS of one cell: a boundary, met3 pins at the left edge and a piece of each metal.

    pins maps a net to (layer, box, label layer), and extra holds (layer, datatype, box or text).
    """
    gds_layout = kdb.Layout()
    gds_layout.dbu = 0.001
    cell = gds_layout.create_cell(name)

    def put(pair, shape):
        cell.shapes(gds_layout.layer(*pair)).insert(shape)

    if boundary:
        put(number("prBoundary"), kdb.Box(*boundary))
    if pins is None:
        pins = {net: ("met3", kdb.Box(0, 1000 + 1000 * index, 660, 1330 + 1000 * index), "met3")
                for index, net in enumerate(schematic.PORTS)}
    for net, (metal, box, label) in pins.items():
        put(number(metal), kdb.Box(box.left, box.bottom, box.right + 2000, box.top))
        put(number(metal, "pin"), box)
        put(number(label, "label"), kdb.Text(net, kdb.Trans(box.center().x, box.center().y)))
    for index, metal in enumerate(METALS):
        put(number(metal), kdb.Box(4000, 1000 + 2000 * index, 6000, 1500 + 2000 * index))
    put(number("met1"), kdb.Box(4000, 15000, 5000, 16000))
    put(number("met1"), kdb.Box(4500, 15500, 7000, 17000))
    for pair, shape in extra:
        put(pair, shape)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.gds"
    gds_layout.write(str(path))
    return path


def test_probe_passes_and_covers(tmp_path):
    gds = probe(tmp_path)
    abstract = lef.write(gds, tmp_path / "probe.lef")
    text = (tmp_path / "probe.lef").read_text()

    assert list(abstract.pins) == list(schematic.PORTS)
    assert uncovered(gds, text) == {}
    assert "POLYGON" not in text


def test_metal_outside_pins_and_obstructions_is_found(tmp_path):
    lef.write(probe(tmp_path), tmp_path / "probe.lef")
    text = (tmp_path / "probe.lef").read_text()
    grown = probe(tmp_path / "grown", extra=[(number("met2"), kdb.Box(8000, 18000, 8500, 18500))])
    found = uncovered(grown, text)

    assert list(found) == ["met2"]
    assert found["met2"].bbox() == kdb.Box(8000, 18000, 8500, 18500)


def test_dropped_obstruction_is_found(tmp_path):
    gds = probe(tmp_path)
    lef.write(gds, tmp_path / "probe.lef")
    text = (tmp_path / "probe.lef").read_text()
    cut = re.sub(r"(    LAYER met4 ;\n)      RECT [^\n]*\n", r"\1", text)

    assert cut != text
    assert list(uncovered(gds, cut)) == ["met4"]


def test_shifted_boundary_sets_origin(tmp_path):
    gds = probe(tmp_path, boundary=(-1000, -2000, 10000, 20000))
    lef.write(gds, tmp_path / "probe.lef")
    macro, _, _ = parse((tmp_path / "probe.lef").read_text())

    assert macro["ORIGIN"] == ["1.000", "2.000"]
    assert macro["SIZE"] == ["11.000", "BY", "22.000"]


def test_metal_on_the_boundary_passes_and_past_it_fails(tmp_path):
    flush = probe(tmp_path, extra=[(number("met4"), kdb.Box(9000, 19000, 10000, 20000))])
    lef.read(flush)

    past = probe(tmp_path / "past", extra=[(number("met4"), kdb.Box(9000, 19000, 10005, 20000))])
    with pytest.raises(lef.AbstractError, match="met4 .* outside the boundary"):
        lef.read(past)


def test_pin_off_its_metal_fails(tmp_path):
    gds = probe(tmp_path, extra=[(number("met3", "pin"), kdb.Box(0, 995, 660, 1330))])

    with pytest.raises(lef.AbstractError, match="pin vdd .* off the met3 drawing"):
        lef.read(gds)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(lef.AbstractError, match="not found"):
        lef.read(tmp_path / "none.gds")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "cccii_p.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58garbled")

    with pytest.raises(lef.AbstractError, match="no readable GDS"):
        lef.read(path)


def test_gds_without_the_cell_fails(tmp_path):
    with pytest.raises(lef.AbstractError, match="holds no cell cccii_p"):
        lef.read(probe(tmp_path, name="other"), "cccii_p")


def test_cell_is_named_by_the_gds_file(tmp_path):
    # the default cell is the file's own name, which here holds a cell of another name
    path = probe(tmp_path, name="other").rename(tmp_path / "cccii_p.gds")
    with pytest.raises(lef.AbstractError, match="holds no cell cccii_p"):
        lef.read(path)


def test_gds_without_pins_fails(tmp_path):
    with pytest.raises(lef.AbstractError, match="no met3 pins"):
        lef.read(probe(tmp_path, pins={}))


def test_missing_port_fails(tmp_path):
    pins = {net: ("met3", kdb.Box(0, 1000 + 1000 * index, 660, 1330 + 1000 * index), "met3")
            for index, net in enumerate(schematic.PORTS) if net != "z"}

    with pytest.raises(lef.AbstractError, match="no met3 pin for z"):
        lef.read(probe(tmp_path, pins=pins))


def test_gds_without_boundary_fails(tmp_path):
    with pytest.raises(lef.AbstractError, match="no boundary"):
        lef.read(probe(tmp_path, boundary=None))


def test_label_on_a_shape_of_another_layer_fails(tmp_path):
    pins = {net: ("met3", kdb.Box(0, 1000 + 1000 * index, 660, 1330 + 1000 * index), "met3")
            for index, net in enumerate(schematic.PORTS)}
    pins["x"] = ("met2", pins["x"][1], "met3")

    with pytest.raises(lef.AbstractError, match="label x .* on no met3 pin shape"):
        lef.read(probe(tmp_path, pins=pins))


def test_label_on_another_metal_fails(tmp_path):
    pins = {net: ("met3", kdb.Box(0, 1000 + 1000 * index, 660, 1330 + 1000 * index), "met3")
            for index, net in enumerate(schematic.PORTS)}
    extra = [(number("met2", "label"), kdb.Text("y", kdb.Trans(5000, 3500)))]

    with pytest.raises(lef.AbstractError, match="label y .* is on met2"):
        lef.read(probe(tmp_path, pins=pins, extra=extra))


def test_unlabelled_pin_shape_fails(tmp_path):
    extra = [(number("met3"), kdb.Box(0, 9000, 660, 9330)), (number("met3", "pin"), kdb.Box(0, 9000, 660, 9330))]

    with pytest.raises(lef.AbstractError, match="has no label"):
        lef.read(probe(tmp_path, extra=extra))


@pytest.mark.parametrize("order", [("x", "z"), ("z", "x")])
def test_two_labels_on_one_pin_fail(tmp_path, order):
    pins = {net: ("met3", kdb.Box(0, 1000 + 1000 * index, 660, 1330 + 1000 * index), "met3")
            for index, net in enumerate(schematic.PORTS) if net not in order}
    pins[order[0]] = ("met3", kdb.Box(0, 9000, 660, 9330), "met3")
    extra = [(number("met3", "label"), kdb.Text(order[1], kdb.Trans(330, 9165)))]

    with pytest.raises(lef.AbstractError, match="carries the labels"):
        lef.read(probe(tmp_path, pins=pins, extra=extra))


def test_label_of_no_port_fails(tmp_path):
    extra = [(number("met3", "label"), kdb.Text("out", kdb.Trans(330, 1165)))]

    with pytest.raises(lef.AbstractError, match="label out is no port"):
        lef.read(probe(tmp_path, extra=extra))


def test_unknown_layer_fails(tmp_path):
    with pytest.raises(lef.AbstractError, match="72/20"):
        lef.read(probe(tmp_path, extra=[((72, 20), kdb.Box(4000, 18000, 5000, 19000))]))


def test_main_reports_and_exits_1(tmp_path, capsys):
    assert lef.main([str(tmp_path / "none.gds"), str(tmp_path / "out.lef")]) == 1
    assert "error: GDS" in capsys.readouterr().err
    assert not (tmp_path / "out.lef").exists()

    assert lef.main([str(probe(tmp_path)), str(tmp_path / "lef" / "out.lef")]) == 0
    assert (tmp_path / "lef" / "out.lef").read_text().startswith("# cccii_p, written by crocus.export.lef")
