"""Comparator and DAC parameters of the real-number model, from block runs on the sign-off netlist."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure import clocked_decisions, ramp_threshold, read_columns, threshold_weight  # noqa: E402
from model.spice import SimulationError, run_deck  # noqa: E402

BENCHES = ROOT / "benches"
PERIOD = 15.625e-9
LEVELS = (-0.4, -0.2, 0.0, 0.2, 0.4)
SETTLING = 2
FIRST_EDGE = 5e-9
LOCK_DRIFT = 5e-12
CHARGE_DRIFT = 1e-3


def _read_common_modes(folder):
    common = Path(folder) / "common.txt"
    common.unlink(missing_ok=True)
    run_deck(folder, "threshold_op", BENCHES / "threshold_op.sp", shared=True)
    fields = common.read_text().split() if common.exists() else []
    if len(fields) != 2:
        raise RuntimeError("threshold_op did not write the two output common modes to common.txt")
    return tuple(float(field) for field in fields)


def _spacing(levels):
    levels = np.asarray(levels, dtype=float)
    steps = np.diff(levels)
    if levels.size < 3 or not np.allclose(steps, steps[0]) or steps[0] <= 0:
        raise ValueError("the v2 levels must be three or more, rising in equal steps")
    return float(levels[0]), float(steps[0])


def comparator_thresholds(folder, levels=LEVELS):
    """v1 thresholds of both comparators at each v2 level, with the OTA common modes.

    Returns (common1, common2, swings, thresholds) where thresholds maps i and q to one
    threshold a level, in volts.
    """
    folder = Path(folder)
    lowest, spacing = _spacing(levels)
    common1, common2 = _read_common_modes(folder)
    for stale in folder.glob("comparators_*.txt"):
        stale.unlink()
    run_deck(
        folder,
        "comparator_pair",
        BENCHES / "comparator_pair.sp",
        f".param common1={common1} common2={common2} levels={len(levels)} lowest={lowest} spacing={spacing}",
        shared=True,
    )

    swings = []
    thresholds = {"i": [], "q": []}
    for tag in range(len(levels)):
        time, (ramp_i, ramp_q, level, bit_i, bit_q, clock) = read_columns(folder / f"comparators_{tag}.txt", 6)
        swings.append(float(np.median(level)))
        for channel, ramp, bit in (("i", ramp_i, bit_i), ("q", ramp_q, bit_q)):
            ramp_levels, decisions = clocked_decisions(time, clock, ramp, bit)
            thresholds[channel].append(ramp_threshold(ramp_levels[SETTLING:], decisions[SETTLING:]))
    if not np.allclose(swings, levels, atol=1e-6):
        raise RuntimeError(f"the deck held v2 at {swings}, not at {list(levels)}")
    return common1, common2, swings, thresholds


def clock_delay(folder, tmax=10e-12):
    """Delay from the bench clock crossing vdd/2 to the comparator clock ck crossing vdd/2."""
    log = run_deck(folder, "clock_delay", BENCHES / "clock_delay.sp", f".param tmax={tmax}", shared=True)
    delay, previous = _figure(log, "ck_delay_ns"), _figure(log, "ck_delay_previous_ns")
    if abs(delay - previous) > 0.002:
        raise RuntimeError(f"the comparator clock delay moved from {previous:.4f} to {delay:.4f} ns between edges")
    return delay * 1e-9


def comparator_parameters(folder, levels=LEVELS):
    """Threshold curve, weight, offset and clock delay of both comparators, each with its own
    mismatch draw.

    The decision of the model is v1 > t(v2), with v1 and v2 differential and t joining the
    measured thresholds at the v2 levels by straight lines. The straight-line weight and offset
    over all levels are given beside them, and weight0, minus the slope between the two levels
    next to v2 = 0, for the small signals of the mismatch bench.
    """
    _, _, swings, thresholds = comparator_thresholds(folder, levels)
    lowest, spacing = _spacing(levels)
    middle = len(levels) // 2
    if levels[middle] != 0.0:
        raise ValueError("the v2 levels must hold 0 in their middle")
    parameters = {"cmp_level_low": lowest, "cmp_level_step": spacing}
    for channel in ("i", "q"):
        curve = thresholds[channel]
        weight, _, _, offset = threshold_weight(swings, curve)
        parameters[f"cmp_{channel}_weight"] = weight
        parameters[f"cmp_{channel}_weight0"] = -(curve[middle + 1] - curve[middle - 1]) / (2 * spacing)
        parameters[f"cmp_{channel}_offset"] = offset
        for index, value in enumerate(curve):
            parameters[f"cmp_{channel}_threshold{index}"] = value
    parameters["cmp_delay"] = clock_delay(folder)
    return parameters


def _figure(log, name):
    values = []
    for line in Path(log).read_text().splitlines():
        fields = line.split("=")
        if len(fields) == 2 and fields[0].strip() == name:
            values.append(float(fields[1]))
    if len(values) != 1:
        raise RuntimeError(f"{log} holds {len(values)} lines of {name}, expected one")
    if not np.isfinite(values[0]):
        raise RuntimeError(f"{log}: {name} is not finite")
    return values[0]


def range_level(full_scale_ua):
    """Level of the range pin: vdd selects 12.5 uA, 0 selects 50 uA."""
    if full_scale_ua == 50:
        return "0"
    if full_scale_ua == 12.5:
        return "{vdd}"
    raise ValueError(f"the full scale is 50 or 12.5 uA, not {full_scale_ua}")


def _rising_edges(time, clock):
    middle = (np.max(clock) + np.min(clock)) / 2
    above = clock > middle
    rising = np.nonzero(~above[:-1] & above[1:])[0]
    return time[rising] + (middle - clock[rising]) / (clock[rising + 1] - clock[rising]) * (
        time[rising + 1] - time[rising]
    ), middle


def _crossings(time, current, level):
    """Instants at which |current| first rises through level and then falls through it."""
    magnitude = np.abs(current)
    above = magnitude > level
    rises = np.nonzero(~above[:-1] & above[1:])[0]
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if rises.size != 1 or falls.size != 1 or falls[0] < rises[0]:
        raise RuntimeError("a dac pulse does not rise and fall exactly once in its period")

    def instant(index):
        share = (level - magnitude[index]) / (magnitude[index + 1] - magnitude[index])
        return time[index] + share * (time[index + 1] - time[index])

    return instant(rises[0]), instant(falls[0])


class SettlingError(RuntimeError):
    pass


# Sixteen periods, not eight: eight gave mean charges within 0.02 % of these, but with the sign
# of charge1 + charge0 turned, which moved the model's peak SNDR at ss_cold by 0.6 dB.
# The delay lock settles within 0.4 us at the locked corners; where the pulse start or charge
# still drifts (seen at the slow-hot crossing), the run is repeated with twice the settling time.
def dac_pulses(folder, full_scale_ua, tmax=0.1e-9, reltol=1e-4, settle=0.4e-6, periods=16, tries=3):
    """Bits, charges and edges of every dac pulse of both channels after the delay lock settles,
    from a transient of both dac cells and their clock cell (benches/dac_charge.sp)."""
    folder = Path(folder)
    data = folder / "dac_charge.txt"
    for attempt in range(tries):
        data.unlink(missing_ok=True)
        stop = FIRST_EDGE + settle + (periods + 1.5) * PERIOD
        run_deck(
            folder,
            "dac_charge",
            BENCHES / "dac_charge.sp",
            f".param dacrange={range_level(full_scale_ua)} firstedge={FIRST_EDGE} tmax={tmax} reltol={reltol}"
            f" tstop={stop}",
            shared=True,
        )
        time, (clock, current_ip, current_in, current_qp, current_qn, bit_i, bit_q) = read_columns(data, 7)
        channels = {"i": (current_ip, current_in, bit_i), "q": (current_qp, current_qn, bit_q)}
        try:
            return measure_pulses(time, clock, channels, FIRST_EDGE + settle, periods)
        except SettlingError as error:
            if attempt == tries - 1:
                raise RuntimeError(f"{error} after {settle * 1e6:g} us")
            settle *= 2


def measure_pulses(time, clock, channels, first, periods):
    """Bit, charge and edges of each pulse in `periods` clock periods from the edge at `first`.

    channels maps a channel to the currents into the bench sources at its p and n pins and its
    bit. Returns {channel: (bits, charges, starts, ends)}: the charge drawn out of the p pin less
    that out of the n pin, halved, in coulombs, and the instants at which the pulse passes half
    its peak, in seconds after the rising edge of the clock.
    """
    time = np.asarray(time, dtype=float)
    clock = np.asarray(clock, dtype=float)
    edges, middle = _rising_edges(time, clock)
    edges = edges[edges >= first - PERIOD / 4][: periods + 1]
    if edges.size != periods + 1:
        raise RuntimeError(f"the record holds {edges.size - 1} whole periods after {first * 1e6:g} us, not {periods}")
    if np.ptp(np.diff(edges)) > 1e-12:
        raise RuntimeError("the clock edges are not one period apart")

    pulses = {}
    for channel, (drawn, returned, bit) in channels.items():
        differential = (np.asarray(returned, dtype=float) - np.asarray(drawn, dtype=float)) / 2
        bits = (np.interp(edges[:-1] + PERIOD / 2, time, bit) > middle).astype(int)
        charges, starts, ends = [], [], []
        for begin, end in zip(edges[:-1], edges[1:]):
            inside = (time > begin) & (time < end)
            span = np.concatenate(([begin], time[inside], [end]))
            current = np.interp(span, time, differential)
            charges.append(np.sum(np.diff(span) * (current[1:] + current[:-1]) / 2))
            start, finish = _crossings(span, current, np.max(np.abs(current)) / 2)
            starts.append(start - begin)
            ends.append(finish - begin)
        charges, starts, ends = np.array(charges), np.array(starts), np.array(ends)

        # the delay lock must have settled before the first pulse that counts
        half = periods // 2
        if abs(np.mean(starts[:half]) - np.mean(starts[half:])) > LOCK_DRIFT:
            raise SettlingError(f"the pulse start of channel {channel} still drifts")
        magnitude = np.abs(charges)
        if abs(np.mean(magnitude[:half]) / np.mean(magnitude[half:]) - 1) > CHARGE_DRIFT:
            raise SettlingError(f"the pulse charge of channel {channel} still drifts")
        pulses[channel] = (bits, charges, starts, ends)
    return pulses


def pulse_parameters(pulses):
    """Mean charge of a pulse for each bit and channel, and the mean pulse edges."""
    parameters = {}
    starts, ends = [], []
    for channel, (bits, charges, start, end) in pulses.items():
        transitions = {(int(before), int(after)) for before, after in zip(bits[:-1], bits[1:])}
        if transitions != {(0, 0), (0, 1), (1, 0), (1, 1)}:
            raise RuntimeError(f"the bits of channel {channel} do not cover every transition: {bits}")
        one, zero = float(np.mean(charges[bits == 1])), float(np.mean(charges[bits == 0]))
        if not one > 0 > zero:
            raise RuntimeError(f"the pulses of channel {channel} do not follow the sign of the bit")
        parameters[f"dac_{channel}_charge1"] = one
        parameters[f"dac_{channel}_charge0"] = zero
        starts.append(start)
        ends.append(end)
    parameters["dac_start"] = float(np.mean(starts))
    parameters["dac_end"] = float(np.mean(ends))
    return parameters


def dac_parameters(folder, full_scale_ua, tmax=0.1e-9, reltol=1e-4):
    """Charge of a pulse for each bit and channel, and the pulse edges after the bench clock."""
    return pulse_parameters(dac_pulses(folder, full_scale_ua, tmax, reltol))
