"""The project's reduced extraction against Magic's full netlist with resistance.

    .venv/bin/python -m crocus.cccii.compare [MAGIC OWN]

prints the figures of the dc benches at Io = 50 uA, 1.95 V and 125 C and the six responses of
the step bench at Io = 2 uA, on Magic's netlist, on the reduction and on two reductions that
lump the wiring of x and the vss column. Magic's netlist is started from the operating point of
the reduction (a .nodeset of every inner net), since its own search can end in the transient
fallback.
"""

import argparse
import re
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from crocus import extraction, spice
from crocus.cccii import bench, schematic

ROOT = Path(__file__).resolve().parent.parent.parent
MAGIC = ROOT / "build" / "pex" / "cccii_p.magic.spice"
OWN = ROOT / "build" / "pex" / "cccii_p.rc.spice"
DC_BENCHES = ("dc", "bias", "vx_vy")
DC_POINT = ("tt", 125, 1.95, "50u")
STEP_POINT = ("tt", 125, 1.95, "2u")
TIMEOUT = 3600

# absolute bounds, except idd_ua, whose bound is relative
BOUNDS = {"alpha": 0.0005, "vos_mv": 0.05, "idd_ua": 0.005, "idd_share": 0.005, "i101_ratio": 0.01,
          "i103_ratio": 0.01, "iq_ratio": 0.01, "beta": 0.001, "range_pct": 1.0, "ring_pct": 0.5}


def inner_nets(netlist):
    """Nets of the netlist that a bench can probe, ports aside."""
    nodes = {node for device in extraction.read(netlist).devices for node in device.nodes}
    return sorted({node for node in nodes if "__" not in node} - set(schematic.PORTS))


def voltages(netlist, point):
    """Operating point of every inner net, from the bias bench at the point."""
    corner, temp, vdd, io = point
    nets = inner_nets(netlist)
    text = bench.extracted_deck("bias", corner, temp, vdd, netlist, io)
    text = text.replace(".endc", "\n".join(f"print v(xdut.{net})" for net in nets) + "\n.endc", 1)
    found = dict(re.findall(r"^v\(xdut\.(\S+)\)\s*=\s*(\S+)\s*$", spice.run(text, "bias", TIMEOUT), re.M))
    missing = [net for net in nets if net.lower() not in found]
    if missing:
        raise ValueError(f"no voltage printed for {', '.join(missing)}")
    return {net: float(found[net.lower()]) for net in nets}


def run(name, netlist, point, guide=None):
    """The log of one bench run. guide, {net: volts}, becomes a .nodeset of the conveyor's inner nets.

    A run that needed the transient fallback fails, because its answer can lie percent off.
    """
    corner, temp, vdd, io = point
    text = bench.extracted_deck(name, corner, temp, vdd, netlist, io)
    if guide:
        nodeset = ".nodeset " + " ".join(f"v(xdut.{net})={volts:.6g}" for net, volts in sorted(guide.items()))
        text = text.replace("\n.control", f"\n{nodeset}\n.control", 1)
    log = spice.run(text, name, TIMEOUT)
    if spice.FALLBACK.search(log):
        raise spice.SimulationError(f"{name} on {netlist}: the operating point needed the transient fallback")
    return log


def dc_figures(netlist, guide=None, workers=2):
    def figures(name):
        return spice.figures(run(name, netlist, DC_POINT, guide), bench.printed(name))

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return {name: figure for found in pool.map(figures, DC_BENCHES) for name, figure in found.items()}


def step_figures(netlist, guide=None):
    """The six ring_pct values of the step bench, in the order printed."""
    log = run("step", netlist, STEP_POINT, guide)
    values = [float(value) for value in re.findall(r"^\s*ring_pct\s*=\s*(\S+)\s*$", log, re.M)]
    if len(values) != 6:
        raise ValueError(f"the step bench printed {len(values)} values of ring_pct, not six")
    return values


def outside(reference, own):
    """Figures of own that lie outside their bound around reference, as {name: (reference, own)}."""
    found = {}
    for name, value in reference.items():
        bound = BOUNDS[name] * (abs(value) if name == "idd_ua" else 1)
        if abs(own[name] - value) > bound:
            found[name] = (value, own[name])
    return found


def lumped(source, target, wire):
    """A copy of the netlist with every piece of one net joined into one node."""
    netlist = extraction.read(source)

    def join(node):
        return wire if extraction.net(node) == wire else node

    netlist.devices = [extraction.Device(device.name, [join(node) for node in device.nodes], device.model, device.values)
                       for device in netlist.devices]
    netlist.resistors = [(a, b, ohms) for a, b, ohms in netlist.resistors if extraction.net(a) != wire]
    netlist.capacitors = [(join(a), join(b), farads) for a, b, farads in netlist.capacitors if join(a) != join(b)]
    netlist.ties = [(name, join(a), join(b), value) for name, a, b, value in netlist.ties]
    extraction.write(netlist, target, source)
    return target


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m crocus.cccii.compare")
    parser.add_argument("magic", nargs="?", default=str(MAGIC))
    parser.add_argument("own", nargs="?", default=str(OWN))
    arguments = parser.parse_args(argv)
    with tempfile.TemporaryDirectory(prefix="crocus_compare_") as folder:
        columns = {"Magic": arguments.magic, "reduced": arguments.own,
                   "x lumped": lumped(arguments.own, Path(folder, "x.spice"), "x"),
                   "vss lumped": lumped(arguments.own, Path(folder, "vss.spice"), "vss")}
        guides = {point: voltages(arguments.own, point) for point in (DC_POINT, STEP_POINT)}
        figures = {label: dc_figures(path, guides[DC_POINT] if label == "Magic" else None) for label, path in columns.items()}
        steps = {"Magic": step_figures(arguments.magic, guides[STEP_POINT]), "reduced": step_figures(arguments.own)}
    print("| Figure | Bound | " + " | ".join(columns) + " |")
    print("|---|---|" + "---|" * len(columns))
    for name, value in figures["Magic"].items():
        bound = f"{BOUNDS[name] * 100:g} %" if name == "idd_ua" else f"{BOUNDS[name]:g}"
        cells = [f"{figures[label][name]:.5g}" + (" (outside)" if name in outside(figures["Magic"], figures[label]) else "")
                 for label in columns]
        print(f"| `{name}` | {bound} | " + " | ".join(cells) + " |")
    for n in range(6):
        print(f"| `ring_pct` {n + 1} | {BOUNDS['ring_pct']:g} | " + " | ".join(
            f"{steps[label][n]:.3g}" if label in steps else "" for label in columns) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
