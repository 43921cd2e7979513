#!/usr/bin/env bash
# ==============================================================================
# setup.sh    installs the packages that the build and tests use
# ==============================================================================
set -euo pipefail

# Debian packages
export DEBIAN_FRONTEND=noninteractive
missing=()
command -v iverilog >/dev/null || missing+=(iverilog)
command -v xschem   >/dev/null || missing+=(xschem)
if [ ${#missing[@]} -gt 0 ]; then
    apt-get update -qq
    apt-get install -y -qq "${missing[@]}"
fi

# Python packages
python3 -c 'import numpy, pytest' 2>/dev/null || python3 -m pip install -q pytest numpy

# tools of the machine image that no registry serves
for tool in ngspice verilator signoff magic netgen klayout yosys openroad sta; do
    command -v "$tool" >/dev/null || { echo "setup: $tool is not installed on this machine" >&2; exit 1; }
done

# xschem writes no netlist without its folder
mkdir -p "$HOME/.xschem"
