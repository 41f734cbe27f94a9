import numpy as np


def _record(samples):
    record = np.asarray(samples)
    if record.ndim != 1 or record.size < 2:
        raise ValueError("a record needs at least two samples in one dimension")
    if not np.all(np.isfinite(record)):
        raise ValueError("the record holds a value that is not finite")
    return record


def _whole_periods(frequency, sample_rate, count, tolerance=1e-6):
    periods = frequency * count / sample_rate
    if abs(periods - round(periods)) > tolerance:
        raise ValueError(
            f"{frequency:g} Hz does not fit a whole number of periods into "
            f"{count} samples at {sample_rate:g} Hz ({periods:.4f} periods)"
        )


def tone_amplitude(samples, frequency, sample_rate):
    """Complex amplitude of the tone exp(j 2 pi f t) in a record of whole periods.

    frequency is signed: a complex record I + jQ with Q lagging I by 90 degrees holds its
    tone at +f. A real cosine of amplitude A gives A/2 at +f and at -f.
    """
    record = _record(samples)
    if sample_rate <= 0:
        raise ValueError("the sample rate must be positive")
    _whole_periods(frequency, sample_rate, record.size)
    time = np.arange(record.size) / sample_rate
    return np.mean(record * np.exp(-2j * np.pi * frequency * time))


def frequency_sign(samples, frequency, sample_rate):
    """+1 when the tone lies at +|f|, -1 when it lies at its image -|f|."""
    positive = abs(tone_amplitude(samples, abs(frequency), sample_rate))
    negative = abs(tone_amplitude(samples, -abs(frequency), sample_rate))
    if positive == negative:
        raise ValueError("the tone and its image have the same amplitude")
    return 1 if positive > negative else -1


def cic_droop_db(frequency, input_rate, decimation, order, delay=1):
    """Gain of a CIC decimator at a frequency, relative to its DC gain, in dB."""
    if decimation < 1 or order < 1 or delay < 1:
        raise ValueError("decimation, order and delay must be at least 1")
    x = np.pi * frequency / input_rate
    if x == 0:
        return 0.0
    ratio = np.sin(decimation * delay * x) / (decimation * delay * np.sin(x))
    return order * 20 * np.log10(abs(ratio))


def impedance(voltage, current, frequency, sample_rate):
    """Complex impedance at a signed frequency, from voltage and current records."""
    current_tone = tone_amplitude(current, frequency, sample_rate)
    if current_tone == 0:
        raise ValueError(f"no current at {frequency:g} Hz")
    return tone_amplitude(voltage, frequency, sample_rate) / current_tone


def largest_impedance(voltage, current, frequencies, sample_rate):
    """Largest impedance magnitude over the tones, with the magnitude at each tone."""
    if len(frequencies) == 0:
        raise ValueError("no tone to measure")
    magnitudes = [abs(impedance(voltage, current, frequency, sample_rate)) for frequency in frequencies]
    return max(magnitudes), magnitudes
