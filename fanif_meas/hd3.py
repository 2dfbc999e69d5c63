# ----------------------------------------------------------------------------
# hd3.py : third harmonic distortion, stage by stage
# ----------------------------------------------------------------------------

from .swing import TONE, WINDOW
from .waves import db, read_table, run_folder, tones

STAGES = {
    "hd3_cg_dbc": ("v(xdut.outp)", "v(xdut.outn)"),
    "hd3_pair_dbc": ("v(xdut.xamp.dn)", None),
    "hd3_dbc": ("v(out)", None),
}


def hd3_dbc(time, out):
    """Third harmonic against the fundamental, fitted with the second harmonic."""
    first, _, third = tones(time, out, [TONE, 2 * TONE, 3 * TONE], *WINDOW)
    return db(third / first)


def stage_figures(folder):
    """HD3 of the common-gate drains (differential), the pair's output drain and out."""
    columns = ["time"] + sorted({node for pair in STAGES.values() for node in pair if node})
    wave = read_table(folder / "wave", columns)
    lines = []
    for name, (node, other) in STAGES.items():
        signal = wave[node] - wave[other] if other else wave[node]
        lines.append(f"{name} = {hd3_dbc(wave['time'], signal):.4g}")
    return lines


def main():
    print("\n".join(stage_figures(run_folder("hd3"))))


if __name__ == "__main__":
    main()
