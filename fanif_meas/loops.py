# ----------------------------------------------------------------------------
# loops.py : phase margins of the bias loops
# ----------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import numpy as np

from .fit import worst
from .model import check_leaves, corner, prepare, simulate, top_subckt
from .waves import MeasurementError, read_table, read_values, run_folder

ROOT = Path(__file__).resolve().parents[1]
TEMPLATES = ROOT / "benches" / "loops"
CELL = "fanif_bias"
BANDS = ("lb", "hb")
GATE = "xdut.xbias.loop_gate"
RETURN = "xdut.xbias.loop_return"

# Each loop is broken at one device's gate, on the net that closes it:
# the vcg buffer at its feedback input, the vbn buffer likewise, and the sink
# diode loop at M22, whose gate R13 and R14 return to.
LOOPS = {"vcg":   ("XM39", "vcg"),
         "vbn":   ("XM44", "vbn"),
         "diode": ("XM22", "vbnd")}

# The gate follows its net at DC through 1 Gohm, and 1 F ties it to the AC
# source, so the loop is closed for the operating point and open in the sweep.
BREAK = ["rloop_dc  {net} loop_gate 1e9",
         "cloop_ac  loop_gate loop_drive 1",
         "vinj      loop_drive 0 dc 0 ac 1",
         "eloop_return loop_return 0 {net} 0 1"]
DC_OFFSET = 1e-3

# The phase is unwrapped from the start of the sweep, where T must be close
# to a positive real number. A larger step between points is ambiguous.
START_PHASE = 45
PHASE_STEP = 90


# ----------------------------------------------------------------------------
# Broken copy of the bias
# ----------------------------------------------------------------------------
def broken(text, device, net):
    """The netlist text with fanif_bias broken at the gate of one device."""
    lines = text.splitlines()
    heads = [line.lower().split()[:2] for line in lines]
    starts = [index for index, head in enumerate(heads) if head == [".subckt", CELL]]
    if len(starts) != 1:
        raise MeasurementError(f"{len(starts)} subckts {CELL} in the netlist, not one")
    start = starts[0]
    end = next((index for index in range(start + 1, len(lines)) if heads[index][:1] == [".ends"]), None)
    if end is None:
        raise MeasurementError(f"subckt {CELL} has no .ends")

    found = [index for index in range(start + 1, end) if heads[index][:1] == [device.lower()]]
    if len(found) != 1:
        raise MeasurementError(f"{len(found)} devices {device} in {CELL}, not one")
    index = found[0]
    nodes = lines[index].split()
    if len(nodes) < 5 or nodes[2] != net:
        raise MeasurementError(f"{device} in {CELL} does not have its gate on {net}")
    lines[index] = re.sub(r"^(\S+\s+\S+\s+)\S+", r"\1loop_gate", lines[index], count=1)

    extra = [line.format(net=net) for line in BREAK]
    return "\n".join(lines[:end] + extra + lines[end:]) + "\n"


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------
def loop_gain(path):
    """Frequency and T = -v(return)/v(gate) from one band's wrdata file."""
    columns = ["frequency", f"vr({GATE})", f"vi({GATE})", f"vr({RETURN})", f"vi({RETURN})"]
    table = read_table(path, columns)
    gate = table[columns[1]] + 1j * table[columns[2]]
    back = table[columns[3]] + 1j * table[columns[4]]
    if np.any(gate == 0):
        raise MeasurementError(f"{path}: the broken gate is not driven")
    return table["frequency"], -back / gate


def last_crossing(frequency, gain):
    """(crossing frequency, phase margin in degrees) at the last falling 0 dB crossing."""
    frequency, gain = np.asarray(frequency, dtype=float), np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or len(frequency) < 2 or gain.shape != frequency.shape:
        raise MeasurementError("a loop gain needs two points or more, one for each frequency")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise MeasurementError("the loop gain holds nan or inf")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("the frequencies are not positive and rising")
    if np.any(gain == 0):
        raise MeasurementError("the loop gain is zero at some frequency")

    level = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > START_PHASE:
        raise MeasurementError(f"the loop gain starts at {phase[0]:.4g} deg, so the feedback at {frequency[0]:.3g} Hz is not negative")
    jumps = np.abs(np.diff(phase))
    if jumps.max() > PHASE_STEP:
        where = frequency[np.argmax(jumps)]
        raise MeasurementError(f"the phase moves {jumps.max():.3g} deg between two points at {where:.3g} Hz, too far to unwrap")
    if level[-1] >= 0:
        raise MeasurementError(f"the loop gain is still {level[-1]:.3g} dB at {frequency[-1]:.3g} Hz, the end of the sweep")
    falling = np.flatnonzero((level[:-1] >= 0) & (level[1:] < 0))
    if not falling.size:
        raise MeasurementError("the loop gain never falls through 0 dB")

    # Linear in dB and phase against log frequency between the two points
    index = falling[-1]
    share = level[index] / (level[index] - level[index + 1])
    logs = np.log10(frequency[index:index + 2])
    crossing = 10 ** (logs[0] + share * (logs[1] - logs[0]))
    margin = 180 + phase[index] + share * (phase[index + 1] - phase[index])
    return float(crossing), float(margin)


def band_margin(folder, band):
    """(crossing frequency, phase margin) of one band's run, after checking the break at DC."""
    values = read_values(folder / "loop_values.txt")
    names = (f"gate_dc_{band}", f"return_dc_{band}")
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasurementError(f"{folder / 'loop_values.txt'}: no {', '.join(missing)}")
    offset = values[names[0]] - values[names[1]]
    if abs(offset) > DC_OFFSET:
        raise MeasurementError(f"{folder}: the broken gate sits {offset * 1e3:.3g} mV off its net at DC")
    return last_crossing(*loop_gain(folder / f"loop_{band}"))


def figures(found):
    """Figure lines from {loop: {band: (crossing, margin)}}, worse band of each loop."""
    lines, margins = [], {}
    for loop, bands in found.items():
        band, margin = worst({band: margin for band, (_, margin) in bands.items()}, lowest=True)
        margins[loop] = margin
        lines += [f"pm_{loop}_deg = {margin:.4g}", f"f_{loop}_mhz = {bands[band][0] / 1e6:.4g}"]
    _, least = worst(margins, lowest=True)
    lines.append(f"pm_min_deg = {least:.4g}")
    return lines


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def run(folder, where):
    """Breaks each loop in turn and returns {loop: {band: (crossing, margin)}}."""
    check_leaves(where["netlist"])
    text = Path(where["netlist"]).read_text(errors="replace")
    found = {}
    for loop, (device, net) in LOOPS.items():
        runs = folder / loop
        dut = [f"* fanif with its {loop} loop broken at {device}, {where['corner']}",
               f".include {where['header']}", ".include cells.spice", *top_subckt()]
        prepare(runs, dut, ["set ng_nomodcheck", "set ngbehavior=hsa"], templates=TEMPLATES, decks=("loop",))
        (runs / "cells.spice").write_text(broken(text, device, net))
        print(f"loops: {where['corner']}: {loop}", file=sys.stderr)
        simulate(runs, "loop")
        found[loop] = {band: band_margin(runs, band) for band in BANDS}
    return found


def main():
    try:
        where = corner()
        folder = run_folder("loops").resolve()
        if not folder.is_dir():
            raise MeasurementError(f"{folder}: no run folder")
        print("\n".join(figures(run(folder, where))))
        return 0
    except (MeasurementError, OSError) as error:
        print(f"loops: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
