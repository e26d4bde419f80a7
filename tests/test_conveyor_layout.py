import json
import re
from collections import Counter, defaultdict

import pytest

from layout_nets import device_lines, gate_list
from layout_reading import layer_region, read
from crocus.cccii import capacitors, floorplan, layout, placement, schematic, sizing
from crocus.checks import rings
from crocus.primitives.row import unit_row
from crocus.tech import GRID, PLACE_Y, LayoutError, rule, snap_up

# rows whose devices share one gate net and must share one centroid
MATCHED = [plan.name for plan in floorplan.FLOORPLAN if plan.role == "mirror"] + ["loop_n", "loop_p"]
# pairs of one finger a device, which no order can centre: their offset is one gate pitch
SINGLE = [plan.name for plan in floorplan.FLOORPLAN if plan.role == "pair" and plan.name not in ("loop_n", "loop_p")]


@pytest.fixture(scope="module", params=sorted(layout.CELLS.values()), ids=sorted(layout.CELLS))
def built(request, tmp_path_factory):
    root = tmp_path_factory.mktemp(f"conveyor_k{request.param}")
    name = layout.write(root, request.param)
    return root, name, request.param


def centroids(root, name):
    """Gate centroids (nm, x) of every device by group, from the GDS and the order of the finger netlist."""
    gds_layout, top = read(root / "gds" / f"{name}.gds")
    gates = gate_list(layer_region(gds_layout, top, "diff"), layer_region(gds_layout, top, "poly"))
    devices = device_lines(root / "netlist" / f"{name}.layout.spice")
    if len(gates) != len(devices):
        raise ValueError(f"{len(gates)} gates for {len(devices)} devices")
    place = {device["name"]: gate.bbox().center().x for gate, device in zip(gates, devices)}
    record = json.loads((root / "gds" / f"{name}.place.json").read_text())
    result = {}
    for group in record["groups"]:
        sums = defaultdict(list)
        for finger in group["devices"]:
            device = finger.rsplit("_", 1)[0]
            if device != "XDUMMY":
                sums[device].append(place[finger])
        result[group["name"]] = {device: sum(xs) / len(xs) for device, xs in sums.items()}
    return result


def spread(centres):
    return max(centres.values()) - min(centres.values())


# floorplan

def test_every_device_in_one_row():
    placed = Counter(name for plan in floorplan.FLOORPLAN for name in plan.devices)

    assert set(placed) == {device.name for device in schematic.devices()}
    assert max(placed.values()) == 1


@pytest.mark.parametrize("group", MATCHED)
def test_matched_rows_share_a_centroid(built, group):
    root, name, _ = built

    assert spread(centroids(root, name)[group]) == 0


@pytest.mark.parametrize("group", SINGLE)
def test_single_finger_pairs_sit_one_pitch_apart(built, group):
    root, name, _ = built
    plan = next(plan for plan in floorplan.FLOORPLAN if plan.name == group)
    length = sizing.SIZES[plan.devices[0]][1]
    pitch = round(length * 1000) + 2 * rule("licon_space_gate") + rule("licon_size")

    assert spread(centroids(root, name)[group]) == pitch


def test_unit_moved_off_centre_is_found(monkeypatch, tmp_path):
    centred = floorplan.centroid_order

    def lopsided(counts):
        ends, order = centred(counts)
        inner = next((k for k in range(1, len(order) - 2) if order[k] != order[k + 1]), None)
        if inner is not None:
            order[inner], order[inner + 1] = order[inner + 1], order[inner]
        return ends, order

    monkeypatch.setattr(floorplan, "centroid_order", lopsided)
    name = layout.write(tmp_path, 1)

    assert spread(centroids(tmp_path, name)["loop_n"]) > 0
    assert spread(centroids(tmp_path, name)["z_p"]) > 0


def test_unequal_centroids_in_both_orders():
    assert spread({"A": 100, "B": 300}) == spread({"B": 300, "A": 100}) == 200


# sizes

def test_drawn_fingers_are_the_schematic_fingers(built):
    root, name, k = built
    drawn = defaultdict(list)
    for line in (root / "netlist" / f"{name}.layout.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("X") and not words[0].startswith("XDUMMY"):
            values = dict(word.split("=") for word in words[6:])
            drawn[words[0][1:].rsplit("_", 1)[0]].append((float(values["W"]), float(values["L"])))
    sizes = sizing.z_ratio(k)
    expected = {}
    for device in schematic.devices():
        width, length, fingers = sizes[device.name]
        expected[device.name] = [(round(width / fingers, 6), length)] * fingers

    assert {device: [(round(w, 6), l) for w, l in fingers] for device, fingers in drawn.items()} == expected


@pytest.mark.parametrize("change, shown", [
    ({"MZN2": (35, 2, 4)}, "MZN2: W = 35 um"),
    ({"MZN3": (15, 0.5, 3)}, "MZN3: 3 fingers"),
    ({"M101": (100, 0.35, 10)}, "lengths"),
    ({"AQA": (1.5, 8, 1)}, "AQA: W = 1.5 um"),
], ids=["width-off-fingers", "odd-fingers", "length-in-a-row", "pair-width"])
def test_size_the_rows_cannot_draw_is_refused(change, shown):
    with pytest.raises(LayoutError, match=re.escape(shown)):
        layout.draw({**sizing.SIZES, **change})


def test_device_without_size_is_refused():
    sizes = dict(sizing.SIZES)
    del sizes["AQS"]

    with pytest.raises(LayoutError, match="AQS has no size"):
        layout.draw(sizes)


@pytest.mark.parametrize("k", [0, 1.5, True, "2"])
def test_z_ratio_must_be_whole(k):
    with pytest.raises(ValueError, match=re.escape(repr(k))):
        sizing.z_ratio(k)


def test_z_ratio_widens_the_outputs_only():
    wide = sizing.z_ratio(2)

    assert {name for name in sizing.SIZES if wide[name] != sizing.SIZES[name]} == set(sizing.Z_OUTPUTS)
    assert wide["MZN2"] == (80, 2, 8)


# placement record

def test_record_names_every_transistor_once(built):
    root, name, _ = built
    record = json.loads((root / "gds" / f"{name}.place.json").read_text())
    listed = Counter(device for group in record["groups"] for device in group["devices"])
    fingers = [line.split()[0] for line in (root / "netlist" / f"{name}.layout.spice").read_text().splitlines()
               if line.startswith("X")]

    assert listed == Counter(fingers)
    assert rings.check(root / "gds" / f"{name}.place.json") == []


def test_device_left_out_of_the_floorplan_is_refused(monkeypatch):
    plans = [plan for plan in floorplan.FLOORPLAN if plan.name != "aq_second"]
    monkeypatch.setattr(floorplan, "FLOORPLAN", plans)

    with pytest.raises(LayoutError, match="devices in no row of the floorplan: AQS"):
        floorplan.rows()


def test_device_left_out_of_the_record_fails_the_ring_check(built, tmp_path):
    root, name, _ = built
    record = json.loads((root / "gds" / f"{name}.place.json").read_text())
    record["groups"][0]["devices"].pop()
    for folder in ("gds", "netlist"):
        (tmp_path / folder).mkdir()
    (tmp_path / "gds" / f"{name}.gds").write_bytes((root / "gds" / f"{name}.gds").read_bytes())
    (tmp_path / "netlist" / f"{name}.layout.spice").write_text(
        (root / "netlist" / f"{name}.layout.spice").read_text())
    (tmp_path / "gds" / f"{name}.place.json").write_text(json.dumps(record))

    assert rings.check(tmp_path / "gds" / f"{name}.place.json")


def test_unknown_device_in_a_row_is_refused(monkeypatch):
    plans = list(floorplan.FLOORPLAN) + [floorplan.Plan("extra", "row", "n", 1, ("MX9",))]
    monkeypatch.setattr(floorplan, "FLOORPLAN", plans)

    with pytest.raises(LayoutError, match="MX9"):
        floorplan.rows()


# pins

def test_pins_on_met3_at_the_left_edge(built):
    root, name, _ = built
    gds_layout, top = read(root / "gds" / f"{name}.gds")
    labels = {}
    for shape in top.shapes(gds_layout.layer(70, 5)).each():
        labels[shape.text.string] = shape.text.x
    left = top.bbox().left

    assert set(labels) == set(schematic.PORTS)
    assert all(x - left < 1000 for x in labels.values())


@pytest.mark.parametrize("y, track", [(1630, 1630), (1635, 2260), (1625, 1630)], ids=["at", "one-step-above",
                                                                                      "one-step-below"])
def test_met3_wire_takes_the_next_track_from_the_base(y, track):
    used = []

    assert placement.free(y, used, 1000) == track and used == [track]


def test_met3_wire_passes_a_track_taken():
    used = [1630]

    assert placement.free(1630, used, 1000) == 2260 and used == [1630, 2260]


@pytest.mark.parametrize("drop, refused", [(0, False), (GRID, True)], ids=["at-base", "one-step-below"])
def test_shape_below_the_rows_is_refused(monkeypatch, drop, refused):
    original = capacitors.draw

    def lowered(shapes, placed, bus):
        original(shapes, placed, bus)
        base = -snap_up(-shapes.bbox()[1], PLACE_Y)
        shapes.add("met4", 0, base - drop, 1000, base - drop + 1000)

    monkeypatch.setattr(capacitors, "draw", lowered)
    if refused:
        with pytest.raises(LayoutError, match="below its rows"):
            layout.draw()
    else:
        layout.draw()


# source columns of the z mirrors

def fingers_on_sources(segments, source):
    """Active fingers beside each source column that serves one at least, over every segment of a row."""
    counts = []
    for segment in segments:
        for n, net in enumerate(segment.columns):
            if net == source:
                beside = segment.fingers[max(n - 1, 0):n + 1]
                counts.append(sum(finger.device != "dummy" for finger in beside))
    return [count for count in counts if count]


def test_units_apart_give_every_source_column_one_finger():
    segments = unit_row(["MA", "MB", "MB", "MA"], {"MA": "s", "MB": "s"}, {"MA": "da", "MB": "db"},
                        {"MA": "g", "MB": "g"}, apart=True)

    assert len(segments) == 4
    assert fingers_on_sources(segments, "s") == [1] * 8


def test_shared_sources_give_the_end_units_lighter_columns():
    segments = unit_row(["MA", "MB", "MB", "MA"], {"MA": "s", "MB": "s"}, {"MA": "da", "MB": "db"},
                        {"MA": "g", "MB": "g"})

    assert fingers_on_sources(segments, "s") == [1, 2, 2, 2, 1]


@pytest.mark.parametrize("group", ["z_n", "z_p"])
def test_z_mirror_units_keep_their_sources_apart(group):
    plan = next(plan for plan in floorplan.FLOORPLAN if plan.name == group)
    parts = [device for device in schematic.devices() if device.name in plan.devices]
    row = floorplan.units_row(plan, parts, sizing.SIZES, parts[0].body)

    assert set(fingers_on_sources(row.segments, parts[0].source)) == {1}
