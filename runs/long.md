# Long regression

Written by `make long LONG_FLOW=no` (`signoff sim benches/long.toml pi decision offset --corner tt,ss,ss_cold,ff`) with meas/tools/ci_table.cpp, at commit a7c436b. "schematic" is transistors with estimated wire loads, "model" the link model with the Verilated logic, "routed logic" the flow's routed database. The flow was not run, so its rows are blank here.

| Row | Source | Figure | tt | ss | ss_cold | ff | Limit |
|---|---|---|---|---|---|---|---|
| offset_trimmed | schematic | offset.trimmed_max_mv | 10.42 (missed) | 12.8 (missed) | 11.43 (missed) | 14.84 (missed) | at most 10 mV |
| offset_samples | schematic | offset.samples | 48 | 48 | 48 | 48 | at least 48 slicers |
| offset_untrimmed (stretch) | schematic | offset.untrimmed_max_mv | 33.88 | 35.4 | 32.3 | 46.33 | reported mV |
| pi_monotonic | schematic | pi.min_step_ps | 1.175 (not held) | 1.199 | 1.221 | 0.7033 (not held) | at least 0 ps, at ss, ss_cold |
| pi_max_step | schematic | pi.max_step_ps | 3.146 (not held) | 3.582 | 3.07 | 3.949 (not held) | at most 4 ps, at ss, ss_cold |
| pi_codes | schematic | pi.codes | 64 (not held) | 64 | 64 | 64 (not held) | at least 64 codes, at ss, ss_cold |
| pi_glitch | schematic | pi.min_pulse_ps | 60.27 | 58.75 | 59.65 | 60.86 | at least 45 ps |
| pi_inl | schematic | pi.inl_ps | 2.299 (missed) | 1.729 (missed) | 1.409 (missed) | 3.649 (missed) | at most 1 ps |
| decision_bit_setup | schematic | decision.bit_setup_ps | 33.12 | 25.17 | 29.24 | 39.87 | at least 15 ps |
| decision_bit_hold | schematic | decision.bit_hold_ps | 33.75 | 19.45 | 24.54 | 41.81 | at least 15 ps |
| decision_hi_setup | schematic | decision.hi_setup_ps | 47.67 | 41.4 | 43.36 | 47.54 | at least 15 ps |
| decision_hi_hold | schematic | decision.hi_hold_ps | 47.46 | 34.83 | 43.2 | 52.61 | at least 15 ps |
| decision_capture | schematic | decision.capture_errors | 0 | 0 | 0 | 0 | at most 0 errors |
| decision_slicer_tq | schematic | decision.slicer_tq_ps | 28.56 (not held) | 43.74 | 39.18 | 21.95 (not held) | at most 45 ps, at ss, ss_cold |
| decision_err_setup (stretch) | schematic | decision.err_setup_ps | 38.77 | 28.77 | 35.28 | 44.82 | at least 15 ps |
| decision_err_hold (stretch) | schematic | decision.err_hold_ps | 46.39 | 33.3 | 41.11 | 51.28 | at least 15 ps |
| decision_err_window (stretch) | schematic | decision.err_settle_ps | 91.53 | 109.6 | 101.5 | 83.06 | reported ps |
| offset_trim_range_plus | schematic | offset.trim_range_plus_mv | 51.04 | 55.8 | 51.04 | 45.85 | at least 40 mV |
| offset_trim_range_minus | schematic | offset.trim_range_minus_mv | 52.6 | 56.51 | 51.52 | 49.57 | at least 40 mV |
| offset_trim_step | schematic | offset.trim_step_max_mv | 2.887 | 2.742 | 2.398 | 2.389 | at most 3 mV |
