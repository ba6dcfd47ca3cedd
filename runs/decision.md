# Decision path timing runs

These runs time the path from the slicer's clock edge to the demultiplexer's capture in the sign-off configuration, on the schematic (transistors with estimated wire loads). Each row comes from

    signoff sim signoff/lane.toml decision --corner C

The bench (`benches/decision.py`) runs three kinds of deck in its run folder:

1. `flop_edges` and `flop` hold both dividers and one demultiplexer. A data toggle walks in 1.5 ps steps from 60 ps before to 10 ps after each capture edge of flops a and b. The setup and hold time of each flop and data sense are read where the capture stops being clean (right value, clock-to-output within 10 % of the fastest).
2. `threshold0` to `threshold7` hold the clock buffer, the dividers, the threshold DAC and six slicers with their decoders, fed through the CTLE's 444 ohm loads. A bisection finds each slicer's own threshold at D = 25 and E = 50.
3. `path` holds the clock buffer, both dividers, the threshold DAC and both phase slices (`circuits/phase.sp`, with the demux clocks read from `circuits/lane.sp`). It is fed with decisions 5 mV past each found threshold and at 250 mV.

Setup slack runs from a decision's last change at the demux input to the capture edge, less the flop's setup time for that data sense. Hold slack runs from the capture edge to the next decision's first change, less the flop's hold time.

## Final circuit

| Corner | Bit setup / hold (ps) | Hi setup / hold (ps) | Error setup / hold (ps) | Error window (ps) | Slicer q at 5 mV (ps) | Capture errors |
|---|---|---|---|---|---|---|
| tt | 31.4 / 46.8 | 39.6 / 52.4 | 27.9 / 50.5 | 90.6 | 30.9 | 0 |
| ss | 21.2 / 28.4 | 31.9 / 41.6 | 16.9 / 34.2 | 105.7 | 41.6 | 0 |
| ss_cold | 25.1 / 43.0 | 37.5 / 51.2 | 21.6 / 47.7 | 99.7 | 38.8 | 0 |
| ff | 40.5 / 51.7 | 44.1 / 55.6 | 36.1 / 54.4 | 82.5 | 23.6 | 0 |

The error window is the latest settling, after its clock edge, of an error decision that the error demux still takes. | Corner | Capture flop's worst setup / hold (ps) | Demux edge after the slicer clock edge (ps) |
|---|---|---|
| tt | 28.9 / -5.5 | 120 to 131 |
| ss | 40.9 / -8.4 | 146 to 163 |
| ss_cold | 34.9 / -8.4 | 134 to 149 |
| ff | 20.0 / -2.4 | 102 to 112 |

## Slicer thresholds

With the CTLE's 444 ohm source, the slicers' thresholds do not sit at the DAC's differential output.

| Corner | DAC D / E output (mV) | Hi / lo / error threshold (mV) |
|---|---|---|
| tt | 100.4 / 200.0 | 108.2 / -109.6 / 218.5 |
| ss | 95.4 / 189.7 | 87.1 / -88.0 / 175.8 |
| ss_cold | 95.3 / 189.9 | 89.5 / -90.9 / 177.4 |
| ff | 105.6 / 210.3 | 130.2 / -131.6 / 271.8 |

No hysteresis was seen at tt: the threshold was the same after a decision of either sign.

## Earlier circuits

The first circuit (1-fin decoder inverters, 3-fin decoder stacks, 1-fin demux capture masters, hi and error slicers straight into their demuxes) gave at tt, from the same bench before its capture pairing and threshold search were widened:

| Corner | Bit setup / hold (ps) | Hi setup / hold (ps) | Error setup / hold (ps) | Slicer q at 5 mV (ps) | Capture setup / hold (ps) |
|---|---|---|---|---|---|
| tt | 4.0 / 57.7 | 54.1 / 29.3 | 44.1 / 28.6 | 33.0 | 42.9 / -8.5 |

With the faster decoder and 3-fin capture masters, but the hi and error slicers still straight into their demuxes:

| Corner | Bit setup / hold (ps) | Hi setup / hold (ps) | Error setup / hold (ps) | Slicer q at 5 mV (ps) | Capture errors |
|---|---|---|---|---|---|
| tt | 27.7 / 51.7 | 65.8 / 25.9 | 58.1 / 25.0 | 33.5 | 0 |
| ss | 16.2 / 36.3 | 75.7 / 3.1 | 62.0 / 2.0 | 45.6 | 13 |
| ff | 38.0 / 54.2 | 62.9 / 36.8 | 58.7 / 36.0 | 25.5 | 0 |

At ss the demux edges come 146 to 163 ps after the slicer clock edge, later than the next hi decision (tq from 29.6 ps), so the hi and error streams lost their hold slack and took the next decision.

## Slicer with the new loads

`benches/slicer.sp` now loads q as the phase slice does (decoder and delay decoder beside the slicer, 5 um). It was run at ss from a scratch folder with plain ngspice, the ss header of the sign-off run and `circuits/{slicer,trim_dac,thr_dac,xor_dec}.sp` prepended, as in `runs/block_benches.md`.

| Corner | Clock to q at 5 mV, threshold 0 / +100 mV (ps) | Sensitivity (mV) | Energy a decision (fJ) | Trim range, threshold 0 / +100 mV (mV) | Largest trim step (mV) | Offset at code 0, threshold 0 / +100 mV (mV) |
|---|---|---|---|---|---|---|
| ss | 39.2 / 39.4 | 0.95 | 6.2 | +-31.9 / +-33.0 | 1.88 / 1.83 | -0.39 / 0.39 |
