// Code choice, DAC decks and the parameter file of the block characterisation
#include <cstdio>
#include <stdexcept>
#include <string>
#include <vector>

#include "characterise.hpp"
#include "cli.hpp"
#include "text.hpp"

namespace {

std::vector<gyre::Figures> read_pulses(const gyre::Options& options) {
    std::vector<gyre::Figures> pulses;
    for (const auto& path : options.list("pulses")) {
        pulses.emplace_back();
        pulses.back().read(path);
    }
    return pulses;
}

}  // namespace

int main(int argc, char** argv) {
    return gyre::run_tool("blocks", [&] {
        if (argc < 2)
            throw std::invalid_argument("give a step: pulse-drive, ctle, dac-deck, dac, dac-step or params");
        const std::string step = argv[1];
        const gyre::Options options(argc - 1, argv + 1,
                                    {"pulses", "lsb-mv", "vdd", "sources", "control", "log", "d-code", "e-code", "at",
                                     "out", "corner", "figures", "ui-ps", "pulse-step-ps", "window-ui", "lead-ps", "lines", "span-ui"},
                                    {});

        if (step == "pulse-drive") {
            // Write the lines' pulses and give the three lines' launch times and the run's end
            const double ui = options.number("ui-ps") * 1e-12;
            const double window = options.number("window-ui") * ui;
            const double lead = options.number("lead-ps", 0.0) * 1e-12;
            const long lines = options.count("lines", 3);
            if (!(lead >= 0))
                throw std::invalid_argument("the lead must not be negative");
            std::vector<double> launches;
            gyre::write_text(options.text("out"), gyre::pulse_drive(ui, window, launches, lead, static_cast<int>(lines)));

            // With two lines, neighbour 2 is read from neighbour 1's launch, the channel's mirror image
            const double second = launches.size() == 3 ? launches[2] : launches[1];
            std::printf("launch = %.9g,%.9g,%.9g\n", launches[0], launches[1], second);
            gyre::print_figure("lines", static_cast<double>(lines));
            gyre::print_figure("stop", gyre::pulse_stop(launches, window, options.number("span-ui", 0.0) * ui));
        } else if (step == "ctle") {
            // Choose the CTLE code and the working thresholds
            const auto choice = gyre::choose_ctle(read_pulses(options), options.number("lsb-mv"));
            gyre::print_figure("ctle_code", choice.code);
            gyre::print_figure("outer_mv", choice.outer_mv);
            gyre::print_figure("main_mv", choice.main_mv);
            gyre::print_figure("opening_mv", choice.opening_mv);
            gyre::print_figure("d_code", choice.d_code);
            gyre::print_figure("e_code", choice.e_code);
        } else if (step == "dac-deck") {
            // Write the pin sources and the operating points of the bit codes and the checks
            const double vdd = options.number("vdd");
            const auto points = gyre::dac_points(static_cast<int>(options.count("d-code")),
                                                 static_cast<int>(options.count("e-code")));
            gyre::write_text(options.text("sources"), gyre::dac_sources());
            gyre::write_text(options.text("control"), gyre::dac_control(vdd, points));
            gyre::print_figure("points", static_cast<double>(points.size()));
        } else if (step == "dac") {
            // Give the reference pairs at the working codes
            const std::string log = options.text("log");
            const auto curve = gyre::read_dac_curve(gyre::read_text(log), log);
            const auto d = static_cast<size_t>(options.count("d-code"));
            const auto e = static_cast<size_t>(options.count("e-code"));
            if (d > 63 || e > 63)
                throw std::invalid_argument("D and E codes run from 0 to 63");
            gyre::print_figure("vdp_v", curve.vdp[d]);
            gyre::print_figure("vdn_v", curve.vdn[d]);
            gyre::print_figure("vep_v", curve.vep[e]);
            gyre::print_figure("ven_v", curve.ven[e]);
            gyre::print_figure("d_threshold_mv", (curve.vdp[d] - curve.vdn[d]) * 1e3);
            gyre::print_figure("e_threshold_mv", (curve.vep[e] - curve.ven[e]) * 1e3);
            gyre::print_figure("superposition_error_mv", curve.worst_check_mv);
        } else if (step == "dac-step") {
            // Write E's step from -E to +E with D held
            gyre::write_text(options.text("out"),
                             gyre::dac_step_sources(static_cast<int>(options.count("d-code")),
                                                    static_cast<int>(options.count("e-code")), options.number("vdd"),
                                                    options.number("at")));
        } else if (step == "params") {
            // Gather every measurement into the parameter file and print the headline figures
            gyre::BlockInputs inputs;
            inputs.corner = options.text("corner");
            inputs.vdd = options.number("vdd");
            inputs.ui_ps = options.number("ui-ps", inputs.ui_ps);
            inputs.pulse_step_ps = options.number("pulse-step-ps", inputs.pulse_step_ps);
            inputs.pulses = read_pulses(options);
            inputs.ctle = gyre::choose_ctle(inputs.pulses, options.number("lsb-mv"));
            for (const auto& path : options.list("figures"))
                inputs.figures.read(path);
            const std::string log = options.text("log");
            inputs.dac = gyre::read_dac_curve(gyre::read_text(log), log);
            const auto results = gyre::block_results(inputs);
            gyre::write_text(options.text("out"), results.params);
            std::printf("%s", results.headline.c_str());
            gyre::progress("blocks", results.notes);
        } else {
            throw std::invalid_argument("unknown step '" + step + "'");
        }
    });
}
