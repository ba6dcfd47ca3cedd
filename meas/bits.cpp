// Bit streams against PRBS7
#include "bits.hpp"

#include <stdexcept>

#include "prbs.hpp"

namespace gyre {

BitCount compare_prbs7(const std::vector<int>& received) {
    if (received.empty())
        throw std::invalid_argument("no bits received to compare with PRBS7");

    auto generator = prbs7();
    const size_t period = generator.period();
    const auto reference = generator.take(period);

    // Try every rotation and keep the fewest mismatches
    BitCount best;
    best.bits = received.size();
    best.errors = received.size() + 1;
    for (size_t rotation = 0; rotation < period; ++rotation) {
        size_t errors = 0;
        for (size_t k = 0; k < received.size() && errors < best.errors; ++k)
            errors += (received[k] & 1) != reference[(k + rotation) % period];
        if (errors < best.errors) {
            best.errors = errors;
            best.rotation = rotation;
        }
    }
    return best;
}

std::vector<int> sample_words(const Waveform& wave, const std::string& clock, const std::vector<std::string>& columns,
                              double threshold) {
    if (columns.empty())
        throw std::invalid_argument("no bit columns given");

    std::vector<Trace> traces;
    for (const auto& name : columns)
        traces.push_back(wave.trace(name));

    std::vector<int> stream;
    for (double t : crossings(wave.trace(clock), threshold, Edge::rising))
        for (const auto& trace : traces)
            stream.push_back(trace.at(t) > threshold ? 1 : 0);
    return stream;
}

}  // namespace gyre
