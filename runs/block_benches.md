# Block bench runs

These runs were made on the schematic (transistors with estimated wire loads, no layout) while the first cut of each block was designed. Each was run by hand with plain ngspice, with the corner's model file, temperature and `vdd`, `rfac`, `cfac` and `wire` parameters prepended to the deck and the block files included. The sign-off figures of the same benches come from `signoff run signoff/lane.toml` and stand in the README.

## Front end (`benches/rl.sp`, `benches/ctle.sp`)

| Corner | Return loss, worst to 8 GHz (dB) | CTLE peaking at 4 GHz, code 3 (dB) | DC gain (dB) | Output common mode (V) | CTLE power (mW) |
|---|---|---|---|---|---|
| tt | 12.99 | 6.90 | -3.28 | 0.502 | 0.623 |
| ss | 11.37 | 6.45 | -2.95 | 0.449 | 0.561 |
| ss_cold | 11.35 | 7.47 | -2.47 | 0.467 | 0.516 |
| ff | 14.04 | 6.15 | -3.35 | 0.557 | 0.695 |

Pulse response through `channel/channel.sp` into the slicers' estimated load, victim alone, in mV:

| Corner, CTLE code | h0 | h1 | h2 | h3 | Outer level H |
|---|---|---|---|---|---|
| tt, 2 | 80.0 | 80.0 | 0.7 | 0.0 | 160 |
| tt, 3 | 89.2 | 88.5 | -6.3 | -5.3 | 178 |
| ss, 3 | 97.2 | 96.6 | 0.3 | -7.6 | 194 |
| ss_cold, 2 | 98.8 | 99.3 | -1.6 | -3.7 | 198 |
| ff, 3 | 75.2 | 75.6 | -3.5 | -0.1 | 151 |

## Slicer (`benches/slicer.sp`)

Run from a scratch folder at each corner: `ngspice -b slicer.sp` with the header and `circuits/{slicer,trim_dac,thr_dac,xor_dec}.sp` prepended.

| Corner | Clock to q at 5 mV, threshold 0 / +100 mV (ps) | Sensitivity (mV) | Energy a decision (fJ) | Trim range, threshold 0 / +100 mV (mV) | Largest trim step (mV) |
|---|---|---|---|---|---|
| tt | 32.3 / 32.6 | 0.27 / 0.36 | 7.6 | +-56 / +-58 | 2.50 / 2.73 |
| ss | 43.9 / 44.3 | 1.72 / 1.78 | 7.0 | +-31 / +-32 | 1.75 / 1.83 |
| ss_cold | 40.8 / 41.2 | 0.11 / 0.08 | 6.4 | +-38.8 / +-42 | 1.98 / 1.90 |
| ff | 23.8 | 0.08 | 8.5 | +-76 | 3.44 |

The trim misses its range of +-40 mV at ss and its step of 3 mV at ff (see `signoff/pending`). The ff run at +100 mV threshold and the trim search at ss_cold were not completed.

## Dividers and demultiplexer (`benches/demux_timing.sp`)

Both dividers, one even and one odd demux, data from sources that change 25 and 45 ps after their clock edges, PRBS7 pattern.

| Corner | Errors (bits checked) | Setup margin (ps) | Hold margin (ps) | clk2 falling edge to output (ps) | Dividers (uW) | One demux (uW) |
|---|---|---|---|---|---|---|
| tt | 0 (208) | 40 | 56 | 135 to 151 | 73 | 51 |
| ss_cold | 0 (224) | 46 | 46 | 173 to 193 | 67 | 46 |
| ff | 0 (208) | 32 | 62 | 93 to 104 | 78 | 56 |

Not run at ss on the final netlists. An error decision that settles more than 77 ps after its clock edge (ff; 85 ps at tt, 91 ps at ss_cold) can be captured as the previous decision, which is the error streams' metastability window.

## Interpolator (`benches/pi.sp`)

All 64 codes and the wrap from 63 to 0, Gray code at the pins with bit n delayed by n x 20 ps.

| Corner | Codes | Smallest step (ps) | Largest step (ps) | Shortest ck0 pulse (ps) | Duty at the converter (%) | PI power (uW) |
|---|---|---|---|---|---|---|
| tt | 64 | 0.71 | 3.40 | 56.7 | 50.06 | 489 |
| ss | 64 | -0.80 | 4.36 | 58.7 | 49.72 | 403 |
| ss_cold | 64 | 0.42 | 3.10 | 57.7 | 50.04 | 416 |
| ff | 64 | 0.64 | 4.81 | 60.2 | 50.15 | 554 |

These sweeps ran before the clock buffer's and converter's final drivers were enlarged, so they hold a slightly smaller clock load. At ss the mixer's tails settle for more than 100 ps after a unit switches, and the 440 ps dwell reads some codes before they settle.

## Channel (`make channel`)

SDD21 -14.01 dB at 8 GHz and -8.35 dB at 4 GHz, FEXT peak 5.00 % of the neighbours' 600 mV swing, delay 261 ps, pulse against the IFFT of S21 0.08 % RMS.
