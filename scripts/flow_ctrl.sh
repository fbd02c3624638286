#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# flow_ctrl.sh   controller through the stock OpenROAD flow
# ------------------------------------------------------------------------------

set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME must point at the stock flow}"
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"
work=$root/build/flow

# The flow runs from build/flow, because some of its tools leave scratch
# files in their working folder.
mkdir -p "$work"
cd "$work"
make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" WORK_HOME="$work" \
    DESIGN_CONFIG="$root/flow/bgr_ctrl/config.mk" NUM_CORES="${FLOW_CORES:-2}" \
    "${@:-finish}"
