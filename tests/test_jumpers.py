import klayout.db as kdb
import pytest

from layout_nets import Traced, built
from crocus.primitives import mirror_afc
from crocus.primitives.row import Row, stack, unit_segment
from crocus.tech import LayoutError

CELLS = [
    {"polarity": "n", "w": 2, "l": 1, "units": [1, 2]},
    {"polarity": "p", "w": 2, "l": 1, "units": [1, 2]},
    {"polarity": "n", "w": 1, "l": 0.5, "units": [3, 1]},
]
INPUTS, OUTPUT = ("x1", "x2"), "vg"
# rails that may stand between two nets as a shield
SHIELDS = ("s", "vt", "b", "bw")
# met2 lines further apart than this are taken as uncoupled, and met1 beyond the next track
REACH = 1500
NEXT_TRACK = 300


def exposed(first, second, shields, reach=REACH):
    """Length in dbu along which met2 of two nets faces each other closer than reach with no shield between.

    A shield anywhere in the gap at a height (or, for horizontal edges, at an x) blocks the
    line of sight across the gap there.
    """
    length = 0
    for pair in first.separation_check(second, reach, False, kdb.Metrics.Projection, None, None, None, False).each():
        vertical = pair.first.dx() == 0
        gap = kdb.Region(pair.polygon(0))
        span = gap.bbox()
        low, high = (span.bottom, span.top) if vertical else (span.left, span.right)
        blocked = sorted((box.bottom, box.top) if vertical else (box.left, box.right)
                         for box in (piece.bbox() for piece in (gap & shields).each()))
        free, reached = 0, low
        for start, end in blocked:
            free += max(0, min(start, high) - reached)
            reached = max(reached, end)
        length += free + max(0, high - reached)
    return length


def metal_of(traced, names, layer="met2"):
    region = kdb.Region()
    for name in names:
        region += traced.shapes_of(layer, traced.gate_net(name))
    return region


def shield_metal(traced, layer="met2"):
    region = kdb.Region()
    circuit = traced.l2n.netlist().top_circuits()[0]
    for name in SHIELDS:
        net = circuit.net_by_name(name)
        if net is not None:
            region += traced.l2n.shapes_of_net(net, traced.layers[layer], True)
    return region


@pytest.fixture(scope="module")
def root(tmp_path_factory):
    return tmp_path_factory.mktemp("jumpers")


@pytest.mark.parametrize("params", CELLS, ids=[mirror_afc.MIRROR.cellname(params) for params in CELLS])
def test_amplifier_inputs_shielded_from_output(root, params):
    gds, netlist, _ = built(root, mirror_afc.MIRROR, params)
    traced = Traced(gds, netlist)
    output = metal_of(traced, [OUTPUT])
    shields = shield_metal(traced)
    assert not output.is_empty() and not shields.is_empty()

    for name in INPUTS:
        met2 = metal_of(traced, [name])
        assert not met2.is_empty()
        assert exposed(met2, output, shields) == 0, f"{name} faces {OUTPUT}"


@pytest.mark.parametrize("params", CELLS, ids=[mirror_afc.MIRROR.cellname(params) for params in CELLS])
def test_amplifier_inputs_not_beside_output_in_met1(root, params):
    gds, netlist, _ = built(root, mirror_afc.MIRROR, params)
    traced = Traced(gds, netlist)
    output = metal_of(traced, [OUTPUT], "met1")
    assert not output.is_empty()

    for name in INPUTS:
        met1 = metal_of(traced, [name], "met1")
        assert not met1.is_empty()
        assert exposed(met1, output, kdb.Region(), NEXT_TRACK) == 0, f"{name} beside {OUTPUT}"


def lines(*boxes):
    return kdb.Region([kdb.Box(*box) for box in boxes])


@pytest.mark.parametrize("space, length", [(1490, 10000), (1510, 0)])
def test_reach(space, length):
    first, second = lines((0, 0, 280, 10000)), lines((280 + space, 0, 560 + space, 10000))

    assert exposed(first, second, kdb.Region()) == length
    assert exposed(second, first, kdb.Region()) == length


def test_shield_between():
    first, second = lines((0, 0, 280, 10000)), lines((840, 0, 1120, 10000))

    assert exposed(first, second, lines((420, -100, 700, 10100))) == 0
    assert exposed(first, second, lines((420, 5000, 700, 10100))) == 5000
    assert exposed(first, second, lines((1300, 0, 1580, 10000))) == 10000


def test_unknown_net_fails(root):
    gds, netlist, _ = built(root, mirror_afc.MIRROR, CELLS[0])
    traced = Traced(gds, netlist)

    with pytest.raises(ValueError, match="nokit_net"):
        metal_of(traced, ["nokit_net"])


@pytest.mark.parametrize("change", [{"order": ("x1", "nokit_net")}, {"shields": ("nokit_net",)}])
def test_jumper_of_unknown_net_refused(change):
    segment = unit_segment(["MA", "MB"], "s", {"MA": "d", "MB": "d"}, {"MA": "d", "MB": "d"})
    row = Row("nfet_01v8_lvt", 1, 0.5, [segment], bottom_gates=("s",))

    with pytest.raises(LayoutError, match="nokit_net"):
        stack([row], **change)
