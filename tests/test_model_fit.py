# ----------------------------------------------------------------------------
# test_model_fit.py : fitting functions of the model bench
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from conftest import ngspice_time
from fanif_meas import fit
from fanif_meas.waves import MeasurementError

SWEEP = np.logspace(6, np.log10(500e6), 109)
SHAPE = {"gain": 5.0, "fhp": 1.7e6, "fp1": 300e6, "fp2": 800e6}


# ----------------------------------------------------------------------------
# Frequency response
# ----------------------------------------------------------------------------
def test_response_fit_recovers_the_corners():
    result = fit.fit_response(SWEEP, fit.response(SWEEP, **SHAPE))
    for name, value in SHAPE.items():
        assert result[name] == pytest.approx(value, rel=0.01), name
    assert result["rms_db"] < 1e-3


def test_response_fit_orders_the_poles():
    swapped = fit.response(SWEEP, 5.0, 1.7e6, 800e6, 300e6)
    result = fit.fit_response(SWEEP, swapped)
    assert result["fp1"] == pytest.approx(300e6, rel=0.01)
    assert result["fp2"] == pytest.approx(800e6, rel=0.01)


def test_response_fit_follows_a_gain_step():
    raised = fit.response(SWEEP, **SHAPE) * 10 ** (0.7 / 20)
    lowered = fit.response(SWEEP, **SHAPE) * 10 ** (-0.7 / 20)
    assert fit.fit_response(SWEEP, raised)["gain"] == pytest.approx(5.0 * 10 ** (0.7 / 20), rel=1e-3)
    assert fit.fit_response(SWEEP, lowered)["gain"] == pytest.approx(5.0 * 10 ** (-0.7 / 20), rel=1e-3)


def test_response_fit_holds_a_given_corner():
    shape = {"gain": 10.2, "fhp": 1.7e6, "fp1": 220e6, "fp2": 650e6}
    result = fit.fit_response(SWEEP, fit.response(SWEEP, **shape), fhp=1.7e6)
    assert result["fhp"] == 1.7e6
    for name in ("gain", "fp1", "fp2"):
        assert result[name] == pytest.approx(shape[name], rel=0.01), name
    assert result["rms_db"] < 1e-3


def test_response_fit_refuses_a_held_corner_twice_too_high():
    shape = {"gain": 10.2, "fhp": 1.7e6, "fp1": 220e6, "fp2": 650e6}
    with pytest.raises(MeasurementError, match="rms"):
        fit.fit_response(SWEEP, fit.response(SWEEP, **shape), fhp=3.4e6)


@pytest.mark.parametrize("held", [0.0, -1.7e6, math.nan])
def test_response_fit_refuses_a_bad_held_corner(held):
    with pytest.raises(MeasurementError, match="held"):
        fit.fit_response(SWEEP, fit.response(SWEEP, **SHAPE), fhp=held)


def test_response_fit_refuses_a_notch():
    notched = fit.response(SWEEP, **SHAPE) * np.abs(1 - 0.95 * np.exp(-((np.log(SWEEP / 60e6)) / 0.2) ** 2))
    with pytest.raises(MeasurementError, match="rms"):
        fit.fit_response(SWEEP, notched)


@pytest.mark.parametrize("garble", ["nan", "order", "short", "zero", "range"])
def test_response_fit_refuses_garbled_sweeps(garble):
    frequency, value = SWEEP.copy(), fit.response(SWEEP, **SHAPE)
    if garble == "nan":
        value[40] = np.nan
    elif garble == "order":
        frequency = frequency[::-1]
    elif garble == "short":
        frequency, value = frequency[:5], value[:5]
    elif garble == "zero":
        value[3] = 0
    else:
        frequency, value = frequency[:60], value[:60]
    with pytest.raises(MeasurementError):
        fit.fit_response(frequency, value)


def test_deviation_and_shape_error():
    flat = np.full_like(SWEEP, 5.0)
    tilted = flat * 10 ** (np.where(SWEEP > 80e6, 0.5, 0.0) / 20)
    assert fit.deviation(SWEEP, tilted) == pytest.approx(0.5, abs=1e-9)
    assert fit.shape_error(SWEEP, tilted, flat) == pytest.approx(0.5, abs=1e-9)
    assert fit.shape_error(SWEEP, flat, tilted) == pytest.approx(0.5, abs=1e-9)
    assert fit.shape_error(SWEEP, tilted, flat, band=(10e6, 50e6)) == pytest.approx(0.0, abs=1e-12)


# ----------------------------------------------------------------------------
# Compression
# ----------------------------------------------------------------------------
LINEAR = np.array([0.1, 0.2, 0.3, 0.42, 0.55, 0.7, 0.85, 1.0, 1.2, 1.45, 1.75, 2.1])


def test_tanh_fundamental_limits():
    assert fit.tanh_fundamental(1e-4, 0.8)[0] == pytest.approx(1e-4, rel=1e-6)
    assert fit.tanh_fundamental(100.0, 0.8)[0] == pytest.approx(4 * 0.8 / math.pi, rel=0.01)


@pytest.mark.parametrize("vlim", [0.5, 0.8, 1.1])
def test_fit_vlim_recovers_vlim(vlim):
    measured = fit.tanh_fundamental(LINEAR, vlim)
    assert fit.fit_vlim(LINEAR, measured) == pytest.approx(vlim, rel=0.005)
    assert fit.p1db_vpp(LINEAR, measured) == pytest.approx(2 * fit.ONE_DB_DRIVE * vlim * 10 ** (-1 / 20), rel=0.005)


def test_one_db_drive_is_one_db():
    drive = fit.ONE_DB_DRIVE
    assert 20 * math.log10(fit.tanh_fundamental(drive, 1.0)[0] / drive) == pytest.approx(-1.0, abs=1e-6)


def test_compression_must_reach_1_db():
    with pytest.raises(MeasurementError, match="never"):
        fit.fit_vlim(LINEAR, fit.tanh_fundamental(LINEAR, 5.0))


@pytest.mark.parametrize("garble", ["nan", "falling", "short", "negative"])
def test_compression_refuses_garbled_steps(garble):
    linear, measured = LINEAR.copy(), fit.tanh_fundamental(LINEAR, 0.8)
    if garble == "nan":
        measured[2] = np.nan
    elif garble == "falling":
        linear = linear[::-1]
    elif garble == "short":
        linear, measured = linear[:2], measured[:2]
    else:
        measured[4] = -measured[4]
    with pytest.raises(MeasurementError):
        fit.fit_vlim(linear, measured)


# ----------------------------------------------------------------------------
# Band switch-over
# ----------------------------------------------------------------------------
def arriving(time, edge, tau, tail, frequency=20e6):
    gain = np.where(time >= edge, fit.envelope(time - edge, tau, tail), 0.0)
    return 0.1 * gain * np.sin(2 * np.pi * frequency * time + 0.3) + 2e-3 * (time - edge) / 1e-6


@pytest.mark.parametrize("tau, tail", [(70e-9, 0.3), (35e-9, 0.5)])
def test_switch_fit_recovers_tau_and_tail(tau, tail):
    time = ngspice_time(1.4e-6)
    found = fit.fit_switch(time, arriving(time, 0.2e-6, tau, tail), 20e6, 0.2e-6, 0.8e-6)
    assert found == pytest.approx((tau, tail), rel=0.02)


def test_switch_fit_needs_the_right_tone():
    time = ngspice_time(1.4e-6)
    with pytest.raises(MeasurementError):
        fit.fit_switch(time, arriving(time, 0.2e-6, 70e-9, 0.3, frequency=30e6), 20e6, 0.2e-6, 0.8e-6)


def test_settle_time_known_answer():
    # 0.3 exp(-t/70 ns) falls to 1 - 10^(-0.1/20) after 70 ns * ln(0.3/0.011447)
    assert fit.settle_time(70e-9, 0.3) == pytest.approx(228.7e-9, rel=1e-3)
    assert fit.settle_time(70e-9, 0.005) == 0.0


# ----------------------------------------------------------------------------
# Choices over bands
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("values, name", [({"lb": 0.2, "hb": 0.7}, "hb"), ({"lb": 0.7, "hb": 0.2}, "lb")])
def test_worst_picks_the_largest_in_either_order(values, name):
    assert fit.worst(values) == (name, 0.7)
    assert fit.worst(values, lowest=True) == ({"lb": "hb", "hb": "lb"}[name], 0.2)


def test_worst_refuses_nothing_and_nan():
    with pytest.raises(MeasurementError):
        fit.worst({})
    with pytest.raises(MeasurementError):
        fit.worst({"lb": 0.1, "hb": math.nan})
