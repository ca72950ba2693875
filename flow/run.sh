#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
log=$work/flow.log

export TMPDIR=/tmp
orfs() {
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES=2 "$@" >> "$log" 2>&1
}

# Flow output is indented so that no line of it starts with an error keyword.
fail() {
    echo "$1, last lines of $log:"
    tail -n 20 "$log" | sed 's/^/    /'
    exit 1
}

# from source every time
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
mkdir -p "$work"
: > "$log"

orfs finish || fail "flow failed"

# The flow's own session loads both corners and gives a divided clock the slow
# corner's latency at the fast one too, so each corner is timed on its own.
for corner in slow fast; do
    orfs run RUN_SCRIPT="$root/flow/corner_slack.tcl" CORNERS=$corner \
        RUN_LOG_NAME_STEM=6_slack_$corner || fail "timing at $corner failed"
done
