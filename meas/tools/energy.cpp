// Supply energy per bit
#include <string>

#include "cli.hpp"
#include "energy.hpp"

int main(int argc, char** argv) {
    return gyre::run_tool("energy", [&] {
        const gyre::Options options(argc, argv, {"wave", "current", "vdd", "from", "to", "bitrate"}, {});
        const double vdd = options.number("vdd");
        const double from = options.number("from");
        const double to = options.number("to");
        const double bit_rate = options.number("bitrate");

        const auto wave = gyre::Waveform::read(options.text("wave"));
        gyre::progress("energy", "read " + std::to_string(wave.time().size()) + " points");
        const auto result = gyre::supply_energy(wave.trace(options.text("current")), vdd, from, to, bit_rate);

        gyre::print_figure("energy_pj_per_bit", result.energy_per_bit * 1e12);
        gyre::print_figure("power_mw", result.power * 1e3);
    });
}
