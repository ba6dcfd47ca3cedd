Design review
=============

The plan was reviewed before design work began, by reviewers who had no part in it and who read only the requirements and the plan. They worked concrete cases through it and reported only faults they could show. A second reading of the plan added cases 12 to 16; nothing was simulated for them at the time. Cases 17 to 34 came from the review of the first lane and of the training chain, and cases 35 to 51 from the review of the second lane; the numbers of that review are kept. The table gives each fault, its severity, the fix carried into the design and what covers it. "Pending" names the part that will cover it and stands in ``signoff/pending`` until then.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The AC coupling (100 nF into 50 ohm per side, 10 us) charges to a data level at the operating point when the driver starts on a one; the slicers then see every level shifted by H and three UIs in four decode wrong.
     - serious
     - Every bench driver holds both legs at their common mode through the operating point and the first UI.
     - ``benches/lane.sh`` fails when the victim's mean differential at the pads over the settling bits exceeds 5 mV. The stimulus tool ends the settling window where the precoded symbols balance, and ``tests/test_stimulus.cpp`` checks the hold.
   * - 2
     - One 4 GHz clock for both phases' demuxes leaves 5 to 12 ps of window once the slicer's data-dependent delay is counted.
     - serious
     - div2 gives I and Q at 4 GHz, and the two phases' demuxes take different ones, so each stream has its own 125 ps window. Timing put the even streams on Q (inverted) and the odd streams on I, which places each capture edge about 100 ps after its slicer's clock edge, near the middle of the data window.
     - ``benches/demux_timing.sp`` at tt, ss_cold and ff with the slicer's fastest and slowest outputs; the lane bench at every corner.
   * - 3
     - The CTLE input-pair offset is never trimmed, since cal steers its tails into a dummy pair; the lower threshold then sits off its eye centre by 1.5 times that offset.
     - serious
     - Two-sided level adaptation (E+ and E-), with the common part moving all six trims and D = (E+ - E-)/4.
     - Pending: the offset bench (CTLE drawn with mismatch) and a logic bench case with a 3 sigma CTLE offset.
   * - 4
     - The outer-level loop stepping one code per vote limit-cycles E by about 100 mV.
     - serious
     - Votes add 1/256 code to a fractional register; the DAC takes its top bits; the MM integrator waits for E to settle.
     - Pending: logic bench case on E's peak-to-peak at lock, and the training trace.
   * - 5
     - A PI code change from 31 to 32 switches all six bits; a late bit gives a runt on the sampling clock.
     - serious
     - The code moves one step a cycle, and the PI retimes its code on a clock from its own output.
     - Row pi_glitch in ``benches/pi.sp``.
   * - 6
     - Freezing the loop for an eye scan while the far end runs 200 ppm off slips a bit within about 2,500 UI.
     - serious
     - The scan holds only the loop's votes, for about 240 cycles a cell, while the learned frequency keeps turning the phase; the checker pauses and runs free without a reseed, so a slip would show as errors after the scan.
     - Model rows at +-200 ppm, each 10^7-bit run holding one scan in its middle (``runs/eye_scan.md``).
   * - 7
     - Eye-scan rows 16 mV apart miss the eye's tips, so a 0.25 UI eye reads 0.12 UI.
     - serious
     - E steps one code at a time over 32 rows from a base register.
     - Row eyescan_agreement (pending: the scan reads the eye over 3,072 UI a cell, where the model's own eye holds 400 bits).
   * - 8
     - A full 2,048-bit scan map pushes the logic to about 11,000 cells.
     - serious
     - The scan holds one row of 32 cells and waits for it to be read.
     - Cell count of the logic, 5,715 ASAP7 cells with the scan against 6,000 (``make logic-asap7``, ``runs/eye_scan.md``); the flow bench's cell count.
   * - 9
     - StrongARM plus SR latch overrun the half period for small inputs.
     - serious
     - q settles within 45 ps for 5 mV at the slow corners; the smallest input that settles is the sensitivity given to the model.
     - ``benches/slicer.sp`` at every corner (time to q and sensitivity).
   * - 10
     - The agreement row is finer than the model's PI grid.
     - serious
     - Width from interpolated zero crossings on a 0.25 ps grid; the comparison uses the lane's own patterns and codes with noise and jitter off.
     - Eye tests in ``tests/``; pending: row model_agreement.
   * - 11
     - Neighbours on the victim's bit clock put their crosstalk at the duobinary sampling instant.
     - minor
     - Kept as the stated worst case.
     - Stretch row xtalk_loss, from the lane bench's front-end runs with and without the neighbours.
   * - 12
     - Skewed bits of the binary PI code, retimed on different 8 GHz edges, can select code 63 for a period while stepping from 31 to 32.
     - serious
     - The logic sends the code as Gray code straight from flip-flops; the PI retimes the Gray bits on its own output clock, decodes them and retimes the decoded controls.
     - Row pi_glitch with the code bits skewed by 20 ps across each quadrant boundary.
   * - 13
     - Slicer offset trimmed at zero threshold leaves more than 10 mV at the working thresholds, because the unbalanced pairs have less gm.
     - serious
     - The slicer pairs inp with refp and inn with refn, so both pairs balance at the decision; the offset bench measures the trimmed offset at the working thresholds for H = 150 and 200 mV.
     - Pending: the offset bench at the working thresholds.
   * - 14
     - The 2 GHz interface between the lane and the logic has no timing agreement, so the logic can capture a word while it changes.
     - serious
     - The demuxes launch all 24 bits on clk2g's falling edge; their delay range from clk2g, measured with the real load at each corner, becomes the flow's input delay.
     - ``benches/demux_timing.sp`` (clk2g to output delay range); pending: the flow's input delays.
   * - 15
     - The eye scan waits for the host with the loop frozen; 1 ppm of residual frequency error moves the phase 1.6 UI by the next row.
     - serious
     - The loop is frozen only while a row is counted; while waiting, the offset is removed, E restored and the loop tracks.
     - Logic bench case scan_slow_reader (50,000 cycles between row reads, 0 errors after the scan).
   * - 16
     - The eye scan reads a closed eye on ordinary traffic, because the free-running PRBS7 checker disagrees with half the bits.
     - serious
     - The checker term sits behind a register bit, off for ordinary traffic; with it off, the scan counts error-slicer disagreements and duobinary rule violations.
     - Logic bench case scan_prbs15_traffic (checker and rule terms off).
   * - 17
     - No defined start: at ss the whole lane had no operating point under either solver (node xl.ck0), at ss_cold none (node iref), at ff only under the default solver. Cross-coupled pairs and dynamic flip-flops have no DC state, and 100 Mohm shunts stood in.
     - serious
     - The clocked domain (interpolator, converter, clock buffers, slicers, decoders, dividers, demultiplexers) runs from its own supply pin vddc, which the bench ramps from 0 V over 100 ps. The front end stays on vdd at its DC state. No shunts.
     - The lane deck at all four corners under KLU without shunts or a fallback solver (``runs/lane_cost.md``).
   * - 18
     - Errors with an open eye at ss (24 in 136 bits with a 101.5 mV, 0.676 UI eye): the slicer's q and the XOR's output settle too late for the demultiplexer's capture.
     - serious
     - The decoder has 3-fin input inverters and 4-fin stacks, and the demultiplexer's capture masters 3 fins. The hi and error streams pass through copies of the decoder (lo held low), so all three streams reach their demultiplexers together and share one capture instant.
     - Bench decision (``benches/decision.sh``) with rows decision_bit_setup, decision_bit_hold, decision_hi_setup and decision_hi_hold (at least 15 ps) and decision_capture at every corner (``runs/decision.md``); the lane at ss.
   * - 19
     - The threshold DAC's outputs scaled with vdd while the CTLE's output common mode is vdd less its load drop, so the reference pair ran at another gm than the signal pair (+25.9 mV at ss, -32.1 mV at ff).
     - serious
     - A common-mode loop sets the DAC's outputs around the CTLE's sensed output common mode, within 2 mV at every corner.
     - Row thr_cm of ``signoff/lane.toml`` at every corner (``runs/thr_dac.md``).
   * - 20
     - Interpolator steps of -0.69 and 4.42 ps at ss. The runs traced them to a three-level thermometer decode that missed its capture edge and glitched on carries, and to a common-mode shift a code that the converter's coupling passed on, not to the mixer's tails.
     - serious
     - One-level decode from the Gray bits with complete prime-implicant covers, buffered Gray flops, 6-fin unit switches.
     - Rows pi_monotonic and pi_max_step at ss and ss_cold, pi_glitch at every corner (``runs/pi_settling.md``).
   * - 21
     - The lane cost about 7.5 CPU-seconds a simulated bit (26 CPU-minutes at tt), and CI 117 CPU-minutes.
     - serious
     - The ramped start removes an 80 s operating point, and a 5 ps maximum step halves the time points of the clock and main decks (2 ps for front-end runs, where 5 ps moved the crosstalk figure).
     - ``runs/lane_cost.md`` before and after; CI's CPU time in each closing note.
   * - 22
     - A drifting run picks the lane's PI code: at +-200 ppm the code at lock depends on when lock came.
     - serious
     - A third training at 0 ppm on the lane's own patterns and time base, with the full 64-code PI curve; the code is the phase register averaged over 256 reads.
     - The lane bench at every corner trains at 0 ppm on its own stimulus (``benches/lane.sh``, ``runs/lane_training.md``); row model_agreement.
   * - 23
     - Three code formats (Gray PI, sign-and-magnitude trims, two's-complement E) can be confused between the model, the logic bench and the lane bench.
     - serious
     - One C++ table, ``model/codes.hpp``, turns register fields into pin bits for all three.
     - ``tests/test_codes.cpp``: PI 21, trim -3, E -1 and both ends of every range against hand-written pin patterns.
   * - 24
     - Trims trained on drawn slicers or a drawn CTLE would put the undrawn lane's thresholds up to 20 mV off.
     - serious
     - The lane's training reads the corner's own ``model.params`` from ``benches/characterise.sh`` on the undrawn blocks.
     - The lane rows at every corner; drawn values belong to the offset bench (not built yet).
   * - 25
     - E alternating faster than the DAC settles would run E+ and E- to their ends.
     - serious
     - E alternates in blocks of 128 cycles and 24 cycles of votes are discarded after each swap (at least five time constants at every corner); the model filters E through the measured first-order step.
     - Figure thr.e_tau_ns at every corner (2.1 to 3.5 ns); logic bench case on E's peak-to-peak at lock.
   * - 26
     - The eye scan inside the 10^7-bit runs would stop the data decisions while a row is counted.
     - serious
     - The checker has a pause input and runs free without a reseed.
     - Model rows at +-200 ppm with the scan in each run; the counted bits outside the scan reach 10^7.
   * - 27
     - The Mueller-Muller vote as planned cannot centre the clock on the real pulse: the precursor one UI ahead of the duobinary sampling point is 0.1 mV across the whole open eye at tt, so the mean vote is 0.00 to 0.03 there and a bias puts the lock on the eye's late edge.
     - serious
     - The Mueller-Muller vote is gone. A fourth slicer per phase at zero threshold, the error slicer's twin with its own trim, gives the sign of every UI decided 0 after an outer level, which reads h1 - h0 and crosses zero where h0 = h1 (finding 39).
     - Logic bench lock cases on the synthetic, tt and ff pulses (``runs/logic.md``); model rows at +-200 ppm (``runs/clock_vote.md``).
   * - 28
     - A two-state simulator starts every flip-flop at zero, so a reset derived inside the logic never asserted and training failed at once under Verilator.
     - minor
     - The clk500 domain is held in reset over its first edge and the divider starts at 1.
     - ``make logic-test`` and the model's training.
   * - 29
     - The slicers' thresholds are off the DAC's setting when the reference pair and the signal pair see the CTLE's 444 ohm source: the block measurements read trip points 13 to 21 mV off D and 28 to 38 mV off E at trim 0, with the sign and size changing with corner.
     - serious
     - Two effects were found. The first is repaired: the block characterisation's offsets (-16.7, +16.8 and -35.6 mV at tt) came from its DAC deck, which left out the CTLE whose diode-connected reference sets the bias line ictle. ictle rose to vdd and the DAC's loop settled both pairs' midpoint at 0.4538 V at every code, 48.6 mV below the CTLE's common mode that drives the signal, so the reference pairs ran at a lower gm and the thresholds scaled by about 0.81. The trims trained on those offsets (+11, -13 and +21 codes at tt) moved the lane's thresholds by the same amounts. With the CTLE in the deck the midpoint follows the common mode within 0.5 to 1.9 mV, the offsets at trim 0 read 0.0 to 2.5 mV at every corner and the trained trims lie within 2 codes of zero (``runs/blocks.md``). The second effect stands: the decision bench (six slicers on the DAC with its loop, signal at 0.5 V through 444 ohm) places the upper data and error thresholds above the DAC's outputs by 7.9 and 18.9 mV at tt, 1.5 and 5.8 mV at ss, 5.9 and 14.2 mV at ss_cold and 11.5 and 26.5 mV at ff, a gain of 1.02 to 1.13. A single slicer with the same source resistances and common modes but the DAC replaced by its 25 kohm and 200 fF trips within 0.5 to 4.1 mV at trim 0 at every corner (``runs/trim.md``), so that effect comes from the shared references or the DAC's own loop and not from the slicer alone. Its cause is not found.
     - Model bench, figures block_slicer_offset_* at every corner (``runs/blocks.md``). Pending: the threshold gain among six slicers on the DAC, and the lane at every corner with the newly trained trims.
   * - 30
     - Over 16,000 bits the neighbours take 65% of the eye height at tt (136 to 47 mV) in the model, where the lane's 208-bit pattern shows 39%. Long model runs at +-200 ppm at tt count a few hundred errors in 10^7 bits.
     - serious
     - None yet. The model's thresholds and the interpolator curve's largest steps set the error-free window; see ``runs/model.md``.
     - Rows model_errors_plus and model_errors_minus (pending).
   * - 31
     - The plan gives 200 ppm as 0.20 PI code a cycle and lets the Mueller-Muller vote with a bias acquire, but that vote has no early votes on a causal pulse, so against a slow far end only the bias holds the phase until the integral path starts. The acquisition bias of -16 at kp_lock 7 moves the phase 0.10 code a cycle over a block of E+ or E- (104 counted cycles of 128), so at -200 ppm the first LOCK slipped through every phase, and the integral path then learned up to 282 ppm (ss).
     - serious
     - MM_LOCK's bias defaults to -40, which moves the phase 0.25 code a cycle.
     - Rows model_lock_minus at every corner; 96 of 96 trainings over 48 noise seeds at tt, ss_cold and ff, and 92 of 96 at ss, where a fast far end now slips in the first LOCK three times in 48 (``runs/model.md``; pending as acquisition_ss).
   * - 32
     - The plan lets the DAC take the top bits of each tracked level and moves the trims by the common part (E+ + E-)/2. Taken from the tracked values, that common part is a whole code above the levels that the DAC applies, because each level dithers across a code boundary and applies half a code less than it tracks, so the trims leave the midpoint half a code low.
     - minor
     - One code comes off the common step.
     - Logic bench cases ctle_offset_plus_3sigma, ctle_offset_minus_3sigma and e_peak_to_peak at nine noise seeds (``runs/logic.md``).
   * - 33
     - The plan gives the model one constant offset a slicer. A trip error that scales with the threshold, as the error slicer's does, has opposite signs at E+ and E-, so trims trained on the constant place the error slicer up to 54 to 131 mV off at E- in the mismatch run.
     - serious
     - The offset bench searches each drawn error slicer at +E and at -E, and its training fits a gain and an intercept to each (``runs/offset.md``). The lane's and the model bench's characterisation still take one offset a slicer, which holds only while the threshold gain stays small (finding 29).
     - Rows offset_trimmed and offset_samples at every corner (``runs/signoff_ci_round3.md``, ``runs/signoff_ci_round4.md``).
   * - 34
     - The plan lets the first LOCK acquire with the Mueller-Muller vote and a negative bias, which places the phase on the eye's late edge, and starts E+ and E- at +-32 codes. The phase then settles where the outer level has come down to E, so E stays at its start value through LOCK, and CHECK passes there on an open eye. At ff the late edge lies about 14 codes after the centre that the zero-level vote finds, outside that vote's capture range, so CHECK and the retry time out on the lane's stimulus; on a clean pulse E+ rises to the outer level only in RUN.
     - serious
     - The zero-slicer vote counts from the first LOCK on, from both sides of the eye, and the acquisition bias counts only in cycles without a vote, so it no longer places the phase (finding 39).
     - Model lock rows at +-200 ppm at every corner and the lane's 0 ppm training at ff (``runs/clock_vote.md``).
   * - 35
     - The lane and model benches shared one block characterisation a corner through a cache under build/cache, whose key left out the channel's files, so a channel edit would have trained on stale pulses. Without it CI took about 177 CPU-minutes.
     - serious
     - The cache is removed and each bench measures its own blocks. The search decks skip the direct Newton attempt that always failed, the settle and decide searches share a deck, the lane's main deck runs without source breakpoints and without the two front-end decks, the offset bench's searches are shorter, and the interpolator bench keeps only the traces it reads.
     - CPU time of each bench in ``runs/blocks.md``, ``runs/lane_cost.md``, ``runs/offset.md``, ``runs/pi.md`` and ``runs/decision.md``; the whole CI's in its record. The runs at c6b7b4b and fc75150: 44.2 and 54.2 CPU-minutes (``runs/signoff_ci_round8.md``).
   * - 36
     - The CTLE boosted up to 9.35 GHz (tt, code 3: +3.6 dB at 4 GHz, +5.45 dB at 8 GHz), so channel and CTLE passed half the DC amplitude at 8 GHz, where 1+D has its null and the neighbours' crosstalk lives; over 16,000 bits the eye fell from 136 mV with quiet neighbours to 47 mV.
     - serious
     - A 15 fF capacitor across the outputs sets a pole after the peaking, at 5.55 GHz at tt, 4.13 GHz at ss and 7.51 GHz at ff with the slicers on the outputs, and the peaking capacitors grew by a third (60 and 200 fF). The gain no longer rises from 4 to 8 GHz at tt; at ff it still rises 1.4 dB. A larger degeneration resistor over-equalised the pulse at every corner and was not taken, and a second pole did no better than one. The model's errors at +-200 ppm fell from 3,168 and 2,097 to 184 and 139 at ff in the CI run (3 to 16 in single runs of the same circuits before the trim's gate keepers) and to 0 at tt, ss and ss_cold.
     - ``benches/ctle.sp`` prints gain_8g_db and peak_ghz at every corner; row ctle_peaking (5.97 dB at ss, 7.16 dB at ss_cold); the model rows and the long-run eye (``runs/ctle.md``, ``runs/signoff_ci_round8.md``). Pending: the model rows at ff and the stretch row xtalk_loss (78 to 94 %), where the neighbours' far-end crosstalk still reaches the slicers as a doublet that one pole does not remove.
   * - 37
     - The CTLE code was picked on a 400-bit eye, which holds few of the worst neighbour patterns.
     - serious
     - The code is picked on the long-run eye, the worst case that the victim's and both neighbours' pulse responses allow (peak distortion), which costs under a second for the four codes. Its height and width and the crosstalk loss on it are printed at every corner.
     - Model figures long_eye_height_mv, long_eye_width_ui and xtalk_height_loss_pct at every corner; tests in ``tests/test_model.cpp`` against every pattern enumerated.
   * - 38
     - The interpolator bent +-3.2 ps at ff (switched edges, equal weights, and a converter whose delay follows the output amplitude). The loop walks every code at 200 ppm; a straight curve cut the errors 16 times at tt and 80 times at ff.
     - serious
     - Not yet fixed. The bend is measured (pi.inl_ps, half the span of the curve less its straight line of one period over 64 codes): 2.30 ps at tt, 1.73 at ss, 1.41 at ss_cold and 3.65 at ff. Three attempts were made and dropped: an integrating mixer load, a filtered near-sinusoid with fitted weights, and equal weights with three poles and three limiting stages, which met 1 ps with static codes but not with the code stepped. The decode turns units on in one order in even quadrants and off in the other in odd ones, so only equal weights serve every quadrant until the decode counts the same way in each.
     - Row pi_inl of the long regression (``benches/long.toml``) at every corner; the characterisation's curve against an eight-period hold at ff, within 0.02 ps at every code (``runs/pi.md``). Pending: pi_inl.
   * - 39
     - The zero-level vote counted in 104 of every 384 cycles, so the phase drifted up to 25 codes between counts at 200 ppm, and the first LOCK's one-sided vote landed 14 codes late at ff; a retry kept a wrong frequency.
     - serious
     - Two votes were compared on the model at every corner and +-200 ppm. A partial-response Mueller-Muller vote on the outer-level error samples reached RUN at no corner, because h(-1) = h(2) lies 19.5 to 23.8 ps ahead of the error-free window. A zero-threshold slicer per phase, counted on every UI in every cycle on both phases from acquisition on, learned the frequency within 3 ppm at every corner and was built in the logic and the model. The integral path is cleared while a retry walks its 16 codes. The circuits of the zero slicers are not built yet.
     - ``runs/clock_vote.md``; model lock rows at every corner; logic bench lock cases from every eighth PI code at +-200 ppm on the tt and ff pulses; direct tests of mm_cdr in ``make logic-test``. Pending: the zero slicers' circuits.
   * - 40
     - The trim's reach fell to 34.4 to 38.1 mV at -40 C (ss_cold, ff), because its elements were weighed against the input pair's gm; a uniform resizing pushed the step past 3 mV at ss.
     - serious
     - The trim is a 3-fin pair on the slicer's tail beside the 10-fin input devices, so its input-referred gain is the fin ratio (0.3). Two complementary resistor ladders of 252 units move its gates vdd/252 a code in opposite directions from 0.72 vdd, so every code step is equal. The trim has 18 transistors instead of 62, which also halves the characterisation's trip decks.
     - Rows offset_trim_range_plus, offset_trim_range_minus and offset_trim_step of the long regression: 45.85 to 56.51 mV and at most 2.887 mV at every corner; ``benches/trim.sh`` at the corners and the crossings (``runs/trim.md``).
   * - 41
     - The trim capacitors' binary weights rested on a 0.17 fF line parasitic; at wire = 2 they became 20:9.3:4.4:2:1.
     - minor
     - The capacitors are gone. The ladders' resistors are each tied to a rail level at every code, so each gate's conductance and the weights do not depend on the wires.
     - The mismatch bench at ff with wire = 2: 46.33 and 47.60 mV, step 1.894 mV (``runs/trim.md``); ``make wire2``.
   * - 42
     - The CTLE's benches and the pulse decks loaded it with fixed capacitors, not its slicers.
     - minor
     - The CTLE, return-loss and pulse decks load the CTLE with the plan's eight slicers (six and the two zero slicers) and the threshold DAC's common-mode sense. The AC benches run at both clock states and report the worse; the pulse decks clock the slicers at 8 GHz and remove their periodic kickback with a baseline taken at each sample's phase. To keep CI within its time, each pulse deck launches the victim and one neighbour and gives the other neighbour the same pulse, because the channel is mirror-symmetric (the two differ by at most 0.34 mV, within the pulses' 0.45 mV).
     - ``benches/ctle.sp``, ``benches/rl.sp`` and ``benches/blocks/front.sp``; the neighbours' symmetry at every corner in ``runs/blocks.md``.
   * - 43
     - The estimated error rate scored a decision that was wrong before noise as a near miss, so ss_cold counted 53 errors in 10^7 and printed 10^-6.1.
     - serious
     - Each data decision is scored against the symbol that it samples: a wrong one counts as an error and the right ones add their noise tails. The estimate is printed beside the counted rate of the same run.
     - Model test with a third cursor that puts about 3,000 decisions on the wrong side, checked against a hand count.
   * - 44
     - Row model_ppm printed the command line's offset before any run, so it could not fail.
     - serious
     - Each run prints the offset that the link applied, measured from its phase ramp with the interpolator's steps taken out, and the row reads the smaller of the two runs.
     - Model test of the phase ramp at 137.5, -200 and 0 ppm; row model_ppm.
   * - 45
     - The code that picks the worst offset figures had no test, and README figures cited CI records that held no figures.
     - serious
     - The arithmetic moved into ``meas/offset.cpp`` with tests of unequal slicers in both orders, a slicer checked at one level only, and missing and garbled input. Each CI record holds its own table, printed by ``make ci-table`` from that run's values.
     - ``make test``; the CI records in ``runs/``.
   * - 46
     - The logic bench locked only on synthetic pulses with a precursor that the real pulses lack, and CI did not install the time package that the benches run.
     - serious
     - Lock cases from every eighth initial PI code at +-200 ppm on the tt and ff parameter files of the model bench (``tests/cases/model_tt.params``, ``model_ff.params``, their generator named in each). CI installs time.
     - Logic bench (listed misses where a lock case counts errors after lock); ``.ci/run``.
   * - 47
     - The plan's first fix for the interpolator (ramps of half a quadrant) leaves a dead zone at mid-quadrant with steps near 14 ps, and tangent-law weights on triangles still bend +-1.4 ps.
     - serious
     - Neither was built. The attempts of finding 38 matched the weights to the waveform (a triangle from an integrating load, and a rounded waveform between a triangle and a sine with equal weights); neither held 1 ps with the code stepped.
     - Row pi_inl at every corner (``runs/pi.md``). Pending: pi_inl.
   * - 48
     - Holding the odd phase's error slicer at zero leaves about 4 outer-level votes a cycle, too few to hold the acquisition bias at +200 ppm, and centres the odd phase only.
     - serious
     - Dropped; the zero slicer per phase was built instead (finding 39).
     - Not run, for the reason given.
   * - 49
     - The eye scan cannot keep the loop tracking while a cell is counted, because one interpolator clocks every slicer; with the votes held the frequency path drifts 0.001 to 0.002 code a cycle.
     - serious
     - The votes are held about 240 cycles a cell, after which the offset returns and the loop tracks before the next cell; a row waits to be read at zero offset. The phase register keeps 2^-20 code.
     - Logic bench case scan_slow_reader; model rows at +-200 ppm with a scan in each run.
   * - 50
     - The eye scan needs about 600 to 700 cells, where the logic stood at 4,938 of 5,000.
     - moderate
     - The logic's budget is 6,000 cells. The scan's 128-bit row takes a latch-gated clock, because ASAP7 has no enable flip-flop (130 cells against 512 with an enable multiplexer). The scan added 823 cells.
     - ``make logic-asap7`` (5,715 cells); the flow bench's cell count.
   * - 51
     - Releasing the scan's offset one code a cycle while the loop also steps would move the PI code by two in one cycle.
     - minor
     - The offset steps only in cycles where the loop's code stands still.
     - Logic bench case scan_code_steps (77,380 steps during a scan, none over one code).
   * - 52
     - The whole CI took 258 CPU-minutes on 8 cores and did not finish within 120 minutes on the 2-core CI machine. The flow's detailed router alone took about 55 CPU-minutes on one core.
     - serious
     - Each bench was cut where its figures stayed within their resolution (about a fifth in all), and the interpolator, decision, mismatch and flow benches moved to the long regression (``benches/long.toml``, ``make long``), whose locked rows stand in ``signoff/pending`` with their figures.
     - ``runs/signoff_ci_round7.md`` (115.7 CPU-minutes, 28.3 minutes wall) and ``runs/long.md``. The runs at c6b7b4b and fc75150: 44.2 and 54.2 CPU-minutes (``runs/signoff_ci_round8.md``).
   * - 53
     - ``zero_in`` had no input delay in the flow's constraints, so its paths into the deserialiser were never timed.
     - moderate
     - It takes the same input delays as the other three demultiplexer words.
     - The flow bench's slacks at both corners (``runs/flow.md``).
   * - 54
     - With both corners' Liberty in one session, the flow timed clk500's source path at slow-corner delays in the fast corner and repaired hold violations that were not there, with about 700 needless buffers.
     - moderate
     - The flow repairs at the slow corner alone; the bench still times each corner in its own session.
     - 226 hold buffers instead of 922 and a fast-corner hold slack of +7.8 ps (``runs/flow.md``).
   * - 55
     - The mismatch bench's trimmed offset reads 10.42 to 14.84 mV against 10 at every corner with the trim pair, all of it from one die whose two error slicers trip 397.7 and 437.6 mV apart at +-E (ss_cold). A die's error slicers share E+ and E-, so the trim centres each but cannot give both the same span.
     - serious
     - Not yet fixed. The span is the slicer's threshold gain, which follows the match of its reference and signal pairs (finding 29); the same draws with the previous trim give the same spans within 3.6 mV. A fix is an outer level for each error slicer, or larger reference and signal pairs.
     - Row offset_trimmed of the long regression (``runs/long.md``, ``runs/trim.md``). Pending: offset_trimmed and slicer_threshold_gain.
   * - 56
     - The eye rows gave no bit count or seeds, the clocks' order was unstated, and the datasheet named CTLE code 3 as picked at tt.
     - minor
     - Both documents state them, and code 2.
     - README and datasheet.
