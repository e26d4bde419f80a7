import math

import klayout.db as kdb
import pytest

from crocus.export import gds
from crocus.primitives import cap_mim
from crocus.tech import GRID, LAYERS, MET3_WIDTH, PLACE_X, PLACE_Y, LayoutError, rule
from layout_reading import devices, layer_region, ports, read

CAP = cap_mim.CAP

# the conveyor's two sizes, the least one, and unequal sides in both orders
SIZES = [(10, 10), (5, 5), (1, 1), (10, 5), (5, 10)]
IDS = [f"{w}x{l}" for w, l in SIZES]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    root = tmp_path_factory.mktemp("cap_mim")
    layouts = {}
    for w, l in SIZES:
        design, _ = CAP.cell({"w": w, "l": l})
        path = gds.write(design, root / f"{design.cellname}.gds")
        layouts[w, l] = read(path)
    return layouts


def layers(built, w, l, *names, purpose="drawing"):
    layout, top = built[w, l]
    found = [layer_region(layout, top, name, purpose).merged() for name in names]
    for name, region in zip(names, found):
        assert not region.is_empty(), f"no {name} {purpose} in the {w} x {l} cap"
    return found


def labels(built, w, l, layer):
    layout, top = built[w, l]
    index = layout.find_layer(*LAYERS[layer]["label"])
    assert index is not None, f"no {layer} labels"
    return {shape.text_string: shape.text.trans.disp for shape in top.shapes(index).each() if shape.is_text()}


# plates and vias

@pytest.mark.parametrize("w, l", SIZES, ids=IDS)
def test_capm_is_w_by_l(built, w, l):
    capm, = layers(built, w, l, "capm")

    assert capm.count() == 1 and capm.is_box()
    box = capm.bbox()
    assert (box.width(), box.height()) == (round(w * 1000), round(l * 1000))


@pytest.mark.parametrize("w, l", SIZES, ids=IDS)
def test_met3_encloses_capm(built, w, l):
    capm, met3 = layers(built, w, l, "capm", "met3")

    assert (capm - met3).is_empty()
    assert met3.enclosing_check(capm, rule("m3_enclose_capm")).is_empty()
    assert not met3.enclosing_check(capm, rule("m3_enclose_capm") + GRID).is_empty(), "enclosure wider than the rule"


@pytest.mark.parametrize("w, l", SIZES, ids=IDS)
def test_via3_inside_capm(built, w, l):
    capm, met3, met4 = layers(built, w, l, "capm", "met3", "met4")
    via3, = layers(built, w, l, "via3")

    assert (via3 - capm).is_empty()
    assert capm.enclosing_check(via3, rule("capm_enclose_via3")).is_empty()
    assert met3.enclosing_check(via3, rule("m3_enclose_via3_end")).is_empty()
    assert met4.enclosing_check(via3, rule("m4_enclose_via3")).is_empty()
    assert via3.space_check(rule("via3_space")).is_empty()
    size = rule("via3_size")
    assert all((polygon.bbox().width(), polygon.bbox().height()) == (size, size) for polygon in via3.each())


@pytest.mark.parametrize("w, l", SIZES, ids=IDS)
def test_met4_plate(built, w, l):
    capm, met4 = layers(built, w, l, "capm", "met4")

    assert met4.count() == 1
    assert (met4 - capm).is_empty()
    assert met4.width_check(rule("m4_width")).is_empty()
    assert met4.area() >= rule("m4_area")


# pins

@pytest.mark.parametrize("w, l", SIZES, ids=IDS)
def test_pins(built, w, l):
    met4_pin, = layers(built, w, l, "met4", purpose="pin")
    met3_pin, = layers(built, w, l, "met3", purpose="pin")
    met4, = layers(built, w, l, "met4")

    assert (met4_pin ^ met4).is_empty()
    top, bot = labels(built, w, l, "met4"), labels(built, w, l, "met3")
    assert list(top) == ["top"] and list(bot) == ["bot"]
    assert met4_pin.interacting(kdb.Region(kdb.Box(top["top"], top["top"]).enlarged(1))).count() == 1
    assert met3_pin.interacting(kdb.Region(kdb.Box(bot["bot"], bot["bot"]).enlarged(1))).count() == 1


@pytest.mark.parametrize("w, l", SIZES, ids=IDS)
def test_bot_landing_clears_capm(built, w, l):
    capm, = layers(built, w, l, "capm")
    met3_pin, = layers(built, w, l, "met3", purpose="pin")
    clearance = max(rule("capm_space_met3"), rule("capm_space_unrelated_met3"),
                    rule("capm_space_via2") + rule("m2_enclose_via2"))

    assert met3_pin.bbox().width() >= MET3_WIDTH
    assert capm.separation_check(met3_pin, clearance).is_empty()
    assert not capm.separation_check(met3_pin, clearance + GRID).is_empty(), "landing further out than it needs"


# neighbours at the cell boundary

def placed(shapes, transform, dx, dy):
    regions = {}
    for layer, box in shapes.rects:
        x0, y0, x1, y1 = box
        if transform == "MY":
            x0, x1 = -x1, -x0
        regions.setdefault(layer, kdb.Region()).insert(kdb.Box(x0 + dx, y0 + dy, x1 + dx, y1 + dy))
    return {layer: region.merged() for layer, region in regions.items()}


@pytest.mark.parametrize("w, l", [(5, 5), (10, 5)], ids=["5x5", "10x5"])
@pytest.mark.parametrize("transform, side", [("R0", "right"), ("MY", "right"), ("R0", "above")])
def test_abutted_caps_keep_plate_spacing(w, l, transform, side):
    shapes = CAP.draw({"w": w, "l": l})
    x0, y0, x1, y1 = shapes.boundary()
    first = placed(shapes, "R0", 0, 0)
    if side == "above":
        second = placed(shapes, transform, 0, y1 - y0)
    else:
        second = placed(shapes, transform, (x1 - x0) * (2 if transform == "MY" else 1), 0)

    assert (first["prBoundary"] & second["prBoundary"]).area() == 0
    assert first["met3"].separation_check(second["met3"], rule("capm_plate_space")).is_empty()
    assert first["capm"].separation_check(second["capm"], rule("capm_space")).is_empty()
    assert first["met4"].separation_check(second["met4"], rule("m4_space")).is_empty()
    for mine, other in ((first, second), (second, first)):
        assert mine["capm"].separation_check(other["met3"], rule("capm_space_unrelated_met3")).is_empty()


# template

@pytest.mark.parametrize("w, l", SIZES, ids=IDS)
def test_template(w, l):
    params = {"w": w, "l": l}
    instance = CAP.template.generate(name="C0", params=params)
    (x0, y0), (x1, y1) = CAP.template.bbox(params=params)

    assert instance.cellname == CAP.cellname(params)
    assert sorted(instance.pins) == ["bot", "top"]
    assert [list(instance.pins[net].layer) for net in ("top", "bot")] == [["met4", "pin"], ["met3", "pin"]]
    assert instance.bbox.tolist() == [[x0, y0], [x1, y1]]
    assert x0 % PLACE_X == 0 and x1 % PLACE_X == 0 and y0 % PLACE_Y == 0 and y1 % PLACE_Y == 0


# netlist

def test_subcircuit():
    assert CAP.subcircuit({"w": 10, "l": 10}) == (".subckt cap_mim_w10_l10 top bot\n"
                                                   "XC0 top bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10\n.ends\n")


@pytest.mark.parametrize("w, l", SIZES, ids=IDS)
def test_subcircuit_sizes(w, l):
    netlist = CAP.subcircuit({"w": w, "l": l}, name="probe")

    assert ports(netlist) == ["top", "bot"]
    assert devices(netlist) == [["XC0", "top", "bot", "sky130_fd_pr__cap_mim_m3_1", f"W={w:g}", f"L={l:g}"]]


# cell names

@pytest.mark.parametrize("params, name", [
    ({"w": 10, "l": 10}, "cap_mim_w10_l10"),
    ({"w": 5, "l": 5}, "cap_mim_w5_l5"),
    ({"w": 10, "l": 5}, "cap_mim_w10_l5"),
    ({"w": 5, "l": 10}, "cap_mim_w5_l10"),
    ({"w": 1.68, "l": 2.005, "kit": "sky130"}, "cap_mim_w1p68_l2p005"),
])
def test_cellname(params, name):
    assert CAP.cellname(params) == name
    assert CAP.template.generate(name="C0", params=params).cellname == name


# bad parameters

def uses(params):
    return [lambda: CAP.template.generate(name="C0", params=params), lambda: CAP.template.bbox(params=params),
            lambda: CAP.subcircuit(params), lambda: CAP.cellname(params), lambda: CAP.cell(params)]


@pytest.mark.parametrize("params", [{"w": 1, "l": 1}, {"w": 1, "l": 1.005}, {"w": 1.005, "l": 1}, {"w": 7.5, "l": 2}])
def test_sizes_at_the_limits_drawn(params):
    for call in uses(params):
        call()


@pytest.mark.parametrize("params, shown", [
    ({"w": 0.995, "l": 5}, ["w = 0.995 um", "1 um least capm width"]),
    ({"w": 5, "l": 0.995}, ["l = 0.995 um", "1 um least capm width"]),
    ({"w": 5.001, "l": 5}, ["w = 5.001 um", "grid"]),
    ({"w": 5, "l": 5.001}, ["l = 5.001 um", "grid"]),
    ({"w": 0, "l": 5}, ["w = 0 um"]),
    ({"w": -5, "l": 5}, ["w = -5 um"]),
    ({"w": 5, "l": 5, "kit": "nokit"}, ["kit", "nokit"]),
    ({"w": 5}, ["'l'"]),
    ({"l": 5}, ["'w'"]),
    ({"w": 5, "l": 5, "nf": 2}, ["'nf'", "w, l and kit"]),
    ({"w": "5", "l": 5}, ["w must be a number in um, not '5'"]),
    ({"w": 5, "l": True}, ["l must be a number in um, not True"]),
    ({"w": math.nan, "l": 5}, ["w must be a number in um, not nan"]),
    ("w=5 l=5", ["as a dict"]),
])
def test_bad_parameters_refused(params, shown):
    for call in uses(params):
        with pytest.raises(LayoutError) as caught:
            call()
        for text in shown:
            assert text in str(caught.value), f"{text!r} is not in: {caught.value}"
