# Single-bench sign-off runs after the corner repairs

Each run is `signoff sim signoff/lane.toml BENCH` in its own fresh clone of main, with `-j 4` where all four corners ran together, on the schematic. The model figures are from the model with parameters measured at the corner.

## Model bench (`signoff sim signoff/lane.toml model -j 4`)

Noise 1 mV, jitter 0.5 ps, seed 1736012389, +-200 ppm, 10^7 checked bits after each lock.

| Corner | +200 ppm: locked, errors, bits | -200 ppm: locked, errors, bits | Estimated error rate (-log10) | Characterisation CPU (s) |
|---|---|---|---|---|
| tt | 1, 333, 10,000,064 | 1, 394, 10,000,064 | 4.98 | 408 |
| ss | 1, 0, 10,000,064 | 1, 1, 10,000,064 | 7.19 | 401 |
| ss_cold | 1, 0, 10,000,064 | 1, 1, 10,000,064 | 8.15 | 434 |
| ff | 1, 4,729, 10,000,064 | 0 (FAIL, cause 3), none, 0 | none | 474 |

The block figures of the same runs (model bench's block_* lines):

| Corner | CTLE code | Outer level (mV) | Slicer offset hi, lo, err at trim 0 (mV) | Aperture data, err (ps) | Trim +31, -31 (mV) | Largest trim step (mV) | E time constant (ns) | PI curve step min, max (ps) |
|---|---|---|---|---|---|---|---|---|
| tt | 3 | 177.7 | -16.7, 16.8, -35.8 | 4.28, 3.95 | 55.8, -52.6 | 2.42 | 2.76 | 1.20, 3.08 |
| ss | 3 | 194.6 | -13.5, 13.0, -28.4 | 6.79, 6.51 | 31.3, -32.4 | 1.55 | 3.50 | 0.13, 5.34 |
| ss_cold | 2 | 198.4 | -14.8, 15.2, -34.8 | 6.74, 6.74 | 38.9, -36.8 | 1.62 | 3.49 | 0.63, 5.24 |
| ff | 3 | 151.0 | -20.8, 20.8, -38.4 | 0.15, 0.59 | 85.1, -70.0 | 3.63 | 2.12 | 0.34, 3.76 |

The characterisation's interpolator curve is taken while the code steps every period, so its steps differ from the static sweep of `benches/pi.sp` (0.96 to 3.50 ps at ss).

## Other benches (`signoff sim signoff/lane.toml BENCH -j 3`)

| Bench | tt | ss | ss_cold | ff |
|---|---|---|---|---|
| rl: least return loss (dB) | 12.99 | 11.37 | 11.35 | 14.04 |
| ctle: peaking at 4 GHz (dB) | | 6.45 | 7.47 | |
| thr: midpoint less CTLE common mode (mV) | 0.52 | 1.58 | 0.11 | 1.94 |
| reset: unknown outputs | 0 | | | |
| logic: failures in 22 cases | 1 | | | |

The thr figure at ss_cold is from the bench with the slicers' supply ramped; the earlier deck lost its operating point there once the new decoders were merged.

## Lane (`signoff sim signoff/lane.toml lane --corner C`)

With the codes of the logic trained on the model at 0 ppm, and the crosstalk loss from the front end on transistors with and without the neighbours.

| Corner | Errors | Eye (mV, UI) | Energy (pJ/bit) | Model eye width error (%) | Crosstalk loss (%) | Codes (CTLE, PI, D, E) | Trims hi, lo, err (even; odd) |
|---|---|---|---|---|---|---|---|
| tt | 0 in 136 | 77.81, 0.558 | 0.1269 | 2.13 | 39.22 | 3, 15, 22, 44 | 8, -8, 16; 8, -8, 16 |
| ss_cold | 0 in 136 | 91.89, 0.648 | 0.1060 | 1.91 | 39.19 | 2, 37, 26, 51 | 11, -10, 22; 12, -10, 21 |

ss (0 in 136, 99.74 mV, 0.677 UI) is recorded in runs/lane_training.md, and ff's abort in runs/ff_abort.md.
