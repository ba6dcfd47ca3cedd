# gyre-duo

gyre-duo is a 16 Gb/s duobinary receive slice for the host-facing electrical input of an optical module's retimer, on the ASAP7 predictive FinFET kit at 0.7 V. The far end sends precoded NRZ. The host channel and one CTLE stage shape each pulse into the duobinary 1+D response, so the slicers see three levels (-H, 0, +H). Two data slicers at +-H/2 and their XOR decode every bit on its own, so a wrong decision never propagates. Sampling is half rate, with an even and an odd phase at 8 GHz, and a 1:4 demultiplexer on each stream delivers 24 bits and clk2g at 2 GHz.

```
far end -- channel --> pad+ESD -> term -> CTLE -+-> even: hi lo err -> XOR --+
(bench)   (3 pairs)                  ^          +-> odd:  hi lo err -> XOR --+
                                 vcm, bias   thr_dac (+-D, E)   trim_dac x6  |
I,Q 8 GHz (bench) -> pi -> cml2cmos -> clkbuf (ck0, ck180) -> slicers        |
iref (bench) -> bias      +-> div2: 4 GHz I, Q -> div2: 2 GHz (clk2g)        |
                                   demux 1:4 x6 <----------------------------+
                                                 | data, hi, err (8 each), clk2g
```

Every block of the data path is transistors (nmos_lvt and pmos_lvt) with ideal resistors and capacitors that follow the corner's spread. The logic, the C++ link model and the eye scan are not built yet (see `signoff/pending`).

## Results

All figures come from the schematic (transistors with estimated wire loads, no layout) unless the row says model. Nothing is extracted, because nothing analog is drawn on ASAP7.

| Figure | Value | Limit | Run |
|---|---|---|---|
| PRBS7 errors at tt, neighbours switching | 0 in 136 compared bits | 0 in at least 127 | `make lane`, schematic |
| Eye at the slicer inputs at tt, worse of two | 77.2 mV, 0.545 UI | 30 mV and 0.25 UI (held at ss and ss_cold) | `make lane`, schematic |
| Energy at tt, whole lane with the reference current | 0.125 pJ/bit (2.00 mW) | 0.8 pJ/bit | `make lane`, schematic |
| Eye height lost to the neighbours at tt | 39.2 % | 40 % (stretch) | `make lane`, front-end runs with the slicers' estimated load, schematic |
| Victim's mean differential at the pads over the settling bits | -0.19 mV | 5 mV | `make lane`, schematic |
| Codes chosen at tt | CTLE 3, PI 12, D 21, E 44, trims 0 | | `make lane` |
| Lane at ss, ff and ss_cold | ss: 24 errors in 136 bits with a 101.5 mV, 0.676 UI eye (clock aimed at ck0's crossing); with the 7 ps aim the ss deck and the ss_cold deck find no operating point; ff: 1 error in 136 bits, 49.4 mV, 0.352 UI | as at tt | `signoff sim signoff/lane.toml lane --corner C`, schematic (`runs/signoff_sims.md`) |
| Differential return loss, 10 MHz to 8 GHz | 11.35 dB worst (ss_cold) | 10 dB | `signoff run`, bench rl, schematic (`runs/signoff_ci_first.md`) |
| CTLE peaking at 4 GHz, code 3 | 6.45 dB at ss, 7.47 dB at ss_cold | 4 dB | `signoff run`, bench ctle, schematic |
| PI steps over 64 codes and the wrap | 0.75 to 3.11 ps at ss_cold, -0.69 to 4.42 ps at ss | monotonic, at most 4 ps | `signoff sim`, bench pi, schematic (`runs/signoff_sims.md`) |
| Shortest sampling-clock pulse across the quadrant boundaries, code bits skewed 20 ps | 56.2 ps worst (tt) | 45 ps | `signoff sim`, bench pi at four corners, schematic |
| Channel SDD21 at 8 GHz, FEXT peak | -14.0 dB, 5.0 % | -14 +- 0.5 dB, 5 % | `make channel`, channel model |

What is not met yet, and why, stands in `signoff/pending`. The eye at the slicer inputs at tt is in `doc/plots/lane_eye.png` and the channel's loss in `doc/plots/channel_loss.png`; `make plots` remakes both after `make lane`.

Only a short run is simulated on transistors (the bit count is given with each error count), so it proves no low error rate. ngspice's devices are silent in transient, so the eye has no device noise.

## Setting up and running

The project needs the sign-off command `signoff` that is installed on the machine, together with ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT`, g++ and make. Only `SIGNOFF PASS`, the last line of a `signoff run`, means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

On a fresh machine, two commands do all the set-up. The first builds the tools and runs the lane at the typical corner under `signoff sim`, which is the main job (about 40 minutes on one core):

    make lane

The second builds and passes the measurement tests:

    make test

CI (`.ci/run`) installs its packages, builds everything, runs `make test` and then `signoff run signoff/lane.toml` whole, and prints `signoff/pending`.

## How the lane bench chooses its codes

Until the logic and the link model exist, the lane bench (`benches/lane.sh`) chooses its own codes with the C++ measurement code, and the rows that need the model or the logic stay pending. It runs the front end alone (pads, termination, bias and CTLE into the slicers' estimated load) through the channel at each CTLE code and keeps the code with the tallest eye. The outer level sets E, and the two level midpoints set D. The trims stay at mid scale. A short run of the clock path at eight interpolator codes gives the interpolator curve, and the code is chosen whose slicer decision lands on the eye's centre. The slicers decide about 7 ps after ck0's mid-swing crossing, a figure read from the lane run at tt, so the clock is aimed that much early. The whole lane then runs with those codes for the settling bits and at least 127 compared bits of PRBS7, with both neighbours sending PRBS15. The bench fails when the victim's mean differential at the pads over the settling bits exceeds 5 mV, which guards against an AC coupling charged to a data level.

## Project layout

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block, and the phase slice and lane top above them |
| `channel/` | the channel model and the bench's far end |
| `benches/` | ngspice decks and the lane's command bench |
| `meas/` | C++ measurement code and its command-line tools |
| `tests/` | measurement tests (`cases/`, `fixtures/`, `faults/` are kept for inputs and planted faults) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design failures and plots |
| `runs/` | recorded sweeps, each with the command that made it |

## Circuit conventions

Every device gives its junction areas and perimeters from its fin count, with the 27 nm fin pitch and a 36 nm source and drain length, written once at the top of each block. Resistors scale with `rfac` and capacitors with `cfac`. Every local net carries 0.15 fF and every long net 0.2 fF/um of its estimated length, both scaled by `cfac` and `wire`.

## References

The design follows two documents, cited by title and section: S. S. Walklin, *Multilevel Signaling for Increasing the Capacity of High-Speed Optical Communication Systems* (doctoral thesis, University of Alberta, 1997), sections 2.4 and 2.4.2 (duobinary signalling, precoding and decoding) and 7.3.1.2 (the lowpass duobinary filter with its cutoff near a quarter of the bit rate); and a doctoral dissertation on signal-integrity enhancement circuits for wired and wireless communication systems, chapter 2 (dispersion and its electronic compensation). Channels are the project's own models, and no compliance with a standard is claimed.
