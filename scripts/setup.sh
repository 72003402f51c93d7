#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

if [ "$(id -u)" -ne 0 ]; then
    echo "setup: run as root, because it installs Debian packages" >&2
    exit 1
fi

# SYSTEM PACKAGES
# git and e2fsprogs (chattr) are for tests: the fault-patch check and the restore case.
export DEBIAN_FRONTEND=noninteractive
apt-get update -qq
apt-get install -y -qq --no-install-recommends cmake g++ make patch git e2fsprogs > /dev/null

# PYTHON PACKAGES
export PIP_NO_CACHE_DIR=1 PIP_DISABLE_PIP_VERSION_CHECK=1 PIP_ROOT_USER_ACTION=ignore
python3 -m pip install --quiet -r requirements.txt

# TOOLS OF THE MACHINE
# The sign-off, the simulators and the kit come with this kind of machine, not
# from a registry, so a missing one stops the set-up here.
for tool in signoff ngspice magic netgen klayout iverilog vvp openroad yosys; do
    if ! command -v "$tool" > /dev/null; then
        echo "setup: $tool is not on PATH" >&2
        exit 1
    fi
done
if [ ! -d "${PDK_ROOT:-}/ihp-sg13g2" ]; then
    echo "setup: PDK_ROOT does not hold ihp-sg13g2" >&2
    exit 1
fi
