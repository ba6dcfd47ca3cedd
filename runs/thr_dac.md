# Threshold DAC bench runs

Each figure comes from `signoff sim signoff/lane.toml thr --corner C`, one corner at a time in the worktree, on the schematic (transistors with estimated wire loads). The bench `benches/thr.sp` holds the DAC at D 20 and E +40, loads it with six clocked slicers (trims at zero), their decoders and 50 um of wire on each output, and runs the CTLE at code 3 behind its pads and termination with a quiet input. E steps to -40 at 12 ns. The steps come from operating points at the ends of each code's range.

| Corner | Midpoint less CTLE common mode, D / E (mV) | `thr.cm_difference_mv` | D step (mV) | E step (mV) | E time constant (ns) | DAC power (uW) | CPU time (s) |
|---|---|---|---|---|---|---|---|
| tt | -0.58 / -0.48 | 0.58 | 4.000 | 4.000 | 2.78 | 38.2 | 423 |
| ss | +1.40 / +1.54 | 1.62 | 3.800 | 3.795 | 3.51 | 31.1 | 487 |
| ss_cold | -0.19 / -0.09 | 0.19 | 3.800 | 3.801 | 3.51 | 30.4 | 538 |
| ff | -1.97 / -1.85 | 1.97 | 4.200 | 4.203 | 2.14 | 48.5 | 494 |

The midpoint is the mean over 4 to 12 ns (before the step) and over 34 to 42 ns (after it), and the figure is the largest magnitude of the four. The time constant is read at the 63% point of E's differential step, and the 86% point gives the same value within 0.01 ns at every corner, so the step is a single pole. The power is the DAC's own supply at D 20 and E +40. The code pins drive only gates, and their sources carry a few pA.

The first ss_cold run printed the same figures but judged none of them, because `signoff` took 0.19 mV against a 10 mV bar for a lost unit prefix. The bench now lists `cm_difference_mv` in `as_printed`.

## Operating points by hand

An operating point of the DAC with the CTLE, bias and termination (no slicers) at each corner, run as plain `ngspice -b` with the corner's model file, temperature and parameters prepended, gave the CTLE's output common mode and each pair's midpoint over D in {0, 20, 63} and E in {-64, -40, 0, 40, 63}. The same deck with the previous DAC (outputs scaled from vdd, ladders driven straight from the code pins) is shown for comparison.

| Corner | CTLE output common mode (V) | Midpoint less common mode, all codes (mV) | Previous DAC (mV) | Differential at D = 0 (mV) | Power at D 20, E 40 (uW) | Previous DAC (uW) |
|---|---|---|---|---|---|---|
| tt | 0.5024 | -0.58 to -0.42 | -2.9 to -2.0 | +0.01 | 38.2 | 12.1 |
| ss | 0.4494 | +1.35 to +1.62 | +24.8 to +25.9 | -0.34 | 31.1 | 9.6 |
| ss_cold | 0.4669 | -0.16 to -0.01 | +7.6 to +8.4 | +0.04 | 30.4 | 9.5 |
| ff | 0.5566 | -1.98 to -1.87 | -32.1 to -31.3 | +0.20 | 48.5 | 15.8 |

The previous DAC's power leaves out the up to 4 uA that each code pin sourced into its ladders.
