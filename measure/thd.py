"""Total harmonic distortion of a steady tone."""

import numpy as np

from .table import MeasureError


def thd_percent(time, value, frequency, harmonics=9, periods=None):
    """THD in percent of the tone at frequency, from the last whole periods of a transient.

    The samples are resampled onto a uniform grid of whole periods, so the tone and its harmonics fall on
    exact bins and no window is needed.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 16:
        raise MeasureError("a transient needs matching time and value vectors")
    if np.any(np.diff(time) <= 0) or not np.all(np.isfinite(value)):
        raise MeasureError("time must increase and every value must be finite")
    period = 1 / frequency
    whole = int(np.floor((time[-1] - time[0]) / period + 1e-9))
    periods = whole if periods is None else periods
    if periods < 1 or periods > whole:
        raise MeasureError(f"the transient holds {whole} whole periods, {periods} were asked for")
    points = 64 * (harmonics + 1) * periods
    grid = time[-1] - periods * period + np.arange(points) * periods * period / points
    spectrum = np.abs(np.fft.rfft(np.interp(grid, time, value))) * 2 / points
    fundamental = spectrum[periods]
    if fundamental <= 0:
        raise MeasureError("the tone is absent")
    distortion = np.sqrt(np.sum(spectrum[periods * np.arange(2, harmonics + 1)] ** 2))
    return float(100 * distortion / fundamental)
