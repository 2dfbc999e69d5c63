# ----------------------------------------------------------------------------
# plots.py : datasheet plots from the plot runs
# ----------------------------------------------------------------------------
"""Draws the datasheet's curves from the run folders that `make plots` fills
under build/plots. The PNG files in doc/ are generated; rerun `make plots`
after a change instead of editing them."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from fanif_meas.model import compression_steps  # noqa: E402
from fanif_meas.waves import read_table  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot", "ff_cold"]
SIZE = (6.0, 3.4)
DPI = 100


def run(plots, bench, corner):
    folder = plots / bench / "spec" / bench / corner
    if not folder.is_dir():
        raise SystemExit(f"plots: no run folder {folder}")
    return folder


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"plots: wrote {path}")


# ----------------------------------------------------------------------------
# Curves against frequency at each corner
# ----------------------------------------------------------------------------
def corner_curves(plots, bench, table, column, scale, label, limits, title, legend):
    """One low-band curve a corner against frequency, on a log axis."""
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        wave = read_table(run(plots, bench, corner) / table, ["frequency", column])
        axis.semilogx(wave["frequency"] / 1e6, scale(wave[column]), label=corner)
    axis.set_xlabel("Frequency (MHz)")
    axis.set_ylabel(label)
    axis.set_ylim(*limits)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8, ncol=5, loc=legend)
    axis.set_title(title, fontsize=9)
    return figure, axis


def gain(plots, out):
    figure, axis = corner_curves(plots, "ac", "response_lb", "vdb(out)", lambda value: value, "Gain (dB)",
                                 (11, 23), "Low band, 14 and 20 dB settings, extracted selector, ac bench",
                                 "center")
    for line, corner in zip(list(axis.get_lines()), CORNERS):
        wave = read_table(run(plots, "ac", corner) / "response20_lb", ["frequency", "vdb(out)"])
        axis.semilogx(wave["frequency"] / 1e6, wave["vdb(out)"], color=line.get_color())
    axis.axvspan(10, 100, color="0.92", zorder=0)
    save(figure, out / "fanif_gain.png")


def noise(plots, out):
    # Each IF source drives half of the differential voltage.
    figure, axis = corner_curves(plots, "noise", "spectrum_lb", "inoise_spectrum", lambda value: 2e9 * np.sqrt(value),
                                 "Input noise (nV/rtHz)", (0, 10),
                                 "Low band, amplifier alone, extracted selector, noise bench", "upper right")
    axis.axhline(6.0, color="k", linewidth=0.8, linestyle="--")
    save(figure, out / "fanif_noise.png")


# ----------------------------------------------------------------------------
# Output against input to compression
# ----------------------------------------------------------------------------
def compression(plots, out):
    folder = run(plots, "model", "tt")
    figure, axis = plt.subplots(figsize=SIZE)
    for source, style in (("transistors", "o"), ("model", "-")):
        inputs, outputs = compression_steps(folder / source / "compression_lb", "lb")
        label = "transistors, extracted selector" if source == "transistors" else "model, fitted at tt"
        axis.plot(2 * inputs * 1e3, 2 * outputs, style, label=label, markersize=4)
    inputs, _ = compression_steps(folder / "transistors" / "compression_lb", "lb")
    gain = 10 ** (14.0 / 20)
    axis.plot(2 * inputs * 1e3, 2 * gain * inputs, ":", color="0.5", label="14 dB, linear")
    axis.set_xlabel("Source, open circuit (mVpp)")
    axis.set_ylabel("Output at 20 MHz (Vpp)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8, loc="upper left")
    axis.set_title("tt, low band, model bench", fontsize=9)
    save(figure, out / "fanif_compression.png")


# ----------------------------------------------------------------------------
# Band switch-over
# ----------------------------------------------------------------------------
def switch(plots, out):
    wave = read_table(run(plots, "switch", "tt") / "switch_both", ["time", "v(out)", "v(sel_lb)"])
    time = wave["time"] * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.0, 4.0), sharex=True,
                                         gridspec_kw={"height_ratios": [3, 1]})
    top.plot(time, wave["v(out)"], linewidth=0.5)
    top.set_ylabel("out (V)")
    top.grid(True, linewidth=0.3)
    top.set_title("tt, low band 20 MHz, high band 30 MHz, extracted selector, switch bench",
                  fontsize=9)
    bottom.plot(time, wave["v(sel_lb)"], color="k", linewidth=0.8)
    bottom.set_ylabel("sel_lb (V)")
    bottom.set_xlabel("Time (us)")
    bottom.grid(True, linewidth=0.3)
    save(figure, out / "fanif_switch.png")


def main(plots, out):
    plots, out = Path(plots), Path(out)
    gain(plots, out)
    noise(plots, out)
    compression(plots, out)
    switch(plots, out)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plots.py PLOT_RUNS OUTPUT_FOLDER")
    main(*sys.argv[1:])
