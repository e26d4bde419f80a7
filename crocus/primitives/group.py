"""Matched groups of rows, each inside a ring of its own, with the placement record that the ring check reads."""

from crocus.primitives import ring
from crocus.primitives.devices import size_name
from crocus.primitives.parameters import checked
from crocus.primitives.row import stack
from crocus.primitives.shapes import Shapes, template
from crocus import tech
from crocus.record import Group, Record
from crocus.tech import LayoutError, check_kit

# (device, tap) of each polarity, from the table in crocus.tech
POLARITIES = {name: (polarity.device, polarity.tap) for name, polarity in tech.POLARITIES.items()}
RING_CLEARANCE = ring.CLEARANCE
# an outer ring keeps its implant clear of the inner rings' implant by the implant spacing
OUTER_CLEARANCE = 700


def single_row(row, name, role, tap, pins):
    """A group of one row in a ring of its own, with pins on the row's straps and b on the ring."""
    shapes, lines, boxes = stack([row], pins=pins)
    drawing = Drawing()
    guard = drawing.add_group(name, role, tap, shapes, boxes[0], lines, row.diffusion)
    drawing.shapes.pins += shapes.pins + guard.pins
    return drawing


def polarity(params):
    check_kit(params.get("kit", "sky130"))
    name = params.get("polarity")
    if not isinstance(name, str) or name not in POLARITIES:
        raise LayoutError(f"polarity must be n or p, not {name!r}")
    return POLARITIES[name]


def units(params, names):
    counts = params.get("units")
    if not isinstance(counts, (list, tuple)) or len(counts) != len(names) or not all(
            isinstance(count, int) and not isinstance(count, bool) and 1 <= count <= 16 for count in counts):
        raise LayoutError(f"units must be {len(names)} whole numbers from 1 to 16, not {counts!r}")
    return dict(zip(names, counts))


class Drawing:
    """Shapes of a group cell with its SPICE lines and ring record, in one frame."""

    def __init__(self):
        self.shapes = Shapes()
        self.lines = []
        self.groups = []
        self.rings = []
        self.nets = []

    def add_group(self, name, role, tap, part, box, lines, diffusion, net="b"):
        """Put a ring around box (the rows of the group) and record it; the ring's pin is net."""
        guard = ring.draw_nm(tap, *ring.inner_box(box, RING_CLEARANCE), net=net)
        self.shapes.rects += part.rects if part is not None else []
        self.rings.append(guard.bbox())
        self.shapes.rects += guard.rects
        self.lines += lines
        self.nets.append(net)
        self.groups.append(Group(name, role, tap, list(guard.bbox(["tap"])), [line.split()[0] for line in lines],
                                 [list(box) for box in diffusion]))
        return guard

    def add_outer(self, tap, box=None):
        """One more ring around box, or around everything drawn so far; its pin is b.

        Every ring of the same tap on b inside it is strapped to it in met1 at its right side.
        """
        guard = ring.draw_nm(tap, *ring.inner_box(box or self.shapes.bbox(), OUTER_CLEARANCE))
        self.shapes.rects += guard.rects
        outer = guard.bbox(["tap"])
        for group, net in zip(self.groups, self.nets):
            inside = all(group.ring[k] > outer[k] for k in (0, 1)) and all(group.ring[k] < outer[k] for k in (2, 3))
            if group.tap == tap and net == "b" and inside:
                self.shapes.rects += ring.bridge(group.ring, outer).rects
        return guard

    def normalised(self):
        boundary = self.shapes.boundary()
        dx, dy = -boundary[0], -boundary[1]
        self.shapes = self.shapes.shifted(dx, dy)
        self.groups = [group.moved(dx, dy) for group in self.groups]
        return self


class GroupCell:
    """A primitive made of groups: cell name, shapes, SPICE subcircuit, record and laygo2 template.

    optional names the keys that the primitive takes besides polarity, w, l, units and kit, and
    suffix(params) checks those keys and gives the end of the cell name for them.
    """

    required = ("polarity", "w", "l", "units")

    def __init__(self, prefix, pins, build, sides=("MIN", "MOUT"), optional=(), suffix=None):
        self.prefix, self.pins, self.build, self.sides = prefix, pins, build, sides
        self.optional = (*optional, "kit")
        self.suffix = suffix
        self.template = template(prefix, self.draw, self.cellname)

    def checked(self, params):
        checked(self.prefix, params, self.required, self.optional, sizes=("w", "l", "lc"))
        polarity(params)
        units(params, self.sides)
        return params

    def cellname(self, params):
        self.checked(params)
        counts = "x".join(str(count) for count in params["units"])
        name = f"{self.prefix}_{params['polarity']}_w{size_name(params['w'])}_l{size_name(params['l'])}_u{counts}"
        return name + self.suffix(params) if self.suffix else name

    def drawing(self, params):
        return self.build(self.checked(params)).normalised()

    def draw(self, params):
        return self.drawing(params).shapes

    def subcircuit(self, params, name=None):
        drawing = self.build(self.checked(params))
        return "\n".join([f".subckt {name or self.cellname(params)} {' '.join(self.pins)}", *drawing.lines, ".ends", ""])

    def record(self, params, name=None):
        name = name or self.cellname(params)
        return Record(name, f"{name}.gds", f"../netlist/{name}.spice", self.drawing(params).groups)
