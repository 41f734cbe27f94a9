"""Decode the recorded bitstream of the tone bench through the CIC RTL."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.cic import decode, window_bits  # noqa: E402


def fail(message):
    print(f"tone_post: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    full_scale_ua = float(os.environ["SIGNOFF_FS_UA"])

    scale_i, scale_q = np.loadtxt(folder / "fullscale.txt")
    try:
        figures = decode(*window_bits(folder / "bits.txt", vdd), scale_i, scale_q, full_scale_ua, folder)
    except ValueError as problem:
        fail(str(problem))

    print(f"decoded_ua = {figures['decoded_ua']:.4f}")
    print(f"error_signed_db = {figures['error_signed_db']:.4f}")
    print(f"error_db = {abs(figures['error_signed_db']):.4f}")
    print(f"sign = {figures['sign']}")
    print(f"offset_pct = {figures['offset_pct']:.4f}")
    print(f"image_dbc = {figures['image_dbc']:.2f}")


if __name__ == "__main__":
    main()
