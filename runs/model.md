# Link model runs

All figures here come from the C++ link model, with rx_top built by Verilator 5.046 from rtl/ as merged from the logic branch (commit c366a9f). Each run used one core on the shared 8-core machine, whose load average stood near 7 from other ngspice runs.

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
