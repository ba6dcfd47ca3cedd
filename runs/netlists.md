# Hand-written netlists and the leaner demultiplexer

The interpolator, the divider and the demultiplexer are now written by hand as hierarchical subcircuits, and their Python generators (`circuits/gen/`, `benches/gen/`) are gone. The interpolator bench computes its Gray-code sources in its own control script. The demultiplexer was redesigned to fewer devices. Every figure here comes from the schematic (transistors with estimated wire loads, nothing extracted).

## Device counts

Counted through the hierarchy of `circuits/*.sp` (devices of each subcircuit times its instances).

| Block | Before | After |
|---|---|---|
| Demultiplexer | 206 | 140 |
| Word clock, one a phase slice (`phase_clk2`) | 18 inside each demultiplexer | 20 |
| Six demultiplexers with their word clocks | 1,236 | 880 |
| Interpolator | 439 | 437 |
| Divider | 28 | 28 |
| Lane (`lane` with every block) | 2,214 | 1,856 |

The interpolator keeps its devices, sizes and decode. Threshold 8 was an inverter of g3, and its control flop now takes g3b, which the Gray flop's inverter pair already makes. The divider is the same circuit written as two instances of one latch.

## Demultiplexer

The capture flops a (clk4) and b (clk4b) are the C2MOS flops of before, with 3-fin master inputs, and their nodes keep their names, so the decision bench measures them as before. Latch e holds b through the next clk4 high phase, so a and e both change on each clk4 rise and hold one bit for 250 ps. Each of the two streams then goes through a 1:2 stage on the word clock: bits 3 and 2 are taken on the rising edge of clk2d by a master and a slave latch, and bits 1 and 0 on the falling edge, held by a third latch that opens on the rising edge. All four outputs therefore change on the rising edge of clk2d, and q0 holds the earliest bit. The word register samples at the same place in the 4 GHz windows as the earlier word flops did. The local 4 GHz buffers keep their 3-fin drivers, and 0.25 fF on each first-stage output puts the capture edges about 6 ps later, near the middle of the decision window.

| Storage | Before | After |
|---|---|---|
| Capture on both 4 GHz edges | two C2MOS flops | two C2MOS flops |
| Alignment to the clk4 rise | three C2MOS flops (c, e, f) | one latch (e) |
| Word register | four C2MOS flops | ten latches |
| Latches in all | 18 of 10 devices | 4 of 10 and 11 of 8 devices |

The latches after the capture flops are transmission-gate latches with a clocked keeper (8 devices). Every storage node has a keeper, so no node is left without a DC path once vddc is up. Two inverters give the polarity that the paths with three latches need. The nine-inverter clk2 chain, which each demultiplexer held, is now one chain a phase slice in `circuits/phase.sp`, with 6-fin drivers for its 60 latch clock gates and 20 um of wire. clk2db is taken from the node that feeds clk2d's predriver, which keeps the two within 9 ps at tt.

The demultiplexer is at 68 % of its earlier device count (71 % with its share of the word clock), not at half. A 1:4 stage with a 2 GHz launch and a 250 ps sampling window needs about fifteen latches in this arrangement, and without keepers (about 90 devices) every latch would leave its node floating for up to 250 ps.

The port clk2 became clk2d and clk2db. `circuits/phase.sp` instantiates the word clock and passes both, `benches/decision/flop.sp` gives its probe demultiplexer the same chain, and `benches/demux_timing.sp` drives three demultiplexers from each chain, as a phase slice does. `circuits/lane.sp` did not change.

## Commands

    signoff sim signoff/lane.toml decision --corner C
    signoff sim signoff/lane.toml pi --corner C
    signoff sim signoff/lane.toml lane --corner C

each under `/usr/bin/time`, with C in tt, ss, ss_cold and ff (the lane at tt, ss and ff). `benches/demux_timing.sp` is not a sign-off bench. It was run by hand with plain ngspice from a scratch folder whose `.spiceinit` loads `bsimcmg.osdi`, with the corner's header from a sign-off run, `circuits/div2.sp`, `circuits/demux.sp` and the `phase_clk2` subcircuit of `circuits/phase.sp` in front of the deck. The runs before the change used the netlists and deck of commit 889a81a in the same way. A copy of that deck that writes clk2d, clk2db, both clk4_loc nets and the word register's inputs over 4 ns gave the word clock's position.

## Decision path

The decision figures are in `runs/decision.md`. Every row holds at every corner, and the worst slack rose from 17.6 ps to 21.6 ps (error setup at ss). The bench's CPU time fell from 296 to 332 s a corner to 146 to 166 s.

## Interpolator

"Before" at tt is a plain ngspice run of the sign-off deck with the previous netlist and bench, on the same machine. The other "before" figures are those of `runs/signoff_ci_round2.md` (ss, ss_cold, pulse at ff) and `runs/pi_settling.md` (steps at ff).

| Corner | Smallest step (ps), before / after | Largest step (ps), before / after | Shortest ck0 pulse (ps), before / after | PI power after (uW) | CPU time after (s) |
|---|---|---|---|---|---|
| tt | 1.18 / 1.18 | 3.20 / 3.20 | 60.05 / 60.05 | 495.6 | 187 |
| ss | 0.96 / 0.96 | 3.50 / 3.50 | 59.45 / 59.45 | 416.2 | 170 |
| ss_cold | 1.22 / 1.22 | 3.03 / 3.03 | 59.85 / 59.85 | 425.5 | 164 |
| ff | 0.72 / 0.72 | 3.93 / 3.93 | 60.79 / 60.79 | 559.9 | 222 |

The new bench writes exactly the sources of the generated one (all six pins and the stop time were compared point by point). At tt the hand-written netlist gave the same figures with the old deck and with the new one, and the power moved by 0.02 uW. The previous netlist and deck took 221 s of CPU at tt in the hand run, the new ones 187 s in the sign-off run.

## Word timing

`benches/demux_timing.sp` drives both dividers and an even and an odd demultiplexer with PRBS7 data that changes 45 ps after its clock edge and then 2 ps later on each bit (setup side), and 25 ps after it and then 2 ps earlier on each bit (hold side). The margins are the ramp's last passing step. Both cuts take every bit right at every corner.

| Corner | Errors (bits), before / after | Setup margin (ps), before / after | Hold margin (ps), before / after | clk2 fall to output (ps), before | clk2 fall to output (ps), after |
|---|---|---|---|---|---|
| tt | 0 (208) / 0 (208) | 60 / 60 | 40 / 40 | 135 to 151 | 127 to 132 |
| ss | 0 (224) / 0 (224) | at least 66 / at least 66 | 22 / 22 | 199 to 200 | 184 to 193 |
| ss_cold | 0 (224) / 0 (224) | 64 / at least 66 | 32 / 24 | 173 to 193 | 162 to 169 |
| ff | 0 (208) / 0 (208) | 46 / 46 | 60 / 56 | 93 to 104 | 89 to 92 |

"At least" marks a ramp that ended without a failure. The hold margin at ss_cold and ff is smaller because the capture edges now come later, which the decision bench's hold slack shows as well. The deck's CPU time rose from 104 to 142 s to 273 to 303 s a corner, since it now holds six demultiplexers and two word clocks. It is not part of CI.

The word register's position was read from the 4 ns copy. The table gives the smallest time from the last change of the register's inputs (a_sb and e_y of both demultiplexers) to the rising edge of clk2d, and from that edge to their next change.

| Corner | clk2d rise after the clk2g fall (ps) | Inputs settled before it (ps) | Inputs steady after it (ps) | clk2d to clk2db skew (ps) |
|---|---|---|---|---|
| tt | 81 | 78 | 99 | 9.0 to 9.1 |
| ss | 116 | 109 | 59 | 12.7 to 12.9 |
| ss_cold | 102 | 97 | 77 | 10.5 to 10.7 |
| ff | 58 | 57 | 124 | 6.6 to 6.8 |

## Lane

`signoff sim signoff/lane.toml lane --corner C` on the final netlists, against the columns of `runs/signoff_ci_round2.md` (the whole sign-off run before the change, on 8 cores). The ss and ff runs used `--out` to separate folders so that they could run side by side.

| Row | tt, before | tt, after | ss, before | ss, after |
|---|---|---|---|---|
| Errors in compared bits | 0 in 136 | 0 in 136 | 0 in 136 | 0 in 136 |
| Eye, worse of two (mV, UI) | 77.8, 0.558 | 77.8, 0.558 | 99.7, 0.678 | 99.7, 0.678 |
| Energy (pJ/bit) | 0.127 | 0.124 | 0.112 | 0.110 |
| Model eye width error (%) | 2.13 | 2.13 | 2.45 | 2.45 |
| Crosstalk height loss (%) | 39.22 | 39.22 | 31.89 | 31.89 |
| Trained codes (CTLE, PI, D, E) | 3, 15, 22, 44 | 3, 15, 22, 44 | 3, 37, 25, 50 | 3, 37, 25, 50 |
| CPU time (minutes) | 15.9 | 10.8 | 15.4 | 10.4 |

At tt the power fell from 2.03 to 1.99 mW. At ff the characterisation and the training ran and gave the codes of before (CTLE 3, PI 53, D 17, E 34), and the main deck again stopped with "timestep too small" (trouble with node iref), now at 3.54 ns instead of about 2.1 ns, after 7.9 CPU-minutes. Its one singular-matrix warning names xl.xodd.xdhi.a3m_x, a latch node of the new demultiplexer, at the operating point, where vddc is still 0 V. The ss and tt runs also warn once at the operating point, on nodes of the C2MOS capture flops (the keeper node xl.xodd.xdhi.xam.kp at ss, an internal node of a master input device in xl.xodd.xdhi.xbm at tt). The lane was not run at ss_cold.
