# ----------------------------------------------------------------------------
# test_switch.py : band switch-over figures
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from conftest import ngspice_time, write_table
from fanif_meas.switch import SOURCE, TONES, contributions, edges, figures
from fanif_meas.waves import MeasurementError

FALL, RISE = 1.0e-6, 2.0e-6
TAU = 50e-9


def select_wave(time, first_high=True):
    high = (time < FALL) | (time >= RISE)
    return np.where(high if first_high else ~high, 1.8, 0.0)


def own_parts(time, gains_db=(14.0, 14.0, 14.0)):
    """Each band's contribution: on with the given gain in its windows, settling with TAU."""
    level = [SOURCE * 10 ** (gain / 20) for gain in gains_db]
    lb = np.where(time < FALL, level[0], 0.0) + np.where(time >= RISE, level[2] * (1 - 0.5 * np.exp(-(time - RISE) / TAU)), 0.0)
    hb = np.where((time >= FALL) & (time < RISE), level[1] * (1 - 0.5 * np.exp(-(time - FALL) / TAU)), 0.0)
    return {"lb": lb * np.sin(2 * np.pi * TONES["lb"] * time) + 1e-6 * np.sin(2 * np.pi * TONES["lb"] * time),
            "hb": hb * np.sin(2 * np.pi * TONES["hb"] * time) + 1e-6 * np.sin(2 * np.pi * TONES["hb"] * time)}


def values(lines):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in lines)}


def test_edges_and_bands():
    time = ngspice_time(3e-6)
    first, found = edges(time, select_wave(time))
    assert first == "lb"
    assert [band for _, band in found] == ["hb", "lb"]
    assert [edge for edge, _ in found] == [pytest.approx(FALL, abs=0.3e-9), pytest.approx(RISE, abs=0.3e-9)]


def test_swapped_edges_swap_bands():
    time = ngspice_time(3e-6)
    first, found = edges(time, select_wave(time, first_high=False))
    assert first == "hb"
    assert [band for _, band in found] == ["lb", "hb"]


def test_edges_need_a_swing():
    time = ngspice_time(3e-6)
    with pytest.raises(MeasurementError):
        edges(time, np.zeros_like(time))


def test_gain_settle_and_old_band():
    time = ngspice_time(3e-6)
    result = values(figures(time, own_parts(time), select_wave(time)))
    assert result["gain_err_db"] == pytest.approx(0.0, abs=0.02)
    # 0.5 exp(-t/TAU) falls to 0.1 dB after 3.77 TAU; one window later it is seen.
    assert 185 <= result["settle_ns"] <= 300
    assert result["old_lb_edge1_200ns_db"] < -90


@pytest.mark.parametrize("gains", [(12.0, 15.5, 14.0), (15.5, 14.0, 12.0)])
def test_gain_error_is_the_worst_window(gains):
    time = ngspice_time(3e-6)
    result = values(figures(time, own_parts(time, gains), select_wave(time)))
    assert result["gain_err_db"] == pytest.approx(2.0, abs=0.02)


def test_contributions_from_files(tmp_path):
    time = ngspice_time(3e-6)
    own = own_parts(time)
    write_table(tmp_path / "switch_both", {"time": time, "v(out)": 3 + own["lb"] + own["hb"], "v(sel_lb)": select_wave(time)})
    write_table(tmp_path / "switch_no_lb", {"time": time, "v(out)": 3 + own["hb"]})
    write_table(tmp_path / "switch_no_hb", {"time": time, "v(out)": 3 + own["lb"]})
    _, parts, _ = contributions(tmp_path)
    assert np.allclose(parts["lb"], own["lb"], atol=1e-9)
    (tmp_path / "switch_no_hb").unlink()
    with pytest.raises(MeasurementError):
        contributions(tmp_path)
