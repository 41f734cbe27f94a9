import numpy as np

from measure.waves import read_table


def read_loop_gain(path):
    """Read a complex loop gain written by ngspice's wrdata (frequency, real, imaginary)."""
    table = read_table(path, 3)
    if np.any(table[:, 0] <= 0) or np.any(np.diff(table[:, 0]) <= 0):
        raise ValueError(f"{path}: frequency must be positive and increase")
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def phase_margin(frequency, gain):
    """Phase margin in degrees and crossover frequency of a complex loop gain.

    The crossover is the last falling 0 dB crossing, so a resonant peak or a notch at
    lower frequency is passed over. The phase there is taken from the complex gain
    itself and the margin is wrapped into (-180, 180], so no unwrapping across a
    resonance can add a turn.
    """
    frequency, gain = _sweep(frequency, gain, complex, 2)

    level = 20 * np.log10(np.abs(gain))
    if level[-1] >= 0:
        raise ValueError("the loop gain is still above 0 dB at the end of the sweep")
    falling = np.nonzero((level[:-1] >= 0) & (level[1:] < 0))[0]
    if falling.size == 0:
        raise ValueError("the loop gain never falls through 0 dB")

    # interpolate in log frequency between the two points around the crossing
    k = falling[-1]
    fraction = level[k] / (level[k] - level[k + 1])
    crossover = np.exp(np.log(frequency[k]) + fraction * np.log(frequency[k + 1] / frequency[k]))
    phase = np.angle(gain[k]) + fraction * np.angle(gain[k + 1] / gain[k])
    margin = 180.0 + np.degrees(phase)
    margin = 180.0 - np.mod(180.0 - margin, 360.0)
    return float(margin), float(crossover)


def smallest_phase_margin(loops):
    """Smallest margin over several loop gains, each a (frequency, gain) pair.

    Returns the margin, its crossover frequency and the index of the loop that gave it.
    """
    if len(loops) == 0:
        raise ValueError("no loop gain to measure")
    results = [phase_margin(frequency, gain) for frequency, gain in loops]
    index = min(range(len(results)), key=lambda position: results[position][0])
    return results[index][0], results[index][1], index


def resonance_peak(frequency, magnitude):
    """Frequency of the largest magnitude of a swept response, between two sweep points.

    A parabola through the peak point and its two neighbours, in log frequency and dB,
    places the peak. A peak on the first or last point is not a resonance of the sweep.
    """
    frequency, magnitude = _sweep(frequency, magnitude, float, 3)
    if np.any(magnitude < 0):
        raise ValueError("a magnitude is negative")

    k = int(np.argmax(magnitude))
    if k == 0 or k == frequency.size - 1:
        raise ValueError("the largest magnitude lies at an end of the sweep")
    x = np.log(frequency[k - 1 : k + 2])
    y = 20 * np.log10(magnitude[k - 1 : k + 2])
    curvature = (y[2] - y[1]) / (x[2] - x[1]) - (y[1] - y[0]) / (x[1] - x[0])
    slope_left = (y[1] - y[0]) / (x[1] - x[0])
    # vertex of the parabola through the three points
    a = curvature / (x[2] - x[0])
    b = slope_left - a * (x[0] + x[1])
    return float(np.exp(-b / (2 * a)))


def _sweep(frequency, response, kind, shortest):
    """Check a swept response: equal lengths, finite, rising positive frequency, no zero."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=kind)
    if frequency.ndim != 1 or frequency.shape != response.shape or frequency.size < shortest:
        raise ValueError(f"frequency and response must be records of the same length, {shortest} or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise ValueError("the response holds a value that is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must be positive and increase")
    if np.any(response == 0):
        raise ValueError("the response is zero at some frequency")
    return frequency, response
