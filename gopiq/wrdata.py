# ==============================================================================
# wrdata.py  Reader of ngspice wrdata tables
# ==============================================================================
"""wrdata writes one (time, value) column pair per vector."""

import os

import numpy as np


def read_vectors(path, names):
    """Return {'time': t, name: values} for the vectors of a wrdata file."""
    if not os.path.isfile(path):
        raise FileNotFoundError(f"{path}: no waveform file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    expected = 2 * len(names)
    if data.shape[0] < 2 or data.shape[1] != expected:
        raise ValueError(f"{path}: expected {expected} columns, found {data.shape[1]}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: values that are not finite")

    time = data[:, 0]
    for column in range(2, expected, 2):
        if not np.array_equal(data[:, column], time):
            raise ValueError(f"{path}: time columns differ")
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{path}: time does not increase")

    vectors = {"time": time}
    for index, name in enumerate(names):
        vectors[name] = data[:, 2 * index + 1]
    return vectors
