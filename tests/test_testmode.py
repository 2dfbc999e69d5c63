# ----------------------------------------------------------------------------
# test_testmode.py : test-mode gain against mission-mode gain
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from conftest import ngspice_time, write_table
from fanif_meas.testmode import OFF, RATIO, SOURCE_VPP, TONE, band, figures
from fanif_meas.waves import MeasurementError


def write_band(path, name, mission_db=14.0, test_db=14.0, swap=False, off_gate=0.0):
    time = ngspice_time(2e-6, 0.25e-9)
    tone = np.sin(2 * np.pi * TONE * time)
    test_on = time >= 1e-6
    mission = SOURCE_VPP * 10 ** (mission_db / 20)
    test = 0.2 * RATIO * 10 ** (test_db / 20)
    out = 3.1 + np.where(test_on, test, mission) * tone
    enable = np.where(test_on, 5.0, 0.0)
    on, off = ("v(xdut.enl)", "v(xdut.enh)") if (name == "lb") != swap else ("v(xdut.enh)", "v(xdut.enl)")
    pin = np.where(test_on, 0.2 * tone, 0.0)
    # 2 uA of DC into the pin through the 50 ohm source
    columns = {"time": time, "v(out)": out, "v(test_in)": pin, "v(tin_s)": pin + 100e-6, on: enable,
               off: np.zeros_like(time)}
    # Both pairs' sources held near 0.4 V, the p leg 30 mV lower, the deselected gate line at off_gate.
    for band_name, (gate, source_p, source_n) in OFF.items():
        deselected = band_name == name
        columns[gate] = np.full_like(time, off_gate if deselected else 1.5)
        columns[source_p] = np.full_like(time, 0.37) + (0 if deselected else 0.01 * tone)
        columns[source_n] = np.full_like(time, 0.40)
    write_table(path, columns)


def test_equal_gains(tmp_path):
    write_band(tmp_path / "testmode_lb", "lb")
    mission, test, off, drive = band(tmp_path / "testmode_lb", "lb")
    assert mission == pytest.approx(14.0, abs=0.01)
    assert test == pytest.approx(14.0, abs=0.01)
    assert off == pytest.approx(-0.37, abs=1e-3)
    assert drive == pytest.approx(2.0, rel=1e-3)


def test_error_and_difference_both_orders(tmp_path):
    write_band(tmp_path / "testmode_lb", "lb", test_db=15.0)
    write_band(tmp_path / "testmode_hb", "hb", mission_db=13.0, test_db=12.5)
    lb, hb = band(tmp_path / "testmode_lb", "lb"), band(tmp_path / "testmode_hb", "hb")
    result = {name.strip(): float(value) for name, value in (line.split("=") for line in figures({"lb": lb, "hb": hb}))}
    assert result["err_lb_db"] == pytest.approx(1.0, abs=0.02)
    assert result["err_hb_db"] == pytest.approx(0.5, abs=0.02)
    # (15 - 12.5) - (14 - 13)
    assert result["diff_err_db"] == pytest.approx(1.5, abs=0.03)
    swapped = {name.strip(): float(value) for name, value in (line.split("=") for line in figures({"hb": hb, "lb": lb}))}
    assert swapped["diff_err_db"] == pytest.approx(result["diff_err_db"])


@pytest.mark.parametrize("name, gate", [("lb", 1.5), ("hb", 0.6)])
def test_deselected_pair_gate_drive(tmp_path, name, gate):
    write_band(tmp_path / f"testmode_{name}", name, off_gate=gate)
    assert band(tmp_path / f"testmode_{name}", name)[2] == pytest.approx(gate - 0.37, abs=1e-3)


def test_nominal_ratio():
    # |100 - j15.92| ohm over |6579 - j7415| ohm
    assert 20 * math.log10(RATIO) == pytest.approx(-39.815, abs=0.005)


def test_wrong_injector_fails(tmp_path):
    write_band(tmp_path / "testmode_lb", "lb", swap=True)
    with pytest.raises(MeasurementError):
        band(tmp_path / "testmode_lb", "lb")


def test_missing_file(tmp_path):
    with pytest.raises(MeasurementError):
        band(tmp_path / "testmode_hb", "hb")
