"""Placement of the conveyor's rows: their offsets and rings, the outer rings of matched stacks, and the met2 bus."""

from dataclasses import dataclass

from crocus.primitives import group, ring
from crocus.primitives.shapes import Shapes
from crocus.tech import MET1_PITCH, MET2_PITCH, MET2_WIDTH, MET3_PITCH, PLACE_Y, rule, snap_up

# space between the outer edges of neighbouring rows (tap, well or deep n-well)
ROW_SPACE = snap_up(rule("nwell_space"), PLACE_Y)
# deep n-well keeps 4.5 um from n-wells at other potentials (nwell.7)
ISOLATED_SPACE = 11 * PLACE_Y
BUS_CLEARANCE = MET2_PITCH
# rails and bias nets, which may run beside any signal on the bus
QUIET = {"vdd", "vss", "ib", "pb", "rna", "rpa", "pbc", "pbd", "vrp", "vrn"}


def ring_shapes(block, inner):
    """The block's own ring around inner, and for the isolated loop pair its n-well wall with the ring of vdd."""
    own = ring.draw_nm(block.tap, *inner, net=block.body)
    return [own, ring.wall(own.bbox(["tap"]))] if block.plan.isolated else [own]


def wall_ring(inner):
    """The inner box of the n-tap ring that ring.wall draws around the p-tap ring of inner."""
    return ring.wall_box(ring_tap(inner))


def ring_lines(inner):
    """y of the centre lines of the met1 along the bottom and top of a ring around inner."""
    return inner[1] - ring.MID, inner[3] + ring.MID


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
            outline = extent(ring_shapes(block, inner))
            block.offset = 0 if height is None else snap_up(height + ROW_SPACE - outline[1], PLACE_Y)
            block.box = (inner[0], inner[1] + block.offset, inner[2], inner[3] + block.offset)
            block.rings = ring_shapes(block, block.box)
            height = extent(block.rings)[3]
        parts = [guard for block in stack for guard in block.rings]
        outer = None
        if len(stack) > 1:
            lead = stack[0]
            box = ring.inner_box(extent(parts), group.OUTER_CLEARANCE)
            outer = Outer(lead.plan.outer, lead.body, box, ring.draw_nm(lead.tap, *box, net=lead.body), stack)
            parts.append(outer.shapes)

        # the whole stack moves up onto the one below
        alone = stack[0].plan.isolated
        space = ISOLATED_SPACE if alone or isolated else ROW_SPACE
        shift = 0 if top is None else snap_up(top + space - extent(parts)[1], PLACE_Y)
        for block in stack:
            block.offset += shift
            block.box = moved(block.box, 0, shift)
            block.rings = [guard.shifted(0, shift) for guard in block.rings]
        if outer:
            outer.box = moved(outer.box, 0, shift)
            outer.shapes = outer.shapes.shifted(0, shift)
            outers.append(outer)
        top = extent(parts)[3] + shift
        isolated = alone
    return outers


# half heights of the met2 that the vias of crocus.tech put around a landing of each via layer
PAD = {"via": (rule("via_size") + 2 * rule("m2_enclose_via_end")) // 2,
       "via2": (rule("via2_size") + 2 * rule("m2_enclose_via2_end")) // 2}


def bus_span(found):
    """The met1 tracks (y) between which a net's bus wire runs, and the lowest and highest y of its met2.

    found lists the net's landings as (via layer, y). The wire runs on met1 tracks, so it reaches
    out to the track at or past each end landing, and carries half a met2 width past those tracks.
    """
    ys = [y for _, y in found]
    low_track, high_track = -snap_up(-min(ys), MET1_PITCH), snap_up(max(ys), MET1_PITCH)
    low = min([low_track - MET2_WIDTH // 2] + [y - PAD[layer] for layer, y in found])
    high = max([high_track + MET2_WIDTH // 2] + [y + PAD[layer] for layer, y in found])
    return low_track, high_track, low, high


def lay_bus(blocks, landing, origin=None):
    """A met2 track for every net of landing, nets whose spans do not meet sharing a track; {net: x}.

    Nets are laid from the bottom up. Each takes the track, among those where it fits and one new
    track, whose neighbours run beside it least, counting only neighbours that are signals, and
    the track nearest the rows among equals. With origin, the tracks lie a whole number of met2
    pitches from it.
    """
    left = min(min(block.shapes.bbox()[0], *(x0 for straps in block.row.tracks.values() for x0, _, _ in straps))
               for block in blocks)
    first = left - BUS_CLEARANCE - MET2_WIDTH // 2
    if origin is not None:
        first -= (first - origin) % MET2_PITCH
    spans = {net: bus_span(found)[2:] for net, found in landing.items()}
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
        x0 = ring.inner_box(extent(parts), group.OUTER_CLEARANCE)[0]
        outer.box = (x0, *outer.box[1:])
        outer.shapes = ring.draw_nm(outer.blocks[0].tap, *outer.box, net=outer.body)


def extent(parts):
    """The box around the shapes of parts."""
    boxes = [part.bbox() for part in parts]
    return min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes)


def elsewhere(net, block, blocks):
    """Whether the net has a strap in another block."""
    return any(net in other.row.tracks for other in blocks if other is not block)


def moved(box, dx, dy):
    return [box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy]


def ring_tap(inner):
    """Outer edges of the tap of the ring around inner, which is the group's own innermost ring."""
    t = ring.TAP_WIDTH
    return [inner[0] - t, inner[1] - t, inner[2] + t, inner[3] + t]


def free(y, used, base):
    """The lowest met3 track counted from base at or above y that keeps a met3 pitch from every y in used.

    The track joins used.
    """
    y = base + snap_up(y - base, MET3_PITCH)
    while any(abs(y - other) < MET3_PITCH for other in used):
        y += MET3_PITCH
    used.append(y)
    return y
