# Logic runs

These runs were made on the RTL in `rtl/` with Verilator 5.046, Icarus Verilog 13.0 and Yosys 0.69. None of them bears on an analog corner. The logic bench runs the C++ link model with `tests/cases/synthetic.params`, which no circuit produced, with 1 mV of noise and 0.5 ps of jitter, and its lock cases also on `tests/cases/model_tt.params` and `tests/cases/model_ff.params`, the block figures of the model bench at 637493d (schematic). The figures below are for the clock loop with the zero-slicer vote (`runs/clock_vote.md`).

## Figures

| Figure | Value | Command |
|---|---|---|
| Verilator lint warnings on `rx_top` with `-Wall` | 0 | `make logic-lint` |
| Icarus build of every RTL and testbench file | accepted | `bash tb/reset.sh`, and `iverilog -g2012` on `tb/prbs_pair.sv` |
| Unknown output bits 64 clk2g cycles after reset, of 106 | 0 | `signoff sim signoff/lane.toml reset -j 1` |
| Verilator unit tests | 9 passed, 0 failed (PRBS7 pair); 40 passed, 0 failed (sequencer); 12 passed, 0 failed (clock loop) | `make logic-test` |
| Logic bench on the model | 28 failures in 54 cases: the 22 cases on the synthetic pulses pass, and 28 of the 32 lock cases on the tt and ff pulses are listed misses | `signoff sim signoff/lane.toml logic -j 1` (about 23 CPU seconds) |
| Generic cells after `synth -top rx_top` | 5,626 (5,544 before the zero-slicer vote) | `make logic-synth` |
| Cells mapped to the ASAP7 RVT TT libraries, an estimate | 4,892 (4,938 before the zero-slicer vote) | Yosys `synth`, `dfflegalize`, `dfflibmap` and `abc` on the ORFS asap7 Liberty files, not the flow (command below) |

The reset test was checked against a planted fault: with the phase register of `mm_cdr` reset to an unknown value, it reports `unknown_outputs = 6` (the Gray PI code).

## Logic bench cases

| Case | Result on the synthetic parameters |
|---|---|
| Lock from PI codes 0, 8, ..., 56 at +200 ppm, then 200,032 bits | RUN every time, 0 errors |
| Lock from PI codes 0, 8, ..., 56 at -200 ppm, then 200,032 bits | RUN every time, 0 errors |
| odd_lo offset of -66.5 mV against a trim reach of 46.5 mV | FAIL with cause 12 (odd_lo at its end stop) |
| CTLE offset of +9 mV and -9 mV | RUN, 0 errors, E+ 41 and E- -42 (midpoint -2.0 mV) both, common trim +4 and -8 |
| E at lock, +200 ppm, 200 reads over 20,000 cycles | E+ 41 to 42, E- -42 to -41 |
| LOCK time-out of 1024 cycles | retry walks 16 codes one a cycle, FAIL with cause 2, no step above one code |
| 7 data bits flipped over three 2 GHz words in RUN | 7 errors counted |

## Lock cases on the tt and ff pulses

The same lock cases run on the tt and ff parameter files, named with the corner (`tt_lock_plus_08` and so on). A case passes when training reaches RUN and 200,032 bits then carry no error, as on the synthetic pulses. The figures are from `signoff sim signoff/lane.toml logic -j 1`.

| Cases | Reach RUN | Pass | Errors in 200,032 bits |
|---|---|---|---|
| tt, +200 ppm, from PI codes 0, 8, ..., 56 | 8 of 8 | 0 | 3 to 7 |
| tt, -200 ppm | 8 of 8 | 4 (from codes 0, 8, 48 and 56) | 0 to 6 |
| ff, +200 ppm | 8 of 8 | 0 | 37 to 48 |
| ff, -200 ppm | 8 of 8 | 0 | 30 to 37 |

With the tracking gains that stood before (`kp` 3, `ki` 0) the loop reached RUN in every tt case and in 11 of the 16 ff cases (the others ended in FAIL with cause 3), with 4 to 11 errors at tt and 88 to 105 at ff. The errors come from the pulses, not the loop: with neighbours quiet the model counts no error at either corner (`runs/clock_vote.md`).

## Clock loop on the tt blocks (before the zero-slicer vote)

Two more parameter files were used, both from the model.params that `signoff sim signoff/lane.toml blocks --corner tt` writes (`build/signoff/lane.sim.blocks/spec/blocks/tt/model.params`, schematic). The first is `tests/cases/synthetic.params` with its four victim pulses replaced by the tt pulses (resampled from 1.25 ps to 5 ps), every other entry unchanged. The second is that model.params whole. Each was run with `build/bin/logic_bench --params FILE`.

| Parameters | Clock loop | Failures in 22 cases |
|---|---|---|
| synthetic | Mueller-Muller vote only (MM = 0x00FC_2014) | 0 |
| synthetic | zero-level vote after the first LOCK (defaults) | 0 |
| synthetic with the tt pulses | Mueller-Muller vote only (MM = 0x00FC_2014) | 20 |
| synthetic with the tt pulses | zero-level vote after the first LOCK (defaults) | 0 |
| tt model.params | zero-level vote after the first LOCK (defaults) | 19 |

With the Mueller-Muller vote alone, none of the 16 lock cases on the tt pulses reached RUN with error-free data. On that pulse the precursor one UI ahead of the duobinary sampling point is 0.1 mV, and it stays at zero for every earlier phase, so the mean vote is 0.00 to 0.03 across the whole open eye and rises only where decisions start to fail. A negative bias then puts the lock point on the eye's late edge or beyond it. The zero-level vote crosses zero inside the eye with a slope of about 0.3 a code (+0.44 at PI code 12, -0.15 at code 14 on the tt model.params), which is why it was added.

On the whole tt model.params the loop reaches RUN in 11 of the 16 lock cases but counts 144 to 214 errors in 200,032 bits. The model itself limits this. With fixed codes (D 22, E 44, CTLE 3, trims 0, 1 mV noise, 0.5 ps jitter, neighbours switching) and 2 x 10^6 bits a code, only PI codes 14 and 15 are free of errors, and codes 13 and 16 give 17 and 7. The interpolator's measured curve in that file has steps of up to 5.96 ps and one of -0.77 ps, so a code a cycle at 200 ppm moves the sampling instant across most of that window.

## Midpoint of the levels

Since the model's noise generator changed, the case ctle_offset_minus_3sigma read E+ 41 and E- -43 (midpoint -4 mV), one code beyond its bound of one. The levels sat low at every offset: at 0 mV (case e_peak_to_peak) E+ read 41 to 42 and E- -43 to -42.

The cause is in level_adapt. The DAC takes the top bits of each tracked level, so a level that dithers across a code boundary applies, on average, half a code less than its tracked value. The common step summed the two tracked values, so the common trim settled where the applied levels' midpoint is half a code below zero. One code now comes off the sum (`fraction_sum` and `code_sum` in rtl/level_adapt.sv). The case's bound of one code on E+ + E- holds for a centred midpoint, since each level dithers between two codes, so the bound was not changed.

The bench was run with `build/bin/logic_bench --params tests/cases/synthetic.params --seed N` at several seeds of the model's noise, before (rtl/ at 889a81a) and after the change. The table gives E+ and E- of the two offset cases and the failures of 22.

| Seed | +9 mV before | -9 mV before | Failures before | +9 mV after | -9 mV after | Failures after |
|---|---|---|---|---|---|---|
| default (0x67797265) | 41, -42 | 41, -43 | 1 | 42, -42 | 41, -42 | 0 |
| 1 | 42, -42 | 41, -43 | 1 | 42, -42 | 42, -42 | 0 |
| 2 | 42, -42 | 41, -42 | 0 | 42, -42 | 42, -42 | 0 |
| 3 | 42, -42 | 41, -43 | 1 | 42, -42 | 42, -42 | 0 |
| 4 | 42, -42 | 42, -43 | 0 | 42, -42 | 42, -42 | 0 |
| 5 | 41, -42 | 41, -42 | 0 | 42, -42 | 41, -42 | 0 |
| 6 | 42, -42 | 42, -43 | 0 | 41, -42 | 41, -42 | 0 |
| 7 | | | | 42, -42 | 42, -42 | 0 |
| 8 | | | | 42, -42 | 42, -42 | 0 |

The columns after the change are the level fix alone (f0d7857). With the clock loop's new bias defaults as well (runs/model.md), `signoff sim signoff/lane.toml logic --corner tt` reads 0 failures in 22 cases, E+ 42 and E- -42 at both offsets, and 7.3 CPU seconds (the bench before the change took 7.2). `signoff sim signoff/lane.toml reset --corner tt` reads 0 unknown outputs (0.9 CPU seconds).

A version that summed the DAC codes themselves cost 15 cells instead of 51, but the sampled codes dither the common trim, and e_peak_to_peak missed at seed 4 (E+ 41 to 43).

## Cell estimate

The ASAP7 estimate is made with the command below, from a folder holding the Liberty files of `/opt/orfs/flow/platforms/asap7/lib/NLDM` (SIMPLE, AO, OA and INVBUF RVT TT, unpacked, and SEQ RVT TT). It reads 4,887 cells on rtl/ at 889a81a and 4,938 now. The 51 cells are the level fix's carry between the fraction and code sums; the new reset values of MM and MM_LOCK cost none.

    yosys -p "read_slang rtl/rx_pkg.sv rtl/deser2g.sv rtl/prbs7_gen.sv rtl/prbs7_chk.sv rtl/offset_cal.sv \
        rtl/level_adapt.sv rtl/mm_cdr.sv rtl/sequencer.sv rtl/regs.sv rtl/rx_top.sv --top rx_top; synth -top rx_top; \
        dfflegalize -cell \$_DFF_P_ 01 -cell \$_DFF_PN0_ 01 -cell \$_DFF_PN1_ 01; dfflibmap -liberty SEQ.lib; \
        abc -liberty SIMPLE.lib -liberty AO.lib -liberty OA.lib -liberty INVBUF.lib -liberty SEQ.lib; opt_clean; stat"
