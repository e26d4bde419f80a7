"""Simple current mirror, n or p, with its ratio in unit devices of two fingers, interdigitated."""

from crocus.primitives.group import Drawing, GroupCell, polarity, units
from crocus.primitives.row import Row, interleave, stack, unit_segment

PINS = ("in", "out", "s", "b")


def build(params):
    device, tap = polarity(params)
    counts = units(params, ("MIN", "MOUT"))
    order = interleave(counts)
    segment = unit_segment(order, "s", {"MIN": "in", "MOUT": "out"}, {"MIN": "in", "MOUT": "in"})
    row = Row(device, params["w"], params["l"], [segment], bottom_gates=("s",))
    shapes, lines, boxes = stack([row], pins=("in", "out", "s"))
    drawing = Drawing()
    guard = drawing.add_group("mirror", "mirror", tap, shapes, boxes[0], lines, row.diffusion)
    drawing.shapes.pins += shapes.pins + guard.pins
    return drawing


MIRROR = GroupCell("mirror_simple", PINS, build)
TEMPLATE = MIRROR.template
