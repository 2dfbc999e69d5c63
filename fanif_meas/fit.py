# ----------------------------------------------------------------------------
# fit.py : parameter fits of the fanif model
# ----------------------------------------------------------------------------
import math

import numpy as np
from scipy.optimize import brentq, least_squares

from .waves import MeasurementError, uniform

GAIN_AT = 50e6
FLAT_BAND = (10e6, 100e6)
MAX_RMS_DB = 0.5
SETTLE_DB = 0.1


# ----------------------------------------------------------------------------
# Frequency response
# ----------------------------------------------------------------------------
def response(frequency, gain, fhp, fp1, fp2):
    """Complex gain of a high-pass corner and two real poles."""
    s = 1j * np.asarray(frequency, dtype=float)
    return gain * (s / fhp) / (1 + s / fhp) / ((1 + s / fp1) * (1 + s / fp2))


def check_sweep(frequency, value, minimum=10):
    frequency = np.asarray(frequency, dtype=float)
    value = np.asarray(value)
    if frequency.ndim != 1 or frequency.shape != value.shape:
        raise MeasurementError("frequency and response differ in shape")
    if len(frequency) < minimum:
        raise MeasurementError(f"{len(frequency)} points, fewer than {minimum}")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(value))):
        raise MeasurementError("the response contains nan or inf")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequencies are not positive and increasing")
    magnitude = np.abs(value)
    if np.any(magnitude <= 0):
        raise MeasurementError("the response has a zero")
    return frequency, magnitude


def decibels_at(frequency, value, at):
    """Magnitude in dB at one frequency, interpolated on a log frequency axis."""
    frequency, magnitude = check_sweep(frequency, value, minimum=2)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasurementError(f"{at:.4g} Hz lies outside the sweep ({frequency[0]:.4g} to {frequency[-1]:.4g} Hz)")
    return float(np.interp(np.log(at), np.log(frequency), 20 * np.log10(magnitude)))


def fit_response(frequency, value, fhp=None):
    """gain, fhp, fp1, fp2 and rms_db of a least-squares fit in dB to a measured response.

    The gain is fitted with the corners over the whole sweep, so the model's
    50 MHz gain differs from the transistors' by what the two-pole shape
    cannot follow. A given fhp is held, and only the gain and poles are fitted.
    """
    frequency, magnitude = check_sweep(frequency, value)
    if frequency[0] > FLAT_BAND[0] or frequency[-1] < FLAT_BAND[1]:
        raise MeasurementError(f"the sweep ({frequency[0]:.4g} to {frequency[-1]:.4g} Hz) does not cover "
                               f"{FLAT_BAND[0]:.3g} to {FLAT_BAND[1]:.3g} Hz")
    if fhp is not None and not (math.isfinite(fhp) and fhp > 0):
        raise MeasurementError(f"the held high-pass corner ({fhp}) is not a positive number")
    target = 20 * np.log10(magnitude)

    # starting corners from the -3 dB points around the peak
    top = np.argmax(target)
    below = np.flatnonzero(target[:top] < target[top] - 3)
    above = np.flatnonzero(target[top:] < target[top] - 3)
    start_fhp = frequency[below[-1]] if below.size else frequency[0] / 2
    fp1 = frequency[top + above[0]] if above.size else frequency[-1] * 2
    start = np.log([10 ** (target[top] / 20), start_fhp, fp1, 3 * fp1])
    lower, upper = np.log([1e-6, 1e2, 1e5, 1e5]), np.log([1e6, 1e9, 1e12, 1e12])
    free = [0, 1, 2, 3] if fhp is None else [0, 2, 3]

    def corners(logs):
        values = np.full(4, fhp if fhp is not None else 1.0)
        values[free] = np.exp(logs)
        return values

    def residual(logs):
        return 20 * np.log10(np.abs(response(frequency, *corners(logs)))) - target

    result = least_squares(residual, np.clip(start[free], lower[free] + 1e-9, upper[free] - 1e-9),
                           bounds=(lower[free], upper[free]), x_scale=1.0)
    if not result.success:
        raise MeasurementError(f"response fit did not converge ({result.message})")
    gain, fitted_fhp, fp1, fp2 = corners(result.x)
    fp1, fp2 = sorted((fp1, fp2))
    rms = float(np.sqrt(np.mean(residual(result.x) ** 2)))
    if rms > MAX_RMS_DB:
        raise MeasurementError(f"response fit leaves {rms:.3f} dB rms, more than {MAX_RMS_DB} dB")
    return {"gain": float(gain), "fhp": float(fitted_fhp), "fp1": float(fp1), "fp2": float(fp2), "rms_db": rms}


def deviation(frequency, value, at=GAIN_AT, band=FLAT_BAND):
    """Largest departure in dB from the gain at 'at' within a band."""
    frequency, magnitude = check_sweep(frequency, value)
    reference = decibels_at(frequency, magnitude, at)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if inside.sum() < 2:
        raise MeasurementError(f"the sweep has fewer than two points from {band[0]:.3g} to {band[1]:.3g} Hz")
    return float(np.max(np.abs(20 * np.log10(magnitude[inside]) - reference)))


def shape_error(frequency, first, second, band=FLAT_BAND):
    """Largest difference in dB between two responses on one sweep within a band."""
    frequency, one = check_sweep(frequency, first)
    _, two = check_sweep(frequency, second)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if inside.sum() < 2:
        raise MeasurementError(f"the sweep has fewer than two points from {band[0]:.3g} to {band[1]:.3g} Hz")
    return float(np.max(np.abs(20 * np.log10(one[inside] / two[inside]))))


# ----------------------------------------------------------------------------
# Compression
# ----------------------------------------------------------------------------
def tanh_fundamental(amplitude, vlim, points=512):
    """Peak fundamental of vlim*tanh(a sin(x)/vlim) for each drive amplitude a."""
    angle = 2 * np.pi * np.arange(points) / points
    amplitude = np.atleast_1d(np.asarray(amplitude, dtype=float))
    wave = vlim * np.tanh(np.outer(amplitude, np.sin(angle)) / vlim)
    return 2 * np.mean(wave * np.sin(angle), axis=1)


# Drive over vlim at which the tanh's fundamental is 1 dB compressed
ONE_DB_DRIVE = brentq(lambda drive: tanh_fundamental(drive, 1.0)[0] / drive - 10 ** (-1 / 20), 0.1, 5.0)


def one_db_point(linear, fundamental):
    """Linear output amplitude at which the fundamental is 1 dB compressed.

    linear is the small-signal gain times each input amplitude, fundamental
    the measured output, both peak and in rising order.
    """
    linear = np.asarray(linear, dtype=float)
    fundamental = np.asarray(fundamental, dtype=float)
    if linear.ndim != 1 or linear.shape != fundamental.shape or len(linear) < 3:
        raise MeasurementError("compression needs three or more steps of equal length")
    if not (np.all(np.isfinite(linear)) and np.all(np.isfinite(fundamental))):
        raise MeasurementError("the compression steps contain nan or inf")
    if np.any(linear <= 0) or np.any(fundamental <= 0) or np.any(np.diff(linear) <= 0):
        raise MeasurementError("the compression steps are not positive and rising")
    compression = 20 * np.log10(fundamental / linear)
    past = np.flatnonzero(compression <= -1)
    if not past.size:
        raise MeasurementError(f"the output is compressed by {-compression.min():.2f} dB at most, never by 1 dB")
    index = past[0]
    if index == 0:
        raise MeasurementError("the smallest step is already compressed by 1 dB")

    # a parabola through the two steps around the crossing and the next one
    chosen = [index - 1, index, index + 1] if index + 1 < len(linear) else [index - 2, index - 1, index]
    if chosen[0] < 0:
        chosen = [index - 1, index]
    curve = np.polyfit(np.log(linear[chosen]), compression[chosen] + 1, len(chosen) - 1)
    low, high = np.log(linear[index - 1]), np.log(linear[index])
    return float(np.exp(brentq(lambda value: np.polyval(curve, value), low, high)))


def fit_vlim(linear, fundamental):
    """vlim of a tanh with the same 1 dB compression point, read on the same steps.

    The tanh is sampled at the measured steps and interpolated as the
    measurement is, so the interpolation error is the same on both sides.
    """
    target = one_db_point(linear, fundamental)
    estimate = target / ONE_DB_DRIVE

    def miss(vlim):
        return one_db_point(linear, tanh_fundamental(linear, vlim)) - target

    try:
        return float(brentq(miss, 0.7 * estimate, 1.4 * estimate, xtol=1e-6 * estimate))
    except ValueError as error:
        raise MeasurementError(f"no tanh meets the 1 dB point on these steps ({error})") from None


def p1db_vpp(linear, fundamental):
    """Output swing at 1 dB compression, peak to peak."""
    return 2 * one_db_point(linear, fundamental) * 10 ** (-1 / 20)


# ----------------------------------------------------------------------------
# Band switch-over
# ----------------------------------------------------------------------------
def envelope(time, tau, tail):
    """Gain of an arriving band over its final gain, time from the edge."""
    return 1 - tail * np.exp(-np.maximum(np.asarray(time, dtype=float), 0.0) / tau)


def settle_time(tau, tail, limit_db=SETTLE_DB):
    """Time after the edge until the envelope stays within limit_db of its end."""
    share = 1 - 10 ** (-limit_db / 20)
    return float(tau * math.log(tail / share)) if tail > share else 0.0


def fit_switch(time, signal, frequency, edge, stop, skip=50e-9, step=0.1e-9):
    """tau and tail of an arriving band's tone, fitted from skip after the edge to stop.

    The first tens of nanoseconds, in which most of the gain arrives, are left
    out, because the model takes that share at once.
    """
    if stop - edge < skip + 4 / frequency:
        raise MeasurementError(f"the window after the edge at {edge:.4g} s is too short")
    grid, samples = uniform(time, signal, edge + skip, stop, step)
    since = grid - edge
    phase = 2 * np.pi * frequency * grid
    centred = (grid - grid.mean()) / (stop - edge)

    def solve(point):
        gain = envelope(since, math.exp(point[0]), point[1])
        basis = np.array([gain * np.cos(phase), gain * np.sin(phase), np.ones_like(grid), centred]).T
        weights, *_ = np.linalg.lstsq(basis, samples, rcond=None)
        return basis @ weights - samples, weights

    result = least_squares(lambda point: solve(point)[0], [math.log(50e-9), 0.3],
                           bounds=([math.log(1e-9), 0.0], [math.log(2e-6), 1.0]))
    if not result.success:
        raise MeasurementError(f"switch-over fit did not converge ({result.message})")
    residual, weights = solve(result.x)
    amplitude = math.hypot(weights[0], weights[1])
    if amplitude <= 0 or np.sqrt(np.mean(residual ** 2)) > 0.05 * amplitude:
        raise MeasurementError(f"switch-over fit leaves more than 5% of the tone after the edge at {edge:.4g} s")
    return math.exp(result.x[0]), float(result.x[1])


# ----------------------------------------------------------------------------
# Choices over bands
# ----------------------------------------------------------------------------
def worst(values, lowest=False):
    """(name, value) of the largest, or the lowest, value of {name: value}."""
    if not values:
        raise MeasurementError("nothing to choose from")
    bad = [name for name, value in values.items() if not math.isfinite(value)]
    if bad:
        raise MeasurementError(f"{', '.join(bad)} is not a number")
    name = (min if lowest else max)(values, key=values.get)
    return name, values[name]
