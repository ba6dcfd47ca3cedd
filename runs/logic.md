# Logic runs

These runs were made on the RTL in `rtl/` with Verilator 5.046, Icarus Verilog 13.0 and Yosys 0.69. None of them bears on an analog corner.

| Figure | Value | Command |
|---|---|---|
| Verilator lint warnings on `rx_top` with `-Wall` | 0 | `make logic-lint` |
| Unknown output bits 64 clk2g cycles after reset, of 94 | 0 | `signoff sim signoff/lane.toml reset --corner tt` |
| Verilator unit tests | 9 passed, 0 failed (PRBS7 pair); 38 passed, 0 failed (sequencer) | `make logic-test` |
| Generic cells after `synth -top rx_top` | see below | `make logic-synth` |

The reset test was checked against a planted fault: with the phase register of `mm_cdr` reset to an unknown value, it reports `unknown_outputs = 6` (the Gray PI code).
