"""Reader for ngspice wrdata files, which write a scale column before each vector."""

from pathlib import Path

import numpy as np


def read_columns(path, count):
    """Return the scale and the values of each of count vectors, refusing a missing or garbled file."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: unreadable ({error})") from None
    if data.shape[1] != 2 * count or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: expected {2 * count} numeric columns, got {data.shape[1]}")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(count)]
