"""Guard-ring check of every mirror and pair named in the placement records beside the GDS files."""

import argparse
import json
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from crocus.tech import LAYERS

RECORD_SUFFIX = ".place.json"
RECORD_KEYS = ("cell", "gds", "netlist", "groups")
GROUP_KEYS = ("name", "kind", "tap", "ring", "devices", "diffusion")

# tap type: (implant that must cover the ring, implant that must not touch it, nwell required)
TAPS = {
    "ptap": ("psdm", "nsdm", False),
    "ntap": ("nsdm", "psdm", True),
}

# record coordinates are in nm
NM = 0.001


class RecordError(Exception):
    pass


@dataclass
class Verdict:
    name: str
    problems: list = field(default_factory=list)
    summary: str = ""
    group: bool = False

    @property
    def passed(self):
        return not self.problems


def read_record(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"placement record {path} not found")
    try:
        record = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise RecordError(f"placement record {path.name} is not readable JSON ({error})") from None
    if not isinstance(record, dict):
        raise RecordError(f"placement record {path.name} is not a JSON object")
    for key in RECORD_KEYS:
        if key not in record:
            raise RecordError(f"placement record {path.name} lacks '{key}'")
    for key in ("cell", "gds", "netlist"):
        if not isinstance(record[key], str) or not record[key]:
            raise RecordError(f"'{key}' of placement record {path.name} is not a name")
    if not isinstance(record["groups"], list):
        raise RecordError(f"'groups' of placement record {path.name} is not a list")
    if not record["groups"]:
        raise RecordError(f"placement record {path.name} names no group")
    return record


def read_netlist(path, cell):
    """Instance names of the X lines inside the subcircuit of cell, in lower case."""
    if not path.is_file():
        raise RecordError(f"netlist {path} not found")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(f"netlist {path} is not readable ({error})") from None

    names, inside, closed = [], False, False
    for line in lines:
        words = line.split()
        if not words:
            continue
        first = words[0].lower()
        if not inside:
            if first == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
                inside = True
        elif first == ".ends":
            closed = True
            break
        elif first.startswith("x"):
            names.append(first)

    if not inside:
        raise RecordError(f"netlist {path.name} holds no subcircuit {cell}")
    if not closed:
        raise RecordError(f"subcircuit {cell} in {path.name} has no .ends")
    return set(names)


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


def _is_box(value):
    return (isinstance(value, list) and len(value) == 4
            and all(isinstance(number, (int, float)) and not isinstance(number, bool) for number in value)
            and value[0] < value[2] and value[1] < value[3])


def group_errors(group):
    """Problems with the record's own entry for a group, before any geometry is read."""
    if not isinstance(group, dict):
        return ["the group entry is not a JSON object"]
    missing = [key for key in GROUP_KEYS if key not in group]
    if missing:
        return [f"the group lacks {', '.join(repr(key) for key in missing)}"]
    errors = []
    if group["tap"] not in TAPS:
        errors.append(f"tap '{group['tap']}' is neither ptap nor ntap")
    if not _is_box(group["ring"]):
        errors.append("ring is not a box [x0, y0, x1, y1] in nm")
    devices = group["devices"]
    if not isinstance(devices, list) or not all(isinstance(name, str) and name for name in devices):
        errors.append("devices is not a list of instance names")
    elif not devices:
        errors.append("the group names no device")
    boxes = group["diffusion"]
    if not isinstance(boxes, list) or not all(_is_box(box) for box in boxes):
        errors.append("diffusion is not a list of boxes [x0, y0, x1, y1] in nm")
    elif not boxes:
        errors.append("the group names no diffusion box")
    return errors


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


def check_group(layers, group, netlist, dbu):
    """Problems of one group against the merged layers of its cell, and a summary for a pass."""
    problems = []
    tap_type = group["tap"]
    ring_box = _box(group["ring"], dbu)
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

    # tap type
    if pieces and tap_type in TAPS:
        ring_tap = kdb.Region()
        for polygon in pieces:
            ring_tap.insert(polygon)
        own, other, in_well = TAPS[tap_type]
        if not (ring_tap - layers[own]).is_empty():
            problems.append(f"part of the {tap_type} ring lies outside {own}")
        if not (ring_tap & layers[other]).is_empty():
            problems.append(f"{other} covers part of the {tap_type} ring")
        if in_well and not (ring_tap - layers["nwell"]).is_empty():
            problems.append(f"part of the {tap_type} ring lies outside nwell")
        if not in_well and not (ring_tap & layers["nwell"]).is_empty():
            problems.append(f"nwell covers part of the {tap_type} ring")

    # diffusion inside the hole
    boxes = kdb.Region()
    for values in group["diffusion"]:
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

    # gates against the netlist
    gates = (layers["poly"] & layers["diff"] & boxes).merged().count()
    devices = group["devices"]
    if gates != len(devices):
        problems.append(f"found {_count(gates, 'gate')} for {_count(len(devices), 'device')}")
    repeated = sorted({name for name in devices if devices.count(name) > 1})
    if repeated:
        problems.append(f"devices listed twice: {', '.join(repeated)}")
    unknown = [name for name in devices if name.lower() not in netlist]
    if unknown:
        problems.append(f"not instances of the netlist: {', '.join(unknown)}")

    count = f"{_count(gates, 'gate')} for {_count(len(devices), 'device')}"
    return problems, f"{tap_type} ring {_nm(ring_box, dbu)} closed, {count}"


def review(record_path):
    """One verdict for each group of a record, or a single verdict for a record that cannot be checked."""
    record_path = Path(record_path)
    name = record_path.name.removesuffix(RECORD_SUFFIX)
    try:
        record = read_record(record_path)
    except RecordError as error:
        return [Verdict(name, [str(error)])]
    cell = record["cell"]

    problems, netlist, layout = [], None, None
    try:
        layout, top = read_layout(record_path.parent / record["gds"], cell)
    except RecordError as error:
        problems.append(str(error))
    try:
        netlist = read_netlist(record_path.parent / record["netlist"], cell)
    except RecordError as error:
        problems.append(str(error))
    if problems:
        return [Verdict(cell, problems)]

    layers = {layer: merged_layer(layout, top, layer) for layer in ("tap", "diff", "poly", "psdm", "nsdm", "nwell")}
    verdicts, seen = [], set()
    for index, group in enumerate(record["groups"]):
        label = group.get("name") if isinstance(group, dict) and isinstance(group.get("name"), str) else f"#{index}"
        verdict = Verdict(f"{cell}/{label}", group_errors(group), group=True)
        if label in seen:
            verdict.problems.append("the record names this group twice")
        seen.add(label)
        if not verdict.problems:
            try:
                verdict.problems, verdict.summary = check_group(layers, group, netlist, layout.dbu)
            except Exception as error:
                verdict.problems = [f"the check crashed ({type(error).__name__}: {error})"]
        verdicts.append(verdict)
    return verdicts


def check(record_path):
    """Every problem of a record as 'CELL/GROUP: reason'; an empty list is a pass."""
    return [f"{verdict.name}: {problem}" for verdict in review(record_path) for problem in verdict.problems]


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
