# Mismatch bench runs

The offset bench draws eight dies, each with six slicers and one CTLE, measures every drawn slicer in ngspice, trains the logic on the model for each die at outer levels of 150 and 200 mV, and measures each slicer's trip point again with the codes that the logic found. Every figure comes from the schematic (transistors with estimated wire loads), except the codes, which come from the model with the Verilated logic. Each row was made by

    /usr/bin/time -f "%U user %S sys %e wall" signoff sim signoff/lane.toml offset --corner C

one corner at a time in the worktree, after `make -j2 all`.

## How the bench works

`benches/offset.sh` runs these steps in its run folder.

1. `build/bin/offset draw` copies `ctle`, `slicer` and `trim_dac` from `circuits/` once for each drawn block and adds `delvtrand` to every device. Each value is drawn from a normal distribution with sigma 10 mV over the root of the device's fin count, from a splitmix64 generator seeded with the die's number (11, 23, 37, 41, 53, 67, 79, 97). The CTLE is drawn first, then each slicer followed by its own trim. The list of draws is kept in `draws.txt`.
2. One operating-point deck holds the eight drawn CTLEs and one undrawn CTLE, each with its own bias and termination, at peaking code 0. It gives each die's differential output offset in normal mode and in cal, and the undrawn output common mode.
3. One deck steps the undrawn threshold DAC through all 128 pin codes at its operating point, with its midpoint at the CTLE's common mode (`dac.txt`).
4. The search decks measure trip points. Every search is its own instance of a drawn slicer with static trim pins and static references, which come from ideal sources through 30 kohm and 50 fF as in the block characterisation. Each instance has its own input. A bench integrator steps the input against the decision held in q by half as much every cycle, so that one transient of 10 to 12 clock cycles at 8 GHz finds every instance's trip point. The first cycle only wakes the slicer. `build/bin/offset trips` reads the input at each clock edge and q 95 ps later, and takes the trip point as the middle between the highest input decided low and the lowest input decided high. Near its trip point a slicer can decide low above an input that it decided high, by up to about 1 mV, because the previous decision moves the next one. The trip point is then the middle of the crossing, and `offset.search_crossing_max_mv` gives the widest crossing. A search that saw only one decision, or whose decisions cross by more than 2 mV, stops the bench. The check stage keeps every crossing, which then widens the uncertainty of that trip point, and keeps a trip point beyond the 256 mV reach as the farthest input tried, counted in `offset.checks_beyond_reach`. There is one deck a die for each stage.
5. The offsets stage searches each slicer at trim 0 at the nominal thresholds of both levels (D nearest H/2, E nearest H). The trims stage then searches codes 3, 7, 15, 16, 31 and their negatives (35, 39, 47, 48, 63) at the 200 mV thresholds, each starting from the slicer's own trim-0 trip point plus 2.5 mV a code.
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
