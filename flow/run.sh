#!/bin/sh
# ==============================================================================
# run.sh : a design through the OpenROAD flow, routed and reported
# ==============================================================================

set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}

# --check: the flow scripts are there, nothing is run
if [ "${1:-}" = "--check" ]; then
    [ -f "$FLOW_HOME/Makefile" ] || { echo "FLOW_HOME ($FLOW_HOME) holds no OpenROAD flow" >&2; exit 1; }
    exit 0
fi

# WORK and CONFIG: dsm_ctrl in build/flow unless given
work=$(realpath -m "${1:-$root/build/flow}")
config=$(realpath "${2:-$root/flow/config.mk}")
mkdir -p "$work"
cd "$work"

# Yosys's abc hangs where TERM is unset or TMPDIR is long.
export TERM=xterm TMPDIR=/tmp

make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" \
    PROJECT_ROOT="$root" WORK_HOME="$work" NUM_CORES=1 finish
