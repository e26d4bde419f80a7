#!/usr/bin/env python3
"""gm/Id tables of the conveyor's device types from single-device ngspice sweeps."""

import argparse
import concurrent.futures
import csv
import io
import math
import os
import shlex
import subprocess
import sys
import tempfile
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from crocus.cccii.tables import file_name  # noqa: E402
from crocus.spice import CORNERS, TEMPERATURES, expand_section, library_path  # noqa: E402

TIMEOUT = 120
SIZE_LIMIT = 300_000
COLUMNS = ("corner", "temp", "l", "w", "vgs", "id", "id/w", "gm/id", "gm/gds", "vdsat", "cgg")
UNITS = ("", "C", "um", "um", "V", "A", "A/um", "1/V", "", "V", "F")

# the native is binned at single finger widths, so W = 4 um is one of the sizes with a model
DEVICES = {
    "nfet_01v8_lvt": {"polarity": "n", "lengths": (0.15, 0.5, 1, 2, 4), "width": 10, "vds": 0.6, "vbs": 0.0,
                      "sweep_mv": (0, 1200)},
    "pfet_01v8_lvt": {"polarity": "p", "lengths": (0.35, 0.5, 1, 2), "width": 10, "vds": 0.6, "vbs": 0.0,
                      "sweep_mv": (0, 1200)},
    "nfet_03v3_nvt": {"polarity": "n", "lengths": (0.5,), "width": 4, "vds": 0.3, "vbs": -0.15,
                      "sweep_mv": (-500, 800)},
}
STEP_MV = 10
PARAMETERS = ("id", "gm", "gds", "vdsat", "cgg")

# the table takes the channel current [id], because the drain terminal also carries the 1e-12 S gmin of
# the drain junction, which sets a floor under gm/id at the cold corners
LEAKAGE = 2e-12


def sweep_points(device):
    start, stop = DEVICES[device]["sweep_mv"]
    return [millivolts / 1000 for millivolts in range(start, stop + STEP_MV, STEP_MV)]


def instance(index):
    return f"xm{index + 1}"


def vector_names(device):
    names = []
    for index in range(len(DEVICES[device]["lengths"])):
        names.append(f"i(vdrain{index + 1})")
        names += [f"@m.{instance(index)}.msky130_fd_pr__{device}[{name}]" for name in PARAMETERS]
    return names


def deck(device, corner, temp, models):
    spec = DEVICES[device]
    start, stop = spec["sweep_mv"]
    lines = [f"* {device} gm/id sweep, {corner}, {temp} C", *models, ".options num_threads=1", f".temp {temp}"]

    # the pfet's sources are reversed, so the swept value and the drain source read |vgs| and |vds|
    if spec["polarity"] == "p":
        lines.append("vgate 0 g 0")
    else:
        lines.append("vgate g 0 0")
    lines.append(f"vbody b 0 {spec['vbs']:g}")

    # devices
    for index, length in enumerate(spec["lengths"]):
        drain = f"d{index + 1}"
        if spec["polarity"] == "p":
            lines.append(f"vdrain{index + 1} 0 {drain} {spec['vds']:g}")
        else:
            lines.append(f"vdrain{index + 1} {drain} 0 {spec['vds']:g}")
        lines.append(f"{instance(index)} {drain} g 0 b sky130_fd_pr__{device} W={spec['width']:g} L={length:g}")

    # sweep
    names = vector_names(device)
    lines += [".save " + " ".join(names),
              f".dc vgate {start / 1000:g} {stop / 1000:g} {STEP_MV / 1000:g}",
              ".control", "run", "set wr_singlescale", "set wr_vecnames",
              "wrdata sweep.txt " + " ".join(names), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_sweep(text, names, points):
    """Columns of a wrdata file, checked against the expected names and sweep points."""
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if not rows:
        raise ValueError("empty sweep output")
    header = rows[0]
    if header[1:] != names:
        raise ValueError(f"unexpected columns {header!r}")
    if len(rows) - 1 != len(points):
        raise ValueError(f"{len(rows) - 1} sweep points, expected {len(points)}")
    columns = {name: [] for name in header}
    for row, point in zip(rows[1:], points):
        if len(row) != len(header):
            raise ValueError(f"garbled sweep row {row!r}")
        values = [float(field) for field in row]
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"non-finite value in sweep row {row!r}")
        if abs(abs(values[0]) - abs(point)) > 1e-6:
            raise ValueError(f"sweep point {values[0]} where {point} was expected")
        for name, value in zip(header, values):
            columns[name].append(value)
    return columns


def simulate(device, corner, temp, models):
    text = deck(device, corner, temp, models)
    with tempfile.TemporaryDirectory(prefix="device_tables_") as folder:
        Path(folder, "sweep.sp").write_text(text)
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        try:
            result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, env=environment,
                                    capture_output=True, text=True, timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            raise RuntimeError(f"{device} {corner} {temp} C: ngspice ran past {TIMEOUT} s") from None
        log = result.stdout + result.stderr
        errors = [line for line in log.splitlines() if line.lstrip().lower().startswith("error")]
        output = Path(folder, "sweep.txt")
        if result.returncode or errors or not output.is_file():
            raise RuntimeError(f"{device} {corner} {temp} C: ngspice failed (exit {result.returncode})\n{log[-3000:]}")
        columns = parse_sweep(output.read_text(), vector_names(device), sweep_points(device))
    return table_rows(device, corner, temp, columns)


def table_rows(device, corner, temp, columns):
    spec = DEVICES[device]
    rows = {}
    for index, length in enumerate(spec["lengths"]):
        prefix = f"@m.{instance(index)}.msky130_fd_pr__{device}"
        rows[length] = []
        for point, vgs in enumerate(sweep_points(device)):
            current, gm, gds, vdsat, cgg = (columns[f"{prefix}[{name}]"][point] for name in PARAMETERS)
            terminal = -columns[f"i(vdrain{index + 1})"][point]
            if current <= 0 or gm <= 0 or gds <= 0 or abs(terminal - current) > 0.01 * current + LEAKAGE:
                raise RuntimeError(f"{device} L={length:g} {corner} {temp} C at vgs {vgs:g}: id {current:g}, "
                                   f"drain current {terminal:g}, gm {gm:g}, gds {gds:g}")
            rows[length].append((corner, temp, f"{length:g}", f"{spec['width']:g}", f"{vgs:.2f}",
                                 f"{current:.5g}", f"{current / spec['width']:.5g}", f"{gm / current:.5g}",
                                 f"{gm / gds:.5g}", f"{vdsat:.5g}", f"{cgg:.5g}"))
    return rows


def table_text(device, rows, command):
    spec = DEVICES[device]
    if spec["polarity"] == "p":
        bias = f"|vds| = {spec['vds']:g} V with the body at the source, vgs and id as magnitudes"
    elif spec["vbs"]:
        bias = f"vds = {spec['vds']:g} V with the body {-spec['vbs']:g} V below the source"
    else:
        bias = f"vds = {spec['vds']:g} V with the body at the source"
    buffer = io.StringIO()
    buffer.write(f"# written by scripts/device_tables.py; {command}\n")
    buffer.write(f"# sky130_fd_pr__{device} at {bias}\n")
    buffer.write("# units: " + ", ".join(f"{name} {unit}" for name, unit in zip(COLUMNS, UNITS) if unit) + "\n")
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(COLUMNS)
    writer.writerows(rows)
    return buffer.getvalue()


def thinned(device, rows):
    start = DEVICES[device]["sweep_mv"][0]
    return [row for row in rows if round(float(row[4]) * 1000 - start) % (2 * STEP_MV) == 0]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", type=Path, help="folder for the CSV tables")
    arguments = parser.parse_args(argv)
    command = "python3 " + shlex.join(sys.argv if argv is None else ["scripts/device_tables.py", *argv])

    started = time.monotonic()
    library = library_path()
    models = {corner: expand_section(library, corner) for corner in CORNERS}
    jobs = [(device, corner, temp) for device in DEVICES for corner in CORNERS for temp in TEMPERATURES]
    workers = min(len(jobs), os.cpu_count() or 1)

    results = {}
    failures = []
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(simulate, device, corner, temp, models[corner]): (device, corner, temp)
                   for device, corner, temp in jobs}
        for future in concurrent.futures.as_completed(futures):
            try:
                results[futures[future]] = future.result()
            except Exception as error:
                failures.append(f"{' '.join(map(str, futures[future]))}: {error}")
    if failures:
        print("\n".join(sorted(failures)), file=sys.stderr)
        print(f"{len(failures)} of {len(jobs)} runs failed, no table written", file=sys.stderr)
        return 1

    arguments.output.mkdir(parents=True, exist_ok=True)
    for device, spec in DEVICES.items():
        for length in spec["lengths"]:
            rows = [row for corner in CORNERS for temp in TEMPERATURES
                    for row in results[device, corner, temp][length]]
            text = table_text(device, rows, command)
            if len(text) > SIZE_LIMIT:
                text = table_text(device, thinned(device, rows), command)
            path = arguments.output / file_name(device, length)
            path.write_text(text)
            print(f"{path}: {len(text)} bytes")
    print(f"{len(jobs)} ngspice runs on {workers} workers in {time.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
