"""Phase margin of each channel in each range from the complex loop gains of a loop deck."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import phase_margin, read_loop_gain

CASES = [(channel, level) for level in (0, 1) for channel in ("i", "q")]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    margins = []
    for channel, level in CASES:
        frequency, gain = read_loop_gain(folder / f"loop_{channel}_range{level}.txt")
        margin, crossover = phase_margin(frequency, gain)
        print(f"crossover_{channel}_range{level}_mhz = {crossover / 1e6:.3f}")
        print(f"pm_{channel}_range{level}_deg = {margin:.2f}")
        margins.append(margin)
    print(f"pm_deg = {min(margins):.2f}")


if __name__ == "__main__":
    main()
