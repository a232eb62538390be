#!/bin/sh
# dq_logic through the kit's stock OpenROAD flow: logic/flow/run.sh [WORK_HOME [TARGET]]
# WORK_HOME defaults to build/flow and TARGET to finish, FLOW_CORES to three quarters of the cores; the flow's
# output goes to WORK_HOME/flow.log.
set -e
here=$(cd "$(dirname "$0")" && pwd)
mkdir -p "${1:-build/flow}"
work=$(cd "${1:-build/flow}" && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}"

# three quarters of the run's cores; handrail.cores counts the threads an openroad step is running, so the
# benches beside the flow take the cores its serial steps leave
threads=${FLOW_CORES:-$(cd "$here/../.." && python3 -m handrail.cores share 0.75)}
if ! TMPDIR=/tmp make -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" FLOW_DIR="$here" WORK_HOME="$work" \
        NUM_CORES="$threads" "${2:-finish}" > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "run.sh: the flow stopped, see $work/flow.log" >&2
    exit 1
fi
