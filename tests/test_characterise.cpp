// Characterisation arithmetic tests
#include <cmath>
#include <string>
#include <vector>

#include "blocks.hpp"
#include "characterise.hpp"
#include "figures.hpp"
#include "test_registry.hpp"

using gyre::test::check;
using gyre::test::near;
using gyre::test::throws;

namespace {

gyre::Figures figures_of(const std::string& text) {
    gyre::Figures figures;
    figures.add(text, "test");
    return figures;
}

// DAC log lines at the ops of D 22 and E 44, D and E at 4 mV a code about 0.5 V, E in two's complement
std::string dac_log(double bend = 0.0) {
    std::string text = "Circuit: dac\n";
    for (const auto& [d_code, e_code] : gyre::dac_points(22, 44)) {
        const double d = d_code * 0.004 + (d_code == 63 ? bend : 0.0);
        const double e = (e_code < 64 ? e_code : e_code - 128) * 0.004;
        text += "dac_point " + std::to_string(d_code) + " " + std::to_string(e_code) + " " +
                std::to_string(0.5 + d / 2) + " " + std::to_string(0.5 - d / 2) + " " + std::to_string(0.5 + e / 2) +
                " " + std::to_string(0.5 - e / 2) + "\n";
    }
    return text;
}

}  // namespace

TEST_CASE("figures read name lines, skip others and refuse repeats and words") {
    auto figures = figures_of("Circuit: x\nhi_0 = 0.091\nhi_0_resolution = 1e-4\nhi_16 = 0.13\nlist = 1 2 3\n");
    near(figures.number("hi_0"), 0.091, 1e-12, "one value");
    check(figures.list("list").size() == 3, "three values");
    const auto coded = figures.coded("hi_");
    check(coded.size() == 2 && coded[0].first == 0 && coded[1].first == 16, "codes of hi_ without the resolutions");
    throws([&] { figures.number("list"); }, "a list is not one number");
    throws([&] { figures.number("missing"); }, "missing figure");
    throws([&] { figures.add("hi_0 = 1\n", "again"); }, "repeated figure");
    throws([] { figures_of("x = word\n"); }, "word for a number");
}

TEST_CASE("CTLE choice takes the widest opening and rounds the thresholds to codes") {
    std::vector<gyre::Figures> pulses;
    for (double opening : {50.0, 72.0, 71.0})
        pulses.push_back(figures_of("opening_mv = " + std::to_string(opening) + "\nouter_mv = " +
                                    std::to_string(opening + 100) + "\nmain_mv = 150\n"));
    const auto choice = gyre::choose_ctle(pulses, 4);
    check(choice.code == 1, "code 1");
    check(choice.d_code == 22 && choice.e_code == 43, "D 22 and E 43 from 172 mV, got " +
                                                          std::to_string(choice.d_code) + " and " +
                                                          std::to_string(choice.e_code));
    std::vector<gyre::Figures> huge{figures_of("opening_mv = 1\nouter_mv = 400\nmain_mv = 400\n")};
    throws([&] { gyre::choose_ctle(huge, 4); }, "E code past 63");
}

TEST_CASE("pulse drive places one UI on each line one window apart") {
    std::vector<double> launches;
    const auto text = gyre::pulse_drive(62.5e-12, 3.25e-9, launches);
    check(launches.size() == 3, "three launches");
    near(launches[2], 62.5e-12 + 6.5e-9, 1e-18, "neighbour 2 two windows on");
    check(text.find("Vt1p s1p 0 PWL(0 0.35 3.3125e-09 0.35 3.3375e-09 0.65 3.375e-09 0.65 3.4e-09 0.35)") !=
              std::string::npos,
          "neighbour 1's plus leg: " + text);

    // A lead moves every launch and leaves the spacing
    const auto led = gyre::pulse_drive(62.5e-12, 3.25e-9, launches, 500e-12);
    near(launches[0], 562.5e-12, 1e-18, "victim after the lead");
    near(launches[2] - launches[0], 6.5e-9, 1e-18, "windows kept");
    check(led.find("Vtvp svp 0 PWL(0 0.35 5.625e-10 0.35 ") != std::string::npos, "victim's plus leg: " + led);

    // Two lines leave neighbour 2 idle and keep the first two launches
    const auto two = gyre::pulse_drive(62.5e-12, 3.25e-9, launches, 500e-12, 2);
    check(launches.size() == 2, "two launches");
    near(launches[1], 562.5e-12 + 3.25e-9, 1e-18, "neighbour 1 one window on");
    check(two.find("Vt2p s2p 0 0.35\n") != std::string::npos && two.find("Vt2n s2n 0 0.35\n") != std::string::npos,
          "neighbour 2 idle: " + two);
    check(two.find("Vt1p s1p 0 PWL(0 0.35 3.8125e-09 ") != std::string::npos, "neighbour 1's plus leg: " + two);
    throws([&] { gyre::pulse_drive(62.5e-12, 3.25e-9, launches, 0.0, 1); }, "one line");

    // The runs end with the last line's samples, or with its window
    near(gyre::pulse_stop(launches, 3.25e-9, 3e-9), 3.8125e-9 + 3e-9, 1e-18, "end of the samples");
    near(gyre::pulse_stop(launches, 3.25e-9), 3.8125e-9 + 3.25e-9, 1e-18, "end of the window");
    throws([&] { gyre::pulse_stop(launches, 3.25e-9, 4e-9); }, "span past the window");
    throws([&] { gyre::pulse_stop({}, 3.25e-9); }, "no launch");
}

TEST_CASE("DAC decks and curve") {
    const auto levels = gyre::pin_levels(7, 5, 0.7);
    check(levels.size() == 7 && levels[4] == 0.7 && levels[5] == 0.0 && levels[6] == 0.7, "5 on seven pins");
    const auto points = gyre::dac_points(22, 44);
    check(points.size() == 13, "eight bit codes, two full codes and three working codes");
    check(points[7] == std::make_pair(63, 64) && points[9] == std::make_pair(63, 127), "E's sign bit with D at 63");
    check(points[10] == std::make_pair(22, 22) && points[12] == std::make_pair(63, 84), "working codes, E at -44");
    check(gyre::dac_points(16, 32).size() == 11, "working codes that are bit codes are not repeated");
    const auto control = gyre::dac_control(0.7, points);
    check(control.find("alter ve6 dc = 0.7\n") != std::string::npos, "E's sign pin set");
    check(control.find("echo dac_point 63 84 ") != std::string::npos, "last point printed");
    const auto curve = gyre::read_dac_curve(dac_log(), "log");
    near(curve.vdp[20] - curve.vdn[20], 0.080, 1e-6, "D 20 by superposition");
    near(curve.vdp[22] - curve.vdn[22], 0.088, 1e-6, "D 22 direct");
    near(curve.vep[100] - curve.ven[100], -0.112, 1e-6, "E pins 100 are -28");
    near(curve.vep[84] - curve.ven[84], -0.176, 1e-6, "E pins 84 are -44");
    check(curve.worst_check_mv < 0.002, "direct codes on the superposition");

    // D 63 bent by 0.03 mV passes and shows, by 0.1 mV fails
    near(gyre::read_dac_curve(dac_log(0.00003), "log").worst_check_mv, 0.03, 0.002, "small bend reported");
    throws([] { gyre::read_dac_curve(dac_log(0.0001), "log"); }, "bend over 0.05 mV");
    throws([] { gyre::read_dac_curve("dac_point 0 0 0.5 0.5 0.5 0.5\n", "short"); }, "missing bit codes");
    throws([] { gyre::read_dac_curve("dac_point 0 0 0.5 0.5 0.5\n", "short"); }, "short line");
    throws([] { gyre::read_dac_curve("Circuit: dac\n", "empty"); }, "no points");
    throws([] { gyre::dac_points(64, 10); }, "D code out of range");
    const auto step = gyre::dac_step_sources(20, 40, 0.7, 1e-9);
    check(step.find("Ve6 e6 0 PWL(0 0.7 1e-09 0.7 1.02e-09 0)") != std::string::npos, "E's sign from -40 to +40: " + step);
    check(step.find("Vd4 d4 0 0.7") != std::string::npos, "D 20 holds pin 4");
}

TEST_CASE("slicer sites plan trip brackets toward the trim's sign") {
    const auto sites = gyre::read_sites("hi_8 0.54 0.46 8 light\nhi_40 0.54 0.46 40 light\n"
                                        "settle_hi 0.54 0.46 0 real 0.081\n",
                                        "sites");
    const auto trips = gyre::plan_searches({sites[0], sites[1]}, gyre::PlanKind::trip);
    near(trips.searches[0].low, 0.04, 1e-12, "code 8 low end");
    near(trips.searches[0].high, 0.164, 1e-12, "code 8 widened above");
    near(trips.searches[1].low, 0.016, 1e-12, "code 40 widened below");
    near(trips.searches[1].high, 0.14, 1e-12, "code 40 high end");
    near(trips.searches[0].center, 0.036, 1e-12, "code 8 set 74 mV below the reference difference");
    near(trips.searches[1].center, 0.036, 1e-12, "code 40 set as far down");
    const auto sensitivity = gyre::plan_searches({sites[2]}, gyre::PlanKind::sensitivity);
    check(sensitivity.instances.size() == 2 && sensitivity.searches[1].name == "settle_hi_down" &&
              sensitivity.searches[1].amplitude < 0,
          "one slicer a direction");
    const auto netlist = gyre::site_netlist(trips.instances);
    check(netlist.find("Xhi_40 ckx ck_hi_40 inp_hi_40 inn_hi_40 q_hi_40 vdd 0 vdd 0 0 0 vdd 0 slicer_light refp=0.54 "
                       "refn=0.46\n") != std::string::npos,
          "code 40 on the pins: " + netlist);
    throws([] { gyre::read_sites("x 0.5 0.5 64 light\n", "bad"); }, "code past 63");
    throws([] { gyre::read_sites("x 0.5 0.5 1 heavy\n", "bad"); }, "unknown load");
}

TEST_CASE("block results gather offsets, sensitivities and trim curves") {
    gyre::BlockInputs inputs;
    inputs.corner = "tt";
    inputs.vdd = 0.7;
    for (int code = 0; code < 4; ++code) {
        std::string text = "opening_mv = " + std::to_string(60 + code) + "\nouter_mv = 180\nmain_mv = 150\n";
        for (const char* line : {"victim", "neighbour1", "neighbour2"})
            text += std::string("pulse_") + line + "_ctle" + std::to_string(code) + "_mv = 1 2 3\n";
        inputs.pulses.push_back(figures_of(text));
    }
    inputs.ctle = gyre::choose_ctle(inputs.pulses, 4);
    inputs.dac = gyre::read_dac_curve(dac_log(), "log");

    // Trip points 10 mV above the thresholds, trims of 2 mV a step
    std::string text = "ctle_offset_mv = 0.1\nctle_cal_offset_mv = -0.1\ntau_ns = 3\npi_phase_ps = 1 2 3\n"
                       "ck180_delay_ps = -2\nclock_i_phase_ps = 12.5\npi_largest_step_ps = 3\npi_smallest_step_ps = 1\npi_inl_ps = 0.5\n"
                       "pi_latency_ps = 300\npi_settled_error_ps = 0.1\npi_worst_gap_ps = 0.2\npi_return_error_ps = 0.1\n"
                       "ahi = 4.5e-12\naerr = 4.8e-12\n";
    const double d = 0.092;
    const double e = 0.180;
    for (int code : {0, 1, 2, 4, 8, 16, 31, 33, 34, 36, 40, 48, 63, 21, 44}) {
        const double shift = (code < 32 ? code : -(code - 32)) * 0.002;
        text += "hi_" + std::to_string(code) + " = " + std::to_string(d + 0.010 + shift) + "\n";
        text += "err_" + std::to_string(code) + " = " + std::to_string(e + 0.010 + shift) + "\n";
    }
    text += "lo_0 = " + std::to_string(-d + 0.003) + "\nlo_16 = 0\nlo_48 = 0\n";
    for (const char* slicer : {"hi", "err"}) {
        const double trip = std::string(slicer) == "hi" ? d + 0.010 : e + 0.010;
        const std::string s = slicer;
        text += "decide_" + s + "_up = " + std::to_string(trip - 0.0002) + "\ndecide_" + s + "_down = " +
                std::to_string(trip + 0.0002) + "\nsettle_" + s + "_up = " + std::to_string(trip + 0.0001) +
                "\nsettle_" + s + "_down = " + std::to_string(trip - 0.0001) + "\nsettle_" + s +
                "_up_resolution = 1.5e-5\n";
    }
    inputs.figures = figures_of(text);
    const auto results = gyre::block_results(inputs);
    auto params = figures_of(results.params.substr(results.params.find("vdd_v")));
    const auto offsets = params.list("slicer_offset_mv");
    near(offsets[0], 10, 1e-3, "upper data offset");
    near(offsets[1], 3, 1e-3, "lower data offset");
    near(offsets[2], 10, 1e-3, "error offset");
    near(params.list("slicer_sensitivity_mv")[0], 0.3, 1e-4, "sensitivity from both directions");
    near(params.list("trim_even_hi_mv")[31], 62, 1e-3, "trim +31");
    near(params.list("trim_even_lo_mv")[31], 62, 1e-3, "lower slicer's +31 is the upper's -31 negated");
    near(params.list("dac_e_mv")[127], -4, 1e-3, "E at -1");
    check(params.list("pulse_victim_ctle3_mv").size() == 3, "pulses carried over");
    auto headline = figures_of(results.headline);
    near(headline.number("ctle_code"), 3, 0, "widest opening");
    near(headline.number("slicer_memory_hi_mv"), 0.4, 1e-3, "memory");
    near(headline.number("trim_step_max_mv"), 2, 1e-3, "largest trim step");
}
