# Logic flow runs

The logic (`rx_top` and the files of `rtl/files.f`) goes through the stock OpenROAD-flow-scripts flow for asap7 at `$FLOW_HOME`, driven by `flow/run.sh` with `flow/config.mk`. The flow works in a folder of its own (`build/flow` by default) and never writes into `$FLOW_HOME`. It takes the RTL from `rtl/files.f`, so new RTL files need no change here.

    bash flow/run.sh [FOLDER]          # the whole flow, up to the final GDS
    make flow                          # the same, in build/flow
    make flow-plot                     # doc/plots/flow.png from build/flow
    make flow-check                    # synthesis and floorplan, then the slack at both corners
    signoff sim signoff/lane.toml flow --corner tt -j 1 --out build/signoff/flow

The bench `flow` (`flow/bench.sh`) runs the flow in its own run folder up to detailed routing (`5_2_route`, without fill, final report or GDS, which no figure needs), then times the routed database once for each corner in an OpenROAD session that loads only that corner's Liberty (`flow/corner_sta.tcl`, parasitics extracted with OpenRCX), and prints its figures through `build/bin/flow_figures` (`meas/flow.cpp`). Run `make` first. A missing report or figure fails the bench.

| Figure | Source |
|---|---|
| `drc_errors` | violations in the detailed router's final report `5_route_drc.rpt`, held equal to the router's own count in `5_2_route.json` |
| `setup_slack_slow_ps`, `hold_slack_slow_ps` | worst slack over every path group, WC Liberty alone, derate applied |
| `setup_slack_fast_ps`, `hold_slack_fast_ps` | the same with BC Liberty alone |
| `derate_pct` | the smaller deviation from 1 of the early and late derates, read from `write_sdc` of each corner's session |
| `cell_count` | instances in `5_2_route.odb` other than fill, decap and well taps |

## Constraints

`flow/constraint.sdc` is in ps and fF.

| Object | Constraint | Reason |
|---|---|---|
| `clk2g` | 500 ps at the port | 2 GHz word clock from the lane's divider |
| `clk500` | generated from `clk2g`, edges 2, 6 and 10, on `clk500_gate/Y` | `deser2g` divides by four on the falling edge |
| `data_in`, `hi_in`, `err_in`, `zero_in` | input delay from the falling edge of `clk2g`, max 193 ps, min 89 ps | the demultiplexers launch on that edge; their outputs change 184 to 193 ps after it at ss and 89 to 92 ps after it at ff (`runs/netlists.md`, word timing, `benches/demux_timing.sp` on the netlists of commit d20bd22, which are the current ones) |
| `reg_write`, `reg_addr`, `reg_wdata` | input delay against `clk500` at its output port, max 1000 ps, min 100 ps | the host runs on the forwarded clk500; the port is slow and written rarely |
| register read data and every code output | output delay against `clk500`, max 1000 ps, min 0 ps | quasi-static codes into the lane |
| `rst_n` | false path | asynchronous reset, released through `reset_sync` on clk2g |
| every cell and net delay | `set_timing_derate -early 0.95`, `-late 1.05` | 5% on-chip variation |
| inputs, outputs | driven by BUFx2, loaded with 2 fF | |

The tree builder crashes on a generated clock at a divider's own output, so clk500 is defined on the gate after the divider. asap7's reset flip-flops have only a QN output, so synthesis always places an inverter between the divider and the clk500 net. After synthesis, `flow/clk500_gate.tcl` names that inverter `clk500_gate`, marks it dont-touch and reads the whole SDC. Synthesis itself reads `flow/synth.sdc`, which holds clk2g alone, because the gate does not exist yet. A buffer in that place would not serve: the tree builder takes a net driven by a buffer for a built tree and skips its 622 sinks.

The constraints of the round-6 run of record left `zero_in` without an input delay, so its eight paths into `deser2g` were not timed (`check_setup` listed `deser.zero_shift[24]` to `[31]` as unconstrained). `zero_in` comes from the zero slicer's demultiplexer, which has the same launch range as the other three, and now has the same input delays.

## Settings

| Setting | Value | Reason |
|---|---|---|
| `CORNER` | WC | synthesis maps and every repair works against the slow Liberty alone |
| `CORNERS` | not set | a session with both corners sees hold violations that are not there (below), and loads ten Liberty files at every step instead of five |
| `SLOW_LIB_FILES`, `FAST_LIB_FILES` | WC and BC NLDM lists | read by the bench and the slack check, which time each corner in a session of its own |
| `ASAP7_USE_VT` | SLVT | on RVT the clock loop's update path misses 500 MHz at the slow corner by about 650 ps (below) |
| `ADDER_MAP_FILE` | empty | with the full-adder cells, the vote counts became chains of 15 and more full adders, which ABC cannot rebalance; without them the path is 20% shorter |
| `ABC_CLOCK_PERIOD_IN_PS` | 2000 | nearly all the logic runs at 500 MHz; 1000 ps gave the same netlist |
| `CORE_UTILIZATION`, `CORE_MARGIN`, `PLACE_DENSITY` | 40%, 2 um, 0.60 | leaves room for the padding below |
| `CELL_PAD_IN_SITES_GLOBAL_PLACEMENT`, `CELL_PAD_IN_SITES_DETAIL_PLACEMENT` | 1, 1 | no two cells abut, so pin access has no pairs of neighbours to check (below) |
| `DONT_USE_CELLS` | the platform's list, less `HB4xp67` | the hold repair takes the HB4xp67 hold buffer, about a third as many cells as BUFx2 |
| `MAX_ROUTING_LAYER` | M5 | M6 and M7 carried 117 um of 30,702 um in the round-6 run; without them the first pass of attempt E kept about 20% ahead of C's on the same marks |
| `DETAILED_ROUTE_ARGS` | the flow's default arguments and `-no_pin_access` | the detailed router takes the access points that global routing computed instead of computing them again |
| `HOLD_SLACK_MARGIN` | 10 ps | the flow repairs hold at the slow corner alone, and 10 ps there left the fast corner above 0 |
| `SKIP_REPAIR_TIE_FANOUT` | 1 | the 622 reset flip-flops' unused set or reset inputs share one TIEHI net (625 pins, which no step buffers) instead of 622 tie cells |
| `SKIP_REPORT_METRICS`, `SKIP_LAST_GASP`, `GPL_TIMING_DRIVEN`, `GPL_ROUTABILITY_DRIVEN`, `SKIP_INCREMENTAL_REPAIR` | 1, 1, 0, 0, 1 | run time |
| `PWR_NETS_VOLTAGES`, `GND_NETS_VOLTAGES` | empty | no IR-drop analysis in the final report |
| `NUM_CORES` | 1 | under signoff the router runs one thread anyway |

The platform's `DONT_USE_CELLS` is set with `=` in its own `config.mk`, which the design's file cannot override without `override`. The list in `flow/config.mk` holds every pattern of the platform's list, with the `xp67` pattern spelled out cell by cell so that `HB4xp67` stays usable.

## Where the run time goes

Pin access finds, for every pin of every cell, the vias by which the router reaches it. It runs once in global routing (`pin_access` in `global_route.tcl`) and again at the start of detailed routing. Most of its time goes into the rows of abutting cells: for each pair of neighbours it checks every pair of their access patterns for spacing violations. With one site of padding on each side no cell has a neighbour, every group holds one cell, and the check has nothing to do. Pin access then took 35 to 52 s where it took 387 s, and `-no_pin_access` saves its second run in the detailed router.

The detailed router's first pass routes every net, and each later pass reroutes the regions that still hold a violation. In this round's two bench runs the first pass took 20.8 and 19.6 CPU-minutes and the second 21.1 and 22.9 (13.1 and 18.9 in the round-6 run). Padding did not reduce the violations that the first pass leaves (1,784 and 1,887 against 1,901), so the second pass had as much to do. The same fraction of the first pass took about the same time at 25% and at 45% utilisation, with and without padding, and with a tenth of the PDN's vias (attempts A to D below). Sampling the router with `perf` showed its time spread over the maze search, the spacing-cost updates and memory allocation, with no single part to remove. These passes set the bench's floor, far above 10 CPU-minutes.

Hold repair in a session with both corners times clk500's source path (the clk2g tree, the divider flip-flop and `clk500_gate`) with slow-corner delays at the fast corner too, so clk500 reaches the word registers about 125 ps late there. The word registers then show up to 58 ps of hold violation, which a session of the fast corner alone does not show (about +75 ps before repair), and the repair buffers them (922 BUFx2 in the round-6 run, 340 HB4xp67 with the same two corners and this round's other settings). The flow therefore repairs at the slow corner alone, which also halves the Liberty files that every step loads. The bench and the slack check time each corner in a session of its own, so their figures never carried the error.

## Figures

The run of record of this round is

    /usr/bin/time -f "cpu %U+%S s wall %e s" signoff sim signoff/lane.toml flow --corner tt -j 1 --out /work/scratch/layout/RUN2

on the RTL of the round-6 run (`rtl/` unchanged since commit 151f19e), with the settings above, on one core while the machine carried 8 to 11 other jobs. The figures are those of the routed logic.

| Figure | Round 6 (run of record before) | This round |
|---|---|---|
| `drc_errors` | 0 (1,901 violations after the first pass, then 187, 91, 0) | 0 (1,887 violations after the first pass, then 150, 92, 5, 2, 2, 0) |
| `setup_slack_slow_ps`, `hold_slack_slow_ps` | +96.83, +10.10 | +53.09, +20.41 |
| `setup_slack_fast_ps`, `hold_slack_fast_ps` | +86.09, +9.48 | +61.84, +7.80 |
| `derate_pct` | 5 | 5 |
| `cell_count` | 8,374 | 7,680 |
| CPU, the whole bench (s) | 4,244 over the flow's steps; the timing sessions were not logged | 4,010 (66.8 minutes; wall 4,014 s) |

| Step | Round 6, CPU (s) | This round, CPU (s) |
|---|---|---|
| Synthesis (Yosys and the synthesis database) | 48.5 | 57.4 |
| Floorplan, taps, supply grid | 33.4 | 21.6 |
| Placement | 109.6 | 47.0 |
| Clock trees with hold repair | 133.4 | 17.7 |
| Global routing (of which pin access) | 513.1 (387) | 74.5 (48) |
| Detailed routing (of which pin access) | 3,291.7 (437) | 3,698.4 (none, `-no_pin_access`) |
| Fill, density fill, GDS and final report | 113.8 | not run |
| Timing at both corners and the figures | not logged | 92.9 |

The bench took 66.8 CPU-minutes against about 71 in the round-6 run. Everything up to detailed routing fell from 838 s to 218 s, but the detailed router's passes (1,175, 1,371, 672, 177, 22, 6, 188 s, leaving 1,887, 150, 92, 5, 2, 2, 0 violations) make up 92% of the bench, so it stays 6.7 times over the 10 CPU-minutes aimed at.

## Attempts of this round

Each attempt ran `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=... WORK_HOME=... NUM_CORES=1 5_2_route` by hand, with a configuration that included `flow/config.mk` and changed the settings named, on one core while the machine carried 8 to 11 other jobs. The CPU times are ORFS's own per step (user plus system, in s). Under that load the same step's CPU time varied by up to 1.5 times between runs (Yosys took 36 to 56 s), so only large differences mean anything. The detailed router's first pass prints its progress in tenths of the design, and the attempts that were stopped are compared on those marks.

| Attempt | Settings changed | Synthesis | Floorplan | Placement | Clock trees | Global routing (pin access) | Detailed routing | Hold buffers |
|---|---|---|---|---|---|---|---|---|
| round-6 run of record | | 48.5 | 33.4 | 109.6 | 133.4 | 513.1 (387) | 3,291.7 | 922 BUFx2 |
| no second pin access | the round-6 global-route database, `-no_pin_access` | | | | | | pin access skipped; first pass 10% at 61 s, 20% at 204 s (round 6: 36 s and 104 s), stopped | |
| A | 25% utilisation, density 0.35, no metrics reports | 67.5 | 48.5 | 82.0 | 81.6 | 416.4 (370) | stopped in its pin access | 1,347 BUFx2 |
| B | A, HB4xp67 allowed, `-no_pin_access` | 73.1 | 43.2 | 75.1 | 72.4 | 377.2 (335) | first pass 20% at 174 s, stopped | 423 HB4xp67 |
| C | 40% utilisation, density 0.60, one site of padding, HB4xp67, `-no_pin_access`, no metrics reports | 64.7 | 41.6 | 70.9 | 68.8 | 82.5 (50) | first pass 30% at 269 s, 60% at 588 s with 806 violations, stopped | 340 HB4xp67 |
| D | C with the PDN's M1 to M2 vias 1.08 um apart (25,244 V1 shapes against 275,042) | 61.3 | 37.9 | 72.8 | 64.2 | 96.5 (52) | first pass 10% at 63 s (C 64 s), stopped | 340 HB4xp67 |
| E | C, routing on M2 to M5 | 48.0 | 47.1 | 64.3 | 66.1 | 76.2 (38) | first pass 30% at 214 s, 50% at 397 s, stopped | 340 HB4xp67 |
| F | E, ABC's area script (`ABC_AREA = 1`) | 7,297 cells (980 um2) against 7,116 (1,010 um2), stopped | | | | | | |
| G | E, repair at the slow corner alone | 66.7 | 23.3 | 49.2 | 24.5 | 79.3 | stopped; worst hold on the global routes +9.56 ps fast, +22.56 ps slow | 226 HB4xp67 |
| bench, E's settings (`--out /work/scratch/layout/RUN1`) | | 63.6 | 30.1 | 46.2 | 58.4 | 70.3 (35) | first pass 1,250 s (1,784 violations), second 1,263 s (141); ended from outside during the third pass, no figures | 340 HB4xp67 |
| bench, G's settings (`--out /work/scratch/layout/RUN2`), the run of record | repair at the slow corner alone | 57.4 | 21.6 | 47.0 | 17.7 | 74.5 (48) | passes of 1,175, 1,371, 672, 177, 22, 6, 188 s, leaving 1,887, 150, 92, 5, 2, 2, 0 violations; 3,698.4 in all | 226 HB4xp67 |

Lower utilisation alone (A) made the die larger, the clk500 tree longer and the hold repair larger, and changed neither pin access nor the router's pace. Padding (C) took pin access from 6 minutes to under one. The PDN's vias (D) made no difference and were left as the platform draws them. ABC's area script (F) gave more cells, not fewer, and was dropped. No attempt brought the detailed router's first pass near 10 CPU-minutes.

## Where the cells go

Yosys's generic synthesis with the hierarchy kept (`read_slang ... --keep-hierarchy; synth -top rx_top; stat`, 10 s, not part of any target) gives the cells of each module before mapping. These are Yosys's own gates, not asap7 cells, and no optimisation crosses a module boundary, so the total is 3% above the flat run of `make logic-synth` (6,762).

| Module | Instance | Generic cells | Flip-flops | Most of the rest |
|---|---|---|---|---|
| `mm_cdr` | `clock_loop` | 1,277 | 46 | the two 32-bit vote counts, the gain shift, the clamp and the phase adder |
| `regs` | `registers` | 1,196 | 172 | the read multiplexer onto `reg_rdata` (436 AND and 577 NAND gates) |
| `rx_top` | | 1,029 | 86 | the rule-violation count (a 32-bit popcount), the eight trim adders with their clamps, the pin registers |
| `level_adapt` | `levels` | 919 | 67 | the level tracking and its code outputs |
| `eye_scan` | `scan` | 749 | 170 | the 128-bit row and its counters |
| `prbs7_chk` | `prbs_check` | 624 | 60 | the 32-bit parallel check and the error counter |
| `offset_cal` | `calibration` | 499 | 79 | |
| `sequencer` | `control` | 359 | 60 | |
| `deser2g` | `deser` | 263 | 261 | shift and word registers |
| `prbs7_gen` | `prbs_check.reference` | 50 | 7 | |
| total | | 6,965 | 1,008 | |

Mapping and the flow add to these: synthesis maps to 7,116 asap7 cells, and the bench run's global-routed database holds 7,680 (8,374 in round 6), counted as the bench counts them. The detailed router adds no cells.

| Cells after global routing | Count |
|---|---|
| logic gates | 5,092 |
| flip-flops (622 DFFASRHQNx1, the rest DFFHQx4) | 990 |
| inverters (628 of them INVx1, most after a DFFASRHQNx1's QN) | 689 |
| buffers | 506 |
| HB4xp67 (226 placed by the hold repair) | 400 |
| tie cells, latch | 3 |
| total | 7,680 |

Two changes, not made here, would shrink the logic without changing what it does:

- The 622 flip-flops with an asynchronous reset map to DFFASRHQNx1, asap7's only such flip-flop, which has a QN output alone. Each brings an inverter for Q and a set input on the shared TIEHI net. A synchronous reset, or none on the data path registers, would map to DFFHQx4 and drop most of the 620 inverters and the 625-pin tie net.
- The register read multiplexer in `regs` is about 1,000 gates, because every readable register is gated onto the 32-bit `reg_rdata`. Fewer readable bits, or a read-back through a narrower port, would shrink it.

The hold repair at the slow corner alone (above) already took 226 HB4xp67 where round 6 placed 922 BUFx2.

## Slack check

`make flow-check` (`flow/check.sh`) runs synthesis and the floorplan step with the flow's own settings in `build/flow_check`, emptied first, then times `2_1_floorplan.odb` at each corner in a session of its own (`flow/floorplan_sta.tcl`: that corner's Liberty, `flow/constraint.sdc`, placement parasitics, which are none before placement, and ideal clocks). It prints the worst setup and hold slack at each corner and fails with a line `FAIL: negative setup slack at the slow corner (...)` (or hold, or fast) on any negative figure. A missing figure or a flow that stops fails too. The floorplan step already repairs setup at the slow corner, so the check catches a clock, a constraint or a library that the 500 MHz logic or the input paths cannot meet, without waiting for placement and routing. Placement would add about 50 s (the five placement steps of the bench's run), which would take the run with the fault below past 3 CPU-minutes.

| Run | Setup, slow (ps) | Hold, slow (ps) | Setup, fast (ps) | Hold, fast (ps) | CPU (s) |
|---|---|---|---|---|---|
| the project | +40.76 | +21.78 | +49.67 | +12.49 | 106 |
| with `tests/faults/clk500_edges.patch` | -561.28 | +21.78 | -156.99 | +12.49 | 140 |

The planted fault (`[[fault]] clk500_edges` in `signoff/lane.toml`) defines clk500 on master edges 2, 4 and 6, a 1 GHz clock, where the divider makes 500 MHz on edges 2, 6 and 10. The floorplan repair cannot bring the 500 MHz logic within 1,000 ps, and the check fails with `FAIL: negative setup slack at the slow corner (-561.28 ps, ...)`. Both runs were made with `make flow-check` on one core, the faulty one in a copy of the tree with the patch applied.

## Earlier attempts

These attempts, before the round-6 run of record, chose the cells and the clk500 gate. Each attempt ran the same flow script by hand (`bash flow/run.sh build/flow`) with the setting named, on one core beside other jobs. The slack is the worst setup slack at the slow corner with the derate, as the flow's own repair reported it, or as `report_checks` gave it in a session on the stage's database.

| Attempt | Stage | Worst setup slack, slow corner (ps) | Cells after synthesis |
|---|---|---|---|
| RVT, full-adder cells, ABC's area script, clk500 on an inserted buffer | placement, ideal clocks | -1,830 | 5,658 |
| RVT, full-adder cells, ABC's speed script | floorplan repair | -1,420 | 5,688 |
| RVT, no full-adder cells | floorplan repair | -543 | 6,364 |
| the same | placement, one more `repair_timing` in a slow-corner session | -650 | |
| the same | tree repair, propagated clocks | -709 after 80 passes, stopped | |
| SLVT, no full-adder cells | floorplan repair | +40.8 | 6,332 |
| the same | global route estimate, one corner a session | +92.1 (fast +80.9); hold +14.6 and +11.3 | |

The inserted buffer left clk500 without a tree (the tree builder reported the net as already buffered), so the gate became the inverter that synthesis places there. The SLVT attempt was stopped in detailed routing (1,486 violations after the first pass) to leave the core to the bench run.

On RVT the worst path starts at the sequencer's state and `retried` registers, goes through the gain and bias select (`acquiring`), the two 32-bit vote counts, `net_votes`, the shift by `kp`, `phase_step`, its clamp and the phase adder, and ends at `clock_loop.phase[12]`. It holds about 48 cells and arrives at 2,861 ps against 2,211 ps required (placement, slow corner, ideal clocks, derate applied). The full-adder cells made it longer: the vote counts (`popcount32` adds one bit at a time) became a chain of about 16 full adders in series, which ABC does not rebalance. SLVT cells are about a third faster than RVT at the slow corner (NAND2x1 rise delay 10.3 ps against 15.1 ps at the smallest load), at the cost of their leakage.

## What was not run

`make lvs` was not run (it fails as installed). The bench no longer writes a GDS, and no KLayout DRC of a GDS was run; the DRC figure is the detailed router's own. `make test` was not run for this round, which changed no measurement code. The flow bench was run at tt only, the one corner that it has.
