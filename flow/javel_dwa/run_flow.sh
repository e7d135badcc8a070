#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run_flow.sh   javel_dwa through the stock OpenROAD flow
# ------------------------------------------------------------------------------
set -eu

[ $# -eq 1 ] || { echo "usage: run_flow.sh WORK_FOLDER" >&2; exit 2; }
[ -n "${FLOW_HOME:-}" ] || { echo "run_flow.sh: FLOW_HOME is not set" >&2; exit 1; }

root=$(cd "$(dirname "$0")/../.." && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)

# Every step writes under the work folder, which is also the current folder,
# because the final report drops a file in the folder that it runs from.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
cd "$work"
export TMPDIR=/tmp

make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/javel_dwa/config.mk" \
    JAVEL_ROOT="$root" WORK_HOME="$work" NUM_CORES=1 finish > "$work/flow.log" 2>&1 \
    || { tail -30 "$work/flow.log" >&2; echo "run_flow.sh: the flow failed, see $work/flow.log" >&2; exit 1; }
