import numpy as np


def clocked_decisions(time, clock, level, bit, sample_fraction=0.75):
    """Input level at each rising clock edge and the bit that follows it.

    The bit is read sample_fraction of a clock period after its edge, and both the clock
    and the bit are split at half the clock's swing. Edges too late to be read are left out.
    """
    time = np.asarray(time, dtype=float)
    records = [np.asarray(record, dtype=float) for record in (clock, level, bit)]
    if time.ndim != 1 or any(record.shape != time.shape for record in records):
        raise ValueError("time, clock, level and bit must be records of the same length")
    if not all(np.all(np.isfinite(record)) for record in (time, *records)):
        raise ValueError("the record holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must increase")
    clock, level, bit = records

    middle = (np.max(clock) + np.min(clock)) / 2
    above = clock > middle
    rising = np.nonzero(~above[:-1] & above[1:])[0]
    if rising.size < 3:
        raise ValueError("the record holds fewer than three rising clock edges")
    edges = time[rising] + (middle - clock[rising]) / (clock[rising + 1] - clock[rising]) * (
        time[rising + 1] - time[rising]
    )
    period = np.median(np.diff(edges))
    edges = edges[edges + sample_fraction * period <= time[-1]]
    levels = np.interp(edges, time, level)
    decisions = (np.interp(edges + sample_fraction * period, time, bit) > middle).astype(int)
    return levels, decisions


def ramp_threshold(levels, decisions):
    """Level at which the decisions of a rising ramp turn from 0 to 1.

    The count of zeros places the threshold, so that decisions scattered by noise about it
    still give an unbiased estimate.
    """
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions)
    if levels.ndim != 1 or levels.shape != decisions.shape or levels.size < 2:
        raise ValueError("levels and decisions must be records of the same length")
    if not np.all(np.isfinite(levels)):
        raise ValueError("the levels hold a value that is not finite")
    if np.any(np.diff(levels) <= 0):
        raise ValueError("the levels must rise")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise ValueError("the decisions must be 0 or 1")
    if decisions[0] == 1 and decisions[-1] == 0:
        raise ValueError("the decisions fall as the level rises")
    if decisions[0] != 0 or decisions[-1] != 1:
        raise ValueError("the ramp does not carry the decisions from 0 to 1")

    zeros = np.count_nonzero(decisions == 0)
    return float(np.interp(zeros - 0.5, np.arange(levels.size), levels))


def threshold_weight(swings, thresholds):
    """Weight of the second input and the offset from v1 thresholds over v2.

    The weight is minus the slope of a straight-line fit of the threshold over v2, the local
    weights are minus the slopes between neighbouring v2 levels, and the offset is the
    threshold at v2 = 0. Returns (weight, smallest_local, largest_local, offset).
    """
    swings = np.asarray(swings, dtype=float)
    thresholds = np.asarray(thresholds, dtype=float)
    if swings.ndim != 1 or swings.shape != thresholds.shape:
        raise ValueError("swings and thresholds must be records of the same length")
    if swings.size < 3:
        raise ValueError("fewer than three v2 levels")
    if not (np.all(np.isfinite(swings)) and np.all(np.isfinite(thresholds))):
        raise ValueError("a swing or a threshold is not finite")
    order = np.argsort(swings)
    swings, thresholds = swings[order], thresholds[order]
    if np.any(np.diff(swings) <= 0):
        raise ValueError("the v2 levels must differ")
    if not swings[0] <= 0 <= swings[-1]:
        raise ValueError("the v2 levels do not span zero")

    weight = -np.polyfit(swings, thresholds, 1)[0]
    local = -np.diff(thresholds) / np.diff(swings)
    offset = np.interp(0.0, swings, thresholds)
    return float(weight), float(local.min()), float(local.max()), float(offset)
