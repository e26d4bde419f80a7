"""Loop gain of each amplifier loop of cccii_p, broken at the gate of its fed-back input.

Each amplifier's input device A takes the net that its loop feeds back (pbd, d1, inp, xp, d3, inn,
xn). The loop is broken at that one gate: the gate moves to a net of its own, and a voltage source
of 0 V dc and 1 V ac joins it to the fed-back net inside the block, so that the operating point is
that of the closed block. The gate of one device is a small capacitive load on the fed-back net,
and the return ratio is taken as T = -V(net) / V(gate). The margin is the angle between T and -1
where |T| falls through 1. The sign of T at 1 Hz is printed with it: positive, as for a loop alone,
or negative, as AR and A1 gave in the runs of the design notes.

The netlist may be the schematic or Magic's extraction: the device is found by its nets, gate,
drain and source, in either order of drain and source.

    python -m crocus.cccii.loops NETLIST CORNER TEMP VDD IO
"""

import argparse
import concurrent.futures
import math
import os
import sys
from pathlib import Path

from crocus import spice
from crocus.cccii import operating, schematic

START_HZ, STOP_HZ = 1, 1e9
FIGURES = ("t_low", "ph_low", "fu", "ph_fu")


class LoopError(ValueError):
    pass


def loops():
    """Amplifier name: (fed-back net, the A device's drain, its source), from the schematic."""
    found = {}
    for device in schematic.devices():
        name = device.name[:-1]
        if device.name.endswith("A") and device.drain == f"{name}_m":
            found[name] = (device.gate, device.drain, device.source)
    return found


def broken(text, name):
    """The netlist with the gate of amplifier name's A device on the net NET_brk; none found raises."""
    net, drain, source = loops()[name]
    ends = {drain.lower(), source.lower()}
    lines, hits = [], 0
    for line in text.splitlines():
        words = line.split()
        if len(words) > 5 and words[0][0] in "xX" and words[2].lower() == net.lower() \
                and {words[1].lower(), words[3].lower()} == ends:
            words[2] = f"{net}_brk"
            line, hits = " ".join(words), hits + 1
        elif words[:1] and words[0].lower() == ".ends" and hits:
            lines.append(f"vloop_{name} {net}_brk {net} dc 0 ac 1")
        lines.append(line)
    if not hits:
        raise LoopError(f"no device of {name} with gate {net} between {drain} and {source}")
    if not any(line.startswith(f"vloop_{name} ") for line in lines):
        raise LoopError(f"no .ends after the device of {name}")
    return "\n".join(lines) + "\n"


def deck(netlist, name, corner, temp, vdd, io):
    """The block at its bias point, Ix = 0, y and z at vdd/2, and the loop's return ratio measured."""
    net = loops()[name][0]
    a, b = f"v(xdut.{net})", f"v(xdut.{net}_brk)"
    return "\n".join([
        f"* loop gain of {name} in cccii_p", *spice.header(corner, temp, vdd), f".include {netlist}",
        *operating.bias_point(io), ".control", f"ac dec 40 {START_HZ} {STOP_HZ}",
        f"let t = -{a}/{b}", "let tmag = mag(t)", "let tph = 180/pi*cph(t)",
        f"meas ac t_low find tmag at={START_HZ}", f"meas ac ph_low find tph at={START_HZ}",
        "meas ac fu when tmag=1 fall=1", "meas ac ph_fu find tph at=fu",
        "print " + " ".join(FIGURES), ".endc", ".end", ""])


def wrapped(degrees):
    """The angle in (-180, 180]."""
    return 180 - (180 - degrees) % 360


def margin(figures):
    """Gain at 1 Hz, its sign, unity-gain frequency (Hz) and margin (degrees) from the deck's figures.

    The margin is the angle between T and -1 where |T| falls through 1. The sign is + where T is
    positive at 1 Hz, as for a loop alone, and - where the open block turns it.
    """
    values = [figures.get(name) for name in FIGURES]
    if any(value is None or not math.isfinite(value) for value in values):
        raise LoopError(f"a figure of the loop is missing or not a number: {figures}")
    low, phase_low, unity, phase = values
    if low <= 1:
        raise LoopError(f"the loop gain at {START_HZ:g} Hz is {low:g}, not above 1")
    if not START_HZ < unity < STOP_HZ:
        raise LoopError(f"the loop gain falls through 1 at {unity:g} Hz, outside the sweep")
    start = abs(wrapped(phase_low))
    if 45 < start < 135:
        raise LoopError(f"the phase at {START_HZ:g} Hz is {phase_low:g} degrees, neither near 0 nor 180")
    return low, "+" if start <= 45 else "-", unity, 180 - abs(wrapped(phase))


def measure(netlist, name, corner, temp, vdd, io, folder):
    """(gain at 1 Hz, sign, unity-gain frequency, margin) of one loop; the broken netlist goes to folder."""
    path = Path(folder) / f"{name}.spice"
    path.write_text(broken(Path(netlist).read_text(), name))
    log = spice.run(deck(path.resolve(), name, corner, temp, vdd, io), f"loop_{name}")
    return margin(spice.figures(log, FIGURES))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m crocus.cccii.loops", description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=Path, help="subcircuit cccii_p, schematic or extracted")
    parser.add_argument("corner", choices=spice.CORNERS)
    parser.add_argument("temp", type=float)
    parser.add_argument("vdd", type=float)
    parser.add_argument("io", type=float, help="bias current in A")
    parser.add_argument("--folder", type=Path, default=Path("build/loops"))
    args = parser.parse_args(argv)
    args.folder.mkdir(parents=True, exist_ok=True)
    names = list(loops())
    with concurrent.futures.ThreadPoolExecutor(max_workers=os.cpu_count() or 1) as pool:
        results = list(pool.map(lambda name: measure(args.netlist, name, args.corner, args.temp, args.vdd,
                                                     args.io, args.folder), names))
    print(f"| Loop | Gain at {START_HZ:g} Hz | Sign | Unity gain (MHz) | Margin (degrees) |")
    print("|---|---|---|---|---|")
    for name, (low, sign, unity, degrees) in zip(names, results):
        print(f"| {name} | {low:.1f} | {sign} | {unity / 1e6:.2f} | {degrees:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
