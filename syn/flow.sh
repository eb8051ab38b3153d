#!/bin/sh
# ============================================================================
# flow.sh : hb_testctrl through the stock OpenROAD flow
# ============================================================================

set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "flow.sh: FLOW_HOME does not point at the flow's Makefile" >&2
    exit 1
fi

# Fresh run with a private home
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
mkdir -p "$work/home/runtime"
chmod 700 "$work/home/runtime"

# Every result stays under $work, and two threads are used at most. The
# flow's make must not join the job server of a parallel make above it,
# whose jobs break the order of its steps.
unset MAKEFLAGS MFLAGS MAKELEVEL
HOME=$work/home XDG_RUNTIME_DIR=$work/home/runtime make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/syn/flow.mk" \
    WORK_HOME="$work" \
    NUM_CORES=2 \
    finish > "$work/flow.log" 2>&1 || {
    echo "flow.sh: the flow failed, see $work/flow.log" >&2
    tail -n 20 "$work/flow.log" >&2
    exit 1
}
