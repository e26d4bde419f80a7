"""Floorplan of the conveyor: which devices share a row, and each row drawn at the origin."""

from dataclasses import dataclass, field

from crocus.cccii import schematic, sizing
from crocus.primitives.row import Finger, Row, Segment, centroid_order, draw_row, unit_row
from crocus.primitives.shapes import Shapes
from crocus.tech import POLARITIES, LayoutError


@dataclass
class Plan:
    """One row: its devices, the finger width in um, and the role of its group in the placement record.

    apart gives every unit a diffusion of its own, for the z mirrors, whose shared source columns
    left the end units of the input device a smaller drop than the rest.
    """
    name: str
    role: str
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
    if plan.role == "row":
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
    return Row(POLARITIES[plan.polarity].device, plan.finger, length, segments, below=tuple(sources.values()),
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
    return Row(POLARITIES[plan.polarity].device, plan.finger, length, [Segment(columns, row_fingers)], below=(first.source,),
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
        wrong = [device.name for device in members if device.polarity != plan.polarity]
        if wrong:
            raise LayoutError(f"row {plan.name} is of type {plan.polarity} but holds {', '.join(wrong)}")
        bodies = {device.body for device in members}
        if len(bodies) > 1:
            raise LayoutError(f"row {plan.name} holds the bodies {sorted(bodies)}")
        body = bodies.pop()
        if plan.role == "pair" and members[0].gate != members[1].gate:
            row = pair_row(plan, members, sizes)
        else:
            row = units_row(plan, members, sizes, body)
        row.body = body
        shapes = draw_row(row, body, 0, index)
        blocks.append(Block(plan, row, shapes, body, POLARITIES[plan.polarity].tap))
    return blocks
