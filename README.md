# gyre-duo

gyre-duo is a 16 Gb/s duobinary receive slice for the host-facing electrical input of an optical module's retimer, on the ASAP7 predictive FinFET kit at 0.7 V. The far end sends precoded NRZ. The host channel and one CTLE stage shape each pulse into the duobinary 1+D response, so the slicers see three levels (-H, 0, +H). Two data slicers at +-H/2 and their XOR decode every bit on its own, so a wrong decision never propagates. Sampling is half rate, with an even and an odd phase at 8 GHz, and a 1:4 demultiplexer on each stream delivers 24 bits and clk2g at 2 GHz. The logic (rtl/) turns them into 32-bit words at 500 MHz, calibrates the slicers, adapts the outer level and recovers the clock. A bit-by-bit C++ link model (model/) runs the Verilated logic on pulse responses and block figures measured in ngspice at the same corner, and the transistor lane runs with the codes that the logic finds on it.

```
far end -- channel --> pad+ESD -> term -> CTLE -+-> even: hi lo err -> XOR --+
(bench)   (3 pairs)                  ^          +-> odd:  hi lo err -> XOR --+
                                 vcm, bias   thr_dac (+-D, E)   trim_dac x6  |
I,Q 8 GHz (bench) -> pi -> cml2cmos -> clkbuf (ck0, ck180) -> slicers        |
iref (bench) -> bias      +-> div2: 4 GHz I, Q -> div2: 2 GHz (clk2g)        |
                                   demux 1:4 x6 <----------------------------+
                                                 | data, hi, err (8 each), clk2g
                          rx_top: deser2g -> words at 500 MHz, sequencer, regs,
                          PRBS7, offset_cal, level_adapt, mm_cdr -> codes
```

Every block of the data path is transistors (nmos_lvt and pmos_lvt) with ideal resistors and capacitors that follow the corner's spread. The front end (pads, termination, bias, CTLE, threshold DAC) runs from vdd. The clocked domain (interpolator, converter, clock buffers, slicers, decoders, dividers, demultiplexers) runs from its own pin vddc, which the bench ramps from 0 V over the first 100 ps, so every latch starts from a defined state without shunt resistors.

## Results

Figures come from the schematic (transistors with estimated wire loads, no layout) unless the row says model. Nothing is extracted, because nothing analog is drawn on ASAP7. The run named in each row is recorded in `runs/`.

| Figure | Value | Limit | Source and run |
|---|---|---|---|
| PRBS7 errors, neighbours switching, codes from the trained logic | 0 in 128 bits at tt and ss_cold, 0 in 136 at ss and ff | 0 in at least 127 | schematic, lane bench, CI run (`runs/signoff_ci_round8.md`) |
| Eye at the slicer inputs, worse of two, largest opening over the lane run's 128 to 136 bits (victim PRBS7 from seed 0x22, neighbours PRBS15 from 0x1234 and 0x4321) | 101.0 mV and 0.659 UI at ss, 118.1 mV and 0.693 UI at ss_cold (98.3 mV and 0.708 UI at tt, 69.7 mV and 0.665 UI at ff) | 30 mV and 0.25 UI at ss and ss_cold | schematic, lane bench, CI run (`runs/signoff_ci_round8.md`) |
| Energy at tt, both supplies and the reference current | 0.128 pJ/bit | 0.8 pJ/bit | schematic, lane bench, CI run (`runs/signoff_ci_round8.md`) |
| Model eye width against the lane's | 0.18 % at tt, 4.77 % at ss, 4.77 % at ss_cold, 1.51 % at ff | 20 % | model against schematic, lane bench, CI run (`runs/signoff_ci_round8.md`) |
| Codes trained at tt | CTLE 2, PI 19, D 22, E 43 | | model with the Verilated logic, lane bench, CI run (`runs/signoff_ci_round8.md`) |
| Largest trim code trained on the slicers without mismatch | 2 at tt | 4 codes | model with the Verilated logic, model bench, CI run (`runs/signoff_ci_round8.md`) |
| Training and 10^7 bits at +-200 ppm | locks at every corner; errors 0 and 0 at tt, ss and ss_cold, 184 and 139 at ff | lock, 0 errors | model, model bench, CI run (`runs/signoff_ci_round8.md`) |
| Long-run eye (peak distortion) at the chosen CTLE code | 25.7 mV and 0.162 UI at tt, 6.3 mV and 0.066 UI at ss, 24.8 mV and 0.163 UI at ss_cold, 17.9 mV and 0.127 UI at ff; 101 to 125 mV with the neighbours quiet | | model on the transistor pulse responses, model bench, CI run (`runs/signoff_ci_round8.md`) |
| Eye height lost to the neighbours, long-run eye | 77.9 % at tt, 93.7 % at ss, 80.2 % at ss_cold, 82.9 % at ff | 40 % (stretch) | model on the transistor pulse responses, lane bench, CI run (`runs/signoff_ci_round8.md`) |
| Eye-scan width against the model's own eye | 33.9 % at tt, 34.8 % at ss, 25.9 % at ss_cold, 50.0 % at ff | 20 % | model with the Verilated logic, model bench, CI run (`runs/signoff_ci_round8.md`) |
| Estimated error rate, 1 mV noise and 0.5 ps jitter assumed | 10^-44.9 at tt, 10^-25.1 at ss, 10^-76.6 at ss_cold, 10^-4.9 at ff (estimate, about 2.4 x 10^7 simulated bits a corner) | 10^-12 (stretch) | model, model bench, CI run (`runs/signoff_ci_round8.md`) |
| Slicer offset after trim, 48 drawn slicers, H = 150 and 200 mV | 10.42 mV at tt, 12.80 mV at ss, 11.43 mV at ss_cold, 14.84 mV at ff, all from one die whose two error slicers share E+ and E- with spans 40 mV apart (6.8 to 7.5 mV without it) | 10 mV | schematic with codes from the model, bench offset, long regression (`runs/long.md`) |
| Slicer offset before trim, worst of 48 | 32.3 to 46.3 mV | reported | schematic, bench offset, long regression (`runs/long.md`) |
| Slicer trim range each way and largest step | range 51.0 and 52.6 mV at tt, 55.8 and 56.5 mV at ss, 51.0 and 51.5 mV at ss_cold, 45.9 and 49.6 mV at ff (worst of 48); step 2.39 to 2.89 mV | 40 mV, 3 mV | schematic, bench offset, long regression (`runs/long.md`) |
| Logic bench, loops closed around the model | 29 of 57 cases pass; the 28 listed misses are lock cases on the tt and ff pulses of round 7 that count errors after lock | no failure | model with the Verilated logic, bench logic, CI run (`runs/signoff_ci_round8.md`) |
| Outputs unknown after reset | 0 | 0 | Icarus logic simulation, bench reset, CI run (`runs/signoff_ci_round8.md`) |
| Differential return loss, 10 MHz to 8 GHz, CTLE loaded by its slicers | 11.39 dB worst (ss_cold) | 10 dB | schematic, bench rl, CI run (`runs/signoff_ci_round8.md`) |
| CTLE peaking at 4 GHz, code 3, loaded by its eight slicers | 5.97 dB at ss, 7.16 dB at ss_cold | 4 dB | schematic, bench ctle, CI run (`runs/signoff_ci_round8.md`) |
| CTLE gain at 8 GHz over DC and peak frequency, code 3 | 7.07 dB and 5.55 GHz at tt, 4.69 dB and 4.13 GHz at ss, 6.30 dB and 4.62 GHz at ss_cold, 8.21 dB and 7.51 GHz at ff | reported | schematic, bench ctle (`runs/ctle.md`) |
| Interpolator steps over 64 codes and the wrap | 1.20 to 3.58 ps at ss, 1.22 to 3.07 ps at ss_cold | monotonic, at most 4 ps | schematic, bench pi, long regression (`runs/long.md`) |
| Interpolator bend from its straight line | 2.30 ps at tt, 1.73 ps at ss, 1.41 ps at ss_cold, 3.65 ps at ff | 1 ps (project row) | schematic, bench pi, long regression (`runs/long.md`) |
| Shortest sampling-clock pulse across the quadrant boundaries | 58.75 ps worst (ss) | 45 ps | schematic, bench pi, long regression (`runs/long.md`) |
| Decision-path slack, bit and hi streams | 19.5 ps worst (bit hold at ss); slicer q at 5 mV 43.7 ps at ss | 15 ps; 45 ps | schematic, bench decision, long regression (`runs/long.md`) |
| Threshold DAC midpoint against the CTLE's common mode | 1.94 mV worst (ff) | 10 mV | schematic, bench thr, CI run (`runs/signoff_ci_round8.md`) |
| Routed logic, stock OpenROAD flow | 0 DRC violations; setup and hold slack +53.1 and +20.4 ps at the slow corner, +61.8 and +7.8 ps at the fast corner, with a 5 % derate; 7,680 cells | 0, 0 ps, 5 % | routed logic, bench flow (`runs/flow.md`; the logic and flow scripts have not changed since) |
| Planted faults | 4 of 4 caught (the clock vote's sign, the threshold DAC's sink, clk500 on the wrong edges, a slicer's input pair with too few fins) | every fault caught | CI run (`runs/signoff_ci_round8.md`) |
| Whole CI | 12.4 and 14.8 minutes wall, 44.2 and 54.2 CPU-minutes on 8 cores in the runs at c6b7b4b and fc75150; 25.9 and 33.8 minutes wall, 96.3 and 126.0 CPU-minutes in two earlier runs of the same circuits and benches on a slower host; SIGNOFF OPEN, `make test` 139 passed; the long regression runs apart (`make long`) | 100 CPU-minutes | the CI run (`runs/signoff_ci_round8.md`) |
| Channel SDD21 at 8 GHz, FEXT peak, pulse against the IFFT of S21 | -14.01 dB, 5.00 %, 0.08 % rms | -14 +- 0.5 dB, 5 %, 1 % | channel model, `make channel`, CI run (`runs/signoff_ci_round8.md`) |

The specification's eye rows are judged on the lane run. An eye over so few bits depends on which neighbour bits fall in it, so longer traffic closes it further, down to the long-run eye, the worst case over every pattern, which misses 30 mV and 0.25 UI at ss and ss_cold.

### Wire loads doubled

`make wire2` reran every corner bench of both configurations at every corner with each estimated wire load doubled (`runs/wire_load.md`, schematic, wire = 2 at commit 485937d, margins in `doc/plots/wire_margin.png`). The wire = 1 column comes from the CI run (`runs/signoff_ci_round8.md`) and the long regression (`runs/long.md`) on the same circuits. Every figure is from the schematic, except the model errors, which come from the model on block figures measured at the same corner and wire load.

| Row | Corner | wire = 1 | wire = 2 | Limit |
|---|---|---|---|---|
| PRBS7 errors on the lane | ss_cold | 0 in 128 | 32 in 136, eye 114 mV and 0.69 UI | 0 |
| Eye at the slicer inputs, worse corner, largest opening over the lane run's 128 to 136 bits | ss | 101.0 mV, 0.659 UI | 95.1 mV, 0.692 UI | 30 mV, 0.25 UI |
| Decision bit hold slack | ss_cold | 24.5 ps | 7.1 ps | 15 ps |
| Decision hi hold slack | ss | 34.8 ps | 14.1 ps | 15 ps |
| Decision capture errors | ss, ss_cold | 0, 0 | 10, 2 | 0 |
| Slicer q at 5 mV | ss_cold | 39.2 ps | 46.0 ps | 45 ps |
| Interpolator largest step | ss | 3.58 ps | 3.92 ps | 4 ps |
| Return loss, worst | ss_cold | 11.39 dB | 11.18 dB | 10 dB |
| CTLE peaking, worst | ss | 5.97 dB | 5.53 dB | 4 dB |
| Model errors at +-200 ppm | ff | 184, 139 | 0, 4 | 0 |
| Trim range and step, worst | ff | 45.9 mV, 2.39 mV | 46.3 mV, 1.89 mV | 40 mV, 3 mV |

With doubled wires the capture clock through the dividers and the demultiplexer's buffers arrives later at the slow corners, so the decision path loses its hold slack and the lane at ss_cold captures wrong words from an open eye. The mismatch bench stopped at ss on a search beyond its reach, so its rows have no value there. These stand in `signoff/pending` under wire_load_study; the decision path's three recorded repair attempts were made on an earlier round's circuits.

What is not met yet, and why, stands in `signoff/pending`. The eye at the slicer inputs at tt is in `doc/plots/lane_eye.png`, the channel's loss in `doc/plots/channel_loss.png` and the training trace at tt in `doc/plots/training.png` (`make training-plot`).

Only a short run is simulated on transistors (the bit count is given with each error count), so it proves no low error rate. ngspice's devices are silent in transient, so the transistor eye has no device noise. The model adds 1 mV rms of noise at each slicer input and 0.5 ps rms of jitter on each sampling edge, from seeded generators, and calls its error rate an estimate.

## Setting up and running

The project needs the sign-off command `signoff` that is installed on the machine, together with ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT`, Verilator 5, Icarus Verilog, Yosys, OpenROAD with the stock OpenROAD flow scripts under `$FLOW_HOME` (for the logic's flow), g++, make, gawk and GNU time (the `time` package, whose `/usr/bin/time` records each ngspice deck's CPU time). Only `SIGNOFF PASS`, the last line of a `signoff run`, means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

On a fresh machine, two commands do all the set-up. The first builds the tools, the logic and the model, and runs the lane at the typical corner under `signoff sim`, which is the main job (about 10 CPU-minutes):

    make lane

The second builds and passes the measurement and model tests:

    make test

CI (`.ci/run`) installs its packages (g++, make, gawk, coreutils and time, and Verilator and Icarus Verilog where the machine lacks them), builds everything, runs `make test`, checks the channel model and then runs `signoff run signoff/lane.toml` whole, prints `signoff/pending` and its own wall and CPU time.

### Sign-off and the long regression

The sign-off configuration `signoff/lane.toml` holds the benches that CI runs: the lane and the model at every corner, the return-loss, CTLE and threshold DAC benches, the logic bench and the reset test, with the four planted faults. The interpolator, decision-path, mismatch and flow benches cost more CPU time than CI can hold (together about 115 CPU-minutes, over half of it the detailed router), so they form the long regression in `benches/long.toml`. `signoff/` holds only the configuration that CI runs; the long regression's configuration and that of the crossed corners (`benches/crossed.toml`) lie beside the benches they list. All of them include the locked rows and share the cells and simulator settings of `signoff/lane.common.toml`.

    make long

runs the long regression with `signoff sim` at every corner and writes `runs/long.md`, a table of its rows by corner with every miss marked. `make long LONG_FLOW=no` leaves out the flow (about 62 CPU-minutes on one core) when the logic and its flow scripts have not changed since its last run. Run it before a release and after any change to the interpolator, the slicers, the trim, the decision path, the demultiplexers or the logic. The locked rows of those benches stand in `signoff/pending` with their latest figures, because the CI run does not measure them. `make flow-check` is the short check of the logic's constraints that CI keeps for its planted fault: synthesis and the floorplan, then the worst setup and hold slack of the floorplanned logic at both corners (about 2 CPU-minutes).

`make model-speed` prints the model's bits a second with the logic in the loop (a benchmark, not a test). `make logic-lint`, `make logic-test`, `make logic-synth` and `make logic-asap7` lint, test and synthesise the logic (the last maps it to ASAP7 cells for a count). `make flow` runs the logic through the stock OpenROAD flow to the final GDS (`flow/run.sh`; the flow bench stops after detailed routing), and `make flow-plot` draws the routed logic. `make eye-scan-plot` runs the model with the eye scan at tt and ss and plots its maps, and `make ci-table CI_VALUES=...` prints a sign-off run's figures by row and corner for the CI records. `make crossed` runs each block's shortest bench (rl, ctle, thr, pi and decision) once at four crossings of the specification's ranges that no locked corner covers, such as slow silicon at 125 °C and low supply with short resistors and small capacitors, and writes its table into `runs/crossed_corners.md` (about 42 CPU-minutes, outside CI). `benches/trim.sh CORNER` measures one slicer's trim range and step at a corner or crossing (about 2 CPU-minutes). `make wire2` reruns every corner bench of both configurations at every corner with the wire loads doubled (`--at wire=2`) and writes `runs/wire_load.md`, a table of every row at both wire loads with its margin, and `doc/plots/wire_margin.png`. It costs about as much CPU time as CI's sign-off run for each wire load, so it is a make target and not part of CI.

## How training picks the codes

Every code that the transistor lane runs with comes from the logic trained on the model at the same corner. The lane bench (`benches/lane.sh`) first measures the corner's own undrawn blocks (`benches/characterise.sh`): the pulse responses of the victim and both neighbours at the slicer inputs for each CTLE code, the CTLE's offsets, the slicers' offsets, trim curves, sensitivity and sampling instants, the threshold DAC's curves and E's time constant, and the 64-code interpolator curve against the bench's I clock. These go into `model.params`. The model tool then trains rx_top from RESET at 0 ppm on the lane's own symbols and time base. The CTLE code is a register, and the model picks it, as firmware would, on the long-run eye at each code: the worst case that the victim's and both neighbours' pulse responses allow (peak distortion). The PI code is the phase register averaged over 256 reads after 20,000 cycles in RUN, and D, E and the six trims are what the logic drives then. `build/bin/lane_sources` turns the pin codes into the deck's sources through the one table of register fields and pin formats (`model/codes.hpp`: Gray PI code, sign-and-magnitude trims, two's-complement E), and the whole lane then runs with them. The model bench (`benches/model.sh`) runs the same measurements and trains at +200 and -200 ppm, with 10^7 checked bits after each lock.

The clock loop's timing vote comes from a fourth slicer per phase at zero threshold, the error slicer's twin with its own trim. On every UI decided 0 after an outer level its sign reads h1 - h0, which crosses zero where h0 = h1, so the vote restores the phase from both sides of the eye, on both phases and in every cycle from the first LOCK on. A partial-response Mueller-Muller vote on the error samples was compared with it on the model and reached RUN at no corner (`runs/clock_vote.md`). The zero slicers are in the logic and the model, which gives them the error slicer's measured figures; their circuits are not built yet (`signoff/pending`).

## Registers

The register port runs on clk500: set `reg_addr` and `reg_wdata` with `reg_write` high for one cycle to write, and `reg_rdata` shows the register at `reg_addr` one cycle later. `rtl/registers.md` gives every field, the training sequence and the fail causes.

| Address | Name | Access | Reset value | Holds |
|---|---|---|---|---|
| 0x00 | CONTROL | read and write | 0x0000_0000 | run, rule-based check, clear counts |
| 0x01 | STATUS | read only | 0x0000_0000 | state, fail cause, locked, retried, settled, seeded |
| 0x02 | CTLE | read and write | 0x0000_0003 | CTLE peaking code |
| 0x03 | TIMEOUTS | read and write | 0x0004_4020 | CAL, LOCK and CHECK time-outs |
| 0x04 | CAL | read and write | 0x0000_2040 | trim step length and settling |
| 0x05 | LEVEL | read and write | 0x1018_0080 | E block length, discarded cycles, coarse pairs |
| 0x06 | LEVEL_INIT | read and write | 0x0000_0020 | starting E+ and E- |
| 0x07 | MM | read and write | 0x00F8_2025 | clock loop gains, lock dwell, bias |
| 0x08 | PI_INIT | read and write | 0x0000_0000 | starting PI code |
| 0x09 | MM_LOCK | read and write | 0x00F8_0027 | clock loop gains and bias in the first LOCK |
| 0x0A | SCAN | read and write | 0x0004_C004 | eye scan start, cell length, base row, checker and rule terms |
| 0x0B | SCAN_STATUS | read only | 0x0000_0000 | scan busy, row ready, row index |
| 0x0C to 0x0F | SCAN_CELLS_0 to 3 | read only | 0x0000_0000 | the scan's row, eight 4-bit log counts a word |
| 0x10 | PRBS_ERRORS | read only | 0x0000_0000 | checker errors in RUN |
| 0x11 | PRBS_BITS | read only | 0x0000_0000 | checker bits in RUN |
| 0x12 | RULE_VIOLATIONS | read only | 0x0000_0000 | +H next to -H in RUN |
| 0x13 | LEVELS | read only | 0x0000_0000 | E+, E-, D, common trim |
| 0x14 | TRIMS_EVEN | read only | 0x0000_0000 | even slicers' trims, zero slicer included |
| 0x15 | TRIMS_ODD | read only | 0x0000_0000 | odd slicers' trims, zero slicer included |
| 0x16 | PHASE | read only | 0x0000_0000 | phase register to 2^-20 code |
| 0x17 | FREQ | read only | 0x0000_0000 | integral path |

## Project layout

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block, and the phase slice and lane top above them |
| `channel/` | the channel model and the bench's far end |
| `benches/` | ngspice decks, the block characterisation, the lane's and model's command benches, and the configurations of the long regression (`long.toml`) and the crossed corners (`crossed.toml`) |
| `rtl/` | the logic, one SystemVerilog module a file, and its register map |
| `flow/` | the stock OpenROAD flow's settings and constraints for the logic, its bench and the constraint check |
| `tb/` | the Icarus reset test, Verilator unit tests and the logic bench around the model |
| `model/` | the C++ link model, the register and pin table, and its tools |
| `meas/` | C++ measurement code and its command-line tools |
| `tests/` | measurement and model tests (`cases/` holds inputs the project writes, `fixtures/` and `faults/` are kept for outside files and planted faults) |
| `signoff/` | the sign-off configuration that CI runs (`lane.toml`), the cells and simulator settings that every configuration shares, the locked limits and the pending list |
| `doc/` | design review, design failures and plots |
| `runs/` | recorded runs, each with the command that made it |

## Circuit conventions

Every device gives its junction areas and perimeters from its fin count, with the 27 nm fin pitch and a 36 nm source and drain length, written once at the top of each block. Resistors scale with `rfac` and capacitors with `cfac`. Every local net carries 0.15 fF and every long net 0.2 fF/um of its estimated length, both scaled by `cfac` and `wire`.

## References

The design follows two documents, cited by title and section: S. S. Walklin, *Multilevel Signaling for Increasing the Capacity of High-Speed Optical Communication Systems* (doctoral thesis, University of Alberta, 1997), sections 2.4 and 2.4.2 (duobinary signalling, precoding and decoding) and 7.3.1.2 (the lowpass duobinary filter with its cutoff near a quarter of the bit rate); and a doctoral dissertation on signal-integrity enhancement circuits for wired and wireless communication systems, chapter 2 (dispersion and its electronic compensation). Channels are the project's own models, and no compliance with a standard is claimed.
