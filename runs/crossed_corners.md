# Blocks at the crossed corners

The locked corners pair each process with its own supply, temperature and passives. The specification's ranges (0.7 V ±5%, −40 to 125 °C, resistors ±15%, capacitors ±10%) also allow crossings that no locked corner covers. `make crossed` runs each block's shortest bench once at four of them, on the schematic (transistors with estimated wire loads, wire = 1), outside CI.

| Crossing | Process | vdd | temp | rfac | cfac | Takes the rows of | Why it is run |
|---|---|---|---|---|---|---|---|
| ff_hot_lowv | ff | 0.665 V | 125 °C | 0.85 | 0.90 | ff | Fast devices at the low supply and the hot end, with short resistors and small capacitors. The locked ff is cold at the high supply. Here every resistor load is 15% short, so the CML stages swing less, and the clock path and slicers have the least headroom that the fast process sees. |
| ss_lowrc | ss | 0.665 V | 125 °C | 0.85 | 0.90 | ss | The locked ss with the passives the other way. Slow devices with short loads give the least gain and swing of the resistor-loaded stages (CTLE peaking, interpolator amplitude), and the CTLE's output common mode sits closest to the supply, where the threshold DAC's loop must follow it. |
| ss_cold_lowrc | ss | 0.665 V | −40 °C | 0.85 | 0.90 | ss_cold | The locked ss_cold with the passives the other way. It adds the cold end to ss_lowrc, where the device thresholds are highest and the CTLE's output common mode is the highest of any corner run. |
| ff_highrc | ff | 0.735 V | −40 °C | 1.15 | 1.10 | ff | The locked ff with the passives the other way. Fast devices with long loads and large capacitors give the largest swings and the slowest RC poles where the devices are fastest, the highest termination for the return loss and the most CTLE peaking. |

A row that the locked limits hold at some corners only (the slow corners, for the CTLE's peaking, the interpolator and the slicer's clock-to-q) holds at the crossings that take those corners, so at ss_lowrc and ss_cold_lowrc. At the fast crossings its figure is printed and marked "not held".

## Running it

    make crossed CROSSED_JOBS=1

The target runs `signoff sim benches/crossed.toml BENCH --corner ff_hot_lowv,ss_lowrc,ss_cold_lowrc,ff_highrc` for each bench in turn, and then replaces the generated section below with the new figures. `CROSSED_BENCHES` (default `rl ctle thr pi decision`) picks the benches, `CROSSED_CORNERS` the crossings with the locked corner that each takes its rows from, and `CROSSED_JOBS` the parallel runs of one bench. A rerun of one block after a circuit change, such as `make crossed CROSSED_BENCHES=ctle`, rewrites the section with that bench alone, so compare it with the committed section through `git diff`.

`benches/crossed.toml` includes `signoff/lane.toml` and `benches/long.toml`, so the benches, cells and rows are exactly those of CI and of the long regression, and it adds the crossings as its own `[[corner]]` entries. signoff passes their rfac and cfac to the cells as it does for the locked corners. The benches cover these blocks:

| Bench | Blocks | Cost a crossing (CPU-s, this run) |
|---|---|---|
| rl | bias, pad_esd, term, ctle | 0.5 |
| ctle | bias, term, ctle | 0.5 |
| thr | bias, pad_esd, term, ctle, thr_dac, six clocked slicers with trim_dac, xor_dec | 63 |
| pi | pi, cml2cmos, clkbuf, from `benches/long.toml` | 294 |
| decision | thr_dac, slicer, trim_dac, xor_dec, clkbuf, div2, demux, from `benches/long.toml` | 275 |

The bias cell is in rl, ctle and thr. The pi and decision benches take their reference currents from their own sources, as in the long regression.

## Results

<!-- make crossed: begin -->

Written by `make crossed` at commit 6f0a9aa, with `CROSSED_JOBS=1`; the benches ran from 372aa63, whose thr deck still printed an 86% check of E's step that 6f0a9aa removed (it did not fail at any crossing, and the figures do not depend on it). Each bench ran as `signoff sim benches/crossed.toml BENCH --corner ff_hot_lowv,ss_lowrc,ss_cold_lowrc,ff_highrc -j 1`, and meas/tools/ci_table.cpp printed the table. Every figure is from the schematic (transistors with estimated wire loads, wire = 1). A row that the locked limits hold at some corners only holds at the crossings that take those corners (ff_hot_lowv=ff,ss_lowrc=ss,ss_cold_lowrc=ss_cold,ff_highrc=ff), and elsewhere its figure is marked "not held". A row that a bench did not print where it holds reads "missing".

| Bench | CPU (s) | signoff sim exit status |
|---|---|---|
| rl | 7 | 0 |
| ctle | 12 | 0 |
| thr | 159 | 0 |
| pi | 795 | 1 |
| decision | 788 | 0 |

| Row | Source | Figure | ff_hot_lowv | ss_lowrc | ss_cold_lowrc | ff_highrc | Limit |
|---|---|---|---|---|---|---|---|
| ctle_peaking | schematic | ctle.peaking_db | 5.882 (not held) | 5.004 | 5.818 | 8.583 (not held) | at least 4 dB, at ss, ss_cold |
| pi_monotonic | schematic | pi.min_step_ps | 1.206 (not held) | 1.11 | 1.248 | 0.8939 (not held) | at least 0 ps, at ss, ss_cold |
| pi_max_step | schematic | pi.max_step_ps | 3.107 (not held) | 4.118 (missed) | 2.865 | 4.069 (not held) | at most 4 ps, at ss, ss_cold |
| pi_codes | schematic | pi.codes | 64 (not held) | 64 | 64 | 64 (not held) | at least 64 codes, at ss, ss_cold |
| pi_glitch | schematic | pi.min_pulse_ps | 60.22 | 58.32 | 59.99 | 60.46 | at least 45 ps |
| return_loss | schematic | rl.min_db | 14.05 | 14.12 | 14.11 | 11.32 | at least 10 dB |
| thr_cm | schematic | thr.cm_difference_mv | 1.244 | 9.764 | 8.327 | 0.6224 | at most 10 mV |
| thr_d_step (stretch) | schematic | thr.d_step_mv | 3.8 | 3.801 | 3.801 | 4.199 | 3.6 to 4.4 mV |
| thr_e_step (stretch) | schematic | thr.e_step_mv | 3.797 | 3.788 | 3.795 | 4.207 | 3.6 to 4.4 mV |
| thr_e_tau (stretch) | schematic | thr.e_tau_ns | 2.14 | 2.139 | 2.138 | 3.524 | at most 6 ns |
| thr_power | schematic | thr.dac_power_uw | 40.81 | 39.59 | 39.02 | 37.45 | at most 100 uW |
| pi_inl | schematic | pi.inl_ps | 2.176 (missed) | 2.492 (missed) | 1.434 (missed) | 2.75 (missed) | at most 1 ps |
| decision_bit_setup | schematic | decision.bit_setup_ps | 32.45 | 23.81 | 27.66 | 39.5 | at least 15 ps |
| decision_bit_hold | schematic | decision.bit_hold_ps | 34.61 | 22.14 | 29.8 | 38.79 | at least 15 ps |
| decision_hi_setup | schematic | decision.hi_setup_ps | 45.42 | 40.47 | 42 | 50.15 | at least 15 ps |
| decision_hi_hold | schematic | decision.hi_hold_ps | 47.99 | 40.16 | 45.18 | 50.1 | at least 15 ps |
| decision_capture | schematic | decision.capture_errors | 0 | 0 | 0 | 0 | at most 0 errors |
| decision_slicer_tq | schematic | decision.slicer_tq_ps | 26.67 (not held) | 40.87 | 36.56 | 22.65 (not held) | at most 45 ps, at ss, ss_cold |
| decision_err_setup (stretch) | schematic | decision.err_setup_ps | 39.46 | 28.72 | 32.32 | 43.9 | at least 15 ps |
| decision_err_hold (stretch) | schematic | decision.err_hold_ps | 46.89 | 38.61 | 44 | 48.2 | at least 15 ps |
| decision_err_window (stretch) | schematic | decision.err_settle_ps | 88.56 | 104.2 | 96.93 | 84.09 | reported ps |

<!-- make crossed: end -->

Every row is met at every crossing where it holds, except the interpolator's largest step at ss_lowrc (4.118 ps against 4 ps) and its bend, pi_inl, which misses at every crossing as it does at every locked corner (1.43 to 2.75 ps against 1 ps). The interpolator's largest step at ff_highrc (4.069 ps) is over 4 ps too, at a fast crossing where the row does not hold. The threshold DAC's common mode keeps 0.24 mV of margin at ss_lowrc and 1.67 mV at ss_cold_lowrc, and the CTLE's peaking keeps 1.00 dB at ss_lowrc.

Other figures that the same runs printed (schematic):

| Figure | ff_hot_lowv | ss_lowrc | ss_cold_lowrc | ff_highrc |
|---|---|---|---|---|
| CTLE output common mode (V) | 0.482 | 0.505 | 0.518 | 0.494 |
| CTLE DC gain (dB) | −3.83 | −4.01 | −3.44 | −2.68 |
| CTLE power (mW) | 0.646 | 0.563 | 0.517 | 0.694 |
| Threshold DAC midpoint less CTLE common mode at the end of the transient, D / E (mV) | −0.91 / −1.22 | −9.46 / −9.63 | −8.07 / −8.27 | +1.12 / +0.64 |
| Duty cycle at ck0 (%) | 50.00 | 49.58 | 50.04 | 50.24 |
| PI / converter / clock buffer power (µW) | 521 / 50 / 145 | 451 / 38 / 135 | 455 / 25 / 130 | 601 / 50 / 197 |
| Slicer thresholds less D, hi / lo, and less E (mV) | +0.7 / −3.0, +3.7 | −3.5 / +3.5, −5.3 | +0.7 / −1.2, +3.7 | +18.0 / −19.5, +40.6 |

## Interpolator's largest step

The interpolator misses its 4 ps largest step at ss_lowrc (4.118 ps) and stands over it at ff_highrc (4.069 ps), against 3.58 ps at the locked ss and 3.95 ps at the locked ff (`runs/long.md`). Both figures are the same as the hand-made runs of the previous record, on the same circuits. At ss_cold_lowrc the largest step is 2.865 ps. All 64 codes and the wrap are monotonic, and the shortest ck0 pulse keeps at least 13 ps of margin at every crossing.

Short sweeps of codes 0 to 9, made before the interpolator's retiming clock was sped up (when the full sweeps gave 4.016 ps at ss_lowrc and 4.024 ps at ff_highrc), split each ck0 step into the interpolator's own step (the rising crossing of outp − outn) and the change of the delay from that crossing to ck0 through cml2cmos and clkbuf.

| Corner | Largest ck0 step in codes 0 to 9 (ps) | Interpolator's own step (ps) | Converter and buffer delay, before and after (ps) | Delay over codes 0 to 9 (ps) | Amplitude of outp − outn (mV) | Slope at the crossing (mV/ps) |
|---|---|---|---|---|---|---|
| ss_lowrc | 4.02 (0→1) | 1.67 | 63.9 → 66.3 | 59.1 to 66.7 | 76 to 104 | 2.8 to 7.0 |
| ss | 2.80 (0→1) | 2.70 | 67.0 → 67.1 | 60.5 to 67.1 | 120 to 142 | 3.8 to 7.2 |
| ff_highrc | 3.87 (3→4) | 1.69 | 39.8 → 42.0 | 35.4 to 43.2 | 179 to 197 | 4.0 to 13.6 |
| ff | 3.77 (5→6) | 2.03 | 40.3 → 42.1 | 32.5 to 42.1 | 142 to 152 | 4.1 to 15.2 |

- The interpolator's output crossing does not move evenly with the code, and its slope at the crossing changes by a factor of two to four over a quarter of a quadrant. The converter's delay follows that slope and the swing, so it moves by 7 to 10 ps over codes 0 to 9 at every corner. Where the delay grows in the same direction as the crossing moves, the two add up in one ck0 step.
- At ss_lowrc, 2.4 ps of the 4.02 ps step at 0→1 is the converter's delay. The interpolator's amplitude there is 76 to 104 mV against 120 to 142 mV at ss, because its 320 µA tail is fixed while Rop (800 Ω × rfac) is 26% lower. On the smaller, slower edge the converter's delay depends more on the code.
- At ff_highrc, 2.2 ps of the 3.87 ps step at 3→4 is the converter's delay. The output pole (Rop × Cop) is 65% longer than at ff, which moves the largest step by about 0.1 ps, enough to cross 4 ps.
- The same mechanism bends the curve at the locked ff (design review finding 38). A limiting stage before the converter, or a converter whose delay does not depend on the interpolator's edge, would remove both the bend and these misses, and more swing at low rfac would help at ss_lowrc.

The steps repeat the same pattern in all four quadrants, so neither settling nor the decoder sets them. The short sweeps used the bench's own reference (the second rising crossing of ip at 0.45 V) and read point (the first ck0 rise 440 ps after the changing bit).

## Threshold DAC's common mode at the slow crossings

The threshold DAC meets thr_cm at both slow crossings, but with 0.24 mV of margin at ss_lowrc and 1.67 mV at ss_cold_lowrc, against 1.58 mV and 0.11 mV of error at the locked ss and ss_cold. Operating points of the thr deck (its `.control` block replaced by `op` and a print of the named nodes, run with `ngspice -b` from each run folder of this run, and at the locked corners from the same decks with rfac 1.15 and cfac 1.10) show the cause:

| Node (V) | ss | ss_lowrc | ss_cold | ss_cold_lowrc |
|---|---|---|---|---|
| CTLE output common mode, cs | 0.449 | 0.505 | 0.467 | 0.518 |
| DAC's sensed midpoint, ms | 0.450 | 0.495 | 0.467 | 0.510 |
| vmid, drain of the 4-fin PMOS Nout | 0.381 | 0.523 | 0.434 | 0.570 |
| Error amplifier output g, gate of Nout | 0.392 | 0.322 | 0.318 | 0.264 |
| Error amplifier tail tl | 0.197 | 0.239 | 0.167 | 0.208 |
| g − tl, drain to source of Ninb | 0.196 | 0.083 | 0.152 | 0.056 |
| ms − cs (mV) | +1.5 | −9.7 | −0.1 | −8.3 |

The short load resistors lift the CTLE's output common mode by 51 to 56 mV at the slow crossings. To follow it, vmid must rise by 136 to 142 mV, which leaves Nout 0.142 V (ss_lowrc) and 0.095 V (ss_cold_lowrc) of drain to source, and its gate must fall to 0.322 and 0.264 V. The error amplifier can pull g only to 83 and 56 mV above its tail, so Ninb leaves saturation, the loop's gain collapses and ms stays 8 to 10 mV below cs. These margins are left before any offset of the error amplifier is counted. More headroom for Nout (more fins, so that its gate can stay higher) or for the error amplifier's input pair would restore the loop's gain. The circuits were not changed here.

## Other blocks

- The paragraphs above and the other figures' table were written on the run before the CTLE's output pole, its slicer loads and the trim pair; the results table is from the run on them. With the pole and the eight slicers the CTLE keeps 1.00 dB of peaking margin at ss_lowrc (5.00 dB), the least of any corner or crossing, against 0.70 dB before the pole, because its peaking capacitors grew with it.
- The trim pair's range, from `benches/trim.sh` at three crossings (`runs/trim.md`): 42.3 mV at ss_lowrc, the thinnest margin, where the trim gates' level sits 26 mV under the CTLE's raised common mode; 63.4 mV at ff_highrc and 48.8 mV at ff_hot_lowv. It was not run at ss_cold_lowrc, and the script is not part of `make crossed`.
- The return loss keeps 1.26 dB of margin at ff_highrc, where the termination resistors are 15% high and every capacitor 10% high, against 1.37 dB at the locked ss.
- The decision path meets every row at every crossing. Its least setup and hold slacks (23.4 and 23.0 ps on the bit streams) are at ss_lowrc, against 24.7 and 20.6 ps at the locked ss, and the slicer's clock-to-q at 5 mV is 40.5 ps at ss_lowrc against 45 ps.
- At ff_highrc the six slicers on the DAC trip 18.0 to 19.5 mV outside ±D and 40.6 mV above E (D 105.8 mV, E 211.3 mV), a gain of 1.17 to 1.19 like the one that the locked ff shows and whose cause is not found (signoff/pending, slicer_threshold_gain).

## Earlier runs

The previous record ran the two passive crossings with plain ngspice, because `signoff sim --at rfac=...` stops with "the deck of bench rl never uses {rfac}, which this row or its corners set" on decks that use rfac only through their cells, and it did not run ss_cold_lowrc or the decision bench at the passive crossings. The corners of `benches/crossed.toml` reproduce those runs: 11.258 dB return loss at ff_highrc, 4.705 dB peaking and 9.764 mV thr_cm at ss_lowrc, 4.118 and 4.069 ps largest steps at ss_lowrc and ff_highrc, and the decision bench's figures at ff_hot_lowv within 0.06 ps.
