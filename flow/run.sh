#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh  CUEVA logic through the stock OpenROAD flow
# ------------------------------------------------------------------------------
# usage: flow/run.sh [work folder, default build/flow]
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow scripts}"

# Yosys's abc hangs with a long TMPDIR when TERM is unset, as it can be under CI.
export TMPDIR=/tmp

# Four threads keep the routing, and with it the layout fault's rerun, near 6 minutes of wall time.
flow=(make --no-print-directory -C "$work" -f "$FLOW_HOME/Makefile"
      DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=4)

# synthesis to routed layout
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
if ! "${flow[@]}" > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "flow/run.sh: the stock flow failed, see $work/flow.log" >&2
    exit 1
fi

# slack at each corner, one corner loaded at a time
# The kit's own lists are read, so the timing does not follow the flow's settings.
declare -A liberty=([slow]=WC_NLDM_LIB_FILES [fast]=BC_NLDM_LIB_FILES)
for corner in slow fast; do
    variable=${liberty[$corner]}
    libs=$("${flow[@]}" "print-$variable" | sed -n "s/^$variable: //p")
    [ -n "$libs" ] || { echo "flow/run.sh: no $variable from the flow" >&2; exit 1; }
    CUEVA_CORNER=$corner CUEVA_LIBS=$libs CUEVA_SDC=$root/flow/cueva_ctrl.sdc \
    CUEVA_RESULTS=$work/results/asap7/cueva_ctrl/base CUEVA_REPORT=$work/slack-$corner.rpt \
        openroad -no_splash -exit "$root/flow/slack.tcl" > "$work/slack-$corner.log" 2>&1 || {
        tail -n 20 "$work/slack-$corner.log" >&2
        echo "flow/run.sh: OpenSTA failed at $corner, see $work/slack-$corner.log" >&2
        exit 1
    }
done
