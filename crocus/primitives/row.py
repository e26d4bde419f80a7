"""Rows of transistor fingers on shared diffusion, the common base of mirrors and pairs.

A row is a list of segments, each a continuous diffusion whose contact columns and gates
carry given nets. Column nets are strapped in met1 on tracks above or below the diffusion,
or on both sides where a row asks for it, and a gate net is joined by a poly bar on a track
of its own above the top tracks or below the bottom ones. A dummy gate can instead be tied
to the net beside it by a contact of its own. Nets that land on more than one track, within
a row or across stacked rows, are joined by met2 jumpers at the left side.
"""

from dataclasses import dataclass, field

from crocus.primitives.devices import DEVICES, MODEL_PREFIX, check as check_device, mark_native
from crocus.primitives.shapes import Shapes, contact_row
from crocus.tech import GRID, MET1_PITCH, MET1_WIDTH, MET2_PITCH, MET2_WIDTH, LayoutError, rule, snap_up

SEGMENT_GAP = 430


@dataclass
class Finger:
    gate: str
    device: str


@dataclass
class Segment:
    columns: list
    fingers: list

    def __post_init__(self):
        if len(self.columns) != len(self.fingers) + 1:
            raise LayoutError(f"a segment of {len(self.fingers)} fingers needs {len(self.fingers) + 1} columns, "
                              f"not {len(self.columns)}")


@dataclass
class Row:
    device: str
    width: float
    length: float
    segments: list
    below: tuple = ("s",)
    bottom_gates: tuple = ()
    body: str = None
    tracks: dict = field(default_factory=dict)
    lines: list = field(default_factory=list)
    diffusion: list = field(default_factory=list)
    names: tuple = ("w", "l")
    above: tuple = None
    ties: tuple = ()
    mirrored: bool = False


def unit_segment(sequence, source, drains, gate_of, dummy=True, dummy_gate=None):
    """Units of two fingers around a shared drain, in the given order, sources shared between units.

    sequence names a device a unit; drains and gate_of map a device to its drain and gate nets.
    A dummy finger with both sides on the source stands at each end, its gate on dummy_gate
    (the source unless given).
    """
    dummy_gate = dummy_gate or source
    columns, fingers = [], []
    if dummy:
        columns.append(source)
        fingers.append(Finger(dummy_gate, "dummy"))
    columns.append(source)
    for name in sequence:
        fingers.append(Finger(gate_of[name], name))
        columns.append(drains[name])
        fingers.append(Finger(gate_of[name], name))
        columns.append(source)
    if dummy:
        fingers.append(Finger(dummy_gate, "dummy"))
        columns.append(source)
    return Segment(columns, fingers)


def interleave(counts):
    """An order of units that spreads each device evenly along the row, largest count first."""
    names = sorted(counts, key=lambda name: (-counts[name], name))
    total = sum(counts.values())
    placed = {name: 0 for name in names}
    order = []
    for step in range(total):
        name = max(names, key=lambda n: (counts[n] * (step + 1) / total - placed[n], counts[n]))
        placed[name] += 1
        order.append(name)
    return order


def centroid_order(counts):
    """Units of a mirror as a palindrome, so that the gate centroids of all its devices coincide.

    counts maps each device to its units, the input first. Where two counts are odd, one unit of
    the first odd device is split into two single fingers for the row ends. Returns that device
    (or None) and the order of the remaining units, spread evenly from the centre out.
    """
    left = dict(counts)
    odd = [name for name in counts if counts[name] % 2]
    ends = odd[0] if len(odd) > 1 else None
    if len(odd) > 2:
        raise LayoutError(f"no common centroid for three odd counts {counts}")
    if ends:
        left[ends] -= 1
    half = interleave({name: count // 2 for name, count in left.items() if count // 2})
    centre = [name for name in left if left[name] % 2]
    return ends, half + centre + half[::-1]


def unit_row(sequence, sources, drains, gate_of, ends=None, dummy_gate=None, apart=False):
    """Segments of units in the given order, with a dummy finger at each end of the row.

    Each unit is two fingers around its drain. Where ends names a device, a single finger of it
    stands at each row end with its drain outwards. Neighbours share a column where it is one net,
    and a new segment starts where it is not. The dummies have both sides on the net of the end
    column and their gate on dummy_gate (the source of the first device unless given). With apart,
    every unit has its diffusion to itself, so that no source column serves two fingers.
    """
    pieces = [(name, [sources[name], drains[name], sources[name]]) for name in sequence]
    if ends:
        pieces = [(ends, [drains[ends], sources[ends]]), *pieces, (ends, [sources[ends], drains[ends]])]
    if not pieces:
        raise LayoutError("a row needs at least one unit")
    segments = []
    for name, columns in pieces:
        if not segments or apart or segments[-1][0][-1] != columns[0]:
            segments.append(([columns[0]], []))
        segments[-1][0].extend(columns[1:])
        segments[-1][1].extend(Finger(gate_of[name], name) for _ in columns[1:])

    # dummies at the row ends
    gate = dummy_gate or sources[pieces[0][0]]
    first, last = segments[0], segments[-1]
    first[0].insert(0, first[0][0])
    first[1].insert(0, Finger(gate, "dummy"))
    last[0].append(last[0][-1])
    last[1].append(Finger(gate, "dummy"))
    return [Segment(columns, fingers) for columns, fingers in segments]


def draw_row(row, body="b", origin_y=0, index=None):
    """Shapes of one row, its met1 tracks by net, and its SPICE lines. The lowest bottom track is at origin_y."""
    spec = DEVICES[row.device]
    width_nm, length_nm, _ = check_device(row.device, row.width, row.length, 1, names=row.names)
    shapes = Shapes()
    contact, half = rule("licon_size"), rule("licon_size") // 2
    gate_space = rule("licon_space_gate")
    column = contact + 2 * gate_space
    outer = max(rule("diff_enclose_licon") + contact + gate_space, rule("diff_extend_poly"))
    pitch = length_nm + column
    mcon = rule("mcon_size")
    li_end = rule("li_enclose_licon")
    strap = MET1_WIDTH // 2

    # nets and their sides
    column_nets = list(dict.fromkeys(net for segment in row.segments for net in segment.columns))
    gate_nets = list(dict.fromkeys(f.gate for segment in row.segments for f in segment.fingers))
    below = [net for net in column_nets if net in row.below]
    if row.above is None:
        above = [net for net in column_nets if net not in row.below]
    else:
        above = [net for net in column_nets if net in row.above]
        unplaced = [net for net in column_nets if net not in below and net not in above]
        if unplaced:
            raise LayoutError(f"the column nets {unplaced} are given no side")
    _check_ties(row, below, above)
    bar_nets = [net for net in gate_nets if net not in row.ties]
    bottom_gates = [net for net in bar_nets if net in row.bottom_gates]
    top_gates = [net for net in bar_nets if net not in row.bottom_gates]
    if len(top_gates) > 1 or len(bottom_gates) > 1:
        raise LayoutError(f"a row takes one gate net above and one below, not {bar_nets}")

    # tracks from the bottom up
    y = origin_y
    tracks = {}
    if bottom_gates:
        tracks[("gate", bottom_gates[0])] = y
        y += MET1_PITCH
    for net in reversed(below):
        tracks[("below", net)] = y
        y += MET1_PITCH
    lowest_below = y - MET1_PITCH
    if row.mirrored:
        gap = _mirror_gap(width_nm)
        bottom = lowest_below + gap
        top = bottom + width_nm
        y = top + gap
        for net in above:
            tracks[("above", net)] = y
            y += MET1_PITCH
        gate_y = y
    else:
        bottom = lowest_below + strap + (rule("poly_endcap") + 2 * half + rule("poly_enclose_licon_side")
                                         if bottom_gates else strap)
        bottom = snap_up(bottom)
        top = bottom + width_nm
        first_above = snap_up(top + rule("licon_poly_space_diff") + half, MET1_PITCH) - MET1_PITCH
        first_above = max(first_above, lowest_below + MET1_PITCH) if below else first_above
        y = first_above
        for net in above:
            tracks[("above", net)] = y
            y += MET1_PITCH
        clear = rule("licon_poly_space_diff") + half
        if bottom_gates:
            clear = max(clear, rule("poly_endcap") + rule("poly_space") + half + rule("poly_enclose_licon_side"))
        gate_y = max(y, snap_up(top + clear, MET1_PITCH))
    if top_gates:
        tracks[("gate", top_gates[0])] = gate_y

    # diffusion, contacts and gates, segment by segment
    rows = contact_row(bottom + rule("diff_enclose_licon"), top - rule("diff_enclose_licon"), contact,
                       rule("licon_space"))
    low, high = rows[0], rows[-1] + contact
    x = 0
    gates_by_net = {}
    ties = []
    spans = {}
    lines = []
    index = {} if index is None else index
    for segment in row.segments:
        count = len(segment.fingers)
        right = x + 2 * outer + count * length_nm + (count - 1) * column
        shapes.add("diff", x, bottom, right, top)
        row.diffusion.append((x, bottom, right, top))
        centres = [x + outer + k * pitch - gate_space - half for k in range(count + 1)]
        for k, (centre, net) in enumerate(zip(centres, segment.columns)):
            for cy in rows:
                shapes.add("licon", centre - half, cy, centre + half, cy + contact)
            own = [tracks[(side, net)] for side in ("below", "above") if (side, net) in tracks]
            shapes.add("li1", centre - half, min([low - li_end] + [t - mcon // 2 for t in own if t < low]),
                       centre + half, max([high + li_end] + [t + mcon // 2 for t in own if t > high]))
            for track in own:
                shapes.add("mcon", centre - mcon // 2, track - mcon // 2, centre + mcon // 2, track + mcon // 2)
                spans.setdefault((net, track), []).append(centre)
        for k, finger in enumerate(segment.fingers):
            gx0 = x + outer + k * pitch
            gates_by_net.setdefault(finger.gate, []).append((gx0, gx0 + length_nm))
            if finger.gate in row.ties:
                ties.append((finger.gate, gx0, centres[k], centres[k + 1], segment.fingers, k))
            number = index.get(finger.device, 0)
            index[finger.device] = number + 1
            name = "XDUMMY" if finger.device == "dummy" else f"X{finger.device}"
            left_net, right_net = segment.columns[k], segment.columns[k + 1]
            lines.append(f"{name}_{number} {right_net} {finger.gate} {left_net} {body} {MODEL_PREFIX}{row.device} "
                         f"W={width_nm / 1000:g} L={length_nm / 1000:g}")
        x = right + SEGMENT_GAP
    row_right = x - SEGMENT_GAP

    # column straps, each over the whole row where the row is mirrored
    everywhere = [centre for centres in spans.values() for centre in centres]
    straps = []
    for (net, track), centres in spans.items():
        reach = everywhere if row.mirrored else centres
        x0, x1 = _strap(min(reach) - mcon // 2, max(reach) + mcon // 2)
        straps.append((net, x0, track, x1))

    # poly: gate fingers and a bar with contacts for each gate net
    bar_half = half + rule("poly_enclose_licon_side")
    need = contact + 2 * rule("poly_enclose_licon")
    bar_gates = [gate for net in bar_nets for gate in gates_by_net[net]]
    for net in bar_nets:
        gates = gates_by_net[net]
        track = tracks[("gate", net)]
        upward = net in top_gates
        for gx0, gx1 in gates:
            if upward:
                shapes.add("poly", gx0, bottom - rule("poly_endcap"), gx1, track - bar_half)
            else:
                shapes.add("poly", gx0, track + bar_half, gx1, top + rule("poly_endcap"))
        bx0, bx1 = gates[0][0], gates[-1][1]
        if row.mirrored:
            bx0, bx1 = min(g[0] for g in bar_gates), max(g[1] for g in bar_gates)
        if bx1 - bx0 < need:
            grow = snap_up((need - (bx1 - bx0) + 1) // 2)
            bx0, bx1 = bx0 - grow, bx1 + grow
        shapes.add("poly", bx0, track - bar_half, bx1, track + bar_half)
        cuts = contact_row(bx0 + rule("poly_enclose_licon"), bx1 - rule("poly_enclose_licon"), contact,
                           rule("licon_space"))
        for cx in cuts:
            shapes.add("licon", cx, track - half, cx + contact, track + half)
        npc = rule("npc_enclose_licon")
        shapes.add("npc", cuts[0] - npc, track - half - npc, cuts[-1] + contact + npc, track + half + npc)
        lx0, lx1 = cuts[0] - li_end, cuts[-1] + contact + li_end
        least = snap_up(rule("li_area") // contact + 1)
        if lx1 - lx0 < least:
            grow = snap_up((least - (lx1 - lx0) + 1) // 2)
            lx0, lx1 = lx0 - grow, lx1 + grow
        shapes.add("li1", lx0, track - half, lx1, track + half)
        mcons = contact_row(lx0, lx1, mcon, rule("mcon_space"))
        for cx in mcons:
            shapes.add("mcon", cx, track - mcon // 2, cx + mcon, track + mcon // 2)
        x0, x1 = _strap(mcons[0], mcons[-1] + mcon)
        straps.append((net, x0, track, x1))

    # tied gates, each on a contact of its own at the nearest track of its net
    for net, gx0, left, right, fingers, k in ties:
        track = tracks.get(("below", net), tracks.get(("above", net)))
        downward = ("below", net) in tracks
        gx1 = gx0 + length_nm
        px0, px1 = gx0, gx1
        if gx1 - gx0 < need:
            grow = snap_up((need - (gx1 - gx0) + 1) // 2)
            px0, px1 = gx0 - grow, gx1 + grow
            _check_tie_room(row, fingers, k, downward, column - grow)
        if downward:
            shapes.add("poly", gx0, track + bar_half, gx1, top + rule("poly_endcap"))
        else:
            shapes.add("poly", gx0, bottom - rule("poly_endcap"), gx1, track - bar_half)
        shapes.add("poly", px0, track - bar_half, px1, track + bar_half)
        cx = (gx0 + gx1) // 2 - half
        shapes.add("licon", cx, track - half, cx + contact, track + half)
        npc = rule("npc_enclose_licon")
        shapes.add("npc", cx - npc, track - half - npc, cx + contact + npc, track + half + npc)
        shapes.add("li1", left - half, track - half, right + half, track + half)

    # implant, threshold adjust and well
    implant = rule("implant_enclose_diff")
    shapes.add(spec["implant"], -implant, bottom - implant, row_right + implant, top + implant)
    lvtn = rule("lvtn_enclose_gate")
    all_gates = [g for gates in gates_by_net.values() for g in gates]
    shapes.add("lvtn", min(g[0] for g in all_gates) - lvtn, bottom - lvtn, max(g[1] for g in all_gates) + lvtn,
               top + lvtn)
    if spec["well"]:
        well = rule("nwell_enclose_pdiff")
        shapes.add(spec["well"], -well, bottom - well, row_right + well, top + well)
    if spec["native"]:
        mark_native(shapes, (0, bottom, row_right, top),
                    (min(g[0] for g in all_gates), bottom, max(g[1] for g in all_gates), top))

    row.tracks = {}
    for net, x0, track, x1 in straps:
        row.tracks.setdefault(net, []).append([x0, track, x1])
    row.lines = lines
    return shapes


def _mirror_gap(width):
    """Space from the diffusion to the nearest track on either side of a mirrored row.

    It clears a tie pad below from the endcaps of the fingers beside it by the poly spacing, and is
    widened so that the tracks above stay on the met1 grid where the finger width allows.
    """
    gap = snap_up(MET1_WIDTH // 2 + rule("poly_endcap") + rule("licon_size") + rule("poly_enclose_licon_side"))
    fitted = snap_up(2 * gap + width, MET1_PITCH) - width
    return fitted // 2 if fitted % (2 * GRID) == 0 else gap


def _check_ties(row, below, above):
    for net in row.ties:
        if net not in below and net not in above:
            raise LayoutError(f"the tied gate net {net!r} has no strap of its own in the row")
    for segment in row.segments:
        for k, finger in enumerate(segment.fingers):
            sides = segment.columns[k], segment.columns[k + 1]
            if finger.gate in row.ties and sides != (finger.gate, finger.gate):
                raise LayoutError(f"a gate tied to {finger.gate!r} needs that net on both sides, not {sides}")


def _check_tie_room(row, fingers, k, downward, room):
    """A widened tie pad must clear a neighbouring finger that runs past it by the poly spacing."""
    if room >= rule("poly_space"):
        return
    for other in (k - 1, k + 1):
        if not 0 <= other < len(fingers):
            continue
        gate = fingers[other].gate
        runs_down = gate in row.below if gate in row.ties else gate in row.bottom_gates
        if runs_down == downward:
            raise LayoutError(f"l = {row.length} um is too short for a tied gate beside a gate on {gate!r}")


def _strap(x0, x1):
    x0, x1 = x0 - rule("m1_enclose_mcon_end"), x1 + rule("m1_enclose_mcon_end")
    least = snap_up(rule("m1_area") // MET1_WIDTH + 1)
    if x1 - x0 < least:
        grow = snap_up((least - (x1 - x0) + 1) // 2)
        x0, x1 = x0 - grow, x1 + grow
    return x0, x1


def stack(rows, body="b", gap=2 * MET1_PITCH, pins=(), gaps=None, order=(), shields=()):
    """Rows stacked upwards, their straps drawn in met1, nets on several tracks joined in met2 at the left.

    gaps, where given, is the gap above each row. Returns the shapes, the SPICE lines and the box
    of each row, widened to the jumpers. A pin is placed on the first strap of each net in pins.
    Instance names are numbered across the rows. The jumpers of the nets in order come nearest
    to the rows, in that order, and the others follow. The jumper of a net in shields runs the
    whole height of its neighbours on both sides, so that it screens them from each other.
    """
    shapes = Shapes()
    lines = []
    boxes = []
    index = {}
    y = 0
    for number, row in enumerate(rows):
        part = draw_row(row, row.body or body, y, index)
        shapes.rects += part.rects
        lines += row.lines
        boxes.append(list(part.bbox()))
        y = snap_up(part.bbox()[3] + (gaps[number] if gaps else gap), MET1_PITCH)

    # nets on more than one track get a met2 jumper, each further left
    straps = {}
    for row in rows:
        for net, spans in row.tracks.items():
            straps.setdefault(net, []).extend(spans)
    left = min(x0 for spans in straps.values() for x0, _, _ in spans)
    via, end, m2_end = rule("via_size"), rule("m1_enclose_via_end"), rule("m2_enclose_via_end")
    jumpers = [net for net, spans in straps.items() if len(spans) > 1]
    unknown = [net for net in (*order, *shields) if net not in jumpers]
    if unknown:
        raise LayoutError(f"no jumper for the nets {unknown}")
    jumpers = [*order, *(net for net in jumpers if net not in order)]
    reach = {net: (min(track for _, track, _ in straps[net]) - via // 2 - m2_end,
                   max(track for _, track, _ in straps[net]) + via // 2 + m2_end) for net in jumpers}
    for number, net in enumerate(jumpers):
        if net in shields:
            near = [reach[other] for other in jumpers[max(number - 1, 0):number + 2]]
            reach[net] = (min(low for low, _ in near), max(high for _, high in near))
    for number, net in enumerate(jumpers):
        jx = left - (number + 1) * MET2_PITCH
        for span in straps[net]:
            span[0] = min(span[0], jx - via // 2 - end)
            shapes.add("via", jx - via // 2, span[1] - via // 2, jx + via // 2, span[1] + via // 2)
        shapes.add("met2", jx - MET2_WIDTH // 2, reach[net][0], jx + MET2_WIDTH // 2, reach[net][1])
        for box in boxes:
            box[0] = min(box[0], jx - MET2_WIDTH // 2)

    strap = MET1_WIDTH // 2
    for net, spans in straps.items():
        for x0, track, x1 in spans:
            shapes.add("met1", x0, track - strap, x1, track + strap)
            for box in boxes:
                if box[1] <= track <= box[3]:
                    box[0] = min(box[0], x0)
        if net in pins:
            x0, track, x1 = spans[0]
            shapes.pin(net, "met1", x0, track - strap, x1, track + strap)
    missing = [net for net in pins if net not in straps]
    if missing:
        raise LayoutError(f"no strap for the pins {missing}")
    return shapes, lines, [tuple(box) for box in boxes]
