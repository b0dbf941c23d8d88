#!/usr/bin/env bash
# Installs what the build and the checks need and is missing; safe to rerun.
set -euo pipefail
need=()
command -v cmake >/dev/null || need+=(cmake)
command -v g++ >/dev/null || need+=(g++)
command -v make >/dev/null || need+=(make)
command -v python3 >/dev/null || need+=(python3)
[ -f /usr/include/z3++.h ] || need+=(libz3-dev)
command -v iverilog >/dev/null || need+=(iverilog)
command -v ngspice >/dev/null || need+=(ngspice)
command -v magic >/dev/null || need+=(magic)
command -v netgen >/dev/null || need+=(netgen-lvs)
command -v klayout >/dev/null || need+=(klayout)
if [ ${#need[@]} -gt 0 ]; then
    echo "setup: installing ${need[*]}"
    export DEBIAN_FRONTEND=noninteractive
    apt-get update -qq && apt-get install -y -qq "${need[@]}" >/dev/null
fi
# plots in the datasheets (make datasheets)
python3 -c "import matplotlib" 2>/dev/null || python3 -m pip install -q matplotlib >/dev/null 2>&1 || echo "setup: no matplotlib; datasheet plots fall back to a plain PNG writer"
[ -d "${PDK_ROOT:-/opt/pdk}/sky130A" ] || { echo "setup: no sky130A under PDK_ROOT=${PDK_ROOT:-/opt/pdk}" >&2; exit 1; }
echo "setup: tools present"
