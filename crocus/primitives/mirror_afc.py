"""Active-feedback cascode mirror, n or p.

It is the wide-swing cascode mirror whose output cascode gate vg is driven by an amplifier
instead of the bias vc. The amplifier compares the drain of the output mirror device (x2)
with that of the input device (x1): a pair of the other type with its tail, loaded by a
simple mirror of the mirror's own type. Every row sits in a ring of its own, the rows of
the mirror's type inside one outer ring, and the pair with its tail in the other well
type with the body pin bw.
"""

from crocus.primitives.devices import size_name
from crocus.primitives.group import POLARITIES, Drawing, GroupCell, polarity, units
from crocus.primitives.mirror_cascode import ROW_GAP, rows as cascode_rows, suffix as cascode_suffix
from crocus.primitives.parameters import checked
from crocus.primitives.row import Finger, Row, Segment, centroid_order, stack, unit_row, unit_segment
from crocus.primitives.shapes import number
from crocus.tech import MET1_PITCH, LayoutError

PINS = ("in", "out", "vc", "vb", "s", "vt", "b", "bw")
OTHER = {"n": "p", "p": "n"}
AMPLIFIER_UNITS = 2
# room for the outer ring and the well of the other type between the load and the pair
WELL_GAP = 12 * MET1_PITCH


def amplifier_sizes(params):
    """The amplifier's w, l and units as given in its dict, by default the mirror's w and l and two units."""
    given = params.get("amplifier", {})
    checked("amplifier", given, (), ("w", "l", "units"))
    sizes = {"w": params["w"], "l": params["l"], "units": AMPLIFIER_UNITS, **given}
    for key in ("w", "l"):
        number(sizes[key], f"amplifier.{key}")
    count = sizes["units"]
    if not isinstance(count, int) or isinstance(count, bool) or count < 2 or count % 2:
        raise LayoutError(f"amplifier.units must be an even whole number from 2, not {count!r}")
    return sizes


def suffix(params):
    """The cascode's suffix, then the amplifier's sizes that differ from their defaults."""
    sizes = amplifier_sizes(params)
    name = cascode_suffix(params)
    for key, default in (("w", params["w"]), ("l", params["l"])):
        if size_name(sizes[key]) != size_name(default):
            name += f"_a{key}{size_name(sizes[key])}"
    if sizes["units"] != AMPLIFIER_UNITS:
        name += f"_au{sizes['units']}"
    return name


def build(params):
    device, tap = polarity(params)
    counts = units(params, ("MIN", "MOUT"))
    amplifier = amplifier_sizes(params)
    pair_units = amplifier["units"]
    other_device, other_tap = POLARITIES[OTHER[params["polarity"]]]
    sizes = ("amplifier.w", "amplifier.l")

    # mirror and cascode rows, output cascode gate on vg
    mirror, cascode = cascode_rows(params, device, counts, output_gate="vg")

    # amplifier load, a simple mirror of the mirror's type
    ends, order = centroid_order({"MLA": 1, "MLB": 1})
    load = Row(device, amplifier["w"], amplifier["l"], unit_row(
        order, {"MLA": "s", "MLB": "s"}, {"MLA": "ya", "MLB": "vg"}, {"MLA": "ya", "MLB": "ya"}, ends=ends),
        bottom_gates=("s",), names=sizes)

    # amplifier pair, BAAB with balanced end dummies, and its tail
    # the first drain column takes the track next to the diffusion, so vg goes there and ya lies
    # between it and the x1 bar
    columns, fingers = ["t", "t"], [Finger("x1", "dummy")]
    for name in ["MPB", "MPA", "MPA", "MPB"] * (pair_units // 2):
        gate, drain = ("x1", "ya") if name == "MPA" else ("x2", "vg")
        fingers += [Finger(gate, name), Finger(gate, name)]
        columns += [drain, "t"]
    fingers.append(Finger("x2", "dummy"))
    columns.append("t")
    pair = Row(other_device, amplifier["w"], amplifier["l"], [Segment(columns, fingers)],
               below=("t",), bottom_gates=("x2",), body="bw", names=sizes)
    tail = Row(other_device, amplifier["w"], amplifier["l"], [
        unit_segment(["MT"] * 2, "vt", {"MT": "t"}, {"MT": "vb"})], below=("vt",), bottom_gates=("vt",), body="bw",
               names=sizes)

    shapes, lines, boxes = stack([mirror, cascode, load, pair, tail], gaps=[ROW_GAP, ROW_GAP, WELL_GAP, ROW_GAP, 0],
                                 pins=("in", "out", "vc", "vb", "s", "vt"), order=("x1", "x2", "s", "vg"),
                                 shields=("s",))
    drawing = Drawing()
    start = 0
    for name, row, box in (("mirror", mirror, boxes[0]), ("cascode", cascode, boxes[1]), ("load", load, boxes[2])):
        part = shapes if name == "mirror" else None
        drawing.add_group(name, "mirror", tap, part, box, lines[start:start + len(row.lines)], row.diffusion)
        start += len(row.lines)
    inner = drawing.rings
    outer = drawing.add_outer(tap, (min(b[0] for b in inner), min(b[1] for b in inner), max(b[2] for b in inner),
                                    max(b[3] for b in inner)))
    merged = (min(boxes[3][0], boxes[4][0]), boxes[3][1], max(boxes[3][2], boxes[4][2]), boxes[4][3])
    well = drawing.add_group("pair", "pair", other_tap, None, merged, lines[start:], pair.diffusion + tail.diffusion,
                             net="bw")
    drawing.shapes.pins += shapes.pins + outer.pins + well.pins
    return drawing


MIRROR = GroupCell("mirror_afc", PINS, build, optional=("lc", "cascode", "amplifier"),
                   suffix=suffix)
TEMPLATE = MIRROR.template
