# Wire loads doubled

Written by `make wire2` with meas/tools/wire_table.cpp. Every figure is from the schematic with estimated wire loads, except the model rows, which come from the model on block figures measured at the same corner and wire load. A margin is the distance to the nearer bound in the row's unit, positive when the row is met.

The wire = 1 figures come from build/wire1/values.csv (the values of an earlier whole sign-off run at the same commit).

Command: `make wire2 WIRE_BENCHES='rl ctle pi thr decision offset model lane' WIRE_CORNERS=tt,ss,ss_cold,ff WIRE1_VALUES=build/wire1/values.csv`

Binding rows met at every corner measured: 28 of 34 at wire = 1, 6 of 34 at wire = 2 (10 binding rows not measured by these benches).
Binding rows met at wire = 1 and missed at wire = 2: pi_monotonic pi_max_step decision_bit_hold decision_hi_hold decision_capture decision_slicer_tq.

Binding rows met at wire = 1 with no figure at wire = 2 at one corner or more (a bench that stopped, or one not run at wire = 2): prbs_errors_tt prbs_bits_tt eye_height eye_width energy offset_samples model_lock_plus model_bits_plus model_lock_minus model_bits_minus model_ppm logic_bench logic_cases reset_unknowns thr_cm thr_power.

| Row | Corner | Wire 1 | Wire 2 | Move | Unit | Limit | Margin at 1 | Margin at 2 | At wire 2 |
|---|---|---|---|---|---|---|---|---|---|
| prbs_errors_tt | tt | 0 |  |  | errors | at most 0 | 0 |  | not measured |
| prbs_bits_tt | tt | 128 |  |  | bits | at least 127 | 1 |  | not measured |
| prbs_errors | | | | | errors | at most 0 | | | not measured |
| prbs_bits | | | | | bits | at least 127 | | | not measured |
| eye_height | ss | 99.14 |  |  | mV | at least 30 | 69.14 |  | not measured |
| eye_height | ss_cold | 93.35 |  |  | mV | at least 30 | 63.35 |  | not measured |
| eye_width | ss | 0.677 |  |  | UI | at least 0.25 | 0.427 |  | not measured |
| eye_width | ss_cold | 0.6509 |  |  | UI | at least 0.25 | 0.4009 |  | not measured |
| energy | tt | 0.1264 |  |  | pJ/bit | at most 0.8 | 0.6736 |  | not measured |
| model_agreement | | | | | % | at most 20 | | | not measured |
| xtalk_loss | | | | | % | at most 40 | | | not measured |
| offset_trimmed | tt | 32.36 |  |  | mV | at most 10 | -22.36 |  | not measured |
| offset_trimmed | ss | 32.4 |  |  | mV | at most 10 | -22.4 |  | not measured |
| offset_trimmed | ss_cold | 32.31 |  |  | mV | at most 10 | -22.31 |  | not measured |
| offset_trimmed | ff | 32.32 |  |  | mV | at most 10 | -22.32 |  | not measured |
| offset_samples | tt | 48 |  |  | slicers | at least 48 | 0 |  | not measured |
| offset_samples | ss | 48 |  |  | slicers | at least 48 | 0 |  | not measured |
| offset_samples | ss_cold | 48 |  |  | slicers | at least 48 | 0 |  | not measured |
| offset_samples | ff | 48 |  |  | slicers | at least 48 | 0 |  | not measured |
| offset_untrimmed | tt | 27.3 |  |  | mV | reported |  |  | not measured |
| offset_untrimmed | ss | 24.22 |  |  | mV | reported |  |  | not measured |
| offset_untrimmed | ss_cold | 25.79 |  |  | mV | reported |  |  | not measured |
| offset_untrimmed | ff | 37.22 |  |  | mV | reported |  |  | not measured |
| ctle_peaking | tt |  | 6.689 |  | dB | at least 4 |  | 2.689 | met |
| ctle_peaking | ss | 6.454 | 6.159 | -0.2952 | dB | at least 4 | 2.454 | 2.159 | met |
| ctle_peaking | ss_cold | 7.472 | 7.171 | -0.3012 | dB | at least 4 | 3.472 | 3.171 | met |
| ctle_peaking | ff |  | 6.015 |  | dB | at least 4 |  | 2.015 | met |
| pi_monotonic | tt |  | 1.101 |  | ps | at least 0 |  | 1.101 | met |
| pi_monotonic | ss | 0.9575 | -0.7408 | -1.698 | ps | at least 0 | 0.9575 | -0.7408 | **missed, met at wire = 1** |
| pi_monotonic | ss_cold | 1.216 | -0.07806 | -1.294 | ps | at least 0 | 1.216 | -0.07806 | **missed, met at wire = 1** |
| pi_monotonic | ff |  | 0.6018 |  | ps | at least 0 |  | 0.6018 | met |
| pi_max_step | tt |  | 3.022 |  | ps | at most 4 |  | 0.9775 | met |
| pi_max_step | ss | 3.498 | 6.173 | 2.674 | ps | at most 4 | 0.5015 | -2.173 | **missed, met at wire = 1** |
| pi_max_step | ss_cold | 3.029 | 4.546 | 1.517 | ps | at most 4 | 0.9706 | -0.5459 | **missed, met at wire = 1** |
| pi_max_step | ff |  | 4.148 |  | ps | at most 4 |  | -0.1479 | missed |
| pi_codes | tt |  | 64 |  | codes | at least 64 |  | 0 | met |
| pi_codes | ss | 64 | 64 | 0 | codes | at least 64 | 0 | 0 | met |
| pi_codes | ss_cold | 64 | 64 | 0 | codes | at least 64 | 0 | 0 | met |
| pi_codes | ff |  | 64 |  | codes | at least 64 |  | 0 | met |
| pi_glitch | tt | 60.05 | 59.96 | -0.0907 | ps | at least 45 | 15.05 | 14.96 | met |
| pi_glitch | ss | 59.45 | 59.42 | -0.0302 | ps | at least 45 | 14.45 | 14.42 | met |
| pi_glitch | ss_cold | 59.85 | 59.78 | -0.0761 | ps | at least 45 | 14.85 | 14.78 | met |
| pi_glitch | ff | 60.79 | 60.36 | -0.4294 | ps | at least 45 | 15.79 | 15.36 | met |
| return_loss | tt | 12.99 | 12.75 | -0.2367 | dB | at least 10 | 2.986 | 2.75 | met |
| return_loss | ss | 11.37 | 11.16 | -0.21 | dB | at least 10 | 1.369 | 1.159 | met |
| return_loss | ss_cold | 11.35 | 11.14 | -0.2057 | dB | at least 10 | 1.345 | 1.14 | met |
| return_loss | ff | 14.04 | 13.82 | -0.2257 | dB | at least 10 | 4.041 | 3.816 | met |
| model_lock_plus | tt | 1 |  |  | flag | at least 1 | 0 |  | not measured |
| model_lock_plus | ss | 1 |  |  | flag | at least 1 | 0 |  | not measured |
| model_lock_plus | ss_cold | 1 |  |  | flag | at least 1 | 0 |  | not measured |
| model_lock_plus | ff | 1 |  |  | flag | at least 1 | 0 |  | not measured |
| model_errors_plus | tt | 315 |  |  | errors | at most 0 | -315 |  | not measured |
| model_errors_plus | ss | 1 |  |  | errors | at most 0 | -1 |  | not measured |
| model_errors_plus | ss_cold | 0 |  |  | errors | at most 0 | 0 |  | not measured |
| model_errors_plus | ff | 4289 |  |  | errors | at most 0 | -4289 |  | not measured |
| model_bits_plus | tt | 1e+07 |  |  | bits | at least 1e+07 | 64 |  | not measured |
| model_bits_plus | ss | 1e+07 |  |  | bits | at least 1e+07 | 64 |  | not measured |
| model_bits_plus | ss_cold | 1e+07 |  |  | bits | at least 1e+07 | 64 |  | not measured |
| model_bits_plus | ff | 1e+07 |  |  | bits | at least 1e+07 | 64 |  | not measured |
| model_lock_minus | tt | 1 |  |  | flag | at least 1 | 0 |  | not measured |
| model_lock_minus | ss | 1 |  |  | flag | at least 1 | 0 |  | not measured |
| model_lock_minus | ss_cold | 1 |  |  | flag | at least 1 | 0 |  | not measured |
| model_lock_minus | ff | 1 |  |  | flag | at least 1 | 0 |  | not measured |
| model_errors_minus | tt | 344 |  |  | errors | at most 0 | -344 |  | not measured |
| model_errors_minus | ss | 0 |  |  | errors | at most 0 | 0 |  | not measured |
| model_errors_minus | ss_cold | 1 |  |  | errors | at most 0 | -1 |  | not measured |
| model_errors_minus | ff | 5793 |  |  | errors | at most 0 | -5793 |  | not measured |
| model_bits_minus | tt | 1e+07 |  |  | bits | at least 1e+07 | 64 |  | not measured |
| model_bits_minus | ss | 1e+07 |  |  | bits | at least 1e+07 | 64 |  | not measured |
| model_bits_minus | ss_cold | 1e+07 |  |  | bits | at least 1e+07 | 64 |  | not measured |
| model_bits_minus | ff | 1e+07 |  |  | bits | at least 1e+07 | 64 |  | not measured |
| model_ppm | tt | 200 |  |  | ppm | at least 200 | 0 |  | not measured |
| model_ppm | ss | 200 |  |  | ppm | at least 200 | 0 |  | not measured |
| model_ppm | ss_cold | 200 |  |  | ppm | at least 200 | 0 |  | not measured |
| model_ppm | ff | 200 |  |  | ppm | at least 200 | 0 |  | not measured |
| eyescan_agreement | | | | | % | at most 20 | | | not measured |
| ber | tt | 5.051 |  |  | -log10 | at least 12 | -6.949 |  | not measured |
| ber | ss | 9.373 |  |  | -log10 | at least 12 | -2.627 |  | not measured |
| ber | ss_cold | 7.686 |  |  | -log10 | at least 12 | -4.314 |  | not measured |
| ber | ff | 3.961 |  |  | -log10 | at least 12 | -8.039 |  | not measured |
| logic_bench | tt | 0 |  |  | failures | at most 0 | 0 |  | not measured |
| logic_cases | tt | 22 |  |  | cases | at least 6 | 16 |  | not measured |
| reset_unknowns | tt | 0 |  |  | outputs | at most 0 | 0 |  | not measured |
| flow_drc | | | | | violations | at most 0 | | | not measured |
| setup_slow | | | | | ps | at least 0 | | | not measured |
| hold_slow | | | | | ps | at least 0 | | | not measured |
| setup_fast | | | | | ps | at least 0 | | | not measured |
| hold_fast | | | | | ps | at least 0 | | | not measured |
| flow_derate | | | | | % | at least 5 | | | not measured |
| thr_cm | tt | 0.5242 |  |  | mV | at most 10 | 9.476 |  | not measured |
| thr_cm | ss | 1.582 |  |  | mV | at most 10 | 8.418 |  | not measured |
| thr_cm | ss_cold | 0.1087 |  |  | mV | at most 10 | 9.891 |  | not measured |
| thr_cm | ff | 1.942 |  |  | mV | at most 10 | 8.058 |  | not measured |
| thr_d_step | tt | 4 |  |  | mV | 3.6 to 4.4 | 0.4 |  | not measured |
| thr_d_step | ss | 3.8 |  |  | mV | 3.6 to 4.4 | 0.2001 |  | not measured |
| thr_d_step | ss_cold | 3.8 |  |  | mV | 3.6 to 4.4 | 0.2 |  | not measured |
| thr_d_step | ff | 4.2 |  |  | mV | 3.6 to 4.4 | 0.2002 |  | not measured |
| thr_e_step | tt | 4 |  |  | mV | 3.6 to 4.4 | 0.3998 |  | not measured |
| thr_e_step | ss | 3.795 |  |  | mV | 3.6 to 4.4 | 0.1947 |  | not measured |
| thr_e_step | ss_cold | 3.801 |  |  | mV | 3.6 to 4.4 | 0.2005 |  | not measured |
| thr_e_step | ff | 4.203 |  |  | mV | 3.6 to 4.4 | 0.1971 |  | not measured |
| thr_e_tau | tt | 2.788 |  |  | ns | at most 6 | 3.212 |  | not measured |
| thr_e_tau | ss | 3.521 |  |  | ns | at most 6 | 2.479 |  | not measured |
| thr_e_tau | ss_cold | 3.519 |  |  | ns | at most 6 | 2.481 |  | not measured |
| thr_e_tau | ff | 2.14 |  |  | ns | at most 6 | 3.86 |  | not measured |
| thr_power | tt | 38.19 |  |  | uW | at most 100 | 61.81 |  | not measured |
| thr_power | ss | 31.05 |  |  | uW | at most 100 | 68.95 |  | not measured |
| thr_power | ss_cold | 30.41 |  |  | uW | at most 100 | 69.59 |  | not measured |
| thr_power | ff | 48.48 |  |  | uW | at most 100 | 51.52 |  | not measured |
| decision_bit_setup | tt | 32.52 | 29.42 | -3.1 | ps | at least 15 | 17.52 | 14.42 | met |
| decision_bit_setup | ss | 25.29 | 16.83 | -8.459 | ps | at least 15 | 10.29 | 1.834 | met |
| decision_bit_setup | ss_cold | 26.56 | 23.2 | -3.358 | ps | at least 15 | 11.56 | 8.197 | met |
| decision_bit_setup | ff | 41.73 | 38.6 | -3.129 | ps | at least 15 | 26.73 | 23.6 | met |
| decision_bit_hold | tt | 45.67 | 33.93 | -11.74 | ps | at least 15 | 30.67 | 18.93 | met |
| decision_bit_hold | ss | 26.84 | -56.83 | -83.67 | ps | at least 15 | 11.84 | -71.83 | **missed, met at wire = 1** |
| decision_bit_hold | ss_cold | 37.95 | 14.12 | -23.83 | ps | at least 15 | 22.95 | -0.8811 | **missed, met at wire = 1** |
| decision_bit_hold | ff | 51.34 | 48.67 | -2.663 | ps | at least 15 | 36.34 | 33.67 | met |
| decision_hi_setup | tt | 42.86 | 37.43 | -5.432 | ps | at least 15 | 27.86 | 22.43 | met |
| decision_hi_setup | ss | 32.94 | 18.73 | -14.22 | ps | at least 15 | 17.94 | 3.725 | met |
| decision_hi_setup | ss_cold | 39.13 | 34.66 | -4.477 | ps | at least 15 | 24.13 | 19.66 | met |
| decision_hi_setup | ff | 45.05 | 45.48 | 0.4284 | ps | at least 15 | 30.05 | 30.48 | met |
| decision_hi_hold | tt | 51.63 | 47.55 | -4.075 | ps | at least 15 | 36.63 | 32.55 | met |
| decision_hi_hold | ss | 40.24 | -54.35 | -94.59 | ps | at least 15 | 25.24 | -69.35 | **missed, met at wire = 1** |
| decision_hi_hold | ss_cold | 46.5 | 42.21 | -4.294 | ps | at least 15 | 31.5 | 27.21 | met |
| decision_hi_hold | ff | 55.46 | 54.07 | -1.391 | ps | at least 15 | 40.46 | 39.07 | met |
| decision_capture | tt | 0 | 0 | 0 | errors | at most 0 | 0 | 0 | met |
| decision_capture | ss | 0 | 12 | 12 | errors | at most 0 | 0 | -12 | **missed, met at wire = 1** |
| decision_capture | ss_cold | 0 | 2 | 2 | errors | at most 0 | 0 | -2 | **missed, met at wire = 1** |
| decision_capture | ff | 0 | 0 | 0 | errors | at most 0 | 0 | 0 | met |
| decision_slicer_tq | tt |  | 35.68 |  | ps | at most 45 |  | 9.323 | met |
| decision_slicer_tq | ss | 42 | 55.73 | 13.73 | ps | at most 45 | 3.002 | -10.73 | **missed, met at wire = 1** |
| decision_slicer_tq | ss_cold | 40.27 | 45.62 | 5.352 | ps | at most 45 | 4.728 | -0.6235 | **missed, met at wire = 1** |
| decision_slicer_tq | ff |  | 25.94 |  | ps | at most 45 |  | 19.06 | met |
| decision_err_setup | tt | 29.62 | 28.17 | -1.456 | ps | at least 15 | 14.62 | 13.17 | met (stretch) |
| decision_err_setup | ss | 21.85 | 27.91 | 6.057 | ps | at least 15 | 6.849 | 12.91 | met (stretch) |
| decision_err_setup | ss_cold | 24.45 | 42.85 | 18.4 | ps | at least 15 | 9.448 | 27.85 | met (stretch) |
| decision_err_setup | ff | 39.38 | 37.84 | -1.537 | ps | at least 15 | 24.38 | 22.84 | met (stretch) |
| decision_err_hold | tt | 49.73 | 39.65 | -10.09 | ps | at least 15 | 34.73 | 24.65 | met (stretch) |
| decision_err_hold | ss | 33 | -59.04 | -92.04 | ps | at least 15 | 18 | -74.04 | missed (stretch) |
| decision_err_hold | ss_cold | 43.42 | 40.64 | -2.776 | ps | at least 15 | 28.42 | 25.64 | met (stretch) |
| decision_err_hold | ff | 54.41 | 52.32 | -2.085 | ps | at least 15 | 39.41 | 37.32 | met (stretch) |
| decision_err_window | tt | 91.42 | 110.3 | 18.84 | ps | reported |  |  | reported |
| decision_err_window | ss | 109.7 | 135.5 | 25.74 | ps | reported |  |  | reported |
| decision_err_window | ss_cold | 101.4 | 131.3 | 29.9 | ps | reported |  |  | reported |
| decision_err_window | ff | 83 | 94.62 | 11.61 | ps | reported |  |  | reported |
| offset_trim_range_plus | tt | 25.36 |  |  | mV | at least 40 | -14.64 |  | not measured |
| offset_trim_range_plus | ss | 23.11 |  |  | mV | at least 40 | -16.89 |  | not measured |
| offset_trim_range_plus | ss_cold | 25.38 |  |  | mV | at least 40 | -14.62 |  | not measured |
| offset_trim_range_plus | ff | 25.41 |  |  | mV | at least 40 | -14.59 |  | not measured |
| offset_trim_range_minus | tt | 25.4 |  |  | mV | at least 40 | -14.6 |  | not measured |
| offset_trim_range_minus | ss | 25.38 |  |  | mV | at least 40 | -14.62 |  | not measured |
| offset_trim_range_minus | ss_cold | 25.43 |  |  | mV | at least 40 | -14.57 |  | not measured |
| offset_trim_range_minus | ff | 25.38 |  |  | mV | at least 40 | -14.62 |  | not measured |
| offset_trim_step | tt | 3.014 |  |  | mV | at most 3 | -0.014 |  | not measured |
| offset_trim_step | ss | 4.225 |  |  | mV | at most 3 | -1.225 |  | not measured |
| offset_trim_step | ss_cold | 2.994 |  |  | mV | at most 3 | 0.006 |  | not measured |
| offset_trim_step | ff | 2.991 |  |  | mV | at most 3 | 0.009 |  | not measured |
