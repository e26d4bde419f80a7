import json

import klayout.db as kdb
import pytest

from layout_nets import Traced, built
from crocus import group_cells
from crocus.primitives import mirror_afc, mirror_cascode
from crocus.tech import LAYERS

CELLS = group_cells.GROUP_CELLS + [
    (mirror_cascode.MIRROR, {"polarity": "p", "w": 1, "l": 0.5, "units": [1, 3]}),
    (mirror_afc.MIRROR, {"polarity": "n", "w": 2, "l": 1, "units": [1, 2]}),
]
NAMES = [primitive.cellname(params) for primitive, params in CELLS]


def body_of(record, group):
    return "bw" if record["cell"].startswith("mirror_afc_") and group["name"] == "pair" else "b"


def unstrapped(gds, netlist, place):
    """Groups whose ring is not joined in metal to the pin of its body net, each with the net it is on."""
    traced = Traced(gds, netlist)
    record = json.loads(place.read_text())
    found = []
    for group in record["groups"]:
        x0, y0, _, y1 = (value / 1000 for value in group["ring"])
        net = traced.net_at("tap", (x0 + 0.1, (y0 + y1) / 2))
        if net is None:
            raise ValueError(f"no tap at the left side of the ring of {group['name']}")
        if net.name != body_of(record, group):
            found.append((group["name"], net.expanded_name()))
    return found


def closed_rings(gds):
    layout = kdb.Layout()
    layout.read(str(gds))
    tap = kdb.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(*LAYERS["tap"]["drawing"]))).merged()
    return [polygon for polygon in tap.each() if polygon.holes() == 1], layout.dbu


@pytest.fixture(scope="module")
def root(tmp_path_factory):
    return tmp_path_factory.mktemp("straps")


@pytest.mark.parametrize("primitive, params", CELLS, ids=NAMES)
def test_every_ring_reaches_its_pin(root, primitive, params):
    gds, netlist, place = built(root, primitive, params)

    assert unstrapped(gds, netlist, place) == []

    traced = Traced(gds, netlist)
    rings, dbu = closed_rings(gds)
    assert len(rings) >= len(json.loads(place.read_text())["groups"])
    for polygon in rings:
        box = polygon.bbox()
        net = traced.net_at("tap", (box.left * dbu + 0.1, box.center().y * dbu))
        assert net is not None and net.name in ("b", "bw"), f"ring at {box.to_dtype(dbu)} on {net and net.expanded_name()}"


def test_cut_strap_is_reported(root, tmp_path):
    gds, netlist, place = built(root, mirror_cascode.MIRROR, {"polarity": "n", "w": 1, "l": 0.5, "units": [1, 1]})
    assert unstrapped(gds, netlist, place) == []

    # met1 in the gap right of the mirror's ring, the only place that a strap of that ring can cross
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    mirror = json.loads(place.read_text())["groups"][0]
    ring = kdb.Box(*mirror["ring"])
    gap = kdb.Region(kdb.Box(ring.right + 50, ring.bottom, ring.right + 100, ring.top))
    met1 = layout.find_layer(*LAYERS["met1"]["drawing"])
    kept = kdb.Region(top.shapes(met1)) - gap
    assert not (kdb.Region(top.shapes(met1)) & gap).is_empty()
    top.shapes(met1).clear()
    top.shapes(met1).insert(kept)
    cut = tmp_path / gds.name
    layout.write(str(cut))

    assert [name for name, _ in unstrapped(cut, netlist, place)] == ["mirror"]


def test_missing_ring_fails(root, tmp_path):
    gds, netlist, place = built(root, mirror_cascode.MIRROR, {"polarity": "n", "w": 1, "l": 0.5, "units": [1, 1]})
    record = json.loads(place.read_text())
    record["groups"][0]["ring"][0] += 1000
    moved = tmp_path / place.name
    moved.write_text(json.dumps(record))

    with pytest.raises(ValueError, match="mirror"):
        unstrapped(gds, netlist, moved)
