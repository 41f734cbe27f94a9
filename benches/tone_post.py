"""Decode the recorded bitstream of the tone bench through the CIC RTL."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import cic_droop_db, frequency_sign, read_columns, sample_bits, tone_amplitude

CLOCK = 64e6
PERIOD = 1 / CLOCK
CLOCK_START = 500e-9
WINDOW_START = 1.0e-6
DECIMATION = 8
ORDER = 3
OUTPUTS = 16
WARM_UP = 3
TONE = 500e3
TONE_DBFS = -6


def fail(message):
    print(f"tone_post: {message}", file=sys.stderr)
    sys.exit(1)


def replay(bits, folder, root):
    """Run the bitstream through rtl/cic.sv in Icarus; return the decimated I and Q."""
    bits_path = folder / "cic_bits.txt"
    out_path = folder / "cic_out.txt"
    bits_path.write_text("".join(f"{i} {q}\n" for i, q in bits))
    binary = folder / "cic_replay.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-o", str(binary), str(root / "rtl/cic.sv"), str(root / "benches/cic_replay.sv")],
        check=True,
    )
    subprocess.run(["vvp", "-n", str(binary), f"+bits={bits_path}", f"+out={out_path}"], check=True,
                   stdout=subprocess.DEVNULL)
    rows = np.loadtxt(out_path, ndmin=2)
    if rows.shape[1] != 2:
        fail(f"{out_path} is not two columns")
    return rows[:, 0], rows[:, 1]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    root = Path(__file__).resolve().parent.parent
    vdd = float(os.environ["SIGNOFF_VDD"])
    full_scale_ua = float(os.environ["SIGNOFF_FS_UA"])

    scale_i, scale_q = np.loadtxt(folder / "fullscale.txt")
    if not (scale_i > 0 and scale_q > 0):
        fail(f"the replica gives no full scale ({scale_i}, {scale_q} uA)")

    # one bit a period, sampled 3T/4 after each rising edge, from T/4 of settling on
    time, (bit_i, bit_q) = read_columns(folder / "bits.txt", 2)
    first = CLOCK_START + 0.75 * PERIOD
    start_cycle = int(np.ceil((WINDOW_START - CLOCK_START) / PERIOD)) - WARM_UP * DECIMATION
    count = (WARM_UP + OUTPUTS) * DECIMATION
    instants_start = first + start_cycle * PERIOD
    bits_i = sample_bits(time, bit_i, instants_start, PERIOD, count, vdd / 2)
    bits_q = sample_bits(time, bit_q, instants_start, PERIOD, count, vdd / 2)

    out_i, out_q = replay(zip(bits_i, bits_q), folder, root)
    if out_i.size < WARM_UP + OUTPUTS:
        fail(f"the CIC gave {out_i.size} samples, expected {WARM_UP + OUTPUTS}")
    gain = DECIMATION**ORDER
    decoded = (out_i[-OUTPUTS:] / gain * scale_i + 1j * out_q[-OUTPUTS:] / gain * scale_q)

    rate = CLOCK / DECIMATION
    droop = 10 ** (cic_droop_db(TONE, CLOCK, DECIMATION, ORDER) / 20)
    amplitude = abs(tone_amplitude(decoded, TONE, rate)) / droop
    expected = full_scale_ua * 10 ** (TONE_DBFS / 20)
    error = 20 * np.log10(amplitude / expected)
    offset = abs(np.mean(decoded)) / ((scale_i + scale_q) / 2) * 100
    image = abs(tone_amplitude(decoded, -TONE, rate)) / droop

    print(f"decoded_ua = {amplitude:.4f}")
    print(f"error_signed_db = {error:.4f}")
    print(f"error_db = {abs(error):.4f}")
    print(f"sign = {frequency_sign(decoded, TONE, rate)}")
    print(f"offset_pct = {offset:.4f}")
    print(f"image_dbc = {20 * np.log10(max(image, 1e-12) / amplitude):.2f}")


if __name__ == "__main__":
    main()
