"""Transistor netlist of the CCCII+ conveyor cccii_p, written from the unit primitives."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from crocus.cccii import sizing
from crocus.primitives import mos
from crocus.tech import POLARITIES, LayoutError

NAME = "cccii_p"
PORTS = ("vdd", "vss", "y", "x", "z", "ib")
MODELS = {name: polarity.device for name, polarity in POLARITIES.items()}


@dataclass
class Device:
    name: str
    polarity: str
    drain: str
    gate: str
    source: str
    body: str

    def size(self, sizes):
        if self.name not in sizes:
            raise LayoutError(f"{self.name} has no size")
        return sizes[self.name]


def amplifier(name, polarity, plus, minus, out, tail_gate):
    """A five-transistor amplifier whose output follows plus - minus; polarity is that of its input pair."""
    load = "p" if polarity == "n" else "n"
    rail, tail_rail = POLARITIES[load].rail, POLARITIES[polarity].rail
    mirror, tail = f"{name}_m", f"{name}_t"
    return [
        Device(f"{name}A", polarity, mirror, plus, tail, tail_rail),
        Device(f"{name}B", polarity, out, minus, tail, tail_rail),
        Device(f"{name}LA", load, mirror, mirror, rail, rail),
        Device(f"{name}LB", load, out, mirror, rail, rail),
        Device(f"{name}T", polarity, tail, tail_gate, tail_rail, tail_rail),
    ]


def devices():
    """Every transistor of the conveyor with its nets; sizes come from crocus.cccii.sizing."""
    parts = [
        # translinear loop, bodies at y
        Device("M101", "n", "d1", "g1", "y", "y"),
        Device("M102", "n", "inp", "g1", "x", "y"),
        Device("M103", "p", "d3", "g3", "y", "y"),
        Device("M104", "p", "inn", "g3", "x", "y"),

        # bias: ib reference, loop current source and sink, pfet reference
        Device("MB0", "n", "ib", "ib", "vss", "vss"),
        Device("MB1", "n", "d3", "ib", "vss", "vss"),
        Device("MB2", "n", "pbc", "ib", "vss", "vss"),
        Device("MB2C", "n", "pbd", "rna", "pbc", "vss"),
        Device("MB3", "p", "pbd", "pb", "vdd", "vdd"),
        Device("MB4", "p", "d1", "pb", "vdd", "vdd"),

        # drain levels vrp = vdd - vst and vrn = vst
        Device("MRP1", "p", "rpa", "rpa", "vdd", "vdd"),
        Device("MRP2", "n", "rpa", "ib", "vss", "vss"),
        Device("MRP3", "p", "vss", "rpa", "vrp", "vrp"),
        Device("MRP4", "p", "vrp", "pb", "vdd", "vdd"),
        Device("MRN1", "n", "rna", "rna", "vss", "vss"),
        Device("MRN2", "p", "rna", "pb", "vdd", "vdd"),
        Device("MRN3", "n", "vdd", "rna", "vrn", "vss"),
        Device("MRN4", "n", "vrn", "ib", "vss", "vss"),

        # z mirrors: inputs held at the loop drains, regulated cascode outputs
        Device("MZP1", "p", "inp", "vgp", "vdd", "vdd"),
        Device("MZP2", "p", "xp", "vgp", "vdd", "vdd"),
        Device("MZP3", "p", "z", "vcp", "xp", "vdd"),
        Device("MZN1", "n", "inn", "vgn", "vss", "vss"),
        Device("MZN2", "n", "xn", "vgn", "vss", "vss"),
        Device("MZN3", "n", "z", "vcn", "xn", "vss"),
    ]

    # amplifiers: loop diodes, z mirror inputs and outputs
    parts += amplifier("AR", "n", "pbd", "d1", "pb", "ib")
    parts += amplifier("A1", "n", "d1", "vrp", "g1", "ib")
    parts += amplifier("A3", "p", "d3", "vrn", "g3", "pb")
    parts += amplifier("AP", "n", "inp", "d1", "vgp", "ib")
    parts += amplifier("AN", "p", "inn", "d3", "vgn", "pb")
    parts += amplifier("AQ", "n", "xp", "inp", "oq", "ib")
    parts += amplifier("AM", "p", "xn", "inn", "om", "pb")

    # start-up: with pb at vdd every pfet copy is off, MRN2 starves rna, the cascode MB2C turns off,
    # pbd floats above d1 and AR holds pb at vdd. MSD is a copy of the pfet reference against a sink
    # of a tenth of its current, so sd is high whenever the reference conducts; when it does not,
    # sd falls, MSW pulls su up against MSK and MSN pulls pb down, so that every pfet copy conducts.
    # In operation sd is near vdd, MSK holds su at vss and MSN is off.
    parts += [
        Device("MSD", "p", "sd", "pb", "vdd", "vdd"),
        Device("MSDK", "n", "sd", "ib", "vss", "vss"),
        Device("MSW", "p", "su", "sd", "vdd", "vdd"),
        Device("MSK", "n", "su", "ib", "vss", "vss"),
        Device("MSN", "n", "pb", "su", "vss", "vss"),
    ]

    # second stages of the output cascode amplifiers, so that the cascode gates can reach either rail
    parts += [
        Device("AQS", "p", "vcp", "oq", "vdd", "vdd"),
        Device("AQI", "n", "vcp", "ib", "vss", "vss"),
        Device("AMS", "n", "vcn", "om", "vss", "vss"),
        Device("AMI", "p", "vcn", "pb", "vdd", "vdd"),
    ]
    return parts


# start-up devices that are off (MSW, MSN), carry only leakage (MSK) or are in triode (MSD) while the
# block operates
START_UP_SWITCHES = ("MSD", "MSW", "MSK", "MSN")

# compensation: miller capacitors across the loop devices, mirror inputs and second stages, the load
# of the pfet reference's gate, and a small miller capacitor across the reference MB3, whose drain pbd
# is the second high-impedance node of the loop through AR (its top plate there, so that the bottom
# plate's capacitance to the substrate loads pb, which CR loads already)
CAPACITORS = [("C1", "g1", "d1"), ("C3", "g3", "d3"), ("CP", "vgp", "inp"), ("CN", "vgn", "inn"),
              ("CQ", "oq", "vcp"), ("CM", "om", "vcn"), ("CR", "pb", "vdd"), ("CB", "pbd", "pb")]


def inner_nets(parts=None):
    """Nets of the devices and capacitors that are not ports, in the order of the netlist."""
    nets = []
    for device in parts or devices():
        for net in (device.drain, device.gate, device.source, device.body):
            if net not in PORTS and net not in nets:
                nets.append(net)
    for _, top, bottom in CAPACITORS:
        for net in (top, bottom):
            if net not in PORTS and net not in nets:
                nets.append(net)
    return nets


def lines(sizes=None):
    """One line a device: one finger as the unit primitive writes it, with m and mult set to the fingers.

    The fingers of a unit are equal and in parallel, so one instance with m = nf simulates them at a
    fraction of the cost. mult = nf keeps the kit's mismatch spread at that of the whole device.
    """
    sizes = sizing.SIZES if sizes is None else sizes
    result = []
    for name, top, bottom in CAPACITORS:
        w, l = sizes[name]
        result.append(f"X{name} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 W={w:g} L={l:g}")
    for device in devices():
        w, l, nf = device.size(sizes)
        words = mos.netlist_lines(MODELS[device.polarity], w / nf, l, 1)[0].split()
        nets = {"d": device.drain, "g": device.gate, "s": device.source, "b": device.body}
        multiplier = f" m={nf} mult={nf}" if nf > 1 else ""
        result.append(" ".join([f"X{device.name}", *(nets[word] for word in words[1:5]), *words[5:]]) + multiplier)
    return result


def netlist(sizes=None, name=NAME):
    return "\n".join([f".subckt {name} {' '.join(PORTS)}", *lines(sizes), ".ends", ""])


def write(path, sizes=None, name=NAME):
    """The netlist in a file of its own, as the benches and operating points include it; returns path."""
    path = Path(path)
    path.write_text(f"* {name}, written by crocus.cccii.schematic\n{netlist(sizes, name)}")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the cccii_p netlist")
    parser.add_argument("output", type=Path)
    arguments = parser.parse_args(argv)
    write(arguments.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
