# Block characterisation runs

`benches/characterise.sh` measures the lane's undrawn blocks at one corner through the corner's header and cell netlist and writes `model.params` in the bench's run folder. The script writes the decks, runs ngspice and calls the tools (`build/bin/blocks`, `pulses`, `slicer_search`, `step_tau` and `pi_curve`), which hold the arithmetic, the code choice and the parameter file. Every deck's CPU time lands in `deck_times.txt` beside it, and the sum is printed as `cpu_seconds`.

Each run below is `signoff sim signoff/lane.toml model --corner C` from the worktree's root, one corner at a time on one core, on the schematic. The model bench runs `bash benches/characterise.sh --print` and then the model at +-200 ppm. All figures are from the schematic, and the model rows are from the model with the corner's measured parameters. Other designers' benches ran on the same machine at the same time, so a CPU figure can move by 15% between identical runs (the tt clock deck of the two-period sweep took 153 s, 158 s and 178 s in three runs).

## Interpolator curve

The lane's clock-and-data recovery changes the interpolator code about once every 78 periods at +-200 ppm, so the model needs the static code-to-instant curve of ck0 with the lane's own clock loads. The clock deck (`benches/blocks/clock.sp`) holds the bias block on vdd and the interpolator, converter, clock buffer, three slicers on each phase and the first divider on vddc, which it ramps from 0 V over 100 ps with the lane's clock drivers, as `benches/lane/supply.sp` does. It has no shunts and runs under KLU.

The pins step through binary codes 0 to 63 in Gray code and back to code 0 (`pi_curve sources`). Each code is held three periods and a 64th (376.95 ps), so that the pins change at the same phase of the rotating retiming clock and every code reaches ck0 for exactly three periods. The pins change 40 ps into the I clock's period, away from the retiming clock's rising edge (86 ps into it at tt and 118 ps at ss). `pi_curve curve` gives each code the last ck0 crossing before the next code can arrive. It takes the latency at which the chosen crossings move least from the crossings a period before them and code 0 returns to its own phase, and it fails if a chosen crossing moved by more than 2 ps from the one before it.

A long-hold sweep of codes 0 to 17 (each held four periods and a 64th, ck0 read at every crossing) shows why three periods are needed:

| Corner | Crossing where the code first moves ck0 | Second crossing | Third and later crossings |
|---|---|---|---|
| tt | 0.23 to 0.51 ps short of settled | within 0.1 ps | within 0.1 ps, except 0.3 ps at codes 7 to 10 where the next code's pins change |
| ss | about a third of the step | the rest of the step and about 0.4 ps more (1.6 ps more at code 48) | within 0.12 ps |

At ss the control switch lands on an output crossing, so each step moves two crossings of ck0. A two-period hold therefore gave no settled crossing at ss, and with the pins 8 ps after the retiming edge some codes were taken a cycle late (steps of 0.30 to 3.55 ps, 2.34 ps off the long hold). The code 48 row comes from a short deck that holds code 48 for six periods at ss; its third crossing lies 1.6 ps from the second and 0.12 ps from the settled phase, which is why the limit is 2 ps.

The long-hold sweeps, the code 48 deck and the capacitor-load deck below are copies of a run folder's `clock.sp` with their own code sources, run by hand with `ngspice -b` in a copy of the folder (its `.spiceinit` sets one thread). The long holds come from `build/bin/pi_curve sources --codes 64 --first 1.5e-9 --hold 501.953125e-12 --vdd V --out codes.inc` with the run stopped at 10.6 ns (codes 0 to 17). The code 48 deck holds code 46 from the start and steps to 47, 48 and 49 at 1.54, 1.917 and 2.670 ns. The capacitor-load deck replaces the six slicers and the divider of `benches/blocks/clock.sp` by 7 fF on each of ck0 and ck180.

### Against `benches/pi.sp` and the long hold

`benches/pi.sp` was run with `signoff sim signoff/lane.toml pi --corner tt` and `--corner ss` (3.5 and 3.3 CPU minutes). It differs from the clock deck in its clock drivers (20 ps edges, fixed levels), separate supplies and 7 fF capacitors in place of the clock loads, and it reads ck0 440 ps after the changing bit. The long hold is the crossing three periods after the code first moves ck0, codes 0 to 16.

| Curve | Corner | Smallest / largest step (ps) | Steps against `benches/pi.sp`, largest / rms difference (ps) | Steps 0 to 16 against the long hold, largest / rms difference (ps) |
|---|---|---|---|---|
| `benches/pi.sp` | tt | 1.18 / 3.20 | | 0.41 / 0.26 |
| Characterisation before (130 ps a code, evenest latency) | tt | 1.20 / 3.08 | 0.93 / 0.30 | 0.45 / 0.20 |
| Two periods a code, pins at the I edge | tt | 1.20 / 2.84 | 0.46 / 0.25 | 0.11 / 0.04 |
| Three periods a code (this bench) | tt | 1.24 / 2.99 | 0.54 / 0.28 | 0.20 / 0.10 |
| `benches/pi.sp` | ss | 0.96 / 4.23 | | 0.26 / 0.13 |
| Characterisation before | ss | 0.13 / 5.34 (`runs/signoff_round2.md`) | | |
| Two periods a code, pins at the I edge | ss | 0.30 / 3.55 | 2.98 / 0.80 | 2.34 / 0.73 |
| Three periods a code (this bench) | ss | 1.30 / 3.03 | 1.19 / 0.21 | 0.19 / 0.07 |

The three-period curve repeats from quadrant to quadrant within 0.08 ps at tt. At ss quadrants 0 and 2 agree within 0.03 ps, and so do 1 and 3, except at the steps into the next quadrant (up to 0.18 ps), while the two pairs differ by up to 0.37 ps at a step. The curve of `benches/pi.sp` scatters by up to 0.49 ps between the same step in different quadrants (step 10, 26, 42 and 58 read 1.55, 1.18, 1.45 and 1.67 ps at tt), so most of the difference to it lies in that bench's reading and stimulus. At tt the three-period curve lies 0.1 ps further from the long hold than the two-period one, because the next code's pins change about 100 ps before the chosen crossing.

Replacing the six slicers and the divider on ck0 and ck180 by 7 fF each (the loads of `benches/pi.sp`) cut the tt clock deck from 158 to 69 CPU seconds with two periods a code. The steps moved by up to 0.19 ps (0.09 ps rms), every phase by about 0.6 ps and ck180's delay by 0.58 ps, and the model's errors at tt with that curve went from 490 and 586 to 264 and 332. The real loads stay.

## CPU time

Both runs at tt. Before is the bench at commit 889a81a, after is this bench (`build/signoff/lane.sim.model/spec/model/tt/deck_times.txt`).

| Decks | Runs before / after | CPU before (s) | CPU after (s) | What changed |
|---|---|---|---|---|
| Pulse responses, four CTLE codes | 4 / 4 | 18.4 | 15.9 | nothing (load noise) |
| DAC curve, 128 operating points | 1 / 1 | 14.9 | 9.4 | `.option noopiter`: the direct Newton attempt failed at every code before gmin stepping; results identical to six digits |
| E's step | 1 / 1 | 2.4 | 1.9 | nothing |
| Trip points, 33 slicers | 10 / 8 | 82.3 | 77.5 | eight rounds; brackets widened on the trim's side only |
| Sampling instant | 4 / 4 | 8.3 | 10.2 | nothing |
| Sensitivity, settle and decide | 20 / 16 | 18.8 | 20.7 | eight rounds each |
| Interpolator sweep | 1 / 1 | 113.8 | 271.0 | 9.7 ns from an operating point with shunts, then 25.9 ns from a ramped vddc |
| All decks | 41 / 35 | 258.8 | 406.5 | |

The whole model bench took 268 s before and 416 s after. The interpolator sweep runs 790 devices over 25.9 ns, and the six slicers and the divider cost more than half of it. Three periods a code at the lane's clock loads is what the static curve costs. The other decks together went from 145 s to 136 s.

## Headline figures

Slicer figures are for the upper data slicer at +D, the lower one at -D and the error slicer at +E, with D and E the codes nearest H/2 and H. Offsets are input referred against the DAC's own vdp - vdn or vep - ven at trim 0. The latency runs from the pins to the first ck0 crossing that a code can move, and ck180's delay is taken after ck0's fall.

| Corner | CTLE code | H (mV) | Offset hi, lo, err (mV) | Sampling instant data, err (ps) | Trim +31, -31 (mV) | Largest trim step (mV) | E time constant (ns) | PI step smallest, largest (ps) | PI latency (ps) | ck180 delay (ps) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3 | 177.7 | -16.7, 16.8, -35.8 | 4.28, 3.95 | 55.5, -52.5 | 2.40 | 2.76 | 1.24, 2.99 | 278 | -2.26 | 406 |
| ss | 3 | 194.6 | -13.5, 12.9, -28.5 | 6.90, 6.57 | 30.9, -32.7 | 1.58 | 3.50 | 1.30, 3.03 | 299 | -3.01 | 384 |
| ss_cold | 2 | 198.3 | -14.8, 15.3, -34.8 | 6.85, 6.74 | 39.3, -36.4 | 1.61 | 3.49 | 1.49, 2.81 | 233 | -2.47 | 453 |
| ff | 3 | 151.0 | -20.9, 20.7, -38.4 | 0.15, 0.59 | 84.7, -70.1 | 3.79 | 2.12 | -0.01, 3.72 | 267 | -1.77 | 371 |

The same figures before these changes are in `runs/signoff_round2.md`. Every other figure agrees with them within the searches' resolution (0.4 mV for the trims, about 0.1 ps for the sampling instants). The interpolator's steps were 1.20 to 3.08 ps at tt, 0.13 to 5.34 ps at ss, 0.63 to 5.24 ps at ss_cold and 0.34 to 3.76 ps at ff.

At ff the two steps after code 14 of each quadrant read 0.02 and 0.97 ps, 0.00 and 0.97 ps, 1.00 and -0.01 ps and 0.95 and 0.02 ps, so one of codes 15 and 16 carries its neighbour's phase in every quadrant. No long-hold sweep was run at ff, so the ff curve is not checked.

## Model rows

Noise 1 mV, jitter 0.5 ps, seed 1736012389, +-200 ppm, 10^7 checked bits after each lock. Before is `runs/signoff_round2.md` (tt repeated here at commit 889a81a with the same counts).

| Corner | +200 ppm before: locked, errors | +200 ppm after | -200 ppm before: locked, errors | -200 ppm after | Error rate before / after (-log10) |
|---|---|---|---|---|---|
| tt | 1, 333 | 1, 425 | 1, 394 | 1, 510 | 4.98 / 4.92 |
| ss | 1, 0 | 1, 0 | 1, 1 | 1, 0 | 7.19 / 15.25 |
| ss_cold | 1, 0 | 1, 0 | 1, 1 | 1, 0 | 8.15 / 7.40 |
| ff | 1, 4,729 | 1, 5,685 | 0 (FAIL, cause 3) | 0 (FAIL, cause 3) | none / none |

Every locked run checked 10,000,064 bits. The rows model_lock_plus, model_bits_plus, model_lock_minus (except ff), model_bits_minus (except ff) and model_ppm are met before and after; model_errors_plus and model_errors_minus miss at tt and ff as before.

## Lane

`signoff sim signoff/lane.toml lane --corner tt` with this characterisation, against `runs/signoff_round2.md`. The figures are from the transistor lane (schematic) with the codes that the logic trained on the model, and the model eye width from the model.

| Figure | Before | After |
|---|---|---|
| Errors | 0 in 136 | 0 in 136 |
| Eye height (mV), width (UI) | 77.81, 0.558 | 77.75, 0.558 |
| Energy (pJ/bit) | 0.1269 | 0.1270 |
| Model eye width error (%) | 2.13 | 2.12 |
| Crosstalk loss (%) | 39.22 | 39.22 |
| Codes (CTLE, PI, D, E) | 3, 15, 22, 44 | 3, 14, 22, 44 |
| Trims hi, lo, err | 8, -8, 16 | 8, -8, 16 |

Every lane row is met at tt. The whole lane bench took 728 CPU seconds, 332 s of them in the characterisation.

## Method and accuracy

| Measurement | How | Accuracy |
|---|---|---|
| Pulse responses | One deck a CTLE code, a single UI of +1 on the victim, then neighbour 1, then neighbour 2, each 52 UI apart; `tran 2.5p`; the quiet level over the 40 ps before each launch is removed; samples every 1.25 ps over 48 UI | within 0.45 mV of a 1 ps run at tt |
| CTLE offsets and output common mode | operating point of the code 0 deck, cal low and high | exact for the undrawn lane |
| Slicer trip points | bisection, 8 runs, one test a run in the cycle after a set; 15 codes of the upper data and error slicers, 3 of the lower; each bracket spans 40 mV below and 60 mV above the reference difference, widened 3 mV a trim step on the side the trim moves the trip, and the set lies 3 mV a step lower still at every code | 0.2 mV at trim 0, 0.4 mV at code 31, plus the slicer's memory |
| Offsets | mean of the trip points after a -50 mV and a +50 mV set, trim 0, at the working threshold | 0.03 mV bisection, plus the memory's asymmetry |
| Trim curves | monotonic cubic over the magnitude through codes 0, 1, 2, 4, 8, 16 and 31 of each sign, checked at codes 21 and 44 (the run fails above 3 mV); the lower data slicer's curve is the upper's mirrored and checked at codes 16 and 48 | checks within 0.3 to 0.7 mV |
| Sensitivity | half the span, rising and falling, between the level that settles q by 62.5 ps and the trip point read at 110 ps, 8 runs each | 0.031 mV (a figure at 0.0312 mV means below that) |
| Sampling instant | input steps 5 mV across the trip point at a tried offset from the clock edge, up then down; four rounds of four offsets over -30 to +40 ps | 0.1 ps |
| Threshold DAC curves | operating point at every D and E pin code | exact |
| E's time constant | -E to +E step with the two error slicers and 50 um of wire on each output; single-pole fit over 39 ns | fit error below 0.02 mV rms at tt |
| Interpolator curve | codes 0 to 63 and back to 0, three periods and a 64th each, third crossing after the code first moves ck0 | 0.2 ps against a four-period hold, codes 0 to 16 at tt and ss |

## Findings

- The slicer's threshold scales with the reference pair's common mode. At ss the upper data slicer trips 13.0 mV above D (91.3 mV) and the error slicer 28.0 mV above E (185.5 mV), a gain of about 1.14, because the references sit at the DAC's 0.50 V and the signal at the CTLE's 0.449 V. At ff the gain is about 0.87 (CTLE at 0.557 V). A single offset fits only near the measured level.
- A decision moves the next trip point. At ss the trip after a +50 mV decision lies 1.6 mV (data) and 1.9 mV (error) above the trip after a -50 mV one. At tt, ss_cold and ff it stays within 0.35 mV.
- The trim lines (1 Mohm pull-ups) settle for about 2 ns after the start, which moves trip points by about 1 mV over the first few cycles, so every trip test sits in the same cycle of its run.
- The trim bits do not add: in a first tt run the bit weights of +1 to +16 sum to 75.5 mV where code +31 gives 62.9 mV, so the curve is interpolated over the magnitude.
- At ss the trim reaches +38.3 / -39.0 mV at threshold +91 mV, under the block's 40 mV range. At ff its largest step is 3.84 mV, over the block's 3 mV step.
- The interpolator's unused sign pair has a floating tail (tbi, tbq). After a supply ramp it charges from 0.39 to 0.55 V between 2 and 4.75 ns at tt and ck0 drifts by about 8 ps. The clock deck starts from an operating point with 100 Mohm shunts instead.
- The interpolator takes 260 to 400 ps (about three periods) from its code pins to ck0.
- The characterisation costs 306 to 396 CPU seconds a corner, over the 240 s aim. The interpolator sweep takes about 190 s of it (830 devices over 10 ns), the pulses about 45 s and the slicer searches about 80 s.

## Trim after the redesign

`signoff sim signoff/lane.toml model --corner tt` at commit 73ae367 (switched resistors and capacitors in place of the varactors, `runs/trim.md`) passed the characterisation's trim check and went on to the model. Its block figures at tt:

| Figure | Value |
|---|---|
| Trim +31 / -31, upper data slicer at D 22 (mV) | 44.179 / -41.286 |
| Largest trim step (mV) | 1.589 |
| Interpolation against the direct codes, worst of hi / err / lo (mV) | 0.108 / 0.022 / 0.108 |
| Lower data slicer, codes 16 and 48, direct against mirrored (mV) | 22.883 / -23.438 against 22.477 / -23.461 |
| Offsets at trim 0, hi / lo / err (mV) | -16.693 / 16.689 / -35.620 |
| Characterisation CPU (s) | 363.6 |

The offsets at trim 0 are not the slicer's. The characterisation's DAC deck (`dac_curve.txt` of the same run) puts the midpoint of both pairs at 0.4538 V at every code, 48.6 mV below the CTLE's common mode of 0.5024 V that the signal is driven at, so the reference pair runs at a lower gm than the signal pair and the threshold scales by about 0.81. The threshold bench reads the DAC's midpoint within 0.52 mV of the CTLE's common mode at tt, and one slicer with both pairs at that common mode trips within 1.6 mV (D) and 3.6 mV (E) of its threshold at trim 0 (`runs/trim.md`). The trained trims of this run (+13, -11 and +23 codes) take up the deck's offsets instead.
- Every slicer figure depends on when in the run it is taken. The trim lines (1 Mohm pull-ups) settle for about 2 ns from the start, and with the first clock edge at 50 ps instead of 150 ps the data slicer's sampling instant at tt moved from 4.28 to 3.95 ps and the model's errors at tt from 490 and 586 to 857 and 1011. The first edge stays at 150 ps, where every earlier run took it. None of the tests sits in the lane's steady state.
- The model's error count at tt is this sensitive to every block figure: a 0.33 ps change of the sampling instant or 0.2 ps steps of the interpolator move it by a factor of two, so it cannot rank a measurement's accuracy.
- At ss an interpolator step moves two ck0 crossings, which means the controls switch during an output crossing there, not between crossings.
- The slicer's threshold scales with the reference pair's common mode (`doc/design_review.rst`, finding 29), and a decision moves the next trip point by up to 1.9 mV at ss.
- The trim bits do not add: the curve is interpolated over the magnitude.
