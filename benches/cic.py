"""CIC benches in Icarus: the moving-sum comparison and the reset test."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

BENCHES = [
    ("cic_bench", "failures"),
    ("cic_reset", "unknown_outputs"),
]


def fail(message):
    print(f"cic: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log):
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        fail(f"cannot start {command[0]}: {error}")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        fail(f"{' '.join(command)} exited with {result.returncode}, see {log}")
    return result.stdout


def simulate(folder, name, figure):
    binary = folder / f"{name}.vvp"
    binary.unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "rtl/cic.sv"), str(ROOT / f"benches/{name}.sv")],
        folder / f"{name}_compile.log")
    output = run(["vvp", "-n", str(binary)], folder / f"{name}.log")

    values = re.findall(rf"^{figure} = (\d+)$", output, re.MULTILINE)
    if len(values) != 1:
        fail(f"{name} printed {len(values)} lines '{figure} = N', expected exactly one")
    for line in output.splitlines():
        if line.startswith(f"{name}:"):
            print(line, file=sys.stderr)
    return int(values[0])


def main():
    if "SIGNOFF_DIR" not in os.environ:
        fail("SIGNOFF_DIR is not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    for name, figure in BENCHES:
        value = simulate(folder, name, figure)
        print(f"{figure} = {value}")


if __name__ == "__main__":
    main()
