# ----------------------------------------------------------------------------
# test_swing.py : 1 dB compression search and its single-level check
# ----------------------------------------------------------------------------
import numpy as np
import pytest
from scipy.optimize import brentq

from conftest import ngspice_time, write_table
from fanif_meas.hd3 import hd3_dbc, stage_figures
from fanif_meas.swing import TONE, p1db_vpp, steps
from fanif_meas.swing_mc import out_vpp
from fanif_meas.waves import MeasurementError

GAIN, LIMIT = 5.0, 0.6


def compressed(amplitude):
    """Output amplitude of a tanh limiter with small-signal gain GAIN."""
    return LIMIT * np.tanh(GAIN * amplitude / LIMIT)


def expected_vpp():
    ratio = brentq(lambda u: np.tanh(u) / u - 10 ** (-1 / 20), 0.01, 3)
    return 2 * LIMIT * np.tanh(ratio)


def test_p1db_of_a_limiter():
    amplitudes = np.geomspace(0.01, 0.4, 25)
    points = [(a, compressed(a)) for a in amplitudes]
    assert p1db_vpp(GAIN, points) == pytest.approx(expected_vpp(), rel=0.01)


def test_p1db_does_not_depend_on_order():
    amplitudes = np.geomspace(0.01, 0.4, 25)
    points = [(a, compressed(a)) for a in amplitudes]
    assert p1db_vpp(GAIN, points[::-1]) == pytest.approx(p1db_vpp(GAIN, points))


def test_p1db_needs_a_bracket():
    points = [(a, GAIN * a) for a in (0.01, 0.02, 0.04)]
    with pytest.raises(MeasurementError):
        p1db_vpp(GAIN, points)


def write_run(folder, amplitudes):
    time = ngspice_time(1.5e-6, 0.25e-9)
    lines = [f"gain = {GAIN}"]
    for index, amplitude in enumerate(amplitudes, 1):
        lines.append(f"amplitude_{index} = {amplitude}")
        wave = 1.6 + compressed(amplitude) * np.sin(2 * np.pi * TONE * time)
        write_table(folder / f"wave_{index}", {"time": time, "v(out)": wave})
    (folder / "steps.txt").write_text("\n".join(lines) + "\n")


def test_steps_from_files(tmp_path):
    write_run(tmp_path, np.geomspace(0.01, 0.4, 12))
    gain, points = steps(tmp_path)
    assert gain == GAIN
    assert p1db_vpp(gain, points) == pytest.approx(expected_vpp(), rel=0.02)


def test_steps_refuse_a_missing_wave(tmp_path):
    write_run(tmp_path, [0.05, 0.1, 0.2])
    (tmp_path / "wave_2").unlink()
    with pytest.raises(MeasurementError):
        steps(tmp_path)


def test_out_vpp(tmp_path):
    time = ngspice_time(1.5e-6, 0.25e-9)
    write_table(tmp_path / "wave", {"time": time, "v(out)": 1.6 + 0.41 * np.sin(2 * np.pi * TONE * time)})
    assert out_vpp(tmp_path) == pytest.approx(0.82, rel=1e-3)
    (tmp_path / "wave").write_text("time v(out)\n0 1\n")
    with pytest.raises(MeasurementError):
        out_vpp(tmp_path)


@pytest.mark.parametrize("third, expected", [(0.005, -40.0), (0.01, -33.98)])
def test_hd3(third, expected):
    time = ngspice_time(1.5e-6, 0.1e-9)
    wave = 3 + 0.5 * np.sin(2 * np.pi * TONE * time) + 0.02 * np.sin(4 * np.pi * TONE * time) \
        + third * np.sin(6 * np.pi * TONE * time + 1.0)
    assert hd3_dbc(time, wave) == pytest.approx(expected, abs=0.05)


def test_stage_figures(tmp_path):
    time = ngspice_time(1.5e-6, 0.1e-9)
    phase = 2 * np.pi * TONE * time
    common = 2.5 + 0.03 * np.sin(2 * phase)
    write_table(tmp_path / "wave", {
        "time": time,
        "v(xdut.outp)": common + 0.25 * np.sin(phase) + 0.0005 * np.sin(3 * phase),
        "v(xdut.outn)": common - 0.25 * np.sin(phase) - 0.0005 * np.sin(3 * phase),
        "v(xdut.xamp.dn)": 3.5 + 0.55 * np.sin(phase) + 0.011 * np.sin(3 * phase),
        "v(out)": 2.5 + 0.5 * np.sin(phase) + 0.0005 * np.sin(3 * phase),
    })
    figures = dict(line.split(" = ") for line in stage_figures(tmp_path))
    assert float(figures["hd3_cg_dbc"]) == pytest.approx(-53.98, abs=0.05)
    assert float(figures["hd3_pair_dbc"]) == pytest.approx(-33.98, abs=0.05)
    assert float(figures["hd3_dbc"]) == pytest.approx(-60.0, abs=0.05)


def test_stage_figures_refuse_a_missing_node(tmp_path):
    time = ngspice_time(1.5e-6, 0.1e-9)
    write_table(tmp_path / "wave", {"time": time, "v(out)": np.sin(2 * np.pi * TONE * time)})
    with pytest.raises(MeasurementError):
        stage_figures(tmp_path)
