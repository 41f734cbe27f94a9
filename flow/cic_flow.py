"""The CIC through the kit's stock OpenROAD flow on sky130hd, then its worst slack and route violations."""

import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "cic_flow"
CORES = 2
STAGE = "sky130hd/cic/base"


def fail(message):
    print(f"cic_flow: {message}", file=sys.stderr)
    sys.exit(1)


def make(arguments, log):
    command = ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"), f"DESIGN_CONFIG={ROOT / 'flow/config.mk'}",
               f"WORK_HOME={WORK}", f"NUM_CORES={CORES}", *arguments]
    environment = dict(os.environ, TMPDIR="/tmp")
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=environment, cwd=WORK)
    if result.returncode != 0:
        fail(f"the flow's make exited with {result.returncode}, see {log}")
    return log.read_text()


def figure(text, name, source):
    values = re.findall(rf"^{name} = (-?\d+(?:\.\d+)?)$", text, re.MULTILINE)
    if len(values) != 1:
        fail(f"{source} holds {len(values)} lines '{name} = X', expected exactly one")
    return float(values[0])


def route_violations():
    metrics = WORK / "logs" / STAGE / "5_2_route.json"
    report = WORK / "reports" / STAGE / "5_route_drc.rpt"
    if not metrics.is_file() or not report.is_file():
        fail(f"the detailed route left no {metrics.name} or {report.name}")
    try:
        count = json.loads(metrics.read_text())["detailedroute__route__drc_errors"]
    except (ValueError, KeyError) as error:
        fail(f"{metrics} has no final violation count: {error}")
    listed = report.read_text().count("violation type:")
    if listed != count:
        fail(f"the router counted {count} violations and its report lists {listed}")
    return count


def main():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            fail(f"{name} is not set")
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on PATH")

    # a stale report must never be read, so every run starts empty
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)

    start = time.monotonic()
    make([], WORK / "flow.log")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cic_flow: flow took {time.monotonic() - start:.0f} s wall and {usage.ru_utime + usage.ru_stime:.0f} s CPU "
          f"on {CORES} cores", file=sys.stderr)

    for name in ("6_final.odb", "6_final.gds"):
        if not (WORK / "results" / STAGE / name).is_file():
            fail(f"the flow wrote no {name}")

    timing = make(["run", f"RUN_SCRIPT={ROOT / 'flow/timing.tcl'}", "RUN_LOG_NAME_STEM=7_timing"], WORK / "timing.log")
    for line in timing.splitlines():
        if line.startswith("timing:"):
            print(line, file=sys.stderr)
    setup = figure(timing, "setup_slack_ns", "the timing log")
    hold = figure(timing, "hold_slack_ns", "the timing log")
    violations = route_violations()

    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    main()
