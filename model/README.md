# Link model

The link model runs the receive slice bit by bit in C++ with the real logic, rx_top, built by Verilator, in the loop. Every analog figure that it uses comes from one corner's block runs in model.params. The model decides each UI with the six slicers, hands the logic one 2 GHz word at a time, and applies the codes that the logic drives.

## How a UI is decided

The far end sends precoded PRBS7 (p(k) = b(k) xor p(k−1)) as symbols of ±1, launched at k × ui_ps after bit 0. Each neighbour sends PRBS15 from its own seed, with its edges on the victim's bit clock. The slicer input at time t is the CTLE offset plus the sum, over the three lines and every symbol still inside its pulse response, of the symbol times that line's pulse response at t minus the symbol's launch. The pulse responses are those of the CTLE code on the `ctle_pk` pins. With `ctle_cal` set, the input is the CTLE's calibration offset alone.

The even phase samples on ck0's rising crossing, which for binary PI code c lies at `clock_i_phase_ps + pi_phase_ps[c]` within each 125 ps clock period. The odd phase samples one UI plus `ck180_delay_ps` later. Each slicer weighs the input at its own aperture after its clock. The interpolator's phase is followed through the wrap from code 63 to 0, so a code that steps across the wrap moves the sampling instant by one step and not by a whole period.

A far end that runs fast by ε ppm is modelled as a clock period of 125 × (1 + ε × 10⁻⁶) ps in the far end's time base. At +200 ppm the sampling instant therefore moves 0.4 ps (0.2 PI code) later against the data every 500 MHz cycle, and the logic must walk the code down to follow it.

Each slicer decides 1 when its input, plus noise, exceeds its threshold, offset and trim shift:

| Slicer | Threshold |
|---|---|
| hi | +`dac_d_mv`[D pins] |
| lo | −`dac_d_mv`[D pins] |
| err | E, which follows `dac_e_mv`[E pins] as a first-order step with `dac_e_tau_ns` |

The trim shift is `trim_<slicer>_mv` at the slicer's trim pins. An input within ±`slicer_sensitivity_mv` of the threshold keeps the slicer's previous decision. The bit is hi xor lo.

Noise is Gaussian at each slicer input and jitter is Gaussian on each clock edge (one draw for the three slicers of that edge). Both are drawn by a ziggurat (model/gaussian.hpp) on a 64-bit xorshift generator with a fixed default seed, and every tool prints the noise, jitter and seed that it used. A sigma of zero draws nothing.

A run of 10⁷ bits shows no error rate below 10⁻⁷, so the model also estimates the rate. Every data decision is scored before noise, at the jittered instant, against the symbol whose two main cursors it samples (at each phase inside the UI, the symbol age whose cursors at that delay and one UI later have the larger smaller value). The upper slicer should read 1 on level +1 and the lower slicer on levels 0 and +1. A decision on the wrong side of its threshold counts as one error. A right decision with noiseless margin x adds the Gaussian tail Q(|x|/σ). The sum over the run, divided by the UIs, is the estimated rate, printed beside the rate that the logic's checker counted in the same run. The tails are kept as a logarithm, and terms more than 8σ beyond the closest margin seen are dropped, because each is below 10⁻¹⁴ of the largest.

## Long-run eye

The CTLE code is picked on the worst eye that the pulse responses allow (peak distortion), which no finite pattern can beat. The precoder turns any bit sequence into any symbol sequence, so the level of UI k fixes only the two symbols on its main cursors h0 and h1 (at delay d and d + 1 UI after the symbol's launch). Level +1 sends +1 on both, level 0 sends opposite symbols, and every other victim symbol and every neighbour symbol is free. With R the sum of |h| over every other victim cursor and every neighbour cursor at delay d, the lowest sample of level +1 is h0 + h1 − R and the highest sample of level 0 is |h0 − h1| + R. Both eyes therefore open 2 min(h0, h1) − 2R at delay d.

The height is the largest opening over d, on a 0.25 ps grid across the whole pulse. The width is the span around it where the opening is positive, between the interpolated zero crossings. The same eye with the neighbours quiet gives the height that crosstalk takes:

xtalk_height_loss_pct = (1 − long_eye_height_mv / long_eye_quiet_height_mv) × 100

A pattern of a few hundred bits holds few of the worst neighbour patterns. On the tt pulses of the first cut the eye on 400 bits read 79 mV and 0.57 UI, the eye on 16,000 bits 47 mV and 0.29 UI.

## The logic in the loop

Each 2 GHz word carries eight UIs, bit 0 earliest, even UIs in bits 0, 2, 4 and 6. The model computes the word with the codes that stand, clocks rx_top once with it (clk2g high, then low), reads the code pins, and applies them from the next word on. A code that the logic changes at a clk500 edge therefore reaches the slicers one 2 GHz word (8 UI) after the pins change. The logic's own pipeline (the pins are driven one clk500 cycle after the value, and the loops see the last four words before each edge) comes on top.

The register port is driven as rtl/registers.md describes, with the link running during every access. The Makefile builds rx_top with Verilator into build/verilated when rtl/rx_top.sv is present. Without it, the tools are built against a stand-in that holds fixed codes, and any training stops with a message.

## Driving the model from another program

You drive the model through `gyre::model::Model` (model/model.hpp), which wraps the link and the logic:

| Call | Does |
|---|---|
| `Model(params, options, pattern, logic)` | builds the link from a `Params` and a `LinkOptions` (ppm, noise, jitter, seed, launch offset) |
| `reset()` | pulses rst_n with the link running |
| `write(address, value)`, `read(address)` | register port, one clk500 cycle each way |
| `run_words(n)`, `run_ui(n)` | runs whole 2 GHz words |
| `state()`, `pins()`, `codes()` | state pins, code pins, and the same codes as register values |
| `checker()` | a free-running PRBS7 checker of the model's own on the decoded bits |

`make_verilated_logic()` gives rx_top, and `FixedLogic` gives fixed codes without registers. training.hpp holds the training sequence, the long check and the averaged phase register.

## Register fields and pin bits

model/codes.hpp holds the one table from register fields to pin bits, and its conversions both ways. The model, the logic bench and the lane bench all use it.

| Bus | Width | Register range | Pin format |
|---|---|---|---|
| pi | 6 | 0 to 63 | Gray, g = b xor (b >> 1) |
| d | 6 | 0 to 63 | unsigned |
| e | 7 | −64 to 63 | two's complement |
| trim (six) | 6 | −31 to 31 | sign and magnitude, bit 5 set when negative |
| ctle | 2 | 0 to 3 | unsigned |

## The model tool

When you run `build/bin/model --params model.params`, it runs, in order:

1. the long-run eye of each CTLE code, with the neighbours switching and quiet; the highest eye with the neighbours switching sets the CTLE code unless `--ctle` is given (with `--quiet-neighbours`, the highest quiet eye), and the model's eye at the slicer inputs on the lane's patterns, with noise and jitter off, measured by meas/eye.cpp at that code,
2. training from RESET at +200 ppm, then 10⁷ bits of PRBS7 counted by the logic's checker,
3. the same at −200 ppm,
4. a third training at 0 ppm on the lane's own symbols and time base (`--lane-symbols` names the stimulus tool's .symbols file), which prints the codes for the lane as pin bits. It first runs `--settle-cycles` clk500 cycles in RUN, so that the zero-level vote has moved the phase off the acquisition point, and then takes the PI code from the phase register averaged over 256 reads.

| Option | Default | Meaning |
|---|---|---|
| `--noise-mv` | 1 | noise sigma at each slicer input |
| `--jitter-ps` | 0.5 | jitter sigma on each sampling instant |
| `--seed` | fixed | seed of the noise and jitter generators |
| `--bits` | 10000000 | bits counted after each lock |
| `--ppm` | 200 | size of the far end's offset in both runs |
| `--lane-symbols` | 400 bits of PRBS7 | the lane's symbols; the victim continues the same PRBS7 after them |
| `--neighbour-seeds` | 0x1234,0x4321 | the neighbours' PRBS15 seeds |
| `--max-cycles` | 400000 | clk500 cycles allowed for a training |
| `--settle-cycles` | 20000 | clk500 cycles in RUN before the lane's codes are read |
| `--registers` | none | registers written after reset in every training, as ADDRESS=VALUE,... (for example 0x07=0x00f02083) |
| `--no-offset-runs`, `--no-lane` | | skip the ±200 ppm runs or the lane's training |
| `--quiet-neighbours` | | neighbours send nothing, in the eye and in every run |

Every result is a `name = value` line on stdout, and progress goes to stderr. The main figures are listed below. A training that does not reach RUN prints no error count, so that its row cannot pass.

| Figure | Meaning |
|---|---|
| `ppm_plus_locked`, `ppm_minus_locked` | 1 when training reached RUN |
| `ppm_plus_errors`, `ppm_plus_bits` (and minus) | the logic's PRBS7 counts after lock |
| `ppm_plus_reference_errors` (and minus) | the same bits counted by the model's own checker |
| `ppm_plus_ber_log10` (and minus) | log10 of the estimated error rate, from the decisions wrong before noise and the noise tails of the rest |
| `ppm_plus_estimate_bits`, `ppm_plus_wrong_decisions` (and minus) | UIs that the estimate covers, and its decisions wrong before noise |
| `ppm_plus_counted_ber_log10` (and minus) | log10 of the logic's errors over its bits in the same run, printed when it counted an error |
| `ber_exponent` | minus the worse of the two estimates, printed only when both runs locked |
| `ppm_plus_<bus>_code` (and minus) | codes at lock, as register values |
| `ppm_plus_applied_ppm` (and minus) | far end's offset that the link applied over the whole run, from the ramp of its sampling instant against the far end's symbols with the interpolator's steps taken out |
| `ppm_plus_tracked_ppm` (and minus) | offset that the interpolator followed while the bits were counted |
| `freq_offset_ppm` | the smaller of `ppm_plus_applied_ppm` and minus `ppm_minus_applied_ppm`, printed after both runs, so that a run that drifts the wrong way reads negative |
| `noise_mv`, `jitter_ps`, `seed` | what the runs assumed |
| `lane_<bus>_pins` | codes for the lane, as pin bits |
| `lane_phase_codes` | the averaged phase register, in PI codes |
| `long_eye_height_mv`, `long_eye_width_ui` | long-run eye at the chosen CTLE code, neighbours switching |
| `long_eye_quiet_height_mv`, `xtalk_height_loss_pct` | the same eye with the neighbours quiet, and the share of its height that the neighbours take |
| `long_eye_ctle<code>_height_mv` | long-run eye of each CTLE code, neighbours switching |
| `model_eye_height_mv`, `model_eye_width_ui` | the model's eye on the lane's patterns and CTLE code |

The long-run eye's figures come before any training, so they are printed in every mode, with or without `--lane-symbols`, `--no-lane` or `--no-offset-runs`. The bench `model` (benches/model.sh) runs benches/characterise.sh at the corner to write model.params, then the tool without the lane's training, and prints its figures as the model rows.

## Fixed-code sweep

`build/bin/model_sweep --params model.params` runs the link without the logic at fixed codes (`--ctle`, `--d`, `--e`, and `--trim-hi`, `--trim-lo` and `--trim-err` on both phases, 0 unless given) and prints, for each PI code from `--first` to `--last`, the even phase's sampling instant inside the UI and the errors that the model's own checker counts in `--bits` bits. With `--eye-bits N` it first measures the eye on N bits of the same patterns with meas/eye.cpp, and prints the worst margin of the even upper and lower data slicers at the applied D for each phase from 20 to 60 ps. The margins use the latency of the eye's centre. Noise, jitter, ppm and quiet neighbours take the same options as the model tool.

## Training trace

`build/bin/model_trace --params model.params` trains from reset at `--ppm` (200 unless given) and prints, every `--every` cycles, the time, the sequencer state, E+, E-, D, the unwrapped phase register in PI codes and the even sampling instant inside the UI in ps. `--seed` sets the noise and jitter generators as in the model tool.

## Speed

`make model-speed` prints the bits a second with rx_top in the loop on one core, at +200 ppm with the default noise and jitter. It reads tests/cases/synthetic.params unless `SPEED_PARAMS` names another file. Each pulse is sampled once, at 128 phases a UI, as a row of taps (one a symbol, oldest first). Each line keeps the symbols sent as ±1 in a ring that is written twice over, so that the last taps' worth is always one contiguous block. A clock edge takes the dot product of that block with the rows of the two grid phases around each slicer's instant, and interpolates linearly between them. The three slicers of one edge share the rows.
