# ----------------------------------------------------------------------------
# test_tester_windows.py : sequencer windows from test-mode runs
# ----------------------------------------------------------------------------
import math

import pytest

from fanif_meas import tester_windows
from fanif_meas.seq_bench import rtl_constants, step_window
from fanif_meas.tester_windows import (codes, condition_figures, constants, holds, mismatch_spread, read_output_dc,
                                       read_testmode, step_sigma_db, windows)
from fanif_meas.waves import MeasurementError

CONSTANTS = {"GAIN_LO": 100, "GAIN_HI": 200, "GAIN20_LO": 300, "GAIN20_HI": 400, "RATIO_LO": 3000,
             "RATIO_HI": 5000}


def write_run(folder, tag, lb, hb):
    path = folder / "spec" / "testmode" / tag
    path.mkdir(parents=True)
    (path / "post.log").write_text(f"gain_mission_db_lb = 14\ngain_test_db_lb = {lb}\ngain_test_db_hb = {hb}\n")


def rtl_text(values):
    lines = [f"  localparam logic [32:0] {name:9s} = 33'd{value:_};" for name, value in values.items()]
    return "module m;\n" + "\n".join(lines) + "\nendmodule\n"


# ----------------------------------------------------------------------------
# Tone and noise
# ----------------------------------------------------------------------------
def test_codes_known_answer():
    # 0.25 V times the 0.01021 ratio is 2.554 mV, 0.654 LSB, and 13.14 dB is 4.539 times that
    assert codes(13.14) == pytest.approx(2.966, abs=0.002)
    assert codes(19.14) / codes(13.14) == pytest.approx(10 ** (6 / 20), rel=1e-12)


def test_step_sigma_known_answer():
    # 0.014 LSB on tones of 3 and 6 LSB: hypot(0.00467, 0.00233) = 0.00522, 0.0453 dB
    assert step_sigma_db(3.0, 6.0) == pytest.approx(0.0453, abs=0.0002)
    assert step_sigma_db(6.0, 3.0) == step_sigma_db(3.0, 6.0)
    assert step_sigma_db(1.5, 3.0) == pytest.approx(2 * step_sigma_db(3.0, 6.0), rel=1e-12)


# ----------------------------------------------------------------------------
# Windows
# ----------------------------------------------------------------------------
def test_windows_take_the_extremes_in_either_order():
    low = {"lb14": 13.0, "hb14": 13.2, "lb20": 18.4, "step": 5.4}
    high = {"lb14": 15.1, "hb14": 15.3, "lb20": 21.5, "step": 6.2}
    for order in ((low, high), (high, low)):
        window = windows({f"c{index}": figures for index, figures in enumerate(order)})
        assert window["gain14"][0] == pytest.approx(math.floor(100 * (codes(12.7) - 0.07)) / 100)
        assert window["gain14"][1] == pytest.approx(math.ceil(100 * (codes(15.6) + 0.07)) / 100)
        assert window["gain20"][0] == pytest.approx(math.floor(100 * (codes(18.1) - 0.07)) / 100)
        assert window["gain20"][1] == pytest.approx(math.ceil(100 * (codes(21.8) + 0.07)) / 100)
        least, greatest = window["step"]
        assert least == pytest.approx(5.4 - 0.07 - 5 * step_sigma_db(window["gain14"][0], window["gain20"][0]))
        assert greatest == pytest.approx(6.2 + 0.07 + 5 * step_sigma_db(window["gain14"][1], window["gain20"][1]))
        assert least < 5.4 < 6.2 < greatest


def test_high_band_sets_the_window_when_it_is_lower():
    figures = {"a": {"lb14": 14.0, "hb14": 13.0, "lb20": 20.0, "step": 6.0}}
    assert windows(figures)["gain14"][0] == pytest.approx(math.floor(100 * (codes(12.7) - 0.07)) / 100)


def test_constants_known_answer():
    window = {"gain14": (2.83, 3.92), "gain20": (5.57, 7.90), "step": (5.5, 6.5)}
    # (5280 * 2.83)^2 = 223,275,317.76 and (5280 * 7.90)^2 = 1,739,890,944 exactly; 1024 * 10^0.55 = 3633.29
    # and 1024 * 10^0.65 = 4574.04, each taken outward
    assert constants(window) == {"GAIN_LO": 223_275_317, "GAIN_HI": 428_390_646, "GAIN20_LO": 864_924_572,
                                 "GAIN20_HI": 1_739_890_944, "RATIO_LO": 3633, "RATIO_HI": 4575}


def test_holds_names_each_short_end():
    assert holds(CONSTANTS, CONSTANTS) == []
    assert holds(CONSTANTS, CONSTANTS | {"GAIN_LO": 101, "RATIO_HI": 4999}) == ["GAIN_LO", "RATIO_HI"]
    assert holds(CONSTANTS, CONSTANTS | {"GAIN20_HI": 399, "RATIO_LO": 3001}) == ["GAIN20_HI", "RATIO_LO"]
    assert holds(CONSTANTS, CONSTANTS | {"GAIN_LO": 99, "GAIN_HI": 201}) == []


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def test_read_testmode_pairs_settings_and_samples(tmp_path):
    write_run(tmp_path, "tt_gain_0.0", 14.4, 14.3)
    write_run(tmp_path, "tt_gain_1.0", 20.3, 20.2)
    write_run(tmp_path, "tt_gain_0.0_sample_2", 14.5, 14.4)
    write_run(tmp_path, "tt_gain_1.0_sample_2", 20.45, 20.3)
    runs = read_testmode(tmp_path)
    assert sorted(runs) == [("14", 0), ("14", 2), ("20", 0), ("20", 2)]
    figures = condition_figures(runs)
    assert figures == pytest.approx({"lb14": 14.4, "hb14": 14.3, "lb20": 20.3, "step": 5.9})
    gains, step, samples = mismatch_spread(runs)
    assert gains == pytest.approx(0.15) and step == pytest.approx(0.05) and samples == 1


def test_read_testmode_refuses_a_lone_setting(tmp_path):
    write_run(tmp_path, "tt_gain_0.0", 14.4, 14.3)
    write_run(tmp_path, "tt_gain_1.0", 20.3, 20.2)
    write_run(tmp_path, "tt_gain_1.0_sample_1", 20.3, 20.2)
    with pytest.raises(MeasurementError, match="sample 1"):
        read_testmode(tmp_path)


def test_read_testmode_refuses_missing_and_garbled_runs(tmp_path):
    with pytest.raises(MeasurementError, match="no testmode run"):
        read_testmode(tmp_path)
    write_run(tmp_path, "tt_gain_0.0", 14.4, "x")
    with pytest.raises(MeasurementError, match="unreadable"):
        read_testmode(tmp_path)
    path = tmp_path / "spec" / "testmode" / "tt"
    path.mkdir()
    (path / "post.log").write_text("gain_test_db_lb = 1\n")
    with pytest.raises(MeasurementError):
        read_testmode(tmp_path)


def test_condition_needs_the_run_without_mismatch(tmp_path):
    write_run(tmp_path, "tt_gain_0.0_sample_1", 14.4, 14.3)
    write_run(tmp_path, "tt_gain_1.0_sample_1", 20.3, 20.2)
    with pytest.raises(MeasurementError, match="without mismatch"):
        condition_figures(read_testmode(tmp_path))


def test_mismatch_spread_needs_a_sample(tmp_path):
    write_run(tmp_path, "tt_gain_0.0", 14.4, 14.3)
    write_run(tmp_path, "tt_gain_1.0", 20.3, 20.2)
    with pytest.raises(MeasurementError, match="no sample"):
        mismatch_spread(read_testmode(tmp_path))


def test_read_output_dc(tmp_path):
    (tmp_path / "spec").mkdir()
    path = tmp_path / "spec" / "values.csv"
    path.write_text("row,where,value,unit,netlist\noutdc_low,tt lb=1.0 sample=1,1.2,V,schematic\n"
                    "outdc_high,tt lb=1.0 sample=1,0.5,V,schematic\noutdc_low,tt lb=1.0 sample=2,0.9,V,schematic\n")
    assert read_output_dc(tmp_path) == (0.9, 1.2)
    path.write_text("row,where,value,unit,netlist\noutdc_low,tt,high,V,schematic\n")
    with pytest.raises(MeasurementError, match="unreadable"):
        read_output_dc(tmp_path)
    path.write_text("row,where,value,unit,netlist\noutdc_high,tt,1.0,V,schematic\n")
    with pytest.raises(MeasurementError, match="no output DC"):
        read_output_dc(tmp_path)
    path.unlink()
    with pytest.raises(MeasurementError, match="no such file"):
        read_output_dc(tmp_path)


def test_sim_arguments():
    assert tester_windows.sim_arguments("ff_3v_hot") == "--corner ff_hot --at vdd=3 --at temp=85 --at vddl=1.62"
    assert tester_windows.sim_arguments("ss_5v_cold") == "--corner ss_cold --at vdd=5 --at temp=-40 --at vddl=1.98"
    for name in ("tt_mismatch", "nokit"):
        with pytest.raises(MeasurementError):
            tester_windows.sim_arguments(name)


# ----------------------------------------------------------------------------
# Sequencer constants
# ----------------------------------------------------------------------------
def test_rtl_constants_and_step_window(tmp_path):
    path = tmp_path / "seq.sv"
    path.write_text(rtl_text(CONSTANTS | {"RATIO_LO": 1024, "RATIO_HI": 10240}))
    assert rtl_constants(path) == CONSTANTS | {"RATIO_LO": 1024, "RATIO_HI": 10240}
    assert step_window(path) == pytest.approx((0.0, 10.0))


def test_rtl_constants_refuse_missing_and_repeated_values(tmp_path):
    path = tmp_path / "seq.sv"
    values = dict(CONSTANTS)
    del values["GAIN20_HI"]
    path.write_text(rtl_text(values))
    with pytest.raises(MeasurementError, match="GAIN20_HI"):
        rtl_constants(path)
    path.write_text(rtl_text(CONSTANTS) + rtl_text({"RATIO_LO": 1}))
    with pytest.raises(MeasurementError, match="RATIO_LO"):
        rtl_constants(path)
    with pytest.raises(MeasurementError, match="no such file"):
        rtl_constants(tmp_path / "none.sv")


def test_main_needs_both_arguments():
    with pytest.raises(SystemExit):
        tester_windows.main(["build/none"])
