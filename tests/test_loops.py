import math

import pytest

from crocus import spice
from crocus.cccii import loops, schematic

POINT = ("tt", 125, 1.95, 2e-6)


def two_poles(gain, first, second, frequency):
    """Hand value of T = gain / ((1 + jf/first)(1 + jf/second)): magnitude and phase in degrees."""
    value = gain / complex(1, frequency / first) / complex(1, frequency / second)
    return abs(value), math.degrees(math.atan2(value.imag, value.real))


def test_margin_of_two_poles_is_the_hand_value():
    # gain 1000, poles at 1 kHz and 1 MHz: |T| = 1 at 786.2 kHz, where the phase is -128.1 degrees
    unity = 786.2e3
    magnitude, phase = two_poles(1000, 1e3, 1e6, unity)
    assert magnitude == pytest.approx(1, abs=1e-3)
    low, sign, found, degrees = loops.margin({"t_low": 1000, "ph_low": -0.06, "fu": unity, "ph_fu": phase})
    assert (low, sign, found) == (1000, "+", unity)
    assert degrees == pytest.approx(180 - 90 + math.degrees(math.atan(1e3 / unity)) - math.degrees(math.atan(0.7862)),
                                    abs=0.01)
    assert degrees == pytest.approx(51.9, abs=0.1)


@pytest.mark.parametrize("phase, expected", [(-128.1, 51.9), (231.9, 51.9), (-231.9, 51.9), (128.1, 51.9),
                                             (-179.0, 1.0), (181.0, 1.0)])
def test_margin_is_the_angle_to_minus_one_in_either_sense(phase, expected):
    figures = {"t_low": 40, "ph_low": 180, "fu": 1e6, "ph_fu": phase}
    assert loops.margin(figures)[3] == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("start, sign", [(0.3, "+"), (-44, "+"), (179.7, "-"), (-181, "-"), (136, "-")])
def test_sign_at_one_hz(start, sign):
    assert loops.margin({"t_low": 40, "ph_low": start, "fu": 1e6, "ph_fu": -120})[1] == sign


@pytest.mark.parametrize("figures", [
    {"t_low": 40, "ph_low": 0, "fu": 1e6},
    {"t_low": 40, "ph_low": 0, "fu": float("nan"), "ph_fu": -120},
    {"t_low": 1.0, "ph_low": 0, "fu": 1e6, "ph_fu": -120},
    {"t_low": 40, "ph_low": 0, "fu": 1e9, "ph_fu": -120},
    {"t_low": 40, "ph_low": 0, "fu": 1, "ph_fu": -120},
    {"t_low": 40, "ph_low": 46, "fu": 1e6, "ph_fu": -120},
    {"t_low": 40, "ph_low": -134, "fu": 1e6, "ph_fu": -120},
], ids=["missing", "nan", "gain_one", "unity_at_top", "unity_at_bottom", "phase_46", "phase_134"])
def test_unusable_figures_fail(figures):
    with pytest.raises(loops.LoopError):
        loops.margin(figures)


def test_just_above_unity_gain_and_inside_the_sweep_passes():
    assert loops.margin({"t_low": 1.001, "ph_low": 0, "fu": 1.001, "ph_fu": -120})[3] == pytest.approx(60)


def test_every_amplifier_has_a_loop():
    amplifiers = {device.name[:-2] for device in schematic.devices() if device.name.endswith("LA")}
    assert set(loops.loops()) == amplifiers
    assert loops.loops()["AR"] == ("pbd", "AR_m", "AR_t")


def test_break_finds_the_device_in_either_order_of_drain_and_source():
    schematic_form = ".subckt cccii_p a\nXARA AR_m pbd AR_t vss nfet W=1\nXARB pb d1 AR_t vss nfet W=1\n.ends\n"
    extracted_form = ".subckt cccii_p a\nX7 ar_t pbd ar_m vss nfet w=1\nX8 pb d1 ar_t vss nfet w=1\n.ends\n"
    for text in (schematic_form, extracted_form):
        lines = loops.broken(text, "AR").lower().splitlines()
        assert sum("pbd_brk" in line for line in lines) == 2
        assert lines[-2] == "vloop_ar pbd_brk pbd dc 0 ac 1" and lines[-1] == ".ends"


@pytest.mark.parametrize("text", [".subckt cccii_p a\nXARB pb d1 AR_t vss nfet W=1\n.ends\n",
                                  ".subckt cccii_p a\nXARA AR_m pbd AR_t vss nfet W=1\n", ""],
                         ids=["device_missing", "no_ends", "empty"])
def test_break_without_its_device_or_end_fails(text):
    with pytest.raises(loops.LoopError):
        loops.broken(text, "AR")


def test_gain_at_one_hz_equals_the_dc_sweep(tmp_path):
    """Second simulation: the ac return ratio of AR at 1 Hz against a dc sweep of the same source."""
    netlist = schematic.write(tmp_path / "cccii_p.spice")
    low, sign, unity, degrees = loops.measure(netlist, "AR", *POINT, tmp_path)
    corner, temp, vdd, io = POINT
    dc = loops.deck((tmp_path / "AR.spice").resolve(), "AR", *POINT).split(".control")[0] + "\n".join([
        ".control", "dc v.xdut.vloop_AR -1m 1m 2m",
        "let a = v(xdut.pbd)", "let b = v(xdut.pbd_brk)", "let t_dc = -(a[1] - a[0]) / (b[1] - b[0])",
        "print t_dc", ".endc", ".end", ""])
    t_dc = spice.figures(spice.run(dc, "loop_dc"), ["t_dc"])["t_dc"]
    assert (1 if sign == "+" else -1) * low == pytest.approx(t_dc, rel=0.05), (sign, low, t_dc)
