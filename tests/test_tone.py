import numpy as np
import pytest

from measure import cic_droop_db, frequency_sign, impedance, largest_impedance, tone_amplitude

RATE = 8e6
COUNT = 32


def complex_tone(amplitude, frequency, phase=0.3):
    time = np.arange(COUNT) / RATE
    return amplitude * np.exp(1j * (2 * np.pi * frequency * time + phase))


def test_amplitude_at_positive_frequency():
    record = complex_tone(0.5, 500e3)
    assert abs(tone_amplitude(record, 500e3, RATE)) == pytest.approx(0.5, rel=1e-9)
    assert abs(tone_amplitude(record, -500e3, RATE)) < 1e-12


def test_amplitude_at_negative_frequency():
    record = complex_tone(0.25, -500e3)
    assert abs(tone_amplitude(record, -500e3, RATE)) == pytest.approx(0.25, rel=1e-9)
    assert abs(tone_amplitude(record, 500e3, RATE)) < 1e-12


def test_real_cosine_splits_in_halves():
    time = np.arange(COUNT) / RATE
    record = 0.8 * np.cos(2 * np.pi * 750e3 * time)
    assert abs(tone_amplitude(record, 750e3, RATE)) == pytest.approx(0.4, rel=1e-9)
    assert abs(tone_amplitude(record, -750e3, RATE)) == pytest.approx(0.4, rel=1e-9)


def test_quadrature_sign_convention():
    time = np.arange(COUNT) / RATE
    in_phase = np.cos(2 * np.pi * 500e3 * time)
    lagging = np.sin(2 * np.pi * 500e3 * time)
    assert frequency_sign(in_phase + 1j * lagging, 500e3, RATE) == 1
    assert frequency_sign(in_phase - 1j * lagging, 500e3, RATE) == -1


def test_sign_with_tone_and_weaker_image_in_both_orders():
    stronger, weaker = complex_tone(0.5, 500e3), complex_tone(0.1, -500e3)
    assert frequency_sign(stronger + weaker, 500e3, RATE) == 1
    stronger, weaker = complex_tone(0.5, -500e3), complex_tone(0.1, 500e3)
    assert frequency_sign(stronger + weaker, 500e3, RATE) == -1


def test_partial_period_is_refused():
    with pytest.raises(ValueError, match="whole number of periods"):
        tone_amplitude(complex_tone(1, 500e3), 300e3, RATE)


def test_garbled_records_are_refused():
    with pytest.raises(ValueError):
        tone_amplitude([], 500e3, RATE)
    record = complex_tone(1, 500e3)
    record[3] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        tone_amplitude(record, 500e3, RATE)


def test_cic_droop_at_500_khz():
    assert cic_droop_db(500e3, 64e6, 8, 3) == pytest.approx(-0.165, abs=0.001)
    assert cic_droop_db(0, 64e6, 8, 3) == 0.0
    assert cic_droop_db(1e6, 64e6, 8, 3) == pytest.approx(-0.663, abs=0.002)


def test_impedance_of_a_known_resistor_and_capacitor():
    rate, count = 2e9, 8000
    time = np.arange(count) / rate
    current = 1e-6 * np.exp(2j * np.pi * 250e3 * time) + 2e-6 * np.exp(2j * np.pi * 1e6 * time)
    resistance, capacitance = 150.0, 1e-9
    for frequency, amplitude in ((250e3, 1e-6), (1e6, 2e-6)):
        expected = resistance + 1 / (2j * np.pi * frequency * capacitance)
        voltage = expected * amplitude * np.exp(2j * np.pi * frequency * time)
        voltage = voltage + 0.5 * np.exp(2j * np.pi * 500e3 * time)
        value = impedance(voltage, current, frequency, rate)
        assert value == pytest.approx(expected, rel=1e-9)


def test_impedance_without_current_is_refused():
    record = complex_tone(1, 500e3)
    with pytest.raises(ValueError, match="no current"):
        impedance(record, np.zeros(COUNT), 500e3, RATE)


def test_largest_impedance_in_both_orders():
    rate, count = 1e9, 4000
    time = np.arange(count) / rate
    low, high = 250e3, 1e6
    current = np.exp(2j * np.pi * low * time) + np.exp(2j * np.pi * high * time)
    for first, second in ((10.0, 300.0), (300.0, 10.0)):
        voltage = first * np.exp(2j * np.pi * low * time) + second * np.exp(2j * np.pi * high * time)
        worst, each = largest_impedance(voltage, current, (low, high), rate)
        assert worst == pytest.approx(300.0)
        assert each == pytest.approx([first, second])


def test_largest_impedance_needs_a_tone():
    with pytest.raises(ValueError, match="no tone"):
        largest_impedance(np.ones(8), np.ones(8), (), 8e6)
