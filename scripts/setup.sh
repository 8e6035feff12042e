#!/usr/bin/env bash
# Installs what the project needs beyond the chip tools of the machine image.
set -euo pipefail

missing=()
for tool in ngspice iverilog vvp yosys openroad signoff; do
    command -v "$tool" >/dev/null || missing+=("$tool")
done
if [ ${#missing[@]} -gt 0 ]; then
    echo "setup: the machine lacks ${missing[*]}, which the project runs but cannot install" >&2
    exit 1
fi
if [ ! -f "${FLOW_HOME:-}/Makefile" ]; then
    echo "setup: FLOW_HOME does not name the flow folder of OpenROAD-flow-scripts" >&2
    exit 1
fi

if ! command -v make >/dev/null || ! command -v patch >/dev/null; then
    apt-get update -qq
    apt-get install -y -qq make patch
fi

python3 -m pip install --quiet --disable-pip-version-check -r "$(dirname "$0")/../requirements.txt"

# The layout scripts run under the interpreter that carries KLayout's module
"${PYTHON_EXE:-python3}" -m pip install --quiet --disable-pip-version-check gdstk
