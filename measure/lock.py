"""Lock of a clocked delay: the pulse edges of every clock period, the lock time and the spread after it."""

import numpy as np

from measure.recovery import settled_from


def _record(time, *values):
    time = np.asarray(time, dtype=float)
    values = [np.asarray(value, dtype=float) for value in values]
    if time.ndim != 1 or time.size < 2 or any(value.shape != time.shape for value in values):
        raise ValueError("the waveforms are not one-dimensional records of the same length")
    if not all(np.all(np.isfinite(array)) for array in [time, *values]):
        raise ValueError("a waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("the time of the record does not rise")
    return time, values


def crossings(time, value, level, rising):
    """Instants at which value passes level upwards (rising) or downwards, linearly interpolated."""
    time, (value,) = _record(time, value)
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    share = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def pulse_edges(time, clock, current, clock_level):
    """Rising clock edges and, in each whole period after one, the start and end of the pulse in
    current, in seconds after that period's edge.

    The pulse edges are read at half the median of the periods' peaks, one level for the whole
    record, so that a change of width reads as one and not as a change of level. Every period
    must hold exactly one pulse."""
    time, (clock, current) = _record(time, clock, current)
    edges = crossings(time, clock, clock_level, rising=True)
    if edges.size < 2:
        raise ValueError(f"the clock has {edges.size} rising edges, too few for a period")

    peaks = np.array([np.max(current[(time >= begin) & (time < end)], initial=-np.inf)
                      for begin, end in zip(edges[:-1], edges[1:])])
    level = np.median(peaks) / 2
    if not level > 0:
        raise ValueError("the pulse current has no positive peak")

    rises = crossings(time, current, level, rising=True)
    falls = crossings(time, current, level, rising=False)
    starts, ends = [], []
    for number, (begin, end) in enumerate(zip(edges[:-1], edges[1:])):
        rise = rises[(rises >= begin) & (rises < end)]
        fall = falls[(falls >= begin) & (falls < end)]
        if rise.size != 1 or fall.size != 1 or fall[0] <= rise[0]:
            raise ValueError(f"period {number} after {begin * 1e6:.4f} us does not hold exactly one pulse")
        starts.append(rise[0] - begin)
        ends.append(fall[0] - begin)
    return edges[:-1], np.array(starts), np.array(ends)


def sample_at(time, value, instants):
    """Value at each instant, which must lie inside the record."""
    time, (value,) = _record(time, value)
    instants = np.asarray(instants, dtype=float)
    if instants.size == 0 or instants.min() < time[0] or instants.max() > time[-1]:
        raise ValueError("an instant lies outside the record")
    return np.interp(instants, time, value)


def lock_index(values, tolerance, tail=16):
    """First period from which every value stays within tolerance of the final one (the median of
    the last tail periods), and that final value; the index is None when the last periods do not."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < tail or tail < 1:
        raise ValueError(f"{values.size} periods hold no final value over {tail}")
    final = float(np.median(values[-tail:]))
    return settled_from(values, final, tolerance, 0, values.size), final


def spread(values, start, count):
    """Peak-to-peak of count values from start, which must all be in the record."""
    values = np.asarray(values, dtype=float)
    if start < 0 or count < 2 or start + count > values.size:
        raise ValueError(f"{count} periods from {start} do not fit a record of {values.size}")
    window = values[start:start + count]
    if not np.all(np.isfinite(window)):
        raise ValueError("the values hold a non-finite entry")
    return float(np.max(window) - np.min(window))
