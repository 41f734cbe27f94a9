"""Recovery after an event: a decoded tone's level over time and the time at which a figure settles."""

import numpy as np


def tone_deviation_db(samples, frequency, sample_rate, window, reference):
    """Level of the complex tone at frequency in every run of window samples (one a sample), in dB
    against its level over the reference samples (a boolean mask).

    The tone, its image at -frequency and DC are fitted over the reference, and the image and DC
    are removed from the whole record first, so that a window need not hold whole periods."""
    samples = np.asarray(samples, dtype=complex)
    reference = np.asarray(reference, dtype=bool)
    if samples.ndim != 1 or not np.all(np.isfinite(samples)):
        raise ValueError("the record is not a finite one-dimensional sequence")
    if reference.shape != samples.shape or np.count_nonzero(reference) < 4:
        raise ValueError("the reference must mark at least four samples of the record")
    if window < 2 or samples.size < window:
        raise ValueError(f"a window of {window} samples does not fit a record of {samples.size}")

    phase = 2 * np.pi * frequency * np.arange(samples.size) / sample_rate
    basis = np.column_stack([np.exp(1j * phase), np.exp(-1j * phase), np.ones(samples.size)])
    (tone, image, offset), *_ = np.linalg.lstsq(basis[reference], samples[reference], rcond=None)
    if abs(tone) == 0:
        raise ValueError("no tone in the reference samples")
    clean = samples - image * basis[:, 1] - offset
    level = np.abs(np.convolve(clean * np.exp(-1j * phase), np.ones(window), mode="valid")) / window
    return 20 * np.log10(np.maximum(level, 1e-300) / abs(tone))


def settled_from(values, target, tolerance, start, stop):
    """First index in [start, stop) from which every value up to stop lies within tolerance of
    target, or None when the last one does not."""
    values = np.asarray(values, dtype=float)
    if not 0 <= start < stop <= values.size:
        raise ValueError(f"no span [{start}, {stop}) in {values.size} values")
    span = values[start:stop]
    if not np.all(np.isfinite(span)):
        raise ValueError("the values hold a non-finite entry")
    outside = np.nonzero(np.abs(span - target) > tolerance)[0]
    if outside.size == 0:
        return start
    last = start + outside[-1]
    return None if last == stop - 1 else last + 1


def common_mode_distance(vcm, outputs):
    """Largest distance of any differential pair's common mode from vcm at each instant; outputs
    holds p and n of each pair in turn."""
    vcm = np.asarray(vcm, dtype=float)
    if len(outputs) < 2 or len(outputs) % 2:
        raise ValueError(f"{len(outputs)} outputs do not make whole pairs")
    waves = np.array([np.asarray(output, dtype=float) for output in outputs])
    if vcm.ndim != 1 or waves.shape[1:] != vcm.shape:
        raise ValueError("the outputs and vcm differ in length")
    if not (np.all(np.isfinite(waves)) and np.all(np.isfinite(vcm))):
        raise ValueError("the waves hold a non-finite entry")
    common = (waves[0::2] + waves[1::2]) / 2
    return np.max(np.abs(common - vcm), axis=0)


def window_recovery(values, start_time, event, target, tolerance):
    """Time from event to the start of the first window, of those starting at or after event,
    from which every later window lies within tolerance of target; None when the last does not.

    Windows that start before event still hold samples from before it, so they are not judged."""
    values = np.asarray(values, dtype=float)
    start_time = np.asarray(start_time, dtype=float)
    if values.shape != start_time.shape or values.ndim != 1:
        raise ValueError("each window needs one value and one start time")
    if np.any(np.diff(start_time) <= 0):
        raise ValueError("the window start times do not rise")
    first = int(np.searchsorted(start_time, event))
    if first >= values.size:
        raise ValueError(f"no window starts after the event at {event:g} s")
    settled = settled_from(values, target, tolerance, first, values.size)
    return None if settled is None else start_time[settled] - event
