#!/usr/bin/env bash
# Single-slicer trim bench
set -euo pipefail

usage="usage: bash benches/trim.sh CORNER [CODESTEP] (corners tt ss ss_cold ff ff_hot_lowv ss_lowrc ff_highrc)"
corner=${1:?$usage}
codestep=${2:-31}
root=$(pwd)
osdi=${PDK_ROOT:?}/asap7/models/osdi/bsimcmg.osdi
work=$root/build/trim/$corner

bench=trim
title="trim bench"
header=""
netlist=""
source "$root/benches/ngspice.sh"

# Process, supply, temperature, passives, the CTLE's output common mode and the D and E codes. The
# crossings take the CTLE's common mode of runs/crossed_corners.md and the typical corner's codes.
case $corner in
    tt)          set -- TT 0.7 25 1.0 1.0 0.5024 22 44 ;;
    ss)          set -- SS 0.665 125 1.15 1.10 0.4494 26 51 ;;
    ss_cold)     set -- SS 0.665 -40 1.15 1.10 0.4669 26 52 ;;
    ff)          set -- FF 0.735 -40 0.85 0.90 0.5566 18 36 ;;
    ff_hot_lowv) set -- FF 0.665 125 0.85 0.90 0.482 22 44 ;;
    ss_lowrc)    set -- SS 0.665 125 0.85 0.90 0.505 22 44 ;;
    ff_highrc)   set -- FF 0.735 -40 1.15 1.10 0.494 22 44 ;;
    *) fail "unknown corner $corner; $usage" ;;
esac
process=$1 vdd=$2 temp=$3 rfac=$4 cfac=$5 cm=$6
codes="$7 $8"
[[ $codestep =~ ^[0-9]+$ ]] && (( codestep >= 1 && codestep <= 31 )) || fail "CODESTEP must be 1 to 31"

# Check kit, tools and deck
command -v ngspice > /dev/null || fail "ngspice not found"
[ -f "$osdi" ] || fail "missing $osdi"
model=$PDK_ROOT/asap7/models/ngspice/7nm_$process.pm
[ -f "$model" ] || fail "missing $model"
for file in benches/trim.sp circuits/slicer.sp circuits/trim_dac.sp circuits/thr_dac.sp circuits/xor_dec.sp; do
    [ -f "$root/$file" ] || fail "missing $file"
done

mkdir -p "$work"
cd "$work"
printf 'osdi %s\nset num_threads=1\n' "$osdi" > .spiceinit
: > deck_times.txt
log "corner $corner: $process, vdd $vdd V, $temp C, rfac $rfac, cfac $cfac, common mode $cm V, code step $codestep"

# One deck at each threshold, D for the data slicers and E for the error slicer
range_min=1000
step_max=0
for code in $codes; do
    name=trim_$code
    threshold=$(awk -v c="$code" -v v="$vdd" 'BEGIN { printf "%.6f", 0.004 * c * v / 0.7 }')
    {
        echo "* $title, threshold code $code, corner $corner"
        echo ".include $model"
        echo ".temp $temp"
        echo ".param vdd=$vdd rfac=$rfac cfac=$cfac wire=1.0 incm=$cm thr=$threshold refcap=200f codestep=$codestep srcfac=1"
        for cell in slicer trim_dac thr_dac xor_dec; do
            echo ".include $root/circuits/$cell.sp"
        done
        tail -n +2 "$root/benches/trim.sp" | sed 's/^\.endc$/echo run_finished\n.endc/'
    } > "$name.sp"
    run_deck "$name"

    # Read the deck's figures, each of which must be there
    for key in offset_code0_mv range_plus_mv range_minus_mv step_max_mv step_min_mv steps_backwards runs_stopped_early; do
        value=$(awk -v k="$key" '$1 == k && $2 == "=" { print $3 }' "$name.log")
        [ -n "$value" ] || fail "no $key in $name.log"
        printf -v "$key" '%s' "$value"
        echo "trim_code${code}_$key = $value"
    done
    ! grep -q "no trip point found" "$name.log" || fail "a search at threshold code $code found no trip point"
    [ "$runs_stopped_early" = 0 ] || fail "$runs_stopped_early runs at threshold code $code stopped early"
    [ "$steps_backwards" = 0 ] || log "threshold code $code: $steps_backwards steps backwards"
    range_min=$(awk -v a="$range_min" -v b="$range_plus_mv" -v c="$range_minus_mv" 'BEGIN { m = a; if (b < m) m = b; if (c < m) m = c; print m }')
    step_max=$(awk -v a="$step_max" -v b="$step_max_mv" 'BEGIN { print (b > a ? b : a) }')
done

# Worst of both thresholds, against the trim's limits
echo "trim_range_min_mv = $range_min"
echo "trim_step_max_mv = $step_max"
cpu=$(awk '{ s += $2 + $3 } END { printf "%.1f", s }' deck_times.txt)
echo "cpu_seconds = $cpu"
awk -v r="$range_min" -v s="$step_max" 'BEGIN { exit !(r >= 40 && s <= 3) }' \
    || fail "range $range_min mV (at least 40) or step $step_max mV (at most 3) missed at $corner"
log "range and step met at $corner"
