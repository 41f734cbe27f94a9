import numpy as np
import pytest

from measure import largest_overshoot_pct, overshoot_pct

STEP = 2e-6


def second_order(damping, natural=2 * np.pi * 20e6, height=0.01):
    time = np.linspace(0, 3e-6, 30001)
    after = np.clip(time - STEP, 0, None)
    damped = natural * np.sqrt(1 - damping**2)
    angle = np.arccos(damping)
    response = 1 - np.exp(-damping * natural * after) * np.sin(damped * after + angle) / np.sin(angle)
    return time, 0.9 + height * np.where(time >= STEP, response, 0.0)


@pytest.mark.parametrize("damping", [0.3, 0.5, 0.7])
def test_second_order_overshoot(damping):
    expected = 100 * np.exp(-np.pi * damping / np.sqrt(1 - damping**2))
    time, value = second_order(damping)
    assert overshoot_pct(time, value, STEP) == pytest.approx(expected, rel=0.01)


def test_falling_step_has_the_same_overshoot():
    time, value = second_order(0.5, height=-0.01)
    assert overshoot_pct(time, value, STEP) == pytest.approx(16.3, abs=0.2)


def test_first_order_has_none():
    time = np.linspace(0, 3e-6, 3001)
    value = 0.9 + 0.01 * np.where(time >= STEP, 1 - np.exp(-(time - STEP) / 20e-9), 0.0)
    assert overshoot_pct(time, value, STEP) == pytest.approx(0.0, abs=1e-6)


def test_no_step_is_refused():
    time = np.linspace(0, 3e-6, 3001)
    with pytest.raises(ValueError, match="no settled step"):
        overshoot_pct(time, np.full_like(time, 0.9), STEP)


def test_record_that_stops_before_the_step_is_refused():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(ValueError, match="both sides"):
        overshoot_pct(time, np.full_like(time, 0.9), STEP)


def test_garbled_record_is_refused():
    time, value = second_order(0.5)
    value[100] = np.inf
    with pytest.raises(ValueError, match="not finite"):
        overshoot_pct(time, value, STEP)
    with pytest.raises(ValueError, match="same length"):
        overshoot_pct(time[:-1], value, STEP)


def test_largest_overshoot_in_both_orders():
    time, lightly = second_order(0.3)
    _, heavily = second_order(0.8)
    expected = 100 * np.exp(-np.pi * 0.3 / np.sqrt(1 - 0.3**2))
    assert largest_overshoot_pct(time, (lightly, heavily), STEP) == pytest.approx(expected, rel=0.01)
    assert largest_overshoot_pct(time, (heavily, lightly), STEP) == pytest.approx(expected, rel=0.01)


def test_largest_overshoot_needs_a_record():
    with pytest.raises(ValueError, match="no response"):
        largest_overshoot_pct(np.linspace(0, 1, 10), (), 0.5)
