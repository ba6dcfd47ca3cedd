# Whole sign-off run after the corner repairs

Command: `bash .ci/run` in a fresh clone of main beside a copy of the shared folder, with an empty HOME and CI=true, under `/usr/bin/time -v`, on 8 cores. It built everything, passed `make test` (79 passed, 0 failed), checked the channel model and ran `signoff run signoff/lane.toml`, which ended SIGNOFF OPEN with every failing row on the pending list. Wall time 21.0 minutes, CPU time 133.4 minutes (7,951 s user and 54 s system). All figures are from the schematic, except the model rows, which come from the model with block figures measured at the corner.

| Row | tt | ss | ss_cold | ff | Limit |
|---|---|---|---|---|---|
| lane errors in compared bits | 0 in 136 | 0 in 136 | 0 in 136 | main deck stopped early | 0 in at least 127 |
| eye, worse of two (mV, UI) | 77.8, 0.558 | 99.7, 0.678 | 91.9, 0.648 | | 30 mV, 0.25 UI at ss and ss_cold |
| energy (pJ/bit) | 0.127 | 0.112 | 0.106 | | at most 0.8 at tt |
| model eye width error (%) | 2.13 | 2.45 | 1.91 | | at most 20 |
| crosstalk height loss (%) | 39.22 | 31.89 | 39.19 | | at most 40 (stretch) |
| trained codes (CTLE, PI, D, E) | 3, 15, 22, 44 | 3, 37, 25, 50 | 2, 37, 26, 51 | 3, 53, 17, 34 | |
| lane bench CPU (minutes) | 15.9 | 15.4 | 16.4 | | at most 20 |
| model +200 ppm: locked, errors | 1, 333 | 1, 0 | 1, 0 | 1, 4,729 | locked, 0 in 10^7 |
| model -200 ppm: locked, errors | 1, 394 | 1, 1 | 1, 1 | 0, none | locked, 0 in 10^7 |
| estimated error rate (-log10) | 4.98 | 7.19 | 8.15 | | at least 12 (stretch) |
| return loss (dB) | 12.99 | 11.37 | 11.35 | 14.04 | at least 10 |
| CTLE peaking (dB) | | 6.45 | 7.47 | | at least 4 |
| PI smallest, largest step (ps) | | 0.96, 3.50 | 1.22, 3.03 | | at least 0, at most 4 |
| PI shortest pulse (ps) | 60.05 | 59.45 | 59.85 | 60.79 | at least 45 |
| decision bit setup, hold (ps) | 31.6, 46.7 | 21.1, 28.3 | 24.9, 42.9 | 41.5, 51.9 | at least 15 |
| decision hi setup, hold (ps) | 39.7, 52.6 | 32.2, 41.7 | 37.4, 51.3 | 45.0, 55.9 | at least 15 |
| threshold DAC midpoint less CTLE common mode (mV) | 0.52 | 1.58 | 0.11 | 1.94 | at most 10 |
| logic bench failures, cases | 1, 22 | | | | 0 failures, at least 6 cases |
| reset: unknown outputs | 0 | | | | 0 |

At ff the lane's main deck stopped with "timestep too small" (runs/ff_abort.md), and the -200 ppm training ended in FAIL with cause 3.

## Second run, on the final commit

The same command was run again after the review of the change had removed the slicer search's unused trip kind and floor option and moved the tools' file helpers into meas/text.hpp. It exited 0 with SIGNOFF OPEN, every failing row on the pending list, `make test` 79 passed, 0 failed, and the same figures as the table above at every corner. Wall time 21.9 minutes, CPU time 138.9 minutes (8,275 s user and 57 s system).
