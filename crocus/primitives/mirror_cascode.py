"""Wide-swing cascode mirror, n or p: mirror row and cascode row, each in a ring of its own, in one outer ring.

The mirror gates sit on the input node, the top of the input cascode, and both cascode
gates on the bias pin vc, so the mirror devices run at the Vds that vc sets.
"""

from crocus.primitives.devices import size_name
from crocus.primitives.group import Drawing, GroupCell, polarity, units
from crocus.primitives.row import Row, interleave, stack, unit_segment
from crocus.tech import MET1_PITCH, LayoutError

PINS = ("in", "out", "vc", "s", "b")
NATIVE = "nfet_03v3_nvt"
# two rings between rows: clearance and its rounding, tap and implant on each side, and the implant spacing
ROW_GAP = 8 * MET1_PITCH


def rows(params, device, counts):
    order = interleave(counts)
    mirror = Row(device, params["w"], params["l"], [
        unit_segment(order, "s", {"MIN": "x1", "MOUT": "x2"}, {"MIN": "in", "MOUT": "in"})], bottom_gates=("s",))
    length = "lc" if "lc" in params else "l"
    cascode = Row(cascode_device(params, device), params["w"], params[length], [
        unit_segment(["MCIN"] * counts["MIN"], "x1", {"MCIN": "in"}, {"MCIN": "vc"}, dummy_gate="vc"),
        unit_segment(["MCOUT"] * counts["MOUT"], "x2", {"MCOUT": "out"}, {"MCOUT": "vc"}, dummy_gate="vc"),
    ], below=("x1", "x2"), names=("w", length))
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
