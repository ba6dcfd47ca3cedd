#!/usr/bin/env bash
# Model bench, block characterisation then training with rx_top at +-200 ppm
set -euo pipefail

root=$(pwd)
bin=$root/build/bin
work=${SIGNOFF_DIR:?the model bench runs under signoff}

fail() {
    echo "model: $*" >&2
    exit 1
}

log() {
    echo "model: $*" >&2
}

# Check the tool and the script that measures the blocks
[ -x "$bin/model" ] || fail "missing $bin/model (run make first)"
[ -f "$root/benches/characterise.sh" ] || fail "missing benches/characterise.sh"

# Measure the blocks at this corner into model.params
log "block characterisation at corner ${SIGNOFF_CORNER:-unknown}"
rm -f "$work/model.params"
bash "$root/benches/characterise.sh" --print > "$work/characterise.out" 2> "$work/characterise.log" \
    || fail "block characterisation failed, see $work/characterise.log"
[ -s "$work/model.params" ] || fail "block characterisation wrote no $work/model.params"
grep -E '^[a-z0-9_]+ = ' "$work/characterise.out" | sed 's/^/block_/' \
    || fail "block characterisation printed no figures"

# Train at +200 and -200 ppm and run 10^7 bits after each lock
log "training and long runs"
cd "$work"
"$bin/model" --params model.params --no-lane > model.out 2> model.log \
    || fail "model tool failed: $(tail -3 model.log)"
grep -E '^[a-z0-9_]+ = ' model.out || fail "model tool printed no figures"
log "$(grep -c . model.log) progress lines in $work/model.log"
