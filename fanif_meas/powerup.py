# ----------------------------------------------------------------------------
# powerup.py : settling of the selected band after power-up
# ----------------------------------------------------------------------------

import numpy as np

from .waves import MeasurementError, db, read_table, run_folder, tones

LOW, HIGH = 20e6, 30e6           # tones of the two bands
WINDOW = 100e-9
STRIDE = 10e-9
FINAL = 400e-9
LEVEL_DB = 0.5
REJECTION_DB = 40.0
ORDERS = ("vdd_first", "vddl_first")


def supplies_up(time, vdd, vddl):
    """Time at which the later supply passes 90% of its final value."""
    times = []
    for supply in (vdd, vddl):
        above = np.flatnonzero(supply >= 0.9 * supply[-1])
        if supply[-1] < 1.0 or not len(above) or not np.all(supply[above[0]:] >= 0.9 * supply[-1]):
            raise MeasurementError("a supply does not ramp up and stay up")
        times.append(time[above[0]])
    return max(times)


def band_change(time, select):
    """Time of the first fall of sel_lb after it has been high."""
    high = select > 0.5 * select.max()
    falls = np.flatnonzero(high[:-1] & ~high[1:])
    if select.max() < 1.0 or not len(falls):
        raise MeasurementError("sel_lb never falls after power-up")
    return time[falls[0] + 1]


def settle(time, out, start, stop, selected=LOW, other_band=HIGH):
    """Seconds from start until the selected tone stays within LEVEL_DB of its level before
    stop, with the other band's tone REJECTION_DB below it."""
    final, = tones(time, out, [selected], stop - FINAL, stop)
    starts = np.arange(start, stop - FINAL, STRIDE)
    good = []
    for begin in starts:
        selected_level, other = tones(time, out, [selected, other_band], begin, begin + WINDOW)
        good.append(abs(db(selected_level / final)) <= LEVEL_DB and other <= selected_level * 10 ** (-REJECTION_DB / 20))
    for index in range(len(starts)):
        if all(good[index:]):
            return starts[index] + WINDOW - start
    raise MeasurementError(f"the selected band does not settle before {stop:.3g} s")


def main():
    folder = run_folder("powerup")
    worst = 0.0
    for order in ORDERS:
        wave = read_table(folder / f"powerup_{order}", ["time", "v(out)", "v(vdd)", "v(vddl)", "v(sel_lb)"])
        time, out = wave["time"], wave["v(out)"]
        up = supplies_up(time, wave["v(vdd)"], wave["v(vddl)"])
        change = band_change(time, wave["v(sel_lb)"])
        seconds = settle(time, out, up, change)
        print(f"settle_{order}_us = {seconds * 1e6:.4g}")
        first = settle(time, out, change, time[-1], HIGH, LOW)
        print(f"first_change_{order}_ns = {first * 1e9:.4g}")
        worst = max(worst, seconds)
    print(f"settle_us = {worst * 1e6:.4g}")


if __name__ == "__main__":
    main()
