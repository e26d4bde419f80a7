from pathlib import Path

import numpy
import pytest

from crocus import extraction

CASES = Path(__file__).resolve().parent / "cases" / "extraction"


def resistance(netlist, a, b):
    """Effective resistance between two nodes of the netlist's resistors."""
    nodes = sorted({node for pair in netlist.resistors for node in pair[:2]})
    index = {node: n for n, node in enumerate(nodes)}
    laplacian = numpy.zeros((len(nodes), len(nodes)))
    for one, other, ohms in netlist.resistors:
        i, j = index[one], index[other]
        laplacian[i, i] += 1 / ohms
        laplacian[j, j] += 1 / ohms
        laplacian[i, j] -= 1 / ohms
        laplacian[j, i] -= 1 / ohms
    inverse = numpy.linalg.pinv(laplacian)
    return inverse[index[a], index[a]] + inverse[index[b], index[b]] - 2 * inverse[index[a], index[b]]


@pytest.fixture
def fingers():
    return extraction.reduce(extraction.read(CASES / "fingers.spice"))


@pytest.fixture
def ladder():
    return extraction.read(CASES / "ladder.spice")


def test_fingers_become_one_instance_and_the_dummy_is_dropped(fingers):
    assert len(fingers.devices) == 1
    device = fingers.devices[0]
    assert device.values["m"] == device.values["mult"] == "2"
    assert [extraction.net(node) for node in device.nodes] == ["out", "in", "vss", "vss"]


def test_a_finger_with_drain_and_source_swapped_keeps_its_areas(fingers):
    values = fingers.devices[0].values
    assert float(values["ad"]) == pytest.approx(0.3)
    assert float(values["as"]) == pytest.approx(0.2)
    assert float(values["pd"]) == pytest.approx(2.6)


def test_joined_fingers_keep_the_wiring_beyond_them(fingers):
    drain, gate, source, body = fingers.devices[0].nodes
    assert resistance(fingers, source, "vss") == pytest.approx(10)
    assert resistance(fingers, drain, "out") == pytest.approx(3)
    assert resistance(fingers, gate, "in") == pytest.approx(50)
    assert resistance(fingers, body, "vss") == pytest.approx(20)


def test_capacitance_is_moved_onto_kept_nodes_and_not_lost(fingers):
    kept = {node for device in fingers.devices for node in device.nodes} | {"out", "in", "vss"}
    assert sum(farads for *_, farads in fingers.capacitors) == pytest.approx(3e-15)
    assert all(a in kept and b in kept for a, b, _ in fingers.capacitors)


def test_the_ladder_reduces_exactly(ladder):
    reduced = extraction.reduce(ladder, prune=0)
    assert resistance(reduced, "vss__n0", "vss__n4") == pytest.approx(1000)
    assert resistance(reduced, "vss__n0", "vss") == pytest.approx(110)
    assert resistance(reduced, "vss__n4", "vss") == pytest.approx(910)
    assert {node for pair in reduced.resistors for node in pair[:2]} == {"vss__n0", "vss__n4", "vss", "a__n0", "a", "b__n0", "b"}


def test_a_path_just_over_the_pruning_share_stays(ladder):
    # the 10 kOhm mesh resistor between vss__n0 and vss__n4 carries exactly a tenth of their current
    reduced = extraction.reduce(ladder, prune=0.0999)
    assert any({a, b} == {"vss__n0", "vss__n4"} for a, b, _ in reduced.resistors)


def test_a_path_just_under_the_pruning_share_goes(ladder):
    reduced = extraction.reduce(ladder, prune=0.1001)
    assert not any({a, b} == {"vss__n0", "vss__n4"} for a, b, _ in reduced.resistors)
    assert resistance(reduced, "vss__n0", "vss__n4") == pytest.approx(1111.1, rel=1e-3)


def test_capacitance_of_an_eliminated_node_goes_to_the_nearest_kept_one(ladder):
    reduced = extraction.reduce(ladder)
    assert reduced.capacitors == [("a__n0", "vss", pytest.approx(3e-15))]


def test_named_gate_nets_keep_their_fingers():
    reduced = extraction.reduce(extraction.read(CASES / "fingers.spice"), fingers_kept={"in"})
    assert len(reduced.devices) == 2
    assert all(device.values["m"] == "1" for device in reduced.devices)


def test_reduced_netlist_is_read_back(tmp_path, fingers):
    path = tmp_path / "pair.spice"
    extraction.write(fingers, path, "fingers.spice")
    again = extraction.read(path)
    assert len(again.devices) == 1 and len(again.resistors) == len(fingers.resistors)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("Rw3 vss__label1xt9 vss 20", "Rw3 vss__label1xt9 vss 2x0"), "cannot read"),
    (lambda text: text.replace(".ends pair", ""), "no whole"),
    (lambda text: text.replace("Cw1 in__a_2_2t0 out__a_1_1t0 1e-15", "L1 in out 1n"), "unread line"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("Rw")), "no resistor"),
    (lambda text: text.replace("Rw8 in__a_2_2t1 in 50", "Rw8 in__a_2_2t1 out 50"), "different nets"),
    (lambda text: "", "no whole"),
])
def test_a_garbled_netlist_fails(tmp_path, change, message):
    path = tmp_path / "bad.spice"
    path.write_text(change((CASES / "fingers.spice").read_text()))
    with pytest.raises(extraction.ExtractionError, match=message):
        extraction.reduce(extraction.read(path))


def test_a_missing_netlist_fails(tmp_path):
    assert extraction.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


@pytest.mark.parametrize("text, expected", [("0.28", 0.28), ("2.5u", 2.5e-6), ("1MEG", 1e6), (".5f", 0.5e-15)])
def test_numbers_of_the_netlist(text, expected):
    assert extraction.number(text) == pytest.approx(expected)


@pytest.mark.parametrize("text", ["1.3.5", "2x", "", "u"])
def test_a_garbled_number_is_an_extraction_error(text):
    with pytest.raises(extraction.ExtractionError, match="cannot read the number"):
        extraction.number(text)
