# Interpolator settling at the slow corner

The interpolator bench moves the Gray code one step every 440 ps and reads ck0 at its first rising edge 440 ps after the changing bit reaches the pins. At ss (125 °C) the first cut failed pi_monotonic and pi_max_step with steps of -0.69 ps and 4.42 ps. The runs below found two causes, and neither was the mixer's tail nodes, which settle within one output cycle.

- The decoded controls switched about 400 ps after the pin change at ss, so the read often landed on the edge where the new code was only half applied. The thermometer decode took three gate levels (Gray to binary, then the threshold gates) and about 90 ps, which missed the capture edge at ss, so the controls switched two clock cycles after the Gray flops instead of one. The same decode also glitched on the carry transitions (7 to 8 and the like), and the control flops captured the glitch for one cycle.
- The converter (cml2cmos) couples each leg onto a self-biased inverter with a time constant near 600 ps. The interpolator's output common mode moved by about 1.3 mV a code, because a unit on the more heavily loaded side ran its 4-fin source in triode and gave less current. Each step therefore shifted the converter's bias, and ck0 overshot by 0.3 to 0.5 ps and relaxed over several cycles while the interpolator's own output had already settled.

## Changes

| Part | Before | After | Reason |
|---|---|---|---|
| Thermometer decode | Gray to binary (two XOR levels), then 15 threshold gates | 15 threshold gates read g3..g0 directly, each holding every prime implicant | One level fits in the cycle at ss, and a single-bit change cannot glitch it |
| Gray flops, bits 0 to 3 | 1-fin slave, 1-fin complement | 2-fin slave into an inverter pair (4 to 12 fins) | Each bit drives up to 60 fins of decoder gates |
| Unit switches | 2 fins | 6 fins | The unit source stays out of triode on the loaded side, so the output common mode moves less a code |
| Control flops | 1-fin slave and complement | 2 fins | Each drives a 6-fin switch |
| Sign select tails (tai, tbi, taq, tbq) | idle tail floats | idle tail held at the supply by a 1-fin pmos on the same select (Nbi8, Nbi9, Nbq8, Nbq9) | The idle pair stays off from power-up, with no shunt in the bench |

The bench, its 440 ps per code and its read point are unchanged. The subcircuit's ports are unchanged. The interpolator has 439 devices instead of 477.

## Attempts

Each full run is `signoff sim signoff/lane.toml pi --corner C` from the worktree's root, one corner at a time. Figures are from the schematic.

| Attempt | Circuit | Corner | Codes | Smallest step (ps) | Largest step (ps) | Shortest ck0 pulse (ps) | PI power (µW) |
|---|---|---|---|---|---|---|---|
| 0 | first cut | ss | 64 | -0.69 | 4.42 | 59.5 | 403 |
| 1 | 2-fin Gray flop slaves, 3-fin complement, decode unchanged | ss | 64 | -0.004 | 4.58 | 58.0 | 404 |
| 2 | one-level decode | ss | 64 | 1.12 | 3.52 | 59.5 | 398 |
| 3 | one-level decode and 6-fin switches | ff | 64 | 0.72 | 3.93 | 60.8 | 560 |
| 3 | same | ss_cold | 64 | 1.22 | 3.04 | 59.9 | 426 |
| 4 | same, with wire loads on g0r..g3r | ss | 64 | 0.96 | 3.50 | 59.5 | 416 |
| 4 | same | tt | 64 | 1.18 | 3.20 | 60.0 | 496 |
| 4 | same | ff | 64 | 0.72 | 3.93 | 60.8 | 560 |
| 4 | same | ss_cold | 64 | 1.22 | 3.04 | 59.9 | 426 |
| 5 | idle sign pair tails held at the supply | ss | 64 | 0.96 | 3.50 | 59.5 | 416 |
| 5 | same | ss_cold | 64 | 1.22 | 3.03 | 59.9 | 426 |
| 5 | same | tt | 64 | 1.18 | 3.20 | 60.0 | 496 |
| 5 | same | ff | 64 | 0.72 | 3.93 | 60.8 | 560 |

The first cut measured 489 µW at tt (`runs/signoff_sims.md`), against the budget of 1.5 mW for the interpolator with its input buffers.

## Idle sign pair after power-up

The sign select connects one tail of each axis's buffer (ta for the direct pair, tb for the crossed pair) to the 160 µA source. The other tail used to float, so its level after power-up was set by leakage and by the operating point, and its junctions moved with it. Each tail is now held at the supply while its pair is idle. The pair's gates swing from 0.4 to 0.7 V, so it cannot conduct from a source at the supply. The 1-fin pmos adds no load to the buffer outputs, and the shortest ck0 pulse, which is taken across the quadrant changes, is unchanged at every corner.

The drift was measured on a short deck that is not kept in the project. It holds the interpolator, converter and clock buffer on one supply ramped from 0 V over 100 ps, with the clocks of `benches/lane/supply.sp` (CML drivers that ramp with the supply, 50 Ω a side), 20 µA into ibias, the code pins held from the start and the ck0 and ck180 loads of `benches/pi.sp`. It runs `tran 0.5p 6.2n 0 4p` with `ngspice -b` and the corner's model, temperature, supply and factors, and reads ck0's rising crossing at half the supply against the midpoint of the I source's rising edge in every period. Drift is the phase at the last crossing less the phase at the first crossing after 1 ns.

| Corner | Code | Idle tail before, 1 ns to 6 ns (V) | Drift before (ps) | Drift after (ps) | Drift from 2 ns, before / after (ps) |
|---|---|---|---|---|---|
| tt | 0 | 0.571 to 0.631 (tbi, tbq) | +0.34 | +0.36 | -0.003 / 0.000 |
| tt | 33 | 0.581 to 0.632 (tai, taq) | +0.33 | +0.33 | -0.003 / 0.000 |
| ss_cold | 0 | 0.483 to 0.536 (tbi, tbq) | +0.90 | +0.90 | -0.057 / -0.049 |
| ss_cold | 33 | 0.491 to 0.536 (tai, taq) | +0.72 | +0.74 | -0.054 / -0.046 |

After the fix the idle tails sit at the supply from 1 ns on. With a ramped supply the floating tail is pulled up by its own pair while the gates lead the supply, so it starts above the level where the pair conducts, and its later creep moves ck0 by less than 0.06 ps. The drift that remains after 1 ns settles by 2 ns and is the same with and without the fix, so it belongs to the input couplings and the converter.

The same deck at tt and code 0 with a fixed supply and `.option rshunt=1e8`, started from an operating point, gave the floating tail 0.623 V at 1 ns falling to 0.599 V at 6 ns, and ck0 moved by -0.35 ps after 1 ns before the fix and -0.35 ps after it, again settled by 2 ns. Neither start reproduces the 0.39 V tail and the 8 ps drift of the block characterisation, whose clock deck also carries the bias block, the slicer loads and a sweeping code. The held tail removes the dependence on the start in every case.

## Short runs

The causes were found on cut-down copies of the bench. `python3 benches/gen/pi_bench.py OUT SEGMENTS FIRST` writes a sweep of SEGMENTS codes from code FIRST. The corner's header from signoff's `run.sp` was put in front, and `wrdata` of ck0, outp, outn and the controls sel1..sel16 was added before the figures. Each was run with `ngspice -b` from a folder whose `.spiceinit` loads `bsimcmg.osdi`. That generator has since been removed. `benches/pi.sp` now computes the same sources in its control script, and `nseg` there sets the number of codes (`runs/netlists.md`).

| Sweep | Circuit | Corner | Smallest step (ps) | Largest step (ps) | Finding |
|---|---|---|---|---|---|
| codes 33 to 41 | 2-fin Gray flop slaves, old decode | ss | 0.52 | 3.12 | sel8 to sel10 switch, and sel9 and sel10 switch back 100 ps later |
| codes 33 to 41 | one-level decode | ss | 1.10 | 3.02 | no glitch, controls switch 200 to 330 ps after the pins, output settles in one cycle, ck0 overshoots 0.46 ps |
| codes 33 to 41 | attempt 3 | ss | 1.23 | 2.64 | ck0 overshoot 0.31 ps, common mode moves 8.6 mV over the eight codes instead of 10.6 mV |
| codes 30 to 36 | attempt 3 | ss | 1.86 | 3.41 | from code 32 to 33 the output moves 1.7 ps and the converter's delay grows 1.6 ps |
| codes 0 to 17 | attempt 3 | ff | 0.83 | 3.77 | |
| codes 0 to 17 | attempt 3, buffer loads 1100 Ω | ff | 0.96 | 3.53 | rejected, see ss |
| codes 0 to 17 | attempt 3, buffer loads 1100 Ω | ss | 0.83 | 3.93 | |
| codes 0 to 17 | attempt 3 | ss | 1.22 | 3.00 | |
| codes 0 to 17 | attempt 3, buffer loads 1300 Ω | ff | 0.88 | 3.73 | too little gain to keep |
| codes 0 to 17 | attempt 3, output poles 30 fF | ff | 0.87 | 3.87 | rejected |

The sweeps from codes 33 and 30 start the pins at code 0 and step them to the first code at 300 ps. With the pins held at code 2 or code 33 from time zero, the operating point of the final circuit fails at ss ("timestep too small"). The first cut fails the same way at code 33 and converges at code 2. Both converge at code 0, where the bench starts.

## What remains

The steps now follow a static curve through each quadrant instead of the read timing. At tt and ff the steps are largest in the first half of each quadrant (up to 3.20 ps at tt and 3.93 ps at ff) and smallest in its second half (down to 1.18 ps at tt and 0.72 ps at ff), which follows the mixer's fast edges at those corners. At ss the largest steps come at the quadrant boundaries and the wrap (up to 3.50 ps). Lower buffer loads flatten the ff curve and worsen the ss boundaries, so the loads stay at 1500 Ω. The ff margin on pi_max_step (0.07 ps) is thin, although that row is held at the slow corners only.

The converter's AC coupling still turns each step of the interpolator's output common mode into a ck0 overshoot of about 0.3 ps that decays over several cycles. The 6-fin switches shrank it from about 0.46 ps, and the rest lies in the converter.
