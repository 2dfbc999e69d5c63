# ----------------------------------------------------------------------------
# powerup.py : settling of the selected band after power-up
# ----------------------------------------------------------------------------

import numpy as np

from .waves import MeasurementError, db, read_table, read_values, run_folder, tones, uniform

LOW, HIGH = 20e6, 30e6           # tones of the two bands
WINDOW = 100e-9
STRIDE = 10e-9
LEVEL_DB = 0.5
REJECTION_DB = 40.0
ORDERS = ("vdd_first", "vddl_first")
CORE = "@m.xdut.xbias.xm9.msky130_fd_pr__nfet_g5v0d10v5[id]"
RAMP = 1e-6                      # supply ramp time in the deck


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


def settle(time, out, start, stop, expected, selected=LOW, other_band=HIGH):
    """Seconds from start until the selected tone stays within LEVEL_DB of the expected
    amplitude up to stop, with the other band's tone REJECTION_DB below it."""
    if not expected > 0:
        raise MeasurementError(f"no expected amplitude ({expected})")
    starts = np.arange(start, stop - WINDOW, STRIDE)
    good = []
    for begin in starts:
        selected_level, other = tones(time, out, [selected, other_band], begin, begin + WINDOW)
        good.append(selected_level > 0 and abs(db(selected_level / expected)) <= LEVEL_DB
                    and other <= selected_level * 10 ** (-REJECTION_DB / 20))
    for index in range(len(starts)):
        if all(good[index:]):
            return starts[index] + WINDOW - start
    level, = tones(time, out, [selected], stop - WINDOW, stop)
    raise MeasurementError(f"the selected tone never settles within {LEVEL_DB} dB of the predicted "
                           f"{expected:.4g} V before {stop:.3g} s (last {level:.4g} V)")


def current_at(time, current, moment):
    """A current at one moment, interpolated on the run's steps."""
    return float(uniform(time, current, moment, moment + 1e-9, 1e-9)[1][0])


def main():
    folder = run_folder("powerup")
    predicted = {band: read_values(folder / f"powerup_predicted_{band}.txt")[f"predicted_{band}"] for band in ("lb", "hb")}
    core_op = read_values(folder / "powerup_core_op.txt")["core_op_ua"]
    print(f"predicted_lb_mv = {predicted['lb'] * 1e3:.5g}")
    print(f"predicted_hb_mv = {predicted['hb'] * 1e3:.5g}")
    print(f"core_op_ua = {core_op:.4g}")
    worst = 0.0
    for order in ORDERS:
        wave = read_table(folder / f"powerup_{order}", ["time", "v(out)", "v(vdd)", "v(vddl)", "v(sel_lb)", CORE])
        time, out = wave["time"], wave["v(out)"]
        up = supplies_up(time, wave["v(vdd)"], wave["v(vddl)"])
        print(f"core_ramp_end_{order}_ua = {1e6 * current_at(time, wave[CORE], up + 0.1 * RAMP):.4g}")
        change = band_change(time, wave["v(sel_lb)"])
        seconds = settle(time, out, up, change, predicted["lb"])
        print(f"settle_{order}_us = {seconds * 1e6:.4g}")
        first = settle(time, out, change, time[-1], predicted["hb"], HIGH, LOW)
        print(f"first_change_{order}_ns = {first * 1e9:.4g}")
        worst = max(worst, seconds)
    print(f"settle_us = {worst * 1e6:.4g}")


if __name__ == "__main__":
    main()
