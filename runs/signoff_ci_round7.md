# Whole CI run, round 7

Command, as CI has it, in a fresh clone of main at commit bf5829f beside a copy of the shared folder, with an empty HOME, on 8 cores:

    rm -rf /tmp/ci && mkdir /tmp/ci && git clone -q . /tmp/ci/main && cp -r ../shared /tmp/ci/shared
    cd /tmp/ci/main && HOME=$(mktemp -d) CI=true /usr/bin/time -v bash .ci/run

It built everything, passed `make test` (136 passed, 0 failed), checked the channel model (SDD21 -14.01 dB at 8 GHz, FEXT peak 5.00 %, pulse against the IFFT of S21 0.08 % rms) and ran `signoff run signoff/lane.toml`, which ended SIGNOFF OPEN: 20 of 36 spec items passed, every failing row is on the pending list, and all four planted faults were caught. The script exited 0. Wall time 28.3 minutes (1,698 s by the script's own clock), CPU time 115.7 minutes (6,863 s user and 78 s system), against the 100 CPU-minutes that CI must stay under.

This run is the first with the long regression split off: the interpolator, decision, mismatch and flow benches are in `signoff/long.toml` and ran afterwards with `make long` (`runs/long.md`), so 12 locked rows of those benches fail here with "there is no [[bench]]" and stand in `signoff/pending` with their latest figures. The later commits on main change documents, records, the `make long` target (the flow once, at tt), `ci_table` (several values files) with its test, and two test files (a helper for the block tests' traces and a default for the decision tests' signals). A fresh clone of the last of them built and passed `make test` (136 passed, 0 failed); the whole CI was not rerun on it.

## Cost

| Part | CPU | Notes |
|---|---|---|
| Build, `make test`, channel | about 4 minutes | |
| Lane bench | 13.8, 12.6, 13.8 and 16.2 minutes at tt, ss, ss_cold and ff | the main deck 406, 356, 403 and 481 s; the rest is the block characterisation |
| Model bench | about 8 minutes a corner | block characterisation 410, 396, 413 and 486 s at tt, ss, ss_cold and ff |
| thr, rl, ctle, logic, reset | about 6 minutes | thr about 1 minute a corner |
| Planted faults | 436 s wall | slicer_pair_fins reruns the model bench at tt, thr_sink_fins the thr bench at every corner, clk500_edges and clock_vote_sign their commands on a clean and a faulted copy |

The sign-off's spec check took 979 s wall and the faults 436 s. The lane and model benches, which each measure the corner's blocks on their own, hold about three quarters of the CPU time.

## Figures

Printed by `build/bin/ci_table --measured --limits signoff/lane.limits.toml,signoff/lane.toml --values build/signoff/lane/spec/values.csv` from this run's values. "schematic" is transistors with estimated wire loads, "model" the link model with the Verilated logic on block figures measured in the same bench at the same corner. Two rows read "schematic" from their locked wording but come from the model: xtalk_loss is the long-run (peak-distortion) eye with and without the neighbours on the transistor pulse responses, and the lane's model_agreement compares the model with the transistor lane.

| Row | Source | Figure | tt | ss | ss_cold | ff | Limit |
|---|---|---|---|---|---|---|---|
| prbs_errors_tt | schematic | lane.errors | 0 | | | | at most 0 errors |
| prbs_bits_tt | schematic | lane.bits | 128 | | | | at least 127 bits |
| prbs_errors | schematic | lane.errors | 0 | 0 | 0 | 0 | at most 0 errors |
| prbs_bits | schematic | lane.bits | 128 | 128 | 128 | 136 | at least 127 bits |
| eye_height | schematic | lane.eye_height_mv | | 99.59 | 91.91 | | at least 30 mV |
| eye_width | schematic | lane.eye_width_ui | | 0.6778 | 0.6517 | | at least 0.25 UI |
| energy | schematic | lane.energy_pj_per_bit | 0.1284 | | | | at most 0.8 pJ/bit |
| model_agreement | model against schematic | lane.model_eye_width_error_pct | 1.54 | 2.41 | 1.36 | 4.03 | at most 20 % |
| xtalk_loss (stretch) | schematic | lane.xtalk_height_loss_pct | 92.18 (missed) | 81.53 (missed) | 88.2 (missed) | 105.4 (missed) | at most 40 % |
| ctle_peaking | schematic | ctle.peaking_db | | 6.454 | 7.472 | | at least 4 dB |
| return_loss | schematic | rl.min_db | 12.99 | 11.37 | 11.35 | 14.04 | at least 10 dB |
| model_lock_plus | model | model.ppm_plus_locked | 1 | 1 | 1 | 1 | at least 1 flag |
| model_errors_plus | model | model.ppm_plus_errors | 1 (missed) | 0 | 0 | 3168 (missed) | at most 0 errors |
| model_bits_plus | model | model.ppm_plus_bits | 1.225e+07 | 1.225e+07 | 1.225e+07 | 1.225e+07 | at least 1e+07 bits |
| model_lock_minus | model | model.ppm_minus_locked | 1 | 1 | 1 | 1 | at least 1 flag |
| model_errors_minus | model | model.ppm_minus_errors | 0 | 1 (missed) | 0 | 2097 (missed) | at most 0 errors |
| model_bits_minus | model | model.ppm_minus_bits | 1.225e+07 | 1.225e+07 | 1.225e+07 | 1.225e+07 | at least 1e+07 bits |
| model_ppm | model | model.freq_offset_ppm | 200 | 200 | 200 | 200 | at least 200 ppm |
| eyescan_agreement | model | model.eyescan_width_error_pct | 60.41 (missed) | 39.71 (missed) | 49.12 (missed) | 53.97 (missed) | at most 20 % |
| ber (stretch) | model | model.ber_exponent | 7.56 (missed) | 17.16 | 23.84 | 3.588 (missed) | at least 12 -log10 |
| logic_bench | logic RTL | logic.failures | 28 (missed) | | | | at most 0 failures |
| logic_cases | logic RTL | logic.cases | 57 | | | | at least 6 cases |
| reset_unknowns | logic RTL in Icarus | reset.unknown_outputs | 0 | | | | at most 0 outputs |
| thr_cm | schematic | thr.cm_difference_mv | 0.5242 | 1.582 | 0.1087 | 1.942 | at most 10 mV |
| thr_d_step (stretch) | schematic | thr.d_step_mv | 4 | 3.8 | 3.8 | 4.2 | 3.6 to 4.4 mV |
| thr_e_step (stretch) | schematic | thr.e_step_mv | 4 | 3.795 | 3.801 | 4.203 | 3.6 to 4.4 mV |
| thr_e_tau (stretch) | schematic | thr.e_tau_ns | 2.788 | 3.521 | 3.519 | 2.14 | at most 6 ns |
| thr_power | schematic | thr.dac_power_uw | 38.19 | 31.05 | 30.41 | 48.48 | at most 100 uW |
| trim_centre | model | model.trim_largest_code | 1 | | | | at most 4 codes |

Other figures of this run: the lane's trained codes at tt were CTLE 2, PI 15, D 20, E 40, trims -1, 1, -1 on both phases; the model bench chose CTLE code 2 at tt and ss_cold and 3 at ss and ff, where the long-run eye was 7.8 mV and 0.048 UI at tt, 22.9 mV and 0.125 UI at ss, 14.5 mV and 0.073 UI at ss_cold and closed (-5.0 mV) at ff. The planted faults were caught as follows: clock_vote_sign by `make logic-test` ("FAIL: 16 late votes move the phase"), thr_sink_fins by row thr_cm (102.9 mV at tt), clk500_edges by `make flow-check` ("FAIL: negative setup slack at the slow corner") and slicer_pair_fins by row trim_centre (21 codes at tt).

## Rerun at the final commit

The same command at commit 823bbb3 (the last code change; later commits change only documents and records) ended the same way: exit 0, SIGNOFF OPEN with 20 of 36 spec items (826 s) and 4 of 4 planted faults (416 s), `make test` 136 passed, and every value in `build/signoff/lane/spec/values.csv` identical to the run above. Wall time 25.4 minutes (1,524 s by the script's own clock), CPU time 102.8 minutes (6,096 s user and 71 s system), still over the 100 CPU-minute budget. The two runs' CPU times differ by 11 % for the same work, with nothing else running on the machine.
