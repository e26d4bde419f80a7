"""The conveyor's bus, runs and pins are drawn by laygo2's routing calls on the grids of crocus.tech."""

import pytest
from laygo2.object.grid import RoutingGrid

from crocus.cccii import layout
from crocus.tech import MET1_PITCH, MET2_PITCH, MET3_PITCH, MET3_WIDTH, routing_grids
from test_pins_on_tracks import track_problem

CUTS = {"via": (MET2_PITCH, MET1_PITCH), "via2": (MET2_PITCH, MET3_PITCH)}


def bus_problems(shapes):
    """Every met2 rectangle off its track, every via or via2 off a grid point, and every met3 wire off its track."""
    problems = []
    for layer, box in shapes.rects:
        if layer == "met2" or (layer == "met3" and box[3] - box[1] == MET3_WIDTH):
            problem = track_problem(layer, box)
            if problem:
                problems.append(f"{layer} {box}: {problem}")
        elif layer in CUTS:
            x, y = (box[0] + box[2]) / 2, (box[1] + box[3]) / 2
            pitch_x, pitch_y = CUTS[layer]
            if x % pitch_x or y % pitch_y:
                problems.append(f"{layer} at ({x:g}, {y:g}) is off the grid points")
    return problems


@pytest.fixture(scope="module", params=sorted(layout.CELLS.values()), ids=sorted(layout.CELLS))
def drawn(request):
    from crocus.cccii import sizing
    return layout.draw(sizing.z_ratio(request.param))[0]


def test_bus_runs_and_pins_on_the_grids(drawn):
    assert bus_problems(drawn) == []


def test_bus_is_checked(drawn):
    assert sum(layer == "met2" for layer, _ in drawn.rects) > 40
    assert sum(layer == "via2" for layer, _ in drawn.rects) > 10


@pytest.mark.parametrize("layer", ["met2", "via", "via2"])
def test_one_step_off_fails(drawn, layer):
    index = next(k for k, (name, _) in enumerate(drawn.rects) if name == layer)
    name, box = drawn.rects[index]
    moved = type(drawn)()
    moved.rects = list(drawn.rects)
    moved.rects[index] = (name, (box[0] + 5, box[1], box[2] + 5, box[3]))

    assert len(bus_problems(moved)) == 1


def test_wires_come_from_laygo2(monkeypatch):
    calls = {"route": 0, "via": 0, "pin": 0}
    for name in calls:
        original = getattr(RoutingGrid, name)

        def counted(self, *args, _name=name, _original=original, **kwargs):
            calls[_name] += 1
            return _original(self, *args, **kwargs)

        monkeypatch.setattr(RoutingGrid, name, counted)
    layout.draw()

    assert calls["pin"] == 6 and calls["route"] > 100 and calls["via"] > 100


def test_grids_are_those_of_the_technology():
    grids = routing_grids()
    assert grids["met2_met1"].vgrid.range[1] == MET2_PITCH and grids["met2_met3"].hgrid.range[1] == MET3_PITCH
