# Threshold DAC bench runs

Each figure comes from `signoff sim signoff/lane.toml thr --corner C`, one corner at a time in the worktree, on the schematic (transistors with estimated wire loads). The CPU time is the user plus system time that `/usr/bin/time -v` reports around that command:

    /usr/bin/time -v signoff sim signoff/lane.toml thr --corner tt

The bench `benches/thr.sp` loads the DAC with six slicers (trims at zero), their decoders and 50 um of wire on each output, and runs the CTLE at code 3 behind its pads and termination with a quiet input. Three operating points give the steps and the midpoints: D 0 with E +63, D 63 with E -64, and D 20 with E -40. The transient starts from the operating point at D 20 and E +40, clocks all six slicers at 8 GHz and steps E to -40 at 0.5 ns. It ends at 8 ns with a 5 ps step cap.

| Corner | Midpoint less CTLE common mode, D / E at E +40 (mV) | `thr.cm_difference_mv` | D step (mV) | E step (mV) | E time constant (ns) | DAC power (uW) | CPU time (s) |
|---|---|---|---|---|---|---|---|
| tt | -0.52 / -0.48 | 0.52 | 4.000 | 4.000 | 2.78 | 38.2 | 41 |
| ss | +1.51 / +1.58 | 1.58 | 3.800 | 3.795 | 3.52 | 31.0 | 46 |
| ss_cold | -0.11 / -0.07 | 0.11 | 3.800 | 3.801 | 3.51 | 30.4 | 54 |
| ff | -1.94 / -1.91 | 1.94 | 4.200 | 4.203 | 2.14 | 48.5 | 43 |

The midpoints at E -40 differ from those at E +40 by less than 0.01 mV, and the figure is the largest magnitude of the four. The time constant is read where E's differential output has gone 63% of the way between the operating points at +40 and -40. The 86% point gives the same value within 0.01 ns at every corner, so the step is a single pole. The power is the DAC's own supply at the operating point with D 20 and E +40.

## Clocked load and the operating points

The midpoints come from operating points because the slicers' clocked load moves them very little. The bench prints the same midpoints averaged over 7 to 8 ns with the slicers clocked, as a check.

| Corner | Operating point, D / E (mV) | Clocked, 7 to 8 ns, D / E (mV) | Largest change (mV) |
|---|---|---|---|
| tt | -0.52 / -0.48 | -0.60 / -0.50 | 0.07 |
| ss | +1.51 / +1.58 | +1.39 / +1.48 | 0.12 |
| ss_cold | -0.11 / -0.07 | -0.20 / -0.12 | 0.09 |
| ff | -1.94 / -1.91 | -1.98 / -1.88 | 0.04 |

## Cost of the bench

The earlier bench ran a 42 ns transient with a 2 ps step cap and took E's step at 12 ns, with the midpoints and the end values of the step averaged over the waveform. It is kept in commit 50bb0ac. Its figures and CPU times, from the same command, are below. The rerun column comes from that deck run again at tt and ss_cold next to the new bench's runs, with the same figures. The CPU time of one run varies by a third with the machine's load, so compare runs made at the same time.

| Corner | `thr.cm_difference_mv` | D step (mV) | E step (mV) | E time constant (ns) | DAC power (uW) | CPU time (s) | CPU time, rerun (s) |
|---|---|---|---|---|---|---|---|
| tt | 0.58 | 4.000 | 4.000 | 2.78 | 38.2 | 423 | 335 |
| ss | 1.62 | 3.800 | 3.795 | 3.51 | 31.1 | 487 | |
| ss_cold | 0.19 | 3.800 | 3.801 | 3.51 | 30.4 | 538 | 324 |
| ff | 1.97 | 4.200 | 4.203 | 2.14 | 48.5 | 494 | |

The common-mode figure moves by at most 0.08 mV and the time constant by at most 0.2%. Three changes brought the cost down:

- The transient is 8 ns long with a 5 ps cap. A 10 ps cap stopped the run at 2.4 ns at tt with a time step too small at `iref`.
- The end values of E's step, the midpoints and the power come from operating points, and the D and E steps share them, so four operating points are solved instead of seven.
- Every operating point starts with gmin stepping (`.option noopiter`). The plain Newton start always fails on the slicers' latches, and at ss_cold it cost half of each operating point. At ss_cold its solutions agree with those of the plain start within a few nanovolts.

The first ss_cold run printed the figures but judged none of them, because `signoff` took 0.19 mV against a 10 mV bar for a lost unit prefix. The bench now lists `cm_difference_mv` in `as_printed`.

## Clocks without breakpoints

The transient's cost is almost all device evaluation. At tt the four operating points take 2.1 CPU-s together and the 8 ns transient 51 s, in 2311 time points and 8684 iterations (`rusage` in a copy of the tt deck, `ngspice -b run.sp`). Every figure that the transient gives needs its whole span: the 86% point of E's step comes at 7.55 ns at ss, and the clocked midpoints are averaged over 7 to 8 ns. The clock sources were therefore changed instead of the span.

Each corner of the two pulse clocks was a breakpoint, and after each one ngspice cuts the step to a tenth and doubles it back to the cap. The clocks are now behavioural trapezoids of the same timing and edges, which set no breakpoints. The 5 ps cap stays. At tt the transient then takes 1619 time points and 6459 iterations, a quarter fewer. Larger caps were tried with the new clocks and dropped:

| Clocks | Step cap | Corner | Outcome |
|---|---|---|---|
| behavioural | 8 ps | tt, ss, ss_cold | ran, 1024 points and 5154 iterations at tt, figures as below within 0.01 mV and 0.003 ns |
| behavioural | 8 ps | ff | timestep too small at `xbias.pgate` at 0.18 ns |
| behavioural | 6 ps | ff | timestep too small at `iref` at 1.0 ns |
| behavioural, gear integration | 8 ps | ff | timestep too small at `iref` at 0.18 ns |
| behavioural | 10 ps | tt | timestep too small at `iref` at 2.0 ns |
| pulse | 8 ps | tt, ff | ran, 1806 points and 6976 iterations at tt, more iterations than the behavioural clocks at 5 ps |

Each row below comes from `/usr/bin/time -f "cpu %U+%S s wall %e s" signoff sim signoff/lane.toml thr --corner C -j 1 --out DIR`. The figures before are those of the round-6 CI run (`runs/signoff_ci_round6.md`), whose bench is the same as this one's before the change. All figures are from the schematic.

| Corner | Clocked midpoints D / E, 7 to 8 ns (mV), before / after | E's 63% point (ns), before / after | E's 86% point (ns), before / after | `thr.e_tau_ns`, before / after | CPU after (s) |
|---|---|---|---|---|---|
| tt | -0.1140 / -0.4620, -0.1131 / -0.4600 | 3.2979 / 3.2980 | 6.0778 / 6.0769 | 2.78792 / 2.7880 | 61.4 |
| ss | 1.9902 / 1.7499, 1.9907 / 1.7498 | 4.0309 / 4.0309 | 7.5465 / 7.5470 | 3.5209 / 3.5209 | 60.5 |
| ss_cold | 0.2902 / 0.0145, 0.2875 / 0.0133 | 4.0289 / 4.0291 | 7.5415 / 7.5418 | 3.51891 / 3.5191 | 63.3 |
| ff | -1.7429 / -2.1774, -1.7467 / -2.1804 | 2.6503 / 2.6500 | 4.7826 / 4.7823 | 2.14027 / 2.1401 | 64.8 |

The figures from the operating points (`cm_difference_mv`, both steps and the DAC's power) are the same to every printed digit. The clocked midpoints move by at most 0.004 mV and the time constant by at most 0.0002 ns. The CPU times after were taken with a load of 9 to 11 on 8 cores, where the same deck varies by a third from run to run, so the iteration count is the better measure of the saving. The decks before and after at tt, run side by side (`ngspice -b run.sp` in /work/scratch/bench/thrcmp), took 72.7 and 56.3 CPU-s. The CI run of record took 55 s of wall time a corner, so the bench now takes about 42 s on a quiet machine, not the 30 s that a third of the whole CI's cost would need.

## Operating points by hand

An operating point of the DAC with the CTLE, bias and termination (no slicers) at each corner, run as plain `ngspice -b` with the corner's model file, temperature and parameters prepended, gave the CTLE's output common mode and each pair's midpoint over D in {0, 20, 63} and E in {-64, -40, 0, 40, 63}. The same deck with the previous DAC (outputs scaled from vdd, ladders driven straight from the code pins) is shown for comparison.

| Corner | CTLE output common mode (V) | Midpoint less common mode, all codes (mV) | Previous DAC (mV) | Differential at D = 0 (mV) | Power at D 20, E 40 (uW) | Previous DAC (uW) |
|---|---|---|---|---|---|---|
| tt | 0.5024 | -0.58 to -0.42 | -2.9 to -2.0 | +0.01 | 38.2 | 12.1 |
| ss | 0.4494 | +1.35 to +1.62 | +24.8 to +25.9 | -0.34 | 31.1 | 9.6 |
| ss_cold | 0.4669 | -0.16 to -0.01 | +7.6 to +8.4 | +0.04 | 30.4 | 9.5 |
| ff | 0.5566 | -1.98 to -1.87 | -32.1 to -31.3 | +0.20 | 48.5 | 15.8 |

The previous DAC's power leaves out the up to 4 uA that each code pin sourced into its ladders.
