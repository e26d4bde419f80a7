"""Guard-ring check of the groups in the placement records beside the GDS files, and of GDS files without one."""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from crocus import record as place_record
from crocus.record import RecordError
from crocus.tech import LAYERS, POLARITIES

RECORD_SUFFIX = place_record.SUFFIX

# tap type: (implant that must cover the ring, implant that must not touch it, nwell required)
TAPS = {
    "ptap": ("psdm", "nsdm", False),
    "ntap": ("nsdm", "psdm", True),
}

# the device type that each tap type must surround
DEVICES = {polarity.tap: polarity.fet for polarity in POLARITIES.values()}
TRANSISTOR = re.compile(r"sky130_fd_pr__([np])fet_\w+")

LAYER_NAMES = ("tap", "diff", "poly", "psdm", "nsdm", "nwell", "licon", "li1", "mcon", "met1")

# record coordinates are in nm
NM = 0.001


@dataclass
class Verdict:
    name: str
    problems: list = field(default_factory=list)
    summary: str = ""
    group: bool = False

    @property
    def passed(self):
        return not self.problems


def read_netlist(path, cell):
    """Model of each X line inside the subcircuit of cell, by instance name, both in lower case."""
    if not path.is_file():
        raise RecordError(f"netlist {path} not found")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(f"netlist {path} is not readable ({error})") from None

    # continuation lines belong to the line above, where the model may stand
    statements = []
    for line in text.splitlines():
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        else:
            statements.append(line)

    models, inside, closed = {}, False, False
    for statement in statements:
        words = statement.lower().split()
        if not words:
            continue
        if not inside:
            if words[0] == ".subckt" and len(words) > 1 and words[1] == cell.lower():
                inside = True
        elif words[0] == ".ends":
            closed = True
            break
        elif words[0].startswith("x"):
            plain = [word for word in words[1:] if "=" not in word]
            models[words[0]] = plain[-1] if plain else ""

    if not inside:
        raise RecordError(f"netlist {path.name} holds no subcircuit {cell}")
    if not closed:
        raise RecordError(f"subcircuit {cell} in {path.name} has no .ends")
    return models


def device_type(model):
    """'nfet' or 'pfet' for a transistor model of the kit, None for any other model."""
    match = TRANSISTOR.fullmatch(model)
    return f"{match.group(1)}fet" if match else None


def read_layout(path, cell):
    """The layout and the top cell named cell, which must hold shapes."""
    if not path.is_file():
        raise RecordError(f"GDS {path} not found")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RecordError(f"GDS {path.name} cannot be read ({str(error).split(' in Layout.read')[0]})") from None
    if not list(layout.top_cells()):
        raise RecordError(f"GDS {path.name} holds no cell")
    top = layout.cell(cell)
    if top is None:
        raise RecordError(f"GDS {path.name} has no cell {cell}")
    if top.bbox().empty():
        raise RecordError(f"cell {cell} in {path.name} holds no shapes")
    return layout, top


def merged_layer(layout, cell, name):
    number, datatype = LAYERS[name]["drawing"]
    index = layout.find_layer(number, datatype)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def group_errors(entry):
    """Problems with the record's own entry for a group, before any geometry is read."""
    return place_record.group_errors(entry, TAPS)


def _box(values, dbu):
    return kdb.DBox(*(value * NM for value in values)).to_itype(dbu)


def _nm(box, dbu):
    corners = box.to_dtype(dbu)
    return " ".join(f"{round(value / NM):d}" for value in (corners.left, corners.bottom, corners.right, corners.top))


def _count(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


def _on_edge(inner, outer):
    return (inner.left == outer.left or inner.bottom == outer.bottom
            or inner.right == outer.right or inner.top == outer.top)


def _listed(names):
    return " and ".join([", ".join(names[:-1]), names[-1]]) if len(names) > 1 else names[0]


def _unbroken(metal, strip, across):
    """Whether one polygon of metal runs over the whole strip, across it in x or else in y."""
    span = strip.bbox()
    for polygon in (metal & strip).each():
        box = polygon.bbox()
        if across and box.left <= span.left and box.right >= span.right:
            return True
        if not across and box.bottom <= span.bottom and box.top >= span.top:
            return True
    return False


def ring_wiring(layers, ring_tap, hole_box):
    """Problems with the licon, li1, mcon and met1 along the four sides of a closed ring."""
    outer = ring_tap.bbox()
    sides = {
        "bottom": (kdb.Box(hole_box.left, outer.bottom, hole_box.right, hole_box.bottom), True),
        "top": (kdb.Box(hole_box.left, hole_box.top, hole_box.right, outer.top), True),
        "left": (kdb.Box(outer.left, hole_box.bottom, hole_box.left, hole_box.top), False),
        "right": (kdb.Box(hole_box.right, hole_box.bottom, outer.right, hole_box.top), False),
    }
    li1, met1 = layers["li1"], layers["met1"]
    licon = layers["licon"].inside(ring_tap).inside(li1)
    mcon = layers["mcon"].inside(li1).inside(met1)
    needs = {
        "licon on the tap under li1": lambda strip, across: not licon.overlapping(strip).is_empty(),
        "unbroken li1": lambda strip, across: _unbroken(li1, strip, across),
        "mcon between li1 and met1": lambda strip, across: not mcon.overlapping(strip).is_empty(),
        "unbroken met1": lambda strip, across: _unbroken(met1, strip, across),
    }

    problems = []
    for what, present in needs.items():
        lacking = [side for side, (box, across) in sides.items()
                   if not present(ring_tap & kdb.Region(box), across)]
        if lacking:
            plural = "s" if len(lacking) > 1 else ""
            problems.append(f"the ring lacks {what} along its {_listed(lacking)} side{plural}")
    return problems


def diffusion_types(layers, diffusion, dbu):
    """The device type of each diffusion polygon, and a problem for each that is of neither type."""
    types, problems = set(), []
    for polygon in diffusion.each():
        piece = kdb.Region(polygon)
        in_well = (piece - layers["nwell"]).is_empty()
        clear_of_well = (piece & layers["nwell"]).is_empty()
        if (piece - layers["nsdm"]).is_empty() and clear_of_well:
            types.add("nfet")
        elif (piece - layers["psdm"]).is_empty() and in_well:
            types.add("pfet")
        else:
            problems.append(f"diffusion at {_nm(polygon.bbox(), dbu)} is neither nfet (wholly in nsdm, "
                            f"clear of nwell) nor pfet (wholly in psdm and nwell)")
    return types, problems


def check_group(layers, group, netlist, dbu):
    """Problems of one group against the merged layers of its cell, and a summary for a pass."""
    problems = []
    tap_type = group.tap
    ring_box = _box(group.ring, dbu)
    ring_area = kdb.Region(ring_box)

    # ring at the recorded box
    tap = layers["tap"]
    for polygon in tap.interacting(ring_area).not_inside(ring_area).each():
        problems.append(f"tap at {_nm(polygon.bbox(), dbu)} reaches past the edge of the ring box")
    pieces = [polygon for polygon in tap.inside(ring_area).each() if _on_edge(polygon.bbox(), ring_box)]
    hole = None
    if not pieces:
        problems.append(f"no tap lies along the edge of the ring box {_nm(ring_box, dbu)}")
    elif len(pieces) > 1:
        problems.append(f"the ring is cut into {len(pieces)} pieces")
    elif pieces[0].holes() == 0:
        problems.append("the ring is open (its tap has no hole)")
    elif pieces[0].holes() > 1:
        problems.append(f"the ring's tap has {pieces[0].holes()} holes, not one")
    elif pieces[0].bbox() != ring_box:
        problems.append(f"the ring spans {_nm(pieces[0].bbox(), dbu)}, not the recorded box {_nm(ring_box, dbu)}")
    else:
        hole = kdb.Region(kdb.Polygon(list(pieces[0].each_point_hole(0))))
    ring_tap = kdb.Region()
    for polygon in pieces:
        ring_tap.insert(polygon)

    # tap type
    if pieces and tap_type in TAPS:
        own, other, in_well = TAPS[tap_type]
        if not (ring_tap - layers[own]).is_empty():
            problems.append(f"part of the {tap_type} ring lies outside {own}")
        if not (ring_tap & layers[other]).is_empty():
            problems.append(f"{other} covers part of the {tap_type} ring")
        if in_well and not (ring_tap - layers["nwell"]).is_empty():
            problems.append(f"part of the {tap_type} ring lies outside nwell")
        if not in_well and not (ring_tap & layers["nwell"]).is_empty():
            problems.append(f"nwell covers part of the {tap_type} ring")

    # contacts and metal of the ring
    if hole is not None:
        problems += ring_wiring(layers, ring_tap, hole.bbox())

    # diffusion inside the hole
    boxes = kdb.Region()
    for values in group.diffusion:
        boxes.insert(_box(values, dbu))
    diffusion = layers["diff"].interacting(boxes)
    if diffusion.is_empty():
        problems.append("no diffusion lies in the recorded diffusion boxes")
    elif hole is not None:
        outside = diffusion - hole
        if not outside.is_empty():
            problems.append(f"diffusion at {_nm(outside.bbox(), dbu)} lies outside the ring's hole")

        # A closed or cut ring inside the recorded one that surrounds all of the diffusion means the record
        # names an outer ring, which must not stand in for the group's own.
        for polygon in tap.inside(hole).each():
            if diffusion.bbox().inside(polygon.bbox()):
                problems.append(f"tap at {_nm(polygon.bbox(), dbu)} inside the ring surrounds all of the "
                                f"group's diffusion, so the recorded ring is not the innermost")
            else:
                problems.append(f"tap at {_nm(polygon.bbox(), dbu)} lies inside the ring")

    # foreign diffusion
    if hole is not None:
        for polygon in layers["diff"].overlapping(hole).not_interacting(boxes).each():
            problems.append(f"diffusion at {_nm(polygon.bbox(), dbu)} inside the ring is not the group's")

    # device type against the ring
    types, type_problems = diffusion_types(layers, diffusion, dbu)
    problems += type_problems
    expected = DEVICES.get(tap_type)
    if len(types) > 1:
        problems.append("the group's diffusion holds both nfet and pfet devices")
    for found in sorted(types - {expected}):
        problems.append(f"{found} gates lie in an {tap_type} ring" if tap_type == "ntap"
                        else f"{found} gates lie in a {tap_type} ring")

    # gates against the netlist
    gates = (layers["poly"] & layers["diff"] & boxes).merged().count()
    devices = group.devices
    if gates != len(devices):
        problems.append(f"found {_count(gates, 'gate')} for {_count(len(devices), 'device')}")
    repeated = sorted({name for name in devices if devices.count(name) > 1})
    if repeated:
        problems.append(f"devices listed twice: {', '.join(repeated)}")
    unknown = [name for name in devices if name.lower() not in netlist]
    if unknown:
        problems.append(f"not instances of the netlist: {', '.join(unknown)}")
    known = [name for name in devices if name.lower() in netlist]
    others = [name for name in known if device_type(netlist[name.lower()]) is None]
    if others:
        problems.append(f"not transistors in the netlist: {', '.join(others)}")
    for kind in ("nfet", "pfet"):
        wrong = [name for name in known if kind != expected and device_type(netlist[name.lower()]) == kind]
        if wrong:
            problems.append(f"{kind} in the netlist but in a {tap_type} ring: {', '.join(wrong)}")

    count = f"{_count(gates, 'gate')} for {_count(len(devices), 'device')}"
    return problems, f"{tap_type} ring {_nm(ring_box, dbu)} closed, {count}"


def coverage(groups, netlist):
    """Problems with the transistors of the netlist that lie in no group or in several."""
    homes = {}
    for group in groups:
        if isinstance(group, dict) and isinstance(group.get("devices"), list):
            for name in {device.lower() for device in group["devices"] if isinstance(device, str)}:
                homes[name] = homes.get(name, 0) + 1
    transistors = [name for name, model in netlist.items() if device_type(model)]
    problems = []
    missing = [name.upper() for name in transistors if name not in homes]
    if missing:
        problems.append(f"transistors of the netlist in no group: {', '.join(missing)}")
    shared = [name.upper() for name in transistors if homes.get(name, 0) > 1]
    if shared:
        problems.append(f"transistors in more than one group: {', '.join(shared)}")
    return problems


def review(record_path):
    """One verdict for each group of a record, or a single verdict for a record that cannot be checked."""
    record_path = Path(record_path)
    name = record_path.name.removesuffix(RECORD_SUFFIX)
    try:
        record = place_record.read(record_path)
    except RecordError as error:
        return [Verdict(name, [str(error)])]
    cell = record.cell

    problems, netlist, layout = [], None, None
    try:
        layout, top = read_layout(record_path.parent / record.gds, cell)
    except RecordError as error:
        problems.append(str(error))
    try:
        netlist = read_netlist(record_path.parent / record.netlist, cell)
    except RecordError as error:
        problems.append(str(error))
    if problems:
        return [Verdict(cell, problems)]

    layers = {layer: merged_layer(layout, top, layer) for layer in LAYER_NAMES}
    verdicts, seen = [], set()
    for index, group in enumerate(record.groups):
        label = group.get("name") if isinstance(group, dict) and isinstance(group.get("name"), str) else f"#{index}"
        verdict = Verdict(f"{cell}/{label}", group_errors(group), group=True)
        if label in seen:
            verdict.problems.append("the record names this group twice")
        seen.add(label)
        if not verdict.problems:
            try:
                verdict.problems, verdict.summary = check_group(layers, place_record.group(group), netlist, layout.dbu)
            except Exception as error:
                verdict.problems = [f"the check crashed ({type(error).__name__}: {error})"]
        verdicts.append(verdict)
    problems = coverage(record.groups, netlist)
    if problems:
        verdicts.append(Verdict(cell, problems))
    return verdicts


def check(record_path):
    """Every problem of a record as 'CELL/GROUP: reason'; an empty list is a pass."""
    return [f"{verdict.name}: {problem}" for verdict in review(record_path) for problem in verdict.problems]


def has_gates(path):
    """Whether any top cell of a GDS holds poly over diffusion; an unreadable GDS is a RecordError."""
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RecordError(f"GDS {path.name} cannot be read ({str(error).split(' in Layout.read')[0]})") from None
    return any(not (merged_layer(layout, top, "poly") & merged_layer(layout, top, "diff")).is_empty()
               for top in layout.top_cells())


def unrecorded(folder, records):
    """A failing verdict for each GDS of the folder that holds gates and that no record names."""
    named = {path.with_name(path.name.removesuffix(RECORD_SUFFIX) + ".gds") for path in records}
    for path in records:
        # a record that cannot be read fails on its own in review
        try:
            named.add(path.parent / place_record.read(path).gds)
        except RecordError:
            pass
    named = {path.resolve() for path in named}

    verdicts = []
    for path in sorted(folder.glob("*.gds")):
        if path.resolve() in named:
            continue
        try:
            gates = has_gates(path)
        except RecordError as error:
            verdicts.append(Verdict(path.stem, [f"{error}, and no placement record names it"]))
            continue
        if gates:
            verdicts.append(Verdict(path.stem, [f"GDS {path.name} holds transistor gates but no placement "
                                                f"record names it (no {path.stem}{RECORD_SUFFIX})"]))
    return verdicts


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m crocus.checks.rings",
                                     description="Check the guard ring of every group in the placement records.")
    parser.add_argument("folder", type=Path, help="folder of the GDS files and their *.place.json records")
    folder = parser.parse_args(argv).folder

    verdicts, records = [], []
    if not folder.is_dir():
        verdicts.append(Verdict(str(folder), [f"folder {folder} not found"]))
    else:
        records = sorted(folder.glob(f"*{RECORD_SUFFIX}"))
        if not records:
            verdicts.append(Verdict(str(folder), [f"no placement record (*{RECORD_SUFFIX}) in {folder}"]))
    for path in records:
        try:
            verdicts.extend(review(path))
        except Exception as error:
            verdicts.append(Verdict(path.name, [f"the check crashed ({type(error).__name__}: {error})"]))
    if folder.is_dir():
        try:
            verdicts.extend(unrecorded(folder, records))
        except Exception as error:
            verdicts.append(Verdict(str(folder), [f"the check crashed ({type(error).__name__}: {error})"]))

    for verdict in verdicts:
        if verdict.passed:
            print(f"pass {verdict.name}: {verdict.summary}")
        else:
            print(f"fail {verdict.name}: {'; '.join(verdict.problems)}")
    groups = sum(1 for verdict in verdicts if verdict.group)
    failed = sum(1 for verdict in verdicts if not verdict.passed)
    result = "failed" if failed else "passed"
    print(f"ring check {result}: {_count(groups, 'group')} in {_count(len(records), 'record')}, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
