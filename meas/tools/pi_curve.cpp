// Interpolator code sweep and its curve against the I clock source
#include <cmath>
#include <cstdio>
#include <stdexcept>
#include <string>

#include "blocks.hpp"
#include "cli.hpp"
#include "text.hpp"

int main(int argc, char** argv) {
    return gyre::run_tool("pi_curve", [&] {
        if (argc < 2)
            throw std::invalid_argument("give a step: sources or curve");
        const std::string step = argv[1];
        const gyre::Options options(argc - 1, argv + 1,
                                    {"wave", "first", "hold", "codes", "settle", "level", "period", "vdd", "out",
                                     "reference", "reference-level", "gap-limit", "turn", "quadrant-limit"},
                                    {});
        const double period = options.number("period", 125e-12);
        const auto codes = static_cast<size_t>(options.count("codes"));
        const auto starts = gyre::sweep_starts(codes, options.number("first"), options.number("hold"));

        if (step == "sources") {
            // Write the Gray code pins, 10 ps edges
            gyre::write_text(options.text("out"), gyre::gray_sources(codes, 6, starts, options.number("vdd"), 10e-12));
            gyre::print_figure("stop", starts.back());
            return;
        }
        if (step != "curve")
            throw std::invalid_argument("unknown step '" + step + "'");

        // Read ck0, ck180 and the I source, offset so that it crosses zero mid-edge
        const auto wave = gyre::Waveform::read(options.text("wave"));
        gyre::progress("pi_curve", "read " + std::to_string(wave.time().size()) + " points");
        auto reference = wave.trace(options.text("reference"));
        for (double& value : reference.value)
            value -= options.number("reference-level");

        const auto turn = static_cast<size_t>(options.count("turn", static_cast<long>(codes)));
        const auto curve = gyre::clock_curve(wave.trace("ck0"), wave.trace("ck180"), reference, starts, codes,
                                             options.number("settle", 0.0), options.number("level"), period, turn);
        if (turn != codes)
            gyre::progress("pi_curve", "measured codes 0 to " + std::to_string(codes - 1) + ", the other quadrants placed by symmetry");
        const double limit = options.number("gap-limit");
        if (curve.worst_gap > limit)
            throw std::runtime_error("a chosen ck0 crossing lies " + std::to_string(curve.worst_gap * 1e12) +
                                     " ps off one period after the crossing before it, so some code had not settled");

        // Check the symmetry that placed the other quadrants
        if (turn != codes && !(std::fabs(curve.quadrant_error) <= options.number("quadrant-limit")))
            throw std::runtime_error("the next quadrant's first code lies " + std::to_string(curve.quadrant_error * 1e12) +
                                     " ps from code 0 a quarter period on, so the quadrants cannot be placed by symmetry");
        std::printf("pi_phase_ps =");
        for (double phase : curve.phase)
            std::printf(" %.3f", phase * 1e12);
        std::printf("\n");
        gyre::print_figure("clock_i_phase_ps", curve.i_phase * 1e12);
        gyre::print_figure("pi_latency_ps", curve.latency * 1e12);
        gyre::print_figure("pi_latency_low_ps", curve.latency_low * 1e12);
        gyre::print_figure("pi_latency_high_ps", curve.latency_high * 1e12);
        gyre::print_figure("pi_settled_error_ps", curve.settled_error * 1e12);
        gyre::print_figure("pi_worst_gap_ps", curve.worst_gap * 1e12);
        gyre::print_figure("pi_return_error_ps", curve.return_error * 1e12);
        gyre::print_figure("ck180_delay_ps", curve.ck180_delay * 1e12);
        gyre::print_figure("ck180_spread_ps", curve.ck180_spread * 1e12);
        gyre::print_figure("pi_largest_step_ps", curve.largest_step * 1e12);
        gyre::print_figure("pi_smallest_step_ps", curve.smallest_step * 1e12);
        gyre::print_figure("pi_inl_ps", curve.inl * 1e12);
        if (turn != codes)
            gyre::print_figure("pi_quadrant_error_ps", curve.quadrant_error * 1e12);
    });
}
