"""Operating points of the nominal schematic, written as the seeds of the benches' searches.

    python -m crocus.cccii.seeds FILE [--workers N]

writes one row for each corner, temperature, supply and Io of the specification: the voltage of
every inner net of cccii_p and of its ports x and ib, with y and z at vdd/2 and Ix = 0.
benches/seeded.py reads the row of a run's point and gives it to ngspice as a .nodeset.
"""

import argparse
import concurrent.futures
import os
import re
import sys
import tempfile
from pathlib import Path

from crocus import spice
from crocus.cccii import operating, schematic

PORTS = ("x", "ib")
KEYS = ("corner", "temp", "vdd", "io")
VOLTAGE = re.compile(r"^v\((xdut\.\w+|x|ib)\)\s*=\s*(\S+)$", re.I)
AMPERES = {"2u": 2e-6, "20u": 20e-6, "50u": 50e-6}


class SeedError(RuntimeError):
    pass


def inner_nets():
    """Inner nets of the schematic in lower case, as ngspice names them."""
    return [net.lower() for net in schematic.inner_nets()]


def columns():
    return [*inner_nets(), *PORTS]


def deck(corner, temp, vdd, io, netlist):
    lines = [f"* cccii_p seed, {corner}, {temp} C, {vdd} V, io {io}", *spice.header(corner, temp, vdd),
             f".include {netlist}", *operating.bias_point(io), ".control", "op"]
    lines += [f"print v(xdut.{net})" for net in inner_nets()] + [f"print v({port})" for port in PORTS]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(log):
    """The voltages of columns(), in order, from the printed lines; a missing or garbled one raises SeedError."""
    found = {}
    for line in log.splitlines():
        match = VOLTAGE.match(line.strip())
        if match:
            name = match.group(1).lower().removeprefix("xdut.")
            try:
                found[name] = float(match.group(2))
            except ValueError:
                raise SeedError(f"garbled voltage line {line.strip()!r}") from None
    missing = [name for name in columns() if name not in found]
    if missing:
        raise SeedError(f"no voltage printed for {', '.join(missing)}")
    return [found[name] for name in columns()]


def solve(point):
    corner, temp, vdd, io = point
    with tempfile.TemporaryDirectory(prefix="crocus_seed_") as folder:
        netlist = schematic.write(Path(folder, "cccii_p.spice"))
        log = spice.run(deck(corner, temp, vdd, AMPERES[io], netlist), "seed")
    if spice.FALLBACK.search(log):
        raise SeedError(f"the schematic at {point} needed the transient fallback")
    return parse(log)


def points():
    return [(corner, temp, vdd, io) for corner, temp, vdd in spice.POINTS for io in AMPERES]


def table(workers=None):
    work = points()
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers or len(os.sched_getaffinity(0))) as pool:
        return list(zip(work, pool.map(solve, work)))


def text(rows):
    lines = ["* operating points of the nominal schematic of cccii_p, y and z at vdd/2, Ix = 0, in V,",
             "* written by python -m crocus.cccii.seeds", " ".join([*KEYS, *columns()])]
    for (corner, temp, vdd, io), volts in rows:
        lines.append(" ".join([corner, f"{temp:g}", f"{vdd:g}", io, *(f"{value:.6f}" for value in volts)]))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m crocus.cccii.seeds", description=__doc__.split("\n\n")[0])
    parser.add_argument("output", type=Path)
    parser.add_argument("--workers", type=int, help="ngspice runs at a time (default: every core)")
    arguments = parser.parse_args(argv)
    try:
        rows = table(arguments.workers)
    except (SeedError, spice.SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    partial = arguments.output.with_suffix(".partial")
    partial.write_text(text(rows))
    partial.replace(arguments.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
