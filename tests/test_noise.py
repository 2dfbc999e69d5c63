# ----------------------------------------------------------------------------
# test_noise.py : noise contributors and the input-referred figure
# ----------------------------------------------------------------------------
import math

import pytest

from conftest import CASES
from fanif_meas.noise import read, report, selector_kinds
from fanif_meas.waves import MeasurementError


def figures(path, band="lb", cells=CASES / "cells_small.spice"):
    lines = report(band, *read(path), selector_kinds(cells))
    return {name.strip(): float(value) for name, value in (line.split("=") for line in lines)}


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


def test_selector_grouped_by_model_and_length():
    kinds = selector_kinds(CASES / "cells_small.spice")
    assert kinds == {"xm1": "cg_pairs", "xm2": "cg_pairs", "xm5": "sinks", "xm9": "switches",
                     "xm11": "switches", "xr1": "loads"}


def test_extracted_selector_renumbered():
    kinds = selector_kinds(CASES / "cells_extracted.spice")
    assert kinds == {"x0": "cg_pairs", "x1": "cg_pairs", "x7": "sinks", "x12": "switches", "x13": "loads"}


@pytest.mark.parametrize("old, new", [
    ("l=1e-06", "l=2e-06"),
    ("sky130_fd_pr__res_high_po", "sky130_fd_pr__diode_pw2nd_05v5"),
    (".subckt fanif_selector", ".subckt fanif_other"),
])
def test_selector_netlist_that_cannot_be_grouped(tmp_path, old, new):
    path = tmp_path / "cells.spice"
    path.write_text((CASES / "cells_extracted.spice").read_text().replace(old, new))
    with pytest.raises(MeasurementError):
        selector_kinds(path)
    with pytest.raises(MeasurementError):
        selector_kinds(tmp_path / "none.spice")


def test_contributor_missing_from_selector_netlist(tmp_path):
    with pytest.raises(MeasurementError):
        figures(CASES / "contributors_small.txt", cells=CASES / "cells_extracted.spice")


@pytest.mark.parametrize("larger", ["xsel.xm1", "xamp.xm3"])
def test_worst_contributor_either_order(tmp_path, larger):
    text = (CASES / "contributors_small.txt").read_text()
    if larger == "xamp.xm3":
        text = text.replace("xamp.xm3.msky130_fd_pr__nfet_g5v0d10v5 = 4.0", "xamp.xm3.msky130_fd_pr__nfet_g5v0d10v5 = 24.0")
        text = text.replace("onoise_spectrum = 2.5", "onoise_spectrum = 4.5")
    (tmp_path / "case.txt").write_text(text)
    worst = [name for name in figures(tmp_path / "case.txt") if "_worst_" in name]
    group = "cg_pairs" if larger == "xsel.xm1" else "tails"
    assert worst == ["lb_worst_" + larger.replace(".x", "_") + "_nv", f"lb_worst_group_{group}_nv"]


def test_unknown_instance_fails(tmp_path):
    path = replaced(tmp_path, "xdut.xbias.xm9", "xdut.xnew.xm9")
    with pytest.raises(MeasurementError):
        figures(path)


def test_missing_file(tmp_path):
    with pytest.raises(MeasurementError):
        read(tmp_path / "none.txt")


# ----------------------------------------------------------------------------
# Degeneration units, gain switch and 20 dB names
# ----------------------------------------------------------------------------
def test_degeneration_units_and_gain_switch():
    result = figures(CASES / "contributors_amp.txt")
    # R10 (head and body) and R41 are RS units, R4 an RD unit, xlsg the gain_hi level shifter
    assert result["lb_amp_degeneration_nv"] == pytest.approx(0.4e9 * math.sqrt(4e-18), rel=1e-3)
    assert result["lb_amp_loads_nv"] == pytest.approx(0.4e9 * math.sqrt(3e-18), rel=1e-3)
    assert result["lb_gain_switch_nv"] == pytest.approx(0.4e9 * math.sqrt(6e-18), rel=1e-3)
    assert result["lb_control_nv"] == pytest.approx(0.4e9 * math.sqrt(1e-18), rel=1e-3)
    assert result["vn_lb_nv"] == pytest.approx(2.0)


def test_twenty_db_names():
    lines = report("hb", *read(CASES / "contributors_amp.txt"), selector_kinds(CASES / "cells_small.spice"), "20")
    names = [line.split("=")[0].strip() for line in lines]
    assert names[-1] == "vn20_hb_nv"
    assert "hb20_gain_switch_nv" in names and "hb20_xamp_m9_nv" in names
    assert not any(name.startswith("hb_") or name == "vn_hb_nv" for name in names)


def test_negative_gain_switch_refused(tmp_path):
    text = (CASES / "contributors_amp.txt").read_text()
    text = text.replace("xm9.msky130_fd_pr__nfet_g5v0d10v5 = 6.0", "xm9.msky130_fd_pr__nfet_g5v0d10v5 = -6.0")
    (tmp_path / "case.txt").write_text(text)
    with pytest.raises(MeasurementError):
        read(tmp_path / "case.txt")


@pytest.mark.parametrize("device", ["xr3", "xr1"])
def test_amplifier_resistor_below_the_units_fails(tmp_path, device):
    text = (CASES / "contributors_amp.txt").read_text().replace("xamp.xr41.", f"xamp.{device}.")
    (tmp_path / "case.txt").write_text(text)
    with pytest.raises(MeasurementError):
        figures(tmp_path / "case.txt")
