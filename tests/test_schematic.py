import re
from pathlib import Path

import pytest

from crocus.cccii import schematic, sizing
from crocus.tech import LayoutError

ROOT = Path(__file__).resolve().parent.parent


def test_ports_and_subcircuit():
    text = schematic.netlist()
    assert text.startswith(".subckt cccii_p vdd vss y x z ib\n")
    assert text.rstrip().endswith(".ends")


def test_only_kit_devices_and_no_ideal_element():
    for line in schematic.lines():
        assert line.startswith("X"), line
        assert re.search(r" sky130_fd_pr__(nfet_01v8_lvt|pfet_01v8_lvt|cap_mim_m3_1) ", line), line


def test_every_device_has_one_unique_line():
    names = [line.split()[0] for line in schematic.lines()]
    assert len(names) == len(set(names))
    assert {f"X{device.name}" for device in schematic.devices()} <= set(names)


def test_every_size_is_used():
    used = {device.name for device in schematic.devices()} | {name for name, _, _ in schematic.CAPACITORS}
    assert used == set(sizing.SIZES)


def test_a_device_without_a_size_is_refused():
    sizes = dict(sizing.SIZES)
    del sizes["MZN2"]
    with pytest.raises(LayoutError, match="MZN2 has no size"):
        schematic.netlist(sizes)


def test_loop_bodies_are_at_y():
    devices = {device.name: device for device in schematic.devices()}
    assert [devices[name].body for name in ("M101", "M102", "M103", "M104")] == ["y"] * 4


def test_bias_bench_probes_have_the_loop_sizes():
    text = (ROOT / "benches" / "bias.sp").read_text()
    for name in ("101", "102", "103"):
        width, length, fingers = sizing.SIZES[f"M{name}"]
        match = re.search(rf"^\.param w{name}=(\S+) l{name}=(\S+) nf{name}=(\S+)$", text, re.M)
        assert match, f"no probe size of M{name}"
        assert tuple(float(value) for value in match.groups()) == (width, length, fingers)
