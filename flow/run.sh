#!/bin/bash
# Stock ORFS flow for rx_top on asap7
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")
target=${2:-finish}

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "flow: FLOW_HOME holds no ORFS Makefile" >&2; exit 1; }
mkdir -p "$work"

# Run every step in the work folder, one core
echo "flow: rx_top on asap7 in $work" >&2
cd "$work"
make --no-print-directory -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1 "$target"
