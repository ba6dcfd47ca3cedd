# Slicer trim and trip point runs

Every figure here comes from the schematic (transistors with estimated wire loads, nothing extracted), run as plain ngspice on the deck `benches/trim.sp`, one run at a time on one core.

## Bench

`benches/trim.sp` drives one slicer the way the lane does. The signal comes through the CTLE's 444 ohm load and 40 um of wire, and the references through the threshold DAC's 25 kohm output with its 200 fF decoupling, the other slicers' gates and 50 um of wire. Both pairs sit at the CTLE's output common mode of the corner (`runs/block_benches.md`), because the DAC's loop holds its midpoint within 2 mV of it (`runs/thr_dac.md`). The threshold is the DAC's nominal setting, 4 mV a code scaled with vdd, at the working codes D and E nearest H/2 and H of `runs/blocks.md`. The q output carries the decoders of the phase slice.

Each test is one run: a set cycle 60 mV below the threshold, then the test cycle, with q read 67.5 ps after the test edge. The deck bisects each trim code's trip point to 40 uV, starting from the last code's trip point plus its step and widening the bracket when the result lands on its edge. It walks the codes outwards from 0, first the positive and then the negative ones, with `codestep` 1 for all 63 codes or 31 for codes 0 and +-31. It prints the trip point of every code, the offset at code 0 against the threshold, the range each way, the largest and smallest step (a step of zero or less is counted as backwards) and the count of runs that stopped early.

The deck needs the corner's header in front of it. The runs below used this script, with the `.spiceinit` that signoff writes (`set num_threads=1` and the OSDI model):

    # run.sh corner dcode refcap codestep tag
    corner=$1; code=$2; refcap=$3; step=$4; tag=$5
    case $corner in
     tt) m=TT; v=0.7; t=25; r=1.0; c=1.0; cm=0.5024;;
     ss) m=SS; v=0.665; t=125; r=1.15; c=1.10; cm=0.4494;;
     ss_cold) m=SS; v=0.665; t=-40; r=1.15; c=1.10; cm=0.4669;;
     ff) m=FF; v=0.735; t=-40; r=0.85; c=0.90; cm=0.5566;;
    esac
    thr=$(awk -v c=$code -v v=$v 'BEGIN { printf "%.6f", 0.004*c*v/0.7 }')
    {
    echo "* trim run at $corner"
    echo ".include $PDK_ROOT/asap7/models/ngspice/7nm_$m.pm"
    echo ".temp $t"
    echo ".param vdd=$v rfac=$r cfac=$c wire=1.0 incm=$cm thr=$thr refcap=$refcap codestep=$step srcfac=1"
    for f in slicer trim_dac thr_dac xor_dec; do echo ".include circuits/$f.sp"; done
    tail -n +2 benches/trim.sp
    } > build/diag/trim/$tag/trim.cir
    ngspice -b build/diag/trim/$tag/trim.cir

for example `run.sh ss 51 200f 1 final_ss_51`. `srcfac` scales the signal's source resistance.

## Varactor trim, before the redesign

The varactor trim of commit 889a81a, with `codestep` 31 (16 at tt for D), so only the ends of the range are read. The largest steps are those of the block characterisation (`runs/blocks.md`), which reads the upper data slicer's curve through codes 0, 1, 2, 4, 8, 16 and 31. ss_cold was not run on this bench before the change.

| Corner | Threshold (mV) | Offset at code 0 (mV) | Range + / - (mV) | Largest step, characterisation (mV) | CPU (s) |
|---|---|---|---|---|---|
| tt | D 88.0 | +1.64 | 62.5 / 59.3 | 2.71 | 38 |
| tt | E 176.0 | +3.64 | 76.7 / 66.8 | | 26 |
| ss | D 98.8 | +0.73 | 33.9 / 36.1 | 1.90 | 41 |
| ss | E 193.8 | +2.33 | 40.2 / 41.3 | | 30 |
| ff | D 75.6 | +2.02 | 89.3 / 81.5 | 3.84 | 33 |
| ff | E 151.2 | +4.11 | 107.9 / 88.4 | | 42 |

The trim's gain rises 2.4 to 2.7 times from ss to ff, and the bits compress, so no single varactor size meets both the 40 mV range at ss and the 3 mV step at ff.

## Choosing the trim elements

Any trim that unbalances the two integrating nodes is referred to the input through the pair's I/gm, which is smallest at ss and largest at ff. A capacitor on a node follows that ratio. A resistor that pulls its node down adds a current that is fixed by vdd and rfac, and its input-referred effect is largest where gm is smallest, at ss. The two together nearly cancel the corner. These quick runs, all at D with `codestep` 31, chose the mix:

| Trim elements (LSB) | ss range + / - (mV) | ff range + / - (mV) | ff over ss |
|---|---|---|---|
| Varactors (as built) | 33.9 / 36.1 | 89.3 / 81.5 | 2.4 |
| Switched capacitors to vss only (60 aF) | 22.1 / 29.5 | 52.5 / 49.7 | 2.0 |
| Switched resistors to vss only (2 Mohm) | 31.3 / 33.3 | 22.9 / 23.8 | 0.71 |
| Switched resistors to the tail node only (1.4 Mohm) | 17.7 / 16.9 | 9.3 / 9.5 | 0.53 |
| Capacitors on one node with resistors on the other (24 aF, 1.77 Mohm) | 55.0 / 51.7 | 47.3 / 44.3 | 0.86 |

A positive code therefore loads a with capacitors and pulls b down with resistors, and a negative code does the opposite.

## Final trim

A positive code (t5 low) loads a with switched capacitors and pulls b down with switched resistors, and a negative code does the opposite. The capacitors (57, 84, 130, 205 and 337 aF, scaled by cfac) hang from lines that a 1 Mohm pull-up holds near vdd when idle and a bit switch pulls to a select node of their slicer node. Each is sized so that its switched part, C^2/(C + 0.17 fF) against the line's own load, is binary. The resistors (1.68 Mohm divided by 1, 2, 3.92, 7.85 and 15.2, scaled by rfac) each go to vss through a bit switch and a sign switch whose fins grow with the bit, and a 1 Gohm keeper gives every sign node a DC path. The block has 34 transistors against the varactor trim's 24. An active resistor draws vdd/R from its node while the clock is low, at most 13 uA a slicer at code +-31.

The full curves (`codestep` 1) were run at commit 73ae367 and the ends of the range (`codestep` 31) at aefef9d, which adds only the 1 Gohm keepers. Without them the operating point failed in 110 of 383 runs at ss_cold, so the first full ss_cold curve was discarded.

| Corner | Threshold (mV) | Offset at code 0 (mV) | Range + / - (mV) | Largest / smallest step (mV) | Monotonic | CPU (s) |
|---|---|---|---|---|---|---|
| tt | D 88.0 | +1.33 | 48.8 / 45.6 | not run | not run | 34 |
| tt | E 176.0 | +3.30 | 59.7 / 52.2 | not run | not run | 36 |
| ss | D 98.8 | +0.45 | 51.8 / 49.5 | not run | not run | 35 |
| ss | E 193.8 | +1.95 | 62.6 / 56.7 | 3.00 / 1.31 | yes | 203 |
| ss_cold | D 98.8 | +1.52 | 44.8 / 41.2 | not run | not run | 35 |
| ss_cold | E 197.6 | +3.89 | 61.6 / 51.8 | not run | not run | 30 |
| ff | D 75.6 | +1.89 | 42.8 / 40.4 | not run | not run | 36 |
| ff | E 151.2 | +3.98 | 51.6 / 46.1 | 2.10 / 1.24 | yes | 285 |

Every range is at least 40.4 mV each way, short of the 45 mV aimed at for D at ss_cold and ff. The error slicer's threshold gives the widest range and so the largest steps. At ss the largest step is 3.00 mV, at code 16, where bit 4 still acts 1.1 mV more than the bits below it, and the next largest are 2.75 mV (code 24) and 2.69 mV (code -1). The steps shrink towards the ends of the range (2.4 mV at code 1 to 1.5 mV at code 31 at ss) because the pair's gain falls as the trim moves its balance point. The model bench's characterisation at tt, which reads the curve through codes 0, 1, 2, 4, 8, 16 and 31, found its interpolation within 0.11 mV of the direct codes 21 and 44 (`runs/blocks.md`).

## Trip point at trim 0

The trip point at code 0 sits within 0.5 to 4.1 mV of the threshold at every corner, with the varactor trim and with the final one alike (tables above and below). It moves little with the references' decoupling or the signal's source resistance, or with the time step. These runs used the varactor trim, D with `codestep` 31:

| Corner, threshold | Setting | Offset at code 0 (mV) |
|---|---|---|
| tt, D 88.0 mV | references with 200 fF (as above) | +1.64 |
| tt, D 88.0 mV | references with 100 fF | +1.48 |
| tt, D 88.0 mV | references with 50 fF | +1.23 |
| tt, D 88.0 mV | 5 ps step cap instead of 1 ps | +1.48 |
| ss, D 98.8 mV | 5 ps step cap instead of 1 ps | +0.64 |
| ss, D 98.8 mV | 50 fF references, signal through 200 ohm | -0.11 |
| ff, D 75.6 mV | 50 fF references, signal through 200 ohm | +1.11 |

The -16.7, +16.7 and -35.6 mV that the block characterisation reads at tt are not the slicer's. The characterisation drives its references from the DAC deck's operating points, and in the model bench at tt that deck put both pairs' midpoint at 0.4538 V at every code against the CTLE's 0.5024 V (`runs/blocks.md`).

The decision bench runs six slicers on the DAC with its loop, with the signal at 0.5 V through 444 ohm and 3 ps steps. Its thresholds (nominal plus `*_threshold_shift_mv`) lie above the DAC's own outputs by more than this bench's trip errors, and by more at tt and ff than at ss:

| Corner | DAC D / E (mV) | Upper data threshold less D (mV) | Error threshold less E (mV) |
|---|---|---|---|
| tt | 100.28 / 200.39 | +7.92 | +18.89 |
| ss | 94.97 / 189.74 | +1.52 | +5.75 |
| ss_cold | 95.24 / 190.31 | +5.93 | +14.20 |
| ff | 105.57 / 210.84 | +11.54 | +26.48 |

The single slicer here, with the DAC replaced by its 25 kohm and 200 fF, does not show this gain of 1.02 to 1.13, so it comes from the six slicers on shared references or from the DAC's loop. Its cause was not found.

## Blocks that see the slicer

Each row is one `signoff sim signoff/lane.toml BENCH --corner C` at commit 73ae367, wrapped in `/usr/bin/time`, on one core after `make all`. The earlier CPU times are those recorded in `runs/decision.md`, `runs/thr_dac.md` and `runs/model.md` with the varactor trim; the machine's load differs between them.

| Bench, corner | Figures | CPU (s), varactor trim | CPU (s), this trim |
|---|---|---|---|
| decision, tt | bit setup / hold 31.87 / 46.30 ps, hi 40.00 / 52.26 ps, error 28.98 / 50.36 ps, slicer q at 5 mV 30.85 ps, 0 capture errors, all rows met | 319 | 210 |
| decision, ss | bit 21.25 / 27.87 ps, hi 32.14 / 41.31 ps, error 17.83 / 34.03 ps, slicer q 42.00 ps (45 allowed), 0 capture errors, all rows met | 296 | 208 |
| decision, ss_cold | bit 24.85 / 42.46 ps, hi 37.30 / 51.02 ps, error 22.76 / 47.92 ps, slicer q 40.28 ps, 0 capture errors, all rows met | 309 | 184 |
| decision, ff | bit 41.41 / 51.59 ps, hi 44.91 / 55.72 ps, error 39.05 / 54.66 ps, slicer q 22.54 ps, 0 capture errors, all rows met | 332 | 174 |
| thr, tt | midpoint 0.524 mV, D and E steps 4.000 mV, E time constant 2.79 ns, 38.2 uW, all rows met | 38 | 42 |
| model, tt | characterisation passed its trim check (worst 0.108 mV); trims trained to +13, -11 and +23 codes; 145 and 154 errors in 10^7 bits at +200 and -200 ppm; estimated error rate 10^-5.36 | not recorded for the whole bench; its characterisation took 346 | 379, of which the characterisation 364 |

The 1 Gohm keepers of aefef9d came after these runs. The characterisation's memory at tt (trip after a +50 mV decision less the trip after a -50 mV one) reads 0.70 mV (data) and 0.84 mV (error), against 0.30 and 0.33 mV in the first block run with the varactor trim (`runs/blocks.md`). The varactor trim's decision figures were bit setup 31.6, 21.1, 24.9 and 41.5 ps and slicer q 31.0, 42.8, 39.4 and 22.4 ps at tt, ss, ss_cold and ff, so the slicer is no slower. The thr figures are those of the run before the change to the last digit. The model bench's errors at +-200 ppm were 333 and 394 with the varactor trim; both runs miss the rows, which stay pending for the reasons in `runs/model.md`.

## Gated capacitor lines

The capacitor lines no longer share a select node. Each capacitor switch goes straight to vss, and its gate takes its bit through a one-fin transmission gate that conducts only while the line's sign is selected. A one-fin pull-down holds the gate low while the sign is idle. An idle line, whether its bit is off or its sign is idle, is then on its own at every code: it sits at vdd through its 1 Mohm pull-up and adds only its own 0.17 fF in series with its capacitor. The ten gates add 30 transistors and the two select switches are gone, so the block has 62. The resistor lines and every element value are unchanged.

Before the change, with t5 low the negative select node nc had no driver, and the bit switches that were on joined it to the idle b lines of every set bit. That group sat wherever the supply ramp or the running clock left it, so the load on the idle node b depended on the code and on the number of clock cycles since the operating point.

### Warm-up check

The trims deck of die 11 at tt (data slicers at D of about 100 mV, error slicers at E of about 200 mV, 24 searches) was run by hand as described in `runs/offset.md`, once with 8 and once with 24 warm-up cycles. Both stimulus files were written by `build/bin/offset deck --stage trims --seeds 11 --levels 150,200 --dac dac.txt --vdd 0.7 --cm 0.502367 ...` from builds of `meas/tools/offset.cpp` with `warmup_cycles` 8 and 24, with every search centre moved to 1.5 mV a code from the trim-0 trip point (the 1.1 mV a code of commit c27df17 leaves the error slicers at code +31 beyond the search's reach, see `runs/offset.md`). The trip points were read with `offset trips` from the build that wrote each deck.

| Difference, 24 less 8 cycles | Searches, of 24 |
|---|---|
| within 1.04 mV (one bracket step) | 17 |
| 2.01 to 2.05 mV | 4 |
| 3.08 to 3.09 mV | 3 |

The 3 mV differences fall at codes +15 and +16 of the even upper data slicer and at +16 of the odd lower one, and none at +-31. The swing from code -31 to code +31 moved by +1.0, +1.0, -2.0, 0.0, +1.0 and -1.0 mV on the six slicers, with no common sign, where the shared select nodes lost 2.1 mV each way between 0 and 24 cycles. The trip points therefore do not agree within the 1 mV bracket at every search, and the remaining differences show no dependence on the code. Their cause was not found. The 30 kohm and 50 fF references of the search decks settle with a 1.5 ns time constant against the 1 and 3 ns of the two warm-ups, and the idle resistor lines of the small bits follow their node over a few hundred picoseconds, so both are candidates. With the new trim the offset bench needs no more warm-up than its present 8 cycles.

The deck took 45.1 CPU-s with 8 cycles and 82.3 CPU-s with 24. The same 8-cycle deck drawn from the previous trim took 70.6 CPU-s on the same loaded machine.

### Decision bench and the slicer's speed

With doubled wire loads the decision bench at ss read the slicer's q 55.7 ps after the clock at 5 mV, against 45 ps allowed. The attempts below were each one `signoff sim signoff/lane.toml decision --corner ss --at wire=2`, with the gated trim in place. The first two were run in a copy of the worktree, so that the committed files stayed unchanged during the other runs.

| Attempt | Slicer q at 5 mV, ss, wire = 2 (ps) | Bit hold (ps) | Capture errors | CPU (s) |
|---|---|---|---|---|
| none, 0.5 fF on a and b | 55.71 | -56.82 | 12 | 199 |
| 1: fixed load on a and b cut from 0.5 to 0.25 fF | 41.60 | -57.06 | 17 | 202 |

The first attempt meets the row, so no other was made. The trim capacitors are weighed against that fixed load, so cutting it raised the trim's range at tt from 39.8 / 38.8 to 40.8 / 40.9 mV on the offset bench (`runs/offset.md`). The hold and capture rows at wire = 2 still fail by about as much as before, and the capture errors rose from 12 to 17. The slicer's fastest decision there came 26.75 ps after the clock, against 27.01 ps with 0.5 fF, so the slicer takes 0.26 ps of the hold slack.

Each row below is one `/usr/bin/time signoff sim signoff/lane.toml decision --corner C` (wire = 1) with the gated trim and the 0.25 fF load, except the first, which kept 0.5 fF. Every decision row is met at every corner.

| Corner | Bit setup / hold (ps) | Upper data setup / hold (ps) | Error setup / hold (ps) | Slicer q at 5 mV (ps) | Fastest q (ps) | Threshold shifts hi / lo / err (mV) | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt, 0.5 fF | 32.52 / 45.67 | 42.86 / 51.63 | 29.62 / 49.73 | 30.85 | 17.21 | +8.20 / -9.61 / +19.28 | 228 |
| tt | 32.90 / 45.23 | 43.19 / 51.24 | 29.93 / 49.33 | 30.43 | 16.82 | +8.67 / -10.08 / +20.10 | 219 |
| ss | 24.63 / 26.15 | 33.38 / 39.84 | 22.81 / 32.72 | 44.58 | 22.90 | -2.58 / +3.05 / -2.87 | 237 |
| ss_cold | 26.67 / 37.29 | 39.25 / 46.08 | 24.57 / 42.92 | 40.39 | 20.85 | +1.64 / -2.11 / +5.33 | 207 |
| ff | 41.96 / 51.02 | 45.26 / 55.26 | 39.48 / 54.09 | 22.55 | 12.55 | +17.11 / -18.52 / +38.15 | 264 |

At ss the slicer's q at 5 mV reads 44.58 ps at wire = 1 against 41.60 ps at wire = 2 and 42.00 ps before these changes. The figure is the slowest of the decisions 5 mV past each slicer's searched threshold, so it moves by a few picoseconds with the search's result, and 0.42 ps of margin at ss and wire = 1 is thin. The thresholds at ff lie 17.1 mV above D and 38.1 mV above E, against 11.5 and 26.5 mV before the changes, so the six slicers' threshold gain on the shared references (`slicer_threshold_gain` in signoff/pending) has grown at ff.

The full trim curves of `benches/trim.sp` (`codestep` 1) at ss and ff were not run for this trim, and the trim's elements were not resized. The ranges at tt sit just above 40 mV, and the step from +15 to +16 reads up to 4.6 mV on the offset bench, where readings of 1.5 to 2.5 mV on most slicers, against a mean step of 1.3 mV, suggest that bit 4 acts up to about 1 mV more than bits 0 to 3 together.

With the trims stage of commit bb379b8 (0.5 mV brackets) the offset bench reads a range of 43.62 / 41.16 mV at tt and 43.86 / 42.12 mV at ss, and a step from +15 to +16 of 3.17 and 4.12 mV (`runs/offset.md`).

### A resizing for the step, not taken

A resizing of the gated trim was tried on a copy of the design: exactly binary resistors with a 1.36 Mohm LSB, a capacitor on each resistor line that gives it bit 0's time constant (0.16 to 2.32 fF), and bit 4's capacitor at 331 aF. It was sized on `benches/trim.sp` with eight clock cycles run before each test, because with the clock running an idle resistor line settles towards its node's average and draws part of its bit's current (the small bits' lines in about 0.3 ns, bit 4's in about 20 ps), which the deck without warm-up does not see: with the warm-up the carry at +16 rose by 0.7 to 1.1 mV and the range fell by 16 to 25%. Its figures, from the schematic:

| Figure | ss | ff |
|---|---|---|
| Largest step at E, warm-up deck, codes 0, +-1, +-15, +-16, +-31 | 2.62 mV | 1.91 mV |
| Range at E, warm-up deck | 67.0 / 60.3 mV | 55.7 / 49.3 mV |
| Offset bench: range, step, trimmed offset | 51.9 / 51.9 mV, 2.40 mV, 5.48 mV (2.41 mV and 5.45 mV at tt) | 44.7 / 43.6 mV and 2.43 mV from the decks that finished |
| Decision bench, slicer q at 5 mV, wire = 1 | 49.08 ps (45 allowed) | |

The line capacitors hold their voltage through a decision and slow the common fall of a and b, so the slicer's q at ss missed its 45 ps (42.83 ps with the capacitors left out, a check that was not sized). It was not taken, because it trades a met timing row for the trim's step. The next attempt is a resizing without the line capacitors on the warm-up deck, for example bit 4 alone.

## Trim pair on the tail

The switched capacitors and resistors are replaced by a trim pair whose gain is a device ratio (design review findings 40 and 41). Two 3-fin devices (Ntra on a, Ntrb on b) share the slicer's tail node s with the four 10-fin input devices, so a gate difference v on the pair moves the trip point by about 0.3 v at every corner. The gates are driven from two resistor ladders. Each ladder has binary conductances from the magnitude bits (vp) or from their complements (vn) and a fixed divider to vdd and vss, and every resistor always ends on a level at vdd or vss. Each node's conductance is then the same at every code, and vp rises and vn falls by exactly vdd/252 a code from 0.72 vdd. Four 1-fin pmos switches put vp on gb and vn on ga for a positive code (t5 low) and the reverse for a negative one. A 1 fF capacitor on each gate holds the dip that the tail's fall couples in through Cgs. With the ladders' 100 kohm source resistance (times rfac) the gates recover with a time constant of about 0.13 ns, an estimate that was not measured.

The trim_dac subcircuit gains the pin s, the slicer's tail node, after b. The slicer's ports, the trim's code pins and their sign-and-magnitude meaning are unchanged. The slicer's fixed loads Cta and Ctb (0.25 fF on a and b) are removed, because they only set the weight of the trim capacitors.

| Devices | Before | After |
|---|---|---|
| trim_dac, transistors | 62 | 18 |
| trim_dac, resistors / capacitors (wire loads included) | 30 / 51 | 16 / 12 |
| slicer with its trim, transistors | 87 | 43 |
| characterisation trip deck (33 slicers), transistors in slicers | 2,871 | 1,419 |
| lane deck (six slicers), transistors in slicers | 522 | 258 |

### Single-slicer bench

Each row is one run of `benches/trim.sp` with the script of the section "Bench" above, extended by a seventh argument for `wire`, for example `run.sh ss_cold 52 200f 31 c220_ss_cold_52`. With `codestep` 31 only codes 0 and +-31 are searched, so the step columns give the mean step over each half of the range. Every figure comes from the schematic. The CPU times are those of one deck, run two at a time on a machine that other work shared.

| Attempt | Corner, threshold code | Offset at code 0 (mV) | Range + / - (mV) | Step, largest / smallest (mV) | CPU (s) |
|---|---|---|---|---|---|
| previous trim (5982551) | ss_cold, D 26 | +1.67 | 54.44 / 48.74 | 1.76 / 1.57 (mean) | 119 |
| previous trim | ff, D 18 | +1.98 | 49.24 / 46.01 | 1.59 / 1.48 (mean) | 115 |
| 1: 4-fin pair, one ladder (vm on the raised gate, code-0 level on the other), 156 units | ss_cold, D 26 | +2.20 | 81.91 / 75.11 | 2.64 / 2.42 (mean) | 65 |
| 1 | ff, D 18 | +2.23 | 75.36 / 71.66 | 2.43 / 2.31 (mean) | 56 |
| 2: 3-fin pair, one ladder, 156 units | tt, D 22 / E 44 | +1.80 / +3.98 | 58.96 / 57.16, 61.69 / 59.51 | 1.99 (mean) | 33 / 29 |
| 2 | ss, D 26 / E 51 | +1.64 / +3.45 | 63.39 / 62.46, 63.29 / 63.16 | 2.04 (mean) | 20 / 19 |
| 2 | ss_cold, D 26 / E 52 | +2.20 / +4.95 | 60.71 / 56.89, 64.19 / 62.36 | 2.07 (mean) | 32 / 30 |
| 2 | ff, D 18 / E 36 | +2.27 / +4.55 | 56.06 / 54.09, 59.04 / 56.29 | 1.90 (mean) | 48 / 34 |
| 2, every code (`codestep` 1) | ss, E 51 | +3.45 | 63.27 / 63.17 | 2.59 / 1.51 | 301 |
| 2, every code | ss_cold, E 52 | +4.95 | 64.17 / 62.35 | 2.61 / 1.51 | 402 |
| 3: 3-fin pair, complementary ladders, 312 units (`codestep` 8) | ss_cold, E 52 | +4.95 | 45.80 / 45.00 | 1.51 / 1.40 | 108 |
| 3, 240 units (`codestep` 8) | ss_cold, E 52 | +4.98 | 58.62 / 57.70 | 1.95 / 1.77 | 86 |
| 3, 240 units (`codestep` 8) | ff, D 18 | +2.27 | 49.27 / 48.50 | 1.61 / 1.51 | 90 |
| 3, 220 units | tt, D 22 / E 44 | +1.83 / +4.02 | 59.96 / 58.99, 61.94 / 60.51 | 2.00 (mean) | 32 / 24 |
| 3, 220 units | ss, D 26 / E 51 | +1.70 / +3.52 | 65.89 / 65.61, 65.61 / 65.94 | 2.13 (mean) | 34 / 38 |
| 3, 220 units | ss_cold, D 26 / E 52 | +2.23 / +4.98 | 61.09 / 58.74, 63.59 / 62.61 | 2.05 (mean) | 31 / 35 |
| 3, 220 units | ff, D 18 / E 36 | +2.27 / +4.58 | 53.64 / 52.71, 55.41 / 53.96 | 1.79 (mean) | 63 / 56 |
| 3, 220 units, every code | ss, E 51 | +3.52 | 65.63 / 65.93 | 2.21 / 2.08 | 353 |
| 3, 220 units, wire = 2 | ss, E 51 | +3.33 | 65.06 / 65.24 | 2.10 (mean) | 31 |
| 3, 220 units, wire = 2 | ss_cold, E 52 | +3.52 | 63.46 / 62.04 | 2.05 (mean) | 31 |
| 3, 220 units, wire = 2 | ff, D 18 | +1.55 | 52.84 / 52.09 | 1.70 (mean) | 59 |
| 4: 220 units, Cta and Ctb removed | ss, E 51 | +3.64 | 65.41 / 66.06 | 2.13 (mean) | 41 |
| 4 | ff, D 18 | +2.33 | 53.46 / 52.59 | 1.72 (mean) | 67 |

Attempts 1 and 2 were dropped. The 4-fin pair reached 72 to 82 mV, more than the step limit leaves room for. With one ladder only one gate moves, so the pair's mean gate voltage and gm grow with the code, and the steps grew from 1.51 mV at code 1 to 2.61 mV at code 31. The block characterisation's curve through the codes 0, 1, 2, 4, 8, 16 and 31 then missed code 25 by 0.71 mV and code 21 by 0.49 mV. With complementary ladders the largest and smallest steps lie within 7% of each other. The ladders were then set to 220 units, whose ranges at 52.7 to 65.9 mV and mean steps of 1.70 to 2.13 mV kept the spread between ss (largest gain) and ff (smallest) at 1.25. Removing Cta and Ctb moved neither range by more than 0.5 mV, as a fin ratio should not.

The mismatch bench reads the step from +15 to +16 as the difference of two searches whose brackets end at 0.5 mV. At tt with 220 units it read 1.40, 1.89, 2.39 and 2.88 mV on slicers whose mean steps were 1.8 to 1.9 mV, so a reading can lie up to about 1 mV above the true step. The ladders were therefore set to 252 units (commit b93f016), about 1.7 mV a code at tt, which leaves room for that error at ss, where the gain is highest. That is the final trim. `bash benches/trim.sh CORNER` runs it at D and E:

| Corner | D, offset at code 0 / range + / - (mV) | E, offset at code 0 / range + / - (mV) | Mean step, largest (mV) | CPU (s) |
|---|---|---|---|---|
| tt | +1.86 / 52.46 / 51.84 | +4.08 / 53.76 / 52.99 | 1.73 | 118 |
| ss | +1.73 / 57.66 / 57.49 | +3.61 / 57.21 / 57.61 | 1.86 | 51 |
| ss_cold | +2.33 / 53.51 / 51.86 | +5.14 / 55.11 / 54.84 | 1.78 | 122 |
| ff | +2.33 / 46.76 / 46.14 | +4.70 / 47.91 / 47.11 | 1.55 | 109 |
| ff, wire = 2 (`run.sh ff 18 200f 31 w2f_ff_18 2`) | +1.58 / 46.06 / 45.54 | not run | 1.49 | 38 |

The range at the final sizing is 45.5 to 57.7 mV each way, and the mean step 1.49 to 1.86 mV. Every code at ss and E 51 (`run.sh ss 51 200f 1 full252_ss_51`, 224 CPU-s) stepped by 1.80 to 1.91 mV, with none backwards and a range of 57.23 / 57.60 mV. The other corners' curves were searched at codes 0 and +-31 only.

`benches/trim.sh` writes the corner's header (model card, temperature, vdd, rfac, cfac, the CTLE's output common mode and the D and E codes of the corner, or the typical corner's codes at the three crossings of `runs/crossed_corners.md`) in front of `benches/trim.sp`, runs it once at D and once at E with `codestep` 31 unless a second argument sets it, and prints each threshold's figures (`trim_codeN_range_plus_mv` and the like), then `trim_range_min_mv`, `trim_step_max_mv` and `cpu_seconds`. It fails on a missing figure, a search without a trip point, a run that stopped early, or a range under 40 mV or a step over 3 mV. It writes into `build/trim/CORNER` and costs 50 to 120 CPU-s a corner. At the crossings it read:

| Crossing | D 22, offset at code 0 / range + / - (mV) | E 44, offset at code 0 / range + / - (mV) | Mean step, largest (mV) | CPU (s) |
|---|---|---|---|---|
| ss_lowrc | +1.30 / 42.44 / 42.64 | +2.70 / 42.26 / 42.36 | 1.38 | 64 |
| ff_highrc | +2.92 / 66.89 / 63.36 | +6.39 / 69.71 / 68.09 | 2.25 | 48 |
| ff_hot_lowv | +1.20 / 48.91 / 48.81 | +3.20 / 48.76 / 48.94 | 1.58 | 56 |

The gain follows the gap between the trim gates' level (0.72 vdd) and the CTLE's output common mode, at which the input devices work: about 0.6% a millivolt. The gates sit 30 mV above the common mode at ss and 28 mV below it at ff, but 26 mV below it at ss_lowrc (0.479 against 0.505 V), where the range keeps only 2.3 mV of margin, and 35 mV above it at ff_highrc. A gate level taken from the common mode of the slicer's own inputs would remove most of this spread. It was not tried, because it needs a connection to the signal or reference pins that the trim does not have.

### Mismatch bench

Each row is one `/usr/bin/time signoff sim signoff/long.toml offset --corner C -j 1 --out /work/scratch/trim/RUN` with the final trim (b93f016), two at a time, its CPU the user and system time that `/usr/bin/time` printed. "Before" is the long regression's run of record at 5982551 (`runs/long.md`), its CPU the bench's own `cpu_seconds`. Every figure comes from the schematic with drawn mismatch.

| Corner (run folder) | Range + / - (mV) | Step (mV) | Trimmed offset (mV) | Untrimmed (mV) | CPU (s) |
|---|---|---|---|---|---|
| tt, before | 42.38 / 40.97 | 2.389 | 7.416 | 23.35 | 733 |
| tt (off3_tt) | 51.04 / 52.61 | 2.887 | 10.424 | 33.878 | 309 |
| ss, before | 44.90 / 43.41 | 2.144 | 6.508 | 22.80 | 685 |
| ss (off3_ss) | 55.80 / 56.51 | 2.742 | 12.801 | 35.398 | 323 |
| ss_cold, before | 39.82 / 38.74 | 2.058 | 7.717 | 21.94 | 778 |
| ss_cold (off3_sscold) | 51.04 / 51.52 | 2.398 | 11.428 | 32.304 | 334 |
| ff, before | 41.95 / 41.65 | 2.119 | 6.424 | 28.57 | 895 |
| ff (off3_ff) | 45.85 / 49.57 | 2.389 | 14.836 | 46.333 | 373 |
| ff, wire = 2 (off3_ff_w2) | 46.33 / 47.60 | 1.894 | 12.338 | 40.366 | 352 |

Two earlier runs at 220 units read 58.01 / 59.04 mV, 2.885 mV and 10.424 mV at tt (off_tt), and 58.99 / 59.01 mV, 2.552 mV and 13.341 mV at ss_cold (off2_sscold). A run at ss_cold with Cta and Ctb still in place read 59.07 / 59.01 mV, 2.408 mV and 12.382 mV (off_sscold). The bench's CPU time fell by more than half because each drawn slicer carries 44 fewer transistors.

The ranges and steps meet their rows at every corner and at wire = 2. The trimmed offset misses its 10 mV at every corner. Every reading above 7.5 mV comes from die 41, whose two error slicers trip 397.7 and 437.6 mV apart at +-E (ss_cold). E+ and E- are shared by a die's error slicers, so the trim centres each slicer but cannot give both the same span, and each is left about 10 mV off at one of the signs. Without die 41 the worst reading would be 6.8 to 7.5 mV. The die is part of the sample because the trim has fewer devices to draw, so every slicer after the first draws other values than before. To check that the spread is the slicers' own, the ss_cold offsets decks of all eight dies were run again by hand on the same drawn slicers with the previous trim (undrawn) swapped in. The spans of die 41's error slicers came out at 396.4 and 432.6 mV against 396.3 and 435.6 mV with the new trim. Over the 16 error slicers the spread of the spans was 9.55 mV with the previous trim and 10.62 mV with the new one, and no span moved by more than 3.6 mV. The trim pair's own mismatch (sigma 5.8 mV on each 3-fin device, 0.3 of it at the input) moved the trip points at code 0 by 2.6 to 2.7 mV (sigma of the change) on the data slicers.

### Decision bench

| Run | Slicer q at 5 mV (ps) | Fastest q (ps) | Bit setup / hold (ps) | Capture errors | CPU (s) |
|---|---|---|---|---|---|
| ss, previous trim (`runs/long.md`) | 44.67 | | 24.73 / 20.56 | | |
| ss, trim pair with Cta and Ctb (dec_ss) | 46.50 | 22.88 | 25.04 / 20.10 | 0 | 177 |
| ss, trim pair without them (dec_ss_nocta) | 43.71 | 22.32 | 25.16 / 19.45 | 0 | 208 |
| ss_cold, previous trim (`runs/long.md`) | 40.49 | | 28.80 / 25.85 | | |
| ss_cold, trim pair without them (dec_sscold, b93f016) | 39.18 | 20.00 | 29.24 / 24.54 | 0 | 146 |

The decision bench ties every trim to code 0, where both gates sit at 0.72 vdd behind 100 kohm (times rfac) at either ladder sizing, so its figures hold for the final trim. With the trim pair on the tail the slicer missed its 45 ps at ss while Cta and Ctb remained. Without them it meets the row with 1.3 ps to spare at ss, 0.96 ps faster than with the previous trim, and reads 39.18 ps at ss_cold. The bit hold slack fell by 1.1 to 1.3 ps against the previous trim and keeps 4.4 ps of margin at ss.

### Model bench and the planted fault

Each row is one `/usr/bin/time signoff sim signoff/lane.toml model --corner C -j 1 --out /work/scratch/trim/RUN`. The fault run used a copy of the tree at b93f016 with `tests/faults/slicer_pair_fins.patch` applied by `git apply`. The figures are the model's, on blocks measured from the schematic at the corner.

| Run | trim_centre (codes) | Errors at +200 / -200 ppm | Trim +31 / -31, characterisation (mV) | CPU (s) |
|---|---|---|---|---|
| tt, previous trim (modelbase_tt, a copy of 5982551) | 1 | 1 / 0 | +57.56 / -53.53 | 427 |
| tt (model4_tt) | 2 | 0 / 0 | +52.65 / -52.41 | 286 |
| tt, slicer_pair_fins applied (model4_tt_fault) | 21 (missed, as it must) | 3 / 5 | | 253 |
| ss_cold (model4_sscold) | 2 | 0 / 0 | | 307 |

At 220 units the same benches read 2 codes with 1 / 2 errors at tt (model_tt), 18 codes with the fault (model_tt_fault) and 2 codes with 0 / 0 errors at ss_cold (model_sscold). The previous trim's fault run in the CI record read 21 codes. The error counts at tt move by one or two between runs that differ only in the slicers' measured figures, because the long-run eye at tt is 7.8 mV at every one of these runs.

### Cost

The two tt model benches above ran side by side, so their CPU times compare directly. The block characterisation's ngspice time (its `deck_times.txt`) fell from 394.6 to 245.6 CPU-s:

| Decks | Previous trim (s) | Trim pair (s) |
|---|---|---|
| trip searches (33 slicers a deck) | 211.6 | 98.5 |
| sensitivity searches | 57.1 | 29.2 |
| sampling-instant searches | 22.5 | 13.5 |
| interpolator, pulses, DAC (no slicer) | 103.4 | 104.4 |
| total | 394.6 | 245.6 |

The characterisation runs eight times in CI (lane and model benches at four corners), so the change should save about 8 x 149 s, 20 CPU-minutes, of the 102.8. The lane deck's six slicers lose 264 transistors of about 2,175, which was not measured. A whole CI run was not made.

### Lane bench

| Run | Result | CPU (s) |
|---|---|---|
| `signoff sim signoff/lane.toml lane --corner tt -j 1 --out /work/scratch/trim/lane_tt` | 0 errors in 128 bits, eye 66.51 mV and 0.545 UI, 0.127 pJ/bit, model agreement 2.57%; main deck 377 s | 584 |
| `signoff sim signoff/lane.toml lane --corner ff -j 1 --out /work/scratch/trim/lane_ff` | main deck stopped at 2.097 ns, "Timestep too small", trouble with node iref; no figure | 398 |
| the ff run's `main.sp` by hand with a 3 ps step cap instead of 4 ps (lffA) | ran to the end; the bench's own bit check (`edges`, `bitcheck` as in `benches/lane.sh`) read 0 errors in 136 bits | 450 (main deck) |
| the ff run's `main.sp` by hand with 2 fF gate decoupling in the trim, 4 ps cap (lffB) | stopped early without an error line, 48 bits compared; dropped | 281 (main deck) |

| `signoff sim signoff/lane.toml lane --corner ss -j 1 --out /work/scratch/trim/lane_ss` | 0 errors in 128 bits, eye 99.66 mV and 0.677 UI, 0.112 pJ/bit, model agreement 2.31% | 523 |
| `signoff sim signoff/lane.toml lane --corner ss_cold -j 1 --out /work/scratch/trim/lane_ss_cold` | main deck stopped at its initial time point, "Timestep too small", trouble with node iref, after singular-matrix warnings at a divider's internal node (xl.xdiv4.xslave); no figure | 335 |

The CI record at 5982551 has the lane at tt, ss, ss_cold and ff at 828, 756, 828 and 972 CPU-s, the main decks at 406, 356, 403 and 481 s. The ff stop is the kit's stop at a clock edge of `runs/ff_abort.md`, which circuit changes move or hide. The ss_cold stop comes at the initial point, where the clocked supply vddc is still 0 V while the code pins sit at vdd, so the trim's pmos switches see pins and ladder nodes above their n-well. The previous trim's transmission gates took the pins the same way, and the cause of the new stop was not found. Both stops leave the lane's rows unmeasured at those corners.

The ss_cold stop came from the trim. At the initial point vddc is 0 V, every sign switch is off and the pair's gates float. The ss_cold deck cut to 30 ps (`tran 1p 30p 0 4e-12`) stopped the same way after 64 CPU-s as it was (lscA), and passed its operating point and ran to its end in 6 CPU-s with a 1 Gohm keeper from each gate to vss (lscB). The keepers are in commit 3354ca3. Against the ladders' 100 kohm they move both gates alike by 0.01%, about 50 uV, so the trim's figures above, measured at b93f016 without them, were not run again. With the keepers:

| Run (3354ca3) | Result | CPU (s) |
|---|---|---|
| `signoff sim signoff/lane.toml lane --corner ss_cold -j 1 --out /work/scratch/trim/lane2_ss_cold` | 0 errors in 128 bits, eye 91.84 mV and 0.651 UI, 0.106 pJ/bit, model agreement 1.53%; main deck 284 s | 518 |
| `signoff sim signoff/lane.toml lane --corner ff -j 1 --out /work/scratch/trim/lane2_ff` | main deck stopped at 2.097 ns as before, "Timestep too small", trouble with node iref; no figure | 342 |

The ff lane therefore still needs a finer step cap than the bench's 4 ps. The tt and ss lanes were not run again with the keepers.
