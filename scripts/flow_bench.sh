#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# flow_bench.sh   Pointer flow, then its slack and routing violations
# ------------------------------------------------------------------------------
set -eu

work=${SIGNOFF_DIR:-build}/flow

flow/javel_dwa/run_flow.sh "$work"
/usr/bin/python3 scripts/flow_figures.py "$work/logs/sky130hd/javel_dwa/base"
