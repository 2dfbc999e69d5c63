# ----------------------------------------------------------------------------
# test_isolation.py : production gain and isolation steps
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from conftest import ngspice_time, write_table
from fanif_meas.isolation import TONE, figures, steps
from fanif_meas.waves import MeasurementError


def write_run(path, levels=(10e-3, 10e-6, 12e-3, 24e-6), lost=False, swapped=False):
    """Tester sequence with the given output tone in each 1 us step."""
    time = ngspice_time(4.1e-6, 0.25e-9)
    step = np.clip(((time - 0.1e-6) // 1e-6).astype(int), 0, 3)
    level = np.array(levels)[step]
    low = (time > 0.1e-6) & (time < 2.1e-6)
    high = time > 2.151e-6
    if lost:
        low &= time < 1.1e-6
    if swapped:
        low, high = high, low
    write_table(path, {"time": time, "v(out)": 3.1 + level * np.sin(2 * np.pi * TONE * time),
                       "v(xdut.enl)": np.where(low, 5.0, 0.0), "v(xdut.enh)": np.where(high, 5.0, 0.0)})


def values(path):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in figures(steps(path)))}


def test_known_isolation(tmp_path):
    write_run(tmp_path / "isolation")
    result = values(tmp_path / "isolation")
    assert result["iso_lb_db"] == pytest.approx(60.0, abs=0.05)
    assert result["iso_hb_db"] == pytest.approx(53.98, abs=0.05)


def test_bands_do_not_mix(tmp_path):
    write_run(tmp_path / "isolation", levels=(10e-3, 20e-6, 10e-3, 10e-6))
    result = values(tmp_path / "isolation")
    assert result["iso_lb_db"] == pytest.approx(53.98, abs=0.05)
    assert result["iso_hb_db"] == pytest.approx(60.0, abs=0.05)


@pytest.mark.parametrize("fault", ["lost", "swapped"])
def test_wrong_injector_fails(tmp_path, fault):
    write_run(tmp_path / "isolation", **{fault: True})
    with pytest.raises(MeasurementError):
        steps(tmp_path / "isolation")


def test_missing_file(tmp_path):
    with pytest.raises(MeasurementError):
        steps(tmp_path / "isolation")
