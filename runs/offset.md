# Mismatch bench runs

The offset bench draws eight dies, each with six slicers and one CTLE, measures every drawn slicer in ngspice, trains the logic on the model for each die at outer levels of 150 and 200 mV, and measures each slicer's trip point again with the codes that the logic found. Every figure comes from the schematic (transistors with estimated wire loads), except the codes, which come from the model with the Verilated logic. Each row was made by

    /usr/bin/time -f "%U user %S sys %e wall" signoff sim signoff/lane.toml offset --corner C --out build/signoff/offset_C

in the worktree, after `make -j2 all`. The CPU time is the user time of that command.

## How the bench works

`benches/offset.sh` runs these steps in its run folder.

1. `build/bin/offset draw` copies `ctle`, `slicer` and `trim_dac` from `circuits/` once for each drawn block and adds `delvtrand` to every device. Each value is drawn from a normal distribution with sigma 10 mV over the root of the device's fin count, from a splitmix64 generator seeded with the die's number (11, 23, 37, 41, 53, 67, 79, 97). The CTLE is drawn first, then each slicer followed by its own trim. The list of draws is kept in `draws.txt`.
2. One operating-point deck holds the eight drawn CTLEs and one undrawn CTLE, each with its own bias and termination, at peaking code 0. It gives each die's differential output offset in normal mode and in cal, and the undrawn output common mode.
3. One deck steps the undrawn threshold DAC through all 128 pin codes at its operating point, with its midpoint at the CTLE's common mode (`dac.txt`).
4. The search decks measure trip points. Every search is its own instance of a drawn slicer with static trim pins and static references, which come from ideal sources through 30 kohm and 50 fF as in the block characterisation. Each instance has its own input. A bench integrator steps the input against the decision held in q by half as much every cycle, so that one transient of 10 to 12 clock cycles at 8 GHz finds every instance's trip point. The first cycle only wakes the slicer. `build/bin/offset trips` reads the input at each clock edge and q 95 ps later, and takes the trip point as the middle between the highest input decided low and the lowest input decided high. Near its trip point a slicer can decide low above an input that it decided high, by up to about 1 mV, because the previous decision moves the next one. The trip point is then the middle of the crossing, and `offset.search_crossing_max_mv` gives the widest crossing. A search that saw only one decision, or whose decisions cross by more than 2 mV, stops the bench. The check stage keeps every crossing, which then widens the uncertainty of that trip point, and keeps a trip point beyond the 256 mV reach as the farthest input tried, counted in `offset.checks_beyond_reach`. There is one deck a die for each stage.
5. The offsets stage searches each slicer at trim 0 at the nominal thresholds of both levels (D nearest H/2, E nearest H). The trims stage then searches codes 3, 7, 15, 16, 31 and their negatives (35, 39, 47, 48, 63) at the 200 mV thresholds, each starting from the slicer's own trim-0 trip point plus 2.5 mV a code. This one trim curve serves the training at both levels.
6. `build/bin/offset_train` writes a `model.params` file for each die and level and trains rx_top from RESET at 0 ppm. The slicer offsets are the trip points at trim 0 less the DAC's differential setting, and the trim curves come from the searched codes (superposition of the lower four bits, bit 4 as measured alone). The CTLE offsets are the die's own. The pulse is a clean duobinary pulse (two raised cosines one UI apart, roll-off 0.5, each H/2 high) with quiet neighbours, the interpolator curve is linear, the sensitivity is 0.5 mV and E's time constant is 3 ns, because the bench measures none of these and they only pace the training. A training that ends in FAIL leaves that die unchecked at that level.
7. The check stage searches each slicer with its trained trim: the data slicers at +D and -D, and the error slicer once at E+ and once at E-, at both levels.

## Trimmed offset

The trimmed offset of a slicer is the distance of its trip point, with the trained trim and the trained D, E+ and E-, from the threshold that the level loops aim at. The slicers see the CTLE's output, so a die's signal levels are v, v + H and v - H, where v is the drawn CTLE's output offset. The intended thresholds are:

| Slicer | Intended threshold |
|---|---|
| upper data | v + H/2 |
| lower data | v - H/2 |
| error, at E+ | v + H |
| error, at E- | v - H |

These follow the level loops of the architecture, which place E+ and E- on the outer levels, set D = (E+ - E-)/4 and move all six trims by the common part (E+ + E-)/2. As design review finding 13 asks, the distance is taken at the working thresholds and not at zero threshold, where offset_cal trims.

`offset.trimmed_max_mv` is the largest distance over the 48 slicers, both levels and both error thresholds. `offset.untrimmed_max_mv` is the largest distance of a trip point at trim 0 from the DAC's own setting at the nominal thresholds, that is, the slicer's offset before any trim. A slicer counts in `offset.samples` only when its die trained and was checked at both levels. The trim's range each way is the move of the trip point from code 0 to +31 and to -31, and its step is the largest move between neighbouring magnitudes on either side, both the worst over the drawn slicers.

## Check of DELVTRAND

A DELVTRAND on an OSDI BSIM-CMG instance moves that device. This deck was run with `ngspice -b dv.sp` in a folder whose `.spiceinit` loads `bsimcmg.osdi` and sets `num_threads=1`, and whose `header.spice` includes `7nm_TT.pm` at 25 C with vdd 0.7 V:

    * delvtrand check
    .include header.spice
    Vd d 0 0.7
    Vg g 0 0.35
    N1 d g 0 0 nmos_lvt nfin=10
    N2 d g 0 0 nmos_lvt nfin=10 delvtrand=0.03
    N3 d g 0 0 nmos_lvt nfin=10 delvtrand=-0.03
    .control
    op
    show n1 n2 n3 : ids vth delvtrand
    .endc
    .end

It gave:

| delvtrand (V) | vth (V) | ids (uA) |
|---|---|---|
| 0 | 0.2879 | 63.9 |
| +0.03 | 0.2579 | 89.8 |
| -0.03 | 0.3179 | 41.7 |

A positive value lowers the threshold by that amount. The sign does not matter for the draw, which is symmetric.

## Results

The figures below come from the runs of the bench at commit 4917b86, which reads each decision 115 ps after its clock edge. The two slow corners ran side by side, then tt and ff, so each CPU time includes some sharing of the machine. Levels are the outer level H of the model's pulse.

| Figure | tt | ss | ss_cold | ff | Limit |
|---|---|---|---|---|---|
| `offset.samples` (dies trained and checked at both levels, times six) | 18 | 12 | 36 | 48 | at least 48 |
| Trainings that ended in FAIL (trim at its end stop), of 16 | 6 | 9 | 3 | 0 | |
| `offset.trimmed_max_mv` | 130.7 | 114.3 | 126.3 | 114.9 | 10 |
| Data slicers after trim, H = 150 / 200 mV | 7.6 / 32.4 | 5.5 / 22.9 | 8.4 / 21.6 | 9.4 / 10.5 | |
| Error slicers after trim at E+, H = 150 / 200 mV | 7.3 / 38.8 | 5.4 / 54.3 | 3.2 / 51.0 | 7.5 / 12.2 | |
| Error slicers after trim at E-, H = 150 / 200 mV | 76.3 / 130.7 | 54.1 / 114.3 | 54.6 / 126.3 | 81.4 / 114.9 | |
| `offset.untrimmed_max_mv` | 71.5 | 56.2 | 61.3 | 79.3 | reported |
| Untrimmed mean and sigma, upper data (mV) | -19.7, 8.8 | -13.5, 8.5 | -14.9, 8.4 | -20.0, 8.7 | |
| Untrimmed mean and sigma, lower data (mV) | +21.9, 4.7 | +15.5, 4.4 | +17.3, 4.3 | +22.2, 5.2 | |
| Untrimmed mean and sigma, error (mV) | -44.4, 11.0 | -30.4, 10.9 | -34.7, 10.6 | -50.1, 12.8 | |
| Drawn CTLE output offset, largest, normal / cal (mV) | 5.1 / 5.0 | 4.4 / 3.8 | 5.4 / 5.6 | 5.6 / 5.8 | |
| `offset.trim_range_plus_mv` / `offset.trim_range_minus_mv` | 40.3 / 40.5 | 29.1 / 29.6 | 32.7 / 32.9 | 65.1 / 65.0 | at least 40 each |
| `offset.trim_step_max_mv` | 9.8 | 11.2 | 9.0 | 11.3 | at most 3 |
| Step from code 15 to 16 and from -15 to -16, smallest (mV) | -9.8 / -9.8 | -9.4 / -11.2 | -6.0 / -9.0 | -11.3 / -11.3 | |
| `offset.search_crossing_max_mv` | 0.4 | 5.3 | 0.7 | 0.2 | |
| CPU time of the command (s) | 649 | 543 | 629 | 688 | about 240 |

The step from code 15 to 16 is taken from the searched trip points. A negative value means that the trim is not monotonic there.

## What fails, and why

The slicers' trip points sit below the DAC's setting by about a quarter of the threshold at every corner (design review finding 29): -13 to -20 mV for the upper data slicer at +D, +15 to +22 mV for the lower one at -D and -30 to -50 mV for the error slicer at +E, with a random part of 4 to 13 mV sigma on top. This systematic part sets every failure below.

- The error slicers at E- miss by 54 to 131 mV. The model, like the block characterisation, gives each slicer one offset, measured at +E for the error slicer. On transistors the error slicer's offset changes sign with E, so at E- it sits about twice its offset away from where the model places it. The logic then sets E- for a slicer that does not exist.
- At H = 200 mV the error slicer needs about +50 mV of trim at +E, beyond the trim's range at ss and ss_cold (29 to 33 mV) and at tt (40 mV). At ff (65 mV) every die trains. Trainings end in FAIL with the error slicer's trim at its end stop (cause 10 and 13), and those dies are not checked, so `offset.samples` falls short. Where the trim saturates, the level loop moves E+ and E- and with them D, and the data slicers at H = 200 mV miss by 10 to 32 mV.
- At H = 150 mV the data slicers land within 5.5 to 9.4 mV of their intended thresholds and the error slicers at E+ within 3.2 to 7.5 mV, on the dies that trained.
- The trim's range is short at the slow corners (29.1 mV at ss against 40 mV), and the trim is not monotonic at its major carry: code 16 moves the trip point 6 to 11 mV less than code 15 does, so the largest step is 9 to 11 mV against 3 mV.

## Cost

Most of the bench's time goes to the search decks, whose cost is about 0.13 CPU-s for each slicer instance and clock cycle (about 220 Newton iterations a cycle with a 5 ps step cap, each over 53 devices an instance). At ss the offsets stage took 2 minutes, the trims stage 6 minutes, the 16 trainings a few seconds and the check stage under a minute. The bench therefore costs 9 to 11.5 CPU-minutes a corner against a budget of about 4. Larger step caps stopped the runs or froze the searches (`doc/failures.md`). Stepping each instance through the codes that only pull trim lines low, each search starting from the last, would cut the trims stage by an estimated fifth, which does not bring the bench to 4 minutes.

## Earlier runs

Before commit 4917b86 the bench read each decision 95 ps after its clock edge. At ss a slicer near its trip point then showed a decision that crossed a later one by 2.1 mV and stopped the bench, and at tt the untrimmed means were about 4 mV smaller (-15.5 mV upper, +17.6 mV lower, -37.4 mV error) and the trim range 49 mV. A slicer near its trip point can therefore still be settling 95 ps after its edge, and the figures above use the later read. With the earlier read, tt gave a trimmed offset of 126.9 mV (749 CPU-s) and ff 97.8 mV (767 CPU-s).
