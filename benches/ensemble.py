"""Summary of an ensemble of long records (make spectrum): each record's SNDR, their mean and
standard error, the lowest, the largest states, and the spectrum averaged over the ensemble."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import power_spectrum

CLOCK = 64e6
BAND = (0, 1e6)
PLOT_SPAN = 8e6
RESULTS = Path("build/spectrum")


def record_name(corner, full_scale_ua, periods, tmax_ps, rtol, phase):
    label = f"{full_scale_ua:g}".replace(".", "p") + "ua"
    return f"{corner}_{label}_{periods}p_{tmax_ps:g}ps_rtol{rtol:g}_phase{phase:g}"


def summarise(corner, full_scale_ua, phases, periods, tmax_ps, rtol):
    sndr, swings, power = [], [], []
    for phase in phases:
        path = RESULTS / (record_name(corner, full_scale_ua, periods, tmax_ps, rtol, phase) + ".npz")
        if not path.is_file():
            raise FileNotFoundError(f"{path} is missing: the record of phase {phase:g} did not run or failed")
        record = np.load(path)
        bits = record["bits"]
        frequency, spectrum = power_spectrum((2 * bits[0] - 1) + 1j * (2 * bits[1] - 1), CLOCK)
        sndr.append(float(record["sndr_db"]))
        swings.append(record["swings_mv"])
        power.append(spectrum)
    sndr = np.array(sndr)
    swings = np.max(swings, axis=0)
    error = sndr.std(ddof=1) / np.sqrt(sndr.size) if sndr.size > 1 else float("nan")
    return sndr, sndr.mean(), error, swings, frequency, np.mean(power, axis=0)


def plot(path, frequency, power, title, source):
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
    figure.text(0.99, 0.01, f"made by {source}", ha="right", fontsize=6, color="0.4")
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": source})
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--ranges", default="50,12.5")
    parser.add_argument("--phases", default="0,45,90,135,180,225,270,315")
    parser.add_argument("--periods", type=int, default=1024)
    parser.add_argument("--tmax-ps", type=float, default=100)
    parser.add_argument("--rtol", type=float, default=1e-4)
    args = parser.parse_args()
    phases = [float(phase) for phase in args.phases.split(",")]

    status = 0
    for full_scale_ua in (float(value) for value in args.ranges.split(",")):
        try:
            sndr, mean, error, swings, frequency, power = summarise(
                args.corner, full_scale_ua, phases, args.periods, args.tmax_ps, args.rtol)
        except (FileNotFoundError, KeyError, ValueError) as problem:
            print(f"ensemble: {problem}", file=sys.stderr)
            status = 1
            continue
        settings = f"{args.periods}p_{args.tmax_ps:g}ps_rtol{args.rtol:g}"
        label = f"{full_scale_ua:g}".replace(".", "p") + "ua"
        lines = [f"# {args.corner}, {full_scale_ua:g} uA range, -6 dBFS at +500 kHz, {settings}, "
                 f"phases {args.phases} deg"]
        lines += [f"phase {phase:5.0f} deg  sndr_db = {value:.2f}" for phase, value in zip(phases, sndr)]
        lines += [f"records = {sndr.size}", f"sndr_mean_db = {mean:.2f}", f"sndr_standard_error_db = {error:.2f}",
                  f"sndr_lowest_db = {sndr.min():.2f}", f"sndr_highest_db = {sndr.max():.2f}"]
        lines += [f"{name}_largest_mv = {value:.1f}" for name, value in zip(("v1i", "v1q", "v2i", "v2q"), swings)]
        text = "\n".join(lines)
        print(text)
        RESULTS.mkdir(parents=True, exist_ok=True)
        base = f"ensemble_{args.corner}_{label}_{settings}"
        (RESULTS / f"{base}.txt").write_text(text + "\n")
        np.savez_compressed(RESULTS / f"{base}.npz", frequency=frequency, power=power, sndr_db=sndr, phases=phases)

        # the datasheet's plot comes from the ensemble at tt on the bench's own step
        title = (f"-6 dBFS at +500 kHz, {args.corner}, {full_scale_ua:g} uA, mean of {sndr.size} records of "
                 f"{args.periods} periods: SNDR {mean:.1f} +- {error:.1f} dB")
        own = args.corner == "tt" and args.tmax_ps == 100 and args.rtol == 1e-4 and args.periods == 1024
        path = Path("doc") / f"spectrum_{label}.png" if own else RESULTS / f"{base}.png"
        plot(path, frequency, power, title, "make spectrum (benches/ensemble.py)")
    sys.exit(status)


if __name__ == "__main__":
    main()
