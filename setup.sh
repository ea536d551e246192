#!/usr/bin/env bash
# ==============================================================================
# setup.sh                 installs and checks the tools of the project
# ==============================================================================
set -euo pipefail
cd "$(dirname "$0")"

# ------------------------------------------------------------------ Debian packages

need=()
command -v tclsh   >/dev/null || need+=(tcl)
command -v make    >/dev/null || need+=(make)
command -v stdbuf  >/dev/null || need+=(coreutils)
command -v ngspice >/dev/null || need+=(ngspice)
command -v magic   >/dev/null || need+=(magic)
command -v netgen  >/dev/null || need+=(netgen-lvs)
command -v klayout >/dev/null || need+=(klayout)
command -v gnuplot >/dev/null || need+=(gnuplot-nox)
command -v iverilog >/dev/null || need+=(iverilog)
command -v yosys   >/dev/null || need+=(yosys)
command -v python3 >/dev/null || need+=(python3)
python3 -c 'import venv, ensurepip' >/dev/null 2>&1 || need+=(python3-venv)
echo 'package require tcltest; package require fileutil' | tclsh >/dev/null 2>&1 || need+=(tcllib)
if [ ${#need[@]} -gt 0 ]; then
    if [ "$(id -u)" -ne 0 ]; then
        echo "setup: run as root to install ${need[*]}" >&2
        exit 1
    fi
    export DEBIAN_FRONTEND=noninteractive
    apt-get update -q
    apt-get install -y -q "${need[@]}"
fi

# ------------------------------------------------------------------ tools with no Debian package

for tool in signoff ngspice openvaf tclsh magic netgen klayout gnuplot iverilog vvp yosys openroad; do
    command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done
[ -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" ] || { echo "missing kit: ihp-sg13g2 under PDK_ROOT" >&2; exit 1; }
[ -d "${FLOW_HOME:-/opt/orfs/flow}/platforms/ihp-sg13g2" ] || { echo "missing flow: ORFS with its ihp-sg13g2 platform under FLOW_HOME" >&2; exit 1; }

# ------------------------------------------------------------------ Python with KLayout's module
# The resistor layers and the layout picture need klayout.db. The machine's
# PYTHON_EXE serves when it has the module; otherwise a venv in .venv gets the
# klayout package from PyPI, and the Makefile picks it up.

if [ -n "${PYTHON_EXE:-}" ] && "$PYTHON_EXE" -c 'import klayout.db' 2>/dev/null; then
    python="$PYTHON_EXE"
else
    [ -x .venv/bin/python ] || python3 -m venv .venv
    .venv/bin/python -c 'import klayout.db' 2>/dev/null || .venv/bin/pip install -q klayout
    python="$PWD/.venv/bin/python"
fi
"$python" -c 'import klayout.db' || { echo "missing Python module: klayout" >&2; exit 1; }
echo "setup: tools found, Python is $python"
