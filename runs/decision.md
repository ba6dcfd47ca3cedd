# Decision path timing runs

These runs time the path from the slicer's clock edge to the demultiplexer's capture in the sign-off configuration, on the schematic (transistors with estimated wire loads). Each row comes from

    /usr/bin/time -v signoff sim signoff/lane.toml decision --corner C

The bench is `benches/decision.sh`. It instantiates the decks in `benches/decision/` and leaves the stimulus, the search and the measurement to `build/bin/decision` (`meas/decision.cpp`), so you must run `make` first. It runs three kinds of deck in its run folder:

1. `flop_edges` and `flop` hold both dividers and one demultiplexer (`flop.sp`). A data toggle walks in 1.5 ps steps from 51 ps before to 4.5 ps after each capture edge of flops a and b (38 tests). The setup and hold time of each flop and data sense are read where the capture stops being clean (right value, clock-to-output within 10 % of the fastest).
2. `threshold0` to `threshold7` hold the clock buffer, the dividers, the threshold DAC and six slicers with their decoders, fed through the CTLE's 444 ohm loads (`threshold.sp` on `front.sp`). A bisection of eight steps finds each slicer's own threshold at D = 25 and E = 50.
3. `path` holds the clock buffer, both dividers, the threshold DAC and both phase slices (`path.sp`, `circuits/phase.sp`, with the demux clocks read from `circuits/lane.sp`). It is fed with decisions 5 mV past each found threshold and at 250 mV.

The threshold DAC senses its common mode on the slicer inputs and takes its bias from a 20 uA reference into a 4-fin diode on `ictle`, as `benches/slicer.sp` does.

Setup slack runs from a decision's last change at the demux input to the capture edge, less the flop's setup time for that data sense. Hold slack runs from the capture edge to the next decision's first change, less the flop's hold time.

## Run cost

Every deck caps the time step at 3 ps. The CPU time is the user time of the whole `signoff sim` command, with other jobs on the machine.

| Setting | Figures moved at tt | CPU time at tt (s) |
|---|---|---|
| 1 ps cap, walk from -60 ps in 47 tests | none (the earlier script's figures, exactly) | 506 to 660 |
| 3 ps cap, walk from -51 ps in 38 tests, searches stopped after their last trial | at most 0.5 mV and 0.4 ps | 309 to 319 |
| 5 ps cap, seven search steps | error threshold 3.7 mV low, flop a's falling hold 3 ps | not finished, 12 s a search deck against 14 s |

The bench therefore takes about 5 CPU-minutes a corner, not 3. The path deck takes about 140 s of it, the eight search decks 100 s and the flop walk 55 s. A coarser step cap moves a threshold and a flop limit, and the walk and the search already span only what the four corners need.

## Final circuit

| Corner | Bit setup / hold (ps) | Hi setup / hold (ps) | Error setup / hold (ps) | Error window (ps) | Slicer q at 5 mV (ps) | Capture errors | CPU time (s) |
|---|---|---|---|---|---|---|---|
| tt | 31.6 / 46.7 | 39.7 / 52.6 | 28.5 / 50.7 | 90.8 | 31.0 | 0 | 319 |
| ss | 21.1 / 28.3 | 32.2 / 41.7 | 17.6 / 34.4 | 105.7 | 42.8 | 0 | 296 |
| ss_cold | 24.9 / 42.9 | 37.4 / 51.3 | 22.1 / 48.1 | 99.7 | 39.4 | 0 | 309 |
| ff | 41.5 / 51.9 | 45.0 / 55.9 | 38.8 / 55.0 | 82.7 | 22.4 | 0 | 332 |

The error window is the latest settling, after its clock edge, of an error decision that the error demux still takes.

| Corner | Capture flop's worst setup / hold (ps) | Fastest slicer q (ps) |
|---|---|---|
| tt | 28.9 / -5.4 | 17.5 |
| ss | 40.9 / -8.3 | 23.7 |
| ss_cold | 35.0 / -8.4 | 21.6 |
| ff | 19.9 / -2.4 | 13.0 |

The demux edges come 102 to 112 ps (ff), 120 to 132 ps (tt) and 135 to 149 ps (ss_cold) after the slicer clock edge.

Most figures agree with the earlier script's runs (before the DAC's port change) within 0.7 ps. At ss the slicer's q at 5 mV is 1.2 ps slower, and at ff it is 1.2 ps faster, the bit and hi setup slack is 0.9 to 1.0 ps larger and the error setup slack 2.7 ps larger. The port itself moved nothing: at tt with the earlier 1 ps cap and walk it gives the earlier script's figures to the last digit on the same circuits. The differences come from the DAC, which now senses its common mode on the slicer inputs. Its thresholds moved by up to 35 mV at ff (see below), so the fixed 250 mV decisions sit at a different overdrive, and the 5 mV decisions follow the new thresholds.

## Slicer thresholds

With the CTLE's 444 ohm source, the slicers' thresholds do not sit at the DAC's differential output.

| Corner | DAC D / E output (mV) | Hi / lo / error threshold (mV) |
|---|---|---|
| tt | 100.3 / 200.4 | 107.7 / -109.1 / 218.5 |
| ss | 95.0 / 189.7 | 96.5 / -97.0 / 195.5 |
| ss_cold | 95.2 / 190.3 | 100.7 / -101.2 / 203.7 |
| ff | 105.6 / 210.8 | 116.6 / -118.5 / 236.5 |

Before the DAC sensed the slicer inputs, the thresholds were 108.2 / -109.6 / 218.5 mV at tt, 87.1 / -88.0 / 175.8 mV at ss, 89.5 / -90.9 / 177.4 mV at ss_cold and 130.2 / -131.6 / 271.8 mV at ff. No hysteresis was seen at tt: the threshold was the same after a decision of either sign.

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

## Lean demultiplexer

The demultiplexer now retimes with latches and takes its word clock from one chain a phase slice (`runs/netlists.md`). Its capture flops a and b are unchanged, and its local 4 GHz buffers were set so that the capture edges sit about where they were. The four corners were run with the same command on the final netlists.

| Corner | Bit setup / hold (ps) | Hi setup / hold (ps) | Error setup / hold (ps) | Error window (ps) | Slicer q at 5 mV (ps) | Capture errors | CPU time (s) |
|---|---|---|---|---|---|---|---|
| tt | 32.2 / 46.0 | 42.5 / 51.9 | 29.2 / 50.1 | 91.4 | 31.0 | 0 | 161 |
| ss | 25.1 / 27.3 | 33.0 / 40.6 | 21.6 / 33.4 | 109.7 | 42.8 | 0 | 146 |
| ss_cold | 26.6 / 38.4 | 39.2 / 46.8 | 23.8 / 43.6 | 101.4 | 39.4 | 0 | 166 |
| ff | 41.8 / 51.6 | 45.1 / 55.7 | 39.2 / 54.7 | 83.0 | 22.4 | 0 | 159 |

| Corner | Capture flop's worst setup / hold (ps) |
|---|---|
| tt | 28.7 / -5.4 |
| ss | 37.8 / -8.4 |
| ss_cold | 34.8 / -5.2 |
| ff | 19.7 / -2.3 |

The worst slack is now 21.6 ps (error setup at ss), against 17.6 ps before, and the bit streams' worst is 25.1 ps (setup at ss) against 21.1 ps. The bench takes about half its earlier CPU time, because the path deck holds 356 fewer devices. The thresholds and the slicer figures agree with the earlier runs, since the slicers and their search decks did not change.

Three settings of the local 4 GHz buffers were tried on the way, each at one corner:

| Second stage and first-stage load | Corner | Bit setup / hold (ps) | Error setup / hold (ps) | Outcome |
|---|---|---|---|---|
| 2 fins, no added load | ss | 18.0 / 31.1 | 14.6 / 37.2 | error setup below 15 ps |
| 1 fin, no added load | ss | 21.9 / 17.4 | 18.6 / 23.4 | slow edges, capture setup 47.6 ps |
| two more 1-fin stages, 2 fins | ss | 36.6 / 12.3 | 33.1 / 18.5 | bit hold below 15 ps |
| 2 fins, 0.5 fF | ss | 30.4 / 18.4 | 26.9 / 24.5 | edges too late |
| 2 fins, 0.25 fF | ss | 24.5 / 24.4 | 21.1 / 30.5 | met |
| 2 fins, 0.25 fF | ff | | | the flop walk found no setup for flop b, see `doc/failures.md` |
| 3 fins, 0.25 fF (final) | all four | see above | | met |
