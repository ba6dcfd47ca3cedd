# Lane start-up and cost

The lane's clocked domain (interpolator, converter, clock buffers, slicers with their trims, decoders, dividers and demultiplexers) runs from its own supply pin, vddc. The bench ramps vddc from 0 V to the corner's supply over the first 100 ps through 0.1 Ω, while the front end (pads, termination, bias, CTLE and threshold DAC) stays on vdd at its DC state. At the operating point every clocked node sits at 0 V, so the cross-coupled pairs and dynamic nodes need no shunt resistors. Every lane deck now runs under KLU with no `rshunt` and no fallback to the default solver. The domains meet only at gates and at the bias block's ipi current, which flows into the interpolator's NMOS mirror. At the operating point, with vddc at 0 V, 16 pA (tt) and 6 pA (ss_cold) flow from the front end into the clocked supply, so no junction between the domains conducts.

The bench's I and Q clock drivers hang from the clocked supply (0.3 V swing below it, 50 Ω per side). Drivers fixed at a 0.45 V common mode left 0.45 V on the interpolator's 30 fF input couplings, which settle through about 14 kΩ (1.7 ns at tt), so ck0 started only after about 0.6 ns and the clock curve read codes 8 and 16 39 ps and 11 ps off. With the drivers on the clocked supply the couplings start near their final state. The interpolator's code retiming and the converter's input coupling (20 fF, 20 kΩ) still need about 1 ns after the ramp, during which ck0's period is about 146 ps, so the clock curve holds its first code 1 ns longer. The main deck compares no bit before 4 ns.

## Cost

All figures are CPU time on this machine. The whole bench's time is `/usr/bin/time -v` around `signoff sim signoff/lane.toml lane --corner C`, run in a fresh clone, and each deck's time, points and iterations come from ngspice's `rusage all`, which the bench now runs after every analysis and summarises in its log.

### Whole bench

| Corner | Before (CPU min) | After (CPU min) | Main deck after: time points, iterations, CPU s |
|---|---|---|---|
| tt | 32.9 | 13.8 | 5,273, 20,358, 613 |
| ss | no operating point | 10.9 | 5,273, 18,793, 474 |
| ss_cold | no operating point | 13.8 | 5,270, 19,819, 623 |
| ff | over 30 (main deck alone, default solver) | 16.2 | 5,322, 24,530, 754 |

Before, at tt, the front-end runs took about 40 s each (five runs at a 1 ps cap), the clock curve about 210 s and the main deck about 26 minutes. After, the front-end runs take 15 to 29 s each at a 2 ps cap, and the clock curve 81 to 107 s at a 5 ps cap.

### Main deck cut to 3 ns (tt, KLU)

Each deck is the bench's main deck with the codes of the tt run (CTLE 3, PI 12, D 21, E 44) and `tran 1p 3n 0 TMAX` followed by `rusage all`, run as `ngspice -b DECK.sp`.

| Deck | Operating point | OP (s) | Time points | Rejected | Iterations (transient) | Load (s) | Transient (s) | Total (s) |
|---|---|---|---|---|---|---|---|---|
| shunts, 1 ps cap (before) | source stepping after gmin stepping failed | 79.7 | 3,557 | 0 | 14,240 (11,036) | 274.9 | 311.9 | 391.6 |
| ramped vddc, 1 ps cap | dynamic gmin stepping | 5.7 | 3,560 | 0 | 11,237 (10,988) | 257.2 | 293.7 | 299.4 |
| ramped vddc, 5 ps cap | dynamic gmin stepping | 5.9 | 1,214 | 1 | 4,722 (4,473) | 121.4 | 136.3 | 142.2 |
| ramped vddc, 10 ps cap | dynamic gmin stepping | 8.7 | 1,104 | 10 | 4,580 (4,331) | 122.0 | 137.0 | 145.7 |

Device load is about 88% of the time in every case. The ramped start removes 74 s of operating point, and the 5 ps cap halves the time points. A 10 ps cap gains nothing more, because the stimulus's breakpoints and the truncation-error control already set an average step of 2.5 ps. The operating point of the full main deck with the ramped start takes 4.8 s (ss), 6.6 s (tt), 12.6 s (ss_cold) and 2.1 s (ff), each with dynamic gmin stepping under KLU.

### Clock curve (tt)

| Deck | Time points | Iterations | Transient (s) | ck0 edge shift against 1 ps |
|---|---|---|---|---|
| 1 ps cap | 5,066 | 15,776 | 175.0 | |
| 5 ps cap | 1,690 | 6,595 | 82.1 | +0.4 to +0.75 ps at every code |

The shift is common to all codes, so it moves the chosen code by less than half a code.

## Effect of the step cap on the figures (tt)

The front-end runs keep a 2 ps cap, because at 5 ps the CTLE code 3 eye lost 0.6 mV and the crosstalk loss rose by 0.6 points, close to its 40% limit.

| Run | Eye, front end code 3 (mV) | Eye, quiet neighbours (mV) | Crosstalk loss (%) |
|---|---|---|---|
| 1 ps cap | 82.32 | 135.62 | 39.30 |
| 2 ps cap | 82.54 | 135.79 | 39.22 |
| 5 ps cap | 81.74 | | 39.86 |

| Lane at tt | Errors | Eye height (mV) | Eye width (UI) | Energy (pJ/bit) | Codes (CTLE, PI, D, E) |
|---|---|---|---|---|---|
| before (shunts, 1 ps cap) | 0 in 136 | 77.22 | 0.545 | 0.1252 | 3, 12, 21, 44 |
| ramped vddc, 1 ps cap | 0 in 136 | 77.17 | 0.545 | 0.1246 | 3, 44, 21, 44 |
| ramped vddc, 5 ps cap | 0 in 136 | 76.65 | 0.559 | 0.1248 | 3, 44, 21, 44 |

PI code 44 is code 12 one UI later, so all three runs sample at the same instant of the eye. The ramped start leaves the figures as they were, and the 5 ps cap moves the eye height by −0.7%, the eye width by +2.5% and the energy by +0.1%. The main deck took 1,289 s at the 1 ps cap (15,478 time points, 48,394 iterations) and 613 s at 5 ps.

The "before" row is the whole bench at commit 7e64c37. The 1 ps row reruns the 5 ps row's main deck with only its cap changed (`ngspice -b main_1p.sp`), and its figures come from the bench's own `edges`, `bitcheck`, `eye` and `energy` commands on that run.

## Lane at the four corners

Each row is `signoff sim signoff/lane.toml lane --corner C` in a fresh clone, with the ramped start, no shunts, KLU, a 5 ps cap on the clock and main decks and 2 ps on the front-end runs. Every deck found its operating point by dynamic gmin stepping, without source stepping.

| Corner | Errors in compared bits | Eye height (mV) | Eye width (UI) | Energy (pJ/bit) | Power (mW) | Crosstalk loss (%) | Codes (CTLE, PI, D, E) | CPU (min) |
|---|---|---|---|---|---|---|---|---|
| tt | 0 in 136 | 76.65 | 0.559 | 0.1248 | 2.00 | 39.22 | 3, 44, 21, 44 | 13.8 |
| ss | 19 in 144 | 101.22 | 0.679 | 0.1084 | 1.73 | 31.89 | 3, 42, 23, 46 | 10.9 |
| ss_cold | 13 in 136 | 98.21 | 0.554 | 0.1032 | 1.65 | 36.29 | 3, 6, 27, 55 | 13.8 |
| ff | 0 in 136 | 48.39 | 0.360 | 0.1431 | 2.29 | 55.87 | 3, 18, 18, 38 | 16.2 |

The energy sums vdd (with the reference current) and vddc.

The errors at ss and ss_cold come from the decision path, not from the slicer input. Every wrong bit was sent at level 0 or −1, the two levels on either side of the lower data threshold, and the wrong bits go both ways. At the eye centre the slicer-input waveform gives the right decision for every compared UI, with at least 27 mV (ss) and 41 mV (ss_cold) to the nearer threshold. No sampling instant makes the ideal decisions match the outputs, on a 5 ps grid for both phases together or a 2.5 ps grid for each phase on its own. The fewest mismatches are 19 at ss and 13 at ss_cold, equal to the errors. The errors fall on both phases and on six (ss) and seven (ss_cold) of the eight output bits, and the same UIs fail at ss with PI code 41 and with PI code 42.

CPU time varies with the machine's load. An earlier ss run of the same decks, with a 5 ps cap on the front-end runs, took 12.9 minutes (main deck 617 s) and gave the same 19 errors with PI code 41.
