# ----------------------------------------------------------------------------
# test_powerup.py : settling after power-up
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from conftest import ngspice_time
from fanif_meas.powerup import HIGH, LOW, band_change, settle, supplies_up
from fanif_meas.waves import MeasurementError


def ramp(time, start, stop, level):
    return level * np.clip((time - start) / (stop - start), 0, 1)


@pytest.mark.parametrize("vdd_start, vddl_start", [(0.2e-6, 1.5e-6), (1.5e-6, 0.2e-6)])
def test_later_supply_either_order(vdd_start, vddl_start):
    time = ngspice_time(8e-6, 1e-9)
    up = supplies_up(time, ramp(time, vdd_start, vdd_start + 1e-6, 3.0), ramp(time, vddl_start, vddl_start + 1e-6, 1.62))
    assert up == pytest.approx(2.4e-6, abs=2e-9)


def test_supply_that_stays_down_fails():
    time = ngspice_time(8e-6, 1e-9)
    with pytest.raises(MeasurementError):
        supplies_up(time, ramp(time, 0.2e-6, 1.2e-6, 3.0), np.zeros_like(time))


def test_settle_known_time():
    time = ngspice_time(8e-6, 0.25e-9)
    start = 2.4e-6
    after = np.clip(time - start, 0, None)
    # The other band decays 40 dB in 2 us and the selected one is at level from 1 us on.
    selected = 0.1 * np.where(time > start + 1e-6, 1.0, 0.5)
    other = 0.1 * np.exp(-after * np.log(100) / 2e-6)
    out = 3 + selected * np.sin(2 * np.pi * LOW * time) + other * np.sin(2 * np.pi * HIGH * time)
    assert settle(time, out, start, time[-1], 0.1) * 1e6 == pytest.approx(2.0, abs=0.12)


def test_steady_tone_low_against_prediction_fails():
    # A bias core stuck at a low current: steady, clean, and 15 dB below the AC prediction.
    time = ngspice_time(8e-6, 0.25e-9)
    out = 3 + 0.1 * 10 ** (-15 / 20) * np.sin(2 * np.pi * LOW * time)
    with pytest.raises(MeasurementError):
        settle(time, out, 2.4e-6, time[-1], 0.1)
    assert settle(time, out, 2.4e-6, time[-1], 0.1 * 10 ** (-15 / 20)) * 1e6 == pytest.approx(0.1, abs=0.02)


@pytest.mark.parametrize("level_db, settles", [(-0.4, True), (0.4, True), (-0.7, False), (0.7, False)])
def test_prediction_window_both_sides(level_db, settles):
    time = ngspice_time(6e-6, 0.25e-9)
    out = 3 + 0.1 * 10 ** (level_db / 20) * np.sin(2 * np.pi * LOW * time)
    if settles:
        assert settle(time, out, 2e-6, time[-1], 0.1) < 0.2e-6
    else:
        with pytest.raises(MeasurementError):
            settle(time, out, 2e-6, time[-1], 0.1)


def test_missing_prediction_fails():
    time = ngspice_time(4e-6, 0.25e-9)
    out = 3 + 0.1 * np.sin(2 * np.pi * LOW * time)
    for expected in (0.0, float("nan")):
        with pytest.raises(MeasurementError):
            settle(time, out, 1e-6, time[-1], expected)


def test_settle_after_a_band_change():
    time = ngspice_time(10e-6, 0.25e-9)
    after = time > 8e-6
    # The high band comes up 1 us after the change, and the low band is gone at once.
    high = 0.1 * np.where(time > 9e-6, 1.0, 0.5) * after
    out = 3 + 0.1 * np.sin(2 * np.pi * LOW * time) * ~after + high * np.sin(2 * np.pi * HIGH * time)
    assert settle(time, out, 8e-6, time[-1], 0.1, HIGH, LOW) * 1e6 == pytest.approx(1.0, abs=0.12)
    assert settle(time, out, 2e-6, 8e-6, 0.1) * 1e6 < 0.12


@pytest.mark.parametrize("fall", [8e-6, 6e-6])
def test_band_change_time(fall):
    time = ngspice_time(10e-6, 1e-9)
    select = 1.8 * ((time > 2e-6) & (time < fall))
    assert band_change(time, select) == pytest.approx(fall, abs=1.1e-9)
    with pytest.raises(MeasurementError):
        band_change(time, 1.8 * (time > 2e-6))
