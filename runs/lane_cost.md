# Lane start-up and cost

The lane's clocked domain (interpolator, converter, clock buffers, slicers with their trims, decoders, dividers and demultiplexers) runs from its own supply pin, vddc. The bench ramps vddc from 0 V to the corner's supply over the first 100 ps through 0.1 Ω, while the front end (pads, termination, bias, CTLE and threshold DAC) stays on vdd at its DC state. At the operating point every clocked node sits at 0 V, so the cross-coupled pairs and dynamic nodes need no shunt resistors. Every lane deck now runs under KLU with no `rshunt` and no fallback to the default solver. The domains meet only at gates and at the bias block's ipi current, which flows into the interpolator's NMOS mirror. At the operating point, with vddc at 0 V, 16 pA (tt) and 6 pA (ss_cold) flow from the front end into the clocked supply, so no junction between the domains conducts.

The bench's I and Q clock drivers hang from the clocked supply (0.3 V swing below it, 50 Ω per side). Drivers fixed at a 0.45 V common mode left 0.45 V on the interpolator's 30 fF input couplings, which settle through about 14 kΩ (1.7 ns at tt), so ck0 started only after about 0.6 ns and the clock curve read codes 8 and 16 39 ps and 11 ps off. With the drivers on the clocked supply the couplings start near their final state. The interpolator's code retiming and the converter's input coupling (20 fF, 20 kΩ) still need about 1 ns after the ramp, during which ck0's period is about 146 ps, so the clock curve holds its first code 1 ns longer. The main deck compares no bit before 4 ns.

## Cost

All figures are CPU time on this machine. The whole bench's time is `/usr/bin/time -v` around `signoff sim signoff/lane.toml lane --corner C`, run in a fresh clone, and each deck's time, points and iterations come from ngspice's `rusage all`, which the bench now runs after every analysis and summarises in its log.

### Whole bench

| Corner | Before (CPU min) | After (CPU min) | Main deck after: time points, iterations, CPU s |
|---|---|---|---|
| tt | 32.9 | 13.8 | 5,273, 20,358, 613 |
| ss | no operating point | 10.9 | 5,273, 18,793, 474 |
| ss_cold | no operating point | 13.8 | 5,270, 19,819, 623 |
| ff | over 30 (main deck alone, default solver) | 16.2 | 5,322, 24,530, 754 |

Before, at tt, the front-end runs took about 40 s each (five runs at a 1 ps cap), the clock curve about 210 s and the main deck about 26 minutes. After, the front-end runs take 15 to 29 s each at a 2 ps cap, and the clock curve 81 to 107 s at a 5 ps cap.

### Main deck cut to 3 ns (tt, KLU)

Each deck is the bench's main deck with the codes of the tt run (CTLE 3, PI 12, D 21, E 44) and `tran 1p 3n 0 TMAX` followed by `rusage all`, run as `ngspice -b DECK.sp`.

| Deck | Operating point | OP (s) | Time points | Rejected | Iterations (transient) | Load (s) | Transient (s) | Total (s) |
|---|---|---|---|---|---|---|---|---|
| shunts, 1 ps cap (before) | source stepping after gmin stepping failed | 79.7 | 3,557 | 0 | 14,240 (11,036) | 274.9 | 311.9 | 391.6 |
| ramped vddc, 1 ps cap | dynamic gmin stepping | 5.7 | 3,560 | 0 | 11,237 (10,988) | 257.2 | 293.7 | 299.4 |
| ramped vddc, 5 ps cap | dynamic gmin stepping | 5.9 | 1,214 | 1 | 4,722 (4,473) | 121.4 | 136.3 | 142.2 |
| ramped vddc, 10 ps cap | dynamic gmin stepping | 8.7 | 1,104 | 10 | 4,580 (4,331) | 122.0 | 137.0 | 145.7 |

Device load is about 88% of the time in every case. The ramped start removes 74 s of operating point, and the 5 ps cap halves the time points. A 10 ps cap gains nothing more, because the stimulus's breakpoints and the truncation-error control already set an average step of 2.5 ps. The operating point of the full main deck with the ramped start takes 4.8 s (ss), 6.6 s (tt), 12.6 s (ss_cold) and 2.1 s (ff), each with dynamic gmin stepping under KLU.

### Clock curve (tt)

| Deck | Time points | Iterations | Transient (s) | ck0 edge shift against 1 ps |
|---|---|---|---|---|
| 1 ps cap | 5,066 | 15,776 | 175.0 | |
| 5 ps cap | 1,690 | 6,595 | 82.1 | +0.4 to +0.75 ps at every code |

The shift is common to all codes, so it moves the chosen code by less than half a code.

## Effect of the step cap on the figures (tt)

The front-end runs keep a 2 ps cap, because at 5 ps the CTLE code 3 eye lost 0.6 mV and the crosstalk loss rose by 0.6 points, close to its 40% limit.

| Run | Eye, front end code 3 (mV) | Eye, quiet neighbours (mV) | Crosstalk loss (%) |
|---|---|---|---|
| 1 ps cap | 82.32 | 135.62 | 39.30 |
| 2 ps cap | 82.54 | 135.79 | 39.22 |
| 5 ps cap | 81.74 | | 39.86 |

| Lane at tt | Errors | Eye height (mV) | Eye width (UI) | Energy (pJ/bit) | Codes (CTLE, PI, D, E) |
|---|---|---|---|---|---|
| before (shunts, 1 ps cap) | 0 in 136 | 77.22 | 0.545 | 0.1252 | 3, 12, 21, 44 |
| ramped vddc, 1 ps cap | 0 in 136 | 77.17 | 0.545 | 0.1246 | 3, 44, 21, 44 |
| ramped vddc, 5 ps cap | 0 in 136 | 76.65 | 0.559 | 0.1248 | 3, 44, 21, 44 |

PI code 44 is code 12 one UI later, so all three runs sample at the same instant of the eye. The ramped start leaves the figures as they were, and the 5 ps cap moves the eye height by −0.7%, the eye width by +2.5% and the energy by +0.1%. The main deck took 1,289 s at the 1 ps cap (15,478 time points, 48,394 iterations) and 613 s at 5 ps.

The "before" row is the whole bench at commit 7e64c37. The 1 ps row reruns the 5 ps row's main deck with only its cap changed (`ngspice -b main_1p.sp`), and its figures come from the bench's own `edges`, `bitcheck`, `eye` and `energy` commands on that run.

## Lane at the four corners

Each row is `signoff sim signoff/lane.toml lane --corner C` in a fresh clone, with the ramped start, no shunts, KLU, a 5 ps cap on the clock and main decks and 2 ps on the front-end runs. Every deck found its operating point by dynamic gmin stepping, without source stepping.

| Corner | Errors in compared bits | Eye height (mV) | Eye width (UI) | Energy (pJ/bit) | Power (mW) | Crosstalk loss (%) | Codes (CTLE, PI, D, E) | CPU (min) |
|---|---|---|---|---|---|---|---|---|
| tt | 0 in 136 | 76.65 | 0.559 | 0.1248 | 2.00 | 39.22 | 3, 44, 21, 44 | 13.8 |
| ss | 19 in 144 | 101.22 | 0.679 | 0.1084 | 1.73 | 31.89 | 3, 42, 23, 46 | 10.9 |
| ss_cold | 13 in 136 | 98.21 | 0.554 | 0.1032 | 1.65 | 36.29 | 3, 6, 27, 55 | 13.8 |
| ff | 0 in 136 | 48.39 | 0.360 | 0.1431 | 2.29 | 55.87 | 3, 18, 18, 38 | 16.2 |

The energy sums vdd (with the reference current) and vddc.

The errors at ss and ss_cold come from the decision path, not from the slicer input. Every wrong bit was sent at level 0 or −1, the two levels on either side of the lower data threshold, and the wrong bits go both ways. At the eye centre the slicer-input waveform gives the right decision for every compared UI, with at least 27 mV (ss) and 41 mV (ss_cold) to the nearer threshold. No sampling instant makes the ideal decisions match the outputs, on a 5 ps grid for both phases together or a 2.5 ps grid for each phase on its own. The fewest mismatches are 19 at ss and 13 at ss_cold, equal to the errors. The errors fall on both phases and on six (ss) and seven (ss_cold) of the eight output bits, and the same UIs fail at ss with PI code 41 and with PI code 42.

CPU time varies with the machine's load. An earlier ss run of the same decks, with a 5 ps cap on the front-end runs, took 12.9 minutes (main deck 617 s) and gave the same 19 errors with PI code 41.

## Main deck without source breakpoints

Every corner of a PULSE or PWL source is a breakpoint. After each one ngspice restarts at first order with a tenth of the smaller of its last step and the gap to the next breakpoint, and the step then at most doubles. The main deck had eight such corners every 125 ps: the I and Q clock trapezoids, and the stimulus's edges (at k UI and k UI + 25 ps), which fall on the I clock's corners. The gaps alternate between 25 ps and 6.25 ps, so the deck averaged 2.2 ps a step under its 4 ps cap, and the cap hardly mattered.

The main deck now drives the same waveforms from behavioural sources, which set no breakpoints. The clock trapezoids are B sources on `time` in `benches/lane/supply.sp`, and the bench rewrites the stimulus's PWL sources as `pwl(time, ...)` B sources for the main deck (`stimulus_main.inc`). In small decks each rewritten source matches its original within 1e-14 V. With no breakpoints the 4 ps cap sets nearly every step. The circuits, the cap, the stop time (200 UI), the tolerances and KLU are unchanged.

### Where the time went

Each row is `signoff sim signoff/lane.toml lane --corner C -j 1 --out build/signoff/lane_C_before` at commit 637493d, two corners at a time. The ff run's shell script was edited while it ran, so it stopped after its main deck. Its figures come from the bench's own `edges`, `bitcheck`, `eye` and `energy` commands, run on that folder with the bench's arguments. The deck counts come from ngspice's `rusage all`. Its times there follow the wall clock, and exceed the bench's CPU time when the machine is busy, so CPU time comes from `/usr/bin/time` around the whole bench.

| Part of the bench | tt | ff |
|---|---|---|
| characterisation, ngspice CPU (s) | 459.5 | 545.7 |
| model training (wall, s) | 2 | 2 |
| front-end decks, switching and quiet (wall, s) | 20 and 19 | 19 and 18 |
| main deck operating point (wall, s) | 5.1 | 2.3 |
| main deck time points, rejected | 5,648, 1 | 5,666, 7 |
| main deck iterations (transient) | 21,496 | 24,520 |
| main deck transient (wall, s) | 486.8 | 537.8 |
| device load, share of the transient | 88% | 88% |
| whole bench CPU (s) | 963.9 | 1,102.9 |
| after the characterisation, CPU (s) | 504.4 | 557.2 |

The operating point takes 1% of the main deck, so a start from `.ic` could save at most a few seconds. The print step (1 ps) only sets the first step once the cap is given. The tt main deck without breakpoints, cut to 1.5 ns (`build/diag/cut_t1` and `cut_t4`, `ngspice -b main.sp`), took 388 time points and 1,685 iterations with `tran 1p` and 386 and 1,682 with `tran 4p`, so the print step stays.

### The same codes, before and after

The "after" runs are the same bench with only the breakpoints removed (`--out build/signoff/lane_C_nobp`). They took the blocks of the "before" runs from the characterisation's cache in build/cache, so the codes and trims are the same, and they still ran the front-end decks. Every run in the next section measured its own blocks. Figures are from the schematic, except the model eye width.

| Figure | tt before | tt after | ff before | ff after |
|---|---|---|---|---|
| errors in compared bits | 0 in 128 | 0 in 128 | 1 in 136 | 1 in 136 |
| eye height (mV) | 78.84 | 77.32 | 50.27 | 50.68 |
| eye width (UI) | 0.5617 | 0.5599 | 0.3584 | 0.3568 |
| energy (pJ/bit) | 0.12835 | 0.12828 | 0.14819 | 0.14841 |
| model eye width error (%) | 1.37 | 1.71 | 1.12 | 0.66 |
| pad mean (mV) | -0.196 | -0.273 | -0.249 | -0.328 |
| main deck time points, rejected | 5,648, 1 | 3,160, 4 | 5,666, 7 | 3,179, 9 |
| main deck iterations | 21,496 | 14,296 | 24,520 | 17,025 |
| codes (CTLE, PI, D, E) | 3, 15, 22, 44 | same | 3, 21, 18, 36 | same |
| trims (hi, lo, err), both phases | 0, 2, -1 | same | 0, 2, -1 | same |

Time points fall by 44% and iterations by 31 to 33%. The iterations a time point rise from 3.8 to 4.5 (tt) and from 4.3 to 5.4 (ff), because every step is now near the cap. The machine's load rose between the runs, and each iteration's load, factor and solve times all grew by 21 to 33% together, so the iterations are the comparable measure of cost.

The error at ff is there before the change too. It is a miss of the current design at ff, not an effect of the step control.

To judge the step, the tt main deck without breakpoints was also run with a 2 ps cap (`build/diag/tt2p`, `ngspice -b main.sp`, 6,293 time points, 24,010 iterations, 558 CPU s). It reads 0 errors in 128, an eye of 79.22 mV and 0.5515 UI, and 0.12812 pJ/bit. Against it the old deck reads the eye height 0.4 mV low and the new one 1.9 mV (2.4%) low. Both read the eye width 0.01 UI wide and the energy within 0.2%. The eye height is now read slightly pessimistically. A linear interpolation of the slicer input between 4 ps points alone accounts for about 0.5 mV of that.

## Crosstalk loss from the model's long-run eye

The front-end decks with the neighbours switching and quiet are gone. Row xtalk_loss now takes `xtalk_height_loss_pct` from the model, by peak distortion on the corner's transistor pulse responses with and without the neighbours. The bench fails if the model does not print it. The model also picks the CTLE code on that long-run eye, so the codes below differ from the runs above.

Each row is `signoff sim signoff/lane.toml lane --corner C -j 1 --out build/signoff/lane_C`, two corners at a time, with every part of the bench measured in its own run.

| Figure | tt | ss | ss_cold | ff | Limit |
|---|---|---|---|---|---|
| errors in compared bits | 0 in 128 | 0 in 128 | 0 in 128 | 1 in 136 | 0 in at least 127 |
| eye height, worse of two (mV) | 66.48 | 99.59 | 91.90 | 50.68 | at least 30 |
| eye width, worse of two (UI) | 0.550 | 0.678 | 0.652 | 0.357 | at least 0.25 |
| energy (pJ/bit) | 0.1285 | 0.1132 | 0.1070 | 0.1484 | at most 0.8 |
| model eye width error (%) | 1.53 | 2.41 | 1.37 | 0.66 | at most 20 |
| pad mean (mV) | -0.273 | -0.221 | -0.221 | -0.328 | within 5 |
| crosstalk height loss, model (%) | 92.18 | 81.53 | 88.20 | 105.36 | at most 40 (stretch) |
| long-run eye height, switching and quiet, model (mV) | 7.82, 99.95 | 22.91, 124.02 | 14.51, 122.91 | -4.98, 93.01 | |
| codes (CTLE, PI, D, E) | 2, 15, 20, 40 | 3, 5, 26, 51 | 2, 6, 26, 52 | 3, 21, 18, 36 | |
| trims (hi, lo, err), both phases | -1, 1, -2 | -1, 1, -1 | 0, 2, 0 | 0, 2, -1 | |
| main deck time points, rejected | 3,160, 4 | 3,161, 5 | 3,161, 5 | 3,179, 9 | |
| main deck iterations | 14,310 | 13,083 | 13,812 | 17,025 | |
| characterisation, ngspice CPU (s) | 470.4 | 501.8 | 588.0 | 529.8 | |
| after the characterisation, CPU (s) | 386.9 | 307.2 | 342.1 | 424.2 | |
| whole bench CPU (minutes) | 14.3 | 13.5 | 15.6 | 15.9 | |

The crosstalk row misses at every corner. The long-run eye holds the neighbours' worst patterns, which the 200-bit front-end runs did not (those read 39.22% at tt and 55.87% at ff). At ff the long-run eye with the neighbours switching is closed.

The part after the characterisation is now 5.1 to 7.1 CPU-minutes, against 8.4 (tt) and 9.3 (ff) before, and the main deck is all but a few seconds of it (340.0 of 342.1 s at ss_cold, from the bench's own log). The machine ran at a load of about 10 on 8 cores throughout, and an iteration cost about 25 ms of CPU against 21.5 ms in the 4 ps runs of `runs/lane_step_cap.md`. At that speed the ff part would take about 6.2 minutes. With the characterisation under 4 minutes, the whole bench would come to 9 to 11 CPU-minutes a corner.

The bench now logs its CPU time after the characterisation and that of the main deck. The "after" figures at ss_cold come from that log. The other corners ran before it was added, and their figure is the whole bench's CPU less the characterisation's ngspice CPU, so it also holds a few seconds of the characterisation's own tools.

### A larger cap

Without breakpoints the 4 ps cap sets the step, so a larger cap is the next saving. The ff main deck of `build/signoff/lane_ff`, run in a copy with a 5 ps cap (`build/diag/ff5p`, `ngspice -b main.sp`), stopped at 2.663 ns with "Timestep too small ... trouble with node iref", after singular-matrix warnings on an internal node of `xl.xodd.xdhi.xe0s`. The deck with breakpoints and a 5 ps cap had stopped at 7.22 ns (`runs/ff_abort.md`). This suggests that the small steps after each clock corner helped the old deck through the edges, and that the 4 ps cap without them has less margin than before. The inference rests on these two runs only. It ran to the end at all four corners above. The same ff deck with a 4.5 ps cap (`build/diag/ff45`) ran to the end with 2,841 time points and 15,961 iterations, 6% fewer iterations than at 4 ps, and read 1 error in 136, 50.61 mV and 0.350 UI. That saving does not pay for the lost margin, so the cap stays at 4 ps.

## Main deck against a 220 s aim

In the round-6 CI run (`runs/signoff_ci_round6.md`) the main deck took 308.8 s at tt, 269.5 s at ss, 289.8 s at ss_cold and 363.5 s at ff, for 14,310, 13,078, 13,830 and 17,188 transient iterations, about 21 ms an iteration. Device load is 90% of it (tt: 443.6 of 493.1 s of transient analysis in the rerun below). At that speed 220 s allows about 10,400 iterations, 27% fewer than the tt deck takes and 40% fewer than the ff deck. Neither the step nor the span leaves that much:

- The 4 ps cap sets nearly every step (3,160 time points over 12.56 ns at tt). A 5 ps cap stopped the ff deck at 2.66 ns, and 4.5 ps saved 6% of the iterations ("A larger cap" above).
- The span is 201 UI: the settling bits (at least 40), the latency, the 24 UI pipeline and a compare window of 8.25 ns that must hold 16 words (128 bits, against the row's 127) at any clk2g phase. No part of it is spare.

One change that leaves the solution alone was tried: a `save` of the 15 vectors the bench reads, before `tran`, so that ngspice keeps 15 vectors instead of every node and branch current (7,492 equations). The tt main deck took 409.3 CPU-s against 409.5 s for the same 14,310 iterations, with every figure the same, so it was dropped. Both runs were `signoff sim signoff/lane.toml lane --corner tt -j 1` on this machine at a load average of 9 to 10, which also explains why the deck took 409 s here against 309 s in the CI run (28.6 against 21.6 ms an iteration).

The main deck is unchanged. The lane bench's saving comes from its characterisation (`runs/blocks.md`, "Interpolator curve from one quadrant"):

| Corner | Run | Characterisation (s) | Main deck (s) | Whole bench (s) |
|---|---|---|---|---|
| tt | CI run | 533.0 | 308.8 | 846 |
| tt | before, rerun | 536.4 | 409.5 | 954.8 |
| tt | after | 343.7 | 409.3 | 760.6 |
| ff | CI run | 607.8 | 363.5 | 978 |
| ff | after | 389.0 | 475.3 | 872.1 |
| ss_cold | CI run | 537.0 | 289.8 | 834 |
| ss_cold | after | 359.3 | 415.4 | 783.0 |

Every run was `/usr/bin/time -f "cpu %U+%S s wall %e s" signoff sim signoff/lane.toml lane --corner C -j 1 --out /work/scratch/char/RUN` from a copy of the worktree, two runs at a time at a load average of 8 to 11. These three "after" runs still carried the `save` line, which leaves the solution and the iterations alone. The characterisation is the sum of the blocks' `deck_times.txt`, the main deck the bench's own `main.cpu`, and the whole bench the CPU of `/usr/bin/time` (for the CI run, the bench's own log line). The lane's figures are the same to the last digit as in the CI run at tt, ff and ss_cold (`runs/blocks.md`). The bench's patience in `signoff/lane.toml` is now 53 minutes, twice the worst run here (14.5 CPU-minutes at ff) times 1.8.
