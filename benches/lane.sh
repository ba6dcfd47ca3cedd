#!/usr/bin/env bash
# Lane bench, PRBS7 through pads and channel with the codes of the trained model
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
# The main deck stops 8 UI before the stimulus ends. Its compare window of 8.25 ns after the settling
# bits and the pipeline still holds 16 or 17 words (128 or 136 bits) at any clk2g phase.
main_bits=200
neighbour_seeds=0x1234,0x4321
# With no source breakpoints in the main deck, this cap sets nearly every step.
# A 5 ps cap stopped the ff deck at a clock edge ("timestep too small"). The kit's BSIM-CMG devices have
# no voltage limiting, and a step that failed there never recovered. With the trim pair on the slicers' tails
# the ff deck also stops at 4 ps, so a deck that stops at a too-small step runs once more at 3 ps.
max_step=4e-12
retry_step=3e-12

fail() { echo "lane: $*" >&2; exit 1; }
log() { echo "lane: $*" >&2; }
figure() {
    local value
    value=$(awk -v key="$1" '$1 == key && $2 == "=" { print $3; exit }' "$2")
    [ -n "$value" ] || fail "no figure $1 in $2"
    echo "$value"
}
calc() { awk "BEGIN { $1 }"; }
# Children's CPU seconds from a file written by the shell's own `times`
cpu_seconds() { awk 'NR == 2 { n = split($1 " " $2, t, /[ ms]+/); for (i = 1; i < n; i += 2) s += t[i] * 60 + t[i + 1]; printf "%.1f", s }' "$1"; }

# Check tools and kit
for tool in stimulus model lane_sources eye edges bitcheck energy; do
    [ -x "$bin/$tool" ] || fail "missing $bin/$tool (run make first)"
done
[ -f "$osdi" ] || fail "missing $osdi"

# Measure the corner's blocks in a folder of their own
mkdir -p "$work/blocks"
SIGNOFF_DIR=$work/blocks bash "$root/benches/characterise.sh" || fail "block characterisation failed"
cd "$work"
times > cpu_blocks.txt
printf 'osdi %s\nset num_threads=1\n' "$osdi" > .spiceinit

# Write the stimulus: precoded PRBS7 on the victim, PRBS15 on the neighbours
"$bin/stimulus" --out stimulus.inc --bits "$data_bits" --ui "$ui" --edge 20e-12 --swing 1.2 --cm 0.35 \
    --victim-seed 0x22 --neighbour-seeds "$neighbour_seeds" --min-settle "$settle_min" > stimulus.out 2>&1 \
    || fail "stimulus failed: $(cat stimulus.out)"
settle=$(sed -n '1s/.*settle=\([0-9]*\).*/\1/p' stimulus.inc.symbols)
[ -n "$settle" ] || fail "no settle count in stimulus.inc.symbols"

# Train the logic on the model with the lane's symbols
"$bin/model" --params blocks/model.params --lane-symbols stimulus.inc.symbols --neighbour-seeds "$neighbour_seeds" \
    --no-offset-runs > model.out 2> model.err || fail "model failed: $(tail -3 model.err)"
ctle_code=$(figure ctle_code model.out)

# Rewrite the stimulus's PWL sources as behavioural pwl() sources for the main deck
# The waveforms are the same, but a behavioural source sets no breakpoints. Each PWL corner is one, after
# which ngspice cuts the step to a tenth, and the three lanes' edges put them 25 ps and 37.5 ps apart.
awk '
    function flush() {
        if (name == "") return
        sub(/\).*/, "", body)
        count = split(body, fields, /[ \t]+/)
        text = ""
        for (k = 1; k <= count; k++) if (fields[k] != "") text = text ", " fields[k]
        print name " " node " 0 V = pwl(time" text ")"
        name = ""
    }
    /^V[^ ]* [^ ]* 0 PWL\(/ { flush(); name = "B" substr($1, 2); node = $2; body = $0; sub(/^[^(]*\(/, "", body); next }
    /^\+/ && name != "" { body = body " " substr($0, 2); next }
    { flush(); print }
    END { flush() }
' stimulus.inc > stimulus_main.inc
[ "$(grep -c '^B' stimulus_main.inc)" -eq "$(grep -c '^V' stimulus.inc)" ] || fail "stimulus rewrite lost a source"

# Write the code sources from the trained pins
"$bin/lane_sources" --figures model.out --out codes.inc > codes.out 2> codes.err \
    || fail "lane_sources failed: $(cat codes.err)"
latency=$(figure model_latency_ui model.out)
log "codes: CTLE $ctle_code, PI $(figure pi_code codes.out), D $(figure d_code codes.out), E $(figure e_code codes.out)"

# Whole lane on transistors
stop=$(calc "printf \"%.4e\", ($main_bits + 1) * $ui")
settle_from=$(calc "printf \"%.4e\", (1 + $latency) * $ui")
settle_to=$(calc "printf \"%.4e\", (1 + $settle + $latency) * $ui")
{
    echo "* lane bench, main, corner ${SIGNOFF_CORNER:-unknown}"
    echo ".include $header"
    echo ".include $netlist"
    echo ".option klu"
    echo ".include $root/circuits/phase.sp"
    echo ".include $root/circuits/lane.sp"
    echo ".include $work/codes.inc"
    echo ".include $decks/supply.sp"
    echo ".include $root/channel/far_end.sp"
    echo ".include $root/channel/channel.sp"
    echo ".include $decks/link.sp"
    echo ".include $work/stimulus_main.inc"
    cat "$decks/main.sp"
    cat <<DECK
.control
set wr_singlescale
set wr_vecnames
tran 1p $stop 0 $max_step
let pad_difference = v(rxp) - v(rxn)
meas tran pad_mean AVG pad_difference from=$settle_from to=$settle_to
echo pad_mean_value \$&pad_mean
let supply_current = i(vsupply) + i(vclock)
wrdata main.dat v(clk2g) v(data0) v(data1) v(data2) v(data3) v(data4) v(data5) v(data6) v(data7) v(xl.outp) v(xl.outn) supply_current
rusage all
echo run_finished
.endc
.end
DECK
} > main.sp
log "ngspice main, to $stop s"
status=0
/usr/bin/time -o main.cpu -f "%U %S" ngspice -b main.sp > main.log 2>&1 || status=$?

# Rerun a deck that stopped at a too-small step once with the finer cap, and count both runs' CPU.
# ngspice may exit with 0 or 1 after such a stop.
if grep -qi "timestep too small" main.log; then
    log "ngspice main stopped at a too-small step, rerunning with a $retry_step s cap"
    mv main.log main_stopped.log
    mv main.cpu main_stopped.cpu
    sed -i "s/^tran 1p $stop 0 $max_step\$/tran 1p $stop 0 $retry_step/" main.sp
    grep -q "^tran 1p $stop 0 $retry_step\$" main.sp || fail "could not set the finer step in $work/main.sp"
    /usr/bin/time -o main.cpu -f "%U %S" ngspice -b main.sp > main.log 2>&1 || fail "ngspice main exited non-zero, see $work/main.log"
    awk 'NR == FNR { u = $1; s = $2; next } { print $1 + u, $2 + s }' main_stopped.cpu main.cpu > main_both.cpu
    mv main_both.cpu main.cpu
elif (( status != 0 )); then
    fail "ngspice main exited with $status, see $work/main.log"
fi
grep -q "^run_finished" main.log || fail "ngspice main did not finish, see $work/main.log"
! grep -qiE "^error|simulation interrupted|timestep too small" main.log || fail "ngspice main reported an error, see $work/main.log"

# Check that the pads sit at zero mean differential over the settling bits
pad_mean_mv=$(awk '$1 == "pad_mean_value" { printf "%.3f", $2 * 1000 }' main.log)
[ -n "$pad_mean_mv" ] || fail "no pad mean measured"
calc "exit !($pad_mean_mv <= 5 && $pad_mean_mv >= -5)" \
    || fail "victim's mean differential at the pads over the settling bits is $pad_mean_mv mV (limit 5 mV)"

# Compare the 2 GHz outputs after the settling bits and the pipeline
skip_from=$(calc "printf \"%.4e\", (1 + $settle + $latency + 24) * $ui")
"$bin/edges" --wave main.dat --signal "v(clk2g)" --level "$(calc "print $vdd / 2")" --rising > clk2g.edges \
    || fail "edges failed on clk2g"
skip_words=$(awk -v t="$skip_from" '$1 == "edge" && $3 < t { n++ } END { print n + 0 }' clk2g.edges)
"$bin/bitcheck" --wave main.dat --clock "v(clk2g)" \
    --bits "v(data0),v(data1),v(data2),v(data3),v(data4),v(data5),v(data6),v(data7)" \
    --vth "$(calc "print $vdd / 2")" --skip-bits $(( skip_words * 8 )) --min-bits "$min_compared" > bits.out \
    || fail "bit check failed: $(cat bits.out)"

# Measure the eye at the slicer inputs and the energy
"$bin/eye" --wave main.dat --plus "v(xl.outp)" --minus "v(xl.outn)" --symbols stimulus.inc.symbols \
    --from-ui "$settle" --to-ui $(( main_bits - 16 )) > main.eye || fail "eye failed on the lane run"
"$bin/energy" --wave main.dat --current supply_current --vdd "$vdd" --from "$settle_to" --to "$stop" --bitrate 16e9 > energy.out \
    || fail "energy failed"
times > cpu_times.txt
total_cpu=$(cpu_seconds cpu_times.txt)
own_cpu=$(calc "printf \"%.1f\", $total_cpu - $(cpu_seconds cpu_blocks.txt)")
log "CPU time of all runs $(calc "printf \"%.1f\", $total_cpu / 60") minutes, after the blocks $own_cpu s, main deck $(awk 'END { printf "%.1f", $1 + $2 }' main.cpu) s"

# Figures
width=$(figure eye_width_ui main.eye)
model_width=$(figure model_eye_width_ui model.out)
echo "errors = $(figure errors bits.out)"
echo "bits = $(figure bits bits.out)"
echo "eye_height_mv = $(figure eye_height_mv main.eye)"
echo "eye_width_ui = $width"
echo "energy_pj_per_bit = $(figure energy_pj_per_bit energy.out)"
echo "power_mw = $(figure power_mw energy.out)"
echo "model_eye_width_error_pct = $(calc "e = ($model_width - $width) / $width * 100; printf \"%.2f\", e < 0 ? -e : e")"
echo "model_eye_width_ui = $model_width"
echo "xtalk_height_loss_pct = $(figure xtalk_height_loss_pct model.out)"
echo "pad_mean_mv = $pad_mean_mv"
echo "ctle_code = $ctle_code"
for bus in pi d e trim_even_hi trim_even_lo trim_even_err trim_odd_hi trim_odd_lo trim_odd_err; do
    echo "${bus}_code = $(figure "${bus}_code" codes.out)"
done
