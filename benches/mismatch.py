"""One mismatch sample of the I and Q paths, and the untrimmed image rejection that it gives.

The model's irr study calls model.image.estimate on its own block runs, and that run feeds the
image_rejection_estimate row; run alone (signoff sim ... mismatch) the bench runs the comparator
and DAC blocks itself and prints the same figures.
"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.image import estimate  # noqa: E402
from model.quantizer import comparator_parameters, dac_parameters  # noqa: E402
from model.spice import SimulationError  # noqa: E402
from model.tuning import search_code, tune_parameters  # noqa: E402


def fail(message):
    print(f"mismatch: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    full_scale_ua = float(os.environ["SIGNOFF_FS_UA"])
    code, residual = search_code(folder)
    print(f"rc_code = {code}")
    print(f"rc_residual_pct = {residual:.3f}")
    estimate(folder, full_scale_ua, os.environ["SIGNOFF_CORNER"], comparator_parameters(folder),
             dac_parameters(folder, full_scale_ua), tune_parameters(code, float(os.environ["SIGNOFF_VDD"])))


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, RuntimeError, ValueError, OSError, KeyError) as error:
        fail(str(error))
