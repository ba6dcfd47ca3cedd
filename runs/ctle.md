# CTLE runs

The CTLE is one source-degenerated stage with switched peaking capacitors (circuits/ctle.sp). This record covers its output pole and the slicer loads in its benches. Every figure says where it comes from: "schematic" is transistors with estimated wire loads, "model" is the link model on pulse responses from the schematic. CPU times are user plus system from `/usr/bin/time`, measured with two benches running at once on the shared machine, so they scatter by up to a third.

## The fault

With the first cut, code 3 at tt read +3.6 dB at 4 GHz, +5.45 dB at 8 GHz and its peak at 9.35 GHz, with the DC gain at -3.3 dB. Channel and CTLE passed about half of the DC amplitude at 8 GHz, where 1+D has its null and where the neighbours' far-end crosstalk, a doublet on their edges, has most of its energy. The model's long-run eye at the chosen code was 7.8 mV at tt, 22.9 mV at ss and closed at ff (-5.0 mV), and the neighbours took 81.5 to 105.4 % of it (CI record of round 7).

The CTLE bench before the change, with 1 fF for each of six slicer inputs:

    signoff sim signoff/lane.toml ctle --corner C -j 1 --out /work/scratch/ctle/base_ctle_C

| Corner | DC gain (dB) | Peaking at 4 GHz (dB) | Output common mode (V) | Power (mW) |
|---|---|---|---|---|
| tt | -3.28 | 6.90 | 0.502 | 0.623 |
| ss | -2.95 | 6.45 | 0.449 | 0.561 |
| ss_cold | -2.47 | 7.47 | 0.467 | 0.516 |
| ff | -3.35 | 6.15 | 0.557 | 0.695 |

A scratch AC deck with the same load put the gain at 8 GHz 8.7 dB over DC at tt (7.2 at ss, 8.8 at ss_cold, 8.9 at ff), above the 4 GHz peaking at every corner.

## Choosing the pole (schematic pulses, model eye)

Each attempt changed the CTLE in a scratch copy, ran the four pulse decks of the characterisation at the corner with the old 6 fF load, and read the long-run (peak-distortion) eye of each code from `build/bin/model --no-lane --no-offset-runs`, with the pulse lines of a parameter file from tests/cases replaced. The long-run eye depends on the pulses alone. The table gives the best code's eye in mV, with the code in brackets. Rdeg is the degeneration resistor between the sources (1150 ohm before), Cpk0 and Cpk1 the peaking capacitors a side (50 and 150 fF before), and Cpole a capacitor across the outputs.

| Attempt | Rdeg (ohm) | Cpk0 / Cpk1 (fF) | Cpole (fF) | tt | ss | ff |
|---|---|---|---|---|---|---|
| before | 1150 | 50 / 150 | none | 7.8 (2) | 22.9 (3) | -5.0 (3) |
| a | 1150 | 50 / 250 | 20 | 27.6 (2) | 10.1 (2) | 19.3 (2) |
| b | 1150 | 50 / 150 | 20 | 24.0 (3) | | |
| c | 1150 | 80 / 250 | 30 | 21.6 (2) | | |
| d | 1150 | 80 / 400 | 30 | -7.8 (2) | | |
| e | 1150 | 80 / 400 | 40 | -13.6 (2) | | |
| f | 1600 | 80 / 400 | 30 | -27.0 (2) | | |
| g | 1600 | 120 / 500 | 40 | -5.3 (1) | | |
| h, kept | 1150 | 60 / 200 | 15 | 27.2 (2) | 17.9 (2) | 17.2 (2) |
| i | 1150 | 60 / 200 | 25 | 25.4 (3) | | |
| j | 1400 | 60 / 200 | 20 | 22.6 (2) | | |
| k | 1400 | 60 / 250 | 15 | 0.9 (2) | | |
| l | 1150 | 50 / 300 | 15 | 13.8 (2) | | |
| p | 1150 | 50 / 200 | 12 | 27.1 (2) | 19.4 (2) | 13.6 (2) |
| q | 1150 | 60 / 250 | 12 | 17.8 (2) | 15.0 (2) | 8.5 (2) |
| r | 1300 | 60 / 250 | 15 | 9.4 (2) | 9.4 (2) | 2.0 (2) |
| s | 1150 | 50 / 150 | 15 | 26.6 (3) | 18.1 (3) | 16.0 (3) |

Three more attempts placed a series resistor of 150 to 300 ohm between the drains and the outputs, with 10 to 15 fF across the drains and 8 to 10 fF across the outputs, for a second pole. They read 23.2 to 25.5 mV at tt, no better than one pole. A larger degeneration resistor or more peaking capacitance than h over-equalised the pulse and cost eye at every corner, so the degeneration ratio was not raised. Attempt h has the best eye at its worst corner, and the slow corners keep about 2 dB of peaking margin with it.

At every attempt the neighbours still take 70 to 85 mV of the eye. Their far-end crosstalk reaches the slicers as a doublet of about +8 and -7 mV one UI apart at the duobinary sampling instant, with a tail of about 7 mV more over the other cursors, against a victim residual of about 34 mV. A pole near 5 to 6 GHz shrinks the doublet only a little, because a single pole after a zero flattens the response above 6 GHz but does not make it fall much by 8 GHz.

## The CTLE bench with its slicers

The bench now loads the CTLE with the eight slicers of the plan (hi, lo, err and a zero slicer on each phase, trims at zero, the zero slicers' reference gates tied together on vdp), the threshold DAC at D 20 and E +40 with its common-mode sense on the outputs, 40 um of route and the slicers' output loads. The zero slicers are not in the transistor lane yet. A clocked load has no single operating point, so the bench runs the AC twice, with both clocks held high and with both held low, and reports the worse figure of the two. With the clocks high, the operating point finds each latch balanced, with a and b pulled to the tail, so each input pair sits in triode as after a decision and loads the CTLE most. The bench fails if a and b are not pulled down. An AC run at static clock states is cheaper and deterministic, where a transient with running clocks would have to separate the 8 GHz tone from the slicers' kickback at the clock frequency. The charge that the pairs take while they integrate is left to the pulse decks, which clock the slicers.

    signoff sim signoff/lane.toml ctle --corner C -j 1 --out /work/scratch/ctle/ctle_C_4

| Corner | DC gain (dB) | Peaking at 4 GHz, high / low (dB) | Gain at 8 GHz over DC, high / low (dB) | Peak, high / low (GHz) | Output common mode (V) | Power (mW) | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | -3.29 | 7.06 / 7.19 | 6.78 / 7.07 | 5.36 / 5.55 | 0.502 | 0.623 | 7.2 |
| ss | -2.95 | 5.97 / 6.08 | 4.45 / 4.69 | 4.03 / 4.13 | 0.449 | 0.561 | 5.2 |
| ss_cold | -2.47 | 7.16 / 7.30 | 6.03 / 6.30 | 4.50 / 4.62 | 0.467 | 0.516 | 13.8 |
| ff | -3.36 | 6.80 / 6.95 | 7.85 / 8.21 | 7.12 / 7.51 | 0.557 | 0.695 | 9.4 |

The bench prints peaking_db from the clocks-high run, and gain_8g_db and peak_ghz from the clocks-low run, which has the lighter load. Row ctle_peaking reads 5.97 dB at ss and 7.16 dB at ss_cold against 4 dB. The pole is an RC of the load resistors and the output capacitance, so it moves with rfac and cfac, to about 4 GHz at ss and 7 GHz at ff. At tt the gain no longer rises from 4 to 8 GHz (-0.1 dB, against +1.8 dB before), while at ff it still rises 1.4 dB. Power and common mode did not change, because the pole capacitor sits across the outputs and the peaking capacitors carry no DC.

Checks after the change, the schematic (CPU per corner in brackets):

| Bench | tt | ss | ss_cold | ff | Before (CI record of round 7) |
|---|---|---|---|---|---|
| thr, cm_difference_mv | | 1.58 (59 s) | 0.109 (62 s) | | 1.582 at ss, 0.109 at ss_cold |
| rl, min_db, eight slicers and the DAC, worse clock state | 13.02 (5.5 s) | 11.41 (5.6 s) | 11.39 (7.4 s) | 14.04 (4.3 s) | 12.99, 11.37, 11.35, 14.04 |

The return-loss bench (benches/rl.sp) loaded the CTLE with 6 fF as well, so it now carries the same eight slicers and DAC at both clock states. The two states differ by under 0.01 dB.

## Pulse decks with the clocked slicers

The pulse decks (benches/blocks/front.sp) now load the CTLE with the same eight slicers, clocked at 8 GHz on ck0 and ck180 by breakpoint-free trapezoids with 15 ps edges through 25 ohm, and with the DAC's sense taps. The slicers' supply ramps from 0 V over 100 ps and the clocks start at 175 and 237.5 ps. Their references stand at D 80 mV and E 160 mV about the CTLE's output common mode, which the deck sets from an operating point before the transient, through the DAC's 25 kohm outputs and decoupling. The first launch waits 500 ps (`blocks pulse-drive --lead-ps`). `pulses --period 125e-12 --quiet 250e-12` removes from each sample the mean of the two clock periods before the launch at the sample's own phase, which takes out the slicers' periodic kickback. Before, the quiet level was the mean of the 40 ps before each launch.

Code 2 at tt (scratch decks, the kept CTLE) with the slicers against the 6 fF load:

| Figure | 6 fF, flat baseline | Eight clocked slicers, periodic baseline |
|---|---|---|
| Outer level (mV) | 170.78 | 171.66 |
| Opening of the pulse (mV) | 112.28 | 112.81 |
| Largest change of a victim sample (mV) | | 2.67 |
| Largest change of a neighbour sample (mV) | | 0.35 |

The victim's edges arrive a fraction of a picosecond earlier with the slicers, and the samples near the main cursors carry steps of about 0.5 mV where the slicers' decisions change. The differential kickback at the CTLE output is 0.70 mV peak to peak in each clock period, and successive quiet periods differ by up to 0.30 mV, so the periodic baseline leaves up to about 0.3 mV, within the pulses' stated 0.45 mV. With the flat 40 ps baseline on the same run the neighbours' samples move by up to 0.51 mV instead of 0.35 mV. The 2.5 ps slicer decks were not compared with a 1 ps run.

Cost of one pulse deck, code 2 at tt, 52-UI windows:

| Load | Time step cap | CPU (s) | Pulses against the 2.5 ps run with slicers |
|---|---|---|---|
| 6 fF | 2.5 ps | 6.8 to 6.9 | victim up to 2.7 mV, neighbours 0.35 mV |
| eight slicers with trim DACs | 2.5 ps | 139 to 171 | |
| eight slicers with trim DACs | 5 ps | 92 | victim up to 1.35 mV, over the stated 0.45 mV |
| eight slicers without trim DACs (test copy of the slicer) | 2.5 ps | 55.3 (16.0 against 44.7 with the trims on 12-UI windows) | victim up to 0.53 mV, neighbours 0.27 mV |

The pulses' tails do not allow shorter windows: the victim's cursors beyond 40 UI still sum to 1.8 mV at one phase, and a neighbour's to 1.1 mV. No option measured meets the aim of 40 CPU seconds more a characterisation. The four decks with trim DACs cost 629 s at tt and 639 s at ff in the model bench runs below, against about 20 s before, so the characterisation grows by about 610 s a corner, and CI, which runs it eight times, by about 81 CPU-minutes. Without the trim DACs the slicers cost about 0.36 times as much (about 220 s for four decks), and the pulses stay within about 0.5 mV of those with the trims, so a leaner trim DAC moves the cost toward that figure.

## Model bench after the change

    signoff sim signoff/lane.toml model --corner C -j 1 --out /work/scratch/ctle/model_C_1

The runs at tt and ff ran together, then ss and ss_cold one after the other beside the lane bench.

Each cell gives the figure after the change, then before it.

| Figure (model) | tt | ss | ss_cold | ff |
|---|---|---|---|---|
| Chosen CTLE code | 2, 2 | 2, 3 | 2, 2 | 2, 3 |
| Long-run eye (mV) | 28.6, 7.8 | 17.9, 22.9 | 28.4, 14.5 | 29.4, -5.0 |
| Long-run eye width (UI) | 0.182, 0.048 | 0.170, 0.125 | 0.184, 0.073 | 0.178, closed |
| Long-run eye, neighbours quiet (mV) | 114.6, 100.0 | 99.6, 124.0 | 126.0, not rerun | 106.4, 93.0 |
| xtalk_height_loss_pct | 75.0, 92.2 | 82.1, 81.5 | 77.5, 88.2 | 72.4, 105.4 |
| Errors in 10^7 bits, +200 / -200 ppm | 0 / 0, 1 / 0 | 0 / 0, 0 / 1 | 0 / 0, 0 / 0 | 7 / 15, 3,168 / 2,097 |
| Estimated error rate exponent (ber) | 27.97, 7.56 | 33.23, 17.16 | 86.47, 23.84 | 8.89, 3.59 |
| eyescan_width_error_pct | 33.4, 60.4 | 30.9, 39.7 | 30.5, 49.1 | 51.8, 54.0 |
| Pulse decks CPU (s) | 629, about 20 | 606, about 20 | 629, about 20 | 639, about 20 |
| Characterisation CPU (s) | 957, 410 | 925, 396 | 964, 413 | 1,055, 486 |
| Bench CPU (s) | 998, about 480 | 972, about 480 | 1,004, about 480 | 1,096, about 480 |

The "before" figures are the CI record of round 7, except the quiet eyes, which come from a rerun of the old CTLE's pulse decks that reproduced its long-run eyes. At ss the eye lost 5 mV, because the pole sits near 4 GHz there and takes some of the victim's own opening, while the neighbours' share stayed the same. The remaining errors at ff come with the interpolator's bends, which this change does not touch. The lane bench at ss is in the next section.

## Lane bench at ss and ff after the change

    signoff sim signoff/lane.toml lane --corner C -j 1 --out /work/scratch/ctle/lane_C_1

Each cell gives the figure after the change, then before it (CI record of round 7).

| Figure | ss | ff |
|---|---|---|
| lane.errors in lane.bits (schematic) | 0 in 136, 0 in 128 | 0 in 136, 0 in 136 |
| lane.eye_height_mv (schematic) | 97.72, 99.59 | 70.41, not a row at ff |
| lane.eye_width_ui (schematic) | 0.698, 0.678 | 0.664, not a row at ff |
| lane.model_eye_width_error_pct (model against schematic) | 0.47, 2.41 | 0.86, 4.03 |
| lane.xtalk_height_loss_pct (model on schematic pulses) | 82.06, 81.53 | 72.35, 105.4 |
| lane.energy_pj_per_bit (schematic) | 0.1126 | 0.1493 |
| Trained CTLE code | 2 | 2 |
| Characterisation CPU (s) | 919, about 396 | 928, about 486 |
| Main deck CPU (s) | 367, 356 | 398, 481 |
| Bench CPU (minutes) | 21.6, 12.6 | 22.2, 16.2 |

The lane bench now costs over the plan's 20 CPU-minutes a corner. Its patience went from 60 to 100 minutes and the model bench's from 35 to 70, so that each stays at least twice its CPU time times 1.8.

## Not run

The lane bench at tt and ss_cold, any bench at wire = 2, the whole CI, `make long` and `make wire2` were not run after the change. The decision bench (benches/decision/front.sp) drives its slicers through 444 ohm in place of the CTLE and does not carry the new 15 fF pole capacitor. The thr bench still has six slicers on the CTLE and the DAC.
