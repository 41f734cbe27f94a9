"""Clock periods until the decoded tone and the OTA common modes are back after one event of the recovery bench."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import cic_droop_db, read_columns, sample_bits, tone_amplitude  # noqa: E402
from measure.lock import crossings  # noqa: E402
from measure.recovery import (  # noqa: E402
    common_mode_distance,
    settled_from,
    tone_deviation_db,
    window_recovery,
)
from model.cic import CLOCK, CLOCK_START, DECIMATION, ORDER, PERIOD, TONE, replay  # noqa: E402

EVENTS = {1: "overload", 2: "range switch", 3: "clock stopped high", 4: "clock stopped low",
          5: "power-up with the clock running"}
WINDOW = 4
CIC_SPAN = 3 * (DECIMATION - 1) + 1
REFERENCE_START = 1.0e-6
POWER_UP_REFERENCE = 2.5e-6
TONE_DBFS = -6
TONE_TOLERANCE_DB = 0.5
COMMON_TOLERANCE_V = 0.1
LOCK_TOLERANCE_V = 0.05

# The replica of benches/pulse.sp reads the full scale 0.9 to 1.3 dB off nominal at the slow and
# fast corners, so a power-up run that settles more than 2 dB from the nominal level has not
# settled on the tone.
POWER_UP_LEVEL_DB = 2.0


def fail(message):
    print(f"recovery_post: {message}", file=sys.stderr)
    sys.exit(1)


def check_event(event, time, pins, tevent, trestart, vdd):
    """Refuse a run whose sources did not make the event that it names."""
    clock, range_pin, supply, level = pins
    edges = crossings(time, clock, vdd / 2, rising=True)
    running = edges[edges >= CLOCK_START - PERIOD / 4]
    if event in (3, 4):
        inside = running[(running > tevent + PERIOD / 2) & (running < trestart - PERIOD / 4)]
        if inside.size:
            fail(f"the clock rose {inside.size} times while it should have been stopped")
        after = running[running > trestart - PERIOD / 4]
        if after.size == 0 or abs(after[0] - trestart) > 1e-9:
            fail(f"the clock did not restart at {trestart * 1e6:.4f} us")
        held = np.interp((tevent + trestart) / 2, time, clock)
        if (held > vdd / 2) != (event == 3):
            fail(f"the clock sat at {held:.2f} V while stopped")
        running = np.concatenate([running[running <= tevent + PERIOD / 2], after])
        gaps = np.diff(running)
        gaps = gaps[gaps < trestart - tevent - PERIOD]
    else:
        gaps = np.diff(running)
    if gaps.size == 0 or np.max(np.abs(gaps - PERIOD)) > 0.05 * PERIOD:
        fail("the clock missed an edge outside the event")
    if event == 5 and np.count_nonzero(edges < trestart - PERIOD) < 16:
        fail("the clock was not running during the supply ramp")
    if event == 2:
        before, after = np.interp([tevent - 10e-9, tevent + 10e-9], time, range_pin)
        if abs(after - before) < vdd / 2:
            fail("the range pin did not switch")
    if event == 1 and np.interp((tevent + trestart) / 2, time, level) < 3.5:
        fail("the input did not step to +6 dBFS")
    if np.interp(trestart, time, supply) < 0.99 * vdd:
        fail("the supply is not up at the restart")


def decimated(bits, folder):
    """CIC output of the bits, with the time of each sample's newest input bit."""
    out_i, out_q = replay(bits, folder)
    newest_bit = DECIMATION * (np.arange(out_i.size) + 1)
    return out_i + 1j * out_q, CLOCK_START + newest_bit * PERIOD


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        event = int(float(os.environ["SIGNOFF_EVENT"]))
    except (KeyError, ValueError) as problem:
        fail(f"no supply or event from signoff ({problem})")
    if event not in EVENTS:
        fail(f"event {event} is not one of {sorted(EVENTS)}")

    try:
        written = np.loadtxt(folder / "events.txt", ndmin=1)
        if written.shape != (6,):
            raise ValueError("events.txt is not one row of six numbers")
        deck_event, tevent, trestart, tstop, fs_before, fs_after = written
        if int(deck_event) != event:
            raise ValueError(f"the deck ran event {deck_event:g}, signoff asked for {event}")

        time, pins = read_columns(folder / "pins.txt", 5)
        vctrl = pins[4]
        check_event(event, time, pins[:4], tevent, trestart, vdd)

        bit_time, (bit_i, bit_q) = read_columns(folder / "bits.txt", 2)
        count = int(round((tstop - CLOCK_START) / PERIOD)) - 1
        first = CLOCK_START + 0.75 * PERIOD
        bits = list(zip(sample_bits(bit_time, bit_i, first, PERIOD, count, vdd / 2),
                        sample_bits(bit_time, bit_q, first, PERIOD, count, vdd / 2)))
        samples, sample_time = decimated(bits, folder)

        # The range event's tone lies at -18 dBFS in the 50 uA range, where windows of four
        # samples ripple by up to 0.35 dB, so it reads windows of eight.
        window = 2 * WINDOW if event == 2 else WINDOW

        # The power-up has no level before it, so the tone is judged against the level that it
        # settles to over the last tone period, which the decode rows tie to the Norton current.
        oldest = sample_time - CIC_SPAN * PERIOD
        if event == 5:
            reference = oldest >= POWER_UP_REFERENCE
        else:
            reference = (oldest >= REFERENCE_START) & (sample_time <= tevent)
        if np.count_nonzero(reference) < window + 2:
            raise ValueError(f"{np.count_nonzero(reference)} decimated samples in the reference, too few")
        deviation = tone_deviation_db(samples, TONE, CLOCK / DECIMATION, window, reference)
        window_end = sample_time[window - 1:]
        window_start = window_end - ((window - 1) * DECIMATION + CIC_SPAN) * PERIOD

        # the range event reads the new range against the old one's level, a factor of 4
        target = 20 * np.log10(fs_before / fs_after) if event == 2 else 0.0
        tone = window_recovery(deviation, window_start, trestart, target, TONE_TOLERANCE_DB)
        if tone is None:
            raise ValueError(f"the decoded tone does not return within {TONE_TOLERANCE_DB} dB of "
                             f"{target:+.2f} dB after {trestart * 1e6:.3f} us")

        wave_time, (vcm, *outputs) = read_columns(folder / "common.txt", 9)
        distance = common_mode_distance(vcm, outputs)
        edges = CLOCK_START + PERIOD * np.arange(int((wave_time[-1] - CLOCK_START) / PERIOD))
        sampled = np.interp(edges, wave_time, distance)
        start = int(np.searchsorted(edges, trestart - 1e-12))
        settled = settled_from(sampled, 0.0, COMMON_TOLERANCE_V, start, edges.size)
        if settled is None:
            raise ValueError(f"an OTA output common mode stays over {COMMON_TOLERANCE_V} V from vcm")
        common = max(0.0, (edges[settled] - trestart) / PERIOD)

        # the delay lock's control voltage against its level over the reference span, for the record
        lock_edges = np.interp(edges, time, vctrl)
        if event == 5:
            lock_span = edges >= POWER_UP_REFERENCE
        else:
            lock_span = (edges >= REFERENCE_START) & (edges <= tevent)
        lock_level = np.mean(lock_edges[lock_span])
        lock = settled_from(lock_edges, lock_level, LOCK_TOLERANCE_V, start, edges.size)
        if lock is None:
            raise ValueError(f"the delay lock does not return within {LOCK_TOLERANCE_V} V of {lock_level:.3f} V")
        lock_periods = max(0.0, (edges[lock] - trestart) / PERIOD)

        judged = window_start >= trestart
        reference_windows = np.convolve(reference, np.ones(window), mode="valid") == window
        peak = np.max(sampled[int(np.searchsorted(edges, min(tevent, trestart))):])
        if event == 5:
            gain = DECIMATION**ORDER * 10 ** (cic_droop_db(TONE, CLOCK, DECIMATION, ORDER) / 20)
            level = abs(tone_amplitude(samples[-16:], TONE, CLOCK / DECIMATION)) / gain
            level_db = 20 * np.log10(level) - TONE_DBFS
            if abs(level_db) > POWER_UP_LEVEL_DB:
                raise ValueError(f"the tone settles {level_db:+.2f} dB from the Norton current through "
                                 f"the nominal full scale")
    except (OSError, ValueError) as problem:
        fail(str(problem))

    print(f"{EVENTS[event]}: tone within {TONE_TOLERANCE_DB} dB of {target:+.2f} dB after {tone / PERIOD:.0f} "
          f"periods, common modes within {COMMON_TOLERANCE_V} V after {common:.0f} periods", file=sys.stderr)
    print(f"tone_periods = {tone / PERIOD:.0f}")
    print(f"common_periods = {common:.0f}")
    print(f"recovery_periods = {max(tone / PERIOD, common):.0f}")
    print(f"tone_worst_db = {np.max(np.abs(deviation[judged] - target)):.3f}")
    print(f"reference_ripple_db = {np.max(np.abs(deviation[reference_windows])):.3f}")
    print(f"final_offset_db = {np.mean(deviation[-4:]) - target:.3f}")
    print(f"common_peak_v = {peak:.4f}")
    print(f"lock_periods = {lock_periods:.0f}")
    if event == 5:
        print(f"level_db = {level_db:.3f}")


if __name__ == "__main__":
    main()
