#!/usr/bin/env python3
"""Parameters of the Verilog-A model of cccii_p, measured on the schematic at tt, 27 C, 1.5 V."""

import argparse
import concurrent.futures
import math
import sys
import tempfile
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from crocus import spice  # noqa: E402
from crocus.cccii import bench, schematic  # noqa: E402

CORNER, TEMP, VDD = "tt", 27, 1.5
CURRENTS = (2e-6, 5e-6, 10e-6, 20e-6, 50e-6)
REFERENCE = 1e-6
HIGH = 1e9

# the rx, zout and dc recipes of the benches, with the admittances of y and x added. Below
# about 10 MHz the loop makes the y admittance a negative capacitance, so cy and cx are taken at
# 1 GHz, where only the devices' own capacitance is left.
DECK = """
vsup vdd 0 {{vdd}}

iibr vdd ibr {io}
vyr yr 0 {{vdd/2}}
vzr zr 0 {{vdd/2}}
ixr 0 xr dc 0 ac 1
xrx vdd 0 yr xr zr ibr cccii_p

iiby vdd iby {io}
vyy yy 0 dc {{vdd/2}} ac 1
vzy zy 0 {{vdd/2}}
vxy xy 0 {{vdd/2}}
xcy vdd 0 yy xy zy iby cccii_p

iibz vdd ibz {io}
vyz yz 0 {{vdd/2}}
vzz zz 0 dc {{vdd/2}} ac 1
xrz vdd 0 yz xz zz ibz cccii_p

vsupq vddq 0 {{vdd}}
iibq vddq ibq {io}
vyq yq 0 {{vdd/2}}
vzq zq 0 {{vdd/2}}
xquiet vddq 0 yq xq zq ibq cccii_p

.control
op
let vib = v(ibq)
let idd_pin = -i(vsupq) - {io}
print vib idd_pin

ac lin 1 10k 10k
let rx = mag(v(xr))
print rx

ac lin 1 1k 1k
let yz = -i(vzz)
let gz = real(yz)
let cz = imag(yz)/(2*pi*1k)
print gz cz

ac lin 1 {high} {high}
let cy = -imag(i(vyy))/(2*pi*{high})
let cx = imag(1/v(xr))/(2*pi*{high})
print cy cx
.endc
.end
"""
FIGURES = ("vib", "idd_pin", "rx", "gz", "cz", "cy", "cx")


def deck(io, netlist):
    lines = [f"cccii_p model figures at io = {io}", *spice.header(CORNER, TEMP, VDD), f".include {netlist}"]
    return "\n".join(lines) + DECK.format(io=io, high=HIGH)


def measure(io, netlist):
    """Figures of the schematic at one bias current, from the deck above and the dc and iz_ac benches."""
    found = spice.figures(spice.run(deck(io, netlist), "model_figures"), FIGURES)
    found["alpha"] = bench.run("dc", CORNER, TEMP, VDD, io=io)["alpha"]
    found["bw"] = bench.run("iz_ac", CORNER, TEMP, VDD, io=io)["bw_mhz"] * 1e6
    return found


def measure_all(netlist):
    with concurrent.futures.ThreadPoolExecutor() as pool:
        return dict(zip(CURRENTS, pool.map(lambda io: measure(io, netlist), CURRENTS)))


def power_fit(currents, values):
    """value = scale (io / 1 uA) ** -exponent by least squares in log-log; returns (scale, exponent)."""
    if len(currents) != len(values) or len(currents) < 2:
        raise ValueError("a power law needs two or more pairs of current and value")
    if min(currents) <= 0 or min(values) <= 0:
        raise ValueError("a power law needs positive currents and values")
    if len(set(currents)) < 2:
        raise ValueError("a power law needs two or more distinct currents")
    slope, intercept = numpy.polyfit(numpy.log(numpy.asarray(currents) / REFERENCE), numpy.log(values), 1)
    return float(math.exp(intercept)), float(-slope)


def log_fit(currents, voltages):
    """voltage = level + slope ln(io / 1 uA); returns (level, slope)."""
    if len(currents) != len(voltages) or len(set(currents)) < 2 or min(currents) <= 0:
        raise ValueError("a log fit needs two or more distinct positive currents, each with a voltage")
    slope, level = numpy.polyfit(numpy.log(numpy.asarray(currents) / REFERENCE), voltages, 1)
    return float(level), float(slope)


def fit(rows):
    """Model parameters from the figures measured at each bias current (a dict io -> figures)."""
    currents = sorted(rows)
    column = {name: [rows[io][name] for io in currents] for name in (*FIGURES, "alpha", "bw")}
    rx0, rx_exp = power_fit(currents, column["rx"])
    rz0, rz_exp = power_fit(currents, [1 / conductance for conductance in column["gz"]])
    fp0, fp_fall = power_fit(currents, column["bw"])
    vib_ref, vib_slope = log_fit(currents, column["vib"])
    idd_slope, idd0 = numpy.polyfit(currents, column["idd_pin"], 1)
    return {
        "rx0": rx0, "rx_exp": rx_exp,
        "alpha": float(numpy.mean(column["alpha"])),
        "fp0": fp0, "fp_exp": -fp_fall,
        "rz0": rz0, "rz_exp": rz_exp,
        "cy": float(numpy.mean(column["cy"])), "cx": float(numpy.mean(column["cx"])),
        "cz": float(numpy.mean(column["cz"])),
        "vib_ref": vib_ref, "vib_slope": vib_slope,
        "idd0": float(idd0), "idd_gain": float(idd_slope),
    }


def power(scale, exponent, io):
    return scale * (io / REFERENCE) ** -exponent


def report(rows, parameters):
    lines = ["io_ua  rx_kohm  fit_kohm  alpha     bw_mhz  fit_mhz  rz_mohm  fit_mohm  cy_ff  cx_ff  cz_ff  vib_v  idd_ua"]
    for io in sorted(rows):
        row = rows[io]
        lines.append(
            f"{io * 1e6:5.0f}  {row['rx'] / 1e3:7.3f}  {power(parameters['rx0'], parameters['rx_exp'], io) / 1e3:8.3f}"
            f"  {row['alpha']:.5f}  {row['bw'] / 1e6:6.2f}"
            f"  {power(parameters['fp0'], -parameters['fp_exp'], io) / 1e6:7.2f}"
            f"  {1e-6 / row['gz']:7.0f}  {power(parameters['rz0'], parameters['rz_exp'], io) / 1e6:8.0f}"
            f"  {row['cy'] * 1e15:5.0f}  {row['cx'] * 1e15:5.0f}  {row['cz'] * 1e15:5.1f}"
            f"  {row['vib']:.3f}  {row['idd_pin'] * 1e6:6.1f}")
    lines.append("")
    lines += [f"{name} = {value:.5g}" for name, value in parameters.items()]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="measure the schematic of cccii_p and print the parameters of its "
                                                 "Verilog-A model")
    parser.parse_args(argv)
    with tempfile.TemporaryDirectory(prefix="crocus_fit_") as folder:
        rows = measure_all(schematic.write(Path(folder, "cccii_p.spice")))
    print(report(rows, fit(rows)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
