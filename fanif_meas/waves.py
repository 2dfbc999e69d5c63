# ----------------------------------------------------------------------------
# waves.py : ngspice wrdata files and tone fits
# ----------------------------------------------------------------------------
import math
import os
import sys
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    pass


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------
def run_folder(script):
    """The run folder that signoff gives in SIGNOFF_DIR, or the first argument."""
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else "")
    if not folder:
        raise SystemExit(f"{script}: give the run folder as SIGNOFF_DIR or an argument")
    return Path(folder)


def read_table(path, columns):
    """Columns by name from a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasurementError(f"{path}: fewer than two rows of data")
    names = lines[0].split()
    missing = [name for name in columns if name not in names]
    if missing:
        raise MeasurementError(f"{path}: no column {', '.join(missing)} (has {', '.join(names)})")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasurementError(f"{path}: rows do not have {len(names)} columns")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: contains nan or inf")
    return {name: data[:, names.index(name)] for name in columns}


def read_values(path):
    """name = number lines, as the decks write them with echo."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    values = {}
    for line in path.read_text(errors="replace").splitlines():
        if not line.strip():
            continue
        name, equals, number = line.partition("=")
        try:
            value = float(number)
        except ValueError:
            raise MeasurementError(f"{path}: unreadable line '{line.strip()}'") from None
        if not equals or not name.strip() or not math.isfinite(value):
            raise MeasurementError(f"{path}: unreadable line '{line.strip()}'")
        values[name.strip()] = value
    return values


# ----------------------------------------------------------------------------
# Tone fits
# ----------------------------------------------------------------------------
def uniform(time, value, start, stop, step):
    """Samples on a uniform grid, since ngspice steps are not uniform."""
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15 or stop <= start:
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time is not increasing")
    grid = np.arange(start, stop, step)
    return grid, np.interp(grid, time, value)


def tones(time, value, frequencies, start, stop, step=0.1e-9):
    """Amplitudes (peak) of the given tones in a window, fitted jointly with a quadratic drift."""
    grid, samples = uniform(time, value, start, stop, step)
    centred = (grid - grid.mean()) / (stop - start)
    basis = [np.ones_like(grid), centred, centred ** 2]
    for frequency in frequencies:
        basis += [np.cos(2 * np.pi * frequency * grid), np.sin(2 * np.pi * frequency * grid)]
    solution, *_ = np.linalg.lstsq(np.array(basis).T, samples, rcond=None)
    return [float(np.hypot(*solution[3 + 2 * k:5 + 2 * k])) for k in range(len(frequencies))]


def db(ratio):
    if ratio <= 0 or not math.isfinite(ratio):
        raise MeasurementError(f"no decibel value for a ratio of {ratio}")
    return 20 * math.log10(ratio)
