"""Reading ngspice wrdata tables."""

import math

import numpy as np


class MeasureError(Exception):
    """A table or trace that cannot give the figure asked for."""


def read_wrdata(path, columns):
    """Return the wrdata table at path as an array with the given number of value columns.

    wrdata writes each vector as a pair (scale, value), so a table of n vectors has 2n columns. The scale
    columns must agree, and every entry must be a finite number.
    """
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
        if len(values) != 2 * columns:
            raise MeasureError(f"{path}:{number}: {len(values)} numbers where {2 * columns} were expected")
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    data = np.array(rows)
    scale = data[:, 0]
    if not np.allclose(data[:, 0::2], scale[:, None], rtol=1e-9, atol=0):
        raise MeasureError(f"{path}: the vectors do not share one scale")
    return np.column_stack([scale, data[:, 1::2]])
