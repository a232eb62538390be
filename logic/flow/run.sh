#!/bin/sh
# dq_logic through the kit's stock OpenROAD flow: logic/flow/run.sh [WORK_HOME [TARGET]]
# WORK_HOME defaults to build/flow and TARGET to finish, FLOW_CORES to every core; the flow's output goes
# to WORK_HOME/flow.log.
set -e
here=$(cd "$(dirname "$0")" && pwd)
mkdir -p "${1:-build/flow}"
work=$(cd "${1:-build/flow}" && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}"

# every core: nproc follows OMP_NUM_THREADS, which can hold a bench to one thread
if ! TMPDIR=/tmp make -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" FLOW_DIR="$here" WORK_HOME="$work" \
        NUM_CORES="${FLOW_CORES:-$(getconf _NPROCESSORS_ONLN)}" "${2:-finish}" > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "run.sh: the flow stopped, see $work/flow.log" >&2
    exit 1
fi
