"""One run of a bench, its search started from the nominal schematic's operating point at the run's point.

    .venv/bin/python -S benches/seeded.py BENCH [--instance NAME=IO ...] [--seeds FILE] [--cold]

signoff runs this as the command of a bench, once for each corner, point and mismatch sample. It
writes benches/BENCH.sp with signoff's header and netlist and a .nodeset of each conveyor instance
into SIGNOFF_DIR/run.sp, runs ngspice there and passes its output on. Each instance is seeded from
the row of its own Io, xdut at the run's Io unless --instance names the instances at fixed currents.
--cold leaves the .nodeset out, as the reference of a seeded run.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# started with -S, so the project's own modules come from the checkout; crocus.spice needs only the
# standard library
sys.path.insert(0, str(ROOT))
from crocus import spice  # noqa: E402

SEEDS = ROOT / "build" / "seeds" / "cccii_p.seeds"
PORTS = ("vdd", "vss", "y", "x", "z", "ib")
KEYS = ("corner", "temp", "vdd", "io")
DEFAULT_IO = re.compile(r"(?im)^\.param\s+io\s*=\s*(\S+)\s*$")
TIMEOUT = 1800


class SeedError(RuntimeError):
    pass


def value(text):
    """A SPICE number such as 2u, 1.35 or 50e-6 as a float; anything else raises SeedError."""
    try:
        return spice.number(text)
    except ValueError as error:
        raise SeedError(str(error)) from None


def read_seeds(path):
    """{(corner, temp, vdd, io): {net: volts}} from a table of crocus.cccii.seeds."""
    path = Path(path)
    if not path.is_file():
        raise SeedError(f"no seed table {path}: run make seeds")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip() and not line.startswith("*")]
    if not rows or tuple(rows[0][:4]) != KEYS:
        raise SeedError(f"{path} does not begin with the columns {' '.join(KEYS)}")
    nets = rows[0][4:]
    table = {}
    for row in rows[1:]:
        if len(row) != len(rows[0]):
            raise SeedError(f"{path}: a row of {len(row)} words under {len(rows[0])} columns: {' '.join(row[:4])}")
        key = (row[0], value(row[1]), value(row[2]), value(row[3]))
        table[key] = dict(zip(nets, (value(word) for word in row[4:])))
    return table


def seed_for(table, corner, temp, vdd, io):
    for (row_corner, row_temp, row_vdd, row_io), volts in table.items():
        if row_corner == corner and all(abs(a - b) <= 1e-9 * max(abs(b), 1e-12)
                                        for a, b in ((row_temp, temp), (row_vdd, vdd), (row_io, io))):
            return volts
    raise SeedError(f"no seed at {corner}, {temp:g} C, {vdd:g} V, Io = {io:g} A")


def instance_ports(deck, name):
    """{port: net of the bench} of one conveyor instance of the deck."""
    for line in deck.splitlines():
        words = line.split()
        if len(words) == 8 and words[0].lower() == name.lower() and words[-1].lower() == "cccii_p":
            return dict(zip(PORTS, (word.lower() for word in words[1:7])))
    raise SeedError(f"the bench has no instance {name} of cccii_p with six ports")


def nodeset(deck, instances, table, corner, temp, vdd):
    """The .nodeset line of every instance, {name: io}; the ports that the bench ties to ground are left out."""
    settings = []
    for name, io in instances.items():
        ports = instance_ports(deck, name)
        for net, volts in seed_for(table, corner, temp, vdd, io).items():
            if net in PORTS:
                if ports[net] != "0":
                    settings.append(f"v({ports[net]})={volts:.6f}")
            else:
                settings.append(f"v({name.lower()}.{net})={volts:.6f}")
    return ".nodeset " + " ".join(settings)


def write_deck(bench, instances, table, environment, cold=False):
    path = ROOT / "benches" / f"{bench}.sp"
    if not path.is_file():
        raise SeedError(f"no bench {path}")
    title, *body = path.read_text().splitlines()
    text = "\n".join(body)
    default = DEFAULT_IO.search(text)
    if not default:
        raise SeedError(f"{path.name} sets no default of io")
    io = value(environment.get("SIGNOFF_IO") or default.group(1))
    instances = {name: io if given is None else given for name, given in instances.items()}
    if "\n.control" not in f"\n{text}":
        raise SeedError(f"{path.name} has no .control block")

    # the header sets io where a row does, and the bench's default must not override it
    text = DEFAULT_IO.sub(f".param io={io:g}", text)
    seeds = [] if cold else [nodeset(text, instances, table, environment["SIGNOFF_PROCESS"],
                                     value(environment["SIGNOFF_TEMP"]), value(environment["SIGNOFF_VDD"]))]
    header = [title, f".include {environment['SIGNOFF_HEADER']}", f".include {environment['SIGNOFF_NETLIST']}"]
    before, after = f"\n{text}".split("\n.control", 1)
    return "\n".join([*header, before.strip("\n"), *seeds, ".control" + after]) + "\n"


def run(bench, instances, seeds, environment, cold=False):
    """(exit status, ngspice's output) of one run in SIGNOFF_DIR; a bench or seed that cannot be read raises SeedError."""
    missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_PROCESS",
                               "SIGNOFF_TEMP", "SIGNOFF_VDD") if not environment.get(key)]
    if missing:
        raise SeedError(f"{', '.join(missing)} not set: signoff runs this as the command of a bench")
    text = write_deck(bench, instances, read_seeds(seeds), environment, cold)

    folder = Path(environment["SIGNOFF_DIR"])
    (folder / "run.sp").write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=dict(environment), capture_output=True,
                                text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        return 1, f"error: ngspice ran past {TIMEOUT} s\n"
    log = result.stdout + result.stderr
    reason = spice.failure(result.returncode, log)
    return (1, log + f"error: {reason}\n") if reason else (0, log)


def instance_currents(items):
    """{instance: Io} from NAME=IO arguments; none gives xdut at the run's Io."""
    if not items:
        return {"xdut": None}
    instances = {}
    for item in items:
        name, _, io = item.partition("=")
        if not name or not io:
            raise SeedError(f"--instance {item!r} is not NAME=IO")
        instances[name] = value(io)
    return instances


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/seeded.py")
    parser.add_argument("bench")
    parser.add_argument("--instance", action="append", default=[], metavar="NAME=IO",
                        help="a conveyor instance at a fixed Io (default: xdut at the run's Io)")
    parser.add_argument("--seeds", type=Path, default=SEEDS)
    parser.add_argument("--cold", action="store_true", help="no .nodeset, as the reference of a seeded run")
    arguments = parser.parse_args(argv)
    try:
        status, log = run(arguments.bench, instance_currents(arguments.instance), arguments.seeds, os.environ,
                          arguments.cold)
    except SeedError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    sys.stdout.write(log)
    return status


if __name__ == "__main__":
    sys.exit(main())
