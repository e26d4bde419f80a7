import itertools
import pytest

from layout_nets import built, device_lines, gate_list
from layout_reading import layer_region, read
from crocus.primitives import mirror_afc, mirror_cascode, mirror_simple

RATIOS = list(itertools.product(range(1, 9), repeat=2))
SMALL = {"polarity": "n", "w": 0.42, "l": 0.15}

# offsets in nm by ratio that the layout primitives manual allows between centroids; it states none
ALLOWED = {}

CASCODE_CELLS = [
    (mirror_cascode.MIRROR, {"polarity": "n", "w": 1, "l": 0.5, "units": [1, 1]}),
    (mirror_cascode.MIRROR, {"polarity": "n", "w": 1, "l": 0.5, "units": [1, 2]}),
    (mirror_cascode.MIRROR, {"polarity": "p", "w": 2, "l": 1, "units": [3, 3]}),
    (mirror_cascode.MIRROR, {"polarity": "n", "w": 1, "l": 0.5, "units": [5, 2]}),
    (mirror_cascode.MIRROR, {"polarity": "n", "w": 1, "l": 0.5, "lc": 0.5, "units": [2, 3], "cascode": "native"}),
    (mirror_afc.MIRROR, {"polarity": "n", "w": 2, "l": 1, "units": [1, 2]}),
    (mirror_afc.MIRROR, {"polarity": "p", "w": 2, "l": 1, "units": [3, 1]}),
]


def rows_of(gds, netlist):
    """Gates with their devices, grouped into rows by the bottom edge of the gate, from the bottom."""
    layout, top = read(gds)
    gates = gate_list(layer_region(layout, top, "diff"), layer_region(layout, top, "poly"))
    devices = device_lines(netlist)
    if len(gates) != len(devices):
        raise ValueError(f"{len(gates)} gates in {gds.name} but {len(devices)} devices in its netlist")
    rows = {}
    for gate, device in zip(gates, devices):
        box = gate.bbox()
        rows.setdefault(box.bottom, []).append((device["name"].rsplit("_", 1)[0][1:], box.left + box.right))
    return [rows[bottom] for bottom in sorted(rows)]


def offset(row, first, second):
    """Distance in nm between the gate centroids of two devices of a row, or an error where one is missing."""
    sums = {first: [], second: []}
    for device, doubled in row:
        if device in sums:
            sums[device].append(doubled)
    if not sums[first] or not sums[second]:
        raise ValueError(f"the row lacks {first} or {second}")
    return abs(sum(sums[first]) / len(sums[first]) - sum(sums[second]) / len(sums[second])) / 2


@pytest.fixture(scope="module")
def root(tmp_path_factory):
    return tmp_path_factory.mktemp("centroids")


@pytest.mark.parametrize("ratio", RATIOS, ids=[f"{a}x{b}" for a, b in RATIOS])
def test_simple_mirror_centroids_coincide(root, ratio):
    gds, netlist, _ = built(root, mirror_simple.MIRROR, {**SMALL, "units": list(ratio)})
    [row] = rows_of(gds, netlist)

    assert offset(row, "MIN", "MOUT") <= ALLOWED.get(ratio, 0)
    assert row[0][0] == row[-1][0] == "DUMMY"
    assert [device for device, _ in row].count("DUMMY") == 2


@pytest.mark.parametrize("primitive, params", CASCODE_CELLS,
                         ids=[primitive.cellname(params) for primitive, params in CASCODE_CELLS])
def test_cascode_row_follows_mirror_row(root, primitive, params):
    gds, netlist, _ = built(root, primitive, params)
    mirror, cascode = rows_of(gds, netlist)[:2]
    below = [device for device, _ in mirror if device != "DUMMY"]
    above = [device.replace("MC", "M") for device, _ in cascode if device != "DUMMY"]

    assert above == below
    assert offset(cascode, "MCIN", "MCOUT") <= ALLOWED.get(tuple(params["units"]), 0)
    assert offset(mirror, "MIN", "MOUT") <= ALLOWED.get(tuple(params["units"]), 0)


def test_offset_of_unequal_rows_in_both_orders():
    row = [("DUMMY", 0), ("MIN", 10), ("MOUT", 30), ("MOUT", 50), ("DUMMY", 60)]

    assert offset(row, "MIN", "MOUT") == 15
    assert offset(row, "MOUT", "MIN") == 15


def test_missing_device_fails():
    with pytest.raises(ValueError, match="MOUT"):
        offset([("DUMMY", 0), ("MIN", 10), ("DUMMY", 20)], "MIN", "MOUT")


def test_netlist_that_does_not_match_fails(root, tmp_path):
    gds, netlist, _ = built(root, mirror_simple.MIRROR, {**SMALL, "units": [2, 3]})
    short = tmp_path / "short.spice"
    short.write_text("\n".join(netlist.read_text().splitlines()[:-3]) + "\n")

    with pytest.raises(ValueError, match="gates"):
        rows_of(gds, short)
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt empty\n.ends\n")
    with pytest.raises(ValueError, match="no devices"):
        rows_of(gds, empty)
