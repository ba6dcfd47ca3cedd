// Eye height and width at the slicer inputs
#include <string>

#include "cli.hpp"
#include "eye.hpp"

int main(int argc, char** argv) {
    return gyre::run_tool("eye", [&] {
        const gyre::Options options(argc, argv,
                                    {"wave", "plus", "minus", "symbols", "from-ui", "to-ui", "max-latency-ui"}, {});
        const auto symbols = gyre::Symbols::read(options.text("symbols"));
        gyre::EyeSearch search;
        search.from_ui = static_cast<size_t>(options.count("from-ui", static_cast<long>(symbols.settle)));
        search.to_ui = static_cast<size_t>(options.count("to-ui", static_cast<long>(symbols.count())));
        search.max_latency_ui = static_cast<int>(options.count("max-latency-ui", search.max_latency_ui));

        // Form the differential signal
        const auto wave = gyre::Waveform::read(options.text("wave"));
        const auto signal = wave.difference(options.text("plus"), options.text("minus"));
        gyre::progress("eye", "read " + std::to_string(wave.time().size()) + " points, comparing UIs from " +
                                  std::to_string(search.from_ui) + " up to " + std::to_string(search.to_ui));

        const auto eye = gyre::measure_eye(signal, symbols.ui, symbols.first_edge, symbols.level, search);
        const double ui = symbols.ui;

        // Print the worse eye, each eye, then the sampling instant and levels
        gyre::print_figure("eye_height_mv", eye.height * 1e3);
        gyre::print_figure("eye_width_ui", eye.width / ui);
        gyre::print_figure("upper_height_mv", eye.upper.height * 1e3);
        gyre::print_figure("upper_width_ui", eye.upper.width / ui);
        gyre::print_figure("upper_latency_ui", gyre::latency_of(eye.upper.centre, ui));
        gyre::print_figure("upper_phase_ps", gyre::phase_of(eye.upper.centre, ui) * 1e12);
        gyre::print_figure("lower_height_mv", eye.lower.height * 1e3);
        gyre::print_figure("lower_width_ui", eye.lower.width / ui);
        gyre::print_figure("lower_latency_ui", gyre::latency_of(eye.lower.centre, ui));
        gyre::print_figure("lower_phase_ps", gyre::phase_of(eye.lower.centre, ui) * 1e12);
        gyre::print_figure("latency_ui", gyre::latency_of(eye.centre, ui));
        gyre::print_figure("phase_ps", gyre::phase_of(eye.centre, ui) * 1e12);
        gyre::print_figure("level_plus_mv", eye.level_plus * 1e3);
        gyre::print_figure("level_zero_mv", eye.level_zero * 1e3);
        gyre::print_figure("level_minus_mv", eye.level_minus * 1e3);
    });
}
