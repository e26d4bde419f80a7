"""Layout of the conveyor: rows of matched devices, each in a ring of its own, stacked and joined by a met2 bus."""

import argparse
import json
import sys
from dataclasses import dataclass, field
from pathlib import Path

from crocus.cccii import schematic, sizing
from crocus.export import gds
from crocus.primitives import cap_mim, group, ring
from crocus.primitives.row import Finger, Row, Segment, centroid_order, draw_row, unit_row
from crocus.primitives.shapes import Shapes, template, template_cell, um_to_nm
from crocus.tech import MET1_PITCH, MET1_WIDTH, MET2_PITCH, MET2_WIDTH, MET3_PITCH, MET3_WIDTH, PLACE_Y, LayoutError, \
    rule, snap_up

DEVICE = {"n": "nfet_01v8_lvt", "p": "pfet_01v8_lvt"}
TAP = {"n": "ptap", "p": "ntap"}
RAIL = {"n": "vss", "p": "vdd"}

# space between the outer edges of neighbouring rows (tap, well or deep n-well)
ROW_SPACE = snap_up(rule("nwell_space"), PLACE_Y)
# deep n-well keeps 4.5 um from n-wells at other potentials (nwell.7)
ISOLATED_SPACE = 11 * PLACE_Y
BUS_CLEARANCE = MET2_PITCH
# rails and bias nets, which may run beside any signal on the bus
QUIET = {"vdd", "vss", "ib", "pb", "rna", "rpa", "pbc", "pbd", "vrp", "vrn"}
# nets that reach the bus although drawn in one row, besides the bodies of the rows: capacitor plates
PLATES = {net for _, top, bottom in schematic.CAPACITORS for net in (top, bottom)}
# room between the rows and the capacitor column
CAPACITOR_SPACE = 4 * PLACE_Y


@dataclass
class Plan:
    """One row: its devices, the finger width in um, and the kind of group that the ring check reads.

    apart gives every unit a diffusion of its own, for the z mirrors, whose shared source columns
    left the end units of the input device a smaller drop than the rest.
    """
    name: str
    kind: str
    polarity: str
    finger: float
    devices: tuple
    isolated: bool = False
    outer: str = None
    apart: bool = False


# rows from the bottom up: bias, the n z mirror with its amplifiers, the loop, the p z mirror with its
# amplifiers; each amplifier's tail and second stage sit near its pair, so that the wires of the z
# side stay short
FLOORPLAN = [
    Plan("bias_n", "mirror", "n", 2.5, ("MB0", "MB1", "MB2")),
    Plan("bias_sinks", "row", "n", 1.25, ("MRP2", "MRN4")),
    Plan("bias_cascode", "row", "n", 5, ("MB2C",)),
    Plan("rna_follower", "row", "n", 5, ("MRN3",)),
    Plan("rna_diode", "row", "n", 0.5, ("MRN1",)),
    Plan("start_sinks", "row", "n", 0.5, ("MSDK", "MSK")),
    Plan("start_pull", "row", "n", 0.5, ("MSN",)),
    Plan("ar_tail", "row", "n", 0.625, ("ART",)),
    Plan("ar_pair", "pair", "n", 0.5, ("ARA", "ARB")),
    Plan("ar_load", "mirror", "p", 2, ("ARLA", "ARLB")),
    Plan("bias_p", "row", "p", 10, ("MB3", "MB4", "MRP4", "MRN2", "MSD")),
    Plan("rpa_diode", "row", "p", 2, ("MRP1",)),
    Plan("rpa_follower", "row", "p", 5, ("MRP3",)),
    Plan("start_switch", "row", "p", 1, ("MSW",)),
    Plan("z_n_cascode", "row", "n", 5, ("MZN3",), outer="z_n_stack"),
    Plan("z_n", "mirror", "n", 10, ("MZN1", "MZN2"), outer="z_n_stack", apart=True),
    Plan("am_second", "row", "n", 2, ("AMS",)),
    Plan("am_source", "row", "p", 10, ("AMI",)),
    Plan("am_load", "mirror", "n", 2, ("AMLA", "AMLB")),
    Plan("an_load", "mirror", "n", 1, ("ANLA", "ANLB")),
    Plan("a3_load", "mirror", "n", 1, ("A3LA", "A3LB")),
    Plan("tails_p", "row", "p", 10, ("AMT", "ANT", "A3T")),
    Plan("am_pair", "pair", "p", 4, ("AMA", "AMB")),
    Plan("an_pair", "pair", "p", 2, ("ANA", "ANB")),
    Plan("a3_pair", "pair", "p", 1, ("A3A", "A3B")),
    Plan("loop_p", "pair", "p", 5, ("M103", "M104")),
    Plan("loop_n", "pair", "n", 5, ("M101", "M102"), isolated=True),
    Plan("a1_pair", "pair", "n", 0.5, ("A1A", "A1B")),
    Plan("tails_n", "row", "n", 1.25, ("A1T", "APT", "AQT")),
    Plan("ap_pair", "pair", "n", 1, ("APA", "APB")),
    Plan("aq_pair", "pair", "n", 2, ("AQA", "AQB")),
    Plan("a1_load", "mirror", "p", 4, ("A1LA", "A1LB")),
    Plan("ap_load", "mirror", "p", 2, ("APLA", "APLB")),
    Plan("aq_load", "mirror", "p", 4, ("AQLA", "AQLB")),
    Plan("aq_sink", "row", "n", 1.25, ("AQI",)),
    Plan("aq_second", "row", "p", 4, ("AQS",)),
    Plan("z_p", "mirror", "p", 10, ("MZP1", "MZP2"), outer="z_p_stack", apart=True),
    Plan("z_p_cascode", "row", "p", 5, ("MZP3",), outer="z_p_stack"),
]


def fingers(device, finger, sizes):
    """Fingers of finger um that make up the device's total width, or a LayoutError."""
    if device.name not in sizes:
        raise LayoutError(f"{device.name} has no size in the schematic")
    width, length, _ = sizes[device.name]
    count = round(width / finger)
    if count < 1 or abs(count * finger - width) > 1e-6:
        raise LayoutError(f"{device.name}: W = {width:g} um is no whole number of {finger:g} um fingers")
    return count, length


def units_row(plan, parts, sizes, body):
    """A row of units of two fingers around their drains, common-centroid for a mirror, in floorplan order otherwise.

    Neighbouring units share a source column where their sources agree, unless the plan keeps
    them apart, and the end dummies have their gates on the body, so that they stay off.
    """
    counts, length = {}, None
    for device in parts:
        count, device_length = fingers(device, plan.finger, sizes)
        if count % 2:
            raise LayoutError(f"{device.name}: {count} fingers of {plan.finger:g} um do not pair into units")
        if length is not None and device_length != length:
            raise LayoutError(f"row {plan.name} holds lengths {length:g} and {device_length:g} um")
        counts[device.name], length = count // 2, device_length
    gates = {device.gate for device in parts}
    if len(gates) > 1:
        raise LayoutError(f"row {plan.name} has the gate nets {sorted(gates)}; a row takes one")
    if plan.kind == "row":
        # devices of an even count centred, the rest at both sides
        even = {name: count for name, count in counts.items() if count % 2 == 0}
        rest = [name for name, count in counts.items() if count % 2 for _ in range(count)]
        middle = centroid_order(even)[1] if even else []
        ends, order = None, rest[:len(rest) // 2] + middle + rest[len(rest) // 2:]
    else:
        ends, order = centroid_order(counts)
    sources = {device.name: device.source for device in parts}
    drains = {device.name: device.drain for device in parts}
    gate_of = {device.name: device.gate for device in parts}
    # each end dummy is shorted, its gate on the net of its sides, so that LVS drops it
    segments = unit_row(order, sources, drains, gate_of, ends, apart=plan.apart)
    tie = {segments[0].columns[0], segments[-1].columns[-1]}
    if len(tie) > 1:
        raise LayoutError(f"row {plan.name} ends on the nets {sorted(tie)}, which its dummies cannot both take")
    tie = tie.pop()
    for segment in (segments[0], segments[-1]):
        for finger in segment.fingers:
            if finger.device == "dummy":
                finger.gate = tie
    return Row(DEVICE[plan.polarity], plan.finger, length, segments, below=tuple(sources.values()),
               bottom_gates=(tie,) if tie not in gates else ())


def pair_row(plan, parts, sizes):
    """Two devices of one finger each about their shared source."""
    first, second = parts
    for device in parts:
        count, _ = fingers(device, plan.finger, sizes)
        if count != 1:
            raise LayoutError(f"{device.name}: a pair row draws one finger a device, not {count}")
    if first.source != second.source:
        raise LayoutError(f"pair {plan.name} has the sources {first.source} and {second.source}")
    length = sizes[first.name][1]
    columns = [first.drain, first.source, second.drain]
    row_fingers = [Finger(first.gate, first.name), Finger(second.gate, second.name)]
    return Row(DEVICE[plan.polarity], plan.finger, length, [Segment(columns, row_fingers)], below=(first.source,),
               bottom_gates=(second.gate,))


@dataclass
class Block:
    plan: Plan
    row: Row
    shapes: Shapes
    body: str
    tap: str
    box: tuple = None
    offset: int = 0
    rings: list = field(default_factory=list)


def rows(sizes=None, parts=None):
    """The rows of the floorplan, each drawn at the origin, with every device of the schematic in one row."""
    sizes = sizing.SIZES if sizes is None else sizes
    parts = {device.name: device for device in (parts or schematic.devices())}
    placed = [name for plan in FLOORPLAN for name in plan.devices]
    missing = sorted(set(parts) - set(placed))
    if missing:
        raise LayoutError(f"devices in no row of the floorplan: {', '.join(missing)}")
    unknown = sorted(set(placed) - set(parts))
    if unknown:
        raise LayoutError(f"rows name devices that the schematic does not have: {', '.join(unknown)}")

    blocks, index = [], {}
    for plan in FLOORPLAN:
        members = [parts[name] for name in plan.devices]
        wrong = [device.name for device in members if device.kind != plan.polarity]
        if wrong:
            raise LayoutError(f"row {plan.name} is of type {plan.polarity} but holds {', '.join(wrong)}")
        bodies = {device.body for device in members}
        if len(bodies) > 1:
            raise LayoutError(f"row {plan.name} holds the bodies {sorted(bodies)}")
        body = bodies.pop()
        if plan.kind == "pair" and members[0].gate != members[1].gate:
            row = pair_row(plan, members, sizes)
        else:
            row = units_row(plan, members, sizes, body)
        row.body = body
        shapes = draw_row(row, body, 0, index)
        blocks.append(Block(plan, row, shapes, body, TAP[plan.polarity]))
    return blocks


def ring_shapes(block, inner):
    """The block's own ring around inner, and for the isolated loop pair its n-well wall with the ring of vdd."""
    own = ring.draw_nm(block.tap, *inner, net=block.body)
    return [own, ring.wall(own.bbox(["tap"]))] if block.plan.isolated else [own]


def wall_ring(inner):
    """The inner box of the n-tap ring that ring.wall draws around the p-tap ring of inner."""
    return ring.wall_box(_ring_tap(inner))


def ring_lines(inner):
    """y of the centre lines of the met1 along the bottom and top of a ring around inner."""
    return inner[1] - ring.MID, inner[3] + ring.MID


def spans(blocks):
    """Straps of every net across the blocks, as [x0, y, x1] in the blocks' placed frame."""
    result = {}
    for block in blocks:
        for net, straps in block.row.tracks.items():
            for x0, y, x1 in straps:
                result.setdefault(net, []).append([x0, y + block.offset, x1])
    return result


@dataclass
class Outer:
    """A ring of the rows' own type around neighbouring rows that form one matched stack."""
    name: str
    body: str
    box: tuple
    shapes: Shapes
    blocks: list


def place(blocks):
    """The offset and ring of every block, bottom up, and the outer rings.

    The rings are drawn from each row's own left edge here. widen() moves their left sides out
    past the bus once the bus is laid.
    """
    stacks = []
    for block in blocks:
        if stacks and block.plan.outer and stacks[-1][0].plan.outer == block.plan.outer:
            stacks[-1].append(block)
        else:
            stacks.append([block])

    outers, top, isolated = [], None, False
    for stack in stacks:
        height = None
        for block in stack:
            inner = ring.inner_box(block.shapes.bbox(), ring.CLEARANCE)
            outline = _outline(ring_shapes(block, inner))
            block.offset = 0 if height is None else snap_up(height + ROW_SPACE - outline[1], PLACE_Y)
            block.box = (inner[0], inner[1] + block.offset, inner[2], inner[3] + block.offset)
            block.rings = ring_shapes(block, block.box)
            height = _outline(block.rings)[3]
        parts = [guard for block in stack for guard in block.rings]
        outer = None
        if len(stack) > 1:
            lead = stack[0]
            box = ring.inner_box(_outline(parts), group.OUTER_CLEARANCE)
            outer = Outer(lead.plan.outer, lead.body, box, ring.draw_nm(lead.tap, *box, net=lead.body), stack)
            parts.append(outer.shapes)

        # the whole stack moves up onto the one below
        alone = stack[0].plan.isolated
        space = ISOLATED_SPACE if alone or isolated else ROW_SPACE
        shift = 0 if top is None else snap_up(top + space - _outline(parts)[1], PLACE_Y)
        for block in stack:
            block.offset += shift
            block.box = _moved(block.box, 0, shift)
            block.rings = [guard.shifted(0, shift) for guard in block.rings]
        if outer:
            outer.box = _moved(outer.box, 0, shift)
            outer.shapes = outer.shapes.shifted(0, shift)
            outers.append(outer)
        top = _outline(parts)[3] + shift
        isolated = alone
    return outers


def lay_bus(blocks, landing):
    """A met2 track for every net of landing, nets whose spans do not meet sharing a track; {net: x}.

    Nets are laid from the bottom up. Each takes the track, among those where it fits and one new
    track, whose neighbours run beside it least, counting only neighbours that are signals, and
    the track nearest the rows among equals.
    """
    left = min(min(block.shapes.bbox()[0], *(x0 for straps in block.row.tracks.values() for x0, _, _ in straps))
               for block in blocks)
    first = left - BUS_CLEARANCE - MET2_WIDTH // 2
    reach = rule("via2_size") // 2 + rule("m2_enclose_via2_end")
    spans = {net: (min(y for _, y in found) - reach, max(y for _, y in found) + reach)
             for net, found in landing.items()}
    tracks = []

    def beside(net, track):
        low, high = spans[net]
        total = 0
        for neighbour in (track - 1, track + 1):
            for other in (tracks[neighbour] if 0 <= neighbour < len(tracks) else []):
                if net not in QUIET and other not in QUIET:
                    total += max(0, min(high, spans[other][1]) - max(low, spans[other][0]))
        return total

    for net in sorted(spans, key=lambda name: (spans[name][0], name)):
        fits = [k for k, laid in enumerate(tracks) if spans[laid[-1]][1] + rule("m2_space") <= spans[net][0]]
        track = min(fits + [len(tracks)], key=lambda k: (beside(net, k), k))
        if track == len(tracks):
            tracks.append([])
        tracks[track].append(net)
    return {net: first - track * MET2_PITCH for track, laid in enumerate(tracks) for net in laid}


def widen(blocks, outers, bus):
    """The rings redrawn with their left sides past the bus."""
    bus_left = min(bus.values()) - MET2_WIDTH // 2
    for block in blocks:
        x0 = ring.inner_box((bus_left, *block.box[1:]), ring.CLEARANCE)[0]
        block.box = (x0, *block.box[1:])
        block.rings = ring_shapes(block, block.box)
    for outer in outers:
        parts = [guard for block in outer.blocks for guard in block.rings]
        x0 = ring.inner_box(_outline(parts), group.OUTER_CLEARANCE)[0]
        outer.box = (x0, *outer.box[1:])
        outer.shapes = ring.draw_nm(outer.blocks[0].tap, *outer.box, net=outer.body)


def _outline(parts):
    boxes = [part.bbox() for part in parts]
    return min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes)


def draw(sizes=None, parts=None):
    """Shapes of the whole conveyor, its finger netlist lines and its groups for the placement record."""
    sizes = sizing.SIZES if sizes is None else sizes
    blocks = rows(sizes, parts)
    outers = place(blocks)
    via, via2 = rule("via_size"), rule("via2_size")

    # met3 tracks are counted from the bottom of the final frame, which the rings of the lowest rows set
    guards = [guard for block in blocks for guard in block.rings] + [outer.shapes for outer in outers]
    base = -snap_up(-_outline(guards)[1], PLACE_Y)

    # where each net meets the bus: straps, ring sides, pins and capacitor wires
    landing = {}
    bused = {*schematic.PORTS, *PLATES, "vdd"} | {block.body for block in blocks}
    for block in blocks:
        for net, straps in block.row.tracks.items():
            if len(straps) > 1 or net in bused or _elsewhere(net, block, blocks):
                for _, y, _ in straps:
                    landing.setdefault(net, []).append(("via", y + block.offset))
        for y in ring_lines(block.box):
            landing.setdefault(block.body, []).append(("via", y))
        if block.plan.isolated:
            for y in ring_lines(wall_ring(block.box)):
                landing.setdefault("vdd", []).append(("via", y))
    for outer in outers:
        for y in ring_lines(outer.box):
            landing.setdefault(outer.body, []).append(("via", y))
    used = []
    pins = {}
    for net in schematic.PORTS:
        ys = [y for _, y in landing[net]]
        pins[net] = _free((min(ys) + max(ys)) // 2, used, base)
        landing[net].append(("via2", pins[net]))
    outlines = [_outline(block.rings) for block in blocks] + [outer.shapes.bbox() for outer in outers]
    capacitors = plan_capacitors(sizes, landing, used, outlines, base)
    bus = lay_bus(blocks, landing)
    widen(blocks, outers, bus)

    # rows, their straps run out to the bus, and their rings
    shapes = Shapes()
    lines, groups = [], []
    for block in blocks:
        shapes.rects += block.shapes.shifted(0, block.offset).rects
        for net, straps in block.row.tracks.items():
            for x0, y, x1 in straps:
                if net in bus:
                    x0 = bus[net] - via // 2 - rule("m1_enclose_via_end")
                y += block.offset
                shapes.add("met1", x0, y - MET1_WIDTH // 2, x1, y + MET1_WIDTH // 2)
        for guard in block.rings:
            shapes.rects += guard.rects
        lines += block.row.lines
        groups.append({"name": block.plan.name, "kind": block.plan.kind, "tap": block.tap,
                       "ring": _ring_tap(block.box),
                       "devices": [line.split()[0] for line in block.row.lines],
                       "diffusion": [[x0, y0 + block.offset, x1, y1 + block.offset]
                                     for x0, y0, x1, y1 in block.row.diffusion]})
    for outer in outers:
        shapes.rects += outer.shapes.rects

    # pins on met3 at the left edge
    edge = shapes.bbox()[0]
    half = MET3_WIDTH // 2
    for net, y in pins.items():
        shapes.add("met3", edge, y - half, bus[net] + via2 // 2 + rule("m3_enclose_via2"), y + half)
        shapes.pin(net, "met3", edge, y - half, edge + 2 * MET3_WIDTH, y + half)

    # capacitors right of the rows, each plate joined to the bus in met3
    draw_capacitors(shapes, capacitors, bus)

    # bus: a met2 span a net, with vias to its straps, rings and met3
    for net, x in bus.items():
        ys = [y for _, y in landing[net]]
        shapes.add("met2", x - MET2_WIDTH // 2, min(ys) - via2 // 2 - rule("m2_enclose_via2_end"),
                   x + MET2_WIDTH // 2, max(ys) + via2 // 2 + rule("m2_enclose_via2_end"))
        for kind, y in landing[net]:
            size = via if kind == "via" else via2
            shapes.add(kind, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    # the frame of the cell: the boundary's lower left corner at the origin
    corner = shapes.boundary()
    if corner[1] != base:
        raise LayoutError(f"the cell reaches {base - corner[1]} nm below its rows, which moves its met3 off the tracks")
    for group_record in groups:
        group_record["ring"] = _moved(group_record["ring"], -corner[0], -corner[1])
        group_record["diffusion"] = [_moved(box, -corner[0], -corner[1]) for box in group_record["diffusion"]]
    return shapes.normalised(), lines, groups


def _elsewhere(net, block, blocks):
    """Whether the net has a strap in another block."""
    return any(net in other.row.tracks for other in blocks if other is not block)


def plan_capacitors(sizes, landing, used, outlines, base):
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
            y = _free(plates["bot"][1] + half, used, base)
            _check_within(name, y, plates[plate])
            landing[net].append(("via2", y))
            wires[plate] = (net, y)
        placed.append((part, plates, wires))
    return placed


def draw_capacitors(shapes, placed, bus):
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


def _moved(box, dx, dy):
    return [box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy]


def _ring_tap(inner):
    """Outer edges of the tap of the ring around inner, which is the group's own innermost ring."""
    t = ring.TAP_WIDTH
    return [inner[0] - t, inner[1] - t, inner[2] + t, inner[3] + t]


def _free(y, used, base):
    """The lowest met3 track counted from base at or above y that keeps a met3 pitch from every y in used.

    The track joins used.
    """
    y = base + snap_up(y - base, MET3_PITCH)
    while any(abs(y - other) < MET3_PITCH for other in used):
        y += MET3_PITCH
    used.append(y)
    return y


# cells of the library: the conveyor and its z ratio
CELLS = {schematic.NAME: 1, f"{schematic.NAME}_k2": 2}


def ratio(params):
    k = params.get("k", 1)
    sizing.z_ratio(k)
    return k


def cellname(params):
    k = ratio(params)
    return schematic.NAME if k == 1 else f"{schematic.NAME}_k{k}"


def shapes_of(params):
    return draw(sizing.z_ratio(ratio(params)))[0]


TEMPLATE = template(schematic.NAME, shapes_of, cellname)


def write(root, k=1):
    """GDS, placement record, schematic and finger netlist of the conveyor with z ratio k under root.

    Returns the cell name. The schematic is what LVS and the benches read, and the finger netlist,
    a line a drawn finger, is what the ring check reads.
    """
    root = Path(root)
    for folder in ("gds", "netlist"):
        (root / folder).mkdir(parents=True, exist_ok=True)
    params = {"k": k}
    name, sizes = cellname(params), sizing.z_ratio(k)
    _, lines, groups = draw(sizes)
    gds.write(template_cell(name, TEMPLATE, params), root / "gds" / f"{name}.gds")
    schematic.write(root / "netlist" / f"{name}.spice", sizes, name)
    fingers = "\n".join([f"* {name} as drawn, a line a finger, written by crocus.cccii.layout",
                          f".subckt {name} {' '.join(schematic.PORTS)}", *lines, ".ends", ""])
    (root / "netlist" / f"{name}.layout.spice").write_text(fingers)
    record = {"cell": name, "gds": f"{name}.gds", "netlist": f"../netlist/{name}.layout.spice", "groups": groups}
    (root / "gds" / f"{name}.place.json").write_text(json.dumps(record, indent=1) + "\n")
    return name


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m crocus.cccii.layout",
                                     description="Draw the conveyor cells and write their netlists and records.")
    parser.add_argument("root", type=Path, help="build folder; gds/ and netlist/ are written under it")
    root = parser.parse_args(argv).root
    for k in CELLS.values():
        print(write(root, k))
    return 0


if __name__ == "__main__":
    sys.exit(main())
