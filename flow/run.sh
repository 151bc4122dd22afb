#!/bin/sh
# ==============================================================================
# run.sh : dsm_ctrl through the OpenROAD flow, routed and reported
# ==============================================================================

set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}

# --check: the flow scripts are there, nothing is run
if [ "${1:-}" = "--check" ]; then
    [ -f "$FLOW_HOME/Makefile" ] || { echo "FLOW_HOME ($FLOW_HOME) holds no OpenROAD flow" >&2; exit 1; }
    exit 0
fi

work=$(realpath -m "${1:-$root/build/flow}")
mkdir -p "$work"
cd "$work"

# Yosys's abc hangs where TERM is unset or TMPDIR is long.
export TERM=xterm TMPDIR=/tmp

make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    PROJECT_ROOT="$root" WORK_HOME="$work" NUM_CORES=1 finish
