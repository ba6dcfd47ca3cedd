# Whole sign-off run after the lean demultiplexer, the new trim and the repaired characterisation

Command: `bash .ci/run` in a fresh clone of main at commit c886a45, beside a copy of the shared folder, with an empty HOME and CI=true, under `/usr/bin/time -v`, on 8 cores. It built everything, passed `make test` (97 passed, 0 failed), checked the channel model and ran `signoff run signoff/lane.toml`, which ended SIGNOFF OPEN (28 of 44 spec items passed) with every failing row on the pending list, and exited 0. Wall time 20.1 minutes, CPU time 135.2 minutes (8,056 s user and 57 s system). All figures are from the schematic, except the model rows, which come from the model with block figures measured at the corner, and the offset rows, whose trim codes come from the logic trained on the model.

| Row | tt | ss | ss_cold | ff | Limit |
|---|---|---|---|---|---|
| lane errors in compared bits | 0 in 128 | 0 in 136 | 0 in 128 | training on the lane's stimulus ends in FAIL, no deck | 0 in at least 127 |
| eye, worse of two (mV, UI) | 78.2, 0.561 | 99.1, 0.677 | 93.3, 0.651 | | 30 mV, 0.25 UI at ss and ss_cold |
| energy (pJ/bit) | 0.126 | 0.111 | 0.105 | | at most 0.8 at tt |
| model eye width error (%) | 1.41 | 2.29 | 1.50 | | at most 20 |
| crosstalk height loss (%) | 39.22 | 31.89 | 39.19 | | at most 40 (stretch) |
| trained codes (PI, D, E; trims hi, lo, err even) | 14, 22, 44; 0, 2, -1 | 5, 26, 51; -1, 1, -1 | 6, 26, 52; 0, 2, 0 | | |
| lane bench CPU (minutes) | 13.5 | 13.3 | 14.5 | | at most 20 |
| model +200 ppm: locked, errors in 10,000,064 bits | 1, 315 | 1, 1 | 1, 0 | 1, 4,289 | locked, 0 in 10^7 |
| model -200 ppm: locked, errors in 10,000,064 bits | 1, 344 | 1, 0 | 1, 1 | 1, 5,793 | locked, 0 in 10^7 |
| estimated error rate (-log10) | 5.05 | 9.37 | 7.69 | 3.96 | at least 12 (stretch) |
| slicer offset after trim, worst of 48 (mV) | 32.36 | 32.40 | 32.31 | 32.32 | at most 10 |
| slicers checked | 48 | 48 | 48 | 48 | at least 48 |
| slicer offset before trim, worst of 48 (mV) | 27.30 | 24.22 | 25.79 | 37.22 | reported |
| trim range, worst drawn slicer, + and - (mV) | 25.36, 25.40 | 23.11, 25.38 | 25.38, 25.43 | 25.41, 25.38 | at least 40 |
| trim step, codes +15 to +16 (mV) | 3.01 | 4.23 | 2.99 | 2.99 | at most 3 |
| return loss (dB) | 12.99 | 11.37 | 11.35 | 14.04 | at least 10 |
| CTLE peaking (dB) | | 6.45 | 7.47 | | at least 4 |
| PI smallest, largest step (ps) | | 0.96, 3.50 | 1.22, 3.03 | | at least 0, at most 4 |
| PI shortest pulse (ps) | 60.05 | 59.45 | 59.85 | 60.79 | at least 45 |
| decision bit setup, hold (ps) | 32.5, 45.7 | 25.3, 26.8 | 26.6, 38.0 | 41.7, 51.3 | at least 15 |
| decision hi setup, hold (ps) | 42.9, 51.6 | 32.9, 40.2 | 39.1, 46.5 | 45.1, 55.5 | at least 15 |
| slicer q at 5 mV (ps) | | 42.0 | 40.3 | | at most 45 |
| threshold DAC midpoint less CTLE common mode (mV) | 0.52 | 1.58 | 0.11 | 1.94 | at most 10 |
| logic bench failures, cases | 0, 22 | | | | 0 failures, at least 6 cases |
| reset: unknown outputs | 0 | | | | 0 |

At ff the model's 0 ppm training on the lane's own stimulus ended in FAIL (cause 3, CHECK time-out after the retry), so the lane bench stopped before its transistor deck and printed no lane figure there. A rerun of the model tool on the same model.params with three other noise seeds locked once (seed 1, PI code 20) and failed twice. The +-200 ppm trainings of the model bench locked at ff. The offset figures after trim are lower bounds, because the checks that miss by more than 32 mV stop at the farthest input tried (`runs/offset.md`).

## Final run, after the review of the change

The review after the run above gave the offset bench's DAC deck the CTLE on its bias line (it had the fault that the block characterisation's deck had, and the offset tool had re-centred the references in its place), one word-line reader in the offset tool, and ngspice helpers shared by the characterisation and offset scripts (`benches/ngspice.sh`). The same command was then run on commit e2c338d as CI has it (`rm -rf /tmp/ci && mkdir /tmp/ci && git clone -q . /tmp/ci/main && cp -r ../shared /tmp/ci/shared && cd /tmp/ci/main && HOME=$(mktemp -d) CI=true time bash .ci/run`). It exited 0 with SIGNOFF OPEN (28 of 44 spec items passed) and every failing row on the pending list, and `make test` passed 97 of 97. Wall time 17.8 minutes, CPU time 116.7 minutes (6,949 s user and 53 s system).

Every figure of the table above was the same, except these:

| Row | tt | ss | ss_cold | ff |
|---|---|---|---|---|
| slicer offset after trim, worst of 48 (mV) | 32.36 | 32.40 | 32.31 | 32.32 |
| slicer offset before trim, worst of 48 (mV) | 27.30 | 27.75 | 25.78 | 34.15 |
| trim range, worst drawn slicer, + and - (mV) | 25.36, 25.40 | 25.34, 25.42 | 25.38, 25.43 | 25.41, 25.38 |
| trim step, codes +15 to +16 (mV) | 3.14 | 4.12 | 2.98 | 2.99 |
| lane bench CPU (minutes) | 10.9 | 11.1 | 11.8 | |
