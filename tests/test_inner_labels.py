from pathlib import Path

import klayout.db as kdb
import pytest

from crocus.cccii import layout as conveyor
from crocus.tech import LAYERS
from layout_reading import one_top

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
LABEL_METALS = ("met1", "met2")


def schematic_nets(path):
    """(ports, inner nets) of the subcircuit in a schematic netlist, as spelt there."""
    ports, nets = [], set()
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            ports = words[2:]
        elif words and words[0][0] in "Xx":
            terminals = []
            for word in words[1:]:
                if word.startswith("sky130_"):
                    break
                terminals.append(word)
            nets.update(terminals)
    return set(ports), nets - set(ports)


def texts(layout, cell, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return []
    return [shape.text for shape in cell.shapes(index).each() if shape.is_text()]


def label_problems(gds, netlist):
    """What keeps the top cell of a GDS from naming every inner net of its schematic exactly once."""
    layout, top, problem = one_top(Path(gds))
    if problem:
        return [problem]
    ports, inner = schematic_nets(netlist)

    # labels on met1 and met2
    problems, found = [], {}
    for metal in LABEL_METALS:
        drawn = kdb.Region(top.shapes(layout.layer(*LAYERS[metal]["drawing"]))).merged()
        pins = kdb.Region(top.shapes(layout.layer(*LAYERS[metal]["pin"])))
        for text in texts(layout, top, LAYERS[metal]["label"]):
            name, point = text.string, text.trans.disp
            where = f"{name} on {metal} at ({point.x}, {point.y})"
            spot = kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            if name in ports:
                problems.append(f"{where}: names a port")
            elif name not in inner:
                problems.append(f"{where}: names no net of the schematic")
            if not (spot - drawn).is_empty():
                problems.append(f"{where}: lies on no drawn {metal}")
            if not (spot & pins).is_empty():
                problems.append(f"{where}: lies on a {metal} pin")
            found.setdefault(name, []).append(where)

    # inner nets labelled elsewhere
    allowed = {LAYERS[metal]["label"] for metal in LABEL_METALS}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) in allowed:
            continue
        for text in texts(layout, top, (info.layer, info.datatype)):
            if text.string in inner:
                problems.append(f"{text.string} on {info.layer}/{info.datatype}: not on the label purpose of met1 or met2")

    for net in sorted(inner):
        count = len(found.get(net, []))
        if count != 1:
            problems.append(f"{net} has {count} labels, not one")
    return problems


def edited(source, target, edit):
    """A copy of a GDS whose top cell edit(layout, top) has changed."""
    layout = kdb.Layout()
    layout.read(str(source))
    edit(layout, layout.top_cell())
    layout.write(str(target))
    return target


def met1_labels(layout, top):
    return top.shapes(layout.layer(*LAYERS["met1"]["label"]))


def remove_label(net):
    def edit(layout, top):
        shapes = met1_labels(layout, top)
        shapes.erase(next(shape for shape in shapes.each() if shape.is_text() and shape.text.string == net))
    return edit


def add_label(net, layer, x, y):
    def edit(layout, top):
        top.shapes(layout.layer(*LAYERS[layer]["label"])).insert(kdb.Text(net, kdb.Trans(x, y)))
    return edit


def move_label(net, dx, dy):
    def edit(layout, top):
        shape = next(shape for shape in met1_labels(layout, top).each() if shape.is_text() and shape.text.string == net)
        shape.transform(kdb.Trans(dx, dy))
    return edit


def label_point(gds, net):
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    return next(text.trans.disp for text in texts(layout, top, LAYERS["met1"]["label"]) if text.string == net)


@pytest.fixture(params=list(conveyor.CELLS))
def built(request):
    name = request.param
    gds, netlist = BUILD / "gds" / f"{name}.gds", BUILD / "netlist" / f"{name}.spice"
    if not gds.is_file() or not netlist.is_file():
        pytest.fail(f"{name} is not built; make cells writes {gds.relative_to(ROOT)}")
    return gds, netlist


# cells of make cells

def test_every_inner_net_has_one_label(built):
    problems = label_problems(*built)

    assert not problems, "\n".join(problems)


def test_schematic_has_inner_nets(built):
    ports, inner = schematic_nets(built[1])

    assert ports == {"vdd", "vss", "y", "x", "z", "ib"}
    assert {"d1", "g1", "pb", "AR_m", "AR_t"} <= inner


# limits of the check

def test_missing_label_fails(built, tmp_path):
    gds, netlist = built
    problems = label_problems(edited(gds, tmp_path / "missing.gds", remove_label("d1")), netlist)

    assert problems == ["d1 has 0 labels, not one"]


def test_unreadable_gds_fails(built, tmp_path):
    path = tmp_path / "broken.gds"
    path.write_bytes(b"not a stream file\n")
    problems = label_problems(path, built[1])

    assert len(problems) == 1 and "cannot be read" in problems[0]


def test_second_label_fails(built, tmp_path):
    gds, netlist = built
    point = label_point(gds, "g1")
    problems = label_problems(edited(gds, tmp_path / "twice.gds", add_label("g1", "met1", point.x, point.y)), netlist)

    assert problems == ["g1 has 2 labels, not one"]


def test_label_off_its_shape_fails(built, tmp_path):
    gds, netlist = built
    below = -label_point(gds, "pb").y - 10000
    problems = label_problems(edited(gds, tmp_path / "moved.gds", move_label("pb", 0, below)), netlist)

    assert len(problems) == 1 and problems[0].startswith("pb on met1") and "lies on no drawn met1" in problems[0]


@pytest.mark.parametrize("net, reason", [("vdd", "names a port"), ("n42", "names no net of the schematic")])
def test_stray_label_fails(built, tmp_path, net, reason):
    gds, netlist = built
    point = label_point(gds, "d1")
    problems = label_problems(edited(gds, tmp_path / "stray.gds", add_label(net, "met1", point.x, point.y)), netlist)

    assert len(problems) == 1 and problems[0].startswith(f"{net} on met1") and reason in problems[0]


def test_label_on_met3_fails(built, tmp_path):
    gds, netlist = built
    point = label_point(gds, "xp")

    def edit(layout, top):
        remove_label("xp")(layout, top)
        add_label("xp", "met3", point.x, point.y)(layout, top)

    problems = label_problems(edited(gds, tmp_path / "met3.gds", edit), netlist)

    assert problems == ["xp on 70/5: not on the label purpose of met1 or met2", "xp has 0 labels, not one"]
