// Fixed-code sweep of the PI code, without the logic
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <string>

#include "cli.hpp"
#include "model.hpp"
#include "training.hpp"

namespace model = gyre::model;

int main(int argc, char** argv) {
    return gyre::run_tool("model_sweep", [&] {
        const gyre::Options options(argc, argv,
                                    {"params", "ctle", "d", "e", "bits", "noise-mv", "jitter-ps", "ppm", "first",
                                     "last", "eye-bits", "trim-hi", "trim-lo", "trim-err"},
                                    {"quiet-neighbours"});
        const auto params = model::Params::read(options.text("params"));
        model::LinkOptions link;
        link.noise_mv = options.number("noise-mv", link.noise_mv);
        link.jitter_ps = options.number("jitter-ps", link.jitter_ps);
        link.ppm = options.number("ppm", 0.0);
        link.quiet_neighbours = options.has("quiet-neighbours");
        const auto bits = static_cast<uint64_t>(options.count("bits", 1000000));
        const int first = static_cast<int>(options.count("first", 0));
        const int last = static_cast<int>(options.count("last", 63));
        const auto eye_bits = static_cast<size_t>(options.count("eye-bits", 0));

        model::Codes registers;
        registers[model::Bus::ctle] = static_cast<int>(options.count("ctle", 3));
        registers[model::Bus::d] = static_cast<int>(options.count("d", 22));
        registers[model::Bus::e] = static_cast<int>(options.count("e", 44));

        // Same trims on both phases, as calibration leaves them
        for (int phase = 0; phase < 2; ++phase) {
            const int first_trim = model::Bus::trim_even_hi + 3 * phase;
            registers.value[first_trim] = static_cast<int>(options.number("trim-hi", 0));
            registers.value[first_trim + 1] = static_cast<int>(options.number("trim-lo", 0));
            registers.value[first_trim + 2] = static_cast<int>(options.number("trim-err", 0));
        }
        gyre::print_figure("noise_mv", link.noise_mv);
        gyre::print_figure("jitter_ps", link.jitter_ps);
        std::printf("seed = %llu\n", static_cast<unsigned long long>(link.seed));

        // Eye on a long stretch of the same patterns
        if (eye_bits > 0) {
            model::LanePattern lane = model::LanePattern::generated(eye_bits, 40);
            lane.quiet_neighbours = link.quiet_neighbours;
            const gyre::Eye eye = model::model_eye(params, registers[model::Bus::ctle], lane);
            const double ui = lane.symbols.ui;
            gyre::print_figure("eye_bits", static_cast<double>(eye_bits));
            gyre::print_figure("eye_height_mv", eye.height * 1e3);
            gyre::print_figure("eye_width_ui", eye.width / ui);
            gyre::print_figure("eye_upper_height_mv", eye.upper.height * 1e3);
            gyre::print_figure("eye_lower_height_mv", eye.lower.height * 1e3);
            gyre::print_figure("eye_upper_centre_ps", gyre::phase_of(eye.upper.centre, ui) * 1e12);
            gyre::print_figure("eye_lower_centre_ps", gyre::phase_of(eye.lower.centre, ui) * 1e12);

            // Worst margins of the even data slicers at the applied D, phase by phase
            const model::Codes pins = model::pins_of(registers);
            const double d_mv = params.dac_d_mv[pins[model::Bus::d]];
            const double hi_mv = d_mv + params.slicer_offset_mv[0] + params.trim_mv[0][pins[model::Bus::trim_even_hi]];
            const double lo_mv = -d_mv + params.slicer_offset_mv[1] + params.trim_mv[1][pins[model::Bus::trim_even_lo]];
            const gyre::Trace trace =
                model::slicer_waveform(params, registers[model::Bus::ctle], lane.symbols.precoded,
                                       lane.neighbour_bits(), lane.symbols.first_edge * 1e12, 0.25);
            const int latency = gyre::latency_of(eye.centre, ui);
            for (double phase = 20.0; phase <= 60.0; phase += 1.0) {
                double hi_margin = 1e9, lo_margin = 1e9;
                for (size_t k = lane.symbols.settle; k + 16 < lane.symbols.count(); ++k) {
                    const double t = lane.symbols.first_edge + (static_cast<double>(k) + latency) * ui + phase * 1e-12;
                    const double v = trace.at(t) * 1e3;
                    const int level = lane.symbols.level[k];
                    hi_margin = std::min(hi_margin, level > 0 ? v - hi_mv : hi_mv - v);
                    lo_margin = std::min(lo_margin, level >= 0 ? v - lo_mv : lo_mv - v);
                }
                std::printf("phase %5.1f ps  hi margin %7.2f mV  lo margin %7.2f mV\n", phase, hi_margin, lo_margin);
            }
        }

        // Errors and sampling phase at each code
        for (int code = first; code <= last; ++code) {
            registers[model::Bus::pi] = code;
            model::Model run(params, link, model::Pattern(0x22, {0x1234, 0x4321}),
                             std::make_unique<model::FixedLogic>(registers));
            run.run_words(64);
            run.checker().restart();
            run.run_ui(bits);
            const double phase = std::fmod(run.link().sampling_ps() + params.slicer_aperture_ps[0], params.ui_ps);
            std::printf("code %2d  even phase %6.2f ps  errors %8llu of %llu\n", code, phase,
                        static_cast<unsigned long long>(run.checker().errors()),
                        static_cast<unsigned long long>(run.checker().bits()));
        }
    });
}
