// Interpolator curve against the I clock source
#include <cstdio>
#include <string>

#include "blocks.hpp"
#include "cli.hpp"

int main(int argc, char** argv) {
    return gyre::run_tool("pi_curve", [&] {
        const gyre::Options options(argc, argv,
                                    {"wave", "first", "hold", "codes", "settle", "level", "period"}, {});
        const auto wave = gyre::Waveform::read(options.text("wave"));
        gyre::progress("pi_curve", "read " + std::to_string(wave.time().size()) + " points");

        const double period = options.number("period", 125e-12);
        const auto curve = gyre::clock_curve(wave.trace("ck0"), wave.trace("ck180"), wave.difference("sip", "sin"),
                                             options.number("first"), options.number("hold"),
                                             static_cast<size_t>(options.count("codes")), options.number("settle", 0.0),
                                             options.number("level"), period);
        std::printf("pi_phase_ps =");
        for (double phase : curve.phase)
            std::printf(" %.3f", phase * 1e12);
        std::printf("\n");
        gyre::print_figure("clock_i_phase_ps", curve.i_phase * 1e12);
        gyre::print_figure("pi_latency_ps", curve.latency * 1e12);
        gyre::print_figure("ck180_delay_ps", curve.ck180_delay * 1e12);
        gyre::print_figure("ck180_spread_ps", curve.ck180_spread * 1e12);
        gyre::print_figure("pi_largest_step_ps", curve.largest_step * 1e12);
        gyre::print_figure("pi_smallest_step_ps", curve.smallest_step * 1e12);
    });
}
