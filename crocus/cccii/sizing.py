"""Sizes of the conveyor cccii_p and its hand headroom check from the gm/Id tables."""

import argparse
import sys

from crocus.cccii import tables as device_tables
from crocus.spice import POINTS
from crocus.tech import POLARITIES

N, P = POLARITIES["n"].device, POLARITIES["p"].device

# W (um, total), L (um) and fingers, the fingers as the layout draws them
SIZES = {
    # translinear loop
    "M101": (100, 0.5, 20), "M102": (100, 0.5, 20),
    "M103": (100, 0.35, 20), "M104": (100, 0.35, 20),

    # bias: ib diode, loop sink, pfet reference at half of Io with its cascode, loop source
    "MB0": (10, 2, 4), "MB1": (10, 2, 4), "MB2": (5, 2, 2), "MB2C": (20, 0.5, 4), "MB3": (40, 1, 4),
    "MB4": (80, 1, 8),

    # drain levels, each a narrow diode and a wide follower at Io/4
    "MRP1": (4, 1, 2), "MRP2": (2.5, 2, 2), "MRP3": (20, 0.5, 4), "MRP4": (20, 1, 2),
    "MRN1": (1, 2, 2), "MRN2": (20, 1, 2), "MRN3": (20, 0.5, 4), "MRN4": (2.5, 2, 2),

    # z mirrors: input, output, output cascode
    "MZP1": (80, 2, 8), "MZP2": (80, 2, 8), "MZP3": (40, 0.5, 8),
    "MZN1": (40, 2, 4), "MZN2": (40, 2, 4), "MZN3": (20, 0.5, 4),

    # start-up: a copy of the pfet reference that could carry Io/4 against a sink of Io/40, a switch
    # with its sink of Io/40, and the pull-down of pb
    "MSD": (20, 1, 2), "MSDK": (1, 8, 2), "MSW": (2, 4, 2), "MSK": (1, 8, 2), "MSN": (1, 1, 2),

    # second stages of the output cascode amplifiers
    "AQS": (8, 1, 2), "AQI": (2.5, 2, 2), "AMS": (4, 1, 2), "AMI": (20, 1, 2),

    # capacitors, W and L of the MIM plate
    "C1": (10, 10), "C3": (10, 10), "CP": (12, 12), "CN": (7, 7), "CQ": (12, 12), "CM": (10, 10), "CR": (25, 25),
    "CB": (10, 10),
}

# amplifiers with an nfet pair (tail Io/4 from ib) and with a pfet pair (tail Io/4 from the pfet reference)
NFET_PAIR = {"pair": (0.5, 4, 1), "load": (4, 1, 2), "tail": (2.5, 2, 2)}
PFET_PAIR = {"pair": (1, 1, 1), "load": (2, 1, 2), "tail": (20, 1, 2)}
# A1 drives g1 to within 0.1 V of vdd at -40 C and Io = 50 uA, so its load is wider
A1_PAIR = {**NFET_PAIR, "load": (8, 1, 2)}
# AR drives pb, the gates of every pfet copy, and its own input pbd is a high-impedance drain, so its
# tail is Io/8 to cross unity well below the pole of pbd
AR_PAIR = {**NFET_PAIR, "tail": (1.25, 2, 2)}
# the offsets of the four z mirror amplifiers move the current gain, whose 40 mismatch samples at ss,
# -40 C, 1.35 V spread 1.7 % (1 sigma) with AQ and AM at four times the area of the plain pairs and
# AP and AN at one; with each doubled again they spread 1.0 %, at the same W/L
AQ_PAIR = {**NFET_PAIR, "pair": (2, 8, 1), "load": (16, 2, 4)}
AM_PAIR = {**PFET_PAIR, "pair": (4, 2, 1), "load": (8, 2, 4)}
AP_PAIR = {**NFET_PAIR, "pair": (1, 4, 1), "load": (8, 1, 4)}
AN_PAIR = {**PFET_PAIR, "pair": (2, 1, 1), "load": (4, 1, 4)}
AMPLIFIERS = {"AR": AR_PAIR, "A1": A1_PAIR, "AP": AP_PAIR, "AQ": AQ_PAIR,
              "A3": PFET_PAIR, "AN": AN_PAIR, "AM": AM_PAIR}
NFET_AMPLIFIERS = ("AR", "A1", "AP", "AQ")
PFET_AMPLIFIERS = ("A3", "AN", "AM")
for _name, _kind in AMPLIFIERS.items():
    SIZES.update({f"{_name}A": _kind["pair"], f"{_name}B": _kind["pair"], f"{_name}LA": _kind["load"],
                  f"{_name}LB": _kind["load"], f"{_name}T": _kind["tail"]})

# output devices of the z mirrors, which set Iz = k Ix when k times wider
Z_OUTPUTS = ("MZP2", "MZP3", "MZN2", "MZN3")


def z_ratio(k, sizes=SIZES):
    """The sizes of a conveyor whose z mirrors give k times the x current, in k times the output fingers."""
    if isinstance(k, bool) or not isinstance(k, int) or k < 1:
        raise ValueError(f"the z ratio must be a whole number from 1, not {k!r}")
    scaled = dict(sizes)
    for name in Z_OUTPUTS:
        width, length, fingers = sizes[name]
        scaled[name] = (width * k, length, fingers * k)
    return scaled


# headroom kept by every amplifier output and every stack, on top of the saturation voltages
MARGIN = 0.05
STEP = 10e-6
CURRENTS = (2e-6, 20e-6, 50e-6)
TABLES = {(N, 0.5), (N, 1), (N, 2), (P, 0.35), (P, 0.5), (P, 1), (P, 2)}
LIMITS = ("n loop gate", "p loop gate", "n loop drain", "p loop drain", "p mirror", "n mirror",
          "p cascode", "n cascode", "loop source", "loop sink")


def ratio(name, reference, sizes=SIZES):
    width, length, _ = sizes[name]
    reference_width, reference_length, _ = sizes[reference]
    return (width / length) / (reference_width / reference_length)


def branch_currents(io, iq, sizes=SIZES):
    """Designed current from vdd of every branch (A), with the x and z branches at iq."""
    pfet_reference = io * ratio("MB2", "MB0", sizes)

    def nfet_copy(name):
        return io * ratio(name, "MB0", sizes)

    def pfet_copy(name):
        return pfet_reference * ratio(name, "MB3", sizes)

    return {
        "ib reference": io,
        "pfet reference": pfet_reference,
        "loop source (M101)": pfet_copy("MB4"),
        "x branch (M102, M104)": iq,
        "z output": iq,
        "drain levels": nfet_copy("MRP2") + pfet_copy("MRP4") + pfet_copy("MRN2") + nfet_copy("MRN4"),
        "amplifiers": sum(nfet_copy(f"{name}T") for name in NFET_AMPLIFIERS)
        + sum(pfet_copy(f"{name}T") for name in PFET_AMPLIFIERS) + nfet_copy("AQI") + pfet_copy("AMI"),
        # MSD could carry Io/4 but is held to its sink; MSK carries only leakage while MSW is off
        "start-up": nfet_copy("MSDK"),
    }


def load_tables(folder=device_tables.DATA):
    return {(device, length): device_tables.load(device, length, folder) for device, length in TABLES}


def operating(tables, device, name, current, corner, temp, sizes=SIZES):
    width, length, _ = sizes[name]
    key = (device, length)
    if key not in tables:
        raise device_tables.TableError(f"no table of {device} at L = {length:g} um for {name}")
    return tables[key].at(corner, temp, current, width)


def headroom(tables, corner, temp, vdd, io, sizes=SIZES):
    """Margin (V) of every headroom limit at one point; a negative margin is a limit missed."""
    def at(device, name, current):
        return operating(tables, device, name, current, corner, temp, sizes)

    level = io * ratio("MRP2", "MB0", sizes)
    step = at(P, "MRP1", level)["vgs"] - at(P, "MRP3", level)["vgs"]
    vrp = vdd - step
    vrn = at(N, "MRN1", level)["vgs"] - at(N, "MRN3", level)["vgs"]
    y = vdd / 2
    iq = io + STEP if io == 20e-6 else io
    n_loop, p_loop = at(N, "M101", io), at(P, "M103", io)
    return {
        "n loop gate": vdd - MARGIN - (y + n_loop["vgs"]),
        "p loop gate": y - p_loop["vgs"] - MARGIN,
        "n loop drain": vrp - y - n_loop["vdsat"] - MARGIN,
        "p loop drain": y - vrn - p_loop["vdsat"] - MARGIN,
        "p mirror": step - at(P, "MZP1", iq)["vdsat"],
        "n mirror": vrn - at(N, "MZN1", iq)["vdsat"],
        "p cascode": vrp - y - at(P, "MZP3", iq)["vdsat"] - MARGIN,
        "n cascode": y - vrn - at(N, "MZN3", iq)["vdsat"] - MARGIN,
        "loop source": step - at(P, "MB4", io)["vdsat"],
        "loop sink": vrn - at(N, "MB1", io)["vdsat"],
    }


def table(tables, points=POINTS, currents=CURRENTS, sizes=SIZES):
    rows = []
    for corner, temp, vdd in points:
        for io in currents:
            rows.append({"corner": corner, "temp": temp, "vdd": vdd, "io": io,
                         **headroom(tables, corner, temp, vdd, io, sizes)})
    return rows


def worst(rows, limit):
    """The row with the least margin of one limit; the first such row on a tie."""
    if not rows:
        raise ValueError("no rows to judge")
    return min(rows, key=lambda row: row[limit])


def missed(rows):
    return [(limit, row) for row in rows for limit in LIMITS if row[limit] < 0]


def main(argv=None):
    parser = argparse.ArgumentParser(description="hand headroom of cccii_p at the 45 points")
    parser.parse_args(argv)
    rows = table(load_tables())
    print("| Limit | Least margin (mV) | Corner | Temp (C) | vdd (V) | Io (uA) |")
    print("|---|---|---|---|---|---|")
    for limit in LIMITS:
        row = worst(rows, limit)
        print(f"| {limit} | {row[limit] * 1000:.0f} | {row['corner']} | {row['temp']} | {row['vdd']:g} | "
              f"{row['io'] * 1e6:g} |")
    failures = missed(rows)
    print(f"\n{len(rows)} points, {len(failures)} limits missed")
    for limit, row in failures:
        print(f"missed: {limit} by {-row[limit] * 1000:.0f} mV at {row['corner']}, {row['temp']} C, "
              f"{row['vdd']:g} V, Io = {row['io'] * 1e6:g} uA")
    branches = branch_currents(20e-6, 20e-6 * 1.33)
    print("\nSupply at Io = 20 uA with Iq at 1.33 Io:")
    for name, current in branches.items():
        print(f"  {name}: {current * 1e6:.1f} uA")
    print(f"  total: {sum(branches.values()) * 1e6:.1f} uA")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
