"""The project's extraction of the conveyor, reduced from Magic's netlist with resistance.

Magic's netlist keeps one instance for every drawn finger and a dense resistor mesh on every ring
and rail. The reduction merges the fingers of each device into one instance with m and mult, as
the schematic has it, and joins the nodes that the fingers reach on each terminal. It drops the
dummies whose drain, gate and source share one net, and reduces each net's resistor network
exactly onto the nodes that a device, a port or a probe still touches. A resistor of the reduced
network is left out only where it carries less than PRUNE of the current between its ends, and a
capacitor on an eliminated node moves to the nearest kept node of its net.
"""

import argparse
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from crocus import spice

PRUNE = 1e-4
FETS = ("sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__nfet_01v8",
        "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__nfet_03v3_nvt")
AREAS = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class ExtractionError(Exception):
    pass


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    values: dict


@dataclass
class Netlist:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    resistors: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)
    ties: list = field(default_factory=list)


def net(node):
    return node.split("__")[0]


def number(text):
    try:
        return spice.number(text)
    except ValueError:
        raise ExtractionError(f"cannot read the number '{text}'") from None


def read(path, resistance=True):
    """Magic's flat netlist as signoff extract writes it; with resistance, one without a resistor fails."""
    lines = Path(path).read_text().splitlines()
    netlist, ended = None, False
    for count, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        where = f"{path}:{count}"
        if head == ".subckt":
            if netlist:
                raise ExtractionError(f"{where}: a second .subckt")
            netlist = Netlist(words[1], words[2:])
        elif netlist is None or ended:
            raise ExtractionError(f"{where}: a line outside the .subckt: {line[:60]}")
        elif head == ".ends":
            ended = True
        elif head[0] == "x":
            values = dict(word.lower().split("=", 1) for word in words if "=" in word)
            plain = [word for word in words[1:] if "=" not in word]
            if len(plain) < 2:
                raise ExtractionError(f"{where}: a device without nodes")
            netlist.devices.append(Device(words[0], plain[:-1], plain[-1].lower(), values))
        elif head[0] in "rc" and len(words) == 4:
            value = number(words[3])
            if head.startswith(("rtie", "rlabel", "rfloat", "rsubstrate")):
                netlist.ties.append((words[0], words[1], words[2], value))
            elif head[0] == "r":
                netlist.resistors.append((words[1], words[2], value))
            else:
                netlist.capacitors.append((words[1], words[2], value))
        else:
            raise ExtractionError(f"{where}: an unread line: {line[:60]}")
    if netlist is None or not ended:
        raise ExtractionError(f"{path} holds no whole .subckt")
    if resistance and not netlist.resistors:
        raise ExtractionError(f"{path} holds no resistor, so it is no extraction with resistance")
    return netlist


def finger_groups(devices):
    """Fingers of one device: the same model, size and nets. Dummies are left out."""
    groups, single = defaultdict(list), []
    for device in devices:
        if device.model not in FETS:
            single.append(device)
            continue
        if len(device.nodes) != 4:
            raise ExtractionError(f"{device.name} has {len(device.nodes)} nodes, where a transistor has four")
        # drain and source are the same to the model, and Magic names them by the side it meets first
        if net(device.nodes[0]) > net(device.nodes[2]):
            drain, gate, source, body = device.nodes
            device = Device(device.name, [source, gate, drain, body], device.model,
                            {SWAPPED.get(key, key): value for key, value in device.values.items()})
        nets = tuple(map(net, device.nodes))
        if nets[0] == nets[1] == nets[2]:
            continue
        size = tuple(sorted((key, value) for key, value in device.values.items() if key not in AREAS + ("m", "mult")))
        groups[device.model, nets, size].append(device)
    return list(groups.values()), single


class Network:
    """One net's resistors, as a conductance matrix of each connected piece."""

    def __init__(self, resistors):
        self.links = defaultdict(lambda: defaultdict(float))
        for a, b, ohms in resistors:
            if a != b:
                siemens = 1 / max(ohms, 1e-3)
                self.links[a][b] += siemens
                self.links[b][a] += siemens

    def pieces(self, nodes):
        seen, found = set(), []
        for start in sorted(nodes):
            if start in seen:
                continue
            piece, stack = [], [start]
            seen.add(start)
            while stack:
                node = stack.pop()
                piece.append(node)
                for other in self.links.get(node, ()):
                    if other not in seen:
                        seen.add(other)
                        stack.append(other)
            found.append(sorted(piece))
        return found

    def matrix(self, piece):
        index = {node: n for n, node in enumerate(piece)}
        laplacian = numpy.zeros((len(piece), len(piece)))
        for node in piece:
            for other, siemens in self.links.get(node, {}).items():
                laplacian[index[node], index[other]] -= siemens
                laplacian[index[node], index[node]] += siemens
        return laplacian


def resistance_between(laplacian):
    """Effective resistance between every two nodes of one connected piece."""
    inverse = numpy.linalg.pinv(laplacian)
    diagonal = numpy.diag(inverse)
    return diagonal[:, None] + diagonal[None, :] - 2 * inverse


def joined(groups):
    """A name for every terminal node of a merged device: the fingers' nodes of one terminal become one."""
    parent = {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for fingers in groups:
        for position in range(4):
            first, *others = [finger.nodes[position] for finger in fingers]
            for other in others:
                a, b = root(first), root(other)
                if a != b:
                    # a probe's name, one without a piece, is kept as the name of the whole
                    keep, other = sorted((a, b), key=lambda node: ("__" in node, node))
                    parent[other] = keep
    return {node: root(node) for node in parent}


def reduce(netlist, prune=PRUNE, fingers_kept=()):
    """fingers_kept names gate nets whose devices keep an instance for every finger."""
    groups, single = finger_groups(netlist.devices)
    groups = [part for fingers in groups
              for part in ([[finger] for finger in fingers] if net(fingers[0].nodes[1]) in fingers_kept else [fingers])]
    joined_as = joined(groups)

    def one(node):
        return joined_as.get(node, node)

    groups = [[Device(finger.name, [one(node) for node in finger.nodes], finger.model, finger.values) for finger in fingers]
              for fingers in groups]
    netlist = Netlist(netlist.name, netlist.ports, [finger for fingers in groups for finger in fingers] + single,
                      [(one(a), one(b), ohms) for a, b, ohms in netlist.resistors],
                      [(one(a), one(b), farads) for a, b, farads in netlist.capacitors],
                      [(label, one(a), one(b), value) for label, a, b, value in netlist.ties])
    by_net = defaultdict(list)
    for a, b, ohms in netlist.resistors:
        if net(a) != net(b):
            raise ExtractionError(f"a resistor joins {a} and {b}, which are on different nets")
        by_net[net(a)].append((a, b, ohms))
    every = {node for device in netlist.devices for node in device.nodes}
    every |= {node for pair in netlist.resistors + netlist.capacitors for node in pair[:2]}
    nodes_of = defaultdict(set)
    for node in every:
        nodes_of[net(node)].add(node)

    fixed = {node for device in single for node in device.nodes}
    fixed |= {node for tie in netlist.ties for node in tie[1:3]}
    fixed |= {node for node in every if "__" not in node}
    fixed |= set(netlist.ports)

    solved = {}
    for wire, nodes in nodes_of.items():
        network = Network(by_net.get(wire, []))
        for piece in network.pieces(nodes):
            index = {node: n for n, node in enumerate(piece)}
            laplacian = network.matrix(piece)
            solved.update({node: (tuple(piece), index, laplacian) for node in piece})
    distances = {}

    def distance_table(node):
        piece, index, laplacian = solved[node]
        if piece not in distances:
            distances[piece] = resistance_between(laplacian) if len(piece) > 1 else numpy.zeros((1, 1))
        return distances[piece], index

    merged = []
    for fingers in groups:
        first = fingers[0]
        nodes = first.nodes
        count = sum(float(finger.values.get("m", 1)) for finger in fingers)
        values = {key: value for key, value in first.values.items() if key not in AREAS + ("m", "mult")}
        for key in AREAS:
            if key in first.values:
                values[key] = f"{sum(number(finger.values[key]) for finger in fingers) / len(fingers):.6g}"
        values["m"] = values["mult"] = f"{count:g}"
        merged.append(Device(f"X{len(merged)}", nodes, first.model, values))
        fixed.update(nodes)
    home = {}
    for a, b, _ in netlist.capacitors:
        for node in (a, b):
            if node in home or node in fixed:
                continue
            piece = solved[node][0] if node in solved else (node,)
            nearby = [other for other in piece if other in fixed]
            if not nearby:
                fixed.add(node)
                continue
            resistance, index = distance_table(node)
            home[node] = min(nearby, key=lambda other: (resistance[index[node], index[other]], other))
    lumped = defaultdict(float)
    for a, b, farads in netlist.capacitors:
        a, b = sorted((home.get(a, a), home.get(b, b)))
        if a != b:
            lumped[a, b] += farads
    capacitors = [(a, b, farads) for (a, b), farads in sorted(lumped.items())]
    kept_devices = merged + [Device(f"X{len(merged) + n}", device.nodes, device.model, device.values)
                             for n, device in enumerate(single)]

    resistors = []
    done = set()
    for piece, _, laplacian in sorted(solved.values(), key=lambda entry: entry[0]):
        if piece in done:
            continue
        done.add(piece)
        keep = [n for n, node in enumerate(piece) if node in fixed]
        drop = [n for n, node in enumerate(piece) if node not in fixed]
        if len(keep) < 2:
            continue
        reduced = laplacian[numpy.ix_(keep, keep)]
        if drop:
            inner = laplacian[numpy.ix_(drop, drop)]
            reduced = reduced - laplacian[numpy.ix_(keep, drop)] @ numpy.linalg.solve(inner, laplacian[numpy.ix_(drop, keep)])
        resistance = resistance_between(reduced)
        for i in range(len(keep)):
            for j in range(i + 1, len(keep)):
                siemens = -reduced[i, j]
                if siemens > 0 and siemens * resistance[i, j] >= prune:
                    resistors.append((piece[keep[i]], piece[keep[j]], 1 / siemens))
    return Netlist(netlist.name, netlist.ports, kept_devices, resistors, capacitors, netlist.ties)


def write(netlist, path, source):
    lines = [f"* {netlist.name}, reduced by crocus.extraction from {source}", f".subckt {netlist.name} {' '.join(netlist.ports)}"]
    for device in netlist.devices:
        values = " ".join(f"{key}={value}" for key, value in device.values.items())
        lines.append(f"{device.name} {' '.join(device.nodes)} {device.model} {values}")
    lines += [f"Rw{n} {a} {b} {ohms:.6g}" for n, (a, b, ohms) in enumerate(netlist.resistors)]
    lines += [f"Cw{n} {a} {b} {farads:.6g}" for n, (a, b, farads) in enumerate(netlist.capacitors)]
    lines += [f"{name} {a} {b} {value:.6g}" for name, a, b, value in netlist.ties]
    lines += [f".ends {netlist.name}", ""]
    Path(path).write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m crocus.extraction")
    parser.add_argument("magic", help="Magic's netlist with resistance, from signoff extract")
    parser.add_argument("output")
    parser.add_argument("--prune", type=float, default=PRUNE)
    parser.add_argument("--keep-fingers", default="", help="gate nets, comma-separated, whose devices are not merged")
    parser.add_argument("--capacitance-only", action="store_true", help="the netlist has no resistor; merge fingers only")
    arguments = parser.parse_args(argv)
    try:
        source = read(arguments.magic, resistance=not arguments.capacitance_only)
        reduced = reduce(source, arguments.prune, {name for name in arguments.keep_fingers.split(",") if name})
    except (ExtractionError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    write(reduced, arguments.output, arguments.magic)
    print(f"{len(source.devices)} devices to {len(reduced.devices)}, {len(source.resistors)} resistors to {len(reduced.resistors)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
