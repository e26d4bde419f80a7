"""The placement record of a cell: its groups of devices, each inside a ring of its own.

Every writer of a cell (crocus.cells, crocus.group_cells, crocus.cccii.layout) writes one beside the
GDS, as CELL.place.json, and the ring check (crocus.checks.rings) reads it. Coordinates are in nm.
"""

import json
from dataclasses import asdict, dataclass, fields
from pathlib import Path

SUFFIX = ".place.json"

# what a group is in its cell
ROLES = ("unit", "load", "mirror", "pair", "row")


class RecordError(Exception):
    pass


@dataclass
class Group:
    """One group: its role, the tap of its innermost ring, that ring's outer tap edges, its devices
    (instance names of the cell's netlist) and the diffusion boxes that they are drawn on."""
    name: str
    role: str
    tap: str
    ring: list
    devices: list
    diffusion: list

    def moved(self, dx, dy):
        return Group(self.name, self.role, self.tap, _moved(self.ring, dx, dy), list(self.devices),
                     [_moved(box, dx, dy) for box in self.diffusion])


@dataclass
class Record:
    cell: str
    gds: str
    netlist: str
    groups: list

    def text(self):
        return json.dumps({**asdict(self), "groups": [asdict(group) for group in self.groups]}, indent=1) + "\n"

    def moved(self, dx, dy):
        return Record(self.cell, self.gds, self.netlist, [group.moved(dx, dy) for group in self.groups])


RECORD_KEYS = tuple(field.name for field in fields(Record))
GROUP_KEYS = tuple(field.name for field in fields(Group))


def _moved(box, dx, dy):
    return [box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy]


def is_box(value):
    return (isinstance(value, list) and len(value) == 4
            and all(isinstance(number, (int, float)) and not isinstance(number, bool) for number in value)
            and value[0] < value[2] and value[1] < value[3])


def group_errors(entry, taps):
    """Problems with one group entry as read from JSON, before any geometry is read; taps are the known tap types."""
    if not isinstance(entry, dict):
        return ["the group entry is not a JSON object"]
    missing = [key for key in GROUP_KEYS if key not in entry]
    if missing:
        return [f"the group lacks {', '.join(repr(key) for key in missing)}"]
    errors = []
    unknown = sorted(set(entry) - set(GROUP_KEYS))
    if unknown:
        errors.append(f"the group has keys that a record does not hold: {', '.join(unknown)}")
    if entry["role"] not in ROLES:
        errors.append(f"role {entry['role']!r} is none of {', '.join(ROLES)}")
    if entry["tap"] not in taps:
        errors.append(f"tap '{entry['tap']}' is neither ptap nor ntap")
    if not is_box(entry["ring"]):
        errors.append("ring is not a box [x0, y0, x1, y1] in nm")
    devices = entry["devices"]
    if not isinstance(devices, list) or not all(isinstance(name, str) and name for name in devices):
        errors.append("devices is not a list of instance names")
    elif not devices:
        errors.append("the group names no device")
    boxes = entry["diffusion"]
    if not isinstance(boxes, list) or not all(is_box(box) for box in boxes):
        errors.append("diffusion is not a list of boxes [x0, y0, x1, y1] in nm")
    elif not boxes:
        errors.append("the group names no diffusion box")
    return errors


def read(path):
    """The record at path, its groups left as read from JSON, so that the ring check judges each apart."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"placement record {path} not found")
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise RecordError(f"placement record {path.name} is not readable JSON ({error})") from None
    if not isinstance(data, dict):
        raise RecordError(f"placement record {path.name} is not a JSON object")
    for key in RECORD_KEYS:
        if key not in data:
            raise RecordError(f"placement record {path.name} lacks '{key}'")
    for key in ("cell", "gds", "netlist"):
        if not isinstance(data[key], str) or not data[key]:
            raise RecordError(f"'{key}' of placement record {path.name} is not a name")
    if not isinstance(data["groups"], list):
        raise RecordError(f"'groups' of placement record {path.name} is not a list")
    if not data["groups"]:
        raise RecordError(f"placement record {path.name} names no group")
    return Record(data["cell"], data["gds"], data["netlist"], data["groups"])


def group(entry):
    """The Group of an entry that group_errors found sound."""
    return Group(**{key: entry[key] for key in GROUP_KEYS})
