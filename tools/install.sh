#!/usr/bin/env bash
# System packages for the build, then the Python packages in build/venv.
set -euo pipefail
cd "$(dirname "$0")/.."

# SYSTEM PACKAGES
missing=()
command -v make >/dev/null || missing+=(make)
command -v patch >/dev/null || missing+=(patch)
command -v python3 >/dev/null || missing+=(python3)
python3 -c "import venv, ensurepip" 2>/dev/null || missing+=(python3-venv)
if ((${#missing[@]})); then
    sudo=""
    [ "$(id -u)" -eq 0 ] || sudo="sudo"
    $sudo apt-get update -q
    $sudo DEBIAN_FRONTEND=noninteractive apt-get install -y -q "${missing[@]}"
fi

# EDA TOOLS
# These come with the machine image; Debian's own ngspice has no d_cosim or OSDI.
for tool in ngspice iverilog vvp yosys signoff; do
    command -v "$tool" >/dev/null || { echo "install.sh: $tool is not on PATH" >&2; exit 1; }
done
[ -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" ] || { echo "install.sh: no ihp-sg13g2 under PDK_ROOT" >&2; exit 1; }

# PYTHON PACKAGES
[ -x build/venv/bin/python ] || python3 -m venv build/venv
build/venv/bin/python -m pip install -q --disable-pip-version-check -r requirements.txt
