"""Reader of ngspice wrdata files."""

import numpy as np


def read_wrdata(path, columns):
    """Read wrdata output (time, value pairs per vector) into the named columns."""
    raw = np.loadtxt(path, ndmin=2)
    if raw.shape[1] != 2 * len(columns):
        raise ValueError(f"{path}: expected {2 * len(columns)} columns, found {raw.shape[1]}")
    if not np.all(np.isfinite(raw)):
        raise ValueError(f"{path}: values that are not numbers")
    data = {"time": raw[:, 0]}
    for index, name in enumerate(columns):
        data[name] = raw[:, 2 * index + 1]
    return data
