#!/usr/bin/env python3
"""Gate-source voltage of lvt diodes at a forced current, one corner a run."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

DEVICES = {"pfet": "sky130_fd_pr__pfet_01v8_lvt", "nfet": "sky130_fd_pr__nfet_01v8_lvt"}

DECK = """* {kind} diode {w}/{l} at {current} A, {corner}, {temp} C
.lib {library} {corner}
vdd vdd 0 1.8
{source}
{device}
.temp {temp}
.control
op
{measure}
.endc
.end
"""


def deck(kind, w, l, current, corner, temp, library):
    if kind == "pfet":
        source = f"iforce g 0 {current}"
        device = f"xdiode g g vdd vdd {DEVICES[kind]} W={w} L={l}"
        measure = "echo vgs = $&v(vdd) $&v(g)"
    else:
        source = f"iforce vdd g {current}"
        device = f"xdiode g g 0 0 {DEVICES[kind]} W={w} L={l}"
        measure = "echo vgs = $&v(g) 0"
    return DECK.format(kind=kind, w=w, l=l, current=current, corner=corner, temp=temp, library=library,
                       source=source, device=device, measure=measure)


def run(kind, w, l, current, corner, temp):
    library = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not library.is_file():
        raise RuntimeError(f"no combined library at {library}")
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "diode.sp"
        path.write_text(deck(kind, w, l, current, corner, temp, library))
        result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=120)
    found = re.search(r"^vgs = (\S+) (\S+)$", result.stdout, re.M)
    if result.returncode or not found:
        raise RuntimeError(f"ngspice failed on {kind} {corner} {temp} C:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return abs(float(found.group(1)) - float(found.group(2)))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=sorted(DEVICES))
    parser.add_argument("--w", default="100")
    parser.add_argument("--l", default="0.35")
    parser.add_argument("--current", default="20u")
    parser.add_argument("--corner", action="append", required=True, help="process,temperature, e.g. fs,125")
    arguments = parser.parse_args(argv)
    print("| Device | W/L (um) | Current | Corner | |Vgs| (V) |")
    print("|---|---|---|---|---|")
    for point in arguments.corner:
        corner, temp = point.split(",")
        vgs = run(arguments.kind, arguments.w, arguments.l, arguments.current, corner, temp)
        print(f"| {DEVICES[arguments.kind]} | {arguments.w}/{arguments.l} | {arguments.current}A | {corner}, {temp} C | {vgs:.3f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
