# ----------------------------------------------------------------------------
# noise.py : noise contributors and input-referred density
# ----------------------------------------------------------------------------
import math
import re
from pathlib import Path

from .waves import MeasurementError, run_folder

MOS = re.compile(r"onoise\.m\.xdut\.(\w+)\.x(\w+)\.msky130_fd_pr__\w+")
MOS_PART = re.compile(r"onoise\.m\.xdut\.\w+\.x\w+\.msky130_fd_pr__\w+\.\w+")
RESISTOR = re.compile(r"onoise_r\.xdut\.(\w+)\.x(\w+)\.r(head|body)")
RESISTOR_PART = re.compile(r"onoise_r\.xdut\.\w+\.x\w+\.r(head|body)_(thermal|1overf)")

# ----------------------------------------------------------------------------
# Groups
# ----------------------------------------------------------------------------
# The selector is simulated from its extracted layout, whose devices are
# renumbered, so its devices are grouped by model and channel length as the
# run's own netlist gives them. The other blocks keep their schematic names.
GROUPS = {
    ("xamp", "m1"): "amp_pair", ("xamp", "m2"): "amp_pair",
    ("xamp", "m9"): "gain_switch",
    ("xamp", "r4"): "amp_loads", ("xamp", "r5"): "amp_loads", ("xamp", "r6"): "amp_loads", ("xamp", "r7"): "amp_loads",
    ("xamp", "m3"): "tails", ("xamp", "m4"): "tails",
    ("xamp", "m7"): "follower", ("xamp", "m8"): "follower",
    ("xamp", "r8"): "bias_filters", ("xamp", "r9"): "bias_filters",
}
BY_INSTANCE = {"xbias": "bias", "xinj": "injector",
               "xctrl": "control", "xlssel": "control", "xlslb": "control", "xlshb": "control",
               "xlsg": "control"}
# RS of fanif_amp is a row of equal units numbered from R10 on
DEGENERATION = re.compile(r"r(\d+)")
FIRST_DEGENERATION_UNIT = 10
SELECTOR = "fanif_selector"
SELECTOR_LENGTHS = {0.7: "cg_pairs", 1.0: "sinks", 4.0: "switches"}
LENGTH = re.compile(r"\sl\s*=\s*'?([0-9.eE+-]+)'?(?=\s|$)", re.IGNORECASE)


def microns(text):
    """A channel length in um, given in um as the kit's netlists do, or in metres."""
    value = float(text)
    return value * 1e6 if value < 1e-3 else value


def selector_kinds(path):
    """Group of every device of the selector subcircuit in a run's netlist, by model and length."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines, inside, kinds = [], False, {}
    for line in path.read_text(errors="replace").splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == SELECTOR
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside or words[0][0].lower() not in "xmr":
            continue
        name = words[0].lower()
        model = next((word.lower() for word in words if "sky130_fd_pr__" in word.lower()), "")
        found = LENGTH.search(line)
        length = microns(found[1]) if found else None
        if "res_high_po" in model:
            kinds[name] = "loads"
        elif "pfet" in model:
            kinds[name] = "switches"
        elif "nfet" in model and length is not None:
            match = [group for value, group in SELECTOR_LENGTHS.items() if abs(length - value) < 0.01]
            if not match:
                raise MeasurementError(f"{path}: selector device {words[0]} has a length of {length} um, no group")
            kinds[name] = match[0]
        elif "cap" in model or name.startswith("c"):
            continue
        else:
            raise MeasurementError(f"{path}: selector device {words[0]} is of no known kind")
    if not kinds:
        raise MeasurementError(f"{path}: no devices of {SELECTOR}")
    return kinds


def group(instance, device, kinds):
    if instance == "xsel":
        if f"x{device}" in kinds:
            return kinds[f"x{device}"]
        if device in kinds:
            return kinds[device]
        raise MeasurementError(f"noise contributor xsel.{device} is not in the selector's netlist")
    if (instance, device) in GROUPS:
        return GROUPS[instance, device]
    unit = DEGENERATION.fullmatch(device)
    if instance == "xamp" and unit and int(unit[1]) >= FIRST_DEGENERATION_UNIT:
        return "amp_degeneration"
    if instance in BY_INSTANCE:
        return BY_INSTANCE[instance]
    raise MeasurementError(f"noise contributor {instance}.{device} belongs to no group")


def read(path):
    """Output noise power of each device, and the input and output totals, from 'print all'."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    devices, totals = {}, {}
    for line in path.read_text(errors="replace").splitlines():
        if not line.strip():
            continue
        name, equals, number = (part.strip() for part in line.partition("="))
        try:
            value = float(number)
        except ValueError:
            value = math.nan
        if not equals or not math.isfinite(value):
            raise MeasurementError(f"{path}: {name or line.strip()} is not a number ({number or 'nothing'})")
        if value < 0:
            raise MeasurementError(f"{path}: {name} is negative ({value:.3e} V^2/Hz), so the total reads low")
        if name in ("frequency", "inoise_spectrum", "onoise_spectrum"):
            totals[name] = value
        elif match := MOS.fullmatch(name) or RESISTOR.fullmatch(name):
            devices[match[1], match[2]] = devices.get((match[1], match[2]), 0.0) + value
        elif not (MOS_PART.fullmatch(name) or RESISTOR_PART.fullmatch(name)):
            raise MeasurementError(f"{path}: unknown noise source {name}")
    missing = {"inoise_spectrum", "onoise_spectrum"} - set(totals)
    if missing or not devices:
        raise MeasurementError(f"{path}: no {' or '.join(sorted(missing)) or 'device contributions'}")
    if abs(sum(devices.values()) - totals["onoise_spectrum"]) > 1e-3 * totals["onoise_spectrum"]:
        raise MeasurementError(f"{path}: the contributions do not add up to the output noise")
    return devices, totals


def report(band, devices, totals, kinds, setting=""):
    """Lines 'name = value' in nV/rtHz referred to the differential source, the figure last.
    setting is empty for 14 dB and "20" for 20 dB. It follows the band in the contributors'
    names and the stem of the figure (vn20_lb_nv)."""
    # Each bench source drives half of the differential source voltage.
    scale = 2e9 * math.sqrt(totals["inoise_spectrum"] / totals["onoise_spectrum"])
    prefix = band + setting
    groups, lines = {}, []
    for (instance, device), power in sorted(devices.items()):
        name = group(instance, device, kinds)
        groups[name] = groups.get(name, 0.0) + power
        lines.append(f"{prefix}_{instance}_{device}_nv = {scale * math.sqrt(power):.4g}")
    lines += [f"{prefix}_{name}_nv = {scale * math.sqrt(power):.4g}" for name, power in sorted(groups.items())]
    (instance, device), power = max(devices.items(), key=lambda item: item[1])
    lines.append(f"{prefix}_worst_{instance}_{device}_nv = {scale * math.sqrt(power):.4g}")
    name, power = max(groups.items(), key=lambda item: item[1])
    lines.append(f"{prefix}_worst_group_{name}_nv = {scale * math.sqrt(power):.4g}")
    lines.append(f"vn{setting}_{band}_nv = {2e9 * math.sqrt(totals['inoise_spectrum']):.5g}")
    return lines


def main():
    folder = run_folder("noise")
    kinds = selector_kinds(folder / "cells.spice")
    for setting in ("", "20"):
        for band in ("lb", "hb"):
            print("\n".join(report(band, *read(folder / f"contributors{setting}_{band}.txt"), kinds, setting)))


if __name__ == "__main__":
    main()
