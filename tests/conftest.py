# ----------------------------------------------------------------------------
# conftest.py : shared helpers for the measurement tests
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

CASES = Path(__file__).parent / "cases"


def write_table(path, columns):
    """A wrdata file with wr_singlescale and wr_vecnames, as the decks write it."""
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in data]
    Path(path).write_text("\n".join(lines) + "\n")


def ngspice_time(stop, step=0.2e-9, seed=1):
    """A time axis with uneven steps, as ngspice writes it."""
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.5, 1.0, int(2 * stop / step))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop], stop)
