"""The capacitor code of a model run, found on rcref alone before the blocks run."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model.integrators import deck_text  # noqa: E402
from model.spice import run_deck  # noqa: E402

DECK = ROOT / "model" / "decks" / "rc_code.sp"
CODES = 16


def _figure(log, name):
    values = [line.split("=", 1)[1] for line in Path(log).read_text().splitlines()
              if line.partition("=")[0].strip() == name]
    if len(values) != 1:
        raise RuntimeError(f"{log} holds {len(values)} lines of {name}, expected one")
    return float(values[0])


def search_code(folder):
    """Code and residual (per cent) of the search of benches/rc_search.sp on rcref.

    The search runs at the corner's temperature, or at SIGNOFF_SEARCH_TEMP where the bench
    gives one, so that a code found at one end of the temperature range can be run at the other.
    """
    temperature = os.environ.get("SIGNOFF_SEARCH_TEMP", "")
    text = deck_text(DECK)
    log = run_deck(folder, "rc_code", text, f".temp {float(temperature)}" if temperature else "")
    code = _figure(log, "rc_code")
    if code != int(code) or not 0 <= code < CODES:
        raise RuntimeError(f"the search gave code {code}")
    return int(code), _figure(log, "rc_residual_pct")


def tune_parameters(code, supply):
    """.param line that sets the levels of the tune pins of the decks that take them."""
    levels = " ".join(f"tunelevel{bit}={supply if (code >> bit) & 1 else 0}" for bit in range(4))
    return f".param {levels}"
