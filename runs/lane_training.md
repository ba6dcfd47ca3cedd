# Lane with the codes of the trained logic

The runs below took the crosstalk figure from the model. The bench now takes it from two front-end transistor runs at the trained CTLE code, with the neighbours switching and quiet, as the row states (`runs/signoff_ci_round2.md`).

The lane bench (`benches/lane.sh`) no longer picks its own codes. At each corner it runs the block characterisation (`benches/characterise.sh`, in the `blocks` subfolder of the run), trains rx_top on the link model at 0 ppm with the lane's own symbols and time base, and runs the transistor lane with the codes that the logic drives at the end of training. The model tool picks the CTLE code from its own eye at each code, as firmware would, and writes it to the CTLE register before the run bit. `build/bin/lane_sources` turns the model's `lane_*_pins` figures into the deck's static sources through model/codes.hpp and refuses a training that did not reach RUN, a pin pattern wider than its bus, a fraction and a negative-zero trim.

The PI code is the phase register averaged over 256 reads. E is E+ (the level near +H), D and the six trims are as the logic drives them in RUN, and cal is low.

## Figures

| Figure | Source |
|---|---|
| errors, bits, eye, energy, pad mean | transistor lane, as before |
| model_eye_width_error_pct | model eye width (noise and jitter off, lane symbols and CTLE code, same UI window) against the transistor eye width at the slicer inputs, absolute |
| xtalk_height_loss_pct | the model: eye height with the neighbours switching against the same with the neighbours quiet (`--quiet-neighbours`), both on the characterised pulses of the chosen CTLE code |

The crosstalk figure comes from the model because two front-end transistor runs would add about a minute a corner, and ff is already near the 20-minute budget. At tt the model reads 41.88% where the transistor front end read 39.22% (runs/lane_cost.md). The quiet eyes agree (135.96 against 135.79 mV) and the model's eye with the neighbours switching is 3.5 mV lower (79.02 against 82.54 mV), so the model overstates the loss by about 2.7 points.

## Runs

Each row is `/usr/bin/time -v signoff sim signoff/lane.toml lane --corner C` in a fresh clone of the branch, with build/bin copied in. Two corners ran at a time on the shared machine. The characterisation ran with the change to benches/blocks/dac.sp and benches/characterise.sh described below, without which its DAC deck does not load.

| Corner | Errors | Eye (mV, UI) | Energy (pJ/bit) | Model eye width (UI) | Width error (%) | Crosstalk loss, model (%) | Codes (CTLE, PI, D, E) | Trims (hi, lo, err, both phases) | CPU (min) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 in 136 | 77.81, 0.558 | 0.1261 | 0.569 | 2.13 | 41.88 | 3, 15, 22, 44 | 8, −8, 16 | 14.3 |
| ss | 19 in 136 | 99.00, 0.678 | 0.1121 | 0.661 | 2.38 | 36.98 | 3, 36, 22, 44 | 12, −10, 24 | 13.4 |
| ss_cold | 15 in 136 | 91.89, 0.649 | 0.1049 | 0.661 | 1.84 | 39.32 | 2, 37, 26, 51 | 11, −10, 22 (even), 12, −10, 21 (odd) | 14.6 |
| ff | main deck aborted | | | 0.354 | | 57.61 | 3, 53, 18, 35 | 8, −6, 12 | 9.2 to the abort |

The characterisation took 354 s (tt), 326 s (ss), 364 s (ss_cold) and 409 s (ff) of CPU time, the model's training and eyes about 3 s, and the main deck 495 s (tt), 470 s (ss) and 506 s (ss_cold) of analysis time. At ss_cold the model's eye is higher at CTLE code 2 (96.7 mV) than at code 3 (92.3 mV), so the logic runs with code 2, as the characterisation's own choice does.

| ss, decision path merged | 0 in 136 | 99.74, 0.677 | 0.1135 | 0.661 | 2.37 | 36.98 | 3, 37, 23, 45 | 12, −10, 24 | 15.5 |

The first four rows ran before the decision path's repair was merged. The errors at ss (19) and ss_cold (15) are of the kind that runs/lane_cost.md traces to the decision path (19 and 13 there), now with trained PI codes and trims. With the decision branch merged (commit 2cf4993) the same ss run reads no error in 136 bits. ss_cold was not rerun after the merge.

## ff

At ff the main deck stops with "Timestep too small" (trouble with node iref) at 2.54 ns, after singular-matrix warnings on trim lines (`xl.xodd.xlo.xtrim.la1`). The same deck with all six trims at 0 stops the same way at 2.10 ns (warnings on `xl.xodd.xerr.xtrim.lb1`), so the trained codes do not cause it. Both decks already warn of a singular matrix at `xl.xeven.xhi.xtrim.lb2` at the operating point. The bench fails the corner, as it must.

## Block characterisation's DAC deck

The threshold DAC now senses the CTLE's outputs and takes its bias from ictle (`thr_dac ... vdp vdn vep ven outp outn ictle vdd vss`), so benches/blocks/dac.sp no longer loads. The runs above used this change:

- benches/blocks/dac.sp: `Iref vdd iref 20u`, `Xbias iref ictle ipi vdd 0 bias`, `Rpi ipi 0 15k`, `Voutp outp 0 {incm}`, `Voutn outn 0 {incm}`, and the instance `Xdac ... vdp vdn vep ven outp outn ictle vdd 0 thr_dac`,
- benches/characterise.sh: the dac_curve deck also gets `.param incm=$ctle_cm`.

With it the slicer offsets at trim 0 read −16.9 / +16.8 / −35.9 mV (hi / lo / err) at tt, where the blocks record reads near 0 with the previous DAC, and the trained trims take them up.
