import json
import re
from collections import Counter

import klayout.db as kdb
import pytest

from crocus import group_cells
from crocus.checks import rings
from crocus.primitives import diff_pair, mirror_afc, mirror_cascode, mirror_simple
from crocus.primitives.group import POLARITIES
from crocus.primitives.row import Finger, Row, Segment, interleave, stack
from crocus.tech import LAYERS, LayoutError

NAMES = [primitive.cellname(params) for primitive, params in group_cells.GROUP_CELLS]
PARAMS = dict(zip(NAMES, (params for _, params in group_cells.GROUP_CELLS)))
BASE = {"polarity": "n", "w": 1, "l": 0.5, "units": [1, 1]}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    root = tmp_path_factory.mktemp("groups")
    (root / "gds").mkdir()
    (root / "netlist").mkdir()
    return root, group_cells.build(root)


def netlist(root, name):
    """Ports of the subcircuit and its devices as dicts, in the order of the lines."""
    ports, devices = None, []
    for line in (root / "netlist" / f"{name}.spice").read_text().splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            ports = words[2:]
        elif words and words[0].startswith("X"):
            values = dict(word.split("=") for word in words[6:])
            devices.append({"name": words[0], "d": words[1], "g": words[2], "s": words[3], "b": words[4],
                            "model": words[5], "w": float(values["W"]), "l": float(values["L"])})
    return ports, devices


def of(devices, prefix):
    return [device for device in devices if re.fullmatch(f"X{prefix}_\\d+", device["name"])]


def record(root, name):
    return json.loads((root / "gds" / f"{name}.place.json").read_text())


def model(polarity):
    return f"sky130_fd_pr__{POLARITIES[polarity][0]}"


def other(polarity):
    return {"n": "p", "p": "n"}[polarity]


def cells_of(prefix):
    return [name for name in NAMES if name.startswith(prefix + "_")]


# building

@pytest.mark.parametrize("primitive, params", group_cells.GROUP_CELLS, ids=NAMES)
def test_template_generates(primitive, params):
    instance = primitive.template.generate(name="I0", params=params)
    assert sorted(instance.pins) == sorted(primitive.pins)
    box = primitive.template.bbox(params=params)
    assert box[1][0] > box[0][0] and box[1][1] > box[0][1]


def test_build_writes_every_cell(built):
    root, names = built
    assert names == NAMES
    for name in names:
        for path in (root / "gds" / f"{name}.gds", root / "netlist" / f"{name}.spice",
                     root / "gds" / f"{name}.place.json"):
            assert path.is_file() and path.stat().st_size > 0


@pytest.mark.parametrize("name", NAMES)
def test_ring_check_passes(built, name):
    root, _ = built
    assert rings.check(root / "gds" / f"{name}.place.json") == []


# netlists

@pytest.mark.parametrize("name", cells_of("mirror_simple"))
def test_simple_mirror_netlist(built, name):
    root, _ = built
    params = PARAMS[name]
    _, devices = netlist(root, name)
    inputs, outputs, dummies = of(devices, "MIN"), of(devices, "MOUT"), of(devices, "DUMMY")
    assert [device["name"] for device in inputs] == [f"XMIN_{k}" for k in range(2 * params["units"][0])]
    assert [device["name"] for device in outputs] == [f"XMOUT_{k}" for k in range(2 * params["units"][1])]
    assert len(devices) == len(inputs) + len(outputs) + len(dummies)

    for device in devices:
        assert device["model"] == model(params["polarity"])
        assert (device["w"], device["l"]) == (params["w"], params["l"])
    for device in inputs:
        assert device["g"] == "in" and "in" in (device["d"], device["s"])
    for device in outputs:
        assert device["g"] == "in"

    # where both counts are odd, the input has a single finger at each row end with its drain outwards
    assert [device["name"] for device in dummies] == ["XDUMMY_0", "XDUMMY_1"]
    end = "in" if all(count % 2 for count in params["units"]) else "s"
    for device in dummies:
        assert (device["d"], device["g"], device["s"], device["b"]) == (end, "s", end, "b")


@pytest.mark.parametrize("name", NAMES)
def test_instance_names_unique(built, name):
    root, _ = built
    _, devices = netlist(root, name)
    repeated = [instance for instance, count in Counter(d["name"] for d in devices).items() if count > 1]
    assert repeated == []


@pytest.mark.parametrize("name", cells_of("mirror_cascode"))
def test_cascode_mirror_netlist(built, name):
    root, _ = built
    _, devices = netlist(root, name)
    for prefix, source, drain in (("MCIN", "x1", "in"), ("MCOUT", "x2", "out")):
        assert of(devices, prefix)
        for device in of(devices, prefix):
            assert device["g"] == "vc"
            assert {device["d"], device["s"]} == {source, drain}
    for device in of(devices, "MIN") + of(devices, "MOUT"):
        assert device["g"] == "in"


@pytest.mark.parametrize("name", cells_of("mirror_afc"))
def test_feedback_mirror_netlist(built, name):
    root, _ = built
    params = PARAMS[name]
    ports, devices = netlist(root, name)
    assert ports == ["in", "out", "vc", "vb", "s", "vt", "b", "bw"]
    assert list(mirror_afc.PINS) == ports

    cascodes = of(devices, "MCOUT")
    assert cascodes and {device["g"] for device in cascodes} == {"vg"}
    assert "vg" not in ports
    assert {device["g"] for device in of(devices, "MCIN")} == {"vc"}

    pair = of(devices, "MPA") + of(devices, "MPB")
    assert pair
    for device in pair:
        assert device["model"] == model(other(params["polarity"]))
        assert device["b"] == "bw"


@pytest.mark.parametrize("name", cells_of("diff_pair"))
def test_pair_netlist(built, name):
    root, _ = built
    _, devices = netlist(root, name)
    sides, gates = {"MA": "g1", "MB": "g2"}, {}
    for prefix, gate in sides.items():
        fingers = of(devices, prefix)
        gates[prefix] = fingers
        for device in fingers:
            assert device["g"] == gate
            assert "s" in (device["d"], device["s"])
    assert len(gates["MA"]) == len(gates["MB"]) > 0

    # common centroid along the row
    position = {device["name"]: index for index, device in enumerate(devices)}
    centres = [sum(position[d["name"]] for d in gates[prefix]) / len(gates[prefix]) for prefix in sides]
    assert centres[0] == centres[1]

    dummies = of(devices, "DUMMY")
    assert [devices[0], devices[-1]] == dummies
    for device in dummies:
        assert (device["d"], device["g"], device["s"], device["b"]) == ("s", "s", "s", "b")


# unit order

def test_interleave_small():
    assert interleave({"A": 1, "B": 2}) == ["B", "A", "B"]
    assert Counter(interleave({"A": 2, "B": 2})) == {"A": 2, "B": 2}


@pytest.mark.parametrize("counts", [{"A": 3, "B": 1}, {"A": 1, "B": 4}, {"A": 5, "B": 2}, {"A": 2, "B": 7},
                                    {"A": 3, "B": 2, "C": 1}])
def test_interleave_keeps_counts(counts):
    reverse = dict(reversed(list(counts.items())))
    assert Counter(interleave(counts)) == counts
    assert Counter(interleave(reverse)) == counts


# placement records

@pytest.mark.parametrize("name", NAMES)
def test_record_names_every_device_once(built, name):
    root, _ = built
    listed = [device for group in record(root, name)["groups"] for device in group["devices"]]
    _, devices = netlist(root, name)
    assert Counter(listed) == Counter(device["name"] for device in devices)


@pytest.mark.parametrize("name", cells_of("mirror_cascode") + cells_of("mirror_afc"))
def test_groups_inside_outer_ring(built, name):
    root, _ = built
    layout = kdb.Layout()
    layout.read(str(root / "gds" / f"{name}.gds"))
    top = layout.top_cell()
    tap = kdb.Region(top.begin_shapes_rec(layout.find_layer(*LAYERS["tap"]["drawing"]))).merged()
    closed = [polygon.bbox().to_dtype(layout.dbu) for polygon in tap.each() if polygon.holes() == 1]

    # the amplifier pair of mirror_afc sits in the other well, beside the outer ring by design
    own_tap = POLARITIES[PARAMS[name]["polarity"]][1]
    groups = [group for group in record(root, name)["groups"] if group["tap"] == own_tap]
    assert len(groups) >= 2
    for group in groups:
        inner = kdb.DBox(*(value / 1000 for value in group["ring"]))
        outer = [box for box in closed if box.left < inner.left and box.bottom < inner.bottom
                 and box.right > inner.right and box.top > inner.top]
        assert outer, f"no closed tap ring around {group['name']}"


# bad input

@pytest.mark.parametrize("primitive, change, value", [
    (mirror_simple.MIRROR, {"polarity": "x"}, "'x'"),
    (mirror_simple.MIRROR, {"units": [0, 1]}, "[0, 1]"),
    (mirror_simple.MIRROR, {"units": [1, 17]}, "[1, 17]"),
    (mirror_simple.MIRROR, {"units": [1]}, "[1]"),
    (mirror_simple.MIRROR, {"units": [1.5, 1]}, "[1.5, 1]"),
    (diff_pair.PAIR, {"units": [2, 3]}, "[2, 3]"),
    (diff_pair.PAIR, {"units": [1, 1]}, "[1, 1]"),
    (mirror_simple.MIRROR, {"w": 0.4}, "0.4"),
    (mirror_simple.MIRROR, {"polarity": "p", "l": 0.3}, "0.3"),
    (mirror_simple.MIRROR, {"kit": "nokit"}, "nokit"),
], ids=["polarity", "zero-units", "seventeen-units", "one-count", "fractional-units", "unequal-pair", "odd-pair", "narrow-finger",
        "short-pfet", "kit"])
def test_bad_parameters(primitive, change, value):
    with pytest.raises(LayoutError, match=re.escape(value)):
        primitive.subcircuit({**BASE, **change})
    with pytest.raises(LayoutError, match=re.escape(value)):
        primitive.template.generate(name="I0", params={**BASE, **change})


def test_sixteen_units_drawn():
    params = {**BASE, "units": [16, 1]}
    lines = mirror_simple.MIRROR.subcircuit(params).splitlines()

    assert sum(line.startswith("XMIN_") for line in lines) == 32


def test_segment_columns():
    with pytest.raises(LayoutError, match="not 2"):
        Segment(["s", "d"], [Finger("g", "M"), Finger("g", "M")])


def test_two_gate_nets_above():
    segment = Segment(["s", "d", "s"], [Finger("a", "M"), Finger("b", "M")])
    with pytest.raises(LayoutError, match=re.escape("['a', 'b']")):
        stack([Row("nfet_01v8_lvt", 1, 0.5, [segment])])


def test_native_cascode_rows_are_native():
    params = {"polarity": "n", "w": 1, "l": 0.5, "lc": 0.5, "units": [1, 1], "cascode": "native"}
    lines = mirror_cascode.MIRROR.subcircuit(params).splitlines()
    cascodes = [line.split() for line in lines if line.startswith(("XMCIN", "XMCOUT"))]
    mirrors = [line.split() for line in lines if line.startswith(("XMIN", "XMOUT"))]

    assert cascodes and all(fields[5] == "sky130_fd_pr__nfet_03v3_nvt" for fields in cascodes)
    assert mirrors and all(fields[5] == "sky130_fd_pr__nfet_01v8_lvt" for fields in mirrors)
    assert mirror_cascode.MIRROR.cellname(params).endswith("_lc0p5_native")


@pytest.mark.parametrize("params, shown", [
    ({"polarity": "p", "w": 2, "l": 1, "units": [1, 1], "cascode": "native"}, "native"),
    ({"polarity": "n", "w": 1, "l": 0.5, "units": [1, 1], "cascode": "nokit_device"}, "nokit_device"),
    ({"polarity": "n", "w": 1, "l": 0.5, "lc": 0.45, "units": [1, 1], "cascode": "native"}, "0.45"),
])
def test_native_cascode_refused_outside_n_mirrors_and_its_lengths(params, shown):
    with pytest.raises(LayoutError, match=re.escape(shown)):
        mirror_cascode.MIRROR.subcircuit(params)
