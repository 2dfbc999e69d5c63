# ----------------------------------------------------------------------------
# swing_mc.py : output swing of one transient
# ----------------------------------------------------------------------------

from .swing import TONE, WINDOW
from .waves import read_table, run_folder, tones


def out_vpp(folder):
    wave = read_table(folder / "wave", ["time", "v(out)"])
    amplitude, = tones(wave["time"], wave["v(out)"], [TONE], *WINDOW)
    return 2 * amplitude


def main():
    folder = run_folder("swing_mc")
    print(f"out_vpp = {out_vpp(folder):.5g}")


if __name__ == "__main__":
    main()
