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


def load_pairs(path, names, missing, garbled):
    """A wrdata file of one (time, value) pair a vector: time and {name: values}; missing and garbled are the
    exceptions to raise."""
    table = load_table(path, missing, garbled)
    if table.shape[1] != 2 * len(names) or table.shape[0] < 2 or not np.isfinite(table).all():
        raise garbled(f"{path} has {table.shape[1]} columns or non-finite values, not {len(names)} wrdata pairs")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise garbled(f"{path} has time running backwards")
    return time, {name: table[:, 2 * k + 1] for k, name in enumerate(names)}


def falls(time, signal, level, armed=None):
    """Times at which signal falls through level, each interpolated between its two time points, counting
    a fall only once the signal has been above armed since the last one (every fall where armed is None)."""
    armed = -np.inf if armed is None else armed
    level, armed = (np.broadcast_to(np.asarray(x, dtype=float), signal.shape) for x in (level, armed))
    down = np.flatnonzero((signal[:-1] >= level[:-1]) & (signal[1:] < level[1:]))
    above = np.flatnonzero(signal > armed)
    counted = []
    for index in down:
        last = counted[-1] if counted else -1
        first_above = np.searchsorted(above, last, side="right")
        if first_above < above.size and above[first_above] <= index:
            counted.append(index)
    index = np.array(counted, dtype=int)
    share = (signal[index] - level[index]) / (signal[index] - signal[index + 1] - level[index] + level[index + 1])
    return time[index] + share * (time[index + 1] - time[index])
