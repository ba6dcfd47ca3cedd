#!/usr/bin/env bash
# Lane bench, PRBS7 through pads and channel
set -euo pipefail

root=$(pwd)
bin=$root/build/bin
decks=$root/benches/lane
work=${SIGNOFF_DIR:?the lane bench runs under signoff}
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}
vdd=${SIGNOFF_VDD:?}
osdi=${PDK_ROOT:?}/asap7/models/osdi/bsimcmg.osdi

ui=62.5e-12
data_bits=208
settle_min=40
min_compared=127
lsb_mv=4
# The slicers decide about 7 ps after ck0's mid-swing crossing. This was read from the tt lane run by
# finding the sampling phase whose ideal decisions on the slicer-input waveform match every output bit.
slicer_delay_ps=7
cslicer=1f
# The stimulus's edges already hold the step to 2.5 ps on average, and a 10 ps cap saved nothing over 5 ps.
# The front-end runs keep 2 ps, because at 5 ps their crosstalk loss moved by 0.6 points.
max_step=5e-12
front_step=2e-12

fail() {
    echo "lane: $*" >&2
    exit 1
}

log() {
    echo "lane: $*" >&2
}

# Check tools and kit
for tool in stimulus eye edges bitcheck energy; do
    [ -x "$bin/$tool" ] || fail "missing $bin/$tool (run make first)"
done
[ -f "$osdi" ] || fail "missing $osdi"
for block in far_end channel; do
    [ -f "$root/channel/$block.sp" ] || fail "missing channel/$block.sp"
done

cd "$work"
printf 'osdi %s\nset num_threads=1\n' "$osdi" > .spiceinit

# Run one deck, insist that it finished and log its cost
run_deck() {
    local name=$1
    log "ngspice $name"
    ngspice -b "$name.sp" > "$name.log" 2>&1 || fail "ngspice $name exited non-zero, see $work/$name.log"
    grep -q "^run_finished" "$name.log" || fail "ngspice $name did not finish, see $work/$name.log"
    if grep -qiE "^error|simulation interrupted|timestep too small" "$name.log"; then
        fail "ngspice $name reported an error, see $work/$name.log"
    fi
    awk -v name="$name" -F' = ' '
        /^Transient timepoints/ { points = $2 }
        /^Rejected timepoints/ { rejected = $2 }
        /^Total iterations/ { iterations = $2 }
        /^Total analysis time/ { seconds = $2 }
        END { printf "lane: %s took %d time points (%d rejected), %d iterations, %.1f s\n", name, points, rejected, iterations, seconds }' \
        "$name.log" >&2
}

# Write a deck from the corner's header, the cells and a body, with the channel when a stimulus is named
write_deck() {
    local name=$1 body=$2 params=$3 control=$4 stimulus=${5:-}
    {
        echo "* lane bench, $name, corner ${SIGNOFF_CORNER:-unknown}"
        echo ".include $header"
        echo ".include $netlist"
        echo ".option klu"
        echo "$params"
        echo ".include $decks/supply.sp"
        if [ -n "$stimulus" ]; then
            echo ".include $root/channel/far_end.sp"
            echo ".include $root/channel/channel.sp"
            echo ".include $decks/link.sp"
            echo ".include $stimulus"
        fi
        cat "$body"
        echo ".control"
        echo "$control"
        echo "rusage all"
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

# Static code sources for a bus, most significant bit first
code_sources() {
    local prefix=$1 width=$2 value=$3 bit
    for ((bit = width - 1; bit >= 0; bit--)); do
        if (( (value >> bit) & 1 )); then
            echo "V$prefix$bit $prefix$bit 0 {vdd}"
        else
            echo "V$prefix$bit $prefix$bit 0 0"
        fi
    done
}

# Stimulus: precoded PRBS7 on the victim, PRBS15 on the neighbours
"$bin/stimulus" --out stimulus.inc --bits "$data_bits" --ui "$ui" --edge 20e-12 --swing 1.2 --cm 0.35 \
    --victim-seed 0x22 --neighbour-seeds 0x1234,0x4321 --min-settle "$settle_min" > stimulus.out 2>&1 \
    || fail "stimulus failed: $(cat stimulus.out)"
"$bin/stimulus" --out quiet.inc --bits "$data_bits" --ui "$ui" --edge 20e-12 --swing 1.2 --cm 0.35 \
    --victim-seed 0x22 --neighbour-seeds 0x1234,0x4321 --min-settle "$settle_min" --quiet-neighbours > quiet.out 2>&1 \
    || fail "stimulus failed: $(cat quiet.out)"
settle=$(sed -n '1s/.*settle=\([0-9]*\).*/\1/p' stimulus.inc.symbols)
[ -n "$settle" ] || fail "no settle count in stimulus.inc.symbols"
stop=$(awk -v n="$data_bits" -v ui="$ui" 'BEGIN { printf "%.4e", (n + 1) * ui }')
log "settling bits $settle, run to $stop s"

# Choose the CTLE code from the front end's own eye
best_code=-1
best_height=-1e9
for code in 0 1 2 3; do
    write_deck "front$code" "$decks/front.sp" \
        ".param pk1=$((code >> 1)) pk0=$((code & 1)) cslicer=$cslicer" \
        "set wr_singlescale
set wr_vecnames
tran 1p $stop 0 $front_step
wrdata front$code.dat v(outp) v(outn)" stimulus.inc
    run_deck "front$code"
    "$bin/eye" --wave "front$code.dat" --plus "v(outp)" --minus "v(outn)" --symbols stimulus.inc.symbols \
        --from-ui "$settle" --to-ui $(( data_bits - 16 )) > "front$code.eye" || fail "eye failed on front$code"
    height=$(figure eye_height_mv "front$code.eye")
    log "CTLE code $code: eye height $height mV"
    if awk -v a="$height" -v b="$best_height" 'BEGIN { exit !(a > b) }'; then
        best_code=$code
        best_height=$height
    fi
done
ctle_code=$best_code
cp "front$ctle_code.eye" front.eye

# Eye with the neighbours quiet, for the crosstalk loss
sed -e 's/^\.include stimulus\.inc$/.include quiet.inc/' -e "s/front$ctle_code\.dat/quiet.dat/" "front$ctle_code.sp" > quiet.sp
run_deck quiet
"$bin/eye" --wave quiet.dat --plus "v(outp)" --minus "v(outn)" --symbols stimulus.inc.symbols \
    --from-ui "$settle" --to-ui $(( data_bits - 16 )) > quiet.eye || fail "eye failed on the quiet run"

# Thresholds from the front end's levels
plus=$(figure level_plus_mv front.eye)
zero=$(figure level_zero_mv front.eye)
minus=$(figure level_minus_mv front.eye)
d_code=$(awk -v p="$plus" -v z="$zero" -v m="$minus" -v lsb="$lsb_mv" \
    'BEGIN { d = ((p + z) / 2 - (z + m) / 2) / 2 / lsb; printf "%d", d + 0.5 }')
e_code=$(awk -v p="$plus" -v lsb="$lsb_mv" 'BEGIN { printf "%d", p / lsb + 0.5 }')
(( d_code >= 0 && d_code <= 63 )) || fail "D code $d_code out of range"
(( e_code >= -64 && e_code <= 63 )) || fail "E code $e_code out of range"
log "levels $plus / $zero / $minus mV: D $d_code, E $e_code"

# Interpolator curve: ck0's rising edge at every eighth code, each code held 500 ps
# The first code is held 1 ns longer, while the converter's and interpolator's input couplings settle
# after the clocked supply's ramp.
curve_codes=(0 8 16 24 32 40 48 56)
hold=500e-12
lead=1e-9
control="set wr_singlescale"
for ((n = 0; n < ${#curve_codes[@]}; n++)); do
    control+=$'\n'"meas tran edge$n when v(ck0)=$(awk -v v="$vdd" 'BEGIN { print v / 2 }') rise=1 td=$(awk -v n=$n -v h=$hold -v l=$lead 'BEGIN { printf "%.4e", l + (n + 0.75) * h }')"
    control+=$'\n'"echo curve ${curve_codes[n]} \$&edge$n"
done
sources=""
for ((bit = 5; bit >= 0; bit--)); do
    points="0 0"
    for ((n = 0; n < ${#curve_codes[@]}; n++)); do
        code=${curve_codes[n]}
        value=0
        (( ((code ^ (code >> 1)) >> bit) & 1 )) && value="{vdd}"
        points+=" $(awk -v n=$n -v h=$hold -v l=$lead 'BEGIN { printf "%.4e", (n > 0 ? l + n * h : 0) + 1e-12 }') $value"
        points+=" $(awk -v n=$n -v h=$hold -v l=$lead 'BEGIN { printf "%.4e", l + (n + 1) * h }') $value"
    done
    sources+="Vc$bit c$bit 0 PWL($points)"$'\n'
done
# Run 250 ps past the last code, because a slow corner's ck0 edge can come after the last hold ends.
write_deck clock "$decks/clock.sp" "$sources" "tran 1p $(awk -v n=${#curve_codes[@]} -v h=$hold -v l=$lead 'BEGIN { printf "%.4e", l + n * h + 250e-12 }') 0 $max_step
$control"
run_deck clock
grep '^curve ' clock.log | awk '{ print $2, $3 }' > pi_curve.txt
[ "$(wc -l < pi_curve.txt)" -eq ${#curve_codes[@]} ] || fail "interpolator curve has $(wc -l < pi_curve.txt) codes, not ${#curve_codes[@]}"

# PI code whose slicer decision lands on the eye centre, modulo one UI, interpolated between measured codes
latency=$(figure latency_ui front.eye)
phase_ps=$(figure phase_ps front.eye)
pi_code=$(awk -v lat="$latency" -v ph="$phase_ps" -v delay="$slicer_delay_ps" -v ui=62.5 -v period=125 '
    function wrap(x, m) { x = x % m; if (x < 0) x += m; return x }
    { code[NR] = $1; edge[NR] = wrap($2 * 1e12, period) }
    END {
        target = wrap(ui + lat * ui + ph - delay, ui)
        for (n = 1; n <= NR; n++) {
            next_n = n % NR + 1
            span = wrap(edge[next_n] - edge[n], period)
            for (step = 0; step < 8; step++) {
                phase = edge[n] + span * step / 8
                error = wrap(phase - target + ui / 2, ui) - ui / 2
                if (error < 0) error = -error
                if (best == "" || error < best) { best = error; choice = (code[n] + step) % 64 }
            }
        }
        print choice
    }' pi_curve.txt)
[ -n "$pi_code" ] || fail "no interpolator code chosen"
log "CTLE code $ctle_code, PI code $pi_code"

# Whole lane with the chosen codes, trims at mid scale
pi_gray=$(( pi_code ^ (pi_code >> 1) ))
e_bits=$(( e_code & 127 ))
codes="$(code_sources d 6 "$d_code")
$(code_sources e 7 "$e_bits")
$(code_sources c 6 "$pi_gray")
$(code_sources pk 2 "$ctle_code")
Vcal cal 0 0"
for trim in teh tel tee toh tol toe; do
    codes+=$'\n'"$(code_sources "$trim" 6 0)"
done
settle_from=$(awk -v s="$settle" -v lat="$latency" -v ui="$ui" 'BEGIN { printf "%.4e", (1 + lat) * ui }')
settle_to=$(awk -v s="$settle" -v lat="$latency" -v ui="$ui" 'BEGIN { printf "%.4e", (1 + s + lat) * ui }')
levels=".include $root/circuits/phase.sp
.include $root/circuits/lane.sp"
write_deck main "$decks/main.sp" "$levels
$codes" "set wr_singlescale
set wr_vecnames
tran 1p $stop 0 $max_step
let pad_difference = v(rxp) - v(rxn)
meas tran pad_mean AVG pad_difference from=$settle_from to=$settle_to
echo pad_mean_value \$&pad_mean
let supply_current = i(vsupply) + i(vclock)
wrdata main.dat v(clk2g) v(data0) v(data1) v(data2) v(data3) v(data4) v(data5) v(data6) v(data7) v(xl.outp) v(xl.outn) supply_current" stimulus.inc
run_deck main

# Pads must sit at zero mean differential over the settling bits
pad_mean_mv=$(awk '$1 == "pad_mean_value" { printf "%.3f", $2 * 1000 }' main.log)
[ -n "$pad_mean_mv" ] || fail "no pad mean measured"
log "pad mean over the settling bits $pad_mean_mv mV"
awk -v m="$pad_mean_mv" 'BEGIN { exit !(m <= 5 && m >= -5) }' \
    || fail "victim's mean differential at the pads over the settling bits is $pad_mean_mv mV (limit 5 mV)"

# Bits at the 2 GHz outputs, after the settling bits and the pipeline
skip_from=$(awk -v s="$settle" -v lat="$latency" -v ui="$ui" 'BEGIN { printf "%.4e", (1 + s + lat + 24) * ui }')
"$bin/edges" --wave main.dat --signal "v(clk2g)" --level "$(awk -v v="$vdd" 'BEGIN { print v / 2 }')" --rising > clk2g.edges \
    || fail "edges failed on clk2g"
skip_words=$(awk -v t="$skip_from" '$1 == "edge" && $3 < t { n++ } END { print n + 0 }' clk2g.edges)
"$bin/bitcheck" --wave main.dat --clock "v(clk2g)" \
    --bits "v(data0),v(data1),v(data2),v(data3),v(data4),v(data5),v(data6),v(data7)" \
    --vth "$(awk -v v="$vdd" 'BEGIN { print v / 2 }')" --skip-bits $(( skip_words * 8 )) --min-bits "$min_compared" > bits.out \
    || fail "bit check failed: $(cat bits.out)"

# Eye at the slicer inputs and energy
"$bin/eye" --wave main.dat --plus "v(xl.outp)" --minus "v(xl.outn)" --symbols stimulus.inc.symbols \
    --from-ui "$settle" --to-ui $(( data_bits - 16 )) > main.eye || fail "eye failed on the lane run"
"$bin/energy" --wave main.dat --current supply_current --vdd "$vdd" --from "$settle_to" --to "$stop" --bitrate 16e9 > energy.out \
    || fail "energy failed"

# Report the CPU time of every run
times > cpu_times.txt
log "CPU time of all runs $(awk 'NR == 2 { for (n = 1; n <= 2; n++) { split($n, part, "m"); total += part[1] * 60 + part[2] } printf "%.1f", total / 60 }' cpu_times.txt) minutes"

# Figures
quiet_height=$(figure eye_height_mv quiet.eye)
front_height=$(figure eye_height_mv front.eye)
echo "errors = $(figure errors bits.out)"
echo "bits = $(figure bits bits.out)"
echo "eye_height_mv = $(figure eye_height_mv main.eye)"
echo "eye_width_ui = $(figure eye_width_ui main.eye)"
echo "energy_pj_per_bit = $(figure energy_pj_per_bit energy.out)"
echo "power_mw = $(figure power_mw energy.out)"
echo "xtalk_height_loss_pct = $(awk -v q="$quiet_height" -v f="$front_height" 'BEGIN { printf "%.2f", (1 - f / q) * 100 }')"
echo "pad_mean_mv = $pad_mean_mv"
echo "ctle_code = $ctle_code"
echo "pi_code = $pi_code"
echo "d_code = $d_code"
echo "e_code = $e_code"
