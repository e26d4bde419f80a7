"""Simple current mirror, n or p, with its ratio in unit devices of two fingers, in common centroid."""

from crocus.primitives.group import GroupCell, polarity, single_row, units
from crocus.primitives.row import Row, centroid_order, unit_row

PINS = ("in", "out", "s", "b")


def build(params):
    device, tap = polarity(params)
    counts = units(params, ("MIN", "MOUT"))
    ends, order = centroid_order(counts)
    segments = unit_row(order, {"MIN": "s", "MOUT": "s"}, {"MIN": "in", "MOUT": "out"}, {"MIN": "in", "MOUT": "in"},
                        ends=ends)
    row = Row(device, params["w"], params["l"], segments, bottom_gates=("s",))
    return single_row(row, "mirror", "mirror", tap, ("in", "out", "s"))


MIRROR = GroupCell("mirror_simple", PINS, build)
TEMPLATE = MIRROR.template
