# Interpolator

The interpolator's steps are measured by the bench `pi` (`benches/pi.sp`), which sweeps all 64 codes and the wrap and reads ck0 at its first rising edge 440 ps after the changing bit reaches the pins. The settling work at wire = 1 is in `runs/pi_settling.md`. Every figure here is from the schematic with estimated wire loads. Nothing is extracted.

## Doubled wire loads

With every wire load doubled (`--at wire=2`) the steps reached 6.17 ps at ss and 4.55 ps at ss_cold, and the curve ran backward at both (`runs/wire_load.md`). The sections below trace this to the retiming path, record the three attempts and give the final figures at both wire loads.

### What moves the steps

The run `signoff sim signoff/lane.toml pi --corner ss --at wire=2 --out build/signoff/pi_ss_w2` reproduced the sign-off figures (smallest step -0.74 ps, largest 6.17 ps, shortest ck0 pulse 59.42 ps, 204 CPU-s). Copies of its deck were then cut to the first 18 codes (`nseg = 18`), given `wrdata` of ck0, outp, outn, the retiming clocks, the Gray bits, the threshold gates and every control, and run with `ngspice -b run.sp` at wire = 1 and wire = 2. Each short run took about 80 CPU-s.

The backward and doubled steps come in pairs (10 to 11 reads -0.11 ps and 11 to 12 reads 3.98 ps, 14 to 15 reads -0.47 ps and 16 to 17 reads 6.17 ps). The short runs show why. At wire = 2 some codes reach the mixer one or two cycles late, so the bench reads them before or while they are applied.

| Quantity at ss | wire = 1 | wire = 2 |
|---|---|---|
| clk rising after the rising crossing of outp − outn (ps) | 92.0 | 112.6 |
| clkb falling to clk rising, the skew of the flop clocks (ps) | 22.1 | 26.6 |
| clk edge, 20 to 80% (ps) | 22.9 | 36.9 |
| Latest threshold gate output after clk (ps) | 65 | 109 (89 where the Gray bit was not captured late) |
| Control flop, clk to select (ps) | 28 to 29 | 38 to 66 |
| Controls that missed their capture edge in codes 1 to 17 | none | 6 (sel4, sel7, sel11, sel14, sel15, invi) |
| Latest control switch after the pin change (ps) | 330 | more than 430 (sel11, sel15) |

The flop clocks carry 10 µm of wire each (2.2 fF at cfac 1.1, 4.4 fF at wire = 2), driven by 4-fin and 6-fin inverters, and clk is made from clkb by one inverter. Every flop's master stops when clkb falls and its slave opens when clk rises, so the skew between them adds to every setup time, and the slower edges add again. Each decode node also carries 0.15 fF of estimated wire, which doubles too. At ss the decode had the least slack at wire = 1 (outputs up to 65 ps after clk, which left about 60 ps before the next edge, as much as the control flops needed), so the doubled loads pushed the slowest gates (four-device stacks and the sign flops) past the capture edge. The steps at ss_cold moved less (4.55 ps at most), and that corner was not traced in short runs.

The mixer outputs and the converter's inputs gain 0.15 fF each against 20 fF of output pole and 20 fF of coupling, which leaves the interpolator's swing at 133 to 134 mV. The ck0 wire (6.6 fF at wire = 1, 13.2 fF at wire = 2) moves ck0 by about 7 ps after the crossing at every code (66.6 to 73.6 ps). The tails settle within the cycle. At wire = 2 the crossing of outp − outn is within 0.04 ps of its final phase from the first cycle after a control switches, while ck0 overshoots by up to 0.37 ps and relaxes over three cycles through the converter's coupling, as at wire = 1 (`runs/pi_settling.md`). None of these moves a step by more than about 0.4 ps.

### Attempts

Each attempt was run as `signoff sim signoff/lane.toml pi --corner C --at wire=2 --out build/signoff/NAME` from the worktree's root.

| Attempt | Change | Corner | Smallest step (ps) | Largest step (ps) | Shortest pulse (ps) | PI power (µW) | CPU (s) |
|---|---|---|---|---|---|---|---|
| 0 | circuit before | ss | -0.74 | 6.17 | 59.42 | 426 | 204 |
| 1 | clock chain 1, 2, 4, 12, 12 fins (was 1, 1, 2, 4, 6) | ss | 0.43 | 4.80 | 57.73 | 450 | 196 |
| 1 | same | ss_cold | 1.21 | 2.82 | 58.95 | 456 | 190 |
| 2 | 2-fin masters on the Gray, control and sign flops, 4-fin Gray slaves, 4-fin sign flop outputs, 2-fin slaves on bits 4 and 5, 2-fin parity gate, clock chain 1, 2, 6, 16, 16 fins | ss | operating point failed | | | | 29 |
| 2 | same | ss_cold | 1.39 | 2.90 | 59.51 | 472 | 229 |
| 3 | as 2 with 3-fin Gray slaves | ss | 1.17 | 3.93 | 58.99 | 465 | 214 |

Attempt 1 cut the clock skew at ss to 15.9 ps and the clk edge to 16.6 ps at wire = 2, but threshold gates 14 and 15 still settled 76 to 92 ps after clk, sel15 switched 409 ps after its pin change, 5 ps before the crossing that the bench reads, and the I sign flop's 1-fin output toggled three times on the quadrant change. Attempt 2 sped up every flop on the path, and its operating point failed at ss ("timestep too small" after gmin and source stepping). Operating points of the same deck with one change undone at a time found the 4-fin Gray slaves as the cause. They converge with 2 or 3 fins, so attempt 3 uses 3.

The circuit of attempt 3 is the one kept.

### Final figures

Each run is `signoff sim signoff/lane.toml pi --corner C --out build/signoff/NAME`, with `--at wire=2` for wire = 2. The figures before come from `runs/pi_settling.md` (wire = 1, attempt 5) and `runs/wire_load.md` (wire = 2). CPU times were measured in this session on a shared machine. The times before are the run above (ss, wire = 2) and a plain `ngspice -b run.sp` of the tt deck with the earlier netlist (which reproduced 1.18, 3.20 and 60.05 ps and 495.6 µW), so the bench costs about 4% more at tt and 5% more at ss. The bench's device count is unchanged. `runs/netlists.md` gives 164 to 222 s for the earlier netlist under a lighter load.

| Corner | Wire | Smallest step (ps), before / after | Largest step (ps), before / after | Shortest pulse (ps), before / after | PI power (µW), before / after | CPU (s), before / after |
|---|---|---|---|---|---|---|
| tt | 1 | 1.18 / 1.18 | 3.20 / 3.14 | 60.05 / 60.27 | 496 / 529 | 234 / 243 |
| ss | 1 | 0.96 / 1.20 | 3.50 / 3.57 | 59.45 / 58.72 | 416 / 446 | / 206 |
| ss_cold | 1 | 1.22 / 1.22 | 3.03 / 3.07 | 59.85 / 59.66 | 426 / 452 | / 213 |
| ff | 1 | 0.72 / 0.70 | 3.93 / 3.95 | 60.79 / 60.87 | 560 / 601 | / 196 |
| tt | 2 | 1.10 / 1.11 | 3.02 / 3.05 | 59.96 / 59.89 | / 548 | / 232 |
| ss | 2 | -0.74 / 1.17 | 6.17 / 3.93 | 59.42 / 58.99 | 426 / 465 | 204 / 214 |
| ss_cold | 2 | -0.08 / 1.39 | 4.55 / 2.85 | 59.78 / 59.63 | / 471 | / 231 |
| ff | 2 | 0.60 / 0.63 | 4.15 / 4.05 | 60.36 / 60.55 | / 620 | / 230 |

Every row of the bench is met at every corner at both wire loads, except the largest step at ff (4.05 ps at wire = 2), where pi_max_step is not held. At ss with doubled wires the largest step comes at the first code of a quadrant (3.93 ps at 32 to 33, 3.70 ps at 16 to 17), where it was 3.57 ps and 3.45 ps at wire = 1. These are steps of the static curve. A copy of the ss deck at wire = 2 with `wrdata` of every control over all 64 codes and the wrap showed every control switching within 321 ps of its pin change and at least 118 ps before the output crossing that the bench reads. The extra power (26 to 41 µW at wire = 1) goes to the larger clock drivers and flop clock inputs.

### Crossed corners

The two crossings of `runs/crossed_corners.md` that missed pi_max_step were rerun on the kept circuit at wire = 1. Each deck is the sign-off deck of the ss run above with the model, temperature, supply, rfac and cfac edited as that record describes, run with `ngspice -b run.sp`.

| Crossing | Largest step before (ps) | After |
|---|---|---|
| ff_highrc (ff, -40 °C, 0.735 V, rfac 1.15, cfac 1.10) | 4.024 | 4.071 ps, smallest 0.89 ps, shortest pulse 60.47 ps, 257 CPU-s |
| ss_lowrc (ss, 125 °C, 0.665 V, rfac 0.85, cfac 0.90) | 4.016 | operating point failed ("timestep too small", trouble with node ip) |

An operating point of the ss_lowrc deck (the `.control` block replaced by `op`) converges with the Gray slaves at 2 fins and fails at 3, as the ss deck at wire = 2 failed at 4. The three attempts were spent, so the 2-fin slaves were not tried in a full sweep.

### Lane

`signoff sim signoff/lane.toml lane --corner tt --out build/signoff/f_lane_tt` ran the characterisation (interpolator steps 1.28 to 2.78 ps at tt), the training and the transistor lane with the kept circuit. It trained the codes of before (CTLE 3, PI 14, D 22, E 44) and read 0 errors in 128 bits, an eye of 78.27 mV and 0.5615 UI, 0.1283 pJ/bit against the limit of 0.8 (0.126 before, `runs/signoff_ci_round3.md`) and a crosstalk height loss of 39.22%, in 765 CPU-s (10.9 CPU-minutes in that record, under a lighter load). The model bench and the lane at the other corners were not rerun.

## Operating point at ss_lowrc

With the circuit above, the pi bench's operating point failed at the crossing ss_lowrc (ss models, 125 °C, 0.665 V, rfac 0.85, cfac 0.90). Gmin stepping, source stepping and the transient operating point all failed, the last with "timestep too small" and trouble at node ip. The cause is the DC level of the retiming clock, and a 100 kΩ pull-up on rk2 fixes it.

### Finding the loop

Every operating point below is a copy of the ss sign-off deck of `signoff sim signoff/lane.toml pi -j 1 --corner ss --out build/signoff/pi_ss_before` (1.20 to 3.57 ps, shortest pulse 58.72 ps, 225 CPU-s, the figures of the circuit before). Its `.control` block was replaced by `op` and `print all`, rfac and cfac were set as runs/crossed_corners.md describes, and it was run with `ngspice -b run.sp` in build/diag/. The forcing sources, the shunt values and the cut-down benches exist only in these copies.

| Deck | Result | CPU (s) |
|---|---|---|
| ss_lowrc as signed off | failed | 122 |
| ss (rfac 1.15, cfac 1.10) | converged, dynamic gmin stepping | 4 |
| ss_lowrc, interpolator alone, outputs loaded by 20 fF | failed | 112 |
| ss_lowrc, converter and clock buffer alone, inputs at 0.5 V | converged | under 1 |
| ss_lowrc, clk held at 0 V and clkb at vdd through 100 Ω | converged | 2.2 |
| ss_lowrc, clk held at vdd and clkb at 0 V through 100 Ω | failed | 93 |
| ss_lowrc, `.option rshunt=1e8` (the bench has 1e9) | converged, clk low | 2.1 |
| ss_lowrc, `.option rshunt=1e7` | converged, clk low | 1.4 |
| ss_lowrc, clk held low, 4-fin Gray slaves | converged | 2.0 |
| ss_lowrc, 2-fin Gray slaves | converged, clk low | 2.1 |

The converged operating point at ss shows why. The self-biased stage holds rxp and ryp at its own trip point (0.3258 V). rk1 and rk2 are balanced inverters of the same ratio, so they rest at their own trip points as well (0.3256 V and 0.3309 V), at the highest gain of each stage. Only rk3 (0.221 V) starts to resolve, and clkb (0.651 V) and clk (65 µV) follow it. The level of clk is therefore set by microvolts of offset from gate leakage and the shunts, amplified by four inverters. Stronger shunts alone moved rk3 from 0.237 V (clk held low) to 0.056 V and 0.0017 V. Gmin and source stepping must carry this chain through its highest gain, where microvolts decide whether clk lands high, low or between, and with clk goes the choice of which node of every flop floats. With clk held high the operating point fails as well. The size of the Gray slaves did not move the converged levels of the chain (rk1 to rk3 read the same with 2-fin slaves and with clk held low). It can only have changed whether the stepping found its way through, which explains why 2-fin slaves converged while 3-fin slaves failed at ss_lowrc and 4-fin slaves at ss. The stepping itself was not traced.

With clk at rest low, each master follows its input and each slave's output holds the level that leakage gives it (0.20 to 0.31 V on g0r to g3r, which the complement inverters resolve). Both decks with clk held low converged in about 2 CPU-s.

### Attempts

Each attempt was checked with an operating point as above and then with `signoff sim signoff/lane.toml pi -j 1 --corner ss --at wire=2 --out build/signoff/pi_ss_w2` and a full sweep of the ss_lowrc deck made as runs/crossed_corners.md describes, from the same run folder's `cells.spice` (`ngspice -b run.sp` in build/crossed/hand/pi_ss_lowrc).

| Attempt | Change | Operating point at ss_lowrc | ss, wire = 2 (ps) | ss_lowrc (ps) | CPU (s), ss wire = 2 / ss_lowrc |
|---|---|---|---|---|---|
| 1 | rk1 with a 2-fin nmos, so it trips lower and rests low at DC | converged (rk1 0.059 V), also with 4-fin Gray slaves at ss | steps -1.33 to 7.45, shortest pulse 58.57 | steps -0.13 to 0.14, shortest pulse 60.16 | 189 / 187 |
| 2 | rk1 balanced again, 100 kΩ × rfac from vdd to rk2 | converged (rk2 0.503 V, rk3 3.5 mV, clk 43 µV) | steps 1.13 to 3.92, shortest pulse 59.10 | steps 1.11 to 4.12, shortest pulse 58.32 | 244 / 238 |

Attempt 1 put the offset in front of the smallest swing in the chain. At ss_lowrc the curve no longer moved with the code, and at ss with doubled wires the steps ran backward again, so the retiming clock arrived late or not at all. This was not traced further in waveforms. Attempt 2 puts the offset one stage later, where the swing is already amplified. At DC it lifts rk2 by 0.17 V at ss_lowrc (a 200 kΩ pull lifted it by 0.13 V), which drives rk3 to the rail and leaves clk low. In operation it draws at most 8 µA, while rk2 is low. The circuit of attempt 2 is the one kept.

### Final figures with the pull-up

Each run is `signoff sim signoff/lane.toml pi -j 1 --corner C --out build/signoff/pi_C_w1`, with `--at wire=2` and the folder `pi_C_w2` at wire = 2. The figures before are those of the final table above, except ss at wire = 1, which is the run `pi_ss_before` of this section. CPU times are from `/usr/bin/time` around signoff sim, with other work running on the machine.

| Corner | Wire | Smallest step (ps), before / after | Largest step (ps), before / after | Shortest pulse (ps), before / after | PI power (µW), before / after | CPU (s), before / after |
|---|---|---|---|---|---|---|
| tt | 1 | 1.18 / 1.18 | 3.14 / 3.15 | 60.27 / 60.27 | 529 / 530 | 243 / 229 |
| ss | 1 | 1.20 / 1.20 | 3.57 / 3.58 | 58.72 / 58.75 | 446 / 447 | 225 / 238 |
| ss_cold | 1 | 1.22 / 1.22 | 3.07 / 3.07 | 59.66 / 59.65 | 452 / 454 | 213 / 251 |
| ff | 1 | 0.70 / 0.70 | 3.95 / 3.95 | 60.87 / 60.86 | 601 / 603 | 196 / 231 |
| ss | 2 | 1.17 / 1.13 | 3.93 / 3.92 | 58.99 / 59.10 | 465 / 466 | 214 / 244 |
| ss_cold | 2 | 1.39 / 1.40 | 2.85 / 2.85 | 59.63 / 59.64 | 471 / 472 | 231 / 229 |
| ff | 2 | 0.63 / 0.63 | 4.05 / 4.05 | 60.55 / 60.54 | 620 / 622 | 230 / 234 |

Every row of the bench holds at every corner at wire = 1, and ss and ss_cold stay within 0 to 4 ps at wire = 2. The largest step at ff with doubled wires is still 4.05 ps. The pull-up adds 1 to 2 µW and no transistor. The CPU times moved by -6% to +18% against runs of the earlier netlist on a machine shared with other runs. The pair measured in this session at ss with wire = 1 read 225 s before and 238 s after (+6%). The transient has the same transistors and time step, but these runs cannot resolve a change of cost of a few percent.

The two passive crossings were rerun with the pull-up at wire = 1, from the `cells.spice` of the ss run at wire = 2 and the `run.sp` of `pi_ss_before`, edited as `runs/crossed_corners.md` describes (`ngspice -b run.sp` in build/crossed/hand/pi_ss_lowrc and pi_ff_highrc).

| Crossing | Smallest step (ps) | Largest step (ps) | Shortest pulse (ps) | PI power (µW) | CPU (s) |
|---|---|---|---|---|---|
| ss_lowrc | 1.11 | 4.118 | 58.32 | 451 | 238 |
| ff_highrc | 0.89 | 4.069 | 60.46 | 601 | 196 |

Both operating points converge by dynamic gmin stepping. The largest step still misses 4 ps at both crossings, by the converter's delay on a small interpolator swing that `runs/crossed_corners.md` describes. At ss_lowrc it is 4.118 ps against 4.016 ps before the retiming clock and flops were sped up.

`signoff sim signoff/lane.toml lane -j 1 --corner tt --out build/signoff/f_lane_tt` ran the characterisation (interpolator steps 1.28 to 2.78 ps at tt, as before), the training and the transistor lane with the pull-up. It trained the codes of before (CTLE 3, PI 14, D 22, E 44, trims 0, 2, -1) and read 0 errors in 128 bits, an eye of 78.27 mV and 0.5615 UI, 0.1291 pJ/bit (0.1283 before) and a crosstalk height loss of 39.22%, in 738 CPU-s (765 before). The model bench and the lane at the other corners were not rerun.

## Bench cost

The bench runs one transient of 30.2 ns (65 codes at 440 ps, after 1 ns of start) and then reads every ck0 crossing in the deck's control script. The costs below were measured on a cut copy of the ss deck of `signoff sim signoff/lane.toml pi --corner ss -j 1 --out /work/scratch/pi_ss` (main at 637493d) with `nseg = 10` (codes 0 to 9, 5.68 ns), `rusage all` after the transient and before the figures, and `wrdata` of ck0. It was run as `/usr/bin/time ngspice -b short.sp` with the run folder's `.spiceinit`, on a machine with a load of 8 to 11 on 8 cores, so every CPU time here is higher than on a quiet machine.

| Part of the 10-code deck at ss | Figure |
|---|---|
| Operating point | about 850 iterations, 4 to 5 s |
| Transient | 2624 time points, 8707 iterations (3.3 a point), 39.6 s, of which 34.8 s is device load |
| Readout of the ck0 crossings | 7.6 s (2.9 ms a time point) |
| Whole deck | 47.9 CPU-s |

On this deck the truncation error never sets the time step. Each of the eight corners of the four input pulses in a period is a breakpoint, where ngspice cuts the step to a tenth (0.4 ps) and then doubles it back to the 4 ps cap (0.4, 0.8, 1.6, 3.2, 4 ps). The deck takes 56 points a period, where the cap alone would give 32.

The readout is slow because ngspice keeps every node of the circuit, and every vector named in the readout loops is looked up by name among all of them. The bench now saves only the traces that it reads (`save v(ip) v(ck0) v(ck) v(vpi) i(vpi) i(vcv) i(vck)`). On the 10-code deck this cut the readout from 7.6 s to 0.8 s and the whole deck from 47.9 to 39.4 CPU-s with the same figures to the last digit. The full deck reads 13989 time points, so the readout falls from about 40 s to about 4 s.

### Step control

Each setting below was run on the 10-code deck at ss with the saved traces and compared with the same deck at a 1 ps cap. The steps are those of codes 0 to 9.

| Setting | Time points | CPU (s) | Smallest / largest step (ps) | Steps less those at 1 ps (ps) |
|---|---|---|---|---|
| 4 ps cap, pulse sources (the bench) | 2624 | 39.4 | 1.199 / 2.493 | -0.155 to +0.182 |
| 8 ps cap, pulse sources | 1918 | 36.3 | 1.231 / 2.561 | -0.316 to +0.480 |
| 4 ps cap, inputs as behavioural sources of the same trapezoids, without breakpoints | 1478 | 28.0 | 1.330 / 2.511 | -0.095 to +0.097 |
| 3 ps cap, same sources without breakpoints | 1957 | 39.2 | 1.329 / 2.535 | -0.026 to +0.039 |
| 1 ps cap, pulse sources (reference) | 6782 | 99.7 | 1.320 / 2.534 | |

The 8 ps cap moves the steps by up to 0.48 ps and is not usable. The sources without breakpoints at the 4 ps cap cost 28% less and come closer to the 1 ps reference than the pulse sources do on these ten codes (every step within 0.10 ps of it, against 0.18 ps). The bench's own error against the reference is therefore larger than the 0.1 ps allowed for a change of the bench. The full sweep decides, because its rows take the smallest and largest step of all 64 codes and the wrap. The sources without breakpoints were run over the full sweep, at ss from a copy of the ss run's deck (`ngspice -b nb4_ss.sp` in build/exp/pifull) and at ss_cold and ff with the changed bench (`signoff sim signoff/lane.toml pi --corner C -j 1 --out build/signoff/pinb_C`).

| Corner | Smallest step (ps), pulse sources / without breakpoints | Largest step (ps) | Shortest pulse (ps) | CPU (s) |
|---|---|---|---|---|
| ss | 1.199 / 1.285 | 3.582 / 3.616 | 58.754 / 58.755 | 229.5 / 176.9 |
| ss_cold | 1.221 / 1.415 | 3.070 / 2.884 | 59.652 / 59.627 | 267.9 / 157.3 |
| ff | 0.703 / 0.341 | 3.949 / 3.818 | 60.858 / 60.786 | 258.9 / 162.6 |

The figures with pulse sources are those of the runs below. At ss_cold both held steps move by 0.19 ps, and at ff the smallest step moves by 0.36 ps, so the change was not taken. Which of the two is nearer the truth over the full sweep was not settled: that needs the full sweep at a 1 ps cap at each corner, about four times the bench's cost.

### Dwell

Each code is read at the first rising edge of ck0 at least 440 ps after its changing bit reaches the pins, and the next changing bit can arrive as early as 405 ps after the last one (the dwell of 440 ps less up to 35 ps of bit skew). The read can therefore come up to 565 ps after a change, while the next code can reach ck0 no earlier than about 200 ps after its own change (one retiming cycle of 125 ps, the control flop, the converter and the clock buffer, an estimate not traced in waveforms). At ss the controls of a code switch 200 to 330 ps after its pins (`runs/pi_settling.md`), so the read needs the whole 440 ps and the dwell has about 40 ps of margin. The mixer's tails settle within a cycle, but the retiming latency sets both times, so the dwell and the read delay were kept.

### Runs

Each run is `/usr/bin/time signoff sim signoff/lane.toml pi --corner C -j 1 --out build/signoff/NAME`. The runs before are from the bench at main 637493d (the ss run is the one in /work/scratch/pi_ss, whose CPU time was not recorded), the runs after from this branch.

| Corner | Bench | Smallest step (ps) | Largest step (ps) | Shortest pulse (ps) | Duty (%) | PI / converter / buffer power (µW) | CPU (s) |
|---|---|---|---|---|---|---|---|
| ss | before | 1.19878 | 3.58217 | 58.7537 | 49.76 | 447.36 / 34.89 / 152.86 | not recorded |
| ss | after | 1.19878 | 3.58217 | 58.7537 | 49.76 | 447.36 / 34.89 / 152.86 | 229.5 |
| ff | before | 0.70327 | 3.9492 | 60.858 | 50.248 | 603.29 / 53.01 / 174.12 | 258.9 |
| ff | after | 0.70327 | 3.9492 | 60.858 | 50.248 | 603.29 / 53.01 / 174.12 | 218.0 |
| tt | after | 1.1752 | 3.1464 | 60.269 | 50.082 | 530.41 / 40.04 / 161.57 | 236.8 |
| ss_cold | after | 1.2209 | 3.0697 | 59.652 | 50.242 | 453.84 / 25.35 / 148.98 | 267.9 |

Every figure is the same to the last printed digit before and after, and every corner ran to the end with 64 codes. The tt and ss_cold figures also match the last table of the section on the pull-up. The CPU times were taken with a load of 9 to 12 on 8 cores, and runs of the same deck moved by 20% between them, so they show the saving only roughly. The saving of the readout is about 36 CPU-s a corner (40 s less 4 s, scaled from the 10-code deck), and keeping fewer traces also made the transient about 9% cheaper on that deck. From the 225 CPU-s a corner that the bench took on a quieter machine, this leaves an estimated 170 to 190 CPU-s, against the aim of 2 CPU-minutes. The sources without breakpoints would save a further quarter, but they move the held steps by 0.19 ps at ss_cold.

### Latency of a code and a shorter dwell

Every rising edge of ck0 was read, with its phase, from copies of the round-6 CI run's decks at ss and ff (`ngspice -b trace.sp`, the bench's deck with a loop that prints each crossing, in /work/scratch/bench/pix). A code is counted as reaching ck0 at the first edge whose phase has moved by more than 30% of its step.

| Corner | Code reaches ck0 after its pins (ps) | Code read after its pins (ps) | Phase of a held code after its read, largest move (ps) |
|---|---|---|---|
| ss | 275 to 402 | 444 to 564 | 0.41 |
| ff | 274 to 400 | 441 to 564 | 0.45 |

Both corners give the same latency, because the code is retimed twice on the interpolator's own clock, so it moves with the cycle and not with the corner. The bench's stretch rule assumes that a code can reach ck0 160 ps after its pins. With the measured latency, a dwell of about 330 ps would still keep the next code away from ck0 until the read. At ss the code arrives in two parts one cycle apart (for example 1.6 ps of a 3.0 ps step at 401 ps and the rest at 528 ps), so the read cannot come earlier than 440 ps. A held code's phase also moves by up to 0.45 ps from one edge to the next, so each step rests on the one edge that the bench reads.

The same decks were run with a dwell of 350 ps (`ngspice -b d350.sp`). The sweep took 11400 time points against 13989, and its figures were these:

| Corner | Smallest step (ps), 440 / 350 ps | Largest step (ps) | Shortest pulse (ps) | Duty (%) | PI power (µW) |
|---|---|---|---|---|---|
| ss | 1.1988 / 1.2445 | 3.5822 / 3.4118 | 58.754 / 58.723 | 49.76 / 49.73 | 447.4 / 448.6 |
| ff | 0.7033 / 0.7895 | 3.9492 / 3.9243 | 60.858 / 60.781 | 50.25 / 50.28 | 603.3 / 604.9 |

The largest step at ss moves by 0.17 ps and the smallest at ff by 0.09 ps. Every code is read at another edge of its own 0.45 ps wander, so the change was not taken. With that wander the bench cannot be made much cheaper without moving its figures: the 440 ps dwell and its breakpoints are what hold each step where it was, and the sweep spends about 88% of its time evaluating devices.

The bench itself is unchanged. `/usr/bin/time signoff sim signoff/lane.toml pi --corner tt -j 1 --out /work/scratch/bench/pi_tt` gave the CI run's figures to the last digit in 238.9 CPU-s, with a load of 8 on 8 cores.

## Integral nonlinearity

At ±200 ppm the clock loop walks through every code, so each bend of the curve moves the sampling instant by its size. The bench now prints the bend as `pi.inl_ps`: with the slope fixed at one period over 64 codes, it is half the span of phase(k) − k × 125/64 ps over codes 0 to 63, the curve unwrapped from code 0. Row `pi_inl` in `signoff/long.toml` holds it within 1 ps at every corner. The characterisation's `pi_curve curve` prints the same figure for its curve as `pi_inl_ps`, and its log line says that codes 0 to 16 are measured and the other quadrants placed by symmetry (test cases in `tests/test_blocks.cpp`).

### Figures of the circuit as it stands

Every figure is from the schematic. The tt and ff runs are `/usr/bin/time signoff sim signoff/long.toml pi --corner C -j 1 --out /work/scratch/pi/after_C` with the new figure. The ss and ss_cold figures were computed with the same formula from the `curve` lines of the long regression's run recorded in `runs/long.md` (same circuit and bench), and were not rerun.

| Corner | pi.inl_ps | Smallest / largest step (ps) | CPU (s) |
|---|---|---|---|
| tt | 2.299 | 1.175 / 3.146 | 273.2 |
| ss | 1.729 (from the recorded curve) | 1.199 / 3.582 | not rerun |
| ss_cold | 1.409 (from the recorded curve) | 1.221 / 3.070 | not rerun |
| ff | 3.649 | 0.703 / 3.949 | 287.9 |

Row `pi_inl` is missed at every corner. The other rows read as before to the last digit at tt and ff. The same bench before the change took 329.6 CPU-s at ff under a heavier load, so the added arithmetic costs nothing that the load's scatter shows.

### Characterisation's ff curve against a long hold

`runs/blocks.md` reported steps of about 0 and 1 ps after code 14 of every quadrant at ff. That reading came from the 64-code sweep, before the characterisation measured one quadrant. The clock deck of the characterisation (`benches/blocks/clock.sp`, the ff header and the current bias, pi, cml2cmos and clkbuf) was run by hand in /work/scratch/pi/hold_ff with the sweep's own hold (three periods and a 64th) and with a hold of eight periods and a 64th, each followed by `pi_curve curve --codes 17 --turn 64` as in `benches/characterise.sh`.

| Hold | Steps after code 14 (ps) | Smallest / largest step (ps) | pi_inl_ps | Worst gap (ps) | CPU of the deck (s) |
|---|---|---|---|---|---|
| 3 periods and a 64th | 0.973, 0.893 | 0.892 / 3.662 | 3.090 | 0.078 | 69.5 |
| 8 periods and a 64th | 0.974, 0.892 | 0.893 / 3.657 | 3.093 | 0.003 | 167.9 |

Every code of the sweep lies within 0.02 ps of the long hold, so the sweep is right at ff and was not changed. The characterisation reads 3.09 ps of bend where the bench reads 3.65 ps; the two decks differ in their stimulus (25 ps against 20 ps edges), loads and supply ramp.

### Attempts

The attempts were first run on a cut of the interpolator (input buffers, mixer and units with their selects held by ideal sources, then the converter and clock buffer with the bench's loads), one static code at a time, 2 to 3 ns a code, reading ck0's rising crossing against the I source in three successive periods. These runs, in /work/scratch/pi/core, are outside CI and hold codes 0 to 16 (and 0 to 32 where noted). They also give the crossing of the sum before the limiting stages. A behavioural calculation (Python, ideal sources, neither schematic nor model) guided the choices. The cut of the unchanged circuit reads 1.98 ps at tt.

1. Integrating mixer output. Equal weights on switched currents into a load whose time constant is long against a quadrant give a triangle whose crossing is linear in the code, and its slope at the crossing is the same for every code. The output swing falls as the time constant grows, to 30 to 60 mV at 100 to 180 ps, and the converter then lost or moved crossings. With 1.2 kohm and 60 fF and one limiting stage the cut read 1.04 ps at tt, 0.92 at ff, 0.96 at ss and 1.37 at ss_cold, but the sum itself bent by 1.1 to 2.2 ps and ck0 moved by up to 1.3 ps between periods at ss with the code held. Larger currents and sharper buffers (0.67 to 8 ps at tt) did not help. Dropped.
2. Near-sinusoid by filtering, with weights fitted to the decode's unit order (codes 0 to 32). The decode turns on units 1 to 15 and then unit 16 in even quadrants, and turns off 15 to 1 and then 16 in odd ones, so no unequal weight law can mirror in every quadrant. Fitted weights (8, 7, 7, 5, 5, 5, 5, 5, 5, 5, 5, 6, 5, 8, 8, 9 fins) leave 0.44 ps on a pure sine in the behavioural calculation. On the cut with one and two limiting stages the steps of the filtered sum were 0.30 to 0.34 ps a fin all through, which is the sign that equal weights suit that waveform. Dropped for attempt 3.
3. Equal weights, three poles and three limiting stages. The mixer's load became 800 ohm and 15 fF, followed by two sections of 2 kohm and 10 fF and three differential stages (two of 120 µA into 2.2 kohm, one of 320 µA into 800 ohm, the converter's drive of before). On the cut (codes 0 to 32) the filtered sum bent by 0.30 ps at tt, 0.39 at ff, 0.51 at ss_cold and 1.68 at ss, and ck0 by 0.42, 0.34, 0.98 and 0.93 ps. In the whole interpolator, with the code stepped by the bench, it failed:

| Run (`signoff sim signoff/long.toml pi --corner C`) | ss: inl / smallest / largest step (ps) | ss_cold: inl / smallest / largest step (ps) | PI power ss / ss_cold (µW) |
|---|---|---|---|
| attempt 3, /work/scratch/pi/new_C | 1.989 / 0.574 / 3.136 | 3.199 / -3.334 / 3.048 | 772.7 / 782.9 |
| with the limiters' bias filtered (20 kohm, 50 fF), new2_C | 1.995 / 0.564 / 3.159 | 3.217 / -3.371 / 3.054 | 772.7 / 782.9 |
| also reading 565 ps after each code instead of 440 ps, new3_C | 2.750 / -1.011 / 6.460 | 3.048 / -3.647 / 2.665 | 771.5 / 781.8 |

The stepped curve scatters by about ±0.5 ps from step to step where the cut with static codes was smooth, and code 0 lies 3.3 ps late at ss_cold. Neither the bias kick of a switching unit nor the read delay is the cause, and the cause was not traced. The attempt was dropped, and the circuit is unchanged. The best figures are those of the circuit as it stands above.

A law that suits a near-sinusoid (the tangent law) needs the decode to turn on unit j for m + d4 ≥ j, with m the count of g3 to g0 and d4 = g5 xor g4, for example a 2:1 selector ahead of each control flop (about 66 devices, 15% of the interpolator). With the decode as it is, equal weights are the only law that serves every quadrant.

### Model bench with the new figure

`/usr/bin/time signoff sim signoff/lane.toml model --corner tt -j 1 --out /work/scratch/pi/model_tt` ran the characterisation with the new log line ("interpolator steps 1.288 to 2.762 ps, INL 1.839 ps, code 16 0.007 ps off (one quadrant measured, the other three placed by symmetry)") and printed `block_pi_inl_ps`. The model counted 1 and 0 errors at +200 and −200 ppm, as in `runs/signoff_ci_round7.md`, in 403.0 CPU-s, of which 67.8 s was the clock deck. The circuit is unchanged, so the model bench was not run at ff.
