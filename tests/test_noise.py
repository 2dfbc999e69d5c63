# ----------------------------------------------------------------------------
# test_noise.py : noise contributors and the input-referred figure
# ----------------------------------------------------------------------------
import math

import pytest

from conftest import CASES
from fanif_meas.noise import read, report
from fanif_meas.waves import MeasurementError


def figures(path, band="lb"):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in report(band, *read(path)))}


def test_known_contributors():
    result = figures(CASES / "contributors_small.txt")
    # sqrt(1e-18) per source leg, doubled for the differential source
    assert result["vn_lb_nv"] == pytest.approx(2.0)
    # groups scaled by 2e9 sqrt(in/out) = 0.4e9
    assert result["lb_cg_pairs_nv"] == pytest.approx(0.4e9 * math.sqrt(16e-18), rel=1e-3)
    assert result["lb_loads_nv"] == pytest.approx(0.4e9 * math.sqrt(5e-18), rel=1e-3)
    assert result["lb_tails_nv"] == pytest.approx(0.4e9 * math.sqrt(4e-18), rel=1e-3)
    # each device, its head and body added for a resistor
    assert result["lb_xsel_m2_nv"] == pytest.approx(0.4e9 * math.sqrt(6e-18), rel=1e-3)
    assert result["lb_xsel_r1_nv"] == pytest.approx(0.4e9 * math.sqrt(5e-18), rel=1e-3)


def replaced(tmp_path, old, new):
    text = (CASES / "contributors_small.txt").read_text().replace(old, new)
    (tmp_path / "case.txt").write_text(text)
    return tmp_path / "case.txt"


@pytest.mark.parametrize("old, new", [
    ("xm2.msky130_fd_pr__nfet_g5v0d10v5 = 6.0000000000e-18", "xm2.msky130_fd_pr__nfet_g5v0d10v5 = -6.0000000000e-18"),
    ("xm2.msky130_fd_pr__nfet_g5v0d10v5.id = 6.0000000000e-18", "xm2.msky130_fd_pr__nfet_g5v0d10v5.id = -nan"),
    ("onoise_spectrum = 2.5000000000e-17", "onoise_spectrum = 3.5000000000e-17"),
    ("inoise_spectrum = 1.0000000000e-18\n", ""),
    ("onoise_r.xdut.xsel.xr1.rhead = ", "onoise_q.xdut.xsel.xq1 = "),
    ("xm1.msky130_fd_pr__nfet_g5v0d10v5 = 1.0", "xm1.msky130_fd_pr__nfet_g5v0d10v5 = one"),
])
def test_refuses_bad_contributors(tmp_path, old, new):
    with pytest.raises(MeasurementError):
        read(replaced(tmp_path, old, new))


def test_unknown_instance_fails(tmp_path):
    path = replaced(tmp_path, "xdut.xbias.xm9", "xdut.xnew.xm9")
    with pytest.raises(MeasurementError):
        figures(path)


def test_missing_file(tmp_path):
    with pytest.raises(MeasurementError):
        read(tmp_path / "none.txt")
