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
