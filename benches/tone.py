"""The tone bench: the -6 dBFS complex tone at +500 kHz on the transistors (benches/tone.sp),
its power, full scale and DAC pulse edges from the deck, and its bitstream decoded through the
CIC RTL.

A command rather than a plain deck, so that the model's agreement study at the same corner and
range reads this run instead of simulating the same deck again (model/cic.py, tone_run).
"""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.cic import tone_run  # noqa: E402
from model.spice import SimulationError  # noqa: E402

# the figures that the deck echoes: power_mw, full_scale_ua, pulse_start_ns, pulse_end_ns
ECHO = re.compile(r"^(\w+) = (\S+)$")


def fail(message):
    print(f"tone: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    full_scale_ua = float(os.environ["SIGNOFF_FS_UA"])
    try:
        log, figures = tone_run(folder, full_scale_ua)
    except (SimulationError, ValueError, OSError) as problem:
        fail(str(problem))

    echoed = [line for line in log.read_text().splitlines() if ECHO.match(line)]
    if len(echoed) != 4:
        fail(f"{log.name} holds {len(echoed)} echoed figures, expected 4")
    print("\n".join(echoed))
    print(f"decoded_ua = {figures['decoded_ua']:.4f}")
    print(f"error_signed_db = {figures['error_signed_db']:.4f}")
    print(f"error_db = {abs(figures['error_signed_db']):.4f}")
    print(f"sign = {figures['sign']}")
    print(f"offset_pct = {figures['offset_pct']:.4f}")
    print(f"image_dbc = {figures['image_dbc']:.2f}")


if __name__ == "__main__":
    main()
