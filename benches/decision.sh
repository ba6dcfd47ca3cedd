#!/usr/bin/env bash
# Decision path timing bench
set -euo pipefail

root=$(pwd)
bin=$root/build/bin/decision
decks=$root/benches/decision
work=${SIGNOFF_DIR:?the decision bench runs under signoff}
vdd=${SIGNOFF_VDD:?}
osdi=${PDK_ROOT:?}/asap7/models/osdi/bsimcmg.osdi
search_steps=8
# The search then runs over 2^6 of its 2^8 cells around the threshold that the DAC's output predicts, and
# ends on the same cell. Over the four corners the thresholds lie 1.02 to 1.13 times the DAC's output.
narrow_steps=6
threshold_gain=1.075
# A 5 ps step cap with seven search steps put the error slicer's threshold 3.7 mV low at tt, 3 ps stays
# within 0.5 mV and 0.4 ps of a 1 ps cap.
max_step=3p
# The toggle walks in 1.5 ps steps from 45 ps before to 4.5 ps after each capture edge, which brackets the
# flop's setup (at most 37.8 ps) and hold (at most -2.3 ps) at every corner.
ramp_first=-45
ramp_tests=34

log() { echo "decision: $*" >&2; }
fail() { log "$*"; exit 1; }
figure() { awk -v name="$1" '$1 == name { print $3 }' "$2"; }

[ -x "$bin" ] || fail "missing $bin (run make first)"
cd "$work"
: > deck_times.txt
printf 'osdi %s\nset num_threads=1\nset norefvalue\n' "$osdi" > .spiceinit

# Write a deck from the corner's cells, a bench body and its sources, then run it to the end
run_deck() {
    local name=$1 body=$2 sources=$3 stop=$4 saves=$5
    cat > "$name.sp" <<DECK
* decision bench, $name, corner ${SIGNOFF_CORNER:-unknown}
.include ${SIGNOFF_HEADER:?}
.include ${SIGNOFF_NETLIST:?}
.include $root/circuits/phase.sp
.param fp=27n sdl=36n
.include $body
$sources
.control
set num_threads=1
save $saves
tran 0.5p $stop 0 $max_step
let tend = time[length(time)-1]
echo "run_end = \$&tend"
set wr_singlescale
set wr_vecnames
wrdata $name.txt $saves
echo run_finished
.endc
.end
DECK
    log "ngspice $name"
    /usr/bin/time -a -o deck_times.txt -f "$name %U %S" ngspice -b "$name.sp" > "$name.log" 2>&1 \
        || fail "ngspice $name exited non-zero, see $work/$name.log"
    grep -q "^run_finished" "$name.log" || fail "ngspice $name did not finish, see $work/$name.log"
    if grep -qiE "^error|simulation interrupted|timestep too small" "$name.log"; then
        fail "ngspice $name reported an error, see $work/$name.log"
    fi
    awk -v stop="$stop" '/^run_end = / { end = $3 } END { exit !(end >= stop * 0.999) }' "$name.log" \
        || fail "ngspice $name stopped short of $stop s"
}

# Measure the capture flop by walking a data toggle across its clock edges
flop_saves="v(xprobe.clk4_loc) v(xprobe.clk4b_loc) v(d) v(xprobe.a_s) v(xprobe.b_s)"
run_deck flop_edges "$decks/flop.sp" "Vd d_drv 0 0" 1.2e-9 "$flop_saves"
"$bin" ramp --wave flop_edges.txt --vdd "$vdd" --first "$ramp_first" --tests "$ramp_tests" --out toggles.sp > ramp.out
run_deck flop "$decks/flop.sp" ".include $work/toggles.sp" "$(figure stop ramp.out)" "$flop_saves"
"$bin" flop --wave flop.txt --vdd "$vdd" --first "$ramp_first" --tests "$ramp_tests" --out limits.txt

# Read the DAC's outputs at the operating point
cat > threshold_op.sp <<DECK
* decision bench, threshold_op, corner ${SIGNOFF_CORNER:-unknown}
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $root/circuits/phase.sp
.param fp=27n sdl=36n
.include $decks/threshold.sp
Voutp outp_drv 0 0.5
Voutn outn_drv 0 0.5
.control
set num_threads=1
op
let dac_d = 1000*(v(vdp) - v(vdn))
let dac_e = 1000*(v(vep) - v(ven))
echo "dac_op \$&dac_d \$&dac_e"
.endc
.end
DECK
log "ngspice threshold_op"
/usr/bin/time -a -o deck_times.txt -f "threshold_op %U %S" ngspice -b threshold_op.sp > threshold_op.log 2>&1 \
    || fail "ngspice threshold_op exited non-zero, see $work/threshold_op.log"
read -r dac_d dac_e < <(awk '$1 == "dac_op" { print $2, $3 }' threshold_op.log)
[ -n "${dac_e:-}" ] || fail "no DAC outputs in $work/threshold_op.log"
log "DAC at the operating point: D $dac_d mV, E $dac_e mV"

# Find each slicer's threshold by bisection
search_saves="v(ck0) v(vdp) v(vdn) v(vep) v(ven) v(qhie) v(qloe) v(qerre)"
deck=0
search() {
    local steps=$1 step
    for ((step = 0; step < steps; step++, deck++)); do
        "$bin" search --state thresholds.txt --out levels.sp > search.out
        run_deck "threshold$deck" "$decks/threshold.sp" ".include $work/levels.sp" "$(figure stop search.out)" \
            "$search_saves"
        "$bin" update --state thresholds.txt --wave "threshold$deck.txt" --vdd "$vdd"
    done
}
"$bin" start --state thresholds.txt --d-mv 100 --e-mv 200 --margin-mv 15 --share 0.45
"$bin" narrow --state thresholds.txt --dac-d-mv "$dac_d" --dac-e-mv "$dac_e" --gain "$threshold_gain" \
    --steps "$narrow_steps" --full-steps "$search_steps"
search "$narrow_steps"
if ! "$bin" inside --state thresholds.txt; then
    log "a threshold lies on the edge of its narrowed bracket, so search the whole range"
    "$bin" start --state thresholds.txt --d-mv 100 --e-mv 200 --margin-mv 15 --share 0.45
    search "$search_steps"
fi
"$bin" thresholds --state thresholds.txt --wave "threshold$((deck - 1)).txt" --vdd "$vdd"

# Take the demux clocks from the lane and run the path
read -r even_clk4 even_clk4b odd_clk4 odd_clk4b < <(awk '
    tolower($1) == "xeven" || tolower($1) == "xodd" {
        for (i = 3; i <= NF; i++) if ($i == "clk2g") clocks[tolower($1)] = $(i - 2) " " $(i - 1)
    }
    END { print clocks["xeven"], clocks["xodd"] }' "$root/circuits/lane.sp")
[ -n "${odd_clk4b:-}" ] || fail "cannot read the demux clocks of the phase slices in circuits/lane.sp"
log "demux clocks from the lane: even $even_clk4 $even_clk4b, odd $odd_clk4 $odd_clk4b"
sed -e "s/EVEN_CLK4B/$even_clk4b/; s/EVEN_CLK4/$even_clk4/; s/ODD_CLK4B/$odd_clk4b/; s/ODD_CLK4/$odd_clk4/" \
    -e "s|^\.include front.sp|.include $decks/front.sp|" "$decks/path.sp" > path_body.sp
path_saves="v(ck0) v(ck180)"
for phase in even odd; do
    for node in qhi qlo qerr bit qhid qerrd; do path_saves+=" v(x$phase.$node)"; done
    for demux in xdbit xdhi xderr; do
        path_saves+=" v(x$phase.$demux.clk4_loc) v(x$phase.$demux.clk4b_loc) v(x$phase.$demux.a_s) v(x$phase.$demux.b_s)"
    done
done
"$bin" path-deck --state thresholds.txt --out inputs.sp > path.out
run_deck path "$work/path_body.sp" ".include $work/inputs.sp" "$(figure stop path.out)" "$path_saves"
"$bin" path --state thresholds.txt --limits limits.txt --wave path.txt --vdd "$vdd"

# Report the CPU time of each kind of deck
awk '{ kind = $1; sub(/[0-9]+$/, "", kind); sub(/_edges$/, "", kind); sub(/_op$/, "", kind); cpu[kind] += $2 + $3
       total += $2 + $3 }
     END { printf "decision: deck CPU flop walk %.1f s, search %.1f s, path %.1f s, all %.1f s\n",
           cpu["flop"], cpu["threshold"], cpu["path"], total }' deck_times.txt >&2
