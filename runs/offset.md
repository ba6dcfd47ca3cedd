# Mismatch bench runs

The offset bench draws eight dies, each with six slicers and one CTLE, measures every drawn slicer in ngspice, trains the logic on the model for each die at outer levels of 150 and 200 mV, and measures each slicer's trip point again with the codes that the logic found. Every figure comes from the schematic (transistors with estimated wire loads), except the codes, which come from the model with the Verilated logic. Each row was made by

    /usr/bin/time -f "%U user %S sys %e wall" signoff sim signoff/lane.toml offset --corner C --out build/signoff/offset_C

in the worktree, after `make -j2 all`. The CPU time is the user time of that command.

## How the bench works

`benches/offset.sh` runs these steps in its run folder.

1. `build/bin/offset draw` copies `ctle`, `slicer` and `trim_dac` from `circuits/` once for each drawn block and adds `delvtrand` to every device. Each value is drawn from a normal distribution with sigma 10 mV over the root of the device's fin count, from a splitmix64 generator seeded with the die's number (11, 23, 37, 41, 53, 67, 79, 97). The CTLE is drawn first, then each slicer followed by its own trim. The list of draws is kept in `draws.txt`. The copies are then split by die into `drawn_<seed>.sp`, and each search deck reads only its own die's.
2. One operating-point deck holds the eight drawn CTLEs and one undrawn CTLE, each with its own bias and termination, at peaking code 0. It gives each die's differential output offset in normal mode and in cal, and the undrawn output common mode.
3. One deck steps the undrawn threshold DAC through all 128 pin codes at its operating point (`dac.txt`). The searches take only its differential outputs. The deck carries an undrawn CTLE on the bias line ictle, because the DAC's loop mirrors the CTLE's reference diode; without it the loop left the references' midpoint 49 mV low (design review finding 29), and the searches at first re-centred each reference pair on the CTLE's common mode instead. The searches now take the DAC's own outputs.
4. The search decks measure trip points. Every search is its own instance of a drawn slicer with static trim pins and static references, which come from ideal sources through 30 kohm and 50 fF. Each instance has its own input. A bench integrator steps the input against the decision held in q by half as much every cycle, so that one transient finds every instance's trip point. The supply is on from the operating point, and two clock cycles run with the input held before the search starts (four until the changes of "Cost of the bench" below), so that the slicer and its trim are measured near the state that the running clock holds them in (see "Start and warm-up of the searches" below). The decks run under KLU with a 1e12 ohm shunt on every node and each output latch held low (`.ic`) for the operating point, which otherwise failed at ff and ss_cold. Their operating points, like those of the CTLE and DAC decks, go straight to gmin stepping in steps of 6 (see "Where the time goes"). The search's rate is a B source of time, and the time step is capped at 4.9 ps. (Until these changes the supply ramped from 0 V over 100 ps, and the trim's idle capacitor lines stayed near 0 V for nanoseconds.) `build/bin/offset trips` reads the input at each clock edge and q 115 ps later, and takes the trip point as the middle between the highest input decided low and the lowest input decided high. A search that saw only one decision, or whose decisions cross by more than 2 mV, stops the bench, except in the check stage, which keeps a trip point beyond its reach as the farthest input tried and counts it in `offset.checks_beyond_reach`. There is one deck a die for the offsets and check stages and two for the trims stage, because a deck of about a dozen instances costs least: the operating point of a larger one grows faster than its size. A search that ends at its own start is undecided and is searched once more (see "Undecided searches" below). A deck stopped by a too-small time step is run once more with a 4 ps cap. With a 5 ps cap this happened to 10 or 11 of 34 decks at ff, and the 4.9 ps cap avoids it (see "Cost of the bench").
5. The offsets stage searches each slicer at trim 0 at the 200 mV level's nominal thresholds (D nearest H/2, E nearest H): the data slicers at +D and -D, each error slicer once at +E and once at -E. The trims stage then searches codes +31 and -31 on every slicer and the carry from +15 to +16 on the slicers of dies 11 and 23 (every slicer type, 12 slicers), at the same thresholds (the error slicer at +E), each starting from the slicer's own trim-0 trip point plus 1.4 mV a code. The carry is searched on two dies only because the searches cost most of the bench.
6. `build/bin/offset_train` writes a `model.params` file for each die and level and trains rx_top from RESET at 0 ppm, and takes the codes after 40,000 more clk500 cycles in RUN. CHECK passes while E+ is still near its start value, because the first LOCK holds the phase on the eye's late edge (`runs/acquisition_trials.md`). Each error slicer's trip point is taken as a straight line in its threshold, through its trip points at +E and -E. The model takes one offset a slicer, so both DAC tables are scaled by the die's mean gain of its two error slicers, each error slicer gets its own intercept, and each data slicer gets its trip point less the scaled threshold. The trim curves are straight between the measured codes (0, +-31, and +15 and +16 where searched). The CTLE offsets are the die's own. The pulse is a clean duobinary pulse (two raised cosines one UI apart, roll-off 0.5, each H/2 high) with quiet neighbours, the interpolator curve is linear, the sensitivity is 0.5 mV and E's time constant is 3 ns, because the bench measures none of these and they only pace the training. A training that ends in FAIL leaves that die unchecked at that level.
7. The check stage searches each slicer with its trained trim: the data slicers at +D and -D, and the error slicer once at E+ and once at E-, at both levels.

The searches resolve their trip points to these brackets:

| Stage | Start | Reach either way (mV) | Cycles | Bracket (mV) |
|---|---|---|---|---|
| offsets | DAC setting | 48 | 8 | 0.75 |
| trims | trim-0 trip point plus 1.4 mV a code | 32 | 8 | 0.5 |
| check | intended threshold | 16 | 6 | 1 |

## Trimmed offset

The trimmed offset of a slicer is the distance of its trip point, with the trained trim and the trained D, E+ and E-, from the threshold that the level loops aim at. The slicers see the CTLE's output, so a die's signal levels are v, v + H and v - H, where v is the drawn CTLE's output offset. The intended thresholds are:

| Slicer | Intended threshold |
|---|---|
| upper data | v + H/2 |
| lower data | v - H/2 |
| error, at E+ | v + H |
| error, at E- | v - H |

These follow the level loops of the architecture, which place E+ and E- on the outer levels, set D = (E+ - E-)/4 and move all six trims by the common part (E+ + E-)/2. As design review finding 13 asks, the distance is taken at the working thresholds and not at zero threshold, where offset_cal trims.

`offset.trimmed_max_mv` is the largest distance over the 48 slicers, both levels and both error thresholds. `offset.untrimmed_max_mv` is the largest distance of a trip point at trim 0 from the DAC's own setting at the nominal thresholds, that is, the slicer's offset before any trim. A slicer counts in `offset.samples` only when its die trained and was checked at both levels. The trim's range each way is the move of the trip point from code 0 to +31 and to -31. Its step is the largest move between neighbouring magnitudes on the curve through the measured codes, so the step from +15 to +16 is measured and every other step is the mean over a span (0 to 15, 16 to 31, 0 to -31). The range is the worst over the 48 drawn slicers, the step the worst over the 12 slicers of dies 11 and 23 (`offset.trim_step_slicers`). The per-code steps of the undrawn trim are in `runs/trim.md`.

## Check of DELVTRAND

A DELVTRAND on an OSDI BSIM-CMG instance moves that device. This deck was run with `ngspice -b dv.sp` in a folder whose `.spiceinit` loads `bsimcmg.osdi` and sets `num_threads=1`, and whose `header.spice` includes `7nm_TT.pm` at 25 C with vdd 0.7 V:

    * delvtrand check
    .include header.spice
    Vd d 0 0.7
    Vg g 0 0.35
    N1 d g 0 0 nmos_lvt nfin=10
    N2 d g 0 0 nmos_lvt nfin=10 delvtrand=0.03
    N3 d g 0 0 nmos_lvt nfin=10 delvtrand=-0.03
    .control
    op
    show n1 n2 n3 : ids vth delvtrand
    .endc
    .end

It gave:

| delvtrand (V) | vth (V) | ids (uA) |
|---|---|---|
| 0 | 0.2879 | 63.9 |
| +0.03 | 0.2579 | 89.8 |
| -0.03 | 0.3179 | 41.7 |

A positive value lowers the threshold by that amount. The sign does not matter for the draw, which is symmetric.

## Results

The figures below come from the bench with the changes above, at tt, ss, ff and ss_cold, two corners at a time on a shared machine. Levels are the outer level H of the model's pulse. A check whose trip point lies beyond the 32 mV reach is kept at the farthest input tried, so a trimmed offset of about 32 mV is a lower bound.

| Figure | tt | ss | ss_cold | ff | Limit |
|---|---|---|---|---|---|
| `offset.samples` | 48 | 48 | 48 | 48 | at least 48 |
| Trainings that ended in FAIL, of 16 | 0 | 0 | 0 | 0 | |
| `offset.trimmed_max_mv` | 32.4 (bound) | 32.4 (bound) | 32.3 (bound) | 32.3 (bound) | 10 |
| Data slicers after trim, H = 150 / 200 mV | 5.4 / 32.4 | 10.6 / 32.4 | 7.8 / 32.3 | 5.3 / 31.5 | |
| Error slicers after trim at E+ and E-, H = 150 / 200 mV | 7.9 / 32.4 | 12.1 / 32.4 | 8.5 / 32.3 | 8.0 / 32.3 | |
| Checks beyond the 32 mV reach, of 128 | 33 | 38 | 31 | 16 | |
| Dies whose E+ settled 11 or more codes short at H = 200 mV, of 8 | 7 | 8 | 7 | 4 | |
| `offset.untrimmed_max_mv` | 27.3 | 24.2 | 25.8 | 37.2 | reported |
| Untrimmed mean and sigma, upper data at +D (mV) | +3.4, 8.8 | +1.7, 9.2 | +2.3, 8.7 | +5.6, 10.2 | |
| Untrimmed mean and sigma, lower data at -D (mV) | -1.4, 9.9 | 0.0, 10.1 | -0.3, 9.2 | -2.5, 12.4 | |
| Untrimmed mean and sigma, error at +E (mV) | +6.2, 10.2 | +3.3, 10.5 | +4.2, 10.2 | +11.0, 14.2 | |
| Untrimmed mean and sigma, error at -E (mV) | -7.0, 5.9 | -3.5, 6.7 | -4.6, 5.3 | -11.4, 9.5 | |
| Threshold gain of the dies, from E+ and E- | 1.021 to 1.046 | 1.006 to 1.028 | 1.006 to 1.037 | 1.043 to 1.067 | |
| `offset.trim_range_plus_mv` / `offset.trim_range_minus_mv` | 25.4 / 25.4 | 23.1 / 25.4 | 25.4 / 25.4 | 25.4 / 25.4 | at least 40 each |
| `offset.trim_step_max_mv` | 3.01 | 4.23 | 2.99 | 2.99 | at most 3 |
| `offset.search_crossing_max_mv` | 0 | 1.6 | 0 | 0 | |
| CPU time of the command (s) | 293 | 274 | 316 | 314 | about 300 |

The tt run was made before one change to `offset trips`, which now ignores an undecided test when it decides on which side of the reach a check's trip point lies. Before it, the first ss run stopped at a check whose one undecided test sat among low decisions (die 41, odd lower data slicer, H = 200 mV). The change affects only a check that would otherwise have stopped the bench.

## What fails, and why

- At H = 200 mV the level loops in the model settle E+ at 32 to 38 codes (about 130 to 150 mV) on most dies, where the outer level needs 45 (ff) to 52 (ss) codes. The model and the transistors agree on where these codes put the slicers. At tt die 67, whose E+ reached 49, has its error slicers within 5.3 mV of v + H and v - H, while die 11 (E+ 35) has them more than 32 mV inside, at about 140 mV in the earlier run with a 64 mV reach. The data slicers follow, because D is a quarter of the span E+ - E-. Every `offset.trimmed_max_mv` above comes from these dies. On the earlier runs with the reference midpoint 49 mV low, die 11 at H = 150 mV showed the same limit. With both DAC tables in the model scaled by 1, 0.9 or 0.85, E+ settled at about 150, 151 and 146 mV at the slicer (43 codes at most), and with 0.8, 0.77 or 0.7 it settled at 102 to 105 mV where the outer level needed 47 codes or more. On most dies the loop therefore does not reach an outer level that needs more than about 45 codes. This is a behaviour of the model with the logic on the bench's clean pulse, and its cause is not found.
- At H = 150 mV every die trains to within 5.4 mV (data) and 8.0 mV (error, both signs) of the intended thresholds at tt and ff, 7.8 and 8.5 mV at ss_cold, and 10.6 and 12.1 mV at ss.
- The trim moves the trip point 23 to 25 mV each way on this bench, against 40.4 to 62.6 mV on the single-slicer trim bench (`runs/trim.md`). Both drive the slicer with static references, but this bench's references come through 30 kohm and 50 fF, and its input through 200 ohm, where the trim bench uses the DAC's 25 kohm and 200 fF and the CTLE's 444 ohm. The cause of the difference is not found. Die 97's odd lower data slicer trains to code -31 at tt.
- The step from +15 to +16 gives the largest step at every corner. At tt, ss_cold and ff it runs backwards by up to 3.01, 2.99 and 2.99 mV (the trim is not monotonic at its major carry on those slicers), and at ss it runs from -0.88 to +4.23 mV. Each trip point of the trims stage lies within a 1 mV bracket, so each step is uncertain by up to 1 mV, and many slicers share one bracket because the trim varies little between slicers and corners.

## Cost

The bench costs 274 to 316 CPU-s a corner, 293 at tt. The two slowest corners, ff and ss_cold, exceed 300 CPU-s by 14 and 16 s. Most of it goes to the search decks, which cost about 0.7 CPU-ms a slicer instance and picosecond of simulated time. The stages search 64 instances at trim 0, 192 at the trim codes and 128 checks. The offsets stage searches only the 200 mV level, because the trip points are a straight line in the threshold and the check measures every slicer at its trained codes anyway. Further savings would come from fewer trim codes (the step from +15 to +16 alone costs 96 instances) or a shorter check reach.

## Earlier runs

These runs were made in the same way at tt.

| Bench | Samples | Trainings in FAIL | Trimmed max (mV) | Trim range + / - (mV) | Largest step (mV) | CPU (s) |
|---|---|---|---|---|---|---|
| Bench before these changes, with the switched-capacitor trim | 0 | 14 | 69.8 | 29.6 / 29.3 | 9.6 (curve by superposition) | 641 |
| Offsets at +-E, reference midpoint 49 mV low, codes +-31 only | 48 | 0 | 32.4 (bound, 66 checks beyond reach) | 27.6 / 27.7 | not printed | 158 |
| References centred, codes +-15, +-16, +-31, 64 mV check reach | 48 | 0 | 65.0 | 27.5 / 27.6 | 5.07 | 360 |

With the reference midpoint 49 mV low, every threshold scaled by 0.76 to 0.78 (E+ and E- of each error slicer), as in the block characterisation (design review finding 29). The runs on the varactor trim, before any of these changes, gave trimmed offsets of 114 to 131 mV, all from the error slicers at E-, and cost 543 to 688 CPU-s a corner.

The DAC-scale trials on die 11 used a copy of `offset_train` whose scale was forced through an environment variable, run in the first of these run folders with `--seed 11 --level 150 --base-level 200 --corner tt --vdd 0.7`. That copy is not kept.

## Gated trim capacitor lines

These runs follow the trim's redesign (`runs/trim.md`, gated capacitor lines), with the slicer's fixed load on a and b at 0.25 fF except where stated. With the offset tool of commit c27df17 the sign-off command stops at every corner in the trims stage: the error slicers at E move 47 to 58 mV from code 0 to code +31, while that tool centres each search 1.1 mV a code from the trim-0 trip point and reaches 16 mV either way, so it looks no further than 50 mV. The figures in the table come from a copy of the worktree whose `build/bin/offset` was built from that commit's `meas/tools/offset.cpp` with `nominal_trim_step` at 1.5 mV and nothing else changed. That build is not committed. The command was the one above, run in that copy. Commit bb379b8 later moved the trims stage to 1.4 mV a code with a reach of 32 mV within 0.5 mV, and none of the runs in this section used it.

| Figure | tt | ss, 0.5 fF load | tt, 0.5 fF load | Limit |
|---|---|---|---|---|
| `offset.samples` | 48 | 48 | 48 | at least 48 |
| Trainings that ended in FAIL, of 16 | 0 | 0 | 0 | |
| `offset.trimmed_max_mv` | 8.91 | 8.97 | 8.40 | 10 |
| Data slicers after trim, H = 150 / 200 mV | 4.82 / 5.33 | 5.44 / 5.35 | 5.44 / 5.33 | |
| Error slicers after trim, H = 150 / 200 mV | 8.91 / 5.39 | 5.52 / 8.97 | 8.40 / 5.45 | |
| Checks beyond the 32 mV reach, of 128 | 0 | 0 | 0 | |
| `offset.untrimmed_max_mv` | 23.7 | 22.5 | 23.2 | reported |
| `offset.trim_range_plus_mv` / `offset.trim_range_minus_mv` | 40.84 / 40.89 | 39.61 / 40.69 | 39.81 / 38.83 | at least 40 each |
| `offset.trim_step_max_mv` | 4.57 | 6.33 | 4.59 | at most 3 |
| `offset.search_crossing_max_mv` | 0 | 1.50 | 0 | |
| CPU time of the command (s) | 1323 | 1121 | 1139 | about 300 |

Every die now trains to within 9 mV at both levels. The bench's codes are now taken after the level loops settle, and these runs do not separate that change's share from the trim's. The smallest range each way belongs to the data slicers in the direction that moves the trip point towards zero (upper data at code -31, lower data at code +31). The error slicers reach 47 to 58 mV. The step from +15 to +16 reads 1.5 to 2.5 mV on most slicers and up to 4.6 mV at tt, with two slicers stepping back by 0.55 mV. At ss, with the 0.5 fF load, it spread from -3.9 to +6.3 mV. Each end of the step lies within a 1 mV bracket, and the readings at tt fall on a grid 1 mV apart, so a single figure carries up to 1 mV of the search's resolution.

The CPU times were taken on a machine shared with other runs (load about 6 on 8 cores) and are not comparable with the 274 to 316 CPU-s above. The decks of the trims and check stages took 34 to 137 CPU-s each, against 14 to 21 CPU-s for the offsets stage's decks in the same runs. The sign-off command with the tool of c27df17, which stops after the first trims deck, took these times:

| Corner | Stops at, 0.5 fF load | CPU (s) | Stops at | CPU (s) |
|---|---|---|---|---|
| tt | trims, die 11, even error slicer, code +31 | 228 | trims, die 11, even error slicer, code +31 | 228 |
| ss | trims, die 11, even error slicer, code +31 | 232 | trims, die 11, even lower data slicer, code +31 | 308 |
| ss_cold | trims, die 11, odd error slicer, code +31 | 233 | trims, die 11, even error slicer, code +31 | 257 |
| ff | trims, die 11, even error slicer, code +31 | 255 | offsets, die 53, "timestep too small" at the first clock edge (node s of the even upper data slicer) | 112 |

The ff stop with the 0.25 fF load is the kit's too-small step at a clock edge. Run by hand from a copy of that run folder, the same deck stopped in the same way with 0.3 fF and finished with 0.2 fF (die 53 only). The offsets stage runs its decks once, without the finer second tran line that other benches use on this failure.

ss_cold and ff were not run with the 1.5 mV build, so neither range nor step is known there.

### With the trims stage of bb379b8

The same command with the branch's own tool (trims stage at 1.4 mV a code, 32 mV reach within 0.5 mV), with the gated trim and the 0.25 fF load:

| Figure | tt | ss | Limit |
|---|---|---|---|
| `offset.samples` | 48 | 48 | at least 48 |
| Trainings that ended in FAIL, of 16 | 0 | 0 | |
| `offset.trimmed_max_mv` | 8.41 | 8.99 | 10 |
| Checks beyond the 32 mV reach, of 128 | 0 | 0 | |
| `offset.untrimmed_max_mv` | 23.7 | 23.7 | reported |
| `offset.trim_range_plus_mv` / `offset.trim_range_minus_mv` | 43.62 / 41.16 | 43.86 / 42.12 | at least 40 each |
| `offset.trim_step_max_mv` | 3.17 | 4.12 | at most 3 |
| `offset.search_crossing_max_mv` | 0 | 0.39 | |
| CPU time of the command (s) | 1176 | 1331 | about 300 |

The range and the trimmed offset are met at tt and ss, and the step from +15 to +16 misses at both. ss_cold and ff were not run with this tool. Its offsets stage is unchanged, so at ff it is expected to stop at die 53 as above.


## Start and warm-up of the searches

These runs compare how a search deck starts. Each is the trims deck of die 11 at tt for codes +31 and -31 (`trims_11_range.sp` of a run folder of the bench with the gated trim), run by hand with `ngspice -b` and read with `build/bin/offset trips --stage trims`. The variants are the supply on from the operating point (as the bench has it) or ramped from 0 V over 100 ps (as it had before), and 4 or 40 clock cycles with the search held before the search starts. The 40-cycle decks came from a copy of the offset tool with that warm-up, not kept. Trip points in mV, from the schematic:

| Search | Operating point, 4 cycles | Ramp, 4 cycles | Operating point, 40 cycles | Ramp, 40 cycles |
|---|---|---|---|---|
| even upper data, +31 | 140.67 | 141.18 | 141.18 | 141.18 |
| even upper data, -31 | 51.33 | 55.91 | 51.34 | 54.37 |
| even lower data, +31 | -56.19 | -60.82 | -56.19 | -56.19 |
| even lower data, -31 | -148.15 | -148.66 | -148.66 | -148.66 |
| even error, +31 | 250.42 | 253.49 | 251.95 | 251.95 |
| even error, -31 | 146.18 | 148.74 | 146.69 | 146.69 |
| odd upper data, +31 | 146.79 | 148.33 | 147.82 | 147.82 |
| odd upper data, -31 | 58.49 | 58.50 | 58.49 | 58.49 |
| odd lower data, +31 | -64.98 | -65.46 | -65.46 | -65.46 |
| odd lower data, -31 | -155.37 | -155.88 | -155.37 | -155.88 |
| odd error, +31 | 264.25 | 267.83 | 265.29 | 266.81 |
| odd error, -31 | 153.87 | 158.47 | 156.94 | 156.94 |

From the operating point, four cycles leave the trip points within 1.5 mV of the 40-cycle ones but for one search at 3.1 mV. From the ramp, four cycles leave them up to 4.6 mV off, and two searches still differ by 1.5 and 3.0 mV between the two starts after 40 cycles (5 ns). Each search's references come from ideal sources through 30 kohm and 50 fF, a time constant of 1.5 ns, and the slicer's kickback moves them by an amount that builds up over several of those; this is the likeliest slow part, but it was not traced. The bench therefore starts from the operating point, runs four cycles before every search, and its trip points carry an uncertainty of up to about 3 mV from this settling on top of their brackets. The 40-cycle decks cost 90 CPU-s (operating point) and 68 CPU-s (ramp) against about 20 CPU-s for 4 cycles, so a longer warm-up would raise the bench's cost about four times.

At ff the operating point of a trims deck with twelve drawn slicers failed under the default solver ("timestep too small", initial time point) and converged under KLU, so the search decks run under KLU. On the trims deck of die 11 at tt, KLU and the default solver gave every trip point within 5 uV at the same CPU time.

## Runs with the gated trim and the present bench

These runs used the gated trim of `runs/trim.md` (capacitor switches gated by their sign, slicer load 0.25 fF, elements as before the resizing), and the bench as described at the top of this page but for the differences named here. Each was

    /usr/bin/time -f "%U user %S sys %e wall" signoff sim signoff/lane.toml offset --corner C --out build/signoff/offset_C.v3

on main, two or three at a time on a machine shared with other runs. The tt run came before the search decks went under KLU, with shunts and latch nodesets, and before the carry was limited to two dies, so its step is the worst over 48 slicers. None of them had the 4 ps step cap; ff reran ten of its decks with a 2 ps cap.

| Figure | tt | ss | ss_cold | ff | Limit |
|---|---|---|---|---|---|
| `offset.samples` | 48 | 48 | 48 | 48 | at least 48 |
| `offset.trimmed_max_mv` | 6.86 | 5.76 | 6.98 | 8.95 | at most 10 |
| `offset.checks_beyond_reach` | 0 | 0 | 0 | 0 | |
| `offset.untrimmed_max_mv` | 23.71 | 23.63 | 22.25 | 32.09 | reported |
| `offset.trim_range_plus_mv` / `minus` | 43.62 / 43.68 | 44.13 / 44.79 | 37.99 / 37.56 | 39.58 / 35.96 | at least 40 |
| `offset.trim_step_max_mv` (slicers) | 3.96 (48) | 2.04 (12) | 2.13 (12) | 9.10 (12) | at most 3 |
| CPU time (s) | 853 | 672 | 695 | 1110 | |

The trimmed offset is met at every corner, now that the model's codes are taken after the loops settle and the trim's idle lines stand alone. The range misses at ss_cold and ff, where the trim's elements, sized before the gating, lose gain.

The step figure is not a reliable measure of the trim. It is the difference of two separate searches, each with its own instance, and the same slicer's step from +15 to +16 read 3.38 mV in one run at ss and 0.33 mV in this one (die 23, odd upper data slicer), and 1.89 and -0.14 mV on another. The one-slicer deck with a 40 uV bisection and the clock running reads every step of the same trim at 2.94 mV at most at ss and 2.26 mV at ff (`runs/trim.md`). The 9.10 mV at ff comes from one error slicer (die 11, odd) whose deck ran with a 2 ps cap after a 5 ps step failed; one ff check deck rerun with a 4 ps cap and with a 2 ps cap gave trip points up to 2.07 mV apart. The searches are therefore uncertain by about 2 mV from their start and their time step, on top of the 0.5 mV bracket, which does not matter for a trimmed offset of 6 to 9 mV against 10 but swamps a 3 mV step.

## Cost of the bench

The bench cost 668 CPU-s at tt and 868 CPU-s at ff before the changes below, on a machine shared with other runs (load 10 to 12 on 8 cores). You can read each deck's CPU time from `deck_times.txt` in the run folder. The time went to the search decks:

| Part | tt (CPU-s) | ff (CPU-s) |
|---|---|---|
| offsets stage, 8 decks | 146 | 150 |
| trims stage, 10 decks | 221 | 273 |
| check stage, 8 decks | 253 | 418 |
| DAC deck | 26 | 12 |
| CTLE deck, training and tools | 23 | 14 |
| Runs stopped by a too-small step, included above | 0 | 201 (11 decks) |

`rusage` on the offsets deck of die 11 at tt showed where a deck's time goes. The operating point took 1.2 s of 22.8 s. The transient took 671 time points over 1.725 ns and 2,211 iterations, 91% of it in device load. 226 points sat at the 5 ps cap and covered 65% of the time, and the rest clustered after the breakpoints of the clock and of the search's rate. After a breakpoint ngspice restarts at a tenth of the time to the next one, so the rate's corners, 1 ps apart, each start a run of very short steps. On the trims deck of die 11 at tt the operating point took 1,174 iterations (about 10 CPU-s), because the nodeset on each output latch did not hold and dynamic gmin stepping crept down. At ff 7 of 8 check decks and 4 other decks stopped after 5 to 25 CPU-s (the two examined at the first clock edge, 100 ps) and ran again with a 4 ps cap.

### Changes

| Change | Effect on cost | Effect on trip points |
|---|---|---|
| Two clock cycles with the input held before each search instead of four, and the first edge at 25 ps instead of 100 ps | trims deck of die 11 at tt: 1,997 to 1,712 iterations | same deck: 10 of 12 unchanged, the others 0.51 and 1.02 mV; ff, die 97: none over 1.04 mV |
| Offsets searches reach 48 mV in 8 cycles instead of 64 mV in 9 | one cycle fewer on 64 searches | bracket 0.75 mV instead of 0.5 mV |
| Checks take 6 cycles instead of 7 | one cycle fewer on 128 searches | bracket 1 mV instead of 0.5 mV |
| Each output latch held low for the operating point with `.ic` instead of `.nodeset` | trims deck of die 11 at tt: operating point in about 80 iterations instead of 1,174 | the operating point differs only in the latches' states and by 0.2 mV on floating tail nodes; ff, die 97: every trip point unchanged |
| The search's rate as a B source of time instead of a PWL source | offsets deck of die 11 at tt: 671 to 499 time points, 2,211 to 1,799 iterations | same deck: within 0.13 mV on the data slicers, +2.13 and +3.24 mV on the error slicers at +E, -0.49 and +0.96 mV at -E |
| A 4 ps step cap on every search deck, 2 ps where that stops | about 10% more time points than 5 ps, estimated from the points at the cap, and no deck stopped at ff | see below |

These were tried and dropped:

- Ramps of 10 ps on the search's rate (instead of 1 ps) saved 12% of the iterations but moved the trims deck's error slicers at code +31 by +5.67 and +6.71 mV at tt. The input's path during the reset phase moves the next decision, most at the error slicers' large inputs.
- One warm-up cycle moved one trip point of the trims deck by 3.07 mV, and none at all moved two by 4.62 and 3.07 mV.
- A 10 ps cap stopped the offsets deck of die 11 at tt at the first clock edges, and a 6 ps cap stopped the check deck of die 79 at ff.
- The DAC deck as one DC sweep of all codes took 34,885 iterations and no less time than 128 operating points.
- Source stepping instead of gmin stepping found the trims deck's operating point at tt in 116 iterations but failed at ff.

### Step cap and the figures at ff

A 5 ps cap puts a time point exactly at the middle of each clock edge (the first steps after the edge's breakpoint, 0.5, 1, 2 and 4 ps, add up to its half-width of 7.5 ps), and that is where ASAP7 stopped the two ff decks examined. A 4.9 ps cap stepped past it on the three ff decks that had stopped. With 4.9 ps, the ff run of e929c09 read the trim's range as 43.63 and 43.60 mV and its step as 2.44 mV, inside the limits that the same bench missed before. The trims deck of die 97 at ff, run by hand from the earlier run folder with three caps, shows why:

| Search, ff | 4 ps cap (mV) | 4.9 ps cap (mV) | 2 ps cap (mV) |
|---|---|---|---|
| even upper data, +31 | 164.44 | 167.53 | 163.41 |
| even upper data, -31 | 74.56 | 73.56 | 77.12 |
| even lower data, +31 | -62.07 | -56.45 | -60.55 |
| even lower data, -31 | -145.80 | -148.35 | -145.30 |
| even error, +31 | 264.84 | 269.97 | 271.49 |
| even error, -31 | 162.67 | 157.56 | 161.63 |
| odd upper data, +31 | 122.45 | 121.43 | 121.92 |
| odd upper data, -31 | 40.78 | 32.58 | 39.22 |
| odd lower data, +31 | -59.53 | -57.98 | -62.09 |
| odd lower data, -31 | -149.39 | -152.97 | -148.38 |
| odd error, +31 | 271.48 | 278.65 | 278.64 |
| odd error, -31 | 169.31 | 165.22 | 168.78 |

The 4 ps and 2 ps caps agree within 3.6 mV, and the 4.9 ps cap moves the odd upper data slicer at -31 by 8.2 mV, which alone lifts that slicer's range from 34.4 to 43.6 mV. The ff misses of the earlier runs all came from decks that ran again with the 4 ps cap, while decks that passed at 5 ps read ranges near 43.4 mV, the 1.4 mV a code by which each search is centred. At tt the same comparison on the trims deck of die 11 moved no trip point by more than 2.56 mV between 5 ps and 4 ps. The bench therefore runs every search deck with a 4 ps cap, so that no figure depends on which decks happened to stop. The trip points still carry about 3 mV from the time step, which matters for the step figure and the range, whose limits are 3 mV and 40 mV.

### Before and after

Each column is one run of

    /usr/bin/time -f "%U user %S sys %e wall" signoff sim signoff/lane.toml offset --corner C -j 1 --out build/signoff/offset_C_TAG

one at a time in the worktree after `make -j2 all`, at the commit named. The "before" runs used commit 5fc4750, which changes only the summary's code; the ff one ran from a copy of that commit. The middle columns are the steps on the way, and the "after" columns are the bench as it now stands. All figures are from the schematic, but for the codes, which come from the model with the Verilated logic. CPU time is the bench's own `cpu_seconds`, the user and system time of every child. The machine ran other work at a load of 10 to 12 on 8 cores throughout, and a deck's CPU time varied by up to 30% between runs on the same input.

| Figure | tt before | tt, b67fc69 | tt after | ff before | ff, e929c09 | ff after | Limit |
|---|---|---|---|---|---|---|---|
| `offset.samples` | 48 | 48 | 48 | 48 | 48 | 48 | at least 48 |
| `offset.trimmed_max_mv` | 6.949 | 7.668 | 6.457 | 8.984 | 6.699 | 6.431 | at most 10 |
| `offset.untrimmed_max_mv` | 23.705 | 22.590 | 23.352 | 32.090 | 24.465 | 28.568 | reported |
| `offset.trim_range_plus_mv` | 43.622 | 43.622 | 43.623 | 38.057 | 43.631 | 43.650 | at least 40 |
| `offset.trim_range_minus_mv` | 43.682 | 43.681 | 43.665 | 34.400 | 43.597 | 41.654 | at least 40 |
| `offset.trim_step_max_mv` (12 slicers) | 1.947 | 2.419 | 2.389 | 9.101 | 2.438 | 2.389 | at most 3 |
| Decks run again after a too-small step | 0 | 0 | 0 | 11 | 0 | 0 | |
| CPU time (s) | 668.4 | 525.9 | 472.7 | 867.7 | 586.2 | 555.8 | |
| CPU time (min) | 11.1 | 8.8 | 7.9 | 14.5 | 9.8 | 9.3 | 8 aimed at |

Commit b67fc69 has the warm-up, the shorter searches, the latches held by `.ic` and a 4.9 ps cap, e929c09 adds the B source, and 754fbad (after) replaces the 4.9 ps cap with 4 ps. The before figures at tt and ff repeat those of `runs/signoff_ci_round4.md` to the last digit.

The CPU time after the changes went to these parts:

| Part | tt (CPU-s) | ff (CPU-s) |
|---|---|---|
| offsets stage, 8 decks | 112 | 121 |
| trims stage, 10 decks | 175 | 227 |
| check stage, 8 decks | 140 | 168 |
| DAC deck | 27 | 21 |
| CTLE deck, training and tools | 19 | 18 |

The bench now costs 7.9 CPU-minutes at tt and 9.3 at ff, against 11.1 and 14.5 before. It meets 8 minutes at tt only, and the 6 minutes aimed at nowhere. The remaining cost is the transient of 312 slicer instances, each evaluated at every time point, and the cuts that would go further (shorter ramps of the rate, fewer warm-up cycles, a coarser cap) moved trip points by 3 to 8 mV above.

At tt every figure stayed within the searches' uncertainty: the trimmed offset moved by -0.49 mV, the untrimmed offset by -0.35 mV, the ranges by less than 0.02 mV and the step by +0.44 mV.

### Figures at ff

At ff the trimmed offset fell from 8.98 to 6.43 mV, and the trim's range (38.06 and 34.40 mV before, 43.65 and 41.65 mV after) and step (9.10 mV before, 2.39 mV after) moved from misses to passes. These moves come from the searches, not from the trim, and the two passes must not be read as met. The smallest range before was the odd upper data slicer of die 97 at code -31. Its trip point in each run:

| Run | Trim-0 trip point (mV) | Search start at -31 (mV) | Cap | Trip point at -31 (mV) |
|---|---|---|---|---|
| before, bench (deck run again) | 75.18 | 31.78 | 4 ps | 40.78 |
| before's deck, by hand | 75.18 | 31.78 | 2 ps | 39.22 |
| before's deck, by hand | 75.18 | 31.78 | 4.9 ps | 32.58 |
| e929c09 | 78.14 | 34.74 | 4.9 ps | 34.54 |
| after | 77.62 | 34.22 | 4 ps | 33.98 |

On one deck the 2 ps and 4 ps caps agree, so the time step alone does not explain the after run. Its trip point lies 0.24 mV below the search's start, and four of the five smallest ranges at ff after the change read 43.64 mV, which is the start of 1.4 mV a code plus the first bracket. A search ends at its start when its first tests, at the start, decide one way and all later tests the other. That happens when the trip point drifts during the search, for example while the references (30 kohm and 50 fF, 1.35 ns at ff) settle from the slicer's kickback, and then the bisection no longer follows the trip point. The earlier runs saw the same effect as the 3.38 and 0.33 mV readings of one step (above). Of the 120 trims searches, 28 (tt) and 26 (ff) ended within 0.6 mV of their start before the change, and 19 (tt) and 36 (ff) after it. A trims search at ff is therefore repeatable only to about 7 mV on some slicers, and the range and step at ff stay unresolved until the searches settle before they start or confirm their start at the end. The 4 ps cap removes the dependence on which decks happened to stop, which gave the earlier ff misses, but not this one.

### ss_cold

ss_cold was run once after the changes, with the same command at 754fbad. It was not run before them on this branch, so its "before" column repeats the round-4 CI run of `runs/signoff_ci_round4.md`.

| Figure | ss_cold, round 4 | ss_cold after | Limit |
|---|---|---|---|
| `offset.samples` | 48 | 48 | at least 48 |
| `offset.trimmed_max_mv` | 6.94 | 7.433 | at most 10 |
| `offset.untrimmed_max_mv` | 22.25 | 21.941 | reported |
| `offset.trim_range_plus_mv` | 37.99 | 39.817 | at least 40 |
| `offset.trim_range_minus_mv` | 37.56 | 38.744 | at least 40 |
| `offset.trim_step_max_mv` (12 slicers) | 2.13 | 2.058 | at most 3 |
| Decks run again after a too-small step | not recorded | 0 | |
| CPU time (min) | 10.2 | 8.8 | 8 aimed at |

The range still misses both ways at ss_cold, by 0.18 and 1.26 mV, against 2.01 and 2.44 mV in round 4. The move of 1.2 to 1.8 mV lies within the searches' uncertainty at this corner and is not a change of the trim.

## Undecided searches

A search is undecided when it does not follow its trip point. `offset trips` marks a search undecided when its result lies within one resolution (its final bracket) of its start, when its start is an edge of its final bracket, or when the tests after the first saw one decision only. This catches the search whose first test decides one way and every later test the other, because the trip point drifted while it ran. It also catches a trip point that truly lies within one resolution of the start, which the search cannot tell apart.

Every undecided search is searched once more in the same bench run, in a re-check deck of the die's undecided searches that follows the deck that found them. The re-check starts four resolutions beyond the first result, on the side away from the first start, runs eight warm-up cycles instead of two so that the references (30 kohm and 50 fF) have longer to settle, and then reaches 16 mV in 7 cycles within 0.5 mV. `offset confirm` replaces the undecided trip point with the re-check's result when the re-check converged by the same rule, and leaves it undecided otherwise. A figure that rests on a search still undecided gets no value, and the summary logs the figure and its searches (for example `offset: trim_range_minus_mv has no value, because these searches stayed undecided after their re-check: s97_odd_hi_c63`). An undecided trim-0 search removes the untrimmed figures and both ranges of its slicer, an undecided code the range of its sign (and the step on a slicer whose carry is searched), and an undecided check the trimmed offset. The training still takes an undecided trip point, because the check stage measures the trained slicers anew. The bench prints the counts as `offset.searches_rechecked`, `offset.searches_confirmed` and `offset.searches_undecided`, and `rechecks.txt` in the run folder keeps them by deck.

Each column is one run of

    /usr/bin/time -f "%U user %S sys %e wall" signoff sim signoff/lane.toml offset --corner C -j 1 --out build/signoff/offset2_C

in the worktree at b1cf342 after `make -j2 all`, ff and ss_cold at the same time and tt after them. All figures are from the schematic, but for the codes, which come from the model with the Verilated logic. The earlier columns are the runs at 754fbad ("Before and after" and "ss_cold" above).

| Figure | ff, 754fbad | ff | ss_cold, 754fbad | ss_cold | tt, 754fbad | tt | Limit |
|---|---|---|---|---|---|---|---|
| `offset.samples` | 48 | 48 | 48 | 48 | 48 | 48 | at least 48 |
| `offset.trimmed_max_mv` | 6.431 | 6.424 | 7.433 | 7.717 | 6.457 | 7.416 | at most 10 |
| `offset.untrimmed_max_mv` | 28.568 | 28.568 | 21.941 | 21.941 | 23.352 | 23.352 | reported |
| `offset.trim_range_plus_mv` | 43.650 | 41.945 | 39.817 | 39.817 | 43.623 | 42.380 | at least 40 |
| `offset.trim_range_minus_mv` | 41.654 | 41.654 | 38.744 | 38.744 | 43.665 | 40.974 | at least 40 |
| `offset.trim_step_max_mv` (12 slicers) | 2.389 | 2.119 | 2.058 | 2.058 | 2.389 | 2.389 | at most 3 |
| Searches undecided, of 312 | | 79 | | 52 | | 46 | |
| of them trims searches, of 120 | | 35 | | 28 | | 15 | |
| of them checks, of 128 | | 40 | | 19 | | 26 | |
| Undecided after the re-check | | 0 | | 0 | | 0 | |
| CPU time (s) | 555.8 | 621.5 | 528 | 592.4 | 472.7 | 470.8 | |
| of it the re-check decks (s) | | 154.1 | | 99.2 | | 70.5 | |

Every undecided search converged in its re-check, so every figure has a value. The earlier runs had no such rule, and 36 (ff) and 19 (tt) of their trims searches ended within 0.6 mV of their start. A re-check moved its trip point by 1.05 mV on average at ff, 1.13 mV at ss_cold and 1.22 mV at tt, and by up to 3.67 mV (ff, die 67, odd error slicer at E+ at 200 mV).

At tt both ranges are now set by re-checked searches. The earlier 43.62 and 43.67 mV were searches that ended at their start, and their re-checks read 42.38 mV (die 37, odd lower data slicer at +31) and 40.97 mV (die 23, even upper data slicer at -31), 0.97 mV above the limit.

At ff the range plus fell from 43.65 to 41.95 mV. In this run the first searches of three lower data slicers at code +31 ended at their start, 43.65 mV from the trim-0 trip point as in the earlier run, and their re-checks read them 1.7 mV further out. The range minus, 41.65 mV, comes from a search that converged (die 23, even upper data slicer). The odd upper data slicer of die 97 was undecided at -31 as in the earlier runs (33.98 mV, 0.24 mV below its start), and its re-check read 35.69 mV, a range of 41.93 mV. Run by hand from the run folder, the same re-check deck gave 35.69 mV again with the 4 ps cap and 38.66 mV with a 2 ps cap, and a re-check deck in which only one other search started 0.7 mV elsewhere gave 38.77 mV with the 4 ps cap. That slicer's range at ff therefore reads 38.9 to 41.9 mV depending on the time step alone, on both sides of the 40 mV limit. The re-check removes the stuck searches, but the trip points at ff still carry about 3 mV from the time step (see "Step cap and the figures at ff"), so the ff range stays within its uncertainty of the limit. At ss_cold the range still misses both ways, set by searches that converged. The step passes at every corner.

The re-checks cost 154 CPU-s at ff, 99 CPU-s at ss_cold and 71 CPU-s at tt, 1.5 to 2.0 CPU-s a search, which is 25%, 17% and 15% of those runs. About half of them are checks, because each check starts at its intended threshold, where a trimmed slicer lies: 40 of 128 checks at ff ended within 1 mV of their start. The whole bench cost 10.4 CPU-minutes at ff, 9.9 at ss_cold and 7.8 at tt, against 9.3, 8.8 and 7.9 before. The other decks ran faster than in the earlier runs on a less loaded machine (load 5 to 6 on 8 cores), so the totals rose by less than the re-checks cost.

The same command at 3a9565d (the re-check's log lines tidied, nothing else changed), with `--out build/signoff/offset3_C`, gave every figure and count of the ff and tt columns again to the last digit. Those two ran at the same time and cost 698.6 CPU-s (ff) and 625.6 CPU-s (tt) for the same work as 621.5 and 470.8 CPU-s above, so the CPU time of one run varies by up to a third between runs.

## Where the time goes

The CI run of record (`runs/signoff_ci_round6.md`) cost 687.6 CPU-s at tt, 631.3 at ss, 716.3 at ss_cold and 762.9 at ff, by the bench's own `cpu_seconds`. Its decks' times are in `deck_times.txt` of each corner's run folder. At tt the search decks took 523 CPU-s and their re-checks 103, the DAC deck 31, the CTLE deck 4, and the training and tools the remaining 26.

To see where a search deck spends its time, the trims deck of die 11 at tt (`trims_11_range.sp` of that run folder) was run by hand with `ngspice -b`, with `rusage all` added before `echo run_finished`:

| Part | Iterations | CPU |
|---|---|---|
| Reading the netlist and expanding subcircuits | | 0.10 to 0.16 s |
| Operating point | 127 | 7% of the analysis |
| Transient, 454 time points over 1.275 ns | 1,584 | 93% of the analysis |
| Device load (BSIM-CMG through OSDI) in both | | 92% of the analysis |

Start-up and the operating point are therefore small, and nearly all the time goes to evaluating the transistors at each Newton iteration of the transient. The step is at its 4 ps cap everywhere but after the clock's breakpoints, where ngspice restarts at 0.4 ps and doubles. The transient's work grows with the count of slicer instances times their clock cycles, not with the count of decks:

| Deck, tt | Instances | Transient iterations | Operating point iterations |
|---|---|---|---|
| one search of the trims deck of die 11 | 1 | 1,511 | |
| trims deck of die 11 | 12 | 1,584 | 127 |
| trims decks of dies 11 and 23 merged | 24 | 1,599 | 120 |
| check decks of all eight dies merged, ff, operating point only | 128 | | 91 |

Merging the decks of several dies saves only the start-up of each ngspice, about 0.1 CPU-s a deck, because the operating point's iterations stay near 100 while each iteration costs in proportion to the devices. The merged trims deck gave every trip point of both dies to the microvolt. A search deck costs about 0.13 CPU-s an instance and clock cycle at a load of about 8 on the machine's 8 cores and 0.20 at a load of 11. The same deck took 15.6 and 24.7 CPU-s at those two loads.

At tt the bench runs 64 offsets searches and 120 trims searches of 10.2 cycles each, 128 checks of 8.2 cycles and, in the run of record, 46 re-checks of 15.2 cycles, about 3,600 instance cycles in all. Every search needs its two warm-up cycles, the cycle that wakes the slicer and one cycle a test, and the tests of each stage are the fewest that reach its reach within its bracket. Only the re-checks, 15% of the bench at tt and a quarter at ff, come from how the searches start.

### Changes kept

| Change | Effect on cost | Effect on figures |
|---|---|---|
| Every deck goes straight to gmin stepping (`.option noopiter`) in steps of 6 (`gminfactor=6`) | DAC deck at tt: 33,593 to 7,597 iterations, 28.0 to 8.6 CPU-s. Trims deck of die 11 at tt: operating point in 73 iterations instead of 127. CTLE deck at tt: 1,642 to 104 iterations | every trip point of the trims deck of die 11 unchanged. DAC outputs the same in all six printed digits at tt and ff, up to 30 uV on six codes at ss and two at ss_cold. CTLE offsets within a nanovolt |
| Each search deck reads only its own die's 13 drawn subcircuits (`drawn_<seed>.sp`), and the DAC deck, which uses no drawn subcircuit, none | about 0.07 CPU-s a deck, some 60 decks a corner | none, the subcircuits are the same text |

In the tt run before the change the direct Newton of the operating point failed on every DAC code, on both CTLE operating points and on every search deck, each of which then went on to dynamic gmin stepping. On the DAC deck the direct attempts cost about 110 iterations a code. Steps of 6 rather than ngspice's 10 took fewer iterations at every corner. The count depends on the factor unevenly (at tt 14,059 with 4, 7,936 with 5, 7,597 with 6 and 20,367 with 8 on the DAC deck), so another factor must be checked at every corner before it is used.

These were tried and dropped:

| Trial | Cost | Trip points and figures |
|---|---|---|
| 8 ps cap on the trims deck of die 11 at tt | 1,405 iterations instead of 1,584 | error slicers at code +31 moved by +7.58 and +11.34 mV |
| No cap (50 ps) on the same deck | | stopped at 300 ps |
| Clock as a B source of time, so that its edges set no breakpoints, 4 ps cap, whole bench at tt | 514.8 CPU-s instead of 699.1 (327 time points and 1,213 iterations on the trims deck of die 11 instead of 454 and 1,584) | `trim_range_plus_mv` 42.380 to 41.175, `trim_range_minus_mv` 40.974 to 40.253, `trim_step_max_mv` 2.389 to 2.909, `untrimmed_max_mv` 23.352 to 24.071, `trimmed_max_mv` 7.416 to 6.924 |
| DAC deck as one DC sweep through the codes in Gray order, one pin changing a step | 45,225 iterations | stopped on a failed operating point |
| The same clock, whole bench at ss_cold | 560.2 CPU-s instead of 684.2 | `untrimmed_max_mv` 21.941 to 23.289, `trim_step_max_mv` 2.058 to 2.666, `trim_range_minus_mv` 38.744 to 39.245, `trimmed_max_mv` 7.717 to 6.904 |
| Decks of two dies or of all eight | start-up only | see above |

The B-source clock moves the ranges by 1.2 and 0.7 mV and the step by 0.5 mV at tt, and the untrimmed offset by 1.3 mV and the step by 0.6 mV at ss_cold, beyond the brackets of the trims stage (0.5 mV) and the offsets stage (0.75 mV), so it is not kept although it cuts a quarter of the cost. It ran from a copy of the worktree at 7481ad1 whose `offset deck` wrote the clock's PWL points into `Bck ckx 0 V=pwl(time, ...)`. That copy is not kept.

### Before and after

Each run is

    /usr/bin/time -f "cpu %U+%S s wall %e s" signoff sim signoff/lane.toml offset --corner C -j 1 --out /work/scratch/offset/RUN

in the worktree after `make -j2 all`, one or two at a time on a machine shared with other work (load 8 to 11 on 8 cores). The CPU time is user plus system time of that command. All figures are from the schematic, but for the codes, which come from the model with the Verilated logic.

| Figure | tt, CI | tt before | tt, 7481ad1 | tt after | ss, CI | ss after | ss_cold, CI | ss_cold after | ff, CI | ff after | Limit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| `offset.samples` | 48 | 48 | 48 | 48 | 48 | 48 | 48 | 48 | 48 | 48 | at least 48 |
| `offset.trimmed_max_mv` | 7.416 | 7.416 | 7.416 | 7.416 | 6.360 | 6.508 | 7.717 | 7.717 | 6.424 | 6.424 | at most 10 |
| `offset.checks_beyond_reach` | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | |
| `offset.untrimmed_max_mv` | 23.352 | 23.352 | 23.352 | 23.352 | 22.799 | 22.799 | 21.941 | 21.941 | 28.568 | 28.568 | reported |
| `offset.trim_range_plus_mv` | 42.380 | 42.380 | 42.380 | 42.380 | 44.903 | 44.903 | 39.817 | 39.817 | 41.945 | 41.945 | at least 40 |
| `offset.trim_range_minus_mv` | 40.974 | 40.974 | 40.974 | 40.974 | 43.408 | 43.408 | 38.744 | 38.744 | 41.654 | 41.654 | at least 40 |
| `offset.trim_step_max_mv` (12 slicers) | 2.389 | 2.389 | 2.389 | 2.389 | 2.144 | 2.144 | 2.058 | 2.058 | 2.119 | 2.119 | at most 3 |
| Searches re-checked, of 312 | 46 | 46 | 46 | 46 | 23 | 22 | 52 | 51 | 79 | 79 | |
| CPU time (s) | 687.6 | 756.4 | 699.1 | 653.3 | 631.3 | 586.6 | 716.3 | 684.2 | 762.9 | 764.1 | |
| of it the DAC deck (s) | 31.3 | 28.0 | 8.6 | 8.4 | 20.5 | 5.5 | 41.5 | 15.5 | 23.3 | 12.4 | |

The CI columns are the run of record, whose CPU time is the bench's `cpu_seconds` on the CI's 8 cores. "tt before" is b160424, the branch's start, and "after" is 531cb77, with ss run last. Every measured figure above is the same before and after at tt, ss_cold and ff, to the last printed digit. At ss the DAC's outputs moved by up to 30 uV on five codes, die 11 at 200 mV then trained to D 26 instead of 27 and E+ 52 instead of 53, with each trim one code away, and its checks moved `offset.trimmed_max_mv` from 6.360 to 6.508 mV, within the checks' 1 mV bracket. The other printed figure that moved is `offset.untrimmed_error_minus_mean_mv` at ss_cold, from 3.1536 to 3.1533 mV (its sigma from 8.1314 to 8.1315 mV), because the DAC's outputs moved by microvolts on two codes and one trim-0 search at E- with them by 5 uV. The same microvolts changed the trained codes of die 11 at 200 mV (E+ 54 to 53, each trim by one code) and of die 23 at 150 mV (D 20 to 19, E- 89 to 90), and with them one check fewer ended at its start. The level loops thus settle on either of two neighbouring codes from inputs that differ by microvolts. No printed figure at ss_cold rests on those dies' checks.

The runs shared the machine with other work, so the CPU time of the same bench varied by up to a third: the check decks took 159.0 CPU-s in the CI run at ff and 208.7 CPU-s in the run after, for the same searches to the microvolt. The changes took 11 to 26 CPU-s off the DAC deck, 1 to 3 off the CTLE deck, about 40% of each search deck's operating point (some 3% of the bench) and 0.07 CPU-s off the start-up of each deck. In all they save about 45 CPU-s a corner, some 6% of the bench. The bench's patience in `signoff/lane.toml` is 46 minutes, twice the 12.7 CPU-minutes of the slowest run (ff) times 1.8. The runs at tt show 756.4 CPU-s before and 653.3 after, and the rest of that difference is the machine's load, which fell from 10 or 11 to about 8 between them.

### Floor of the present searches

A bench of 180 CPU-s a corner would leave about 140 CPU-s for the searches once the DAC deck, the CTLE deck and the 16 trainings (about 21 CPU-s) are paid, that is 700 to 1,100 instance cycles at 0.13 to 0.20 CPU-s each. The bench's figures need 312 searches (64 at trim 0, 96 at codes +-31, 24 at codes +15 and +16, 128 checks), and each needs its warm-up and wake cycles (three) and its tests (five to seven), about 2,900 instance cycles before any re-check. The searches already hold the fewest tests that their reaches and brackets allow, so the cost can only fall further by changing how each slicer is simulated or how many cycles it runs, and every such change tried moved the trip points by more than the brackets:

| Change | Saving | Moved |
|---|---|---|
| Clock edges without breakpoints | 26% of the bench at tt | ranges by up to 1.2 mV, step by 0.5 mV |
| One cycle fewer before the first test (earlier trials, above) | about 10% | trip points by up to 3.1 mV |
| 8 ps step cap | 11% of the iterations | error slicers by up to 11 mV |

The re-checks (15% of the bench at tt, a quarter at ff) could be avoided by starting each search away from where its trip point is expected, but that changes the path of every search in its stage, and at tt the ranges are set by re-checked searches, so it was not tried.
