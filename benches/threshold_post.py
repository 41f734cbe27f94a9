"""Weight of the v2 pair and offset of the comparator from the v1 thresholds of the threshold deck."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import clocked_decisions, ramp_threshold, read_columns, threshold_weight

LEVELS = 5
SETTLING = 2


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    swings, thresholds = [], []
    for tag in range(LEVELS):
        time, (ramp, level, bit, clock) = read_columns(folder / f"threshold_{tag}.txt", 4)
        levels, decisions = clocked_decisions(time, clock, ramp, bit)
        threshold = ramp_threshold(levels[SETTLING:], decisions[SETTLING:])
        swing = float(np.median(level))
        print(f"v2_{tag}_v = {swing:.3f}")
        print(f"threshold_{tag}_mv = {threshold * 1e3:.3f}")
        swings.append(swing)
        thresholds.append(threshold)

    weight, smallest, largest, offset = threshold_weight(swings, thresholds)
    print(f"weight = {weight:.4f}")
    print(f"weight_local_min = {smallest:.4f}")
    print(f"weight_local_max = {largest:.4f}")
    print(f"offset_mv = {offset * 1e3:.3f}")


if __name__ == "__main__":
    main()
