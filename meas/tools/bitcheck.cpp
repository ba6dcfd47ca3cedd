// PRBS7 check of demultiplexed words
#include <stdexcept>
#include <string>

#include "bits.hpp"
#include "cli.hpp"

int main(int argc, char** argv) {
    return gyre::run_tool("bitcheck", [&] {
        const gyre::Options options(argc, argv, {"wave", "clock", "bits", "vth", "skip-bits", "min-bits"}, {});
        const auto columns = options.list("bits");
        const double threshold = options.number("vth");
        const auto skip = static_cast<size_t>(options.count("skip-bits", 0));
        const auto minimum = static_cast<size_t>(options.count("min-bits", 127));

        // Sample the words at the rising clock crossings
        const auto wave = gyre::Waveform::read(options.text("wave"));
        gyre::progress("bitcheck", "read " + std::to_string(wave.time().size()) + " points");
        auto stream = gyre::sample_words(wave, options.text("clock"), columns, threshold);
        gyre::progress("bitcheck", "sampled " + std::to_string(stream.size()) + " bits from " +
                                       std::to_string(columns.size()) + " columns");

        // Drop the settling bits and compare
        if (stream.size() <= skip)
            throw std::runtime_error("only " + std::to_string(stream.size()) + " bits sampled, " +
                                     std::to_string(skip) + " to skip");
        stream.erase(stream.begin(), stream.begin() + static_cast<long>(skip));
        const auto result = gyre::compare_prbs7(stream);
        gyre::progress("bitcheck", "aligned at PRBS7 bit " + std::to_string(result.rotation));

        gyre::print_figure("errors", static_cast<double>(result.errors));
        gyre::print_figure("bits", static_cast<double>(result.bits));
        if (result.bits < minimum)
            throw std::runtime_error("compared " + std::to_string(result.bits) + " bits, fewer than " +
                                     std::to_string(minimum));
    });
}
