import re

import klayout.db as kdb
import pytest

from crocus import group_cells
from crocus.primitives import diff_pair
from crocus.primitives.row import Finger, Row, Segment, stack
from crocus.tech import LAYERS, LayoutError

from layout_reading import read

CELLS = [params for primitive, params in group_cells.GROUP_CELLS if primitive is diff_pair.PAIR] + [
    {"polarity": "n", "w": 1, "l": 0.5, "units": [6, 6]},
    {"polarity": "n", "w": 0.42, "l": 0.15, "units": [2, 2]},
    {"polarity": "p", "w": 0.425, "l": 0.35, "units": [2, 2]},
]
NAMES = [diff_pair.PAIR.cellname(params) for params in CELLS]
CONDUCTORS = ("poly", "licon", "li1", "mcon", "met1", "via", "met2")
SIDES = {"g1": ("d1", "d2"), "g2": ("d2", "d1")}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    root = tmp_path_factory.mktemp("pair")
    for params in CELLS:
        group_cells.write(root, *group_cells.group_cell(diff_pair.PAIR, params))
    return root


def layers(layout, cell):
    found = {}
    for name in (*CONDUCTORS, "diff"):
        index = layout.find_layer(*LAYERS[name]["drawing"])
        found[name] = kdb.Region() if index is None else kdb.Region(cell.begin_shapes_rec(index)).merged()
    return found


def net(layout, cell, regions, name):
    """The conductors of the net labelled name on met1, traced through the contacts and vias but not the diffusion."""
    index = layout.find_layer(*LAYERS["met1"]["label"])
    points = []
    if index is not None:
        iterator = cell.begin_shapes_rec(index)
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_text() and shape.text_string == name:
                points.append((iterator.trans() * shape.text_trans).disp)
            iterator.next()
    if not points:
        raise ValueError(f"no met1 label {name!r}")
    seed = kdb.Region([kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1) for point in points])
    found = {layer: kdb.Region() for layer in CONDUCTORS}
    found["met1"] = regions["met1"].interacting(seed)
    if found["met1"].is_empty():
        raise ValueError(f"the label {name!r} lies on no met1")

    # flood along the stack until nothing more joins
    size = -1
    while size != sum(region.count() for region in found.values()):
        size = sum(region.count() for region in found.values())
        for lower, upper in zip(CONDUCTORS, CONDUCTORS[1:]):
            found[upper] = regions[upper].interacting(found[lower] + found[upper])
            found[lower] = regions[lower].interacting(found[upper] + found[lower])
    return found


def crossings(gate, strap):
    return (gate["poly"] & strap["met1"]).merged().count()


def wiring(layout, cell):
    """Poly and metal of each gate net, its gates, and its crossings over the straps of the drains and the tail."""
    regions = layers(layout, cell)
    nets = {name: net(layout, cell, regions, name) for name in ("g1", "g2", "d1", "d2", "s")}
    measured = {}
    for gate, (own, other) in SIDES.items():
        found = nets[gate]
        measured[gate] = {
            "gates": (found["poly"] & regions["diff"]).merged().count(),
            **{f"{layer} area": found[layer].area() for layer in ("poly", "li1", "met1", "met2")},
            **{f"{layer} perimeter": found[layer].perimeter() for layer in ("poly", "li1", "met1")},
            "own drain crossings": crossings(found, nets[own]),
            "other drain crossings": crossings(found, nets[other]),
            "tail crossings": crossings(found, nets["s"]),
        }
    measured["s gates"] = (nets["s"]["poly"] & regions["diff"]).merged().count()
    return measured


def differences(measured):
    return {key: (value, measured["g2"][key]) for key, value in measured["g1"].items() if value != measured["g2"][key]}


def grown(layout, cell, gate):
    """The layout with the bar of one gate net, the outermost poly of the net, lengthened at its left end."""
    box = net(layout, cell, layers(layout, cell), gate)["poly"].bbox()
    bottom = box.top - 100 if gate == "g1" else box.bottom
    cell.shapes(layout.find_layer(*LAYERS["poly"]["drawing"])).insert(
        kdb.Box(box.left - 200, bottom, box.left + 10, bottom + 100))
    return layout, cell


# gate wiring

@pytest.mark.parametrize("name", NAMES)
def test_gates_wired_alike(built, name):
    measured = wiring(*read(built / "gds" / f"{name}.gds"))
    assert differences(measured) == {}


@pytest.mark.parametrize("name, params", list(zip(NAMES, CELLS)))
def test_each_gate_crosses_its_drain_and_one_tail_strap(built, name, params):
    fingers = 2 * params["units"][0]
    measured = wiring(*read(built / "gds" / f"{name}.gds"))
    for gate in SIDES:
        assert measured[gate]["gates"] == fingers
        assert measured[gate]["own drain crossings"] == fingers
        assert measured[gate]["tail crossings"] == fingers
        assert measured[gate]["other drain crossings"] == 0


@pytest.mark.parametrize("name", NAMES)
def test_dummies_tied_to_the_tail(built, name):
    assert wiring(*read(built / "gds" / f"{name}.gds"))["s gates"] == 2
    lines = (built / "netlist" / f"{name}.spice").read_text().splitlines()
    dummies = [line.split() for line in lines if line.startswith("XDUMMY_")]
    assert [words[1:4] for words in dummies] == [["s", "s", "s"]] * 2


# the measurement itself

@pytest.mark.parametrize("gate", ["g1", "g2"])
def test_one_sided_change_found(built, gate):
    layout, cell = grown(*read(built / "gds" / f"{NAMES[0]}.gds"), gate)
    changed = differences(wiring(layout, cell))
    assert "poly area" in changed
    bigger = 0 if gate == "g1" else 1
    assert changed["poly area"][bigger] > changed["poly area"][1 - bigger]


@pytest.mark.parametrize("label", ["g2", "s"])
def test_missing_label_fails(built, label):
    layout, cell = read(built / "gds" / f"{NAMES[0]}.gds")
    index = layout.find_layer(*LAYERS["met1"]["label"])
    for shape in list(cell.shapes(index).each()):
        if shape.is_text() and shape.text_string == label:
            cell.shapes(index).erase(shape)
    with pytest.raises(ValueError, match=re.escape(repr(label))):
        wiring(layout, cell)


# pair rows and tied gates

def test_pair_row_for_other_nets():
    row = diff_pair.pair_row("pfet_01v8_lvt", 1, 0.5, 2, gates=("x1", "x2"), drains=("ya", "vg"), tail="t",
                             body="bw", devices=("MPA", "MPB"))
    shapes, lines, _ = stack([row], body=row.body)
    words = [line.split() for line in lines]
    sides = {tuple(w[1:5]) for w in words if w[0].startswith("XMPA_")}
    assert sides == {("ya", "x1", "t", "bw"), ("t", "x1", "ya", "bw")}
    assert [w[1:4] for w in words if w[0].startswith("XDUMMY_")] == [["t", "t", "t"]] * 2
    assert sorted(row.tracks) == ["t", "vg", "x1", "x2", "ya"] and len(row.tracks["t"]) == 2


@pytest.mark.parametrize("count, nets, shown", [
    (3, {}, "3"),
    (0, {}, "0"),
    (2, {"tail": "d1"}, "'d1'"),
])
def test_pair_row_refuses(count, nets, shown):
    with pytest.raises(LayoutError, match=re.escape(shown)):
        diff_pair.pair_row("nfet_01v8_lvt", 1, 0.5, count, **nets)


def tied_row(length, neighbour_below):
    segment = Segment(["s", "s", "d", "s"], [Finger("s", "dummy"), Finger("g", "M"), Finger("g", "M")])
    return Row("nfet_01v8_lvt", 1, length, [segment], below=("s",), above=("s", "d"),
               bottom_gates=("g",) if neighbour_below else (), ties=("s",), mirrored=True)


@pytest.mark.parametrize("length", [0.15, 0.185])
def test_short_tie_beside_a_gate_running_past_it_refused(length):
    with pytest.raises(LayoutError, match=re.escape(f"l = {length}")):
        stack([tied_row(length, True)])


@pytest.mark.parametrize("length, neighbour_below", [(0.19, True), (0.15, False)])
def test_tie_drawn_where_it_has_room(length, neighbour_below):
    _, lines, _ = stack([tied_row(length, neighbour_below)])
    assert lines[0].split()[1:4] == ["s", "s", "s"]


@pytest.mark.parametrize("columns, shown", [(["s", "d", "d", "s"], "('s', 'd')"), (["d", "s", "d", "s"], "('d', 's')")])
def test_tie_needs_its_net_on_both_sides(columns, shown):
    segment = Segment(columns, [Finger("s", "dummy"), Finger("g", "M"), Finger("g", "M")])
    with pytest.raises(LayoutError, match=re.escape(shown)):
        stack([Row("nfet_01v8_lvt", 1, 0.5, [segment], below=("s",), above=("d",), ties=("s",))])


def test_column_net_without_a_side_refused():
    segment = Segment(["s", "d", "s"], [Finger("g", "M"), Finger("g", "M")])
    with pytest.raises(LayoutError, match=re.escape("['d']")):
        stack([Row("nfet_01v8_lvt", 1, 0.5, [segment], below=("s",), above=())])
