# ----------------------------------------------------------------------------
# tester_windows.py : sequencer windows from test-mode runs
# ----------------------------------------------------------------------------
import argparse
import csv
import math
import re
import sys
from pathlib import Path

from .seq_bench import LSB, rtl_constants
from .testmode import RATIO
from .waves import MeasurementError, read_values

# ----------------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------------
# Every crossing of 3.0 and 5.0 V with -40 and 85 C for tt, ss and ff, with
# the resistors and capacitors that the locked corners pair with each
# process, and tt at 27 C.
# The mismatch run, 10 samples at tt, is named in the Makefile.
# name, locked corner, vdd, temperature, vddl
CONDITIONS = [
    ("tt",         "tt",      5.0,  27, 1.8),
    ("tt_3v_cold", "tt",      3.0, -40, 1.62),
    ("tt_3v_hot",  "tt",      3.0,  85, 1.62),
    ("tt_5v_cold", "tt",      5.0, -40, 1.8),
    ("tt_5v_hot",  "tt",      5.0,  85, 1.8),
    ("ss_3v_cold", "ss_cold", 3.0, -40, 1.62),
    ("ss_3v_hot",  "ss_hot",  3.0,  85, 1.62),
    ("ss_5v_cold", "ss_cold", 5.0, -40, 1.98),
    ("ss_5v_hot",  "ss_hot",  5.0,  85, 1.98),
    ("ff_3v_cold", "ff_cold", 3.0, -40, 1.62),
    ("ff_3v_hot",  "ff_hot",  3.0,  85, 1.62),
    ("ff_5v_cold", "ff_cold", 5.0, -40, 1.98),
    ("ff_5v_hot",  "ff_hot",  5.0,  85, 1.98),
]
MISMATCH = "tt_mismatch"

# Tester
TONE_PEAK = 0.25             # V at test_in's 50 ohm source
HALF_SAMPLES = 5280          # I and Q of a gain step sum half of its 10,560 samples
AMPLITUDE_NOISE = 0.014      # LSB rms on a gain step's tone with 1 LSB rms of dither

# Allowances
GAIN_MISMATCH_DB = 0.3
STEP_MISMATCH_DB = 0.07
SIGMAS = 5


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def sim_arguments(name):
    """signoff sim's corner and supply options for one condition."""
    for condition, corner, vdd, temp, vddl in CONDITIONS:
        if condition == name:
            return f"--corner {corner} --at vdd={vdd:g} --at temp={temp:g} --at vddl={vddl:g}"
    raise MeasurementError(f"no condition {name}")


def read_testmode(folder):
    """{(gain setting, sample): figures} from the testmode runs of one signoff sim folder; sample 0 has no
    mismatch."""
    runs = {}
    for post in sorted(Path(folder).glob("spec/testmode/*/post.log")):
        tag = post.parent.name
        setting = re.search(r"_gain_([01])\.0(_|$)", tag)
        if not setting:
            raise MeasurementError(f"{post}: no gain setting in the run's name")
        sample = re.search(r"_sample_(\d+)$", tag)
        key = ("20" if setting.group(1) == "1" else "14", int(sample.group(1)) if sample else 0)
        figures = read_values(post)
        missing = [name for name in ("gain_test_db_lb", "gain_test_db_hb") if name not in figures]
        if missing:
            raise MeasurementError(f"{post}: no {', '.join(missing)}")
        runs[key] = figures
    if not runs:
        raise MeasurementError(f"{folder}: no testmode run")
    samples = {sample for _, sample in runs}
    unpaired = [sample for sample in samples if ("14", sample) not in runs or ("20", sample) not in runs]
    if unpaired:
        raise MeasurementError(f"{folder}: sample {min(unpaired)} lacks one gain setting")
    return runs


def read_output_dc(folder):
    """Least and greatest output DC level (V) of the outdc runs of one signoff sim folder."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    try:
        levels = [float(row["value"]) for row in rows if row.get("row") == "outdc_low"]
    except (TypeError, ValueError):
        raise MeasurementError(f"{path}: unreadable output DC value") from None
    if not levels or not all(math.isfinite(level) for level in levels):
        raise MeasurementError(f"{path}: no output DC value")
    return min(levels), max(levels)


# ----------------------------------------------------------------------------
# Windows
# ----------------------------------------------------------------------------
def codes(gain_db):
    """Tone peak in LSB at the converter for a test-mode gain, with the source's 0.25 V taken as the level at
    test_in. The drop across the 50 ohm source into the injector, about 0.3%, is left out."""
    return TONE_PEAK * RATIO * 10 ** (gain_db / 20) / LSB


def step_sigma_db(low_codes, high_codes):
    """rms error of the gain-step check for tones of these amplitudes."""
    return 20 / math.log(10) * math.hypot(AMPLITUDE_NOISE / low_codes, AMPLITUDE_NOISE / high_codes)


def condition_figures(runs):
    """Test-mode gains of both bands at 14 dB, of the low band at 20 dB, and the low band's step, in dB."""
    if ("14", 0) not in runs or ("20", 0) not in runs:
        raise MeasurementError("no run without mismatch in both settings")
    low, high = runs[("14", 0)], runs[("20", 0)]
    return {"lb14": low["gain_test_db_lb"], "hb14": low["gain_test_db_hb"], "lb20": high["gain_test_db_lb"],
            "step": high["gain_test_db_lb"] - low["gain_test_db_lb"]}


def mismatch_spread(runs):
    """Greatest move of the gains and of the step from the run without mismatch, in dB, and the number of
    samples."""
    nominal = condition_figures(runs)
    gains, steps = [], []
    for sample in sorted({sample for _, sample in runs if sample}):
        figures = condition_figures({("14", 0): runs[("14", sample)], ("20", 0): runs[("20", sample)]})
        gains += [abs(figures[name] - nominal[name]) for name in ("lb14", "hb14", "lb20")]
        steps.append(abs(figures["step"] - nominal["step"]))
    if not steps:
        raise MeasurementError("the mismatch run has no sample")
    return max(gains), max(steps), len(steps)


def windows(figures):
    """Gain windows in LSB and the step window in dB over {condition: figures}, with the allowances."""
    gains14 = [figures[name][band] for name in figures for band in ("lb14", "hb14")]
    gains20 = [figures[name]["lb20"] for name in figures]
    steps = [figures[name]["step"] for name in figures]
    margin = SIGMAS * AMPLITUDE_NOISE

    def outward(low, high):
        return (math.floor(100 * (codes(low - GAIN_MISMATCH_DB) - margin)) / 100,
                math.ceil(100 * (codes(high + GAIN_MISMATCH_DB) + margin)) / 100)

    gain14, gain20 = outward(min(gains14), max(gains14)), outward(min(gains20), max(gains20))
    step_low = min(steps) - STEP_MISMATCH_DB - SIGMAS * step_sigma_db(gain14[0], gain20[0])
    step_high = max(steps) + STEP_MISMATCH_DB + SIGMAS * step_sigma_db(gain14[1], gain20[1])
    return {"gain14": gain14, "gain20": gain20, "step": (step_low, step_high)}


def constants(window):
    """The sequencer's constants for the windows."""
    # Exact in hundredths of an LSB, since a float square can land just above a whole number
    hundredths = [round(100 * value) for value in (*window["gain14"], *window["gain20"])]
    scaled = [HALF_SAMPLES ** 2 * value ** 2 for value in hundredths]
    return {"GAIN_LO": scaled[0] // 10_000, "GAIN_HI": -(-scaled[1] // 10_000),
            "GAIN20_LO": scaled[2] // 10_000, "GAIN20_HI": -(-scaled[3] // 10_000),
            "RATIO_LO": math.floor(1024 * 10 ** (window["step"][0] / 10)),
            "RATIO_HI": math.ceil(1024 * 10 ** (window["step"][1] / 10))}


def holds(wanted, present):
    """Names of the sequencer's limits that do not take in the wanted window."""
    short = []
    for low, high in (("GAIN_LO", "GAIN_HI"), ("GAIN20_LO", "GAIN20_HI"), ("RATIO_LO", "RATIO_HI")):
        short += [low] if present[low] > wanted[low] else []
        short += [high] if present[high] < wanted[high] else []
    return short


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
def report(figures, levels, spread, window, wanted, present):
    lines = ["Test-mode gains (dB) and output DC (V), extracted selector and schematic leaves", "",
             f"{'Condition':12s} {'LB 14 dB':>9s} {'HB 14 dB':>9s} {'LB 20 dB':>9s} {'Step':>6s} {'DC least':>9s} "
             f"{'DC most':>8s}"]
    for name, values in figures.items():
        lines.append(f"{name:12s} {values['lb14']:9.3f} {values['hb14']:9.3f} {values['lb20']:9.3f} "
                     f"{values['step']:6.3f} {levels[name][0]:9.3f} {levels[name][1]:8.3f}")
    least = min(level for level, _ in levels.values())
    most = max(level for _, level in levels.values())
    lines += ["", f"Mismatch, {spread[2]} samples at tt: gains moved {spread[0]:.3f} dB and the step "
              f"{spread[1]:.3f} dB at most, against allowances of {GAIN_MISMATCH_DB} and {STEP_MISMATCH_DB} dB",
              f"Output DC: {least:.3f} to {most:.3f} V, mean codes {(least - 0.5) / LSB:.0f} to {(most - 0.5) / LSB:.0f}",
              f"14 dB window: {window['gain14'][0]:.2f} to {window['gain14'][1]:.2f} LSB",
              f"20 dB window: {window['gain20'][0]:.2f} to {window['gain20'][1]:.2f} LSB",
              f"Step window: {window['step'][0]:.3f} to {window['step'][1]:.3f} dB", "",
              f"{'Constant':10s} {'Wanted':>14s} {'Sequencer':>14s}"]
    lines += [f"{name:10s} {wanted[name]:14,d} {present[name]:14,d}" for name in wanted]
    short = holds(wanted, present)
    if spread[0] > GAIN_MISMATCH_DB or spread[1] > STEP_MISMATCH_DB:
        short.append("mismatch allowance")
    lines += ["", "The sequencer's windows take in every condition." if not short else
              f"Short: {', '.join(short)}"]
    return lines, not short


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fanif_meas.tester_windows")
    parser.add_argument("folder", type=Path, nargs="?", help="one signoff sim folder a condition, by name")
    parser.add_argument("rtl", type=Path, nargs="?", help="the sequencer's source")
    parser.add_argument("--names", action="store_true", help="print the conditions' names")
    parser.add_argument("--args", metavar="NAME", help="print signoff sim's options for one condition")
    options = parser.parse_args(argv)
    try:
        if options.names:
            print(" ".join([MISMATCH] + [name for name, *_ in CONDITIONS]))
            return 0
        if options.args:
            print(sim_arguments(options.args))
            return 0
        if options.folder is None or options.rtl is None:
            parser.error("give the run folder and the sequencer's source")
        figures = {name: condition_figures(read_testmode(options.folder / name / "testmode"))
                   for name, *_ in CONDITIONS}
        levels = {name: read_output_dc(options.folder / name / "outdc") for name, *_ in CONDITIONS}
        spread = mismatch_spread(read_testmode(options.folder / MISMATCH / "testmode"))
        window = windows(figures)
        wanted = constants(window)
        lines, good = report(figures, levels, spread, window, wanted, rtl_constants(options.rtl))
    except (MeasurementError, OSError) as error:
        print(f"tester_windows: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0 if good else 1


if __name__ == "__main__":
    sys.exit(main())
