"""Hand model of the conveyor: Rx against Io from the gm/Id tables, and Rx and Rz from an operating point.

Rx is equation 4 of the first reference (Minaei, Kaymak and Kuntman, section 2), 1/(gm102 + gm104 +
gmbs102 + gmbs104), because the bodies of M102 and M104 stay at y while their sources follow x.
Rz is equation 5 of the same section adapted to the drawn mirrors: each output is a regulated
cascode, whose resistance is rc + rm + (gmc (1 + A) + gmbsc) rc rm, and the two outputs are in
parallel at z.
"""

import argparse
import sys

from crocus.cccii import operating, sizing
from crocus.cccii.sizing import N, P

CURRENTS = (2e-6, 5e-6, 10e-6, 20e-6, 50e-6)


def rx_hand(tables, io, corner="tt", temp=27, sizes=sizing.SIZES):
    """Rx (Ohm) at Io with Iq = Io, from gm/Id of M102 and M104 in the tables.

    The source transconductance gm + gmbs is taken as n gm, with the slope factor n read from the
    greatest gm/Id of each table.
    """
    total = 0.0
    for device, name in ((N, "M102"), (P, "M104")):
        width, length, _ = sizes[name]
        table = tables[(device, length)]
        gm = table.at(corner, temp, io, width)["gm/id"] * io
        total += table.slope_factor(corner, temp) * gm
    return 1 / total


def rx_op(point):
    """Equation 4 with the operating point's gm and gmbs."""
    return 1 / sum(point[name]["gm"] + point[name]["gmbs"] for name in ("M102", "M104"))


def regulated_cascode(point, cascode, mirror, amplifier):
    gain = operating.amplifier_gain(point, amplifier)
    rc, rm = 1 / point[cascode]["gds"], 1 / point[mirror]["gds"]
    return rc + rm + (point[cascode]["gm"] * (1 + gain) + point[cascode]["gmbs"]) * rc * rm


def rz_op(point):
    """Equation 5 adapted: the two regulated cascode outputs in parallel."""
    upper = regulated_cascode(point, "MZP3", "MZP2", "AQ")
    lower = regulated_cascode(point, "MZN3", "MZN2", "AM")
    return upper * lower / (upper + lower)


def main(argv=None):
    parser = argparse.ArgumentParser(description="hand Rx of cccii_p against Io, and Rx and Rz at one point")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--vdd", type=float, default=1.5)
    arguments = parser.parse_args(argv)
    tables = sizing.load_tables()
    print(f"Rx from the tables at {arguments.corner}, {arguments.temp:g} C:")
    for io in CURRENTS:
        print(f"  Io = {io * 1e6:g} uA: {rx_hand(tables, io, arguments.corner, arguments.temp) / 1000:.3f} kOhm")
    point = operating.simulate(arguments.corner, arguments.temp, arguments.vdd)
    print(f"From the operating point at {arguments.vdd:g} V, Io = 20 uA:")
    print(f"  Rx (equation 4): {rx_op(point) / 1000:.3f} kOhm")
    print(f"  Rz (equation 5, regulated cascodes): {rz_op(point) / 1e6:.1f} MOhm")
    return 0


if __name__ == "__main__":
    sys.exit(main())
