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
# Groups by instance and device name
# ----------------------------------------------------------------------------
GROUPS = {
    ("xsel", "m1"): "cg_pairs", ("xsel", "m2"): "cg_pairs", ("xsel", "m3"): "cg_pairs", ("xsel", "m4"): "cg_pairs",
    ("xsel", "m5"): "sinks", ("xsel", "m6"): "sinks", ("xsel", "m7"): "sinks", ("xsel", "m8"): "sinks",
    ("xsel", "r1"): "loads", ("xsel", "r2"): "loads", ("xsel", "r3"): "loads", ("xsel", "r4"): "loads",
    ("xamp", "m1"): "amp_pair", ("xamp", "m2"): "amp_pair",
    ("xamp", "r1"): "amp_degeneration", ("xamp", "r2"): "amp_degeneration", ("xamp", "r3"): "amp_degeneration",
    ("xamp", "r4"): "amp_loads", ("xamp", "r5"): "amp_loads", ("xamp", "r6"): "amp_loads", ("xamp", "r7"): "amp_loads",
    ("xamp", "m3"): "tails", ("xamp", "m4"): "tails",
    ("xamp", "m7"): "follower", ("xamp", "m8"): "follower",
    ("xamp", "r8"): "bias_filters", ("xamp", "r9"): "bias_filters",
}
BY_INSTANCE = {"xsel": "switches", "xbias": "bias", "xinj": "injector",
               "xctrl": "control", "xlssel": "control", "xlslb": "control", "xlshb": "control"}


def group(instance, device):
    if (instance, device) in GROUPS:
        return GROUPS[instance, device]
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


def report(band, devices, totals):
    """Lines 'name = value' in nV/rtHz referred to the differential source, the figure last."""
    # Each bench source drives half of the differential source voltage.
    scale = 2e9 * math.sqrt(totals["inoise_spectrum"] / totals["onoise_spectrum"])
    groups, lines = {}, []
    for (instance, device), power in sorted(devices.items()):
        name = group(instance, device)
        groups[name] = groups.get(name, 0.0) + power
        lines.append(f"{band}_{instance}_{device}_nv = {scale * math.sqrt(power):.4g}")
    lines += [f"{band}_{name}_nv = {scale * math.sqrt(power):.4g}" for name, power in sorted(groups.items())]
    lines.append(f"vn_{band}_nv = {2e9 * math.sqrt(totals['inoise_spectrum']):.5g}")
    return lines


def main():
    folder = run_folder("noise")
    for band in ("lb", "hb"):
        print("\n".join(report(band, *read(folder / f"contributors_{band}.txt"))))


if __name__ == "__main__":
    main()
