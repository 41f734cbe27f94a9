"""Switch time constants of the switch bench over each integrator's closed-loop time constant."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import phase_margin, read_loop_gain


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    values = (folder / "switch.txt").read_text().split()
    if len(values) != 2:
        print(f"switch_post: {folder / 'switch.txt'} must hold two time constants", file=sys.stderr)
        sys.exit(1)
    switch_ps = [float(value) for value in values]

    worst = 0.0
    for name, switch in zip(("int1", "int2"), switch_ps):
        frequency, gain = read_loop_gain(folder / f"loop_{name}.txt")
        _, crossover = phase_margin(frequency, gain)
        loop_ps = 1e12 / (2 * math.pi * crossover)
        if not switch > 0:
            print(f"switch_post: {name} reads a switch time constant of {switch} ps", file=sys.stderr)
            sys.exit(1)
        ratio = switch / loop_ps
        print(f"{name}_crossover_mhz = {crossover / 1e6:.3f}")
        print(f"{name}_loop_ps = {loop_ps:.1f}")
        print(f"{name}_switch_ratio = {ratio:.4f}")
        worst = max(worst, ratio)
    print(f"switch_ratio = {worst:.4f}")


if __name__ == "__main__":
    main()
