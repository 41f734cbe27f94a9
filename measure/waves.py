from pathlib import Path

import numpy as np


def read_table(path, width):
    """Rows of numbers of a text file such as ngspice's wrdata output, each `width` wide."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        try:
            fields = [float(field) for field in line.split()]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]}")
        if len(fields) != width:
            raise ValueError(f"{path}:{number}: {len(fields)} columns, expected {width}")
        rows.append(fields)
    if len(rows) < 2:
        raise ValueError(f"{path} holds fewer than two rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path} holds a value that is not finite")
    return table


def read_columns(path, count):
    """Read an ngspice wrdata file as `count` (time, value) pairs.

    Returns the time of the first pair and one array of values for each pair.
    """
    table = read_table(path, 2 * count)
    time = table[:, 0]
    return time, [table[:, 2 * index + 1] for index in range(count)]


def sample_bits(time, value, first, period, count, threshold):
    """Logic levels of a waveform at first + n * period for n below count (1 above threshold)."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    instants = first + period * np.arange(count)
    if count < 1 or instants[0] < time[0] or instants[-1] > time[-1]:
        raise ValueError("the sampling instants lie outside the record")
    levels = np.interp(instants, time, value)
    return (levels > threshold).astype(int)
