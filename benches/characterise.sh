#!/usr/bin/env bash
# Block characterisation for the link model
set -euo pipefail

root=$(pwd)
bin=$root/build/bin
decks=$root/benches/blocks
work=${SIGNOFF_DIR:?the characterisation runs under signoff}
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}
vdd=${SIGNOFF_VDD:?}
corner=${SIGNOFF_CORNER:?}
osdi=${PDK_ROOT:?}/asap7/models/osdi/bsimcmg.osdi

print=0
for argument in "$@"; do
    case $argument in
        --print) print=1 ;;
        *) echo "characterise: unknown argument $argument" >&2; exit 1 ;;
    esac
done

ui_ps=62.5
ui=62.5e-12
lsb_mv=4
cslicer=1f

# Pulse runs: one UI on each line in turn, each window 52 UI, samples every 1.25 ps over 48 UI
pulse_window_ui=52
pulse_ui=48
pulse_step=1.25e-12
pulse_tran_step=2.5p

# Slicer searches: trip points and sensitivities by bisection with one test a run, the sampling instant
# by rounds of several levels
trip_rounds=10
timing_levels=4
timing_rounds=4
sens_rounds=10
first_edge=150e-12
aperture_step_mv=5

# Interpolator sweep: each binary code held a little over one clock period, so that the interpolator's
# own retiming latches every code. Code 0 is held 1.2 ns first, for the clock path to settle.
pi_first=1.2e-9
pi_hold=130e-12

fail() {
    echo "characterise: $*" >&2
    exit 1
}

log() {
    echo "characterise: $*" >&2
}

# Check tools, decks and kit
for tool in pulses slicer_search step_tau pi_curve trim_curve; do
    [ -x "$bin/$tool" ] || fail "missing $bin/$tool (run make first)"
done
for deck in front clock dac dac_loads slicer; do
    [ -f "$decks/$deck.sp" ] || fail "missing $decks/$deck.sp"
done
[ -f "$osdi" ] || fail "missing $osdi"

cd "$work"
printf 'osdi %s\nset num_threads=1\n' "$osdi" > .spiceinit

# Run one deck and insist that it finished
run_deck() {
    local name=$1
    log "ngspice $name"
    ngspice -b "$name.sp" > "$name.log" 2>&1 || fail "ngspice $name exited non-zero, see $work/$name.log"
    grep -q "^run_finished" "$name.log" || fail "ngspice $name did not finish, see $work/$name.log"
    if grep -qiE "^error|simulation interrupted|timestep too small" "$name.log"; then
        fail "ngspice $name reported an error, see $work/$name.log"
    fi
}

# Run a large deck under KLU, and again under the default solver if KLU's operating point fails
run_large_deck() {
    local name=$1
    sed 's/^\.option rshunt=1e8$/.option rshunt=1e8 klu/' "$name.sp" > "$name.klu.sp"
    if ( run_deck "$name.klu" ); then
        mv "$name.klu.log" "$name.log"
        return 0
    fi
    log "KLU run of $name failed, see $work/$name.klu.log; trying the default solver"
    run_deck "$name"
}

# Run a deck, and again with a finer time step if ASAP7 stops it on a too-small step
run_deck_finer() {
    local name=$1 coarse=$2 fine=$3
    if ( run_deck "$name" ); then
        return 0
    fi
    log "rerunning $name with a $fine time step"
    mv "$name.log" "$name.coarse.log"
    sed -i "s/^tran $coarse /tran $fine /" "$name.sp"
    run_deck "$name"
}

# Write a deck from the corner's header, the cells, parameters, bench files and a control block
write_deck() {
    local name=$1 params=$2 control=$3
    shift 3
    {
        echo "* block characterisation, $name, corner $corner"
        echo ".include $header"
        echo ".include $netlist"
        echo "$params"
        for part in "$@"; do
            echo ".include $part"
        done
        echo ".control"
        echo "$control"
        echo "echo run_finished"
        echo ".endc"
        echo ".end"
    } > "$name.sp"
}

# Read one figure from a tool's output
figure() {
    local name=$1 file=$2 value
    value=$(awk -v key="$name" '$1 == key && $2 == "=" { print $3; exit }' "$file")
    [ -n "$value" ] || fail "no figure $name in $file"
    echo "$value"
}

# Values of one key line from a tool's output
values() {
    local name=$1 file=$2 line
    line=$(awk -v key="$name" '$1 == key && $2 == "=" { $1 = ""; $2 = ""; sub(/^ +/, ""); print; exit }' "$file")
    [ -n "$line" ] || fail "no line $name in $file"
    echo "$line"
}

calc() {
    awk "BEGIN { $1 }"
}

# Pulse responses: victim, then neighbour 1, then neighbour 2, one window each
window=$(calc "printf \"%.6e\", $pulse_window_ui * $ui")
launch_v=$ui
launch_1=$(calc "printf \"%.6e\", $launch_v + $window")
launch_2=$(calc "printf \"%.6e\", $launch_v + 2 * $window")
stop=$(calc "printf \"%.6e\", $launch_v + 3 * $window")

# Drive one line's legs with a single UI of +1 (0.3 V on each open-circuit leg, 25 ps ramps)
pulse_legs() {
    local name=$1 launch=$2
    calc "t = $launch; r = 25e-12; u = $ui
          printf \"Vt%sp s%sp 0 PWL(0 0.35 %.6e 0.35 %.6e 0.65 %.6e 0.65 %.6e 0.35)\n\", \"$name\", \"$name\", t, t + r, t + u, t + u + r
          printf \"Vt%sn s%sn 0 PWL(0 0.35 %.6e 0.35 %.6e 0.05 %.6e 0.05 %.6e 0.35)\n\", \"$name\", \"$name\", t, t + r, t + u, t + u + r"
}
{
    echo "* single-UI pulses on the three lines"
    pulse_legs v "$launch_v"
    pulse_legs 1 "$launch_1"
    pulse_legs 2 "$launch_2"
} > pulse_drive.inc

pulse_count=$(calc "printf \"%d\", $pulse_ui * $ui / $pulse_step + 0.5")
best_code=-1
best_opening=-1e9
for code in 0 1 2 3; do
    control="set wr_singlescale
set wr_vecnames
tran $pulse_tran_step $stop
wrdata pulse$code.dat v(outp) v(outn)"
    # Take the CTLE's offsets and output common mode at the operating point, normal and in cal
    if [ "$code" -eq 0 ]; then
        control+="
op
let ctle_diff = 1000 * (v(outp) - v(outn))
let ctle_cm = (v(outp) + v(outn)) / 2
echo ctle_offset_mv \$&ctle_diff
echo ctle_cm_v \$&ctle_cm
alter vcal dc = $vdd
op
let ctle_cal = 1000 * (v(outp) - v(outn))
echo ctle_cal_offset_mv \$&ctle_cal"
    fi
    write_deck "pulse$code" ".param pk1=$((code >> 1)) pk0=$((code & 1)) cslicer=$cslicer" "$control" \
        "$root/channel/far_end.sp" "$root/channel/channel.sp" "$decks/front.sp" "$work/pulse_drive.inc"
    run_deck "pulse$code"
    "$bin/pulses" --wave "pulse$code.dat" --plus "v(outp)" --minus "v(outn)" \
        --launch "$launch_v,$launch_1,$launch_2" \
        --names "pulse_victim_ctle${code}_mv,pulse_neighbour1_ctle${code}_mv,pulse_neighbour2_ctle${code}_mv" \
        --step "$pulse_step" --count "$pulse_count" --quiet 40e-12 --ui "$ui" --outer "pulse_victim_ctle${code}_mv" \
        > "pulse$code.out" 2> "pulse$code.err" || fail "pulses failed on code $code: $(cat "pulse$code.err")"
    opening=$(figure opening_mv "pulse$code.out")
    log "CTLE code $code: outer level $(figure outer_mv "pulse$code.out") mV, worst-case opening $opening mV"
    if calc "exit !($opening > $best_opening)"; then
        best_code=$code
        best_opening=$opening
    fi
done
ctle_code=$best_code
outer_mv=$(figure outer_mv "pulse$ctle_code.out")
main_mv=$(figure main_mv "pulse$ctle_code.out")
ctle_offset_mv=$(awk '$1 == "ctle_offset_mv" { print $2 }' pulse0.log | tail -1)
ctle_cal_offset_mv=$(awk '$1 == "ctle_cal_offset_mv" { print $2 }' pulse0.log | tail -1)
ctle_cm=$(awk '$1 == "ctle_cm_v" { print $2 }' pulse0.log | tail -1)
[ -n "$ctle_offset_mv" ] && [ -n "$ctle_cal_offset_mv" ] && [ -n "$ctle_cm" ] || fail "no CTLE operating point in pulse0.log"
log "CTLE code $ctle_code chosen, outer level $outer_mv mV, output common mode $ctle_cm V"

# Working thresholds: data at half the outer level, error at the outer level
d_code=$(calc "printf \"%d\", $outer_mv / 2 / $lsb_mv + 0.5")
e_code=$(calc "printf \"%d\", $outer_mv / $lsb_mv + 0.5")
(( d_code >= 1 && d_code <= 63 )) || fail "D code $d_code out of range"
(( e_code >= 1 && e_code <= 63 )) || fail "E code $e_code out of range"

# Bus value as pin voltages, most significant bit first
pin_levels() {
    local width=$1 value=$2 bit levels=""
    for ((bit = width - 1; bit >= 0; bit--)); do
        if (( (value >> bit) & 1 )); then levels+=" $vdd"; else levels+=" 0"; fi
    done
    echo "$levels"
}

# Threshold DAC curves: every D and E pin code at the operating point
control=""
for ((code = 0; code < 128; code++)); do
    if (( code < 64 )); then
        read -r -a levels <<< "$(pin_levels 6 "$code")"
        for ((bit = 0; bit < 6; bit++)); do
            control+="alter vd$((5 - bit)) dc = ${levels[bit]}"$'\n'
        done
    fi
    read -r -a levels <<< "$(pin_levels 7 "$code")"
    for ((bit = 0; bit < 7; bit++)); do
        control+="alter ve$((6 - bit)) dc = ${levels[bit]}"$'\n'
    done
    control+="op
let dp = v(vdp)
let dn = v(vdn)
let ep = v(vep)
let en = v(ven)
echo dac_code $code \$&dp \$&dn \$&ep \$&en
destroy all"$'\n'
done
sources=""
for bit in 5 4 3 2 1 0; do sources+="Vd$bit d$bit 0 0"$'\n'; done
for bit in 6 5 4 3 2 1 0; do sources+="Ve$bit e$bit 0 0"$'\n'; done
write_deck dac_curve "$sources
.param incm=$ctle_cm" "$control" "$decks/dac.sp"
run_deck dac_curve
awk '$1 == "dac_code" { print $2, $3, $4, $5, $6 }' dac_curve.log > dac_curve.txt
[ "$(wc -l < dac_curve.txt)" -eq 128 ] || fail "DAC curve has $(wc -l < dac_curve.txt) codes, not 128"
dac_d_mv=$(awk '$1 < 64 { printf "%s%.3f", (n++ ? " " : ""), ($2 - $3) * 1000 }' dac_curve.txt)
dac_e_mv=$(awk '{ printf "%s%.3f", (n++ ? " " : ""), ($4 - $5) * 1000 }' dac_curve.txt)
read -r vdp_level vdn_level <<< "$(awk -v c="$d_code" '$1 == c { print $2, $3 }' dac_curve.txt)"
read -r vep_level ven_level <<< "$(awk -v c="$e_code" '$1 == c { print $4, $5 }' dac_curve.txt)"
e_minus_pins=$(( (128 - e_code) & 127 ))
read -r vep_minus ven_minus <<< "$(awk -v c="$e_minus_pins" '$1 == c { print $4, $5 }' dac_curve.txt)"
d_threshold=$(calc "print $vdp_level - $vdn_level")
e_threshold=$(calc "print $vep_level - $ven_level")
log "D code $d_code gives $(calc "printf \"%.2f\", $d_threshold * 1000") mV, E code $e_code gives $(calc "printf \"%.2f\", $e_threshold * 1000") mV"

# E's step response from -E to +E with the reference loads
e_step_at=1e-9
sources=""
read -r -a from_levels <<< "$(pin_levels 7 "$e_minus_pins")"
read -r -a to_levels <<< "$(pin_levels 7 "$e_code")"
for ((bit = 0; bit < 7; bit++)); do
    sources+="Ve$((6 - bit)) e$((6 - bit)) 0 PWL(0 ${from_levels[bit]} $e_step_at ${from_levels[bit]} $(calc "printf \"%.6e\", $e_step_at + 20e-12") ${to_levels[bit]})"$'\n'
done
read -r -a levels <<< "$(pin_levels 6 "$d_code")"
for ((bit = 0; bit < 6; bit++)); do
    sources+="Vd$((5 - bit)) d$((5 - bit)) 0 ${levels[bit]}"$'\n'
done
write_deck dac_step "$sources
.param incm=$ctle_cm" "set wr_singlescale
set wr_vecnames
tran 50p 40n
wrdata dac_step.dat v(vep) v(ven)" "$decks/dac.sp" "$decks/dac_loads.sp"
run_deck_finer dac_step 50p 20p
"$bin/step_tau" --wave dac_step.dat --signal "v(vep)" --minus "v(ven)" --start "$(calc "printf \"%.6e\", $e_step_at + 10e-12")" \
    > dac_step.out 2> dac_step.err || fail "step_tau failed: $(cat dac_step.err)"
dac_e_tau_ns=$(figure tau_ns dac_step.out)
log "E step time constant $dac_e_tau_ns ns"

# Slicer instances: name, reference pair, trim pin code, load. The upper data and error slicers take the
# knots of the trim interpolation and two direct codes to check it; the lower data slicer takes code 0
# and one code of each sign to check that it mirrors the upper one.
trim_codes=(0 1 2 4 8 16 31 33 34 36 40 48 63 21 44)
instances=()
for code in "${trim_codes[@]}"; do
    instances+=("hi_$code:$vdp_level:$vdn_level:$code:light")
    instances+=("err_$code:$vep_level:$ven_level:$code:light")
done
for code in 0 16 48; do
    instances+=("lo_$code:$vdn_level:$vdp_level:$code:light")
done

# Write the slicer instances of one search state
slicer_instances() {
    local entry name refp refn code load levels bit
    for entry in "$@"; do
        IFS=: read -r name refp refn code load <<< "$entry"
        read -r -a levels <<< "$(pin_levels 6 "$code")"
        local pins=""
        for ((bit = 0; bit < 6; bit++)); do
            if [ "${levels[bit]}" = 0 ]; then pins+=" 0"; else pins+=" vdd"; fi
        done
        # The references come through the DAC's own output resistance, with each slicer's share of its decoupling
        echo "Rck_$name ckx ck_$name 25"
        echo "Cck_$name ck_$name 0 {0.2f*30*cfac*wire}"
        echo "Vrp_$name srp_$name 0 $refp"
        echo "Vrn_$name srn_$name 0 $refn"
        echo "Rrp_$name srp_$name rp_$name 30k"
        echo "Rrn_$name srn_$name rn_$name 30k"
        echo "Crp_$name rp_$name 0 {50f*cfac}"
        echo "Crn_$name rn_$name 0 {50f*cfac}"
        echo "Cin_p_$name inp_$name 0 {0.2f*40*cfac*wire/6}"
        echo "Cin_n_$name inn_$name 0 {0.2f*40*cfac*wire/6}"
        echo "X$name ck_$name inp_$name inn_$name rp_$name rn_$name$pins q_$name qb_$name vdd 0 slicer"
        if [ "$load" = real ]; then
            echo "Xdec_$name q_$name 0 bit_$name vdd 0 xor_dec"
            echo "Cdmx_$name q_$name 0 1f"
            echo "Cw_q_$name q_$name 0 {0.2f*20*cfac*wire}"
            echo "Cw_bit_$name bit_$name 0 {0.2f*20*cfac*wire}"
        else
            echo "Cq_$name q_$name 0 {1f + 1.5f + 0.2f*20*cfac*wire}"
        fi
    done
}

# Run the rounds of one search state
run_searches() {
    local tag=$1 rounds=$2 levels=$3 inside=()
    shift 3
    if [ "${*: -3:1}" = --inside ]; then
        inside=(--inside --check "${*: -1}")
        set -- "${@:1:$#-3}"
    fi
    local entries=("$@") round name columns=""
    slicer_instances "${entries[@]}" > "$tag.instances"
    for entry in "${entries[@]}"; do
        name=${entry%%:*}
        columns+=" v(q_$name) v(ck_$name)"
    done
    for ((round = 1; round <= rounds; round++)); do
        "$bin/slicer_search" deck --state "$tag.state" --out "$tag.drive" --cm "$ctle_cm" \
            --first-edge "$first_edge" --levels "$levels" "${inside[@]}" > "$tag.deck.out" 2> "$tag.deck.err" \
            || fail "slicer_search deck failed: $(cat "$tag.deck.err")"
        local run_stop
        run_stop=$(figure stop "$tag.deck.out")
        write_deck "$tag$round" ".param clock_delay=$(calc "printf \"%.6e\", $first_edge - 7.5e-12")" \
            "set wr_singlescale
set wr_vecnames
tran 5p $run_stop
wrdata $tag$round.dat$columns" "$decks/slicer.sp" "$work/$tag.instances" "$work/$tag.drive"
        run_deck "$tag$round"
        "$bin/slicer_search" update --state "$tag.state" --wave "$tag$round.dat" --first-edge "$first_edge" \
            --levels "$levels" "${inside[@]}" --vdd "$vdd" 2> "$tag.update.err" \
            || fail "slicer_search update failed after $tag$round: $(cat "$tag.update.err")"
        rm -f "$tag$round.dat"
    done
    "$bin/slicer_search" report --state "$tag.state" > "$tag.out" 2> "$tag.report.err" \
        || fail "slicer_search report failed: $(cat "$tag.report.err")"
}

# Trip points: each test comes in the cycle after a set below the bracket, so that every decision has the
# same history. Each bracket spans the threshold, 40 mV below and 60 mV above plus 3 mV a trim step, because
# the reference pair's common mode scales the threshold at the slow corners.
: > trip.state
for entry in "${instances[@]}"; do
    IFS=: read -r name refp refn code load <<< "$entry"
    calc "c = $refp - $refn; w = 0.003 * ($code % 32)
          printf \"%s sensitivity %.6f %.6f %.6f 1 0\n\", \"$name\", c - 0.04 - w, c + 0.06 + w, c - 0.02 - w" >> trip.state
done
run_searches trip "$trip_rounds" 1 "${instances[@]}" --inside --check 110e-12

# Offsets at trim 0 and the shift of each trim code from it, in mV
trip_mv() {
    calc "printf \"%.3f\", $(figure "$1" trip.out) * 1000"
}
hi_offset=$(calc "printf \"%.3f\", ($(figure hi_0 trip.out) - $d_threshold) * 1000")
lo_offset=$(calc "printf \"%.3f\", ($(figure lo_0 trip.out) + $d_threshold) * 1000")
err_offset=$(calc "printf \"%.3f\", ($(figure err_0 trip.out) - $e_threshold) * 1000")
log "offsets at trim 0: hi $hi_offset mV, lo $lo_offset mV, error $err_offset mV"

# Trim curve of one slicer in mV, interpolated over the magnitude and checked at the direct codes
trim_curve() {
    local kind=$1 source=$2 name
    shift 2
    awk -v kind="$source" '$2 == "=" && $1 ~ "^" kind "_[0-9]+$" { sub(kind "_", "", $1); print $1, $3 }' trip.out \
        > "trim_$kind.trips"
    "$bin/trim_curve" --trips "trim_$kind.trips" --scale 1000 --tolerance 3 "$@" > "trim_$kind.out" \
        2> "trim_$kind.err" || fail "trim curve of the $kind slicer: $(cat "trim_$kind.err")"
    log "$kind trim: interpolation against the direct codes, worst $(figure check_worst "trim_$kind.out") mV"
    values trim "trim_$kind.out"
}
trim_hi=$(trim_curve hi hi)
trim_err=$(trim_curve err err)
# The lower data slicer is the upper one with its sides swapped, so its curve is the upper's negated with the sign bit flipped
trim_lo=$(trim_curve lo hi --mirror)
lo_check=$(calc "printf \"%.3f %.3f\", ($(figure lo_16 trip.out) - $(figure lo_0 trip.out)) * 1000, ($(figure lo_48 trip.out) - $(figure lo_0 trip.out)) * 1000")
log "lower data slicer, codes 16 and 48: $lo_check mV direct, $(echo "$trim_lo" | awk '{ print $17, $49 }') mV mirrored"

# Sensitivity and sampling instant of the data and error slicers around their trip points at trim 0
hi_trip=$(figure hi_0 trip.out)
err_trip=$(figure err_0 trip.out)
timing_instances=("ahi:$vdp_level:$vdn_level:0:real" "aerr:$vep_level:$ven_level:0:real")
{
    echo "ahi aperture -30e-12 40e-12 $hi_trip $(calc "print $aperture_step_mv / 1000") 0"
    echo "aerr aperture -30e-12 40e-12 $err_trip $(calc "print $aperture_step_mv / 1000") 0"
} > timing.state
run_searches timing "$timing_rounds" "$timing_levels" "${timing_instances[@]}"

# Sensitivity: the input that still settles q within the half period, found rising and falling by
# bisection with one test a run, each in the cycle after a 50 mV set of the other sign. The trip point
# then depends on the set's sign by a few tenths of a mV and moves by about a mV over the first
# nanoseconds while the trim lines settle, so every test sits at the same cycle and each direction is
# measured from its own trip point, read 110 ps after the clock edge.
sensitivity_searches() {
    local tag=$1 check=$2 entry name trip
    : > "$tag.state"
    for entry in "hi:$hi_trip" "err:$err_trip"; do
        IFS=: read -r name trip <<< "$entry"
        calc "printf \"${tag}_${name}_up sensitivity %.6f %.6f %.6f 1 0\n\", $trip - 0.004, $trip + 0.004, $trip" >> "$tag.state"
        calc "printf \"${tag}_${name}_down sensitivity %.6f %.6f %.6f -1 0\n\", $trip - 0.004, $trip + 0.004, $trip" >> "$tag.state"
    done
    run_searches "$tag" "$sens_rounds" 1 "${tag}_hi_up:$vdp_level:$vdn_level:0:real" \
        "${tag}_hi_down:$vdp_level:$vdn_level:0:real" "${tag}_err_up:$vep_level:$ven_level:0:real" \
        "${tag}_err_down:$vep_level:$ven_level:0:real" --inside --check "$check"
}
sensitivity_searches settle "$(calc "print $ui")"
sensitivity_searches decide 110e-12
# A sensitivity below the bisection's resolution is given as the resolution
sensitivity() {
    calc "s = ($(figure "settle_$1_up" settle.out) - $(figure "decide_$1_up" decide.out) \
        + $(figure "decide_$1_down" decide.out) - $(figure "settle_$1_down" settle.out)) * 500
          r = 8 / 2 ^ $sens_rounds; printf \"%.4f\", (s > r ? s : r)"
}
sens_hi=$(sensitivity hi)
sens_err=$(sensitivity err)

# Offsets of the upper data and error slicers from the mean of their trip points after each sign of set,
# which share one cycle and so carry neither the start-up drift nor the memory
offset_of() {
    calc "printf \"%.3f\", (($(figure "decide_$1_up" decide.out) + $(figure "decide_$1_down" decide.out)) / 2 - $2) * 1000"
}
hi_offset=$(offset_of hi "$d_threshold")
err_offset=$(offset_of err "$e_threshold")
log "offsets at trim 0 from the set trip points: hi $hi_offset mV, error $err_offset mV"
aperture_hi=$(calc "printf \"%.2f\", $(figure ahi timing.out) * 1e12")
aperture_err=$(calc "printf \"%.2f\", $(figure aerr timing.out) * 1e12")
log "sensitivity $sens_hi mV (data), $sens_err mV (error); sampling instant $aperture_hi ps (data), $aperture_err ps (error)"

# Interpolator curve: binary codes in turn, Gray at the pins
sources=""
for ((bit = 5; bit >= 0; bit--)); do
    points="0 0"
    level=0
    for ((code = 1; code < 64; code++)); do
        next=0
        (( ((code ^ (code >> 1)) >> bit) & 1 )) && next=$vdd
        if [ "$next" != "$level" ]; then
            points+=" $(calc "printf \"%.6e %s %.6e %s\", $pi_first + $code * $pi_hold, $level, $pi_first + $code * $pi_hold + 10e-12, $next")"
            level=$next
        fi
    done
    sources+="Vc$bit c$bit 0 PWL($points)"$'\n'
done
# The interpolator's own retiming and decoding take about three periods to reach ck0
pi_stop=$(calc "printf \"%.6e\", $pi_first + 64 * $pi_hold + 550e-12")
# The interpolator's unused sign pair has a floating tail that drifts for nanoseconds after a ramped
# supply and moves ck0 by several ps, so this deck starts from an operating point with 100 Mohm shunts.
write_deck clock "$sources
.option rshunt=1e8" "set wr_singlescale
set wr_vecnames
tran 5p $pi_stop
wrdata clock.dat v(ck0) v(ck180) v(sip) v(sin)" "$decks/clock.sp"
run_large_deck clock
"$bin/pi_curve" --wave clock.dat --first "$pi_first" --hold "$pi_hold" --codes 64 \
    --level "$(calc "print $vdd / 2")" > pi_curve.out 2> pi_curve.err || fail "pi_curve failed: $(cat pi_curve.err)"
pi_phase=$(values pi_phase_ps pi_curve.out)

# Parameter file
{
    echo "# Block measurements, corner $corner, from benches/characterise.sh"
    echo "# Slicer figures come from one upper data slicer at +D, one error slicer at +E and one lower data slicer at -D;"
    echo "# the six slicers are identical, so each odd slicer takes its even twin's figures."
    echo "corner = $corner"
    echo "vdd_v = $vdd"
    echo "ui_ps = $ui_ps"
    echo "pulse_step_ps = $(calc "print $pulse_step * 1e12")"
    for code in 0 1 2 3; do
        for line in victim neighbour1 neighbour2; do
            echo "pulse_${line}_ctle${code}_mv = $(values "pulse_${line}_ctle${code}_mv" "pulse$code.out")"
        done
    done
    echo "ctle_offset_mv = $ctle_offset_mv"
    echo "ctle_cal_offset_mv = $ctle_cal_offset_mv"
    echo "slicer_offset_mv = $hi_offset $lo_offset $err_offset $hi_offset $lo_offset $err_offset"
    echo "slicer_sensitivity_mv = $sens_hi $sens_hi $sens_err $sens_hi $sens_hi $sens_err"
    echo "slicer_aperture_ps = $aperture_hi $aperture_hi $aperture_err $aperture_hi $aperture_hi $aperture_err"
    echo "trim_even_hi_mv = $trim_hi"
    echo "trim_even_lo_mv = $trim_lo"
    echo "trim_even_err_mv = $trim_err"
    echo "trim_odd_hi_mv = $trim_hi"
    echo "trim_odd_lo_mv = $trim_lo"
    echo "trim_odd_err_mv = $trim_err"
    echo "dac_d_mv = $dac_d_mv"
    echo "dac_e_mv = $dac_e_mv"
    echo "dac_e_tau_ns = $dac_e_tau_ns"
    echo "pi_phase_ps = $pi_phase"
    echo "ck180_delay_ps = $(figure ck180_delay_ps pi_curve.out)"
    echo "clock_i_phase_ps = $(figure clock_i_phase_ps pi_curve.out)"
} > model.params
# CPU time of every child so far, in seconds
times > times.txt
cpu_seconds=$(awk 'NR == 2 { n = split($1 " " $2, t, /[ ms]+/); for (i = 1; i < n; i += 2) s += t[i] * 60 + t[i + 1]; printf "%.1f", s }' times.txt)
log "wrote $work/model.params, $cpu_seconds CPU seconds"

# Headline figures
if (( print )); then
    trim_step=$(echo "$trim_hi" | awk '{ for (i = 2; i <= 32; i++) { s = $i - $(i - 1); if (s < 0) s = -s; if (s > m) m = s } print m }')
    echo "ctle_code = $ctle_code"
    echo "pulse_main_mv = $main_mv"
    echo "outer_level_mv = $outer_mv"
    echo "ctle_offset_mv = $ctle_offset_mv"
    echo "ctle_cal_offset_mv = $ctle_cal_offset_mv"
    echo "slicer_offset_hi_mv = $hi_offset"
    echo "slicer_offset_lo_mv = $lo_offset"
    echo "slicer_offset_err_mv = $err_offset"
    echo "slicer_sensitivity_mv = $sens_hi"
    echo "slicer_sensitivity_err_mv = $sens_err"
    echo "slicer_memory_hi_mv = $(calc "printf \"%.3f\", ($(figure decide_hi_down decide.out) - $(figure decide_hi_up decide.out)) * 1000")"
    echo "slicer_memory_err_mv = $(calc "printf \"%.3f\", ($(figure decide_err_down decide.out) - $(figure decide_err_up decide.out)) * 1000")"
    echo "slicer_aperture_ps = $aperture_hi"
    echo "slicer_aperture_err_ps = $aperture_err"
    echo "trim_step_max_mv = $trim_step"
    echo "trim_plus31_mv = $(echo "$trim_hi" | awk '{ print $32 }')"
    echo "trim_minus31_mv = $(echo "$trim_hi" | awk '{ print $64 }')"
    echo "dac_d_step_mv = $(echo "$dac_d_mv" | awk '{ printf "%.3f", ($64 - $1) / 63 }')"
    echo "dac_e_step_mv = $(echo "$dac_e_mv" | awk '{ printf "%.3f", ($64 - $65) / 127 }')"
    echo "dac_e_tau_ns = $dac_e_tau_ns"
    echo "pi_largest_step_ps = $(figure pi_largest_step_ps pi_curve.out)"
    echo "pi_smallest_step_ps = $(figure pi_smallest_step_ps pi_curve.out)"
    echo "pi_latency_ps = $(figure pi_latency_ps pi_curve.out)"
    echo "ck180_delay_ps = $(figure ck180_delay_ps pi_curve.out)"
    echo "clock_i_phase_ps = $(figure clock_i_phase_ps pi_curve.out)"
    echo "cpu_seconds = $cpu_seconds"
fi
