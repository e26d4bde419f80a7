#!/usr/bin/env python3
"""One-page datasheet of cccii_p from a finished sign-off run, with two plots of its extracted netlist."""

import argparse
import concurrent.futures
import csv
import datetime
import json
import math
import subprocess
import sys
import tempfile
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from crocus import spice  # noqa: E402

CELL = "cccii_p"
WRITER = "scripts/datasheet.py"
RUN = ROOT / "build/signoff/cccii_p"
PAGE = ROOT / "docs/datasheet.md"
LIMITS = ROOT / "signoff/cccii_p.limits.toml"
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
STATUSES = ("met", "missed", "pending", "measured")
RELATIVE = 1e-4

CORNER, TEMPERATURE, SUPPLY = "tt", 27, 1.5
RX_BIASES_UA = (2, 5, 10, 20, 50)
RX_FREQUENCY = "10k"
RX_TICKS = (0.2, 0.5, 1, 2, 5, 10, 20)
IZ_BIAS = "20u"
IZ_SWEEP = "ac dec 50 100k 1g"
PLOT_SIZE = (4.8, 3.2)
PLOT_DPI = 100

TITLES = {
    "rx_ratio": "Rx(2 uA) / Rx(50 uA)",
    "current_gain": "Current gain Iz/Ix",
    "rz": "Output resistance Rz",
    "bandwidth": "-3 dB bandwidth of Iz/Ix",
    "offset": "Offset Vx - Vy, 3 sigma",
    "supply_current": "Supply current",
    "voltage_gain": "Voltage gain dVx/dVy",
    "linear_range": "Linear range of Vy",
    "rx_io20": "Rx at Io = 20 uA",
    "current_gain_io_ends": "Iz/Ix at Io = 2 and 50 uA",
    "offset_io_ends": "Vx - Vy at Io = 2 and 50 uA",
    "bias_i101": "I(M101) / Io",
    "bias_i103": "I(M103) / Io",
    "bias_iq": "I(M102) / Io",
    "current_gain_mismatch": "Iz/Ix, 3 sigma",
    "stability": "Settling of small steps",
    "startup": "Iz/Ix after power-up",
}

PINS = [
    ("vdd", "supply", "positive supply, 1.35 to 1.95 V"),
    ("vss", "supply", "ground and substrate"),
    ("y", "input", "voltage input, driven from a low-impedance source"),
    ("x", "input and output", "follows y through Rx (Vx = Vy + Rx Ix) and takes the input current Ix"),
    ("z", "output", "current output, Iz = +Ix"),
    ("ib", "input", "bias current Io, 2 to 50 uA, drawn into the pin"),
]


class DatasheetError(RuntimeError):
    pass


@dataclass
class Row:
    name: str
    limit: str
    worst: str
    where: str
    status: str


@dataclass
class Run:
    verdict: str
    rows: list
    area_um2: float
    date: str


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not a finite number")
    return value


def figure(value):
    text = f"{value:.4g}"
    return f"{value:.0f}" if "e" in text and abs(value) >= 1 else text


def limit_text(low, high):
    if low is not None and high is not None:
        return f"at least {low:g}, at most {high:g}"
    if low is not None:
        return f"at least {low:g}"
    if high is not None:
        return f"at most {high:g}"
    return "no limit"


def point(where):
    """A point of values.csv in the page's words: 'fs io=2u temp=125 vdd=1.35' as 'fs, 125 C, 1.35 V, 2 uA'."""
    head, _, rest = where.partition(",")
    words = head.split()
    if not words or words[0] not in spice.CORNERS:
        return where
    settings = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    parts = [words[0]]
    if "temp" in settings:
        parts.append(f"{settings.pop('temp')} C")
    if "vdd" in settings:
        parts.append(f"{settings.pop('vdd')} V")
    if "io" in settings:
        parts.append(settings.pop("io").replace("u", " uA"))
    parts += [f"{key}={value}" for key, value in settings.items()]
    if rest.strip():
        parts.append(rest.strip().replace("3sigma", "3 sigma"))
    return ", ".join(parts)


def read_limits(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no limits file {path}")
    try:
        specification = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    rows = specification.get("spec")
    if not rows:
        raise DatasheetError(f"{path} holds no [[spec]] rows")
    for row in rows:
        if "name" not in row or "about" not in row:
            raise DatasheetError(f"{path}: a [[spec]] row lacks its name or about")
    return rows


def read_table(path):
    """Cells of every row of table.md by its description; a missing file or a garbled line raises."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no specification table {path}; the sign-off run did not finish")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise DatasheetError(f"{path} holds no table")

    def cells(line_number, line):
        if not (line.startswith("|") and line.rstrip().endswith("|")):
            raise DatasheetError(f"{path}:{line_number}: garbled line {line!r}")
        return [cell.strip() for cell in line.strip()[1:-1].split("|")]

    if cells(1, lines[0]) != TABLE_HEADER:
        raise DatasheetError(f"{path}:1: the header is not {' | '.join(TABLE_HEADER)}")
    rows = {}
    for line_number, line in enumerate(lines[2:], start=3):
        found = cells(line_number, line)
        if len(found) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}:{line_number}: {len(found)} cells, not {len(TABLE_HEADER)}")
        row = dict(zip(TABLE_HEADER, found))
        for column in ("Worst", "Least", "Greatest"):
            row[column] = number(row[column], f"{path}:{line_number} {column}")
        if row["Status"].split(" ")[0] not in STATUSES:
            raise DatasheetError(f"{path}:{line_number}: unknown status {row['Status']!r}")
        rows[row["Row"]] = row
    return rows


def read_values(path):
    """Every figure of values.csv by row name, in the order of the file; a garbled line raises."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no values file {path}; the sign-off run did not finish")
    values = {}
    with path.open(newline="") as file:
        reader = csv.reader(file)
        header = next(reader, None)
        if header != VALUES_HEADER:
            raise DatasheetError(f"{path}:1: the header is not {','.join(VALUES_HEADER)}")
        for fields in reader:
            where = f"{path}:{reader.line_num}"
            if len(fields) != len(VALUES_HEADER):
                raise DatasheetError(f"{where}: {len(fields)} fields, not {len(VALUES_HEADER)}")
            name, place, value, unit, netlist = fields
            if netlist not in ("layout", "schematic"):
                raise DatasheetError(f"{where}: netlist {netlist!r} is neither layout nor schematic")
            values.setdefault(name, []).append((number(value, where), place, unit, netlist))
    return values


def worst(values, low, high):
    """The value of least margin to its limits with its point; the first of equal values wins."""
    def margin(entry):
        value = entry[0]
        margins = []
        if low is not None:
            margins.append(value - low)
        if high is not None:
            margins.append(high - value)
        return min(margins)

    return min(values, key=margin)


def close(first, second):
    return abs(first - second) <= RELATIVE * max(abs(first), abs(second), 1e-12)


def judge(spec, table_row, values, report_items):
    name = spec["name"]
    low, high = spec.get("min"), spec.get("max")
    stretch = " (stretch)" if spec.get("stretch") else ""
    if table_row is None:
        return Row(name, limit_text(low, high), "not run", "", "missed" + stretch)
    if not values:
        raise DatasheetError(f"values.csv holds no figure of {name}, which table.md lists")
    if table_row["Limit"] != limit_text(low, high):
        raise DatasheetError(f"table.md gives {name} the limit {table_row['Limit']!r}, "
                             f"the limits file {limit_text(low, high)!r}")

    # figures of the layout where there are any
    judged = [entry for entry in values if entry[3] == "layout"] or values
    unit = table_row["Unit"]
    suffix = f" {unit}" if unit else ""
    numbers = [entry[0] for entry in judged]
    least, greatest = min(numbers), max(numbers)
    if not (close(least, table_row["Least"]) and close(greatest, table_row["Greatest"])):
        raise DatasheetError(f"{name}: values.csv spans {least:g} to {greatest:g}, "
                             f"table.md {table_row['Least']:g} to {table_row['Greatest']:g}")
    schematic = " (schematic)" if judged[0][3] == "schematic" else ""

    if low is None and high is None:
        shown = figure(least) if least == greatest else f"{figure(least)} to {figure(greatest)}"
        shown += suffix
        return Row(name, "", shown, "every point" + schematic, "measured")

    value, where = worst(judged, low, high)[:2]
    if not close(value, table_row["Worst"]):
        raise DatasheetError(f"{name}: the worst of values.csv is {value:g} at {where}, "
                             f"table.md gives {table_row['Worst']:g}")
    inside = (low is None or value >= low) and (high is None or value <= high)
    item = report_items.get(name, {})
    held = (inside and table_row["Status"].startswith("met") and not schematic
            and item.get("status", "pass") == "pass" and "pending" not in item)
    if high is None:
        shown_limit = f"at least {low:g}{suffix}"
    elif low is None:
        shown_limit = f"at most {high:g}{suffix}"
    else:
        shown_limit = f"{low:g} to {high:g}{suffix}"
    status = ("met" if held else "missed") + stretch
    return Row(name, shown_limit, figure(value) + suffix, point(where) + schematic, status)


def read_run(folder, limits=LIMITS):
    folder = Path(folder)
    report_path = folder / "report.json"
    if not report_path.is_file():
        raise DatasheetError(f"no report {report_path}; the sign-off run did not finish")
    try:
        report = json.loads(report_path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{report_path}: {error}") from None
    if not isinstance(report, dict) or not report.get("verdict"):
        raise DatasheetError(f"{report_path} holds no verdict")
    if "spec" in report.get("not_run", []):
        raise DatasheetError(f"{report_path} is of a run without the spec check; a whole sign-off run is needed")
    figures = report.get("figures")
    area = figures.get(f"{CELL}.area_um2") if isinstance(figures, dict) else None
    if area is None:
        raise DatasheetError(f"{report_path} holds no figure {CELL}.area_um2")
    items = {item.get("name"): item for item in report.get("checks", {}).get("spec", {}).get("items", [])}

    specification = read_limits(limits)
    table = read_table(folder / "spec/table.md")
    values = read_values(folder / "spec/values.csv")
    abouts = {spec["about"]: spec["name"] for spec in specification}
    unknown = [description for description in table if description not in abouts]
    if unknown:
        raise DatasheetError(f"table.md holds a row that the limits file lacks: {unknown[0]!r}")

    rows = []
    for spec in specification:
        if spec["name"] == "area":
            continue
        rows.append(judge(spec, table.get(spec["about"]), values.get(spec["name"], []), items))
    stamp = datetime.datetime.fromtimestamp(report_path.stat().st_mtime, datetime.timezone.utc)
    return Run(report["verdict"], rows, number(str(area), f"{report_path} {CELL}.area_um2"),
               stamp.date().isoformat())


def revision(root=ROOT):
    """The short commit of HEAD, marked when the tree differs from it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                                text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain"], cwd=root, capture_output=True,
                                 text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"git cannot name the commit: {error}") from None
    return f"{commit} with uncommitted changes" if changes else commit


def rx_deck(netlist, bias):
    """The circuit of benches/rx.sp for one bias current in uA."""
    lines = ["cccii_p x resistance at one bias current for the datasheet",
             *spice.header(CORNER, TEMPERATURE, SUPPLY), f".include {netlist}",
             "vsup vdd 0 {vdd}", "vy y 0 {vdd/2}", "vz z 0 {vdd/2}",
             f"iib vdd ib {bias}u", "ix 0 x dc 0 ac 1", f"xdut vdd 0 y x z ib {CELL}",
             ".control", f"ac lin 1 {RX_FREQUENCY} {RX_FREQUENCY}", "let rx_kohm = mag(v(x))/1e3",
             "print rx_kohm", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def iz_deck(netlist, table):
    """The circuit of benches/iz_ac.sp at Io = 20 uA, with a sweep written to table."""
    bench = ROOT / "benches/iz_ac.sp"
    if not bench.is_file():
        raise DatasheetError(f"no bench {bench}")
    title, *body = bench.read_text().splitlines()
    lines = [title, *spice.header(CORNER, TEMPERATURE, SUPPLY), f".include {netlist}"]
    for line in body:
        if line.lower().startswith(".control"):
            break
        lines.append(f".param io={IZ_BIAS}" if line.lower().startswith(".param io") else line)
    lines += [".control", IZ_SWEEP, "let gain = mag(i(vzm))", f"wrdata {table} gain", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_sweep(path):
    rows = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise DatasheetError(f"{path}: garbled sweep line {line!r}")
        rows.append((number(words[0], path), number(words[1], path)))
    if len(rows) < 2:
        raise DatasheetError(f"{path}: the sweep holds {len(rows)} points")
    return rows


def characterise(netlist, simulate=spice.run):
    """Rx against Io and |Iz/Ix| against frequency of the extracted netlist at tt, 27 C, 1.5 V."""
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise DatasheetError(f"no extracted netlist {netlist}; the sign-off run did not finish")
    with tempfile.TemporaryDirectory(prefix="crocus_datasheet_") as folder:
        table = Path(folder, "iz.txt")
        with concurrent.futures.ThreadPoolExecutor() as pool:
            iz_log = pool.submit(simulate, iz_deck(netlist, table), "datasheet_iz")
            rx_logs = {bias: pool.submit(simulate, rx_deck(netlist, bias), f"datasheet_rx{bias}")
                       for bias in RX_BIASES_UA}
            rx = [(bias, spice.figures(log.result(), ["rx_kohm"])["rx_kohm"]) for bias, log in rx_logs.items()]
            iz_log.result()
        if not table.is_file():
            raise DatasheetError("the iz sweep wrote no table")
        sweep = read_sweep(table)
    return rx, sweep


def bandwidth(sweep):
    """The first -3 dB crossing of |Iz/Ix| against its first point, interpolated in log frequency."""
    reference = sweep[0][1]
    for (f1, g1), (f2, g2) in zip(sweep, sweep[1:]):
        if g1 >= reference / math.sqrt(2) > g2:
            share = (g1 - reference / math.sqrt(2)) / (g1 - g2)
            return 10 ** (math.log10(f1) + share * (math.log10(f2) - math.log10(f1)))
    return None


def plot_rx(rx, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import matplotlib.ticker

    figure_, axes = plt.subplots(figsize=PLOT_SIZE, dpi=PLOT_DPI)
    axes.loglog([bias for bias, _ in rx], [kohm for _, kohm in rx], "o-")
    axes.set_xticks([bias for bias, _ in rx], [f"{bias:g}" for bias, _ in rx])
    axes.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.set_yticks(RX_TICKS, [f"{tick:g}" for tick in RX_TICKS])
    axes.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.set_xlabel("Io (uA)")
    axes.set_ylabel("Rx (kOhm)")
    axes.set_title(f"Rx against Io, {CORNER}, {TEMPERATURE} C, {SUPPLY} V", fontsize=10)
    save(plt, figure_, axes, path)


def save(plt, figure_, axes, path):
    """Grid, the writer's mark in the corner and in the PNG's description, and the file."""
    axes.grid(True, which="both", linewidth=0.3)
    figure_.text(0.99, 0.01, f"drawn by {WRITER}", ha="right", va="bottom", fontsize=6)
    figure_.tight_layout()
    figure_.savefig(path, metadata={"Description": f"drawn by {WRITER}"})
    plt.close(figure_)


def plot_iz(sweep, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure_, axes = plt.subplots(figsize=PLOT_SIZE, dpi=PLOT_DPI)
    axes.semilogx([hertz for hertz, _ in sweep], [20 * math.log10(gain) for _, gain in sweep])
    axes.axhline(20 * math.log10(sweep[0][1]) - 3.0103, linestyle=":", linewidth=0.8)
    edge = bandwidth(sweep)
    if edge is not None:
        axes.axvline(edge, linestyle=":", linewidth=0.8)
        axes.text(0.03, 0.06, f"-3 dB at {edge / 1e6:.1f} MHz", transform=axes.transAxes, fontsize=8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("|Iz/Ix| (dB)")
    axes.set_title(f"|Iz/Ix|, Io = {IZ_BIAS[:-1]} uA, {CORNER}, {TEMPERATURE} C, {SUPPLY} V", fontsize=10)
    save(plt, figure_, axes, path)


def extraction_of(netlist):
    """Words naming the extraction that the run simulated, read from its netlist."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise DatasheetError(f"no extracted netlist {netlist}; the sign-off run did not finish")
    words = [line.split()[0].lower() for line in netlist.read_text().splitlines() if line.strip()]
    if ".subckt" not in words:
        raise DatasheetError(f"{netlist} holds no .subckt")
    if any(word.startswith("r") for word in words):
        return "the extraction with resistance and capacitance"
    return "the extraction with capacitance only"


def page(run, commit, extraction, rx_plot="datasheet_rx.png", iz_plot="datasheet_iz.png"):
    lines = [
        f"# {CELL} datasheet",
        "",
        f"Written by `{WRITER}` from the sign-off run of {commit} on {run.date}, whose verdict was "
        f"{run.verdict}. The script rewrites the whole page on each run.",
        "",
        f"`{CELL}` is a CCCII+ current-controlled conveyor on SKY130 for a single supply of 1.35 to 1.95 V "
        "and -40 to 125 C. Pin x follows pin y through a resistance Rx set by the bias current Io, "
        "and pin z delivers a copy of the current into x.",
        "",
        "## Pins",
        "",
        "| Pin | Direction | Function |",
        "|---|---|---|",
        *[f"| `{pin}` | {direction} | {function} |" for pin, direction, function in PINS],
        "",
        "y must be driven from a low-impedance source, such as a voltage source or a buffer. Below about "
        "10 MHz its admittance has a negative capacitance (views manual, Limits of the model), and a high "
        "source resistance with little capacitance at y makes the block oscillate. Iy is the difference of "
        "the M101 and M103 currents and is not zero. At Io = 50 uA near -40 C and 1.35 V the loop "
        "amplifiers reach their rails, and y then draws a dc current and loads its source.",
        "",
        "## Specification",
        "",
        "Each figure is the worst of its row over the five process corners, 1.35, 1.5 and 1.95 V and "
        f"-40, 27 and 125 C, on {extraction} of the layout, at Io = 20 uA unless its point names another. "
        "A stretch row gates nothing, and a measured row gives its span.",
        "",
        "| Parameter | Row | Limit | Worst | Where | Status |",
        "|---|---|---|---|---|---|",
    ]
    untitled = [row.name for row in run.rows if row.name not in TITLES]
    if untitled:
        raise DatasheetError(f"rows without a title on the page: {', '.join(untitled)}")
    for row in run.rows:
        status = f"**{row.status}**" if row.status.startswith("missed") else row.status
        lines.append(f"| {TITLES[row.name]} | `{row.name}` | {row.limit} | {row.worst} | {row.where} "
                     f"| {status} |")
    lines += [
        "",
        "## Rx and current gain",
        "",
        f"Both plots are simulations of {extraction} at tt, 27 C and 1.5 V. Rx is the impedance at x "
        "at 10 kHz, and Iz/Ix is taken with z loaded by 0.5 pF to ground and 1 kOhm to vdd/2.",
        "",
        f"![Rx against Io]({rx_plot}) ![Iz/Ix against frequency]({iz_plot})",
        "",
        "## Area",
        "",
        f"The bounding box of the layout is {run.area_um2:.0f} um2 ({run.area_um2 / 1e6:.4f} mm2).",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=WRITER, description=__doc__)
    parser.add_argument("run", nargs="?", type=Path, default=RUN,
                        help="sign-off folder (default build/signoff/cccii_p)")
    parser.add_argument("page", nargs="?", type=Path, default=PAGE,
                        help="page to write (default docs/datasheet.md)")
    parser.add_argument("--limits", type=Path, default=LIMITS,
                        help="limits file (default signoff/cccii_p.limits.toml)")
    arguments = parser.parse_args(argv)

    try:
        run = read_run(arguments.run, arguments.limits)
        commit = revision()
        netlist = arguments.run / "netlists" / f"{CELL}.spice"
        extraction = extraction_of(netlist)
        rx, sweep = characterise(netlist)
    except (RuntimeError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    folder = arguments.page.parent
    folder.mkdir(parents=True, exist_ok=True)
    stem = arguments.page.stem
    rx_plot, iz_plot = folder / f"{stem}_rx.png", folder / f"{stem}_iz.png"
    plot_rx(rx, rx_plot)
    plot_iz(sweep, iz_plot)
    arguments.page.write_text(page(run, commit, extraction, rx_plot.name, iz_plot.name))
    for path in (arguments.page, rx_plot, iz_plot):
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
