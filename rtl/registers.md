# Receive logic registers

The register port of `rx_top` runs on clk500. You write a register by setting `reg_addr` and `reg_wdata` with `reg_write` high for one clk500 cycle. Reads need no strobe: `reg_rdata` is registered and shows the register at `reg_addr` one clk500 cycle after the address is set. Every address holds one 32-bit register. Bits not listed read as zero and ignore writes, and addresses not listed read as zero.

Signed fields are two's complement in the registers. The pins use their own formats (Gray PI code, sign-and-magnitude trims), and the conversion is done once, in `rx_pkg`.

## Training

You start training by setting `run` after the other registers are written. The sequencer then moves through the states below and stops in RUN or FAIL. Clearing `run` returns it to RESET from any state, and setting `run` again starts a new training with a fresh calibration.

| State | Code | What happens | Leaves for |
|---|---|---|---|
| RESET | 0 | codes held at zero, PI code walks to `pi_init` | CAL when `run` is set |
| CAL | 1 | `ctle_cal` set, D = 0 and E = 0, each of the eight slicers' trims stepped in turn until its decisions change side | LOCK, or FAIL on an end stop or the CAL time-out |
| LOCK | 2 | level loop and clock loop run; the integral path starts once the levels have settled | CHECK after `lock_dwell`, or a retry on the LOCK time-out |
| CHECK | 3 | the PRBS7 checker seeds itself and must see 256 error-free words in a row | RUN, or a retry on the CHECK time-out |
| RUN | 4 | loops keep tracking; the checker and the rule-violation counter count | RESET when `run` is cleared |
| FAIL | 5 | every code frozen, cause in STATUS | RESET when `run` is cleared |

On the first LOCK or CHECK time-out the sequencer retries LOCK once. It walks the PI code 16 codes later, one code a cycle, and restarts the level loop's settling count before the clock loop runs again. The integral path is cleared while the code walks, so the retry learns the frequency afresh instead of keeping a wrong one. A second time-out ends in FAIL.

With `check_rules` set, CHECK counts words without a duobinary rule violation instead of error-free PRBS7 words, for traffic other than PRBS7.

Calibration takes one decision a word from each slicer (UI 0 for the even phase, UI 1 for the odd phase), in the order of the fail causes below. For each step it waits `settle_cycles`, then sums `step_words` decisions as +1 for a one and -1 for a zero. The first sum sets the direction (a positive sum raises the trim), and the slicer is done at the first step whose sum has the other sign. A slicer that would have to step past -31 or +31 ends calibration in FAIL with that slicer in the cause.

The level loop alternates E between E+ (votes on UIs decided +H) and E- (votes on UIs decided -H) in blocks of `block_cycles`, and ignores the first `discard_cycles` of every block. Each vote moves the tracked level by 1/16 code for the first `settle_pairs` block pairs and by 1/256 code after that. The levels count as settled after twice `settle_pairs` pairs. From then on, at the end of every pair, 1/16 of E+ + E- (in 1/256 code) is added to the common trim, which is added to all eight calibrated trims. D is (E+ - E-)/4, rounded, from the DAC codes. UIs 0 to 15 of every word vote in the level loop, and UIs 1 to 31 in the clock loop.

The clock loop takes its votes from the zero slicers, one a phase at threshold 0 with its own trim. A UI decided 0 after an outer level holds h1 - h0 times the sign of that level, so the zero slicer tells whether the sampling instant is early (h1 > h0) or late, and the mean vote is zero where the two cursors are equal. The vote restores the phase from both sides of the eye, is counted in every cycle on both phases (about 8 votes a cycle on PRBS7), and does not depend on E, so it runs through the level loop's block swaps.

Late votes minus early votes, in 1/16 vote, drive the phase down (earlier) through the proportional path, 2^kp / 16384 code for each 1/16 vote, and through the integral path, 2^ki x 2^-20 code a cycle for each 1/16 vote. The integral path starts once the levels have settled. The phase register keeps 2^-20 code, and its step is limited to just under one code a cycle, so the PI code changes by at most one code a cycle. The first LOCK uses the MM_LOCK gains, whose large proportional gain holds the phase against a 200 ppm offset while the integral path learns the frequency, and the retry, CHECK and RUN use the MM gains. The same vote places the phase throughout.

The bias is added only in cycles that hold no vote at all. This happens when the loop starts where the eye is closed and no UI is decided 0, which would otherwise leave the loop without a restoring force, and the bias then walks the phase until votes appear. It does not move the lock point. The default of -8 moves the phase 1/16 code a cycle with `kp_lock` = 7.

The clock loop has a hold input (`hold` on `mm_cdr`) for the eye scan. While it is high, no vote counts and the integral path stops learning, but the learned frequency keeps turning the phase.

## Eye scan

The eye scan maps the eye at the error slicer in RUN, one row of 32 cells at a time, while the link keeps carrying data. A row holds E at one DAC code and steps the sampling phase over one UI, from 16 PI codes before the clock loop's code to 15 codes after it, so column 16 is the loop's own phase. Row r sets E to `scan_base` + r (held at +63), so 32 rows cover 32 consecutive E codes.

You start a scan by writing SCAN with `scan_start` set and the other fields as you want them. Keep the fields unchanged until the scan ends. For each cell the scan works as follows:

1. The clock loop tracks at its own code for 64 cycles.
2. The votes are held (`hold` on `mm_cdr`) and the offset steps to the cell's column, one code a cycle. The learned frequency keeps turning the phase, and the offset never steps in a cycle in which the loop's code moves, so the PI code at the pins still moves at most one code a cycle.
3. After 4 cycles for the words at the new code to arrive, the cell counts `scan_cycles` cycles on UIs 0 to 15 of every word.
4. The offset steps back to zero, one code a cycle, and 4 more cycles pass before the votes count again.

A cell holds the votes for `scan_cycles` + 8 cycles and the offset's two walks. Each walk is at most 16 codes, and it waits out the cycles in which the loop's code moves, about one in five at 200 ppm, so with the default of 192 the hold stays near 240 cycles, under half a code of the frequency path's drift. The PRBS7 checker and the rule-violation counter pause their counts for the same time and keep running free, so a bit slip shows up as errors after the cell. Between cells and while a row waits, the loop tracks and the counts go on.

A UI counts in a cell when the error slicer disagrees with the reference at that E: for E >= 0 the error slicer must read above E exactly on UIs whose reference is +H, and for E < 0 exactly on UIs whose reference is not -H. The reference is the data decision. With `scan_checker` set it is the PRBS7 checker's own bit instead (level 0 or an outer level), with the sign of an outer level from the slicers, so that the cells count the eye at the error slicer against the symbols sent. The checker's reference is for PRBS7 traffic only, and on other traffic it must stay off. With `scan_rules` set, a UI that breaks the duobinary rule (+H next to -H) also counts. Note that the data slicers move with the scan's offset, since one interpolator clocks every slicer. Without the checker the row where E equals the data threshold therefore reads clean wherever the two slicers agree, and only the rule term shows the data slicers' errors.

A cell holds the bit length of its count: 0 for none, n for 2^(n-1) to 2^n - 1 UIs. After the 32nd cell the row is ready (`scan_ready`), and the scan waits at zero offset with the loop tracking until you write SCAN with `scan_next` set. It then steps E by one code for the next row. After the 32nd row E goes back to the level loop, and its votes restart 32 cycles later. The level loop stands still from the scan's start to that point. If the sequencer leaves RUN, the scan takes its offset back one code a cycle and stops.

SCAN_CELLS_0 to SCAN_CELLS_3 hold the row, eight cells a word, cell 8n + i of SCAN_CELLS_n in bits 4i + 3 to 4i. They read as zero until the first row is complete. The row's flip-flops take a gated clock, because asap7 has no enable flip-flop.

## Register map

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

## Fields

| Register | Bits | Field | Meaning |
|---|---|---|---|
| CONTROL | 0 | `run` | starts training from RESET; clearing it returns to RESET |
| CONTROL | 1 | `check_rules` | CHECK uses duobinary rule violations instead of the PRBS7 checker |
| CONTROL | 2 | `clear_counts` | writing 1 clears PRBS_ERRORS, PRBS_BITS and RULE_VIOLATIONS; reads as 0 |
| STATUS | 2:0 | `state` | sequencer state, as on the `state` pins |
| STATUS | 7:4 | `cause` | fail cause, see below |
| STATUS | 8 | `locked` | state is RUN |
| STATUS | 9 | `retried` | the one retry of LOCK has been used |
| STATUS | 10 | `settled` | the level loop has settled |
| STATUS | 11 | `seeded` | the PRBS7 checker is seeded |
| CTLE | 1:0 | `ctle_pk` | CTLE peaking code, straight to the pins |
| TIMEOUTS | 7:0 | `cal_timeout` | CAL time-out in units of 1024 clk500 cycles (32) |
| TIMEOUTS | 15:8 | `lock_timeout` | LOCK time-out in units of 1024 clk500 cycles (64) |
| TIMEOUTS | 23:16 | `check_timeout` | CHECK time-out in units of 1024 clk500 cycles (4) |
| CAL | 7:0 | `step_words` | decisions summed at each trim step (64) |
| CAL | 15:8 | `settle_cycles` | cycles waited after each trim step (32) |
| LEVEL | 11:0 | `block_cycles` | length of each E+ or E- block in clk500 cycles (128) |
| LEVEL | 23:16 | `discard_cycles` | cycles of votes discarded after each swap (24) |
| LEVEL | 31:24 | `settle_pairs` | block pairs in the coarse step, and half the pairs before the levels count as settled (16) |
| LEVEL_INIT | 5:0 | `e_init` | E+ starts at +`e_init` and E- at -`e_init` codes when LOCK is entered (32) |
| MM | 2:0 | `kp` | proportional gain exponent after the first LOCK (5) |
| MM | 6:4 | `ki` | integral gain exponent after the first LOCK (2) |
| MM | 15:8 | `lock_dwell` | cycles of the integral path before CHECK, in units of 256 (32) |
| MM | 23:16 | `mm_bias` | signed, in 1/16 vote, added after the first LOCK in cycles without a vote; a positive bias moves the phase earlier (-8) |
| PI_INIT | 5:0 | `pi_init` | binary PI code that training starts from |
| MM_LOCK | 2:0 | `kp_lock` | proportional gain exponent in the first LOCK (7) |
| MM_LOCK | 6:4 | `ki_lock` | integral gain exponent in the first LOCK (2) |
| MM_LOCK | 23:16 | `bias_lock` | signed bias in the first LOCK, in cycles without a vote (-8) |
| SCAN | 0 | `scan_start` | writing 1 in RUN starts a scan; reads as 0 |
| SCAN | 1 | `scan_next` | writing 1 releases a ready row and steps E; reads as 0 |
| SCAN | 2 | `scan_rules` | duobinary rule violations count in the cells (1) |
| SCAN | 3 | `scan_checker` | the PRBS7 checker's bits are the cells' reference, for PRBS7 traffic only (0) |
| SCAN | 15:8 | `scan_cycles` | cycles counted a cell, 16 UIs a cycle, 0 for 256 (192) |
| SCAN | 22:16 | `scan_base` | signed E code of row 0 (4) |
| SCAN_STATUS | 0 | `scan_busy` | a scan is running |
| SCAN_STATUS | 1 | `scan_ready` | the row is complete and waits to be read |
| SCAN_STATUS | 12:8 | `scan_row` | row being counted or waiting, 0 to 31 |
| SCAN_CELLS_n | 4i + 3:4i | cell 8n + i | bit length of the cell's count, column 8n + i |
| PRBS_ERRORS | 31:0 | `prbs_errors` | bit errors counted in RUN, saturating |
| PRBS_BITS | 31:0 | `prbs_bits` | bits checked in RUN, saturating |
| RULE_VIOLATIONS | 15:0 | `rule_violations` | UIs at +H next to -H counted in RUN, saturating |
| LEVELS | 6:0 | `e_plus` | signed E+ DAC code |
| LEVELS | 14:8 | `e_minus` | signed E- DAC code |
| LEVELS | 21:16 | `d` | D DAC code |
| LEVELS | 29:24 | `common_trim` | signed common trim added to every slicer |
| TRIMS_EVEN | 5:0, 13:8, 21:16, 29:24 | `even_hi`, `even_lo`, `even_err`, `even_zero` | signed trims as applied, common part included |
| TRIMS_ODD | 5:0, 13:8, 21:16, 29:24 | `odd_hi`, `odd_lo`, `odd_err`, `odd_zero` | signed trims as applied, common part included |
| PHASE | 25:0 | `phase` | phase register, binary PI code in bits 25:20 (the pins carry its Gray code one cycle later) and fraction in 2^-20 code in bits 19:0 |
| FREQ | 19:0 | `freq` | signed integral path in 2^-20 code a cycle (200 ppm is about 0.2 code a cycle) |

The PRBS7 and rule-violation counts are cleared on entry to RUN and by `clear_counts`, and count only in RUN, apart from the eye scan's cells.

## Fail causes

| Cause | Meaning |
|---|---|
| 0 | none |
| 1 | CAL time-out |
| 2 | LOCK time-out after the retry |
| 3 | CHECK time-out after the retry |
| 8 + n | trim of slicer n at its end stop, n = 0 even_hi, 1 even_lo, 2 even_err, 3 odd_hi, 4 odd_lo, 5 odd_err, 6 even_zero, 7 odd_zero |

## Reset

`rst_n` resets all of the logic asynchronously. clk500 stops while `rst_n` is low, and after release the clk500 domain stays in reset over its first clock edge, so the logic also resets in a two-state simulator that starts with `rst_n` low. You must wait at least 10 clk2g cycles after releasing `rst_n` before the first register write.

## Latency

Every pin is driven from a flip-flop on clk500, one cycle after the register or loop value that it shows. During an eye scan the PI pins carry the loop's code plus the scan's offset, and the E pins the row's code, while PHASE keeps showing the loop's own phase. The words that the loops see are the last four 2 GHz words captured before the clk500 rising edge.
