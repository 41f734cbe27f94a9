"""Recovery of the decoded tone and of the OTA common modes after each step of the capacitor code."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import read_columns, sample_bits  # noqa: E402
from measure.recovery import settled_from, tone_deviation_db  # noqa: E402
from model.cic import CLOCK, CLOCK_START, DECIMATION, PERIOD, TONE, replay  # noqa: E402

# a quarter of a tone period of decimated samples, and the input bits that reach one CIC output
WINDOW = 4
CIC_SPAN = 3 * (DECIMATION - 1) + 1
REFERENCE_START = 1.5e-6
TONE_TOLERANCE_DB = 0.5
COMMON_TOLERANCE_V = 0.1


def fail(message):
    print(f"code_step_post: {message}", file=sys.stderr)
    sys.exit(1)


def tone_deviation(bits, folder, first_step):
    """The decoded tone's level in dB against its level before first_step, one value a window of
    WINDOW decimated samples, with the times of each window's oldest and newest input bit."""
    out_i, out_q = replay(bits, folder)
    newest_bit = DECIMATION * (np.arange(out_i.size) + 1)
    sample_time = CLOCK_START + newest_bit * PERIOD
    reference = (sample_time - CIC_SPAN * PERIOD >= REFERENCE_START) & (sample_time <= first_step)
    if np.count_nonzero(reference) < WINDOW + 2:
        fail(f"{np.count_nonzero(reference)} decimated samples before the first step, too few for the tone's level")
    deviation = tone_deviation_db(out_i + 1j * out_q, TONE, CLOCK / DECIMATION, WINDOW, reference)

    end_time = sample_time[WINDOW - 1:]
    start_time = end_time - ((WINDOW - 1) * DECIMATION + CIC_SPAN) * PERIOD
    return deviation, start_time, end_time


def tone_recovery(deviation, start_time, end_time, step, stop):
    """Clock periods from step until every window that starts later, up to stop, holds the tone
    within TONE_TOLERANCE_DB of its level."""
    first = int(np.searchsorted(end_time, step))
    last = int(np.searchsorted(end_time, stop, side="right"))
    settled = settled_from(deviation, 0.0, TONE_TOLERANCE_DB, first, last)
    if settled is None:
        fail(f"the decoded tone does not return within {TONE_TOLERANCE_DB} dB after the step at {step * 1e6:.2f} us")
    return max(0.0, (start_time[settled] - step) / PERIOD)


def common_recovery(time, vcm, outputs, step, stop):
    """Clock periods from step until every OTA output common mode stays within COMMON_TOLERANCE_V
    of vcm up to stop, read once a period at the rising edge. outputs holds p and n of each OTA."""
    common = [(outputs[2 * pair] + outputs[2 * pair + 1]) / 2 for pair in range(len(outputs) // 2)]
    distance = np.max(np.abs(np.array(common) - vcm), axis=0)
    edges = CLOCK_START + PERIOD * np.arange(int((time[-1] - CLOCK_START) / PERIOD))
    sampled = np.interp(edges, time, distance)
    first = int(np.searchsorted(edges, step))
    last = int(np.searchsorted(edges, stop))
    settled = settled_from(sampled, 0.0, COMMON_TOLERANCE_V, first, last)
    if settled is None:
        fail(f"an OTA output common mode stays over {COMMON_TOLERANCE_V} V from vcm after the step at {step * 1e6:.2f} us")
    return (edges[settled] - step) / PERIOD


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])

    first_step, second_step, code, other = np.loadtxt(folder / "steps.txt")
    time, (bit_i, bit_q) = read_columns(folder / "bits.txt", 2)
    count = int((time[-1] - CLOCK_START) / PERIOD) - 1
    first = CLOCK_START + 0.75 * PERIOD
    bits = list(zip(sample_bits(time, bit_i, first, PERIOD, count, vdd / 2),
                    sample_bits(time, bit_q, first, PERIOD, count, vdd / 2)))
    end = CLOCK_START + count * PERIOD
    wave_time, (vcm, *outputs) = read_columns(folder / "common.txt", 9)

    events = ((first_step, second_step, int(code), int(other)), (second_step, end, int(other), int(code)))
    worst = 0.0
    try:
        deviation, start_time, end_time = tone_deviation(bits, folder, first_step)
        for step, stop, before, after in events:
            tone = tone_recovery(deviation, start_time, end_time, step, stop)
            common = common_recovery(wave_time, vcm, outputs, step, stop)
            print(f"code {before} to {after}: tone within {TONE_TOLERANCE_DB} dB after {tone:.0f} periods, "
                  f"common modes within {COMMON_TOLERANCE_V} V after {common:.0f} periods", file=sys.stderr)
            worst = max(worst, tone, common)
    except ValueError as problem:
        fail(str(problem))
    print(f"recovery_periods = {worst:.0f}")


if __name__ == "__main__":
    main()
