# Logic flow runs

The logic (`rx_top` and the files of `rtl/files.f`) goes through the stock OpenROAD-flow-scripts flow for asap7 at `$FLOW_HOME`, driven by `flow/run.sh` with `flow/config.mk`. The flow works in a folder of its own (`build/flow` by default) and never writes into `$FLOW_HOME`. It takes the RTL from `rtl/files.f`, so new RTL files need no change here.

    bash flow/run.sh [FOLDER]          # the whole flow, up to the final GDS
    make flow                          # the same, in build/flow
    make flow-plot                     # doc/plots/flow.png from build/flow
    signoff sim signoff/lane.toml flow --corner tt -j 1 --out build/signoff/flow

The bench `flow` (`flow/bench.sh`) runs the flow in its own run folder, then times the routed database once for each corner in an OpenROAD session that loads only that corner's Liberty (`flow/corner_sta.tcl`, parasitics extracted with OpenRCX), and prints its figures through `build/bin/flow_figures` (`meas/flow.cpp`). Run `make` first. A missing report or figure fails the bench.

| Figure | Source |
|---|---|
| `drc_errors` | violations in the detailed router's final report `5_route_drc.rpt`, held equal to the router's own count in `5_2_route.json` |
| `setup_slack_slow_ps`, `hold_slack_slow_ps` | worst slack over every path group, WC Liberty alone, derate applied |
| `setup_slack_fast_ps`, `hold_slack_fast_ps` | the same with BC Liberty alone |
| `derate_pct` | the smaller deviation from 1 of the early and late derates, read from `write_sdc` of each corner's session |
| `cell_count` | instances in `6_final.odb` other than fill, decap and well taps |

## Constraints

`flow/constraint.sdc` is in ps and fF.

| Object | Constraint | Reason |
|---|---|---|
| `clk2g` | 500 ps at the port | 2 GHz word clock from the lane's divider |
| `clk500` | generated from `clk2g`, edges 2, 6 and 10, on `clk500_gate/Y` | `deser2g` divides by four on the falling edge |
| `data_in`, `hi_in`, `err_in` | input delay from the falling edge of `clk2g`, max 193 ps, min 89 ps | the demultiplexers launch on that edge; their outputs change 184 to 193 ps after it at ss and 89 to 92 ps after it at ff (`runs/netlists.md`, word timing, `benches/demux_timing.sp` on the netlists of commit d20bd22, which are the current ones) |
| `reg_write`, `reg_addr`, `reg_wdata` | input delay against `clk500` at its output port, max 1000 ps, min 100 ps | the host runs on the forwarded clk500; the port is slow and written rarely |
| register read data and every code output | output delay against `clk500`, max 1000 ps, min 0 ps | quasi-static codes into the lane |
| `rst_n` | false path | asynchronous reset, released through `reset_sync` on clk2g |
| every cell and net delay | `set_timing_derate -early 0.95`, `-late 1.05` | 5% on-chip variation |
| inputs, outputs | driven by BUFx2, loaded with 2 fF | |

The tree builder crashes on a generated clock at a divider's own output, so clk500 is defined on the gate after the divider. asap7's reset flip-flops have only a QN output, so synthesis always places an inverter between the divider and the clk500 net. After synthesis, `flow/clk500_gate.tcl` names that inverter `clk500_gate`, marks it dont-touch and reads the whole SDC. Synthesis itself reads `flow/synth.sdc`, which holds clk2g alone, because the gate does not exist yet. A buffer in that place would not serve: the tree builder takes a net driven by a buffer for a built tree and skips its 622 sinks.

## Settings

| Setting | Value | Reason |
|---|---|---|
| `CORNER` | WC | synthesis maps against the slow Liberty |
| `CORNERS`, `SLOW_LIB_FILES`, `FAST_LIB_FILES` | slow fast, WC and BC NLDM lists | every repair sees both corners |
| `ASAP7_USE_VT` | SLVT | on RVT the clock loop's update path misses 500 MHz at the slow corner by about 650 ps (below) |
| `ADDER_MAP_FILE` | empty | with the full-adder cells, the vote counts became chains of 15 and more full adders, which ABC cannot rebalance; without them the path is 20% shorter |
| `ABC_CLOCK_PERIOD_IN_PS` | 2000 | nearly all the logic runs at 500 MHz; 1000 ps gave the same netlist |
| `CORE_UTILIZATION`, `CORE_MARGIN`, `PLACE_DENSITY` | 45%, 2 um, 0.60 | global routing fills M2 to 31% and M3 to 25% at most |
| `HOLD_SLACK_MARGIN` | 10 ps | the flow repairs hold in one session with both corners |
| `SKIP_REPAIR_TIE_FANOUT` | 1 | the 530 flip-flops' unused set inputs share one TIEHI net (buffered by repair_design) instead of 530 tie cells |
| `SKIP_LAST_GASP`, `GPL_TIMING_DRIVEN`, `GPL_ROUTABILITY_DRIVEN`, `SKIP_INCREMENTAL_REPAIR` | 1, 0, 0, 1 | run time |
| `PWR_NETS_VOLTAGES`, `GND_NETS_VOLTAGES` | empty | no IR-drop analysis in the final report |
| `NUM_CORES` | 1 | |

## Figures

The run of record is

    /usr/bin/time -f "cpu_user %U" signoff sim signoff/lane.toml flow --corner tt -j 1 --out build/signoff/flow

on the RTL of this branch (rtl/ as at commit 9c4d045), with the settings above. Its CPU time by step, on one core beside other jobs:

| Step | CPU time (s) |
|---|---|
| Yosys (canonicalize and synthesis) | 42 |
| Synthesis database, floorplan, macro placement, taps, supply grid | 55 |
| Global placement, pins, resizing, detailed placement | 85 |
| Clock trees with hold repair | 69 |
| Global routing (of which pin access 262 s) | 339 |
| Detailed routing (pin access again, 240 s; first pass 480 s; second pass 112 s) | more than 840 |

Pin access runs twice, once before global routing and again in the detailed router, and costs about 4 CPU-minutes each time on 7,100 instances of 207 distinct kinds. The first detailed-routing pass costs 8 CPU-minutes. The flow therefore takes about 27 CPU-minutes, not 10, and the bench's patience is set to 100 minutes (twice that on a machine 1.8 times slower).

The run of record here is the flow bench inside the round-6 CI run (`runs/signoff_ci_round6.md`, commit 151f19e, one core, the RTL with the zero-slicer vote and the eye scan), which finished with these figures (routed logic):

| Figure | Value |
|---|---|
| `drc_errors` | 0 (1,901 violations after the first detailed-routing pass, 187, 91, then 0) |
| `setup_slack_slow_ps`, `hold_slack_slow_ps` | +96.83, +10.10 |
| `setup_slack_fast_ps`, `hold_slack_fast_ps` | +86.09, +9.48 |
| `derate_pct` | 5 |
| `cell_count` | 8,374 |

Its steps took 4,244 s in all (ORFS's own elapsed times on one core): 514 s of global routing, 3,294 s of detailed routing and 134 s of clock trees. The flow ran alone for the last hour of that sign-off run on one core. A run of the bench with `NUM_CORES` taken from `nproc` was tried afterwards: under signoff the router still reported one thread (`nproc` reads 1 there), so the change was not kept. The routed cell count, 8,374, is over the plan's 6,000; it stands in `signoff/pending` (logic_cells).

From the global-route database of the SLVT attempt, with the bench's own timing script (parasitics estimated from the global routes, since that database holds no detailed routes), the figures were:

| Figure | Value |
|---|---|
| Worst setup slack, slow / fast corner (ps) | +92.1 / +80.9 |
| Worst hold slack, slow / fast corner (ps) | +14.6 / +11.3 |
| Derate read back (%) | 5 |
| Standard cells | 7,119, of them 532 TIEHI cells and 1 TIELO |

That run still placed a tie cell for each flip-flop; the run of record shares one TIEHI net. Without the tie cells 6,586 cells remain: 530 asynchronous-reset flip-flops, which asap7 offers only with a QN output and so need an inverter each where Q is used, 192 plain flip-flops, 1,187 buffers and inverters, and the logic. That is over the plan's 5,000 cells, and over 6,000 before the eye scan is added. The estimate of 4,938 in `runs/logic.md` mapped to RVT TT cells with full adders and without the flow's buffers and repairs.

## Attempts on the way

Each attempt ran the same flow script by hand (`bash flow/run.sh build/flow`) with the setting named, on one core beside other jobs. The slack is the worst setup slack at the slow corner with the derate, as the flow's own repair reported it, or as `report_checks` gave it in a session on the stage's database.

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

`make lvs` was not run (it fails as installed). The bench was not run to its end (see above). No KLayout DRC of the final GDS was run; the DRC figure is the detailed router's own.
