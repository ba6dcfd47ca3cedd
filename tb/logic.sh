#!/bin/bash
# Logic bench: rx_top's loops closed around the link model
set -euo pipefail

root=$(pwd)
bench=$root/build/bin/logic_bench
params=${LOGIC_PARAMS:-$root/tests/cases/synthetic.params}
lock_params=${LOGIC_LOCK_PARAMS:-$root/tests/cases/model_tt.params,$root/tests/cases/model_ff.params}
work=${SIGNOFF_DIR:-$root/build/logic/bench}

[ -x "$bench" ] || { echo "logic: missing $bench (run make first)" >&2; exit 1; }
[ -f "$params" ] || { echo "logic: missing $params" >&2; exit 1; }
for file in ${lock_params//,/ }; do
    [ -f "$file" ] || { echo "logic: missing $file" >&2; exit 1; }
done
mkdir -p "$work"
cd "$work"

# Run the cases, and fail when a figure is missing
echo "logic: cases on the model with $params, lock cases also on $lock_params" >&2
"$bench" --params "$params" --lock-params "$lock_params" | tee logic.out
for figure in failures cases; do
    if ! grep -Eq "^$figure = [0-9]+$" logic.out; then
        echo "logic: no $figure figure in the output" >&2
        exit 1
    fi
done
