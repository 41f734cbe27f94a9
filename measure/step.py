import numpy as np


def overshoot_pct(time, value, step_time, settle_fraction=0.1, before=200e-9):
    """Overshoot of a step response in percent of the step (0 when it never overshoots).

    The initial level is the mean over `before` seconds ahead of the step, the final level
    the mean over the last `settle_fraction` of the record after the step.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise ValueError("time and value must be records of the same length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("the record holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must increase")

    ahead = (time >= step_time - before) & (time < step_time)
    after = time >= step_time
    if ahead.sum() < 2 or after.sum() < 10:
        raise ValueError(f"the record does not reach both sides of the step at {step_time:g} s")

    settle_start = time[-1] - settle_fraction * (time[-1] - step_time)
    initial = np.mean(value[ahead])
    final = np.mean(value[time >= settle_start])
    step = final - initial
    spread = np.ptp(value[after])
    if spread == 0 or abs(step) < 1e-3 * spread:
        raise ValueError("the record shows no settled step")

    peak = np.max(value[after]) if step > 0 else np.min(value[after])
    return max(0.0, (peak - final) / step * 100.0)


def largest_overshoot_pct(time, records, step_time):
    """Largest overshoot over several responses to the same step, such as the I and Q outputs."""
    if len(records) == 0:
        raise ValueError("no response to measure")
    return max(overshoot_pct(time, record, step_time) for record in records)
