import numpy as np
import pytest

from measure import band_noise, sndr_db

RATE = 64e6
COUNT = 65536
BAND = (0, 1e6)
TONE = 500e3


def tone(amplitude, frequency):
    time = np.arange(COUNT) / RATE
    return amplitude * np.exp(2j * np.pi * frequency * time + 0.7j)


def noise(power, seed):
    generator = np.random.default_rng(seed)
    scale = np.sqrt(power / 2)
    return scale * (generator.standard_normal(COUNT) + 1j * generator.standard_normal(COUNT))


def expected_db(amplitude, power):
    band_bins = round((BAND[1] - BAND[0]) / (RATE / COUNT))
    return 10 * np.log10(amplitude**2 / (power * band_bins / COUNT))


@pytest.mark.parametrize("sndr", [40.0, 70.0])
def test_tone_at_positive_frequency(sndr):
    amplitude = 0.5
    power = amplitude**2 * COUNT / (round(1e6 / (RATE / COUNT)) * 10 ** (sndr / 10))
    record = tone(amplitude, TONE) + noise(power, 1)
    assert expected_db(amplitude, power) == pytest.approx(sndr, abs=1e-9)
    assert sndr_db(record, RATE, TONE, BAND) == pytest.approx(sndr, abs=0.3)


def test_tone_at_negative_frequency():
    amplitude, power = 0.25, 1e-4
    record = tone(amplitude, -TONE) + noise(power, 2)
    measured = sndr_db(record, RATE, -TONE, (-1e6, 0))
    assert measured == pytest.approx(expected_db(amplitude, power), abs=0.3)


def test_half_amplitude_reads_6_db_lower():
    power = 1e-6
    full = sndr_db(tone(0.5, TONE) + noise(power, 3), RATE, TONE, BAND)
    half = sndr_db(tone(0.25, TONE) + noise(power, 3), RATE, TONE, BAND)
    assert full - half == pytest.approx(6.02, abs=0.05)


def test_image_is_not_signal():
    power = 1e-6
    image_only = tone(0.5, -TONE) + noise(power, 4)
    assert sndr_db(image_only, RATE, TONE, BAND) < -10
    clean = sndr_db(tone(0.5, TONE) + noise(power, 4), RATE, TONE, BAND)
    with_image = sndr_db(tone(0.5, TONE) + tone(0.5, -TONE) + noise(power, 4), RATE, TONE, BAND)
    assert with_image == pytest.approx(clean, abs=0.05)


def test_dc_is_left_out():
    record = tone(0.5, TONE) + noise(1e-6, 5)
    assert sndr_db(record + 0.1, RATE, TONE, BAND) == pytest.approx(sndr_db(record, RATE, TONE, BAND), abs=0.05)


def test_noise_outside_the_band_is_not_counted():
    record = tone(0.5, TONE) + noise(1e-6, 6)
    loud = record + tone(0.3, 5e6) + tone(0.3, -3e6)
    assert sndr_db(loud, RATE, TONE, BAND) == pytest.approx(sndr_db(record, RATE, TONE, BAND), abs=0.05)


def test_short_records_are_unbiased():
    # 256 samples leave 4 bins in the band, next to the tone and to DC
    count, power, amplitude = 256, 1e-6, 0.5
    time = np.arange(count) / RATE
    record = amplitude * np.exp(2j * np.pi * TONE * time)
    generator = np.random.default_rng(8)
    ratios = []
    for _ in range(400):
        noisy = record + np.sqrt(power / 2) * (generator.standard_normal(count) + 1j * generator.standard_normal(count))
        ratios.append(10 ** (-sndr_db(noisy, RATE, TONE, BAND) / 10))
    expected = amplitude**2 / (power * 4 / count)
    assert -10 * np.log10(np.mean(ratios)) == pytest.approx(10 * np.log10(expected), abs=0.3)


def test_missing_or_garbled_input_fails():
    good = tone(0.5, TONE) + noise(1e-6, 7)
    with pytest.raises(ValueError):
        sndr_db(None, RATE, TONE, BAND)
    with pytest.raises(ValueError):
        sndr_db([], RATE, TONE, BAND)
    with pytest.raises(ValueError):
        sndr_db(np.array(["1", "0"] * 64), RATE, TONE, BAND)
    broken = good.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        sndr_db(broken, RATE, TONE, BAND)
    with pytest.raises(ValueError):
        sndr_db(good.reshape(2, -1), RATE, TONE, BAND)
    with pytest.raises(ValueError, match="outside the band"):
        sndr_db(good, RATE, 2e6, BAND)
    with pytest.raises(ValueError, match="half the sample rate"):
        sndr_db(good, RATE, TONE, (0, 40e6))
    with pytest.raises(ValueError, match="whole periods"):
        sndr_db(good[:1000], RATE, TONE, BAND)
    with pytest.raises(ValueError, match="fewer than 2 bins"):
        sndr_db(good[:128], RATE, TONE, (400e3, 600e3))


def test_shaped_noise_outside_the_band_stays_out():
    # Second-order shaped noise, as a modulator's, 60 dB or more above the band outside it, on
    # records that do not hold it in whole periods. Its expected band power comes from the
    # shaping |1 - exp(-j w)|^4 at each band bin. A fit of the tone and the mean through a
    # rectangular window read about 1 dB low here (and 12 dB low on 1024-sample records).
    count, amplitude, power = 8192, 0.5, 1e-3
    time = np.arange(count) / RATE
    record = amplitude * np.exp(2j * np.pi * TONE * time + 0.3j)
    frequency = np.fft.fftfreq(count, 1 / RATE)
    band = (frequency >= BAND[0]) & (frequency <= BAND[1]) & (frequency != 0)
    shaping = (2 * np.sin(np.pi * frequency[band] / RATE)) ** 4
    expected = 10 * np.log10(amplitude**2 / (power * shaping.sum() / count))
    generator = np.random.default_rng(11)
    ratios = []
    for _ in range(50):
        white = np.sqrt(power / 2) * (generator.standard_normal(count + 2) + 1j * generator.standard_normal(count + 2))
        shaped = white[2:] - 2 * white[1:-1] + white[:-2]
        ratios.append(10 ** (-sndr_db(record + shaped, RATE, TONE, BAND) / 10))
    assert -10 * np.log10(np.mean(ratios)) == pytest.approx(expected, abs=0.5)


def test_band_noise_reads_white_noise_beside_a_tone():
    generator = np.random.default_rng(7)
    count = 65536
    time = np.arange(count) / 64e6
    noise = (generator.normal(size=count) + 1j * generator.normal(size=count)) * np.sqrt(0.5e-6)
    record = 0.5 * np.exp(2j * np.pi * 500e3 * time) + 0.01 + noise
    expected = 1e-6 * 1e6 / 64e6
    assert band_noise(record, 64e6, 500e3, (0, 1e6)) == pytest.approx(expected, rel=0.1)
    assert band_noise(2 * noise, 64e6, 500e3, (0, 1e6)) == pytest.approx(4 * expected, rel=0.1)
