# gyre-duo datasheet

gyre-duo is a 16 Gb/s duobinary receive slice for the host-facing electrical input of an optical module's retimer. It is designed on the ASAP7 predictive FinFET kit with low-threshold devices (nmos_lvt, pmos_lvt) at 0.7 V. The far end sends precoded NRZ, and the host channel together with one CTLE stage shapes each pulse into the duobinary 1+D response. The slicers therefore see three levels (-H, 0 and +H, where H is the outer level). Two data slicers at +D and -D, with D half the outer level, and their XOR decode every bit on its own, so a wrong decision never propagates. Sampling is half rate, with an even and an odd phase at 8 GHz. A 1:4 demultiplexer on each stream hands the logic 24 bits and a 2 GHz clock, and the logic turns them into 32-bit words at 500 MHz, calibrates the slicers, adapts the outer level and recovers the clock.

The design is pre-layout. Every transistor figure in this datasheet comes from the schematic with estimated wire loads, and every other figure from the C++ link model, the logic or the channel model. No figure is extracted, because no analog layout is drawn on ASAP7.

| Property | Value |
|---|---|
| Data rate | 16 Gb/s, UI 62.5 ps |
| Line code at the far end | precoded NRZ, p(k) = b(k) xor p(k-1) |
| Decisions | three levels, half rate, two data slicers and one error slicer a phase, and a zero slicer a phase in the logic and model |
| Outputs of the analog lane | data, hi and err, 8 bits each at 2 GHz, and clk2g |
| Outputs of the logic | 32-bit words at 500 MHz and a register port |
| Interpolator | 64 codes per 8 GHz period, 1.95 ps a code |
| Supply | 0.7 V +-5 % (vdd and vddc) |
| Temperature | -40 to 125 °C |
| Frequency offset of the far end | +-200 ppm, trained on the model |
| Energy | at most 0.8 pJ/bit at tt (specification), see [Energy by block](#energy-by-block) |

## Block diagram

```
far end -- channel --> pad+ESD -> term -> CTLE -+-> even: hi lo err [zero] -> XOR --+
(bench)   (3 pairs)                  ^          +-> odd:  hi lo err [zero] -> XOR --+
                                 vcm, bias   thr_dac (+-D, E)   trim_dac a slicer   |
I,Q 8 GHz (bench) -> pi -> cml2cmos -> clkbuf (ck0, ck180) -> slicers              |
iref (bench) -> bias      +-> div2: 4 GHz I, Q -> div2: 2 GHz (clk2g)              |
                                   demux 1:4 a stream <-----------------------------+
                                                 | data, hi, err [, zero] 8 bits each, clk2g
                          rx_top: deser2g -> words at 500 MHz, sequencer, regs,
                          PRBS7, offset_cal, level_adapt, mm_cdr, eye_scan -> codes
```

The parts in brackets (a zero-threshold slicer a phase with its trim and demultiplexer) are in the logic and the link model but not yet in the circuits. The eye scan (eye_scan) is part of the logic.

The front end (pads, termination, bias, CTLE and threshold DAC) runs from vdd. The clocked domain (interpolator, converter, clock buffers, slicers, decoders, dividers and demultiplexers) runs from its own pin vddc. Each slicer is a StrongARM latch with a signal pair and a reference pair, an SR latch behind it and its own trim DAC on its integrating nodes. The threshold DAC holds D and E on R-2R ladders, with a common-mode loop that keeps their midpoint at the CTLE's output common mode. The interpolator is current mode, with a quadrant select and a 16-unit thermometer weight, and it retimes its code on a clock taken from its own output. The logic is synthesisable SystemVerilog (`rtl/`).

## Pins

### Lane top (`circuits/lane.sp`, subcircuit `lane`)

The static code pins take CMOS levels (0 V or vdd), and the logic's code outputs drive them as the logic top's table shows.

| Pin | Direction | Function |
|---|---|---|
| rxp, rxn | input | Differential data from the channel, AC coupled outside the IP. Each pin has a 150 fF pad, ESD clamps to both rails and 50 Ω to the internal common mode. |
| ip, in, qp, qn | input | Quadrature 8 GHz clocks, Q a quarter period after I, CML with a 0.3 V swing below vddc |
| iref | input | Reference current, 20 µA sourced into the pin from vdd. It biases the CTLE and the interpolator. |
| pk1, pk0 | input | CTLE peaking code, 0 to 3 |
| cal | input | High steers the CTLE's tails into a matched dummy pair, so its output sits at zero differential at its normal common mode |
| d5 to d0 | input | Data threshold D, unsigned, 4 mV differential a code. The data slicers trip at +D and -D. |
| e6 to e0 | input | Error threshold E, two's complement (-64 to +63), 4 mV differential a code |
| teh5 to teh0, tel5 to tel0, tee5 to tee0 | input | Trims of the even phase's upper, lower and error slicers, sign and magnitude (-31 to +31), bit 5 set for a negative trim |
| toh5 to toh0, tol5 to tol0, toe5 to toe0 | input | Trims of the odd phase's slicers, as for the even phase |
| c5 to c0 | input | Interpolator code, Gray coded, 64 codes per 8 GHz period |
| data7 to data0 | output | Decoded bits at 2 GHz. Bit 0 is the earliest. The even phase gives bits 0, 2, 4 and 6 and the odd phase bits 1, 3, 5 and 7. |
| hi7 to hi0 | output | Upper data slicer's decisions (above +D), in the order of data |
| err7 to err0 | output | Error slicer's decisions (above E), in the order of data |
| clk2g | output | 2 GHz word clock. The logic captures the outputs on its rising edge. |
| vdd | supply | Front end, 0.7 V |
| vddc | supply | Clocked domain, 0.7 V |
| vss | ground | |

The zero-threshold slicers are not in `circuits/lane.sp` yet. Until they are built, the lane has no zero output and no zero trims, and the lane bench applies every other code that the logic trains on the model.

### Logic top (`rtl/rx_top.sv`, module `rx_top`)

| Port | Width | Direction | Function |
|---|---|---|---|
| clk2g | 1 | input | 2 GHz word clock from the lane |
| rst_n | 1 | input | Asynchronous reset, active low |
| data_in, hi_in, err_in | 8 each | input | The lane's data, hi and err outputs |
| zero_in | 8 | input | Zero slicers' decisions, in the order of data (no lane output drives it yet) |
| clk500 | 1 | output | 500 MHz logic clock, clk2g divided by four |
| reg_write | 1 | input | Register write strobe, one clk500 cycle |
| reg_addr | 8 | input | Register address |
| reg_wdata | 32 | input | Register write data |
| reg_rdata | 32 | output | Register read data, one clk500 cycle after the address |
| pi_gray | 6 | output | Interpolator code, Gray, to c5 to c0 |
| d_code | 6 | output | D, to d5 to d0 |
| e_code | 7 | output | E, two's complement, to e6 to e0 |
| trim_even_hi, trim_even_lo, trim_even_err | 6 each | output | Even trims, sign and magnitude, to teh, tel and tee |
| trim_odd_hi, trim_odd_lo, trim_odd_err | 6 each | output | Odd trims, to toh, tol and toe |
| trim_even_zero, trim_odd_zero | 6 each | output | Zero slicers' trims (no lane input takes them yet) |
| ctle_pk | 2 | output | CTLE peaking code, to pk1 and pk0 |
| ctle_cal | 1 | output | CTLE calibration, to cal |
| state | 3 | output | Sequencer state, as in STATUS |

Every output is driven from a flip-flop on clk500, one cycle after the register or loop value that it shows. The logic converts its two's-complement fields to the pin formats itself (`rtl/rx_pkg.sv`), and the link model and the lane bench use the one table in `model/codes.hpp` for the same conversion.

## Operating conditions

| Condition | Value |
|---|---|
| vdd, vddc | 0.7 V +-5 % (0.665 to 0.735 V) |
| Temperature | -40 to 125 °C |
| Reference current | 20 µA into iref |
| Clocks | I and Q at 8 GHz, 90° apart, CML 0.3 V swing below vddc, 50 Ω per side, 20 ps edges. Q lags I by a quarter period (31.25 ps), so a higher code moves the sampling clock later. |
| Outer level H at the slicers | 150 to 200 mV differential |
| Frequency offset of the far end | +-200 ppm |

The design is judged at four corners. Resistors scale with rfac and capacitors with cfac, and every corner sets wire = 1 (the wire-load study uses wire = 2).

| Corner | Process | vdd, vddc | Temperature | rfac | cfac |
|---|---|---|---|---|---|
| tt | tt | 0.700 V | 25 °C | 1.00 | 1.00 |
| ss | ss | 0.665 V | 125 °C | 1.15 | 1.10 |
| ss_cold | ss | 0.665 V | -40 °C | 1.15 | 1.10 |
| ff | ff | 0.735 V | -40 °C | 0.85 | 0.90 |

Mismatch is a threshold offset on every device (DELVTRAND), drawn from a seeded normal with a sigma of 10 mV at one fin, scaled by the inverse square root of the fin count. The offset bench draws eight dies of six slicers, 48 slicers a corner.

The benches drive the lane as follows. The far end is a driver of 600 mVppd, 50 Ω per side, with 20 ps edges (10 to 90 %), sending PRBS7 on the victim. The channel is the project's own model of host stripline and module connector: three differential pairs (neighbour, victim, neighbour), each conductor an RLGC ladder with skin-effect and dielectric loss, a connector section that couples each neighbour to the victim, and the module's AC coupling of 100 nF per conductor. Its SDD21 is -14.01 dB at 8 GHz and its far-end crosstalk peaks at 5.00 % of the neighbours' 600 mV swing (`make channel`, `runs/block_benches.md`). The neighbours send PRBS15 from their own seeds, with edges aligned to the victim's, which puts their crosstalk at the sampling instant. No compliance with a standard is claimed.

Only short runs are simulated on transistors, so a transistor error count (given with its bit count) proves no low error rate. ngspice's devices are silent in transient, so the transistor eye has no device noise. The link model adds 1 mV rms of noise at each slicer input and 0.5 ps rms of jitter on each sampling edge, and its error rate is an estimate.

## Bringing the lane up

1. Bring vdd up with the reference current and let the front end reach its DC state. The 100 nF input coupling would hold a wrong common mode for microseconds after a ramp, so the benches start the front end at its DC state. A ramp of vdd has not been simulated.
2. Ramp vddc from 0 V. The benches ramp it over 100 ps, with the clock drivers following it, which gives every latch and divider a defined start without shunt resistors. Slower ramps have not been simulated.
3. Hold rst_n low, release it, and wait at least 10 clk2g cycles before the first register write.
4. Write the CTLE code and any register that you want to differ from its reset value. Training does not choose the CTLE code. The lane bench picks it from the model's long-run eye at each code, as firmware would, and code 2 was picked at tt in the run of the results table.
5. Set `run` in CONTROL.
6. Poll STATUS until `state` reads RUN (4) or FAIL (5). In FAIL, `cause` tells you why.
7. In RUN, write `clear_counts` and read PRBS_ERRORS and PRBS_BITS, or RULE_VIOLATIONS for traffic other than PRBS7.

Clearing `run` returns the sequencer to RESET from any state. Setting it again starts a new training with a fresh calibration.

### How training works

The sequencer steps through the states below and stops in RUN or FAIL.

| State | Code | What happens | Leaves for |
|---|---|---|---|
| RESET | 0 | Codes are held at zero, and the PI code walks to `pi_init`. | CAL when `run` is set |
| CAL | 1 | `ctle_cal` is set with D = 0 and E = 0, and each of the eight slicers' trims is stepped in turn until its decisions change side. | LOCK, or FAIL on an end stop or the CAL time-out |
| LOCK | 2 | The level loop and the clock loop run. The integral path starts once the levels have settled. | CHECK after `lock_dwell`, or a retry on the LOCK time-out |
| CHECK | 3 | The PRBS7 checker seeds itself and must see 256 error-free words in a row. | RUN, or a retry on the CHECK time-out |
| RUN | 4 | The loops keep tracking, and the checker and the rule-violation counter count. | RESET when `run` is cleared |
| FAIL | 5 | Every code is frozen, and the cause is in STATUS. | RESET when `run` is cleared |

On the first LOCK or CHECK time-out the sequencer retries LOCK once. It walks the PI code 16 codes later, one code a cycle, clears the integral path and restarts the level loop's settling count. A second time-out ends in FAIL. With `check_rules` set, CHECK counts words without a duobinary rule violation (+H next to -H) instead of error-free PRBS7 words.

Calibration takes one decision a word from each slicer (UI 0 for the even phase and UI 1 for the odd phase), in the order of the fail causes. At each step it waits `settle_cycles` and sums `step_words` decisions as +1 for a one and -1 for a zero. The first sum sets the direction, and the slicer is done at the first step whose sum has the other sign. A slicer that would have to step past -31 or +31 ends calibration in FAIL.

The level loop alternates E between E+ (votes on UIs decided +H) and E- (votes on UIs decided -H) in blocks of `block_cycles`, and ignores the first `discard_cycles` of every block. The default of 24 cycles (48 ns) is more than five times the 6 ns that the thr bench allows for the time constant of E's step. Each vote moves the tracked level by 1/16 code for the first `settle_pairs` block pairs and by 1/256 code after that, and the levels count as settled after twice `settle_pairs` pairs. From then on 1/16 of E+ + E- is added at the end of every pair to a common trim that moves all eight trims, which removes the common offset of the CTLE and slicers. D is (E+ - E-)/4, rounded.

The clock loop takes its votes from the zero slicers, one a phase at threshold 0. A UI decided 0 after an outer level holds h1 - h0 times the sign of that level, so the zero slicer tells whether the sampling instant is early (h1 > h0) or late. The mean vote is zero where the two cursors are equal. The vote restores the phase from both sides of the eye, is counted in every cycle on both phases (about 8 votes a cycle on PRBS7) and does not depend on E. Late votes minus early votes drive a second-order loop (proportional path 2^kp / 16384 code and integral path 2^ki x 2^-20 code a cycle, each for 1/16 vote). The phase register keeps 2^-20 code, and the PI code moves at most one code a cycle. The first LOCK uses the large MM_LOCK gains, which hold the phase against 200 ppm while the integral path learns the frequency, and the retry, CHECK and RUN use the MM gains. The bias counts only in cycles without any vote, where it walks the phase until votes appear, and it does not move the lock point. 200 ppm is 0.20 code a 500 MHz cycle.

### How the benches choose the lane's codes

Every code that the transistor lane runs with comes from the logic trained on the link model at the same corner. The lane bench (`benches/lane.sh`) first measures the corner's own blocks (`benches/characterise.sh`): the pulse responses of the victim and both neighbours at the slicer inputs for each CTLE code, the CTLE's and slicers' offsets, the trim curves, the slicers' sensitivity and sampling instants, the threshold DAC's curves and the time constant of E's step, and the 64-code interpolator curve against the bench's I clock. The model then trains rx_top from RESET at 0 ppm on the lane's own symbols and time base. It picks the CTLE code from its eye at each code and writes it before `run`. The PI code is the phase register averaged over 256 reads after 20,000 cycles in RUN, and D, E and the trims are what the logic drives then. `build/bin/lane_sources` turns these into the deck's sources through the table in `model/codes.hpp`. The model bench (`benches/model.sh`) makes the same measurements and trains at +200 and -200 ppm, with 10^7 checked bits after each lock.

### Fail causes

| Cause | Meaning |
|---|---|
| 0 | none |
| 1 | CAL time-out |
| 2 | LOCK time-out after the retry |
| 3 | CHECK time-out after the retry |
| 8 + n | trim of slicer n at its end stop, n = 0 even_hi, 1 even_lo, 2 even_err, 3 odd_hi, 4 odd_lo, 5 odd_err, 6 even_zero, 7 odd_zero |

## Eye scan

The eye scan maps the eye at the error slicer in RUN while the link keeps carrying data. It counts one row of 32 cells at a time. A row holds E at one DAC code and steps the sampling phase over one UI, from 16 PI codes before the clock loop's code to 15 after it, so column 16 is the loop's own phase. Row r sets E to `scan_base` + r, at most +63.

1. Write SCAN with `scan_start` set and the other fields as you want them, and keep the fields unchanged until the scan ends.
2. Poll SCAN_STATUS until `scan_ready` is set.
3. Read SCAN_CELLS_0 to SCAN_CELLS_3. Cell 8n + i is in bits 4i + 3 to 4i of SCAN_CELLS_n.
4. Write SCAN with `scan_next` set. The scan steps E by one code and counts the next row. After the 32nd row E returns to the level loop.

For each cell the clock loop first tracks at its own code for 64 cycles. Its votes are then held and the scan's offset steps to the cell's column one code a cycle, while the learned frequency keeps turning the phase. After 4 cycles the cell counts for `scan_cycles` cycles on UIs 0 to 15 of every word, and the offset then steps back to zero. The votes are held for at most `scan_cycles` + 40 cycles a cell (232 by default), which keeps the frequency path's drift under half a code. The offset never steps in a cycle in which the loop's code moves, so the PI code at the pins moves at most one code a cycle. The PRBS7 checker and the rule-violation counter pause while the votes are held and keep running free, so a bit slip shows up as errors after the cell. While a row waits to be read, the loop tracks and the counts go on. If the sequencer leaves RUN, the scan takes its offset back one code a cycle and stops.

A UI counts in a cell when the error slicer disagrees with the data decision at that E. For E >= 0 the error slicer agrees when it reads above E on exactly the UIs decided +H, and for E < 0 when it reads above E on exactly the UIs not decided -H. With `scan_rules` set, a UI that breaks the duobinary rule also counts, and with `scan_checker` set, so does a UI that the PRBS7 checker finds wrong. Keep `scan_checker` clear on traffic other than PRBS7. At the row where E equals the data threshold the two slicers agree, so that row shows only the rule and checker terms. A cell holds the bit length of its count: 0 for none and n for 2^(n-1) to 2^n - 1 UIs. Neighbouring columns are one PI code (1.95 ps) apart, so the empty cells of a row give the eye's width at that row's E, and the counts along a row form its bathtub.

The bathtub read from the scan's map belongs in `doc/plots/eye_scan.png`. It has not been made yet, and the row that compares the scan's eye width with the model's (eyescan_agreement) is open.

## Registers

The register port runs on clk500. To write, set `reg_addr` and `reg_wdata` with `reg_write` high for one cycle. To read, set `reg_addr`, and `reg_rdata` shows the register one cycle later. Every address holds one 32-bit register. Bits not listed read as zero and ignore writes, and addresses not listed read as zero. Signed fields are two's complement.

| Address | Name | Access | Reset value |
|---|---|---|---|
| 0x00 | CONTROL | read and write | 0x0000_0000 |
| 0x01 | STATUS | read only | 0x0000_0000 |
| 0x02 | CTLE | read and write | 0x0000_0003 |
| 0x03 | TIMEOUTS | read and write | 0x0004_4020 |
| 0x04 | CAL | read and write | 0x0000_2040 |
| 0x05 | LEVEL | read and write | 0x1018_0080 |
| 0x06 | LEVEL_INIT | read and write | 0x0000_0020 |
| 0x07 | MM | read and write | 0x00F8_2025 |
| 0x08 | PI_INIT | read and write | 0x0000_0000 |
| 0x09 | MM_LOCK | read and write | 0x00F8_0027 |
| 0x0A | SCAN | read and write | 0x0004_C004 |
| 0x0B | SCAN_STATUS | read only | 0x0000_0000 |
| 0x0C to 0x0F | SCAN_CELLS_0 to SCAN_CELLS_3 | read only | 0x0000_0000 |
| 0x10 | PRBS_ERRORS | read only | 0x0000_0000 |
| 0x11 | PRBS_BITS | read only | 0x0000_0000 |
| 0x12 | RULE_VIOLATIONS | read only | 0x0000_0000 |
| 0x13 | LEVELS | read only | 0x0000_0000 |
| 0x14 | TRIMS_EVEN | read only | 0x0000_0000 |
| 0x15 | TRIMS_ODD | read only | 0x0000_0000 |
| 0x16 | PHASE | read only | 0x0000_0000 |
| 0x17 | FREQ | read only | 0x0000_0000 |

| Register | Bits | Field | Meaning (reset value) |
|---|---|---|---|
| CONTROL | 0 | `run` | starts training from RESET; clearing it returns to RESET |
| CONTROL | 1 | `check_rules` | CHECK uses duobinary rule violations instead of the PRBS7 checker |
| CONTROL | 2 | `clear_counts` | writing 1 clears PRBS_ERRORS, PRBS_BITS and RULE_VIOLATIONS; reads as 0 |
| STATUS | 2:0 | `state` | sequencer state |
| STATUS | 7:4 | `cause` | fail cause |
| STATUS | 8 | `locked` | state is RUN |
| STATUS | 9 | `retried` | the one retry of LOCK has been used |
| STATUS | 10 | `settled` | the level loop has settled |
| STATUS | 11 | `seeded` | the PRBS7 checker is seeded |
| CTLE | 1:0 | `ctle_pk` | CTLE peaking code (3) |
| TIMEOUTS | 7:0 | `cal_timeout` | CAL time-out in units of 1024 cycles (32) |
| TIMEOUTS | 15:8 | `lock_timeout` | LOCK time-out in units of 1024 cycles (64) |
| TIMEOUTS | 23:16 | `check_timeout` | CHECK time-out in units of 1024 cycles (4) |
| CAL | 7:0 | `step_words` | decisions summed at each trim step (64) |
| CAL | 15:8 | `settle_cycles` | cycles waited after each trim step (32) |
| LEVEL | 11:0 | `block_cycles` | length of each E+ or E- block in cycles (128) |
| LEVEL | 23:16 | `discard_cycles` | cycles of votes discarded after each swap (24) |
| LEVEL | 31:24 | `settle_pairs` | block pairs in the coarse step, and half the pairs before the levels count as settled (16) |
| LEVEL_INIT | 5:0 | `e_init` | E+ starts at +`e_init` and E- at -`e_init` when LOCK is entered (32) |
| MM | 2:0 | `kp` | proportional gain exponent after the first LOCK (5) |
| MM | 6:4 | `ki` | integral gain exponent after the first LOCK (2) |
| MM | 15:8 | `lock_dwell` | cycles of the integral path before CHECK, in units of 256 (32) |
| MM | 23:16 | `mm_bias` | signed bias in 1/16 vote after the first LOCK, added in cycles without a vote; positive moves the phase earlier (-8) |
| PI_INIT | 5:0 | `pi_init` | binary PI code that training starts from (0) |
| MM_LOCK | 2:0 | `kp_lock` | proportional gain exponent in the first LOCK (7) |
| MM_LOCK | 6:4 | `ki_lock` | integral gain exponent in the first LOCK (2) |
| MM_LOCK | 23:16 | `bias_lock` | signed bias in the first LOCK, in cycles without a vote (-8) |
| SCAN | 0 | `scan_start` | writing 1 in RUN starts a scan; reads as 0 |
| SCAN | 1 | `scan_next` | writing 1 releases a ready row and steps E; reads as 0 |
| SCAN | 2 | `scan_rules` | duobinary rule violations count in the cells (1) |
| SCAN | 3 | `scan_checker` | PRBS7 checker errors count in the cells, for PRBS7 traffic only (0) |
| SCAN | 15:8 | `scan_cycles` | cycles counted a cell, 16 UIs a cycle, 0 for 256 (192) |
| SCAN | 22:16 | `scan_base` | signed E code of row 0 (4) |
| SCAN_STATUS | 0 | `scan_busy` | a scan is running |
| SCAN_STATUS | 1 | `scan_ready` | the row is complete and waits to be read |
| SCAN_STATUS | 12:8 | `scan_row` | row being counted or waiting, 0 to 31 |
| SCAN_CELLS_n | 4i + 3:4i | cell 8n + i | bit length of the cell's count, column 8n + i; zero until the first row is complete |
| PRBS_ERRORS | 31:0 | `prbs_errors` | bit errors counted in RUN, saturating |
| PRBS_BITS | 31:0 | `prbs_bits` | bits checked in RUN, saturating |
| RULE_VIOLATIONS | 15:0 | `rule_violations` | UIs at +H next to -H counted in RUN, saturating |
| LEVELS | 6:0 | `e_plus` | signed E+ DAC code |
| LEVELS | 14:8 | `e_minus` | signed E- DAC code |
| LEVELS | 21:16 | `d` | D DAC code |
| LEVELS | 29:24 | `common_trim` | signed common trim added to every slicer |
| TRIMS_EVEN | 5:0, 13:8, 21:16, 29:24 | `even_hi`, `even_lo`, `even_err`, `even_zero` | signed trims as applied, common part included |
| TRIMS_ODD | 5:0, 13:8, 21:16, 29:24 | `odd_hi`, `odd_lo`, `odd_err`, `odd_zero` | signed trims as applied, common part included |
| PHASE | 25:0 | `phase` | phase register, binary PI code in bits 25:20 and fraction in 2^-20 code in bits 19:0 |
| FREQ | 19:0 | `freq` | signed integral path in 2^-20 code a cycle |

The PRBS7 and rule-violation counts are cleared on entry to RUN and by `clear_counts`, and count only in RUN, apart from the eye scan's cells. During an eye scan the PI pins carry the loop's code plus the scan's offset and the E pins carry the row's code, while PHASE keeps showing the loop's own phase.

## Results

Every row of the specification (`signoff/lane.limits.toml`) and of the project's own rows is listed by corner. "schematic" means transistors with estimated wire loads, "model" the link model with the Verilated logic on block figures measured at the same corner, "model against schematic" the model's eye width compared with the transistor lane's, and "routed logic" the flow's routed database. The crosstalk row reads "schematic" from its locked wording, but its figure comes from the model's long-run eye on the transistor pulse responses. A cell is empty where the row does not cover that corner, and "not held" marks a figure printed at a corner where its row does not hold.

The sign-off run in CI covers the lane, model, block and logic benches. In that run 20 of 36 gating items passed, and the 16 that failed are the open rows below, 12 of them the locked rows of the long regression, which CI does not run.

Table: figures of the CI sign-off run of round 8 (`runs/signoff_ci_round8.md`), printed by `ci_table --measured` from that run's values.

| Row | Source | Figure | tt | ss | ss_cold | ff | Limit |
|---|---|---|---|---|---|---|---|
| prbs_errors_tt | schematic | lane.errors | 0 | | | | at most 0 errors, at tt |
| prbs_bits_tt | schematic | lane.bits | 128 | | | | at least 127 bits, at tt |
| prbs_errors | schematic | lane.errors | 0 | 0 | 0 | 0 | at most 0 errors |
| prbs_bits | schematic | lane.bits | 128 | 136 | 128 | 136 | at least 127 bits |
| eye_height | schematic | lane.eye_height_mv | | 101 | 118.1 | | at least 30 mV, at ss, ss_cold |
| eye_width | schematic | lane.eye_width_ui | | 0.6588 | 0.6925 | | at least 0.25 UI, at ss, ss_cold |
| energy | schematic | lane.energy_pj_per_bit | 0.1277 | | | | at most 0.8 pJ/bit, at tt |
| model_agreement | model against schematic | lane.model_eye_width_error_pct | 0.18 | 4.77 | 4.77 | 1.51 | at most 20 % |
| xtalk_loss (stretch) | schematic | lane.xtalk_height_loss_pct | 77.95 (missed) | 93.75 (missed) | 80.18 (missed) | 82.86 (missed) | at most 40 % |
| ctle_peaking | schematic | ctle.peaking_db | | 5.969 | 7.164 | | at least 4 dB, at ss, ss_cold |
| return_loss | schematic | rl.min_db | 13.02 | 11.41 | 11.39 | 14.04 | at least 10 dB |
| model_lock_plus | model | model.ppm_plus_locked | 1 | 1 | 1 | 1 | at least 1 flag |
| model_errors_plus | model | model.ppm_plus_errors | 0 | 0 | 0 | 184 (missed) | at most 0 errors |
| model_bits_plus | model | model.ppm_plus_bits | 1.225e+07 | 1.225e+07 | 1.225e+07 | 1.225e+07 | at least 1e+07 bits |
| model_lock_minus | model | model.ppm_minus_locked | 1 | 1 | 1 | 1 | at least 1 flag |
| model_errors_minus | model | model.ppm_minus_errors | 0 | 0 | 0 | 139 (missed) | at most 0 errors |
| model_bits_minus | model | model.ppm_minus_bits | 1.225e+07 | 1.225e+07 | 1.225e+07 | 1.225e+07 | at least 1e+07 bits |
| model_ppm | model | model.freq_offset_ppm | 200 | 200 | 200 | 200 | at least 200 ppm |
| eyescan_agreement | model | model.eyescan_width_error_pct | 33.94 (missed) | 34.77 (missed) | 25.87 (missed) | 50.04 (missed) | at most 20 % |
| ber (stretch) | model | model.ber_exponent | 44.94 | 25.06 | 76.57 | 4.85 (missed) | at least 12 -log10 |
| logic_bench | logic RTL | logic.failures | 28 (missed) | | | | at most 0 failures, at tt |
| logic_cases | logic RTL | logic.cases | 57 | | | | at least 6 cases, at tt |
| reset_unknowns | logic RTL in Icarus | reset.unknown_outputs | 0 | | | | at most 0 outputs, at tt |
| thr_cm | schematic | thr.cm_difference_mv | 0.5242 | 1.582 | 0.1087 | 1.942 | at most 10 mV |
| thr_d_step (stretch) | schematic | thr.d_step_mv | 4 | 3.8 | 3.8 | 4.2 | 3.6 to 4.4 mV |
| thr_e_step (stretch) | schematic | thr.e_step_mv | 4 | 3.795 | 3.801 | 4.203 | 3.6 to 4.4 mV |
| thr_e_tau (stretch) | schematic | thr.e_tau_ns | 2.788 | 3.522 | 3.519 | 2.141 | at most 6 ns |
| thr_power | schematic | thr.dac_power_uw | 38.19 | 31.05 | 30.41 | 48.48 | at most 100 uW |
| trim_centre | model | model.trim_largest_code | 2 | | | | at most 4 codes, at tt |

The interpolator, decision-path, mismatch and flow benches run in the long regression (`make long`, `benches/long.toml`).

Table: figures of the long regression at commit a7c436b (`runs/long.md`), which has this round's circuits except the trim's 1 Gohm gate keepers (they move both trim gates by about 50 uV).

| Row | Source | Figure | tt | ss | ss_cold | ff | Limit |
|---|---|---|---|---|---|---|---|
| offset_trimmed | schematic | offset.trimmed_max_mv | 10.42 (missed) | 12.8 (missed) | 11.43 (missed) | 14.84 (missed) | at most 10 mV |
| offset_samples | schematic | offset.samples | 48 | 48 | 48 | 48 | at least 48 slicers |
| offset_untrimmed (stretch) | schematic | offset.untrimmed_max_mv | 33.88 | 35.4 | 32.3 | 46.33 | reported mV |
| pi_monotonic | schematic | pi.min_step_ps | 1.175 (not held) | 1.199 | 1.221 | 0.7033 (not held) | at least 0 ps, at ss, ss_cold |
| pi_max_step | schematic | pi.max_step_ps | 3.146 (not held) | 3.582 | 3.07 | 3.949 (not held) | at most 4 ps, at ss, ss_cold |
| pi_codes | schematic | pi.codes | 64 (not held) | 64 | 64 | 64 (not held) | at least 64 codes, at ss, ss_cold |
| pi_glitch | schematic | pi.min_pulse_ps | 60.27 | 58.75 | 59.65 | 60.86 | at least 45 ps |
| pi_inl | schematic | pi.inl_ps | 2.299 (missed) | 1.729 (missed) | 1.409 (missed) | 3.649 (missed) | at most 1 ps |
| decision_bit_setup | schematic | decision.bit_setup_ps | 33.12 | 25.17 | 29.24 | 39.87 | at least 15 ps |
| decision_bit_hold | schematic | decision.bit_hold_ps | 33.75 | 19.45 | 24.54 | 41.81 | at least 15 ps |
| decision_hi_setup | schematic | decision.hi_setup_ps | 47.67 | 41.4 | 43.36 | 47.54 | at least 15 ps |
| decision_hi_hold | schematic | decision.hi_hold_ps | 47.46 | 34.83 | 43.2 | 52.61 | at least 15 ps |
| decision_capture | schematic | decision.capture_errors | 0 | 0 | 0 | 0 | at most 0 errors |
| decision_slicer_tq | schematic | decision.slicer_tq_ps | 28.56 (not held) | 43.74 | 39.18 | 21.95 (not held) | at most 45 ps, at ss, ss_cold |
| decision_err_setup (stretch) | schematic | decision.err_setup_ps | 38.77 | 28.77 | 35.28 | 44.82 | at least 15 ps |
| decision_err_hold (stretch) | schematic | decision.err_hold_ps | 46.39 | 33.3 | 41.11 | 51.28 | at least 15 ps |
| decision_err_window (stretch) | schematic | decision.err_settle_ps | 91.53 | 109.6 | 101.5 | 83.06 | reported ps |
| offset_trim_range_plus | schematic | offset.trim_range_plus_mv | 51.04 | 55.8 | 51.04 | 45.85 | at least 40 mV |
| offset_trim_range_minus | schematic | offset.trim_range_minus_mv | 52.6 | 56.51 | 51.52 | 49.57 | at least 40 mV |
| offset_trim_step | schematic | offset.trim_step_max_mv | 2.887 | 2.742 | 2.398 | 2.389 | at most 3 mV |

Table: the flow bench's figures at tt on the routed logic, from the long regression at commit 66ebd3d, which `runs/flow.md` also records; the logic and the flow scripts have not changed since.

| Row | Figure | Value | Limit |
|---|---|---|---|
| flow_drc | flow.drc_errors | 0 | at most 0 violations |
| setup_slow | flow.setup_slack_slow_ps | 53.09 | at least 0 ps |
| hold_slow | flow.hold_slack_slow_ps | 20.41 | at least 0 ps |
| setup_fast | flow.setup_slack_fast_ps | 61.84 | at least 0 ps |
| hold_fast | flow.hold_slack_fast_ps | 7.8 | at least 0 ps |
| flow_derate | flow.derate_pct | 5 | at least 5 % |
| (cell count) | flow.cell_count | 7,680 | 6,000 in the plan |

The lane's compared bits are 128 at tt and ss_cold and 136 at ss and ff. The eye_height and eye_width rows give the largest opening over the lane run's 128 to 136 bits (victim PRBS7 from seed 0x22, neighbours PRBS15 from 0x1234 and 0x4321). The specification's eye rows are judged on the lane run. An eye over so few bits depends on which neighbour bits fall in it, so longer traffic closes it further, down to the long-run eye, the worst case over every pattern, which misses 30 mV and 0.25 UI at ss and ss_cold (6.3 mV and 0.066 UI at ss and 24.8 mV and 0.163 UI at ss_cold, model on the transistor pulse responses, same run). Each of the model's runs at +-200 ppm holds one eye scan in its middle, so the checker counts 1.225 x 10^7 bits, of which 10^7 lie outside the scan. The estimated error rate (ber) assumes 1 mV rms of noise at each slicer input and 0.5 ps rms of jitter on each sampling edge. The trained codes at tt were CTLE 2, PI 19, D 22 and E 43. The routed logic holds 7,680 cells, over the plan's 6,000.

## Energy by block

The lane draws 2.04 mW at tt from vdd and vddc with the reference current, 0.128 pJ/bit at 16 Gb/s, against the specification's 0.8 pJ/bit (schematic, lane bench, CI run of round 8, `runs/signoff_ci_round8.md`). At the other corners it draws 0.112 pJ/bit at ss, 0.106 pJ/bit at ss_cold and 0.146 pJ/bit at ff in the same run. The blocks below come from their own benches at tt (schematic, `runs/energy.md`), each with its own supply and its estimated loads. The rest is the lane less those blocks.

| Block | Power at tt (mW) | Bench | Budget at tt (mW) |
|---|---|---|---|
| CTLE | 0.623 | ctle | 0.9 |
| Threshold DAC, D 20 and E +40, common-mode loop included | 0.038 | thr | 0.2 with the trims, bias and vcm |
| Interpolator with its input buffers and the 20 µA reference | 0.530 | pi | 1.5 |
| cml2cmos | 0.040 | pi | 1.5 with the clock buffers |
| Clock buffers | 0.162 | pi | |
| The rest: slicers and trims, decoders, dividers, demultiplexers, bias, termination | 0.647 | lane less the above | 2.1 (slicers 1.2, XOR and demux 0.6, dividers 0.3) |
| Lane | 2.04 (0.128 pJ/bit) | lane, CI run of round 8 | 6.2 (0.39 pJ/bit) |

Because the rest is taken by difference, it also carries the difference between the block benches' loads and the lane's. The pi bench counts the reference current, which the lane counts once at vdd. Every block lies within its budget.

## Wire loads doubled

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

## Plots

The text under each plot names its source, the command that makes it and the commit that it was made at. None of them comes from the run of the results table, except where it says so.

![Lane eye at tt](plots/lane_eye.png)

The eye at the slicer inputs at tt, neighbours switching (schematic, `make lane` then `make plots`). It was last made at commit a6af5bb, before this round's circuit changes, so its opening differs from the eye rows above.

![Channel loss](plots/channel_loss.png)

The channel's SDD21 on the victim pair (channel model, `make channel`). It was made at commit 39d4419, and the channel has not changed since.

![Training trace](plots/training.png)

Training at tt with the far end 200 ppm fast (model with the Verilated logic on `tests/cases/model_tt.params`, `make training-plot`). It shows E+, E- and D settling and the unwrapped phase turning against the offset, with the zero-slicer vote of this round.

![Wire-load margins](plots/wire_margin.png)

The margin of each binding row at its worst corner at wire = 1 and wire = 2 (schematic, `make wire2` with wire = 2 at commit 485937d, `runs/wire_load.md`), from the run described under [Wire loads doubled](#wire-loads-doubled).

![Eye-scan maps](plots/eye_scan.png)

The eye scan's margin maps in the middle of the 10^7-bit runs, upper eye at +200 ppm and lower eye at -200 ppm, at tt and ss (model with the Verilated logic on the model bench's parameter files of those corners, `make eye-scan-plot`, `runs/eye_scan.md`). Each cell is the log count of the UIs in which the error slicer disagreed with the checker's bits over 3,072 UI. A white cell read no disagreement, so the white region is the eye that the scan sees over long runs with the neighbours switching.

![Routed logic](plots/flow.png)

The logic placed and routed by the stock OpenROAD flow for ASAP7 (routed logic, the flow bench of the CI run of round 6 at commit 151f19e, drawn by `flow/plot.tcl` from that run's final database; `make flow-plot` draws it from `build/flow`). It holds 8,374 cells with no DRC violation.

## Open rows

A row that is not met, and every part not built yet, stands in `signoff/pending` with its reason. In the terms of this datasheet they are as follows.

| Row or part | Where it stands | Reason |
|---|---|---|
| model_errors_plus, model_errors_minus | 0 errors in 10^7 bits at tt, ss and ss_cold; 184 and 139 at ff (model, CI run of round 8) | The CTLE's pole sits near 7.5 GHz at ff, so the gain still rises 1.4 dB to 8 GHz there, and the interpolator bends 3.65 ps. Single runs of the same circuits before the trim's gate keepers counted 3 to 16 at ff, so the error-free window there is a few PI steps wide. |
| pi_inl (long regression) | the interpolator bends 1.41 to 3.65 ps from its straight line against 1 ps | Three attempts at a weight law matched to the mixer's waveform failed with the code stepped (`runs/pi.md`). The decode turns units on and off in opposite orders in even and odd quadrants, so only equal weights serve every quadrant. |
| offset_trimmed (long regression) | 10.4 to 14.8 mV against 10 mV | One drawn die's two error slicers trip 40 mV apart in span at +-E and share E+ and E-, so no trim centres both (design review finding 55). Without that die the worst is 6.8 to 7.5 mV. |
| eyescan_agreement | the scan's width is 26 to 50 % narrower than the model's own 400-bit eye | The scan counts 3,072 UI a cell with noise, jitter and the neighbours, which the short eye misses. With quiet neighbours, a straight interpolator curve and no noise the two agree within 8 % (`runs/eye_scan.md`). |
| logic_bench | 28 of 57 cases are listed misses | Every miss is a lock case on the tt or ff pulses of round 7 that reaches RUN and then counts errors, for the reasons under model_errors. |
| Zero slicers | in the logic, the model and the CTLE's loads, not in the lane's circuits | The lane's transistor deck runs with six slicers, and the model gives the zero slicers the error slicer's figures. |
| Long-regression rows | not judged in CI | The locked rows of the interpolator, mismatch and flow benches stand in `signoff/pending` with the figures of `runs/long.md` and `runs/flow.md`. |
| xtalk_loss (stretch) | 77.9 to 93.7 % on the long-run eye against 40 % | The neighbours' far-end crosstalk reaches the slicers as a doublet one UI apart that one pole after the peaking shrinks only a little. |
| ber (stretch) | 10^-4.9 at ff against 10^-12 (estimate) | As under model_errors. |
| wire_load_study | see [Wire loads doubled](#wire-loads-doubled) | With doubled wires the decision path's capture fails at the slow corners, and the lane at ss_cold captures wrong words from an open eye. |
| crossed_pi_max_step | 4.118 ps at ss_lowrc (ss, 125 °C, 0.665 V with rfac 0.85 and cfac 0.90) against 4 ps | The converter's delay follows the interpolator's edge amplitude. No locked corner covers this crossing (`runs/crossed_corners.md`). |
| slicer_threshold_gain | thresholds up to 40 mV above E at ff | Six slicers on the shared DAC show a gain of up to 1.18 at ff whose cause is not found (`runs/trim.md`). |
| thr_cm_polarity | no check | The thr bench reads the common-mode loop at operating points only, so a loop with its amplifier's inputs swapped still reads balanced. |
| model_speed | 1.2 to 1.9 million bits a second with the logic in the loop, against 10 million | Measured by `make model-speed` before the zero slicers and the eye scan. |
| Characterisation at ff | trip decks at the edge of a time-step failure | The ff trip rounds rerun at a 2 ps step, and fewer slicers a deck move the trip points by up to 3.2 mV (`runs/blocks.md`). |
| Logic size | 7,680 routed cells against the plan's 6,000 (flow bench, `runs/flow.md`) | The 622 asynchronous-reset flip-flops each need an inverter on asap7, the clock loop's six 32-bit popcounts hold about a third of the logic, and the register read-back multiplexer about 1,000 gates. |
