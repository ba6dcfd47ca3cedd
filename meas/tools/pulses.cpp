// Pulse responses at the slicer inputs
#include <cstdio>
#include <stdexcept>
#include <string>
#include <vector>

#include "blocks.hpp"
#include "cli.hpp"
#include "text.hpp"

int main(int argc, char** argv) {
    return gyre::run_tool("pulses", [&] {
        const gyre::Options options(argc, argv,
                                    {"wave", "plus", "minus", "launch", "names", "step", "count", "quiet", "ui", "outer", "period"},
                                    {});
        const auto names = options.list("names");
        const auto launches = options.list("launch");
        if (names.size() != launches.size() || names.empty())
            throw std::invalid_argument("give one launch time for each name");
        const double step = options.number("step");
        const long count = options.count("count");
        const double quiet = options.number("quiet");
        const double ui = options.number("ui");
        const double period = options.number("period", 0.0);

        // Read the differential signal at the slicer inputs
        const auto wave = gyre::Waveform::read(options.text("wave"));
        const auto signal = wave.difference(options.text("plus"), options.text("minus"));
        gyre::progress("pulses", "read " + std::to_string(wave.time().size()) + " points");

        // Cut one pulse for each launch, in mV
        for (size_t n = 0; n < names.size(); ++n) {
            double launch = 0;
            if (!gyre::parse_number(launches[n], launch))
                throw std::invalid_argument("launch time '" + launches[n] + "' is not a number");
            const auto pulse = gyre::extract_pulse(signal, launch, step, static_cast<size_t>(count), quiet, period);
            std::printf("%s =", names[n].c_str());
            for (double v : pulse)
                std::printf(" %.4f", v * 1e3);
            std::printf("\n");

            // Give the outer duobinary level of the named pulse
            if (options.has("outer") && options.text("outer") == names[n]) {
                const auto level = gyre::duobinary_level(pulse, step, ui);
                double peak = pulse.front();
                for (double v : pulse)
                    peak = v > peak ? v : peak;
                gyre::print_figure("main_mv", peak * 1e3);
                gyre::print_figure("outer_mv", level.outer * 1e3);
                gyre::print_figure("residual_mv", level.residual * 1e3);
                gyre::print_figure("opening_mv", level.opening * 1e3);
                gyre::print_figure("outer_phase_ps", static_cast<double>(level.index) * step * 1e12);
            }
        }
    });
}
