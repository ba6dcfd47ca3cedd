// Decision path timing steps
#include <cstdio>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>

#include "cli.hpp"
#include "decision.hpp"
#include "text.hpp"

namespace {

namespace dec = gyre::decision;
using dec::ps;

// Each level is held for one even and one odd sample. The pattern steps every slicer across
// its threshold 5 mV beyond it and at the largest input, both ways, and walks the bit into
// and out of the zero level, slowly and fast. A 5 mV level that changes a decision follows a
// level near it, because the CTLE's 444 ohm load leaves about 2 % of a large step at the sample.
const char* const path_pattern = "0 hi- hi+ hi- 250 err+ err- err+ -250 lo- lo+ lo- 0 -250 250 0 250 lo+ lo- hi- hi+ 0";

constexpr double overdrive_mv = 5;

double run_stop(std::size_t levels, const dec::Timing& timing) {
    return timing.clock_start + (levels + 2) * timing.period;
}

}  // namespace

int main(int argc, char** argv) {
    return gyre::run_tool("decision", [&] {
        if (argc < 2)
            throw std::invalid_argument(
                "give a step: ramp, flop, start, narrow, search, update, inside, thresholds, path-deck or path");
        const std::string step = argv[1];
        const gyre::Options options(argc - 1, argv + 1,
                                    {"wave", "vdd", "out", "state", "limits", "first", "tests", "step", "d-mv", "e-mv",
                                     "margin-mv", "share", "dac-d-mv", "dac-e-mv", "gain", "steps", "full-steps"},
                                    {});
        const dec::Timing timing;
        dec::Ramp ramp;
        ramp.tests = static_cast<int>(options.count("tests", ramp.tests));
        ramp.step = options.number("step", ramp.step / ps) * ps;
        ramp.first = options.number("first", ramp.first / ps) * ps;

        if (step == "ramp") {
            // Write the data toggles across the probe's capture edges
            const auto still = gyre::Waveform::read(options.text("wave"));
            const auto plan = dec::plan_ramp(still, options.number("vdd"), ramp, 2 * timing.period);
            gyre::write_text(options.text("out"), dec::toggle_source(plan.toggles, options.number("vdd"), timing));
            gyre::print_figure("stop", plan.stop);
        } else if (step == "flop") {
            // Read each flop's setup and hold time for each data sense
            const auto wave = gyre::Waveform::read(options.text("wave"));
            const auto limits = dec::capture_limits(wave, options.number("vdd"), ramp);
            gyre::write_text(options.text("out"), dec::write_limits(limits));
            double setup = -1e300, hold = -1e300;
            for (const auto& [key, value] : limits) {
                char line[96];
                std::snprintf(line, sizeof line, "flop %s: setup %.1f ps, hold %.1f ps", key.c_str(),
                              value.setup / ps, value.hold / ps);
                gyre::progress("decision", line);
                setup = std::max(setup, value.setup);
                hold = std::max(hold, value.hold);
            }
            gyre::print_figure("capture_setup_ps", setup / ps);
            gyre::print_figure("capture_hold_ps", hold / ps);
        } else if (step == "start") {
            gyre::write_text(options.text("state"),
                       dec::write_searches(dec::start_searches(options.number("d-mv"), options.number("e-mv"),
                                                               options.number("margin-mv"), options.number("share"))));
        } else if (step == "narrow") {
            // Centre each bracket on the threshold that the DAC's output predicts
            auto searches = dec::read_searches(gyre::read_text(options.text("state")), options.text("state"));
            const double gain = options.number("gain");
            const double d_mv = options.number("dac-d-mv"), e_mv = options.number("dac-e-mv");
            dec::narrow_searches(searches, {{"hi", gain * d_mv}, {"lo", -gain * d_mv}, {"err", gain * e_mv}},
                                 static_cast<int>(options.count("steps")), static_cast<int>(options.count("full-steps")));
            for (const auto& search : searches) {
                char line[96];
                std::snprintf(line, sizeof line, "%s slicer searched over %.2f to %.2f mV", search.name.c_str(),
                              search.start_low, search.start_high);
                gyre::progress("decision", line);
            }
            gyre::write_text(options.text("state"), dec::write_searches(searches));
        } else if (step == "inside") {
            // Fail when a search ended on the edge of its bracket
            const auto searches = dec::read_searches(gyre::read_text(options.text("state")), options.text("state"));
            for (const auto& search : searches)
                dec::found_threshold(searches, search.name);
        } else if (step == "search") {
            // Write the input for the next bisection step
            const auto searches = dec::read_searches(gyre::read_text(options.text("state")), options.text("state"));
            const auto levels = dec::search_levels(searches, overdrive_mv);
            gyre::write_text(options.text("out"), dec::input_sources(levels, timing));

            // Stop once the last trial has been read and the closing level clocked
            gyre::print_figure("stop", timing.first_sample() + (levels.size() - 2) * timing.period + 160 * ps);
        } else if (step == "update") {
            auto searches = dec::read_searches(gyre::read_text(options.text("state")), options.text("state"));
            dec::update_searches(searches, gyre::Waveform::read(options.text("wave")), options.number("vdd"),
                                 overdrive_mv, timing);
            gyre::write_text(options.text("state"), dec::write_searches(searches));
        } else if (step == "thresholds") {
            // Report the DAC's outputs and where each slicer's threshold landed
            const auto searches = dec::read_searches(gyre::read_text(options.text("state")), options.text("state"));
            const auto wave = gyre::Waveform::read(options.text("wave"));
            gyre::print_figure("dac_d_mv", 1000 * (wave.trace("vdp").value.back() - wave.trace("vdn").value.back()));
            gyre::print_figure("dac_e_mv", 1000 * (wave.trace("vep").value.back() - wave.trace("ven").value.back()));
            for (const auto& search : searches) {
                const double found = dec::found_threshold(searches, search.name);
                char line[96];
                std::snprintf(line, sizeof line, "%s slicer threshold %.1f mV (nominal %g mV)", search.name.c_str(),
                              found, search.nominal);
                gyre::progress("decision", line);
                gyre::print_figure(search.name + "_threshold_shift_mv", found - search.nominal);
            }
        } else if (step == "path-deck") {
            const auto searches = dec::read_searches(gyre::read_text(options.text("state")), options.text("state"));
            const auto pattern = dec::pattern_levels(gyre::split(path_pattern), searches, overdrive_mv);
            gyre::write_text(options.text("out"), dec::input_sources(pattern.levels, timing));
            gyre::print_figure("stop", run_stop(pattern.levels.size(), timing));
        } else if (step == "path") {
            const auto searches = dec::read_searches(gyre::read_text(options.text("state")), options.text("state"));
            const auto limits = dec::read_limits(gyre::read_text(options.text("limits")), options.text("limits"));
            const auto pattern = dec::pattern_levels(gyre::split(path_pattern), searches, overdrive_mv);
            const auto figures = dec::path_figures(gyre::Waveform::read(options.text("wave")), options.number("vdd"),
                                                   pattern, searches, limits, timing);
            for (const auto& [stream, range] : figures.capture_delay) {
                char line[128];
                std::snprintf(line, sizeof line, "%s captures %.1f to %.1f ps after the slicer clock edge",
                              stream.c_str(), range.first / ps, range.second / ps);
                gyre::progress("decision", line);
            }
            gyre::print_figure("slicer_tq_ps", figures.tq_slow / ps);
            gyre::print_figure("slicer_tq_min_ps", figures.tq_min / ps);
            for (const std::string stream : {"bit", "hi", "err"}) {
                gyre::print_figure(stream + "_setup_ps", figures.setup.at(stream) / ps);
                gyre::print_figure(stream + "_hold_ps", figures.hold.at(stream) / ps);
            }
            gyre::print_figure("err_settle_ps", figures.err_settle / ps);
            gyre::print_figure("capture_errors", figures.errors);
        } else {
            throw std::invalid_argument("unknown step " + step);
        }
    });
}
