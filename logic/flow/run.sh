#!/bin/sh
# Runs dq_logic through the kit's stock OpenROAD flow: logic/flow/run.sh [WORK_HOME]
# Results, reports and logs go under WORK_HOME (default build/flow); $FLOW_HOME is the flow's folder.
set -e
here=$(cd "$(dirname "$0")" && pwd)
work=$(mkdir -p "${1:-build/flow}" && cd "${1:-build/flow}" && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}"
export TMPDIR=/tmp
make -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" FLOW_DIR="$here" WORK_HOME="$work" \
    NUM_CORES="${FLOW_CORES:-2}" finish
