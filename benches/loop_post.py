"""Phase margin of each channel in each range from the complex loop gains of a loop deck."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import phase_margin, read_loop_gain

CASES = [(channel, level) for level in (0, 1) for channel in ("i", "q")]


def save(folder, channel, level, frequency, gain, margin, crossover):
    """Keep one loop gain in build/loop, outside the run folder, which the next run empties."""
    bench = folder.resolve().parent.name
    run = folder.resolve().name
    source = os.path.relpath(folder.resolve(), Path.cwd().resolve())
    phase = np.degrees(np.unwrap(np.angle(gain)))
    lines = [f"# {bench}, {run}, channel {channel}, range {level}, run {source}",
             f"# pm_deg = {margin:.2f}, crossover_hz = {crossover:.6g}",
             "# frequency_hz magnitude_db phase_deg"]
    lines += [f"{f:.6e} {20 * np.log10(abs(g)):.4f} {p:.3f}" for f, g, p in zip(frequency, gain, phase)]
    results = Path("build/loop")
    results.mkdir(parents=True, exist_ok=True)
    (results / f"{bench}_{run}_{channel}_range{level}.txt").write_text("\n".join(lines) + "\n")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    searched = int((folder / "searched_code.txt").read_text().split()[0])
    codes = sorted({int(path.stem.rsplit("code", 1)[1]) for path in folder.glob("loop_*_code*.txt")})
    if searched not in codes:
        raise SystemExit(f"loop_post: no loop gain at the searched code {searched}")
    margins = []
    for code in codes:
        code_margins = []
        for channel, level in CASES:
            frequency, gain = read_loop_gain(folder / f"loop_{channel}_range{level}_code{code}.txt")
            margin, crossover = phase_margin(frequency, gain)
            if code == searched:
                print(f"crossover_{channel}_range{level}_mhz = {crossover / 1e6:.3f}")
                print(f"pm_{channel}_range{level}_deg = {margin:.2f}")
                save(folder, channel, level, frequency, gain, margin, crossover)
            code_margins.append(margin)
        print(f"pm_code{code}_deg = {min(code_margins):.2f}")
        margins += code_margins
    print(f"pm_deg = {min(margins):.2f}")


if __name__ == "__main__":
    main()
