# ----------------------------------------------------------------------------
# hd3.py : third harmonic distortion
# ----------------------------------------------------------------------------

from .swing import TONE, WINDOW
from .waves import db, read_table, run_folder, tones


def hd3_dbc(time, out):
    """Third harmonic against the fundamental, fitted with the second harmonic."""
    first, _, third = tones(time, out, [TONE, 2 * TONE, 3 * TONE], *WINDOW)
    return db(third / first)


def main():
    folder = run_folder("hd3")
    wave = read_table(folder / "wave", ["time", "v(out)"])
    print(f"hd3_dbc = {hd3_dbc(wave['time'], wave['v(out)']):.4g}")


if __name__ == "__main__":
    main()
