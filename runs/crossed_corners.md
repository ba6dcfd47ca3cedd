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

The interpolator misses its 4 ps largest step at both passive crossings, by 0.016 ps at ss_lowrc and 0.024 ps at ff_highrc. The locked corners give 3.50 ps (ss) and 3.93 ps (ff). All 64 codes and the wrap are monotonic, and the shortest ck0 pulse keeps 14 ps of margin. The steps repeat the same pattern in all four quadrants, so neither settling nor the decoder sets them.

| Code step in each quadrant | ss_lowrc (ps) | ff_highrc (ps) | ff_hot_lowv (ps) |
|---|---|---|---|
| first (0→1, 16→17, 32→33, 48→49) | 4.02, 3.17, 3.83, 3.76 | 1.53, 2.05, 2.32, 2.10 | 2.34, 2.41, 2.52, 2.41 |
| fourth (3→4, 19→20, 35→36, 51→52) | 1.75, 1.64, 1.74, 1.84 | 3.87, 4.02, 3.97, 3.89 | 3.10, 3.10, 3.03, 3.05 |
| middle (8→9 and the like) | 1.10 to 1.20 | 1.37 to 1.53 | 1.41 to 1.52 |
| last before the boundary | 3.01 to 3.28 | 1.43 to 1.74 | 1.59 to 1.85 |

Short sweeps of codes 0 to 9 split each ck0 step into the interpolator's own step (the rising crossing of outp − outn) and the change of the delay from that crossing to ck0 through cml2cmos and clkbuf. Up to code 8 they reproduce the full sweeps' steps within 0.01 ps, and the last step (8→9) differs by up to 0.15 ps.

| Corner | Largest ck0 step in codes 0 to 9 (ps) | Interpolator's own step (ps) | Converter and buffer delay, before and after (ps) | Delay over codes 0 to 9 (ps) | Amplitude of outp − outn (mV) | Slope at the crossing (mV/ps) |
|---|---|---|---|---|---|---|
| ss_lowrc | 4.02 (0→1) | 1.67 | 63.9 → 66.3 | 59.1 to 66.7 | 76 to 104 | 2.8 to 7.0 |
| ss | 2.80 (0→1) | 2.70 | 67.0 → 67.1 | 60.5 to 67.1 | 120 to 142 | 3.8 to 7.2 |
| ff_highrc | 3.87 (3→4) | 1.69 | 39.8 → 42.0 | 35.4 to 43.2 | 179 to 197 | 4.0 to 13.6 |
| ff | 3.77 (5→6) | 2.03 | 40.3 → 42.1 | 32.5 to 42.1 | 142 to 152 | 4.1 to 15.2 |

- The interpolator's output crossing does not move evenly with the code, and its slope at the crossing changes by a factor of two to four over a quarter of a quadrant. The converter's delay follows that slope and the swing, so it moves by 7 to 10 ps over codes 0 to 9 at every corner. Where the delay grows in the same direction as the crossing moves, the two add up in one ck0 step.
- At ss_lowrc, 2.4 ps of the 4.02 ps step at 0→1 is the converter's delay. The interpolator's amplitude there is 76 to 104 mV against 120 to 142 mV at ss, because its 320 µA tail is fixed while Rop (800 Ω × rfac) is 26% lower. On the smaller, slower edge the converter's delay depends more on the code, and at ss the same step adds only 0.1 ps.
- At ff_highrc, 2.2 ps of the 3.87 ps step at 3→4 is the converter's delay, and the full sweep reaches 4.02 ps at 19→20. At the locked ff the converter adds 1.8 ps to the largest step of the short sweep, and the full sweep stands at 3.93 ps. The output pole (Rop × Cop) is 65% longer at ff_highrc than at ff, which moves the largest step by only 0.1 ps, but that is enough to cross the limit.
- A repair must make the converter's delay independent of the interpolator's edge, or give the interpolator more swing at low rfac.

The threshold DAC meets thr_cm at ss_lowrc, but with only 0.24 mV of margin (9.76 mV, and 9.85 mV with the slicers clocked against 1.58 mV at the locked ss). The short load resistors lift the CTLE's output common mode to 0.505 V, only 0.16 V below the supply. The DAC's loop must then raise vmid to 0.523 V, so the 4-fin PMOS Nout has 0.142 V of Vds and needs its gate g at 0.322 V. The error amplifier can pull g only to 0.083 V above its tail (tl at 0.239 V), so Ninb leaves saturation and the loop gain collapses, which leaves ms 9.7 mV below cs. At the locked ss, g sits 0.196 V above the tail. The 0.24 mV of margin is left before any offset of the error amplifier is counted.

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

ff_highrc used `7nm_FF.pm`, `.temp -40.0`, `vdd=0.735`, `rfac=1.15` and `cfac=1.1` in the same way. Every log was checked for the figures and for the bench's own "transient stopped" error. The same edit to the locked ss values (`rfac=1.15`, `cfac=1.1`) reproduced `signoff sim signoff/lane.toml rl ctle --corner ss` exactly (11.369 dB and 6.454 dB), and an operating point of the thr deck edited in the same way gave a D midpoint of +1.50 mV, against the +1.51 mV that `runs/thr_dac.md` gives at ss.

The operating points quoted for the threshold DAC come from copies of the hand-made decks with the `.control` block replaced by `op` and a `print` of the named nodes (v(xdac.vmid), v(xdac.g), v(xdac.tl), v(xdac.ms), v(xdac.cs) and the CTLE outputs).

The short sweeps were written with `python3 benches/gen/pi_bench.py build/crossed/short/pi10.sp 10 0`, given the same header for each corner and `wrdata wave.txt v(outp)-v(outn) v(ck0) v(ip)` after the transient, and run with `ngspice -b run.sp` in build/crossed/short/CORNER. The crossings were read from wave.txt with the bench's own reference (the second rising crossing of ip at 0.45 V) and read point (the first ck0 rise 440 ps after the changing bit). Each took about 55 CPU-seconds. That generator has since been removed. `benches/pi.sp` now computes the same sources in its control script, and `nseg` there sets the number of codes (`runs/netlists.md`).

Each pi run took about 4.5 CPU-minutes and each thr run under a minute. The rl and ctle runs take about a second.

## Interpolator after the retiming clock was sped up

The retiming clock and flops of the interpolator were sped up for doubled wire loads, and its retiming chain was given a pull-up on rk2 so that its clock rests low at DC (`runs/pi.md`). Before the pull-up, the pi bench's operating point failed at ss_lowrc. The pi bench was rerun at both passive crossings with the kept circuit, in the same way as above from the run folder of `signoff sim signoff/lane.toml pi -j 1 --corner ss --at wire=2 --out build/signoff/pi_ss_w2` (its `cells.spice`) and of the ss run at wire = 1 (its `run.sp`, with wire = 1).

| Bench | Figure | Limit | ss_lowrc | ff_highrc |
|---|---|---|---|---|
| pi | `pi.codes` | ≥ 64 | 64, met | 64, met |
| pi | `pi.min_step_ps` | ≥ 0 ps | 1.11, met | 0.89, met |
| pi | `pi.max_step_ps` | ≤ 4 ps | **4.118, missed** | **4.069, missed** |
| pi | `pi.min_pulse_ps` | ≥ 45 ps | 58.3, met | 60.5, met |

The runs took 238 and 196 CPU-s. ff_hot_lowv was not rerun.

## Decision path at ff_hot_lowv

The decision bench (slicers, decoders, dividers and demultiplexers with the threshold DAC and CTLE in front) had not been run at a crossing. It ran once at ff_hot_lowv with the circuits of this round (buffered decoder, gated trim, slicer load 0.25 fF), with

    signoff sim signoff/lane.toml decision -j 1 --corner ff --at temp=125 --at vdd=0.665 --out build/crossed/decision_ff_hot_lowv

in 177 CPU-s. Every row is met: bit setup and hold 32.55 and 35.25 ps, hi setup and hold 44.74 and 48.59 ps, error setup and hold 38.58 and 46.98 ps (at least 15), 0 wrong captures, slicer q at 5 mV 27.47 ps (at most 45). Like the other command benches it cannot take rfac and cfac from signoff, and it was not run at the two passive crossings.
