"""Common-centroid differential pair, n or p, in units of two fingers ordered ABBA, with dummies at both ends.

The row is drawn as a mirror image about the diffusion. The tail is strapped on both sides, the
drains of MA run up to their strap and the gate bar above it, and those of MB run down, so that
each gate crosses its own drain strap and one tail strap over the same length. The end dummies
are tied off to the tail.
"""

from crocus.primitives.group import GroupCell, polarity, single_row, units
from crocus.primitives.row import Finger, Row, Segment
from crocus.tech import LayoutError

PINS = ("g1", "g2", "d1", "d2", "s", "b")


def order(count):
    return ["MA", "MB", "MB", "MA"] * (count // 2)


def pair_row(device, width, length, count, gates=("g1", "g2"), drains=("d1", "d2"), tail="s", body=None,
             devices=("MA", "MB"), names=("w", "l")):
    """The row of a pair of count units a side, gates, drains and devices given for the A side first."""
    if not isinstance(count, int) or isinstance(count, bool) or count < 2 or count % 2:
        raise LayoutError(f"units of a common-centroid pair must be even and 2 or more, not {count!r}")
    nets = [*gates, *drains, tail]
    if len(set(nets)) != len(nets):
        raise LayoutError(f"the gates, drains and tail of a pair must be distinct nets, not {nets}")
    side = {"MA": 0, "MB": 1}
    columns, fingers = [tail, tail], [Finger(tail, "dummy")]
    for name in order(count):
        gate, device_name = gates[side[name]], devices[side[name]]
        fingers += [Finger(gate, device_name), Finger(gate, device_name)]
        columns += [drains[side[name]], tail]
    fingers.append(Finger(tail, "dummy"))
    columns.append(tail)
    return Row(device, width, length, [Segment(columns, fingers)], below=(tail, drains[1]), above=(tail, drains[0]),
               bottom_gates=(gates[1],), ties=(tail,), mirrored=True, body=body, names=names)


def build(params):
    device, tap = polarity(params)
    counts = units(params, ("MA", "MB"))
    if counts["MA"] != counts["MB"] or counts["MA"] % 2:
        raise LayoutError(f"units of a common-centroid pair must be equal and even, not {params['units']}")
    row = pair_row(device, params["w"], params["l"], counts["MA"])
    return single_row(row, "pair", "pair", tap, ("g1", "g2", "d1", "d2", "s"))


PAIR = GroupCell("diff_pair", PINS, build, sides=("MA", "MB"))
TEMPLATE = PAIR.template
