# ----------------------------------------------------------------------------
# seq_bench.py : fanif_seq against the fitted model, good and bad parts
# ----------------------------------------------------------------------------
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from .model import BANDS, band_gain, shape_names, simulate
from .waves import MeasurementError, run_folder

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "seq"
DECK = BENCH / "seq_bench.sp"
WRAPPER = BENCH / "fanif_seq_cosim.v"
RTL = ROOT / "rtl" / "fanif_seq.sv"
TOP = "fanif_seq_cosim"
MODEL = "fanif_fit"

LSB = 4.0 / 1024
CLOCK = 12.5e-9
TONE = 20e6
START = 200e-9
# The sequence takes 167,636 cycles from start. A run that has not reached
# done by the end of this count fails.
SEQUENCE_CYCLES = 171_000
STEP = CLOCK / 4
SEED = 7

# Steps with a pass bit and a code: five measurements, the 20 dB gain step
# and the gain ratio check
STEPS = 7

# Output vector of the wrapper, highest bit first
OUTPUTS = ("sel_lb", "test_en", "gain_hi", "stim_en", "busy", "done", "pass",
           *(f"step_pass{bit}" for bit in range(STEPS - 1, -1, -1)),
           *(f"step_code{bit}" for bit in range(2 * STEPS - 1, -1, -1)))
NODES = ("d_sel", "d_test", "d_gain", "d_stim", "d_busy", "d_done", "d_pass",
         *(f"d_p{bit}" for bit in range(STEPS - 1, -1, -1)),
         *(f"d_c{bit}" for bit in range(2 * STEPS - 1, -1, -1)))


# The sequencer's window constants
WINDOWS = ("GAIN_LO", "GAIN_HI", "GAIN20_LO", "GAIN20_HI", "RATIO_LO", "RATIO_HI")


def rtl_constants(path=RTL):
    """The gain and gain-step window constants as the sequencer's source sets them."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    found = {}
    for name in WINDOWS:
        match = re.findall(rf"^\s*localparam\s+logic\s+\[\d+:0\]\s+{name}\s*=\s*\d+'d([\d_]+)\s*;", text, flags=re.M)
        if len(match) != 1:
            raise MeasurementError(f"{path}: no single sized decimal value for {name}")
        found[name] = int(match[0].replace("_", ""))
    return found


def step_window(path=RTL):
    """Least and greatest gain step in dB that the sequencer's ratio check passes."""
    found = rtl_constants(path)
    return tuple(10 * math.log10(found[name] / 1024) for name in ("RATIO_LO", "RATIO_HI"))


# ----------------------------------------------------------------------------
# Parts
# ----------------------------------------------------------------------------
@dataclass
class Part:
    name: str
    expected: tuple
    overrides: dict = field(default_factory=dict)
    dc: str = "fit"              # fit, edge, middle or a level in volts
    sel_stuck: bool = False


def setting_names(setting):
    """The model parameters of one gain setting that the gain switch moves, both bands: the gain, the poles and
    the injector ratio, but not the shared high-pass corner."""
    return [name for band in BANDS for name in (*shape_names(band, setting), f"kinj{setting}_{band}")
            if not name.startswith("fhp_")]


def stuck_at(fitted, setting):
    """Overrides that leave both bands in one setting whatever gain_hi does."""
    other = "" if setting == "20" else "20"
    return {name: fitted[kept] for name, kept in zip(setting_names(other), setting_names(setting))}


def test_step_db(parameters):
    """The low band's 20 dB test-mode gain over its 14 dB one at the tone, as the model gives it."""
    gain14, gain20 = (parameters[f"kinj{setting}_lb"] * band_gain(parameters, "lb", TONE, setting)
                      for setting in ("", "20"))
    return 20 * math.log10(gain20 / gain14)


def parts(fitted):
    """The good part and the bad parts, with the codes that each step must report (low-band gain, high-band gain,
    low-band and high-band isolation, output DC, 20 dB low-band gain, gain ratio)."""
    iso30, iso50 = 10 ** (-30 / 20), 10 ** (-50 / 20)
    nominal = test_step_db(fitted)
    least, greatest = step_window()

    def step(db):
        return {"gain20_lb": fitted["gain20_lb"] * 10 ** ((db - nominal) / 20)}

    return [
        Part("good", (0, 0, 0, 0, 0, 0, 0)),
        Part("iso30_edge", (0, 0, 2, 2, 0, 0, 0), {"iso_lb": iso30, "iso_hb": iso30}, "edge"),
        Part("iso30_mid", (0, 0, 2, 2, 0, 0, 0), {"iso_lb": iso30, "iso_hb": iso30}, "middle"),
        Part("iso50_edge", (0, 0, 0, 0, 0, 0, 0), {"iso_lb": iso50, "iso_hb": iso50}, "edge"),
        Part("iso50_mid", (0, 0, 0, 0, 0, 0, 0), {"iso_lb": iso50, "iso_hb": iso50}, "middle"),
        # 60 dB below the fitted high-band gain
        Part("hb_dead", (0, 1, 0, 0, 0, 0, 0), {"gain_hb": fitted["gain_hb"] * 1e-3}),
        Part("sel_stuck", (0, 0, 2, 2, 0, 0, 0), sel_stuck=True),
        # Below the ADC's 0.5 V floor by more than the tone and six sigma of dither
        Part("dc_rail", (3, 3, 3, 3, 3, 3, 3), dc="0.45"),

        # Gain setting stuck at either gain
        Part("stuck14", (0, 0, 0, 0, 0, 1, 1), stuck_at(fitted, "")),
        Part("stuck20", (2, 2, 0, 0, 0, 0, 1), stuck_at(fitted, "20")),

        # Test-mode steps 0.2 dB inside and outside each end of the sequencer's
        # step window. At the typical tones the ratio is resolved to about
        # 0.04 dB rms, so each part is five sigma from its edge.
        Part("step_low_out", (0, 0, 0, 0, 0, 0, 1), step(least - 0.2)),
        Part("step_low_in", (0, 0, 0, 0, 0, 0, 0), step(least + 0.2)),
        Part("step_high_in", (0, 0, 0, 0, 0, 0, 0), step(greatest - 0.2)),
        Part("step_high_out", (0, 0, 0, 0, 0, 0, 2), step(greatest + 0.2)),
    ]


def dc_level(fitted_dc, placement):
    """The output DC for a part: the fitted level, the code edge nearest it, that edge plus half an LSB, or a level."""
    edge = 0.5 + round((fitted_dc - 0.5) / LSB) * LSB
    if placement == "fit":
        return fitted_dc
    if placement == "edge":
        return edge
    if placement == "middle":
        return edge + LSB / 2
    return float(placement)


# ----------------------------------------------------------------------------
# Model card
# ----------------------------------------------------------------------------
def read_card(path):
    """Name and parameters of the one .model card in a file."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    text = re.sub(r"\n\s*\+", " ", path.read_text(errors="replace"))
    cards = [line.split() for line in text.splitlines() if line.strip().lower().startswith(".model")]
    if len(cards) != 1 or len(cards[0]) < 3:
        raise MeasurementError(f"{path}: expected one .model card, found {len(cards)}")
    words = cards[0]
    body = " ".join(words[3:]).replace("(", " ").replace(")", " ")
    pairs = re.findall(r"(\w+)\s*=\s*(\S+)", body)
    if re.sub(r"(\w+)\s*=\s*(\S+)", "", body).strip():
        raise MeasurementError(f"{path}: unreadable text in the card of {words[1]}")
    parameters = {}
    for name, value in pairs:
        try:
            parameters[name.lower()] = float(value)
        except ValueError:
            raise MeasurementError(f"{path}: parameter {name} is not a number ({value})") from None
        if not math.isfinite(parameters[name.lower()]):
            raise MeasurementError(f"{path}: parameter {name} is {value}")
    return words[1], words[2], parameters


def write_card(path, name, module, parameters):
    lines = [f".model {name} {module}"] + [f"+ {key} = {value:.10g}" for key, value in parameters.items()]
    Path(path).write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Output vector
# ----------------------------------------------------------------------------
def read_vcd(path):
    """Final value of each node and its changes as (time in s, value), from an eprvcd file."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    units = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
    words = path.read_text(errors="replace").split()
    scale, time, names, values, changes = None, 0.0, {}, {}, {}
    index = 0
    while index < len(words):
        word = words[index]
        if word in ("$date", "$version", "$comment", "$timescale", "$var"):
            try:
                end = words.index("$end", index)
            except ValueError:
                raise MeasurementError(f"{path}: {word} has no $end") from None
            body = words[index + 1:end]
            if word == "$timescale":
                match = re.fullmatch(r"(\d+)\s*(s|ms|us|ns|ps|fs)", " ".join(body))
                if not match:
                    raise MeasurementError(f"{path}: unreadable timescale {' '.join(body)}")
                scale = int(match.group(1)) * units[match.group(2)]
            if word == "$var":
                if len(body) != 4 or body[1] != "1":
                    raise MeasurementError(f"{path}: unreadable variable {' '.join(body)}")
                names[body[2]] = body[3]
            index = end + 1
            continue
        if word in ("$enddefinitions", "$dumpvars", "$end"):
            pass
        elif word.startswith("#"):
            if scale is None:
                raise MeasurementError(f"{path}: a time before the timescale")
            try:
                time = int(word[1:]) * scale
            except ValueError:
                raise MeasurementError(f"{path}: unreadable time {word}") from None
        elif len(word) > 1 and word[0] in "01xXzZ" and word[1:] in names:
            name, value = names[word[1:]], word[0] if word[0] in "01" else "x"
            if values.get(name) != value:
                changes.setdefault(name, []).append((time, value))
            values[name] = value
        else:
            raise MeasurementError(f"{path}: unreadable word '{word}'")
        index += 1
    missing = [name for name in NODES if name not in values]
    if missing:
        raise MeasurementError(f"{path}: no value for {', '.join(missing)}")
    return values, changes


def decode(values):
    """The sequencer's outputs by port name from the final node values; refuses an unknown bit."""
    bits = {}
    for port, node in zip(OUTPUTS, NODES):
        if values[node] not in ("0", "1"):
            raise MeasurementError(f"{port} is unknown at the end of the run")
        bits[port] = int(values[node])
    codes = tuple((bits[f"step_code{2 * step + 1}"] << 1) | bits[f"step_code{2 * step}"] for step in range(STEPS))
    passes = tuple(bits[f"step_pass{step}"] for step in range(STEPS))
    return {"done": bits["done"], "busy": bits["busy"], "pass": bits["pass"], "codes": codes, "passes": passes}


def check(result, expected):
    """Number of wrong verdicts: one for each step whose code or pass bit is not the expected one, and one for a
    wrong overall pass bit."""
    if not len(result["codes"]) == len(result["passes"]) == len(expected):
        raise MeasurementError(f"{len(result['codes'])} step codes and {len(result['passes'])} pass bits read, "
                               f"{len(expected)} codes expected")
    wrong = sum(1 for code, bit, want in zip(result["codes"], result["passes"], expected)
                if code != want or bit != (want == 0))
    return wrong + (result["pass"] != all(want == 0 for want in expected))


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def tool(command, folder, log):
    with open(log, "w") as output:
        status = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT).returncode
    return status, Path(log).read_text(errors="replace")


def fit_model(folder):
    """The fit at signoff's corner through the model bench's own entry point; returns the card and the compiled
    model."""
    fitted = folder / "fit"
    fitted.mkdir(parents=True, exist_ok=True)
    status, text = tool([sys.executable, "-m", "fanif_meas.model", "--fit", str(fitted)], ROOT, folder / "fit.log")
    card, osdi = fitted / "fanif_model.spice", fitted / "fanif.osdi"
    if status != 0 or not card.is_file() or not osdi.is_file():
        raise MeasurementError(f"model fit failed (exit {status}): {text.strip()[-400:]}")
    return card, osdi


def build_sequencer(folder):
    """The sequencer and its wrapper through Verilator, as a library for d_cosim."""
    build = folder / "cosim"
    if build.exists():
        shutil.rmtree(build)
    build.mkdir(parents=True)
    command = ["ngspice", "vlnggen", "--", "--top-module", TOP, "-Wall", str(WRAPPER), str(RTL)]
    status, text = tool(command, build, folder / "cosim.log")
    library = build / f"{Path(WRAPPER).stem}.so"
    if status != 0 or not library.is_file() or "%Error" in text or "%Warning" in text:
        raise MeasurementError(f"Verilator build failed (exit {status}): {text.strip()[-400:]}")
    return library


def write_run(folder, part, card, osdi, library, vdd, vddl):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    name, module, fitted = read_card(card)
    parameters = dict(fitted)
    unknown = [key for key in part.overrides if key not in parameters]
    if unknown:
        raise MeasurementError(f"{card}: no parameter {', '.join(unknown)}")
    parameters.update(part.overrides)
    parameters["vout_dc"] = dc_level(fitted["vout_dc"], part.dc)
    write_card(folder / "part.spice", MODEL, module, parameters)
    if part.sel_stuck:
        wiring = "* sel_lb of the part held high\nrsel   vddl    sel_lb  50\nrsel_s sel_s   0  1meg"
    else:
        wiring = "rsel   sel_s   sel_lb  50"
    stop = START + SEQUENCE_CYCLES * CLOCK
    fields = {"MODEL_CARD": "part.spice", "VDD": f"{vdd:g}", "VDDL": f"{vddl:g}", "MODEL": MODEL,
              "LIBRARY": str(library), "SEL_WIRING": wiring, "STEP": f"{STEP:.6g}", "STOP": f"{stop:.9g}",
              "SETTLED": f"{stop - 1e-6:.9g}", "SEED": str(SEED)}
    deck = DECK.read_text()
    for key, value in fields.items():
        deck = deck.replace(f"@{key}@", value)
    left = re.findall(r"@[A-Z_]+@", deck)
    if left:
        raise MeasurementError(f"{DECK}: no value for {', '.join(sorted(set(left)))}")
    (folder / "seq_bench.sp").write_text(deck)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi '{osdi}'\n")
    return parameters["vout_dc"]


def run_parts(folder, plan, workers=None):
    """Each part's deck in its own folder, on up to one worker a part and one a processor that this process may
    use."""
    workers = min(len(plan), workers or len(os.sched_getaffinity(0)))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        running = {pool.submit(simulate, folder / part.name, "seq_bench"): part for part in plan}
        for future in as_completed(running):
            future.result()
            print(f"seq_bench: {running[future].name} done", file=sys.stderr)


def result(folder, level):
    values, changes = read_vcd(folder / "outputs.vcd")
    found = decode(values)
    done = [time for time, value in changes.get("d_done", []) if value == "1"]
    if not found["done"] or found["busy"] or len(done) != 1:
        raise MeasurementError(f"{folder.name}: the sequence never reached done")
    found["done_us"] = done[0] * 1e6
    measured = out_dc(folder / "seq_bench.log")
    if abs(measured - level) > 0.01 * LSB:
        raise MeasurementError(f"{folder.name}: output DC {measured:.6f} V, set to {level:.6f} V")
    found["out_dc"] = measured
    return found


def out_dc(log):
    matches = re.findall(r"^out_dc = (\S+)$", Path(log).read_text(errors="replace"), flags=re.M)
    if len(matches) != 1:
        raise MeasurementError(f"{log}: no single out_dc line")
    try:
        return float(matches[0])
    except ValueError:
        raise MeasurementError(f"{log}: unreadable out_dc {matches[0]}") from None


def report(part, found):
    codes = " ".join(str(code) for code in found["codes"])
    expected = " ".join(str(code) for code in part.expected)
    wrong = check(found, part.expected)
    return (f"{part.name}: step codes {codes}, expected {expected}, pass {found['pass']}, "
            f"done at {found['done_us']:.3f} us, output DC {found['out_dc']:.5f} V, {wrong} wrong"), wrong


def chosen(plan, bad_parts):
    """Every part, or the good part alone when bad_parts is 0."""
    if bad_parts in ("", "1", "1.0"):
        return plan
    if bad_parts in ("0", "0.0"):
        return [part for part in plan if part.name == "good"]
    raise MeasurementError(f"bad_parts = {bad_parts}: expected 0 or 1")


def main():
    folder = run_folder("seq_bench").resolve()
    try:
        vdd, vddl = float(os.environ.get("SIGNOFF_VDD", "")), float(os.environ.get("SIGNOFF_VDDL", ""))
    except ValueError:
        print("seq_bench: SIGNOFF_VDD and SIGNOFF_VDDL must be numbers; run under signoff", file=sys.stderr)
        return 1
    try:
        print(f"seq_bench: fit at {os.environ.get('SIGNOFF_CORNER', '?')}, {vdd:g} V", file=sys.stderr)
        card, osdi = fit_model(folder)
        print("seq_bench: Verilator build", file=sys.stderr)
        library = build_sequencer(folder)
        _, _, fitted = read_card(card)
        plan = chosen(parts(fitted), os.environ.get("SIGNOFF_BAD_PARTS", ""))
        levels = {part.name: write_run(folder / part.name, part, card, osdi, library, vdd, vddl) for part in plan}
        run_parts(folder, plan)
        lines, failures = [], 0
        for part in plan:
            line, wrong = report(part, result(folder / part.name, levels[part.name]))
            lines.append(line)
            failures += wrong
    except (MeasurementError, OSError) as error:
        print(f"seq_bench: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
