import numpy as np
import pytest

from measure import clocked_decisions, ramp_threshold, read_columns, threshold_weight

SWINGS = np.array([-0.4, -0.2, 0.0, 0.2, 0.4])
PERIOD = 15.625e-9


def ramp(centre, step=0.25e-3, count=50):
    return centre + step * (np.arange(count) - count / 2)


def measured(threshold, noise=0.0, seed=1):
    generator = np.random.default_rng(seed)
    thresholds = []
    for swing in SWINGS:
        levels = ramp(threshold(swing))
        decisions = (levels + noise * generator.standard_normal(levels.size) > threshold(swing)).astype(int)
        thresholds.append(ramp_threshold(levels, decisions))
    return np.array(thresholds)


def clocked_record(levels, threshold, vdd=1.8, first=1.1e-9, points=200):
    time = np.linspace(0, first + levels.size * PERIOD, levels.size * points + 1)
    position = (time - first) / PERIOD
    clock = np.where((position >= 0) & (position % 1 < 0.5), vdd, 0.0)
    level = levels[0] + (levels[1] - levels[0]) * position
    decided = np.floor(position - 0.1).astype(int)
    chosen = levels[np.clip(decided, 0, levels.size - 1)] > threshold
    bit = np.where(decided >= 0, vdd * chosen, vdd)
    return time, clock, level, bit


def test_linear_threshold_with_offset():
    thresholds = measured(lambda swing: 0.7e-3 - 0.6 * swing)
    weight, smallest, largest, offset = threshold_weight(SWINGS, thresholds)
    assert weight == pytest.approx(0.6, abs=1e-3)
    assert smallest == pytest.approx(0.6, abs=2e-3)
    assert largest == pytest.approx(0.6, abs=2e-3)
    assert offset == pytest.approx(0.7e-3, abs=0.15e-3)


def test_local_weights_of_a_bent_threshold_in_both_orders():
    thresholds = measured(lambda swing: -0.6 * swing - 0.1 * swing**2)
    for order in (slice(None), slice(None, None, -1)):
        weight, smallest, largest, _ = threshold_weight(SWINGS[order], thresholds[order])
        assert weight == pytest.approx(0.6, abs=2e-3)
        assert smallest == pytest.approx(0.54, abs=2e-3)
        assert largest == pytest.approx(0.66, abs=2e-3)


def test_noisy_decisions():
    thresholds = measured(lambda swing: 0.3e-3 - 0.6 * swing, noise=0.75e-3)
    weight, _, _, offset = threshold_weight(SWINGS, thresholds)
    assert weight == pytest.approx(0.6, abs=5e-3)
    assert offset == pytest.approx(0.3e-3, abs=0.5e-3)


def test_swapped_sign_of_the_weight():
    thresholds = measured(lambda swing: 0.6 * swing)
    assert threshold_weight(SWINGS, thresholds)[0] == pytest.approx(-0.6, abs=1e-3)


def test_inverted_decisions_are_refused():
    levels = ramp(0.0)
    with pytest.raises(ValueError, match="fall"):
        ramp_threshold(levels, (levels < 0).astype(int))


def test_ramp_that_misses_the_threshold_is_refused():
    levels = ramp(0.0)
    with pytest.raises(ValueError, match="does not carry"):
        ramp_threshold(levels, (levels > 1.0).astype(int))


def test_decisions_read_at_the_clock():
    levels = ramp(-0.12)
    time, clock, level, bit = clocked_record(levels, -0.1234)
    read_levels, decisions = clocked_decisions(time, clock, level, bit)
    assert read_levels.size == levels.size
    assert np.allclose(read_levels, levels, atol=1e-6)
    assert ramp_threshold(read_levels, decisions) == pytest.approx(-0.1234, abs=0.125e-3)


def test_garbled_record_is_refused():
    levels = ramp(-0.12)
    time, clock, level, bit = clocked_record(levels, -0.1234)
    bit[5] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        clocked_decisions(time, clock, level, bit)
    with pytest.raises(ValueError, match="same length"):
        clocked_decisions(time[:-1], clock, level, bit)
    with pytest.raises(ValueError, match="fewer than three"):
        threshold_weight(SWINGS[:2], np.zeros(2))


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_columns(tmp_path / "threshold_0.txt", 4)
