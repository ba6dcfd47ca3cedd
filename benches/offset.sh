#!/usr/bin/env bash
# Slicer mismatch bench
set -euo pipefail

root=$(pwd)
bin=$root/build/bin
decks=$root/benches/offset
work=${SIGNOFF_DIR:?the offset bench runs under signoff}
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}
vdd=${SIGNOFF_VDD:?}
corner=${SIGNOFF_CORNER:?}
osdi=${PDK_ROOT:?}/asap7/models/osdi/bsimcmg.osdi

# Eight dies of six slicers and one CTLE each
seeds=11,23,37,41,53,67,79,97
levels=150,200

# The carry from +15 to +16, where the trim's largest step lies, is searched on the first two dies only,
# because the searches cost most of the bench
step_seeds=11,23
searched_seeds=$seeds
base_level=200

bench=offset
title="offset bench"
source "$root/benches/ngspice.sh"

# Check tools, decks and kit
for tool in offset offset_train; do
    [ -x "$bin/$tool" ] || fail "missing $bin/$tool (run make first)"
done
for deck in ctle dac search; do
    [ -f "$decks/$deck.sp" ] || fail "missing $decks/$deck.sp"
done
[ -f "$osdi" ] || fail "missing $osdi"

cd "$work"
printf 'osdi %s\nset num_threads=1\n' "$osdi" > .spiceinit

# Draw the dies
"$bin/offset" draw --circuits "$root/circuits" --seeds "$seeds" --netlist drawn.sp --record draws.txt > draw.out \
    2> draw.err || fail "draw failed: $(cat draw.err)"
samples=$(awk '$1 == "samples" { print $3 }' draw.out)

# Split the drawn copies by die, so that each search deck reads only its own die's thirteen subcircuits
for seed in ${seeds//,/ }; do
    awk -v die="_s${seed}_" '$1 == ".subckt" { keep = index($2 "_", die) > 0 } keep { print } $1 == ".ends" { keep = 0 }' \
        drawn.sp > "drawn_$seed.sp"
    [ "$(grep -c '^\.subckt' "drawn_$seed.sp")" -eq 13 ] || fail "drawn_$seed.sp does not hold the die's 13 drawn subcircuits"
done
[ "$(cat drawn_*.sp | grep -c '^\.subckt')" -eq "$(grep -c '^\.subckt' drawn.sp)" ] || fail "the dies' drawn files do not add up to drawn.sp"
log "$samples slicers and their CTLEs drawn, $(awk '$1 == "devices_drawn" { print $3 }' draw.out) devices"

# CTLE offsets of each die at the operating point, in normal mode and in cal, beside an undrawn CTLE for the
# common mode
{
    echo "* CTLE copies"
    for seed in nominal ${seeds//,/ }; do
        cell=ctle_s$seed
        [ "$seed" = nominal ] && cell=ctle
        echo "Iref_$seed vdd iref_$seed 20u"
        echo "Xbias_$seed iref_$seed ictle_$seed ipi_$seed vdd 0 bias"
        echo "Ripi_$seed ipi_$seed 0 10k"
        echo "Xterm_$seed inp_$seed inn_$seed vcm_$seed vdd 0 term"
        echo "Xctle_$seed inp_$seed inn_$seed outp_$seed outn_$seed 0 0 cal ictle_$seed vdd 0 $cell"
    done
} > ctle_copies.sp
control="op"
for seed in nominal ${seeds//,/ }; do
    control+="
let ctle_$seed = 1000 * (v(outp_$seed) - v(outn_$seed))
let cm_$seed = (v(outp_$seed) + v(outn_$seed)) / 2
echo ctle_normal $seed \$&ctle_$seed \$&cm_$seed"
done
control+="
alter vcal dc = $vdd
op"
for seed in nominal ${seeds//,/ }; do
    control+="
let cal_$seed = 1000 * (v(outp_$seed) - v(outn_$seed))
echo ctle_cal $seed \$&cal_$seed"
done
write_deck ctle ".include $work/drawn.sp" "$control" "$decks/ctle.sp" "$work/ctle_copies.sp"
run_deck ctle
awk '$1 == "ctle_normal" && $2 != "nominal" { normal[$2] = $3 } $1 == "ctle_cal" && $2 != "nominal" { cal[$2] = $3 }
     END { for (s in normal) print s, normal[s], cal[s] }' ctle.log | sort -n > ctle.txt
[ "$(wc -l < ctle.txt)" -eq 8 ] || fail "CTLE offsets for $(wc -l < ctle.txt) dies, not 8"
awk 'NF != 3 { exit 1 }' ctle.txt || fail "a CTLE offset is missing in ctle.log"
ctle_cm=$(awk '$1 == "ctle_normal" && $2 == "nominal" { print $4 }' ctle.log)
[ -n "$ctle_cm" ] || fail "no undrawn CTLE common mode in ctle.log"
log "CTLE output common mode $ctle_cm V; drawn offsets (mV, normal and cal): $(awk '{ printf "%s %s / ", $2, $3 }' ctle.txt)"

# Threshold DAC: every D and E pin code at the operating point, undrawn
pin_levels() {
    local width=$1 value=$2 bit levels=""
    for ((bit = width - 1; bit >= 0; bit--)); do
        if (( (value >> bit) & 1 )); then levels+=" $vdd"; else levels+=" 0"; fi
    done
    echo "$levels"
}
control=""
for ((code = 0; code < 128; code++)); do
    if (( code < 64 )); then
        read -r -a pins <<< "$(pin_levels 6 "$code")"
        for ((bit = 0; bit < 6; bit++)); do
            control+="alter vd$((5 - bit)) dc = ${pins[bit]}"$'\n'
        done
    fi
    read -r -a pins <<< "$(pin_levels 7 "$code")"
    for ((bit = 0; bit < 7; bit++)); do
        control+="alter ve$((6 - bit)) dc = ${pins[bit]}"$'\n'
    done
    control+="op
let dp = v(vdp)
let dn = v(vdn)
let ep = v(vep)
let en = v(ven)
echo dac_code $code \$&dp \$&dn \$&ep \$&en
destroy all"$'\n'
done
echo ".param incm=$ctle_cm" > dac_params.sp
write_deck dac "" "$control" "$work/dac_params.sp" "$decks/dac.sp"
run_deck dac
awk '$1 == "dac_code" { print $2, $3, $4, $5, $6 }' dac.log > dac.txt
[ "$(wc -l < dac.txt)" -eq 128 ] || fail "DAC curve has $(wc -l < dac.txt) codes, not 128"

# Search decks, one a die and part: every search its own instance of a drawn slicer, with its own input,
# references and static trim, so that no trim line or reference settles during the run. A deck of about a
# dozen instances costs least, because the operating point of a larger one grows faster than its size.
run_searches() {
    local stage=$1 piece=$2 seed name stop
    shift 2
    for seed in ${searched_seeds//,/ }; do
        if [ "$stage" = check ] && ! awk -v s="$seed" '$1 == s { found = 1 } END { exit !found }' codes.txt; then
            continue
        fi
        name=${stage}_$seed${piece:+_$piece}
        "$bin/offset" deck --stage "$stage" --seeds "$seed" --levels "$levels" --dac dac.txt --vdd "$vdd" \
            --cm "$ctle_cm" --deck "$name.stimulus.sp" --plan "$name.plan" --columns "$name.columns" "$@" \
            > "$name.deck.out" 2> "$name.deck.err" || fail "offset deck failed: $(cat "$name.deck.err")"
        stop=$(awk '$1 == "stop" { print $3 }' "$name.deck.out")
        # Every deck runs with a 4 ps cap. At ff a 5 ps cap stopped 11 of 34 decks with a too-small step at
        # the middle of a clock edge, and a 4.9 ps cap moved trip points by up to 8 mV from those found with
        # 4 ps and 2 ps caps.
        write_deck "$name" ".include $work/drawn_$seed.sp" "set wr_singlescale
set wr_vecnames
tran 5p $stop 0 4p
wrdata $name.dat $(cat "$name.columns")" "$decks/search.sp" "$work/$name.stimulus.sp"
        run_deck_finer "$name" "tran 5p $stop 0 2p"
        "$bin/offset" trips --stage "$stage" --plan "$name.plan" --wave "$name.dat" --vdd "$vdd" --out "$name.trips" \
            > "$name.trips.out" 2> "$name.trips.err" || fail "offset trips failed: $(cat "$name.trips.err")"
        rm -f "$name.dat"
        cat "$name.plan" >> "$stage.plan"
        recheck "$name" "$seed"
        cat "$name.trips" >> "$stage.trips"
    done
}

# Search once more every search of a deck that ended at its start, after the references have settled
# further, and keep a trip point only where the re-check converged
recheck() {
    local name=$1 seed=$2 again=${1}_recheck stop undecided
    undecided=$(awk '$1 == "undecided" { print $3 }' "$name.trips.out")
    [ -n "$undecided" ] || fail "offset trips printed no count of undecided searches for $name"
    [ "$undecided" -gt 0 ] || return 0
    log "$name: $undecided searches undecided, re-checking them"
    "$bin/offset" recheck --stage "$stage" --plan "$name.plan" --trips "$name.trips" --vdd "$vdd" --cm "$ctle_cm" \
        --deck "$again.stimulus.sp" --out "$again.plan" --columns "$again.columns" > "$again.deck.out" \
        2> "$again.deck.err" || fail "offset recheck failed: $(cat "$again.deck.err")"
    stop=$(awk '$1 == "stop" { print $3 }' "$again.deck.out")
    write_deck "$again" ".include $work/drawn_$seed.sp" "set wr_singlescale
set wr_vecnames
tran 5p $stop 0 4p
wrdata $again.dat $(cat "$again.columns")" "$decks/search.sp" "$work/$again.stimulus.sp"
    run_deck_finer "$again" "tran 5p $stop 0 2p"
    "$bin/offset" trips --stage recheck --plan "$again.plan" --wave "$again.dat" --vdd "$vdd" --out "$again.trips" \
        > "$again.trips.out" 2> "$again.trips.err" || fail "offset trips failed: $(cat "$again.trips.err")"
    rm -f "$again.dat"
    "$bin/offset" confirm --trips "$name.trips" --rechecks "$again.trips" --out "$name.confirmed.trips" \
        > "$again.confirm.out" 2> "$again.confirm.err" || fail "offset confirm failed: $(cat "$again.confirm.err")"
    if [ -s "$again.confirm.err" ]; then
        log "$(cat "$again.confirm.err")"
    fi
    mv "$name.trips" "$name.first.trips"
    mv "$name.confirmed.trips" "$name.trips"
    awk -v stage="$stage" '$1 == "rechecked" { r = $3 } $1 == "confirmed" { c = $3 } $1 == "undecided" { u = $3 }
        END { print stage, r, c, u }' "$again.confirm.out" >> rechecks.txt
}

# Offsets at trim 0 at the 200 mV level's thresholds, the error slicers at both signs, then the trim curves
: > offsets.plan; : > offsets.trips; : > trims.plan; : > trims.trips; : > check.plan; : > check.trips
: > rechecks.txt
run_searches offsets ""
run_searches trims range --offsets offsets.trips --knots 31,63
searched_seeds=$step_seeds run_searches trims step --offsets offsets.trips --knots 15,16
cat offsets.plan trims.plan > measure.plan
cat offsets.trips trims.trips > measure.trips

# Train each die at each outer level on the model. A training that ends in FAIL leaves that die unchecked at
# that level, so that its slicers do not count as samples.
: > codes.txt
: > failed.txt
for seed in ${seeds//,/ }; do
    read -r ctle_mv ctle_cal_mv <<< "$(awk -v s="$seed" '$1 == s { print $2, $3 }' ctle.txt)"
    for level in ${levels//,/ }; do
        name=train_${seed}_$level
        "$bin/offset_train" --plan measure.plan --trips measure.trips --dac dac.txt --ctle-mv "$ctle_mv" \
            --ctle-cal-mv "$ctle_cal_mv" --seed "$seed" --level "$level" --base-level "$base_level" \
            --corner "$corner" --vdd "$vdd" --params "model_${seed}_$level.params" > "$name.out" 2> "$name.log" \
            || fail "training of die $seed at $level mV did not run: $(tail -2 "$name.log")"
        if grep -q "^failed " "$name.out"; then
            cat "$name.out" >> failed.txt
            log "die $seed at $level mV: training ended in FAIL, cause $(awk '{ print $5 }' "$name.out")"
        else
            cat "$name.out" >> codes.txt
        fi
    done
done
log "trained codes (die, level, D, E+, E-, trims at the pins): $(tr '\n' '/' < codes.txt)"
[ -s codes.txt ] || fail "no die trained at any level"

# Trip points with the trained codes
run_searches check "" --codes codes.txt --ctle ctle.txt

# Figures
"$bin/offset" summary --measure-plan measure.plan --check-plan check.plan --measure-trips measure.trips \
    --check-trips check.trips --ctle ctle.txt --failed failed.txt --levels "$levels" > summary.out 2> summary.err \
    || fail "offset summary failed: $(cat summary.err)"
if [ -s summary.err ]; then
    log "$(cat summary.err)"
fi
grep -E '^[a-z0-9_]+ = ' summary.out || fail "offset summary printed no figures"

# Searches that ended at their start, and those of them that stayed undecided after their re-check
awk '{ r += $2; c += $3; u += $4 } END { printf "searches_rechecked = %d\nsearches_confirmed = %d\nsearches_undecided = %d\n", r, c, u }' \
    rechecks.txt

# CPU time of every child
times > times.txt
cpu_seconds=$(awk 'NR == 2 { n = split($1 " " $2, t, /[ ms]+/); for (i = 1; i < n; i += 2) s += t[i] * 60 + t[i + 1]; printf "%.1f", s }' times.txt)
echo "cpu_seconds = $cpu_seconds"
