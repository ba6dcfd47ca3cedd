# Acquisition trials at ff

At ff the lane bench stops because the model's training on the lane's stimulus ends in FAIL (cause 3, CHECK time-out after the retry). These trials looked for the cause on the model alone, with the block figures of the last whole runs at each corner (build/signoff/lane_C/spec/lane/C/blocks/model.params), the lane's own stimulus for the lane training, and four noise seeds for the trainings at +200 and -200 ppm with 200,000 bits after lock. Every figure here comes from the model with the Verilated logic. The RTL changes were made in a scratch copy and are not in the design.

Each row was made by

    build/bin/model --params P --lane-symbols S --neighbour-seeds 0x1234,0x4321 --no-offset-runs [--registers R]
    build/bin/model --params P --seed N --bits 200000 --no-lane [--registers R]      (N = 1 to 4)

and the trace by `build/bin/model_trace --params P --ppm 0 --ctle 3 --cycles 60000 --every 1500`.

## What the trace shows

In the first LOCK the Mueller-Muller vote with the acquisition bias of -40 places the phase on the eye's late edge, as the register guide says, and E+ stays at its start value of 32 codes, because the phase settles where the outer level has come down to E rather than E rising to the outer level. At ff that point lies about 14 codes (27 ps) after the centre that the zero-level vote finds later, and the eye is 22 ps wide. CHECK then starts with the tracking gains and the zero-level vote, which moves the phase 22 codes the wrong way (the late edge lies outside its capture range at ff), CHECK times out, and the retry slews 16 codes on and locks at code 53 with E+ at 36. On the lane's own stimulus the retry's CHECK times out as well.

The offset bench showed the same on its clean pulse: E+ stayed at 32 through LOCK and rose to 48 only in RUN (`runs/offset.md`).

## Trials

| Trial | Lane training tt / ss / ss_cold / ff | Locks at +200 ppm, of 4 seeds, tt / ss / ss_cold / ff | Locks at -200 ppm |
|---|---|---|---|
| Design as it stands | locks / locks / locks / FAIL | 4 / 4 / 4 / 4 | 4 / 4 / 4 / 4 |
| Zero-level votes in the first LOCK too, acquisition bias -40 | locks at every corner (ff at code 21) | 0 / 0 / 0 / 0 | 4 / 0 / 0 / 4 |
| The same with acquisition bias 0 | locks at every corner | 0 / 0 / 0 / 0 | 0 / 0 / 0 / 0 |
| Both votes in the first LOCK (Mueller-Muller in the E+ and E- blocks, zero-level in the E = 0 blocks), bias in every counted cycle | FAIL at every corner | 0 / 0 / 0 / 0 | 0 / 0 / 0 / 0 |
| Both votes, bias 0 | locks at every corner | 4 / 1 / 4 / 4 | 0 / 0 / 0 / 0 |
| Both votes, bias -40 with the Mueller-Muller votes only | locks at every corner (ff at code 53) | 0 / 4 / 4 / 0 | 4 / 1 / 3 / 3 |
| Both votes, bias -24 with the Mueller-Muller votes only | locks at every corner | 0 / 4 / 4 / 0 | 4 / 2 / 4 / 4 |
| Both votes, bias -16 with the Mueller-Muller votes only | locks at every corner | 0 / 4 / 4 / 1 | 4 / 4 / 2 / 4 |

With the zero-level vote alone in the first LOCK the phase drifts for two whole blocks between the E = 0 blocks, up to about 25 codes at 200 ppm, so the integral path learns a wrong frequency (-38 ppm at +200 ppm). With both votes and a bias in every counted cycle the two votes hold different lock points and the integral path integrates their difference, so the phase walks. Every change that lets the lane train at ff costs lock at +200 or -200 ppm at some corner. The first LOCK needs a vote with a restoring force on both sides of the eye that is counted in most cycles; none of these trials gives one, and the design keeps its acquisition as it stands.
