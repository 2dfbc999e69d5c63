# ----------------------------------------------------------------------------
# test_waves.py : wrdata reading and tone fits
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from conftest import ngspice_time, write_table
from fanif_meas.waves import MeasurementError, db, read_table, read_values, tones


def test_tones_known_amplitudes_with_drift():
    time = ngspice_time(1e-6)
    wave = 1.5 + 0.2 * time / 1e-6 + 0.3 * np.sin(2 * np.pi * 20e6 * time + 0.4) + 0.05 * np.cos(2 * np.pi * 30e6 * time)
    first, second = tones(time, wave, [20e6, 30e6], 0.5e-6, 0.6e-6)
    assert first == pytest.approx(0.3, rel=2e-3)
    assert second == pytest.approx(0.05, rel=2e-2)


def test_tones_keep_order_of_frequencies():
    time = ngspice_time(1e-6)
    wave = 0.3 * np.sin(2 * np.pi * 20e6 * time) + 0.05 * np.sin(2 * np.pi * 30e6 * time)
    high, low = tones(time, wave, [30e6, 20e6], 0.5e-6, 0.6e-6)
    assert (high, low) == (pytest.approx(0.05, rel=2e-2), pytest.approx(0.3, rel=2e-3))


def test_window_outside_run_fails():
    time = ngspice_time(1e-6)
    with pytest.raises(MeasurementError):
        tones(time, np.sin(time), [20e6], 0.95e-6, 1.05e-6)


def test_db_refuses_zero():
    assert db(10.0) == pytest.approx(20.0)
    with pytest.raises(MeasurementError):
        db(0.0)


def test_read_table(tmp_path):
    write_table(tmp_path / "wave", {"time": np.array([0.0, 1.0, 2.0]), "v(out)": np.array([1.0, 2.0, 3.0])})
    table = read_table(tmp_path / "wave", ["time", "v(out)"])
    assert list(table["v(out)"]) == [1.0, 2.0, 3.0]


@pytest.mark.parametrize("text", ["time v(out)\n0 1\n1 x\n2 3\n", "time v(out)\n0 1\n1 2 3\n2 3\n",
                                  "time v(out)\n0 1\n1 nan\n2 3\n", "time\n0\n1\n2\n", ""])
def test_read_table_refuses_garbled(tmp_path, text):
    (tmp_path / "wave").write_text(text)
    with pytest.raises(MeasurementError):
        read_table(tmp_path / "wave", ["time", "v(out)"])


def test_read_table_missing(tmp_path):
    with pytest.raises(MeasurementError):
        read_table(tmp_path / "wave", ["time"])


def test_read_values(tmp_path):
    (tmp_path / "steps.txt").write_text("gain = 5.2\namplitude_1 = 0.1\n")
    assert read_values(tmp_path / "steps.txt") == {"gain": 5.2, "amplitude_1": 0.1}
    (tmp_path / "bad.txt").write_text("gain = five\n")
    with pytest.raises(MeasurementError):
        read_values(tmp_path / "bad.txt")
    with pytest.raises(MeasurementError):
        read_values(tmp_path / "none.txt")
