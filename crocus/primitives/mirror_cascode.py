"""Wide-swing cascode mirror, n or p: mirror row and cascode row, each in a ring of its own, in one outer ring.

The mirror gates sit on the input node, the top of the input cascode, and both cascode
gates on the bias pin vc, so the mirror devices run at the Vds that vc sets.
"""

from crocus.primitives.devices import size_name
from crocus.primitives.group import Drawing, GroupCell, polarity, units
from crocus.primitives.row import Row, centroid_order, stack, unit_row
from crocus.tech import MET1_PITCH, LayoutError

PINS = ("in", "out", "vc", "s", "b")
NATIVE = "nfet_03v3_nvt"
# two rings between rows: clearance and its rounding, tap and implant on each side, and the implant spacing
ROW_GAP = 8 * MET1_PITCH


def rows(params, device, counts, output_gate="vc"):
    """The mirror row and the cascode row above it, both in the same common-centroid order.

    The output cascode has its gate on output_gate. Where that is not vc, it takes the bar above
    the row and vc the one below, so that its track lies across the row from the sources x1 and x2.
    """
    ends, order = centroid_order(counts)
    mirror = Row(device, params["w"], params["l"], unit_row(
        order, {"MIN": "s", "MOUT": "s"}, {"MIN": "x1", "MOUT": "x2"}, {"MIN": "in", "MOUT": "in"}, ends=ends),
        bottom_gates=("s",))
    length = "lc" if "lc" in params else "l"
    above = {"MIN": "MCIN", "MOUT": "MCOUT"}
    cascode = Row(cascode_device(params, device), params["w"], params[length], unit_row(
        [above[name] for name in order], {"MCIN": "x1", "MCOUT": "x2"}, {"MCIN": "in", "MCOUT": "out"},
        {"MCIN": "vc", "MCOUT": output_gate}, ends=above.get(ends), dummy_gate="vc"),
        below=("x1", "x2"), bottom_gates=("vc",) if output_gate != "vc" else (), names=("w", length))
    return mirror, cascode


def cascode_device(params, device):
    """The cascode device: the mirror's own, or the native nfet where cascode = "native" in an n mirror."""
    choice = params.get("cascode", "lvt")
    if choice == "lvt":
        return device
    if choice == "native" and params["polarity"] == "n":
        return NATIVE
    raise LayoutError(f"cascode must be lvt, or native in an n mirror, not {choice!r}")


def suffix(params):
    """The cascode length where it is given, and the cascode device where it is not the mirror's own."""
    name = f"_lc{size_name(params['lc'])}" if "lc" in params else ""
    device = polarity(params)[0]
    return name + "_native" if cascode_device(params, device) != device else name


def build(params):
    device, tap = polarity(params)
    counts = units(params, ("MIN", "MOUT"))
    mirror, cascode = rows(params, device, counts)
    shapes, lines, boxes = stack([mirror, cascode], gap=ROW_GAP, pins=("in", "out", "vc", "s"))
    split = len(mirror.lines)
    drawing = Drawing()
    drawing.add_group("mirror", "mirror", tap, shapes, boxes[0], lines[:split], mirror.diffusion)
    drawing.add_group("cascode", "mirror", tap, None, boxes[1], lines[split:], cascode.diffusion)
    outer = drawing.add_outer(tap)
    drawing.shapes.pins += shapes.pins + outer.pins
    return drawing


MIRROR = GroupCell("mirror_cascode", PINS, build, optional=("lc", "cascode"), suffix=suffix)
TEMPLATE = MIRROR.template
