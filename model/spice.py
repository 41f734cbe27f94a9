"""Decks run on the sign-off header and netlist, for the command benches.

A deck run may be shared: several cases of the sign-off run the same deck on the same devices
(the model's studies at one corner, both ranges for the blocks that the range pin does not
reach, the tone bench and the model's agreement study), so run_deck(..., shared=True) keeps each
passed run in build/deck_runs under a digest of everything that ngspice reads, and a later run
with the same digest copies its outputs instead of simulating again. Identical inputs give
identical files, so this changes no figure; every parse and check still runs on the copy.
"""

import contextlib
import fcntl
import hashlib
import os
import re
import resource
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STORE = ROOT / "build" / "deck_runs"
INCLUDE = re.compile(r"^\s*\.(?:include|inc|lib)\s+\"?([^\s\"]+)\"?", re.I | re.M)
RUN_PARAMETER = re.compile(r"^\s*\.param\s+(\w+)\s*=", re.I)
# what a deck may read at run time besides its includes, which the digest would not see
RUN_TIME_FILES = re.compile(r"\bfile\s*=|^\s*(source|load|pre_osdi|osdi)\b|d_cosim", re.I | re.M)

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


def _spice_lines(text):
    """The lines that ngspice reads: no comments, no blank lines."""
    return [line for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]


def _project_files(text, base, seen):
    """Texts of the files inside the project that `text` (read from folder `base`) includes,
    and of theirs; the kit's files, outside the project, count by their path."""
    texts = []
    for match in INCLUDE.finditer(text):
        path = Path(match.group(1))
        path = path if path.is_absolute() else (base / path).resolve()
        if path in seen:
            continue
        seen.add(path)
        if path.is_relative_to(ROOT):
            if not path.is_file():
                raise SimulationError(f"{path}, which a shared deck includes, is not a file")
            included = path.read_text()
            texts += [str(path), included] + _project_files(included, path.parent, seen)
    return texts


def deck_digest(deck, header, netlist):
    """Digest of a run: its deck, the header and netlist it includes, every project file that
    these include, and ngspice itself.

    The header's comments are left out, and so is a run parameter (one that the sign-off also
    sets as SIGNOFF_<NAME>, such as fs_ua) that no other input names: the comparator decks do not
    read the range, so both ranges of a case share their run.
    """
    deck_text = deck.read_text()
    found = RUN_TIME_FILES.search(deck_text)
    if found:
        raise SimulationError(f"{deck.name} reads files at run time ({found.group(0).strip()}), so it cannot be shared")
    netlist_text = "\n".join(_spice_lines(Path(netlist).read_text()))
    body = deck_text.replace(str(header), "HEADER").replace(str(netlist), "NETLIST")
    others = [body, netlist_text] + _project_files(deck_text, deck.parent, {Path(header), Path(netlist)})
    header_lines = []
    for line in _spice_lines(Path(header).read_text()):
        match = RUN_PARAMETER.match(line)
        if match and f"SIGNOFF_{match.group(1).upper()}" in os.environ and not any(
                re.search(rf"\b{match.group(1)}\b", text, re.I) for text in others):
            continue
        header_lines.append(line)
    ngspice = Path(shutil.which("ngspice") or "ngspice")
    stamp = f"{ngspice.resolve()} {ngspice.stat().st_size} {ngspice.stat().st_mtime_ns}" if ngspice.exists() else ""
    digest = hashlib.sha256()
    for part in [stamp, "\n".join(header_lines)] + others:
        digest.update(part.encode())
        digest.update(b"\0")
    return digest.hexdigest()


def _files(folder):
    return {path.name: (path.stat().st_mtime_ns, path.stat().st_size) for path in Path(folder).iterdir() if path.is_file()}


def _simulate(folder, name, deck):
    """Run the deck in ngspice; return its log after the failure checks."""
    before = child_seconds()
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    record_cpu(folder, name, child_seconds() - before)
    log = folder / f"{name}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"ngspice ended with code {result.returncode} on {deck.name}; see {log}")
    _check_log(name, log)
    return log


def _check_log(name, log):
    found = FAILURE.search(log.read_text())
    if found:
        raise SimulationError(f"{name} failed ({found.group(0).strip()}); see {log}")


def _complete(entry):
    """True when the entry holds every file that its list names, at its size.

    The list is written last, by a run that passed. A copy of the project that left large files
    out (the sign-off's copy for a planted fault takes only small untracked files) fails this
    test, and the run is made again there.
    """
    manifest = entry / "passed"
    lines = manifest.read_text().splitlines() if manifest.is_file() else []
    if len(lines) < 2 or not lines[0].startswith("from "):
        return False
    for line in lines[1:]:
        size, name = line.split(" ", 1)
        path = entry / name
        if not path.is_file() or path.stat().st_size != int(size):
            return False
    return True


@contextlib.contextmanager
def stored(key):
    """Hold the store's entry KEY alone; yield its folder and whether a passed run filled it.

    The caller fills a missing entry through fill(entry) below, inside the with block, so that
    runs of the same key wait for the first and then read what it stored.
    """
    STORE.mkdir(parents=True, exist_ok=True)
    with open(STORE / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        entry = STORE / key
        yield entry, _complete(entry)


def stored_files(entry):
    """The files of a complete entry, by their names inside it."""
    return [line.split(" ", 1)[1] for line in (entry / "passed").read_text().splitlines()[1:]]


def fill(entry, files, source):
    """Store copies of `files` as entry once the run that made them passed, with the list of
    its files and their sizes."""
    staging = entry.with_name(entry.name + ".partial")
    shutil.rmtree(staging, ignore_errors=True)
    staging.mkdir()
    for path in files:
        if path.is_dir():
            shutil.copytree(path, staging / path.name)
        else:
            shutil.copyfile(path, staging / path.name)
    listed = sorted(path for path in staging.rglob("*") if path.is_file())
    (staging / "passed").write_text(
        f"from {source}\n" + "".join(f"{path.stat().st_size} {path.relative_to(staging)}\n" for path in listed))
    shutil.rmtree(entry, ignore_errors=True)
    staging.rename(entry)


def _shared_run(folder, name, deck):
    """Run the deck once for every run with its digest: the first run stores the files that it
    wrote or changed in the run folder, the others wait for it and copy them."""
    key = deck_digest(deck, folder / "header_numeric.spice", os.environ["SIGNOFF_NETLIST"])
    with stored(key) as (entry, passed):
        if passed:
            for file in stored_files(entry):
                shutil.copyfile(entry / file, folder / file)
            record_cpu(folder, f"{name}_shared", 0.0)
            log = folder / f"{name}.log"
            _check_log(name, log)
            return log
        before = _files(folder)
        log = _simulate(folder, name, deck)
        written = [folder / file for file, stamp in _files(folder).items()
                   if before.get(file) != stamp and file not in (deck.name, "cpu_seconds.txt")]
        fill(entry, written, folder)
        return log


def run_deck(folder, name, source, params="", shared=False):
    """Write `source` (a deck file or its text) as NAME.sp on the sign-off header and netlist,
    run it in `folder` and return the path of its log.

    The deck's title line stays first; `params` (more .param lines) follows the includes. With
    shared, a run of the same digest elsewhere in this build gives the outputs (see above).
    """
    folder = Path(folder)
    text = source.read_text() if isinstance(source, Path) else source
    title, body = text.split("\n", 1)
    deck = folder / f"{name}.sp"
    deck.write_text(
        f"{title}\n.include {numeric_header(folder)}\n.include {os.environ['SIGNOFF_NETLIST']}\n{params}\n{body}"
    )
    if shared:
        return _shared_run(folder, name, deck)
    return _simulate(folder, name, deck)
