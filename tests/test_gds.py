import klayout.db as kdb
import laygo2.object.database as database
import numpy as np
import pytest
from laygo2.object.physical import Pin, Rect, VirtualInstance

from crocus import cells, group_cells
from layout_reading import read
from crocus.export import gds
from crocus.tech import LIBNAME, PLACE_X, PLACE_Y, placement_grid, routing_grids


def design(name="probe"):
    return database.Design(name=name, libname=LIBNAME)


def boxes(layout, cell, number, datatype):
    index = layout.find_layer(number, datatype)
    return [] if index is None else [shape.box for shape in cell.shapes(index).each() if shape.is_box()]


def texts(layout, cell, number, datatype):
    index = layout.find_layer(number, datatype)
    return [] if index is None else [shape.text for shape in cell.shapes(index).each() if shape.is_text()]


def test_empty_design_refused(tmp_path):
    with pytest.raises(ValueError, match="empty"):
        gds.write(design(), tmp_path / "probe.gds")


def test_unknown_layer_refused(tmp_path):
    cell = design()
    cell.append(Rect(xy=[[0, 0], [400, 260]], layer=["met5", "drawing"], name="r0"))

    with pytest.raises(ValueError, match="met5"):
        gds.write(cell, tmp_path / "probe.gds")


def test_pin_reads_back(tmp_path):
    cell = design("pin_probe")
    cell.append(Pin(xy=np.array([[0, 0], [400, 260]]), layer=["met1", "pin"], netname="out", name="out"))
    gds.write(cell, tmp_path / "pin_probe.gds")
    layout, top = read(tmp_path / "pin_probe.gds")

    assert top.name == "pin_probe"
    assert boxes(layout, top, 68, 16) == [kdb.Box(0, 0, 400, 260)]
    assert boxes(layout, top, 68, 20) == [kdb.Box(0, 0, 400, 260)]
    labels = texts(layout, top, 68, 5)
    assert [label.string for label in labels] == ["out"]
    assert labels[0].trans.disp == kdb.Point(200, 130)


def test_instance_lands_on_placement_grid(tmp_path):
    elements = {"r0": Rect(xy=[[0, 0], [100, 200]], layer=["met1", "drawing"])}
    instance = VirtualInstance(name="I0", libname=LIBNAME, cellname="probe_unit", xy=np.array([0, 0]),
                               native_elements=elements, unit_size=[PLACE_X, PLACE_Y], pins={})
    cell = design()
    cell.place(inst=instance, grid=placement_grid(), mn=[1, 2])
    gds.write(cell, tmp_path / "probe.gds")
    layout, top = read(tmp_path / "probe.gds")

    assert boxes(layout, top, 68, 20) == [kdb.Box(PLACE_X, 2 * PLACE_Y, PLACE_X + 100, 2 * PLACE_Y + 200)]


# a routed wire runs half its width past the tracks at both ends
ROUTES = {
    "met1": ("met2_met1", [[0, 0], [3, 0]], (68, 20), kdb.Box(-130, -130, 3 * 420 + 130, 130)),
    "met2": ("met2_met1", [[1, 0], [1, 4]], (69, 20), kdb.Box(420 - 140, -140, 420 + 140, 4 * 400 + 140)),
    "met3": ("met2_met3", [[0, 1], [2, 1]], (70, 20), kdb.Box(-165, 630 - 165, 2 * 420 + 165, 630 + 165)),
}


@pytest.mark.parametrize("reverse", [False, True], ids=["forward", "reversed"])
@pytest.mark.parametrize("layer", ROUTES)
def test_routed_wire_reads_back_at_full_length(tmp_path, layer, reverse):
    grid, mn, number, wire = ROUTES[layer]
    cell = design()
    cell.append(routing_grids()[grid].route(mn=mn[::-1] if reverse else mn))
    gds.write(cell, tmp_path / "probe.gds")
    layout, top = read(tmp_path / "probe.gds")

    assert boxes(layout, top, *number) == [wire]


def test_main_builds_every_cell(tmp_path, capsys):
    names = [unit.cellname(params) for unit, _, params in cells.TRANSISTORS]
    names += [ring.cellname(params) for ring, params in cells.RINGS]
    names += [unit.cellname(params) for unit, params in cells.ISOLATED]
    names += [primitive.cellname(params) for primitive, params in group_cells.GROUP_CELLS]

    assert cells.main([str(tmp_path)]) == 0
    assert capsys.readouterr().out.split() == names
    assert sorted(path.stem for path in (tmp_path / "gds").glob("*.gds")) == sorted(names)
