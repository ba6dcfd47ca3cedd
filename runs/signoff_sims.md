# Single-bench sign-off runs

Each run is `signoff sim signoff/lane.toml BENCH --corner C` in its own fresh clone of the project, one corner a run, so that runs do not share a build folder. All figures are from the schematic. These runs follow the converter's fix (3-fin input inverters) and the lane decks' 100 Mohm shunts.

## Interpolator (`benches/pi.sp`)

| Corner | Codes | Smallest step (ps) | Largest step (ps) | Shortest ck0 pulse (ps) | Duty (%) | PI, converter, buffer power (uW) |
|---|---|---|---|---|---|---|
| tt | 64 | 0.94 | 3.34 | 56.2 | 50.05 | 489, 40, 162 |
| ss | 64 | -0.69 | 4.42 | 59.5 | 49.67 | 403, 35, 153 |
| ss_cold | 64 | 0.75 | 3.11 | 59.7 | 50.14 | 416, 25, 148 |
| ff | 64 | 0.70 | 4.04 | 60.8 | 50.25 | 554, 53, 174 |

## Lane (`benches/lane.sh`)

| Run | Corner | Errors in compared bits | Eye, worse of two | Energy (pJ/bit) | Crosstalk loss (%) | Codes (CTLE, PI, D, E) |
|---|---|---|---|---|---|---|
| aimed at ck0's crossing | tt | 2 in 136 | 80.2 mV, 0.546 UI | 0.125 | 39.2 | 3, 49, 21, 44 |
| aimed at ck0's crossing | ss | 24 in 136 | 101.5 mV, 0.676 UI | 0.109 | 31.9 | 3, 44, 23, 46 |
| aimed at ck0's crossing | ff | 2 in 136 | 51.0 mV, 0.360 UI | 0.144 | 56.0 | 3, 21, 18, 38 |
| aimed at ck0's crossing | ss_cold | no operating point | | | | |
| aimed 7 ps early | tt | 0 in 136 | 77.2 mV, 0.545 UI | 0.125 | 39.2 | 3, 12, 21, 44 |
| aimed 7 ps early | ss | no operating point (node ck0) | | | | 3, 42, -, - |
| aimed 7 ps early | ff | 1 in 136 (KLU found no operating point, so the default solver ran it) | 49.4 mV, 0.352 UI | 0.144 | 56.0 | 3, 50, 18, 38 |

Before the converter's fix, the first whole sign-off run (`runs/signoff_ci_first.md`) gave 0 errors in 136 bits at tt with the clock aimed at ck0's crossing and PI code 8, and 1 error at ff.
