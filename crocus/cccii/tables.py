"""gm/Id tables of data/device_tables, read for the hand sizing."""

import bisect
import csv
import math
from pathlib import Path

DATA = Path(__file__).resolve().parent.parent.parent / "data" / "device_tables"
NUMBERS = ("temp", "l", "w", "vgs", "id", "id/w", "gm/id", "gm/gds", "vdsat", "cgg")
QUANTITIES = ("vgs", "gm/id", "gm/gds", "vdsat")


class TableError(ValueError):
    pass


def file_name(device, length):
    return f"{device}_l{length:g}".replace(".", "p") + ".csv"


class Table:
    """One device at one length: rows by corner and temperature, each sorted by current density."""

    def __init__(self, device, length, rows):
        self.device, self.length = device, length
        self.curves = {}
        for row in rows:
            self.curves.setdefault((row["corner"], row["temp"]), []).append(row)
        for key, curve in self.curves.items():
            curve.sort(key=lambda row: row["id/w"])
            densities = [row["id/w"] for row in curve]
            if len(set(densities)) != len(densities) or densities[0] <= 0:
                raise TableError(f"{device} L={length:g} {key}: current density is not rising with vgs")

    def at(self, corner, temp, current, width):
        """vgs, gm/id, gm/gds and vdsat at a drain current (A) through a width (um), by log interpolation.

        A current under the table's first row, which the device leaks at vgs = 0, reads as that row.
        """
        curve = self.curves.get((corner, float(temp)))
        if curve is None:
            raise TableError(f"{self.device} L={self.length:g} has no rows at {corner}, {temp} C")
        density = current / width
        densities = [row["id/w"] for row in curve]
        if 0 < density < densities[0]:
            return {name: curve[0][name] for name in QUANTITIES}
        if not densities[0] <= density <= densities[-1]:
            raise TableError(f"{self.device} L={self.length:g} at {corner}, {temp} C: {density:.3g} A/um is outside "
                             f"the table ({densities[0]:.3g} to {densities[-1]:.3g})")
        index = min(max(bisect.bisect_left(densities, density), 1), len(curve) - 1)
        low, high = curve[index - 1], curve[index]
        share = (math.log(density) - math.log(low["id/w"])) / (math.log(high["id/w"]) - math.log(low["id/w"]))
        return {name: low[name] + share * (high[name] - low[name]) for name in QUANTITIES}

    def slope_factor(self, corner, temp):
        """n from the greatest gm/Id of the curve, which is 1/(n kT/q) in weak inversion."""
        curve = self.curves.get((corner, float(temp)))
        if curve is None:
            raise TableError(f"{self.device} L={self.length:g} has no rows at {corner}, {temp} C")
        thermal = 8.617333e-5 * (float(temp) + 273.15)
        return 1 / (thermal * max(row["gm/id"] for row in curve))


def read(path, device, length):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no table {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    reader = csv.DictReader(lines)
    rows = []
    for number, row in enumerate(reader, 2):
        try:
            for name in NUMBERS:
                row[name] = float(row[name])
        except (KeyError, TypeError, ValueError):
            raise TableError(f"{path}: garbled row {number}: {row}") from None
        if not all(math.isfinite(row[name]) for name in NUMBERS):
            raise TableError(f"{path}: non-finite value in row {number}")
        rows.append(row)
    if not rows:
        raise TableError(f"{path} has no rows")
    return Table(device, length, rows)


def load(device, length, folder=DATA):
    return read(Path(folder) / file_name(device, length), device, length)
