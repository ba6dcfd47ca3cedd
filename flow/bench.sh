#!/bin/bash
# Flow bench: route rx_top, then time it at each corner on its own
set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/flow/bench}
tool=$root/build/bin/flow_figures
orfs=$work/orfs

[ -x "$tool" ] || { echo "flow: missing $tool (run make first)" >&2; exit 1; }
command -v openroad > /dev/null || { echo "flow: no openroad" >&2; exit 1; }
mkdir -p "$work"

# Route the logic in this run's own folder. The figures need neither fill nor the final
# report, so the flow stops after detailed routing.
bash "$root/flow/run.sh" "$orfs" 5_2_route > "$work/flow.log" 2>&1 \
    || { tail -30 "$work/flow.log" >&2; echo "flow: the flow failed" >&2; exit 1; }
echo "flow: routed" >&2

# Read the flow's own settings back
setting() {
    make --no-print-directory -s -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$orfs" "print-$1" | sed -n "s/^$1: //p"
}
results=$(setting RESULTS_DIR)
reports=$(setting REPORTS_DIR)
logs=$(setting LOG_DIR)

# Time the routed design at each corner in a session of its own
for corner in slow fast; do
    upper=$(echo "$corner" | tr a-z A-Z)
    echo "flow: timing at the $corner corner" >&2
    FLOW_CORNER=$corner FLOW_OUT=$work FLOW_LIBS="$(setting "${upper}_LIB_FILES")" \
    FLOW_ODB=$results/5_2_route.odb FLOW_SDC=$root/flow/constraint.sdc \
    FLOW_RC_TCL=$(setting SET_RC_TCL) FLOW_RCX_RULES=$(setting RCX_RULES) \
        openroad -no_init -no_splash -exit "$root/flow/corner_sta.tcl" > "$work/sta_$corner.log" 2>&1 \
        || { tail -20 "$work/sta_$corner.log" >&2; echo "flow: timing at $corner failed" >&2; exit 1; }
done

# Print the figures; a missing report or figure fails here
"$tool" --drc "$reports/5_route_drc.rpt" --drc-metrics "$logs/5_2_route.json" \
    --slow "$work/slow.figures" --fast "$work/fast.figures" \
    --sdc "$work/slow.sdc,$work/fast.sdc" --cells "$work/slow.cells"
