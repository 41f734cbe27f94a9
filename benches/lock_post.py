"""Lock time of the delay lock and the spread of the DAC pulse over the 64 periods after it."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import read_columns  # noqa: E402
from measure.lock import lock_index, pulse_edges, sample_at, spread  # noqa: E402

# The lock counts from the period after which the pulse start stays within 10 ps of its final
# value. That is under 1 % of the 1.37 ns either side of T/4 that the loop fit allows, and twice
# the bang-bang dither of a settled lock, so a lock that hunts by more never reads as settled.
TOLERANCE = 10e-12
PERIODS = 64


def fail(message):
    print(f"lock_post: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        time, (clock, current, vctrl) = read_columns(folder / "lock.txt", 3)
        edges, starts, ends = pulse_edges(time, clock, current, vdd / 2)
        widths = ends - starts
        sampled = sample_at(time, vctrl, edges)
        locked, final = lock_index(starts, TOLERANCE)
        if locked is None:
            fail(f"the pulse start does not stay within {TOLERANCE * 1e12:g} ps of {final * 1e9:.4f} ns "
                 f"over the last periods of the record")
        if locked + PERIODS > starts.size:
            fail(f"the lock at period {locked} leaves {starts.size - locked} periods in the record, "
                 f"fewer than {PERIODS}")
        start_spread = spread(starts, locked, PERIODS)
        width_spread = spread(widths, locked, PERIODS)
        vctrl_drift = spread(sampled, locked, PERIODS)
    except (KeyError, ValueError, OSError) as problem:
        fail(str(problem))

    print(f"lock at period {locked} of {starts.size}, pulse start {final * 1e9:.4f} ns, "
          f"vctrl {sampled[locked]:.4f} V", file=sys.stderr)
    print(f"pulse_start_ns = {final * 1e9:.3f}")
    print(f"lock_time_ns = {(edges[locked] - edges[0]) * 1e9:.1f}")
    print(f"start_spread_ps = {start_spread * 1e12:.2f}")
    print(f"width_spread_ps = {width_spread * 1e12:.2f}")
    print(f"vctrl_drift_mv = {vctrl_drift * 1e3:.3f}")


if __name__ == "__main__":
    main()
