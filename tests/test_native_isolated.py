import re

import klayout.db as kdb
import pytest

from crocus import cells
from layout_reading import devices, layer_region, ports, read
from crocus.primitives import nfet_lvt, nfet_native, pfet_lvt
from crocus.tech import LAYERS, LayoutError

NATIVE = [(unit, params) for unit, _, params in cells.TRANSISTORS if unit is nfet_native.UNIT]
NATIVE_NAMES = [unit.cellname(params) for unit, params in NATIVE]
ISOLATED_NAMES = [unit.cellname(params) for unit, params in cells.ISOLATED]
LABEL, PIN, DRAWING = 5, 16, 20


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    root = tmp_path_factory.mktemp("build")
    cells.build(root)
    return root










# both primitives at the sizes of the top cells

def test_two_sizes_each():
    assert len(NATIVE) == 2
    assert len(cells.ISOLATED) == 2
    assert all(params["isolated"] for _, params in cells.ISOLATED)


@pytest.mark.parametrize("unit, params", NATIVE, ids=NATIVE_NAMES)
def test_native_generates(unit, params):
    instance = unit.template.generate(name="I0", params=params)

    assert instance.cellname == unit.cellname(params)
    assert sorted(instance.pins) == ["d", "g", "s"]


@pytest.mark.parametrize("unit, params", cells.ISOLATED, ids=ISOLATED_NAMES)
def test_isolated_generates(unit, params):
    instance = unit.template.generate(name="I0", params=params)

    assert instance.cellname == unit.cellname(params)
    assert instance.cellname.endswith("_iso")
    assert sorted(instance.pins) == ["b", "d", "g", "s", "vdd"]
    assert instance.bbox.tolist() == unit.template.bbox(params=params).tolist()


# native length limits

NATIVE_LEAST = {"w": 1, "nf": 1}


@pytest.mark.parametrize("length", [0.495, 0.913])
def test_native_length_refused(length):
    params = {**NATIVE_LEAST, "l": length}

    with pytest.raises(LayoutError, match=re.escape(str(length))):
        nfet_native.UNIT.template.generate(params=params)
    with pytest.raises(LayoutError, match=re.escape(str(length))):
        nfet_native.UNIT.subcircuit(params)


# the shortest and the longest length that the kit models
@pytest.mark.parametrize("width, length", [(1, 0.5), (0.42, 0.8)])
def test_native_length_drawn(width, length):
    params = {"w": width, "l": length, "nf": 1}
    shapes = nfet_native.UNIT.draw(params)

    poly = kdb.Region([kdb.Box(*box) for layer, box in shapes.rects if layer == "poly"])
    diffusion = kdb.Region([kdb.Box(*box) for layer, box in shapes.rects if layer == "diff"])
    assert [gate.bbox().width() for gate in (poly & diffusion).each()] == [round(length * 1000)]
    assert f"L={length:g}" in nfet_native.UNIT.subcircuit(params)


# native layers as Magic reads them

@pytest.mark.parametrize("name", NATIVE_NAMES)
def test_native_marked_thick_and_native(built, name):
    layout, top = read(built / "gds" / f"{name}.gds")
    diffusion = layer_region(layout, top, "diff")
    gates = layer_region(layout, top, "poly") & diffusion

    assert not gates.is_empty()
    assert (diffusion - layer_region(layout, top, "hvi")).is_empty()
    assert (diffusion - layer_region(layout, top, "nsdm")).is_empty()
    for layer in ("lvtn", "lvid"):
        assert (gates - layer_region(layout, top, layer)).is_empty(), f"a gate is off {layer}"
    assert (layer_region(layout, top, "tap") & layer_region(layout, top, "hvi")).is_empty()


@pytest.mark.parametrize("unit, params", NATIVE, ids=NATIVE_NAMES)
def test_native_netlist_sizes(built, unit, params):
    netlist = (built / "netlist" / f"{unit.cellname(params)}.spice").read_text()
    lines = devices(netlist)

    assert ports(netlist) == ["d", "g", "s", "b"]
    assert len(lines) == params["nf"]
    for line in lines:
        assert line[4:] == ["b", "sky130_fd_pr__nfet_03v3_nvt", f"W={params['w'] / params['nf']:g}",
                            f"L={params['l']:g}"]


# isolated p-well

@pytest.mark.parametrize("name", ISOLATED_NAMES)
def test_isolated_pins_on_met1(built, name):
    layout, top = read(built / "gds" / f"{name}.gds")
    drawing = layer_region(layout, top, "met1")
    pin = layer_region(layout, top, "met1", "pin")

    labels = {}
    for shape in top.shapes(layout.find_layer(*LAYERS["met1"]["label"])).each():
        if shape.is_text():
            point = shape.text.trans.disp
            labels[shape.text_string] = kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
    for net in ("b", "vdd"):
        assert net in labels, f"{net} is not labelled on met1"
        assert (labels[net] - drawing).is_empty(), f"{net} is off its met1 drawing"
        assert (labels[net] - pin).is_empty(), f"{net} is off its met1 pin"


@pytest.mark.parametrize("name", ISOLATED_NAMES)
def test_dnwell_encloses_body_ring(built, name):
    layout, top = read(built / "gds" / f"{name}.gds")
    taps = layer_region(layout, top, "tap")
    body = taps & layer_region(layout, top, "psdm")
    supply = taps & layer_region(layout, top, "nsdm")
    deep = layer_region(layout, top, "dnwell")
    well = layer_region(layout, top, "nwell")

    assert [polygon.holes() for polygon in body.each()] == [1]
    assert deep.count() == 1
    assert (body - deep).is_empty()
    assert (body & well).is_empty()
    assert (supply - well).is_empty()
    assert (layer_region(layout, top, "diff") - deep).is_empty()


@pytest.mark.parametrize("unit, params", cells.ISOLATED, ids=ISOLATED_NAMES)
def test_isolated_netlist(built, unit, params):
    netlist = (built / "netlist" / f"{unit.cellname(params)}.spice").read_text()
    lines = devices(netlist)

    assert ports(netlist) == ["d", "g", "s", "b", "vdd"]
    assert len(lines) == params["nf"]
    assert all(line[4] == "b" and line[5] == "sky130_fd_pr__nfet_01v8_lvt" for line in lines)
    assert not any("vdd" in line for line in lines)


# bad input

BAD = [
    pytest.param(nfet_native.UNIT, {**NATIVE_LEAST, "l": 0.5, "kit": "nokit"}, "nokit", id="native-kit"),
    pytest.param(nfet_lvt.UNIT, {"w": 2, "l": 0.5, "nf": 2, "isolated": True, "kit": "nokit"}, "nokit",
                 id="isolated-kit"),
    pytest.param(nfet_lvt.UNIT, {"w": 2, "l": 0.5, "nf": 2, "isolated": "yes"}, "'yes'", id="isolated-not-bool"),
    pytest.param(nfet_native.UNIT, {**NATIVE_LEAST, "l": 0.5, "isolated": True}, "nfet_native", id="native-isolated"),
    pytest.param(pfet_lvt.UNIT, {"w": 0.42, "l": 0.35, "nf": 1, "isolated": True}, "pfet_lvt", id="pfet-isolated"),
]


@pytest.mark.parametrize("unit, params, named", BAD)
def test_bad_input_refused(unit, params, named):
    with pytest.raises(LayoutError, match=re.escape(named)):
        unit.template.generate(params=params)
    with pytest.raises(LayoutError, match=re.escape(named)):
        unit.subcircuit(params)
