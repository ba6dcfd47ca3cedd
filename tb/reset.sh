#!/bin/bash
# Reset test of the logic in Icarus Verilog
set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/logic/reset}
mkdir -p "$work"

# Build from the project's file list
echo "reset: building with iverilog"
sources=()
while read -r file; do
    sources+=("$root/$file")
done < "$root/rtl/files.f"
iverilog -g2012 -o "$work/reset.vvp" -s reset_tb "${sources[@]}" "$root/tb/reset_tb.sv"

# Run, and fail when the figure is missing
echo "reset: running vvp in $work"
cd "$work"
vvp -n reset.vvp | tee reset.log
if ! grep -Eq '^unknown_outputs = [0-9]+$' reset.log; then
    echo "reset: no unknown_outputs figure in the log"
    exit 1
fi
