# ----------------------------------------------------------------------------
# switch.py : gain, old-band tone and settling around band and gain changes
# ----------------------------------------------------------------------------

import numpy as np

from .waves import MeasurementError, db, read_table, run_folder, tones

TONES = {"lb": 20e6, "hb": 30e6}
SOURCE = 0.02                # differential IF source, open circuit, peak
TARGET_DB = 14.0
STEADY = 400e-9              # gain window before each edge and the end
WINDOW = 100e-9              # two and three cycles of the tones
STRIDE = 5e-9
OLD_AT = (100e-9, 200e-9, 500e-9)
SETTLE_DB = 0.1


def crossings(time, control):
    """Level at the start, and (time, level after it) at each crossing of half the control swing."""
    threshold = (control.max() + control.min()) / 2
    high = control > threshold
    found = []
    for index in np.flatnonzero(high[1:] != high[:-1]):
        share = (threshold - control[index]) / (control[index + 1] - control[index])
        found.append((time[index] + share * (time[index + 1] - time[index]), bool(high[index + 1])))
    if control.max() - control.min() < 1.0:
        found = []
    return bool(high[0]), found


def edges(time, select):
    """(time, band selected after it) at each crossing of half the select swing."""
    first, found = crossings(time, select)
    if not found:
        raise MeasurementError("sel_lb never crosses half its swing")
    return "lb" if first else "hb", [(edge, "lb" if high else "hb") for edge, high in found]


def amplitude(time, own, band, start, stop):
    """Amplitude of one band's tone in its own contribution to the output."""
    return tones(time, own[band], [TONES[band]], start, stop)[0]


def settle(time, own, edge, band, stop):
    """Time after an edge until the selected tone stays within SETTLE_DB of its level before stop."""
    final = amplitude(time, own, band, stop - WINDOW, stop)
    starts = np.arange(edge, stop - WINDOW, STRIDE)
    inside = [abs(db(amplitude(time, own, band, start, start + WINDOW) / final)) <= SETTLE_DB for start in starts]
    for index in range(len(starts)):
        if all(inside[index:]):
            return starts[index] + WINDOW - edge
    raise MeasurementError(f"the {band} tone does not settle before {stop:.3g} s")


def figures(time, own, select):
    """Figures from each band's own contribution to the output, {"lb": ..., "hb": ...}."""
    first, changes = edges(time, select)
    bounds = [edge for edge, _ in changes] + [time[-1]]
    bands = [first] + [band for _, band in changes]
    lines, errors, settles = [], [], []
    for index, stop in enumerate(bounds):
        band = bands[index]
        gain = db(amplitude(time, own, band, stop - STEADY, stop) / SOURCE)
        lines.append(f"gain_{index + 1}_{band}_db = {gain:.5g}")
        errors.append(abs(gain - TARGET_DB))
    for index, (edge, band) in enumerate(changes):
        old = "hb" if band == "lb" else "lb"
        stop = bounds[index + 1]
        final = amplitude(time, own, band, stop - WINDOW, stop)
        for delay in OLD_AT:
            leak = amplitude(time, own, old, edge + delay - WINDOW / 2, edge + delay + WINDOW / 2)
            lines.append(f"old_{old}_edge{index + 1}_{int(delay * 1e9)}ns_db = {db(leak / final):.4g}")
        settles.append(settle(time, own, edge, band, stop))
        lines.append(f"settle_edge{index + 1}_ns = {settles[-1] * 1e9:.4g}")
    lines += [f"gain_err_db = {max(errors):.5g}", f"settle_ns = {max(settles) * 1e9:.4g}"]
    return lines


def gain_settle(time, own, select, gain):
    """Settling of the selected tone after the single edge of gain_hi, read as for a band change."""
    _, changes = crossings(time, gain)
    if len(changes) != 1:
        raise MeasurementError(f"gain_hi has {len(changes)} edges, not one")
    edge, _ = changes[0]
    first, bands = edges(time, select)
    band = first
    for change, selected in bands:
        if change < edge:
            band = selected
    stop = min([change for change, _ in bands if change > edge] + [time[-1]])
    return [f"gain_settle_ns = {settle(time, own, edge, band, stop) * 1e9:.4g}"]


def contributions(folder):
    """Time, each band's own part of the output (all tones less that band's tone off), sel_lb
    and gain_hi."""
    both = read_table(folder / "switch_both", ["time", "v(out)", "v(sel_lb)", "v(gain_hi)"])
    time = both["time"]
    own = {}
    for band in TONES:
        other = read_table(folder / f"switch_no_{band}", ["time", "v(out)"])
        own[band] = both["v(out)"] - np.interp(time, other["time"], other["v(out)"])
    return time, own, both["v(sel_lb)"], both["v(gain_hi)"]


def main():
    folder = run_folder("switch")
    time, own, select, gain = contributions(folder)
    print("\n".join(figures(time, own, select) + gain_settle(time, own, select, gain)))


if __name__ == "__main__":
    main()
