import numpy as np


def transfer_gain_range(drive, output, drop_db=1.0):
    """Small-signal gain at balance and output range of a sampled DC transfer curve.

    The gain is the slope at the point where the output crosses zero. The range on each
    side is the output at which the local slope has fallen by drop_db from that gain.
    Returns (gain_db, negative_range, positive_range), the negative range as a negative
    output.
    """
    drive = np.asarray(drive, dtype=float)
    output = np.asarray(output, dtype=float)
    if drive.ndim != 1 or drive.shape != output.shape:
        raise ValueError("drive and output must be records of the same length")
    if drive.size < 5:
        raise ValueError("the curve holds fewer than five points")
    if not (np.all(np.isfinite(drive)) and np.all(np.isfinite(output))):
        raise ValueError("the curve holds a value that is not finite")
    if np.any(np.diff(drive) <= 0):
        raise ValueError("the drive must increase")

    rising = (output[:-1] <= 0) & (output[1:] > 0)
    falling = (output[:-1] >= 0) & (output[1:] < 0)
    crossings = np.nonzero(rising | falling)[0]
    if crossings.size != 1:
        raise ValueError(f"the output crosses zero {crossings.size} times, not once")

    slope = np.gradient(output, drive)
    k = crossings[0]
    fraction = output[k] / (output[k] - output[k + 1])
    centre = slope[k] + fraction * (slope[k + 1] - slope[k])
    if centre == 0:
        raise ValueError("the curve is flat at its balance point")
    limit = abs(centre) * 10 ** (-drop_db / 20)
    magnitude = np.abs(slope)

    def edge(indices):
        previous = None
        for index in indices:
            if magnitude[index] < limit:
                if previous is None:
                    raise ValueError("the gain is already compressed next to the balance point")
                share = (magnitude[previous] - limit) / (magnitude[previous] - magnitude[index])
                return output[previous] + share * (output[index] - output[previous])
            previous = index
        raise ValueError(f"the sweep ends before the gain falls by {drop_db:g} dB")

    upper = edge(range(k + 1, drive.size))
    lower = edge(range(k, -1, -1))
    positive, negative = (upper, lower) if centre > 0 else (lower, upper)
    return float(20 * np.log10(abs(centre))), float(negative), float(positive)


def smaller_range(negative, positive):
    """The smaller magnitude of the two output ranges of a transfer curve."""
    if negative >= 0 or positive <= 0:
        raise ValueError("the ranges must lie on either side of zero")
    return min(-negative, positive)
