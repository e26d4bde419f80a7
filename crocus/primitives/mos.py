"""Multi-finger MOS unit shared by the transistor primitives.

A unit is a row of one segment: source and drain columns alternate between vertical gates,
the sources are strapped on met1 below the diffusion and the drains above it, and the
gates are joined by a poly bar above the drain strap.
"""

from crocus.primitives.devices import check, fingers, size_name
from crocus.primitives.parameters import checked
from crocus.primitives.row import Finger, Row, Segment, stack
from crocus.primitives.shapes import template
from crocus.tech import LayoutError


def _row(device, w, l, nf, kit):
    w_nm, l_nm, nf = check(device, w, l, nf, kit)
    columns = ["s" if index % 2 == 0 else "d" for index in range(nf + 1)]
    fingers = [Finger("g", "M0") for _ in range(nf)]
    return Row(device, w_nm / nf / 1000, l_nm / 1000, [Segment(columns, fingers)])


def draw(device, w, l, nf, kit="sky130"):
    """Shapes of one unit, with pins d, g and s on met1, its boundary corner at the origin.

    The body is the ring's or the well's.
    """
    shapes, _, _ = stack([_row(device, w, l, nf, kit)], pins=("d", "g", "s"))
    return shapes.normalised()


def netlist_lines(device, w, l, nf, kit="sky130"):
    """One SPICE line a finger, as the layout draws it: sources and drains alternate."""
    _, lines, _ = stack([_row(device, w, l, nf, kit)])
    return lines


class Unit:
    """A transistor primitive: its cell name, shapes, SPICE subcircuit and laygo2 template."""

    pins = ("d", "g", "s", "b")
    required = ("w", "l", "nf")
    optional = ("isolated", "kit")

    def __init__(self, prefix, device):
        self.prefix, self.device = prefix, device
        self.template = template(prefix, self.draw, self.cellname)

    def checked(self, params):
        checked(self.prefix, params, self.required, self.optional, sizes=("w", "l"))
        fingers(params["nf"])
        return params

    def isolated(self, params):
        """Whether the unit sits in an isolated p-well; only units that draw one accept the option."""
        if params.get("isolated", False) is not False:
            raise LayoutError(f"{self.prefix} cannot be isolated (isolated = {params['isolated']!r})")
        return False

    def cellname(self, params):
        self.checked(params)
        return f"{self.prefix}_w{size_name(params['w'])}_l{size_name(params['l'])}_nf{params['nf']}"

    def ports(self, params):
        self.isolated(self.checked(params))
        return self.pins

    def draw(self, params):
        self.isolated(self.checked(params))
        return draw(self.device, params["w"], params["l"], params["nf"], params.get("kit", "sky130"))

    def subcircuit(self, params, name=None):
        ports = self.ports(params)
        body = netlist_lines(self.device, params["w"], params["l"], params["nf"], kit=params.get("kit", "sky130"))
        return "\n".join([f".subckt {name or self.cellname(params)} {' '.join(ports)}", *body, ".ends", ""])
