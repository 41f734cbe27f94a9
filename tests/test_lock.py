import numpy as np
import pytest

from measure.lock import crossings, lock_index, pulse_edges, sample_at, spread
from tests import posts

PERIOD = 15.625e-9
FIRST = 20e-9
STEP = 1e-9
RAMP = 100e-12
VDD = 1.8
PEAK = 120e-6
COUNT = 100

# the start settles as 1.5 ns halved each period, then dithers by +-1 ps
SETTLING = 1.5e-9 * 0.5 ** np.arange(COUNT)
DITHER = 1e-12 * np.where(np.arange(COUNT) % 3 == 0, 1.0, -1.0)
STARTS = 4e-9 - SETTLING + DITHER
WIDTHS = 7.8e-9 + 2e-12 * np.sin(np.arange(COUNT))


def trapezoid(time, begin, end, height):
    """0 before begin, height from begin + RAMP to end, 0 from end + RAMP, straight ramps between."""
    return height * np.clip(np.minimum((time - begin) / RAMP, (end + RAMP - time) / RAMP), 0, 1)


def record(starts=STARTS, widths=WIDTHS):
    """A clock with its first rising edge at FIRST and one current pulse a period, whose half-level
    crossings lie at starts and starts + widths after each edge."""
    edges = FIRST + PERIOD * np.arange(len(starts))
    clocks = [(edge - RAMP / 2, edge + PERIOD / 2 - RAMP / 2) for edge in edges]
    pulses = [(edge + start - RAMP / 2, edge + start + width - RAMP / 2)
              for edge, start, width in zip(edges, starts, widths)]

    # every corner of both waves is a time point, so straight lines between points are exact
    corners = [point + shift for span in clocks + pulses for point in span for shift in (0, RAMP)]
    time = np.unique(np.concatenate([corners, np.arange(0, FIRST + (len(starts) + 0.5) * PERIOD, STEP)]))
    clock = sum(trapezoid(time, begin, end, VDD) for begin, end in clocks)
    current = sum(trapezoid(time, begin, end, PEAK) for begin, end in pulses)
    vctrl = 0.9 + 1e6 * (time - FIRST)
    return time, clock, current, vctrl


def test_crossings_in_both_directions():
    time = np.linspace(0, 4, 401)
    value = np.sin(np.pi * time / 2 + 0.3)
    up = crossings(time, value, 0.0, rising=True)
    down = crossings(time, value, 0.0, rising=False)
    assert up == pytest.approx([4 - 0.6 / np.pi], abs=1e-4)
    assert down == pytest.approx([2 - 0.6 / np.pi], abs=1e-4)


def test_pulse_edges_are_read_after_the_rising_clock_edge():
    time, clock, current, _ = record()
    edges, starts, ends = pulse_edges(time, clock, current, VDD / 2)
    assert edges.size == COUNT - 1
    assert edges == pytest.approx(FIRST + PERIOD * np.arange(COUNT - 1), abs=1e-15)
    assert starts == pytest.approx(STARTS[:-1], abs=1e-15)
    assert ends - starts == pytest.approx(WIDTHS[:-1], abs=1e-15)


def test_a_level_shift_of_the_current_does_not_move_the_edges():
    time, clock, current, _ = record()
    _, starts, ends = pulse_edges(time, clock, 3 * current, VDD / 2)
    assert starts == pytest.approx(STARTS[:-1], abs=1e-15)
    assert ends - starts == pytest.approx(WIDTHS[:-1], abs=1e-15)


def test_vctrl_is_sampled_at_each_edge():
    time, clock, current, vctrl = record()
    edges, _, _ = pulse_edges(time, clock, current, VDD / 2)
    assert sample_at(time, vctrl, edges[[0, 10]]) == pytest.approx([0.9, 0.9 + 10 * PERIOD * 1e9 * 1e-3])


def test_lock_index_counts_from_the_last_period_outside():
    # 1.5 ns halved each period first falls within 10 ps (less the 1 ps dither) at period 8
    locked, final = lock_index(STARTS, 10e-12)
    assert locked == 8
    assert final == pytest.approx(4e-9, abs=1.1e-12)
    assert lock_index(STARTS, 20e-12)[0] == 7
    assert lock_index(STARTS, 5e-12)[0] == 9


def test_lock_index_from_above_and_below():
    assert lock_index(4e-9 + SETTLING, 10e-12)[0] == 8
    assert lock_index(4e-9 - SETTLING, 10e-12)[0] == 8


def test_a_lock_that_hunts_never_settles():
    hunting = 4e-9 + 30e-12 * np.sin(2 * np.pi * np.arange(COUNT) / 7)
    assert lock_index(hunting, 10e-12)[0] is None


def test_spread_is_the_peak_to_peak_of_its_window():
    assert spread([9.0, 1.0, 3.0, 2.0, 9.0], 1, 3) == pytest.approx(2.0)
    assert spread([-9.0, 3.0, 1.0, 2.0, -9.0], 1, 3) == pytest.approx(2.0)
    assert spread(STARTS, 8, 64) == pytest.approx(2e-12 + SETTLING[8], rel=1e-6)


def test_garbled_records_fail():
    time, clock, current, _ = record(STARTS[:10], WIDTHS[:10])
    missing = current.copy()
    missing[(time > FIRST + 3 * PERIOD) & (time < FIRST + 4 * PERIOD)] = 0
    with pytest.raises(ValueError, match="period 3"):
        pulse_edges(time, clock, missing, VDD / 2)
    twice = current + trapezoid(time, FIRST + 5 * PERIOD + 13e-9, FIRST + 5 * PERIOD + 14e-9, PEAK)
    with pytest.raises(ValueError, match="period 5"):
        pulse_edges(time, clock, twice, VDD / 2)
    broken = current.copy()
    broken[50] = np.nan
    with pytest.raises(ValueError):
        pulse_edges(time, clock, broken, VDD / 2)
    with pytest.raises(ValueError):
        pulse_edges(time[::-1], clock, current, VDD / 2)
    with pytest.raises(ValueError):
        pulse_edges(time, np.zeros_like(clock), current, VDD / 2)
    with pytest.raises(ValueError):
        pulse_edges(time, clock, -current, VDD / 2)
    with pytest.raises(ValueError):
        spread(STARTS, 40, 64)
    with pytest.raises(ValueError):
        sample_at(time, current, [time[-1] + 1e-9])
    with pytest.raises(ValueError):
        lock_index(STARTS[:8], 10e-12)


def run_post(folder, vdd=VDD):
    result = posts.run_post("lock_post.py", folder, vdd=vdd)
    return result.returncode, posts.figures(result.stdout)


def write_lock(path, *waves):
    time, *values = waves
    np.savetxt(path, np.column_stack([column for value in values for column in (time, value)]))


def test_post_reads_the_lock(tmp_path):
    write_lock(tmp_path / "lock.txt", *record())
    code, figures = run_post(tmp_path)
    assert code == 0
    assert figures["pulse_start_ns"] == pytest.approx(np.median(STARTS[-16:]) * 1e9, abs=1e-3)
    assert figures["lock_time_ns"] == pytest.approx(8 * PERIOD * 1e9, abs=1e-6)
    assert figures["start_spread_ps"] == pytest.approx((2e-12 + SETTLING[8]) * 1e12, abs=0.01)
    widths = WIDTHS[8:72]
    assert figures["width_spread_ps"] == pytest.approx((widths.max() - widths.min()) * 1e12, abs=0.01)
    assert figures["vctrl_drift_mv"] == pytest.approx(63 * PERIOD * 1e9, abs=0.001)


def test_post_fails_without_its_input(tmp_path):
    assert run_post(tmp_path)[0] != 0
    (tmp_path / "lock.txt").write_text("0 0 0 1e-6 0\n1e-9 0 1e-9 oops 1e-9 0\n")
    assert run_post(tmp_path)[0] != 0


def test_post_fails_short_of_64_periods_after_the_lock(tmp_path):
    write_lock(tmp_path / "lock.txt", *record(STARTS[:60], WIDTHS[:60]))
    code, figures = run_post(tmp_path)
    assert code != 0
    assert "lock_time_ns" not in figures
