"""MIM capacitors of the conveyor, right of its rows, each plate joined to the bus in met3."""

from crocus.cccii import schematic
from crocus.cccii.placement import free
from crocus.primitives import cap_mim
from crocus.primitives.shapes import Shapes
from crocus.tech import MET1_PITCH, MET3_WIDTH, PLACE_Y, LayoutError, rule, snap_up

# nets that reach the bus although drawn in one row, besides the bodies of the rows: capacitor plates
PLATES = {net for _, top, bottom in schematic.CAPACITORS for net in (top, bottom)}
# room between the rows and the capacitor column
CAPACITOR_SPACE = 4 * PLACE_Y


def plan(sizes, landing, used, outlines, base):
    """Places of the MIM capacitors right of the rows beside them, the bottom plates towards the bus.

    Each plate is joined to the bus by a met3 wire at a y of its own, which joins landing. The
    bottom plate's wire runs into its landing, and the top plate's wire ends on a pad left of the
    landing, where a via3 and a met4 strap take it to the met4 over the capm. Both wires lie on met3
    tracks counted from base.
    """
    pad = rule("via3_size") // 2 + rule("m3_enclose_via3_end")
    half = MET3_WIDTH // 2

    # the order of the nets' places on the bus, so that the wires stay short
    def height(net):
        ys = [y for _, y in landing[net]]
        return (min(ys) + max(ys)) // 2

    order = sorted(schematic.CAPACITORS, key=lambda part: height(part[1]) + height(part[2]))
    floor, placed = None, []
    for name, top, bottom in order:
        width, length = sizes[name]
        part = _mirrored(cap_mim.draw(width, length))
        outline = part.bbox(["prBoundary"])
        wanted = (height(top) + height(bottom)) // 2 - (outline[3] - outline[1]) // 2
        dy = snap_up(max(wanted, floor if floor is not None else wanted) - outline[1], MET1_PITCH)

        # right of the rows beside it
        low, high = outline[1] + dy - CAPACITOR_SPACE, outline[3] + dy + CAPACITOR_SPACE
        right = max(box[2] for box in outlines if box[1] < high and box[3] > low) + CAPACITOR_SPACE
        dx = right + 2 * pad + rule("m3_space_wide") - outline[0]
        part = part.shifted(dx, dy)
        floor = part.bbox(["prBoundary"])[3]
        plates = {net: box for net, _, box in part.pins}
        wires = {}
        for plate, net in (("bot", bottom), ("top", top)):
            y = free(plates["bot"][1] + half, used, base)
            _check_within(name, y, plates[plate])
            landing[net].append(("via2", y))
            wires[plate] = (net, y)
        placed.append((part, plates, wires))
    return placed


def draw(shapes, placed, bus):
    via2, via3 = rule("via2_size"), rule("via3_size")
    half, strap = MET3_WIDTH // 2, max(rule("m4_width"), via3 + 2 * rule("m4_enclose_via3")) // 2
    pad = via3 // 2 + rule("m3_enclose_via3_end")
    for part, plates, wires in placed:
        shapes.rects += [rect for rect in part.rects if rect[0] != "prBoundary"]
        landing_box, plate = plates["bot"], plates["top"]

        # bottom plate: a met3 wire into the landing
        net, y = wires["bot"]
        shapes.add("met3", bus[net] - via2 // 2 - rule("m3_enclose_via2"), y - half, landing_box[0] + MET3_WIDTH,
                   y + half)

        # top plate: a met3 wire to a pad, via3 and a met4 strap onto the plate
        net, y = wires["top"]
        x = landing_box[0] - rule("m3_space_wide") - pad
        shapes.add("met3", bus[net] - via2 // 2 - rule("m3_enclose_via2"), y - half, x + pad, y + half)
        shapes.add("via3", x - via3 // 2, y - via3 // 2, x + via3 // 2, y + via3 // 2)
        shapes.add("met4", x - via3 // 2 - rule("m4_enclose_via3"), y - strap, plate[0] + 2 * strap, y + strap)


def _mirrored(part):
    """The shapes mirrored about the y axis, pins with them."""
    mirrored = Shapes()
    mirrored.rects = [(layer, (-b[2], b[1], -b[0], b[3])) for layer, b in part.rects]
    mirrored.pins = [(net, layer, (-b[2], b[1], -b[0], b[3])) for net, layer, b in part.pins]
    return mirrored


def _check_within(name, y, box):
    if not box[1] + MET3_WIDTH // 2 <= y <= box[3] - MET3_WIDTH // 2:
        raise LayoutError(f"no free met3 track reaches {name}")
