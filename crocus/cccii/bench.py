"""Runs of the project's testbenches on the conveyor's schematic, outside the sign-off."""

import re
import tempfile
from pathlib import Path

from crocus import spice
from crocus.cccii import schematic

BENCHES = Path(__file__).resolve().parent.parent.parent / "benches"
PRINTED = re.compile(r"^\s*print\s+([\w ]+)$", re.I | re.M)


def deck(name, corner, temp, vdd, netlist, io=None, seed=None, options=spice.OPTIONS):
    """The bench with the models, temperature, supply, cell and, for a mismatch sample, its seed."""
    path = BENCHES / f"{name}.sp"
    if not path.is_file():
        raise FileNotFoundError(f"no bench {path}")
    title, *body = path.read_text().splitlines()
    section = f"{corner}_mm" if seed is not None else corner
    lines = [title, *spice.header(section, temp, vdd, options=options)]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines.append(f".include {netlist}")
    for line in body:
        if io is not None and line.lower().startswith(".param io"):
            line = f".param io={io}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def extracted_deck(name, corner, temp, vdd, netlist, io=None, seed=None):
    """The bench on an extracted netlist, solved with KLU, because SPARSE takes minutes on thousands of resistors."""
    if not Path(netlist).is_file():
        raise FileNotFoundError(f"no netlist {netlist}")
    return deck(name, corner, temp, vdd, Path(netlist).resolve(), io, seed, options=f"{spice.OPTIONS} klu")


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
