"""Lock time and held code of the start-up search, from a transient of the logic's signals."""

import numpy as np

from .table import MeasureError


class NotLocked(MeasureError):
    """The search never set locked; code is the one on the pins at the end of the record."""

    def __init__(self, message, code):
        super().__init__(message)
        self.code = code


def edges(time, level, threshold, rising=True):
    """Times at which level crosses threshold, interpolated."""
    above = np.asarray(level) > threshold
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = level[index], level[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def code_at(time, bits, threshold, when):
    """The code whose bits (LSB first, one array each) are read at the times in when."""
    code = np.zeros(len(when), dtype=int)
    for weight, bit in enumerate(bits):
        code += (np.interp(when, time, bit) > threshold).astype(int) << weight
    return code


def lock(time, clock, reset, locked, bits, supply, hold_cycles=4):
    """Return (lock cycles, locked code).

    Lock cycles counts the rising clock edges from reset release up to and including the first at which
    locked is seen high. The code must then stay the same at every later rising edge, and at least
    hold_cycles edges must follow, or the search did not hold.
    """
    time = np.asarray(time, dtype=float)
    arrays = [np.asarray(array, dtype=float) for array in (clock, reset, locked, *bits)]
    if any(array.shape != time.shape for array in arrays) or len(time) < 4 or len(bits) != 7:
        raise MeasureError("the trace needs time, clock, reset, locked and seven code bits of one length")
    if np.any(np.diff(time) <= 0) or not all(np.all(np.isfinite(array)) for array in arrays):
        raise MeasureError("time must increase and every value must be finite")
    threshold = supply / 2
    clock, reset, locked = arrays[:3]
    releases = edges(time, reset, threshold)
    if not len(releases):
        raise MeasureError("reset is never released")
    release = releases[-1]
    rising = edges(time, clock, threshold)
    rising = rising[rising > release]
    # The logic registers on the edge, so read locked and the code a quarter period after it.
    quarter = np.median(np.diff(rising)) / 4 if len(rising) > 1 else 0
    seen = np.interp(rising + quarter, time, locked) > threshold
    if not seen.any():
        raise NotLocked(f"locked never rose in {len(rising)} clock cycles after reset release",
                        int(code_at(time, arrays[3:], threshold, time[-1:])[0]))
    first = int(np.argmax(seen))
    after = rising[first:] + quarter
    after = after[after < time[-1]]
    if not seen[first:first + len(after)].all():
        raise MeasureError("locked fell again after it rose")
    if len(after) < hold_cycles + 1:
        raise MeasureError(f"only {len(after) - 1} clock cycles follow the lock, {hold_cycles} are needed to show the hold")
    codes = code_at(time, arrays[3:], threshold, after)
    if np.any(codes != codes[0]):
        raise MeasureError(f"the code moved after lock: {sorted(set(codes.tolist()))}")
    return first + 1, int(codes[0])
