"""Decks run on the sign-off header and netlist, for the command benches."""

import os
import re
import resource
import subprocess
from pathlib import Path

# ngspice ends with code 0 after an aborted transient, so its log is read as well
FAILURE = re.compile(r"timestep too small|simulation\(s\) aborted|^\s*(error|fatal)\b", re.I | re.M)
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?[a-zA-Z]*$")


class SimulationError(RuntimeError):
    pass


def child_seconds():
    """User and system CPU seconds of every finished child process so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def record_cpu(folder, name, seconds):
    """Append a step's CPU seconds to cpu_seconds.txt in the run folder."""
    with open(Path(folder) / "cpu_seconds.txt", "a") as table:
        table.write(f"{name} {seconds:.2f}\n")


def numeric_header(folder):
    """The sign-off header without its word-valued parameters.

    The header carries every parameter of the run as a .param line, the study's name too
    (.param study=sndr), and ngspice stops on a word it takes for an undefined parameter. The
    command reads the study from SIGNOFF_STUDY, so the copy comments such lines out.
    """
    source = Path(os.environ["SIGNOFF_HEADER"])
    lines = []
    for line in source.read_text().splitlines():
        match = re.match(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)\s*$", line, re.IGNORECASE)
        if match and not NUMBER.match(match.group(2)) and not match.group(2).startswith("{"):
            line = f"* {line}"
        lines.append(line)
    path = Path(folder) / "header_numeric.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def run_deck(folder, name, source, params=""):
    """Write `source` (a deck file or its text) as NAME.sp on the sign-off header and netlist,
    run it in `folder` and return the path of its log.

    The deck's title line stays first; `params` (more .param lines) follows the includes.
    """
    folder = Path(folder)
    text = source.read_text() if isinstance(source, Path) else source
    title, body = text.split("\n", 1)
    deck = folder / f"{name}.sp"
    deck.write_text(
        f"{title}\n.include {numeric_header(folder)}\n.include {os.environ['SIGNOFF_NETLIST']}\n{params}\n{body}"
    )
    before = child_seconds()
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    record_cpu(folder, name, child_seconds() - before)
    log = folder / f"{name}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"ngspice ended with code {result.returncode} on {deck.name}; see {log}")
    found = FAILURE.search(log.read_text())
    if found:
        raise SimulationError(f"{name} failed ({found.group(0).strip()}); see {log}")
    return log
