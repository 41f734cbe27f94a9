"""Decode the recorded bitstream of the tone bench through the CIC RTL."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import read_columns, sample_bits  # noqa: E402
from model.cic import CLOCK_START, CYCLES, FIRST_CYCLE, PERIOD, decode  # noqa: E402


def fail(message):
    print(f"tone_post: {message}", file=sys.stderr)
    sys.exit(1)


def window_bits(folder, vdd):
    """The decode window's bits, sampled 3T/4 after each rising edge from bits.txt."""
    time, (bit_i, bit_q) = read_columns(Path(folder) / "bits.txt", 2)
    first = CLOCK_START + (FIRST_CYCLE + 0.75) * PERIOD
    return (sample_bits(time, bit_i, first, PERIOD, CYCLES, vdd / 2),
            sample_bits(time, bit_q, first, PERIOD, CYCLES, vdd / 2))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    full_scale_ua = float(os.environ["SIGNOFF_FS_UA"])

    scale_i, scale_q = np.loadtxt(folder / "fullscale.txt")
    try:
        figures = decode(*window_bits(folder, vdd), scale_i, scale_q, full_scale_ua, folder)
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
