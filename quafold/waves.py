"""Reading ngspice's wrdata tables and finding crossings."""

from pathlib import Path

import numpy as np


def read_wrdata(path, vectors):
    """wrdata writes a time (or sweep) column before every vector. Returns [sweep, vector, ...]."""
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"{path}: no such file; the simulation wrote no table")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SystemExit(f"{path}: unreadable table ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * vectors:
        raise SystemExit(f"{path}: expected {vectors} vectors in {2 * vectors} columns, found {data.shape[1]} columns and {data.shape[0]} rows")
    if not np.all(np.isfinite(data)):
        raise SystemExit(f"{path}: the table holds values that are not numbers")
    return [data[:, 0]] + [data[:, 2 * k + 1] for k in range(vectors)]


def rising_crossings(time, signal, level):
    """Times where the signal passes upward through the level, linearly interpolated."""
    above = signal > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1, v0, v1 = time[index], time[index + 1], signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def zero_crossings(x, y):
    """Sweep values where y changes sign, linearly interpolated, with the sign of the slope (+1 rising)."""
    high = y >= 0
    index = np.nonzero(high[:-1] != high[1:])[0]
    x0, x1, y0, y1 = x[index], x[index + 1], y[index], y[index + 1]
    return x0 - y0 * (x1 - x0) / (y1 - y0), np.sign(y1 - y0)
