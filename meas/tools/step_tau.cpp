// Time constant of a step response
#include <string>

#include "blocks.hpp"
#include "cli.hpp"

int main(int argc, char** argv) {
    return gyre::run_tool("step_tau", [&] {
        const gyre::Options options(argc, argv, {"wave", "signal", "minus", "start"}, {});
        const auto wave = gyre::Waveform::read(options.text("wave"));
        const auto signal = options.has("minus") ? wave.difference(options.text("signal"), options.text("minus"))
                                                 : wave.trace(options.text("signal"));
        gyre::progress("step_tau", "read " + std::to_string(wave.time().size()) + " points");

        const auto fit = gyre::fit_step(signal, options.number("start"));
        gyre::print_figure("tau_ns", fit.tau * 1e9);
        gyre::print_figure("initial_mv", fit.initial * 1e3);
        gyre::print_figure("final_mv", fit.final * 1e3);
        gyre::print_figure("rms_error_mv", fit.rms_error * 1e3);
    });
}
