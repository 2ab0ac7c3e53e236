from pathlib import Path

import numpy as np


def load_table(path, missing, garbled, label=None):
    """The numbers of a wrdata file as a 2-D array; missing and garbled are the exceptions to raise."""
    path = Path(path)
    label = label or path
    if not path.is_file():
        raise missing(f"{label} was not written")
    try:
        return np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise garbled(f"{label} is garbled: {error}") from None


def load_pairs(path, names, error):
    """A wrdata file of one (time, value) pair a vector: time and {name: values}, raising error if it is not."""
    table = load_table(path, error, error)
    if table.shape[1] != 2 * len(names) or table.shape[0] < 2 or not np.isfinite(table).all():
        raise error(f"{path} has {table.shape[1]} columns or non-finite values, not {len(names)} wrdata pairs")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise error(f"{path} has time running backwards")
    return time, {name: table[:, 2 * k + 1] for k, name in enumerate(names)}
