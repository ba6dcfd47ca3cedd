# Whole CI run, round 6

Command, as CI has it, in a fresh clone of main at commit 151f19e beside a copy of the shared folder, with an empty HOME, on 8 cores:

    rm -rf /tmp/ci && mkdir /tmp/ci && git clone -q . /tmp/ci/main && cp -r ../shared /tmp/ci/shared
    cd /tmp/ci/main && HOME=$(mktemp -d) CI=true /usr/bin/time -v bash .ci/run

It built everything, passed `make test` (133 passed, 0 failed), checked the channel model (SDD21 -14.01 dB at 8 GHz, FEXT peak 5.00 %, pulse against the IFFT of S21 0.08 % rms) and ran `signoff run signoff/lane.toml`, which ended SIGNOFF OPEN: 38 of 44 spec items passed, every failing row is on the pending list, and both planted faults were caught. The script exited 0. Wall time 94.8 minutes (5,685 s by the script's own clock), CPU time 257.9 minutes (15,301 s user and 173 s system), far over the 100 CPU-minutes that CI must stay under.

## Cost

The flow bench alone took about 71 minutes on one core (4,244 s summed over the flow's steps, 55 minutes of it in the detailed router and 8.6 in global routing), and it started 16 minutes into the sign-off run, so it set the wall time: the other benches had finished 30 minutes into the run, after which the flow ran alone. The lane and model benches each measured their own blocks at every corner, 330 to 500 CPU-s a corner.

## Figures

Printed by `make ci-table CI_VALUES=build/signoff/lane/spec/values.csv` from this run's values. "schematic" is transistors with estimated wire loads, "model" the link model with the Verilated logic on block figures measured in the same bench at the same corner. Two rows read "schematic" from their locked wording but now come from the model: xtalk_loss is the long-run (peak-distortion) eye with and without the neighbours on the transistor pulse responses, and the lane's model_agreement compares the model with the transistor lane.

| Row | Source | Figure | tt | ss | ss_cold | ff | Limit |
|---|---|---|---|---|---|---|---|
| prbs_errors_tt | schematic | lane.errors | 0 | | | | at most 0 errors |
| prbs_bits_tt | schematic | lane.bits | 128 | | | | at least 127 bits |
| prbs_errors | schematic | lane.errors | 0 | 0 | 0 | 0 | at most 0 errors |
| prbs_bits | schematic | lane.bits | 128 | 128 | 128 | 136 | at least 127 bits |
| eye_height | schematic | lane.eye_height_mv | | 99.44 | 91.91 | | at least 30 mV |
| eye_width | schematic | lane.eye_width_ui | | 0.6782 | 0.6517 | | at least 0.25 UI |
| energy | schematic | lane.energy_pj_per_bit | 0.1284 | | | | at most 0.8 pJ/bit |
| model_agreement | model against schematic | lane.model_eye_width_error_pct | 1.54 | 2.48 | 1.36 | 4.03 | at most 20 % |
| xtalk_loss (stretch) | schematic | lane.xtalk_height_loss_pct | 92.18 (missed) | 81.53 (missed) | 88.2 (missed) | 105.4 (missed) | at most 40 % |
| offset_trimmed | schematic | offset.trimmed_max_mv | 7.416 | 6.36 | 7.717 | 6.424 | at most 10 mV |
| offset_samples | schematic | offset.samples | 48 | 48 | 48 | 48 | at least 48 slicers |
| offset_untrimmed (stretch) | schematic | offset.untrimmed_max_mv | 23.35 | 22.8 | 21.94 | 28.57 | reported mV |
| ctle_peaking | schematic | ctle.peaking_db | | 6.454 | 7.472 | | at least 4 dB |
| pi_monotonic | schematic | pi.min_step_ps | | 1.199 | 1.221 | | at least 0 ps |
| pi_max_step | schematic | pi.max_step_ps | | 3.582 | 3.07 | | at most 4 ps |
| pi_codes | schematic | pi.codes | | 64 | 64 | | at least 64 codes |
| pi_glitch | schematic | pi.min_pulse_ps | 60.27 | 58.75 | 59.65 | 60.86 | at least 45 ps |
| return_loss | schematic | rl.min_db | 12.99 | 11.37 | 11.35 | 14.04 | at least 10 dB |
| model_lock_plus | model | model.ppm_plus_locked | 1 | 1 | 1 | 1 | at least 1 flag |
| model_errors_plus | model | model.ppm_plus_errors | 0 | 0 | 0 | 3140 (missed) | at most 0 errors |
| model_bits_plus | model | model.ppm_plus_bits | 1.225e+07 | 1.225e+07 | 1.225e+07 | 1.225e+07 | at least 1e+07 bits |
| model_lock_minus | model | model.ppm_minus_locked | 1 | 1 | 1 | 1 | at least 1 flag |
| model_errors_minus | model | model.ppm_minus_errors | 1 (missed) | 1 (missed) | 0 | 2108 (missed) | at most 0 errors |
| model_bits_minus | model | model.ppm_minus_bits | 1.225e+07 | 1.225e+07 | 1.225e+07 | 1.225e+07 | at least 1e+07 bits |
| model_ppm | model | model.freq_offset_ppm | 200 | 200 | 200 | 200 | at least 200 ppm |
| eyescan_agreement | model | model.eyescan_width_error_pct | 60.41 (missed) | 49.76 (missed) | 44.03 (missed) | 72.38 (missed) | at most 20 % |
| ber (stretch) | model | model.ber_exponent | 7.557 (missed) | 15.42 | 19.74 | 3.585 (missed) | at least 12 -log10 |
| logic_bench | logic RTL | logic.failures | 28 (missed) | | | | at most 0 failures |
| logic_cases | logic RTL | logic.cases | 57 | | | | at least 6 cases |
| reset_unknowns | logic RTL in Icarus | reset.unknown_outputs | 0 | | | | at most 0 outputs |
| flow_drc | routed logic | flow.drc_errors | 0 | | | | at most 0 violations |
| setup_slow | routed logic | flow.setup_slack_slow_ps | 96.83 | | | | at least 0 ps |
| hold_slow | routed logic | flow.hold_slack_slow_ps | 10.1 | | | | at least 0 ps |
| setup_fast | routed logic | flow.setup_slack_fast_ps | 86.09 | | | | at least 0 ps |
| hold_fast | routed logic | flow.hold_slack_fast_ps | 9.48 | | | | at least 0 ps |
| flow_derate | routed logic | flow.derate_pct | 5 | | | | at least 5 % |
| thr_cm | schematic | thr.cm_difference_mv | 0.5242 | 1.582 | 0.1087 | 1.942 | at most 10 mV |
| thr_d_step (stretch) | schematic | thr.d_step_mv | 4 | 3.8 | 3.8 | 4.2 | 3.6 to 4.4 mV |
| thr_e_step (stretch) | schematic | thr.e_step_mv | 4 | 3.795 | 3.801 | 4.203 | 3.6 to 4.4 mV |
| thr_e_tau (stretch) | schematic | thr.e_tau_ns | 2.788 | 3.521 | 3.519 | 2.14 | at most 6 ns |
| thr_power | schematic | thr.dac_power_uw | 38.19 | 31.05 | 30.41 | 48.48 | at most 100 uW |
| decision_bit_setup | schematic | decision.bit_setup_ps | 32.28 | 24.71 | 28.74 | 39.67 | at least 15 ps |
| decision_bit_hold | schematic | decision.bit_hold_ps | 34.94 | 20.58 | 25.85 | 42.52 | at least 15 ps |
| decision_hi_setup | schematic | decision.hi_setup_ps | 46.73 | 41.79 | 42.89 | 47.3 | at least 15 ps |
| decision_hi_hold | schematic | decision.hi_hold_ps | 48.3 | 35.63 | 44.35 | 53.26 | at least 15 ps |
| decision_capture | schematic | decision.capture_errors | 0 | 0 | 0 | 0 | at most 0 errors |
| decision_slicer_tq | schematic | decision.slicer_tq_ps | | 44.67 | 40.49 | | at most 45 ps |
| decision_err_setup (stretch) | schematic | decision.err_setup_ps | 36.76 | 27.86 | 33.82 | 44.01 | at least 15 ps |
| decision_err_hold (stretch) | schematic | decision.err_hold_ps | 46.82 | 33.94 | 40.28 | 51.26 | at least 15 ps |
| decision_err_window (stretch) | schematic | decision.err_settle_ps | 91.41 | 109.6 | 101.4 | 82.99 | reported ps |
| offset_trim_range_plus | schematic | offset.trim_range_plus_mv | 42.38 | 44.9 | 39.82 (missed) | 41.95 | at least 40 mV |
| offset_trim_range_minus | schematic | offset.trim_range_minus_mv | 40.97 | 43.41 | 38.74 (missed) | 41.65 | at least 40 mV |
| offset_trim_step | schematic | offset.trim_step_max_mv | 2.389 | 2.144 | 2.058 | 2.119 | at most 3 mV |

Other figures of this run: the lane's trained codes at tt were CTLE 2, PI 15, D 20, E 40, trims -1, 1, -1 on both phases; the long-run eye at the chosen CTLE code was 7.8 mV and 0.048 UI at tt, 22.9 mV and 0.125 UI at ss, 14.5 mV and 0.073 UI at ss_cold and closed (-5.0 mV) at ff; the routed logic holds 8,374 cells; the model's 10^7-bit runs each held one eye scan, so the checker counted 1.225 x 10^7 bits, of which 10^7 lie outside the scan. The planted faults clock_vote_sign (caught by `make logic-test`) and thr_sink_fins (caught by row thr_cm) took 110 s.
