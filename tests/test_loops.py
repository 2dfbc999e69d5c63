# ----------------------------------------------------------------------------
# test_loops.py : loop gain reading and the broken bias copy
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from conftest import CASES, write_table
from fanif_meas import loops
from fanif_meas.waves import MeasurementError

SWEEP = np.logspace(0, 10, 401)


def two_pole(frequency, gain, first, second):
    return gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def notch(frequency, centre, zero_damping, pole_damping):
    s = 1j * frequency / centre
    return (s * s + 2 * zero_damping * s + 1) / (s * s + 2 * pole_damping * s + 1)


def bisect(function, low, high):
    """Root of a function that changes sign once between low and high."""
    for _ in range(200):
        middle = math.sqrt(low * high)
        if (function(middle) > 0) == (function(low) > 0):
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
# Poles at 1 kHz and p2, with the gain set so that |T| = 1 at fc:
# A = sqrt((1 + (fc/1k)^2)(1 + (fc/p2)^2)), PM = 180 - atan(fc/1k) - atan(fc/p2).
#   fc = p2 = 20 MHz:      PM = 180 - 89.99714 - 45      = 45.00286 deg
#   fc = 12 MHz, p2 = 48:  PM = 180 - 89.99523 - 14.03624 = 75.96853 deg
@pytest.mark.parametrize("crossing, second, margin", [(20e6, 20e6, 45.00286), (12e6, 48e6, 75.96853)])
def test_two_pole_margin(crossing, second, margin):
    gain = math.sqrt((1 + (crossing / 1e3) ** 2) * (1 + (crossing / second) ** 2))
    found, phase_margin = loops.last_crossing(SWEEP, two_pole(SWEEP, gain, 1e3, second))
    assert found == pytest.approx(crossing, rel=1e-3)
    assert phase_margin == pytest.approx(margin, abs=0.01)


def test_swapped_phase_is_not_a_margin():
    gain = math.sqrt((1 + (20e6 / 1e3) ** 2) * 2)
    _, phase_margin = loops.last_crossing(SWEEP, np.conj(two_pole(SWEEP, gain, 1e3, 20e6)))
    assert abs(phase_margin - 45.00286) > 90


def test_dip_is_read_at_the_last_crossing():
    """A notch at 20 kHz takes |T| below 0 dB and back, with its phase rising through it."""
    def gain(frequency):
        return two_pole(frequency, 10, 2e6, 40e6) * notch(frequency, 20e3, 0.1, 5)

    def level(frequency):
        return abs(gain(frequency)) - 1

    first = bisect(level, 1e3, 20e3)
    last = bisect(level, 1e6, 1e9)
    assert level(1.0) > 0 and level(20e3) < 0 and level(100e3) > 0
    first_margin = 180 + math.degrees(np.angle(gain(first)))
    last_margin = 180 + math.degrees(np.angle(gain(last)))
    assert abs(first_margin - last_margin) > 20

    found, phase_margin = loops.last_crossing(SWEEP, gain(SWEEP))
    assert found == pytest.approx(last, rel=1e-3)
    assert phase_margin == pytest.approx(last_margin, abs=0.01)


# ----------------------------------------------------------------------------
# Worst loop and band
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("first, second", [(71.0, 83.0), (83.0, 71.0)])
def test_figures_take_the_least_margin(first, second):
    found = {"vcg": {"lb": (17e6, first), "hb": (18e6, second)},
             "vbn": {"lb": (21e6, 92.0), "hb": (21e6, 92.5)},
             "diode": {"lb": (16e6, 88.4), "hb": (16e6, 88.4)}}
    lines = dict(line.split(" = ") for line in loops.figures(found))
    assert float(lines["pm_vcg_deg"]) == 71.0
    assert float(lines["f_vcg_mhz"]) == (17.0 if first < second else 18.0)
    assert float(lines["pm_vbn_deg"]) == 92.0
    assert float(lines["pm_min_deg"]) == 71.0


@pytest.mark.parametrize("order", [("vcg", "diode"), ("diode", "vcg")])
def test_least_margin_over_loops_in_either_order(order):
    margins = {"vcg": 64.0, "diode": 61.5}
    found = {loop: {"lb": (15e6, margins[loop]), "hb": (15e6, margins[loop] + 1)} for loop in order}
    lines = dict(line.split(" = ") for line in loops.figures(found))
    assert float(lines["pm_min_deg"]) == 61.5


# ----------------------------------------------------------------------------
# Refused inputs
# ----------------------------------------------------------------------------
def test_no_crossing_fails():
    with pytest.raises(MeasurementError, match="never falls"):
        loops.last_crossing(SWEEP, two_pole(SWEEP, 0.5, 1e3, 1e6))


def test_gain_above_0_db_at_the_end_fails():
    with pytest.raises(MeasurementError, match="end of the sweep"):
        loops.last_crossing(SWEEP[:200], two_pole(SWEEP[:200], 1e4, 1e3, 1e9))


def test_positive_feedback_fails():
    with pytest.raises(MeasurementError, match="not negative"):
        loops.last_crossing(SWEEP, -two_pole(SWEEP, 1e4, 1e3, 1e8))


@pytest.mark.parametrize("frequency, gain", [(SWEEP[::-1], two_pole(SWEEP, 1e4, 1e3, 1e8)),
                                             (SWEEP, np.full_like(SWEEP, np.nan, dtype=complex)),
                                             (SWEEP[:1], np.ones(1, dtype=complex))])
def test_garbled_gain_fails(frequency, gain):
    with pytest.raises(MeasurementError):
        loops.last_crossing(frequency, gain)


def sweep_file(path, gain):
    write_table(path, {"frequency": SWEEP, f"vr({loops.GATE})": np.ones_like(SWEEP), f"vi({loops.GATE})": np.zeros_like(SWEEP),
                       f"vr({loops.RETURN})": -gain.real, f"vi({loops.RETURN})": -gain.imag})


def test_band_margin_reads_a_run_folder(tmp_path):
    gain = math.sqrt((1 + (20e6 / 1e3) ** 2) * 2)
    sweep_file(tmp_path / "loop_lb", two_pole(SWEEP, gain, 1e3, 20e6))
    (tmp_path / "loop_values.txt").write_text("gate_dc_lb = 1.70322\nreturn_dc_lb = 1.70322\n")
    found, phase_margin = loops.band_margin(tmp_path, "lb")
    assert found == pytest.approx(20e6, rel=1e-3)
    assert phase_margin == pytest.approx(45.00286, abs=0.01)


def test_missing_sweep_fails(tmp_path):
    (tmp_path / "loop_values.txt").write_text("gate_dc_lb = 1.7\nreturn_dc_lb = 1.7\n")
    with pytest.raises(MeasurementError, match="no such file"):
        loops.band_margin(tmp_path, "lb")


def test_garbled_sweep_fails(tmp_path):
    sweep_file(tmp_path / "loop_lb", two_pole(SWEEP, 1e4, 1e3, 1e8))
    text = (tmp_path / "loop_lb").read_text().splitlines()
    text[100] = text[100].replace("e", "x", 1)
    (tmp_path / "loop_lb").write_text("\n".join(text) + "\n")
    (tmp_path / "loop_values.txt").write_text("gate_dc_lb = 1.7\nreturn_dc_lb = 1.7\n")
    with pytest.raises(MeasurementError, match="unreadable"):
        loops.band_margin(tmp_path, "lb")


@pytest.mark.parametrize("values", ["gate_dc_lb = 1.7\n", "gate_dc_lb = 1.7\nreturn_dc_lb = 1.6\n"])
def test_open_or_missing_dc_fails(tmp_path, values):
    sweep_file(tmp_path / "loop_lb", two_pole(SWEEP, 1e4, 1e3, 1e8))
    (tmp_path / "loop_values.txt").write_text(values)
    with pytest.raises(MeasurementError):
        loops.band_margin(tmp_path, "lb")


# ----------------------------------------------------------------------------
# Broken copy of the bias
# ----------------------------------------------------------------------------
def test_break_moves_one_gate_and_adds_the_source():
    text = loops.broken((CASES / "bias_loops.spice").read_text(), "XM39", "vcg")
    body = text[text.index(".subckt fanif_bias"):]
    body = body[:body.index(".ends")]
    assert "XM39 vcg loop_gate gt vss" in body
    assert "XM38 ga vcgr gt vss" in body
    assert "rloop_dc  vcg loop_gate 1e9" in body
    assert "eloop_return loop_return 0 vcg 0 1" in body
    assert text.count("loop_gate") == 3
    assert ".subckt fanif_selector" in text


@pytest.mark.parametrize("device, net, message", [("XM99", "vcg", "0 devices"), ("XM38", "vcg", "gate on vcg")])
def test_break_refuses_a_wrong_device(device, net, message):
    with pytest.raises(MeasurementError, match=message):
        loops.broken((CASES / "bias_loops.spice").read_text(), device, net)


def test_break_refuses_a_netlist_without_the_bias():
    text = (CASES / "bias_loops.spice").read_text().replace("fanif_bias", "fanif_other")
    with pytest.raises(MeasurementError, match="0 subckts"):
        loops.broken(text, "XM39", "vcg")
