# Whole CI run, round 8

Command, as CI has it, in a fresh clone of main at commit 84e548a beside a copy of the shared folder, with an empty HOME, on 8 cores with nothing else running:

    rm -rf /tmp/ci && mkdir /tmp/ci && git clone -q . /tmp/ci/main && cp -r ../shared /tmp/ci/shared
    cd /tmp/ci/main && HOME=$(mktemp -d) CI=true /usr/bin/time -v bash .ci/run

It built everything, passed `make test` (139 passed, 0 failed), checked the channel model (SDD21 -14.01 dB at 8 GHz, FEXT peak 5.00 %, pulse against the IFFT of S21 0.08 % rms) and ran `signoff run signoff/lane.toml`, which ended SIGNOFF OPEN: 20 of 36 spec items passed (974 s), every failing row is on the pending list, and all four planted faults were caught (369 s). The script exited 0. Wall time 25.9 minutes (1,552 s by the script's own clock), CPU time 96.3 minutes (5,713 s user and 64 s system), against the 100 CPU-minutes that CI must stay under.

This run is the first with the CTLE's output pole, its pulse decks loaded by eight clocked slicers (two lines a deck), and the trim pair on the slicers' tails. The interpolator, decision, mismatch and flow benches run in the long regression (`benches/long.toml`, `runs/long.md`), so 12 locked rows of those benches fail here with "there is no [[bench]]" and stand in `signoff/pending` with their figures.

## Cost

| Part | CPU | Notes |
|---|---|---|
| Build, `make test`, channel | about 4 minutes | |
| Lane bench | 10.6, 10.2, 11.1 and 16.2 minutes at tt, ss, ss_cold and ff | the main deck 283, 258, 277 and 576 s; at ff the deck stopped at a too-small step under the 4 ps cap and ran again at 3 ps, both counted; the rest is the block characterisation |
| Model bench | about 6.5 minutes a corner | block characterisation 368, 348, 393 and 395 s at tt, ss, ss_cold and ff |
| thr, rl, ctle, logic, reset | about 5 minutes | thr about 35 s a corner at its 3 ps cap |
| Planted faults | 369 s wall | slicer_pair_fins reruns the model bench at tt, thr_sink_fins the thr bench at every corner, clk500_edges and clock_vote_sign their commands on a clean and a faulted copy |

Against round 7 (102.8 CPU-minutes) the trim pair halved the slicer searches and cut the lane's main deck by about a third, which paid for the slicer-loaded pulse decks (about 200 CPU-s a characterisation against 20 s with capacitors). The margin under 100 CPU-minutes is small: two quiet runs of the same work in round 7 differed by 11 %.

## Figures

Printed by `build/bin/ci_table --measured --limits signoff/lane.limits.toml,signoff/lane.toml --values build/signoff/lane/spec/values.csv` from this run's values. "schematic" is transistors with estimated wire loads, "model" the link model with the Verilated logic on block figures measured in the same bench at the same corner.

| Row | Source | Figure | tt | ss | ss_cold | ff | Limit |
|---|---|---|---|---|---|---|---|
| prbs_errors_tt | schematic | lane.errors | 0 | | | | at most 0 errors, at tt |
| prbs_bits_tt | schematic | lane.bits | 128 | | | | at least 127 bits, at tt |
| prbs_errors | schematic | lane.errors | 0 | 0 | 0 | 0 | at most 0 errors |
| prbs_bits | schematic | lane.bits | 128 | 136 | 128 | 136 | at least 127 bits |
| eye_height | schematic | lane.eye_height_mv | | 101 | 118.1 | | at least 30 mV, at ss, ss_cold |
| eye_width | schematic | lane.eye_width_ui | | 0.6588 | 0.6925 | | at least 0.25 UI, at ss, ss_cold |
| energy | schematic | lane.energy_pj_per_bit | 0.1277 | | | | at most 0.8 pJ/bit, at tt |
| model_agreement | model against schematic | lane.model_eye_width_error_pct | 0.18 | 4.77 | 4.77 | 1.51 | at most 20 % |
| xtalk_loss (stretch) | schematic | lane.xtalk_height_loss_pct | 77.95 (missed) | 93.75 (missed) | 80.18 (missed) | 82.86 (missed) | at most 40 % |
| ctle_peaking | schematic | ctle.peaking_db | | 5.969 | 7.164 | | at least 4 dB, at ss, ss_cold |
| return_loss | schematic | rl.min_db | 13.02 | 11.41 | 11.39 | 14.04 | at least 10 dB |
| model_lock_plus | model | model.ppm_plus_locked | 1 | 1 | 1 | 1 | at least 1 flag |
| model_errors_plus | model | model.ppm_plus_errors | 0 | 0 | 0 | 184 (missed) | at most 0 errors |
| model_bits_plus | model | model.ppm_plus_bits | 1.225e+07 | 1.225e+07 | 1.225e+07 | 1.225e+07 | at least 1e+07 bits |
| model_lock_minus | model | model.ppm_minus_locked | 1 | 1 | 1 | 1 | at least 1 flag |
| model_errors_minus | model | model.ppm_minus_errors | 0 | 0 | 0 | 139 (missed) | at most 0 errors |
| model_bits_minus | model | model.ppm_minus_bits | 1.225e+07 | 1.225e+07 | 1.225e+07 | 1.225e+07 | at least 1e+07 bits |
| model_ppm | model | model.freq_offset_ppm | 200 | 200 | 200 | 200 | at least 200 ppm |
| eyescan_agreement | model | model.eyescan_width_error_pct | 33.94 (missed) | 34.77 (missed) | 25.87 (missed) | 50.04 (missed) | at most 20 % |
| ber (stretch) | model | model.ber_exponent | 44.94 | 25.06 | 76.57 | 4.85 (missed) | at least 12 -log10 |
| logic_bench | logic RTL | logic.failures | 28 (missed) | | | | at most 0 failures, at tt |
| logic_cases | logic RTL | logic.cases | 57 | | | | at least 6 cases, at tt |
| reset_unknowns | logic RTL in Icarus | reset.unknown_outputs | 0 | | | | at most 0 outputs, at tt |
| thr_cm | schematic | thr.cm_difference_mv | 0.5242 | 1.582 | 0.1087 | 1.942 | at most 10 mV |
| thr_d_step (stretch) | schematic | thr.d_step_mv | 4 | 3.8 | 3.8 | 4.2 | 3.6 to 4.4 mV |
| thr_e_step (stretch) | schematic | thr.e_step_mv | 4 | 3.795 | 3.801 | 4.203 | 3.6 to 4.4 mV |
| thr_e_tau (stretch) | schematic | thr.e_tau_ns | 2.788 | 3.522 | 3.519 | 2.141 | at most 6 ns |
| thr_power | schematic | thr.dac_power_uw | 38.19 | 31.05 | 30.41 | 48.48 | at most 100 uW |
| trim_centre | model | model.trim_largest_code | 2 | | | | at most 4 codes, at tt |

## Rerun at 712c1b5

The same command at commit 712c1b5, whose only change to a bench since 84e548a moves the CTLE and return-loss benches' common loads into one include (`benches/blocks/ctle_loads.sp`, same figures at every corner), ended the same way: exit 0, SIGNOFF OPEN with 20 of 36 spec items (1,246 s) and 4 of 4 planted faults (494 s), `make test` 139 passed. Wall time 33.8 minutes (2,028 s by the script's own clock), CPU time 126.0 minutes (7,484 s user and 75 s system), over the 100 CPU-minute budget. Every deck took about a third longer than in the run above, with nothing else running in this machine's view (the lane's main deck 356, 330, 352 and 702 s at tt, ss, ss_cold and ff against 283, 258, 277 and 576 s; the model bench's characterisation 476 to 519 s against 348 to 395 s), so the host gave this run less of each core. The same work has now cost 96.3 and 126.0 CPU-minutes here.

## Rerun at c6b7b4b

The same command at commit c6b7b4b, whose changes since 712c1b5 are to the README, the datasheet, the design review, the records and the pending list alone, ended the same way: exit 0, SIGNOFF OPEN with 20 of 36 spec items (467 s) and 4 of 4 planted faults (166 s), `make test` 139 passed, every figure of the table above the same. Wall time 12.4 minutes (742 s by the script's own clock), CPU time 44.2 minutes (2,614 s user and 37 s system), under the 100 CPU-minute budget. Every deck took about half as long as in the first run above, on a host booted 12 minutes before the run (the lane's main deck 139, 126, 135 and 293 s at tt, ss, ss_cold and ff; the model bench's characterisation decks 149 to 179 s against 348 to 395 s). The same work has cost 44.2, 96.3 and 126.0 CPU-minutes on this machine in three sessions.

The same command at fc75150, which drops ci_cost from the pending list and changes documents, ended the same way: exit 0, SIGNOFF OPEN with 20 of 36 spec items (575 s), the 16 failing rows exactly the pending list's lane:spec keys, 4 of 4 planted faults (202 s), `make test` 139 passed. Wall time 14.8 minutes (887 s by the script's own clock), CPU time 54.2 minutes (3,207 s user and 43 s system).

## Earlier run, at 22dd7f6

The same command at commit 22dd7f6 ended SIGNOFF FAIL (exit 1) after 22.7 minutes wall and 88.4 CPU-minutes (5,239 s user and 68 s system), with `make test` at 139 passed. Two things failed, and both were mended before the run above:

- The lane at ff gave no figure. Its main deck stopped at a too-small step at 6.35 ns (node iref) under the 4 ps cap, and ngspice exited with 1, so the bench failed before it reached its rerun at 3 ps, which it took only on an exit status of 0. The lane's rows prbs_errors, prbs_bits and model_agreement therefore had no value at ff.
- The planted fault thr_sink_fins was not caught. The thr deck with the fault's weak sink stopped at ff at its 5 ps cap (2.62 ns, iref) and gave no value there. A rerun inside the deck at 3 ps gave 92.6 mV, but signoff reads the stop in the log and fails the run, so the deck now runs at 3 ps from the start (142 CPU-s for the four corners, `signoff sim signoff/lane.toml thr --corner tt,ss,ss_cold,ff`, every row met as before).

Every other figure of that run is the same as in the run above, except that the run above also measured the lane at ff and the thr deck at 3 ps.
