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
lsb_mv=4

# Pulse runs: each line's window 52 UI, samples every 1.25 ps over 48 UI. The eight clocked slicers on the
# CTLE start at 175 ps, so the first launch waits 500 ps, and each pulse loses the mean of the two clock
# periods before its launch at its own phase, which takes out their periodic kickback.
# Only the victim and neighbour 1 are launched, and neighbour 2 takes neighbour 1's pulse. The channel is
# mirror-symmetric, and the two neighbours' pulses of three-line runs agree within 0.34 mV at every corner.
# The runs end with neighbour 1's last sample, 2400 samples of 1.25 ps after its launch.
pulse_window_ui=52
pulse_span_ui=48
pulse_lines=2
pulse_count=2400
pulse_step=1.25e-12
pulse_lead_ps=500
pulse_quiet=250e-12
clock_period=125e-12

# Slicer searches: one test a run for trip points and sensitivities, rounds of four offsets for the
# sampling instant. Eight rounds leave the trip points within 0.2 to 0.4 mV, under the 1 mV noise
# that the model adds. The trim lines settle for about 2 ns from the start, which moves trip points and
# sampling instants with the time of the test, so the first edge stays 150 ps into every run.
trip_rounds=8
sens_rounds=8
timing_rounds=4
first_edge=150e-12

# Interpolator sweep: each binary code held three periods and a 64th, so that the pins change at the
# same phase of the rotating retiming clock and every code reaches ck0 for exactly three periods. At ss a
# step moves two crossings (about a third, then the rest and 0.4 ps more), so the third crossing is the
# first settled one. The pins change 40 ps into the I period, away from the retiming clock's capture,
# which rises near 86 ps into it at tt and 118 ps at ss. The sweep ends back at code 0.
# The sweep covers one quadrant and the next quadrant's first code. The interpolator's quadrants differ
# only in which buffer and sign carry the units, so the other 48 codes are placed a quarter period on,
# and the run fails if code 16 lies more than the limit from code 0 a quarter period on.
pi_first=1.04e-9
pi_hold=376.953125e-12
pi_tail=400e-12
pi_codes=17
pi_turn=64
pi_quadrant_limit=0.5e-12

bench=characterise
title="block characterisation"
source "$root/benches/ngspice.sh"

# Check tools, decks and kit
for tool in pulses slicer_search step_tau pi_curve blocks; do
    [ -x "$bin/$tool" ] || fail "missing $bin/$tool (run make first)"
done
for deck in front clock dac dac_loads slicer; do
    [ -f "$decks/$deck.sp" ] || fail "missing $decks/$deck.sp"
done
[ -f "$osdi" ] || fail "missing $osdi"
cd "$work"
printf 'osdi %s\nset num_threads=1\n' "$osdi" > .spiceinit
: > deck_times.txt

# Run a tool into NAME.out, failing with its message
tool() {
    local name=$1
    shift
    "$@" > "$name.out" 2> "$name.err" || fail "$1 failed: $(cat "$name.err")"
}

# Read one figure from a tool's output
figure() {
    local value
    value=$(awk -v key="$1" '$1 == key && $2 == "=" { print $3; exit }' "$2")
    [ -n "$value" ] || fail "no figure $1 in $2"
    echo "$value"
}

# Pulse responses at each CTLE code; the CTLE's offsets and common mode at code 0's operating point
tool pulse_drive "$bin/blocks" pulse-drive --ui-ps "$ui_ps" --window-ui "$pulse_window_ui" --lead-ps "$pulse_lead_ps" \
    --lines "$pulse_lines" --span-ui "$pulse_span_ui" --out pulse_drive.inc
launch=$(figure launch pulse_drive.out)
for code in 0 1 2 3; do
    control="set wr_singlescale
set wr_vecnames
op
let ref_cm = (v(outp) + v(outn)) / 2
alter vref_cm dc = \$&ref_cm
tran 2.5p $(figure stop pulse_drive.out)
wrdata pulse$code.dat v(outp) v(outn)"
    if [ "$code" -eq 0 ]; then
        control+="
op
let ctle_diff = 1000 * (v(outp) - v(outn))
let ctle_cm = (v(outp) + v(outn)) / 2
echo ctle_offset_mv = \$&ctle_diff
echo ctle_cm_v = \$&ctle_cm
alter vcal dc = $vdd
op
let ctle_cal = 1000 * (v(outp) - v(outn))
echo ctle_cal_offset_mv = \$&ctle_cal"
    fi
    write_deck "pulse$code" ".param pk1=$((code >> 1)) pk0=$((code & 1))" "$control" \
        "$root/channel/far_end.sp" "$root/channel/channel.sp" "$decks/front.sp" "$work/pulse_drive.inc"
    run_deck "pulse$code"
    tool "pulse$code" "$bin/pulses" --wave "pulse$code.dat" --plus "v(outp)" --minus "v(outn)" --launch "$launch" \
        --names "pulse_victim_ctle${code}_mv,pulse_neighbour1_ctle${code}_mv,pulse_neighbour2_ctle${code}_mv" \
        --step "$pulse_step" --count "$pulse_count" --quiet "$pulse_quiet" --period "$clock_period" --ui "${ui_ps}e-12" \
        --outer "pulse_victim_ctle${code}_mv"
    rm -f "pulse$code.dat"
done
grep -E '^ctle_[a-z_]+ = ' pulse0.log > ctle_op.out
ctle_cm=$(figure ctle_cm_v ctle_op.out)
pulse_files=pulse0.out,pulse1.out,pulse2.out,pulse3.out
tool ctle "$bin/blocks" ctle --pulses "$pulse_files" --lsb-mv "$lsb_mv"
d_code=$(figure d_code ctle.out)
e_code=$(figure e_code ctle.out)
log "CTLE code $(figure ctle_code ctle.out), outer level $(figure outer_mv ctle.out) mV, D code $d_code, E code $e_code"

# Threshold DAC curves: both R-2R ladders at code 0, each bit and the checks at the operating point,
# the other codes by superposition. The direct Newton attempt fails at every code before gmin stepping,
# so noopiter skips it (a third of the run, same results).
tool dac_deck "$bin/blocks" dac-deck --vdd "$vdd" --d-code "$d_code" --e-code "$e_code" --sources dac_sources.inc \
    --control dac_control.txt
write_deck dac_curve ".param incm=$ctle_cm
.option noopiter" "$(cat dac_control.txt)" "$decks/dac.sp" "$work/dac_sources.inc"
run_deck dac_curve
tool dac "$bin/blocks" dac --log dac_curve.log --d-code "$d_code" --e-code "$e_code"
read -r vdp vdn vep ven <<< "$(figure vdp_v dac.out) $(figure vdn_v dac.out) $(figure vep_v dac.out) $(figure ven_v dac.out)"
log "D gives $(figure d_threshold_mv dac.out) mV, E gives $(figure e_threshold_mv dac.out) mV, direct codes within $(figure superposition_error_mv dac.out) mV of superposition"

# E's step response from -E to +E with the reference loads
tool dac_step_sources "$bin/blocks" dac-step --d-code "$d_code" --e-code "$e_code" --vdd "$vdd" --at 1e-9 \
    --out dac_step.inc
write_deck dac_step ".param incm=$ctle_cm" "set wr_singlescale
set wr_vecnames
tran 50p 40n
wrdata dac_step.dat v(vep) v(ven)" "$decks/dac.sp" "$decks/dac_loads.sp" "$work/dac_step.inc"
run_deck_finer dac_step "tran 20p 40n"
tool dac_step "$bin/step_tau" --wave dac_step.dat --signal "v(vep)" --minus "v(ven)" --start 1.01e-9
log "E step time constant $(figure tau_ns dac_step.out) ns"

# Run the rounds of slicer searches that share one deck a round: NAME, rounds, levels a run, then each
# search as "tag kind options", its options going to slicer_search's deck and update steps
run_searches() {
    local name=$1 rounds=$2 levels=$3 round stop spec tag kind delay columns="" step=5p
    shift 3
    local -a specs=("$@") options parts=()
    for spec in "${specs[@]}"; do
        read -r tag kind _ <<< "$spec"
        tool "$tag.plan" "$bin/slicer_search" plan --sites "$tag.sites" --kind "$kind" --state "$tag.state" \
            --instances "$tag.instances"
        columns+=$(awk '$1 == "columns" { $1 = ""; $2 = ""; print }' "$tag.plan.out")
        parts+=("$work/$tag.instances" "$work/$tag.drive")
    done
    delay=$(awk -v t="$first_edge" 'BEGIN { printf "%.6e", t - 7.5e-12 }')
    for ((round = 1; round <= rounds; round++)); do
        stop=0
        for spec in "${specs[@]}"; do
            read -r -a options <<< "$spec"
            tag=${options[0]}
            options=("${options[@]:2}")
            tool "$tag.deck" "$bin/slicer_search" deck --state "$tag.state" --out "$tag.drive" --cm "$ctle_cm" \
                --first-edge "$first_edge" --levels "$levels" "${options[@]}"
            stop=$(awk -v a="$stop" -v b="$(figure stop "$tag.deck.out")" 'BEGIN { print (b > a ? b : a) }')
        done

        # The direct Newton attempt at the operating point fails before gmin stepping, so noopiter skips it
        # (about 100 of 270 iterations). Without it the settle and decide slicers together fall back to
        # source stepping, at ten times the cost.
        write_deck "$name$round" ".param clock_delay=$delay
.option noopiter" "set wr_singlescale
set wr_vecnames
tran 5p $stop
wrdata $name$round.dat$columns" "$decks/slicer.sp" "${parts[@]}"

        # A search whose deck once stopped on a too-small step at the first clock edge keeps the finer
        # step for its later rounds, because the failed attempt costs about twice the finer run
        if [ "$step" = 5p ]; then
            run_deck_finer "$name$round" "tran 2p $stop 0 2p"
            if grep -q "^tran 2p" "$name$round.sp"; then
                step=2p
            fi
        else
            sed -i "s/^tran .*/tran 2p $stop 0 2p/" "$name$round.sp"
            run_deck "$name$round"
        fi
        for spec in "${specs[@]}"; do
            read -r -a options <<< "$spec"
            tag=${options[0]}
            options=("${options[@]:2}")
            tool "$tag.update" "$bin/slicer_search" update --state "$tag.state" --wave "$name$round.dat" \
                --first-edge "$first_edge" --levels "$levels" --vdd "$vdd" "${options[@]}"
        done
        rm -f "$name$round.dat"
    done
    for spec in "${specs[@]}"; do
        read -r tag _ <<< "$spec"
        tool "$tag" "$bin/slicer_search" report --state "$tag.state"
    done
}

# Trip points: the upper data and error slicers at the knots of the trim interpolation and two direct
# codes to check it, the lower data slicer at code 0 and one code of each sign. Each test comes in the
# cycle after a set below the bracket, so that every decision has the same history.
{
    for code in 0 1 2 4 8 16 31 33 34 36 40 48 63 21 44; do
        echo "hi_$code $vdp $vdn $code light"
        echo "err_$code $vep $ven $code light"
    done
    for code in 0 16 48; do
        echo "lo_$code $vdn $vdp $code light"
    done
} > trip.sites
run_searches trip "$trip_rounds" 1 "trip trip --inside --check 110e-12"

# Sampling instant, and sensitivity from the level that settles q within the half period and the trip
# point read 110 ps after the edge, each direction after a 50 mV set of the other sign
hi_trip=$(figure hi_0 trip.out)
err_trip=$(figure err_0 trip.out)
printf 'ahi %s %s 0 real %s\naerr %s %s 0 real %s\n' "$vdp" "$vdn" "$hi_trip" "$vep" "$ven" "$err_trip" > timing.sites
run_searches timing "$timing_rounds" 4 "timing aperture"
for tag in settle decide; do
    printf '%s_hi %s %s 0 real %s\n%s_err %s %s 0 real %s\n' "$tag" "$vdp" "$vdn" "$hi_trip" "$tag" "$vep" "$ven" \
        "$err_trip" > "$tag.sites"
done
run_searches sensitivity "$sens_rounds" 1 "settle sensitivity --inside --check ${ui_ps}e-12" \
    "decide sensitivity --inside --check 110e-12"

# Interpolator curve: binary codes of one quadrant in turn, Gray at the pins
tool pi_codes "$bin/pi_curve" sources --codes "$pi_codes" --first "$pi_first" --hold "$pi_hold" --vdd "$vdd" \
    --out pi_codes.inc
write_deck clock "" "set wr_singlescale
set wr_vecnames
tran 5p $(awk -v t="$(figure stop pi_codes.out)" -v tail="$pi_tail" 'BEGIN { printf "%.6e", t + tail }')
wrdata clock.dat v(ck0) v(ck180) v(phase_i)" "$decks/clock.sp" "$work/pi_codes.inc"
run_deck clock
# At ss the crossing before a quadrant's first code settles overshoots by 1.6 ps, so only a chosen
# crossing that moved by more than 2 ps fails
tool pi_curve "$bin/pi_curve" curve --wave clock.dat --first "$pi_first" --hold "$pi_hold" --codes "$pi_codes" \
    --turn "$pi_turn" --quadrant-limit "$pi_quadrant_limit" --reference phase_i --reference-level 0.5 \
    --level "$(awk -v v="$vdd" 'BEGIN { print v / 2 }')" --gap-limit 2e-12
rm -f clock.dat
log "interpolator steps $(figure pi_smallest_step_ps pi_curve.out) to $(figure pi_largest_step_ps pi_curve.out) ps, INL $(figure pi_inl_ps pi_curve.out) ps, code 16 $(figure pi_quadrant_error_ps pi_curve.out) ps off (one quadrant measured, the other three placed by symmetry)"

# Parameter file and headline figures
tool headline "$bin/blocks" params --corner "$corner" --vdd "$vdd" --ui-ps "$ui_ps" --pulse-step-ps 1.25 \
    --pulses "$pulse_files" --lsb-mv "$lsb_mv" --log dac_curve.log --out model.params \
    --figures ctle_op.out,dac_step.out,trip.out,timing.out,settle.out,decide.out,pi_curve.out
cat headline.err >&2
cpu_seconds=$(awk '{ s += $2 + $3 } END { printf "%.1f", s }' deck_times.txt)
log "wrote $work/model.params, $cpu_seconds CPU seconds in ngspice"
if (( print )); then
    cat headline.out
    echo "cpu_seconds = $cpu_seconds"
fi
