#!/usr/bin/env bash
# Setup: install the packages that the build and the tests use, and check the tools
set -euo pipefail

# Install Debian packages
if command -v apt-get >/dev/null && [ "$(id -u)" = 0 ]; then
    echo "setup: installing make, rsync and patch"
    apt-get update -qq
    apt-get install -y -qq make rsync patch >/dev/null
fi

# Install Python packages
echo "setup: installing pytest and klayout for $(python3 --version)"
python3 -m pip install -q --disable-pip-version-check pytest klayout

# Check the tools that no registry serves
missing=0
for tool in magic ngspice signoff; do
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
