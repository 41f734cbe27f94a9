"""The tone bench: the -6 dBFS complex tone at +500 kHz on the transistors (benches/tone.sp)
and its power, the full scale and DAC pulse edges of the replica (benches/pulse.sp), and the
tone's bitstream decoded through the CIC RTL against that full scale.

A command rather than a plain deck, so that the model's agreement study at the same corner and
range reads these runs instead of simulating the same decks again (model/cic.py, tone_run).
"""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.cic import tone_run  # noqa: E402
from model.spice import SimulationError  # noqa: E402

# the figures that the decks echo, and from which deck
ECHOED = {"power_mw": "tone", "full_scale_ua": "replica", "pulse_start_ns": "replica", "pulse_end_ns": "replica"}


def fail(message):
    print(f"tone: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    full_scale_ua = float(os.environ["SIGNOFF_FS_UA"])
    try:
        tone, replica, figures = tone_run(folder, full_scale_ua)
    except (SimulationError, ValueError, OSError) as problem:
        fail(str(problem))

    logs = {"tone": tone, "replica": replica}
    for name, deck in ECHOED.items():
        found = re.findall(rf"(?m)^{name} = (\S+)$", logs[deck].read_text())
        if len(found) != 1:
            fail(f"{logs[deck].name} holds {len(found)} lines of {name}, expected one")
        print(f"{name} = {found[0]}")
    print(f"decoded_ua = {figures['decoded_ua']:.4f}")
    print(f"error_signed_db = {figures['error_signed_db']:.4f}")
    print(f"error_db = {abs(figures['error_signed_db']):.4f}")
    print(f"sign = {figures['sign']}")
    print(f"offset_pct = {figures['offset_pct']:.4f}")
    print(f"image_dbc = {figures['image_dbc']:.2f}")


if __name__ == "__main__":
    main()
