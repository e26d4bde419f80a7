"""Common-centroid differential pair, n or p, in units of two fingers ordered ABBA, with dummies at both ends.

The end dummies have both sides on the tail s. The left one has its gate on g1 and the
right one on g2, so that each input carries the same gate load.
"""

from crocus.primitives.group import GroupCell, polarity, single_row, units
from crocus.primitives.row import Finger, Row, Segment
from crocus.tech import LayoutError

PINS = ("g1", "g2", "d1", "d2", "s", "b")


def order(count):
    return ["MA", "MB", "MB", "MA"] * (count // 2)


def build(params):
    device, tap = polarity(params)
    counts = units(params, ("MA", "MB"))
    if counts["MA"] != counts["MB"] or counts["MA"] % 2:
        raise LayoutError(f"units of a common-centroid pair must be equal and even, not {params['units']}")
    gates, drains = {"MA": "g1", "MB": "g2"}, {"MA": "d1", "MB": "d2"}
    columns, fingers = ["s", "s"], [Finger("g1", "dummy")]
    for name in order(counts["MA"]):
        fingers += [Finger(gates[name], name), Finger(gates[name], name)]
        columns += [drains[name], "s"]
    fingers.append(Finger("g2", "dummy"))
    columns.append("s")
    row = Row(device, params["w"], params["l"], [Segment(columns, fingers)], bottom_gates=("g2",))
    return single_row(row, "pair", "pair", tap, ("g1", "g2", "d1", "d2", "s"))


PAIR = GroupCell("diff_pair", PINS, build, sides=("MA", "MB"))
TEMPLATE = PAIR.template
