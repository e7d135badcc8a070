#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# logic_bench.sh   Pointer bench and reset test, summed failures
# ------------------------------------------------------------------------------
set -u

work=${SIGNOFF_DIR:-build/logic}
mkdir -p "$work"

die() {
    echo "logic_bench: $*" >&2
    exit 1
}

# The failure count a bench printed. A bench exits non-zero exactly when it
# counted failures, so any other exit status or a missing count is a crash.
failures_of() {
    local name=$1 log=$2 status=$3 count
    count=$(sed -n "s/^$name: .*, \([0-9][0-9]*\) failures\$/\1/p" "$log")
    [ "$(printf '%s\n' "$count" | grep -c .)" -eq 1 ] || die "$name printed no failure count (exit $status), see $log"
    if [ "$count" -eq 0 ] && [ "$status" -ne 0 ]; then die "$name crashed (exit $status), see $log"; fi
    if [ "$count" -gt 0 ] && [ "$status" -eq 0 ]; then die "$name counted $count failures and exited 0"; fi
    echo "$count"
}

# ------------------------------------------------------------------------------
# Verilator bench
# ------------------------------------------------------------------------------
# The bench comes first so that the design takes its timescale. -Wall is left
# out, because a patched design that leaves a parameter or a bit unused must
# fail the checks, not the build.
rm -rf "$work/verilator"
verilator --binary --build-jobs 1 --top-module javel_dwa_tb -Ibenches/sv \
    --Mdir "$work/verilator" -o javel_dwa_tb \
    benches/sv/javel_dwa_tb.sv rtl/javel_dwa.sv > "$work/verilator_build.log" 2>&1 \
    || { tail -20 "$work/verilator_build.log" >&2; die "Verilator build failed"; }

"$work/verilator/javel_dwa_tb" > "$work/javel_dwa_tb.log" 2>&1
status=$?
grep -v '^-' "$work/javel_dwa_tb.log"
bench=$(failures_of javel_dwa_tb "$work/javel_dwa_tb.log" $status) || exit 1

# ------------------------------------------------------------------------------
# Icarus reset test
# ------------------------------------------------------------------------------
iverilog -g2012 -I benches/sv -s javel_dwa_reset_tb -o "$work/javel_dwa_reset_tb.vvp" \
    benches/sv/javel_dwa_reset_tb.sv rtl/javel_dwa.sv > "$work/iverilog_build.log" 2>&1 \
    || { cat "$work/iverilog_build.log" >&2; die "Icarus build failed"; }

vvp -n "$work/javel_dwa_reset_tb.vvp" > "$work/javel_dwa_reset_tb.log" 2>&1
status=$?
grep -v 'finish called' "$work/javel_dwa_reset_tb.log"
reset=$(failures_of javel_dwa_reset_tb "$work/javel_dwa_reset_tb.log" $status) || exit 1

echo "failures = $((bench + reset))"
