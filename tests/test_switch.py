# ----------------------------------------------------------------------------
# test_switch.py : band switch-over figures
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from conftest import ngspice_time, write_table
from fanif_meas.switch import SOURCE, TONES, contributions, edges, figures, gain_settle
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
    write_table(tmp_path / "switch_both", {"time": time, "v(out)": 3 + own["lb"] + own["hb"], "v(sel_lb)": select_wave(time),
                                           "v(gain_hi)": gain_wave(time)})
    write_table(tmp_path / "switch_no_lb", {"time": time, "v(out)": 3 + own["hb"]})
    write_table(tmp_path / "switch_no_hb", {"time": time, "v(out)": 3 + own["lb"]})
    _, parts, _, gain = contributions(tmp_path)
    assert np.allclose(parts["lb"], own["lb"], atol=1e-9)
    assert np.allclose(gain, gain_wave(time))
    (tmp_path / "switch_no_hb").unlink()
    with pytest.raises(MeasurementError):
        contributions(tmp_path)


def test_contributions_need_gain_hi(tmp_path):
    time = ngspice_time(3e-6)
    own = own_parts(time)
    write_table(tmp_path / "switch_both", {"time": time, "v(out)": 3 + own["lb"] + own["hb"], "v(sel_lb)": select_wave(time)})
    write_table(tmp_path / "switch_no_lb", {"time": time, "v(out)": 3 + own["hb"]})
    write_table(tmp_path / "switch_no_hb", {"time": time, "v(out)": 3 + own["lb"]})
    with pytest.raises(MeasurementError):
        contributions(tmp_path)


# ----------------------------------------------------------------------------
# Gain change
# ----------------------------------------------------------------------------
GAIN_EDGE = 0.3e-6
GAIN_TAU = 20e-9


def gain_wave(time, edge=GAIN_EDGE, rising=False):
    """gain_hi high until the edge, or low until it when rising."""
    after = time >= edge
    return np.where(after != (not rising), 1.8, 0.0)


def with_gain_change(time, own, edge=GAIN_EDGE, tau=GAIN_TAU):
    """The band selected at the edge goes from 20 to 14 dB, its error decaying with tau from 0.5."""
    band = "lb" if edge < FALL or edge >= RISE else "hb"
    envelope = np.where(time < edge, 10 ** (6 / 20), 1 + 0.5 * np.exp(-(time - edge) / tau))
    changed = dict(own)
    changed[band] = own[band] * envelope
    return changed


def expected_settle(tau):
    """Window end, after the edge, of the first 100 ns window whose mean error is 0.1 dB."""
    limit = 10 ** (0.1 / 20) - 1
    start = tau * np.log(0.5 * tau * (1 - np.exp(-100e-9 / tau)) / (100e-9 * limit))
    return start + 100e-9


@pytest.mark.parametrize("tau", [20e-9, 40e-9])
def test_gain_settle_known_time(tau):
    time = ngspice_time(3e-6)
    own = with_gain_change(time, own_parts(time), tau=tau)
    line, = gain_settle(time, own, select_wave(time), gain_wave(time))
    name, value = line.split("=")
    assert name.strip() == "gain_settle_ns"
    assert float(value) == pytest.approx(expected_settle(tau) * 1e9, abs=6)


def test_gain_settle_counts_from_its_own_edge():
    time = ngspice_time(3e-6)
    own = with_gain_change(time, own_parts(time), 0.2e-6, tau=40e-9)
    early = values(gain_settle(time, own, select_wave(time), gain_wave(time, 0.2e-6)))
    # The tone changes at 0.2 us but gain_hi falls at 0.3 us: 100 ns less.
    late = values(gain_settle(time, own, select_wave(time), gain_wave(time, 0.3e-6)))
    assert early["gain_settle_ns"] - late["gain_settle_ns"] == pytest.approx(100, abs=6)


def test_gain_settle_on_the_band_then_selected():
    time = ngspice_time(3e-6)
    edge = 1.2e-6
    own = with_gain_change(time, own_parts(time), edge)
    result = values(gain_settle(time, own, select_wave(time), gain_wave(time, edge, rising=True)))
    # hb settles from its own band change at 1 us too, but with a 50 ns constant
    # that is done by 1.2 us, so only the gain change is seen.
    assert result["gain_settle_ns"] == pytest.approx(expected_settle(GAIN_TAU) * 1e9, abs=6)


@pytest.mark.parametrize("gain", ["none", "two"])
def test_gain_hi_needs_one_edge(gain):
    time = ngspice_time(3e-6)
    wave = np.zeros_like(time) if gain == "none" else np.where((time > 0.3e-6) & (time < 0.5e-6), 0.0, 1.8)
    with pytest.raises(MeasurementError):
        gain_settle(time, with_gain_change(time, own_parts(time)), select_wave(time), wave)


def test_slow_gain_change_reads_long():
    time = ngspice_time(3e-6)
    result = values(gain_settle(time, with_gain_change(time, own_parts(time), tau=150e-9), select_wave(time), gain_wave(time)))
    assert result["gain_settle_ns"] > 400
