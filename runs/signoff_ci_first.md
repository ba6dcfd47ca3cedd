# First whole sign-off run

Command: `bash .ci/run` in a fresh clone beside the shared folder, with an empty HOME and CI=true (which runs `signoff run signoff/lane.toml`). Wall time 34 minutes on 8 cores (101 CPU-minutes). All figures are from the schematic.

This run was made before two changes: the converter's input inverters went from 2 to 3 fins, and the lane decks' shunts went from 1 Gohm to 100 Mohm with the clock curve run 250 ps past its last code. The return-loss and CTLE rows do not depend on either.

| Row | tt | ss | ss_cold | ff | Limit |
|---|---|---|---|---|---|
| return_loss (dB) | 12.99 | 11.37 | 11.35 | 14.04 | at least 10 |
| ctle_peaking (dB) | | 6.45 | 7.47 | | at least 4 |
| pi_codes | | 64 | 64 | | 64 |
| pi_monotonic, smallest step (ps) | | -19.49 | -21.55 | | at least 0 |
| pi_max_step (ps) | | 25.76 | 26.28 | | at most 4 |
| pi_glitch, shortest pulse (ps) | 56.38 | 12.41 | 14.41 | 60.87 | at least 45 |
| lane errors in compared bits | 0 in 136 | no run | no run | 1 in 136 | 0 in at least 127 |
| lane eye, worse of two | 80.0 mV, 0.549 UI | no run | no run | 51.0 mV, 0.363 UI | 30 mV, 0.25 UI at ss and ss_cold |
| lane energy (pJ/bit) | 0.125 | | | 0.143 | at most 0.8 at tt |
| crosstalk height loss (%) | 39.3 | | | 56.0 | at most 40 (stretch) |

At ss and ss_cold the lane bench stopped at its interpolator curve, whose last edge fell after the end of the run. The interpolator's faults at ss and ss_cold came from the converter, which locked to every third edge (see `doc/failures.md`). The run ended SIGNOFF FAIL because pi_glitch was not yet on the pending list.
