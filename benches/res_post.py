"""An integrator's complex resonance from the int1_res or int2_res bench, against the loop fit's zero
of that integrator (the argument, 1 or 2)."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import read_columns, resonance_peak
from model.loopfit import ZEROS


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("1", "2"):
        raise SystemExit("res_post: give the integrator, 1 or 2")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    frequency, (magnitude,) = read_columns(folder / "response.txt", 1)
    peak = resonance_peak(frequency, magnitude)
    print(f"resonance_khz = {peak / 1e3:.2f}")

    # the searched code holds every RC product at its tt value, so the target is the design zero
    target = ZEROS[int(sys.argv[1]) - 1]
    print(f"target_khz = {target / 1e3:.1f}")
    print(f"resonance_ratio = {peak / target:.4f}")


if __name__ == "__main__":
    main()
