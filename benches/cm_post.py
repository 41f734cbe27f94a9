"""Overshoot of the output common mode after the vcm step of a common-mode bench."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import largest_overshoot_pct, read_columns

STEP_TIME = 2e-6


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    time, (common_i, common_q) = read_columns(folder / "cm_step.txt", 2)
    worst = largest_overshoot_pct(time, (common_i, common_q), STEP_TIME)
    print(f"overshoot_pct = {worst:.3f}")


if __name__ == "__main__":
    main()
