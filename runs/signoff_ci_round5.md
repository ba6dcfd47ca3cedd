# Whole CI run, round 5

Command, as CI has it, in a fresh clone of main at commit c30cb84 beside a copy of the shared folder, with an empty HOME, on 8 cores:

    rm -rf /tmp/ci && mkdir /tmp/ci && git clone -q . /tmp/ci/main && cp -r ../shared /tmp/ci/shared
    cd /tmp/ci/main && HOME=$(mktemp -d) CI=true /usr/bin/time -v bash .ci/run

It built everything, passed `make test` (100 passed, 0 failed), checked the channel model and ran `signoff run signoff/lane.toml`, which ended SIGNOFF OPEN (31 of 44 spec items passed) with every failing row on the pending list, and exited 0. Wall time 18.8 minutes (1,125 s by the script's own clock), CPU time 125.7 minutes (7,494 s user and 48 s system), under 150.

Since round 4 (`runs/signoff_ci_round4.md`) the changes were: the three pending rows that no longer failed were taken off and the others given round 4's figures; the block characterisation is measured once a corner and kept in build/cache for the other of the lane and model benches (each model bench's `characterise.log` says that it took the lane's); and the offset tools read a slicer's searched trim codes through one function. Every figure of the round-4 table came out the same to the last printed digit (PRBS, eye, energy, model agreement and errors, estimated error rate, offset rows, decision and interpolator rows), so that table stands for this run, and the CPU time fell by 51 minutes, most of it the characterisation no longer measured twice.

All figures are from the schematic, except the model rows, which come from the model with block figures measured at the corner, and the offset rows, whose codes come from the logic trained on the model.

## Figures

This run printed the figures below, the same to the last printed digit as round 4's. The cost rows of round 4 are left out, because the cache changed them: the lane bench took 12.6 to 15.0 CPU-minutes a corner here, and the model bench's characterisation was taken from the lane's.

| Figure | tt | ss | ss_cold | ff | Limit |
|---|---|---|---|---|---|
| PRBS7 errors in the lane's compared bits | 0 in 128 | 0 in 128 | 0 in 128 | 1 in 136 | 0 in at least 127 |
| eye at the slicer inputs (mV, UI) | | 99.1, 0.677 | 93.3, 0.650 | | 30, 0.25 |
| energy (pJ/bit) | 0.128 | 0.113 | 0.107 | 0.148 | 0.8 at tt |
| model eye width against the lane's (%) | 1.37 | 2.23 | 1.62 | 1.12 | 20 |
| crosstalk loss (%) | 39.22 | 31.89 | 39.19 | 55.87 | 40 (stretch) |
| model +200 ppm: locked, errors in 10^7 bits | 1, 174 | 1, 1 | 1, 53 | 1, 3,879 | locked, 0 |
| model -200 ppm: locked, errors in 10^7 bits | 1, 208 | 1, 0 | 1, 0 | 1, 4,412 | locked, 0 |
| estimated error rate (-log10) | 5.24 | 11.00 | 6.14 | 4.04 | 12 (stretch) |
| slicer offset after trim, worst of 48 (mV) | 6.95 | 5.87 | 6.94 | 8.98 | 10 |
| slicers checked | 48 | 48 | 48 | 48 | 48 |
| slicer offset before trim, worst of 48 (mV) | 23.71 | 23.63 | 22.25 | 32.09 | reported |
| trim range, worst of 48, + and - (mV) | 43.62, 43.68 | 44.13, 44.79 | 37.99, 37.56 | 38.06, 34.40 | 40 |
| trim step, dies 11 and 23 (mV) | 1.95 | 2.04 | 2.13 | 9.10 | 3 |
| return loss (dB) | 12.99 | 11.37 | 11.35 | 14.04 | 10 |
| CTLE peaking (dB) | | 6.45 | 7.47 | | 4 |
| PI smallest, largest step (ps) | | 1.20, 3.58 | 1.22, 3.07 | | 0, 4 |
| PI shortest pulse (ps) | 60.27 | 58.75 | 59.65 | 60.86 | 45 |
| decision bit setup, hold (ps) | 32.28, 34.94 | 24.71, 20.58 | 28.69, 25.85 | 39.69, 42.52 | 15 |
| decision hi setup, hold (ps) | 46.73, 48.30 | 41.79, 35.63 | 42.85, 41.46 | 47.32, 53.24 | 15 |
| decision capture errors | 0 | 0 | 0 | 0 | 0 |
| slicer q at 5 mV (ps) | | 44.67 | 40.49 | | 45 |
| threshold DAC midpoint against the CTLE (mV) | 0.52 | 1.58 | 0.11 | 1.94 | 10 |

The logic bench passed 22 of 22 cases and the reset test left 0 outputs unknown. The channel check's figures of this run were not recorded.
