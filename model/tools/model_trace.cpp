// Training trace of the loops on the model
#include <cmath>
#include <cstdio>
#include <string>

#include "cli.hpp"
#include "registers.hpp"
#include "training.hpp"

namespace model = gyre::model;

namespace {

const char* tool = "model_trace";

}  // namespace

int main(int argc, char** argv) {
    return gyre::run_tool(tool, [&] {
        const gyre::Options options(argc, argv, {"params", "ctle", "ppm", "cycles", "every", "noise-mv", "jitter-ps", "seed", "registers"},
                                    {});
        const auto params = model::Params::read(options.text("params"));
        model::LinkOptions link;
        link.ppm = options.number("ppm", 200.0);
        link.noise_mv = options.number("noise-mv", link.noise_mv);
        link.jitter_ps = options.number("jitter-ps", link.jitter_ps);
        link.seed = static_cast<uint64_t>(options.count("seed", static_cast<long>(link.seed)));
        const int ctle_code = static_cast<int>(options.count("ctle", 3));
        const long cycles = options.count("cycles", 60000);
        const long every = options.count("every", 100);
        if (ctle_code < 0 || ctle_code >= model::ctle_codes)
            throw std::invalid_argument("--ctle must be 0 to 3");
        if (cycles <= 0 || every <= 0)
            throw std::invalid_argument("--cycles and --every must be positive");

        // Start training from reset
        const auto lane = model::LanePattern::generated(400, 40);
        model::Model run(params, link, model::Pattern(0x22, lane.neighbour_seeds), model::make_verilated_logic());
        run.reset();
        if (options.has("registers"))
            for (const model::Write& write : model::parse_writes(options.text("registers")))
                run.write(write.address, write.value);
        run.write(model::reg::ctle, static_cast<uint32_t>(ctle_code));
        run.write(model::reg::control, model::reg::run);
        gyre::progress(tool, "tracing " + std::to_string(cycles) + " clk500 cycles at " + std::to_string(link.ppm) +
                                 " ppm, noise " + std::to_string(link.noise_mv) + " mV, jitter " +
                                 std::to_string(link.jitter_ps) + " ps");

        // Read the loops every few cycles; each read takes two cycles of its own
        // Unwrap the phase across the wrap from 63 to 0, so that a frequency offset reads as a ramp
        std::printf("# time_us state e_plus e_minus d phase_codes even_phase_ps\n");
        const uint64_t start = run.words();
        double last = 0.0;
        double unwrapped = 0.0;
        while (static_cast<long>((run.words() - start) / 4) < cycles) {
            run.run_words(4 * static_cast<uint64_t>(every));
            const uint32_t levels = run.read(model::reg::levels);
            const uint32_t phase = run.read(model::reg::phase);
            const double time_us = (run.words() - start) * 0.5e-3;
            const double code = model::reg::phase_codes(phase);
            double step = code - last;
            step -= 64.0 * std::floor((step + 32.0) / 64.0);
            unwrapped += step;
            last = code;
            const double even_phase =
                std::fmod(run.link().sampling_ps() + params.slicer_aperture_ps[0], params.ui_ps);
            std::printf("%.3f %d %d %d %d %.3f %.2f\n", time_us, run.state(), model::reg::signed_field(levels, 0, 7),
                        model::reg::signed_field(levels, 8, 7), model::reg::unsigned_field(levels, 16, 6), unwrapped,
                        even_phase < 0.0 ? even_phase + params.ui_ps : even_phase);
        }
    });
}
