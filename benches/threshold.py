"""Comparator threshold bench: the OTA output common modes from an operating point, then the
comparator's v1 threshold over the v2 swing about those common modes.

The integrators are needed only for the operating point, so the transient runs the comparator
and its DAC load alone; that keeps the converged step (reltol 1e-5) affordable.
"""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.spice import SimulationError, run_deck  # noqa: E402


def fail(message):
    print(f"threshold: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    common = folder / "common.txt"
    common.unlink(missing_ok=True)
    try:
        run_deck(folder, "threshold_op", ROOT / "benches" / "threshold_op.sp")
    except SimulationError as error:
        fail(str(error))
    fields = common.read_text().split() if common.exists() else []
    if len(fields) != 2:
        fail("threshold_op did not write the two output common modes to common.txt")
    common1, common2 = (float(field) for field in fields)
    print(f"ota1_cm_v = {common1:.4f}")
    print(f"ota2_cm_v = {common2:.4f}")

    try:
        run_deck(folder, "threshold", ROOT / "benches" / "threshold.sp", f".param common1={common1} common2={common2}")
    except SimulationError as error:
        fail(str(error))
    post = subprocess.run([sys.executable, str(ROOT / "benches" / "threshold_post.py")], capture_output=True, text=True)
    sys.stdout.write(post.stdout)
    if post.returncode != 0:
        fail(f"threshold_post failed: {post.stderr.strip()}")


if __name__ == "__main__":
    main()
