# ----------------------------------------------------------------------------
# testmode.py : test-mode gain against mission-mode gain
# ----------------------------------------------------------------------------
import math

import numpy as np

from .waves import MeasurementError, db, read_table, run_folder, tones, uniform

TONE = 20e6
SOURCE_VPP = 0.02            # differential IF source, open circuit, peak
SOURCE_OHMS = 50             # test_in source resistance
MISSION = (0.6e-6, 1.0e-6)
TEST = (1.6e-6, 2.0e-6)
# Nominal injector ratio |Zs|/|Zinj| at 20 MHz. Zs is the 100 ohm source leg
# with its 0.5 nF capacitor. Zinj is one injector path (three res_high_po
# units, the 23 x 23 um MIM and the switch on), taken from an AC run of that
# path alone on the schematic devices at tt, 27 C, 5.0 V, with the switch
# source held at 1.0 V.
SOURCE_LEG = complex(100, -1 / (2 * math.pi * TONE * 0.5e-9))
INJECTOR = complex(6579, -7415)
RATIO = abs(SOURCE_LEG) / abs(INJECTOR)
# The deselected pair: its common-gate line and its two sources
OFF = {"lb": ("v(xdut.xsel.gch)", "v(inhb_p)", "v(inhb_n)"), "hb": ("v(xdut.xsel.gcl)", "v(inlb_p)", "v(inlb_n)")}
PROBES = sorted({probe for probes in OFF.values() for probe in probes})


def band(path, name):
    """Mission gain, test gain (both in dB), the highest gate-source voltage of the unselected
    pair (V) and the DC current that test_in delivers (uA)."""
    wave = read_table(path, ["time", "v(out)", "v(test_in)", "v(tin_s)", "v(xdut.enl)", "v(xdut.enh)", *PROBES])
    time = wave["time"]
    _, enable_lb = uniform(time, wave["v(xdut.enl)"], *TEST, 1e-9)
    _, enable_hb = uniform(time, wave["v(xdut.enh)"], *TEST, 1e-9)
    enabled, other = (enable_lb, enable_hb) if name == "lb" else (enable_hb, enable_lb)
    if enabled.min() < 0.9 * enabled.max() or other.max() > 0.1 * enabled.max() or enabled.max() < 1.0:
        raise MeasurementError(f"{path}: the {name} injector is not the only one enabled in the test window")
    mission, = tones(time, wave["v(out)"], [TONE], *MISSION)
    test, = tones(time, wave["v(out)"], [TONE], *TEST)
    pin, = tones(time, wave["v(test_in)"], [TONE], *TEST)
    gate, source_p, source_n = (uniform(time, wave[probe], *TEST, 1e-9)[1] for probe in OFF[name])
    off = float(np.max(gate - np.minimum(source_p, source_n)))
    _, drive = uniform(time, (wave["v(tin_s)"] - wave["v(test_in)"]) / SOURCE_OHMS, *TEST, 1e-10)
    return db(mission / SOURCE_VPP), db(test / pin / RATIO), off, 1e6 * drive.mean()


def figures(bands):
    """err_lb_db, err_hb_db and diff_err_db from {band: (mission dB, test dB, currents)}."""
    lines = []
    for name, (mission, test, off, drive) in bands.items():
        lines += [f"gain_mission_db_{name} = {mission:.5g}", f"gain_test_db_{name} = {test:.5g}",
                  f"vgs_off_v_{name} = {off:.4g}", f"idc_ua_{name} = {drive:.4g}", f"err_{name}_db = {abs(test - mission):.5g}"]
    (mission_lb, test_lb, *_), (mission_hb, test_hb, *_) = bands["lb"], bands["hb"]
    lines.append(f"diff_err_db = {abs((test_lb - test_hb) - (mission_lb - mission_hb)):.5g}")
    return lines


def main():
    folder = run_folder("testmode")
    print("\n".join(figures({name: band(folder / f"testmode_{name}", name) for name in ("lb", "hb")})))


if __name__ == "__main__":
    main()
