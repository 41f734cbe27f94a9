"""Running a bench's post script on a test folder, as the sign-off runs it."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def run_post(script, folder, *arguments, **settings):
    """Run benches/SCRIPT in ROOT with SIGNOFF_DIR=folder and SIGNOFF_<NAME> for each setting."""
    environment = os.environ | {"SIGNOFF_DIR": str(folder)}
    environment |= {f"SIGNOFF_{name.upper()}": str(value) for name, value in settings.items()}
    return subprocess.run([sys.executable, str(ROOT / "benches" / script), *arguments], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def figures(stdout):
    """The 'name = number' lines of a post's output."""
    found = {}
    for line in stdout.splitlines():
        name, _, value = line.partition(" = ")
        found[name] = float(value)
    return found
