"""int2's resonance from the int2_res bench, against the loop fit's second zero at the corner."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import read_columns, resonance_peak
from model.loopfit import CORNERS, ZEROS


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    frequency, (magnitude,) = read_columns(folder / "response.txt", 1)
    peak = resonance_peak(frequency, magnitude)
    print(f"resonance_khz = {peak / 1e3:.1f}")

    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner not in CORNERS:
        print(f"res_post: the loop fit has no corner '{corner}', so resonance_ratio is not printed",
              file=sys.stderr)
        return
    # the loop fit scales both zeros by 1 / RC of the corner
    target = ZEROS[1] / CORNERS[corner][0]
    print(f"target_khz = {target / 1e3:.1f}")
    print(f"resonance_ratio = {peak / target:.4f}")


if __name__ == "__main__":
    main()
