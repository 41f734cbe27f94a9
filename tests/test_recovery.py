import numpy as np
import pytest

from measure.recovery import (
    common_mode_distance,
    settled_from,
    tone_deviation_db,
    window_recovery,
)
from tests import posts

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


def test_common_mode_distance_takes_the_worst_pair_either_way():
    vcm = np.full(3, 0.9)
    first = [np.array([1.0, 0.9, 0.9]), np.array([1.0, 0.9, 0.9])]
    second = [np.array([0.9, 0.7, 0.9]), np.array([0.9, 0.9, 0.9])]
    expected = [0.1, 0.1, 0.0]
    assert common_mode_distance(vcm, first + second) == pytest.approx(expected, abs=1e-12)
    assert common_mode_distance(vcm, second + first) == pytest.approx(expected, abs=1e-12)


def test_common_mode_distance_ignores_the_differential_part():
    vcm = np.full(2, 0.9)
    outputs = [np.array([1.2, 0.95]), np.array([0.6, 0.95])]
    assert common_mode_distance(vcm, outputs) == pytest.approx([0.0, 0.05], abs=1e-12)


def test_common_mode_distance_refuses_odd_or_garbled_outputs():
    vcm = np.full(4, 0.9)
    with pytest.raises(ValueError):
        common_mode_distance(vcm, [vcm, vcm, vcm])
    with pytest.raises(ValueError):
        common_mode_distance(vcm, [vcm, np.full(3, 0.9)])
    with pytest.raises(ValueError):
        common_mode_distance(vcm, [vcm, np.array([0.9, np.nan, 0.9, 0.9])])


def test_window_recovery_counts_from_the_event():
    start = np.arange(20) * 1.0
    values = np.zeros(20)
    values[12:15] = [2.0, -1.0, 0.8]
    assert window_recovery(values, start, 10.5, 0.0, 0.5) == pytest.approx(4.5)
    assert window_recovery(values, start, 10.5, 1.0, 1.5) == pytest.approx(3.5)
    assert window_recovery(values, start, 15.0, 0.0, 0.5) == pytest.approx(0.0)


def test_window_recovery_ignores_windows_before_the_event():
    start = np.arange(10) * 1.0
    values = np.array([0.0, 0.0, 9.0, 9.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0])
    assert window_recovery(values, start, 4.0, 0.0, 0.5) == pytest.approx(0.0)
    assert window_recovery(values, start, 1.5, 0.0, 0.5) == pytest.approx(2.5)


def test_window_recovery_target_sign():
    start = np.arange(10) * 1.0
    values = np.full(10, -12.0)
    assert window_recovery(values, start, 2.0, -12.0, 0.5) == pytest.approx(0.0)
    assert window_recovery(values, start, 2.0, 12.0, 0.5) is None


def test_window_recovery_never_and_refusals():
    start = np.arange(10) * 1.0
    values = np.zeros(10)
    values[-1] = 3.0
    assert window_recovery(values, start, 2.0, 0.0, 0.5) is None
    with pytest.raises(ValueError):
        window_recovery(values, start, 20.0, 0.0, 0.5)
    with pytest.raises(ValueError):
        window_recovery(values, start[::-1], 2.0, 0.0, 0.5)
    with pytest.raises(ValueError):
        window_recovery(values[:-1], start, 2.0, 0.0, 0.5)


def run_post(folder, event):
    result = posts.run_post("recovery_post.py", folder, vdd=1.8, event=event)
    return result.returncode, result.stdout


@pytest.mark.parametrize("event, content", [("1", None), ("1", ""), ("1", "1 3e-6 4.5e-6\n"),
                                            ("2", "1 3e-6 4.5e-6 6.5e-6 50 50\n"),
                                            ("9", "9 3e-6 4.5e-6 6.5e-6 50 50\n"), ("one", None)])
def test_post_refuses_a_missing_or_mismatched_run(tmp_path, event, content):
    if content is not None:
        (tmp_path / "events.txt").write_text(content)
    code, output = run_post(tmp_path, event)
    assert code != 0
    assert "recovery_periods" not in output


CLOCK_PERIOD = 15.625e-9
CLOCK_START = 500e-9


def modulate(inputs):
    """Bits of an ideal second-order modulator, one channel."""
    first = second = 0.0
    bits = []
    for value in inputs:
        bit = 1.0 if second >= 0 else -1.0
        first += value - bit
        second += first - bit
        bits.append(bit)
    return np.array(bits)


def write_run(folder, garbled_periods, common_periods, event=1, stop=6.5e-6):
    """A run folder of the recovery bench with a -6 dBFS tone, whose bits are all ones for
    garbled_periods and whose int1 I common mode sits 0.2 V high for common_periods, both
    counted from the restart at 4.5 us."""
    event_time, restart = 3e-6, 4.5e-6
    count = int(round((stop - CLOCK_START) / CLOCK_PERIOD))
    edges = CLOCK_START + CLOCK_PERIOD * np.arange(count)
    phase = 2 * np.pi * 500e3 * (edges + 0.75 * CLOCK_PERIOD)
    bit_i = modulate(0.501187 * np.cos(phase))
    bit_q = modulate(0.501187 * np.sin(phase))
    garbled = (edges >= restart) & (edges < restart + garbled_periods * CLOCK_PERIOD)
    bit_i[garbled] = bit_q[garbled] = 1.0

    rows = []
    for edge, level_i, level_q in zip(edges, bit_i, bit_q):
        for offset in (0.3, 0.95):
            time = edge + offset * CLOCK_PERIOD
            rows.append(f"{time:.6e} {0.9 + 0.9 * level_i:.3f} {time:.6e} {0.9 + 0.9 * level_q:.3f}")
    (folder / "bits.txt").write_text("\n".join(rows) + "\n")

    time = np.arange(0, stop, CLOCK_PERIOD / 8)
    clock = np.where((time >= CLOCK_START) & ((time - CLOCK_START) % CLOCK_PERIOD < CLOCK_PERIOD / 2), 1.8, 0.0)
    clock[(time > 0) & (np.abs((time - CLOCK_START) % CLOCK_PERIOD) < 1e-15)] = 0.0
    level = np.where((time > event_time) & (time < restart), 3.98, 1.0)
    supply = np.minimum(time / 0.5e-6, 1.0) * 1.8
    columns = [clock, np.zeros(time.size), supply, level, np.full(time.size, 0.9)]
    (folder / "pins.txt").write_text("".join(
        " ".join(f"{moment:.6e} {column[index]:.4f}" for column in columns) + "\n"
        for index, moment in enumerate(time)))

    outputs = np.full((8, time.size), 0.9)
    outputs[0:2, (time >= restart) & (time < restart + (common_periods - 0.5) * CLOCK_PERIOD)] = 1.1
    columns = [np.full(time.size, 0.9), *outputs]
    (folder / "common.txt").write_text("".join(
        " ".join(f"{moment:.6e} {column[index]:.4f}" for column in columns) + "\n"
        for index, moment in enumerate(time)))
    (folder / "events.txt").write_text(f"{event} {event_time:g} {restart:g} {stop:g} 50 50\n")


def figures_of(output):
    return {name: float(value) for name, _, value in
            (line.partition(" = ") for line in output.splitlines())}


# A window is dated by its oldest bit, which the CIC weighs lightly, and windows start every 8
# periods, so the tone's count may read up to 12 periods early and 8 late.
@pytest.mark.parametrize("garbled, common", [(40, 12), (64, 90)])
def test_post_counts_the_periods_to_recovery(tmp_path, garbled, common):
    write_run(tmp_path, garbled, common)
    code, output = run_post(tmp_path, "1")
    assert code == 0
    figures = figures_of(output)
    assert garbled - 12 <= figures["tone_periods"] < garbled + 8
    assert figures["common_periods"] == pytest.approx(common)
    assert figures["recovery_periods"] == max(figures["tone_periods"], figures["common_periods"])


def test_post_fails_when_the_tone_never_returns(tmp_path):
    write_run(tmp_path, 200, 5)
    code, output = run_post(tmp_path, "1")
    assert code != 0
    assert "recovery_periods" not in output


def test_post_refuses_an_event_that_did_not_happen(tmp_path):
    write_run(tmp_path, 20, 5, event=3)
    code, output = run_post(tmp_path, "3")
    assert code != 0
    assert "recovery_periods" not in output
