# Link model runs

All figures here come from the C++ link model, with rx_top built by Verilator 5.046 from rtl/ as merged from the logic branch (commit c366a9f, and 83e42ed where stated). Each run used one core on the shared 8-core machine, whose load average stood near 7 from other ngspice runs.

## Speed

| Command | Link | Bits a second | Instructions a bit (callgrind) |
|---|---|---|---|
| `make model-speed` (tests/cases/synthetic.params, +200 ppm, noise 1 mV, jitter 0.5 ps, rx_top in the loop) | 8-symbol group tables, std::normal_distribution on std::mt19937_64 | 0.80 to 1.03 × 10⁶ | 3,450 |
| the same | tap rows against a ring of signed symbols, ziggurat on xorshift | 1.18 to 1.93 × 10⁶ | 2,890 |

The instruction counts come from `valgrind --tool=callgrind build/bin/model_speed --params tests/cases/synthetic.params --bits 200000` and include the tables' set-up. The wall-clock figures spread by a factor of 1.6 from run to run, because the other cores ran ngspice throughout. The goal of 10⁷ bits a second is not met.

Before the change, `perf record` put 40% of the time in the group-table lookups and a quarter in the Gaussian draws. The tables held 7 groups × 256 patterns × 129 phases for each line, 2.8 MB at one CTLE code, and the speed run keeps rx_top's codes from reset, so the ±200 ppm ramp moves the phase through all of them every 156 clk500 cycles and most lookups missed the core's own caches. The tap rows take 87 KB. The dot products are now the cost (53% of the instructions, 3 lines × 56 taps at 2 or 3 grid phases a clock edge), with rx_top at about 5%. A further large step needs fewer multiply-adds a UI, for example group tables built at the instant for each code, which the ramp makes stale every few cycles.

With noise and jitter off the new link decides exactly as before. The fixed-code sweep below (200,000 bits a code, codes 8 to 20) gave the same error count at every code before and after the change.

## Model eye against the transistor lane at tt

The block characterisation at tt (`signoff sim signoff/lane.toml model --corner tt`) wrote the pulse responses of all four CTLE codes and then stopped on its own trim check, before it wrote model.params. A parameter file was made from those twelve pulse responses, with `pulse_step_ps = 1.25` and `dac_e_tau_ns = 5.54` from the same run, and every other entry from tests/cases/synthetic.params. The eye depends only on the pulse responses and the CTLE offset (3 mV here, synthetic).

`build/bin/model --params hybrid.params --lane-symbols stim.inc.symbols --no-offset-runs --no-lane`, with stim.inc.symbols written by `build/bin/stimulus --out stim.inc --bits 208 --ui 62.5e-12 --edge 20e-12 --swing 1.2 --cm 0.35 --victim-seed 0x22 --neighbour-seeds 0x1234,0x4321 --min-settle 40`:

| CTLE code | Model eye height (mV) | Model eye width (UI) |
|---|---|---|
| 0 | 1.7 | 0.055 |
| 1 | 13.7 | 0.172 |
| 2 | 68.9 | 0.559 |
| 3 | 79.0 | 0.569 |

The transistor lane at tt with CTLE code 3 read 77.2 mV and 0.545 UI (runs/signoff_sims.md), so the model's width is 4.4% wider.

## Mueller-Muller votes on the tt pulses

A fixed-code sweep of the PI code (D = 22, E = +44, CTLE code 3, noise and jitter off, 32,000 UI a code) gave the mean vote z(k) = e(k) s(k+1) on UIs decided +H. With the tt pulses the vote is zero or positive at every code. It is near zero (0.002 to 0.013) at sampling instants 34 to 42 ps into the UI, where the decisions are error-free, and rises to 0.4 on the late side. It never turns negative, so the vote gives no push later from the early side. With the synthetic raised-cosine pulses the vote crosses zero from −0.30 to +0.4 at the eye centre.

## Training with the synthetic parameters

`build/bin/model --params tests/cases/synthetic.params --lane-symbols stim.inc.symbols` (noise 1 mV, jitter 0.5 ps, seed 1736012389):

| Run | rx_top as merged | rx_top with the proportional path made signed |
|---|---|---|
| +200 ppm | FAIL, cause 3 (CHECK time-out after the retry) | RUN after 11,733 cycles, 0 errors in 10,000,064 bits, integral path at −200.3 ppm |
| −200 ppm | FAIL, cause 3 | FAIL, cause 3, integral path at +200.5 ppm |
| 0 ppm, lane stimulus | FAIL, cause 3 | RUN, averaged phase 48.84 codes, PI code 49 |

In rx_top as merged, `proportional` in mm_cdr.sv is shifted right with `>>>` on an unsigned concatenation, so every net early vote becomes a large late correction and the PI code runs down at up to one code a cycle. The right-hand column was run with that line wrapped in `$signed(...)`, in a copy of rtl/ outside the project. At −200 ppm the proportional path alone cannot hold the drift on the weak early side of the vote before the integral path starts, so CHECK begins while the code still slips. The checker then seeds on wrong bits and the retry fails the same way.

With rx_top at 83e42ed the same command (`--bits 10000000 --no-lane`) gave:

| Run | Result |
|---|---|
| +200 ppm | RUN after 18,901 cycles, 0 errors in 10,000,064 bits, integral path at −199.7 ppm, estimated error rate 10^−841.6 |
| −200 ppm | RUN after 18,901 cycles, 0 errors in 10,000,064 bits, integral path at +199.5 ppm, estimated error rate 10^−766.6 |

## The model bench at tt

`signoff sim signoff/lane.toml model --corner tt` ran the block characterisation (blocks branch at 3620acf) to the end and wrote model.params, and the model tool ran on it with rx_top at c366a9f.

| Figure | Value |
|---|---|
| model_eye_height_mv, model_eye_width_ui (400 bits of PRBS7, CTLE code 3) | 68.2, 0.474 |
| model.ppm_plus_locked, model.ppm_minus_locked | 0, 0 (FAIL, cause 3, both) |
| model.freq_offset_ppm | 200 |
| dac_e_tau_ns, slicer sensitivity (data, error), aperture (data, error) | 5.54 ns, 1.18 and 0.34 mV, 4.23 and 4.06 ps |

The same model.params with rx_top at 83e42ed (the proportional path signed, acquisition gains), `build/bin/model --params tt.params --lane-symbols stim.inc.symbols`:

| Run | Result |
|---|---|
| model eye on the lane's 208 bits, CTLE code 3 | 79.0 mV, 0.569 UI |
| +200 ppm | FAIL, cause 3, integral path at −205 ppm |
| −200 ppm | FAIL, cause 3, integral path at +5.5 ppm |
| 0 ppm, lane stimulus | FAIL, cause 3 |

With rx_top at c366a9f plus only the signed proportional path, the 0 ppm training on the lane's stimulus reached RUN with the phase register averaging 44.67 codes. That is 12.67 codes modulo one UI (32 codes), next to the code 12 with which the transistor lane at tt read 0 errors in 136 bits.

The tt victim pulse at CTLE code 3, sampled at the model eye's centre (38.6 ps into the UI, 4 UI after the launch), has the cursors h(−1) = 0.1 mV, h0 = 89.0 mV, h1 = 88.6 mV, h2 = −6.4 mV and h3 = −5.3 mV. From 30 to 42 ps h(−1) stays between 0.0 and 0.1 mV while h0 − h1 moves from −53.7 to +22.1 mV. The Mueller-Muller vote z(k) = e(k) s(k+1), which drives h(−1) to zero, therefore has no zero crossing inside the eye. A fixed-code sweep on this file (D = 22, E = +44, trims 0, noise and jitter off, 32,000 UI a code) read a mean vote of +0.012 to +0.027 over the error-free codes 13 to 17 (37 to 43 ps) and +0.05 to +0.30 outside them. The same sweep shows the interpolator curve of this run stepping back by 0.68, 0.66 and 0.91 ps at codes 2, 5 and 9.

## The model bench at tt after the merges

`signoff sim signoff/lane.toml model --corner tt` with the block characterisation at 023266a and rx_top at 1705923:

| Figure | Value |
|---|---|
| model_eye_height_mv, model_eye_width_ui (400 bits of PRBS7, CTLE code 3) | 68.2, 0.474 |
| slicer sensitivity (data, error), aperture (data, error), ck180_delay_ps | 0.21 and 0.16 mV, 4.23 and 4.29 ps, −2.28 |
| model.ppm_plus_locked | 0 (FAIL, cause 3, after 42,146 cycles, integral path at −199.5 ppm) |
| model.ppm_minus_locked | 0 (FAIL, cause 3, after 42,146 cycles, integral path at +199.7 ppm) |
| model.freq_offset_ppm | 200 |

Both trainings follow the offset but never pass CHECK, which fits a clock loop that settles outside the open eye when the vote has no zero crossing in it.

## The model bench at ss and ff

`signoff sim signoff/lane.toml model --corner ss` (blocks at 3620acf) and `--corner ff` (blocks at 023266a) stopped in the block characterisation, so the model tool did not run and every model row reads "not measured". At ss the characterisation's own trim-curve check failed (an interpolated trim differs from a direct code by 2.30 mV, over its 1.5 mV bound), after it read slicer offsets at trim 0 of 12.9 mV (hi), −14.7 mV (lo) and 28.3 mV (error). At ff ngspice exited non-zero on the deck trip3.

## The model bench at tt with the zero-level timing vote

`signoff sim signoff/lane.toml model --corner tt` with the block characterisation at f4d0e1e (343 CPU seconds) and rx_top at add9e8f, whose clock loop centres the phase where h0 = h1 after the first LOCK:

| Row or figure | Value |
|---|---|
| model.ppm_plus_locked | 0 (FAIL, cause 3, after 46,114 cycles, integral path at −199.7 ppm) |
| model.ppm_minus_locked, errors, bits | 1, 9,298, 10,000,064 (the model's own checker also 9,298), estimated error rate 10^−3.94 |
| model.freq_offset_ppm | 200 |
| model_eye_height_mv, model_eye_width_ui (400 bits, CTLE code 3) | 68.2, 0.474 |

The lane's training on the same file (`build/bin/model --params model.params --lane-symbols stim.inc.symbols --no-offset-runs`) reached RUN with the phase register averaging 13.97 codes, so PI code 14, D 23 and E+ 45. On this file's interpolator curve, code 14 samples 2.9 ps after code 12, with which the transistor lane read 0 errors in 136 bits. The model's eye on the lane's 208 bits is 79.0 mV and 0.569 UI.

## Where the errors at tt come from

These runs used the tt model.params that `signoff sim signoff/lane.toml model --corner tt` wrote with the block characterisation at f4d0e1e, copied to build/diag/tt.params. Every fixed-code run holds CTLE code 3, D = 22 (88.1 mV), E = +44 and trims 0, with the neighbours switching unless stated.

`build/bin/model_sweep --params tt.params --first 8 --last 20 --bits 200000 --noise-mv 0 --jitter-ps 0` (errors counted by the model's own checker, 199,993 bits a code):

| PI code | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 | 17 | 18 | 19 | 20 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Even phase in the UI (ps) | 33.0 | 32.4 | 33.6 | 34.8 | 36.1 | 37.8 | 39.1 | 40.2 | 41.7 | 44.2 | 46.9 | 50.0 | 52.5 |
| Errors, neighbours switching | 1,971 | 2,949 | 1,300 | 561 | 70 | 0 | 0 | 0 | 0 | 226 | 2,235 | 102,134 | 100,465 |
| Errors, quiet neighbours | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 97,632 |

The same tool with `--eye-bits N --first 1 --last 0` measured the eye with meas/eye.cpp on N bits of the same patterns:

| Bits | Neighbours | Eye height (mV) | Eye width (UI) |
|---|---|---|---|
| 208 | switching | 79.0 | 0.569 |
| 1,000 | switching | 59.4 | 0.399 |
| 4,000 | switching | 48.7 | 0.307 |
| 16,000 | switching | 47.0 | 0.290 |
| 4,000 | quiet | 136.0 | 0.782 |

On 16,000 bits the worst margins of the even data slicers at D = 22 are positive only from 34.7 to 42.4 ps (upper slicer from 34.7 to 43.2 ps), with at most 21.9 mV at 39 ps. The eye's own width of 18 ps is wider because it lets the threshold follow the phase, while the slicer holds D. The odd phase samples 2.28 ps earlier than the even phase (`ck180_delay_ps`), so both phases are inside the margins only for even phases of 37.0 to 42.4 ps. That is codes 13 to 16, exactly the error-free codes of the sweep, so the model's decisions agree with the eye that meas/eye.cpp measures on the model's own waveform. No fault was found in the sampling instant, the aperture, the even and odd phases or the superposition.

The narrow window therefore has three causes, in order of size:

1. The neighbours' crosstalk. The tt neighbour pulses at CTLE code 3 have cursors of +10.2 mV and −10.7 mV at the eye centre and 24 to 27 mV of absolute sum, so two neighbours can take about 50 mV from either level. The lane's 208 bits hold few of the worst neighbour patterns. Over long runs the eye loses 65% of its quiet height, against the 40% of the stretch row.
2. The fixed threshold. The sweep over D (noise and jitter off) gave error-free codes 14 to 15 at D = 20, 13 to 16 at D = 22, 12 to 16 at D = 24 and 11 to 17 at D = 26, so a threshold 16 mV above half the outer level, where the level loop puts D, widens the window from 4 codes to 7.
3. The skew of 2.28 ps between the even and odd phases.

With 1 mV noise and 0.5 ps jitter, 2 × 10⁶ bits a code, codes 13 to 16 read 9, 0, 0 and 7 errors (`--bits 2000000`). With `slicer_sensitivity_mv` set to 1 mV (build/diag/tt_sensitivity_1mv.params, not measured) they read 3, 0, 0 and 7, so the sensitivity of 0.0002 mV is not a cause.

`build/bin/model --params tt.params --no-lane` (seed 1736012389, noise 1 mV, jitter 0.5 ps):

| Parameters | +200 ppm | −200 ppm |
|---|---|---|
| tt.params | RUN, 8,375 errors in 10,000,064 bits | RUN, 9,126 errors in 10,000,064 bits |
| tt.params with `pi_phase_ps` uniform at 125/64 ps a code through code 14 (build/diag/tt_pi_uniform.params, not measured) | RUN, 566 errors | RUN, 562 errors |
| tt.params, `--quiet-neighbours` | RUN, 0 errors | FAIL, cause 3, integral path at +160 ppm |
| uniform interpolator, `--quiet-neighbours` | RUN, 0 errors | RUN, 353 errors, integral path at +184 ppm |

At ±200 ppm the clock loop walks through every PI code, a step each 5 clk500 cycles. The measured interpolator curve steps by +5.35 ps (code 3 to 4) and +5.96 ps (36 to 37) and back by 0.64 ps (8 to 9) and 0.77 ps (40 to 41), each larger than the 4 ps error-free window, so each pass costs a burst of errors. With uniform steps the errors drop by a factor of 16. benches/pi.sp read steps of 0.94 to 3.34 ps at tt (runs/signoff_sims.md), so the characterisation's curve and the interpolator bench disagree. With quiet neighbours at −200 ppm the integral path stops short of the offset, so the proportional path holds a standing phase error and the loop sits off centre.

## The model bench at tt on the newest block measurements

`signoff sim signoff/lane.toml model --corner tt` with the block characterisation at 1d83af3 (346 CPU seconds) and the link above. This model.params reads slicer offsets of 0.022 mV (hi), 0.186 mV (lo) and 0.069 mV (error), a sensitivity of 0.0078 mV, apertures of 4.51 ps (data) and 4.79 ps (error), and the same interpolator curve as before. Noise 1 mV, jitter 0.5 ps, seed 1736012389.

| Row or figure | Value |
|---|---|
| model.ppm_plus_locked, errors, bits | 1, 6,873, 10,000,064 (PI code 46 at lock, integral path at −198.5 ppm) |
| model.ppm_minus_locked, errors, bits | 1, 7,646, 10,000,064 (PI code 29 at lock, integral path at +201.3 ppm) |
| ber_exponent | 4.02 |
| model_eye_height_mv, model_eye_width_ui (400 bits, CTLE code 3) | 68.2, 0.474 |

The lane's training on the same file (`build/bin/model --params model.params --lane-symbols stim.inc.symbols --no-offset-runs`, with the stimulus command above) reached RUN with the phase register averaging 13.96 codes. It gives PI code 14 (pins 9), D 22, E+ 44 (E− −45), CTLE code 3 and trims of −2 (hi and lo even, odd hi) and 0 (the rest). The model's eye on the lane's 208 bits is 79.0 mV and 0.569 UI.

The fixed-code sweep on this file (`--first 10 --last 18 --bits 2000000`, noise 1 mV, jitter 0.5 ps) read 12,610, 5,153, 777, 2, 0, 0, 38, 3,923 and 30,511 errors at codes 10 to 18. The same file with a uniform interpolator curve through code 14 (build/diag/tt_new_pi_uniform.params, not measured) locked at both offsets with 301 errors (+200 ppm) and 284 errors (−200 ppm) in 10,000,064 bits.

## Training at -200 ppm at ff

These runs used the model.params that `signoff sim signoff/lane.toml model --corner C` wrote for C = tt, ss, ss_cold and ff, with the block characterisation at 889a81a, copied to build/diag/C.params. The model tool with rx_top at 889a81a gave the same figures on these files as the CI run (`runs/signoff_ci_round2.md`), so the blocks are the same. Every figure in this section is from the model with the Verilated logic, noise 1 mV, jitter 0.5 ps, seed 1736012389 unless a seed is given. The model picks CTLE code 3 at tt, ss and ff and code 2 at ss_cold.

### What fails at ff

`build/bin/model_trace --params ff.params --ppm -200 --cycles 30000 --every 10` (rx_top at 889a81a) prints the even sampling phase inside the UI at each read. The first LOCK ends with the even phase at -2 to -4 ps, half a UI from the eye, where the Mueller-Muller vote with its bias holds it. In CHECK the zero-level vote pulls the phase into the eye within about 1,500 cycles, but CHECK needs 256 clean words in a row and times out. The retry's walk of 16 codes then takes the phase from 33 ps to -6 ps, where the loop stays until the second CHECK times out (FAIL, cause 3). At +200 ppm the same walk happens to take the phase from the edge into the eye, and RUN follows.

The error-free window at ff is narrow. `build/bin/model_sweep --params ff.params --d 18 --e 35 --trim-hi 8 --trim-lo -6 --trim-err 12 --bits 200000` (the codes that the +200 ppm training ends with, neighbours switching) gives:

| PI code | 18 | 19 | 20 | 21 | 22 | 23 |
|---|---|---|---|---|---|---|
| Even phase (ps) | 26.71 | 29.26 | 32.65 | 35.83 | 39.58 | 42.53 |
| Errors in 200,000 bits | 7,152 | 1,627 | 13 | 0 | 484 | 4,845 |

Codes 51 to 54 give the same picture (1,093, 42, 0 and 404 errors at 29.66, 32.15, 35.64 and 39.37 ps), so the window runs from about 30.5 to 38.5 ps with its centre near 34.5 ps.

The interpolator curve at ff steps by 0.34 to 3.76 ps. Against a straight line it bends by -3.2 to +3.2 ps, with the same shape in each quadrant of 16 codes. At 200 ppm the loop steps one code every 5 cycles, so the sampling instant wobbles by that much, faster than the loop can follow. Over CHECK at -200 ppm the even phase averaged 32.4 ps (standard deviation 3.1 ps, 22.3 to 38.0 ps), and over RUN at +200 ppm 33.9 ps (2.3 ps, 28.8 to 38.4 ps). The same file with `pi_phase_ps` made uniform at 125/64 ps a code (build/diag/ff_pi_uniform.params, not measured) locks at both offsets with 48 and 45 errors in 10^7 bits. The wobble and a lock point 1 to 2 ps ahead of the window's centre together leave too few clean stretches for CHECK.

### What fails at -200 ppm in the first LOCK

The same trace at ss, -200 ppm (rx_top at f0d7857, whose clock loop is that of 889a81a), shows the phase sweeping through the whole UI for all of the first LOCK. The integral path, once the levels settle, learns 282 ppm instead of 200, and the training ends in FAIL with cause 3. The Mueller-Muller vote has no early votes on the causal pulse, so against a far end that runs slow only the bias pushes the phase later. With kp_lock = 7 a bias of b moves the phase b x 2^7 / 16,384 code in each counted cycle, and the first LOCK counts 104 of every 128 cycles. A bias of -16 gives 0.10 code a cycle against the 0.20 code a cycle of 200 ppm, so the phase slips until the integral path starts, and whether the training then recovers depends on the noise. A bias of -40 gives 0.25 code a cycle.

### Register defaults

Both biases were varied with `build/bin/model --params C.params --no-lane --bits 0 --seed S --registers LIST` over 12 seeds (1736012389 and 1 to 11) and both offsets, 24 trainings a row. The runs at 889a81a used that commit's own model tool without the register option.

| rx_top | MM bias | MM_LOCK bias | tt | ss | ss_cold | ff |
|---|---|---|---|---|---|---|
| 889a81a | 0 | -16 | 24 | 20 | 24 | 9 |
| f0d7857 and later | 0 | -16 | | 21 | | 12 |
| f0d7857 and later | 0 | -40 | | 24 | | 12 |
| f0d7857 and later | -16 | -16 | | 21 | | 24 |
| f0d7857 and later | -16 | -32 | | 15 | | 24 |
| f0d7857 and later | -16 | -48 | | 20 | | 24 |
| f0d7857 and later | -24 | -40 | | 24 | | 24 |
| b300df8 (defaults) | -16 | -40 | 24 | 24 | 24 | 24 |

Over 36 more seeds (12 to 47, `build/bin/model --params C.params --no-lane --bits 0 --seed S`) the new defaults lock in all 72 trainings at tt, ss_cold and ff, and in 68 of 72 at ss, where 889a81a also locks in 68. The four misses at ss are one at -200 ppm (seed 12) and three at +200 ppm (seeds 13, 27 and 43). Each ends in FAIL with cause 3 and an integral path far from the offset (378 ppm at -200 ppm, and -0.1, 91 and 79 ppm at +200 ppm), so the first LOCK slipped before the integral path started. Against a far end that runs fast the bias and the offset both push the phase later, and the late edge must then give about 4.4 net late votes in each counted cycle at -40.

The MM bias after the first LOCK decides ff, and the acquisition bias decides ss. At ss the acquisition bias has a narrow range: -32 is barely above the 0.20 code a cycle that -200 ppm needs and fails there, while -48 needs so many late votes at +200 ppm that some of those trainings slip. -40 lies between them, with no wide margin on either side.

With the new defaults `build/bin/model_trace --params ff.params --ppm P --cycles 60000 --every 20` holds the even phase in RUN at 34.5 ps (+200 ppm) and 34.4 ps (-200 ppm), both with a standard deviation of 2.4 ps, on the window's centre. At tt (window 37.4 to 41.6 ps error-free, centre about 39.8 ps by the sweep at D 23, E 45, trims 7, -9, 15) the mean phase in RUN at +200 ppm moved from 38.5 to 39.6 ps, and at ss_cold (CTLE code 2, window 39.0 to 45.6 ps, centre about 42.3 ps) from 41.7 to 42.4 ps.

### Results

`signoff sim signoff/lane.toml model --corner C` at each corner, one after another, with build/bin/model built at b300df8. Before is the model tool at 889a81a on the same model.params (`build/bin/model --params C.params --no-lane`), which gave the CI run's figures.

| Row or figure | tt before | tt after | ss before | ss after | ss_cold before | ss_cold after | ff before | ff after |
|---|---|---|---|---|---|---|---|---|
| model.ppm_plus_locked, errors | 1, 333 | 1, 161 | 1, 0 | 1, 0 | 1, 0 | 1, 0 | 1, 4,729 | 1, 2,385 |
| model.ppm_minus_locked, errors | 1, 394 | 1, 152 | 1, 1 | 1, 1 | 1, 1 | 1, 0 | 0 (FAIL, cause 3), none | 1, 3,281 |
| bits checked at -200 ppm | 10,000,064 | 10,000,064 | 10,000,064 | 10,000,064 | 10,000,064 | 10,000,064 | 0 | 10,000,064 |
| training cycles, +200 and -200 ppm | 47,958, 25,596 | 26,519, 47,958 | 50,506, 50,506 | 50,506, 50,506 | 49,918, 27,557 | 29,237, 29,220 | 48,848, 50,426 | 46,586, 47,342 |
| ber_exponent (estimate) | 4.98 | 5.31 | 7.19 | 7.34 | 8.15 | 7.24 | none | 4.17 |
| bench CPU seconds (signoff sim) | 277 | 243 | 218 | 259 | 245 | 259 | | 347 |
| model step CPU seconds | 8.8 | 10.0 | 8.6 | 8.9 | 8.2 | 8.5 | 5.6 | 10.8 |

The bench's CPU time is almost all the block characterisation, whose ngspice runs took 235 to 335 seconds and varied by up to a fifth between runs of the same decks while other work shared the machine. The before column of the bench is from runs of the same characterisation earlier that day, which called intermediate builds of the model tool, and the ff bench was not timed before. The model step was timed on its own with `/usr/bin/time` on both builds. At ff it costs 5 seconds more because the -200 ppm run now checks its 10^7 bits.

The error counts at tt fall by about half and those at ff fall from 4,729 to 2,385 and 3,281. At ss and ss_cold they stay at 0 or 1. The estimated error rate at ss_cold drops from 10^-8.15 to 10^-7.24, which is still counted as a miss of the stretch row at every corner.

### Codes for the lane

The lane bench reads its codes from a training at 0 ppm on its own stimulus (`build/bin/model --params C.params --lane-symbols stim.inc.symbols --neighbour-seeds 0x1234,0x4321 --no-offset-runs`, with the stimulus command of `benches/lane.sh`). With the new defaults CHECK often passes right after the first LOCK, with the phase still near the acquisition point, and the codes were read before the zero-level vote had moved it. At ss this gave E 44 and D 22 against 50 and 25 before. The model tool now runs 20,000 cycles in RUN before it averages the phase (option `--settle-cycles`).

| Corner | Before (889a81a): PI, D, E, trims even hi, lo, err | New defaults, codes read at once | New defaults, after 20,000 cycles in RUN |
|---|---|---|---|
| tt | 15, 22, 44, 8, -8, 16 | 16, 21, 42, 8, -8, 16 | 15, 22, 44, 7, -9, 15 |
| ss | 37, 25, 50, 12, -10, 24 | 6, 22, 44, 10, -12, 22 | 4, 26, 51, 10, -12, 22 |
| ss_cold | 37, 26, 51, 11, -10, 22 | 7, 24, 47, 9, -12, 20 | 6, 26, 52, 10, -11, 21 |
| ff | 53, 17, 34, 8, -6, 12 | 21, 17, 34, 7, -7, 11 | 21, 18, 36, 7, -7, 11 |

PI codes 32 apart sample the same instant of the next UI. The lane bench itself was not rerun with these codes.

## Long-run eye, error estimate and applied offset at tt and ff

These runs are from the model, with the block characterisation of this branch (the same decks as main at 637493d) and rx_top as merged at 637493d. Noise 1 mV, jitter 0.5 ps, seed 1736012389.

`signoff sim signoff/lane.toml model --corner tt -j 1 --out build/signoff/model_tt` (408 CPU seconds) and `signoff sim signoff/lane.toml model --corner ff -j 1 --out build/signoff/model_ff` (561 CPU seconds) ran the new tool. Each model.params was then copied to build/compare, and the tool at 637493d, built from an export of that commit, ran on it with `model --params C.params --no-lane`. The tt pulses are the same as those of tests/cases/model_tt.params. The model step took 16.1 s (old) and 16.0 s (new) at tt, and 16.0 s and 15.5 s at ff.

### Long-run eye of each CTLE code

The long-run eye is the peak-distortion eye of model/README.md. The 16,000-bit eye is measured by meas/eye.cpp on the model's waveform (`build/bin/model_sweep --params C.params --ctle N --eye-bits 16000 --first 1 --last 0`, about 70 CPU seconds a code), and the 400-bit eye is the one that picked the code before.

| Corner, CTLE code | Long-run eye (mV, UI) | Quiet long-run eye (mV, UI) | 16,000 bits (mV, UI) | 400 bits (mV, UI) |
|---|---|---|---|---|
| tt, 0 | −79.3, 0 | −33.8, 0 | | −2.2, 0 |
| tt, 1 | −67.1, 0 | −4.9, 0 | | 9.5, 0.114 |
| tt, 2 | 7.8, 0.048 | 100.0, 0.581 | 55.7, 0.427 | 67.9, 0.553 |
| tt, 3 | 2.6, 0.014 | 106.0, 0.599 | 47.0, 0.290 | 68.2, 0.474 |
| ff, 0 | −71.3, 0 | −28.3, 0 | | −3.6, 0 |
| ff, 1 | −67.9, 0 | −11.4, 0 | | 2.7, 0.043 |
| ff, 2 | −21.1, 0 | 64.8, 0.407 | | 41.5, 0.333 |
| ff, 3 | −5.0, 0 | 93.0, 0.548 | 38.3, 0.247 | 48.3, 0.339 |

The long-run eye picks CTLE code 2 at tt, where the 400-bit eye picked code 3, and code 3 at ff as before. The 16,000-bit eye agrees with the pick at tt. The worst case is far below 16,000 bits because every cursor counts at its worst sign. At tt, at the long-run eye's centre, the victim's cursors other than h0 and h1 sum to 30 mV (code 2) and 36 mV (code 3) in magnitude, 19 mV of it beyond the eighth cursor, where the pulse keeps a tail of about 0.2 mV a UI out to 48 UI. The two neighbours add 46 mV (code 2) and 52 mV (code 3). At code 2, 2 × 79.6 − 2 × (29.8 + 24.5 + 21.6) gives the 7.8 mV. At ff the eye is closed at every code with the neighbours switching, so the figures read a negative height and zero width, and xtalk_height_loss_pct reads over 100%.

### Model bench, old against new

| Figure | tt old | tt new | ff old | ff new |
|---|---|---|---|---|
| ctle_code | 3 | 2 | 3 | 3 |
| long_eye_height_mv, long_eye_width_ui | | 7.82, 0.048 | | −4.98, 0 |
| long_eye_quiet_height_mv | | 99.95 | | 93.01 |
| xtalk_height_loss_pct | | 92.2 | | 105.4 |
| model_eye_height_mv, model_eye_width_ui (400 bits) | 68.2, 0.474 | 67.9, 0.553 | 48.3, 0.339 | 48.3, 0.339 |
| ppm_plus_locked, training cycles | 1, 21,641 | 1, 20,621 | 1, 43,118 | 1, 43,118 |
| ppm_plus_errors in 10,000,064 bits | 174 | 22 | 3,879 | 3,879 |
| ppm_plus_counted_ber_log10 | (−4.76) | −5.66 | (−3.41) | −3.41 |
| ppm_plus_ber_log10 (estimate) | −5.27 | −5.53 | −4.07 | −3.37 |
| ppm_plus_wrong_decisions | | 22 | | 3,798 |
| ppm_plus_applied_ppm, ppm_plus_tracked_ppm | | 200, 199.996 | | 200, 199.998 |
| ppm_minus_locked, training cycles | 1, 42,470 | 1, 42,470 | 1, 43,518 | 1, 43,518 |
| ppm_minus_errors in 10,000,064 bits | 208 | 16 | 4,412 | 4,412 |
| ppm_minus_counted_ber_log10 | (−4.68) | −5.80 | (−3.36) | −3.36 |
| ppm_minus_ber_log10 (estimate) | −5.24 | −5.72 | −4.04 | −3.31 |
| ppm_minus_wrong_decisions | | 14 | | 4,373 |
| ppm_minus_applied_ppm, ppm_minus_tracked_ppm | | −200, −199.999 | | −200, −199.9995 |
| freq_offset_ppm (row model_ppm) | 200 (the option) | 200 (measured) | 200 (the option) | 200 (measured) |
| ber_exponent (stretch row ber) | 5.24 | 5.53 | 4.04 | 3.31 |

The old tool printed no counted rate, and the figures in parentheses are the old run's errors over its bits. At ff the CTLE code is the same, and the old and new tools train and decide identically, so only the estimate moves: it was 0.7 decades below the counted rate and now lies within 0.05 decades of it. At tt code 2 cuts the errors from 174 and 208 to 22 and 16, and the estimate lies within 0.13 decades of the count. Rows model_errors_plus and model_errors_minus still miss at both corners.

The bench's eyescan_agreement row reads "not measured" at both corners, because no tool prints eyescan_width_error_pct yet.

### Codes for the lane

`build/bin/model --params C.params --lane-symbols stim.inc.symbols --neighbour-seeds 0x1234,0x4321 --no-offset-runs`, with stim.inc.symbols written by `build/bin/stimulus --out stim.inc --bits 208 --ui 62.5e-12 --edge 20e-12 --swing 1.2 --cm 0.35 --victim-seed 0x22 --neighbour-seeds 0x1234,0x4321 --min-settle 40`, prints the long-run eye's four figures in this mode too. The lane bench itself was not run.

| Corner | Tool | CTLE | PI | D | E+ | Trims even hi, lo | Model eye on the lane's 208 bits (mV, UI) |
|---|---|---|---|---|---|---|---|
| tt | old | 3 | 15 | 22 | 44 | 0, 2 | 79.0, 0.569 |
| tt | new | 2 | 15 | 20 | 40 | −1, 1 | 68.9, 0.559 |
| ff | old and new | 3 | 21 | 18 | 36 | 0, 2 | 51.1, 0.354 |
