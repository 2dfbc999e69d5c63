# ----------------------------------------------------------------------------
# model.py : fanif model fit and comparison at one corner
# ----------------------------------------------------------------------------
import argparse
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import fit
from .noise import read as read_noise
from .switch import edges, settle
from .waves import MeasurementError, db, read_table, read_values, tones, uniform

ROOT = Path(__file__).resolve().parents[1]
TEMPLATES = ROOT / "benches" / "model"
SOURCE = ROOT / "model" / "fanif.va"
TOP = ROOT / "netlist" / "fanif.spice"
DECKS = ("ac", "noise", "compression", "steps", "switch")
LEAVES = ("fanif_selector", "fanif_amp", "fanif_bias", "fanif_ctrl", "fanif_levelshift", "fanif_injector")
BANDS = ("lb", "hb")
# Name part of each gain setting's runs and gains: gain_lb at 14 dB, gain20_lb at 20 dB
SETTINGS = ("", "20")
PORTS = "vdd vddl vss inlb_p inlb_n inhb_p inhb_n sel_lb test_en test_in gain_hi ibias out"
MODEL = "fanif_fit"

TEST_TONE = 20e6
SWITCH_TONES = {"lb": 20e6, "hb": 30e6}
COMPRESSION_STEP = 0.3e-6
COMPRESSION_STEPS = 12
# Windows of steps.sp, each 0.4 us after the last control edge of its step
STEPS = {"leak": (0.4e-6, 0.8e-6), "gain_lb": (1.2e-6, 1.6e-6), "iso_lb": (2.0e-6, 2.4e-6),
         "gain_hb": (2.85e-6, 3.25e-6), "iso_hb": (3.65e-6, 4.05e-6),
         "gain20_lb": (4.5e-6, 4.9e-6), "gain20_hb": (5.35e-6, 5.75e-6)}
# Control levels in each window: sel_lb, test_en and gain_hi high
CONTROL_NAMES = ("v(sel_lb)", "v(test_en)", "v(gain_hi)")
CONTROLS = {"leak": (True, False, False), "gain_lb": (True, True, False), "iso_lb": (False, True, False),
            "gain_hb": (False, True, False), "iso_hb": (True, True, False),
            "gain20_lb": (True, True, True), "gain20_hb": (False, True, True)}

# Largest departure of the compiled model from its own card, response and
# noise. OpenVAF has compiled a form of this model that lost a noise source
# and a pole without any message, so every model run is checked.
CARD_TOLERANCE_DB = 0.01
CARD_TOLERANCE_NOISE = 0.01

# Held parameters of the model, not fitted
HELD = {"logic_width": 0.05, "latch_tau": 1e-9, "latch_leak": 1e-9,
        "pin_res": 1e6, "bias_res": 50e3}


# ----------------------------------------------------------------------------
# Corner and run folders
# ----------------------------------------------------------------------------
def corner():
    """The corner that signoff gives in SIGNOFF_*."""
    names = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VDDL", "SIGNOFF_TEMP", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasurementError(f"{', '.join(missing)} not set; run under signoff")
    values = {name[8:].lower(): os.environ[name] for name in names}
    for name in ("vdd", "vddl", "temp"):
        try:
            values[name] = float(values[name])
        except ValueError:
            raise MeasurementError(f"SIGNOFF_{name.upper()} is not a number ({values[name]})") from None
    for name in ("header", "netlist"):
        if not Path(values[name]).is_file():
            raise MeasurementError(f"{values[name]}: no such file")
    return values


def top_subckt():
    """The top subckt of netlist/fanif.spice without its .include lines."""
    lines = [line for line in TOP.read_text().splitlines() if not line.lower().startswith(".include")]
    if not any(line.startswith(".subckt fanif ") for line in lines):
        raise MeasurementError(f"{TOP}: no subckt fanif")
    return lines


def check_leaves(netlist):
    defined = {line.split()[1] for line in Path(netlist).read_text(errors="replace").splitlines()
               if line.lower().startswith(".subckt ") and len(line.split()) > 1}
    missing = [leaf for leaf in LEAVES if leaf not in defined]
    if missing:
        raise MeasurementError(f"{netlist}: no subckt {', '.join(missing)}")


def prepare(folder, dut, init, templates=TEMPLATES, decks=DECKS):
    """A fresh run folder with the decks, the DUT file and a start-up file."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for deck in decks:
        shutil.copy(templates / f"{deck}.sp", folder / f"{deck}.sp")
    (folder / "dut.spice").write_text("\n".join(dut) + "\n")
    (folder / ".spiceinit").write_text("\n".join(["set num_threads=1", *init]) + "\n")


def transistor_folder(folder, where):
    check_leaves(where["netlist"])
    dut = [f"* fanif on transistors at {where['corner']}", f".include {where['header']}",
           f".include {where['netlist']}", *top_subckt()]
    prepare(folder, dut, ["set ng_nomodcheck", "set ngbehavior=hsa"])


def model_folder(folder, where, osdi, card):
    dut = [f"* fanif model at {where['corner']}", f".param vdd={where['vdd']:g} vddl={where['vddl']:g}",
           f".temp {where['temp']:g}", f".include {card}", f".subckt fanif {PORTS}",
           f"nmodel {PORTS} {MODEL}", ".ends fanif"]
    prepare(folder, dut, [f"osdi '{osdi}'"])


# ----------------------------------------------------------------------------
# Tools
# ----------------------------------------------------------------------------
# Any of these in a log voids the run, warnings included.
FATAL = ("error", "warning", "failed", "timestep too small", "singular matrix", "aborted", "cannot", "no such",
         "not available")


def simulate(folder, deck):
    """Runs one deck in its folder and refuses a non-zero exit or an error in its log."""
    log = folder / f"{deck}.log"
    with open(log, "w") as output:
        status = subprocess.run(["ngspice", "-b", f"{deck}.sp"], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    bad = [line.strip() for line in text.splitlines() if any(word in line.lower() for word in FATAL)]
    if status != 0 or bad:
        raise MeasurementError(f"{log}: ngspice exit {status}; {'; '.join(bad[:3]) or 'no message'}")


def compile_model(folder):
    target = folder / "fanif.osdi"
    if target.exists():
        target.unlink()
    result = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True)
    if result.returncode != 0 or not target.is_file():
        raise MeasurementError(f"openvaf failed on {SOURCE}: {(result.stdout + result.stderr).strip()[-400:]}")
    return target


# ----------------------------------------------------------------------------
# Measurements of one run folder
# ----------------------------------------------------------------------------
def complex_table(path):
    table = read_table(path, ["frequency", "vr(out)", "vi(out)"])
    return table["frequency"], table["vr(out)"] + 1j * table["vi(out)"]


def at_gain_frequency(path):
    """The middle row of a three-point run centred on 50 MHz."""
    frequency, value = complex_table(path)
    if len(frequency) != 3 or abs(frequency[1] - fit.GAIN_AT) > 1:
        raise MeasurementError(f"{path}: not a three-point run centred on {fit.GAIN_AT:.3g} Hz")
    return value[1]


def compression_steps(path, band):
    columns = ["time", "v(out)", f"v(s{band}p)", f"v(s{band}n)"]
    wave = read_table(path, columns)
    time = wave["time"]
    source = wave[columns[2]] - wave[columns[3]]
    inputs, outputs = [], []
    for step in range(COMPRESSION_STEPS):
        window = ((step + 0.5) * COMPRESSION_STEP, (step + 1) * COMPRESSION_STEP)
        inputs += tones(time, source, [TEST_TONE], *window)
        outputs += tones(time, wave["v(out)"], [TEST_TONE], *window)
    return np.array(inputs), np.array(outputs)


def test_steps(path):
    """Output and test_in tones in each window of steps.sp, after checking its controls."""
    wave = read_table(path, ["time", "v(out)", "v(test_in)", *CONTROL_NAMES])
    time = wave["time"]
    half = {name: (wave[name].max() + wave[name].min()) / 2 for name in CONTROL_NAMES}
    found = {}
    for step, window in STEPS.items():
        for name, high in zip(CONTROL_NAMES, CONTROLS[step]):
            _, level = uniform(time, wave[name], *window, 1e-9)
            if np.any((level > half[name]) != high) or wave[name].max() - wave[name].min() < 1.0:
                raise MeasurementError(f"{path}: {name[2:-1]} is not {'high' if high else 'low'} through step {step}")
        output, = tones(time, wave["v(out)"], [TEST_TONE], *window)
        stimulus, = tones(time, wave["v(test_in)"], [TEST_TONE], *window)
        found[step] = (output, stimulus)
    return found


def switch_parts(folder):
    """Time, each band's own part of the output, and sel_lb."""
    first = read_table(folder / "switch_lb", ["time", "v(out)", "v(sel_lb)"])
    time = first["time"]
    other = read_table(folder / "switch_hb", ["time", "v(out)"])
    quiet = read_table(folder / "switch_quiet", ["time", "v(out)"])
    base = np.interp(time, quiet["time"], quiet["v(out)"])
    own = {"lb": first["v(out)"] - base, "hb": np.interp(time, other["time"], other["v(out)"]) - base}
    return time, own, first["v(sel_lb)"]


def arrivals(time, select):
    """(edge, band selected after it, end of its window) for each edge."""
    _, changes = edges(time, select)
    ends = [edge for edge, _ in changes[1:]] + [time[-1]]
    return [(edge, band, end) for (edge, band), end in zip(changes, ends)]


def model_noise(path, band):
    """Input noise totals of a model run, which must hold the band's own source."""
    totals = read_values(path)
    if any(value < 0 for value in totals.values()) or "inoise_spectrum" not in totals:
        raise MeasurementError(f"{path}: no inoise_spectrum, or a negative contribution")
    if not any(name.startswith("onoise_n.") and name.endswith(f"_input_{band}") for name in totals):
        raise MeasurementError(f"{path}: the model has no noise source input_{band}")
    return totals


def measure(folder, model=False):
    """Every measurement of one run folder, transistor or model."""
    found = {"out_dc": read_values(folder / "ac_values.txt")}
    for band in BANDS:
        for setting in SETTINGS:
            run = f"{setting}_{band}"
            found[f"response{run}"] = complex_table(folder / f"response{run}")
            found[f"gain{run}"] = at_gain_frequency(folder / f"gain{run}")
            found[f"leak{run}"] = at_gain_frequency(folder / f"leak{run}")
            path = folder / f"noise{run}.txt"
            totals = model_noise(path, band) if model else read_noise(path)[1]
            found[f"noise{run}"] = 2 * math.sqrt(totals["inoise_spectrum"])
        found[f"compression_{band}"] = compression_steps(folder / f"compression_{band}", band)
    for band in BANDS:
        if f"out_dc_{band}" not in found["out_dc"]:
            raise MeasurementError(f"{folder / 'ac_values.txt'}: no out_dc_{band}")
    found["steps"] = test_steps(folder / "steps")
    found["switch"] = switch_parts(folder)
    return found


def tone_gain(found, band):
    """Gain at the 20 MHz test tone in the 14 dB setting, from the response."""
    return 10 ** (fit.decibels_at(*found[f"response_{band}"], TEST_TONE) / 20)


def p1db(found, band):
    inputs, outputs = found[f"compression_{band}"]
    return fit.p1db_vpp(tone_gain(found, band) * inputs, outputs)


def settling(found):
    """0.1 dB settling time of each arriving band, as the switch bench reads it."""
    time, own, select = found["switch"]
    return {f"{band}{index + 1}": settle(time, own, edge, band, end)
            for index, (edge, band, end) in enumerate(arrivals(time, select))}


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------
def shape_names(band, setting=""):
    """Names of the gain, high-pass corner and poles of one band in one setting."""
    poles = f"_{setting}" if setting else ""
    return f"gain{setting}_{band}", f"fhp_{band}", f"fp1{poles}_{band}", f"fp2{poles}_{band}"


def band_response(parameters, band, frequency, setting=""):
    """The fitted model's complex gain of one band in one setting."""
    return fit.response(frequency, *(parameters[name] for name in shape_names(band, setting)))


def band_gain(parameters, band, frequency, setting=""):
    """The fitted model's gain magnitude of one band in one setting at one frequency."""
    return abs(band_response(parameters, band, frequency, setting))


def fit_parameters(found):
    """Model parameters, and the figures of the fit, from the transistor runs."""
    parameters, figures = {}, {}

    # The 20 dB setting keeps the 14 dB high-pass corner, which is set by
    # the source and the common-gate pair ahead of the gain switch.
    for band in BANDS:
        held = None
        for setting in SETTINGS:
            shape = fit.fit_response(*found[f"response{setting}_{band}"], fhp=held)
            held = shape["fhp"]
            names = shape_names(band, setting)
            parameters |= {name: shape[key] for name, key in zip(names, ("gain", "fhp", "fp1", "fp2"))}
            figures[f"fit_rms{setting}_{band}_db"] = shape["rms_db"]
            figures[f"fit_gain{setting}_{band}_db"] = db(band_gain(parameters, band, fit.GAIN_AT, setting))

    # Each leak is referred to the deselected band's own gain in the same
    # setting, as the model passes it; the largest one is kept.
    leaks = {f"{other}{setting}": abs(found[f"leak{setting}_{selected}"])
             / band_gain(parameters, other, fit.GAIN_AT, setting)
             for selected, other in (("lb", "hb"), ("hb", "lb")) for setting in SETTINGS}
    _, parameters["rej"] = fit.worst(leaks)

    # Input-referred noise comes straight from the bench, as the model's
    # source sits at its input; the larger band of each setting is kept.
    for setting in SETTINGS:
        _, parameters[f"vn{setting}"] = fit.worst({band: found[f"noise{setting}_{band}"] for band in BANDS})
    parameters["vout_dc"] = float(np.mean([found["out_dc"][f"out_dc_{band}"] for band in BANDS]))

    # The 1 dB point of the worse band sets the tanh.
    limits = {}
    for band in BANDS:
        inputs, outputs = found[f"compression_{band}"]
        limits[band] = fit.fit_vlim(tone_gain(found, band) * inputs, outputs)
    _, parameters["vlim"] = fit.worst(limits, lowest=True)

    # The injector's ratio is fitted in each setting, because the test gain
    # of the transistors does not step exactly with their mission gain.
    steps = found["steps"]
    for band in BANDS:
        for setting in SETTINGS:
            output, stimulus = steps[f"gain{setting}_{band}"]
            parameters[f"kinj{setting}_{band}"] = output / stimulus / band_gain(parameters, band, TEST_TONE, setting)
        parameters[f"iso_{band}"] = steps[f"iso_{band}"][0] / steps[f"gain_{band}"][0]
    output, stimulus = steps["leak"]
    parameters["leak_inj"] = output / stimulus

    # The slower edge sets the band state.
    time, own, select = found["switch"]
    edges_found = {}
    for index, (edge, band, end) in enumerate(arrivals(time, select)):
        tau, tail = fit.fit_switch(time, own[band], SWITCH_TONES[band], edge, end)
        edges_found[f"{band}{index + 1}"] = (fit.settle_time(tau, tail), tau, tail)
        figures[f"fit_settle_{band}{index + 1}_ns"] = edges_found[f"{band}{index + 1}"][0] * 1e9
    slowest = max(edges_found.values())
    parameters["tau_sw"], parameters["switch_tail"] = slowest[1], slowest[2]
    return parameters, figures


def model_card(parameters, path):
    values = parameters | HELD
    lines = [f".model {MODEL} fanif"] + [f"+ {name} = {value:.8g}" for name, value in values.items()]
    Path(path).write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def parameter_figures(parameters):
    lines = []
    for band in BANDS:
        lines += [f"gain_{band} = {parameters[f'gain_{band}']:.6g}",
                  f"fhp_{band}_mhz = {parameters[f'fhp_{band}'] / 1e6:.4g}",
                  f"fp1_{band}_mhz = {parameters[f'fp1_{band}'] / 1e6:.4g}",
                  f"fp2_{band}_mhz = {parameters[f'fp2_{band}'] / 1e6:.4g}",
                  f"kinj_{band} = {parameters[f'kinj_{band}']:.5g}",
                  f"gain20_{band} = {parameters[f'gain20_{band}']:.6g}",
                  f"fp1_20_{band}_mhz = {parameters[f'fp1_20_{band}'] / 1e6:.4g}",
                  f"fp2_20_{band}_mhz = {parameters[f'fp2_20_{band}'] / 1e6:.4g}",
                  f"kinj20_{band} = {parameters[f'kinj20_{band}']:.5g}",
                  f"iso_{band}_db = {db(parameters[f'iso_{band}']):.4g}"]
    lines += [f"vlim_v = {parameters['vlim']:.4g}", f"vn_nv = {parameters['vn'] * 1e9:.4g}",
              f"vn20_nv = {parameters['vn20'] * 1e9:.4g}",
              f"vout_dc_v = {parameters['vout_dc']:.4g}", f"rej_db = {db(parameters['rej']):.4g}",
              f"leak_inj_db = {db(parameters['leak_inj']):.4g}", f"tau_sw_ns = {parameters['tau_sw'] * 1e9:.4g}",
              f"switch_tail = {parameters['switch_tail']:.4g}"]
    return lines


def check_model(parameters, model):
    """Refuses a compiled model whose response or noise departs from its own card."""
    for band in BANDS:
        for setting in SETTINGS:
            run = f"{setting}_{band}"
            frequency, response = model[f"response{run}"]
            expected = band_response(parameters, band, frequency, setting)
            error = fit.shape_error(frequency, response, expected, band=(frequency[0], frequency[-1]))
            if error > CARD_TOLERANCE_DB:
                raise MeasurementError(f"the compiled model departs from its card by {error:.3g} dB (response{run})")
            noise, expected_noise = model[f"noise{run}"], parameters[f"vn{setting}"]
            if abs(noise / expected_noise - 1) > CARD_TOLERANCE_NOISE:
                raise MeasurementError(f"the compiled model's input noise is {noise * 1e9:.4g} nV/rtHz, "
                                       f"its card's {expected_noise * 1e9:.4g} (noise{run})")


def comparison(transistor, model):
    """Agreement of the model with the transistors, worse band of each, both settings for the gain."""
    lines = []
    gains, swings, isolations = {}, {}, {}
    shapes, noises, tests = ({setting: {} for setting in SETTINGS} for _ in range(3))
    for band in BANDS:
        for setting in SETTINGS:
            run = f"{setting}_{band}"
            measured, simulated = db(abs(transistor[f"gain{run}"])), db(abs(model[f"gain{run}"]))
            lines += [f"gain{run}_db = {measured:.5g}", f"model_gain{run}_db = {simulated:.5g}"]
            gains[run] = abs(simulated - measured)
            frequency, response = transistor[f"response{run}"]
            model_frequency, model_response = model[f"response{run}"]
            if len(frequency) != len(model_frequency) or np.any(np.abs(frequency / model_frequency - 1) > 1e-9):
                raise MeasurementError("the model and the transistors were swept on different frequencies")
            shapes[setting][band] = fit.shape_error(frequency, model_response, response)
            noises[setting][band] = abs(model[f"noise{run}"] - transistor[f"noise{run}"]) * 1e9
            test, model_test = transistor["steps"][f"gain{run}"], model["steps"][f"gain{run}"]
            tests[setting][band] = abs(db((model_test[0] / model_test[1]) / (test[0] / test[1])))
        swings[band] = abs(db(p1db(model, band) / p1db(transistor, band)))
        lines.append(f"p1db_{band}_vpp = {p1db(transistor, band):.4g}")
        test, model_test = transistor["steps"][f"gain_{band}"], model["steps"][f"gain_{band}"]
        isolation = transistor["steps"][f"iso_{band}"][0] / test[0]
        model_isolation = model["steps"][f"iso_{band}"][0] / model_test[0]
        isolations[band] = abs(db(model_isolation / isolation))
    settles, model_settles = settling(transistor), settling(model)
    _, settle_time = fit.worst(settles)
    _, model_settle_time = fit.worst(model_settles)
    for setting in SETTINGS:
        lines += [f"flat{setting}_err_db = {fit.worst(shapes[setting])[1]:.4g}",
                  f"noise{setting}_err_nv = {fit.worst(noises[setting])[1]:.4g}",
                  f"testmode{setting}_err_db = {fit.worst(tests[setting])[1]:.4g}"]
    lines += [f"p1db_err_db = {fit.worst(swings)[1]:.4g}", f"iso_err_db = {fit.worst(isolations)[1]:.4g}",
              f"settle_ns = {settle_time * 1e9:.4g}", f"model_settle_ns = {model_settle_time * 1e9:.4g}",
              f"settle_err_ns = {abs(model_settle_time - settle_time) * 1e9:.4g}",
              f"gain_err_db = {fit.worst(gains)[1]:.5g}"]
    return lines


# ----------------------------------------------------------------------------
# Commands
# ----------------------------------------------------------------------------
def fit_corner(folder, where):
    """Transistor runs and the fit; writes fanif.osdi and fanif_model.spice into folder."""
    runs = folder / "transistors"
    transistor_folder(runs, where)
    for deck in DECKS:
        print(f"model: {where['corner']}: transistors, {deck}", file=sys.stderr)
        simulate(runs, deck)
    found = measure(runs)
    parameters, figures = fit_parameters(found)
    card = folder / "fanif_model.spice"
    model_card(parameters, card)
    osdi = compile_model(folder)
    return found, parameters, figures, card, osdi


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m fanif_meas.model")
    parser.add_argument("--fit", metavar="DIR", type=Path,
                        help="fit only, and write DIR/fanif.osdi and DIR/fanif_model.spice")
    options = parser.parse_args(arguments)
    try:
        where = corner()
        if options.fit:
            folder = options.fit.resolve()
            folder.mkdir(parents=True, exist_ok=True)
            fit_corner(folder, where)
            return 0
        folder = Path(os.environ.get("SIGNOFF_DIR", "")).resolve()
        if not os.environ.get("SIGNOFF_DIR") or not folder.is_dir():
            raise MeasurementError("SIGNOFF_DIR does not name a run folder")
        transistor, parameters, figures, card, osdi = fit_corner(folder, where)
        runs = folder / "model"
        model_folder(runs, where, osdi, card)
        for deck in DECKS:
            print(f"model: {where['corner']}: model, {deck}", file=sys.stderr)
            simulate(runs, deck)
        model = measure(runs, model=True)
        check_model(parameters, model)
        lines = parameter_figures(parameters)
        lines += [f"{name} = {value:.5g}" for name, value in figures.items()]
        lines += comparison(transistor, model)
        print("\n".join(lines))
        return 0
    except (MeasurementError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
