// Arithmetic of the block characterisation
#include "characterise.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <limits>
#include <sstream>
#include <stdexcept>

#include "blocks.hpp"
#include "text.hpp"

namespace gyre {

namespace {

std::string join(const std::vector<double>& values, const char* format) {
    std::string text;
    char buffer[64];
    for (size_t i = 0; i < values.size(); ++i) {
        std::snprintf(buffer, sizeof buffer, format, values[i]);
        text += (i ? " " : "") + std::string(buffer);
    }
    return text;
}

std::string line(const std::string& name, const std::vector<double>& values, const char* format = "%.3f") {
    return name + " = " + join(values, format) + "\n";
}

std::string line(const std::string& name, double value, const char* format = "%.6g") {
    return line(name, std::vector<double>{value}, format);
}

int nearest_code(double value_mv, double lsb_mv) {
    return static_cast<int>(std::floor(value_mv / lsb_mv + 0.5));
}

}  // namespace

CtleChoice choose_ctle(const std::vector<Figures>& pulses, double lsb_mv) {
    if (pulses.empty())
        throw std::invalid_argument("no pulse runs to choose a CTLE code from");
    CtleChoice choice;
    choice.opening_mv = -std::numeric_limits<double>::infinity();
    for (size_t code = 0; code < pulses.size(); ++code) {
        const double opening = pulses[code].number("opening_mv");
        if (opening > choice.opening_mv) {
            choice.code = static_cast<int>(code);
            choice.opening_mv = opening;
            choice.outer_mv = pulses[code].number("outer_mv");
            choice.main_mv = pulses[code].number("main_mv");
        }
    }
    choice.d_code = nearest_code(choice.outer_mv / 2, lsb_mv);
    choice.e_code = nearest_code(choice.outer_mv, lsb_mv);
    if (choice.d_code < 1 || choice.d_code > 63)
        throw std::runtime_error("D code " + std::to_string(choice.d_code) + " out of range");
    if (choice.e_code < 1 || choice.e_code > 63)
        throw std::runtime_error("E code " + std::to_string(choice.e_code) + " out of range");
    return choice;
}

std::vector<double> pin_levels(int width, int value, double high) {
    std::vector<double> levels;
    for (int bit = width - 1; bit >= 0; --bit)
        levels.push_back((value >> bit) & 1 ? high : 0.0);
    return levels;
}

std::string pulse_drive(double ui, double window, std::vector<double>& launches, double lead, int lines) {
    if (lines < 2 || lines > 3)
        throw std::invalid_argument("the pulse runs launch two or three lines");
    const char* names[] = {"v", "1", "2"};
    const double ramp = 25e-12;
    std::ostringstream text;
    text.precision(9);
    launches.clear();
    for (int n = 0; n < 3; ++n) {
        const std::string name = names[n];

        // Hold a line that is not launched at its idle level
        if (n >= lines) {
            text << "Vt" << name << "p s" << name << "p 0 0.35\n";
            text << "Vt" << name << "n s" << name << "n 0 0.35\n";
            continue;
        }

        // One UI of +1, 0.3 V on each open-circuit leg about 0.35 V, 25 ps ramps
        const double t = lead + ui + n * window;
        launches.push_back(t);
        text << "Vt" << name << "p s" << name << "p 0 PWL(0 0.35 " << t << " 0.35 " << t + ramp << " 0.65 " << t + ui
             << " 0.65 " << t + ui + ramp << " 0.35)\n";
        text << "Vt" << name << "n s" << name << "n 0 PWL(0 0.35 " << t << " 0.35 " << t + ramp << " 0.05 " << t + ui
             << " 0.05 " << t + ui + ramp << " 0.35)\n";
    }
    return text.str();
}

double pulse_stop(const std::vector<double>& launches, double window, double span) {
    if (launches.empty())
        throw std::invalid_argument("no launch to end the pulse runs after");
    if (!(span >= 0) || span > window)
        throw std::invalid_argument("the samples' span must lie within the window");
    return launches.back() + (span > 0 ? span : window);
}

std::string dac_sources() {
    std::ostringstream text;
    for (int bit = 5; bit >= 0; --bit)
        text << "Vd" << bit << " d" << bit << " 0 0\n";
    for (int bit = 6; bit >= 0; --bit)
        text << "Ve" << bit << " e" << bit << " 0 0\n";
    return text.str();
}

std::vector<std::pair<int, int>> dac_points(int d_code, int e_code) {
    if (d_code < 0 || d_code > 63 || e_code < 0 || e_code > 63)
        throw std::invalid_argument("D and E codes run from 0 to 63");
    std::vector<int> codes{0, 1, 2, 4, 8, 16, 32, 64, 63, 127};
    for (int code : {d_code, e_code, (128 - e_code) & 127})
        if (std::find(codes.begin(), codes.end(), code) == codes.end())
            codes.push_back(code);
    std::vector<std::pair<int, int>> points;
    for (int code : codes)
        points.push_back({std::min(code, 63), code});
    return points;
}

std::string dac_control(double vdd, const std::vector<std::pair<int, int>>& points) {
    std::ostringstream text;
    for (const auto& [d_code, e_code] : points) {
        const auto d = pin_levels(6, d_code, vdd);
        for (int i = 0; i < 6; ++i)
            text << "alter vd" << 5 - i << " dc = " << d[i] << "\n";
        const auto e = pin_levels(7, e_code, vdd);
        for (int i = 0; i < 7; ++i)
            text << "alter ve" << 6 - i << " dc = " << e[i] << "\n";
        text << "op\nlet dp = v(vdp)\nlet dn = v(vdn)\nlet ep = v(vep)\nlet en = v(ven)\n"
             << "echo dac_point " << d_code << " " << e_code << " $&dp $&dn $&ep $&en\ndestroy all\n";
    }
    return text.str();
}

namespace {

// One ladder's two outputs over its codes from code 0 and the bit codes; measured codes keep their
// values, and the worst differential distance of a non-bit code from superposition is returned
template <size_t N>
double ladder_curve(std::array<double, N>& plus, std::array<double, N>& minus, const std::array<bool, N>& measured,
                    const std::string& name, const std::string& source) {
    size_t bits = 0;
    while ((size_t{1} << bits) < N)
        ++bits;
    if (!measured[0])
        throw std::runtime_error(source + ": " + name + " code 0 was not measured");
    for (size_t bit = 0; bit < bits; ++bit)
        if (!measured[size_t{1} << bit])
            throw std::runtime_error(source + ": " + name + " code " + std::to_string(1 << bit) + " was not measured");
    double worst = 0;
    for (size_t code = 1; code < N; ++code) {
        double p = plus[0];
        double m = minus[0];
        for (size_t bit = 0; bit < bits; ++bit)
            if (code >> bit & 1) {
                p += plus[size_t{1} << bit] - plus[0];
                m += minus[size_t{1} << bit] - minus[0];
            }
        if (measured[code])
            worst = std::max(worst, std::fabs((plus[code] - minus[code]) - (p - m)) * 1e3);
        else {
            plus[code] = p;
            minus[code] = m;
        }
    }
    return worst;
}

}  // namespace

DacCurve read_dac_curve(const std::string& log, const std::string& source, double tolerance_mv) {
    DacCurve curve;
    std::array<bool, 64> seen_d{};
    std::array<bool, 128> seen_e{};
    std::istringstream stream(log);
    std::string text;
    size_t count = 0;
    while (std::getline(stream, text)) {
        const auto words = split(text);
        if (words.empty() || words[0] != "dac_point")
            continue;
        long d = 0;
        long e = 0;
        double v[4];
        bool good = words.size() == 7 && parse_integer(words[1], d) && d >= 0 && d < 64 && parse_integer(words[2], e) &&
                    e >= 0 && e < 128;
        for (int i = 0; good && i < 4; ++i)
            good = parse_number(words[static_cast<size_t>(i) + 3], v[i]);
        if (!good)
            throw std::runtime_error(source + ": bad line '" + text + "'");
        ++count;

        // Keep the first op of each code
        const auto dc = static_cast<size_t>(d);
        const auto ec = static_cast<size_t>(e);
        if (!seen_d[dc]) {
            seen_d[dc] = true;
            curve.vdp[dc] = v[0];
            curve.vdn[dc] = v[1];
        }
        if (!seen_e[ec]) {
            seen_e[ec] = true;
            curve.vep[ec] = v[2];
            curve.ven[ec] = v[3];
        }
    }
    if (count == 0)
        throw std::runtime_error(source + ": no DAC operating points");

    // Fill in by superposition and check the direct codes
    const double worst_d = ladder_curve(curve.vdp, curve.vdn, seen_d, "D", source);
    const double worst_e = ladder_curve(curve.vep, curve.ven, seen_e, "E", source);
    curve.worst_check_mv = std::max(worst_d, worst_e);
    if (!(curve.worst_check_mv <= tolerance_mv))
        throw std::runtime_error(source + ": a direct DAC code lies " + std::to_string(curve.worst_check_mv) +
                                 " mV from the bit codes' superposition");
    return curve;
}

std::string dac_step_sources(int d_code, int e_code, double vdd, double at) {
    const int minus = (128 - e_code) & 127;
    const auto from = pin_levels(7, minus, vdd);
    const auto to = pin_levels(7, e_code, vdd);
    const auto d = pin_levels(6, d_code, vdd);
    std::ostringstream text;
    text.precision(9);
    for (int i = 0; i < 7; ++i)
        text << "Ve" << 6 - i << " e" << 6 - i << " 0 PWL(0 " << from[i] << " " << at << " " << from[i] << " "
             << at + 20e-12 << " " << to[i] << ")\n";
    for (int i = 0; i < 6; ++i)
        text << "Vd" << 5 - i << " d" << 5 - i << " 0 " << d[i] << "\n";
    return text.str();
}

BlockResults block_results(const BlockInputs& in) {
    const auto& f = in.figures;
    const auto& dac = in.dac;
    const auto d = static_cast<size_t>(in.ctle.d_code);
    const auto e = static_cast<size_t>(in.ctle.e_code);
    const double d_threshold = dac.vdp[d] - dac.vdn[d];
    const double e_threshold = dac.vep[e] - dac.ven[e];

    // Offsets at trim 0 from the mean of the trip points after each sign of set, which share one cycle;
    // the lower data slicer's from its own trip point
    auto set_mean = [&](const std::string& slicer) {
        return (f.number("decide_" + slicer + "_up") + f.number("decide_" + slicer + "_down")) / 2;
    };
    const double hi_offset = (set_mean("hi") - d_threshold) * 1e3;
    const double err_offset = (set_mean("err") - e_threshold) * 1e3;
    const double lo_offset = (f.number("lo_0") + d_threshold) * 1e3;

    // Sensitivity: half the span between the level that settles q in time and the trip point, both ways,
    // no finer than the bisection's last bracket
    auto sensitivity = [&](const std::string& slicer) {
        const double span = f.number("settle_" + slicer + "_up") - f.number("decide_" + slicer + "_up") +
                            f.number("decide_" + slicer + "_down") - f.number("settle_" + slicer + "_down");
        const double floor = 2 * f.number("settle_" + slicer + "_up_resolution") * 1e3;
        return std::max(span * 500, floor);
    };
    const double sens_hi = sensitivity("hi");
    const double sens_err = sensitivity("err");
    const double aperture_hi = f.number("ahi") * 1e12;
    const double aperture_err = f.number("aerr") * 1e12;

    // Trim curves in mV, interpolated over the magnitude; the lower data slicer is the upper one with
    // its sides swapped, so its curve is the upper's negated with the sign bit flipped
    auto trim_of = [&](const std::string& prefix) {
        auto trips = f.coded(prefix);
        for (const auto& [code, difference] : trim_check(trips))
            if (std::fabs(difference) * 1e3 > in.trim_tolerance_mv)
                throw std::runtime_error(prefix + " trim: interpolation misses code " + std::to_string(code) + " by " +
                                         std::to_string(difference * 1e3) + " mV");
        auto curve = trim_curve(trips);
        for (double& value : curve)
            value *= 1e3;
        return curve;
    };
    const auto trim_hi = trim_of("hi_");
    const auto trim_err = trim_of("err_");
    std::vector<double> trim_lo(64);
    for (int code = 0; code < 64; ++code)
        trim_lo[static_cast<size_t>(code)] = -trim_hi[static_cast<size_t>(code ^ 32)];

    std::vector<double> dac_d(64), dac_e(128);
    for (size_t code = 0; code < 64; ++code)
        dac_d[code] = (dac.vdp[code] - dac.vdn[code]) * 1e3;
    for (size_t code = 0; code < 128; ++code)
        dac_e[code] = (dac.vep[code] - dac.ven[code]) * 1e3;

    BlockResults out;
    std::string& p = out.params;
    p += "# Block measurements, corner " + in.corner + ", from benches/characterise.sh\n";
    p += "# Slicer figures come from one upper data slicer at +D, one error slicer at +E and one lower data slicer at -D;\n";
    p += "# the six slicers are identical, so each odd slicer takes its even twin's figures.\n";
    p += "corner = " + in.corner + "\n";
    p += line("vdd_v", in.vdd);
    p += line("ui_ps", in.ui_ps);
    p += line("pulse_step_ps", in.pulse_step_ps);
    for (size_t code = 0; code < in.pulses.size(); ++code)
        for (const char* name : {"victim", "neighbour1", "neighbour2"}) {
            const std::string key = std::string("pulse_") + name + "_ctle" + std::to_string(code) + "_mv";
            p += line(key, in.pulses[code].list(key), "%.4f");
        }
    p += line("ctle_offset_mv", f.number("ctle_offset_mv"));
    p += line("ctle_cal_offset_mv", f.number("ctle_cal_offset_mv"));
    p += line("slicer_offset_mv", {hi_offset, lo_offset, err_offset, hi_offset, lo_offset, err_offset});
    p += line("slicer_sensitivity_mv", {sens_hi, sens_hi, sens_err, sens_hi, sens_hi, sens_err}, "%.4f");
    p += line("slicer_aperture_ps", {aperture_hi, aperture_hi, aperture_err, aperture_hi, aperture_hi, aperture_err},
              "%.2f");
    for (const char* phase : {"even", "odd"}) {
        p += line(std::string("trim_") + phase + "_hi_mv", trim_hi);
        p += line(std::string("trim_") + phase + "_lo_mv", trim_lo);
        p += line(std::string("trim_") + phase + "_err_mv", trim_err);
    }
    p += line("dac_d_mv", dac_d);
    p += line("dac_e_mv", dac_e);
    p += line("dac_e_tau_ns", f.number("tau_ns"));
    p += line("pi_phase_ps", f.list("pi_phase_ps"));
    p += line("ck180_delay_ps", f.number("ck180_delay_ps"));
    p += line("clock_i_phase_ps", f.number("clock_i_phase_ps"));

    // Headline figures
    double trim_step = 0;
    for (size_t code = 1; code < 32; ++code)
        trim_step = std::max(trim_step, std::fabs(trim_hi[code] - trim_hi[code - 1]));
    std::string& h = out.headline;
    h += line("ctle_code", in.ctle.code);
    h += line("pulse_main_mv", in.ctle.main_mv);
    h += line("outer_level_mv", in.ctle.outer_mv);
    h += line("d_code", in.ctle.d_code);
    h += line("e_code", in.ctle.e_code);
    h += line("ctle_offset_mv", f.number("ctle_offset_mv"));
    h += line("ctle_cal_offset_mv", f.number("ctle_cal_offset_mv"));
    h += line("slicer_offset_hi_mv", hi_offset, "%.3f");
    h += line("slicer_offset_lo_mv", lo_offset, "%.3f");
    h += line("slicer_offset_err_mv", err_offset, "%.3f");
    h += line("slicer_sensitivity_mv", sens_hi, "%.4f");
    h += line("slicer_sensitivity_err_mv", sens_err, "%.4f");
    h += line("slicer_memory_hi_mv", (f.number("decide_hi_down") - f.number("decide_hi_up")) * 1e3, "%.3f");
    h += line("slicer_memory_err_mv", (f.number("decide_err_down") - f.number("decide_err_up")) * 1e3, "%.3f");
    h += line("slicer_aperture_ps", aperture_hi, "%.2f");
    h += line("slicer_aperture_err_ps", aperture_err, "%.2f");
    h += line("trim_step_max_mv", trim_step, "%.3f");
    h += line("trim_plus31_mv", trim_hi[31], "%.3f");
    h += line("trim_minus31_mv", trim_hi[63], "%.3f");
    h += line("dac_d_step_mv", (dac_d[63] - dac_d[0]) / 63, "%.3f");
    h += line("dac_e_step_mv", (dac_e[63] - dac_e[64]) / 127, "%.3f");
    h += line("dac_e_tau_ns", f.number("tau_ns"));
    h += line("dac_superposition_error_mv", dac.worst_check_mv, "%.4f");
    for (const char* name : {"pi_largest_step_ps", "pi_smallest_step_ps", "pi_inl_ps", "pi_latency_ps", "pi_settled_error_ps", "pi_worst_gap_ps",
                             "pi_return_error_ps", "ck180_delay_ps", "clock_i_phase_ps"})
        h += line(name, f.number(name));
    if (f.has("pi_quadrant_error_ps"))
        h += line("pi_quadrant_error_ps", f.number("pi_quadrant_error_ps"));

    // Checks worth a look in the log
    char buffer[200];
    std::snprintf(buffer, sizeof buffer,
                  "lower data slicer, codes 16 and 48: %.3f and %.3f mV direct, %.3f and %.3f mV mirrored",
                  (f.number("lo_16") - f.number("lo_0")) * 1e3, (f.number("lo_48") - f.number("lo_0")) * 1e3,
                  trim_lo[16], trim_lo[48]);
    out.notes = buffer;
    return out;
}

}  // namespace gyre
