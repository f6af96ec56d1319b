#!/bin/sh
# ==============================================================================
# setup.sh   Install what the build and tests use
# ==============================================================================
set -eu

# Debian packages
missing=""
for tool in make patch git; do
    command -v "$tool" >/dev/null 2>&1 || missing="$missing $tool"
done
if [ -n "$missing" ]; then
    apt-get update -q
    apt-get install -y -q $missing
fi

# Tools of the machine image
for tool in ngspice yosys iverilog signoff openroad klayout; do
    if ! command -v "$tool" >/dev/null 2>&1; then
        echo "setup: $tool is not on PATH" >&2
        exit 1
    fi
done
[ -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" ] || { echo "setup: no ihp-sg13g2 kit under PDK_ROOT" >&2; exit 1; }
[ -f "${FLOW_HOME:-/opt/orfs/flow}/Makefile" ] || { echo "setup: no OpenROAD flow under FLOW_HOME" >&2; exit 1; }

# Python packages
python3 -m pip install -q --disable-pip-version-check -r requirements.txt
