import math
import random
from pathlib import Path

import klayout.db as kdb
import laygo2.object.database as database
import numpy as np
import pytest
from laygo2.object.physical import Pin

from crocus import cells, group_cells
from crocus.cccii import layout as conveyor
from crocus.cccii import seeds
from crocus.export import gds
from crocus.tech import GRID, LAYERS, LIBNAME, routing_grids
from layout_reading import one_top

GRIDS = routing_grids()

# met1 runs horizontally in li1_met1 and met2_met1 alike, and its width is set by the via1 landing,
# so its pins are judged on met2_met1, the grid that reaches them from met2
PIN_GRIDS = {
    "li1": ("li1_met1", "vertical"),
    "met1": ("met2_met1", "horizontal"),
    "met2": ("met2_met1", "vertical"),
    "met3": ("met2_met3", "horizontal"),
}

CELL_NAMES = [unit.cellname(params) for unit, _, params in cells.TRANSISTORS]
CELL_NAMES += [ring.cellname(params) for ring, params in cells.RINGS]
CELL_NAMES += [unit.cellname(params) for unit, params in cells.ISOLATED]
CELL_NAMES += [primitive.cellname(params) for primitive, params in group_cells.GROUP_CELLS]
CELL_NAMES += list(conveyor.CELLS)

# sizes that make cells does not draw
OWN_SIZES = [
    pytest.param("diff_pair", {"polarity": "n", "w": 0.425, "l": 0.5, "units": [2, 2]}, id="diff_pair",
                 marks=pytest.mark.xfail(strict=True, reason="the upper tracks of a pair leave the met1 grid where "
                                                             "the finger is an odd multiple of 5 nm, to keep the "
                                                             "mirror exact")),
    pytest.param("mirror_simple", {"polarity": "p", "w": 0.42, "l": 0.35, "units": [1, 3]}, id="mirror_simple"),
    pytest.param("ring_ntap", {"width": 4.3, "height": 3.2}, id="ring_ntap"),
    pytest.param("nfet_lvt", {"w": 1, "l": 0.5, "nf": 2, "isolated": True}, id="nfet_lvt_iso"),
]


def track_problem(layer, box):
    """Why a pin rectangle (x0, y0, x1, y1) is not a wire of its grid on a track, or None."""
    name, direction = PIN_GRIDS[layer]
    grid = GRIDS[name]
    if direction == "vertical":
        low, high, physical, abstract, widths, axis = box[0], box[2], grid.x, grid.m, grid.vwidth, "x"
    else:
        low, high, physical, abstract, widths, axis = box[1], box[3], grid.y, grid.n, grid.hwidth, "y"

    centre = (low + high) / 2
    index = abstract(int(centre)) if centre == int(centre) else None
    if index is None:
        below = physical <= math.floor(centre)
        nearest = min((below, below + 1), key=lambda k: abs(physical[k] - centre))
        return (f"centre {axis} = {centre:g} is {centre - physical[nearest]:+g} nm from the nearest track of "
                f"{name} at {physical[nearest]}")
    if high - low != widths[index]:
        return f"is {high - low} nm across, the track of {name} at {physical[index]} is {widths[index]} nm wide"
    return None


def pin_problems(path, net_labels=()):
    """Every pin of the one top cell of a GDS that is off its track, unlabelled or unreadable.

    net_labels names the inner nets whose labels mark a net for the extraction and carry no pin.
    """
    layout, top, problem = one_top(Path(path))
    if problem:
        return [problem]

    problems, count = [], 0
    for layer, purposes in LAYERS.items():
        if "pin" not in purposes:
            continue
        pin_index = layout.find_layer(*purposes["pin"])
        label_index = layout.find_layer(*purposes["label"]) if "label" in purposes else None
        labels = [] if label_index is None else [shape.text for shape in top.shapes(label_index).each()
                                                 if shape.is_text()]
        claimed = set()
        for shape in [] if pin_index is None else top.shapes(pin_index).each():
            count += 1
            box = shape.bbox()
            rect = (box.left, box.bottom, box.right, box.top)
            inside = [label for label in labels if box.contains(label.trans.disp)]
            claimed.update(id(label) for label in inside)
            nets = sorted({label.string for label in inside})
            where = f"{top.name} {'/'.join(nets) or '?'} {layer} {rect}"
            if not shape.is_box() and not (shape.is_polygon() and shape.polygon.is_box()):
                problems.append(f"{where}: the pin is not a rectangle")
            elif len(nets) != 1:
                problems.append(f"{where}: the pin carries {len(nets)} labels, not one")
            elif layer not in PIN_GRIDS:
                problems.append(f"{where}: {layer} has no routing grid")
            else:
                reason = track_problem(layer, rect)
                if reason:
                    problems.append(f"{where}: {reason}")
        for label in labels:
            if id(label) not in claimed and label.string.lower() not in net_labels:
                problems.append(f"{top.name} {label.string} {layer}: the label lies on no pin")
    if not count:
        problems.append(f"{top.name} holds no pins")
    return problems


def write_probe(path, pins):
    """A GDS written by the project's writer, holding the pins given as (net, layer, box)."""
    design = database.Design(name=path.stem, libname=LIBNAME)
    for net, layer, box in pins:
        design.append(Pin(xy=np.array([box[:2], box[2:]]), layer=[layer, "pin"], netname=net, name=net))
    gds.write(design, path)
    return path


def moved_pin(source, target, layer, net, dx, dy):
    """A copy of a GDS with the pin box and label of one net on one layer moved by dx, dy."""
    layout = kdb.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    pin_index = layout.find_layer(*LAYERS[layer]["pin"])
    label_index = layout.find_layer(*LAYERS[layer]["label"])
    label = next(shape for shape in top.shapes(label_index).each() if shape.is_text() and shape.text.string == net)
    pin = next(shape for shape in top.shapes(pin_index).each() if shape.bbox().contains(label.text.trans.disp))
    shift = kdb.Trans(dx, dy)
    pin.transform(shift)
    label.transform(shift)
    layout.write(str(target))
    return target


# one on-track pin a layer, at its first track off the origin
ON_TRACK = {
    "li1": (340 - 85, 0, 340 + 85, 1000),
    "met1": (0, 400 - 130, 1000, 400 + 130),
    "met2": (420 - 140, 0, 420 + 140, 1000),
    "met3": (0, 630 - 165, 1000, 630 + 165),
}
ACROSS = {"li1": (1, 0), "met1": (0, 1), "met2": (1, 0), "met3": (0, 1)}


def shifted(box, dx, dy):
    return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)


def grown(box, layer, amount):
    dx, dy = ACROSS[layer]
    return (box[0] - amount * dx, box[1] - amount * dy, box[2] + amount * dx, box[3] + amount * dy)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    root = tmp_path_factory.mktemp("cells")
    names = cells.build(root) + [conveyor.write(root, k) for k in conveyor.CELLS.values()]
    return root, names


# cells of make cells

def test_every_cell_is_walked(built):
    _, names = built

    assert names == CELL_NAMES


def net_labels(cell):
    return set(seeds.inner_nets()) if cell in conveyor.CELLS else set()


@pytest.mark.parametrize("cell", CELL_NAMES)
def test_pins_on_tracks(built, cell):
    root, _ = built
    problems = pin_problems(root / "gds" / f"{cell}.gds", net_labels(cell))

    assert not problems, "\n".join(problems)


@pytest.mark.parametrize("kind, params", OWN_SIZES)
def test_pins_on_tracks_at_own_sizes(tmp_path, kind, params):
    name = cells.build_own(tmp_path, kind, params)
    problems = pin_problems(tmp_path / "gds" / f"{name}.gds")

    assert not problems, "\n".join(problems)


@pytest.mark.parametrize("cell, layer, net", [("nfet_lvt_w0p42_l0p15_nf1", "met1", "s"),
                                               ("ring_ptap_3p01x2p8", "met1", "b"),
                                               ("cccii_p", "met3", "x")])
def test_pin_of_built_cell_moved_one_step_fails(built, tmp_path, cell, layer, net):
    root, _ = built
    source = root / "gds" / f"{cell}.gds"
    problems = pin_problems(moved_pin(source, tmp_path / "moved.gds", layer, net, 0, GRID), net_labels(cell))

    assert not pin_problems(source, net_labels(cell))
    assert len(problems) == 1 and f" {net} {layer} " in problems[0] and "+5 nm" in problems[0]


# grids

def test_met1_grids_agree():
    first, second = GRIDS["li1_met1"], GRIDS["met2_met1"]

    assert list(first.hgrid.range) == list(second.hgrid.range)
    assert list(first.hgrid.elements) == list(second.hgrid.elements)
    assert first.hwidth[0] == second.hwidth[0]


def test_met2_grids_agree():
    first, second = GRIDS["met2_met1"], GRIDS["met2_met3"]

    assert list(first.vgrid.range) == list(second.vgrid.range)
    assert list(first.vgrid.elements) == list(second.vgrid.elements)
    assert first.vwidth[0] == second.vwidth[0]


# limits of the check

@pytest.mark.parametrize("layer", ON_TRACK)
def test_pin_on_track_passes(tmp_path, layer):
    path = write_probe(tmp_path / "probe.gds", [("a", layer, ON_TRACK[layer])])

    assert pin_problems(path) == []


@pytest.mark.parametrize("layer", ON_TRACK)
@pytest.mark.parametrize("step", [GRID, -GRID])
def test_pin_one_step_off_track_fails(tmp_path, layer, step):
    dx, dy = ACROSS[layer]
    path = write_probe(tmp_path / "probe.gds", [("a", layer, shifted(ON_TRACK[layer], step * dx, step * dy))])
    problems = pin_problems(path)

    assert len(problems) == 1 and f"{step:+d} nm from the nearest track" in problems[0]


@pytest.mark.parametrize("layer", ON_TRACK)
@pytest.mark.parametrize("step", [GRID, -GRID])
def test_pin_one_step_wider_or_narrower_fails(tmp_path, layer, step):
    path = write_probe(tmp_path / "probe.gds", [("a", layer, grown(ON_TRACK[layer], layer, step))])
    problems = pin_problems(path)

    assert len(problems) == 1 and "nm across" in problems[0]


def test_pin_on_layer_without_grid_fails(tmp_path):
    path = write_probe(tmp_path / "probe.gds", [("top", "met4", (0, 0, 1000, 1000))])

    assert pin_problems(path) == ["probe top met4 (0, 0, 1000, 1000): met4 has no routing grid"]


def test_pin_without_label_fails(tmp_path):
    path = write_probe(tmp_path / "probe.gds", [("a", "met1", ON_TRACK["met1"])])
    layout = kdb.Layout()
    layout.read(str(path))
    layout.top_cell().shapes(layout.find_layer(*LAYERS["met1"]["label"])).clear()
    layout.write(str(path))

    assert pin_problems(path) == [f"probe ? met1 {ON_TRACK['met1']}: the pin carries 0 labels, not one"]


def test_label_without_pin_fails(tmp_path):
    path = write_probe(tmp_path / "probe.gds", [("a", "met1", ON_TRACK["met1"])])
    layout = kdb.Layout()
    layout.read(str(path))
    text = kdb.Text("stray", kdb.Trans(5000, 5000))
    layout.top_cell().shapes(layout.find_layer(*LAYERS["met1"]["label"])).insert(text)
    layout.write(str(path))

    assert pin_problems(path) == ["probe stray met1: the label lies on no pin"]


@pytest.mark.parametrize("name, problem", [("d1", False), ("x", True), ("stray", True)])
def test_only_an_inner_net_label_goes_without_a_pin(tmp_path, name, problem):
    path = write_probe(tmp_path / "probe.gds", [("a", "met1", ON_TRACK["met1"])])
    layout = kdb.Layout()
    layout.read(str(path))
    layout.top_cell().shapes(layout.find_layer(*LAYERS["met1"]["label"])).insert(kdb.Text(name, kdb.Trans(5000, 5000)))
    layout.write(str(path))

    assert bool(pin_problems(path, net_labels("cccii_p"))) == problem


# inputs that cannot be checked

def test_missing_gds_fails(tmp_path):
    problems = pin_problems(tmp_path / "absent.gds")

    assert len(problems) == 1 and "cannot be read" in problems[0]


@pytest.mark.parametrize("damage", ["random", "truncated"])
def test_garbled_gds_fails(tmp_path, damage):
    path = write_probe(tmp_path / "probe.gds", [("a", "met1", ON_TRACK["met1"])])
    if damage == "random":
        path.write_bytes(random.Random(19).randbytes(4096))
    else:
        path.write_bytes(path.read_bytes()[:len(path.read_bytes()) // 2])
    problems = pin_problems(path)

    assert len(problems) == 1 and "cannot be read" in problems[0]


def test_gds_without_pins_fails(tmp_path):
    layout = kdb.Layout()
    layout.create_cell("probe").shapes(layout.layer(*LAYERS["met1"]["drawing"])).insert(kdb.Box(0, 0, 400, 260))
    layout.write(str(tmp_path / "probe.gds"))

    assert pin_problems(tmp_path / "probe.gds") == ["probe holds no pins"]


def test_gds_of_two_top_cells_fails(tmp_path):
    path = write_probe(tmp_path / "probe.gds", [("a", "met1", ON_TRACK["met1"])])
    layout = kdb.Layout()
    layout.read(str(path))
    layout.create_cell("other")
    layout.write(str(path))

    assert pin_problems(path) == ["probe.gds holds 2 top cells, not one"]
