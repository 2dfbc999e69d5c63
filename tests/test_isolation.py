# ----------------------------------------------------------------------------
# test_isolation.py : production gain and isolation steps
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from conftest import ngspice_time, write_table
from fanif_meas.isolation import TONE, figures, steps
from fanif_meas.waves import MeasurementError


def write_run(path, levels=(10e-3, 12e-3, 10e-6, 24e-6), lost=False, swapped=False):
    """Sequencer order with the given output tone in each 1 us step: gain lb, gain hb,
    isolation lb, isolation hb, with test_en low for 0.1 us at each step."""
    time = ngspice_time(4e-6, 0.25e-9)
    step = np.clip((time // 1e-6).astype(int), 0, 3)
    level = np.array(levels)[step]
    enabled = (time % 1e-6) > 0.1e-6
    low = enabled & np.isin(step, [0, 2])
    high = enabled & np.isin(step, [1, 3])
    if lost:
        low &= step < 2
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
    write_run(tmp_path / "isolation", levels=(10e-3, 10e-3, 20e-6, 10e-6))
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
