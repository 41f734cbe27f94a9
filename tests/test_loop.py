import numpy as np
import pytest
from scipy.optimize import brentq

from measure import phase_margin, read_loop_gain, smallest_phase_margin

CROSSOVER = 50e6


def grid():
    # 40 points a decade, placed so that one point lies on the notch at 790 kHz
    return 790e3 * 10 ** (np.arange(-71, 147) / 40)


def two_pole(margin_deg):
    """Integrator with a second pole, crossing 0 dB at 50 MHz with the given margin."""
    wc = 2 * np.pi * CROSSOVER
    pole = wc / np.tan(np.radians(90 - margin_deg))
    unity = wc * np.sqrt(1 + (wc / pole) ** 2)
    return lambda s: unity / s / (1 + s / pole)


def biquad_ratio(frequency, numerator_q, denominator_q):
    w0 = 2 * np.pi * frequency
    return lambda s: (s**2 + s * w0 / numerator_q + w0**2) / (s**2 + s * w0 / denominator_q + w0**2)


def resonant(margin_deg):
    """The two-pole loop with a 46 dB peak at 159 kHz and an 80 dB notch at 790 kHz."""
    base = two_pole(margin_deg)
    peak = biquad_ratio(159e3, 0.25, 50.0)
    notch = biquad_ratio(790e3, 5000.0, 0.5)
    return lambda s: base(s) * peak(s) * notch(s)


def exact_margin(loop):
    level = lambda f: np.log(abs(loop(2j * np.pi * f)))
    crossover = brentq(level, 10e6, 500e6, xtol=1.0)
    return np.degrees(np.angle(-loop(2j * np.pi * crossover))), crossover


def sampled(loop):
    frequency = grid()
    return frequency, loop(2j * np.pi * frequency)


def write_loop(path, frequency, gain):
    rows = [f" {f:.8e}  {g.real:.8e} {g.imag:.8e} " for f, g in zip(frequency, gain)]
    path.write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("margin", [45.0, 65.0, 80.0])
def test_two_pole_margin(margin):
    measured, crossover = phase_margin(*sampled(two_pole(margin)))
    assert measured == pytest.approx(margin, abs=0.1)
    assert crossover == pytest.approx(CROSSOVER, rel=0.005)


def test_peak_and_notch_are_passed_over():
    loop = resonant(65.0)
    frequency, gain = sampled(loop)
    level = 20 * np.log10(np.abs(gain))
    assert 20 * np.log10(abs(biquad_ratio(159e3, 0.25, 50.0)(2j * np.pi * 159e3))) == pytest.approx(46, abs=0.1)
    assert np.count_nonzero((level[:-1] >= 0) & (level[1:] < 0)) == 2

    expected, crossover = exact_margin(loop)
    measured, found = phase_margin(frequency, gain)
    assert measured == pytest.approx(expected, abs=0.1)
    assert found == pytest.approx(crossover, rel=0.005)
    assert abs(expected - 65.0) < 5


def test_margin_is_wrapped():
    pole = 2 * np.pi * 20e6
    loop = lambda s: 1e9 / s / (1 + s / pole) ** 2
    expected, _ = exact_margin(loop)
    measured, _ = phase_margin(*sampled(loop))
    assert expected < 0
    assert measured == pytest.approx(expected, abs=0.2)


def test_smallest_margin_in_both_orders():
    low = sampled(resonant(48.0))
    high = sampled(two_pole(75.0))
    expected, _ = exact_margin(resonant(48.0))
    margin, _, index = smallest_phase_margin([low, high])
    assert margin == pytest.approx(expected, abs=0.1) and index == 0
    margin, _, index = smallest_phase_margin([high, low])
    assert margin == pytest.approx(expected, abs=0.1) and index == 1


def test_loop_that_never_crosses_is_refused():
    frequency = grid()
    with pytest.raises(ValueError, match="never falls"):
        phase_margin(frequency, np.full(frequency.size, 0.5 + 0j))
    with pytest.raises(ValueError, match="above 0 dB"):
        phase_margin(frequency, np.full(frequency.size, 2.0 + 0j))


def test_file_round_trip(tmp_path):
    path = tmp_path / "loop.txt"
    write_loop(path, *sampled(resonant(65.0)))
    expected, _ = exact_margin(resonant(65.0))
    assert phase_margin(*read_loop_gain(path))[0] == pytest.approx(expected, abs=0.1)


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_loop_gain(tmp_path / "absent.txt")


def test_garbled_file_is_refused(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text(" 1e4 1.0 0.0\n 2e4 nan-ish 0.0\n")
    with pytest.raises(ValueError, match="not a row of numbers"):
        read_loop_gain(path)
    path.write_text(" 1e4 1.0\n 2e4 0.5\n")
    with pytest.raises(ValueError, match="expected 3"):
        read_loop_gain(path)
    path.write_text(" 1e4 1.0 0.0\n 1e4 0.5 0.0\n")
    with pytest.raises(ValueError, match="increase"):
        read_loop_gain(path)
    path.write_text(" 1e4 1.0 0.0\n")
    with pytest.raises(ValueError, match="fewer than two"):
        read_loop_gain(path)
    path.write_text("")
    with pytest.raises(ValueError, match="fewer than two"):
        read_loop_gain(path)
