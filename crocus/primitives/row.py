"""Rows of transistor fingers on shared diffusion, the common base of mirrors and pairs.

A row is a list of segments, each a continuous diffusion whose contact columns and gates
carry given nets. Column nets are strapped in met1 on tracks above or below the diffusion,
one track a net, and a gate net is joined by a poly bar on a track of its own above the
top tracks or below the bottom ones. Nets that land on more than one track, within a row
or across stacked rows, are joined by met2 jumpers at the left side.
"""

from dataclasses import dataclass, field

from crocus.primitives.devices import DEVICES, MODEL_PREFIX, check as check_device, mark_native
from crocus.primitives.shapes import Shapes, contact_row
from crocus.tech import MET1_PITCH, MET1_WIDTH, MET2_PITCH, MET2_WIDTH, LayoutError, rule, snap_up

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
    column_nets = [net for segment in row.segments for net in segment.columns]
    gate_nets = list(dict.fromkeys(f.gate for segment in row.segments for f in segment.fingers))
    below = [net for net in dict.fromkeys(column_nets) if net in row.below]
    above = [net for net in dict.fromkeys(column_nets) if net not in row.below]
    bottom_gates = [net for net in gate_nets if net in row.bottom_gates]
    top_gates = [net for net in gate_nets if net not in row.bottom_gates]
    if len(top_gates) > 1 or len(bottom_gates) > 1:
        raise LayoutError(f"a row takes one gate net above and one below, not {gate_nets}")

    # tracks from the bottom up
    y = origin_y
    tracks = {}
    if bottom_gates:
        tracks[("gate", bottom_gates[0])] = y
        y += MET1_PITCH
    for net in reversed(below):
        tracks[("column", net)] = y
        y += MET1_PITCH
    lowest_below = y - MET1_PITCH
    bottom = lowest_below + strap + (rule("poly_endcap") + 2 * half + rule("poly_enclose_licon_side")
                                     if bottom_gates else strap)
    bottom = snap_up(bottom)
    top = bottom + width_nm
    first_above = snap_up(top + rule("licon_poly_space_diff") + half, MET1_PITCH) - MET1_PITCH
    first_above = max(first_above, lowest_below + MET1_PITCH) if below else first_above
    y = first_above
    for net in above:
        tracks[("column", net)] = y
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
            track = tracks[("column", net)]
            if net in row.below:
                shapes.add("li1", centre - half, track - mcon // 2, centre + half, high + li_end)
            else:
                shapes.add("li1", centre - half, low - li_end, centre + half, max(track + mcon // 2, high + li_end))
            shapes.add("mcon", centre - mcon // 2, track - mcon // 2, centre + mcon // 2, track + mcon // 2)
            tracks.setdefault(("span", net, track), []).append(centre)
        for k, finger in enumerate(segment.fingers):
            gx0 = x + outer + k * pitch
            gates_by_net.setdefault(finger.gate, []).append((gx0, gx0 + length_nm))
            number = index.get(finger.device, 0)
            index[finger.device] = number + 1
            name = "XDUMMY" if finger.device == "dummy" else f"X{finger.device}"
            left_net, right_net = segment.columns[k], segment.columns[k + 1]
            lines.append(f"{name}_{number} {right_net} {finger.gate} {left_net} {body} {MODEL_PREFIX}{row.device} "
                         f"W={width_nm / 1000:g} L={length_nm / 1000:g}")
        x = right + SEGMENT_GAP
    row_right = x - SEGMENT_GAP

    # column straps
    straps = {}
    for key, centres in list(tracks.items()):
        if key[0] != "span":
            continue
        _, net, track = key
        x0, x1 = _strap(min(centres) - mcon // 2, max(centres) + mcon // 2)
        straps[net] = (x0, track, x1)
        del tracks[key]

    # poly: gate fingers and a bar with contacts for each gate net
    bar_half = half + rule("poly_enclose_licon_side")
    for net, gates in gates_by_net.items():
        track = tracks[("gate", net)]
        upward = net in top_gates
        for gx0, gx1 in gates:
            if upward:
                shapes.add("poly", gx0, bottom - rule("poly_endcap"), gx1, track - bar_half)
            else:
                shapes.add("poly", gx0, track + bar_half, gx1, top + rule("poly_endcap"))
        bx0, bx1 = gates[0][0], gates[-1][1]
        need = contact + 2 * rule("poly_enclose_licon")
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
        straps[("gate", net)] = (x0, track, x1)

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
    for key, (x0, track, x1) in straps.items():
        net = key[1] if isinstance(key, tuple) else key
        row.tracks.setdefault(net, []).append([x0, track, x1])
    row.lines = lines
    return shapes


def _strap(x0, x1):
    x0, x1 = x0 - rule("m1_enclose_mcon_end"), x1 + rule("m1_enclose_mcon_end")
    least = snap_up(rule("m1_area") // MET1_WIDTH + 1)
    if x1 - x0 < least:
        grow = snap_up((least - (x1 - x0) + 1) // 2)
        x0, x1 = x0 - grow, x1 + grow
    return x0, x1


def stack(rows, body="b", gap=2 * MET1_PITCH, pins=(), gaps=None):
    """Rows stacked upwards, their straps drawn in met1, nets on several tracks joined in met2 at the left.

    gaps, where given, is the gap above each row. Returns the shapes, the SPICE lines and the box
    of each row, widened to the jumpers. A pin is placed on the first strap of each net in pins.
    Instance names are numbered across the rows.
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
    for number, net in enumerate(jumpers):
        jx = left - (number + 1) * MET2_PITCH
        ys = [track for _, track, _ in straps[net]]
        for span in straps[net]:
            span[0] = min(span[0], jx - via // 2 - end)
            shapes.add("via", jx - via // 2, span[1] - via // 2, jx + via // 2, span[1] + via // 2)
        shapes.add("met2", jx - MET2_WIDTH // 2, min(ys) - via // 2 - m2_end, jx + MET2_WIDTH // 2,
                   max(ys) + via // 2 + m2_end)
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
