# Logic runs

These runs were made on the RTL in `rtl/` with Verilator 5.046, Icarus Verilog 13.0 and Yosys 0.69. None of them bears on an analog corner. The logic bench runs the C++ link model with `tests/cases/synthetic.params`, which no circuit produced, with 1 mV of noise and 0.5 ps of jitter.

## Figures

| Figure | Value | Command |
|---|---|---|
| Verilator lint warnings on `rx_top` with `-Wall` | 0 | `make logic-lint` |
| Icarus build of every RTL and testbench file | accepted | `bash tb/reset.sh`, and `iverilog -g2012` on `tb/prbs_pair.sv` |
| Unknown output bits 64 clk2g cycles after reset, of 94 | 0 | `signoff sim signoff/lane.toml reset --corner tt` |
| Verilator unit tests | 9 passed, 0 failed (PRBS7 pair); 39 passed, 0 failed (sequencer) | `make logic-test` |
| Logic bench on the model | 0 failures in 22 cases | `signoff sim signoff/lane.toml logic --corner tt` (17 s on one core) |
| Generic cells after `synth -top rx_top` | 5,365 | `make logic-synth` |
| Cells mapped to the ASAP7 RVT TT libraries, an estimate | 4,704 | Yosys `synth`, `dfflegalize`, `dfflibmap` and `abc` on the ORFS asap7 Liberty files, not the flow |

The reset test was checked against a planted fault: with the phase register of `mm_cdr` reset to an unknown value, it reports `unknown_outputs = 6` (the Gray PI code).

## Logic bench cases

| Case | Result on the synthetic parameters |
|---|---|
| Lock from PI codes 0, 8, ..., 56 at +200 ppm, then 200,032 bits | RUN every time, 0 errors; PI code 12 to 13 or 45 at the end |
| Lock from PI codes 0, 8, ..., 56 at -200 ppm, then 200,032 bits | RUN every time, 0 errors; PI code 20 or 52 to 53 at the end |
| odd_lo offset of -66.5 mV against a trim reach of 46.5 mV | FAIL with cause 12 (odd_lo at its end stop) |
| CTLE offset of +9 mV and -9 mV | RUN, 0 errors, E+ 41 and E- -42 (midpoint -2 mV), common trim +4 and -7 |
| E at lock, +200 ppm, 200 reads over 20,000 cycles | E+ 41 to 42, E- -43 to -42 |
| LOCK time-out of 1024 cycles | retry walks 16 codes one a cycle, FAIL with cause 2, no step above one code |
| 7 data bits flipped over three 2 GHz words in RUN | 7 errors counted |

## Clock loop on the tt pulse

The same bench was run with `tests/cases/synthetic.params` whose four victim pulses were replaced by the tt pulses of `signoff sim signoff/lane.toml blocks --corner tt` (resampled from 1.25 ps to 5 ps), every other entry unchanged. It gave 20 failures in 22 cases: none of the 16 lock cases reached RUN with error-free data, and only the calibration failure and the time-out cases passed.

The cause is the vote itself. On that pulse the precursor one UI ahead of the duobinary sampling point is 0.1 mV, and it stays at zero for every earlier phase, so the mean vote is zero across the whole open eye (PI codes 6 to 14 in the synthetic clock curve) and rises only where decisions start to fail. A bias then places the lock point on the eye's late edge, and the loop has no restoring force from the early side. On the synthetic pulse the mean vote rises while the decisions are still correct (PI codes 16 to 28), so the bias finds a lock point inside the eye.
