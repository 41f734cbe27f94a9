import numpy as np
import pytest

from measure import im3_dbc, image_rejection_db, sndr_db

RATE = 64e6
# 1280 samples a 50 kHz bin, so 350, 450, 500, 550 and 650 kHz fit in whole periods
COUNT = 40960
TONE = 500e3
TONES = (450e3, 550e3)


def tone(amplitude, frequency, phase=0.3):
    time = np.arange(COUNT) / RATE
    return amplitude * np.exp(1j * (2 * np.pi * frequency * time + phase))


def noise(power, seed):
    generator = np.random.default_rng(seed)
    scale = np.sqrt(power / 2)
    return scale * (generator.standard_normal(COUNT) + 1j * generator.standard_normal(COUNT))


def two_tones(lower_dbc, upper_dbc, amplitude=0.35, power=1e-8, seed=1):
    record = tone(amplitude, TONES[0], 0.2) + tone(amplitude, TONES[1], 1.1)
    record += tone(amplitude * 10 ** (lower_dbc / 20), 350e3, 2.0)
    record += tone(amplitude * 10 ** (upper_dbc / 20), 650e3, -0.7)
    return record + noise(power, seed)


def test_larger_product_in_both_orders():
    assert im3_dbc(two_tones(-70, -76), RATE) == pytest.approx(-70, abs=0.1)
    assert im3_dbc(two_tones(-76, -70), RATE) == pytest.approx(-70, abs=0.1)


def test_product_of_twice_the_amplitude_reads_6_db_higher():
    single = im3_dbc(two_tones(-80, -90), RATE)
    double = im3_dbc(two_tones(-80 + 20 * np.log10(2), -90), RATE)
    assert double - single == pytest.approx(6.02, abs=0.1)


def test_products_at_the_image_are_not_counted():
    record = two_tones(-80, -85, power=1e-10) + tone(0.35 * 10 ** (-50 / 20), -350e3) + tone(0.01, -650e3)
    assert im3_dbc(record, RATE) == pytest.approx(-80, abs=0.1)


def test_noise_of_known_power_sets_the_floor():
    # no products: the fit at 350 and 650 kHz reads the noise there, far below -100 dBc
    record = tone(0.35, TONES[0]) + tone(0.35, TONES[1]) + noise(1e-8, 2)
    assert im3_dbc(record, RATE) < -100


def test_image_rejection_of_a_known_image():
    record = tone(0.5, TONE) + tone(0.5 * 10 ** (-40 / 20), -TONE, 1.3) + noise(1e-6, 3)
    assert image_rejection_db(record, RATE) == pytest.approx(40, abs=0.1)


def test_image_of_twice_the_amplitude_reads_6_db_lower():
    single = image_rejection_db(tone(0.5, TONE) + tone(0.005, -TONE) + noise(1e-6, 4), RATE)
    double = image_rejection_db(tone(0.5, TONE) + tone(0.01, -TONE) + noise(1e-6, 4), RATE)
    assert single - double == pytest.approx(6.02, abs=0.1)


def test_tone_at_the_negative_frequency_reads_negative():
    record = tone(0.5 * 10 ** (-40 / 20), TONE) + tone(0.5, -TONE) + noise(1e-6, 5)
    assert image_rejection_db(record, RATE) == pytest.approx(-40, abs=0.1)
    assert image_rejection_db(record, RATE, -TONE) == pytest.approx(40, abs=0.1)


def test_sndr_of_a_tone_at_the_negative_frequency():
    # four times the usual record, so that 2560 bins in the band hold the noise to about 0.1 dB
    count, amplitude, power = 4 * COUNT, 0.5, 1e-5
    time = np.arange(count) / RATE
    generator = np.random.default_rng(6)
    record = amplitude * np.exp(-2j * np.pi * TONE * time) + np.sqrt(power / 2) * (
        generator.standard_normal(count) + 1j * generator.standard_normal(count)
    )
    band_bins = round(1e6 / (RATE / count))
    expected = 10 * np.log10(amplitude**2 / (power * band_bins / count))
    assert sndr_db(record, RATE, -TONE, (-1e6, 0)) == pytest.approx(expected, abs=0.3)

    # the tone at -f adds nothing to the positive band
    mirrored = record + amplitude * np.exp(2j * np.pi * TONE * time)
    assert sndr_db(mirrored, RATE, TONE, (0, 1e6)) == pytest.approx(expected, abs=0.3)
    with pytest.raises(ValueError, match="outside the band"):
        sndr_db(record, RATE, -TONE, (0, 1e6))


@pytest.mark.parametrize("measure", [im3_dbc, image_rejection_db])
def test_garbled_records_are_refused(measure):
    record = two_tones(-70, -76) + tone(0.5, TONE) + tone(0.005, -TONE)
    broken = record.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        measure(broken, RATE)
    with pytest.raises(ValueError):
        measure(record.reshape(2, -1), RATE)
    with pytest.raises(ValueError):
        measure([], RATE)
    with pytest.raises(ValueError, match="not numeric"):
        measure(np.array(["1"] * COUNT), RATE)
    with pytest.raises(ValueError, match="whole periods"):
        measure(record[:-7], RATE)
    with pytest.raises(ValueError, match="sample rate"):
        measure(record, 0)
    with pytest.raises(ValueError, match="half the sample rate"):
        measure(record, 1e6)


def test_missing_tones_are_refused():
    with pytest.raises(ValueError, match="neither tone"):
        im3_dbc(np.zeros(COUNT, complex), RATE)
    with pytest.raises(ValueError, match="no tone"):
        image_rejection_db(tone(0.5, -TONE) * 0, RATE)
    with pytest.raises(ValueError, match="differ"):
        im3_dbc(two_tones(-70, -76), RATE, tones=(450e3, 450e3))
