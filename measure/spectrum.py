import numpy as np


def blackman_harris(count):
    """Four-term Blackman-Harris window (sidelobes below -92 dB)."""
    n = np.arange(count) / count
    return (0.35875 - 0.48829 * np.cos(2 * np.pi * n) + 0.14128 * np.cos(4 * np.pi * n)
            - 0.01168 * np.cos(6 * np.pi * n))


def _record(samples):
    record = np.asarray(samples)
    if record.ndim != 1 or record.size < 16:
        raise ValueError("a spectrum needs at least 16 samples in one dimension")
    if not np.issubdtype(record.dtype, np.number):
        raise ValueError("the record is not numeric")
    if not np.all(np.isfinite(record)):
        raise ValueError("the record holds a value that is not finite")
    return record.astype(complex)


def power_spectrum(samples, sample_rate):
    """Signed frequencies and power of each bin, Blackman-Harris window.

    The power is scaled so that white noise sums to its variance over all bins, and a tone
    of amplitude A to about A**2 over its main lobe.
    """
    record = _record(samples)
    if not sample_rate > 0:
        raise ValueError("the sample rate must be positive")
    window = blackman_harris(record.size)
    power = np.abs(np.fft.fft(record * window)) ** 2 / (record.size * np.sum(window**2))
    return np.fft.fftfreq(record.size, 1 / sample_rate), power


def sndr_db(samples, sample_rate, tone, band):
    """SNDR of the tone at the signed frequency `tone` over the signed band (low, high), in dB.

    The tone must fit the record in whole periods. Its amplitude is taken by coherent sampling
    (rectangular window over the whole record), and the tone and the mean are subtracted. The
    noise is read from the rest through a Blackman-Harris window, because the shaped noise
    outside the band leaks into it through a rectangular window. The DC bin is left out, as
    is everything outside the band, the image of the tone included. The subtraction also
    takes the noise that lay exactly at the tone and at DC, and the window spreads that gap
    over the neighbouring bins, so the band noise is scaled back by the gap's share.
    """
    record = _record(samples)
    if not sample_rate > 0:
        raise ValueError("the sample rate must be positive")
    count = record.size
    low, high = band
    if not low < high or max(abs(low), abs(high)) > sample_rate / 2:
        raise ValueError(f"the band {low:g} to {high:g} Hz does not fit below half the sample rate")
    if not low <= tone <= high or tone == 0:
        raise ValueError(f"the tone at {tone:g} Hz lies outside the band or at DC")
    periods = tone * count / sample_rate
    if abs(periods - round(periods)) > 1e-6:
        raise ValueError(f"{tone:g} Hz does not fit {count} samples in whole periods ({periods:.4f})")

    time = np.arange(count) / sample_rate
    carrier = np.exp(2j * np.pi * tone * time)
    amplitude = np.mean(record * np.conj(carrier))
    rest = record - amplitude * carrier
    rest = rest - np.mean(rest)

    frequency, power = power_spectrum(rest, sample_rate)
    offset = np.rint(frequency * count / sample_rate).astype(int)
    in_band = (frequency >= low) & (frequency <= high) & (offset != 0)
    if in_band.sum() < 2:
        raise ValueError(f"the record of {count} samples holds fewer than 2 bins in the band")

    # share of white noise lost at DC and at the tone, spread by the window
    window = blackman_harris(count)
    kernel = np.abs(np.fft.fft(window)) ** 2 / (count * np.sum(window**2))
    tone_offset = int(round(periods))
    gap = kernel[offset[in_band] % count].sum() + kernel[(offset[in_band] - tone_offset) % count].sum()
    noise = power[in_band].sum() * in_band.sum() / (in_band.sum() - gap)
    if noise == 0:
        raise ValueError("the band holds no noise")
    return 10 * np.log10(abs(amplitude) ** 2 / noise)
