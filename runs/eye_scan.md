# Eye scan

The eye scan (`rtl/eye_scan.sv`, registers in `rtl/registers.md`) maps the eye at the error slicer in RUN, one row of 32 cells at a time. For each cell it holds the clock loop's votes while the learned frequency keeps turning the phase, steps its own offset to the cell's PI code one code a cycle (never in a cycle in which the loop's code moves), counts disagreeing UIs over `scan_cycles` cycles of 16 UIs, steps the offset back, and lets the loop track for 64 cycles before the next cell. The votes are held for `scan_cycles` + 8 cycles a cell and the offset's walks out and back, near 240 cycles with the default of 192. The checker and rule-violation counts pause while the votes are held. After 32 cells the scan waits at zero offset, with the loop tracking, until the row is read, then steps E by one code.

These runs were made on the RTL at this record's commit with Verilator 5.046, Icarus Verilog 13.0, Yosys 0.69 and gnuplot 5. Model figures come from the C++ link model with the Verilated logic inside, on block figures measured on the schematic. None of them is from a transistor run of the lane.

## Logic

| Figure | Value | Command |
|---|---|---|
| Verilator lint warnings on `rx_top` with `-Wall` | 0 | `make logic-lint` |
| Verilator unit tests | 10 passed (PRBS7 pair), 52 passed (sequencer, 12 of them on the scan and its registers), 12 passed (clock loop), 0 failed | `make logic-test` |
| Unknown bits 64 clk2g cycles after reset, 106 pins and the six scan registers read in turn | 0 | `bash tb/reset.sh` |
| Generic cells after `synth -top rx_top` | 6,762 (5,626 before the scan) | `make logic-synth` |
| Cells mapped to the ASAP7 RVT TT libraries, an estimate | 5,715 (4,892 before the scan), against 6,000 | `make logic-asap7` |
| `eye_scan` alone, same mapping | 752 | the same Yosys script with `--top eye_scan` on `rtl/rx_pkg.sv rtl/eye_scan.sv` |

The scan adds 823 ASAP7 cells, more than the 600 to 700 that the architecture expected. Its row of 128 bits takes a clock gated by a latch, because asap7 has no enable flip-flop: a 128-bit row with an enable mux and asynchronous reset maps to 512 cells, with the gated clock to 130. The cells count UIs 0 to 15 of each word, as the level loop does, which saved about 140 cells against all 32. The four row words in the register port's read mux cost about 120 cells.

The ASAP7 estimate is `make logic-asap7`, the command of `runs/logic.md` run on the Liberty files of the ORFS asap7 platform, with two latch types allowed in `dfflegalize`. Without them Yosys stops on the gated clock's latch. The estimate moves with the form of the source: two equivalent ways of writing the slew step in `mm_cdr` read 5,758 and 5,762 cells. Icarus notes that `mm_cdr`'s combinational block is sensitive to every bit of `code_distance`, which does not change what it computes.

The reset test was checked against a planted fault: with the row words read whether or not a row is complete, it reports `unknown_outputs = 32`.

## Logic bench cases

`signoff sim signoff/lane.toml logic --corner tt -j 1 --out build/signoff/scan_logic` ran 57 cases with 28 failures in 69 CPU seconds, against about 23 CPU seconds for the 54 cases before the scan (`runs/logic.md`, not rerun on this build). Most of the difference is the slow reader's 1.9 × 10^6 cycles. The 28 failures are the lock cases on the tt and ff pulses listed in `runs/logic.md`, and the three scan cases pass. They run on `tests/cases/synthetic.params` with 1 mV of noise and 0.5 ps of jitter.

| Case | What it does | Result |
|---|---|---|
| scan_slow_reader | +200 ppm, PRBS7 with the checker's reference, the reader waits 50,000 clk500 cycles (100 µs) before each row, then 200,032 bits are checked | 32 rows in 1,897,578 cycles, 0 errors counted during the scan, 0 errors in 200,032 bits after it, still in RUN |
| scan_prbs15_traffic | −200 ppm, the victim sends precoded PRBS15, training checks the duobinary rule, the scan runs with neither the checker nor the rule term | 32 rows, eye 0.562 UI wide, 0 rule violations in 20,000 cycles after it |
| scan_code_steps | +200 ppm, the PI code at the pins at every clk500 edge during a whole scan | 77,380 steps in 297,578 cycles, none larger than one code |

scan_code_steps was checked against a planted fault: with the offset stepped in every cycle, regardless of the loop's code, it reads a largest step of 2 codes and misses.

## Model

Each 10^7-bit run at ±200 ppm holds one scan once half its bits are counted. The run at +200 ppm maps the upper eye and the one at −200 ppm the lower eye, with 32 rows centred on half of E+ or E−, 192 cycles a cell, the checker's bits as the reference and the rule term off. The bits that the logic counts inside the scan's span (between cells and while rows wait) lengthen the run, so that the bits counted outside the scan reach 10^7. The model's own checker and error estimate skip the whole scan.

The scan's eye width is the clean run of cells through the centre column at the row where that run is widest (`meas/eye_scan.cpp`), and `eyescan_width_ui` is the narrower of the two eyes. `eyescan_width_error_pct` compares it with `model_eye_width_ui`, the noiseless eye on 400 bits of the lane's pattern that the model prints today. The long-run eye (`long_eye_width_ui`) is not in this build.

| Corner | Source | Scan width, upper / lower (UI) | eyescan_width_ui | model_eye_width_ui | eyescan_width_error_pct | Errors + / − | Bits + / − (logic) |
|---|---|---|---|---|---|---|---|
| tt | `signoff sim signoff/lane.toml model --corner tt -j 1 --out build/signoff/scan_tt` | 0.156 / 0.219 | 0.156 | 0.474 | 67.1 | 312 / 197 | 12,251,392 / 12,251,680 |
| ss | `make eye-scan-plot` (`tests/cases/model_ss.params`) | 0.313 / 0.406 | 0.313 | 0.622 | 49.8 | 0 / 0 | 12,252,128 / 12,251,072 |
| ss_cold | `build/bin/model --params P --no-lane --scan-maps cur_ss_cold` | 0.344 / 0.344 | 0.344 | 0.614 | 44.0 | 0 / 0 | 12,252,224 / 12,252,160 |
| ff | the same with P at ff | 0.156 / 0.094 | 0.094 | 0.339 | 72.4 | 3,177 / 2,133 | 12,252,448 / 12,251,840 |

P is `/work/scratch/model_base/spec/model/C/model.params`, the block figures of the model bench at 637493d for corner C. The model bench's row eyescan_agreement misses at tt with 67.07% against 20%. The other corners were not run through the bench. At ff the model's own checker counts 2,401 and 1,393 errors outside the scans, against 2,349 and 1,453 without a scan in `runs/clock_vote.md`.

At tt the bench's other model rows read as below. The logic's counts include the 2.25 × 10^6 bits counted inside each scan's span, and the reference counts skip the whole scan.

| Figure | + 200 ppm | −200 ppm |
|---|---|---|
| errors counted by the logic | 312 | 197 |
| bits counted by the logic | 12,251,392 | 12,251,680 |
| bits inside the scan's span | 2,251,328 | 2,251,616 |
| errors and bits of the model's own checker, outside the scan | 300 in 10,000,345 | 143 in 10,000,345 |
| errors without the scan, same build (`--no-scan`) | 292 in 10,000,064 | 149 in 10,000,064 |

No slip followed either scan: a slip would leave the free-running checker at about half errors.

### CPU cost

| Run | CPU seconds | Command |
|---|---|---|
| model step at tt, without the scan | 13.1 | `build/bin/model --params tests/cases/model_tt.params --no-lane --no-scan` |
| model step at tt, with the scan | 19.4 | `build/bin/model --params tests/cases/model_tt.params --no-lane` |
| model bench at tt, block characterisation included | 528.8 | `signoff sim signoff/lane.toml model --corner tt -j 1 --out build/signoff/scan_tt` |
| `make eye-scan-plot`, tt and ss | 42.8 | |

The two scans add 6.3 CPU seconds to the model step at tt (297,578 clk500 cycles each), 48% of the step and 1.2% of the bench.

### Why the scan reads narrower than the model's eye

The scan counts over 3,072 UIs a cell with noise, jitter, the neighbours' crosstalk and the interpolator's bends, and labels each sample with the symbol sent, while `model_eye_width_ui` is noiseless over 400 bits. The runs below separate the causes at tt, each `build/bin/model --params tests/cases/model_tt.params --no-lane --bits 2000000` with the options named.

| Run | eyescan_width_ui | model_eye_width_ui | eyescan_width_error_pct |
|---|---|---|---|
| as measured | 0.156 | 0.474 | 67.1 |
| `--noise-mv 0 --jitter-ps 0` | 0.156 | 0.474 | 67.1 |
| `--straight-pi` | 0.219 | 0.474 | 53.9 |
| `--quiet-neighbours` | 0.594 | 0.782 | 24.0 |
| all three | 0.719 | 0.782 | 8.0 |

With the neighbours quiet, a straight interpolator and no noise, the scan reads within 8% of the model's eye, so the chain from the slicers through the scan's cells to the width agrees with the model. The gap at tt is the neighbours' crosstalk, whose worst patterns a 400-bit eye rarely holds. On 4,000 noiseless bits the model's own eye at tt is 0.307 UI wide and on 16,000 bits 0.290 UI (`runs/model.md` at 74098ce). The interpolator's bends take about another 0.06 UI as the loop walks its code at 200 ppm. Noise and jitter take less than one column.

Cells read at the data slicers' own threshold also see the data slicers, which move with the scan's offset. On PRBS7 the checker's bits are therefore the reference, and the rule term stays off, so that the cells count the error slicer against the symbols sent.

## Plot

`doc/plots/eye_scan.png` shows the four maps of tt and ss, written by `make eye-scan-plot` (model runs on `tests/cases/model_tt.params` and `tests/cases/model_ss.params`, then `doc/plots/eye_scan.gp`). Each cell is drawn at its PI offset from the loop's code and its E code, and its colour is the bit length of its count.

## Not run

The lane bench, the flow and `signoff run` were not run. The gated clock of the scan's row has not been through the OpenROAD flow, which is not built yet. The model bench with the scan ran at tt only, and ss, ss_cold and ff only through the model tool.
