"""Gain and output range of an OTA transfer curve written by a curve deck."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import read_columns, smaller_range, transfer_gain_range


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    drive, outputs = read_columns(folder / "curve.txt", 2)
    gains, ranges = [], []
    for channel, output in zip(("i", "q"), outputs):
        gain_db, negative, positive = transfer_gain_range(drive, output)
        print(f"gain_{channel}_db = {gain_db:.2f}")
        print(f"range_{channel}_negative_v = {negative:.4f}")
        print(f"range_{channel}_positive_v = {positive:.4f}")
        gains.append(gain_db)
        ranges.append(smaller_range(negative, positive))
    print(f"gain_db = {min(gains):.2f}")
    print(f"range_v = {min(ranges):.4f}")


if __name__ == "__main__":
    main()
