# Decision path timing runs

These runs time the path from the slicer's clock edge to the demultiplexer's capture in the sign-off configuration, on the schematic (transistors with estimated wire loads). Each row comes from

    /usr/bin/time -v signoff sim signoff/lane.toml decision --corner C

The bench is `benches/decision.sh`. It instantiates the decks in `benches/decision/` and leaves the stimulus, the search and the measurement to `build/bin/decision` (`meas/decision.cpp`), so you must run `make` first. It runs three kinds of deck in its run folder:

1. `flop_edges` and `flop` hold both dividers and one demultiplexer (`flop.sp`). A data toggle walks in 1.5 ps steps from 51 ps before to 4.5 ps after each capture edge of flops a and b (38 tests). The setup and hold time of each flop and data sense are read where the capture stops being clean (right value, clock-to-output within 10 % of the fastest).
2. `threshold_op` and `threshold0` to `threshold5` hold the clock buffer, the dividers, the threshold DAC and six slicers with their decoders, fed through the CTLE's 444 ohm loads (`threshold.sp` on `front.sp`). A bisection finds each slicer's own threshold at D = 25 and E = 50 on the grid of eight steps, in six steps around the threshold that the DAC's output at the operating point predicts (see "Search on a narrowed bracket").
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

## Doubled wire loads

With every wire load doubled (`--at wire=2`) the path fails at ss (`runs/wire_load.md`). The run was repeated with

    signoff sim signoff/lane.toml decision --corner ss --at wire=2 --out build/signoff/dec_ss_w2

and gave the same figures (bit setup / hold 16.8 / -56.8 ps, 12 capture errors, 164 CPU-s). Its path deck was then rerun by hand from a copy of the run folder, with the divider and demux clock nodes saved, and set beside the same deck at wire = 1. Edges are read at half the supply.

| Stage, even phase, rising capture of the bit demux (ps) | Wire = 1 | Wire = 2 |
|---|---|---|
| ck0 falling to the divider's master | 26.0 | 30.4 |
| master to q4b (4-fin driver, 20 um) | 15.9 | 30.5 |
| q4b to the demux's first stage (1 fin) | 22.1 | 30.8 |
| first stage to clk4_loc (3 fins, 5 um) | 17.4 | 26.5 |
| capture edges after the slicer clock edge | 147.0 to 164.4 | 183.5 to 204.8 |
| slicer q, fastest / at 5 mV | 23.3 / 42.0 | 27.0 / 55.7 |
| decoder copy, hi to qhid rising / falling | 52 to 54 / 38.6 to 38.7 | 78 to 88 / 39.7 to 43.0 |

Both edges move, but not together. The capture clock moves 37 to 40 ps later, because three of its four stages drive nets whose load is mostly wire. The decoder's rising output, which came through two series pmos devices straight onto the 20 um to the demux, slows by 26 to 34 ps, while its falling output (the next decision's earliest change) moves by 1 to 4 ps. The slow decisions therefore end later and the fast ones do not start later, and the capture edge walks past the start of the next decision.

The hold figure at ss falls by far more than the clock moves, because the bench books every change after the next slicer edge (up to the fastest q) as the next decision's first change. At ss a 5 mV decision (q at 55.7 ps) still moves the bit about 130 ps after its own edge, 5 ps past the next one, so that late change is counted as the next decision's start and the hold figure drops by most of the data window. This threshold is crossed only at the hot slow corner, where the pmos stack and the slicer are slowest, which is why ss loses 3.5 times as much hold as ss_cold. The ss_cold waveforms were not read by hand.

### Attempts

Each attempt was first run as the path deck alone from the copied run folders at ss, with the flop limits of the original run, and then measured as below.

| Attempt | Wire | Bit setup / hold (ps) | Hi setup / hold (ps) | Error setup / hold (ps) | Capture errors |
|---|---|---|---|---|---|
| none | 1 | 25.3 / 26.8 | 32.9 / 40.2 | 21.8 / 33.0 | 0 |
| none | 2 | 16.8 / -56.8 | 18.7 / -54.4 | 27.9 / -59.0 | 12 |
| 1: decoder as XNOR stacks and an output inverter (6 / 4 fins) | 1 | 13.2 / 24.4 | 39.5 / 39.0 | 27.5 / 37.2 | 0 |
| 1 | 2 | 15.4 / 8.4 | 43.9 / 22.1 | 50.4 / 20.7 | 5 |
| 2: as 1, inverter 8 / 6 fins, hib- and lob-gated stack devices 6 fins | 1 | 24.3 / 21.1 | 42.4 / 36.0 | 30.5 / 34.3 | 0 |
| 2 | 2 | 27.4 / 3.9 | 50.9 / 15.1 | 57.5 / 13.6 | 10 |
| 3: as 2, divider output drivers 8 fins, demux first-stage load 0.5 fF | 1 | 17.8 / 22.4 | 36.6 / 35.0 | 24.1 / 33.3 | 0 |
| 3 | 2 | 13.1 / 15.6 | 36.2 / 24.4 | 41.2 / 22.9 | 4 |

Attempt 1 added a stage to the path from hi through hib, and the bit lost 12 ps of setup at wire = 1. Attempt 2 widened only the devices on hib and lob, which load no slicer, so the slicer's q load is unchanged. It gives the setup back and moves the decoder's slow edge by a few ps with wire, but its faster data leaves the late capture clock even further behind the next decision. Attempt 3 moved the capture edges 9 to 17 ps earlier at wire = 2, but the a and b captures spread apart by 6 ps at wire = 1, and the bit's setup fell below 15 ps at wire = 2. Its figures use the flop limits of the original run, which its divider change moves, so it was not taken further.

Attempt 2 is kept (`circuits/xor_dec.sp`). It does not change the divider or the demux, so its flop limits are the original run's, and the path deck alone predicts the bench's figures.

### Runs with attempt 2

Each row comes from

    /usr/bin/time -f "cpu_user %U" signoff sim signoff/lane.toml decision --corner C --at wire=W --out build/signoff/final_C_wW

| Corner | Wire | Bit setup / hold (ps) | Hi setup / hold (ps) | Error setup / hold (ps) | Slicer q at 5 mV (ps) | Capture errors | Captures after the slicer edge (ps) | CPU time (s) |
|---|---|---|---|---|---|---|---|---|
| ss | 2 | 27.4 / 3.9 | 50.9 / 15.1 | 57.5 / 13.6 | 55.9 | 10 | 183.5 to 204.8 | 184 |
| ss_cold | 2 | 35.0 / 9.2 | 55.3 / 26.6 | 41.9 / 24.2 | 61.1 | 3 | 169.2 to 185.7 | 209 |
| ss | 1 | 24.3 / 21.1 | 42.4 / 36.0 | 30.5 / 34.3 | 42.1 | 0 | 146.9 to 164.4 | 206 |

At ss_cold the bit's hold fell from 14.1 to 9.2 ps and the capture errors rose from 2 to 3, while the hi and error streams gained hold. The slicer's q at 5 mV read 61.1 ps there against 45.6 ps before, with the slicer unchanged and its q load unchanged in gate area. The cause is not found. The decoder's stacks now drain into a small node that swings fast against q, where they drained into the 20 um before, so the Miller charge on q during a slow decision differs, but this was not checked. At ss with wire = 1 every row is met. The wire = 1 runs at tt, ss_cold and ff and the lane bench at tt (`signoff sim signoff/lane.toml lane --corner tt`) were run afterwards in the same way at the same commit; their figures are in the table below. The bench cost 164 CPU-s at ss with wire = 2 before the change and 184 CPU-s after it, and 206 CPU-s at ss with wire = 1, on a machine shared with other runs. The decoder adds two devices to each of its six instances in the lane.

| Corner | Wire | Bit setup / hold (ps) | Hi setup / hold (ps) | Error setup / hold (ps) | Slicer q at 5 mV (ps) | Capture errors | CPU time (s) |
|---|---|---|---|---|---|---|---|
| ss_cold | 1 | 28.6 / 26.5 | 42.7 / 41.9 | 33.9 / 40.4 | 40.4 | 0 | 203 |
| tt | 1 | 31.9 / 35.4 | 46.4 / 48.7 | 36.4 / 47.2 | 31.0 | 0 | 205 |
| ff | 1 | 39.5 / 42.8 | 47.1 / 53.5 | 44.0 / 51.4 | 22.7 | 0 | 218 |

Every decision row is met at wire = 1 at all four corners. The lane bench at tt with attempt 2 read 0 errors in 128 bits, eye 78.2 mV and 0.561 UI, energy 0.1271 pJ/bit (0.1264 before), model agreement 1.41% and crosstalk loss 39.22%, every row met, in 760 CPU-s.

These figures were read before the bench's decision windows were made disjoint (`doc/failures.md`). Until then a change after the next clock edge counted also as the next decision's first change, which is how a late bit at ss with wire = 2 read as a hold slack of -56.8 ps.

### Capture check from the flops

The capture check then read the data stream at the capture clock's midpoint crossing, which disagrees with the flop's own hold limit (up to 43 ps of negative hold at ss). It now reads what each capture flop holds, from its slave 94 ps after the capture edge, and the path deck runs one UI longer. Rerun at the same circuits with

    /usr/bin/time -f "cpu_user %U" signoff sim signoff/lane.toml decision --corner ss --at wire=W --out build/signoff/dec3_ss_wW

| Corner | Wire | Bit setup / hold (ps) | Hi setup / hold (ps) | Error setup / hold (ps) | Slicer q at 5 mV (ps) | Capture errors | CPU time (s) |
|---|---|---|---|---|---|---|---|
| ss | 1 | 24.3 / 21.1 | 42.4 / 36.0 | 30.5 / 34.3 | 42.1 | 0 | 198 |
| ss | 2 | 27.4 / 3.9 | 50.9 / 15.1 | 57.5 / 13.6 | 55.9 | 2 | 192 |

The slacks are unchanged. The two wrong captures at ss with doubled wires are both 5 mV error decisions (the even and odd error slicers, 189.7 mV against a threshold of 184.7 mV), whose q comes 55.9 ps after the clock.


## Bench cost

The bench's CPU time goes to three kinds of deck. The figures below come from the run at ss of main at 637493d (`signoff sim signoff/lane.toml decision --corner ss -j 1 --out /work/scratch/dec_ss`, wall time of each deck from its files) and from copies of its decks run with `rusage all` after the transient (`/usr/bin/time ngspice -b DECK.sp` in build/exp/dec). The machine carried a load of 8 to 11 on 8 cores, so every time here is higher than on a quiet machine.

| Deck at ss | Simulated | Time points | Cost |
|---|---|---|---|
| `flop_edges`, still clocks | 1.2 ns | 505 | 5 s wall |
| `flop`, walk of 38 tests | 10.35 ns | 5202 | 48 s wall |
| `threshold0` to `threshold7`, one bisection step each | 1.23 ns each | 573 | 12.5 CPU-s each: operating point 1.1 s (145 iterations), transient 15.7 s wall, 1854 iterations, 3.2 a point |
| `path`, both phase slices | 3.3 ns | 1578 | 86 s wall, about 20 ms of device load an iteration |

Device load takes 85 to 90% of every deck, so a deck costs what it simulates, and the operating points are small. The step cap binds on more than half of the points (870 of 1577 in the path deck, 335 of 572 in a search deck).

### Changes

| Part | Before | After | Effect |
|---|---|---|---|
| Flop walk | 38 tests from -51 ps | 34 tests from -45 ps, on the same grid and with the same data sense at every offset | 1 ns less of the walk deck; the largest setup time at any corner is 37.8 ps (ss) |
| Deck logs | progress line of every time point | `set norefvalue` | logs shrink, figures unchanged |
| CPU record | none | each deck's CPU time in `deck_times.txt`, summed by kind in the command log | |

A setup time beyond the walk's reach stops the bench with an error, because the walk then finds no clean capture at its early end.

### Attempts not taken

| Change | Corner | Result |
|---|---|---|
| Seven search steps over +-60 mV for all three slicers, each trial still started from the far side 15 mV + 45 % of the nominal below it | ss, ff | one search deck less; thresholds within 0.41 mV of the eight steps (resolution 0.47 mV against 0.23 mV for hi and lo); every slack within 1.0 ps, but the slicer's q at 5 mV moved 0.89 ps at ss (44.67 to 43.78 ps) |
| Path deck at a 6 ps cap | ss | 1042 points and 3860 iterations, 69.8 CPU-s; slicer q at 5 mV 1.4 ps slower, bit setup 1.2 ps larger |
| Path deck with the clock sources as behavioural trapezoids without breakpoints, 3 ps cap | ss | every figure within 0.06 ps of the bench, 1247 points and 4710 iterations against 1578 and 5552, 91.0 CPU-s against 99.4 CPU-s for the bench's deck run just before it |

At ss the seven steps put the hi and lo thresholds 0.23 mV higher, and the slicer's q at 5 mV, which is taken 5 mV past those thresholds, moved by 0.89 ps, about 4 ps a mV. With the hi and lo thresholds known within 0.47 mV instead of 0.23 mV, that figure would be known within about 1.8 ps instead of 0.9 ps. The figure sits 0.3 ps under its limit of 45 ps, so the eight steps were kept. The clock sources without breakpoints save 15% of the path deck's iterations at most. That is 10 to 20 CPU-s a corner, and it would change every deck's stimulus, so it was left for a later change together with the interpolator's sources (`runs/pi.md`). The search cannot lose more steps at the same resolution: six steps would need a bracket of +-32 mV, and the error threshold at ff lies 38 mV from its nominal. A search with two or more trials a slicer a deck needs more simulated time than bisection for the same resolution, because each trial takes two levels of 125 ps. Dropping the leading zero level of the search decks would move every trial 125 ps closer to the clocks' start, where the DAC's outputs still move by 0.3 mV, so it was not tried.

### Runs

Each run is `/usr/bin/time signoff sim signoff/lane.toml decision --corner C -j 1 --out build/signoff/NAME`. The ss run before is the one in /work/scratch/dec_ss (main at 637493d, CPU time not recorded). The ff run before used the same bench at this branch's start. Its script was edited while it ran, so bash stopped it after the path deck, and its last step was run by hand on that run's files with the measurement tool built from the same commit (`decision path --state thresholds.txt --limits limits.txt --wave path.txt --vdd 0.735`).

| Corner | Bench | Bit setup / hold (ps) | Hi setup / hold (ps) | Error setup / hold (ps) | Error window (ps) | Slicer q at 5 mV, slowest / fastest (ps) | Capture flop setup / hold (ps) | Hi / lo / error threshold shift (mV) | Capture errors | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss | before | 24.711 / 20.578 | 41.790 / 35.626 | 27.861 / 33.934 | 109.614 | 44.675 / 23.109 | 37.807 / -8.372 | -2.578 / 3.047 / -2.871 | 0 | not recorded |
| ss | after | 24.711 / 20.578 | 41.787 / 35.628 | 27.861 / 33.937 | 109.62 | 44.675 / 23.109 | 37.800 / -8.372 | -2.578 / 3.047 / -2.871 | 0 | 285.0 |
| ff | before | 39.686 / 42.521 | 47.321 / 53.242 | 44.015 / 51.255 | 83.008 | 22.674 / 12.741 | 19.714 / -2.348 | 17.109 / -18.516 / 38.145 | 0 | 293.8 |
| ff | after | 39.667 / 42.521 | 47.300 / 53.261 | 44.015 / 51.255 | 82.99 | 22.674 / 12.741 | 19.733 / -2.348 | 17.109 / -18.516 / 38.145 | 0 | 258.9 |
| tt | after | 32.285 / 34.943 | 46.727 / 48.304 | 36.765 / 46.823 | 91.409 | 30.576 / 17.008 | 28.742 / -5.360 | 8.672 / -10.078 / 20.098 | 0 | 308.2 |
| ss_cold | after | 28.738 / 25.853 | 42.895 / 44.352 | 33.820 / 40.282 | 101.41 | 40.495 / 21.039 | 34.716 / -5.173 | 1.641 / -2.109 / 5.332 | 0 | 271.5 |

Every corner ran to the end. The thresholds are the same before and after, and the largest move of any timing figure is 0.02 ps (hi setup and bit setup at ff, the capture flop's setup at ff), because the shorter walk keeps every probe of the flop at the same offset. The CPU times were taken with a load of 9 to 12 on 8 cores and are 30 to 80% above the 164 to 206 CPU-s of earlier runs on a quieter machine. The decks' own CPU times in the runs after were 33 to 48 s for the flop walk, 108 to 149 s for the eight search decks and 101 to 126 s for the path deck. The shorter walk saves about 4 CPU-s a corner, so the bench costs about what it did, against the aim of 2 CPU-minutes. The path deck alone costs close to that aim, and every cut of the path or the search that was tried either moved a figure (the search's resolution, the path's step cap) or saved little (the sources without breakpoints).

## Cost, second round

### Where the time goes

A copy of the last search deck of a tt run (`threshold7.sp` in `signoff sim signoff/lane.toml decision --corner tt -j 1 --out /work/scratch/bench/dec_tt_base`) was run with `rusage all` after the transient (`/usr/bin/time ngspice -b t7.sp` in /work/scratch/bench/decx). Its transient takes 573 time points and 1921 iterations, and the matrix load, which is the evaluation of the 684 transistors, is 18.8 s of its 20.6 s. Factoring and solving take 1.1 s. The other decks are alike, so a deck costs its time points times its iterations a point times its transistors, and no solver setting helps:

| Setting on the same deck | Iterations | CPU (s) |
|---|---|---|
| as the bench | 1921 | 19.1 |
| KLU instead of Sparse | 1921 | 19.9 |
| `.option bypass=1` | 1921 | 18.5 |
| `.option reltol=3e-3` | 1857 | 18.1 |

Each of the six slicers carries its 62-transistor trim DAC, so 372 of the search deck's 684 transistors and 372 of the path deck's are trim DACs held at code 0. They are evaluated at every iteration like the others.

### Search on a narrowed bracket

The whole search bisects eight times over +-60 mV (hi, lo) and +-105 mV (error) around the nominal thresholds, so it ends on one of 256 cells, 0.469 and 0.820 mV wide. The bench now first solves the search deck's operating point (`threshold_op`, with both inputs at 0.5 V) and predicts each threshold as 1.075 times the DAC's output there. It then bisects six times over 64 cells of the same grid, placed around the prediction, and every trial still starts from the level of the whole search (65 mV below nominal for hi). Each trial lies on a grid point of the whole search, and a trial's outcome depends only on its level, so both searches end on the same cell. A search that ends on the edge of its narrowed bracket is repeated over the whole range, so a wrong prediction costs time but never moves a threshold.

| Corner | DAC output at the operating point, D / E (mV) | Brackets, hi / lo / error (mV) | Threshold less nominal, hi / lo / error (mV) |
|---|---|---|---|
| tt | 100.01 / 200.00 | 92.50 to 122.50 / -122.50 to -92.50 / 188.52 to 241.02 | 8.672 / -10.078 / 20.098 |
| ss | 94.79 / 189.57 | 86.88 to 116.88 / -116.88 to -86.88 / 177.85 to 230.35 | -2.578 / 3.047 / -2.871 |
| ss_cold | 95.05 / 190.06 | 87.34 to 117.34 / -117.34 to -87.34 / 177.85 to 230.35 | 1.641 / -2.109 / 5.332 |
| ff | 105.14 / 210.22 | 98.12 to 128.12 / -128.12 to -98.12 / 200.00 to 252.50 | 17.109 / -18.516 / 38.145 |

Over the four corners the thresholds lie 1.02 to 1.13 times the DAC's output, so each one sits at least 9 mV (hi, lo) and 14 mV (error) inside its bracket. The runs with doubled wire loads were not repeated, and a threshold outside its bracket there costs the whole search. The DAC outputs that the bench prints come from the last search deck, whose trials now differ, and they move by up to 0.003 mV.

### Attempts

| Change | Corners | Time points | Outcome |
|---|---|---|---|
| every clock as a behavioural trapezoid, without breakpoints | tt | search deck 573 to 469 (1921 to 1664 iterations), path 1578 to 1247, walk 4782 to 3826 | the hi and error thresholds moved by one bisection cell (8.672 to 8.203 mV and 20.098 to 19.277 mV), the slicer's q at 5 mV by 0.16 ps |
| the same with the narrowed search | ss_cold, ff | as above | thresholds moved by up to three cells: at ff hi 17.109 to 18.516 mV, lo -18.516 to -19.922 mV, error 38.145 to 37.324 mV; at ss_cold hi 1.641 to 1.172 mV |
| clocks of the path and walk decks as behavioural trapezoids, the search's kept as pulses | ss_cold, ff | path 1578 to 1247, walk 4782 to 3795 | thresholds unchanged, hi setup slack at ff 47.300 to 48.449 ps, error hold at ff 51.255 to 50.759 ps, every other figure within 0.42 ps |
| clocks of the walk deck alone as behavioural trapezoids | all four | walk 4782 to about 3800 | kept |
| narrowed search, clocks of the search decks as pulses | all four | two search decks fewer | kept, thresholds the same to every digit |

Without the clocks' breakpoints the search decks take another time grid, and a threshold moved by up to 1.4 mV, three times its cell. The cause was not traced. The slicer's q at 5 mV moves about 4 ps a mV, and at ss it stands 0.33 ps under its limit of 45 ps, so the search decks keep their pulse sources. The path deck with behavioural clocks moved the hi setup slack at ff by 1.15 ps, more than the 0.4 ps that earlier changes of this bench were held to, so it keeps them too. The walk's limits move by at most 0.1 ps with behavioural clocks, well inside its 1.5 ps step.

### Runs

Each row after comes from `/usr/bin/time -f "cpu %U+%S s wall %e s" signoff sim signoff/lane.toml decision --corner C -j 1 --out /work/scratch/bench/dec_C_n6p`, with the narrowed search and the walk deck's clocks as behavioural trapezoids. The rows before are the round-6 CI run (`runs/signoff_ci_round6.md`), whose bench is this one before the change, and their CPU time is the sum over its decks from the run's log. The run `dec_tt_base` of the bench before the change on this machine gave the CI run's figures to the last digit in 318.8 CPU-s. All figures are from the schematic.

| Corner | Bench | Bit setup / hold (ps) | Hi setup / hold (ps) | Error setup / hold (ps) | Error window (ps) | Capture flop setup / hold (ps) | Search decks | Walk time points | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt | before | 32.285 / 34.943 | 46.727 / 48.304 | 36.765 / 46.823 | 91.409 | 28.742 / -5.360 | 8 | 4782 | 304.3 |
| tt | after | 32.283 / 34.854 | 46.792 / 48.254 | 36.763 / 46.734 | 91.505 | 28.646 / -5.271 | 6 | 3826 | 313.9 |
| ss | before | 24.711 / 20.578 | 41.787 / 35.628 | 27.861 / 33.937 | 109.621 | 37.800 / -8.372 | 8 | 4661 | 285.4 |
| ss | after | 24.732 / 20.564 | 41.744 / 35.668 | 27.882 / 33.976 | 109.595 | 37.827 / -8.358 | 6 | 3715 | 300.0 |
| ss_cold | before | 28.738 / 25.853 | 42.895 / 44.352 | 33.820 / 40.282 | 101.412 | 34.716 / -5.173 | 8 | 4775 | 304.9 |
| ss_cold | after | 28.799 / 25.851 | 42.943 / 44.289 | 33.916 / 40.280 | 101.473 | 34.655 / -5.171 | 6 | 3795 | 304.4 |
| ff | before | 39.667 / 42.521 | 47.300 / 53.261 | 44.015 / 51.255 | 82.990 | 19.733 / -2.348 | 8 | 4762 | 276.3 |
| ff | after | 39.720 / 42.494 | 47.386 / 53.216 | 44.115 / 51.228 | 83.042 | 19.680 / -2.321 | 6 | 3818 | 313.3 |

The thresholds and both slicer q figures are the same to every printed digit, and no capture was wrong. Every timing figure moves by at most 0.10 ps, all of it from the walk's limits. The CPU times after were taken with a load of 7 to 11 on 8 cores, where the path deck alone took 148 to 158 CPU-s against 104 to 116 in the CI run, so they do not show the saving. Two runs side by side measure it better. The walk deck at tt took 35.5 CPU-s and 13863 iterations against 46.2 CPU-s and 16452 iterations before (`ngspice -b flop.sp` in /work/scratch/bench/flopcmp, the decks of the run after and of the CI run). The six search decks and the operating point took 131, 123, 109 and 103 CPU-s at tt, ss, ss_cold and ff, where the eight decks of the whole search took 156, 145, 158 and 158 CPU-s in runs of the walk change alone under the same load (`dec_C_f`).

The saving is therefore about 11 CPU-s in the walk and a fifth to a third of the search, about 40 CPU-s a corner together, which leaves the bench at about 4 CPU-minutes a corner on a quiet machine, against a target of 1.5. A third of the cost would need the path deck or the search's remaining decks to change, and every change of either that was tried moved a threshold or a slack past what the bench resolves.
