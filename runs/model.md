# Link model runs

All figures here come from the C++ link model, with rx_top built by Verilator 5.046 from rtl/ as merged from the logic branch (commit c366a9f, and 83e42ed where stated). Each run used one core on the shared 8-core machine, whose load average stood near 7 from other ngspice runs.

## Speed

| Command | Parameters | Bits | Time | Bits a second |
|---|---|---|---|---|
| `make model-speed` | tests/cases/synthetic.params, +200 ppm, noise 1 mV, jitter 0.5 ps | 2 × 10⁷ | 25.1 s | 0.80 × 10⁶ |
| `build/bin/model_speed --params tests/cases/synthetic.params --bits 4000000 --fixed` | the same, fixed codes instead of rx_top | 4 × 10⁶ | 3.6 s | 1.1 × 10⁶ |

The goal of 10⁷ bits a second is not met. rx_top takes under 2% of the time. The table lookups of the superposition take about half, and the Gaussian noise a quarter. Two runs of 10⁷ bits and their training take about 25 s a corner at this speed.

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
