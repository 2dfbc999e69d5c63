# ----------------------------------------------------------------------------
# test_testmode.py : test-mode gain against mission-mode gain
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from conftest import ngspice_time, write_table
from fanif_meas.testmode import CURRENTS, RATIO, SOURCE_VPP, TONE, band, figures
from fanif_meas.waves import MeasurementError


def write_band(path, name, mission_db=14.0, test_db=14.0, swap=False):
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
    columns |= {column: np.full_like(time, 1e-12) for column in CURRENTS.values()}
    write_table(path, columns)


def test_equal_gains(tmp_path):
    write_band(tmp_path / "testmode_lb", "lb")
    mission, test, off, drive = band(tmp_path / "testmode_lb", "lb")
    assert mission == pytest.approx(14.0, abs=0.01)
    assert test == pytest.approx(14.0, abs=0.01)
    assert off == pytest.approx(2e-6, rel=0.01)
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
