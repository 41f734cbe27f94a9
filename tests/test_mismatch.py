import numpy as np
import pytest
from scipy.linalg import expm

from model.image import image_ratio, loop_gain, path_mismatch, quantizer_gain
from measure import image_rejection_db
from model import loopfit

CLOCK = loopfit.CLOCK
TONE = 500e3


def loop_constants():
    scale, tau1, tau2 = loopfit.CORNERS["tt"]
    return scale, tau1 * 1e-9 * CLOCK, tau2 * 1e-9 * CLOCK


def simulated_irr_db(gain_i, gain_q, weight_i, weight_q, periods=16384, settle=1024):
    """Image rejection of the loop fit's loop with each channel on its own DAC gain and weight.

    I and Q are stepped as separate real states, so a mismatch makes an image; -6 dBFS at +500 kHz.
    """
    scale, tau1, tau2 = loop_constants()
    w_in = 2 * np.pi * TONE / CLOCK
    w1 = 2 * np.pi * loopfit.ZEROS[0] / CLOCK / scale
    w2 = 2 * np.pi * loopfit.ZEROS[1] / CLOCK / scale
    a = np.zeros((5, 5), complex)
    a[0, 0] = 1j * w_in
    a[1, 0], a[1, 2] = 1, 1j * w1
    a[2, 1], a[2, 2] = 1 / tau1, -1 / tau1
    a[3, 2], a[3, 4] = 1 / (scale / 0.6), 1j * w2
    a[4, 3], a[4, 4] = 1 / tau2, -1 / tau2
    real = np.block([[a.real, -a.imag], [a.imag, a.real]])
    feedback = np.zeros((10, 2))
    feedback[1, 0], feedback[6, 1] = -2 * gain_i, -2 * gain_q

    def hold(duration, drive):
        augmented = np.zeros((11, 11))
        augmented[:10, :10] = real * duration
        augmented[:10, 10] = feedback @ drive * duration
        step = expm(augmented)
        return step[:10, :10], step[:10, 10]

    before, _ = hold(0.25, np.zeros(2))
    after, _ = hold(0.25, np.zeros(2))
    maps = {}
    for decision in ((1, 1), (1, -1), (-1, 1), (-1, -1)):
        during, kick = hold(0.5, np.array(decision, float))
        maps[decision] = (after @ during @ before, after @ kick)

    state = np.zeros(10)
    state[0] = 10 ** (-6 / 20)
    bits = np.empty(periods + settle, complex)
    for n in range(periods + settle):
        decision = (1 if state[2] + weight_i * state[4] > 0 else -1, 1 if state[7] + weight_q * state[9] > 0 else -1)
        phi, kick = maps[decision]
        state = phi @ state + kick
        bits[n] = decision[0] + 1j * decision[1]
    return image_rejection_db(bits[settle:], CLOCK, TONE)


def estimated_irr_db(gain_i, gain_q, weight_i, weight_q):
    scale, tau1, tau2 = loop_constants()
    weight = (weight_i + weight_q) / 2
    image_gain = loop_gain(-TONE, "tt", weight, quantizer_gain("tt", weight))
    s = 2j * np.pi * TONE / CLOCK
    v1 = 1 / ((s - 2j * np.pi * loopfit.ZEROS[0] / CLOCK) * (1 + s * tau1))
    v2 = v1 / (scale / 0.6 * (s - 2j * np.pi * loopfit.ZEROS[1] / CLOCK) * (1 + s * tau2))
    ratio = image_ratio(gain_i, gain_q, v1 + weight_i * v2, v1 + weight_q * v2, image_gain)
    return -20 * np.log10(abs(ratio))


def test_loop_gain_is_larger_at_the_tone_than_at_its_image():
    gain = quantizer_gain("tt", 0.6)
    assert 0.5 < gain < 5
    tone, image = abs(loop_gain(TONE, "tt", 0.6, gain)), abs(loop_gain(-TONE, "tt", 0.6, gain))
    assert tone > 10 * image > 10


def test_dac_mismatch_enters_in_full():
    # (gI - gQ) / (gI + gQ) = 0.005, 46.0 dB
    assert estimated_irr_db(1.005, 0.995, 0.6, 0.6) == pytest.approx(46.0, abs=0.3)
    assert simulated_irr_db(1.005, 0.995, 0.6, 0.6) == pytest.approx(46.0, abs=0.5)
    assert estimated_irr_db(1.01, 0.99, 0.6, 0.6) == pytest.approx(46.0 - 6.0, abs=0.3)


@pytest.mark.parametrize("weights", [(0.5, 0.7), (0.7, 0.5)])
def test_weight_mismatch_is_divided_by_the_loop(weights):
    estimate = estimated_irr_db(1.0, 1.0, *weights)
    assert estimate == pytest.approx(simulated_irr_db(1.0, 1.0, *weights), abs=0.5)

    # outside the loop the same mismatch leaves an image about 35 dB larger
    scale, tau1, tau2 = loop_constants()
    s = 2j * np.pi * TONE / CLOCK
    v1 = 1 / ((s - 2j * np.pi * loopfit.ZEROS[0] / CLOCK) * (1 + s * tau1))
    v2 = v1 / (scale / 0.6 * (s - 2j * np.pi * loopfit.ZEROS[1] / CLOCK) * (1 + s * tau2))
    first, second = (v1 + weight * v2 for weight in weights)
    open_loop = -20 * np.log10(abs((first - second) / (first + second)))
    assert estimate - open_loop == pytest.approx(35, abs=2)


@pytest.mark.parametrize("weights, expected", [((0.5, 0.7), 56.7), ((0.7, 0.5), 43.7)])
def test_dac_and_weight_mismatch_combine_with_their_phases(weights, expected):
    assert estimated_irr_db(1.004, 0.996, *weights) == pytest.approx(expected, abs=0.7)
    assert simulated_irr_db(1.004, 0.996, *weights) == pytest.approx(expected, abs=0.5)


def test_path_mismatch_of_a_gain_error():
    ratio = image_ratio(1.01, 0.99, 1.0, 1.0, 1e9)
    gain, phase = path_mismatch(ratio)
    assert gain == pytest.approx(20 * np.log10(1.01 / 0.99), abs=1e-4)
    assert phase == pytest.approx(0, abs=1e-6)


def test_unknown_corner_is_refused():
    with pytest.raises(ValueError, match="no constants"):
        quantizer_gain("nokit_corner", 0.6)
