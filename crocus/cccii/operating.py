"""Operating point of the conveyor's schematic: every device's bias, small-signal parameters and margin."""

import argparse
import concurrent.futures
import os
import sys
import tempfile
from pathlib import Path

from crocus import spice
from crocus.cccii import schematic, sizing

PARAMETERS = ("id", "gm", "gmbs", "gds", "vds", "vdsat")
NODES = ("g1", "d1", "g3", "d3", "inp", "inn", "xp", "xn", "vrp", "vrn", "pb", "pbd", "sd", "su")
CURRENTS = (2e-6, 20e-6, 50e-6)
# x currents that move Iq of each side by 10 uA at Io = 20 uA
SWING = 20e-6


def vector(device, parameter):
    return f"{device.name.lower()}_{parameter}"


def bias_point(io, ix=0.0):
    """The block biased as in every operating point of the project: Io into ib, y and z at vdd/2, Ix into x."""
    return ["vsup vdd 0 {vdd}", f"iib vdd ib {io:g}", "vy y 0 {vdd/2}", "vz z 0 {vdd/2}", f"ix 0 x {ix:g}",
            "xdut vdd 0 y x z ib cccii_p"]


def deck(corner, temp, vdd, io, ix, netlist):
    lines = [f"* cccii_p operating point, {corner}, {temp} C, {vdd} V, io {io:g}, ix {ix:g}",
             *spice.header(corner, temp, vdd), f".include {netlist}", *bias_point(io, ix), ".control", "op"]
    for device in schematic.devices():
        model = schematic.MODELS[device.polarity]
        for parameter in PARAMETERS:
            lines.append(f"let {vector(device, parameter)} = @m.xdut.x{device.name.lower()}"
                         f".msky130_fd_pr__{model}[{parameter}]")
            lines.append(f"print {vector(device, parameter)}")
    for node in NODES:
        lines += [f"let node_{node} = v(xdut.{node})", f"print node_{node}"]
    lines += ["let vos_mv = (v(x) - v(y))*1000", "print vos_mv", "let idd_ua = -i(vsup)*1e6", "print idd_ua",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(log):
    """Per device a dict of PARAMETERS, plus the nodes, vos_mv and idd_ua; a missing figure raises ValueError."""
    devices = schematic.devices()
    names = [vector(device, parameter) for device in devices for parameter in PARAMETERS]
    names += [f"node_{node}" for node in NODES] + ["vos_mv", "idd_ua"]
    try:
        values = spice.figures(log, names)
    except ValueError as error:
        raise ValueError(f"operating point incomplete: {error}") from None
    point = {device.name: {parameter: values[vector(device, parameter)] for parameter in PARAMETERS}
             for device in devices}
    point["nodes"] = {node: values[f"node_{node}"] for node in NODES}
    point["vos_mv"], point["idd_ua"] = values["vos_mv"], values["idd_ua"]
    return point


def log(corner, temp, vdd, io=20e-6, ix=0.0, sizes=None):
    """What ngspice prints for the operating-point deck at one point."""
    with tempfile.TemporaryDirectory(prefix="crocus_op_") as folder:
        netlist = schematic.write(Path(folder, "cccii_p.spice"), sizes)
        return spice.run(deck(corner, temp, vdd, io, ix, netlist), "op")


def simulate(corner, temp, vdd, io=20e-6, ix=0.0, sizes=None):
    return parse(log(corner, temp, vdd, io, ix, sizes))


def margin(point, name):
    """Saturation margin |vds| - |vdsat| of one device."""
    return abs(point[name]["vds"]) - abs(point[name]["vdsat"])


def least_margin(point, names):
    name = min(names, key=lambda name: margin(point, name))
    return name, margin(point, name)


def amplifier_gain(point, name):
    """DC gain of a two-stage output cascode amplifier from the operating point."""
    first = point[f"{name}B"]["gm"] / (point[f"{name}B"]["gds"] + point[f"{name}LB"]["gds"])
    second = point[f"{name}S"]["gm"] / (point[f"{name}S"]["gds"] + point[f"{name}I"]["gds"])
    return first * second


def summary(point, io):
    devices = [device.name for device in schematic.devices() if device.name not in schematic.START_UP_SWITCHES]
    stacks = [name for name in devices if name.startswith("MZ")]
    device, least = least_margin(point, devices)
    return {"i101": abs(point["M101"]["id"]) / io, "i103": abs(point["M103"]["id"]) / io,
            "iq": abs(point["M102"]["id"]) / io, "vos_mv": point["vos_mv"], "idd_ua": point["idd_ua"],
            "least": least, "device": device, "stack": least_margin(point, stacks)[1],
            "gain_p": amplifier_gain(point, "AQ"), "gain_n": amplifier_gain(point, "AM")}


def branches(point):
    """Current from vdd by branch, in uA, with the names of sizing.branch_currents."""
    groups = {"pfet reference": ["MB3"], "loop source (M101)": ["MB4"], "x branch (M102, M104)": ["MZP1"],
              "z output": ["MZP2"], "drain levels": ["MRP1", "MRP4", "MRN2", "MRN3"],
              "start-up": ["MSD"]}
    amplifiers = [f"{name}{part}" for name, sizes in sizing.AMPLIFIERS.items()
                  for part in (("T",) if sizes["tail"] == sizing.PFET_PAIR["tail"] else ("LA", "LB"))] + ["AQS", "AMI"]
    groups["amplifiers"] = amplifiers
    result = {name: sum(abs(point[device]["id"]) for device in devices) * 1e6 for name, devices in groups.items()}
    result["ib reference"] = point["idd_ua"] - sum(result.values())
    return result


def jobs():
    work = [(corner, temp, vdd, io, 0.0) for corner, temp, vdd in spice.POINTS for io in CURRENTS]
    work += [(corner, temp, vdd, 20e-6, ix) for corner, temp, vdd in spice.POINTS for ix in (-SWING, SWING)]
    return work


def table(workers=None):
    work = jobs()
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers or os.cpu_count() or 1) as pool:
        points = list(pool.map(lambda job: simulate(*job), work))
    return list(zip(work, points))


def report(results):
    lines = ["# Operating points of cccii_p", "",
             "Written by `python -m crocus.cccii.operating docs/headroom.md` from ngspice operating points of the",
             "schematic, Ix = 0, y and z at vdd/2. Currents are ratios to their designed values, the margin is",
             "the least |Vds| - |Vdsat| of any device but the start-up switches, which are off or in triode in",
             "operation, and the gains are those of the output cascode amplifiers.",
             "", "| Corner | Temp (C) | vdd (V) | Io (uA) | I101 | I103 | Iq | Vx - Vy (mV) | Supply (uA) |"
             " Least margin (mV) | Device | Gain p | Gain n |", "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for (corner, temp, vdd, io, ix), point in results:
        if ix:
            continue
        row = summary(point, io)
        lines.append(f"| {corner} | {temp} | {vdd:g} | {io * 1e6:g} | {row['i101']:.3f} | {row['i103']:.3f} | "
                     f"{row['iq']:.3f} | {row['vos_mv']:.2f} | {row['idd_ua']:.1f} | {row['least'] * 1000:.0f} | "
                     f"{row['device']} | {row['gain_p']:.0f} | {row['gain_n']:.0f} |")
    swings = [(job, summary(point, 20e-6)) for job, point in results if job[4]]
    job, row = min(swings, key=lambda item: item[1]["stack"])
    lines += ["", f"With Ix = +/-{SWING * 1e6:g} uA (Iq +/- {SWING / 2 * 1e6:g} uA) the least margin of the z "
              f"mirrors is {row['stack'] * 1000:.0f} mV, at {job[0]}, {job[1]} C, {job[2]:g} V, Ix = {job[4] * 1e6:+g} uA."]
    nominal = [(job, point) for job, point in results if job[3] == 20e-6 and not job[4]]
    job, point = max(nominal, key=lambda item: item[1]["idd_ua"])
    lines += ["", f"Supply current by branch at its greatest, {job[0]}, {job[1]} C, {job[2]:g} V, Io = 20 uA:", "",
              "| Branch | Current (uA) |", "|---|---|"]
    lines += [f"| {name} | {current:.1f} |" for name, current in branches(point).items()]
    lines.append(f"| total | {point['idd_ua']:.1f} |")
    return "\n".join(lines) + "\n"


def figure_lines(corner, temp, vdd):
    """The figures that ngspice prints at one point, as the reader's test case keeps them."""
    printed = log(corner, temp, vdd)
    point = f"{corner},{temp:g},{vdd:g}"
    header = (f"* figures printed by the operating-point deck of cccii_p at {point} (corner, C, V), Io = 20 uA,\n"
              f"* written by python -m crocus.cccii.operating --point {point}\n")
    return header + "\n".join(line for line in printed.splitlines() if spice.FIGURE.match(line)) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="operating points of cccii_p at the 45 points")
    parser.add_argument("output", type=Path)
    parser.add_argument("--point", help="one point, corner,temp,vdd: write its printed figures only")
    arguments = parser.parse_args(argv)
    if arguments.point:
        corner, temp, vdd = arguments.point.split(",")
        arguments.output.write_text(figure_lines(corner, float(temp), float(vdd)))
    else:
        arguments.output.write_text(report(table()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
