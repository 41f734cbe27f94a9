import numpy as np
import pytest

from measure.recovery import settled_from, tone_deviation_db

RATE = 8e6
TONE = 500e3
WINDOW = 4
COUNT = 120


def record(amplitude, frequency=TONE, count=COUNT, phase=0.4):
    time = np.arange(count) / RATE
    return amplitude * np.exp(1j * (2 * np.pi * frequency * time + phase))


def first_half():
    return np.arange(COUNT) < COUNT // 2


def test_steady_tone_reads_zero():
    deviation = tone_deviation_db(record(0.3), TONE, RATE, WINDOW, first_half())
    assert deviation.size == COUNT - WINDOW + 1
    assert np.max(np.abs(deviation)) < 1e-9


def test_image_and_offset_are_removed():
    samples = record(0.3) + record(0.1, -TONE, phase=1.1) + 0.05 - 0.02j
    assert np.max(np.abs(tone_deviation_db(samples, TONE, RATE, WINDOW, first_half()))) < 1e-9
    image = tone_deviation_db(samples, -TONE, RATE, WINDOW, first_half())
    assert np.max(np.abs(image)) < 1e-9


def test_a_halved_stretch_reads_six_db_down():
    samples = record(0.4)
    samples[80:90] *= 0.5
    deviation = tone_deviation_db(samples, TONE, RATE, WINDOW, first_half())
    assert deviation[82] == pytest.approx(-6.0206, abs=1e-6)
    assert abs(deviation[70]) < 1e-9
    assert abs(deviation[100]) < 1e-9


def test_deviation_sign_follows_level():
    samples = record(0.2)
    samples[90:] *= 2.0
    deviation = tone_deviation_db(samples, TONE, RATE, WINDOW, first_half())
    assert deviation[100] == pytest.approx(6.0206, abs=1e-6)
    assert deviation[40] == pytest.approx(0.0, abs=1e-9)


def test_garbled_records_fail():
    with pytest.raises(ValueError):
        tone_deviation_db(np.array([0.1, np.nan] * 60), TONE, RATE, WINDOW, first_half())
    with pytest.raises(ValueError):
        tone_deviation_db(record(0.3), TONE, RATE, WINDOW, np.zeros(COUNT, bool))
    with pytest.raises(ValueError):
        tone_deviation_db(record(0.3, count=3), TONE, RATE, WINDOW, np.ones(3, bool))


def test_settled_from_after_a_disturbance():
    values = np.zeros(50)
    values[10:17] = [0.9, -0.8, 0.7, -0.3, 0.2, 0.6, 0.05]
    assert settled_from(values, 0.0, 0.5, 10, 50) == 16
    assert settled_from(values, 0.0, 0.5, 0, 10) == 0
    assert settled_from(values, 0.0, 0.01, 10, 50) == 17


def test_settled_from_never():
    values = np.linspace(0.0, 2.0, 30)
    assert settled_from(values, 0.0, 0.5, 0, 30) is None


def test_settled_from_refuses_bad_spans():
    with pytest.raises(ValueError):
        settled_from(np.zeros(10), 0.0, 0.5, 5, 11)
    with pytest.raises(ValueError):
        settled_from(np.array([0.0, np.nan, 0.0]), 0.0, 0.5, 0, 3)
