#!/usr/bin/env bash
# ----------------------------------------------------------------- setup.sh
# Packages that the build and tests need
# ---------------------------------------------------------------------------
set -euo pipefail

export DEBIAN_FRONTEND=noninteractive
apt-get update -qq
apt-get install -y -qq make patch coreutils >/dev/null
python3 -m pip install -q --disable-pip-version-check numpy scipy pytest

# Installed with the machine image, not by a package manager
for tool in ngspice xschem iverilog magic signoff openroad yosys; do
    command -v "$tool" >/dev/null || { echo "setup: $tool is not installed" >&2; exit 1; }
done
test -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" || { echo "setup: the IHP SG13G2 kit is not under ${PDK_ROOT:-/opt/pdk}" >&2; exit 1; }
"${PYTHON_EXE:-python3}" -c 'import klayout.db' || { echo "setup: the klayout module is missing from ${PYTHON_EXE:-python3}" >&2; exit 1; }

# Stock OpenROAD flow for the read sequencer
test -f "${FLOW_HOME:-}/Makefile" && test -d "${FLOW_HOME:-}/platforms/ihp-sg13g2" \
    || { echo "setup: FLOW_HOME does not point at the OpenROAD flow with the ihp-sg13g2 platform" >&2; exit 1; }

mkdir -p "$HOME/.xschem"
