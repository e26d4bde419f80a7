import re

import klayout.db as kdb
import pytest

from crocus import cells, group_cells
from layout_reading import devices, ports, read, region
from crocus.primitives import nfet_lvt, pfet_lvt, ring_ntap, ring_ptap
from crocus.primitives.ring import MID, Ring, inner_box, wall, wall_box
from crocus.primitives.shapes import LayoutError
from crocus.tech import GRID, LAYERS, MET1_PITCH, MET1_WIDTH, METALS, PLACE_X, PLACE_Y, rule

PRIMITIVES = [(unit, params) for unit, _, params in cells.TRANSISTORS] + list(cells.RINGS)
CELLNAMES = [unit.cellname(params) for unit, _, params in cells.TRANSISTORS]
CELLNAMES += [ring.cellname(params) for ring, params in cells.RINGS]
UNIT_NAMES = CELLNAMES[:len(cells.TRANSISTORS)]
RING_NAMES = CELLNAMES[len(cells.TRANSISTORS):]
BUILT_NAMES = CELLNAMES + [unit.cellname(params) for unit, params in cells.ISOLATED]
BUILT_NAMES += [primitive.cellname(params) for primitive, params in group_cells.GROUP_CELLS]
LABEL, PIN, DRAWING = 5, 16, 20


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    root = tmp_path_factory.mktemp("build")
    return root, cells.build(root)






def vertices(shape):
    polygon = shape.polygon
    points = list(polygon.each_point_hull())
    for hole in range(polygon.holes()):
        points += list(polygon.each_point_hole(hole))
    return points






# templates at the sizes of the top cells

@pytest.mark.parametrize("primitive, params", PRIMITIVES, ids=CELLNAMES)
def test_template_generates(primitive, params):
    instance = primitive.template.generate(name="I0", params=params)

    assert instance.cellname == primitive.cellname(params)
    assert sorted(instance.pins) == (["b"] if isinstance(primitive, Ring) else ["d", "g", "s"])
    (x0, y0), (x1, y1) = primitive.template.bbox(params=params)
    assert x0 % PLACE_X == 0 and x1 % PLACE_X == 0
    assert y0 % PLACE_Y == 0 and y1 % PLACE_Y == 0


@pytest.mark.parametrize("primitive, params", PRIMITIVES, ids=CELLNAMES)
def test_instance_bbox_is_template_bbox(primitive, params):
    instance = primitive.template.generate(name="I0", params=params)

    assert instance.bbox.tolist() == primitive.template.bbox(params=params).tolist()


@pytest.mark.parametrize("unit, tap, params", cells.TRANSISTORS, ids=UNIT_NAMES)
def test_straps_on_met1_tracks(unit, tap, params):
    pins = unit.template.pins(params=params)

    for net in ("d", "g", "s"):
        (x0, y0), (x1, y1) = pins[net].xy
        assert list(pins[net].layer) == ["met1", "pin"]
        assert y1 - y0 == MET1_WIDTH
        assert (y0 + y1) / 2 % MET1_PITCH == 0, f"{net} strap centred at y = {(y0 + y1) / 2}"


def test_build_writes_every_cell(built):
    root, names = built

    assert names == BUILT_NAMES
    for name in names:
        assert (root / "gds" / f"{name}.gds").is_file()
        assert (root / "netlist" / f"{name}.spice").is_file()


# grids of the written cells

@pytest.mark.parametrize("name", BUILT_NAMES)
def test_vertices_on_manufacturing_grid(built, name):
    layout, top = read(built[0] / "gds" / f"{name}.gds")

    assert layout.dbu == pytest.approx(0.001)
    off = []
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if not shape.is_text():
                off += [(str(layout.get_info(index)), point.x, point.y)
                        for point in vertices(shape) if point.x % GRID or point.y % GRID]
    assert off == []


@pytest.mark.parametrize("name", BUILT_NAMES)
def test_boundary_on_placement_grid(built, name):
    layout, top = read(built[0] / "gds" / f"{name}.gds")
    index = layout.find_layer(*LAYERS["prBoundary"]["drawing"])

    assert index is not None
    shapes = list(top.shapes(index).each())
    assert shapes
    for shape in shapes:
        for point in vertices(shape):
            assert point.x % PLACE_X == 0 and point.y % PLACE_Y == 0, (point.x, point.y)


# port labels

@pytest.mark.parametrize("name", BUILT_NAMES)
def test_ports_labelled_on_metal(built, name):
    root = built[0]
    layout, top = read(root / "gds" / f"{name}.gds")
    expected = ports((root / "netlist" / f"{name}.spice").read_text())

    labelled = set()
    for metal in METALS:
        number = LAYERS[metal]["drawing"][0]
        drawing = region(layout, top, number, DRAWING)
        pin = region(layout, top, number, PIN)
        index = layout.find_layer(number, LABEL)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if not shape.is_text():
                continue
            point = shape.text.trans.disp
            box = kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            assert (box - drawing).is_empty(), f"{shape.text_string} is off its {metal} drawing"
            assert (box - pin).is_empty(), f"{shape.text_string} is off its {metal} pin"
            labelled.add(shape.text_string)
    assert labelled == set(expected)

    texts = {shape.text_string for index in layout.layer_indexes()
             for shape in top.shapes(index).each() if shape.is_text()}
    assert texts <= set(expected), f"labels of nets that are not ports: {texts - set(expected)}"


# netlists

@pytest.mark.parametrize("unit, tap, params", cells.TRANSISTORS, ids=UNIT_NAMES)
def test_transistor_netlist_sizes(built, unit, tap, params):
    netlist = (built[0] / "netlist" / f"{unit.cellname(params)}.spice").read_text()
    lines = devices(netlist)

    assert ports(netlist) == ["d", "g", "s", "b"]
    assert len(lines) == params["nf"]
    widths = []
    for line in lines:
        assert line[5] == f"sky130_fd_pr__{unit.device}"
        assert line[4] == "b"
        assert line[6] == f"W={params['w'] / params['nf']:g}"
        assert line[7] == f"L={params['l']:g}"
        widths.append(float(line[6][2:]))
    assert sum(widths) == pytest.approx(params["w"])


@pytest.mark.parametrize("name, model, size", [
    ("nfet_lvt_w8_l0p5_nf4", "sky130_fd_pr__nfet_01v8_lvt", ["W=2", "L=0.5"]),
    ("pfet_lvt_w8_l1_nf4", "sky130_fd_pr__pfet_01v8_lvt", ["W=2", "L=1"]),
])
def test_fingers_split_width(built, name, model, size):
    lines = devices((built[0] / "netlist" / f"{name}.spice").read_text())

    assert len(lines) == 4
    assert all(line[5:] == [model, *size] for line in lines)


@pytest.mark.parametrize("ring, params", cells.RINGS, ids=RING_NAMES)
def test_ring_netlist_holds_load(built, ring, params):
    netlist = (built[0] / "netlist" / f"{ring.cellname(params)}.spice").read_text()
    unit, load = cells.LOADS[ring.tap]
    lines = devices(netlist)

    assert "b" in ports(netlist)
    assert len(lines) == load["nf"]
    for line in lines:
        assert line[4] == "b"
        assert line[5:] == [f"sky130_fd_pr__{unit.device}", f"W={load['w'] / load['nf']:g}", f"L={load['l']:g}"]


# bad input

NFET = {"w": 0.42, "l": 0.15, "nf": 1}
RING = {"width": 3.01, "height": 2.8}

BAD = [
    pytest.param(nfet_lvt.UNIT, {**NFET, "w": 0.41}, "0.41 um", id="finger-0.41"),
    pytest.param(nfet_lvt.UNIT, {**NFET, "w": 0.8, "nf": 2}, "0.4 um", id="finger-0.4-of-2"),
    pytest.param(pfet_lvt.UNIT, {"w": 0.42, "l": 0.345, "nf": 1}, "0.345", id="pfet-l-0.345"),
    pytest.param(nfet_lvt.UNIT, {**NFET, "w": 0.423}, "0.423", id="w-off-grid"),
    pytest.param(nfet_lvt.UNIT, {**NFET, "l": 0.152}, "0.152", id="l-off-grid"),
    pytest.param(nfet_lvt.UNIT, {**NFET, "device": "nfet_99v9_xyz"}, "nfet_99v9_xyz", id="device"),
    pytest.param(nfet_lvt.UNIT, {**NFET, "kit": "nokit"}, "nokit", id="unit-kit"),
    pytest.param(nfet_lvt.UNIT, {**NFET, "w": "abc"}, "'abc'", id="w-not-number"),
    pytest.param(nfet_lvt.UNIT, {**NFET, "nf": 0}, "not 0", id="fingers-0"),
    pytest.param(nfet_lvt.UNIT, {**NFET, "nf": 1.5}, "not 1.5", id="fingers-1.5"),
    pytest.param(ring_ptap.RING, {**RING, "width": 3.22}, "3.22", id="ring-off-grid"),
    pytest.param(ring_ntap.RING, {**RING, "height": 0.8}, "0.8", id="ring-under-1um"),
    pytest.param(ring_ptap.RING, {**RING, "kit": "nokit"}, "nokit", id="ring-kit"),
    pytest.param(Ring("pwell"), RING, "pwell", id="ring-tap"),
]

GOOD = [
    pytest.param(pfet_lvt.UNIT, {"w": 0.42, "l": 0.35, "nf": 1}, id="pfet-l-0.35"),
    pytest.param(nfet_lvt.UNIT, {**NFET, "w": 0.84, "nf": 2}, id="finger-0.42-of-2"),
    pytest.param(ring_ntap.RING, {"width": 1.29, "height": 1.2}, id="ring-least"),
]


@pytest.mark.parametrize("primitive, params, named", BAD)
def test_bad_input_refused(primitive, params, named):
    with pytest.raises(LayoutError, match=re.escape(named)):
        primitive.template.generate(params=params)
    with pytest.raises(LayoutError, match=re.escape(named)):
        primitive.subcircuit(params)


@pytest.mark.parametrize("primitive, params", GOOD)
def test_limit_accepted(primitive, params):
    assert primitive.template.generate(params=params).cellname == primitive.cellname(params)
    assert primitive.subcircuit(params).startswith(f".subckt {primitive.cellname(params)} ")


def test_layout_error_is_value_error():
    assert issubclass(LayoutError, ValueError)


# ring boxes on the met1 tracks

@pytest.mark.parametrize("step, lines", [(0, (400, 2000)), (GRID, (0, 2400))], ids=["at-track", "one-step-past"])
def test_ring_box_rounds_out_onto_tracks(step, lines):
    box = inner_box((0, 865 - step, 1000, 1535 + step), 300)

    assert (box[1] - MID, box[3] + MID) == lines
    assert (box[0], box[2]) == (-PLACE_X, 4 * PLACE_X)


def test_wall_puts_vdd_on_a_track_and_keeps_its_spaces():
    clear = rule("ptap_space_nwell") + rule("nwell_enclose_ntap")
    for offset in range(0, MET1_PITCH, GRID):
        tap = (0, offset, 3000, offset + 2000)
        inner = wall_box(tap)
        (net, layer, pin), = wall(tap).pins

        assert (net, layer) == ("vdd", "met1")
        assert (pin[1] + pin[3]) // 2 % MET1_PITCH == 0
        assert clear <= tap[1] - inner[1] < clear + MET1_PITCH
        assert clear <= inner[3] - tap[3] < clear + MET1_PITCH
        assert (tap[0] - inner[0], inner[2] - tap[2]) == (clear, clear)


@pytest.mark.parametrize("primitive", [ring_ptap.RING, ring_ntap.RING], ids=["ptap", "ntap"])
def test_ring_pin_on_a_track_in_its_template(primitive):
    pin = primitive.template.generate(params=RING).pins["b"]
    (x0, y0), (x1, y1) = pin.xy.tolist()

    assert (y0 + y1) // 2 % MET1_PITCH == 0 and y1 - y0 == MET1_WIDTH
