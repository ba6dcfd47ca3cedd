#!/usr/bin/env python3
# Decision path timing
import os
import subprocess
import sys

import numpy as np

ROOT = os.getcwd()
PS = 1e-12

# slicer thresholds and input levels, differential mV
D_CODE, E_CODE = 25, 50
D_MV, E_MV = 4 * D_CODE, 4 * E_CODE
# Each level is held for one even and one odd sample. The pattern steps every slicer
# across its threshold 5 mV beyond it and at the largest input, both ways, and walks
# the bit into and out of the zero level, slowly and fast. Names stand for 5 mV past a
# slicer's own threshold, found first with the real source impedance (hi+ is 5 mV
# above the hi slicer's threshold, hi- 5 mV below it). A 5 mV level that changes a
# decision follows a level near it, because the CTLE's 444 ohm load leaves about 2 %
# of a large step at the sample.
PATTERN = [0, "hi-", "hi+", "hi-", 250, "err+", "err-", "err+", -250, "lo-", "lo+", "lo-",
           0, -250, 250, 0, 250, "lo+", "lo-", "hi-", "hi+", 0]
OVERDRIVE_MV = 5
SLICERS = (("hi", D_MV), ("lo", -D_MV), ("err", E_MV))

# threshold search by bisection, because the slicers' thresholds land up to a third
# away from the DAC's setting (wide at tt and ff, narrow at ss)
SEARCH_SCALE = 1.0
SEARCH_MV = 15
SEARCH_SHARE = 0.45
SEARCH_STEPS = 8

# clock and pattern timing
PERIOD = 125 * PS
CLOCK_START = 300 * PS
EDGE = 15 * PS
INPUT_EDGE = 20 * PS
BUFFER_DELAY = 15 * PS
SKIP = 2

# capture flop ramp, toggles from 60 ps before to 10 ps after each capture edge
RAMP_FIRST = -60 * PS
RAMP_STEP = 1.5 * PS
RAMP_TESTS = 47
RAMP_LAST = RAMP_FIRST + (RAMP_TESTS - 1) * RAMP_STEP
PUSHOUT = 1.10


def log(text):
    print(f"decision: {text}", file=sys.stderr, flush=True)


def fail(text):
    log(text)
    sys.exit(1)


def env(name):
    value = os.environ.get(name)
    if not value:
        fail(f"{name} is not set, run the bench under signoff")
    return value


WORK = env("SIGNOFF_DIR")
HEADER = env("SIGNOFF_HEADER")
NETLIST = env("SIGNOFF_NETLIST")
VDD = float(env("SIGNOFF_VDD"))
RFAC = float(os.environ.get("SIGNOFF_RFAC", "1"))
OSDI = os.path.join(env("PDK_ROOT"), "asap7/models/osdi/bsimcmg.osdi")


def code_lines(prefix, width, value):
    out = []
    for bit in range(width - 1, -1, -1):
        level = "{vdd}" if (value >> bit) & 1 else "0"
        out.append(f"V{prefix}{bit} {prefix}{bit} 0 {level}")
    return out


def pin_load(name, node, supply):
    # one demux clock pin, the 1-fin inverter that it drives
    geo = "asej={fp*sdl} adej={fp*sdl} psej={2*(fp+sdl)} pdej={2*(fp+sdl)}"
    return [f"N{name}p {name}_o {node} {supply} {supply} pmos_lvt nfin=1 {geo}",
            f"N{name}n {name}_o {node} 0 0 nmos_lvt nfin=1 {geo}",
            f"Cw_{name}_o {name}_o 0 {{0.15f*cfac*wire}}"]


def write_deck(name, body, saves, stop, control=""):
    lines = [f"* decision bench, {name}, corner {os.environ.get('SIGNOFF_CORNER', 'unknown')}",
             f".include {HEADER}", f".include {NETLIST}",
             f".include {ROOT}/circuits/phase.sp", ".param fp=27n sdl=36n", ""]
    lines += body
    lines += ["", ".control", "set num_threads=1", f"save {' '.join(saves)}",
              f"tran 0.5p {stop / PS:.1f}p 0 1p",
              "let tend = time[length(time)-1]",
              "echo \"run_end = $&tend\"",
              control,
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata {name}.txt {' '.join(saves)}",
              "echo run_finished", ".endc", ".end", ""]
    with open(os.path.join(WORK, f"{name}.sp"), "w") as handle:
        handle.write("\n".join(lines))


def run_deck(name, stop):
    log(f"ngspice {name}")
    with open(os.path.join(WORK, f"{name}.log"), "w") as out:
        code = subprocess.call(["ngspice", "-b", f"{name}.sp"], cwd=WORK, stdout=out,
                               stderr=subprocess.STDOUT)
    text = open(os.path.join(WORK, f"{name}.log")).read()
    if code != 0:
        fail(f"ngspice {name} exited with {code}, see {WORK}/{name}.log")
    if "run_finished" not in text:
        fail(f"ngspice {name} did not finish, see {WORK}/{name}.log")
    for line in text.splitlines():
        low = line.lower()
        if low.startswith("error") or "timestep too small" in low or "simulation interrupted" in low:
            fail(f"ngspice {name}: {line.strip()}")
        if line.startswith("run_end = "):
            end = float(line.split("=")[1])
            if end < stop * 0.999:
                fail(f"ngspice {name} stopped at {end / PS:.1f} ps of {stop / PS:.1f} ps")
    data = np.loadtxt(os.path.join(WORK, f"{name}.txt"), skiprows=1)
    names = open(os.path.join(WORK, f"{name}.txt")).readline().split()
    keys = [n.lower().removeprefix("v(").removesuffix(")") for n in names]
    return dict(zip(keys, data.T))


def crossings(time, wave, level):
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    out = []
    for i in index:
        frac = (level - wave[i]) / (wave[i + 1] - wave[i])
        out.append((time[i] + frac * (time[i + 1] - time[i]), 1 if above[i + 1] else -1))
    return out


def rising(time, wave, level):
    return np.array([t for t, sense in crossings(time, wave, level) if sense > 0])


def value_at(time, wave, when):
    return float(np.interp(when, time, wave))


# capture flop, setup and hold

def clock_lines(supply):
    return ["* sampling clock at the slicers, 50 ohm and 15 ps edges, started after the supply",
            f"Vck0 ck0_drv 0 pulse(0 {{vdd}} {CLOCK_START / PS}p 15p 15p 47.5p 125p)",
            f"Vck180 ck180_drv 0 pulse(0 {{vdd}} {(CLOCK_START + PERIOD / 2) / PS}p 15p 15p 47.5p 125p)",
            "Rck0 ck0_drv ck0 50", "Rck180 ck180_drv ck180 50",
            "Cck0 ck0 0 {6f + 0.2f*30*cfac*wire} $ three slicer clock pins and the 30 um spine",
            "Cck180 ck180 0 {6f + 0.2f*30*cfac*wire} $ three slicer clock pins and the 30 um spine",
            "",
            "* both dividers as in the lane",
            f"Xdiv4 ck0 ck180 i4 i4b q4 q4b {supply} 0 div2",
            f"Xdiv2g i4 i4b clk2g clk2gb q2 q2b {supply} 0 div2",
            "Cw_i4 i4 0 {0.2f*20*cfac*wire}", "Cw_i4b i4b 0 {0.2f*20*cfac*wire}",
            "Cw_q4 q4 0 {0.2f*20*cfac*wire}", "Cw_q4b q4b 0 {0.2f*20*cfac*wire}",
            "Cw_clk2g clk2g 0 {0.2f*40*cfac*wire}", "Cw_clk2gb clk2gb 0 {0.15f*cfac*wire}",
            "Cw_q2 q2 0 {0.15f*cfac*wire}", "Cw_q2b q2b 0 {0.15f*cfac*wire}"]


def flop_body(toggles):
    body = ["* supply ramped from 0 V for a defined start",
            "Vddc vddc 0 pwl(0 0 100p {vdd})", ""]
    body += clock_lines("vddc")
    body += ["", "* probe demux on the first divider, the other demuxes as their clock pins",
             "Xprobe q4b q4 clk2g d p3 p2 p1 p0 vddc 0 demux"]
    for k in range(2):
        body += pin_load(f"Lq4b{k}", "q4b", "vddc") + pin_load(f"Lq4{k}", "q4", "vddc")
    for k in range(3):
        body += pin_load(f"Li4{k}", "i4", "vddc") + pin_load(f"Li4b{k}", "i4b", "vddc")
    for k in range(5):
        body += pin_load(f"Lclk2g{k}", "clk2g", "vddc")
    for k in range(4):
        body.append(f"Cq{k} p{k} 0 {{0.2f*40*cfac*wire + 1f}}")
    points = ["0 0"]
    level = 0.0
    for when in toggles:
        start = when - EDGE / 2
        points.append(f"{start / PS:.2f}p {level:g}")
        level = VDD - level
        points.append(f"{(start + EDGE) / PS:.2f}p {level:g}")
    body += ["", "* data toggles through 200 ohm and a 20 um wire, as from the decoder",
             "Vd d_drv 0 pwl(" + " ".join(points) + ")",
             "Rd d_drv d 200", "Cw_d d 0 {0.2f*20*cfac*wire}"]
    return body


FLOP_SAVES = ["v(xprobe.clk4_loc)", "v(xprobe.clk4b_loc)", "v(d)", "v(xprobe.a_s)",
              "v(xprobe.b_s)"]


def flop_limits(tests):
    """Setup and hold times of one flop for one data sense.

    Each test is (offset of the toggle from the clock edge, captured the new value,
    clock-to-output delay). A capture is clean when its delay is within 10 % of the
    fastest capture of the same value, new or old. The setup time is the least lead
    of the clean captures of the new value that all larger leads share, and the hold
    time the least lag, which may be negative, of the clean captures of the old value
    that all larger lags share.
    """
    limit = {}
    for side in (True, False):
        delays = [c for _, new, c in tests if new == side and c is not None]
        limit[side] = PUSHOUT * min(delays) if delays else 0

    def clean(new, delay):
        return delay is None or delay <= limit[new]

    t_setup = t_hold = None
    for offset, new, delay in sorted(tests):
        if not new or not clean(new, delay):
            break
        t_setup = -offset
    for offset, new, delay in sorted(tests, reverse=True):
        if new or not clean(new, delay):
            break
        t_hold = offset
    return t_setup, t_hold


def capture_flop():
    # find the probe's clock edges with the data still
    stop = 1200 * PS
    write_deck("flop_edges", flop_body([]), FLOP_SAVES, stop)
    wave = run_deck("flop_edges", stop)
    time = wave["time"]
    half = VDD / 2
    edges_a = rising(time, wave["xprobe.clk4_loc"], half)
    edges_b = rising(time, wave["xprobe.clk4b_loc"], half)
    edges_a = edges_a[edges_a > 700 * PS]
    if len(edges_a) == 0 or len(edges_b) == 0:
        fail("the probe demux's clocks do not run")
    first_a = edges_a[0]
    period4 = 2 * PERIOD
    later_b = edges_b[edges_b > first_a]
    if len(later_b) == 0:
        fail("no clk4b edge after the first clk4 edge")
    offset_b = later_b[0] - first_a

    # one toggle at each clk4 edge, one between the windows and one at each clk4b edge,
    # so that each flop takes alternate values
    toggles = []
    for k in range(RAMP_TESTS):
        shift = RAMP_FIRST + k * RAMP_STEP
        edge_a = first_a + k * period4
        middle = edge_a + (RAMP_LAST + offset_b + RAMP_FIRST) / 2
        toggles += [edge_a + shift, middle, edge_a + offset_b + shift]
    stop = first_a + RAMP_TESTS * period4 + 150 * PS
    write_deck("flop", flop_body(toggles), FLOP_SAVES, stop)
    wave = run_deck("flop", stop)
    time = wave["time"]
    data = crossings(time, wave["d"], half)
    limits = {}
    for flop, clock, slave in (("a", "xprobe.clk4_loc", "xprobe.a_s"),
                               ("b", "xprobe.clk4b_loc", "xprobe.b_s")):
        edges = rising(time, wave[clock], half)
        outs = crossings(time, wave[slave], half)
        tests = {1: [], -1: []}
        for edge in edges:
            near = [(t, s) for t, s in data
                    if RAMP_FIRST - 5 * PS < t - edge < RAMP_LAST + 5 * PS]
            if len(near) != 1:
                continue
            when, sense = near[0]
            settle = edge + 110 * PS
            new = (value_at(time, wave[slave], settle) > half) == (sense > 0)
            moves = [t for t, s in outs if edge < t < settle]
            delay = (moves[-1] - edge) if moves else None
            tests[sense].append((when - edge, new, delay))
        for sense in (1, -1):
            t_setup, t_hold = flop_limits(tests[sense])
            if t_setup is None or t_hold is None:
                fail(f"flop {flop}: the ramp did not find its setup or hold time "
                     f"({'rising' if sense > 0 else 'falling'} data)")
            limits[(flop, sense)] = (t_setup, t_hold)
            log(f"flop {flop}, {'rising' if sense > 0 else 'falling'} data: setup "
                f"{t_setup / PS:.1f} ps, hold {t_hold / PS:.1f} ps, {len(tests[sense])} tests")
    return limits


# decision path

PHASES = (("even", "ck0"), ("odd", "ck180"))


def input_points(levels):
    points_p, points_n = ["0 0.5"], ["0 0.5"]
    first = CLOCK_START + EDGE / 2 + BUFFER_DELAY
    previous = 0
    for n, level in enumerate(levels):
        if level != previous:
            change = first + n * PERIOD - PERIOD / 4
            for when, value in ((change - INPUT_EDGE / 2, previous),
                                (change + INPUT_EDGE / 2, level)):
                points_p.append(f"{when / PS:.2f}p {0.5 + value / 2000:.4f}")
                points_n.append(f"{when / PS:.2f}p {0.5 - value / 2000:.4f}")
            previous = level
    return points_p, points_n


def front_lines(levels):
    body = ["* front on a steady supply, the clocked domain ramped from 0 V for a defined start",
            "Vdd vdd 0 {vdd}", "Vddc vddc 0 pwl(0 0 100p {vdd})", "",
            "* clock buffer input as from the converter, 50 ohm and 15 ps edges",
            f"Vcko cko_drv 0 pulse(0 {{vdd}} {CLOCK_START / PS}p 15p 15p 47.5p 125p)",
            f"Vckob ckob_drv 0 pulse(0 {{vdd}} {(CLOCK_START + PERIOD / 2) / PS}p 15p 15p 47.5p 125p)",
            "Rcko cko_drv cko 50", "Rckob ckob_drv ckob 50",
            "Cw_cko cko 0 {0.15f*cfac*wire}", "Cw_ckob ckob 0 {0.15f*cfac*wire}",
            "Xckbuf cko ckob ck0 ck180 vddc 0 clkbuf",
            "Cw_ck0 ck0 0 {0.2f*30*cfac*wire}", "Cw_ck180 ck180 0 {0.2f*30*cfac*wire}", "",
            "* both dividers as in the lane",
            "Xdiv4 ck0 ck180 i4 i4b q4 q4b vddc 0 div2",
            "Xdiv2g i4 i4b clk2g clk2gb q2 q2b vddc 0 div2",
            "Cw_i4 i4 0 {0.2f*20*cfac*wire}", "Cw_i4b i4b 0 {0.2f*20*cfac*wire}",
            "Cw_q4 q4 0 {0.2f*20*cfac*wire}", "Cw_q4b q4b 0 {0.2f*20*cfac*wire}",
            "Cw_clk2g clk2g 0 {0.2f*40*cfac*wire}", "Cw_clk2gb clk2gb 0 {0.15f*cfac*wire}",
            "Cw_q2 q2 0 {0.15f*cfac*wire}", "Cw_q2b q2b 0 {0.15f*cfac*wire}", "",
            f"* thresholds, D = {D_CODE} and E = {E_CODE}"]
    body += code_lines("d", 6, D_CODE) + code_lines("e", 7, E_CODE)
    body += ["Xdac d5 d4 d3 d2 d1 d0 e6 e5 e4 e3 e2 e1 e0 vdp vdn vep ven vdd 0 thr_dac",
             "Cw_vdp vdp 0 {0.2f*50*cfac*wire}", "Cw_vdn vdn 0 {0.2f*50*cfac*wire}",
             "Cw_vep vep 0 {0.2f*50*cfac*wire}", "Cw_ven ven 0 {0.2f*50*cfac*wire}", ""]
    points_p, points_n = input_points(levels)
    body += ["* slicer input from the CTLE's 444 ohm loads and 40 um of wire",
             "Voutp outp_drv 0 pwl(" + " ".join(points_p) + ")",
             "Voutn outn_drv 0 pwl(" + " ".join(points_n) + ")",
             "Routp outp_drv outp {444*rfac}", "Routn outn_drv outn {444*rfac}",
             "Cw_outp outp 0 {0.2f*40*cfac*wire}", "Cw_outn outn 0 {0.2f*40*cfac*wire}", ""]
    return body


def path_body(assign, levels):
    body = front_lines(levels)
    body.append("* both phase slices with the lane's clocks, trims at zero")
    for phase, clock in PHASES:
        clk4, clk4b = assign[phase]
        tag = phase[0]
        words = " ".join(f"{s}{tag}{k}" for s in "bhr" for k in (3, 2, 1, 0))
        body.append(f"X{phase} {clock} outp outn vdp vdn vep ven {' '.join(['0'] * 18)} "
                    f"{clk4} {clk4b} clk2g {words} vddc 0 phase")
        for s in "bhr":
            for k in range(4):
                body.append(f"Cw_{s}{tag}{k} {s}{tag}{k} 0 {{0.2f*40*cfac*wire}}")
    return body


def path_saves():
    saves = ["v(ck0)", "v(ck180)"]
    for phase, _ in PHASES:
        saves += [f"v(x{phase}.{n})" for n in ("qhi", "qlo", "qerr", "bit", "qhid", "qerrd")]
        for demux in ("xdbit", "xdhi", "xderr"):
            saves += [f"v(x{phase}.{demux}.clk4_loc)", f"v(x{phase}.{demux}.clk4b_loc)"]
    return saves


def threshold_body(levels):
    body = front_lines(levels)
    body.append("* the six slicers with their decoders, the delay decoders as pins, trims at zero")
    for phase, clock in PHASES:
        tag = phase[0]
        zeros = " ".join(["0"] * 6)
        for name, refp, refn in (("hi", "vdp", "vdn"), ("lo", "vdn", "vdp"), ("err", "vep", "ven")):
            body += [f"X{name}{tag} {clock} outp outn {refp} {refn} {zeros} q{name}{tag} "
                     f"qb{name}{tag} vddc 0 slicer",
                     f"Cw_q{name}{tag} q{name}{tag} 0 {{0.2f*5*cfac*wire + 1f}}",
                     f"Cw_qb{name}{tag} qb{name}{tag} 0 {{0.15f*cfac*wire}}"]
        body += [f"Xdec{tag} qhi{tag} qlo{tag} bit{tag} vddc 0 xor_dec",
                 f"Cw_bit{tag} bit{tag} 0 {{0.2f*20*cfac*wire + 1f}}"]
    return body


def slicer_thresholds():
    """Threshold of each slicer, in mV.

    Each search step holds a level 5 mV below the bracket, then the trial level, for
    every slicer in turn, and halves the bracket from the even slicer's decision. The
    slicers showed no hysteresis at tt (the same threshold after a decision of either
    sign), so one sense is searched.
    """
    units = [(name, nominal, 1) for name, nominal in SLICERS]
    width = {u: SEARCH_MV + SEARCH_SHARE * abs(u[1]) for u in units}
    bracket = {u: [SEARCH_SCALE * u[1] - width[u], SEARCH_SCALE * u[1] + width[u]] for u in units}
    start = {u: list(bracket[u]) for u in units}
    half = VDD / 2
    saves = ["ck0", "vdp", "vdn", "vep", "ven"] + [f"q{name}e" for name, _ in SLICERS]
    for step in range(SEARCH_STEPS):
        levels, trials = [0], []
        for unit in units:
            name, nominal, sense = unit
            trial = sum(bracket[unit]) / 2
            levels += [SEARCH_SCALE * nominal - sense * (width[unit] + 5), trial]
            trials.append((unit, len(levels) - 1, trial))
        levels.append(0)
        stop = CLOCK_START + (len(levels) + 1) * PERIOD
        deck = f"threshold{step}"
        write_deck(deck, threshold_body(levels), [f"v({n})" for n in saves], stop)
        wave = run_deck(deck, stop)
        time = wave["time"]
        samples = phase_samples(time, wave, "even", "ck0", levels)
        for unit, index, trial in trials:
            name, nominal, sense = unit
            edge, _ = samples[index]
            after = value_at(time, wave[f"q{name}e"], edge + 110 * PS) > half
            before = value_at(time, wave[f"q{name}e"], edge - 5 * PS) > half
            if before == (sense > 0):
                fail(f"threshold search: the {name} slicer did not start from the far side")
            moved = after != before
            # a trial that moved the decision lies beyond the threshold
            if moved == (sense > 0):
                bracket[unit][1] = trial
            else:
                bracket[unit][0] = trial
    found = {"dac_d": 1000 * (wave["vdp"][-1] - wave["vdn"][-1]),
             "dac_e": 1000 * (wave["vep"][-1] - wave["ven"][-1])}
    for unit in units:
        name, nominal, sense = unit
        low, high = bracket[unit]
        if low <= start[unit][0] or high >= start[unit][1]:
            fail(f"threshold search: the {name} slicer's threshold is outside "
                 f"{start[unit][0]:.0f} to {start[unit][1]:.0f} mV")
        found[(name, 1)] = found[(name, -1)] = (low + high) / 2
        log(f"{name} slicer threshold {found[(name, 1)]:.1f} mV (nominal {nominal} mV)")
    return found


def pattern_levels(found):
    levels, slow = [], []
    for entry in PATTERN:
        if isinstance(entry, str):
            name, sign = entry[:-1], 1 if entry[-1] == "+" else -1
            levels.append(found[(name, sign)] + sign * OVERDRIVE_MV)
            slow.append(name)
        else:
            levels.append(float(entry))
            slow.append(None)
    return levels, slow


def phase_samples(time, wave, phase, clock, levels):
    half = VDD / 2
    first = CLOCK_START + EDGE / 2 + BUFFER_DELAY
    shift = 0 if phase == "even" else PERIOD / 2
    samples = [None] * len(levels)
    for edge in rising(time, wave[clock], half):
        n = int(round((edge - first - shift) / PERIOD))
        if n < 0 or n >= len(levels):
            continue
        if abs(edge - (first + shift + n * PERIOD)) > 20 * PS:
            fail(f"{phase} clock edge at {edge / PS:.1f} ps is off the input's flat top")
        samples[n] = (edge, levels[n])
    if any(x is None for x in samples):
        fail(f"{phase}: a sample of the pattern has no clock edge")
    return samples


def lane_assignment():
    assign = {}
    for line in open(os.path.join(ROOT, "circuits/lane.sp")):
        words = line.split()
        if words and words[0].lower() in ("xeven", "xodd"):
            phase = words[0][1:].lower()
            index = words.index("clk2g") if "clk2g" in words else None
            if index is None or index < 2:
                fail(f"cannot read the demux clocks of {words[0]} in circuits/lane.sp")
            assign[phase] = (words[index - 2], words[index - 1])
    if set(assign) != {"even", "odd"}:
        fail("circuits/lane.sp has no even and odd phase slices")
    return assign


def decision_path(limits, found):
    assign = lane_assignment()
    log(f"demux clocks from the lane: even {assign['even']}, odd {assign['odd']}")
    levels, slow = pattern_levels(found)
    stop = CLOCK_START + (len(levels) + 1) * PERIOD
    write_deck("path", path_body(assign, levels), path_saves(), stop)
    wave = run_deck("path", stop)
    time = wave["time"]
    half = VDD / 2
    middle = {name: (found[(name, 1)] + found[(name, -1)]) / 2 for name, _ in SLICERS}

    phases = {}
    tq_all, tq_slow = [], []
    for phase, clock in PHASES:
        samples = phase_samples(time, wave, phase, clock, levels)
        phases[phase] = samples

        # clock to q of every slicer decision
        for name, _ in SLICERS:
            outs = crossings(time, wave[f"x{phase}.q{name}"], half)
            for k in range(SKIP, len(samples) - 1):
                edge = samples[k][0]
                moves = [t for t, _ in outs if edge < t < samples[k + 1][0]]
                if not moves:
                    continue
                tq_all.append(moves[-1] - edge)
                if slow[k] == name:
                    tq_slow.append(moves[-1] - edge)
    if not tq_slow:
        fail("no 5 mV decision changed a slicer output")
    tq_min = min(tq_all)

    def bit_of(level):
        return (level > middle["hi"]) != (level > middle["lo"])

    setups = {"bit": [], "hi": [], "err": []}
    holds = {"bit": [], "hi": [], "err": []}
    settle = {"bit": [], "hi": [], "err": []}
    delays = {"bit": [], "hi": [], "err": []}
    errors = 0
    for phase, samples in phases.items():
        for stream, node, demux, expect in (
                ("bit", "bit", "xdbit", bit_of),
                ("hi", "qhid", "xdhi", lambda v: v > middle["hi"]),
                ("err", "qerrd", "xderr", lambda v: v > middle["err"])):
            d = wave[f"x{phase}.{node}"]
            moves = crossings(time, d, half)
            captures = [(t, "a") for t in rising(time, wave[f"x{phase}.{demux}.clk4_loc"], half)]
            captures += [(t, "b") for t in rising(time, wave[f"x{phase}.{demux}.clk4b_loc"], half)]

            # the output changes that each decision makes, up to the next decision's fastest q
            own = []
            for k, (edge, _) in enumerate(samples):
                end = samples[k + 1][0] + tq_min if k + 1 < len(samples) else time[-1]
                own.append([(t, s) for t, s in moves if edge < t <= end])

            # Setup slack runs from the decision's last change at d to the capture edge, less
            # the flop's setup time for that data sense. Hold slack runs from the capture edge
            # to the next decision's first change, less the flop's hold time for its sense.
            def slack(k, when, flop):
                setup = hold = None
                if own[k]:
                    last, sense = own[k][-1]
                    setup = when - last - limits[(flop, sense)][0]
                if own[k + 1]:
                    nxt, sense = own[k + 1][0]
                    hold = nxt - when - limits[(flop, sense)][1]
                return setup, hold

            # Consecutive capture edges take consecutive decisions. The edge that takes the
            # first decision is the one of three candidates that gives the best worst slack.
            captures.sort()
            base = next(i for i, (t, _) in enumerate(captures) if t > samples[SKIP][0])
            best = None
            for shift in (-1, 0, 1):
                pairs = [(k, captures[base + k - SKIP + shift])
                         for k in range(SKIP, len(samples) - 1)
                         if 0 <= base + k - SKIP + shift < len(captures)]
                if len(pairs) < len(samples) - 1 - SKIP - 1:
                    continue
                worst = min(x for k, (t, f) in pairs for x in slack(k, t, f) if x is not None)
                if best is None or worst > best[0]:
                    best = (worst, pairs)
            if best is None:
                fail(f"{phase} {stream}: too few capture edges")
            for k, (when, flop) in best[1]:
                edge, level = samples[k]
                if (value_at(time, d, when) > half) != expect(level):
                    errors += 1
                    log(f"{phase} {stream}: wrong value at the capture of the decision at "
                        f"{edge / PS:.1f} ps ({level:.1f} mV)")
                setup, hold = slack(k, when, flop)
                if setup is not None:
                    setups[stream].append(setup)
                    settle[stream].append(setup + own[k][-1][0] - edge)
                if hold is not None:
                    holds[stream].append(hold)
                delays[stream].append(when - edge)
    for stream in setups:
        if not setups[stream] or not holds[stream]:
            fail(f"the {stream} streams never changed across a capture")
    for stream in delays:
        log(f"{stream} captures {min(delays[stream]) / PS:.1f} to {max(delays[stream]) / PS:.1f} ps "
            "after the slicer clock edge")
    return setups, holds, settle, tq_slow, tq_all, errors


def main():
    with open(os.path.join(WORK, ".spiceinit"), "w") as handle:
        handle.write(f"osdi {OSDI}\nset num_threads=1\n")
    limits = capture_flop()
    found = slicer_thresholds()
    setups, holds, settle, tq_slow, tq_all, errors = decision_path(limits, found)

    # report the figures
    t_setup = max(v[0] for v in limits.values())
    t_hold = max(v[1] for v in limits.values())
    print(f"capture_setup_ps = {t_setup / PS:.2f}")
    print(f"capture_hold_ps = {t_hold / PS:.2f}")
    print(f"slicer_tq_ps = {max(tq_slow) / PS:.2f}")
    print(f"slicer_tq_min_ps = {min(tq_all) / PS:.2f}")
    for stream in ("bit", "hi", "err"):
        print(f"{stream}_setup_ps = {min(setups[stream]) / PS:.2f}")
        print(f"{stream}_hold_ps = {min(holds[stream]) / PS:.2f}")
    print(f"err_settle_ps = {min(settle['err']) / PS:.2f}")
    print(f"capture_errors = {errors}")
    print(f"dac_d_mv = {found['dac_d']:.2f}")
    print(f"dac_e_mv = {found['dac_e']:.2f}")
    for name, nominal in SLICERS:
        shift = (found[(name, 1)] + found[(name, -1)]) / 2 - nominal
        print(f"{name}_threshold_shift_mv = {shift:.2f}")


if __name__ == "__main__":
    main()
