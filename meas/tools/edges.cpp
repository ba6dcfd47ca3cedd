// Threshold crossing times
#include <stdexcept>
#include <string>

#include "cli.hpp"
#include "waveform.hpp"

int main(int argc, char** argv) {
    return gyre::run_tool("edges", [&] {
        const gyre::Options options(argc, argv, {"wave", "signal", "minus", "level", "from"}, {"rising", "falling"});
        if (options.has("rising") == options.has("falling"))
            throw std::invalid_argument("give exactly one of --rising and --falling");
        const auto edge = options.has("rising") ? gyre::Edge::rising : gyre::Edge::falling;
        const double level = options.number("level");
        const double from = options.number("from", -1e300);

        // Form the signal, differential when --minus is given
        const auto wave = gyre::Waveform::read(options.text("wave"));
        const auto signal = options.has("minus") ? wave.difference(options.text("signal"), options.text("minus"))
                                                 : wave.trace(options.text("signal"));
        gyre::progress("edges", "read " + std::to_string(wave.time().size()) + " points");

        const auto times = gyre::crossings(signal, level, edge, from);
        for (double t : times)
            gyre::print_figure("edge", t);
        gyre::print_figure("count", static_cast<double>(times.size()));
    });
}
