"""Processor time of one run of each bench on each netlist of the conveyor, at tt, 27 C, 1.5 V.

    .venv/bin/python scripts/profile_benches.py LABEL=NETLIST [LABEL=NETLIST ...]

Every netlist, the schematic included, is solved with KLU as in the sign-off. The table gives the
seconds of processor time (user and system) of each run, and the instances of each netlist.
"""

import argparse
import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from crocus.cccii import bench  # noqa: E402

BENCHES = ("rx", "dc", "iz_ac", "zout", "vx_vy", "bias", "step")


def counts(path):
    lines = [line.split()[0].lower() for line in Path(path).read_text().splitlines() if line.strip()]
    return (sum(word.startswith("x") for word in lines), sum(word.startswith("r") for word in lines),
            sum(word.startswith("c") for word in lines))


def seconds(name, netlist):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    bench.run(name, netlist=netlist, timeout=3600)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime, time.monotonic() - start


def main(argv=None):
    parser = argparse.ArgumentParser(prog="scripts/profile_benches.py")
    parser.add_argument("netlists", nargs="+", help="LABEL=NETLIST")
    parser.add_argument("--benches", default=",".join(BENCHES))
    arguments = parser.parse_args(argv)
    columns = []
    for entry in arguments.netlists:
        label, _, path = entry.partition("=")
        if not path or not Path(path).is_file():
            print(f"error: no netlist in {entry}", file=sys.stderr)
            return 1
        columns.append((label, path))
    print("| Bench | " + " | ".join(label for label, _ in columns) + " |")
    print("|---|" + "---|" * len(columns))
    for name in arguments.benches.split(","):
        cells = []
        for _, path in columns:
            used, _ = seconds(name, path)
            cells.append(f"{used:.2f}")
        print(f"| `{name}` | " + " | ".join(cells) + " |", flush=True)
    for title, position in (("instances", 0), ("resistors", 1), ("capacitors", 2)):
        print(f"| {title} | " + " | ".join(str(counts(path)[position]) for _, path in columns) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
