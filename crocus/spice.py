"""ngspice runs on the kit's combined library, loaded as plain includes of one section."""

import os
import re
import subprocess
import tempfile
from pathlib import Path

CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40, 27, 125)
SUPPLIES = (1.35, 1.5, 1.95)
POINTS = [(corner, temp, vdd) for corner in CORNERS for vdd in SUPPLIES for temp in TEMPERATURES]
TIMEOUT = 120
QUOTES = "\"'"
# Solver options of the project's own runs, the same as the sign-off configuration sets. With a
# looser reltol, or fewer iterations a gmin or source step (itl2), more operating points of the
# conveyor converge only through the transient fallback, whose answer can lie 1 to 4 % off or in
# the dead state. No operating point of the conveyor converges by plain Newton from ngspice's cold
# start, and source stepping without gmin stepping (gminsteps=0) costs half of gmin stepping.
OPTIONS = "reltol=1e-5 itl2=2000 gminsteps=0"
# with gmin stepping, for the deck of the Verilog-A comparison (tests/test_veriloga.py), whose
# source stepping ran past its 120 s in the two-core .ci/run of 9eb3b99
GMIN_OPTIONS = "reltol=1e-5 itl2=2000"
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", re.I)
# notes of ngspice where a search left plain Newton, and where it ended in the transient fallback
STEPPED = re.compile(r"(?i)Starting (source|dynamic gmin|true gmin|gmin) stepping")
FALLBACK = re.compile(r"(?i)Transient op started")


class SimulationError(RuntimeError):
    pass


def library_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(root) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not path.is_file():
        raise RuntimeError(f"no combined library at {path}")
    return path


def expand_section(library, section):
    """Lines of one .lib section, with every file path made absolute."""
    library = Path(library)
    folder = library.parent
    lines = []
    inside = False
    for line in library.read_text().splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if not inside:
            if keyword == ".lib" and len(words) == 2 and words[1].lower() == section.lower():
                inside = True
            continue
        if keyword == ".endl":
            return lines
        if keyword in (".include", ".inc") and len(words) == 2:
            lines.append(f'{keyword} "{folder / words[1].strip(QUOTES)}"')
        elif keyword == ".lib" and len(words) == 3:
            lines.append(f'.lib "{folder / words[1].strip(QUOTES)}" {words[2]}')
        elif keyword and not keyword.startswith("*"):
            lines.append(line)
    if inside:
        raise ValueError(f"section {section} of {library} has no .endl")
    raise ValueError(f"no section {section} in {library}")


def header(corner, temp, vdd=None, library=None, options=OPTIONS):
    lines = expand_section(library or library_path(), corner)
    lines += [f".options num_threads=1 {options}", f".temp {temp}"]
    if vdd is not None:
        lines.append(f".param vdd={vdd}")
    return lines


def number(text):
    """A SPICE number such as 2u, 1.35, 1meg or 50e-6 as a float; anything else raises ValueError."""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise ValueError(f"{text!r} is not a number")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1)


def failure(returncode, log):
    """Why an ngspice run failed, or None: a non-zero exit or a line that begins with 'error'."""
    if returncode:
        return f"ngspice exited with {returncode}"
    errors = [line.strip() for line in log.splitlines() if line.lstrip().lower().startswith("error")]
    return f"ngspice: {errors[0]}" if errors else None


def run(text, name="deck", timeout=TIMEOUT):
    """Output of one batch run; a non-zero exit, an error line or a time-out raises SimulationError."""
    with tempfile.TemporaryDirectory(prefix="crocus_spice_") as folder:
        Path(folder, f"{name}.sp").write_text(text)
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        try:
            result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                                    capture_output=True, text=True, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{name}: ngspice ran past {timeout} s") from None
    log = result.stdout + result.stderr
    if failure(result.returncode, log):
        raise SimulationError(f"{name}: ngspice failed (exit {result.returncode})\n{log[-3000:]}")
    return log


def figures(log, names):
    """The value printed as 'name = number' for each of names; a missing or garbled one raises ValueError."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ValueError(f"garbled figure line {line.strip()!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"no figure printed for {', '.join(missing)}")
    return found
