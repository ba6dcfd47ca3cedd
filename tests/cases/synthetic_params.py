#!/usr/bin/env python3
"""Write tests/cases/synthetic.params, a made-up corner for the model's tests."""
import math
import sys

ui = 62.5
step = 5.0
points = int(50 * ui / step)


def gauss(t, centre, width):
    return math.exp(-0.5 * ((t - centre) / width) ** 2)


def raised_cosine(t, centre, rolloff):
    x = (t - centre) / ui
    if abs(x) > 8.0:
        return 0.0
    sinc = 1.0 if x == 0.0 else math.sin(math.pi * x) / (math.pi * x)
    denominator = 1.0 - (2.0 * rolloff * x) ** 2
    if abs(denominator) < 1e-9:
        return sinc * math.pi / 4.0
    return sinc * math.cos(math.pi * rolloff * x) / denominator


def victim(code):
    # Duobinary: two raised-cosine pulses one UI apart, so the precursor crosses zero at the eye centre;
    # the outer level is near 160 mV at code 2, and a slow undershoot stands for the channel's tail
    amplitude = 72.0 + 4.0 * code
    rolloff = 0.9 - 0.1 * code
    return [amplitude * (raised_cosine(t, 300.0, rolloff) + raised_cosine(t, 300.0 + ui, rolloff))
            - 0.4 * gauss(t, 900.0, 300.0) for t in (i * step for i in range(points))]


def neighbour(code, sign):
    # Far-end crosstalk is the derivative of the edge, a few mV at the slicers
    width = 20.0 - code
    return [sign * (6.0 + code) * (t - 300.0) / width * gauss(t, 300.0, width) * math.exp(0.5)
            for t in (i * step for i in range(points))]


def line(key, values):
    return key + " = " + " ".join("%.4g" % (v if abs(v) > 1e-6 else 0.0) for v in values)


def main(path):
    out = ["# Synthetic model.params for the model's tests and speed run, written by tests/cases/synthetic_params.py;"
           " no circuit produced it",
           "corner = synthetic", "vdd_v = 0.7", "ui_ps = 62.5", "pulse_step_ps = %g" % step]
    for code in range(4):
        out.append(line("pulse_victim_ctle%d_mv" % code, victim(code)))
        out.append(line("pulse_neighbour1_ctle%d_mv" % code, neighbour(code, 1.0)))
        out.append(line("pulse_neighbour2_ctle%d_mv" % code, neighbour(code, 0.8)))
    out += ["ctle_offset_mv = 3", "ctle_cal_offset_mv = 2.5",
            "slicer_offset_mv = 4 -6 2 -3 5 -1",
            "slicer_sensitivity_mv = 0.5 0.5 0.5 0.5 0.5 0.5",
            "slicer_aperture_ps = 8 8.5 7.5 8 8.2 7.8"]
    for name in ("even_hi", "even_lo", "even_err", "odd_hi", "odd_lo", "odd_err"):
        out.append(line("trim_%s_mv" % name, [(-1.5 if pins & 32 else 1.5) * (pins & 31) for pins in range(64)]))
    out.append(line("dac_d_mv", [4.0 * pins for pins in range(64)]))
    out.append(line("dac_e_mv", [4.0 * (pins - 128 if pins & 64 else pins) for pins in range(128)]))
    out.append("dac_e_tau_ns = 1.2")
    out.append(line("pi_phase_ps", [(10.0 + code * 125.0 / 64 + 0.6 * math.sin(code * math.pi / 16)) % 125
                                    for code in range(64)]))
    out += ["ck180_delay_ps = 0.5", "clock_i_phase_ps = 0"]
    with open(path, "w") as handle:
        handle.write("\n".join(out) + "\n")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "tests/cases/synthetic.params")
