"""Overshoot of the output common mode after the vcm step of a common-mode bench."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import largest_overshoot_pct, read_columns

STEP_TIME = 2e-6


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    records = sorted(folder.glob("cm_step*.txt"))
    if not records:
        print(f"cm_post: no cm_step*.txt in {folder}", file=sys.stderr)
        sys.exit(1)

    # one file a load case; the row takes the worst
    worst = None
    for record in records:
        time, (common_i, common_q) = read_columns(record, 2)
        overshoot = largest_overshoot_pct(time, (common_i, common_q), STEP_TIME)
        case = record.stem.removeprefix("cm_step").lstrip("_") or "step"
        print(f"overshoot_{case}_pct = {overshoot:.3f}")
        worst = overshoot if worst is None else max(worst, overshoot)
    print(f"overshoot_pct = {worst:.3f}")


if __name__ == "__main__":
    main()
