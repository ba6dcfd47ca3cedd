# Design failures

Each entry gives what failed, its cause and its fix. Entries stay after the fix, so that the same failure is recognised when it comes back.

## Channel and stimulus

| What failed | Cause | Fix |
|---|---|---|
| FEXT only 1.3% with a 24 ps connector at kl=0.2 | The aggressor edges at the receive-end connector are slowed by the 14 dB line, so dV/dt is about 2.4 mV/ps | Connector lengthened to 48 ps (six 8 ps slices), kl=0.286 with 8 fF mutual capacitance gives 5.0% |
| SDD21 ripple up to about 1 dB above 10 GHz, and the 8 GHz figure moved 0.1 dB with the T-line delay | Ladder cell mismatched (about 39 ohm at 8 GHz) because the skin R-L and dielectric R-C branches add their own L and C on top of L0=150p, C0=60f | L0 and C0 reduced to 130 pH and 15 fF, chosen by an ABCD sweep for the lowest S11 from 1 to 16 GHz; rs and gd rescaled to keep -14 dB |
| pulse delay measure failed ("out of interval") | `meas when vpulse=pmax` compares against the exact maximum | Used `max_at` for the peak and a 50% crossing for the edge delay |
| Two stimulus tests failed on first run | Tests took source pair 1 as the victim, but the victim is pair 0 (Vtvp/Vtvn come first) | Test indices fixed, with a comment on the pair order |
| pulse_check alignment read 33 ps on a deliberately wrong input | Parabolic refinement ran at the edge of the lag window | Refinement limited to one sample |
| Settling mean at the receiver about 4.5 mV with victim seed 0x7f (limit 5 mV) | Long skin-effect tail of the last settling symbols falls outside the window, and settle is 96 bits for this seed | The lane bench uses victim seed 0x22, whose settling window is 40 bits, and shifts the window by the latency that the front-end eye gives. |

## Front end

| What failed | Cause | Fix |
|---|---|---|
| CTLE DC gain 1.5 dB low at tt and 3.3 dB spread between ss and ss_cold | Dummy pair gates tied to vdd. In normal mode the dummy devices sat in triode (gds 0.53 mS each) and, through the dummy degeneration resistor, put about 4.7 kohm across the outputs, a value that moves strongly with corner | Dummy gates driven from cal, so the dummy pair is off in normal mode |
| Output common mode 15 to 19 mV lower in cal than in normal mode | Dummy sources sit near 0.36 V instead of 0.20 V, so the dummy tails see more drain voltage and carry about 8% more current | Dummy tails 83 fins instead of 90; cal and normal common modes now agree within 3 mV at every corner |
| ff pulse under-equalised at code 3 with binary 1:2 peaking capacitors (H 135 mV, h2 5 mV) | rfac 0.85 and cfac 0.90 shorten every RC by about 25%, moving the zero up | pk1 weighs three times pk0 (50 and 150 fF per side). Code 2 is the flattest at tt, code 3 flattens ff |
| The neighbours took 92% of the long-run eye at tt and closed it at ff (7.8 mV at tt, -5.0 mV at ff), and the model counted about 3,000 errors in 10^7 bits at ff | The CTLE's gain rose up to 9.35 GHz (code 3 at tt: 6.9 dB over DC at 4 GHz, 8.7 dB at 8 GHz), so channel and CTLE kept half the DC amplitude at 8 GHz, where 1+D has its null and the far-end crosstalk of the neighbours' edges lives | A 15 fF capacitor across the outputs puts a pole near 6 GHz after the peaking, and the peaking capacitors grew to 60 and 200 fF a side to keep the slow corners' peaking. The gain now peaks at 5.6 GHz at tt (4.1 GHz at ss, 7.5 GHz at ff) and no longer rises from 4 to 8 GHz at tt (`runs/ctle.md`) |
| The CTLE bench and the pulse decks loaded the CTLE with 1 fF for each of six slicer inputs | The slicer did not exist when the decks were written | Both carry the eight slicers of the plan with the threshold DAC's sense; the pulse decks clock them at 8 GHz and take out their periodic kickback. The pulses moved by up to 2.7 mV, and the four decks cost about 600 CPU seconds instead of 20 (`runs/ctle.md`) |

## Decision blocks

| What failed | Cause | Fix |
|---|---|---|
| Threshold DAC as a resistor string with PMOS tree selectors needed about 760 switches for four outputs. A test deck with 400 static switches took 56 s for 2 ns. | Every BSIM-CMG instance is evaluated at every time step, static or not, so the tree would have dominated the lane's run time. | Four R-2R ladders driven by the code bits (13 inverters, 26 devices), with resistive scaling to 2 mV a side and 0.50 V common mode. |
| First slicer never flipped at 5 mV. | NAND latch straight on xa and xb: the NAND holding q low has its nmos channel inverted, so xa and xb saw different loads depending on the stored bit (hysteresis of several mV). | Skewed inverters on xa and xb, then pmos/nmos output drivers with a weak keeper. Hysteresis fell to about 0.5 mV. |
| tq about 64 ps at tt with 50 mV. | NAND stack of 3 fins driving 6.5 fF of output load. | 10-fin output drivers. |
| At ss (125 C) the slicer kept the same decision for 5 mV of alternating input. | 2-fin reset pmos left xa, xb, a and b 30 to 60 mV low at the next edge, so the last decision was remembered. | Reset pmos 4 fins on xa and xb, 3 fins on a and b. |
| Trim with bottom-plate switched capacitors was not monotonic on paper. | The 0.15 fF local wire load on every switch node is larger than the 10 to 40 aF trim unit. | NMOS varactors with the gate on a or b and the channel on a control line, so no new node touches a or b. |
| Trim LSB 3.5 mV, above the 3 mV limit. | Node a was about 2 fF, and one varactor fin adds about 45 aF. | 10-fin input devices and 0.5 fF on each of a and b, LSB about 2.5 mV at tt. |
| q rise through an nmos pull-up gated by xan did not reach 50% in time at ss. | Source follower stops near vdd - Vt, the 1-fin keeper had to finish the swing into 6.5 fF. | Kept the pmos pull-up on xa, sized 10 fins so rise and fall match at ss. |
| Bench figures lost between runs. | ngspice keeps a vector made after an analysis in that analysis's plot, and `destroy all` removes it. | Every loop variable is created in the const plot before the first analysis. |
| At ss the trip point sat 10.5 mV below the threshold DAC's 95 mV (code 25), so 5 mV around the nominal threshold never flipped the slicer. | The DAC's common mode scales with vdd (475 mV at ss) while the bench held the inputs at 500 mV, so the reference pair had less gm than the signal pair. Stiff 95 mV references at the input common mode gave +0.6 mV. | The bench now puts the inputs at the DAC's common mode. The lane still needs the CTLE's and the DAC's common modes to track (open). |
| Sensitivity at ss came out as 1 uV. | With an alternating pattern a slicer whose threshold moves away from its last decision toggles by itself. | Test edges follow a 50 mV set cycle of either sign, both same-sign and opposite-sign cases. |

## Clock path

| What failed | Cause | Fix |
|---|---|---|
| First netlist took 3 min for 2 ns and the operating point failed | 1040 BSIM-CMG devices (static TG flops, gate-switched unit sources); model load is about 12 us a device an iteration | Dynamic C2MOS flops, current-steering units (3 devices each), one decode stage, 15 thermometer units plus one unit on g5 xor g4 instead of a shifted thermometer; 477 devices |
| Mixer and buffers starved, output swing 40 mV | Sized for 60 to 80 uA a fin; lvt gives about 64 uA a fin at full 0.7 V gate drive | Reference 4 fins at 5 uA a fin, units 4 fins, pairs 12 to 16 fins; inputs AC-coupled and rebiased to 0.55 V for tail headroom |
| Operating point fails after adding clock delay stages | Floating dynamic flop nodes | `.option rshunt=1e9` in the bench |
| First codes of a sweep off by up to 3 ps | AC-coupling nodes start from the t=0 source levels | Feedback resistors 50k to 20k, sweep starts at 1 ns |
| Steps of -3.5 ps and +8 ps where bits 2 and 3 change | Gray-to-binary gates with 1 fin drove 15 decoder inputs; decode took 150 ps, so the control flops captured a wrong code (7 units instead of 4) for a cycle | XOR gates and m3 buffer sized to 4 fins; decode now settles within one 125 ps cycle at tt |
| Some codes read as the previous code in the sweep (steps near 0 followed by steps near 4 ps) | Threshold gates with 1-fin stacks of four took over a cycle, and the bench measured 340 ps after the segment start while a bit delayed by 100 ps can take 320 ps to reach the output | Decoder inputs driven by 6-fin gates and threshold gates at 2 fins; the bench measures 440 ps after the changing bit arrives and stretches a segment when the next change comes on a less delayed bit |
| ck0 rise time printed as a negative number | 10 % and 90 % crossings counted from t=0, where the self-biased converter starts mid-rail | Count the crossings from 1 ns (td) |
| ck0 edges 27 ps (10-90 %) at tt | Drivers of 10 n / 12 p fins behind a 3-fin first stage | First stage 6 fins, drivers 23 n / 28 p, converter outputs 5 fins; 14.0 ps rise and 13.7 ps fall at tt |
| ss (125 C) sweep shows steps of -0.8 ps and 4.4 ps | A unit switch disturbs the tails for more than 100 ps, and at ss the 440 ps measurement point is not yet settled; a run with 800 ps a code gives regular 1.9 to 2.2 ps steps on codes 1 to 4 | Open: faster tail settling or a longer dwell |

## Dividers and demultiplexer

| What failed | Cause | Fix |
|---|---|---|
| tt bench, first working run: 8 bit errors, all in the odd word (q0, q2, q3), even words correct. | Odd demux on clk4 = i4. Its word-register inputs change about 30 ps after i4 rises, and the word register sampled about 55 ps after i4 rises (div2 #2 clock-to-output delay plus one local inverter). Setup slack was negative. | Analysis over both phases: with S the clk2 fall, the even and odd inputs change 62.5 ps apart, so S can only be centred by delay. Put nine inverters on clk2 inside the demux (sample about 64 ps after the clk2g fall). Internal slack at tt is now 65 ps (odd, setup side) and 101 ps (even, hold side). The other assignment (even on q4, odd on i4b) was rejected because its even hold slack is 62.5 + tcq - t2, about 37 ps at tt and shrinking at slow corners. |
| tt: setup margin only 22 ps, hold margin above 64 ps. A flat 60 ps data delay already dropped even q3 bits. | 4 GHz edges at the flops were slow (27 ps, 20 to 80 %) because the div2 6-fin drivers carried 20 clock gates per demux. The master's 1-fin pmos stack stops pulling up early in the rising clock edge, so the flop sampled about 30 ps before the clock's 50 % point. | Local two-inverter clock buffers in the demux (1 fin, then 3 fins). Edges are sharp, capture moves about 20 ps later, divider load drops, and the div2 drivers were cut to 4 fins. tt margins went to 32 / 60 ps. |
| Operating point failed at ss_cold and ff (-40 C): gmin and source stepping failed, "timestep too small" at t = 0. | Bistable latch loops with the supply on. | The bench ramps vdd_div and vdd_dmx from 0 V over 50 ps, so the operating point is trivial and the latches settle during the ramp. |
| Bench control script: vectors not found after `linearize`. | `linearize` makes a new current plot, and `let` vectors of the tran plot are no longer visible. | Scalars needed after `linearize` are carried in `set` variables. |
| The decision bench stopped at its first deck with "unknown subckt" for the shared word clock. | signoff copies into a run's cell file only the subcircuits that a listed cell instantiates, and the word clock was a second subcircuit in demux.sp that demux itself does not use. | The word clock (phase_clk2) is in phase.sp, which every deck that holds a phase slice or the probe demux includes. |
| With latch retiming and the shared word clock, the error streams' setup slack at ss fell to 14.6 ps (bit streams 18.0 ps) while the hold slack grew to 37 ps (31 ps). | The local 4 GHz buffers drive 14 fins of clock gates instead of 24, so the capture edges came about 3 ps earlier than before. | A 1-fin second stage (edges 11 ps later, but slower, so the flop's own setup grew 7 ps and the bit hold slack fell to 17 ps) and two added stages (19 ps later, bit hold slack 12 ps) were rejected. 0.25 fF on each first-stage output moves the edges about 6 ps. |
| The decision bench stopped at ff: "flop b+: the toggle ramp did not find the flop's setup and hold time". | With a 2-fin second stage, data toggles coupled through the 3-fin master inputs moved the clk4_loc edge by up to 1.2 ps, so flop b's clock-to-output (8 to 9 ps at ff) varied by more than the walk's 10 % cleanness bound even with the data 50 ps early. | The second stages are 3 fins again. At ff the capture limits and the path slacks are then within 0.4 ps of the full-flop demux's. |

## Measurement code

| What failed | Cause | Fix |
|---|---|---|
| Eye tool on an RC-filtered NRZ copy of the precoded PRBS7 reported the upper eye at latency 0 and the lower eye at latency 7, with a lower eye of 466 mV (larger than any real level pair). | Each eye was searched over the whole delay range on its own. Precoded PRBS7 obeys the LFSR recurrence, so p(k+6) = b(k) (or its complement) and a 6 UI shift of the NRZ opens one level pair alone. | The latency is fixed where min(upper, lower) is largest, and each eye's height and width are taken within one UI either side of that instant. Test "eye keeps both level pairs at one latency" covers it (fails with the old search). |
| The same regression test first passed against the old search. | The synthetic waveform ended 2 UI after the last compared symbol, so the delay search never reached the wrong latency. | The test compares 16 fewer UIs, so the search spans 18 UI. |
| Tool tests passed with shell syntax errors (`v(a)` unquoted in popen). | A non-zero exit was accepted as the expected failure. | Column names are quoted, and failure cases require exit status 1 exactly. |
| Mutation runs showed no failures after the first mutant. | Restoring a source with `mv` kept an mtime older than the mutant's object, so make did not rebuild. | Touch the restored file (scratch copy only; nothing in the tree). |
| Two test expectations were wrong (latency 4 instead of 3, one differential crossing instead of two). | Arithmetic slips in the tests, the code was right. | Tests corrected. |
## Lane integration

| What failed | Cause | Fix |
|---|---|---|
| The lane deck stopped with "unknown subckt" for the lane top. | The deck included the cells but not the levels above them. | The lane bench includes `circuits/phase.sp` and `circuits/lane.sp` itself, and the sign-off configuration lists only the leaf blocks. |
| Under sign-off the slicer's subckt parameters failed to parse ("Mismatch: 2 formal but 0 actual params"). | trim_dac was listed beside slicer, which already brings it in, so the netlist defined trim_dac twice and ngspice dropped the second definition halfway. | trim_dac is left out of the cell lists and comes in with slicer. |
| The clock-path run failed its operating point, and the lane bench treated singular-matrix warnings as errors. | Dynamic flip-flop nodes and the trim's control lines float at the operating point. | Every lane deck sets `rshunt=1e9`, and the bench fails only on errors, interrupted runs and time-step failures. |
| A 64-code interpolator sweep inside the lane bench ran at about 95 s a code. | Every code needed a new operating point of the clock path and its loads. | The bench measures every eighth code in one stepped transient and interpolates; the full sweep stays in `benches/pi.sp`. |
| The whole lane ran at about 330 s a simulated nanosecond. | Sparse 1.3 and a 5,000-iteration operating point dominated, with about 2,500 BSIM-CMG devices. | The lane deck runs under KLU (falling back to the default solver if KLU's operating point fails), and the run was cut to 208 data bits, which still compares at least 127. |
| The lane's interpolator curve failed at ss and ss_cold ("out of interval" on the last code). | The run ended with the last code's hold, and at the slow corners ck0's next rising edge came after it. | The clock run goes on 250 ps past the last code. |
| The whole lane had no operating point at ss (125 C) under either solver ("trouble with node iref"). | With 1 Gohm shunts the floating dynamic nodes still left the Newton iteration without a foothold. | The shunts are 100 Mohm, which converged at ss; their leakage is nanoamperes against microampere bias currents. |
| After the converter's fix the lane at tt gave 2 errors in 136 bits, with an 80 mV, 0.55 UI eye at the slicer inputs. | The bench aimed ck0's mid-swing crossing at the eye's centre, but the slicers decide about 7 ps later: ideal decisions on the slicer-input waveform match every output bit, the two errors included, only at 44 to 46 ps into the UI, against the 38 ps aimed for. | The bench aims the clock 7 ps early. The delay is a fixed figure read at tt; a slicer aperture measurement at each corner is still to be built. |
| The lane at ss gave 24 errors in 136 bits with a 101 mV, 0.68 UI eye. | Not yet found. No single sampling phase reproduces the output bits, and the errors fall in every data bit, so the decision or the demultiplexer timing at 125 C is suspected (the slicer's clock to q is 44 ps there, against 45 ps allowed, and the demux timing bench was not run at ss on the final netlists). | Open. |
| The whole lane has no operating point at ss_cold: it failed with 100 Mohm shunts under KLU and the default solver, with 10 Mohm and 1 Mohm shunts, with a larger gmin, and with a 5 ns transient operating point; longer transient operating points were stopped unfinished. | Not yet found; the dividers' own bench needed its supplies ramped from zero at -40 C for the same reason. | Open. |
| With the 7 ps decision delay the lane lost its operating point at ss and, under KLU, at ff, while tt still converged; the earlier ss run with another interpolator code had converged. | The failing node is ck0. At the operating point the bench's I and Q clocks sit at their starting levels, and for some codes the interpolator's weighted sum is near zero, which leaves the converter's cross-coupled pair and the clock buffer at their high-gain balance point. | Open: start the clock path from a defined state (for example a node set on the converter's outputs) and rerun every corner. |

## Clock path at the slow corners

| What failed | Cause | Fix |
|---|---|---|
| The interpolator sweep under sign-off read steps of -21.5 and +26.3 ps and ck0 pulses of 12 to 14 ps at ss and ss_cold, after passing there by hand. | The converter's output stages had been enlarged to 5 fins after the slow-corner sweeps. Its 2-fin self-biased input inverters, driven by about 0.2 V at ss_cold, could then no longer flip the 1-fin cross-coupled pair within a half period, and the converter locked to every third edge. A fixed-code run showed it, so neither the retiming nor the decode was involved. | The converter's four input inverters are 3 fins. Short sweeps across the wrap then gave 0.81 to 3.05 ps steps and a 60.2 ps shortest pulse at ss_cold. |

## Threshold DAC common mode

| What failed | Cause | Fix |
|---|---|---|
| The DAC's midpoint sat +25.9 mV above the CTLE's output common mode at ss and 32.1 mV below it at ff. | The ladders' outputs scaled with vdd, while the CTLE's common mode is vdd less its load drop. | A common-mode loop sets every output around the CTLE's sensed output common mode (`runs/thr_dac.md`). |
| While the loop was designed, every pair read equal at every code. | The sense resistors were written `1M`, which SPICE reads as 1 milliohm. | Written `1Meg`. |
| The differential at code zero was -1.26 mV (0.3 of a step). | Each switch's 1.5 kohm in series with its 100 kohm leg broke the R-2R ratio. | Legs and terminations are 98.5 kohm, each termination through an always-on switch; the error is now at most 0.34 mV. |

## Logic

| What failed | Cause | Fix |
|---|---|---|
| The clock loop's phase jumped a whole code the wrong way. | `>>>` applied to an unsigned concatenation in the proportional path. | `$signed` on the operand. |
| Under Verilator every register came up at zero, the time-outs were 0 and training failed at once. | Two-state start with no falling edge on the derived reset, and clk500 stopped during reset. | The clk500 domain is held in reset over its first edge and the divider starts at 1. The model also raises rst_n for 8 words before its reset pulse. |
| The clock loop could not acquire +-200 ppm. | No restoring force on the early side, so the integrator was biased during slips. | Acquisition gains and bias in the first LOCK, 31 voting UIs, and the learned frequency kept through the retry. |
| No lock on the tt pulse with the Mueller-Muller vote alone (20 of 22 logic bench cases failed on the synthetic file carrying the tt pulses). | The precursor one UI ahead of the duobinary sampling point is 0.1 mV across the whole open eye, so the mean vote is 0.00 to 0.03 there and rises only where decisions fail. | A zero-level vote (error slicer at E = 0 on UIs decided 0 after an outer level, which reads h1 - h0) centres the phase after acquisition; the Mueller-Muller vote acquires. |
| At -200 ppm the first LOCK slipped through every phase until the integral path started (seen at ss, and at tt on some noise seeds); the integral path then learned up to 282 ppm and CHECK timed out. | The Mueller-Muller vote has no early votes on the causal pulse, so only the bias holds the phase against a slower far end. A bias of -16 at kp_lock 7 moves the phase 0.10 code a cycle over a block against the 0.20 that 200 ppm needs. | MM_LOCK's bias defaults to -40 (0.25 code a cycle). Over 48 noise seeds 96 of 96 trainings lock at tt, ss_cold and ff and 92 of 96 at ss (88 before); the rest stays open (`runs/model.md`). |
| At ff the -200 ppm training ended in FAIL with cause 3. | The interpolator's curve at ff bends by +-3.2 ps over each quadrant, and at 200 ppm the code sweeps through it, so the phase wobbles across an error-free window of about 8 ps. The zero-level vote held the even phase at 32.3 to 33.6 ps on average, 1 to 2 ps ahead of the window's centre (34.5 ps), and no 256 clean words in a row came before the time-out. The retry's walk of 16 codes then left the phase half a UI off. | MM's bias defaults to -16, which holds the phase later. Both offsets lock at ff in 96 of 96 trainings over 48 seeds, with 2,385 and 3,281 errors in 10^7 bits at the bench's seed (`runs/model.md`). |

## Link model

| What failed | Cause | Fix |
|---|---|---|
| Every training went to FAIL, cause 1, after 3 cycles. | Verilator starts every flip-flop at 0 and rst_n began low, so the clk500 domain never saw a reset. | The model raises rst_n for 8 words before the reset pulse. |
| The PI code ran down one code a cycle and never locked. | The logic's proportional path sign fault above. | Fixed in the logic. |
| Synthetic Gaussian pulses gave the Mueller-Muller vote no lock point. | No negative precursor. | The synthetic pulses are raised-cosine. |

## Decision path

| What failed | Cause | Fix |
|---|---|---|
| The bit streams lost their setup slack at ss (24 errors in 136 bits with an open eye). | The demultiplexer's 1-fin capture master needed up to 43 ps of setup, and the decoder's 1-fin input inverters drove 3-fin stacks. | 3-fin decoder inverters, 4-fin stacks and 3-fin capture masters (`runs/decision.md`). |
| After that fix the hi and error streams lost their hold slack at ss (3.1 and 2.0 ps, 13 wrong captures). | At ss the demultiplexer's edges come 146 to 163 ps after the slicer's edge, past the next hi decision. | The hi and error streams pass through copies of the decoder with lo held low, so all three streams share the bit's window. |
| The bench thr lost its operating point at ss_cold once the new decoders were in. | Its slicers and decoders sat on a fixed supply, and their latches have no DC state. | The bench ramps the slicers' supply from 0 V, as the lane's clocked supply is ramped, and starts its clocks after it. |

## Interpolator at the slow corner

| What failed | Cause | Fix |
|---|---|---|
| pi_monotonic and pi_max_step at ss (-0.69 and 4.42 ps). | The three-level thermometer decode (about 90 ps) missed its capture edge, so the controls switched about 400 ps after the pins, at the bench's read; it also glitched on carry steps. | One-level threshold gates from the Gray bits with complete prime-implicant covers, and buffered Gray flops (`runs/pi_settling.md`). |
| ck0 overshot by 0.3 to 0.5 ps after each code. | Unit sources in triode on the loaded side moved the output common mode 1.3 mV a code, which the converter's coupling passed on. | 6-fin unit switches. |
| The idle sign pair's tail floated, and its level after power-up depended on leakage. | Nothing held the tail of the deselected pair. | A 1-fin pmos to the supply on each tail, gated by its select. |

## Interpolator linearity

| What failed | Cause | Fix |
|---|---|---|
| pi_inl at every corner: the curve bends by 2.30 ps at tt, 1.73 ps at ss, 1.41 ps at ss_cold and 3.65 ps at ff against 1 ps. | Fully switched edges with equal weights into a 16 ps output pole: the phase runs fast while the sum's crossing passes the later axis's edge, and the converter's delay follows the code's waveform. | Not fixed. Three attempts in `runs/pi.md`. |
| Three poles and three limiting stages held the bend within 0.42 ps at tt and 0.34 ps at ff with static codes, but read 1.99 and 3.20 ps at ss and ss_cold, with a step of -3.33 ps, once the bench stepped the code. | Not traced. Filtering the limiters' bias and a later read did not change it. | Dropped. |
| A weight law other than equal weights cannot serve every quadrant. | The decode turns the units on in the order 1 to 16 in even quadrants and off in the order 15 to 1 and then 16 in odd ones. | Not fixed. A tangent law needs a unit count of m + d4 (`runs/pi.md`). |

## Lane start and cost

| What failed | Cause | Fix |
|---|---|---|
| No operating point at ss and ss_cold, and at ff only under the default solver. | Cross-coupled pairs and dynamic nodes have no DC state, and shunts stood in for one. | The clocked domain runs on vddc, ramped from 0 V over 100 ps, the front end on vdd; no shunts and KLU only at all four corners (`runs/lane_cost.md`). This replaces the 100 Mohm shunts of the lane integration table above. |
| After the ramp ck0 started late and the clock curve read up to 39 ps off. | Clock drivers fixed at a 0.45 V common mode charged the interpolator's 30 fF input couplings, which settle in 1.7 ns. | The bench's clock drivers hang from the clocked supply. |
| The lane bench cost 33 CPU-minutes at tt. | A 1 ps step cap everywhere and an 80 s operating point. | A 5 ps cap on the main deck, 2 ps on the front-end runs, and the ramped start: 11 to 16 CPU-minutes a corner. |

## Block characterisation and the lane's training

| What failed | Cause | Fix |
|---|---|---|
| Summing the trim bits' weights gave 75.5 mV against 62.9 mV measured at code +31. | The varactor trim is compressive. | The curve is interpolated over the magnitude and checked at direct codes (`runs/blocks.md`). |
| Slicer searches contradicted themselves by about 1 mV. | The trim lines settle for about 2 ns after the start, and the trip point depends on the previous decision. | One test a run, in the cycle after a set. |
| Sensitivity extrapolated from decision time against overdrive read 0.16 uV. | Decision time is not linear in the log of the input over four decades. | A bisection on settling within 62.5 ps. |
| The characterisation stopped at the DAC curve ("Too few parameters for subcircuit thr_dac"). | The DAC's new sense and bias pins were not in the characterisation's deck. | The deck feeds the DAC a bias and holds its sense inputs at the CTLE's measured common mode. |
| The lane's main deck at ff stops between 2.1 and 7.2 ns with "timestep too small" (trouble with node iref or vddc). | Most likely a 5 ps step across a clock edge whose Newton iterate landed far off. The kit's BSIM-CMG devices have no voltage limiting and are evaluated at the last iterate, so no smaller step recovered; the named node and the warnings were incidental (`runs/ff_abort.md`). | A 4 ps step cap on the main deck at every corner. The deck now stops at 200 UI, so it costs 1.4% more at tt (`runs/lane_step_cap.md`). |
| At ff the lane's own 0 ppm training ends in FAIL (cause 3, CHECK time-out after the retry) since the characterisation reads the slicers near zero offset and the interpolator curve statically; 3 of 4 noise seeds fail on the same model.params, and the +-200 ppm trainings lock. | Not found. The ff error-free window is about 8 ps wide (`runs/model.md`), and the failed CHECK was not traced. | Open, listed in signoff/pending under prbs_errors. |
| The logic bench's case ctle_offset_minus_3sigma misses since the model's noise generator changed (E+ 41, E- -43). | The DAC takes the top bits of each tracked level, so each applied level sits half a code below its tracked value on average, and the common step summed the tracked values. The midpoint settled half a code low at every offset. | One code comes off the common step. 0 failures in 22 cases at nine noise seeds (`runs/logic.md`). |
| After the unused floor option of the slicer search was removed, the characterisation stopped at its first search. | The script still passed `--floor 0` on every search. | The argument is gone from the script; the model bench at tt gives the same figures as before. |
| With the new clock loop defaults the lane's training at ss gave E 44 and D 22 against 50 and 25 before. | CHECK passed straight after the first LOCK, with the phase still near the acquisition point, and the model tool read the codes at once, before the zero-level vote had moved the phase to the centre. | The model tool runs 20,000 cycles in RUN before it reads the codes; ss then gives E 51 and D 26 (`runs/model.md`). |
| The lane's crosstalk figure read 41.9% at tt from the model against 39.2% from the transistor front end. | The model's eye with the neighbours switching was 3.5 mV lower than the transistors'. | The lane bench takes the figure from two front-end transistor runs again, as the row states. |
| The characterisation read the slicers 16.7 mV off D and 35.6 mV off E at trim 0 at tt, and the trims trained on those offsets (+11, -13 and +21 codes) moved the lane's thresholds by as much. | The DAC deck fed the bias block's 20 uA into ictle without the CTLE, whose diode-connected mirror reference sets that line in the lane. ictle rose to vdd, the DAC's error amplifier tail and vmid sink ran far above their currents, and the midpoint settled at 0.4538 V at every code, 48.6 mV below the CTLE's common mode, so the reference pairs ran at a lower gm than the signal pairs. | The DAC deck places the CTLE on ictle as the lane top does. The midpoint sits 0.50 mV below the common mode, the offsets at trim 0 read +0.79, -0.74 and +1.76 mV at tt and the trained trims 0, +2 and -1 (`runs/blocks.md`). |
| The characterisation cost 322 to 453 CPU seconds a corner, of which the interpolator sweep took 180 to 270 s. | The six slicers and the divider that load ck0 and ck180 made up about half of the sweep's 790 devices, and each is evaluated at every time point. | A 5.5 fF capacitor on each phase, which puts every rising crossing within 0.08 ps of the real loads. The tt run costs 190 s against 322 s before under the same load (`runs/blocks.md`). |
| The ff lane bench stopped in the characterisation's first slicer search ("timestep too small" at 150 ps, node xhi_0.xslicer.s) once the new trim was in. | The same unlimited Newton step across a clock edge as in the lane's main deck, in a search deck run with a 5 ps step. | A search run that stops gets a second try with a 2 ps step cap, as E's step deck already had with 20 ps. |

## Slicer trim

| What failed | Cause | Fix |
|---|---|---|
| The trim reached only 38.3 / 39.0 mV at ss (threshold 91 mV), and its largest step was 3.84 mV at ff. | A capacitive trim is referred to the input through the pair's I/gm, which grows from ss to ff, and the varactors' own capacitance grows with it: the trim's gain rose 2.4 to 2.7 times from ss to ff. | Switched resistors that pull the other node down, whose input-referred effect falls from ss to ff, beside switched capacitors: at least 40.4 mV each way at every corner and a largest step of 3.00 mV (ss, E threshold) (`runs/trim.md`). |
| The varactor bits did not add (75.5 mV against 62.9 mV at code +31, tt). | The varactors compress with the node's swing. | Binary resistors, and capacitors sized for the switched part of their load. |
| Binary bottom-plate capacitors gave steps of 0.5 to 9.6 mV at the carries. | An idle capacitor sits in series with its line's 0.17 fF, so a 26 aF bit switched only a seventh of itself and a 416 aF bit two thirds. | Each capacitor is sized so that C^2/(C + 0.17 fF) is binary. |
| The first combined trim stepped by 3.3 mV at codes 25 and 29 at ff (E threshold) and stepped back at ss. | One select node for each sign gathered the idle sign's lines, which linked a to b through a capacitor and a resistor, and later joined the idle resistors into a load that grew with the code. | The capacitor lines of each sign share a select node that serves one slicer node only, and each resistor line has its own sign switch. |
| With one-fin resistor switches the top bit came 1.9 mV short at ss (E threshold), so code 16 stepped by 0.17 mV. | The two switches' on-resistance was about 15% of the top bit's 105 kohm at 125 C. | Switch fins grow with the bit (1, 1, 2, 4 and 8), so each on-resistance is about 1% of its resistor. |
| Resistor switches placed at the slicer node left the operating point unsolved at ss_cold and cut the range at ss to 22 mV. | Idle resistors and their shared select nodes floated, and the joined resistors loaded the node. | The switches went back to the far end of each resistor line. |
| The operating point failed in 110 of 383 trim runs at ss_cold ("timestep too small" at node clk). | Each idle sign node touched only switches that were off. | A 1 Gohm keeper from each sign node to vss. |
| The characterisation's interpolator curve disagreed with `benches/pi.sp`: steps of 0.13 to 5.34 ps at ss against 0.96 to 3.50 ps, and up to 0.9 ps apart at tt. | Each code was held 130 ps, so ck0 showed most codes only at the crossing where the code first moved it, about 0.2 to 0.5 ps short of its settled phase. The latency was then chosen for the evenest steps, which cannot tell a settled crossing from a moving one. | Each code is held three periods and a 64th with the pins changing away from the retiming clock's capture, the last crossing before the next code arrives is taken, and the latency is the one at which the chosen crossings move least from their neighbours and code 0, swept back to at the end, returns to its own phase (`runs/blocks.md`). |
| With two periods a code the curve at ss still read steps of 0.30 to 3.55 ps. | At ss each step moves two crossings of ck0, so no crossing of a code had settled, and with the pins 8 ps after the retiming clock's edge some codes were taken a cycle late. | Three periods a code, pins 40 ps into the I period. |
| The three-period sweep stopped at ss: a chosen crossing lay 1.49 ps off one period after the one before. | At code 48 the crossing before the chosen one overshoots by 1.6 ps; the chosen one is within 0.12 ps of the settled phase. | The sweep fails only above 2 ps. |
| The clock deck of the characterisation needed 100 Mohm shunts for its operating point. | The unused sign pair's tail floated after a ramped supply, before the interpolator held it. | The deck ramps vddc from 0 V with the lane's clock drivers and has no shunts. |
| The first one-quadrant interpolator sweep at tt chose a latency one period late (278.25 ps against 153 ps), and its steps lay up to 0.40 ps from the 64-code sweep. | The sweep anchored its latency on the return to code 0, a jump of a quarter period that does not settle within its three-period hold, so the chooser traded that crossing against the others. | The sweep anchors on code 16 a quarter period after code 0 and leaves the jump out of the settling figures. Codes 0 to 15 then match the 64-code sweep exactly at tt and ff (`runs/blocks.md`). |
| Trip points at trim +31 moved by 1 mV when the search bracket was narrowed. | The set before each test moved with the bracket's low end, and the set's distance from the trip moves the next decision. | The set stays where it was (3 mV a trim step below the reference difference), and only the bracket narrows. |
| The trim moved the trip point only 23 to 25 mV each way on the mismatch bench, with steps up to 4.2 mV at ss, against 40 to 63 mV on `benches/trim.sp`. | The capacitor lines of one sign shared a select node. With that sign idle, the node floated and the bit switches that were on joined it to every idle line, so the group sat wherever the supply ramp and the running clock left it (near 0 V after a ramp, lower with each clock cycle from the operating point), and the idle node carried a load that depended on the code and on how long the clock had run. | Each capacitor switch goes straight to vss, and its gate takes its bit through a transmission gate only while its sign is selected, with a pull-down holding it low otherwise. An idle line is then alone at any code. |
| The trim reached only 37.99 / 37.56 mV at ss_cold and 38.06 / 34.40 mV at ff on the mismatch bench, and a uniform resizing pushed its step past 3 mV at ss. | Capacitors on one node and resistors on the other are weighed against the input pair's gm, which rises in the cold. The capacitors' binary weights also rest on each line's 0.17 fF parasitic, which doubles at wire = 2. | A 3-fin pair on the slicer's tail beside the input devices, its gates driven from two complementary resistor ladders, so the gain is a fin ratio and the weights are conductance ratios. The trim moves 45.9 to 56.5 mV each way on the mismatch bench at every corner and at wire = 2 (`runs/trim.md`). |
| A trim pair with one gate on a ladder and the other held at the code-0 level stepped from 1.5 mV at code 1 to 2.6 mV at code 31 (ss and ss_cold, E threshold), and the characterisation's curve through its knots missed code 25 by 0.7 mV. | Only one gate moved, so the pair's mean gate voltage and its gm rose with the code. | A second ladder on the complements of the bits lowers the other gate as much as the first raises its own. The steps at ss now lie within 2.08 to 2.21 mV at 220 units. |
| The slicer's q at 5 mV rose from 44.67 to 46.50 ps at ss (45 allowed) with the trim pair in place. | The pair's source junctions and its gate capacitance, held by the gate decoupling, load the tail node. | The slicer's 0.25 fF fixed loads on a and b, which only weighed the trim capacitors, are removed: 43.71 ps. |
| With the trim pair the lane's main deck at ff stopped at 2.097 ns ("Timestep too small", trouble with node iref) under its 4 ps step cap. | The kit's stop at a clock edge (`runs/ff_abort.md`), which circuit changes move or hide. 2 fF of gate decoupling in the trim instead of 1 fF stopped the same deck elsewhere. | The lane bench reruns a main deck that stops at a too-small step once with a 3 ps cap, and counts both runs' CPU. The same deck with a 3 ps cap runs to the end with 0 errors in 136 bits (`runs/trim.md`). |
| With the trim pair the lane's main deck at ss_cold stopped at its initial time point ("Timestep too small", trouble with node iref, singular-matrix warnings at xl.xdiv4.xslave). | At the initial point vddc is 0 V, so every sign switch of the trim is off and the pair's gates have no DC path. | A 1 Gohm keeper from each gate to vss. The deck cut to 30 ps then passed its operating point in 6 CPU-s, against a stop after 64 CPU-s without them. |

## Mismatch bench

| What failed | Cause | Fix |
|---|---|---|
| The first mismatch deck stopped at its first clock edge with "timestep too small" (trouble with node ck_s11_even_hi), and with a 5 ps step cap each 10 ns pause cost about 2,000 time points. | Each slicer instance stepped through its trim codes and both levels' references in one run, so the trim lines (1 Mohm pull-ups) and the references (30 kohm, 50 fF) needed a pause with the clock held low before every search. | Every search is its own instance of the drawn slicer with static trims and references, which the operating point sets, so no search waits for a line to settle. |
| A search read decided low at -22.49 mV and high at -23.13 mV (die 23, lower data slicer, trim code 31). | The first decision after the operating point can fall either way, and the search then stepped 64 mV the wrong way. | The first cycle of every search only wakes the slicer; its decision is not used. |
| Searches run with a 10 ps or 20 ps step cap stopped early without an error line, or left the search's input unmoved. | The clock and the search's update windows were not resolved, so the runs were not valid. | The search decks keep the 5 ps step cap of the block characterisation, and every search must see both decisions or the bench fails. |
| The search decks at ss_cold stopped at their operating point ("timestep too small", initial time point, node ck_s11_even_hi_t0_h150). | Twelve drawn slicers with cross-coupled latches have no defined DC state. | The search decks ramp the slicers' supply from 0 V over the first 100 ps, and the first clock edge comes at 300 ps. |
| At ss a search decided low at 65.77 mV and high at 63.63 mV (die 11, upper data slicer, trim code -15), and at tt the untrimmed offsets read about 4 mV smaller than with a later read. | The decision was read 95 ps after the clock edge, while a slicer near its trip point can still be settling then. | Each decision is read 115 ps after its edge, just before the next one, and the search's update window moved to 85 to 115 ps. |
| With the switched-capacitor trim the bench still trained no die at both levels at tt (14 of 16 trainings ended in FAIL), and every slicer tripped about 23% of its threshold below the DAC's setting (+E at -42 mV, -E at +46 mV, error slicer at H = 200 mV). | The DAC deck's operating point leaves the reference pairs' midpoint at 0.4538 V, 49 mV below the CTLE's common mode at which the searches drive the signal pair, so the reference pair runs at a lower gm and every threshold scales by about 0.77 (design review finding 29). | The DAC deck carries an undrawn CTLE on the bias line, as the block characterisation's does, so the DAC's loop holds the midpoint at the CTLE's common mode and the searches take its outputs as they are. (A first fix re-centred each search's reference pair in the offset tool.) |
| The error slicers at E- missed by 54 to 131 mV after training. | The model takes one offset a slicer, and the bench gave it the error slicer's offset at +E, while the slicer's trip error scales with the threshold. | The bench measures each error slicer at +E and at -E. `offset_train` fits a gain and an intercept to each error slicer, scales both DAC tables in the model by the die's mean gain and gives each slicer its intercept. |
| The offset bench cost 641 CPU-s at tt. | 48 slicers searched at ten trim codes and two levels, with 9 to 12 cycles a search and a 300 ps pause. | Offsets at trim 0 at the 200 mV level only, trim codes +15, +16, +31 and -31, shorter searches and a 100 ps pause. |
| On the offset bench the trim moved the trip point 23 to 25 mV either way, against 40 to 63 mV on the single-slicer deck, and its step from +15 to +16 ran backwards on most slicers. | The search decks ramped the supply from 0 V. With the code's sign unselected, the idle select node and the five idle capacitor lines behind it are lifted only by 1 Mohm pull-ups, so they stayed near 0 V for nanoseconds and loaded the idle slicer node with every idle capacitor. | The searches start from the operating point and run eight clock cycles with the input held before each search, so that the trim is measured in the state that the running clock holds it in. |
| At H = 200 mV the trained E+ sat 11 or more codes below the outer level on most dies, and every trimmed offset came from it. | `offset_train` took the codes as the sequencer entered RUN. The first LOCK holds the phase on the eye's late edge, where the outer level has come down to E's start value of 32 codes, and CHECK passes there on the clean pulse, so E+ rises to the outer level only in RUN (`runs/acquisition_trials.md`). | The codes are taken after 40,000 more cycles in RUN, as the lane bench takes its own. |
| With the supply on from the operating point, a trims search found an error slicer's code +31 beyond its 16 mV reach. | The searches started from the trim-0 trip point plus 1.1 mV a code, while an error slicer's trim moves about 1.5 to 1.9 mV a code at E. | Trim searches start at 1.4 mV a code and reach 32 mV within 0.5 mV. |
| After the capacitor lines were gated, the trims stage stopped at tt and ss ("the search saw one decision only", die 11, even error slicer, code +31). | The stage centres each search at the trip point at code 0 plus 1.1 mV a code and reaches 16 mV either way, so code +-31 is searched only up to 50 mV from code 0, while the error slicers at E now move 47 to 56 mV. | The trims stage centres each search at 1.4 mV a code and reaches 32 mV either way (bb379b8). A build with 1.5 mV a code and the old reach had run through at tt and ss (`runs/offset.md`). |
| With the slicer's fixed load on a and b at 0.25 fF the offset bench stopped at ff in its offsets stage ("timestep too small" at 100 ps, node s of die 53's upper data slicer). | The kit's too-small step at a clock edge. The same deck stops with 0.3 fF and finishes with 0.2 fF, and the offsets stage has no second run with a finer tran line. | Open. |

| The first run with the trims stage split in two decks a die stopped at its second die ("syntax error" and a deck name with a path in it). | The bench's part variable was named `part`, which `write_deck` in benches/ngspice.sh also used as its loop variable without declaring it local, so the first deck overwrote it. | The bench's variable is `piece`, and `write_deck` declares its loop variable local. |
| With the supply on from the operating point, search decks stopped at their operating point: a trims deck at ff ("timestep too small", initial time point) under the default solver and another under KLU, and an offsets deck at ss_cold on a singular matrix. | Each output latch has no DC state of its own, and at ss_cold some nodes are held only by devices that are off. | The decks run under KLU, set each output latch low with a nodeset and put a 1e12 ohm shunt on every node; at tt these move no trip point. |
| The trim's step from +15 to +16 on one slicer read 3.38 mV in one run and 0.33 mV in another, and 9.10 mV on one error slicer at ff. | The step is the difference of two separate searches, each uncertain by about 2 mV from the search references' slow settling and the time step. | Not mended in the bench. The trim's steps are read on the one-slicer deck with the clock running (`runs/trim.md`); the offset_trim_step row stays pending with the reason. |
| After the trim change the trimmed offset read 10.4 to 14.8 mV at every corner (10 allowed), against 6.4 to 7.7 mV before. | Every larger reading is on die 41, whose two error slicers trip 397 and 437 mV apart at +-E (ss_cold). E+ and E- are shared by a die's error slicers, so the trim centres each slicer but cannot give both the same span. The trim has fewer devices to draw, so every slicer after the first draws other values than before, and this die is part of the new sample. The same draws with the previous trim put the two spans at 396 and 433 mV. | Open: the spread of the error slicers' threshold gain (slicer_threshold_gain). |

## Wire-load study

| What failed | Cause | Fix |
|---|---|---|
| `make wire2` stopped before writing its table. | signoff sim exits non-zero whenever a row misses, and make stopped on that status. | The target ignores the status of its signoff sim and writes the table, which marks every missed or unmeasured row. |
| The first table counted the logic, reset and interpolator rows as lost at wire = 2. | It judged every corner of a row, while CI's run holds some rows at fewer corners and the logic benches do not run at wire = 2. | Misses are judged only at corners with a figure at both wire loads; rows without a wire = 2 figure are listed apart. |
| With doubled wire loads the decision bench read a bit hold slack of -56.8 ps at ss, while the setup slack of the same stream stayed at 16.8 ps. | The bench gave each decision the changes from its own clock edge to the next decision's fastest q, so a change that came after the next clock edge belonged to both decisions, and a late bit counted as the next decision's first change. | Each decision's window starts at its own fastest q, so the windows do not overlap and a late change shows as a setup failure of its own decision. |
| With doubled wire loads at ss the decision bench counted 10 capture errors while every bit, hi and error slack but one was positive. | It judged a capture by the data at the capture clock's midpoint, while the flop's own hold limit lets the data change up to 43 ps before that and still keeps the old value. | The bench reads what each flop holds, from its slave 94 ps after the capture edge, and the run stops one UI later so that the last capture can be read. At ss with doubled wires 2 captures are wrong, both 5 mV error decisions. |
| With doubled wire loads the decision path fails its hold slack at ss (-56.8 ps, 12 capture errors) and ss_cold (14.1 ps), the slicer's q at 5 mV takes 55.7 ps at ss, the interpolator steps reach 6.17 ps and run backward at ss and ss_cold, and the characterisation stops at ss_cold (`runs/wire_load.md`). | Not analysed yet; the slow corners had 3 to 12 ps of margin on these rows at wire = 1. | Open, listed in signoff/pending under wire_load_study. |
| With doubled wire loads the decision path at ss read bit hold -56.8 ps and 12 capture errors (`runs/wire_load.md`). | The capture clock moved 37 to 40 ps later through three wire-loaded stages (divider outputs, demux buffers), and the decoder's rising output, two series pmos devices onto 20 um, slowed by up to 34 ps while its falling output did not move. A 5 mV decision then still moved the bit past the next slicer edge. | The decoder drives its 20 um through an output inverter (8 and 6 fins) behind XNOR stacks. At ss the bit hold is 3.9 ps, the hi hold 15.1 ps and the errors 10; the late capture clock is still open (`runs/decision.md`, signoff/pending wire_load_study). |
| A first decoder with an output inverter lost 12 ps of bit setup at ss with wire = 1. | The path from hi through hib gained a stage. | The devices on hib and lob, which load no slicer, are 6 fins. |
| With doubled wire loads the interpolator's steps reached 6.17 ps at ss and ran backward at ss and ss_cold. | The doubled clock wire slowed the 4- and 6-fin flop clock drivers (clk edge 37 ps instead of 23 ps at ss) and widened the skew from clkb to clk, and every decode node gained 0.15 fF. The slowest threshold gates and the sign flops then missed their capture edge, so some codes reached the mixer one or two cycles late and the bench read them half applied. | Clock drivers of 16 fins behind a 1, 2, 6-fin chain, 2-fin masters on the Gray, control and sign flops, 3-fin Gray slaves, 4-fin sign flop outputs and a 2-fin parity gate (`runs/pi.md`). |
| With 4-fin Gray flop slaves the pi bench's operating point failed at ss with doubled wires ("timestep too small" after gmin and source stepping). | Not traced further. Operating points with one change undone at a time converged with 2- or 3-fin slaves and failed with 4. | 3-fin slaves. |
| The slicer's q at 5 mV came 55.7 ps after the clock at ss with doubled wire loads, against 45 ps allowed. | The integrating nodes a and b carried a fixed 0.5 fF beside the pairs, the trim and their wire, and the doubled wires added to every one of the slicer's nodes. | The fixed load on a and b is 0.25 fF, which gives 41.6 ps at ss with doubled wires and 44.6 ps at ss with nominal ones. |
| With 3-fin Gray flop slaves the pi bench's operating point failed at the crossing ss_lowrc ("timestep too small" after gmin and source stepping). | The retiming clock had no settled DC level. The self-biased input stage rests at its trip point, and the balanced rk1 and rk2 behind it rested at theirs, so leakage and the shunts chose the level of clk, and gmin and source stepping could not carry the chain through its high gain. The slave size did not move the chain's levels and only decided whether the stepping got through, as with the 4-fin slaves at ss. | A 100 kΩ pull-up on rk2 settles clk low at DC, so every master follows its input (`runs/pi.md`). A 2-fin nmos in rk1 settled it too, but left the curve flat at ss_lowrc and the steps backward at ss with doubled wires. |
| With this round's circuits and doubled wire loads the lane at ss_cold counted 32 errors in 136 bits with an open eye (114 mV, 0.69 UI). | The decision path's capture fails at ss_cold with doubled wires (bit hold 7.1 ps, 2 wrong captures, slicer q at 5 mV 46.0 ps): the capture clock through the dividers and the demultiplexer's buffers arrives later. | Open, under wire_load_study; no repair was attempted on this round's circuits. |
| The thr bench gave no value at ss and ss_cold with doubled wires. | Its 86% check of E's step fell past the deck's 8 ns window once E's time constant passed 3.75 ns, and signoff fails a run whose measure finds nothing. The figure itself comes from the 63% point. | The 86% check was removed; the bench reads 3.85 ns there (`runs/wire_load.md`). |
| The mismatch bench stopped at ss with doubled wires. | One error slicer's search at trim code 31 saw one decision only, so its trip point lay beyond the search's reach. | Open, under wire_load_study. |

## Whole CI

| What failed | Cause | Fix |
|---|---|---|
| The round-4 CI run ended SIGNOFF FAIL on three pending rows (prbs_bits, model_agreement, xtalk_loss). | With the gated trim and the retimed interpolator the lane trained at ff for the first time, and those rows, which had stood for ff, no longer failed anywhere. | The three rows came off the pending list; prbs_errors carries the ff figure (1 error in 136 bits). |
| That run took 176.8 CPU-minutes against 150. | The offset bench's warm-up and finer trims search doubled its cost, the lane ran its full deck at ff, and the lane and model benches each measured the same block characterisation at every corner (6.5 to 9 CPU-minutes a corner). | First fixed by a cache under build/cache that let one bench take the other's characterisation. That was reverted, because benches share no results and the key left out the channel's files: each bench measures its own blocks, and the decks were made cheaper instead (see Cost without a shared cache). |
| The round-6 CI run did not finish within CI's 120 minutes on the 2-core CI machine: its sign-off alone took 6,768 s there. | 257.9 CPU-minutes on this machine: the flow's detailed router (about 55 CPU-minutes on one core, which also set the wall time), the block characterisation in the lane and model benches at every corner, and the mismatch, decision and interpolator benches (about 40, 19 and 13 CPU-minutes). Each bench's cost was cut only where its figures stayed within their resolution, which saved about a fifth. | The interpolator, decision, mismatch and flow benches moved to the long regression (`benches/long.toml`, `make long`, `runs/long.md`), and their locked rows stand in `signoff/pending` with their latest figures. CI keeps the lane, model, block, logic and reset benches and the four planted faults (`runs/signoff_ci_round7.md`). |
| The first `make long` ran the flow four times, once for each corner, and three of the runs were stopped by hand. | `signoff sim` with a list of corners runs a bench without corners at each of them. | The target runs the corner benches at every corner and the flow once, at tt, into its own folder (`runs/long.md`). |
| The round-8 CI run ended SIGNOFF FAIL: the lane at ff gave no figure, and the planted fault thr_sink_fins was not caught. | With the trim pair the ff main deck stopped at a too-small step (6.35 ns, node iref), and this time ngspice exited with 1, which the bench failed on before it reached its rerun at 3 ps. The thr deck with the fault's weak sink stopped at ff at its 5 ps cap (2.62 ns, iref), so the fault's run gave no value; a rerun inside the deck did not help, because signoff reads the stop in the log and fails the run. | The lane bench reruns on a too-small step whatever ngspice's exit status. The thr deck runs at a 3 ps cap from the start; the faulted deck at ff then reads 92.6 mV (`runs/signoff_ci_round8.md`). |

## Cost without a shared cache

| What failed | Cause | Fix |
|---|---|---|
| Slicer-search decks started from a `.nodeset` of one solved operating point stopped at ff's first clock edge ("timestep too small" at 150 ps). | The nodeset's start differs by up to 42 uV at the slicers' tail nodes, between devices that are off while the clock is low, and the kit's BSIM-CMG devices have no voltage limiting. | `.option noopiter` instead, which skips only the direct Newton attempt that always failed (`runs/blocks.md`). |
| Two periods a code in the characterisation's interpolator sweep failed the curve's own settle check at tt (2.15 ps) and moved the ff steps by up to 1.3 ps. | The second crossing after a code step has not settled. | Kept at three periods and a 64th a code. |
| The lane's main deck without source breakpoints stopped at ff with a 5 ps step cap ("timestep too small", node iref). | As above; the breakpoints had been holding the step short at every clock corner. | The 4 ps cap stays; the deck runs to the end at all four corners (`runs/lane_cost.md`). |
| Seven search steps in the decision bench moved the slicer's q at 5 mV by 0.89 ps at ss, where it sits 0.3 ps under its 45 ps limit. | The last bracket doubles the search's uncertainty. | Eight steps kept (`runs/decision.md`). |
| Behavioural input sources in the interpolator bench moved the held steps by 0.19 to 0.36 ps. | The bench's breakpoints shape its step control, so its figures carry up to 0.18 ps of numerical error against a 1 ps reference. | Not taken; a 1 ps reference sweep at each corner would settle which is nearer (`runs/pi.md`). |
| An edit of a bench script while a run read it stopped that run with a syntax error. | bash reads its script as it runs. | Scripts in use are replaced by renaming a new file over them. |

## Clock loop and eye scan

| What failed | Cause | Fix |
|---|---|---|
| A partial-response Mueller-Muller vote on the outer-level error samples reached RUN at no corner and at neither offset. | On the real pulse h(-1) is near 0.07 mV where h0 = h1, so h(-1) = h(2) falls 19.5 to 23.8 ps ahead of the error-free window, and the vote has few counts near its lock point. | A zero-threshold slicer per phase, counted on every UI (`runs/clock_vote.md`). |
| The zero-slicer vote with the first gains (kp 3, ki 0) failed to lock at ff and +200 ppm. | Too little proportional and no integral gain after LOCK to hold 200 ppm while the window is about 4 ps wide. | kp 5, ki 2 by default; ff locks at both offsets in 3 of 3 seeds. |
| The first eye-scan maps showed the data slicers' error-free window, not the error slicer's eye. | One interpolator clocks every slicer, so the data decisions that served as the reference moved with the scan's offset. | The checker's own bits are the reference behind SCAN bit scan_checker. |
| The model's mid-run scan never ran on short runs. | The whole run fitted in one slice. | The slice is capped at half the bits. |

## Mismatch bench searches

| What failed | Cause | Fix |
|---|---|---|
| The trim range read 43.62 and 43.67 mV at tt and 43.65 mV at ff from searches that had ended at their own start point. | The trip point drifts while the references settle (30 kohm and 50 fF, about 1.4 ns), so a bisection whose first tests decide one way and every later test the other stops where it began. | A search that ends within one resolution of its start, or never saw both decisions, is undecided and is searched again from the other side after eight warm-up cycles; a figure that rests on a search still undecided is not printed (`runs/offset.md`). |
| Output latches started in arbitrary states. | The `.nodeset` on them was not honoured at the operating point. | `.ic` holds them low. |

## Logic flow

| What failed | Cause | Fix |
|---|---|---|
| The clock tree builder left clk500's 622 sinks without a tree. | A buffer inserted after the divider read to it as a tree already built (CTS-0105). | The inverter that synthesis puts after the divider (asap7's reset flip-flops have only QN) is named clk500_gate and carries the generated clock. |
| The clock loop's update path missed 500 MHz at the slow corner by about 650 ps on RVT cells, and by 1,420 ps with the full-adder cells. | The two 32-bit vote counts, the gain shift, the clamp and the phase adder form a path of about 48 cells, and the full adders made each count a chain. | SLVT cells and no adder map (`runs/flow.md`). |
| `zero_in` had no input delay, so its eight paths into `deser2g` were not timed (`check_setup` listed them as unconstrained endpoints). | The SDC's list of demultiplexer words named `data_in`, `hi_in` and `err_in` only. | `zero_in` takes the same input delays, since the zero slicer's demultiplexer has the same launch range. |
| The flow's hold repair placed 922 BUFx2 on the transfers from clk2g into clk500's word registers. | In a session with both corners the timer takes clk500's source path (clk2g tree, divider, `clk500_gate`) at slow-corner delays in the fast corner too, so clk500 arrives about 125 ps late there and the word registers show up to 58 ps of hold violation that the fast corner alone does not show. | Not fixed in the tool. The flow repairs at the slow corner alone, with the HB4xp67 hold buffer (226 of them), and the bench and `make flow-check` time each corner in a session of its own (`runs/flow.md`). |
| A planted fault with the threshold DAC's amplifier inputs swapped was not caught. | The thr bench reads the common-mode loop at operating points, and the operating point lands on the positive loop's balanced point. | Not fixed; the planted circuit fault is a sink with ten times its fins instead, and the missing check stands in `signoff/pending` (thr_cm_polarity). |


## Crossed corners

| What failed | Cause | Fix |
|---|---|---|
| `signoff sim --at rfac=0.85 --at cfac=0.90` stopped on the rl, ctle, thr and pi benches ("the deck of bench rl never uses {rfac}"), so the passive crossings were first run by hand. | signoff checks that a deck names each parameter that `--at` sets, and these decks use rfac only through their cells. | The crossings are `[[corner]]` entries of `benches/crossed.toml`, whose rfac and cfac signoff passes to the cells as it does for the locked corners, and `make crossed` runs them (`runs/crossed_corners.md`). |
| The interpolator's largest step is 4.118 ps at ss, 125 °C, 0.665 V with rfac 0.85 and cfac 0.90. | The converter's delay follows the slope and swing of the interpolator's output, and the swing falls with rfac while the tail current stays fixed. Up to 2.4 ps of a ck0 step is the converter's delay. | Open. The interpolator's linearity work (design review finding 38) is to make the converter's delay independent of the interpolator's edge. |
