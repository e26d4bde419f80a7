"""Runs of the project's testbenches on the conveyor's schematic, outside the sign-off.

    python -m crocus.cccii.bench BENCH [--netlist FILE] [--corner tt] [--temp 27] [--vdd 1.5] [--io 20u]

runs one bench and prints its figures. The benches instantiate cccii_p; a netlist whose conveyor has
another name, such as cccii_p_k3 from python -m crocus.cccii.layout --k 3, is run under that name.
"""

import argparse
import re
import sys
import tempfile
from pathlib import Path

from crocus import spice
from crocus.cccii import schematic

BENCHES = Path(__file__).resolve().parent.parent.parent / "benches"
PRINTED = re.compile(r"^\s*print\s+([\w ]+)$", re.I | re.M)


def deck(name, corner, temp, vdd, netlist, io=None, seed=None, options=spice.OPTIONS, cell=schematic.NAME):
    """The bench with the models, temperature, supply, cell and, for a mismatch sample, its seed.

    The benches instantiate cccii_p; a conveyor of another name (cell) is run inside a subcircuit
    cccii_p that holds it.
    """
    path = BENCHES / f"{name}.sp"
    if not path.is_file():
        raise FileNotFoundError(f"no bench {path}")
    title, *body = path.read_text().splitlines()
    section = f"{corner}_mm" if seed is not None else corner
    lines = [title, *spice.header(section, temp, vdd, options=options)]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines.append(f".include {netlist}")
    if cell != schematic.NAME:
        ports = " ".join(schematic.PORTS)
        lines += [f".subckt {schematic.NAME} {ports}", f"xconveyor {ports} {cell}", ".ends"]
    for line in body:
        if io is not None and line.lower().startswith(".param io"):
            line = f".param io={io}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def extracted_deck(name, corner, temp, vdd, netlist, io=None, seed=None):
    """The bench on an extracted netlist, solved with KLU, because SPARSE takes minutes on thousands of resistors."""
    if not Path(netlist).is_file():
        raise FileNotFoundError(f"no netlist {netlist}")
    return deck(name, corner, temp, vdd, Path(netlist).resolve(), io, seed, options=f"{spice.OPTIONS} klu",
                cell=conveyor(netlist))


SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.I | re.M)


def conveyor(netlist):
    """The name of the conveyor in a netlist: its one subcircuit whose ports are those of cccii_p, in order."""
    found = [name for name, ports in SUBCKT.findall(Path(netlist).read_text())
             if tuple(ports.lower().split()) == schematic.PORTS]
    if len(found) != 1:
        raise ValueError(f"{netlist} holds {len(found)} subcircuits with the ports {' '.join(schematic.PORTS)}, "
                         f"not one: {', '.join(found) or 'none'}")
    return found[0]


def printed(name):
    return sorted({word for line in PRINTED.findall((BENCHES / f"{name}.sp").read_text()) for word in line.split()})


def run(name, corner="tt", temp=27, vdd=1.5, io=None, seed=None, sizes=None, netlist=None, timeout=spice.TIMEOUT):
    """Figures printed by one run of a bench, as a dict; a failed run raises.

    Without netlist the bench runs on the schematic.
    """
    with tempfile.TemporaryDirectory(prefix="crocus_bench_") as folder:
        if netlist is None:
            text = deck(name, corner, temp, vdd, schematic.write(Path(folder, "cccii_p.spice"), sizes), io, seed)
        else:
            text = extracted_deck(name, corner, temp, vdd, netlist, io, seed)
        log = spice.run(text, name, timeout)
    return spice.figures(log, printed(name))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m crocus.cccii.bench", description="Run one bench and print its figures.")
    parser.add_argument("bench", help=f"a deck of {BENCHES}, without .sp")
    parser.add_argument("--netlist", type=Path, help="netlist of a conveyor (default: the schematic of cccii_p)")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--vdd", type=float, default=1.5)
    parser.add_argument("--io", help="Io, for example 20u (default: the bench's own)")
    arguments = parser.parse_args(argv)
    try:
        found = run(arguments.bench, arguments.corner, arguments.temp, arguments.vdd, arguments.io,
                    netlist=arguments.netlist)
    except (FileNotFoundError, ValueError, spice.SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
