# ----------------------------------------------------------------------------
# swing.py : output swing at 1 dB compression
# ----------------------------------------------------------------------------
import re

import numpy as np

from .waves import MeasurementError, db, read_table, read_values, run_folder, tones

TONE = 20e6
WINDOW = (1.3e-6, 1.5e-6)


def steps(folder):
    """(source amplitude, fitted output amplitude) for every transient of the search."""
    values = read_values(folder / "steps.txt")
    if "gain" not in values:
        raise MeasurementError("steps.txt has no small-signal gain")
    found = []
    for name, amplitude in values.items():
        match = re.fullmatch(r"amplitude_(\d+)", name)
        if match:
            wave = read_table(folder / f"wave_{match[1]}", ["time", "v(out)"])
            output, = tones(wave["time"], wave["v(out)"], [TONE], *WINDOW)
            found.append((amplitude, output))
    if len(found) < 2:
        raise MeasurementError("fewer than two transients in the search")
    return values["gain"], sorted(found)


def p1db_vpp(gain, points):
    """Output swing, peak to peak, where the gain has fallen 1 dB below the small-signal gain."""
    points = sorted(points)
    compression = [db(output / (gain * amplitude)) for amplitude, output in points]
    for (first, second), (low, high) in zip(zip(points, points[1:]), zip(compression, compression[1:])):
        if low >= -1 >= high and low != high:
            share = (low + 1) / (low - high)
            output = np.exp(np.log(first[1]) + share * (np.log(second[1]) - np.log(first[1])))
            return 2 * float(output)
    raise MeasurementError(f"no step pair brackets 1 dB of compression (compressions {', '.join(f'{c:.2f}' for c in compression)} dB)")


def main():
    folder = run_folder("swing")
    gain, points = steps(folder)
    print(f"p1db_vpp = {p1db_vpp(gain, points):.5g}")


if __name__ == "__main__":
    main()
