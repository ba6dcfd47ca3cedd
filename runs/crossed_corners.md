# Front end and clock path at the crossed corners

The locked corners pair each process with its own supply, temperature and passives. The specification's ranges (0.7 V ±5%, −40 to 125 °C, resistors ±15%, capacitors ±10%) also allow three crossings that no locked corner covers. Each block's shortest sign-off bench was run once at each of them, on the schematic (transistors with estimated wire loads, wire = 1). The slow and cold crossing is the locked ss_cold and was not rerun.

| Crossing | Process | vdd | temp | rfac | cfac |
|---|---|---|---|---|---|
| ff_hot_lowv | ff | 0.665 V | 125 °C | 0.85 | 0.90 |
| ss_lowrc | ss | 0.665 V | 125 °C | 0.85 | 0.90 |
| ff_highrc | ff | 0.735 V | −40 °C | 1.15 | 1.10 |

## Results

Every block is held to the locked rows' limits and to thr_cm at every crossing.

| Bench | Figure | Limit | ff_hot_lowv | ss_lowrc | ff_highrc |
|---|---|---|---|---|---|
| rl | `rl.min_db` | ≥ 10 dB | 14.05, met | 14.12, met | 11.26, met |
| ctle | `ctle.peaking_db` | ≥ 4 dB | 5.43, met | 4.70, met | 8.73, met |
| pi | `pi.codes` | ≥ 64 | 64, met | 64, met | 64, met |
| pi | `pi.min_step_ps` | ≥ 0 ps | 1.20, met | 1.02, met | 0.88, met |
| pi | `pi.max_step_ps` | ≤ 4 ps | 3.10, met | **4.016, missed** | **4.024, missed** |
| pi | `pi.min_pulse_ps` | ≥ 45 ps | 60.2, met | 59.4, met | 60.2, met |
| thr | `thr.cm_difference_mv` | ≤ 10 mV | 1.24, met | 9.76, met | 0.62, met |

Other figures from the same runs:

| Figure | ff_hot_lowv | ss_lowrc | ff_highrc |
|---|---|---|---|
| CTLE output common mode (V) | 0.482 | 0.505 | 0.494 |
| CTLE DC gain (dB) | −3.83 | −4.01 | −2.68 |
| CTLE power (mW) | 0.646 | 0.563 | 0.694 |
| Threshold DAC midpoint, clocked, D / E (mV) | −1.29 / −1.20 | −9.85 / −9.72 | +0.51 / +0.61 |
| D step / E step (mV) | 3.800 / 3.797 | 3.801 / 3.788 | 4.199 / 4.207 |
| E time constant (ns) | 2.13 | 2.14 | 3.52 |
| Duty at the converter (%) | 50.00 | 49.56 | 50.24 |
| PI / converter / clock buffer power (µW) | 485 / 50 / 145 | 420 / 38 / 135 | 558 / 50 / 197 |

## Misses and narrow margins

The interpolator misses its 4 ps largest step at both passive crossings, by 0.016 ps at ss_lowrc and 0.024 ps at ff_highrc. The locked corners give 3.50 ps (ss) and 3.93 ps (ff). All 64 codes and the wrap are monotonic, and the shortest ck0 pulse keeps 14 ps of margin. The steps repeat the same pattern in all four quadrants, so neither settling nor the decoder sets them. They follow the interpolation law itself.

| Code step in each quadrant | ss_lowrc (ps) | ff_highrc (ps) | ff_hot_lowv (ps) |
|---|---|---|---|
| first (0→1, 16→17, 32→33, 48→49) | 4.02, 3.17, 3.83, 3.76 | 1.53, 2.05, 2.32, 2.10 | 2.34, 2.41, 2.52, 2.41 |
| fourth (3→4, 19→20, 35→36, 51→52) | 1.75, 1.64, 1.74, 1.84 | 3.87, 4.02, 3.97, 3.89 | 3.10, 3.10, 3.03, 3.05 |
| middle (8→9 and the like) | 1.10 to 1.20 | 1.37 to 1.53 | 1.41 to 1.52 |
| last before the boundary | 3.01 to 3.28 | 1.43 to 1.74 | 1.59 to 1.85 |

- At ss_lowrc the law is symmetric, with 1.1 ps steps in the middle of each quadrant and 3 to 4 ps steps on both sides of every boundary. The mixer's output pole (Rop 800 Ω × rfac with Cop 20 fF × cfac, about 25 ps at tt) is about 40% shorter than at ss (0.765 against 1.265 times its tt value), and the full-scale output swing falls to 320 µA × 680 Ω = 0.22 V. The mixed edge is therefore less smoothed and smaller where the two axes share the current, so the phase moves least in the middle of the quadrant and most at its ends.
- At ff_highrc the law leans toward the start of each quadrant, with steps of 3.9 to 4.0 ps at the fourth code and 0.9 to 1.0 ps near the end. The output pole is 65% longer than at ff (1.265 against 0.765 times its tt value) and the fast cold devices give the sharpest input edges, so the single-pole tail of each axis dominates the crossing and bends the law to one side. At ff_hot_lowv, with the same fast process but short passives, the same lean peaks at 3.10 ps.
- The locked corners keep the pole near its target because they pair slow devices with long passives and fast devices with short ones. The crossings break that pairing, and the interpolator has no margin left for it. These causes are read from the step pattern and are not yet confirmed. A waveform run of outp, outn and ck at codes 0, 1, 4 and 8 is needed to tell the output pole from the converter's slope dependence.

The threshold DAC meets thr_cm at ss_lowrc, but with only 0.24 mV of margin (9.76 mV, and 9.85 mV with the slicers clocked against 1.58 mV at the locked ss). The short load resistors lift the CTLE's output common mode to 0.505 V, only 0.16 V below the supply. The DAC's loop must then raise vmid to 0.523 V, so the 4-fin PMOS Nout has 0.142 V of Vds and needs its gate g at 0.322 V. The error amplifier can pull g only to 0.083 V above its tail (tl at 0.239 V), so Ninb leaves saturation and the loop gain collapses, which leaves ms 9.7 mV below cs. At the locked ss, g sits 0.196 V above the tail. Any further rise of the CTLE's common mode (a lower rfac or a hotter die) would miss the row.

The CTLE keeps 0.70 dB of peaking margin at ss_lowrc, the least of any corner run. The return loss keeps 1.26 dB of margin at ff_highrc, where the termination resistors are 15% high and every capacitor 10% high.

## How the runs were made

The crossing ff_hot_lowv changes only temperature and supply, which `signoff sim --at` accepts, so it ran under signoff from the worktree's root:

    signoff sim signoff/lane.toml BENCH -j 1 --corner ff --at temp=125 --at vdd=0.665 --out build/crossed/BENCH_ff_hot_lowv

for BENCH in rl, ctle, thr and pi. The run's header showed `.temp 125.0`, `.param vdd=0.665` and the ff model file.

signoff cannot set rfac or cfac on these benches. Both `--at rfac=0.85 --at cfac=0.90` (on ss) and `--at rfac=1.15 --at cfac=1.10` (on ff) stop at once with `SIGNOFF ERROR: the deck of bench rl never uses {rfac}, which this row or its corners set` (exit 2), and the same for ctle, thr and pi. The decks use rfac only through the cells, which signoff does not count. The two passive crossings were therefore run by hand with plain ngspice. Each used the ff_hot_lowv run folder's own `run.sp`, `cells.spice` and `.spiceinit`, with the model file, `.temp` and the `vdd`, `rfac` and `cfac` parameters changed in the header and again in the parameter block that signoff writes at the end of the deck:

    src=build/crossed/BENCH_ff_hot_lowv/spec/BENCH/ff_temp_125.0_vdd_0.665
    dir=build/crossed/hand/BENCH_ss_lowrc
    mkdir -p $dir && cp $src/cells.spice build/crossed/BENCH_ff_hot_lowv/spice/.spiceinit $dir/
    sed -e 's|7nm_FF.pm|7nm_SS.pm|' -e 's|^\.temp .*|.temp 125.0|' \
        -e 's|^\.param vdd=.*|.param vdd=0.665|' -e 's|^\.param rfac=.*|.param rfac=0.85|' \
        -e 's|^\.param cfac=.*|.param cfac=0.9|' $src/run.sp > $dir/run.sp
    cd $dir && ngspice -b run.sp > run.log

ff_highrc used `7nm_FF.pm`, `.temp -40.0`, `vdd=0.735`, `rfac=1.15` and `cfac=1.1` in the same way. Every log was checked for the figures and for the bench's own "transient stopped" error. The same edit to the locked ss values (`rfac=1.15`, `cfac=1.1`) reproduced `signoff sim signoff/lane.toml rl ctle --corner ss` exactly (11.369 dB and 6.454 dB), and an operating point of the thr deck edited in the same way gave the table's +1.50 mV midpoint at ss.

The operating points quoted for the threshold DAC come from copies of the hand-made decks with the `.control` block replaced by `op` and a `print` of the named nodes (v(xdac.vmid), v(xdac.g), v(xdac.tl), v(xdac.ms), v(xdac.cs) and the CTLE outputs).

Each pi run took about 4.5 CPU-minutes and each thr run under a minute. The rl and ctle runs take about a second.
