# Block characterisation runs

`benches/characterise.sh` measures the lane's undrawn blocks at one corner through the corner's header and cell netlist and writes `model.params` in the bench's run folder. The script writes the decks, runs ngspice and calls the tools (`build/bin/blocks`, `pulses`, `slicer_search`, `step_tau` and `pi_curve`), which hold the arithmetic, the code choice and the parameter file. Every deck's CPU time lands in `deck_times.txt` beside it, and the sum is printed as `cpu_seconds`.

Each run below is `signoff sim signoff/lane.toml model --corner C` from the worktree's root, one corner at a time on one core, on the schematic. The model bench runs `bash benches/characterise.sh --print` and then the model at +-200 ppm. All figures are from the schematic, and the model rows are from the model with the corner's measured parameters. Other designers' benches ran on the same machine at the same time, so a CPU figure can move by 15% between identical runs (the tt clock deck of the two-period sweep took 153 s, 158 s and 178 s in three runs).

## Threshold DAC deck

The DAC curve and E's step run the threshold DAC with the bias block and the CTLE on the bias line ictle, as in the lane top. The DAC's sense inputs (outp, outn) are held at the CTLE's output common mode that the code 0 pulse deck measured (0.5024 V at tt), which is also the common mode at which the slicer searches drive their inputs. The CTLE's own outputs are left to themselves, and its inputs sit at the termination's common mode.

The deck used to leave the CTLE out. The bias block then pushed its 20 uA into ictle with no diode-connected device on it, so ictle rose to vdd, the error amplifier's tail and the vmid sink ran far above their 5 and 10 uA, and the loop could not pull vmid up (vmid 0.338 V with the amplifier's output g at 0.174 V). Both pairs' midpoint settled at 0.4538 V at every code, 48.6 mV below the common mode, so each reference pair ran at a lower gm than its signal pair. With the CTLE in place ictle sits at 0.343 V, vmid at 0.490 V and the midpoint at 0.50187 V at every code, 0.50 mV below the common mode, which agrees with the threshold bench. The thresholds themselves are unchanged (D 22 gives 88.02 mV against 87.99 mV, E 44 gives 176.01 mV against 175.97 mV).

The fix was checked by hand with one operating point at code 0 in a copy of a tt run folder (`build/diag/dac`, the run's `dac_curve.sp` cut to its first code, with `v(ictle)`, `v(xdac.vmid)` and `v(xdac.g)` printed), once with each version of `benches/blocks/dac.sp`.

| Corner | Offset at trim 0, hi / lo / err, before (mV) | After (mV) | One slicer at trim 0, D / E (`runs/trim.md`, mV) |
|---|---|---|---|
| tt | -16.695 / 16.836 / -35.617 | 0.789 / -0.742 / 1.758 | 1.33 / 3.30 |
| ss | -13.445 / 12.930 / -28.273 | 1.164 / -1.914 / 2.508 | 0.45 / 1.95 |
| ss_cold | -14.8 / 15.3 / -34.8 (earlier record) | 0.680 / -0.352 / 1.617 | 1.52 / 3.89 |
| ff | -20.9 / 20.7 / -38.4 (earlier record) | 0.758 / 0.039 / 1.883 | 1.89 / 3.98 |

The midpoint sits 1.55 mV above the CTLE's common mode of 0.4485 V at ss, 0.10 mV below 0.4669 V at ss_cold and 1.92 mV below 0.5566 V at ff. The earlier ss_cold and ff offsets are those of the headline table below, because the bench before the change stopped at ff (see CPU time) and was not run at ss_cold. At trim 0 the characterisation's trip points now lie within 1.2 mV of the single-slicer bench's at D and within 2.3 mV at E, at every corner, and both benches put the error slicer's trip above the data slicer's. The single-slicer figures were taken at the thresholds of `runs/trim.md` (D 98.8 mV and E 193.8 mV at ss, for example), and these at the codes trained here (D 24 at 90.9 mV and E 49 at 185.7 mV at ss). The rest of the difference comes from the two benches' sources (the searches drive the signal without the CTLE's 444 ohm and the references through 30 kohm with 50 fF) and their read times.

## Interpolator curve

The lane's clock-and-data recovery changes the interpolator code about once every 78 periods at +-200 ppm, so the model needs the static code-to-instant curve of ck0 with the lane's own clock loads. The clock deck (`benches/blocks/clock.sp`) holds the bias block on vdd and the interpolator, converter and clock buffer on vddc, which it ramps from 0 V over 100 ps with the lane's clock drivers, as `benches/lane/supply.sp` does. It loads ck0 and ck180 with 5.5 fF each in place of the three slicers on each phase and the first divider (see "Clock loads" below). It has no shunts and runs under KLU.

The pins step through binary codes 0 to 16 in Gray code and back to code 0 (`pi_curve sources`), and the other quadrants are placed a quarter period apart (see "Interpolator curve from one quadrant" below). Each code is held three periods and a 64th (376.95 ps), so that the pins change at the same phase of the rotating retiming clock and every code reaches ck0 for exactly three periods. The pins change 40 ps into the I clock's period, away from the retiming clock's rising edge (86 ps into it at tt and 118 ps at ss). `pi_curve curve` gives each code the last ck0 crossing before the next code can arrive. It takes the latency at which the chosen crossings move least from the crossings a period before them and code 0 returns to its own phase, and it fails if a chosen crossing moved by more than 2 ps from the one before it.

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

Replacing the six slicers and the divider on ck0 and ck180 by 7 fF each (the loads of `benches/pi.sp`) cut the tt clock deck from 158 to 69 CPU seconds with two periods a code. The steps moved by up to 0.19 ps (0.09 ps rms), every phase by about 0.6 ps and ck180's delay by 0.58 ps, and the model's errors at tt with that curve went from 490 and 586 to 264 and 332. That capacitor was too large for the rising edges, and the deck now uses 5.5 fF (below).

### Clock loads

The six slicers and the divider on ck0 and ck180 make up about half of the 790 devices of the clock deck, and every device is evaluated at every time point. A capacitor on each phase replaces them. Its value was chosen on short copies of the clock deck (`build/diag/clk`, codes 0 to 5, stopped at 3.3 ns, `tran 5p`) by comparing every ck0 and ck180 crossing after 1.2 ns with the deck that carries the real loads:

| Load on each phase | Rising crossings of ck0, ck180 against the real loads, mean (min, max) (ps) | Falling crossings (ps) | CPU (s) |
|---|---|---|---|
| Three slicers and the divider (real) | | | 29.1 |
| 5.5 fF | -0.01 (-0.08, 0.08) | -0.54 (-0.64, -0.46) | 14.4 |
| 7 fF | 0.59 (0.47, 0.72) | | 14.6 |
| 9 fF | 1.4 (1.2, 1.5) | | 13.8 |

The rising edges, which the curve reads, match within 0.08 ps with 5.5 fF, but the falling edges come 0.54 ps early, because the slicers' clock input loads the falling edge more than the rising one and no linear capacitor fits both. The ck180 delay, which is taken from ck0's falling crossing, therefore moves by +0.55 ps. A 5.5 fF run with an 8 ps step instead of 5 ps saved only 5% and moved the crossings by up to 1.1 ps, so the step stays at 5 ps.

In the whole sweep at tt the capacitors moved the 64 steps by up to 0.133 ps (0.084 ps rms) and every phase by -0.08 to +0.08 ps from the same bench with the real loads:

| Figure at tt | Real loads | 5.5 fF |
|---|---|---|
| Smallest / largest step (ps) | 1.241 / 2.987 | 1.169 / 2.853 |
| Latency (ps) | 278.25 | 278.5 |
| Settled error, worst gap (ps) | 0.277, 0.477 | 0.278, 0.426 |
| ck180 delay (ps) | -2.258 | -1.707 |
| Clock deck CPU (s) | 181.6 | 82.3 |

At ss the same comparison, base against this bench (the clock deck does not depend on the DAC deck), moved the steps by up to 0.152 ps (0.071 ps rms) and every phase by +0.70 to +0.88 ps, a common shift that the clock loop absorbs. The steps read 1.357 to 2.997 ps against 1.302 to 3.033 ps, the latency 299.5 ps against 299 ps and the ck180 delay -2.350 ps against -3.008 ps. The clock deck took 81.3 CPU seconds against 233.7 s.
## CPU time

Before is the bench at commit 40c89c5, run from a copy of the worktree (`build/diag/base`), and after is the bench with the CTLE in the DAC deck and 5.5 fF clock loads, run from the worktree (tt, ss) or from copies of it with the same files (`build/diag/newc` for ss_cold, `build/diag/newf` for ff). Every run was

    /usr/bin/time -f "total %U %S %e" signoff sim signoff/lane.toml model --corner C

in the root of its tree, on the schematic. Each run shared the machine with one or two other runs of this kind. The figures come from each run's `deck_times.txt`.

| Decks at tt | CPU before (s) | CPU after (s) | What changed |
|---|---|---|---|
| Pulse responses, four CTLE codes | 15.8 | 13.7 | nothing (load noise) |
| DAC curve, 128 operating points | 9.8 | 6.7 | CTLE on ictle |
| E's step | 8.5 | 1.8 | before, the 50 ps run stopped and the 20 ps retry ran; after, the 50 ps run finished |
| Trip points, 8 runs | 76.5 | 66.7 | nothing in the decks |
| Sampling instant, 4 runs | 11.1 | 6.2 | nothing in the decks |
| Sensitivity, settle and decide, 16 runs | 19.3 | 12.8 | nothing in the decks |
| Interpolator sweep | 181.6 | 82.3 | 5.5 fF in place of six slicers and the divider |
| All decks | 322.5 | 190.2 | |
| Whole model bench (`/usr/bin/time`, user + system) | 333.3 | 201.8 | |

The slicer searches' decks did not change. Their references now sit at the common mode instead of 48.6 mV below it, and the rest of their difference is load noise; a run with the old DAC deck and the new clock loads took 245.1 s in all.

At ss the decks took 233.9 s against 362.3 s (interpolator sweep 81.3 s against 233.7 s, trip points 100.1 s against 86.9 s), and the whole model bench 243.1 s against 375.3 s.

The bench before the change stopped at ff in its first trip search ("timestep too small" at 150 ps, the first clock edge, trouble with node xhi_0.xslicer.s, `build/diag/base`), so there is no before figure at ff. The bench after the change ran to the end at every corner:

| Corner | All decks (s) | Interpolator sweep (s) | Trip points (s) | Whole model bench (s) |
|---|---|---|---|---|
| tt | 190.2 | 82.3 | 66.7 | 201.8 |
| ss | 233.9 | 81.3 | 100.1 | 243.1 |
| ss_cold | 262.5 | 126.6 | 80.2 | 276.0 |
| ff | 313.9 | 99.7 | 159.6 | 323.6 |

At ff the trip searches take 160 s, twice as long as at tt, and they now set the cost there. Their time steps were not examined.

Both clock decks were also run whole at tt with `rusage all`, side by side from `build/diag/clk` (`full_real.sp` and `full_5f.sp`, the short decks above stopped at 25.94 ns):

| Clock deck at tt | Time points | Rejected | Iterations | Analysis time (s) | Load time (s) | Time an iteration (ms) |
|---|---|---|---|---|---|---|
| Three slicers and the divider on each phase | 10,549 | 0 | 40,105 | 278.9 | 257.1 | 6.95 |
| 5.5 fF on each phase | 10,549 | 0 | 36,485 | 116.7 | 106.3 | 3.20 |

The 5 ps step cap sets the time points of both, and the saving comes from the devices that each iteration no longer loads.

CPU time on this machine depends strongly on its load. A second tt run of the same bench, made while the load average stood near 4 instead of near 2, took 309.5 s in its decks (interpolator sweep 132.4 s, trip points 113.4 s, DAC curve 12.3 s) and 322.4 s in the whole model bench, with every figure identical to the first run. Every deck took about 1.6 times as long, so compare decks only within one run or under the same load.

The table below is the earlier comparison, commit 889a81a against the three-period sweep, both at tt.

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

Slicer figures are for the upper data slicer at +D, the lower one at -D and the error slicer at +E, with D and E the codes nearest H/2 and H. Offsets are input referred against the DAC's own vdp - vdn or vep - ven at trim 0. The latency runs from the pins to the first ck0 crossing that a code can move, and ck180's delay is taken after ck0's fall. This table was taken before the DAC deck's repair and with the slicers and divider as clock loads; the offsets at trim 0 and the clock figures after the repair are in the sections above.

| Corner | CTLE code | H (mV) | Offset hi, lo, err (mV) | Sampling instant data, err (ps) | Trim +31, -31 (mV) | Largest trim step (mV) | E time constant (ns) | PI step smallest, largest (ps) | PI latency (ps) | ck180 delay (ps) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3 | 177.7 | -16.7, 16.8, -35.8 | 4.28, 3.95 | 55.5, -52.5 | 2.40 | 2.76 | 1.24, 2.99 | 278 | -2.26 | 406 |
| ss | 3 | 194.6 | -13.5, 12.9, -28.5 | 6.90, 6.57 | 30.9, -32.7 | 1.58 | 3.50 | 1.30, 3.03 | 299 | -3.01 | 384 |
| ss_cold | 2 | 198.3 | -14.8, 15.3, -34.8 | 6.85, 6.74 | 39.3, -36.4 | 1.61 | 3.49 | 1.49, 2.81 | 233 | -2.47 | 453 |
| ff | 3 | 151.0 | -20.9, 20.7, -38.4 | 0.15, 0.59 | 84.7, -70.1 | 3.79 | 2.12 | -0.01, 3.72 | 267 | -1.77 | 371 |

The same figures before these changes are in `runs/signoff_round2.md`. Every other figure agrees with them within the searches' resolution (0.4 mV for the trims, about 0.1 ps for the sampling instants). The interpolator's steps were 1.20 to 3.08 ps at tt, 0.13 to 5.34 ps at ss, 0.63 to 5.24 ps at ss_cold and 0.34 to 3.76 ps at ff.

At ff the two steps after code 14 of each quadrant read 0.02 and 0.97 ps, 0.00 and 0.97 ps, 1.00 and -0.01 ps and 0.95 and 0.02 ps, so one of codes 15 and 16 carries its neighbour's phase in every quadrant. No long-hold sweep was run at ff, so the ff curve is not checked.

## Model rows

Noise 1 mV, jitter 0.5 ps, seed 1736012389, +-200 ppm, 10^7 checked bits after each lock, from the runs of the CPU table. At tt two more runs separate the two changes, each from its own copy of the worktree (`build/diag/dacfix` with only the new DAC deck, `build/diag/caps` with only the new clock loads). Trims are those that the training left on the even slicers (upper data, lower data, error).

| Corner, bench | +200 ppm: locked, errors | -200 ppm: locked, errors | Error rate (-log10) | Trims at +200 ppm |
|---|---|---|---|---|
| tt, before | 1, 160 | 1, 136 | 5.26 | +11, -13, +21 |
| tt, new clock loads only | 1, 73 | 1, 61 | 5.52 | +12, -12, +22 |
| tt, new DAC deck only | 1, 488 | 1, 540 | 4.84 | 0, +2, -1 |
| tt, both (this bench) | 1, 315 | 1, 344 | 5.05 | 0, +2, -1 |
| ss, before | 1, 0 | 1, 0 | 11.78 | +8, -9, +14 |
| ss, this bench | 1, 1 | 1, 0 | 9.37 | -1, +1, -1 |
| ss_cold, this bench | 1, 0 | 1, 1 | 7.69 | -1, +1, -1 |
| ff, this bench | 1, 4,289 | 1, 5,793 | 3.96 | 0, +2, -1 |

The earlier records at ss_cold and ff (`signoff/pending` before this change) were 0 errors at +200 ppm and 0 at -200 ppm at ss_cold, and 2,385 and 3,281 at ff.

Every locked run checked 10,000,064 bits, and model_ppm is met in every run. With the DAC deck repaired the trained trims are near zero, as the single-slicer bench predicts, and the error counts rise at tt. The model's error count at tt is known to move by a factor of two with a few tenths of a ps in the sampling instant or the interpolator steps, and the repaired deck also moves the sampling instants, the error slicer's from 3.50 to 4.51 ps at tt and the data slicer's from 6.90 to 5.90 ps at ss, so these counts do not rank the two decks. The earlier figures below are kept for reference.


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
| Pulse responses | One deck a CTLE code with the eight clocked slicers on the CTLE, a single UI of +1 on the victim, then on neighbour 1, 52 UI apart; neighbour 2 takes neighbour 1's pulse; `tran 2.5p`; the mean of the two clock periods before each launch, at each sample's phase, is removed; samples every 1.25 ps over 48 UI | within 0.45 mV of a 1 ps run at tt (capacitor loads); neighbour 2 within 0.34 mV of its own launch at every corner ("Slicer-loaded pulse decks") |
| CTLE offsets and output common mode | operating point of the code 0 deck, cal low and high | exact for the undrawn lane |
| Slicer trip points | bisection, 8 runs, one test a run in the cycle after a set; 15 codes of the upper data and error slicers, 3 of the lower; each bracket spans 40 mV below and 60 mV above the reference difference, widened 3 mV a trim step on the side the trim moves the trip, and the set lies 3 mV a step lower still at every code | 0.2 mV at trim 0, 0.4 mV at code 31, plus the slicer's memory |
| Offsets | mean of the trip points after a -50 mV and a +50 mV set, trim 0, at the working threshold | 0.03 mV bisection, plus the memory's asymmetry |
| Trim curves | monotonic cubic over the magnitude through codes 0, 1, 2, 4, 8, 16 and 31 of each sign, checked at codes 21 and 44 (the run fails above 3 mV); the lower data slicer's curve is the upper's mirrored and checked at codes 16 and 48 | checks within 0.3 to 0.7 mV |
| Sensitivity | half the span, rising and falling, between the level that settles q by 62.5 ps and the trip point read at 110 ps, 8 runs each | 0.031 mV (a figure at 0.0312 mV means below that) |
| Sampling instant | input steps 5 mV across the trip point at a tried offset from the clock edge, up then down; four rounds of four offsets over -30 to +40 ps | 0.1 ps |
| Threshold DAC curves | operating points at code 0, every single bit, the full codes and the working codes (E at both signs), with the CTLE on ictle and the sense inputs at the CTLE's measured common mode; the other codes by superposition of the bit codes, which must meet every direct code within 0.05 mV | within 0.012 mV of an operating point at every code; midpoint 0.50 mV below the common mode at tt |
| E's time constant | -E to +E step with the two error slicers and 50 um of wire on each output; single-pole fit over 39 ns | fit error below 0.02 mV rms at tt |
| Interpolator curve | codes 0 to 16 and back to 0, three periods and a 64th each, third crossing after the code first moves ck0, 5.5 fF on each clock phase; codes 17 to 63 placed from codes 1 to 15 a quarter period a quadrant on, latency anchored on code 16 | 0.2 ps against a four-period hold, codes 0 to 16 at tt and ss (with the slicers and divider as loads); the capacitors move the steps by up to 0.13 ps at tt; the placed codes lie within 0.06 ps (tt, ff), 0.19 ps (ss_cold) and 0.29 ps (ss) of the 64-code sweep, whose later quadrants drift by as much |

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

## Cost without a shared result

Every bench now measures the blocks in its own run folder. The cache under `build/cache` (commit 64eb35e), through which the lane and model benches shared one characterisation a corner, is removed from `benches/characterise.sh`, together with its key, lock and copy-out.

Two changes to the slicer searches keep every figure and cut the work of the searches a little:

- Every search deck carries `.option noopiter`. The direct Newton attempt at the operating point failed in every deck before gmin stepping took over, so skipping it saves about 100 of 270 operating-point iterations a deck. A trip deck at tt takes 531 iterations instead of 632 (165 instead of 266 at the operating point, 366 in the transient over 119 time points), and one at ff 651 instead of 751.
- The settle and decide searches share one deck a round (`sensitivity1` to `sensitivity8`) instead of two, 27 decks a corner instead of 35. At ff one shared deck took 883 iterations and the two separate decks 880 each, so the sharing only saves the decks' fixed costs. Without `noopiter` the shared deck's operating point falls back to source stepping (2,516 iterations at tt).

### Runs

Before is the base set (main at 637493d), run as

    signoff sim signoff/lane.toml model --corner tt,ss,ss_cold,ff -j 4 --out /work/scratch/model_base

and after is this bench, run from the worktree's root one corner at a time, two corners at once, as

    signoff sim signoff/lane.toml model --corner C -j 1 --out build/signoff/char2_C

Both sets ran while other designers' benches loaded the machine (load average 9 to 12 on 8 cores), so every deck took about twice its time on a quiet machine (compare the tables under CPU time above). The figures are the sums of each run's `deck_times.txt` (user plus system CPU seconds), which the bench prints as `cpu_seconds`. All figures are from the schematic.

| Corner | Decks before / after | Pulses (s) | DAC curve and E step (s) | Trip points (s) | Sampling instant (s) | Settle and decide (s) | Interpolator sweep (s) | All decks before (s) | All decks after (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 35 / 27 | 19.5 / 25.6 | 15.1 / 17.4 | 166.0 / 168.5 | 25.2 / 20.7 | 54.6 / 41.0 | 159.8 / 161.2 | 440.2 | 434.4 |
| ss | 35 / 27 | 21.5 / 20.1 | 9.3 / 10.3 | 164.1 / 155.4 | 21.5 / 16.6 | 57.6 / 38.8 | 161.4 / 167.3 | 435.2 | 408.5 |
| ss_cold | 35 / 27 | 21.7 / 23.5 | 24.2 / 28.1 | 252.5 / 161.5 | 18.6 / 18.8 | 51.8 / 48.2 | 182.8 / 159.6 | 551.5 | 439.7 |
| ff | 35 / 27 | 19.8 / 19.9 | 11.9 / 11.5 | 233.8 / 193.1 | 22.8 / 16.4 | 60.2 / 60.1 | 173.2 / 184.5 | 521.8 | 485.5 |

Under this load the characterisation still costs 408 to 486 CPU seconds a corner, far over the 240 s aim. The differences between the two sets lie mostly within the load's scatter (the pulse decks, which did not change, moved by up to 31%). The interpolator sweep and the trip searches take about 35% of the time each.

### Figures

`model.params` is byte for byte the same as before at tt, ss_cold and ff. At ss one figure moved: the upper data slicer's offset, by 0.016 mV, one step of the decide search's last bracket. The model (`build/bin/model --params model.params --no-lane`, run by the bench at +-200 ppm, noise 1 mV, jitter 0.5 ps, seed 1736012389) gives the same counts from both files:

| Corner | Errors at +200 ppm, before / after | Errors at -200 ppm, before / after |
|---|---|---|
| tt | 174 / 174 | 208 / 208 |
| ss | 1 / 1 | 0 / 0 |
| ss_cold | 53 / 53 | 0 / 0 |
| ff | 3,879 / 3,879 | 4,412 / 4,412 |

Every run locked at both offsets and checked 10,000,064 bits. The parameter files were compared entry by entry with

    awk -f pdiff.awk BASE/model.params NEW/model.params

where `pdiff.awk` prints the largest absolute difference of every list of values (kept in `build/diag`, not in the project).

### Attempts that were dropped

Each of these was run by hand with `ngspice -b` on copies of run-folder decks in `build/diag`, with `rusage all` in the control block, except the seven-round trip, which ran the whole model bench from a copy of the worktree (`signoff sim signoff/lane.toml model --corner C -j 1 --out build/signoff/r7_C`). The two-period sweeps took their sources from `build/bin/pi_curve sources --codes 64 --first 1.04e-9 --hold 251.953125e-12 --vdd V --out pi_codes.inc` and their curve from `pi_curve curve` with the bench's other options. Gmin and source stepping settings other than `noopiter` were also tried on the trip deck's operating point: with `gminsteps=0` it took 200 iterations (source stepping) and with `gminsteps=3` 215, against 165.

| Attempt | Cost | What it did to the figures | Why it was dropped |
|---|---|---|---|
| Operating point solved once in its own deck, and given to every round as `.nodeset` | 4 iterations at the operating point instead of 266; a tt trip deck took 15.1 s of analysis instead of 25.8 s | identical at tt | At ff every trip deck stopped at the first clock edge ("timestep too small" at 150 ps, node `xhi_0.xslicer.s`), also with `.ic` in place of `.nodeset`. The retry with `tran 2p` passed, but each failed attempt cost about 41 s. |
| Clock phase sources as expressions of time, without breakpoints (codes 0 to 5, 3.3 ns at tt) | 699 time points instead of 1,321, 10.7 s instead of 17.5 s | crossings of ck0 and ck180 moved by -0.06 to +0.53 ps | The steps would move by up to half a ps. |
| Two periods and a 64th a code in the interpolator sweep | 135.6 s (tt) and 141.0 s (ff) instead of 161.2 s and 184.5 s | tt: the curve fails its own check (a chosen crossing 2.15 ps from settled); ff: worst gap 1.15 ps against 0.08 ps, steps moved by up to 1.3 ps | The second crossing after a step has not settled at tt or ff. |
| Seven trip rounds instead of eight (tt and ff, `build/diag/r7`, a copy of the worktree with `trip_rounds=7`) | trip decks 151.4 s (tt) and 172.3 s (ff) against 168.5 s and 193.1 s, within the load's scatter | trip points moved by up to 0.377 mV (hi_63), settle and decide levels by up to 0.023 mV, sampling instants by 0.17 ps; model errors 249 and 316 at tt (against 174 and 208), 3,450 and 4,572 at ff (against 3,879 and 4,412) | The sampling-instant search centres on the trip point, so a coarser trip point moves the sampling instant and with it the model's error counts. |
| One slicer a deck instead of 33 (ff) | 484 transient iterations over 122 time points, as with 33 slicers | none | The iterations a time point belong to every slicer, so splitting saves nothing. |

The operating point that `.nodeset` reaches differs from the one gmin stepping reaches by up to 42 uV at the slicers' tail nodes, which sit between devices that are off while the clock is low. The operating point with `noopiter` differs by as much and passes at ff, so the nodeset's own handling, not the size of the difference, stops the run. This was not pursued further.

A 1 ps step reference of the same 3.3 ns clock deck puts the bench's ck0 crossings 0.29 to 0.61 ps late (mean 0.50 ps) and those without breakpoints 0.49 to 1.02 ps late. The 5 ps step of the interpolator sweep therefore carries about 0.3 ps of spread in its crossings, which is of the size that moves the model's error count by a factor of two.

### Where the time goes

A trip deck runs 33 slicers over two clock cycles, and every slicer is 26 devices and a trim DAC of 62. At tt each Newton iteration costs about 31 ms, almost all of it in loading the FinFET models, and a deck takes about 530 iterations; at ff the transient needs four iterations a time point instead of three. The eight rounds of bisection on a bracket of 100 mV (up to 193 mV at trim code 31) are what leave the trip points within 0.2 to 0.4 mV. The interpolator sweep holds 64 codes for three periods each over 25.9 ns with 466 devices, and its time points come from the 5 ps step limit and the phase sources' corners. Neither can be shortened without changing what it measures, as the table above shows, so the remaining choices are fewer trip rounds (each round is an eighth of the trip searches) or a faster machine for these benches.

## Second cut of the cost

The threshold DAC deck now solves 13 operating points instead of 128. Each R-2R ladder is linear in its code, so the bench measures both ladders at code 0 and at every single bit and builds the other codes by superposition (`blocks dac`, `read_dac_curve` in `meas/characterise.cpp`). It also measures the full codes (D 63, E 127) and the working codes (D, +E and -E), keeps their direct values and fails if one of them lies more than 0.05 mV from superposition in its differential output. Each operating point sets E's pins to code k and D's to k, or to 63 once E's sign bit is set, as the 128-point deck did, so the 13 operating points are the same circuits as before and give the same values to the last printed digit. The slicer searches therefore see the same reference pairs.

Superposition was checked against the 128-point curves of the base set (`/work/scratch/model_base/spec/model/C/dac_curve.log`):

| Corner | Worst differential error, D / E (mV) | Worst single-ended error, vep / ven (mV) |
|---|---|---|
| tt | 0.005 / 0.006 | 0.086 / 0.086 |
| ss | 0.012 / 0.010 | 0.142 / 0.140 |
| ss_cold | 0.004 / 0.005 | 0.083 / 0.082 |
| ff | 0.004 / 0.004 | 0.057 / 0.057 |

The single-ended values move with the common-mode loop, so they are taken only at the measured codes, where the searches read them. The model reads only the differential tables (`dac_d_mv`, `dac_e_mv`).

A search whose deck stops on a too-small step at the first clock edge and passes with `tran 2p` now keeps `tran 2p` for its later rounds. The failed attempt costs about twice the finer run, so this only limits the cost of a corner where the failure repeats. No run below needed the finer step.

### Runs

Before is the bench at main's head (f86495b, `build/signoff/char2_C`, the last table of "Cost without a shared result"), and after is this bench, each run from the worktree's root one corner at a time, two corners at once, as

    signoff sim signoff/lane.toml model --corner C -j 1 --out build/signoff/char3_C

Other designers' benches loaded the machine (load average 9 to 11 on 8 cores). The figures are the sums of each run's `deck_times.txt`. All figures are from the schematic.

| Corner | Pulses (s) | DAC curve (s) | DAC curve and E step (s) | Trip points (s) | Sampling instant (s) | Settle and decide (s) | Interpolator sweep (s) | All decks before / after (s) |
|---|---|---|---|---|---|---|---|---|
| tt | 25.6 / 18.8 | 12.2 / 0.9 | 17.4 / 4.5 | 168.5 / 147.7 | 20.7 / 17.9 | 41.0 / 51.3 | 161.2 / 181.5 | 434.4 / 421.7 |
| ss | 20.1 / 21.5 | 5.8 / 0.7 | 10.3 / 6.9 | 155.4 / 125.9 | 16.6 / 12.2 | 38.8 / 30.9 | 167.3 / 132.4 | 408.5 / 329.8 |
| ss_cold | 23.5 / 25.3 | 24.1 / 3.3 | 28.1 / 9.2 | 161.5 / 124.6 | 18.8 / 13.2 | 48.2 / 40.1 | 159.6 / 134.8 | 439.7 / 347.2 |
| ff | 19.9 / 18.8 | 7.5 / 0.7 | 11.5 / 4.2 | 193.1 / 163.2 | 16.4 / 24.3 | 60.1 / 72.3 | 184.5 / 167.1 | 485.5 / 449.9 |

Only the DAC curve changed. It saves 5 to 21 s a corner; every other difference, up to 21% on decks that did not change, is the machine's load. The characterisation still costs 330 to 450 CPU seconds a corner under this load, over the 240 s aim.

### Figures

Every figure of `model.params` is the same as before at every corner except the DAC tables, which move by up to 0.006 mV at tt, 0.012 mV at ss, 0.005 mV at ss_cold and 0.004 mV at ff. The headline gains `dac_superposition_error_mv` (0.005, 0.008, 0.003 and 0.002 mV). The model bench's counts, with the model at main's head (which differs from the one of the base set) and the base set's parameters run by hand as `build/bin/model --params model.params --no-lane` in `build/diag/model_C`:

| Corner | Errors at +200 / -200 ppm, base parameters | This bench |
|---|---|---|
| tt | 22 / 16 | 28 / 21 |
| ss | 1 / 0 | 1 / 0 |
| ss_cold | 53 / 0 | 53 / 0 |
| ff | 3,879 / 4,412 | 3,860 / 4,457 |

Every run locked at both offsets and checked 10,000,064 bits. The tt counts moved with DAC tables that moved by 0.006 mV, which shows again that the model's error count cannot rank a measurement's accuracy.

### Attempts that were dropped

**Fewer slicers in the trip decks.** The upper data slicer and the error slicer are the same circuit with the same trim DAC, so the error slicer's trim curve was built from the upper one's full curve, scaled on each sign by a gain and an intercept through the error slicer's own codes +-4 and +-31, and checked at +-16 (the run would fail above 3 mV). The trip decks then carried 25 slicers instead of 33 (error slicer at codes 0, 4, 16, 31, 36, 48 and 63). It was run as `signoff sim signoff/lane.toml model --corner tt -j 1 --out build/signoff/char3a_tt` at commit f54cdc0, and at ff as `... --corner ff -j 1 --out build/signoff/char3b_ff` at commit d96ac89, which keeps the finer step after a failure. The ff run stopped after its settle and decide searches because the script was edited while it ran, so it gives trip points and their cost only.

| Figure | tt | ff |
|---|---|---|
| Trip decks, 8 rounds (s) | 100.2, against 168.5 | 227.7, against 193.1 |
| Trip points against the 33-slicer deck | the same to the last digit | -2.31 to +3.77 mV (every round ran at `tran 2p`) |
| Error slicer's trim table against the direct curve | up to 0.54 mV (code 10), 0.23 mV rms | |
| Model errors at +200 / -200 ppm, base parameters against these | 22 / 16 against 10 / 6 | |

At ff every round's deck stopped at the first clock edge ("timestep too small" at 150 ps, node `xhi_0.xslicer.s`), as the nodeset attempt did, after 35 to 42 CPU seconds, and passed with `tran 2p`. The finer step moved the ff trip points by about 1 mV at code 0 and by up to 3.8 mV at code -31, far beyond the searches' 0.2 to 0.4 mV, and the trip decks cost more than before. Six changes to the ff deck were tried by hand on copies of its round decks (`build/diag/ff`, `ngspice -b`):

| Change to the 25-slicer ff deck | Result |
|---|---|
| Slicers in the 33-slicer deck's order | stops at 150 ps |
| `.option method=gear` | stops at 150 ps |
| `.option rshunt=1e12` | stops at 150 ps |
| Largest step 4 ps | passes (15.0 s), but at tt 10 of the 25 last-round decisions differ from those of 5 ps and of 2 ps, which agree with each other |
| Breakpoints every 1 ps over the first clock edge | passes, with the same decisions as `tran 2p` at ff and as 5 ps at tt, but 189 time points against 119 at tt (2.5 ps spacing: 146) |
| Without `noopiter` | passes (17.8 s), and gives back the 100 operating-point iterations that `noopiter` saves |

None of these leaves the figures in place at a lower cost, so the trip decks keep 33 slicers. The scaled curve itself would hold: built from the base set's trip points, it lies within 0.74 mV of every directly measured code at every corner, the error tables move by up to 0.74 mV (0.28 mV rms), and the model gives 1 / 0 errors at ss (base 1 / 0), 0 / 0 at ss_cold (base 53 / 0) and 3,774 / 4,461 at ff (base 3,879 / 4,412). That preview was made with `build/bin/blocks params` on copies of the base run folders and `build/bin/model --params model.params --no-lane`.

**One DC sweep of a code source.** A source swept from 0 to 127 in steps of 1 drove the pins through B sources (bit b is `floor((code + 0.5) / 2^b) - 2 floor((code + 0.5) / 2^(b+1))`). The sweep's continuation failed at every code and fell back to gmin stepping, so it took 21.8 s against 12.1 s for the 128 operating points at tt; with `.option itl2=200` it took 38.1 s and with `rshunt=1e12` 51.0 s.

**The operating point once per search.** Every round of a search solves its own operating point (165 of about 530 iterations in a trip deck), because each round's set level differs. Reusing it failed at ff in the first round of attempts (`.nodeset`, above), and the ff deck's sensitivity to the operating point shown in the table above leaves no safe way to share it.

The ff trip decks sit close to the first-edge failure: removing slicers, reordering or changing the operating point's solution moves a deck across it. Since removing slicers left every trip point at tt in place, the 2 ps runs suggest that the ff trip points depend on the time step by about 1 mV, which the bench's stated 0.2 to 0.4 mV does not include. At tt 5 ps and 2 ps gave the same decisions in the one deck compared.

## Interpolator curve from one quadrant

The interpolator's four quadrants use the same sixteen units, and they differ only in which buffer (I or Q) and which sign pair carry them, so code 16q + k lies q quarter periods after code k. The clock deck therefore sweeps codes 0 to 16 and back to code 0 (17 codes, 8.2 ns instead of 25.9 ns), and `pi_curve curve --turn 64` places codes 16 to 63 from codes 0 to 15 a quarter period a quadrant on. The measured code 16 anchors the latency in place of the return to code 0, because the jump of a quarter period back to code 0 does not settle within its three-period hold: with that anchor the first run at tt chose a latency one period late (278.25 ps against 153 ps), a chosen crossing lay 1.38 ps from the one before it, and the steps moved by up to 0.40 ps from the 64-code sweep. The jump is left out of the settling figures, and the run fails if code 16 lies more than 0.5 ps from code 0 a quarter period on (`pi_quadrant_error_ps`, also given as `pi_return_error_ps`). The tool now also prints the span of latencies that pick the same crossings (`pi_latency_low_ps`, `pi_latency_high_ps`), of which `pi_latency_ps` is the middle.

The 64-code sweep of the round-6 CI run (`runs/signoff_ci_round6.md`) is the reference at every corner. The bench's figures are deterministic: the model bench at tt, rerun at commit b160424, wrote the same `model.params` byte for byte and printed the same rows.

### Runs

Before is the round-6 CI run and the bench at b160424, rerun on this machine. After is this bench. Every run was

    /usr/bin/time -f "cpu %U+%S s wall %e s" signoff sim signoff/lane.toml BENCH --corner C -j 1 --out /work/scratch/char/RUN

from a copy of the worktree, two runs at a time while other designers' benches loaded the machine (load average 8 to 11 on 8 cores, about the load of the CI run). Deck times are the sums of each run's `deck_times.txt`, and the bench times are user plus system CPU from `/usr/bin/time`. All figures are from the schematic, except the model's rows and the lane's model eye width.

| Bench, corner | Run | Characterisation decks (s) | Of which the clock deck (s) | Whole bench (s) |
|---|---|---|---|---|
| model, tt | CI run | 447.3 | 207.2 | |
| model, tt | before, rerun | 543.9 | 234.0 | 582.7 |
| model, tt | after | 364.4 | 49.9 | 392.5 |
| model, ff | CI run | 519.4 | 206.1 | |
| model, ff | after | 388.0 | 66.3 | 423.5 |
| model, tt | after, final tree | 436.9 | 82.7 | 482.0 |
| model, ss | CI run | 428.8 | 200.5 | |
| model, ss | after, final tree | 403.6 | 86.3 | 451.8 |
| model, ss_cold | CI run | 460.2 | 203.9 | |
| model, ss_cold | after | 371.7 | 78.9 | 415.3 |
| lane, tt | CI run | 533.0 | 195.4 | 846 |
| lane, tt | before, rerun | 536.4 | 236.8 | 954.8 |
| lane, tt | after | 343.7 | 70.4 | 760.6 |
| lane, ff | CI run | 607.8 | 222.1 | 978 |
| lane, ff | after | 389.0 | 74.0 | 872.1 |
| lane, ss_cold | CI run | 537.0 | 208.3 | 834 |
| lane, ss_cold | after | 359.3 | 68.7 | 783.0 |

The two tt runs after the change did the same work (the same `model.params` byte for byte) and took 392.5 and 482.0 s, which shows the load's scatter. The CI run's whole-bench figures for the lane are its own log line (14.1, 16.3 and 13.9 CPU-minutes); the CI run gives none for the model bench. The clock deck now costs 50 to 87 s against 195 to 237 s, and the characterisation 344 to 437 s against 429 to 608 s. The other decks did not change, and their times moved only with the load (trip decks 185 to 210 s at tt in the reruns against 159 s in the CI run).

The characterisation stays above 200 CPU-s a corner at this load. The trip searches (about 160 to 210 s) and the settle and decide searches (about 40 to 75 s) now take most of it. On a lightly loaded machine the same decks took about 0.4 times as long (190.2 s at tt in the first table under "CPU time" above, 82.3 s of it in the 64-code clock deck), and the characterisation would then come to about 135 s at tt. That figure is estimated from that table, not measured. The model bench's patience in `signoff/lane.toml` is now 29 minutes, twice its worst run here (482.0 s at tt) times 1.8, and the lane bench's 53 minutes (`runs/lane_cost.md`).

### Figures

The pulses, DAC tables, trip points, sampling instants, sensitivities, offsets and trim tables are the same to the last digit as before at every corner run, because only the clock deck changed. Only `pi_phase_ps` and `ck180_delay_ps` differ in `model.params`.

| Figure | tt before / after | ff before / after | ss_cold before / after |
|---|---|---|---|
| Codes 0 to 15 against the 64-code sweep (ps) | 0.000 | 0.000 | 0.000 |
| Codes 16 to 63, placed, largest difference (ps) | 0.054 | 0.056 | 0.191 |
| Steps, largest / rms difference (ps) | 0.041 / 0.011 | 0.026 / 0.009 | 0.061 / 0.020 |
| Smallest step (ps) | 1.282 / 1.288 | 0.883 / 0.892 | 1.489 / 1.489 |
| Largest step (ps) | 2.781 / 2.762 | 3.662 / 3.662 | 2.866 / 2.841 |
| ck180 delay (ps) | -1.676 / -1.674 | -1.212 / -1.207 | -1.962 / -2.003 |
| Settled error, worst gap (ps) | 0.174, 0.353 / 0.191, 0.340 | 0.037, 0.078 / 0.037, 0.078 | 0.135, 0.294 / 0.120, 0.280 |
| Return error before / quadrant error after (ps) | -0.032 / 0.007 | 0.008 / 0.007 | -0.021 / -0.051 |
| Latency (ps), after with its span | 153 / 153 (153 to 153) | 387.5 / 314 (268 to 360) | 295.5 / 217.75 (172 to 263.5) |

At ss, run once more at the end with the final tree, codes 0 to 15 again match the 64-code sweep exactly, the placed codes lie within 0.292 ps of it and the steps within 0.163 ps (the step into the next quadrant, 2.937 ps against 3.021 ps), code 16 lies 0.160 ps from code 0 a quarter period on, the latency is 238.75 ps as before (span 177.5 to 300 ps), and the ck180 delay reads -2.422 ps against -2.404 ps. The model's rows there: 0 and 1 errors as before, ber 17.16 against 15.42, eyescan_agreement 39.7% against 49.8%.

The 64-code sweep's later quadrants drift from its first by up to 0.19 ps at ss_cold and 0.29 ps at ss (codes 32 to 35 read 0.13 to 0.29 ps early at ss), and its last step, back to code 0, takes that drift up (2.79 ps at ss against 2.59 to 2.62 ps for the same step in the other quadrants). Every quadrant repeats the same steps within 0.06 ps, so the placed quadrants differ from the long sweep by its drift, within the curve's 0.2 ps accuracy. The model does not read the latency. It is the middle of the latencies that pick the same crossings, and with 17 codes that span is wider: at ff and ss_cold the 64-code sweep's latency lies 27.5 and 32 ps above the new span, while the chosen crossings of codes 0 to 15 are the same. At ff the 64-code sweep, rerun by hand with this `pi_curve` on a copy of the CI run's clock deck (`ngspice -b clock.sp`, 258.5 CPU-s, then `pi_curve curve --codes 64` with the bench's other options), gives the CI run's curve and figures to the last digit, and its span of equal latencies is the single value 387.5 ps. Both latencies give codes 0 to 15 the same phases to the printed 0.001 ps. A change of 73.5 ps moves some codes' chosen crossing by one period, to a crossing with the same settled phase, and the cost between them differs by hundredths of a ps, so the latency is defined only to within such a step. Only the headline prints it.

The model bench's rows, from the model with the Verilated logic on each run's own `model.params` (noise 1 mV, jitter 0.5 ps, seed 1736012389, +-200 ppm):

| Row | tt before / after | ff before / after | ss_cold before / after |
|---|---|---|---|
| model_lock_plus, model_lock_minus | 1, 1 / 1, 1 | 1, 1 / 1, 1 | 1, 1 / 1, 1 |
| model_errors_plus | 0 / 1 | 3,140 / 3,168 | 0 / 0 |
| model_errors_minus | 1 / 0 | 2,108 / 2,097 | 0 / 0 |
| model_bits_plus, model_bits_minus (10^6) | 12.251, 12.252 / 12.251, 12.252 | 12.251, 12.252 / 12.253, 12.252 | 12.252, 12.253 / 12.251, 12.251 |
| model_ppm | 200 / 200 | 200 / 200 | 200 / 200 |
| eyescan_agreement (%) | 60.41 / 60.41 | 72.38 / 53.97 | 44.03 / 49.12 |
| ber (-log10) | 7.557 / 7.560 | 3.585 / 3.588 | 19.74 / 23.84 |

The curve moved by at most 0.06 ps at tt and ff, and the rows still moved. At tt the one error in 1.2 x 10^7 bits changed sides, so model_errors_plus now misses and model_errors_minus is met, the reverse of before. The eye scan counts its width in whole interpolator codes (1/64 UI), and at ff the -200 ppm scan now reads 10 codes against 6; its row misses by 54% against 72%. As recorded under "Model rows" above, the model's counts move by a factor of two with a few tenths of a ps in the curve, so they cannot rank these curves; neither curve is the more accurate by these rows.

The lane bench's figures are the same to the last digit at tt, ff and ss_cold as in the CI run, and so are its trained codes:

| Lane figure | tt | ff | ss_cold |
|---|---|---|---|
| Errors in compared bits | 0 in 128 | 0 in 136 | 0 in 128 |
| Eye height (mV), width (UI) | 66.482, 0.55018 | 49.015, 0.36929 | 91.912, 0.65173 |
| Energy (pJ/bit) | 0.12835 | 0.14848 | 0.10707 |
| Model eye width error (%) | 1.54 | 4.03 | 1.36 |
| Crosstalk loss, model (%) | 92.178 | 105.36 | 88.198 |
| Pad mean (mV) | -0.273 | -0.33 | -0.221 |
| Codes (CTLE, PI, D, E), trims (hi, lo, err) | 2, 15, 20, 40; -1, 1, -1 | 3, 20, 18, 36; -1, 1, -2 | 2, 6, 26, 52; -1, 1, -1 |

The lane's training reads the same curve to within its code steps, and picks the same codes from either.

### Attempts that were dropped

**Searches resumed from a saved state.** A trip or sensitivity search drives every round the same way until its test level's ramp begins 227.5 ps into the run, because the set level depends only on the site. One deck a search ran the operating point and the first clock edge, stopped with `stop when time > 222.5p` and saved its state with `snsave`, and every round loaded its own circuit and that state with `snload`, resumed, and had the start's points put in front of its wave. It was run as the model bench at tt and ff (`/work/scratch/char/c_model_C`, from a copy of the worktree with `benches/characterise.sh` of that attempt). At tt the characterisation's decks took 226.6 CPU-s against 400 s with full runs under the same load (start deck 14.8 s, rounds 7.4 to 11.1 s against 20 to 29 s), and 30 of the 33 trip points were the same; hi_0, hi_21 and lo_16 moved by one final bracket (-0.391, +0.637 and +0.578 mV). At ff 31 of the 33 trip points moved, by up to 5.3 mV, growing with the trim code (+4.5 mV at hi_31, -5.3 mV at err_63), with no round at the finer step. A hand check on the eighth trip deck of a tt run (`ngspice -b` on copies, with `rusage all`) showed that the resumed run departs from the uninterrupted one by about 1e-5 V at its first point, because the stop adds a time point, and the ff trip decks depend on their time steps by mV (see the dropped attempts of "Second cut of the cost"). Dropped; the searches run every round from time zero as before.

**Fewer trip rounds from a narrower first bracket** was weighed and not run. The first two bisection levels of the trips at codes 8 to 31 lie within 1 to 2 mV of the trip point at some corners (err_8 1.2 mV at ss, hi_31 1.9 mV at tt and ss_cold, err_21 1.0 mV at ff, from the CI run's `trip.out`), so no fixed rule reproduces the first rounds' decisions, and a new bracket gives new final brackets. The seven-round attempt above shows what that does to the sampling instants and the model's counts.

### Why the lane bench's characterisation cost more

In the CI run the lane bench's characterisation took 519 to 608 CPU-s and the model bench's 447 to 519 s, with the same decks (they differ only in their folder paths) and the same `model.params` byte for byte at every corner. The lane bench measured its blocks first, from 23:19 to about 23:30, when every bench of the sign-off run had just started, and the model bench from 23:33 to 23:43. Each small deck took 1.2 to 1.8 times as long in the lane bench, while the clock decks, which ran last (23:26 to 23:30), took about the same in both. Rerun side by side on this machine at tt at commit b160424, the two characterisations took 536.4 s (lane) and 543.9 s (model). The difference is the machine's load when each bench ran, not its work.

## Slicer-loaded pulse decks

The pulse decks now load the CTLE with its eight clocked slicers and the threshold DAC's common-mode sense, as the lane does, in place of 6 fF capacitors. With the earlier 62-device trims the four decks took 629 CPU-s at tt and 639 s at ff. With the 18-device trim (a 3-fin pair on the slicer's tail, `runs/trim.md`) each deck holds about 370 devices, of which the eight slicers with their trims are 344.

Every deck below runs under `signoff sim` or by hand with `ngspice -b` on copies of run-folder decks in `/work/scratch/cost/diag`, with `rusage all` in the control block where stated. All figures are from the schematic, except the model's rows, which come from the model with each run's own `model.params`.

### Where the time goes

`rusage all` on the tt code 0 deck (three lines, stopped at 10.31 ns):

| Figure | Value |
|---|---|
| Time points, accepted / rejected | 4,177 / 5 |
| Transient iterations | 15,182 (3.6 a point) |
| Analysis time (s) | 72.5 |
| Of which device load (s) | 59.9 |
| Factor and solve (s) | 6.0 |

The 2.5 ps step cap sets the time points (10.31 ns / 2.5 ps = 4,125), and the slicers' devices take most of the load time. A deck's cost therefore follows its length and its device count, not its tolerances.

### Two lines a deck

The channel is mirror-symmetric, so neighbour 2's pulse is neighbour 1's. Each deck now launches only the victim and neighbour 1 (`blocks pulse-drive --lines 2`), holds neighbour 2's far-end sources at their idle 0.35 V, and stops with neighbour 1's last sample, 48 UI after its launch (6.81 ns instead of 10.31 ns, `--span-ui 48`), because no later launch needs the quiet window after it. The tool prints neighbour 1's launch for neighbour 2, so `pulses` cuts the same samples for both names and the parameter file keeps all three lines.

The run up to neighbour 1's window is the same circuit with the same sources and the same 2.5 ps cap, so the victim's and neighbour 1's pulses are identical to the three-line deck's to the last printed digit (checked at tt and ff). Only neighbour 2 moves, by the difference between the two neighbours in the three-line decks. That difference was measured once at every corner from three-line decks with the present circuits (tt and ff from the model bench's base runs, ss and ss_cold by hand from copies of the tt decks with each corner's header):

| Corner | Largest difference between the two neighbours' pulses, codes 0 / 1 / 2 / 3 (mV) | Neighbour 1's peak, code 0 / 3 (mV) |
|---|---|---|
| tt | 0.340 / 0.201 / 0.258 / 0.325 | 3.76 / 9.12 |
| ss | 0.210 / 0.209 / 0.199 / 0.177 | 3.89 / 8.47 |
| ss_cold | 0.266 / 0.252 / 0.246 / 0.242 | 4.07 / 10.22 |
| ff | 0.266 / 0.233 / 0.236 / 0.248 | 3.72 / 9.08 |

Every difference lies within the pulses' 0.45 mV. It is larger than the 0.12 mV of the capacitor-loaded decks because the slicers' kickback depends on their decisions, and the zero slicers decide on the residual near 0 V, so the periodic baseline does not remove all of it. Over the second half of each window the two neighbours' lines and the victim's each carry about 0.2 to 0.3 mV of it.

### Runs

Before is the tree at 77d0059 (leaner trim, three lines), after is this bench (two lines), each run as

    /usr/bin/time -f "cpu %U+%S s wall %e s" signoff sim signoff/lane.toml model --corner C -j 1 --out /work/scratch/cost/RUN

with RUN base_tt, base_ff, final_tt and final_ff. The after runs were made from a copy of the tree with this bench's files. Other benches loaded the machine throughout, and the load changed between runs: decks that did not change took 0.6 to 1.9 times as long from one run to another. The deck times therefore do not compare across runs, and the change's own saving was measured with the tt code 0 deck in both forms, run side by side (`/work/scratch/cost/diag`, `p3.sp` and `p2.sp`).

| Run | Pulses (s) | DAC curve and E step (s) | Trip points (s) | Sampling instant (s) | Settle and decide (s) | Interpolator sweep (s) | All decks (s) | Whole bench (s) |
|---|---|---|---|---|---|---|---|---|
| tt, before (`base_tt`) | 320.9 | 5.0 | 85.9 | 12.6 | 31.8 | 64.1 | 520.4 | 562.8 |
| tt, after (`final_tt`) | 221.6 | 3.5 | 78.1 | 10.8 | 29.0 | 55.9 | 398.8 | 431.5 |
| ff, before (`base_ff`) | 314.8 | 5.1 | 144.7 | 12.1 | 24.6 | 38.4 | 539.7 | 564.5 |
| ff, after (`final_ff`) | 210.0 | 3.0 | 199.6 | 22.5 | 49.7 | 66.5 | 551.4 | 584.2 |

The decks are the sums of each run's `deck_times.txt`, including the failed 5 ps attempts of the first trip and sampling-instant rounds at ff, which rerun at `tran 2p` in both runs. The whole bench is user plus system CPU from `/usr/bin/time`. The after run at ff met a heavier load than its before run (the unchanged searches took 1.4 to 2 times as long), so its total says nothing about the change.

The after runs stopped one window after neighbour 1's launch (7.06 ns). The bench now stops 250 ps earlier, at neighbour 1's last sample; rerun at tt and ff (`span_tt`, `span_ff`), it gave the same pulse files to the last digit as `final_tt` and `final_ff`, for 3.5% fewer time points in the pulse decks. The only other line of `model.params` that moved is `ctle_offset_mv` (-1.9e-8 against -2.6e-8 mV at tt), whose operating point starts from the transient's last point. The model's rows were the same at both corners.

Side by side, the tt code 0 deck in both forms:

| Deck | Time points | Transient iterations | Analysis time (s) | CPU (s) |
|---|---|---|---|---|
| Three lines (`p3.sp`), stop 10.31 ns | 4,182 | 15,182 | 93.7 | 95.3 |
| Two lines (`p2.sp`), stop 7.06 ns | 2,866 | 10,406 | 73.7 | 76.8 |

The two-line deck does 68.5% of the work of the three-line one (points and iterations alike). The CPU ratio of this pair (0.81) carries the load's scatter, while the model bench's pulse decks at tt, run under about the same load (the unchanged interpolator sweep took 64.1 s and 55.9 s), took 221.6 s against 320.9 s (0.69). The two-line decks therefore save about 100 CPU-s a characterisation at tt and ff under this machine's usual load.

### Figures

`model.params` of each after run differs from its before run only in the four `pulse_neighbour2_ctle*_mv` lines, by the differences in the table above. Every other line, the trip points and the headline figures are the same to the last digit at tt and ff.

| Row | tt before / after | ff before / after |
|---|---|---|
| model_lock_plus, model_lock_minus | 1, 1 / 1, 1 | 1, 1 / 1, 1 |
| model_errors_plus | 0 / 0 | 3 / 4 |
| model_errors_minus | 0 / 0 | 13 / 16 |
| model_bits_plus, model_bits_minus (10^6) | 12.252, 12.251 / 12.252, 12.252 | 12.252, 12.251 / 12.252, 12.252 |
| model_ppm | 200 / 200 | 200 / 200 |
| eyescan_agreement (%) | 33.33 / 29.22 | 51.39 / 50.04 |
| ber (-log10) | 35.74 / 44.93 | 7.85 / 8.18 |
| trim_centre (codes) | 2 / 2 | 2 / 2 |

Only the neighbours' pulses moved, by at most 0.34 mV on a sample, and the model's rows moved with them. As recorded under "Model rows", the model's counts move by a factor of two with changes of this size, so they do not rank the two forms.

### Cost in CI

The CI run at commit 823bbb3 (102.8 CPU-minutes, `runs/signoff_ci_round7.md`) ran the characterisation nine times (the lane and model benches at four corners, and the model bench once more in the slicer_pair_fins fault) with the 62-device trims and capacitor-loaded pulse decks. Its decks, from that run's `deck_times.txt`, took 3,345 CPU-s in all, 31 to 39 s of each in the pulse decks and 190 to 234 s in the trip decks.

The estimate below takes each corner's characterisation from the after runs above, whose unchanged interpolator sweep took about as long as the CI run's (44 to 68 s). ss and ss_cold were not run through the bench with the new trim and pulse decks; their figures are the CI run's decks with the pulse decks replaced by 220 s and the trip, sampling-instant and settle-and-decide decks scaled by their tt ratios after to CI (0.37, 0.72 and 0.71).

| Characterisation | CI run (s) | Estimate now (s) |
|---|---|---|
| tt, model, lane and fault | 361.5, 363.9, 369.6 | 399 each |
| ss, model and lane | 344.7, 364.1 | about 390 each |
| ss_cold, model and lane | 355.1, 381.1 | about 400 each |
| ff, model and lane | 410.6, 394.7 | 440 (from `base_ff`) to 551 (`final_ff`) each |
| All nine | 3,345 | 3,650 to 3,870 |

CI would then take about 108 to 112 CPU-minutes, 5 to 9 more than the CI run, and about one minute less with the earlier stop of the pulse decks (about 7 s a characterisation). With three-line decks it would take about 15 CPU-minutes more. The leaner trim pays for part of the slicer-loaded decks (the tt trip decks take 78 s against 209 s in the CI run), but at ff every trip round still reruns at `tran 2p` after the first round stops at the first clock edge, and those decks take 145 to 200 s. The estimate carries the load's scatter of up to a third, and it is not a measured CI run.

### Attempts that were dropped

**A looser relative tolerance.** The three-line tt code 0 deck with `.option reltol=3e-3` took 14,579 transient iterations against 15,182 (4% fewer) and 77.7 s of analysis against 72.5 s, within the load's scatter. It moved the lines by up to 0.24 mV and the derived figures more (residual 0.56 mV, opening 1.12 mV, outer phase one sample), for no saving.

**Gear integration.** The two-line tt code 0 deck with `.option method=gear` took 2,870 time points and 10,557 iterations, as the trapezoidal rule does (2,866 and 10,406), because the step cap sets the points. It moved the victim's pulse by up to 0.41 mV, its residual by 0.99 mV and its opening by 2.06 mV. Dropped.

**Fewer knots in the trim curve.** The trim's ladders step its pair's gates by equal voltages, so the curve is nearly straight, and the trip decks could measure the upper data and error slicers at magnitudes 0, 8 and 31 of each sign and the two check codes only (17 slicers a deck instead of 33). Rebuilt from the base runs' trip points, the three-knot tables lie within 0.21 and 0.34 mV (hi, err) of the seven-knot tables at tt and within 0.22 and 0.21 mV at ff. It was run with the two-line pulses as `new_tt` and `new_ff` in `/work/scratch/cost`. At tt every common trip point stayed the same to the last digit, the tables moved by up to 0.34 mV and the largest trim step from 2.161 to 2.313 mV, and the trip decks took 25.1 s against 85.9 s (in a run under a lighter load). At ff the 33-slicer trip decks stop on a too-small step at the first clock edge and rerun every round at `tran 2p`, while the 17-slicer decks passed at 5 ps, so the ff trip points moved by up to 3.2 mV (hi_21), the trim tables by up to 2.0 mV, the error slicer's sampling instant from 2.72 to 4.52 ps and the offsets by up to 0.78 mV, and the model counted 168 and 143 errors against 3 and 13. This is the ff decks' dependence on the time step recorded under "Second cut of the cost". Dropped; the trip decks keep 33 slicers.

### Not run

No change to the slicer netlist was made in these decks. The eight trims at code 0 carry 128 static devices (inverters and switches that only hold the pair's gates), a third of each deck's devices, and a stand-in for them would cut the decks by about a third, but the decks would then no longer load the CTLE with the lane's slicers. `trtol` and `chgtol` were not tried, because the step cap, not the truncation error, sets the time points.
