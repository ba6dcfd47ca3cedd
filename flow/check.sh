#!/bin/bash
# Slack check: synthesis and floorplan, then the worst slack at each corner
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow_check}")
orfs=$work/orfs

command -v openroad > /dev/null || { echo "FAIL: no openroad" >&2; exit 1; }
rm -rf "$work"
mkdir -p "$work"

# Synthesise and floorplan with the flow's own settings
echo "flow-check: synthesis and floorplan in $work" >&2
bash "$root/flow/run.sh" "$orfs" 2_1_floorplan > "$work/flow.log" 2>&1 \
    || { tail -30 "$work/flow.log" >&2; echo "FAIL: the flow stopped before the floorplan" >&2; exit 1; }

setting() {
    make --no-print-directory -s -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$orfs" "print-$1" | sed -n "s/^$1: //p"
}
results=$(setting RESULTS_DIR)

# Time the floorplan at each corner, clocks ideal and wires not yet placed
status=0
for corner in slow fast; do
    upper=$(echo "$corner" | tr a-z A-Z)
    FLOW_CORNER=$corner FLOW_OUT=$work FLOW_LIBS="$(setting "${upper}_LIB_FILES")" \
    FLOW_ODB=$results/2_1_floorplan.odb FLOW_SDC=$root/flow/constraint.sdc FLOW_RC_TCL=$(setting SET_RC_TCL) \
        openroad -no_init -no_splash -exit "$root/flow/floorplan_sta.tcl" > "$work/sta_$corner.log" 2>&1 \
        || { tail -20 "$work/sta_$corner.log" >&2; echo "FAIL: timing at the $corner corner did not run" >&2; exit 1; }

    # Read each slack back; a missing figure fails
    for check in setup hold; do
        slack=$(sed -n "s/^${check}_slack_ps = //p" "$work/$corner.figures")
        if ! [[ $slack =~ ^[-+]?[0-9]+(\.[0-9]+)?$ ]]; then
            echo "FAIL: no $check slack at the $corner corner" >&2
            exit 1
        fi
        echo "flow-check: $check slack at the $corner corner $slack ps"
        if awk -v slack="$slack" 'BEGIN { exit !(slack < 0) }'; then
            echo "FAIL: negative $check slack at the $corner corner ($slack ps, $work/${corner}_paths.rpt)"
            status=1
        fi
    done
done

[ $status -eq 0 ] && echo "flow-check: PASS"
exit $status
