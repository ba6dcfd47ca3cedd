# Clock-loop vote at ±200 ppm

The clock loop needs a timing vote that is counted in most cycles, restores the phase from both sides of the eye from acquisition on, and centres both phases. Two votes were compared on the model before one was built:

- (a) a partial-response Mueller-Muller vote on the outer-level error samples, e(k) (a(k+1) − a(k−2)) on every UI decided at the level that E tracks, mirrored for −H, whose mean is zero where h(−1) = h(2). It needs no new circuit and is counted in the E+ and E− blocks (104 of every 128 cycles).
- (b) a fourth slicer per phase at zero threshold, the error slicer's twin with its own trim and demultiplexer, so 32 more bits reach the logic at 2 GHz. Its vote is the sign of every UI decided 0 after an outer level, which holds h1 − h0, and it is counted in every cycle on both phases.

Both votes ran in the same build (commit c6f93f7, where bit 7 of MM selected the zero-slicer vote), with the same loop: acquisition gains in the first LOCK (`kp_lock` 7, `ki_lock` 2), tracking gains after it (`kp` 3, `ki` 0), and a bias of −8 that counts only in cycles without a vote. In the model the zero slicer takes the error slicer's offset, sensitivity, aperture and trim table, and the logic calibrates it like the other six. No circuit of the zero slicer exists yet. Every figure here comes from the model with the Verilated logic, on the block figures of the model bench at commit 637493d (`/work/scratch/model_base/spec/model/C/model.params`), with 1 mV of noise and 0.5 ps of jitter.

## Commands

    build/bin/model --params P --no-lane --registers 0x07=0x00f82003,0x09=0x00f80027      (a)
    build/bin/model --params P --no-lane --registers 0x07=0x00f82083,0x09=0x00f80027      (b)
    build/bin/model_trace --params P --ctle C --ppm 0 --cycles 60000 --every 250 --registers 0x07=0x00f82003,0x09=0x00f80027
    build/bin/model_sweep --params P --ctle C --d D --e E --trim-hi H --trim-lo L --trim-err R --bits 1000000

Each model run trains from RESET at +200 and at −200 ppm and, once in RUN, checks 10^7 bits. The phase figures are the even phase's sampling instant in the UI, aperture included, read every 16 clk500 cycles over the checked run; the wander is its peak-to-peak in PI codes of 1.95 ps (2 UI over 64 codes). The sweep holds the PI code fixed at 0 ppm and counts errors over 10^6 bits at each code, with the CTLE code, D, E and trims of the zero-slicer lock at that corner (tt: CTLE 3, D 22, E 44, trims −1, 1, −1; ss: 3, 26, 51, −1, 1, −1; ss_cold: 2, 26, 52, −1, 1, −1; ff: 3, 18, 36, 0, 2, −1). The lock point of vote (a) comes from the training trace at 0 ppm, averaged over the reads from 60 µs to 120 µs, because it reached RUN at no corner at ±200 ppm.

## Results

| Corner | Error-free window of the sweep (10^6 bits a code) | Before (zero-level vote, commit 637493d), errors + / − | (a) at ±200 ppm | (a) lock point at 0 ppm | (b) errors in 10^7 bits, + / − | (b) phase, + / − | (b) wander, + / − |
|---|---|---|---|---|---|---|---|
| tt | 38.6 to 40.3 ps (16 errors at 37.2 ps, 66 at 42.1 ps) | 174 / 208 | FAIL at both, frequency learned −3.9 and −0.5 ppm | 22.3 ps | 479 / 443 | 38.25 / 38.63 ps | 3.46 / 3.27 codes |
| ss | 43.1 to 49.3 ps (12 at 41.0 ps, 9 at 50.7 ps) | 1 / 0 | FAIL at both, +35.0 and +49.1 ppm | 48.2 ps | 0 / 0 | 44.88 / 45.25 ps | 3.19 / 3.19 codes |
| ss_cold | 39.4 to 43.8 ps (195 at 37.5 ps, 6 at 45.7 ps) | 53 / 0 | FAIL at both, +28.2 and +36.3 ppm | 42.1 ps | 0 / 0 | 41.73 / 42.10 ps | 2.48 / 2.45 codes |
| ff | 34.1 ps, one code (590 at 31.4 ps, 354 at 37.7 ps) | 3,879 / 4,412 | FAIL at both, +17.1 and +18.5 ppm | 18.9 ps | FAIL (CHECK time-out after the retry, frequency −198.2 ppm) / 4,960 | — / 34.03 ps | — / 4.86 codes |

Vote (a) reached RUN at no corner and at neither offset. Every run ended in FAIL with cause 3 (CHECK time-out after the retry), and the integral path learned 17 to 49 ppm instead of ∓200. At tt and ff its lock point lies 15 to 16 ps ahead of the error-free window. Read off the victim pulses at CTLE code 3 of the same parameter files, h(−1) is 0.07 mV (tt) and 0.03 mV (ff) where h0 = h1, while h(2) is −6.4 mV and −3.6 mV, so h(−1) = h(2) only 19.5 ps (tt) and 23.8 ps (ff) before that point, where the eye is closed. The vote needs exactly one outer-level neighbour, so it has few votes near its lock point and too little gain to hold 200 ppm while the frequency is learned.

Vote (b) learned the frequency within 3 ppm at every corner and trained at both offsets at tt, ss and ss_cold and at −200 ppm at ff. Its lock point lies inside the sweep's window at ss and ss_cold and on the window's single code at ff, and 1.0 to 1.4 ps ahead of the window's centre at tt. It took ss_cold from 53 errors to 0 and kept ss at 0. At tt and ff the window itself is about 4 ps wide, near two PI steps, so the loop's wander of 3.3 to 4.9 codes (it dithers across steps of 1.6 to 3.6 ps) takes it outside. The CHECK at ff +200 ppm timed out because the error rate at the window (about 5 × 10^−4) rarely allows 256 clean words in a row. These misses come from the eye and the interpolator's steps, and no vote that places the phase would clear them.

The zero-slicer vote (b) was built. The odd phase's error slicer held at zero was not run, for the reason in the design review (too few votes at +200 ppm, one phase centred).

## The built loop

`mm_cdr` now counts the zero-slicer vote on UIs 1 to 31 of every word, in every cycle, from the first LOCK on, and the partial-response vote, the Mueller-Muller vote and the level loop's E = 0 block are gone. The bias counts only in cycles that hold no vote, so that a loop started where the eye is closed (no UI decided 0) walks until votes appear, and the lock point no longer depends on it. The sequencer clears the integral path while the retry walks its 16 codes. A `hold` input stops the votes and the integral path's learning while the learned frequency keeps turning the phase, for the eye scan, and the phase register keeps 2^-20 code (26 bits). The phase step is limited to one code less 2^-20 a cycle, so the PI code moves at most one code a cycle. The logic calibrates the two zero slicers after the other six and adds the common trim to them as well. The register map is in `rtl/registers.md`.

| Figure | Value | Command |
|---|---|---|
| Lint warnings | 0 | `make logic-lint` |
| Logic tests | 9, 40 and 12 passed, 0 failed (PRBS7 pair, sequencer, clock loop) | `make logic-test` |
| Generic cells | 5,626, against 5,544 at 637493d | `make logic-synth` |
| ASAP7 cell estimate | 4,892, against 4,938 at 637493d | the command in `runs/logic.md` |
| Unknown outputs after reset | 0 of 106 | `signoff sim signoff/lane.toml reset -j 1` |

The loop change costs no cells on the ASAP7 estimate: the zero stream's 64 flip-flops, two more trims and the wider phase register are paid for by the two votes and the E = 0 block that were removed.

## Tracking gains

With the first tracking gains (`kp` 3, `ki` 0) the ff lock at +200 ppm timed out in CHECK. Higher tracking gains halve the errors at tt and ff and leave ss and ss_cold at 0, although the wander does not shrink. The defaults are now `kp` 5 and `ki` 2. Each row is one model run, `build/bin/model --params P --no-lane --registers 0x07=MM`, on the bench's own parameter files (`build/signoff/vote_C/spec/model/C/model.params`, the same figures as at 637493d).

| MM | tt errors + / − | ff errors + / − | Wander at ff, codes |
|---|---|---|---|
| 0x00F8_2003 (`kp` 3, `ki` 0) | 459 / 384 | no lock / 4,756 | — / 4.86 |
| 0x00F8_2025 (`kp` 5, `ki` 2) | 284 / 136 | 2,290 / 1,439 | 4.57 / 4.81 |
| 0x00F8_2026 (`kp` 6, `ki` 2) | 353 / 146 | 2,212 / 809 | 5.70 / 5.92 |

At ff with 10^6 bits and noise seeds 1, 2 and 3 (`--seed N --bits 1000000`), `kp` 3 failed to lock at one offset in two of the three seeds and counted 449 to 492 errors, while `kp` 5, `ki` 2 locked at both offsets every time with 112 to 238 errors. With the same gains ss and ss_cold stay at 0 errors (runs on `/work/scratch/model_base/spec/model/C/model.params`).

## Model rows

The rows come from `signoff sim signoff/lane.toml model --corner C -j 1 --out build/signoff/vote2_C` (vote_ss_cold for ss_cold), which characterises the blocks on the schematic and then trains and runs 10^7 bits at each offset on the model.

| Corner | Lock + / − | Errors in 10^7 bits + / − | Phase, ps | Wander, codes | ber_exponent | ngspice CPU |
|---|---|---|---|---|---|---|
| tt | 1 / 1 | 292 / 149 (174 / 208 before) | 38.28 / 38.67 | 3.61 / 3.62 | 5.14 | 484 s |
| ss | 1 / 1 | 0 / 0 (1 / 0 before) | 44.90 / 45.30 | 3.54 / 3.48 | 12.04 | 505 s |
| ss_cold | 1 / 1 | 0 / 0 (53 / 0 before) | 41.75 / 42.14 | 2.95 / 2.78 | 23.63 | 568 s |
| ff | 1 / 1 | 2,349 / 1,453 (3,879 / 4,412 before) | 33.67 / 34.07 | 5.04 / 4.82 | 4.35 | 580 s |

The model step itself takes 12 to 18 CPU seconds a corner. With the first gains the benches read 459 / 384 errors at tt (`build/signoff/vote_tt`), 0 / 0 at ss (`vote_ss`), and at ff no lock at +200 ppm (CHECK time-out after the retry) and 4,756 errors at −200 ppm (`vote_ff`). The ss_cold run in `vote_ss_cold` reached its model step after the gains had changed, so its figures are for the defaults.

model_lock_plus, model_lock_minus, model_errors_plus and model_errors_minus are met at ss and ss_cold, the locks are met at tt and ff, and the error rows miss at tt and ff.

## What limits tt and ff

At tt and ff the model puts the remaining errors on the neighbours' crosstalk and the interpolator's bends, not on the vote. Each row below is `build/bin/model --params P --no-lane` with the option named, on the bench's parameter files, with the defaults of this design. `--straight-pi` replaces the interpolator's measured curve by its best straight line of slope 2 UI over 64 codes (its mean offset kept), and `--quiet-neighbours` silences both neighbours.

| Corner | Run | Errors + / − | Wander, codes + / − |
|---|---|---|---|
| tt | as measured | 292 / 149 | 3.61 / 3.62 |
| tt | `--straight-pi` | 20 / 27 | 2.39 / 2.45 |
| tt | `--quiet-neighbours` | 0 / 0 | 2.86 / 2.82 |
| tt | both | 0 / 0 | 1.97 / 1.89 |
| ff | as measured | 2,349 / 1,453 | 5.04 / 4.82 |
| ff | `--straight-pi` | 100 / 82 | 2.58 / 2.45 |
| ff | `--quiet-neighbours` | 0 / 0 | 4.75 / 4.33 |
| ff | both | 0 / 0 | 2.09 / 2.11 |

A straight interpolator removes 89 % of the errors at tt and 95 % at ff, and quiet neighbours remove all of them at both corners. The two are not separate shares of one total: the crosstalk narrows the window to about two PI steps, and the bends then walk the sampling instant out of it. The same runs with the first gains (`kp` 3, `ki` 0, at 5533a1c) gave 7 / 6 and 44 / 42 errors with the straight interpolator, 0 / 0 with quiet neighbours, and a wander of 1.5 to 1.6 codes with the straight interpolator. The loop's own wander is therefore about 1.6 to 2.5 codes peak to peak, within the ±2 codes of the architecture's budget, and the rest of the measured wander is the interpolator's bends.

Three attempts were made on the loop for the tt and ff error rows: the zero-slicer vote itself (459 / 384 at tt, no lock / 4,756 at ff), higher tracking gains (`kp` 5 and `ki` 2: 292 / 149 and 2,349 / 1,453, now the defaults), and `kp` 6 with `ki` 2 (353 / 146 and 2,212 / 809). None reaches 0, and the runs above place the cause in the eye and the interpolator.

## Lane at tt and ff

The lane bench trains on the model at 0 ppm with the lane's own stimulus and runs the transistor lane with the codes that it finds (`signoff sim signoff/lane.toml lane --corner C -j 1 --out build/signoff/vote_lane_C`, schematic). The zero slicers exist only in the model, and the lane deck takes no code for them.

| Corner | PI code (averaged phase) | D, E, CTLE | PRBS7 errors | Bench CPU |
|---|---|---|---|---|
| tt | 14 (14.25) | 22, 45, 3 | 0 in 128 bits | 9.5 min |
| ff | 20 (20.21) | 18, 36, 3 | 0 in 136 bits (1 in 136 before) | 10.6 min |

Both PI codes lie on the sweep's error-free codes (14 and 15 at tt, 20 at ff). The other rows of those runs read as before: eye 78.2 mV and 0.561 UI at tt and 49.1 mV and 0.363 UI at ff, model agreement 1.52 % and 2.23 %, xtalk_loss 39.22 % and 55.87 % (missed at ff, as before).
