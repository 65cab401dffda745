#!/bin/sh
# ------------------------------------------------------------------------------
# run.sh    Stock OpenROAD flow on the Cotbin logic
# ------------------------------------------------------------------------------

set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}
: "${FLOW_HOME:?FLOW_HOME must name the stock flow}"
: "${PDK_ROOT:?PDK_ROOT must name the kit}"

# the logic sources as the project's Makefile lists them
sources=$(make -s --no-print-directory -C "$root" --eval 'flow-sources: ; @echo $(LOGIC)' flow-sources)
[ -n "$sources" ] || { echo "flow: no LOGIC sources in $root/Makefile" >&2; exit 1; }

# Each run starts clean, so no stage is taken from an older RTL.
rm -rf "$work"
mkdir -p "$work"

[ $# -gt 0 ] || set -- finish

# two threads at most, one stage at a time
if make -C "$FLOW_HOME" -j1 \
        DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" \
        COTBIN_ROOT="$root" \
        COTBIN_SOURCES="$sources" \
        NUM_CORES=2 \
        "$@" > "$work/flow.log" 2>&1; then
    echo "flow: $* done, log in $work/flow.log"
else
    tail -n 40 "$work/flow.log" >&2
    echo "flow: $* failed, log in $work/flow.log" >&2
    exit 1
fi
