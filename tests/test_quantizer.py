import numpy as np
import pytest

from model.quantizer import PERIOD, measure_pulses, pulse_parameters
from model.spice import FAILURE

STEP = 10e-12
FIRST = 20e-9
PERIODS = 16


def trapezoid(time, start, end, edge):
    """1 from start to end with linear edges of `edge` centred on them, else 0."""
    rise = np.clip((time - start) / edge + 0.5, 0, 1)
    fall = np.clip((end - time) / edge + 0.5, 0, 1)
    return np.minimum(rise, fall)


def record(bits, one=50e-6, zero=-49e-6, start=4e-9, end=12e-9, drift=0.0, vdd=1.8):
    """Clock, bit and the bench-source currents of one channel for a bit a period."""
    count = len(bits)
    time = np.arange(0, FIRST + (count + 1) * PERIOD, STEP)
    phase = (time - FIRST + PERIOD / 4) % PERIOD - PERIOD / 4
    clock = vdd * trapezoid(phase, 0, PERIOD / 2, 200e-12) * (time > FIRST - PERIOD / 4)
    bit = np.zeros_like(time)
    differential = np.zeros_like(time)
    for k, value in enumerate(bits):
        edge = FIRST + k * PERIOD
        shift = drift * k / count
        bit += vdd * value * trapezoid(time - edge, 1e-9, PERIOD + 1e-9, 100e-12)
        differential += (one if value else zero) * trapezoid(time - edge, start + shift, end + shift, 100e-12)
    # bit 1 draws current out of the p pin, so the source at p delivers it
    return time, clock, -differential, differential, bit


PATTERN = [0, 1, 1, 0] * (PERIODS // 4)


def test_charges_and_edges_of_known_pulses():
    time, clock, drawn, returned, bit = record(PATTERN)
    pulses = measure_pulses(time, clock, {"i": (drawn, returned, bit)}, FIRST, PERIODS)
    bits, charges, starts, ends = pulses["i"]
    assert list(bits) == PATTERN
    parameters = pulse_parameters(pulses)
    assert parameters["dac_i_charge1"] == pytest.approx(50e-6 * 8e-9, rel=1e-4)
    assert parameters["dac_i_charge0"] == pytest.approx(-49e-6 * 8e-9, rel=1e-4)
    # the clock crosses half its swing at FIRST, the pulse its half height at 4 and 12 ns after
    assert parameters["dac_start"] == pytest.approx(4e-9, abs=2e-12)
    assert parameters["dac_end"] == pytest.approx(12e-9, abs=2e-12)


def test_swapped_pins_are_refused():
    time, clock, drawn, returned, bit = record(PATTERN)
    pulses = measure_pulses(time, clock, {"q": (returned, drawn, bit)}, FIRST, PERIODS)
    with pytest.raises(RuntimeError, match="sign of the bit"):
        pulse_parameters(pulses)


def test_pattern_without_every_transition_is_refused():
    time, clock, drawn, returned, bit = record([0, 1] * (PERIODS // 2))
    pulses = measure_pulses(time, clock, {"i": (drawn, returned, bit)}, FIRST, PERIODS)
    with pytest.raises(RuntimeError, match="every transition"):
        pulse_parameters(pulses)


def test_drifting_pulses_are_refused():
    time, clock, drawn, returned, bit = record(PATTERN, drift=40e-12)
    with pytest.raises(RuntimeError, match="start of channel i still drifts"):
        measure_pulses(time, clock, {"i": (drawn, returned, bit)}, FIRST, PERIODS)


def test_short_record_is_refused():
    time, clock, drawn, returned, bit = record(PATTERN)
    with pytest.raises(RuntimeError, match="whole periods"):
        measure_pulses(time, clock, {"i": (drawn, returned, bit)}, FIRST, PERIODS + 4)


def test_failed_analyses_are_recognised():
    assert FAILURE.search("doAnalyses: TRAN:  Timestep too small; time = 2.06e-08")
    assert FAILURE.search("ok\nError: measure  ck3  when(WHEN) : out of interval\n")
    assert FAILURE.search("tran simulation(s) aborted")
    assert not FAILURE.search("Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n")
