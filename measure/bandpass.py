"""Centre frequency and Q of a band-pass response from an AC sweep."""

import numpy as np
from scipy import optimize

from .table import MeasureError


def f0_q(frequency, response):
    """Return (f0, q, peak gain) of a second-order band-pass response.

    frequency is increasing, in Hz; response is complex. f0 is the peak of |H|, refined by a parabola in
    log frequency, and Q is f0 over the -3 dB bandwidth, whose edges are interpolated in log frequency.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != response.shape or len(frequency) < 5:
        raise MeasureError("an AC sweep needs matching frequency and response vectors of five points or more")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("the frequencies must be positive and increasing")
    if not np.all(np.isfinite(response)):
        raise MeasureError("the response has a value that is not finite")

    logf = np.log(frequency)
    gain = 20 * np.log10(np.abs(response) + 1e-300)
    top = int(np.argmax(gain))
    if top in (0, len(gain) - 1):
        raise MeasureError(f"the peak lies at the end of the sweep ({frequency[top]:.4g} Hz)")

    # Peak
    a, b, _ = np.polyfit(logf[top - 1:top + 2] - logf[top], gain[top - 1:top + 2], 2)
    if a >= 0 or abs(-b / (2 * a)) > logf[top + 1] - logf[top - 1]:
        raise MeasureError("the response has no clear peak")
    offset = -b / (2 * a)
    f0 = float(np.exp(logf[top] + offset))
    peak = float(a * offset ** 2 + b * offset + gain[top])

    # Band edges
    level = peak - 10 * np.log10(2)
    below = np.nonzero(gain[:top] < level)[0]
    above = np.nonzero(gain[top:] < level)[0]
    if not len(below) or not len(above):
        raise MeasureError("the sweep does not reach both -3 dB edges")
    low, high = below[-1], top + above[0]
    f_low = np.exp(np.interp(level, gain[low:low + 2], logf[low:low + 2]))
    f_high = np.exp(np.interp(level, gain[high - 1:high + 1][::-1], logf[high - 1:high + 1][::-1]))
    return f0, float(f0 / (f_high - f_low)), 10 ** (peak / 20)


def fit_biquad(frequency, response):
    """Least-squares fit of K*(w0/Q)s/(s^2 + (w0/Q)s + w0^2): returns (f0, q, gain K)."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    f0, q, gain = f0_q(frequency, response)
    s = 2j * np.pi * frequency

    def error(parameters):
        w0, quality, k = 2 * np.pi * np.exp(parameters[0]), np.exp(parameters[1]), parameters[2]
        model = k * (w0 / quality) * s / (s ** 2 + (w0 / quality) * s + w0 ** 2)
        difference = (model - response) / np.maximum(np.abs(response), 1e-12)
        return np.concatenate([difference.real, difference.imag])

    fitted = optimize.least_squares(error, [np.log(f0), np.log(q), gain])
    return float(np.exp(fitted.x[0])), float(np.exp(fitted.x[1])), float(fitted.x[2])
