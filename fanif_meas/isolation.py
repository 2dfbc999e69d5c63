# ----------------------------------------------------------------------------
# isolation.py : production gain and isolation steps
# ----------------------------------------------------------------------------
from .waves import MeasurementError, db, read_table, run_folder, tones, uniform

TONE = 20e6
# Steps in the order of fanif_seq. Each window starts 0.4 us after the last
# control edge of its step.
STEPS = {"gain_lb": (0.5e-6, 0.9e-6), "gain_hb": (1.5e-6, 1.9e-6),
         "isolation_lb": (2.55e-6, 2.95e-6), "isolation_hb": (3.55e-6, 3.95e-6)}
ENABLED = {"lb": ("v(xdut.enl)", "v(xdut.enh)"), "hb": ("v(xdut.enh)", "v(xdut.enl)")}


def steps(path):
    """Output tone in each step, after checking that the intended injector alone was on."""
    wave = read_table(path, ["time", "v(out)", *ENABLED["lb"]])
    time = wave["time"]
    found = {}
    for step, window in STEPS.items():
        own, other = ENABLED[step[-2:]]
        _, enabled = uniform(time, wave[own], *window, 1e-9)
        _, disabled = uniform(time, wave[other], *window, 1e-9)
        if enabled.min() < 0.9 * enabled.max() or enabled.max() < 1.0 or disabled.max() > 0.1 * enabled.max():
            raise MeasurementError(f"{path}: in step {step} the {step[-2:]} injector is not the only one on")
        found[step], = tones(time, wave["v(out)"], [TONE], *window)
    return found


def figures(found):
    """Isolation of each band: its gain step against its isolation step."""
    return [f"iso_{band}_db = {db(found['gain_' + band] / found['isolation_' + band]):.4g}" for band in ("lb", "hb")]


def main():
    print("\n".join(figures(steps(run_folder("isolation") / "isolation"))))


if __name__ == "__main__":
    main()
