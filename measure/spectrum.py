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
    """SNDR of the tone at the signed frequency `tone` over the signed band (low, high), in dB."""
    amplitude, noise = tone_and_noise(samples, sample_rate, tone, band)
    return 10 * np.log10(abs(amplitude) ** 2 / noise)


def band_noise(samples, sample_rate, tone, band):
    """Noise power over the signed band after the fit of the tone and the mean, as sndr_db reads it."""
    return tone_and_noise(samples, sample_rate, tone, band)[1]


def tone_and_noise(samples, sample_rate, tone, band):
    """Complex amplitude of the tone and the noise power over the band, for sndr_db.

    The tone must fit the record in whole periods. The tone and the mean are fitted by least
    squares weighted with a Blackman-Harris window and subtracted, and the noise is read from
    the rest through the same window. The window keeps the shaped noise outside the band from
    leaking into it. A fit through a rectangular window would not do: it takes that leakage at
    the tone and at DC with it, and the windowed spectrum of the rest then shows the missing
    leakage as noise beside the tone and DC (a 1024-period record of the transistor loop read
    46.5 dB that way and 65.8 dB with the windowed fit). The DC bin is left out, as is everything outside
    the band, the image of the tone included. The fit also takes the noise that lay at the tone
    and at DC, so the band noise is scaled back by the share of white noise that the fit leaves
    in the band's windowed bins.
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
    tone_bin = int(round(periods)) % count

    # weighted least squares of the tone and the mean: G c = A^H W x, G = A^H W A
    window = blackman_harris(count)
    time = np.arange(count) / sample_rate
    basis = np.stack([np.exp(2j * np.pi * tone * time), np.ones(count)], axis=1)
    gram = basis.conj().T @ (basis * window[:, None])
    fit = np.linalg.solve(gram, basis.conj().T @ (window * record))
    amplitude = fit[0]
    rest = record - basis @ fit

    frequency, power = power_spectrum(rest, sample_rate)
    offset = np.rint(frequency * count / sample_rate).astype(int)
    in_band = (frequency >= low) & (frequency <= high) & (offset != 0)
    if in_band.sum() < 2:
        raise ValueError(f"the record of {count} samples holds fewer than 2 bins in the band")

    # White noise of unit variance gives each windowed bin sum(w^2); after the fit, bin k keeps
    # |g_k - W A G^-1 A^H g_k|^2 with g_k = w e^{j 2 pi k n / N}, which the window's spectra give.
    spectrum_w = np.fft.fft(window)
    spectrum_w2 = np.fft.fft(window**2)
    bins = offset[in_band] % count
    h = np.stack([spectrum_w[(tone_bin - bins) % count], spectrum_w[(-bins) % count]])
    coefficients = np.linalg.solve(gram, h)
    cross = np.stack([spectrum_w2[(tone_bin - bins) % count], spectrum_w2[(-bins) % count]])
    square = np.array([[spectrum_w2[0], spectrum_w2[tone_bin]], [np.conj(spectrum_w2[tone_bin]), spectrum_w2[0]]])
    kept = (spectrum_w2[0].real - 2 * np.real(np.sum(np.conj(cross) * coefficients, axis=0))
            + np.real(np.einsum("ik,ij,jk->k", np.conj(coefficients), square, coefficients)))
    retained = kept.sum() / spectrum_w2[0].real
    noise = power[in_band].sum() * in_band.sum() / retained
    if noise == 0:
        raise ValueError("the band holds no noise")
    return amplitude, noise
