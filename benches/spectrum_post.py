"""SNDR of one long record of the transistor loop, with the state swings of each channel.

The record (bits, v1, v2 and both summing nodes of each channel on a T/16 grid) is kept in
build/spectrum for the ensemble summary and for the replay of the model.
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import read_columns, sample_bits, sndr_db

CLOCK = 64e6
PERIOD = 1 / CLOCK
CLOCK_START = 500e-9
RECORD_START = 1.0e-6
TONE = 500e3
BAND = (0, 1e6)
TONE_PERIODS = int(CLOCK / TONE)
SWINGS = ("v1i", "v1q", "v2i", "v2q")
STATES = ("v1i", "v1q", "v2i", "v2q", "s1i", "s1q", "s2i", "s2q")


def fail(message):
    print(f"spectrum_post: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    full_scale_ua = float(os.environ["SIGNOFF_FS_UA"])
    periods = int(float(os.environ["SIGNOFF_PERIODS"]))
    phase = float(os.environ["SIGNOFF_PHASE"])
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    tmax_ps = float(os.environ["SIGNOFF_TMAX_PS"])
    rtol = float(os.environ["SIGNOFF_RTOL"])
    if periods < TONE_PERIODS or periods % TONE_PERIODS:
        fail(f"{periods} periods is not a whole number of tone periods ({TONE_PERIODS} clock periods each)")

    # one bit a period, read 3T/4 after each rising edge
    time, columns = read_columns(folder / "record.txt", 2 + len(STATES))
    bit_i, bit_q = columns[:2]
    start_cycle = int(round((RECORD_START - CLOCK_START) / PERIOD))
    first = CLOCK_START + (start_cycle + 0.75) * PERIOD
    bits_i = sample_bits(time, bit_i, first, PERIOD, periods, vdd / 2)
    bits_q = sample_bits(time, bit_q, first, PERIOD, periods, vdd / 2)
    record = (2 * bits_i - 1) + 1j * (2 * bits_q - 1)
    sndr = sndr_db(record, CLOCK, TONE, BAND)

    fields = (folder / "swings.txt").read_text().split()
    if len(fields) != 2 * len(SWINGS):
        fail(f"swings.txt holds {len(fields)} fields, expected {2 * len(SWINGS)}")
    extremes = np.array([float(field) for field in fields]).reshape(len(SWINGS), 2)
    if not np.all(np.isfinite(extremes)) or np.any(extremes[:, 0] < extremes[:, 1]):
        fail(f"swings.txt is not a maximum and minimum for each state: {fields}")
    swings = np.abs(extremes).max(axis=1) * 1000

    lines = [f"sndr_db = {sndr:.2f}"]
    lines += [f"{name}_swing_mv = {value:.1f}" for name, value in zip(SWINGS, swings)]
    lines += [f"periods = {periods}"]
    print("\n".join(lines))

    # the record outside the run folder, which the next run empties
    label = f"{full_scale_ua:g}".replace(".", "p") + "ua"
    name = f"{corner}_{label}_{periods}p_{tmax_ps:g}ps_rtol{rtol:g}_phase{phase:g}"
    results = Path("build/spectrum")
    results.mkdir(parents=True, exist_ok=True)
    kept = time >= CLOCK_START + (start_cycle - 1) * PERIOD
    np.savez_compressed(
        results / f"{name}.npz",
        time=time[kept], bits=np.stack([bits_i, bits_q]), first_bit=first,
        states=np.stack([column[kept] for column in columns[2:]]), state_names=np.array(STATES),
        sndr_db=sndr, swings_mv=swings, full_scale_ua=full_scale_ua, phase_deg=phase,
        amplitude_ua=0.501187 * full_scale_ua, corner=corner, vdd=vdd, tmax_ps=tmax_ps, rtol=rtol,
    )
    (results / f"{name}.txt").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
