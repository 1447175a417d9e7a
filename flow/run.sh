#!/usr/bin/env bash
# Wake-up sequencer registers through the stock OpenROAD flow
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
if [ $# -ne 1 ]; then
    echo "usage: flow/run.sh RUN_FOLDER" >&2
    exit 2
fi
mkdir -p "$1"
run=$(cd "$1" && pwd)

# Share the machine and keep yosys-abc off a long TMPDIR
export TMPDIR=/tmp
export NUM_CORES=2
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}

# Keep a calling make's command-line variables out of the flow's own make
unset MAKEFLAGS MFLAGS MAKELEVEL

flow_make() {
    make --no-print-directory -C "$run" -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run" "$@"
}

fail() {
    echo "flow: $1" >&2
    exit 1
}

start=$SECONDS
commit=$(git -C "$root" rev-parse --short HEAD 2>/dev/null || echo unknown)
git -C "$root" diff --quiet HEAD -- 2>/dev/null || commit="$commit, with changes"
echo "flow: commit $commit, run folder $run"

# Clear an earlier run
rm -rf "$run/logs" "$run/objects" "$run/reports" "$run/results" "$run"/timing_*.log "$run/flow.log"

# Run the flow from RTL to GDS
echo "flow: running the stock flow on rtl/wake_sequencer_core.sv (log in flow.log)"
if ! flow_make > "$run/flow.log" 2>&1; then
    tail -n 30 "$run/flow.log" >&2
    fail "the flow failed, see $run/flow.log"
fi
echo "flow: routed in $((SECONDS - start)) s"

# Time the routed design at each corner
results="$run/results/ihp-sg13g2/wake_sequencer_core/base"
for corner in slow fast; do
    key="${corner^^}_LIB_FILES"
    liberty=$(flow_make "print-$key" | sed -n "s/^$key: //p")
    [ -n "$liberty" ] || fail "the flow gives no $key"
    echo "flow: timing the routed design at the $corner corner"
    LIBERTY=$liberty NETLIST="$results/6_final.v" SPEF="$results/6_final.spef" SDC="$root/flow/constraint.sdc" \
        sta -no_splash -exit "$root/flow/timing.tcl" > "$run/timing_$corner.log" 2>&1 \
        || fail "OpenSTA failed at the $corner corner, see $run/timing_$corner.log"
done

# Print the figures
PYTHONPATH="$root${PYTHONPATH:+:$PYTHONPATH}" python3 -m louvik.flow "$run"
echo "flow: finished in $((SECONDS - start)) s"
