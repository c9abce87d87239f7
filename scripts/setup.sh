#!/usr/bin/env bash
# Setup
set -euo pipefail
cd "$(dirname "$0")/.."

# Install Debian packages
if command -v apt-get >/dev/null && [ "$(id -u)" = 0 ]; then
    echo "setup: installing make, rsync, patch and python3-venv"
    apt-get update -qq
    apt-get install -y -qq make rsync patch python3-venv >/dev/null

    # Install iverilog and yosys for the Verilog models' tests where the machine lacks them
    for tool in iverilog yosys; do
        if ! command -v "$tool" >/dev/null; then
            echo "setup: installing $tool"
            apt-get install -y -qq "$tool" >/dev/null
        fi
    done
fi

# Create the project's environment
# A system Python refuses pip outside a virtual environment (PEP 668), so every Python step
# of make, the tests and signoff's benches runs from .venv.
if ! .venv/bin/python -c "" 2>/dev/null; then
    echo "setup: creating .venv with $(python3 --version) at $(command -v python3)"
    rm -rf .venv
    python3 -m venv .venv
fi

# Install Python packages
echo "setup: installing requirements.txt into .venv ($(.venv/bin/python --version))"
.venv/bin/python -m pip install -q --disable-pip-version-check -r requirements.txt
.venv/bin/python -c "import klayout.db, pytest"

# Check the tools that no registry serves
missing=0
for tool in magic ngspice signoff iverilog vvp yosys; do
    if command -v "$tool" >/dev/null; then
        echo "setup: found $tool at $(command -v "$tool")"
    else
        echo "setup: $tool is missing"
        missing=1
    fi
done
if [ ! -d "${PDK_ROOT:-/opt/pdk}/sky130A" ]; then
    echo "setup: the sky130A kit is missing under ${PDK_ROOT:-/opt/pdk}"
    missing=1
fi
exit $missing
