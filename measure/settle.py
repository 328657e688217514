"""Start-up settling of bias branches and loop nodes."""

import numpy as np

from .table import MeasureError


def settle_time(time, branches, nodes, reference, start, current_share=0.05, window=50e-3, tail=2e-6):
    """Time after start from which every branch and node stays settled to the end of the record.

    A branch is settled within current_share of its working current, taken as its mean over the last tail
    seconds; a node is settled within window volts of the reference trace (vcm). The working currents are
    only trusted because the nodes are held to vcm too: in the filter's second DC state every branch has
    a steady value, but y and xp sit far from vcm.
    """
    time = np.asarray(time, dtype=float)
    arrays = [np.asarray(array, dtype=float) for array in (*branches, *nodes, reference)]
    if not branches or not nodes or any(array.shape != time.shape for array in arrays) or len(time) < 4:
        raise MeasureError("settling needs branches, nodes and a reference of one length")
    if np.any(np.diff(time) <= 0) or not all(np.all(np.isfinite(array)) for array in arrays):
        raise MeasureError("time must increase and every value must be finite")
    if not time[0] <= start < time[-1] - tail:
        raise MeasureError("the record must run past the start by more than the averaging tail")
    last = time > time[-1] - tail
    unsettled = np.zeros(time.shape, dtype=bool)
    for branch in branches:
        working = np.mean(branch[last])
        if abs(working) < 1e-9:
            raise MeasureError("a branch carries no working current")
        unsettled |= np.abs(branch - working) > current_share * abs(working)
    for node in nodes:
        unsettled |= np.abs(node - reference) > window
    if unsettled[last].any():
        raise MeasureError("the record ends unsettled")
    late = np.nonzero(unsettled & (time >= start))[0]
    if not len(late):
        return 0.0
    return float(time[min(late[-1] + 1, len(time) - 1)] - start)
