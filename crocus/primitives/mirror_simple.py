"""Simple current mirror, n or p, with its ratio in unit devices of two fingers, interdigitated."""

from crocus.primitives.group import GroupCell, polarity, single_row, units
from crocus.primitives.row import Row, interleave, unit_segment

PINS = ("in", "out", "s", "b")


def build(params):
    device, tap = polarity(params)
    counts = units(params, ("MIN", "MOUT"))
    order = interleave(counts)
    segment = unit_segment(order, "s", {"MIN": "in", "MOUT": "out"}, {"MIN": "in", "MOUT": "in"})
    row = Row(device, params["w"], params["l"], [segment], bottom_gates=("s",))
    return single_row(row, "mirror", "mirror", tap, ("in", "out", "s"))


MIRROR = GroupCell("mirror_simple", PINS, build)
TEMPLATE = MIRROR.template
