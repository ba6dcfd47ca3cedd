# Energy by block at tt

The block benches that print a power were run at tt at commit 14ec50e, whose circuits are those of the round-5 CI run (since its commit c30cb84 no file under circuits/ or benches/ has changed, and under signoff/ only the pending list), one bench at a time on one core of a shared machine. Every figure is from the schematic with estimated wire loads. The lane's total is the lane bench's energy in that CI run (`runs/signoff_ci_round5.md`).

    signoff sim signoff/lane.toml ctle --corner tt -j 1 --out build/signoff/doc_ctle
    signoff sim signoff/lane.toml thr --corner tt -j 1 --out build/signoff/doc_thr
    signoff sim signoff/lane.toml pi --corner tt -j 1 --out build/signoff/doc_pi

| Bench | Figures printed | CPU time (s) |
|---|---|---|
| ctle | power_mw 0.62317, peaking_db 6.8972, out_cm_v 0.50237 | 1.8 |
| thr | dac_power_uw 38.195, cm_difference_mv 0.52418, d_step_mv 4, e_step_mv 4.0002, e_tau_ns 2.7879 | 77.3 |
| pi | pi_power_uw 530.41, cml2cmos_power_uw 40.042, clkbuf_power_uw 161.57, min_step_ps 1.1752, max_step_ps 3.1464, min_pulse_ps 60.269, duty_pct 50.082, codes 64 | 314.1 |

Each bench measures its block on its own supply with its own loads:

- ctle: the CTLE's supply at the operating point, code 3, loaded by 6 fF a side for its slicers and 40 um of wire, with the bias block and the termination on a separate supply.
- thr: the threshold DAC's supply at the operating point with D 20 and E +40, common-mode loop included. The pads, termination, bias and CTLE share another supply, and the six slicers have a third.
- pi: the average over the sweep of all 64 codes and the wrap of each block's supply. The interpolator's supply also carries the 20 µA reference current. The clock buffer drives 7 fF and 30 um of wire a phase in place of its slicers and divider.

| Block | Power at tt (mW) | Source | Budget (mW) |
|---|---|---|---|
| CTLE | 0.623 | ctle bench | 0.9 |
| Threshold DAC | 0.038 | thr bench | 0.2 with the trims, bias and vcm |
| Interpolator with its input buffers and the reference | 0.530 | pi bench | 1.5 |
| cml2cmos | 0.040 | pi bench | 1.5 with the clock buffers |
| Clock buffers | 0.162 | pi bench | |
| Sum of the blocks above | 1.393 | | |
| The rest, by difference | 0.655 | lane less the blocks above | 2.1 for the slicers and SR latches (1.2), XOR and demux (0.6) and dividers (0.3) |
| Lane, vdd and vddc with the reference current | 2.048 (0.128 pJ/bit) | lane bench, CI round 5 | 6.2 (0.39 pJ/bit) |

The lane's power is its printed energy times 16 Gb/s, so it carries the rounding of 0.128 pJ/bit (about 0.008 mW). The rest holds the slicers with their trims, the decoders, the dividers, the demultiplexers, the bias block and the termination's common-mode divider. Because it is taken by difference, it also carries the difference between the benches' loads and the lane's and the reference current counted in both the pi bench and the lane. Every block lies within its budget, and the lane uses a third of the architecture's budget and a sixth of the specification's 0.8 pJ/bit (12.8 mW).

Where the round-5 record prints the same figure at tt, these runs agree with it to its last digit (thr.cm_difference_mv 0.52 mV, pi.min_pulse_ps 60.27 ps).
