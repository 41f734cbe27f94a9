"""SNDR and spectrum of the long-record bench, with the state swings of each channel."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import power_spectrum, read_columns, sample_bits, sndr_db

CLOCK = 64e6
PERIOD = 1 / CLOCK
CLOCK_START = 500e-9
RECORD_START = 1.0e-6
TONE = 500e3
BAND = (0, 1e6)
TONE_PERIODS = int(CLOCK / TONE)
SWINGS = ("v1i", "v1q", "v2i", "v2q")
PLOT_SPAN = 8e6


def fail(message):
    print(f"spectrum_post: {message}", file=sys.stderr)
    sys.exit(1)


def plot(path, frequency, power, title):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    order = np.argsort(frequency)
    frequency, power = frequency[order], power[order]
    shown = np.abs(frequency) <= PLOT_SPAN
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.axvspan(BAND[0] / 1e6, BAND[1] / 1e6, color="0.9")
    axes.plot(frequency[shown] / 1e6, 10 * np.log10(np.maximum(power[shown], 1e-20)), lw=0.6, color="k")
    axes.set_xlim(-PLOT_SPAN / 1e6, PLOT_SPAN / 1e6)
    axes.set_ylim(-160, 0)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power per bin (dBFS)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, lw=0.3)
    figure.text(0.99, 0.01, "made by make spectrum (benches/spectrum_post.py)", ha="right", fontsize=6, color="0.4")
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": "benches/spectrum_post.py"})
    plt.close(figure)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    full_scale_ua = float(os.environ["SIGNOFF_FS_UA"])
    periods = int(float(os.environ["SIGNOFF_PERIODS"]))
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    tmax_ps = float(os.environ["SIGNOFF_TMAX_PS"])
    rtol = float(os.environ["SIGNOFF_RTOL"])
    if periods < TONE_PERIODS or periods % TONE_PERIODS:
        fail(f"{periods} periods is not a whole number of tone periods ({TONE_PERIODS} clock periods each)")

    # one bit a period, read 3T/4 after each rising edge
    time, (bit_i, bit_q) = read_columns(folder / "bits.txt", 2)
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

    label = f"{full_scale_ua:g}".replace(".", "p") + "ua"
    settings = f"{periods}p_{tmax_ps:g}ps_rtol{rtol:g}"
    lines = [f"sndr_db = {sndr:.2f}"]
    lines += [f"{name}_swing_mv = {value:.1f}" for name, value in zip(SWINGS, swings)]
    lines += [f"periods = {periods}"]
    print("\n".join(lines))

    # text result and plot outside the run folder, which the next run empties
    results = Path("build/spectrum")
    results.mkdir(parents=True, exist_ok=True)
    header = (f"# -6 dBFS tone at +500 kHz, {corner}, {full_scale_ua:g} uA range, {periods} periods, "
              f"TMAX {tmax_ps:g} ps, reltol {rtol:g}, band 0 to +1 MHz without the DC bin, "
              "tone and mean fitted through the Blackman-Harris window of the noise spectrum\n")
    (results / f"spectrum_{label}_{settings}.txt").write_text(header + "\n".join(lines) + "\n")
    frequency, power = power_spectrum(record, CLOCK)
    title = (f"-6 dBFS at +500 kHz, {corner}, {full_scale_ua:g} uA range, {periods} periods: "
             f"SNDR {sndr:.1f} dB (0 to +1 MHz)")
    # the datasheet's plot comes from the record on the bench's own settings; convergence runs stay in build/
    own = tmax_ps == 100 and rtol == 1e-4
    name = f"spectrum_{label}.png" if own else f"spectrum_{label}_{settings}.png"
    plot(Path("doc" if own else "build/spectrum") / name, frequency, power, title)


if __name__ == "__main__":
    main()
