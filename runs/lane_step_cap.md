# Lane at four corners with the 4 ps step cap

The lane bench's main deck runs with a 4 ps step cap and stops at 200 UI (12.56 ns) instead of 208 UI. The stimulus, the training and the two front-end runs keep their 208 UI. With 5 ps the ff deck stopped with "timestep too small" (`runs/ff_abort.md`).

Command, for each corner C, two corners at a time on a shared machine:

    /usr/bin/time -f "wall %e s, cpu %U user %S sys" signoff sim signoff/lane.toml lane --corner C --out build/signoff/lane_C

All figures come from the schematic, except the model eye width, which comes from the model with the corner's measured blocks.

## Results

| Figure | tt | ss | ss_cold | ff | Limit |
|---|---|---|---|---|---|
| errors in compared bits | 0 in 128 | 0 in 128 | 0 in 128 | 0 in 128 | 0 in at least 127 |
| eye height, worse of two (mV) | 78.89 | 99.13 | 92.50 | 50.27 | at least 30 |
| eye width, worse of two (UI) | 0.559 | 0.678 | 0.647 | 0.355 | at least 0.25 |
| energy (pJ/bit) | 0.1268 | 0.1121 | 0.1060 | 0.1462 | at most 0.8 |
| model eye width error (%) | 1.85 | 2.43 | 2.05 | 0.26 | at most 20 |
| crosstalk height loss (%) | 39.22 | 31.89 | 39.19 | 55.87 | at most 40 (stretch) |
| codes (CTLE, PI, D, E) | 3, 15, 22, 44 | 3, 37, 25, 50 | 2, 37, 26, 51 | 3, 53, 17, 34 | |
| trims (hi, lo, err), even and odd | 8, -8, 16 both | 12, -10, 24 both | 11, -10, 22 and 12, -10, 21 | 8, -6, 12 both | |
| main deck time points, iterations | 5,648, 21,338 | 5,648, 20,248 | 5,648, 20,940 | 5,648, 23,115 | |
| bench CPU (minutes) | 12.5 | 11.6 | 12.1 | 13.9 | at most 20 |

Every corner compares 16 words (128 bits). At tt, ss and ss_cold the eye heights are within 1.5% and the eye widths within 0.002 UI of the 5 ps runs of `runs/signoff_ci_round2.md`, which measured the eye over 8 more UI and compared 136 bits.

At ff the front end at CTLE code 3 keeps 52.7 mV of eye height with the neighbours switching against 119.5 mV with them quiet, so the stretch row xtalk_loss misses at ff. The front-end runs are the same as before the step cap changed, and this figure appears now only because the bench runs to its end at ff.

## Cost

The tt main deck of the run above (`build/diag/tt`) was run twice side by side as `/usr/bin/time ngspice -b DECK.sp`, once as the bench now writes it and once with the old cap and length (`tran 1p 1.3063e-08 0 5e-12`).

| Main deck at tt | Time points | Iterations | CPU (s) |
|---|---|---|---|
| 5 ps cap, 208 UI (before) | 5,273 | 20,371 | 453.3 |
| 4 ps cap, 200 UI (now) | 5,648 | 21,338 | 459.6 |

Per simulated UI the 4 ps cap adds about 11% of time points, 9% of iterations and 5% of CPU time. The 8 UI that the deck no longer runs take most of that back, so the main deck costs 1.4% more (6 s). The ff bench costs more than before mainly because its main deck now runs to the end instead of stopping between 2.1 and 7.2 ns.
