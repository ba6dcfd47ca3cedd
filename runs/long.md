# Long regression

The interpolator, decision-path, mismatch and flow benches of `signoff/long.toml`, run with `make long` at commit 66ebd3d (the circuits, benches and logic of the CI run in `runs/signoff_ci_round7.md`), on 8 cores beside no other work:

    make long

At that commit the target ran `signoff sim signoff/long.toml pi decision offset flow --corner tt,ss,ss_cold,ff -j 8 --out build/long`, which started the flow once for each corner. The flow does not depend on the lane's corners, so the runs for ss, ss_cold and ff were stopped by hand after 15 minutes, and `signoff sim` then left the flow's rows unmeasured. The target now runs the flow once, at tt, into its own folder.

## Corner benches

Printed by `build/bin/ci_table --measured --limits signoff/lane.limits.toml,signoff/long.toml --values build/long/spec/values.csv`. "schematic" is transistors with estimated wire loads; the mismatch bench's trims and levels are the codes that the Verilated logic trained on the model.

| Row | Source | Figure | tt | ss | ss_cold | ff | Limit |
|---|---|---|---|---|---|---|---|
| offset_trimmed | schematic | offset.trimmed_max_mv | 7.416 | 6.508 | 7.717 | 6.424 | at most 10 mV |
| offset_samples | schematic | offset.samples | 48 | 48 | 48 | 48 | at least 48 slicers |
| offset_untrimmed (stretch) | schematic | offset.untrimmed_max_mv | 23.35 | 22.8 | 21.94 | 28.57 | reported mV |
| pi_monotonic | schematic | pi.min_step_ps | 1.175 | 1.199 | 1.221 | 0.7033 | at least 0 ps |
| pi_max_step | schematic | pi.max_step_ps | 3.146 | 3.582 | 3.07 | 3.949 | at most 4 ps |
| pi_codes | schematic | pi.codes | 64 | 64 | 64 | 64 | at least 64 codes |
| pi_glitch | schematic | pi.min_pulse_ps | 60.27 | 58.75 | 59.65 | 60.86 | at least 45 ps |
| decision_bit_setup | schematic | decision.bit_setup_ps | 32.28 | 24.73 | 28.8 | 39.72 | at least 15 ps |
| decision_bit_hold | schematic | decision.bit_hold_ps | 34.85 | 20.56 | 25.85 | 42.49 | at least 15 ps |
| decision_hi_setup | schematic | decision.hi_setup_ps | 46.79 | 41.74 | 42.94 | 47.39 | at least 15 ps |
| decision_hi_hold | schematic | decision.hi_hold_ps | 48.25 | 35.67 | 44.29 | 53.22 | at least 15 ps |
| decision_capture | schematic | decision.capture_errors | 0 | 0 | 0 | 0 | at most 0 errors |
| decision_slicer_tq | schematic | decision.slicer_tq_ps | 30.58 | 44.67 | 40.49 | 22.67 | at most 45 ps |
| decision_err_setup (stretch) | schematic | decision.err_setup_ps | 36.76 | 27.88 | 33.92 | 44.12 | at least 15 ps |
| decision_err_hold (stretch) | schematic | decision.err_hold_ps | 46.73 | 33.98 | 40.28 | 51.23 | at least 15 ps |
| decision_err_window (stretch) | schematic | decision.err_settle_ps | 91.51 | 109.6 | 101.5 | 83.04 | reported ps |
| offset_trim_range_plus | schematic | offset.trim_range_plus_mv | 42.38 | 44.9 | 39.82 (missed) | 41.95 | at least 40 mV |
| offset_trim_range_minus | schematic | offset.trim_range_minus_mv | 40.97 | 43.41 | 38.74 (missed) | 41.65 | at least 40 mV |
| offset_trim_step | schematic | offset.trim_step_max_mv | 2.389 | 2.144 | 2.058 | 2.119 | at most 3 mV |

The mismatch bench took 733, 685, 778 and 895 CPU-s at tt, ss, ss_cold and ff (its own `cpu_seconds`).

## Flow

The flow bench's figures as it printed them at tt (`build/long/spec/flow/tt/command.log`), on the routed logic, against the locked rows:

| Row | Figure | Value | Limit |
|---|---|---|---|
| flow_drc | flow.drc_errors | 0 | at most 0 violations |
| setup_slow | flow.setup_slack_slow_ps | 53.09 | at least 0 ps |
| hold_slow | flow.hold_slack_slow_ps | 20.41 | at least 0 ps |
| setup_fast | flow.setup_slack_fast_ps | 61.84 | at least 0 ps |
| hold_fast | flow.hold_slack_fast_ps | 7.8 | at least 0 ps |
| flow_derate | flow.derate_pct | 5 | at least 5 % |
| (cell count) | flow.cell_count | 7,680 | 6,000 in the plan |

These are the same figures, to the last digit, as the flow bench run in `runs/flow.md`. The flow's steps took 62.4 CPU-minutes (3,645 s user and 101 s system, summed from their logs), most of it in the detailed router.
