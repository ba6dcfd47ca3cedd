// Bits a second of the link model with the logic in the loop
#include <chrono>
#include <string>

#include "cli.hpp"
#include "model.hpp"

namespace model = gyre::model;

int main(int argc, char** argv) {
    return gyre::run_tool("model_speed", [&] {
        const gyre::Options options(argc, argv, {"params", "bits", "noise-mv", "jitter-ps"}, {"fixed"});
        const auto params = model::Params::read(options.text("params"));
        const auto bits = static_cast<uint64_t>(options.count("bits", 20000000));
        model::LinkOptions link;
        link.ppm = 200.0;
        link.noise_mv = options.number("noise-mv", link.noise_mv);
        link.jitter_ps = options.number("jitter-ps", link.jitter_ps);

        // Use rx_top when the build holds it
        const bool fixed = options.has("fixed") || !model::verilated_logic_built();
        std::unique_ptr<model::Logic> logic;
        if (fixed)
            logic = std::make_unique<model::FixedLogic>(model::Codes{});
        else
            logic = model::make_verilated_logic();
        gyre::progress("model_speed", std::string(fixed ? "fixed codes, no logic" : "rx_top in the loop") + ", " +
                                          std::to_string(bits) + " bits");
        model::Model run(params, link, model::Pattern(0x22, {0x1234, 0x4321}), std::move(logic));
        run.reset();

        // Time the run on one thread
        const auto start = std::chrono::steady_clock::now();
        run.run_ui(bits);
        const std::chrono::duration<double> seconds = std::chrono::steady_clock::now() - start;
        gyre::print_figure("logic_in_loop", fixed ? 0 : 1);
        gyre::print_figure("bits", static_cast<double>(run.words() * 8));
        gyre::print_figure("seconds", seconds.count());
        gyre::print_figure("bits_per_second", static_cast<double>(bits) / seconds.count());
        gyre::print_figure("noise_mv", link.noise_mv);
        gyre::print_figure("jitter_ps", link.jitter_ps);
    });
}
