#!/usr/bin/env bash
# Installs what the layout, the benches, the model, the measurements, their tests and the plots use.
set -euo pipefail

missing=()
command -v iverilog >/dev/null 2>&1 || missing+=(iverilog)
command -v ngspice >/dev/null 2>&1 || missing+=(ngspice)
command -v make >/dev/null 2>&1 || missing+=(make)
command -v magic >/dev/null 2>&1 || missing+=(magic)
command -v verilator >/dev/null 2>&1 || missing+=(verilator)
command -v g++ >/dev/null 2>&1 || missing+=(g++)
if [ ${#missing[@]} -gt 0 ]; then
    apt-get update -qq
    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${missing[@]}"
fi

if ! python3 -c 'import numpy, scipy, pytest, matplotlib' 2>/dev/null; then
    python3 -m pip install --no-cache-dir -q -r requirements.txt
fi

command -v signoff >/dev/null 2>&1 || { echo "setup: the signoff command is not installed" >&2; exit 1; }
[ -f "${PDK_ROOT:-}/sky130A/libs.tech/magic/sky130A.magicrc" ] || { echo "setup: the sky130A kit is not under PDK_ROOT" >&2; exit 1; }
