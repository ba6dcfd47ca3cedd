# Block characterisation runs

`benches/characterise.sh` measures the lane's undrawn blocks at one corner through the corner's header and cell netlist and writes `model.params` in the bench's run folder. Each row below is one run of `signoff sim signoff/lane.toml blocks --corner C` (the bench runs `bash benches/characterise.sh --print`) on the schematic, one corner at a time on one core, and `model.params` lands in `build/signoff/lane.sim.blocks/spec/blocks/C/`. The tt file is kept as `tests/cases/model_tt.params`.

## Headline figures

Slicer figures are for the upper data slicer at +D, the lower one at -D and the error slicer at +E, with D and E the codes nearest H/2 and H. Offsets are input referred against the DAC's own vdp - vdn or vep - ven at trim 0. Memory is the trip point after a +50 mV decision less the trip point after a -50 mV decision.

| Corner | CTLE code | Main cursor (mV) | H (mV) | Offset hi / lo / err (mV) | Sensitivity data / err (mV) | Memory data / err (mV) | Sampling instant data / err (ps) | Largest trim step (mV) | Trim +31 / -31 (mV) | D / E step (mV) | E time constant (ns) | PI smallest / largest step (ps) | PI pins to ck0 (ps) | ck180 after ck0's fall (ps) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3 | 149.8 | 177.7 | 0.022 / 0.186 / 0.069 | 0.0078 / 0.0078 | 0.297 / 0.328 | 4.51 / 4.79 | 2.706 | 63.872 / -60.136 | 3.994 / 3.991 | 5.5368 | -0.76636 / 5.9564 | 257.25 | -2.2829 | 345.2 |
| ss | 3 | 151.72 | 194.57 | 13.022 / -13.877 / 28.045 | 0.0977 / 0.1211 | 1.633 / 1.93 | 5.84 / 6.18 | 1.897 | 38.343 / -39.022 | 3.792 / 3.789 | 7.0029 | -0.43612 / 5.1179 | 401 | -2.9369 | 306.2 |
| ss_cold | 2 | 163.59 | 198.35 | 4.685 / -4.111 / 11.502 | 0.0313 / 0.0391 | -0.156 / -0.227 | 6.29 / 6.52 | 1.888 | 46.421 / -42.954 | 3.794 / 3.792 | 6.9989 | 0.5374 / 4.8035 | 353.25 | -2.4215 | 395.7 |
| ff | 3 | 133.11 | 151.02 | -10.534 / 10.928 / -16.548 | 0.0078 / 0.0078 | 0.07 / 0.07 | 2.5 / 3.28 | 3.839 | 90.8 / -77.337 | 4.195 / 4.192 | 4.2371 | 0.31577 / 4.0771 | 274 | -1.7428 | 371 |

## Method and accuracy

| Measurement | How | Accuracy |
|---|---|---|
| Pulse responses | One deck a CTLE code, a single UI of +1 on the victim, then neighbour 1, then neighbour 2, each 52 UI apart; `tran 2.5p`; the quiet level over the 40 ps before each launch is removed; samples every 1.25 ps over 48 UI | within 0.45 mV of a 1 ps run at tt |
| CTLE offsets and output common mode | operating point of the code 0 deck, cal low and high | exact for the undrawn lane (both near 1e-8 mV) |
| Slicer trip points | bisection, 10 runs, one test a run in the cycle after a set below the bracket; 15 codes of the upper data and error slicers, 3 of the lower | 0.1 mV at trim 0, 0.3 mV at code 31 |
| Offsets | mean of the trip points after a -50 mV and after a +50 mV set, trim 0, at the working threshold | 4 uV bisection, plus the memory's asymmetry |
| Trim curves | monotonic cubic over the magnitude through codes 0, 1, 2, 4, 8, 16 and 31 of each sign; checked at codes 21 and 44 (run fails above 3 mV); the lower data slicer's curve is the upper's mirrored (sign bit flipped, negated) and checked at codes 16 and 48 | checks within 0.3 to 0.7 mV; lower slicer mirror within 1.2 mV |
| Sensitivity | half the span, for rising and falling decisions, between the level that settles q by 62.5 ps and the trip point read at 110 ps, each by bisection | 8 uV (a figure at 0.0078 mV means below that) |
| Sampling instant | input steps 5 mV across the trip point at a tried offset from the clock edge, up then down; four rounds of four offsets over -30 to +40 ps | 0.1 ps |
| Threshold DAC curves | operating point at every D and E pin code | exact |
| E's time constant | -E to +E step with the two error slicers (clock low) and 50 um of wire on each output; single-pole least-squares fit over 39 ns | fit error below 0.02 mV rms at tt |
| Interpolator curve | binary codes 0 to 63 in turn, Gray at the pins, each held 130 ps after 1.2 ns at code 0, from an operating point with 100 Mohm shunts; each ck0 crossing takes the code on the pins one latency earlier, the latency chosen for the evenest steps | dynamic: up to about 2.6 ps against the static sweep of `benches/pi.sp` |

## Findings

- The slicer's threshold scales with the reference pair's common mode. At ss the upper data slicer trips 13.0 mV above D (91.3 mV) and the error slicer 28.0 mV above E (185.5 mV), a gain of about 1.14, because the references sit at the DAC's 0.50 V and the signal at the CTLE's 0.449 V. At ff the gain is about 0.87 (CTLE at 0.557 V). A single offset fits only near the measured level.
- A decision moves the next trip point. At ss the trip after a +50 mV decision lies 1.6 mV (data) and 1.9 mV (error) above the trip after a -50 mV one. At tt, ss_cold and ff it stays within 0.35 mV.
- The trim lines (1 Mohm pull-ups) settle for about 2 ns after the start, which moves trip points by about 1 mV over the first few cycles, so every trip test sits in the same cycle of its run.
- The trim bits do not add: in a first tt run the bit weights of +1 to +16 sum to 75.5 mV where code +31 gives 62.9 mV, so the curve is interpolated over the magnitude.
- At ss the trim reaches +38.3 / -39.0 mV at threshold +91 mV, under the block's 40 mV range. At ff its largest step is 3.84 mV, over the block's 3 mV step.
- The interpolator's unused sign pair has a floating tail (tbi, tbq). After a supply ramp it charges from 0.39 to 0.55 V between 2 and 4.75 ns at tt and ck0 drifts by about 8 ps. The clock deck starts from an operating point with 100 Mohm shunts instead.
- The interpolator takes 260 to 400 ps (about three periods) from its code pins to ck0.
- The characterisation costs 306 to 396 CPU seconds a corner, over the 240 s aim. The interpolator sweep takes about 190 s of it (830 devices over 10 ns), the pulses about 45 s and the slicer searches about 80 s.

## Trim after the redesign

`signoff sim signoff/lane.toml model --corner tt` at commit 73ae367 (switched resistors and capacitors in place of the varactors, `runs/trim.md`) passed the characterisation's trim check and went on to the model. Its block figures at tt:

| Figure | Value |
|---|---|
| Trim +31 / -31, upper data slicer at D 22 (mV) | 44.179 / -41.286 |
| Largest trim step (mV) | 1.589 |
| Interpolation against the direct codes, worst of hi / err / lo (mV) | 0.108 / 0.022 / 0.108 |
| Lower data slicer, codes 16 and 48, direct against mirrored (mV) | 22.883 / -23.438 against 22.477 / -23.461 |
| Offsets at trim 0, hi / lo / err (mV) | -16.693 / 16.689 / -35.620 |
| Characterisation CPU (s) | 363.6 |

The offsets at trim 0 are not the slicer's. The characterisation's DAC deck (`dac_curve.txt` of the same run) puts the midpoint of both pairs at 0.4538 V at every code, 48.6 mV below the CTLE's common mode of 0.5024 V that the signal is driven at, so the reference pair runs at a lower gm than the signal pair and the threshold scales by about 0.81. The threshold bench reads the DAC's midpoint within 0.52 mV of the CTLE's common mode at tt, and one slicer with both pairs at that common mode trips within 1.6 mV (D) and 3.6 mV (E) of its threshold at trim 0 (`runs/trim.md`). The trained trims of this run (+13, -11 and +23 codes) take up the deck's offsets instead.
