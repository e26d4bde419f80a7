import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from crocus import spice
from crocus.cccii import schematic

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "veriloga" / "cccii_p.va"
FAULTS = ROOT / "tests" / "faults"
CURRENTS = (2, 20, 50)
DEVICES = ("cell", "model")
PARAMETER = re.compile(r"^\s*parameter\s+real\s+(\w+)\s*=\s*([-+0-9.eE]+)", re.M)

sys.path.insert(0, str(ROOT / "scripts"))
import fit_veriloga  # noqa: E402

# The power law of Rx misses the schematic by under 1 % from 2 to 50 uA, so 25 % still fails a
# factor of 2 either way. The fitted alpha is the schematic's own within 0.02 %. The power law of
# Rz misses by up to 22 %, which a factor of 1.5 covers. One pole stands for a current gain that
# peaks by 20 % near 10 MHz, and its power law misses the bandwidth by up to 25 %.
RX_TOLERANCE = 0.25
ALPHA_TOLERANCE = 0.02
RZ_FACTOR = 1.5
BW_TOLERANCE = 0.30

DECK = """
vsup vdd 0 {{vdd}}
.model cccii_p_va cccii_p

{instances}
.control
pre_osdi {osdi}

ac lin 1 10k 10k
{rx}

ac lin 1 1k 1k
{rz}

ac dec 50 1k 10g
{bw}
{alpha}
.endc
.end
"""

# the recipes of the rx, dc, iz_ac and zout benches, one instance each for cell and model
INSTANCES = """
iibr{io}{d} vdd ibr{io}{d} {io}u
vyr{io}{d} yr{io}{d} 0 {{vdd/2}}
vzr{io}{d} zr{io}{d} 0 {{vdd/2}}
ixr{io}{d} 0 xr{io}{d} dc 0 ac 1
{prefix}rx{io}{d} vdd 0 yr{io}{d} xr{io}{d} zr{io}{d} ibr{io}{d} {subject}
"""
TWENTY = """
iibd{d} vdd ibd{d} 20u
vyd{d} yd{d} 0 {{vdd/2}}
vzd{d} zd{d} 0 {{vdd/2}}
ixd{d} 0 xind{d} dc 0
vxmd{d} xind{d} xd{d} 0
{prefix}dc{d} vdd 0 yd{d} xd{d} zd{d} ibd{d} {subject}

iiba{d} vdd iba{d} 20u
vya{d} ya{d} 0 {{vdd/2}}
ixa{d} 0 xa{d} dc 0 ac 1
vzma{d} zla{d} za{d} 0
cla{d} zla{d} 0 0.5p
rla{d} zla{d} zmida{d} 1k
vzmida{d} zmida{d} 0 {{vdd/2}}
{prefix}ac{d} vdd 0 ya{d} xa{d} za{d} iba{d} {subject}

iibz{d} vdd ibz{d} 20u
vyz{d} yz{d} 0 {{vdd/2}}
vzz{d} zz{d} 0 dc {{vdd/2}} ac 1
{prefix}zo{d} vdd 0 yz{d} xz{d} zz{d} ibz{d} {subject}
"""
SUBJECTS = {"cell": ("x", schematic.NAME), "model": ("n", "cccii_p_va")}


def figure_names(devices=DEVICES):
    names = [f"rx_io{io}_{device}" for io in CURRENTS for device in devices]
    return names + [f"{name}_{device}" for name in ("alpha", "bw", "rz") for device in devices]


def deck(osdi, netlist, devices=DEVICES):
    """One deck with the transistor netlist and the model side by side at tt, 27 C, 1.5 V, or one of them."""
    instances, rx, rz, bw, alpha = [], [], [], [], []
    for device, (prefix, subject) in SUBJECTS.items():
        if device not in devices:
            continue
        for io in CURRENTS:
            instances.append(INSTANCES.format(io=io, d=device, prefix=prefix, subject=subject))
            rx.append(f"let rx_io{io}_{device} = mag(v(xr{io}{device}))")
        instances.append(TWENTY.format(d=device, prefix=prefix, subject=subject))
        rz.append(f"let rz_{device} = 1/mag(i(vzz{device}))")
        bw.append(f"let gain_{device} = mag(i(vzma{device}))/mag(i(vzma{device})[0])\n"
                  f"meas ac bw_{device} when gain_{device}=0.70710678 fall=1")
        alpha.append(f"dc ixd{device} -10u 10u 20u\n"
                     f"let alpha_{device} = (i(vzd{device})[0] - i(vzd{device})[1])"
                     f"/(i(vxmd{device})[1] - i(vxmd{device})[0])\n"
                     f"print alpha_{device}")
    rx.append("print " + " ".join(f"rx_io{io}_{device}" for io in CURRENTS for device in devices))
    rz.append("print " + " ".join(f"rz_{device}" for device in devices))
    bw.append("print " + " ".join(f"bw_{device}" for device in devices))
    lines = ["cccii_p verilog-a model against the schematic", *spice.header("tt", 27, 1.5, options=spice.GMIN_OPTIONS),
             f".include {netlist}"]
    return "\n".join(lines) + DECK.format(instances="\n".join(instances), osdi=osdi, rx="\n".join(rx),
                                          rz="\n".join(rz), bw="\n".join(bw), alpha="\n".join(alpha))


def compile_model(source, folder):
    """The OSDI file of a Verilog-A source; a missing openvaf or a failed compile raises RuntimeError."""
    if shutil.which("openvaf") is None:
        raise RuntimeError("openvaf is not on PATH")
    target = Path(folder) / "cccii_p.osdi"
    result = subprocess.run(["openvaf", str(source), "-o", str(target)], cwd=folder, capture_output=True, text=True)
    if result.returncode or not target.is_file():
        raise RuntimeError(f"openvaf failed on {source}\n{result.stdout}{result.stderr}")
    return target


def simulate(source, folder, devices=DEVICES):
    folder = Path(folder)
    osdi = compile_model(source, folder)
    netlist = schematic.write(folder / "cccii_p.spice")
    log = spice.run(deck(osdi, netlist, devices), "veriloga")
    found = spice.figures(log, figure_names(devices))
    return {device: {name[:-len(device) - 1]: value for name, value in found.items() if name.endswith("_" + device)}
            for device in devices}


def mismatches(model, cell):
    """Names of the figures in which the model misses the schematic; a missing figure raises KeyError."""
    found = []
    for io in CURRENTS:
        name = f"rx_io{io}"
        if not abs(model[name] / cell[name] - 1) <= RX_TOLERANCE:
            found.append(name)
    if not abs(model["alpha"] / cell["alpha"] - 1) <= ALPHA_TOLERANCE:
        found.append("alpha")
    if not model["alpha"] * cell["alpha"] > 0:
        found.append("iz_sign")
    if not 1 / RZ_FACTOR <= model["rz"] / cell["rz"] <= RZ_FACTOR:
        found.append("rz")
    if not abs(model["bw"] / cell["bw"] - 1) <= BW_TOLERANCE:
        found.append("bw")
    return found


def parameters(source):
    values = {name: float(value) for name, value in PARAMETER.findall(Path(source).read_text())}
    if not values:
        raise ValueError(f"no parameters in {source}")
    return values


def patched(fault, folder):
    """A copy of the model with one planted fault, patched as patch -p1 would in the tree."""
    folder = Path(folder)
    (folder / "veriloga").mkdir(parents=True)
    shutil.copy(MODEL, folder / "veriloga" / MODEL.name)
    result = subprocess.run(["patch", "-p1", "-i", str(FAULTS / fault)], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "veriloga" / MODEL.name


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    return simulate(MODEL, tmp_path_factory.mktemp("veriloga"))


def test_model_matches_the_schematic(figures):
    assert mismatches(figures["model"], figures["cell"]) == [], figures


def test_model_rx_at_20_ua_is_the_power_law(figures):
    values = parameters(MODEL)
    expected = values["rx0"] * 20 ** -values["rx_exp"]
    assert figures["model"]["rx_io20"] == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("fault, caught", [
    ("veriloga_rx_doubled.patch", ["rx_io2", "rx_io20", "rx_io50"]),
    ("veriloga_iz_reversed.patch", ["alpha", "iz_sign"]),
])
def test_planted_fault_fails_the_comparison(figures, tmp_path, fault, caught):
    # the transistor netlist does not change, so only the patched model is simulated again
    assert FAULTS.joinpath(fault).read_text().startswith("Deliberate test bug")
    model = simulate(patched(fault, tmp_path / "tree"), tmp_path, devices=("model",))["model"]
    assert mismatches(model, figures["cell"]) == caught


def test_parameters_are_those_the_fit_prints(tmp_path):
    rows = fit_veriloga.measure_all(schematic.write(tmp_path / "cccii_p.spice"))
    values = parameters(MODEL)
    for name, value in fit_veriloga.fit(rows).items():
        assert values[name] == pytest.approx(value, rel=1e-4), name


# the comparison itself

def matching(**changes):
    figures = {"rx_io2": 9000.0, "rx_io20": 1080.0, "rx_io50": 470.0, "alpha": 1.0, "rz": 3e9, "bw": 38e6}
    figures.update(changes)
    return figures


@pytest.mark.parametrize("name, inside, outside", [
    *[(f"rx_io{io}", ratio, ratio + step) for io in CURRENTS for ratio, step in ((1.24, 0.02), (0.76, -0.02))],
    ("alpha", 1.019, 1.021), ("alpha", 0.981, 0.979),
    ("rz", 1.49, 1.51), ("rz", 0.68, 0.66),
    ("bw", 1.29, 1.31), ("bw", 0.71, 0.69),
])
def test_each_limit_from_either_side(name, inside, outside):
    cell = matching()
    for model, reference in ((matching(**{name: cell[name] * inside}), cell),
                             (cell, matching(**{name: cell[name] / inside}))):
        assert mismatches(model, reference) == []
    for model, reference in ((matching(**{name: cell[name] * outside}), cell),
                             (cell, matching(**{name: cell[name] / outside}))):
        assert mismatches(model, reference) == [name]


def test_reversed_current_gain_is_caught_as_sign_and_gain():
    assert mismatches(matching(alpha=-1.0), matching()) == ["alpha", "iz_sign"]
    assert mismatches(matching(), matching(alpha=-1.0)) == ["alpha", "iz_sign"]


def test_garbled_figure_fails():
    assert mismatches(matching(rx_io20=math.nan), matching()) == ["rx_io20"]
    assert mismatches(matching(), matching(bw=math.nan)) == ["bw"]


def test_missing_figure_fails():
    model = matching()
    del model["rz"]
    with pytest.raises(KeyError):
        mismatches(model, matching())


def test_missing_openvaf_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RuntimeError, match="openvaf is not on PATH"):
        compile_model(MODEL, tmp_path)


def test_broken_source_fails_to_compile(tmp_path):
    source = tmp_path / "cccii_p.va"
    source.write_text(MODEL.read_text().replace("endmodule", ""))
    with pytest.raises(RuntimeError, match="openvaf failed"):
        compile_model(source, tmp_path)


def test_model_without_parameters_fails(tmp_path):
    source = tmp_path / "cccii_p.va"
    source.write_text("module cccii_p(a);\nendmodule\n")
    with pytest.raises(ValueError, match="no parameters"):
        parameters(source)


# the fit

def test_power_fit_recovers_a_power_law():
    currents = [2e-6, 20e-6, 50e-6]
    scale, exponent = fit_veriloga.power_fit(currents, [17e3 * (io / 1e-6) ** -0.9 for io in currents])
    assert scale == pytest.approx(17e3) and exponent == pytest.approx(0.9)


@pytest.mark.parametrize("currents, values", [
    ([20e-6], [1e3]), ([2e-6, 20e-6], [1e3]), ([2e-6, 20e-6], [1e3, 0.0]),
    ([0.0, 20e-6], [1e3, 2e3]), ([20e-6, 20e-6], [1e3, 2e3]),
])
def test_power_fit_refuses_bad_input(currents, values):
    with pytest.raises(ValueError):
        fit_veriloga.power_fit(currents, values)


def test_log_fit_recovers_a_diode():
    currents = [2e-6, 20e-6, 50e-6]
    level, slope = fit_veriloga.log_fit(currents, [0.4 + 0.08 * math.log(io / 1e-6) for io in currents])
    assert level == pytest.approx(0.4) and slope == pytest.approx(0.08)


def test_log_fit_refuses_one_current():
    with pytest.raises(ValueError):
        fit_veriloga.log_fit([20e-6, 20e-6], [0.6, 0.62])
