# ----------------------------------------------------------------------------
# test_model_bench.py : readers, fit and comparison of the model bench
# ----------------------------------------------------------------------------
import re

import numpy as np
import pytest

from conftest import ngspice_time, write_table
from fanif_meas import fit, model
from fanif_meas.waves import MeasurementError

SWEEP = np.logspace(6, np.log10(500e6), 109)
SHAPES = {"lb": (5.0, 1.7e6, 400e6, 450e6), "hb": (5.1, 1.8e6, 380e6, 500e6)}
# The 20 dB setting keeps each band's high-pass corner
SHAPES20 = {"lb": (10.2, 1.7e6, 220e6, 650e6), "hb": (10.0, 1.8e6, 230e6, 610e6)}
LINEAR_INPUTS = np.array([0.02, 0.04, 0.06, 0.084, 0.11, 0.14, 0.17, 0.2, 0.24, 0.29, 0.35, 0.42])


# ----------------------------------------------------------------------------
# Synthetic runs
# ----------------------------------------------------------------------------
def control_waves(time):
    """sel_lb, test_en and gain_hi of steps.sp."""
    select = np.where((time < 1.6e-6) | ((time >= 3.25e-6) & (time < 4.92e-6)), 1.8, 0.0)
    low = ((time >= 2.4e-6) & (time < 2.45e-6)) | ((time >= 4.05e-6) & (time < 4.1e-6)) | ((time >= 4.9e-6) & (time < 4.95e-6))
    enable = np.where((time >= 0.8e-6) & ~low, 1.8, 0.0)
    high = np.where(time >= 4.05e-6, 1.8, 0.0)
    return select, enable, high


def step_levels(kinj=(0.0104, 0.0105), kinj20=(0.0102, 0.0101), iso=(5e-4, 8e-4), leak=2.5e-5):
    """Output tone of each step for 0.2 V peak on test_in."""
    gains = [abs(fit.response(20e6, *SHAPES[band])) for band in ("lb", "hb")]
    gains20 = [abs(fit.response(20e6, *SHAPES20[band])) for band in ("lb", "hb")]
    test = [0.2 * gains[0] * kinj[0], 0.2 * gains[1] * kinj[1]]
    return {"leak": 0.2 * leak, "gain_lb": test[0], "iso_lb": test[0] * iso[0], "gain_hb": test[1], "iso_hb": test[1] * iso[1],
            "gain20_lb": 0.2 * gains20[0] * kinj20[0], "gain20_hb": 0.2 * gains20[1] * kinj20[1]}


def steps_wave(time, levels):
    stimulus = 0.2 * np.sin(2 * np.pi * 20e6 * time)
    output = np.full_like(time, 3.0)
    for step, (start, stop) in model.STEPS.items():
        inside = (time >= start - 0.35e-6) & (time < stop)
        output += np.where(inside, levels[step], 0.0) * np.sin(2 * np.pi * 20e6 * time + 0.4)
    select, enable, high = control_waves(time)
    return {"time": time, "v(out)": output, "v(test_in)": stimulus, "v(sel_lb)": select, "v(test_en)": enable,
            "v(gain_hi)": high}


def switch_found(taus=(60e-9, 80e-9), tails=(0.3, 0.3)):
    time = ngspice_time(1.4e-6)
    select = np.where((time < 0.2e-6) | (time >= 0.8e-6), 1.8, 0.0)
    hb = np.where((time >= 0.2e-6) & (time < 0.8e-6), fit.envelope(time - 0.2e-6, taus[0], tails[0]), 0.0)
    lb = np.where(time < 0.2e-6, 1.0, 0.0) + np.where(time >= 0.8e-6, fit.envelope(time - 0.8e-6, taus[1], tails[1]), 0.0)
    own = {"lb": 0.1 * lb * np.sin(2 * np.pi * 20e6 * time), "hb": 0.1 * hb * np.sin(2 * np.pi * 30e6 * time)}
    return time, own, select


def synthetic(vlims=(0.9, 1.0), noises=(3.2e-9, 3.6e-9), noises20=(2.9e-9, 2.7e-9), leaks=(4e-3, 5e-3),
              leaks20=(8e-3, 1e-2), taus=(60e-9, 80e-9), gain_shift_db=(0.0, 0.0), gain20_shift_db=(0.0, 0.0)):
    """Measurements of one run folder; each pair is (lb, hb)."""
    found = {"out_dc": {"out_dc_lb": 3.03, "out_dc_hb": 3.01}}
    settings = {"": (SHAPES, gain_shift_db, leaks, noises), "20": (SHAPES20, gain20_shift_db, leaks20, noises20)}
    for index, band in enumerate(("lb", "hb")):
        for setting, (shapes, shift, leak, noise) in settings.items():
            scale = 10 ** (shift[index] / 20)
            found[f"response{setting}_{band}"] = (SWEEP, fit.response(SWEEP, *shapes[band]) * scale)
            found[f"gain{setting}_{band}"] = fit.response(50e6, *shapes[band]) * scale
            found[f"leak{setting}_{band}"] = leak[index]
            found[f"noise{setting}_{band}"] = noise[index]
        gain = abs(fit.response(20e6, *SHAPES[band]))
        found[f"compression_{band}"] = (LINEAR_INPUTS, fit.tanh_fundamental(gain * LINEAR_INPUTS, vlims[index]))
    found["steps"] = {step: (value, 0.2) for step, value in step_levels().items()}
    found["switch"] = switch_found(taus)
    return found


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------
def test_steps_reads_each_window(tmp_path):
    levels = step_levels()
    write_table(tmp_path / "steps", steps_wave(ngspice_time(5.75e-6, step=0.5e-9), levels))
    found = model.test_steps(tmp_path / "steps")
    for step, level in levels.items():
        assert found[step][0] == pytest.approx(level, rel=1e-3), step
        assert found[step][1] == pytest.approx(0.2, rel=1e-3)


def test_steps_refuses_a_run_without_the_isolation_step(tmp_path):
    wave = steps_wave(ngspice_time(5.75e-6, step=0.5e-9), step_levels())
    wave["v(sel_lb)"] = np.full_like(wave["time"], 1.8)
    wave["v(sel_lb)"][0] = 0.0
    write_table(tmp_path / "steps", wave)
    with pytest.raises(MeasurementError, match="sel_lb"):
        model.test_steps(tmp_path / "steps")


def test_steps_refuses_a_run_that_stays_at_14_db(tmp_path):
    wave = steps_wave(ngspice_time(5.75e-6, step=0.5e-9), step_levels())
    wave["v(gain_hi)"] = np.where(wave["time"] >= 5.0e-6, 1.8, 0.0)
    write_table(tmp_path / "steps", wave)
    with pytest.raises(MeasurementError, match="gain_hi is not high through step gain20_lb"):
        model.test_steps(tmp_path / "steps")


@pytest.mark.parametrize("column", ["v(test_en)", "v(gain_hi)"])
def test_steps_refuses_a_missing_column(tmp_path, column):
    wave = steps_wave(ngspice_time(5.75e-6, step=0.5e-9), step_levels())
    del wave[column]
    write_table(tmp_path / "steps", wave)
    with pytest.raises(MeasurementError, match="no column"):
        model.test_steps(tmp_path / "steps")


def test_compression_steps_reads_the_staircase(tmp_path):
    time = ngspice_time(3.6e-6, step=0.5e-9)
    level = LINEAR_INPUTS[np.minimum((time / model.COMPRESSION_STEP).astype(int), 11)]
    tone = np.sin(2 * np.pi * 20e6 * time)
    write_table(tmp_path / "compression_hb", {"time": time, "v(out)": 3 + 5 * level * tone,
                                              "v(shbp)": level / 2 * tone, "v(shbn)": -level / 2 * tone})
    inputs, outputs = model.compression_steps(tmp_path / "compression_hb", "hb")
    assert inputs == pytest.approx(LINEAR_INPUTS, rel=1e-3)
    assert outputs == pytest.approx(5 * LINEAR_INPUTS, rel=1e-3)


def test_gain_frequency_must_be_the_middle_row(tmp_path):
    rows = {"frequency": np.array([49e6, 50e6, 51e6]), "vr(out)": np.array([1.0, 2.0, 3.0]), "vi(out)": np.zeros(3)}
    write_table(tmp_path / "gain_lb", rows)
    assert model.at_gain_frequency(tmp_path / "gain_lb") == 2.0
    rows["frequency"] = np.array([48e6, 49e6, 50e6])
    write_table(tmp_path / "gain_lb", rows)
    with pytest.raises(MeasurementError):
        model.at_gain_frequency(tmp_path / "gain_lb")


# ----------------------------------------------------------------------------
# Fit and comparison
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("order", [0, 1])
def test_fit_keeps_the_worse_band(order):
    flip = (lambda pair: pair) if order == 0 else (lambda pair: pair[::-1])
    found = synthetic(vlims=flip((0.9, 1.0)), noises=flip((3.2e-9, 3.6e-9)), noises20=flip((2.9e-9, 2.7e-9)),
                      taus=flip((60e-9, 80e-9)))
    parameters, figures = model.fit_parameters(found)
    assert parameters["vlim"] == pytest.approx(0.9, rel=0.005)
    assert parameters["vn"] == pytest.approx(3.6e-9)
    assert parameters["vn20"] == pytest.approx(2.9e-9)
    assert parameters["tau_sw"] == pytest.approx(80e-9, rel=0.02)
    assert parameters["switch_tail"] == pytest.approx(0.3, rel=0.02)


# Each leak is found with one band selected and referred to the other band's gain in the same setting
@pytest.mark.parametrize("leaks, leaks20, expected", [
    ((4e-3, 5e-3), (2e-3, 3e-3), 5e-3 / abs(fit.response(50e6, *SHAPES["lb"]))),
    ((5e-3, 4e-3), (3e-3, 2e-3), 5e-3 / abs(fit.response(50e6, *SHAPES["hb"]))),
    ((2e-3, 2.5e-3), (8e-3, 1e-2), 1e-2 / abs(fit.response(50e6, *SHAPES20["lb"]))),
    ((2.5e-3, 2e-3), (1e-2, 8e-3), 1e-2 / abs(fit.response(50e6, *SHAPES20["hb"])))])
def test_rejection_is_the_worst_band_and_setting(leaks, leaks20, expected):
    parameters, _ = model.fit_parameters(synthetic(leaks=leaks, leaks20=leaks20))
    assert parameters["rej"] == pytest.approx(expected, rel=1e-3)


def test_fit_of_each_setting():
    parameters, figures = model.fit_parameters(synthetic())
    for band in ("lb", "hb"):
        gain, fhp, fp1, fp2 = SHAPES[band]
        gain20, _, fp1_20, fp2_20 = SHAPES20[band]
        assert parameters[f"gain_{band}"] == pytest.approx(gain, rel=0.01)
        assert parameters[f"gain20_{band}"] == pytest.approx(gain20, rel=0.01)
        assert parameters[f"fhp_{band}"] == pytest.approx(fhp, rel=0.01)
        assert parameters[f"fp1_20_{band}"] == pytest.approx(fp1_20, rel=0.01)
        assert parameters[f"fp2_20_{band}"] == pytest.approx(fp2_20, rel=0.01)
        assert figures[f"fit_gain_{band}_db"] == pytest.approx(20 * np.log10(abs(fit.response(50e6, *SHAPES[band]))), abs=1e-4)
        assert figures[f"fit_gain20_{band}_db"] == pytest.approx(20 * np.log10(abs(fit.response(50e6, *SHAPES20[band]))), abs=1e-4)


def test_fit_test_path():
    parameters, _ = model.fit_parameters(synthetic())
    assert parameters["kinj_lb"] == pytest.approx(0.0104, rel=1e-3)
    assert parameters["kinj_hb"] == pytest.approx(0.0105, rel=1e-3)
    assert parameters["kinj20_lb"] == pytest.approx(0.0102, rel=1e-3)
    assert parameters["kinj20_hb"] == pytest.approx(0.0101, rel=1e-3)
    assert parameters["iso_lb"] == pytest.approx(5e-4, rel=1e-3)
    assert parameters["iso_hb"] == pytest.approx(8e-4, rel=1e-3)
    assert parameters["leak_inj"] == pytest.approx(2.5e-5, rel=1e-3)
    assert parameters["vout_dc"] == pytest.approx(3.02)


def values(lines):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in lines)}


@pytest.mark.parametrize("shift, shift20, worst", [
    ((0.1, -0.25), (0.05, 0.0), 0.25), ((-0.25, 0.1), (0.0, 0.05), 0.25),
    ((0.05, 0.0), (0.1, -0.28), 0.28), ((0.0, 0.05), (-0.28, 0.1), 0.28)])
def test_gain_error_is_the_worse_band_of_both_settings(shift, shift20, worst):
    result = values(model.comparison(synthetic(), synthetic(gain_shift_db=shift, gain20_shift_db=shift20)))
    assert result["gain_err_db"] == pytest.approx(worst, abs=1e-9)
    assert result["flat_err_db"] == pytest.approx(max(map(abs, shift)), abs=1e-9)
    assert result["flat20_err_db"] == pytest.approx(max(map(abs, shift20)), abs=1e-9)
    assert result["noise_err_nv"] == pytest.approx(0.0, abs=1e-9)
    assert result["model_gain20_hb_db"] - result["gain20_hb_db"] == pytest.approx(shift20[1], abs=1e-4)


def test_noise_and_test_errors_of_each_setting():
    transistor = synthetic()
    model_found = synthetic(noises=(3.2e-9, 3.3e-9), noises20=(2.4e-9, 2.7e-9))
    model_found["steps"] = {step: (value * (1.05 if step == "gain20_hb" else 1.0), 0.2)
                            for step, value in step_levels().items()}
    result = values(model.comparison(transistor, model_found))
    assert result["noise_err_nv"] == pytest.approx(0.3, abs=1e-6)
    assert result["noise20_err_nv"] == pytest.approx(0.5, abs=1e-6)
    assert result["testmode_err_db"] == pytest.approx(0.0, abs=1e-9)
    assert result["testmode20_err_db"] == pytest.approx(20 * np.log10(1.05), abs=1e-3)


def test_comparison_refuses_different_sweeps():
    other = synthetic()
    frequency, response = other["response_lb"]
    other["response_lb"] = (frequency * 1.01, response)
    with pytest.raises(MeasurementError):
        model.comparison(synthetic(), other)


# ----------------------------------------------------------------------------
# Compiled model against its card
# ----------------------------------------------------------------------------
def following(parameters):
    """Responses and noise of a model that follows its card exactly."""
    found = {}
    for band in ("lb", "hb"):
        for setting in ("", "20"):
            found[f"response{setting}_{band}"] = (SWEEP, model.band_response(parameters, band, SWEEP, setting))
            found[f"noise{setting}_{band}"] = parameters[f"vn{setting}"]
    return found


def test_check_model_takes_a_model_that_follows_its_card():
    parameters, _ = model.fit_parameters(synthetic())
    model.check_model(parameters, following(parameters))


def test_check_model_refuses_a_lost_pole():
    parameters, _ = model.fit_parameters(synthetic())
    found = following(parameters)
    lost = dict(parameters, fp1_20_hb=1e12)
    found["response20_hb"] = (SWEEP, model.band_response(lost, "hb", SWEEP, "20"))
    with pytest.raises(MeasurementError, match="response20_hb"):
        model.check_model(parameters, found)


@pytest.mark.parametrize("run, factor", [("noise_lb", 0.0), ("noise20_hb", 2.0), ("noise20_lb", 0.5)])
def test_check_model_refuses_wrong_noise(run, factor):
    parameters, _ = model.fit_parameters(synthetic())
    found = following(parameters)
    found[run] *= factor
    with pytest.raises(MeasurementError, match=run):
        model.check_model(parameters, found)


NOISE_LINES = ["frequency = 5.000000e+07", "inoise_spectrum = 2.986e-18", "onoise_n.xdut.nmodel = 3.0e-16",
               "onoise_n.xdut.nmodel_input_hb = 1.3e-47", "onoise_n.xdut.nmodel_input_lb = 3.0e-16",
               "onoise_spectrum = 3.0e-16"]


def test_model_noise_reads_a_run(tmp_path):
    (tmp_path / "noise_lb.txt").write_text("\n".join(NOISE_LINES) + "\n")
    assert model.model_noise(tmp_path / "noise_lb.txt", "lb")["inoise_spectrum"] == pytest.approx(2.986e-18)


@pytest.mark.parametrize("drop, change", [("nmodel_input_lb", None), (None, ("= 2.986e-18", "= -2.986e-18")),
                                          ("inoise_spectrum", None), (None, ("= 3.0e-16\nonoise_spectrum", "= x"))])
def test_model_noise_refuses_a_garbled_run(tmp_path, drop, change):
    text = "\n".join(line for line in NOISE_LINES if not drop or drop not in line) + "\n"
    if change:
        text = text.replace(*change)
    (tmp_path / "noise_lb.txt").write_text(text)
    with pytest.raises(MeasurementError):
        model.model_noise(tmp_path / "noise_lb.txt", "lb")


# ----------------------------------------------------------------------------
# Model card, tools and environment
# ----------------------------------------------------------------------------
def test_card_names_every_model_parameter(tmp_path):
    parameters, _ = model.fit_parameters(synthetic())
    model.model_card(parameters, tmp_path / "card.spice")
    card = {line.split()[1] for line in (tmp_path / "card.spice").read_text().splitlines() if line.startswith("+")}
    declared = set(re.findall(r"parameter\s+real\s+(\w+)", model.SOURCE.read_text()))
    assert card == declared


def test_simulate_refuses_an_error(tmp_path):
    (tmp_path / "broken.sp").write_text("broken\nr1 a 0 1k\n.control\nop\nprint v(nothing)\n.endc\n.end\n")
    with pytest.raises(MeasurementError, match="broken.log"):
        model.simulate(tmp_path, "broken")


def test_main_needs_the_corner(monkeypatch, capsys):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER"):
        monkeypatch.delenv(name, raising=False)
    assert model.main([]) == 1
    assert "not set" in capsys.readouterr().err


def test_main_refuses_a_garbled_supply(monkeypatch, tmp_path):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    environment = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "five", "SIGNOFF_VDDL": "1.8", "SIGNOFF_TEMP": "27",
                   "SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
                   "SIGNOFF_DIR": str(tmp_path)}
    for name, value in environment.items():
        monkeypatch.setenv(name, value)
    assert model.main([]) == 1
    monkeypatch.setenv("SIGNOFF_VDD", "5.0")
    assert model.main([]) == 1        # the netlist holds none of the leaves
