"""Operating-point searches of a sign-off run that stepped or fell back, by bench and point.

    python -m crocus.searches build/signoff/cccii_p

reads the ngspice log of every run under spec/BENCH/POINT (run.log of a deck, command.log of a
command) and prints, for each bench, its runs, those that stepped gmin or the sources, and those
that ended in ngspice's transient fallback, with the points of each. It exits with 1 when a run
folder has no log or a log that ngspice did not write.
"""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from crocus import spice

LOGS = ("run.log", "command.log")
CIRCUIT = re.compile(r"(?m)^Circuit: ")


class LogError(RuntimeError):
    pass


@dataclass
class Count:
    runs: int = 0
    stepped: list = field(default_factory=list)
    fallback: list = field(default_factory=list)


def classify(text):
    """'fallback', 'stepped' or 'direct' for one ngspice log; a log without ngspice's circuit line raises."""
    if not CIRCUIT.search(text):
        raise LogError("no 'Circuit:' line, so ngspice did not write it")
    if spice.FALLBACK.search(text):
        return "fallback"
    if spice.STEPPED.search(text):
        return "stepped"
    return "direct"


def log_of(folder):
    found = [folder / name for name in LOGS if (folder / name).is_file()]
    if len(found) != 1:
        raise LogError(f"{folder} holds {len(found)} of {', '.join(LOGS)}, not one")
    return found[0]


def count(run):
    """{bench: Count} of a sign-off folder; a folder without spec runs, or a run without a readable log, raises."""
    spec = Path(run) / "spec"
    benches = sorted(path for path in spec.iterdir() if path.is_dir()) if spec.is_dir() else []
    if not benches:
        raise LogError(f"{spec} holds no bench runs")
    counts = {}
    for bench in benches:
        result = counts[bench.name] = Count()
        for folder in sorted(path for path in bench.iterdir() if path.is_dir()):
            path = log_of(folder)
            try:
                kind = classify(path.read_text(errors="replace"))
            except LogError as error:
                raise LogError(f"{path}: {error}") from None
            result.runs += 1
            if kind != "direct":
                getattr(result, kind).append(folder.name)
    return counts


def table(counts):
    lines = ["| Bench | Runs | Stepped | Transient fallback |", "|---|---|---|---|"]
    for name, result in counts.items():
        lines.append(f"| `{name}` | {result.runs} | {len(result.stepped)} | {len(result.fallback)} |")
    for name, result in counts.items():
        for kind in ("stepped", "fallback"):
            points = getattr(result, kind)
            if points:
                lines.append(f"\n{name}, {kind}: {', '.join(points)}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m crocus.searches")
    parser.add_argument("run", type=Path, help="a sign-off folder, such as build/signoff/cccii_p")
    arguments = parser.parse_args(argv)
    try:
        print(table(count(arguments.run)), end="")
    except (LogError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
