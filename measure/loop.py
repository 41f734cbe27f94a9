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
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != gain.shape or frequency.size < 2:
        raise ValueError("frequency and gain must be records of the same length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise ValueError("the loop gain holds a value that is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must be positive and increase")
    if np.any(gain == 0):
        raise ValueError("the loop gain is zero at some frequency")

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
