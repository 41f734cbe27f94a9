import numpy as np

from measure.spectrum import _record, blackman_harris


def _amplitudes(samples, sample_rate, frequencies):
    """Complex amplitudes of tones at the signed frequencies, fitted together with the mean.

    The fit is least squares weighted with a Blackman-Harris window, so that shaped noise far
    from the tones does not leak into them. Every frequency must fit the record in whole periods.
    """
    record = _record(samples)
    if not sample_rate > 0:
        raise ValueError("the sample rate must be positive")
    count = record.size
    frequencies = np.asarray(frequencies, dtype=float)
    if not np.all(np.isfinite(frequencies)):
        raise ValueError("a frequency is not finite")
    if np.any(np.abs(frequencies) >= sample_rate / 2):
        raise ValueError("a frequency lies at or above half the sample rate")
    periods = frequencies * count / sample_rate
    if np.any(np.abs(periods - np.round(periods)) > 1e-6):
        raise ValueError(f"the frequencies {frequencies} do not all fit {count} samples in whole periods")
    bins = np.round(periods).astype(int) % count
    if 0 in bins or np.unique(bins).size != bins.size:
        raise ValueError("the frequencies must differ from each other and from DC by a bin or more")

    window = blackman_harris(count)
    time = np.arange(count) / sample_rate
    basis = np.exp(2j * np.pi * np.outer(time, np.append(frequencies, 0.0)))
    gram = basis.conj().T @ (basis * window[:, None])
    return np.linalg.solve(gram, basis.conj().T @ (window * record))[:-1]


def im3_dbc(samples, sample_rate, tones=(450e3, 550e3)):
    """Larger third-order product of two tones, in dB relative to the mean amplitude of the tones.

    The products lie at the signed frequencies 2 f1 - f2 and 2 f2 - f1 (+350 and +650 kHz for the
    default tones).
    """
    first, second = (float(tone) for tone in tones)
    if first == second:
        raise ValueError("the two tones must differ")
    products = (2 * first - second, 2 * second - first)
    amplitudes = np.abs(_amplitudes(samples, sample_rate, (first, second, *products)))
    carrier = (amplitudes[0] + amplitudes[1]) / 2
    if not carrier > 0:
        raise ValueError("the record holds neither tone")
    largest = max(amplitudes[2], amplitudes[3])
    if not largest > 0:
        raise ValueError("the record holds no third-order product to measure")
    return float(20 * np.log10(largest / carrier))


def image_rejection_db(samples, sample_rate, tone=500e3):
    """Tone at the signed frequency `tone` over its image at -tone, in dB."""
    tone = float(tone)
    if tone == 0:
        raise ValueError("a tone at DC has no image")
    wanted, image = np.abs(_amplitudes(samples, sample_rate, (tone, -tone)))
    if not wanted > 0:
        raise ValueError(f"the record holds no tone at {tone:g} Hz")
    if not image > 0:
        raise ValueError(f"the record holds no image at {-tone:g} Hz to measure")
    return float(20 * np.log10(wanted / image))
