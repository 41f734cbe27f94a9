"""Differential input impedance at DC and at four positive frequencies from the zin bench."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import largest_impedance, read_columns

WINDOW = (1.0e-6, 5.0e-6)
TONES = (0.0, 250e3, 500e3, 750e3, 1e6)
RATE = 8e9


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    time, (vip, vin, vqp, vqn, iip, iin, iqp, iqn) = read_columns(folder / "pins.txt", 8)
    if time[0] > WINDOW[0] + 1e-9 or time[-1] < WINDOW[1] - 1e-9:
        print(f"zin_post: the record spans {time[0]:.3g} to {time[-1]:.3g} s, short of the window",
              file=sys.stderr)
        sys.exit(1)

    # uniform grid over the window; the pin current is the differential (p - n) / 2
    # the DC point is the mean voltage over the mean current, since every tone fits the window whole
    grid = WINDOW[0] + np.arange(int(round((WINDOW[1] - WINDOW[0]) * RATE))) / RATE
    voltage = np.interp(grid, time, vip - vin) + 1j * np.interp(grid, time, vqp - vqn)
    current = (np.interp(grid, time, iip - iin) + 1j * np.interp(grid, time, iqp - iqn)) / 2

    worst, magnitudes = largest_impedance(voltage, current, TONES, RATE)
    for tone, value in zip(TONES, magnitudes):
        label = f"{tone / 1e3:.0f}k" if tone else "dc"
        print(f"zin_{label}_ohm = {value:.2f}")
    print(f"zin_ohm = {worst:.2f}")

    # each tone's figure outside the run folder, which the next run empties
    corner = os.environ["SIGNOFF_CORNER"]
    full_scale_ua = float(os.environ["SIGNOFF_FS_UA"])
    label = f"{full_scale_ua:g}".replace(".", "p") + "ua"
    run = os.path.relpath(folder.resolve(), Path.cwd().resolve())
    lines = [f"# zin, {corner}, {full_scale_ua:g} uA range, run {run}", "# frequency_hz zin_ohm"]
    lines += [f"{tone:.6g} {value:.6g}" for tone, value in zip(TONES, magnitudes)]
    results = Path("build/zin")
    results.mkdir(parents=True, exist_ok=True)
    (results / f"zin_{corner}_{label}.txt").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
